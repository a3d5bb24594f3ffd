# Recorded runs of the write and diffusion benches

What ngspice printed (sign-off's `run.log`) for the cds, pixel and diffusion benches and their
whole decks, on the schematic of `dampix_cell`, taken with `signoff sim` from the project's root
after `make build` and `.venv/bin/python doc/write_studies.py decks`. The tests read them to hold
the lean benches against their whole decks, and the measure commands against figures by hand.

| File | Bench | Run |
| --- | --- | --- |
| cds_tt.out | cds | `signoff sim tests/cases/write/studies.toml cds --corner tt --samples 0` |
| cds_mc1.out, cds_mc2.out | cds | the same with `--samples 2`, samples 1 and 2 |
| cds_whole_tt.out, cds_whole_sweep_tt.txt | cds_whole (every pixel dark and lit, the over-range writes and the follower sweep) | `signoff sim tests/cases/write/studies.toml cds_whole --corner tt --samples 0`, with the sweep file it wrote beside its log |
| cds_whole_mc1.out, cds_whole_mc2.out | cds_whole | the same with `--samples 2`, samples 1 and 2 |
| pixel_tt.out, pixel_sweep_tt.txt | pixel | `signoff sim tests/cases/write/studies.toml pixel --corner tt --samples 0`, with its sweep file |
| diffusion_tt.out | diffusion | `signoff sim tests/cases/write/studies.toml diffusion --corner tt --samples 0` |
| diffusion_mc1.out, diffusion_mc2.out | diffusion | the same with `--samples 2`, samples 1 and 2 |
| diffusion_whole_tt.out | diffusion_whole (a 2 ns step, a 1 ns print step and a 150 ns write) | `signoff sim tests/cases/write/studies.toml diffusion_whole --corner tt --samples 0` |
| diffusion_whole_mc1.out, diffusion_whole_mc2.out | diffusion_whole | the same with `--samples 2`, samples 1 and 2 |

The decks and the sizing are those of the commit that added these files. A sample of `signoff sim`
draws the same mismatch for the same devices in the same order, so a bench and its whole deck,
which share the cell and the periphery, draw alike.
