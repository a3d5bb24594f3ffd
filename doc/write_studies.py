"""Runs the studies of the note "Pixel, source follower and CDS write" and prints their figures.

    make build && .venv/bin/python doc/write_studies.py steps --bench cds|diffusion [--corner tt] [--only NAME]
    make build && .venv/bin/python doc/write_studies.py times
    make build && .venv/bin/python doc/write_studies.py decks

steps: the cds or diffusion bench at a corner with each setting of CDS_STEPS or DIFFUSION_STEPS,
the first the bench's own, one ngspice thread a run; with the time points and seconds of each.
times: every bench of signoff/dampix_cell.toml at tt, one run at a time, so that each run's
seconds are its processor time.
decks: writes build/studies/cds_whole.sp and diffusion_whole.sp, the whole decks as signoff runs
them, for `signoff sim tests/cases/write/studies.toml BENCH --samples 2`.
"""

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dampix import cds, diffusion, noise, render, spec as specification

import read_studies

# (name, maximum step ns, options, samples as time points); the last two are tight references, one
# for each integration method
CDS_STEPS = [
    ("bench", render.WRITE_STEP_NS, render.WRITE_OPTIONS, True),
    ("5 ns", 5, "method=gear", True),
    ("20 ns", 20, "method=gear", True),
    ("samples interpolated", 10, "method=gear", False),
    ("reltol 1e-4", 10, "method=gear reltol=1e-4", True),
    ("chgtol 1e-17", 10, "method=gear chgtol=1e-17", True),
    ("earlier", 2, "", False),
    ("reference", 10, "method=gear reltol=1e-5 chgtol=1e-17", True),
    ("trapezoidal reference", 1, "reltol=1e-4 chgtol=1e-17", True),
]

# (name, settings); each after the bench changes one choice back to the whole deck's, and the
# last two are tight references, one for each integration method
DIFFUSION_STEPS = [
    ("bench", render.DIFFUSION_SETTINGS),
    ("whole", render.DIFFUSION_WHOLE),
    ("2 ns step", render.DIFFUSION_SETTINGS | {"max_step": 2}),
    ("1 ns print step", render.DIFFUSION_SETTINGS | {"print_step": 1}),
    ("150 ns write", render.DIFFUSION_SETTINGS | {"write_ns": diffusion.WRITE_NS}),
    ("default chgtol", render.DIFFUSION_SETTINGS | {"options": ""}),
    ("reltol 1e-4", render.DIFFUSION_SETTINGS | {"options": "reltol=1e-4 chgtol=1e-15"}),
    ("earlier", render.DIFFUSION_WHOLE | {"options": ""}),
    ("reference", render.DIFFUSION_WHOLE | {"max_step": 2, "print_step": 2,
                                             "options": "method=gear reltol=1e-5 chgtol=1e-17"}),
    ("trapezoidal reference", render.DIFFUSION_WHOLE | {"max_step": 1, "print_step": 1,
                                                         "options": "reltol=1e-4 chgtol=1e-17"}),
]

POINTS = re.compile(r"^\s*Transient timepoints\s*=\s*(\d+)", re.M)


def folder_with_cells(folder, sizing):
    """A run folder with the cells, and no sweep file left by an earlier run."""
    read_studies.folder_with_cells(folder, sizing)
    (folder / render.SWEEP_FILE).unlink(missing_ok=True)
    return folder


def points(text):
    found = POINTS.search(text)
    if not found:
        sys.exit("write_studies: ngspice printed no transient time points (rusage all)")
    return int(found[1])


def steps(spec, sizing, runs, workers, corner, bench, only=None):
    at = render.corners()[corner]
    jobs = []
    if bench == "cds":
        for name, step, options, marks in CDS_STEPS:
            if only and name not in only:
                continue
            deck = render.cds_bench(spec, sizing, at, ".", True, max_step=step, options=options, marks=marks)
            label = f"{step}ns_{options.replace(' ', '_') or 'default'}{'' if marks else '_interpolated'}"
            folder = folder_with_cells(runs / f"cds_{corner}_{label}", sizing)
            jobs.append(((deck.replace(".endc", "rusage all\n.endc"), folder, "cds"), name))
    else:
        for name, settings in DIFFUSION_STEPS:
            if only and name not in only:
                continue
            deck = render.diffusion_bench(spec, sizing, at, ".", True, **settings)
            label = "_".join(f"{value}" for value in settings.values()).replace(" ", "_").replace("=", "")
            folder = folder_with_cells(runs / f"diffusion_{corner}_{label}", sizing)
            jobs.append(((deck.replace(".endc", "rusage all\n.endc"), folder, "diffusion"), name))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        times = list(pool.map(lambda job: read_studies.timed(job[0]), jobs))
    for (job, name), wall in zip(jobs, times):
        text = (job[1] / f"{job[2]}.out").read_text()
        if bench == "cds":
            found = cds.figures(text, spec["capacitors"]["cds_gain"], spec["signal"]["vref"])
            errors = ", ".join(f"pixel {pixel} {value:+.4f} %" for pixel, value in found["per_pixel_pct"].items())
            print(f"cds {corner} {name}: gain errors {errors}, dark level {found['dark_mv']:.3f} mV; "
                  f"{points(text)} time points, {wall:.1f} s")
        else:
            ratio = spec["diffusion"]["ce_over_cp"]
            found, _ = diffusion.diffusion(text, ratio / (1 + 4 * ratio), 4, 4, spec["diffusion"]["cycles"])
            errors = ", ".join(f"{orientation} {value[0]:.4f} %" for orientation, value in found.items())
            print(f"diffusion {corner} {name}: node error {errors}; {points(text)} time points, {wall:.1f} s")


def bench_decks(spec, sizing, corner):
    """{bench: deck} of every bench that sign-off runs, each as the engine renders it."""
    return {
        "gain": render.gain_bench(spec, sizing, corner, ".", True),
        "diffusion": render.diffusion_bench(spec, sizing, corner, ".", True),
        "cds": render.cds_bench(spec, sizing, corner, ".", True),
        "pixel": render.pixel_bench(spec, sizing, corner, ".", True),
        "noise": noise.noise_bench(spec, sizing, corner, ".", True),
        "comparator": render.comparator_bench(spec, sizing, corner, ".", True),
        "read": render.read_bench(spec, sizing, corner, ".", True),
    }


def times(spec, sizing, runs):
    for bench, deck in bench_decks(spec, sizing, render.corners()["tt"]).items():
        folder = folder_with_cells(runs / f"time_{bench}", sizing)
        wall = read_studies.timed((deck, folder, bench))
        print(f"{bench}: {wall:.1f} s a run at tt")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("study", choices=("steps", "times", "decks"))
    parser.add_argument("--bench", default="cds", choices=("cds", "diffusion"))
    parser.add_argument("--corner", default="tt", choices=sorted(render.corners()))
    parser.add_argument("--runs", default="build/studies")
    parser.add_argument("--sizing", default="build/sizing.json")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--only", nargs="+", help="names of the settings to run, all by default")
    arguments = parser.parse_args(argv)
    spec = specification.load()
    sizing = json.loads(Path(arguments.sizing).read_text())
    runs = Path(arguments.runs)
    if arguments.study == "steps":
        steps(spec, sizing, runs, arguments.workers, arguments.corner, arguments.bench, arguments.only)
    elif arguments.study == "times":
        times(spec, sizing, runs)
    else:
        runs.mkdir(parents=True, exist_ok=True)
        tt = render.corners()["tt"]
        decks = {"cds_whole": render.cds_bench(spec, sizing, tt, "../cells", False, study="whole"),
                 "diffusion_whole": render.diffusion_bench(spec, sizing, tt, "../cells", False, study="whole")}
        for name, deck in decks.items():
            path = runs / f"{name}.sp"
            path.write_text(deck)
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
