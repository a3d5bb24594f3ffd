# Read and conversion of dampix_cell

The gain stage that writes a state by CDS also converts it. For a read, the stage is auto-zeroed
with the pixel's plate on its input, and then the node goes to `vref`. The charge C_F (V_node -
`vref`) moves onto the floating input, which falls below its auto-zero level V_Q. C's left plate
sits on the global ramp, which brings the input back to V_Q when it has risen by (C_F / C) (V_node -
`vref`) from rest. There the output `cmp` falls and the bottom tier stops its count. The conversion
gain C_F / C is the inverse of the CDS gain, so a state written by CDS converts its follower drop
with unity gain whatever C, C_F and V_Q are. After the ramp, the node goes to the stage output until
the input is back at V_Q, which puts the charge back on C_F.

No switch was added for the read. It uses the auto-zero transmission gate (with dummies of half
width on both halves), the node's switches to `vref` and to the stage output (a transmission gate
with dummies on its node side), the plate's switches to `vpl` and to the input, and C's two-way
left-plate switch in its ramp position.

## Read sequence

| Step | From the read's start | Lines |
| --- | --- | --- |
| 1. Auto-zero with the plate on the input, node floating, C on the ramp at rest | 0 ns | `plK` falls at 5 ns, `rdK` rises at 10 ns, `az` high |
| 2. Auto-zero opens, node to `vref` | 700 ns, 710 ns | `az` falls, `refK` rises |
| 3. Ramp steps 8 LSB down, holds, rises 280 LSB in 28.0 us | 900 ns, rise at 2.91 us | `ramp` |
| 4. Ramp back at rest, node to the stage output | 200 ns after the ramp's top, +20 ns, +25 ns | `refK` falls, `wrK` rises |
| 5. Node floats, plate back on `vpl`, auto-zero closes | 1.2 us later, +5 ns, +10 ns, +20 ns | `wrK`, `rdK`, `plK`, `az` |

The ramp holds its step for 2 us before it rises. Without the hold, a dark state (and the reference
conversion of `vref` that starts the count) sees only the 8 LSB step on the input, about 10 mV, and
the output climbs from V_Q at about 2 V/us. The ramp brings the input back 800 ns later, when the
output has reached 1.45 V at tt and 1.26 V at ss_hot. It never passes half the supply, so neither
conversion gives a falling edge. With the hold, the output reaches its high rail in about 1.5 us at
every corner, and every conversion starts with the output high. Below about 6 LSB under `vref` a
state still gives no edge, so the register must sample `cmp` at the end of the hold and code a low
output as 0.

The count starts when the reference conversion trips, so the comparator's lag cancels in the codes,
and it saturates at 0 and 255. The ramp's 16 LSB past white hold the lag of about 11 LSB.

## Comparator bench

The comparator bench (`benches/comparator.sp.j2`, `dampix measure comparator`) holds only what the
offset rows read, because the Monte Carlo row runs it 40 times. It runs one cell. The stage's bias
comes from kit-transistor mirrors on the cell's `avdd`, and `vpl` from one replica of the stage on
the same bias lines, auto-zeroed and buffered by an ideal unity amplifier. Each transistor of the
replica is drawn four times over (m=4). The kit draws threshold and mobility mismatch with a sigma
over the root of m W L, so the replica scatters as the mean of the four stage copies of the earlier
bench did, with a fourth of their devices. `cmp` carries 50 fF. The follower stays off and the
photodiodes in reset.

Pixels 1, 2 and 3 are written by the cell's own CDS write at `vref` plus 0.1 V, 0.5 V and 0.9 V,
with C's left plate on the ramp, which falls by the level over the CDS gain. Each level is then read
in turn, slowest first, in windows at a sixteenth and a quarter of the conversion slope s. The
middle level is also read at s/64, which gives the lag's exponent, and at s for the trip delay.
Every read runs a window from 3 LSB below the written step to 1.3 times the expected lag (11 LSB
over the root of the divisor) plus 3 LSB past it. The window holds a lag 30 % above tt's, an offset
beyond the 5 mV limit and the state's rise over the earlier reads of its level (2.6 mV a read at
ff_cold in the earlier bench's CI run of the commit "Read and conversion through the auto-zeroed
stage, with the comparator bench"). The events before each trip are those of the earlier bench:
auto-zero, the node to `vref`, the ramp's 8 LSB step and its jump to the window at 0.25 V/us at
most. Pixel 4 stays on `vref`. The run simulates 164.7 us, against 381.7 us for the earlier bench.

A read whose trip falls outside its window is read at the window's edge and counted in
trip_misses, and so is a lag exponent outside 0.4 to 0.65 (below), which is then held at the nearer
end. The intact cell may have none at any corner or in any sample (two stretch rows with their
goals). A cell without auto-zero still prints an offset, which fails its row.

| Figure | Definition |
| --- | --- |
| trip error E | ramp's rise from rest at the trip (`cmp` falling through half the supply) minus (V_node - `vref`) / G, with V_node taken with its plate on `vpl` just before the read |
| lag_exponent | p = log4 r, with r = (E(s/4) - E(s/16)) / (E(s/16) - E(s/64)) of the middle level |
| zero-slope error | E0 = E(s/16) - (E(s/4) - E(s/16)) / (r - 1) of each level |
| offset_mv | value at `vref` of the line through the zero-slope errors of 0.1 V, 0.5 V and 0.9 V |
| zero_gain_error_pct, zero_level_error_mv | that line's slope times 100, and the largest distance of a level from it |
| trip_delay_ns | E(s) - E0 of the middle level over the slope |
| conversion_check_mv | E(s) - E0 of the middle level less the fit's lag at s, (E(s/16) - E0) 16^p |
| offset_square_root_mv | the offset by the earlier rule 2 E(s/16) - E(s/4), printed for comparison |
| trip_misses | window reads that missed their trip, and exponents out of range |

### Zero slope

The lag of the stage's output grows as a power of the slope, E(s/d) = E0 + L d^-p, and the rule
above solves this for E0 from s/4, s/16 and s/64. The earlier rule 2 E(s/16) - E(s/4) is the same
solution at p = 0.5. The exponent is not quite constant, so it is taken from the slopes just below
the ones that set E0. The fitted lag at s misses the read there by 0.014 mV at tt, -0.26 mV at
ff_cold and +0.25 mV at ss_hot (the CI run named under "Results on the schematic"), because the
exponent is lower at the fast end at those corners. A 0.2 mV error of E0 moves this check by about
as much, so it cannot hold the rule, and the bench prints it as conversion_check_mv without a limit.
The slow-ramp runs hold the rule instead.

We measured the lag with the slow-ramp study (`doc/read_studies.py`, deck "slow"), in which pixel 2
is written at 0.5 V before each read and read in a window at s/d. The recorded runs
(`tests/cases/comparator/slow_*.out`, `signoff sim` on the schematic) give, in mV:

| d | 1 | 2 | 4 | 8 | 16 | 32 | 64 | 128 | 256 | 512 | 1024 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 43.735 | 30.705 | 21.615 | 15.253 | 10.788 | 7.657 | 5.468 | 3.944 | 2.887 | 2.159 | 1.656 |
| ss_hot | 42.404 | 29.451 | 20.467 | 14.214 | 9.837 | 6.767 | 4.613 | 3.098 | 2.020 | 1.226 | 0.587 |
| ff_cold | 45.214 | 32.081 | 22.879 | 16.424 | 11.901 | 8.745 | 6.553 | 5.036 | 3.975 | 3.196 | 2.543 |

At tt the exponent between neighbouring slopes is 0.520 from s to s/4, falls to 0.511 from s/4 to
s/16 and rises to 0.538 from s/128 to s/512. At ss_hot and ff_cold it falls to about 0.44 from s/64
to s/256 and to 0.26 to 0.31 beyond, where a slow drift of the floating input (about -0.8 uV/us
referred to the ramp at ss_hot) bends the points. The reviewer's runs of the same decks at a 20 ns
step agree within 0.02 mV. We take as reference a least-squares fit of E0 + L d^-p over s/8 to
s/256:

| Corner | Reference E0 (p) | This rule (p) | Difference | s, s/4, s/16 rule | 2 E(s/16) - E(s/4) |
| --- | --- | --- | --- | --- | --- |
| tt | +0.411 mV (0.517) | +0.329 mV (0.513) | -0.083 mV | +0.408 mV | -0.039 mV |
| ss_hot | -0.496 mV (0.509) | -0.435 mV (0.512) | +0.061 mV | -0.157 mV | -0.793 mV |
| ff_cold | +1.557 mV (0.524) | +1.473 mV (0.519) | -0.084 mV | +1.289 mV | +0.923 mV |

The reference is one of several fair ones. In the second reviewer's fits every power fit over slower
slopes that ends by s/256 lies within 0.15 mV of the rule (tt -0.145 mV and ss_hot +0.131 mV over
s/32 to s/256, ff_cold -0.125 mV over s/16 to s/128), while their zero-slope errors spread by 0.15
mV among themselves. A fit with a drift term reads 1.63 mV to 1.73 mV at ff_cold, 0.16 mV to 0.25 mV
above the rule, and a plain fit out to s/1024 takes the drift in (0.34 mV away at ss_hot). The rule
through s, s/4 and s/16, the first form of this bench, missed ss_hot by 0.34 mV (see the design
review), and the earlier rule misses every corner by 0.3 mV to 0.63 mV. The tests hold this rule
within 0.2 mV of the reference at each corner, and the comparator bench's own zero-slope error of
pixel 2 at tt (+0.330 mV) within 0.2 mV of the tt reference.

### Against the whole bench

The study deck "whole" puts the comparator bench's reads inside the read bench's pattern (the
reference conversion, the four writes, each level's window reads followed by its whole conversion,
the kick read and the over-range state) with the same cell and periphery, so that a mismatch sample
draws alike in both. In the recorded runs (`signoff sim`, schematic):

| Run | Comparator bench | Whole bench | Difference |
| --- | --- | --- | --- |
| tt | +0.224 mV | +0.239 mV | -0.015 mV |
| sample 1 | +1.104 mV | +1.121 mV | -0.017 mV |
| sample 2 | +0.142 mV | +0.150 mV | -0.009 mV |

The tests hold the difference within 0.05 mV.

## Read bench

The read bench (`benches/read.sp.j2`, `dampix measure read`) is the write-and-read pattern test of
the cell's four analog memories, and runs at the three corners only. It has the cell, periphery
and settings of the comparator bench. The order is:

1. a reference conversion of pixel 1 with its node on `vref`;
2. writes of pixels 1 to 4 at `vref` plus 0.1 V, 0.5 V, 0.9 V and 1.0 V (white);
3. each pixel converted in turn at the conversion slope over the whole ramp;
4. a kick read of pixel 2;
5. pixel 1 written again at `vref` + 1.2 V, the most that the clamp lets a node reach, and
   converted over the whole ramp.

Conversions run the whole ramp, so that the input spends the time of a real conversion away from
V_Q, and a read or a write that disturbs a neighbour shows as a level error.

| Figure | Definition |
| --- | --- |
| read_gain_error_pct | slope of the line through the conversion-slope errors of 0.1 V, 0.5 V and 0.9 V, times 100 |
| level_error_mv | largest distance of the four levels (white included) from that line |
| white_margin_lsb | ramp left after white trips at the conversion slope |
| kickback_mv | input's step while `cmp` falls from three quarters of the supply to the bottom of its swing, less the ramp's share over the same time, in a read of its own (below) |
| input_low_v, input_high_v | stage input's range over every read |
| white_count | (white's trip delay after its rise less the reference's) / 100 ns |
| read_misses | conversions with no trip while their ramp rose, kick reads whose output did not fall, over-range states that tripped |
| neighbour_mv | largest change of a node between its own write and its first read |
| read_change_mv | largest change of a node over one read |

The kick read converts the 0.5 V state once more at a sixteenth of the conversion slope, with its
ramp stopped 5 LSB past the written step and held for 10 us while the output falls to the bottom of
its swing. Most of the kick comes at the bottom, when the NMOS cascode leaves saturation and pulls
the input device's drain down through its gate-drain capacitance. In a run of the earlier bench at
tt with the ramp held flat 3 LSB past the trip, the input fell 0.08 mV as `cmp` went from 1.73 V to
0.52 V, and 1.3 mV more as it went on to 0.17 V. The ramp's share is taken with its share b measured
before the output starts to fall, so only the part of the ramp before the hold enters.

A conversion that does not trip while its ramp rises is read at the start of its ramp (when the
output was already low there) or at its end, as a saturated count would read it, and counts in
read_misses. The intact cell must have none at any corner (a goal of the configuration), so the
rule only gives a broken comparator a figure that fails its row rather than no figure at all.

The gain and level figures come from the whole conversions, because a leak on the input grows with
the time that the input spends below V_Q, which only a whole ramp gives. The lag at the conversion
slope changes little with the level (43.44 mV to 43.56 mV at tt, in the recorded run
`tests/cases/comparator/read_tt.out`), so it nearly cancels from the
line's slope and distances. With the earlier bench, a 100 GOhm path from the input to `cmp` at
ss_hot moved read_gain_error_pct from -0.082 % to -0.331 % and offset_mv from -0.46 mV to
-1.37 mV, while the zero-slope line alone read -0.054 %.

`trip_delay_ns` is held in a test against sqrt(2 C_L dV / (g_m b s)) at tt: 50 fF, the output's
rail less half the supply (1.44 V), g_m of 10.85 uS from the sizing's gm/ID and b from the read
bench (0.320) give 1029 ns against 1109 ns in the recorded run of the comparator bench.

## Time step and tolerance

Both benches integrate with Gear's method at a 40 ns maximum step and print step, with a relative
tolerance of 1e-4. The trapezoidal rule rang on the state node by about 2 mV from step to step while
the stage drove it through the node switch. At ngspice's default tolerance of 1e-3 the trip errors
of a level moved by 0.2 mV between time steps, and at ff_cold the offset read 0.2 mV below its value
at 1e-4 at every step. At 1e-4 the window reads agree within 0.02 mV from 10 ns to 40 ns, except one
level at 20 ns (below). The tolerance costs about 30 % more time per run. Runs of
`doc/read_studies.py steps` on the benches of the commit "Comparator bench keeps only the offset's
window reads, with the lag's exponent from a slower third slope; the write-and-read pattern moves to
a read bench at the corners; one replica stage drawn with m=4; tolerance 1e-4; CI prints each step's
processor time", six at once while other runs shared the machine (8 cores), so only the ratios of
the times mean much:

| Step, tolerance | offset_mv tt | ff_cold | lag_exponent tt | ff_cold | conversion_check_mv tt | ff_cold | run at tt |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 10 ns, 1e-4 | +0.241 | +0.908 | 0.5132 | 0.5190 | +0.010 | -0.256 | 57.6 s |
| 20 ns, 1e-4 | +0.236 | +0.948 | 0.5132 | 0.5191 | +0.005 | -0.269 | 36.7 s |
| 40 ns, 1e-4 | +0.224 | +0.899 | 0.5126 | 0.5187 | +0.014 | -0.264 | 28.2 s |
| 80 ns, 1e-4 | +0.215 | +0.891 | 0.5120 | 0.5182 | -0.011 | -0.267 | 23.8 s |
| 20 ns, 1e-3 | +0.249 | +0.702 | 0.5139 | 0.5194 | -0.021 | -0.280 | 32.6 s |
| 40 ns, 1e-3 | +0.239 | +0.700 | 0.5127 | 0.5185 | +0.002 | -0.252 | 21.6 s |

At 20 ns and ff_cold the 0.9 V level alone reads 0.14 mV lower at both of its slopes, which moves
the offset by 0.04 mV. The 10 ns and 40 ns runs agree, so we read it as an outlier of that step. At
tt the read bench gave, in the same study run again on the commit "Read benches check the CDS gain
and vref once, where the trip errors are taken; the read module drops an unused import":

| Step, tolerance | level_error_mv | white_margin_lsb | kickback_mv | read_change_mv | read run |
| --- | --- | --- | --- | --- | --- |
| 10 ns, 1e-4 | 0.005 | 4.693 | -2.109 | 1.440 | 50.3 s |
| 20 ns, 1e-4 | 0.011 | 4.752 | -2.122 | 1.393 | 34.4 s |
| 40 ns, 1e-4 | 0.010 | 4.743 | -2.124 | 1.299 | 23.0 s |
| 80 ns, 1e-4 | 0.011 | 4.739 | -2.123 | 1.228 | 16.7 s |
| 20 ns, 1e-3 | 0.009 | 4.718 | -2.108 | 1.630 | 28.5 s |
| 40 ns, 1e-3 | 0.032 | 4.764 | -2.101 | 1.508 | 16.7 s |

The offset at 40 ns lies within 0.02 mV of the 10 ns run at both corners, and 80 ns would save about
a sixth of the time for 0.01 mV to 0.03 mV. We keep 40 ns, because at 60 ns the earlier bench
stopped on a time step too small in 16 of 40 mismatch samples. Each read's change of its state
after a whole conversion still spreads by 0.2 mV between steps at 1e-4 (and at 1e-5), so
read_change_mv is good to about 0.2 mV.

## Results on the schematic

From sign-off's runs in the clean-clone CI run of the commit "Read note and design review: the lean
comparator bench, the read bench, the zero-slope rule against slow ramps at every corner, the time
step and tolerance, and the two reviews of the change". Sign-off now simulates the cell's own
schematic stage (see "A cell without auto-zero" for the runs before, which took the extracted one).

| Comparator bench | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| offset_mv | +0.224 | -0.142 | +0.899 |
| offset_square_root_mv (earlier rule) | -0.145 | -0.509 | +0.352 |
| lag_exponent | 0.5126 | 0.5128 | 0.5187 |
| trip_delay_ns | 1109 | 1095 | 1118 |
| conversion_check_mv | +0.014 | +0.249 | -0.264 |
| zero_gain_error_pct | +0.021 | -0.056 | +0.113 |
| zero_level_error_mv | 0.001 | 0.005 | 0.001 |
| trip_misses | 0 | 0 | 0 |

| Read bench | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| level_error_mv | 0.010 | 0.046 | 0.027 |
| read_gain_error_pct | +0.013 | -0.081 | +0.100 |
| white_margin_lsb | 4.74 | 5.18 | 4.17 |
| white_count | 256.1 | 256.0 | 256.4 |
| kickback_mv | -2.12 | -2.15 | -1.89 |
| input_low_v | 0.241 | 0.231 | 0.251 |
| input_high_v | 0.957 | 0.976 | 0.933 |
| neighbour_mv | -0.004 | 0.081 | 0.021 |
| read_change_mv | 1.30 | 0.77 | 2.09 |
| overrange_change_mv | 0.38 | -0.23 | 1.29 |
| read_misses | 0 | 0 | 0 |

Over the 40 mismatch samples of the comparator_offset row at tt, offset_mv ranges from -2.36 mV to
+2.49 mV with a mean of +0.11 mV and a sigma of 0.97 mV, so -2.81 mV to +3.03 mV at 3 sigma against
5 mV. The lag's exponent stays within 0.508 to 0.513 and trip_misses at 0 in every sample. The
earlier rule on the same samples reads a mean of -0.26 mV.

Each row's worst figure before this change (the clean-clone CI run of the commit "autozero_removed
leaves the pending list: the faulted cell's comparator runs finish at every corner") and after:

| Row | Before | After |
| --- | --- | --- |
| comparator_offset (3 sigma of 40 samples) | -3.46 mV | +3.03 mV |
| comparator_offset_corners | +0.37 mV (ff_cold) | +0.90 mV (ff_cold) |
| white_margin (stretch) | 3.46 LSB (ff_cold) | 4.17 LSB (ff_cold) |
| level_error (stretch) | 0.054 mV (ff_cold) | 0.046 mV (ss_hot) |
| read_input_low (stretch) | 0.236 V (ss_hot) | 0.231 V (ss_hot) |
| read_input_high (stretch) | 0.973 V (ss_hot) | 0.976 V (ss_hot) |
| read_misses (stretch) | 0 | 0 |

The offsets moved up by about 0.4 mV, the error of the earlier rule. The white state gained margin
because the read bench converts it before any other read of it, where the earlier bench read it
twice first and each read raised it. The over-range state never trips, reads back within 1.29 mV
and takes the input no lower than 0.231 V.

## Open points

- Each read moves its state by 0.77 mV to 2.09 mV, against the plan's 0.4 mV. Auto-zero leaves
  0.4 mV to 0.6 mV on the input, and the restore puts that charge on C_F, where it is about three
  times larger. The ripple bench's six reads will show the sum; the pending list holds the case.
- The comparator and read benches stay above their processor-time allowances (below).

## Processor time

The comparator bench runs 43 times a sign-off (three corners and 40 samples) and the read bench 3
times. Lone runs at tt of each deck with the kit's models, on this machine (8 cores, with at most
one other run beside it), measured with `/usr/bin/time`. "Before" is the commit "Read note: the
bench's earlier run time is marked as such, and the settings' effect is stated for the offset and
level error", "after" the commit "Comparator bench keeps only the offset's window reads, with the
lag's exponent from a slower third slope; the write-and-read pattern moves to a read bench at the
corners; one replica stage drawn with m=4; tolerance 1e-4; CI prints each step's processor time" for
the comparator and read benches, and the commit "Read benches check the CDS gain and vref once,
where the trip errors are taken; the read module drops an unused import" for the others, whose only
change is the replica in their periphery:

| Bench | Simulated | One run | Runs a sign-off | A sign-off | Allowance |
| --- | --- | --- | --- | --- | --- |
| comparator before | 381.7 us | 36.0 s | 43 | 1549 s | |
| comparator | 164.7 us | 20.2 s | 43 | 869 s | 10.7 s a run, 600 s on the extracted cell |
| read | 224.8 us | 19.9 s | 3 | 60 s | a share of 200 s with the pixel, noise and gain benches |
| cds before / after | | 34.9 s / 35.2 s | 43 | 1499 s / 1514 s | 12.5 s a run, 700 s |
| diffusion before / after | | 23.0 s / 22.8 s | 43 | 990 s / 980 s | 16 s a run, 900 s |
| noise before / after | | 14.4 s / 13.7 s | 3 | 43 s / 41 s | a share of the 200 s |

The replica drawn with m=4 saves no measurable time in the cds, diffusion and noise benches, whose
cells hold far more devices. The cds and diffusion benches were made lean afterwards, and the note
"CI budget" keeps every bench's current figures.

Both benches stay above their allowances. In a run at tt of the first form of the comparator bench
(three levels at s, s/4 and s/16, 123.7 us, a working state that was not committed), 3000 of its
6100 time points came from the switching events of its
twelve operations (the writes, auto-zero, the node to `vref`, the ramp's step and the restore), each
read adding about 300 points beyond its quiet stretches. The s/64 read of the second form is a
third of its simulated time, and the tolerance of 1e-4 costs about 30 %. An 80 ns step would save a
sixth, but the cell without auto-zero then stopped on a time step too small at tt. An exponent
fixed per corner would save the s/64 read, but the Monte Carlo samples would then share tt's, and
the exponent moves by 0.006 (about 0.2 mV of offset) between the corners. The read bench's five
whole conversions are 140 us of its 225 us, which the pattern test needs.

The whole CI on a clean clone with an empty HOME, in the run of the commit "Pending rows and the
read note give the lean benches' figures from their clean-clone CI run; the measure commands of
both read benches share their printing", against the landed run before this change that the plan's
review measured:

| CI step | Before, 2 cores | After, 2 cores (`taskset -c 0,1`) | After, 8 cores |
| --- | --- | --- | --- |
| install | 49 s | 45 s | 42 s |
| tests | 215 s | 199 s (298 processor-seconds) | 135 s (244) |
| build | 275 s | 316 s (526) | 144 s (441) |
| predictions | 148 s | 121 s (241) | 46 s (223) |
| sign-off's spec check | 2271 s | 1915 s | 660 s |
| sign-off's faults | 738 s | 501 s | 175 s |
| in all | 3698 s (61.6 minutes) | 3098 s (51.6 minutes), 5897 processor-seconds | 1203 s, 6048 processor-seconds |

The 8-core run was of the commit before (same benches). Under eight runs at once each ngspice run
takes longer than alone (the comparator's 43 runs summed 1373 s, 31.9 s a run), so its processor
time is higher than the 2-core run's. The 2-core run's processor time over 2 is 2949 s, and with
the serial install (45 s) 2994 s (49.9 minutes), against the 3098 s it took.

## A cell without auto-zero

The fault autozero_removed takes both halves of the auto-zero switch out of the schematic, so the
stage input keeps whatever charge the last operation left on it, and the row
comparator_offset_corners must catch it. In sign-off's fault run on the commit "Pending rows of the
read name the runs that their figures come from", the run at ff_cold stopped at 178.847 us on a time
step too small. Sign-off then simulated the cell's schematic with the extracted `dampix_gain`, which
the bench's four replica stages pulled in and whose first definition in sign-off's cell file also
replaced the cell's own stage. Runs of `signoff sim --schematic` with the fault's schematic stopped
in two ways:

- At the operating point. The input has no DC path, and at ff_cold the operating point ended with
  every node NaN (10 of 40 mismatch samples).
- In the transient, always while the ramp rose fast (the 400 ns jump to a window at about 2.3 V/us,
  or the 200 ns return after a write, 2.5 V/us for the 0.5 V state) and carried the floating input
  through the trip (8 of 40 samples at ff_cold, 3 of 40 at tt). The output then fell from its upper
  rail at about 7 V/us between 40 ns steps, and ngspice cut the step to 5e-20 s without converging.
  It retries a rejected step from its last Newton iterate, which the PSP models load, so no shorter
  step recovers. The intact cell trips only on the slow measured rises.

The bench now starts the stage input at the auto-zero level and limits the ramp's other rises (see
"Comparator bench"). Both apply to the intact cell too. We tried other settings on the stopping
runs first (with the schematic stage) and kept none of them:

| Setting | Faulted runs that stopped |
| --- | --- |
| `rshunt` of 1e13, 1e14 or 1e15 ohm, without the initial condition | the operating point of ff_cold sample 4 failed at 1e13 and 1e15 ohm |
| the initial condition with `trtol=1` | 8 of 40 samples at ff_cold, 2 of 40 at tt |
| the initial condition alone | 1 of those 8 ff_cold samples |
| the initial condition with `reltol=1e-4` | 1 of those 8 |
| the initial condition with the KLU solver | 5 of those 8, 3 of them at the operating point |
| the initial condition with a 20 ns maximum step | none of those 8, but every step of the run is halved |
| the initial condition with rises of 0.5 V/us | none of 83 runs with the schematic stage; 1 of 40 ff_cold samples with the extracted stage (sample 25, at 229.8 us inside a jump) |

With rises of 0.25 V/us every faulted run finishes, and the fault fails its row at every corner and
in every sample. The corners are sign-off's faults check in the clean-clone CI run of the commit
"autozero_removed leaves the pending list: the faulted cell's comparator runs finish at every
corner", and the samples are runs of `signoff sim` of the fault's schematic with the extracted
stage, as sign-off runs it:

| Faulted runs | Finished | offset_mv |
| --- | --- | --- |
| tt, ss_hot, ff_cold | 3 of 3 | -322.8 to -351.0 (ss_hot) |
| 40 samples at tt | 40 of 40 | -327.9 to -358.8 at 3 sigma |
| 40 samples at ff_cold | 40 of 40 | -306.6 to -337.3 at 3 sigma |

They differ from the -6.2 mV (tt), +42.0 mV (ss_hot) and -26.0 mV (ff_cold) of the earlier runs,
whose input started wherever the operating point search left it (0.81 V in ff_cold sample 20). In
the reviewer's run at 0.5 V/us with the input started at 0.69 V, ff_cold read -367.7 mV, so the
figure depends on the input's first charge but the verdict does not. We did not trace the
difference further. Every run misses 11 or 12 of its conversions.

The intact cell's offset and level error moved by less than the 40 ns step's own spread against a
5 ns step (0.07 mV and 0.03 mV), and its white margin by up to 0.04 LSB. These are runs of
`signoff sim` of both versions with the extracted stage, same corners and seeds:

| Figure | tt before / after | ss_hot before / after | ff_cold before / after |
| --- | --- | --- | --- |
| offset_mv | +0.001 / +0.005 | -0.340 / -0.316 | +0.353 / +0.371 |
| level_error_mv | 0.0228 / 0.0244 | 0.0515 / 0.0519 | 0.0553 / 0.0543 |
| white_margin_lsb | 4.442 / 4.462 | 5.081 / 5.123 | 3.435 / 3.457 |
| read_change_mv | 1.736 / 1.733 | 1.128 / 1.113 | 2.556 / 2.547 |
| trip_delay_ns | 1108.1 / 1108.0 | 1088.0 / 1088.0 | 1124.2 / 1124.0 |
| kickback_mv | -1.535 / -1.543 | -1.692 / -1.690 | -1.152 / -1.158 |

Over the 40 samples of comparator_offset at tt, offset_mv moved by -0.015 mV to +0.004 mV in each
sample: mean -0.296 mV and sigma 1.053 mV before, -0.296 mV and 1.054 mV after. In the reviewer's
runs at 0.5 V/us (see "A cell without auto-zero" in the design review) the windowed trips moved
most, because after the longer jump the output starts its window lower and closer to settled, and
the white state's own windowed reads disturbed it less before its whole read.

With the lean comparator bench the fault still fails its row at every corner: -280.8 mV (tt),
-295.5 mV (ss_hot) and -240.7 mV (ff_cold) in sign-off's faults check of the CI run named under
"Results on the schematic", which simulates the cell's own schematic stage. Every one of its eight
reads trips before its window and is read at the window's start, and the lag's exponent is held at
0.4, so each run counts 9 trip misses. The figure comes from the extrapolation of those window
starts and moved by up to about 100 mV from the earlier bench, but the verdict does not depend on
it. With an 80 ns maximum step the same cell stopped on a time step too small at tt (at 134.2 us, in
`signoff sim` of a copy of the commit "Comparator bench keeps only the offset's window reads, ..."
with the fault's patch applied), so the bench keeps 40 ns.
