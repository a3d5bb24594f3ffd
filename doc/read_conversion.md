# Read and conversion of dampix_cell

The gain stage that writes a state by CDS also converts it. For a read, the stage is auto-zeroed
with the pixel's plate on its input, and then the node goes to `vref`. The charge
C_F (V_node - `vref`) moves onto the floating input, which falls below its auto-zero level V_Q.
C's left plate sits on the global ramp, which brings the input back to V_Q when it has risen by
(C_F / C) (V_node - `vref`) from rest. There the output `cmp` falls and the bottom tier stops its
count. The conversion gain C_F / C is the inverse of the CDS gain, so a state written by CDS converts
its follower drop with unity gain whatever C, C_F and V_Q are. After the ramp, the node goes to the
stage output until the input is back at V_Q, which puts the charge back on C_F.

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

The bench (`benches/comparator.sp.j2`, `dampix measure comparator`) runs one cell. The stage's bias
comes from kit-transistor mirrors on the cell's `avdd`, and `vpl` from four copies of the stage on
the same bias lines, auto-zeroed and buffered by an ideal unity amplifier. `cmp` carries 50 fF. The
follower stays off and the photodiodes in reset.

States are written by the cell's own CDS write with C's left plate on the ramp, which falls by the
level over the CDS gain. The order is:

1. a reference conversion of pixel 1 with its node on `vref`;
2. writes of pixels 1 to 4 at `vref` plus 0.1 V, 0.5 V, 0.9 V and 1.0 V (white);
3. each pixel read in turn at a sixteenth, a quarter and all of the conversion slope;
4. a kick read of pixel 2;
5. pixel 1 written again at `vref` + 1.2 V, the most that the clamp lets a node reach, and
   converted over the whole ramp.

The slow ramps run only a window from 3 LSB below the written step to 8 LSB past the expected lag.
Conversions at the conversion slope run the whole ramp, so that the input spends the time of a real
conversion away from V_Q. The deck integrates with Gear's method at a 40 ns maximum step, because
the trapezoidal rule rang on the state node by about 2 mV from step to step while the stage drove
it through the node switch. Against a 5 ns step at tt, the figures moved by 0.07 mV (offset),
0.03 mV (level error), 0.03 % (gain error), 7 ns (trip delay), 0.05 mV (kickback) and 0.003 LSB
(white margin). A 60 ns step would save a fifth of the time, but ngspice stopped on a time step too
small in the over-range write of 16 of 40 mismatch samples and at ff_cold. Before the settings
below, a run took about 38 s on one thread of this machine, and 233 s at the 5 ns step.

Two settings of the bench serve a cell whose auto-zero never closes (see "A cell without auto-zero"
below). The transient starts with the stage input at the specified auto-zero level of 0.70 V (an
`.ic`), and outside its measured rises the ramp rises at 0.25 V/us at most, so the jump to a window
takes at least 400 ns and a write's return to rest at least 200 ns. The run grows from 348.8 us to
381.7 us of simulated time, and sign-off's deck at tt from 43.3 to 45.4 processor-seconds (two runs
side by side on an idle machine of this kind, 8 cores). The intact cell has its auto-zero closed at
the start, its input settles within 1 uV of its own level 0.42 us to 0.44 us later (ss_hot and
ff_cold), and it trips only on the measured rises, so neither setting moves its offset or level
error beyond the step's spread (figures below).

| Figure | Definition |
| --- | --- |
| trip error | ramp's rise from rest at the trip (`cmp` falling through half the supply) minus (V_node - `vref`) / G, with V_node taken with its plate on `vpl` just before the read |
| zero-slope error | 2 E(s/16) - E(s/4) of each level |
| offset_mv | value at `vref` of the line through the zero-slope errors of 0.1 V, 0.5 V and 0.9 V |
| read_gain_error_pct | slope of the line through the conversion-slope errors of the same levels, times 100 |
| level_error_mv | largest distance of the four levels (white included) from that line |
| trip_delay_ns | conversion-slope error less zero-slope error, over the slope, largest over the levels |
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
the input device's drain down through its gate-drain capacitance. In a run of the bench at tt with
the ramp held flat 3 LSB past the trip, the input fell 0.08 mV as `cmp` went from 1.73 V to
0.52 V, and 1.3 mV more as it went on to 0.17 V. The
ramp's share is taken with its share b measured before the output starts to fall, so only the
part of the ramp before the hold enters.

A conversion that does not trip while its ramp rises is read at the start of its ramp (when the
output was already low there) or at its end, as a saturated count would read it, and counts in
read_misses. The intact cell must have none at any corner (a goal of the configuration), so the
rule only gives a broken comparator a figure that fails its row rather than no figure at all.

The gain and level figures come from the whole conversions, because a leak on the input grows with
the time that the input spends below V_Q, which only a whole ramp gives. The lag at the conversion
slope is nearly the same at every level (43.44 mV to 43.48 mV at tt), so it cancels from the line's
slope and distances. A 100 GOhm path from the input to `cmp` at ss_hot moved read_gain_error_pct from
-0.082 % to -0.331 % and offset_mv from -0.46 mV to -1.37 mV, while the zero-slope line alone read
-0.054 %.

`trip_delay_ns` is held in a test against sqrt(2 C_L dV / (g_m b s)) at tt: 50 fF, the output's
rail less half the supply (1.44 V), g_m of 10.85 uS from the sizing's gm/ID and b from the bench
(0.321) give 1029 ns against 1116 ns in the recorded run of the bench
(`tests/cases/comparator/comparator_tt.out`, written by the bench at tt with the kit's models).

## Results on the schematic

The bench has changed since these runs, for a cell without auto-zero, and the section of that name
below gives how far each figure moved. From sign-off's runs of the comparator bench in the CI run of the commit "Read and conversion through the auto-zeroed stage, with the comparator bench":

| Figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| offset_mv | +0.001 | -0.340 | +0.353 |
| level_error_mv | 0.023 | 0.052 | 0.055 |
| read_gain_error_pct | -0.000 | -0.081 | +0.077 |
| trip_delay_ns | 1108 | 1088 | 1124 |
| white_margin_lsb | 4.44 | 5.08 | 3.44 |
| white_count | 256.5 | 256.1 | 257.2 |
| kickback_mv | -1.54 | -1.69 | -1.15 |
| input_low_v | 0.246 | 0.236 | 0.257 |
| input_high_v | 0.954 | 0.973 | 0.930 |
| neighbour_mv | -0.008 | 0.117 | 0.030 |
| read_change_mv | 1.74 | 1.13 | 2.56 |
| overrange_change_mv | 0.35 | -0.12 | 1.01 |
| read_misses | 0 | 0 | 0 |

Over the 40 mismatch samples of the comparator_offset row at tt, offset_mv ranges from -2.52 mV to
+2.49 mV with a mean of -0.30 mV and a sigma of 1.05 mV, so -3.46 mV to +2.86 mV at 3 sigma against
5 mV. The sigma is above the 0.89 mV that the sizing predicts for the stage against its replica.
That prediction leaves out the mismatch of the cell's switches and capacitors, which the read
carries.

The over-range state never trips, reads back within 1.01 mV and takes the input no lower than
0.236 V. White counts 256 to 257 and saturates at 255.

## Open points

- Each read moves its state by 1.1 mV to 2.5 mV, against the plan's 0.4 mV. Auto-zero leaves 0.4 mV
  to 0.6 mV on the input, and the restore puts that charge on C_F, where it is about three times
  larger. The ripple bench's six reads will show the sum; the pending list holds the case.

## A cell without auto-zero

The fault autozero_removed takes both halves of the auto-zero switch out of the schematic, so the
stage input keeps whatever charge the last operation left on it, and the row
comparator_offset_corners must catch it. In sign-off's fault run on the commit "Pending rows of the
read name the runs that their figures come from", the run at ff_cold stopped at 178.847 us on a time
step too small. Sign-off simulates the cell's schematic with the extracted `dampix_gain`, because
that cell has a layout. Runs of `signoff sim --schematic` with the fault's schematic stopped in two
ways:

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
corner", and the samples are runs of `signoff sim` of the fault's schematic with the extracted stage,
as sign-off runs it:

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
