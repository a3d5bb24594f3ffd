# Recorded runs of the read benches

What ngspice printed (sign-off's `run.log`) for the read benches on the schematic of `dampix_cell`,
taken with `signoff sim` from the project's root after `make build` and
`.venv/bin/python doc/read_studies.py decks`. The tests read them to hold the comparator bench's
offset against its whole bench and its zero-slope rule against slow ramps.

| File | Bench | Run |
| --- | --- | --- |
| comparator_tt.out | comparator | `signoff sim tests/cases/comparator/studies.toml comparator --corner tt --samples 0` |
| comparator_mc1.out, comparator_mc2.out | comparator | the same with `--samples 2`, samples 1 and 2 |
| whole_tt.out | whole (the comparator bench's reads inside the read bench's pattern) | `signoff sim tests/cases/comparator/studies.toml whole --corner tt --samples 0` |
| whole_mc1.out, whole_mc2.out | whole | the same with `--samples 2`, samples 1 and 2 |
| slow_tt.out | slow (pixel 2 at 0.5 V read at the conversion slope over 1 to 1024) | `signoff sim tests/cases/comparator/studies.toml slow --corner tt --samples 0` |
| read_tt.out | read | `signoff sim signoff/dampix_cell.toml read --corner tt --samples 0` |

The decks and the sizing are those of the commit that added these files. A sample of `signoff sim`
draws the same mismatch for the same devices in the same order, so the comparator bench and its
whole bench, which share the cell and the periphery, draw alike.
