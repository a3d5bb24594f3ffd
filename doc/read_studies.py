"""Runs the studies of the note "Read and conversion of dampix_cell" at tt and prints their figures.

    make build && .venv/bin/python doc/read_studies.py steps [--runs DIR] [--corner tt] [--bench comparator read]
    make build && .venv/bin/python doc/read_studies.py slow [--runs DIR] [--corner tt]
    make build && .venv/bin/python doc/read_studies.py decks

steps: the comparator and read benches at a corner at each maximum time step and relative
tolerance of STEPS, one ngspice thread a run, with the time that each run took.
slow: the slow-ramp deck at tt (pixel 2 read at ramps down to a 1024th of the conversion slope);
its output, copied to tests/cases/comparator/slow_tt.out, holds the comparator bench's zero-slope
rule in the tests. Another corner of the specification may be named.
decks: writes build/studies/whole.sp and slow.sp, the whole bench and the slow-ramp study as
signoff runs them, for `signoff sim tests/cases/comparator/studies.toml whole --samples 2`, which
gave the Monte Carlo samples that the tests hold the comparator bench against.
"""

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dampix import comparator, read, render, runner, spec as specification

STEPS = [(10, 1e-4), (20, 1e-4), (40, 1e-4), (80, 1e-4), (40, 1e-3), (20, 1e-3)]


def folder_with_cells(folder, sizing):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dampix_cell.spice").write_text(render.cell_netlist(sizing))
    (folder / "dampix_gain.spice").write_text(render.gain_cell(sizing))
    return folder


def timed(job):
    """Seconds that one run took; ngspice runs one thread, so on a free core this is its processor time."""
    start = time.time()
    runner.run(*job)
    return time.time() - start


def steps(spec, sizing, runs, workers, corner, benches):
    at = render.corners()[corner]
    jobs = []
    for step, reltol in STEPS:
        for bench in benches:
            maker = render.comparator_bench if bench == "comparator" else render.read_bench
            deck = maker(spec, sizing, at, ".", True, max_step=step, reltol=reltol)
            folder = folder_with_cells(runs / f"{bench}_{corner}_{step}ns_{reltol:g}", sizing)
            jobs.append(((deck, folder, bench), bench, step, reltol))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        times = list(pool.map(lambda job: timed(job[0]), jobs))
    for (job, bench, step, reltol), wall in zip(jobs, times):
        text = (job[1] / f"{bench}.out").read_text()
        if bench == "comparator":
            found = comparator.measure(text, spec)
            errors = " ".join(f"{found['errors_mv'][p][d]:.3f}" for p in comparator.LEVELS
                              for d in comparator.OFFSET_DIVISORS[p])
            print(f"comparator {step:3d} ns {reltol:g}: offset {found['offset_mv']:.3f} mV, exponent "
                  f"{found['lag_exponent']:.4f}, trip delay {found['trip_delay_ns']:.1f} ns, conversion check "
                  f"{found['conversion_check_mv']:.3f} mV, errors (mV, each level slowest first) {errors}; {wall:.1f} s")
        else:
            found = read.measure(text, spec)
            print(f"read {step:3d} ns {reltol:g}: level error {found['level_error_mv']:.3f} mV, white margin "
                  f"{found['white_margin_lsb']:.3f} LSB, kickback {found['kickback_mv']:.3f} mV, read change "
                  f"{found['read_change_mv']:.3f} mV, input {found['input_low_v']:.4f} V to "
                  f"{found['input_high_v']:.4f} V, misses {found['read_misses']}; {wall:.1f} s")


def slow(spec, sizing, runs, corner):
    folder = folder_with_cells(runs / f"slow_{corner}", sizing)
    deck = render.comparator_bench(spec, sizing, render.corners()[corner], ".", True, study="slow")
    wall = timed((deck, folder, "comparator"))
    text = (folder / "comparator.out").read_text()
    found = {d: 1000 * e for d, e in comparator.slow_errors(text, spec).items()}
    for divisor, error in found.items():
        print(f"s/{divisor}: trip error {error:.4f} mV")
    print(f"output {folder / 'comparator.out'}; {wall:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("study", choices=("steps", "slow", "decks"))
    parser.add_argument("--corner", default="tt", choices=sorted(render.corners()))
    parser.add_argument("--bench", default=["comparator", "read"], nargs="+", choices=("comparator", "read"))
    parser.add_argument("--runs", default="build/studies")
    parser.add_argument("--sizing", default="build/sizing.json")
    parser.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args(argv)
    spec = specification.load()
    sizing = json.loads(Path(arguments.sizing).read_text())
    runs = Path(arguments.runs)
    if arguments.study == "steps":
        steps(spec, sizing, runs, arguments.workers, arguments.corner, arguments.bench)
    elif arguments.study == "slow":
        slow(spec, sizing, runs, arguments.corner)
    else:
        runs.mkdir(parents=True, exist_ok=True)
        tt = render.corners()["tt"]
        for study in ("whole", "slow"):
            path = runs / f"{study}.sp"
            path.write_text(render.comparator_bench(spec, sizing, tt, "../cells", False, study=study))
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
