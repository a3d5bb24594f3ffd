# dampix

dampix is a Python sizing tool that turns a filter-and-readout specification into a sized,
laid-out processing cell on IHP SG13G2 3.3 V devices. Its proving block is `dampix_cell`, the
four-photodiode cell of a switched-capacitor Gaussian diffusion network after "CMOS-3D Smart
Imager Architectures for Feature Detection" (Section III.A).

The default specification is `spec/dampix_cell.toml`. Today the tool sweeps the kit's 3.3 V
transistors into gm/ID tables, sizes the gain stage `dampix_gain` (schematic, gain bench and
layout), the switches and the state and exchange capacitors from the specification and the tables,
and holds the sizes' predictions against ngspice (the note "Sizing engine"). It renders the
schematic of `dampix_cell` with its exchange network, node and plate switches and gain stage, and
the kernel and diffusion benches that hold it to the specification (the note "Exchange network of
dampix_cell"). The cell's four photodiodes, their source follower and the CDS capacitor are sized
and drawn in the same schematic, and the cds, pixel and noise benches hold the CDS write to the
specification (the note "Pixel, source follower and CDS write"). The same stage, auto-zeroed, reads
each state back against the ramp. The comparator bench holds its offset to the specification over
corners and mismatch, and the read bench runs the write-and-read pattern of the four states at the
corners (the note "Read and conversion of dampix_cell"). It holds the paper's equations 6 to 14
(`dampix.equations`) and a phase-by-phase model of the exchange network (`dampix.network`, with its
measurements in `dampix.kernel`, described in the note "Network model"). The note "CI budget"
gives every sign-off bench's runs and processor-seconds. The supply ripple bench and the cell's
layout follow.

## Setting up

```
make
make test
```

`make` creates a virtual environment in `.venv`, sweeps the gm/ID tables into `build/gmid/`
(about a minute on 8 cores, `make tables`), sizes the design into `build/sizing.json`
(`make size`), renders the netlists and benches into `build/` and builds the layouts into
`build/gds/`. `make test` runs the tests, and `make predict` holds the sizing's predictions
against ngspice on the schematic.

## Tools the project needs

| Tool | Use |
| --- | --- |
| `signoff` | sign-off: DRC, LVS, extraction and the specification rows over corners and mismatch |
| ngspice | every simulation, with the PDK's `.spiceinit` and `PDK=ihp-sg13g2` |
| KLayout | the PDK's SG13_dev PCells (`klayout -zz`) and the `klayout` Python module |
| Magic and Netgen | used by `signoff` for extraction and LVS |
| IHP SG13G2 PDK | under `$PDK_ROOT/ihp-sg13g2` |
| Python 3.11 or newer | numpy, scipy, jinja2, gdstk, klayout, spicelib and pytest from PyPI, all served; matplotlib for the plots of the notes (extra `doc`) |

The design is signed off by `signoff run signoff/dampix_cell.toml`. Only its last line
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`, which lists what is not built or not met yet.

## Commands

| Command | Does |
| --- | --- |
| `dampix tables [--out build/gmid]` | sweeps `sg13_hv_nmos` and `sg13_hv_pmos` at the three corners into gm/ID tables, with the kit's mismatch coefficients |
| `dampix size` | sizes the gain stage, its bias diodes, the switches, the capacitors and the pixel (photodiode, reset, select, clamp, source follower and its sink) into `build/sizing.json`, each with its predicted figures, and prints the follower's swing at ss_hot against the span over the CDS gain |
| `dampix predict [--corner all] [--workers N]` | holds the predictions against ngspice (DC gain 3 dB, node voltages 30 mV, switch on-resistance and time constant 25 %, sigma per update 3 % and supply current 10 % against the kernel bench, sigma of V_Q 20 % against 40 seeds, CDS gain 0.005 and full-scale charge 10 % against the cds bench, follower swing 10 % and the clamp's step 25 % against the pixel bench, follower gain 2 % against a .dc sweep, auto-zero offset 1 mV against the comparator bench) and exits 1 on any miss |
| `dampix measure diffusion\|kernel\|cds\|pixel\|noise\|comparator\|read OUTPUT` | reads what ngspice printed for a bench and prints its figures: node_error_pct (diffusion), weight_ratio and sigma_one_update (kernel), gain_error_pct, sf_gain and dark_mv (cds), after_overrange_gain_error_pct, overrange_node_v, brightest_node_v, clamp_step_v and sf_swing_v (pixel, with the follower sweep read from beside OUTPUT), input_noise_uv and ktc_ratio (noise), offset_mv, lag_exponent, trip_delay_ns and trip_misses (comparator), level_error_mv, read_gain_error_pct, white_margin_lsb, kickback_mv, read_change_mv and read_misses (read) |
| `dampix netlist` | renders cell schematics and bench decks into `build/` from the sizing |
| `dampix layout` | builds the device library and the cell layouts into `build/gds/` |
| `dampix handcalc [--corner tt] [--sizing build/sizing.json]` | holds the gain bench's DC gain against a hand calculation from the operating point |
| `dampix check-guard GDS CELL` | fails unless a closed p+ ring on `avss` surrounds every device of the cell |
