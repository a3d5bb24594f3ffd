# CI budget

CI runs `.ci/run` on a 2-core machine and must end within 60 minutes. Most of its time is ngspice,
one thread a run, so the processor time over 2, plus the install, which runs on one core, is the
estimate of a 2-core run. `.ci/run` prints each step's wall time and processor time (the user and
system time of its finished children) and the total at the end. The plan holds the 2-core run to 45
minutes before the ripple bench, the 4x4 network and the extracted cell are added, and gives each
sign-off bench an allowance within the spec step's 3000 processor-seconds on the extracted cell.

## Sign-off benches

A bench runs once for each corner and Monte Carlo sample that a row reads, and rows that read the
same bench at the same corner share a run. The seconds are the processor time of one run at tt on
one thread, the least of three runs of each deck made one after the other on one core, while a CI
run used two other cores of the machine. Before is main at the commit "Read deck header gives the
measured run time; two blank lines before a function", after is the commit "Write benches
integrate with Gear at ngspice's default tolerance and take every sample time as a time point of
its own; missing samples are named in the plan's order; recorded runs of the new decks", and both
were timed in the same session by a script outside the repository that renders each deck with the
engine (`doc/write_studies.py times` runs the same decks once each).

| Bench | Runs a sign-off | Before, s a run | Before, s a sign-off | After, s a run | After, s a sign-off | Allowance on the schematic |
| --- | ---: | ---: | ---: | ---: | ---: | --- |
| diffusion | 43 | 22.7 | 976 | 20.4 | 877 | 16 s a run |
| cds | 43 | 25.9 | 1114 | 5.9 | 254 | 12.5 s a run |
| comparator | 43 | 17.4 | 748 | 17.4 | 748 | 10.7 s a run |
| read | 3 | 19.1 | 57 | 19.1 | 57 | read, pixel, noise and gain together about 150 s |
| pixel | 3 | | | 7.9 | 24 | |
| noise | 3 | 12.3 | 37 | 12.3 | 37 | |
| gain | 3 | 0.4 | 1 | 0.4 | 1 | |
| spec step | 141 (138 before) | | 2933 | | 1998 | 3000 on the extracted cell, about 2300 on the schematic |

The comparator, read, noise and gain decks did not change, so one timing serves both columns. A
single run of the same deck varied by up to 70 % over the session, which is why the least of three
is given. The seconds of the read benches in the note "Read and conversion of dampix_cell" were
taken on another day and differ by as much.

Two benches stay above their allowances.

- diffusion, 20.4 s against 16 s. The bench simulates four whole cells, and the 80 phase edges of
  its 20 cycles take most of its 1631 time points at about 4.5 ms an iteration. The operating point
  needs gmin stepping (850 iterations, 2.7 s). A charge tolerance of 1e-15 C costs a quarter more
  time points than the default, which reads node_error_pct 0.04 % low (the note "Exchange network
  of dampix_cell"). A nodeset of the bias lines and the stage outputs let the operating point
  converge in 52 to 86 iterations at tt and ss_hot, but at ff_cold an estimate 0.14 V off fell
  back to gmin stepping, so it was not taken.
- comparator, 17.4 s against 10.7 s, unchanged by this change (the note "Read and conversion of
  dampix_cell").

Scaled by 1.3 for the extracted cell, the diffusion bench takes about 1140 s of its 900 and the
comparator about 970 s of its 600, while the cds bench takes 330 s of its 700 and the four corner
benches 155 s of their 200. The spec step then reads about 2600 s, which leaves 400 s for the
ripple bench and the 4x4 network against the 600 s that the plan gives them.

## Faults

Each fault rebuilds a copy of the project and runs what its row or command reads.

| Fault | Rebuilds | Runs | Processor-seconds, lone |
| --- | --- | --- | ---: |
| autozero_removed | `make build` | comparator at 3 corners | 57 |
| cascode_short | `make build` | gain at 3 corners | 6 |
| guard_ring_deleted | `make build` | `dampix check-guard` | 6 |
| sigma_log | `make build`, which sizes again | `dampix predict` | 174 |
| sigma_log2 | `make build`, which sizes again | `dampix predict` | 174 |
| ce_enlarged | `make build` | diffusion at 3 corners | 66 |
| ce_vertical | `make build` | diffusion at 3 corners | 66 |
| all | | | 549 |

A `make build` in a copy of the built project took 5 s of processor time, and 11 s when the sizing
runs again. `dampix predict` is taken at the 163 s of the CI's predict step, which now runs the
cds and pixel benches in place of the earlier cds bench at 26 s a corner. In the CI run after,
the faults check took 430 s of wall time on 2 cores and caught all seven faults.

## Tests, build and predictions

The ten slowest tests at the commit "Lean cds bench of the gain error's writes, a pixel bench for
the over-range writes and the follower sweep, and a lean diffusion bench, each held against its
whole deck on recorded runs", from `pytest --durations=10`, in
seconds of wall time on 8 cores:

| Test | s |
| --- | ---: |
| test_predict.py::test_predict_runs_on_a_sizing | 46.3 |
| test_noise.py::test_ktc_of_the_sampling_capacitors_is_kt_over_c_at_tt (setup) | 16.8 |
| test_gmid.py::test_table_agrees_with_a_direct_operating_point_off_the_grid (setup) | 11.9 |
| test_review_cases.py::test_replica_mismatch_runs | 10.3 |
| test_sizing.py::test_gain_that_no_length_reaches_fails_just_past_the_best | 9.8 |
| test_comparator.py::test_deck_loads_one_cell_with_its_register_and_one_wide_replica (setup) | 7.3 |
| test_sizing.py::test_follower_is_the_least_gate_area_that_passes | 6.9 |
| test_sizing.py::test_follower_gain_out_of_reach_fails | 4.4 |
| test_layout.py::test_layout_has_a_closed_ring (setup) | 4.4 |
| test_layout.py::test_sized_stage_is_laid_out | 4.2 |

## Whole CI

Clean clones of main on 2 cores (`taskset -c 0,1`, an empty HOME), before at the commit
"Pending rows and the read note give the lean benches' figures from their clean-clone CI run; the
measure commands of both read benches share their printing" (the same benches as the commit above)
and after at the commit "Write benches integrate with Gear at ngspice's default tolerance and take
every sample time as a time point of its own; missing samples are named in the plan's order;
recorded runs of the new decks":

| Step | Before, wall | Before, processor | After, wall | After, processor |
| --- | ---: | ---: | ---: | ---: |
| install | 45 s | 43 s | 38 s | 37 s |
| tests | 199 s | 298 s | 190 s | 282 s |
| build (tables, sizing, netlists, layout) | 316 s | 526 s | 254 s | 414 s |
| predict | 121 s | 241 s | 85 s | 163 s |
| signoff (drc, lvs, spec, goals, faults) | 2417 s | 4789 s | 1893 s | 3720 s |
| all | 3098 s | 5897 s | 2460 s | 4616 s |

The estimate, processor time over 2 plus the install, is 2345 s (39.1 minutes) after against 2994 s
(49.9 minutes) before, and the 2-core runs took 2460 s (41.0 minutes) against 3098 s (51.6
minutes). Both runs passed with SIGNOFF OPEN, every failing item on the pending list. In the run
after, sign-off's spec check took 1462 s of wall time, its faults check 430 s and its DRC 40 s.
Of the signoff step's 3720 processor-seconds, the faults take about 550 on lone runs, so the spec
check took about 3100, 1.5 times the sum of the lone runs above. The lone runs are therefore a
lower bound, and the 2-core CI run is the budget's measure.
