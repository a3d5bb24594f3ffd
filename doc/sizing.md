# Sizing engine: gm/ID tables, sizing and predictions

The engine turns the specification `spec/dampix_cell.toml` into `build/sizing.json` in three
steps, each a make target:

| Step | Command | Writes |
| --- | --- | --- |
| `make tables` | `dampix tables` (`dampix.gmid`) | `build/gmid/`: one table for each device and corner, the kit's mismatch coefficients, an index |
| `make size` | `dampix size` (`dampix.sizing`) | `build/sizing.json`: sizes, bias diodes and the figures each is predicted to give |
| `make predict` | `dampix predict` (`dampix.predict`) | a table of every prediction against ngspice on the schematic; exits 1 on any miss |

`dampix netlist` and `dampix layout` read the sizing, so `dampix_gain` is drawn from it. Nothing in
`build/` is committed.

## gm/ID tables

`dampix tables` sweeps `sg13_hv_nmos` and `sg13_hv_pmos` from `cornerMOShv.lib` at the three
corners of the locked specification (tt at 27 C, ss at 85 C, ff at -40 C), with the kit's
`.spiceinit` and `PDK=ihp-sg13g2`:

| Axis | Points |
| --- | --- |
| finger width W | 0.3, 0.45, 0.6, 0.8, 1.0, 1.2, 1.5, 2.5, 4, 10 um |
| length L | the least (0.45 um NMOS, 0.40 um PMOS), then 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2, 2.5, 3, 4, 5, 6, 8, 10 um |
| source-bulk voltage | 0, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5 V (the source follower's output sits near 2 V at reset) |
| drain-source voltage | 0.01, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.25, 1.5, 2, 2.5, 3 V |
| gate-source voltage | 0 to the corner's supply in 50 mV steps |

A PMOS is swept with negated voltages, so every table holds magnitudes. One deck holds every
width and length of one device at one corner and one source-bulk voltage, all on shared gate,
drain and bulk nodes; it loops over the drain voltages and sweeps the gate in a `dc` analysis.
The 48 decks run in a pool as wide as the cores, each in its own folder with one thread, and
spicelib reads their raw files. Each point keeps the drain current, g_m, g_ds, g_mb, the gate
capacitance and the threshold of the PSP model. Cgg is the model's intrinsic `cgg` plus both
overlaps; the gate-bulk overlap is not among the model's outputs and is left out (3.56 fF from
the three terms against 3.83 fF from a 1 MHz AC reading at W 1 um, L 1 um, 1 V). The tables
take about 150 MB as float32.

Width is a grid axis because the kit's NMOS carries the most current per width at W = 1 um and
less on either side, at a nearly constant threshold:

| W um | I_D / W, A per um | Vth V |
| ---: | ---: | ---: |
| 0.3 | 4.33e-08 | 0.7463 |
| 0.6 | 5.33e-08 | 0.7387 |
| 1 | 5.67e-08 | 0.7368 |
| 1.2 | 4.96e-08 | 0.7364 |
| 1.5 | 4.47e-08 | 0.7362 |
| 4 | 3.74e-08 | 0.7359 |
| 10 | 3.6e-08 | 0.7361 |

These are single-device `.op` runs at L 1.2 um, V_GS 0.7 V, V_DS 0.6 V and V_SB 0.5 V, at tt.
Short lengths lie close in the grid because the threshold bends there.

Build time, from the index that `dampix tables` writes: 56.6 s with 8 workers on this machine
with source-bulk voltages up to 1.5 V, for 203 s of processor time, and 66.9 s since they reach
2.5 V. The section "Run times" below gives the time with `--workers 2` (the CI machine's cores).

### Lookups

`Table.at` reads a quantity at given gate, drain and source-bulk voltages, interpolating linearly
in log W, log L and the three voltages, on the logarithm of currents, conductances and
capacitances. `Table.at_current` reads a quantity at a given drain current: on each of the 16
grid lines around the point it first finds the gate voltage that carries the same current per
width, reads the quantity there, and then interpolates. Devices at one current density resemble
each other more than at one gate voltage: at the first point of the table below (0.1 uA) the
fixed-voltage lookup misses the current by 10.1 % and the fixed-current lookup by 6.7 %. The
sizing uses the fixed-current lookup throughout.

The tables of this section, the width table and the Cgg reading above are written by
`doc/gmid_accuracy.py` on the tables of this commit. Accuracy against a direct `.op` of the
single device at off-grid points, at tt: The first figure column is the current
that the `.op` finds at the gate voltage that the table gives for the current asked; the others
are the table's value over the `.op`'s, minus one.

| Device | W um | L um | V_DS V | V_SB V | I_D uA | current at the table's V_GS | gm/ID | gm/gds | Cgg/W |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| nmos | 0.9 | 1.3 | 0.63 | 0.37 | 0.1 | -6.7 % | -1.3 % | -0.7 % | -0.2 % |
| nmos | 0.9 | 1.3 | 0.63 | 0.37 | 1 | -5.0 % | +0.7 % | -0.2 % | -0.1 % |
| nmos | 0.9 | 1.3 | 0.63 | 0.37 | 10 | -3.1 % | +1.0 % | -1.1 % | +0.2 % |
| nmos | 7 | 7 | 0.33 | 0 | 0.1 | -1.9 % | -0.1 % | -0.5 % | -0.5 % |
| nmos | 7 | 7 | 0.33 | 0 | 1 | -1.6 % | +0.4 % | -4.7 % | -0.3 % |
| nmos | 7 | 7 | 0.33 | 0 | 10 | -1.9 % | -1.1 % | +3.2 % | +0.4 % |
| nmos | 2 | 2.3 | 1.2 | 0.7 | 0.1 | -2.1 % | -0.9 % | -0.4 % | -0.8 % |
| nmos | 2 | 2.3 | 1.2 | 0.7 | 1 | -0.6 % | +0.3 % | -0.5 % | -0.3 % |
| nmos | 2 | 2.3 | 1.2 | 0.7 | 10 | +0.1 % | +0.0 % | -1.4 % | -0.0 % |
| nmos | 0.35 | 0.52 | 0.7 | 0.1 | 0.1 | +3.7 % | -2.4 % | -2.3 % | +0.7 % |
| nmos | 0.35 | 0.52 | 0.7 | 0.1 | 1 | +2.3 % | -0.8 % | -2.3 % | -0.1 % |
| nmos | 0.35 | 0.52 | 0.7 | 0.1 | 10 | +1.0 % | -0.6 % | -5.2 % | +0.0 % |
| pmos | 0.9 | 1.3 | 0.63 | 0.37 | 0.1 | +0.3 % | -0.6 % | -1.8 % | -0.1 % |
| pmos | 0.9 | 1.3 | 0.63 | 0.37 | 1 | +0.3 % | -0.2 % | -3.3 % | +0.1 % |
| pmos | 0.9 | 1.3 | 0.63 | 0.37 | 10 | -0.9 % | -1.1 % | -0.4 % | +0.5 % |
| pmos | 7 | 7 | 0.33 | 0 | 0.1 | -1.3 % | -0.1 % | -1.4 % | -0.3 % |
| pmos | 7 | 7 | 0.33 | 0 | 1 | -0.6 % | +0.2 % | -15.7 % | +0.0 % |
| pmos | 7 | 7 | 0.33 | 0 | 10 | -3.0 % | +2.0 % | +5.9 % | -0.7 % |
| pmos | 2 | 2.3 | 1.2 | 0.7 | 0.1 | -1.0 % | -0.3 % | -1.6 % | -0.4 % |
| pmos | 2 | 2.3 | 1.2 | 0.7 | 1 | -0.2 % | +0.1 % | -1.2 % | +0.0 % |
| pmos | 2 | 2.3 | 1.2 | 0.7 | 10 | -0.2 % | +0.1 % | -4.9 % | +0.1 % |
| pmos | 0.35 | 0.52 | 0.7 | 0.1 | 0.1 | +2.8 % | -1.3 % | -1.1 % | +0.4 % |
| pmos | 0.35 | 0.52 | 0.7 | 0.1 | 1 | +1.1 % | -0.6 % | -4.2 % | +0.3 % |
| pmos | 0.35 | 0.52 | 0.7 | 0.1 | 10 | -0.5 % | -1.0 % | -3.4 % | +0.5 % |

gm/ID reads within 2.4 %, the current within 6.7 % (about 2 mV of gate voltage in weak
inversion) and gm/gds within 16 %: g_ds changes fast at the edge of saturation, here at
V_DS 0.33 V between grid points 0.3 V and 0.4 V. `tests/test_gmid.py` holds gm/ID and the
current at one such point (NMOS, W 2 um, L 2.3 um, V_DS 0.7 V, V_SB 0.1 V, 1 uA) within 2 %; the
gm/ID of the narrow short NMOS at 0.1 uA, 2.4 % off, lies outside that bar.

### Mismatch coefficients

`dampix tables` reads them from the kit's mismatch section (`sg13g2_moshv_mismatch.lib`), after
finding in `sg13g2_moshv_mod_mismatch.lib` that each instance draws delvto and factuo with a sigma
over the root of W L and its drawn W and L with a fixed sigma:

| Device | A_Vth | A_beta (factuo) | sigma of W | sigma of L |
| --- | ---: | ---: | ---: | ---: |
| sg13_hv_nmos | 7.0 mV um | 0.5 % um | 3 nm | 3 nm |
| sg13_hv_pmos | 4.5 mV um | 0.4 % um | 3 nm | 3 nm |

The fixed 3 nm of width is the surprise: it gives a PMOS source of W 0.3 um a current-factor
mismatch of 1 %, which makes a narrow source cost more offset than its threshold does (the
candidate widths below).

## Sizing

`dampix size` sizes the parts that exist: the gain stage with the bench's bias diodes, the
exchange switch, the node and plate switches of a pixel, the auto-zero switch and its dummy, and
the drawn capacitors C_P, C_E and C. The switches are sized on a first pass of the capacitors,
their terminals set the parasitics, and the capacitors are then drawn smaller by them (the note
"Exchange network of dampix_cell"). C follows from C_F and the CDS gain (equation 6), which the
parasitics do not enter.

### Gain stage

V_Q, the auto-zero level, is the input's gate voltage at the bias current with the input on the
output. Its sigma from the stage's own devices, on bias lines that the replica shares, is

sigma_VQ^2 = (A_Vth,n^2 + (I/g_m,n)^2 b_n^2) / (W L)_n + (g_m,p/g_m,n)^2 A_Vth,p^2 / (W L)_p
+ (I/g_m,n)^2 (b_p^2 / (W L)_p + (s_W/W_p)^2 + (s_L/L_p)^2) + (I/g_m,n)^2 ((s_W/W_n)^2 + (s_L/L_n)^2)

with b the current-factor coefficient and s_W, s_L the fixed width and length sigmas. The
cascodes' mismatch is divided by their own gain and left out.

1. The PMOS source is 10 um long, the longest finger of the tables, because in strong inversion
   its share (g_m,p/g_m,n)^2 A_Vth,p^2 / (W L)_p depends on L alone. Its width is the narrowest of
   the table widths whose sigma of V_Q lies within 2 % of the least. `dampix size` records each
   candidate beside an input of 10 um by 10 um. At the default these are 1.230 mV at W 0.3 um,
   0.826 mV at 1 um, 0.778 mV at 2.5 um, 0.770 mV at 4 um and 0.761 mV at 10 um, so the source is
   4 um wide.
2. The input's area and aspect are found together: the aspect puts V_Q at `trip_v` at tt, and the
   area leaves the threshold terms what the source and the width terms leave of `sigma_vq_mv`.
3. The cascodes take the widths of the devices below them and the shortest table length that
   gives `min_gain_db` at every corner. For each length the bench's bias diodes are sized at tt:
   `vbp` copies the source, `vcn` puts the input's drain at half of V_Q, and `vcp` leaves the
   source's drain 0.2 V beyond its overdrive. The node voltages at each corner come from solving
   the four devices' table equations together, and the DC gain from
   A = g_m1 (R_down || R_up) at that point.

### Switches

The exchange switch is the narrowest NMOS of least length whose time constant with C_E settles
a phase (45 ns less the 6 ns gap, 39 ns) to `settle_residual`, at the top of the state range
(1.5 V) with the gate at the corner's supply. The least width settles to 2e-38 at ss_hot
(`dampix size`), so it stands. The reference, plate rail and plate input switches are of the
least size; the reference switch writes C_F with a time constant of 2.4 ns (tt) to 5.1 ns
(ss_hot) at 1.5 V, against 150 ns of write in the benches. The node's output switch is a
transmission gate like the auto-zero switch, with its dummies on the node side. Sizing any of
these from charge injection is not built yet.
The auto-zero switch is a transmission gate whose halves are twice the least width (0.6 um), so
that a dummy of half width (0.3 um) can be drawn. Its predicted offset without mismatch is 0 mV,
because each dummy takes back the half of its switch's channel charge that reaches the input.
`dampix predict` holds it within 1 mV against offset_mv of the comparator bench at every corner.
The bench's offset (-0.46 mV to +0.14 mV) holds what the dummies leave and the shift of the stage's
trip point with its output at a rail. The prediction says nothing of the read disturbance, which
the same residual causes when the restore puts it on C_F.

### Default sizes

From `dampix size` on the default specification and the tables of this commit:

| Part | Model | W um | L um | At tt |
| --- | --- | ---: | ---: | --- |
| input | sg13_hv_nmos | 9.72 | 9.36 | gm/ID 10.8, gm/gds 327 |
| NMOS cascode | sg13_hv_nmos | 9.72 | 0.45 | gm/ID 26.2, gm/gds 42 |
| PMOS cascode | sg13_hv_pmos | 4.00 | 0.40 | gm/ID 17.1, gm/gds 98 |
| PMOS source | sg13_hv_pmos | 4.00 | 10.00 | gm/ID 4.5, gm/gds 846 |
| vbp diode (bench) | sg13_hv_pmos | 4.00 | 10.00 | |
| vcp diode (bench) | sg13_hv_pmos | 0.30 | 3.16 | |
| vcn diode (bench) | sg13_hv_nmos | 0.30 | 3.14 | |
| exchange switch | sg13_hv_nmos | 0.30 | 0.45 | Ron 10.3 kOhm (ss_hot 21.7 kOhm) |
| reference, plate rail and plate input switches | sg13_hv_nmos | 0.30 | 0.45 | |
| output switch and az switch, each half | both | 0.60 | least | |
| output and az dummies, each half | both | 0.30 | least | |
| C_P | cap_cmim | 10.05 | 10.05 | 153.11 fF |
| C_E | cap_cmim | 3.66 | 3.67 | 20.73 fF |
| C | cap_cmim | 12.49 | 12.49 | 236.00 fF (not in the cell yet) |

The hand-sized stage had an input of W 4 um, L 4 um and a source of W 1 um, L 2 um.

## Predictions against ngspice

`make predict` on the sizing above (schematic, 40 seeds from 1 to 40 for the Monte Carlo), from the
CI run of the commit "Exchange network of dampix_cell with its kernel and diffusion benches":

| Figure | Corner | Predicted | Simulated | Difference | Tolerance |
| --- | --- | ---: | ---: | ---: | ---: |
| dc_gain_db | tt | 84.03 | 84.39 | -0.36 dB | 3 dB |
| trip_v | tt | 0.6999 | 0.6990 | +0.9 mV | 30 mV |
| input_drain_v | tt | 0.3504 | 0.3494 | +1.0 mV | 30 mV |
| source_drain_v | tt | 2.7046 | 2.7058 | -1.2 mV | 30 mV |
| ron_ohm | tt | 10295 | 10295 | 0.0 % | 25 % |
| tau_ns | tt | 0.2135 | 0.2203 | -3.1 % | 25 % |
| sigma_per_update | tt | 0.4981 | 0.4995 | -0.3 % | 3 % |
| dc_gain_db | ss_hot | 84.18 | 84.62 | -0.44 dB | 3 dB |
| trip_v | ss_hot | 0.7005 | 0.6996 | +0.9 mV | 30 mV |
| input_drain_v | ss_hot | 0.3793 | 0.3781 | +1.2 mV | 30 mV |
| source_drain_v | ss_hot | 2.3335 | 2.3346 | -1.1 mV | 30 mV |
| ron_ohm | ss_hot | 21668 | 21668 | 0.0 % | 25 % |
| tau_ns | ss_hot | 0.4493 | 0.4674 | -3.9 % | 25 % |
| sigma_per_update | ss_hot | 0.4981 | 0.4995 | -0.3 % | 3 % |
| dc_gain_db | ff_cold | 83.25 | 82.88 | +0.37 dB | 3 dB |
| trip_v | ff_cold | 0.6969 | 0.6962 | +0.7 mV | 30 mV |
| input_drain_v | ff_cold | 0.3112 | 0.3103 | +0.9 mV | 30 mV |
| source_drain_v | ff_cold | 3.0825 | 3.0824 | +0.1 mV | 30 mV |
| ron_ohm | ff_cold | 5608 | 5608 | 0.0 % | 25 % |
| tau_ns | ff_cold | 0.1163 | 0.1196 | -2.8 % | 25 % |
| sigma_per_update | ff_cold | 0.4981 | 0.4999 | -0.3 % | 3 % |
| sigma_vq_mv | tt | 0.7996 | 0.834 | -4.1 % | 20 % |
| idd_ua | every corner | 1.0 | 0.997 | +0.3 % | 10 % |

The pixel's predictions were added with the pixel and the cds bench. From `dampix predict` on this
machine, on the sizing of the commit "Pixel, source follower and CDS write, with the cds and noise
benches":

| Figure | Corner | Predicted | Simulated | Difference | Tolerance |
| --- | --- | ---: | ---: | ---: | ---: |
| cds_gain | tt | 0.9998 | 0.9992 | +0.0006 | 0.005 |
| cds_gain | ss_hot | 0.9998 | 0.9999 | -0.0002 | 0.005 |
| cds_gain | ff_cold | 0.9998 | 0.9984 | +0.0014 | 0.005 |
| sf_gain | tt | 0.8492 | 0.8494 | -0.02 % | 2 % |
| sf_gain | ss_hot | 0.8362 | 0.8366 | -0.05 % | 2 % |
| sf_gain | ff_cold | 0.8604 | 0.8603 | +0.01 % | 2 % |
| sf_swing_v | tt | 1.985 | 2.035 | -2.4 % | 10 % |
| sf_swing_v | ss_hot | 1.648 | 1.702 | -3.2 % | 10 % |
| sf_swing_v | ff_cold | 2.332 | 2.375 | -1.8 % | 10 % |
| full_scale_fc | tt | 55.06 | 53.26 | +3.4 % | 10 % |
| full_scale_fc | ss_hot | 55.06 | 54.50 | +1.0 % | 10 % |
| full_scale_fc | ff_cold | 55.06 | 51.11 | +7.7 % | 10 % |
| step_v | tt | 0.0659 | 0.0658 | +0.2 % | 25 % |
| step_v | ss_hot | 0.0780 | 0.0773 | +0.9 % | 25 % |
| step_v | ff_cold | 0.0531 | 0.0527 | +0.8 % | 25 % |

- The CDS gain is C / C_F as drawn, held against the mean slope of the three in-span pixels of
  the cds bench.
- The follower's gain is read from the tables at the middle of the span and held against a .dc
  sweep of the follower and its sink alone, 20 mV either side.
- Its swing is the output at reset less 2 I / gm of the sink in the engine, and the output down
  to where the incremental gain falls to 80 % in the cds bench's sweep, so the two are held to
  10 % only.
- The full-scale charge is computed at tt only. The bench shows it as the charge that its 50 %
  pixel would need to write half the span, so the corners' own junction and device capacitance
  spread it by up to 7.7 % (ff_cold).
- step_v is how far the clamp lets a photodiode fall from the replica's current (twice full
  scale) to the brightest one (20 full scales), from the tables with the body effect of the
  falling source. The bench reads it as photodiode 2 at t1 in its two lit writes.

The auto-zero offset was added with the comparator bench. From `dampix predict` on this machine,
on the sizing of the commit "Read and conversion through the auto-zeroed stage, with the comparator
bench":

| Figure | Corner | Predicted | Simulated | Difference | Tolerance |
| --- | --- | ---: | ---: | ---: | ---: |
| offset_mv | tt | 0 | -0.140 | +0.140 mV | 1 mV |
| offset_mv | ss_hot | 0 | -0.464 | +0.464 mV | 1 mV |
| offset_mv | ff_cold | 0 | +0.137 | -0.137 mV | 1 mV |

The switch's on-resistance is read at 10 mV across it, a point that lies on the tables' grid in
every axis, so the table and the `.op` agree to rounding; the check still catches a swapped width
and length or a wrong body voltage. The time constant is read from a 20 mV step through the
switch onto C_E at the top of the state range, where the switch's own junctions add 3 % to 4 %. Sigma per update is equation 10 on the drawn capacitors
with the estimated parasitics, held against sigma = (2 ln r)^-1/2 from the weight ratio r of the
kernel bench, with the measurement's own logarithm. The schematic has no wiring, so r is 7.42
rather than 7.5, which moves sigma by 0.3 %; the tolerance of 3 % in sigma is 12 % in r, and a
log10 or log2 in equation 10 moves the prediction by +51 % or -17 %. The Monte Carlo runs two stages on one set of bias mirrors and
takes the sigma of their difference over the root of 2, so that the mirrors' own mismatch, which
moves both stages alike, stays out as it does between a cell and its replica. A sigma from 40
samples scatters by about 11 %, so the simulated 0.834 mV does not show that the 0.8 mV target
is missed; against the replica four times wider the prediction is 0.894 mV.

The supply current (idd_ua) is the stage's bias current, which the source copies 1:1 from the
bench's reference; it was added after that run and is held against the mean of the four cells of
the kernel bench over its update (0.9975 uA at tt and ss_hot, 0.9973 uA at ff_cold, from
`make predict` on this machine).

The same offset model on the hand-sized stage predicts 2.386 mV, and the same Monte Carlo gives
2.389 mV (`tests/test_predict.py` holds the two within 20 % on the tests' coarse tables). Resizing
therefore takes the sigma of V_Q from 2.39 mV to 0.83 mV in the Monte Carlo.

## After extraction

`signoff run signoff/dampix_cell.toml` on the sized layout: DRC clean, LVS match, 20.4 fF of
extracted wiring, a cell of 501.12 um2, and dc_gain of 84.39 dB at tt, 84.62 dB at ss_hot and
82.88 dB at ff_cold (limit 60 dB). With the NMOS cascode shorted (`cascode_short`) the gain is
56.13 dB to 56.73 dB, set by the long input's own gm/gds, 3.3 dB to 3.9 dB below the limit.

## Specifications the engine refuses

The specification's keys are all required, and an unknown or misspelled key, a value out of its bounds
(a negative current, say) or a state range above the supply is an error that names the key.
`dampix size` names the key that it cannot meet:

- `gain_stage.sigma_vq_mv` that needs more input than one finger of 10 um by 10 um, or than the
  largest input that still trips at `trip_v` (a little under 100 um2 at 0.70 V, where the aspect is pinned
  near 1);
- `gain_stage.min_gain_db` that no cascode length reaches at every corner, with the best gain;
- `gain_stage.trip_v` that no aspect of the input reaches;
- `diffusion.settle_residual` that no exchange switch settles within a phase;
- `pixel.sf_min_gain` that no follower of the tables reaches at every corner with the over-range
  swing at ss_hot, with the widest swing found;
- `pixel.brightest` so bright that no clamp of the tables holds the node's rise and its
  mismatch within 80 % of the room above `pixel.clamp_v`, with the least rise found.

## Run times

Measured on this machine (8 cores) unless said otherwise.

| Step | Time |
| --- | --- |
| `make tables`, 8 workers | 66.9 s with source-bulk voltages up to 2.5 V (56.6 s up to 1.5 V) |
| `dampix tables --workers 2` | 102 s with source-bulk voltages up to 1.5 V |
| `make size` | about 3 s, with the AC runs of the switch terminals and the photodiode node |
| `make predict`, 43 predictions with the kernel, cds and comparator benches | about 60 s (the comparator bench takes 30 s a corner) |
| `.ci/run` on a clean clone, whole, 2 cores | 1775 s (install 39 s, tests 145 s, build with tables 192 s, predict 55 s, signoff 1344 s, of which spec 1048 s and faults 295 s) |
| `.ci/run` on a clean clone, whole, 8 cores | 660 s (install 35 s, tests 102 s, build 83 s, predict 32 s, signoff 408 s) |
| `.ci/run` on a clean clone, whole, 2 cores, with the comparator bench | 4263 s (install 51 s, tests 321 s, build 291 s, predict 181 s, signoff 3419 s, of which spec 2639 s and faults 778 s) |

The 2-core figures are from a clean clone of the commit "The cds bench's exposure bound uses the
edge time, and the pixel's sizing names what holds its swing and full-scale charge" and the
8-core ones from its parent "Pixel, source follower and CDS write, with the cds and noise
benches", each beside a copy of the shared folder, with an empty HOME. The 2-core run took
`taskset -c 0,1` to take the CI machine's two cores. The cds bench takes 23 s to 28 s a run and
runs at three corners and 40 samples; the noise bench takes 10 s to 13 s at three corners.

The 2-core run with the comparator bench is from a clean clone of the read and conversion work
before its measurement counted missed conversions (the same decks but for two measure lines a
conversion), on a day when this machine ran one diffusion deck in 34 s on an idle core, against
about 20 s when the runs above were made. Scaled by that, it would take about 42 minutes. At the
day's speed it passed the 60-minute budget by 11 minutes.
