# Pixel, source follower and CDS write

Each of the four pixels of `dampix_cell` has a photodiode, a PMOS hard reset to `avdd`, an
anti-blooming clamp and a transmission-gate select onto the one source follower (SF) of the cell.
The SF drives the left plate of the CDS capacitor C through a two-way transmission gate, whose
other way is the ramp. The right plate of C is the stage input. A pixel is written by CDS onto
its own C_F (C_P and its four C_E), with the node and plate switches of the exchange network, so
that the node ends at `vref` + (C / C_F) times the SF drop between t0 and t1.

The schematic is rendered by `dampix netlist` from `dampix/templates/cells/dampix_cell.spice.j2`
and the sizing into `build/cells/dampix_cell.spice`.

## Circuit

| Device | Per | Model and size | Between |
| --- | --- | --- | --- |
| photodiode | pixel | `dantenna` 8 um by 8 um | `avss` (anode), `pdK` (cathode) |
| reset | pixel | `sg13_hv_pmos` W 0.3 um L 0.4 um, gate `rst_b` | `pdK`, `avdd` |
| clamp | pixel | `sg13_hv_nmos` W 10 um L 0.45 um, gate `vab` | `avdd`, `pdK` |
| select | pixel | transmission gate of W 0.3 um halves, gates `selK` and `selK_b` | `pdK`, SF gate |
| source follower | cell | `sg13_hv_nmos` W 0.3 um L 0.6 um | `avdd`, SF output |
| sink | cell | `sg13_hv_nmos` W 2.5 um L 2 um, gate `sfb` | SF output, `avss` |
| left-plate switch | cell | two transmission gates of W 0.3 um halves, gates `cds` and `cds_b` | C's left plate, SF output or `ramp` |
| C | cell | `cap_cmim`, drawn like C_F | stage input (top plate), left plate |

The reset is a lone PMOS, because its source is the supply, so its line `rst_b` is asserted low.
The select and the left-plate switch carry voltages near 2 V and above, so they are transmission
gates. The clamp is an HV NMOS whose bulk is `avss`, so its threshold at the clamp level carries
the body effect of about 2 V, which its replica in the periphery shares.

## Ports added to the cell

| Port | Kind | Function |
| --- | --- | --- |
| pd1 to pd4 | analog | photodiode cathodes, where a bench attaches the photocurrent |
| ramp | analog | global ramp, on C's left plate outside the write |
| vab | bias | gate line of the clamps |
| sfb | bias | gate of the SF sink; the periphery holds it at 0 V outside acquisition |
| cds, cds_b | control | C's left plate on the SF output (asserted) or on `ramp` |
| rst_b | control | photodiode reset, asserted low; one line for the four photodiodes |
| sel1 to sel4, sel1_b to sel4_b | control | photodiode select |

## Sizing

`dampix size` sizes the pixel from the gm/ID tables, which reach a source-bulk voltage of 2.5 V,
because the SF output sits near 2 V at reset.

- The sink is the narrowest device of 2 um length whose 2 I / gm stays at or below 0.2 V at every
  corner, at the specification's SF current. The bench's `sfb` mirror diode copies it.
- The SF is the device of least gate area, because its gate loads the photodiode, whose gain
  gm / (gm + gmb + gds + gds,sink) reaches `pixel.sf_min_gain` at every corner, both at the reset
  level and in the middle of the span, and whose swing at ss_hot (output at reset less 2 I / gm of
  the sink) holds the over-range level `pixel.overrange_v` divided by the CDS gain.
- The clamp is the device of least gate area whose node at the brightest photocurrent stays
  within 80 % of the room between `pixel.clamp_v` and `pixel.overrange_v`, at every corner. The
  replica holds the node at `pixel.clamp_v` when the clamp carries twice full scale, so a
  brighter pixel falls further by the clamp's gate-source step between the two currents (with
  the body effect of the falling source), seen at the node through the SF and the CDS gain, and
  by 3 sigma of the clamp's threshold offset against its replica. The brightest photocurrent is
  `pixel.brightest` full scales over `pixel.exposure_us` (1 us, the cds bench's light window,
  shorter than any exposure that holds the cds row). The last 20 % of the room is left to the
  offsets of the periphery's replica.
- Reset, select and the left-plate switch are of least size.
- The photodiode's full-scale charge is its depletion charge, read from the kit's `darea` and
  `dperim` models, and the charge of the devices on its node (reset, clamp, select, and through
  the select the SF gate and the other selects), from an AC run at the middle of the drop. The
  drop is the one that moves the SF output by the span over the CDS gain at tt. The clamp is one
  of those devices and depends on the full-scale photocurrent, so the two are found together in
  two or three passes. The devices put 9.2 fF on the node, beside 36 fF of junction at reset.

`dampix size` prints the follower's swing at ss_hot against the span over the CDS gain:

```
follower swing at ss_hot: 1.648 V against span / CDS gain 1.000 V (over-range 1.200 V)
```

## CDS write

The table gives the write of pixel K as the cds bench drives it, in ns from its start. Its
t1 - t0 of 1.5 us is the bench's, and fails the cds row under light that lasts until t1.

| Time | Event |
| --- | --- |
| 0 | `selK` asserted, photodiodes in reset, stage auto-zeroed, node on `vref`, C on the SF output |
| 5, 10 | plate leaves `vpl`, then goes to the stage input |
| 870 | reset released |
| 900 | auto-zero opens (t0) |
| 910, 915 | node leaves `vref`, then goes to the stage output |
| 1000 | light on for the exposure (1 us) |
| 2400 | node floats (t1) |
| 2405, 2410 | plate leaves the stage input, then returns to `vpl` |
| 2430 | select released, auto-zero closed |

Two margins set this timing.

- Auto-zero must settle before t0. At the start of a write the SF output jumps from the previous
  pixel's level back to the reset level, and auto-zero closes onto the previous output, and both
  kicks decay with about 90 ns at ss_hot. With t0 400 ns after the start, a dim pixel written
  after a bright one read -7.7 % at ss_hot, and with 900 ns the memory is 0.04 mV at most.
- The reset must be released just before t0. A bright photodiode falls from its reset level as
  soon as the reset opens, and what it falls before t0 is lost from its signal. With the reset
  released at 200 ns, a photodiode at twice full scale wrote only 76 mV at tt and one at 20 full
  scales wrote 3 mV. Released 30 ns before t0, the pixel at 20 full scales writes more than
  white at every corner.

The light in the bench stops 400 ns before t1, so the stage has followed the SF when the node is
sampled. A real exposure lasts until t1, and the stage then lags the falling SF output by 64 ns
to 72 ns, which takes that lag over the exposure off the signal (-4.6 % at tt for a 1.4 us
exposure). The cds row therefore holds only for an exposure (t1 - t0) of 3.6 us or longer. A
shorter exposure lit until t1 fails it, the table's 1.5 us among them, and one of 1 ms makes the
loss negligible. The figures of this section are from the runs of the review of this write (see
"Pixel and CDS write" in the design review).

## Clamp line

The periphery sets `vab` from a replica clamp, a diode-connected copy of the clamp that carries
the over-range photocurrent (twice full scale). An amplifier holds the replica's source where a
replica SF sits `pixel.clamp_v` over the CDS gain below a replica SF with its gate on the supply,
so that the clamp level follows the SF gain at every corner. A photodiode that would fall further
is held where its clamp carries the photocurrent, so the node ends near `vref` + `pixel.clamp_v`,
and a brighter pixel rises by the clamp's subthreshold step, seen at the node, for each decade of
current.

- The offset of the two replica SFs enters every clamp level of the array, so the periphery draws
  each as 16 copies of the cell's SF and sink at the cell's current density, which divides their
  threshold mismatch by 4. With single copies the brightest node spread by 18 mV (sigma) over 40
  mismatch samples at tt and reached 1.697 V in one of them (`signoff sim` of the cds bench on
  the schematic, before the change).
- The periphery buffers the replica's gate onto `vab`. When a bright scene falls on an array, the
  gates of its clamps couple the falling photodiodes onto the line, and the replica's current
  (about 0.1 uA) cannot restore it before t1. Without a buffer the node of an over-range pixel
  among 256 lit pixels reached 2.0 V in the review of this write, with clamps of W 4 um. The
  bench's buffer is ideal, so the drive that a real buffer needs (the coupled current of the
  clamps it serves) is the periphery's to size.

## cds and pixel benches

Both benches drive one cell, with its bias lines from kit-transistor mirrors on the cell's `avdd`,
`vpl` from an auto-zeroed replica of the stage drawn four times wider, `vab` from the replica
clamp, and 50 fF on `cmp`. A pixel is written once in the dark and once under light, and in a lit
write every photodiode that the bench writes is lit, at 50 %, twice full scale, 10 % and 90 %
(pixels 1 to 4). A pixel that a bench never writes stays on `vref` with its plate on `vpl` and its
photodiode dark.

- cds (43 runs a sign-off: the corners and the 40 mismatch samples) writes only the pixels whose
  gain error the rows read, in the order dark 1, dark 3, dark 4, light 1, light 3, light 4.
- pixel (the three corners) writes dark 2, dark 3, light 2, light 3 and bright 2. The over-range
  photodiode 2 is lit from the start of each lit write through t1, as a bright scene would be, so
  it leaves reset already lit and sits on its clamp when it is written. The dim pixel 3 is
  written right after it, because only that write catches a write that remembers the one before
  (-7.7 % at ss_hot with t0 at 400 ns). The last write takes pixel 2 at the brightest light.
  Before the transient the SF is swept through photodiode 2, which a resistor of 1 ohm forces
  (10^15 ohm in the transient).

| Figure | Bench | Definition |
| --- | --- | --- |
| gain_error_pct | cds | for pixels 1, 3 and 4, the step of the node between the dark and the lit write over the step of the SF drop (t0 to t1) between them, divided by the specified CDS gain, less 1, times 100; the value of largest magnitude, with its sign |
| sf_gain | cds | SF drop over photodiode drop in the lit write of pixel 1 (50 %) |
| dark_mv | cds | node after a dark write less `vref`, the largest of the three pixels, with its sign |
| dark_rate_mv_per_us | cds | the largest SF drop of a dark write, times the CDS gain, over t1 - t0 |
| after_overrange_gain_error_pct | pixel | the gain error of pixel 3, written right after the over-range pixel |
| overrange_node_v | pixel | node after the lit write of pixel 2 (twice full scale) |
| brightest_node_v | pixel | node after the last write of pixel 2 (`pixel.brightest` full scales) |
| clamp_step_v | pixel | photodiode 2 at t1 in its lit write less the same at the brightest light |
| sf_swing_v | pixel | SF output with its gate on the supply, less the lowest output from which its incremental gain stays at 80 % or more of its gain there (the sweep) |

Each pixel's gain is taken against its own dark write, so that its dark current and the
injection of its switches cancel. `dampix measure cds` and `dampix measure pixel` read these from
what ngspice printed, the second also from the sweep file that the deck writes beside it. The
configuration holds overrange_node_v and brightest_node_v between `vref` + 1.0 V and `vref` + 1.2 V
(1.5 V to 1.7 V) at every corner, and after_overrange_gain_error_pct within the cds row's 2 %, as
stretch rows of their own with a goal on each. The upper bound of the nodes keeps a saturated
pixel inside the read's range, and the lower one keeps a bright pixel from reading darker than
white.

### Against the whole deck

The study deck `cds_bench(study="whole")` writes as the two benches did when they were one: every
pixel dark, then every pixel lit, then pixel 2 at the brightest light, after the sweep through
photodiode 1. With the same settings and mismatch draws, the lean benches agree with it within
0.003 points, well inside the 0.02 points that `tests/test_cds.py` holds on the recorded runs of
`tests/cases/write`:

| Run | cds gain_error_pct | whole deck | pixel 1, 3, 4 at most apart |
| --- | ---: | ---: | ---: |
| tt | +0.0749 % | +0.0726 % | 0.0022 |
| sample 1 | -0.1721 % | -0.1722 % | 0.0026 |
| sample 2 | +0.0952 % | +0.0946 % | 0.0027 |

The pixel bench at tt reads after_overrange_gain_error_pct +0.0727 % against +0.0726 % in the
whole deck, and its nodes, clamp step and swing agree within 0.01 mV. Pixel 3 read +0.0749 % after
pixel 1 in the cds bench at tt and +0.0727 % after the over-range pixel 2, so with t0 at 900 ns
the write keeps no memory of a saturated pixel that these runs can resolve.

A second run of the pixel bench with t0 moved to 400 ns and to 500 ns (the reset released 30 ns
before) shows what it catches. It was run by the review of this change ("Lean write and diffusion
benches" in the design review), at the settings first chosen (Gear, reltol 1e-4):

| t0 | pixel bench, ss_hot | tt | ff_cold | cds bench, ss_hot | tt | ff_cold |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| 400 ns | -8.33 % | -2.67 % | -0.44 % | -5.21 % (pixel 3) | | |
| 500 ns | -2.74 % | -0.66 % | +0.09 % | -1.65 % | -0.43 % | +0.12 % |
| 900 ns (the cell) | +0.032 % | +0.034 % | +0.212 % | | | |

With t0 at 500 ns only the pixel bench at ss_hot fails its goal, so the lean cds bench alone would
have missed the memory.

### Time step and tolerance

The three decks integrate with Gear's method at ngspice's default tolerances, a 10 ns maximum step
and print step, and every sample time a time point of its own (a pwl source with a corner at each
sample time). The earlier cds bench ran the trapezoidal rule at a 2 ns step and interpolated its
samples between time points. At t0 the follower output still settles from the reset's release,
and between time points 10 ns apart the interpolation moved the dim pixel 3 (a 0.1 V signal, so
0.1 points is 100 uV at the node) by up to 0.2 points. Its gain errors then lay 0.02 to 0.26 points
from two tight references, one for each method (Gear at reltol 1e-5 with a charge tolerance of
1e-17 C, and the trapezoidal rule at 1e-4 and 1e-17 C with a 1 ns step). At the benches' settings
they lie within 0.041 points of both references at tt and ss_hot and within 0.061 points at
ff_cold, where the references themselves differ by 0.021 points on pixel 3. In four mismatch
samples at tt they lie within 0.037 points of the Gear reference. A relative tolerance of 1e-4
costs a quarter more time points and reads further from the references. A charge tolerance of
1e-17 C brings pixel 3 about 0.02 points closer for half again as many time points.
Runs of `.venv/bin/python doc/write_studies.py steps --bench cds --corner CORNER` on the decks of
the commit "Write benches integrate with Gear at ngspice's default tolerance and take every sample
time as a time point of its own; missing samples are named in the plan's order; recorded runs of the
new decks", on this machine with other runs beside them, in percent:

| Settings | tt: pixels 1, 3, 4 | ss_hot | ff_cold | time points at tt |
| --- | --- | --- | --- | ---: |
| Gear, 10 ns, samples as time points (the benches) | -0.008, +0.075, -0.070 | +0.028, +0.040, -0.016 | +0.009, +0.061, -0.092 | 2498 |
| the same at 5 ns | -0.006, +0.074, -0.071 | +0.030, +0.034, -0.018 | +0.009, +0.061, -0.093 | 3932 |
| the same at 20 ns | -0.004, +0.080, -0.066 | +0.034, +0.050, -0.010 | +0.012, +0.141, -0.089 | 1811 |
| the same with the samples interpolated | -0.065, -0.048, -0.110 | +0.012, +0.019, -0.022 | -0.155, -0.143, -0.189 | 2431 |
| the same at reltol 1e-4 | -0.025, +0.040, -0.073 | +0.013, +0.028, -0.012 | -0.018, +0.079, -0.110 | 3125 |
| the same with chgtol 1e-17 | -0.010, +0.090, -0.066 | +0.019, +0.041, -0.008 | +0.016, +0.106, -0.098 | 3905 |
| trapezoidal, 2 ns, interpolated (the earlier bench) | -0.067, -0.054, -0.113 | +0.007, +0.015, -0.026 | -0.154, -0.142, -0.176 | 8210 |
| Gear, reltol 1e-5, chgtol 1e-17, 10 ns (reference) | -0.006, +0.107, -0.056 | +0.026, +0.057, -0.004 | +0.020, +0.122, -0.072 | 12001 |
| trapezoidal, reltol 1e-4, chgtol 1e-17, 1 ns (reference) | -0.003, +0.116, -0.056 | +0.026, +0.035, -0.004 | +0.017, +0.101, -0.076 | 18725 |

The 20 ns step moves pixel 3 by 0.08 points at ff_cold, which is why the benches keep 10 ns. The
four samples were run with `signoff sim` of decks at these settings on the same commit, with the
reference at the same samples. A lone run at tt takes 5.9 s (cds) and 7.9 s (pixel), against
25.9 s for the earlier bench in the same session (the note "CI budget").

The kit's `dantenna` model draws about 0.5 nA at 3.3 V on 64 um2 from its soft-breakdown fit
(8 pA/um2), which discharges a dark photodiode by 8 mV/us to 20 mV/us. That sets dark_mv in the
bench's 1.5 us from t0 to t1. Against each pixel's own dark write it moves the gain error by less
than 0.2 points. Over a real exposure this leak would discharge a dark photodiode to its clamp in
about 0.1 ms, which says more about the model, fitted to antenna diodes, than about a photodiode.

## noise bench

The write is taken as two frozen samples, each a `.noise` of a weighted sum of voltages in its
own switch state. When auto-zero opens at t0, the charge of the stage input freezes (C, C_F, the
input device and the plate on the input). When the node switch opens at t1, the charge of the
node group freezes (the node, C_P and the four C_E). The two are added as uncorrelated and divided
by the CDS gain, which the bench measures by AC in the write state, to give input_noise_uv.

- Noise is integrated from 1 / (pi^2 (t1 - t0)), 67.5 kHz, to 1 GHz. At this lower limit a
  random-walk spectrum, such as the dark-current shot noise of the floating photodiode, gives
  the variance of its CDS difference exactly, and 1/f noise comes within 1 %. The upper limit
  lies 350 times above the unity gain of the write loop.
- The floating nets get their DC through 1 GH chokes, which are shorts at DC and open from 1 kHz
  up. A 10^15 ohm resistor loses to gmin against the photodiode's leak.
- The t1 sample is taken with the node at 0.5 V, 1.0 V and 1.5 V, and the largest counts.
- ktc_ratio holds a transient against `.noise` for the node switch with C_P and the four C_E. The
  transient drives a noiseless R_on and C, both read from an AC run of that network, with a held
  Gaussian source of density 4 k T R_on from `trrandom`, sampled 4000 times 6 time constants
  apart, so its rms has a spread of 1.1 %. `trnoise` draws from a pool that ngspice fills from
  its process id, which no seed reaches. `dampix measure noise` fails when ktc_ratio is more than
  5 % from 1, or when the `.noise` of the sampling capacitors is more than 3 % from the hand
  value sqrt(kT/C).
- Each switch state prints its operating point, and the measurement fails when the stage output
  is more than 50 mV from the state it holds, the input leaves 0.15 V to 1.2 V, or auto-zero
  moves the input by more than 5 mV.

The deck connects its weighted sums to nets inside the cell (`in`, `cl`, `plate1` and the exchange
plates of pixel 1). The extracted cell must keep these names, or the measurement fails.

## Results

On the schematic (the cell has no layout yet), from `signoff sim signoff/dampix_cell.toml cds pixel
noise --corner tt,ss_hot,ff_cold --samples 0` on the decks of the commit "Write benches integrate
with Gear at ngspice's default tolerance and take every sample time as a time point of its own;
missing samples are named in the plan's order; recorded runs of the new decks". The rows read the
same figures in the clean-clone CI run of that commit on 2 cores.

| Figure | Bench | tt | ss_hot | ff_cold |
| --- | --- | ---: | ---: | ---: |
| gain_error_pct (limit within 2 %, light ending 400 ns before t1) | cds | +0.075 | +0.039 | -0.092 |
| pixels 1, 3 and 4 | cds | -0.008, +0.075, -0.070 | +0.028, +0.039, -0.016 | +0.009, +0.061, -0.092 |
| sf_gain | cds | 0.848 | 0.836 | 0.860 |
| dark_mv | cds | 3.8 | 21.3 | -6.0 |
| dark_rate_mv_per_us | cds | 7.9 | 19.4 | 1.5 |
| after_overrange_gain_error_pct (goal within 2 %) | pixel | +0.073 | +0.025 | +0.058 |
| sf_swing_v | pixel | 2.035 | 1.702 | 2.375 |
| overrange_node_v (goal 1.5 V to 1.7 V) | pixel | 1.586 | 1.586 | 1.587 |
| brightest_node_v (goal 1.5 V to 1.7 V) | pixel | 1.612 | 1.618 | 1.601 |
| clamp_step_v | pixel | 0.066 | 0.077 | 0.053 |
| input_noise_uv (stretch, at most 500 uV) | noise | 438.3 | 499.0 | 382.1 |
| noise at t0 and t1, uV at the node | noise | 345.5, 269.3 | 385.2, 317.4 | 308.3, 224.7 |
| ktc_ratio | noise | 0.998 | 0.994 | 1.003 |
| kT/C by .noise and by hand, uV | noise | 132.9, 131.8 | 138.9, 137.4 | 123.1, 122.3 |

Over the 40 mismatch samples at tt of that CI run, the gain error of each pixel has a sigma of
0.104 % (pixel 1), 0.126 % (pixel 3) and 0.119 % (pixel 4), with means of -0.028 %, +0.085 % and
-0.098 %, so every pixel lies within -0.455 % and +0.463 % at 3 sigma. gain_error_pct takes the
pixel of largest error with its sign, and here it is positive in 20 samples and negative in 20, so
its sigma of 0.204 % around a mean of -0.003 % is wider than any pixel's, and the row reads
-0.616 % to +0.609 %. With the earlier bench's settings the pixels' means lay 0.04 to 0.13 points
lower, the figure was negative in 35 samples, and the row read -0.597 % to +0.296 % (the CI run of
the commit "Read deck header gives the measured run time; two blank lines before a function").

The SF swing at ss_hot, 1.70 V, holds the span over the CDS gain (1.0 V) and the over-range level
(1.2 V). The over-range node sits at 1.586 V at every corner, 86 mV above `vref` + 1.0 V, because
the replica holds the clamp level on the SF drop. The noise is just within the stretch row at
ss_hot, where the largest term is the shot noise of the photodiode's leak in the kit's model
(1.4 nA at 85 C). The auto-zero sample is the larger of the two, about twice its input noise,
because the input's charge reaches the node through (C + C_in) / C_F of about 2.
