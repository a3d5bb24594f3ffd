# Gain stage K (`dampix_gain`)

The gain stage is an inverting common-source amplifier with an NMOS input (`XMIN`), an NMOS
cascode (`XMCN`) and a cascoded PMOS current-source load (`XMCP`, `XMSRC`). It serves the cell
twice: as the CDS amplifier with C at its input and C_F as feedback, and, auto-zeroed, as the
comparator of the single-slope ADC. Its output is the cell output `cmp`. The schematic is rendered
from `dampix/templates/cells/dampix_gain.spice.j2` with the sizes that `dampix size` writes into
`build/sizing.json` (the note "Sizing engine").

## Ports

| Port | Kind | Function |
| --- | --- | --- |
| in | analog | gate of the input device, the plate side of C and C_F |
| out | analog | drain of both cascodes, `cmp` in the cell |
| vbp | bias | gate of the PMOS current source |
| vcp | bias | gate of the PMOS cascode |
| vcn | bias | gate of the NMOS cascode |
| avdd | supply | analog supply, also the n-well of both PMOS devices |
| avss | supply | ground and substrate, through the p+ guard ring |

## Sizing

`dampix size` sizes the stage for the specification's `min_gain_db` (70 dB at every corner),
`sigma_vq_mv` (0.8 mV) and `trip_v` (0.70 V at tt), at 1 uA. The note "Sizing engine" gives the
steps. The default gives:

- The input (W 9.72 um, L 9.36 um, 91 um2) runs at gm/ID 10.8 at tt. Its area comes from the
  offset of the auto-zero level, its aspect from the trip voltage: V_Q is 0.699 V at tt,
  0.700 V at ss_hot and 0.696 V at ff_cold in the schematic.
- The PMOS source (W 4 um, L 10 um) is long so that its threshold mismatch reaches V_Q through a
  small g_m,p / g_m,n (0.42); `vbp` comes from a copy of it.
- Both cascodes are of least length (0.45 um NMOS, 0.40 um PMOS), which already gives 83 dB at
  every corner. The NMOS cascode takes the input's width, the PMOS cascode the source's.
- The bias diodes of the bench: `vcn` W 0.3 um, L 3.14 um puts the input's drain at half of V_Q
  (0.35 V at tt); `vcp` W 0.3 um, L 3.16 um leaves the source 0.43 V of drain voltage at tt.

Until this sizing the stage was sized by hand (input W 4 um, L 4 um; NMOS cascode W 4 um, L 1 um;
PMOS devices W 1 um, L 2 um), with a sigma of V_Q of 2.39 mV in the 40-seed Monte Carlo of
`dampix predict`'s bench. That stage is kept in `tests/cases/hand_sizing.json` for the tests and
the review cases. Bias lines in the testbenches are made by the diodes above, on the same `avdd`
as the cell and fed by ideal 1 uA references.

## DC gain from the operating point

With r_o = 1/g_ds, the resistance looking down into the NMOS cascode is
R_down = r_o1 + r_o2 + (g_m2 + g_mb2) r_o1 r_o2, likewise R_up for the PMOS pair, and
A = g_m1 (R_down || R_up). At tt the operating point of the gain bench (`dampix handcalc`) gives:

| Device | g_m (uS) | g_mb (uS) | g_ds (nS) |
| --- | --- | --- | --- |
| XMIN | 10.84 | 3.55 | 31.8 |
| XMCN | 26.47 | 5.42 | 625.4 |
| XMCP | 17.19 | 5.91 | 175.9 |
| XMSRC | 4.51 | 2.22 | 5.32 |

R_down is 1.64 GOhm and R_up is 24.9 GOhm, so the NMOS side sets the gain: A = 16,660, or
84.43 dB. The gain bench gives 84.39 dB (ss_hot 84.62 against 84.63, ff_cold 82.88 against
83.37). `tests/test_gain.py` holds the two within 1 dB on the hand-sized stage, which a factor of
2 in any g_m or g_ds would break.

## Gain bench

The bench (`dampix/templates/benches/gain.sp.j2`) holds two copies of the stage on the bias
mirrors. In the first the loop is closed for DC through a buffered 1 GOhm resistor, and a 1 F
capacitor drives the input, so that `dc_gain_db` is the open-loop gain at 1 Hz. The second is
the CDS write loop (C = 236 fF at the input, C_F = 236 fF as feedback, 50 fF on the output).
Its loop is broken at the gate and measured with voltage and then current injection, because the
input capacitance (about 255 fF at tt from 100 kHz up) is not small against the capacitor
network. Each stage
has its own 0 V source in its `avdd` pin.

| Corner | dc_gain_db | loop_gain_db | phase_margin_deg |
| --- | --- | --- | --- |
| tt | 84.39 | 66.00 | 82.7 |
| ss_hot | 84.62 | 66.10 | 83.1 |
| ff_cold | 82.88 | 65.23 | 82.3 |

These are schematic figures from `signoff sim signoff/dampix_cell.toml gain --schematic` on the
sized stage. The loop gain lies about 18 dB below the open-loop gain, against 10 dB for the
hand-sized stage, because the larger input divides the feedback C_F / (C + C_F + C_in). Below
the output pole the input capacitance is mostly Miller charge on the gate-drain overlap, seen
through the cascode's finite isolation and times the stage gain. A 0 V source in series with the
gate of an open-loop copy, in the review of the sized stage (the design review), read:

| Corner | Sized, 10 Hz | Sized, 100 kHz | Sized, 1 MHz | Hand-sized, 10 Hz | Hand-sized, 1 MHz |
| --- | ---: | ---: | ---: | ---: | ---: |
| tt | 1489 fF | 256 fF | 255 fF | 267 fF | 47.3 fF |
| ss_hot | 1518 fF | 243 fF | 243 fF | 289 fF | 45.2 fF |
| ff_cold | 1330 fF | 273 fF | 272 fF | 230 fF | 50.6 fF |

## Layout

The layout is built by `dampix layout`. A `klayout -zz` script writes the kit's `nmosHV`,
`pmosHV`, `ptap1` and `ntap1` PCells with the sized parameters into `build/gds/dampix_devices.gds`,
and gdstk code (`dampix/layout/gain.py`) places and wires them into `build/gds/dampix_gain.gds`.

- The two NMOS devices sit side by side at the bottom, and the two PMOS devices above them in
  their own n-well, surrounded by a ring of `ntap1` tiles on `avdd`.
- A ring of `ptap1` tiles on `avss` surrounds the whole stage. The tiles are 0.78 um square and
  abut, and a Metal1 frame joins them. Larger tiles place their contacts too close to the
  neighbour's (Cnt.b) when abutted.
- One ThickGateOx rectangle covers the stage.
- Ports are text on the metal label layers (8/25 and 10/25) in the top cell. The gates come up to
  Metal2 pads, so the cell can be reached over the rings.

`dampix check-guard build/gds/dampix_gain.gds dampix_gain` fails unless a closed ring of p+
diffusion contains every gate of the cell and its metal reaches a label `avss`.

## Sign-off

`signoff run signoff/dampix_cell.toml` on the sized layout gives no DRC item, an LVS match of
4 devices and 7 ports, 20.4 fF of extracted wiring, and a cell of 501.12 um2. On the extracted
netlist the gain bench gives:

| Corner | dc_gain_db |
| --- | --- |
| tt | 84.39 |
| ss_hot | 84.62 |
| ff_cold | 82.88 |

The DC gain does not move with extraction, because the wiring only adds capacitance. With the
NMOS cascode shorted (the `cascode_short` fault) the gain falls to 56.13 dB at ff_cold, from the
long input's own gm/gds.
