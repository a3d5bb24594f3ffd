import argparse
import concurrent.futures
import shutil
import statistics
import sys
import tempfile
from pathlib import Path

from dampix import gain_stage, render, runner

HERE = Path(__file__).resolve().parent
HAND_SIZING = HERE.parent / "hand_sizing.json"
SIZED_STAGE = HERE.parent / "sized_stage.json"
LSB_MV = 1000.0 / 256
SAMPLES = 40

LEAK_FIGURES = [
    "vq_v",
    "plate_leak_na",
    "plate_bulk_pa",
    "plate_droop_mv_per_us",
    "az_leak_na",
    "rise_case_error_mv",
    "rise_error_mv",
    "four_error_mv",
    "mid_error_mv",
    "fall_four_error_mv",
]
VQ_FIGURES = ["vq_stage_v", "vq_replica_v", "vq_stage_own_v", "vq_replica_own_v"]
REPLICA_FIGURES = ["vq_stage_v", "copies_offset_mv", "wide_offset_mv"]
REPLICA_MISMATCH_FIGURES = ["pair_mv", "copies_mv", "wide_mv"]


class RunError(RuntimeError):
    pass


def prepare(folder, deck, corner, section, sizing=HAND_SIZING):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(HERE / deck, folder / deck)
    # the second review ran on the hand-sized stage, which its cases keep
    (folder / "dampix_gain.spice").write_text(render.gain_cell(gain_stage.load(sizing)))
    (folder / "corner.spi").write_text(
        f".lib cornerMOShv.lib {section}\n.temp {corner.temp}\n.param vdd={corner.vdd}\n"
    )


def simulate(folder, deck, names, count):
    # Samples print the same names again, so the output is read as series, not as the runner's figures.
    stem = Path(deck).stem
    try:
        runner.run((folder / deck).read_text(), folder, stem)
        return runner.series((folder / f"{stem}.out").read_text(), names, count)
    except runner.SimulationError as error:
        raise RunError(f"{folder / deck}: {error}") from error


def switch_leak(runs, corner):
    folder = runs / f"switch_leak-{corner.name}"
    prepare(folder, "switch_leak.sp", corner, f"mos_{corner.process}")
    figures = simulate(folder, "switch_leak.sp", LEAK_FIGURES, 1)
    lines = [f"switch_leak.{corner.name}.{key} = {values[0]:.4g}" for key, values in figures.items()]
    for key, values in figures.items():
        if key.endswith("_error_mv"):
            lsb = values[0] / LSB_MV
            lines.append(f"switch_leak.{corner.name}.{key.removesuffix('_mv')}_lsb = {lsb:.3g}")
    return lines


def vq_mismatch(runs, corner):
    folder = runs / f"vq_mismatch-{corner.name}"
    prepare(folder, "vq_mismatch.sp", corner, f"mos_{corner.process}_mismatch")
    figures = simulate(folder, "vq_mismatch.sp", VQ_FIGURES, SAMPLES)

    # VQ OF ONE STAGE AND STAGE MINUS REPLICA, IN MV
    series = {
        "stage": [1e3 * value for value in figures["vq_stage_v"]],
        "stage_own": [1e3 * value for value in figures["vq_stage_own_v"]],
        "difference": [
            1e3 * (a - b) for a, b in zip(figures["vq_stage_v"], figures["vq_replica_v"])
        ],
        "difference_own": [
            1e3 * (a - b) for a, b in zip(figures["vq_stage_own_v"], figures["vq_replica_own_v"])
        ],
    }
    lines = []
    for key, values in series.items():
        sigma = statistics.stdev(values)
        lines.append(f"vq_mismatch.{corner.name}.{key}_mean_mv = {statistics.fmean(values):.2f}")
        lines.append(f"vq_mismatch.{corner.name}.{key}_sigma_mv = {sigma:.3f}")
        lines.append(f"vq_mismatch.{corner.name}.{key}_sigma_lsb = {sigma / LSB_MV:.3f}")
        if key.startswith("difference"):
            worst = abs(statistics.fmean(values)) + 3 * sigma
            lines.append(f"vq_mismatch.{corner.name}.{key}_mean_3sigma_mv = {worst:.2f}")
    return lines


def replicas(sizing):
    """A replica of four copies of the stage's devices (m=4) and one of single devices four times
    as wide, and the bench's mirrors, as SPICE text."""
    devices, bias = gain_stage.from_sizing(gain_stage.load(sizing))
    pins = {"input": "mid in avss avss", "ncascode": "out vcn mid avss", "pcascode": "out vcp src avdd",
            "source": "src vbp avdd avdd"}
    lines = []
    for name, width, copies in (("replica_copies", 1, 4), ("replica_wide", 4, 1)):
        lines.append(f".subckt {name} in out vbp vcp vcn avdd avss")
        for role, device in devices.items():
            lines.append(f"X{role} {pins[role]} {device['model']} w={width * device['w']:g}u l={device['l']:g}u "
                         f"ng=1 m={copies}")
        lines.append(f".ends {name}")
    mirrors = [
        "Ibp vbp 0 1u", f"XBP vbp vbp avdd avdd {bias['vbp']['model']} w={bias['vbp']['w']:g}u l={bias['vbp']['l']:g}u ng=1 m=1",
        "Icp vcp 0 1u", f"XCP vcp vcp avdd avdd {bias['vcp']['model']} w={bias['vcp']['w']:g}u l={bias['vcp']['l']:g}u ng=1 m=1",
        "Icn avdd vcn 1u", f"XCN vcn vcn 0 0 {bias['vcn']['model']} w={bias['vcn']['w']:g}u l={bias['vcn']['l']:g}u ng=1 m=1",
    ]
    return "\n".join(lines) + "\n", "\n".join(mirrors) + "\n"


def prepare_replicas(folder, deck, corner, section):
    prepare(folder, deck, corner, section, SIZED_STAGE)
    replica_text, mirror_text = replicas(SIZED_STAGE)
    (folder / "replicas.spice").write_text(replica_text)
    (folder / "mirrors.spice").write_text(mirror_text)


def replica_drawing(runs, corner):
    folder = runs / f"replica_drawing-{corner.name}"
    prepare_replicas(folder, "replica_drawing.sp", corner, f"mos_{corner.process}")
    figures = simulate(folder, "replica_drawing.sp", REPLICA_FIGURES, 1)
    return [f"replica_drawing.{corner.name}.{key} = {values[0]:.4g}" for key, values in figures.items()]


def replica_mismatch(runs, corner):
    folder = runs / f"replica_mismatch-{corner.name}"
    prepare_replicas(folder, "replica_mismatch.sp", corner, f"mos_{corner.process}_mismatch")
    figures = simulate(folder, "replica_mismatch.sp", REPLICA_MISMATCH_FIGURES, SAMPLES)

    # ONE STAGE FROM THE PAIR, AND STAGE MINUS EACH REPLICA, IN MV
    pair = statistics.stdev(figures["pair_mv"]) / 2 ** 0.5
    lines = [f"replica_mismatch.{corner.name}.stage_sigma_from_pair_mv = {pair:.3f}",
             f"replica_mismatch.{corner.name}.pair_times_root_1p25_mv = {pair * 1.25 ** 0.5:.3f}"]
    for key in ("copies", "wide"):
        values = figures[f"{key}_mv"]
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        lines.append(f"replica_mismatch.{corner.name}.{key}_mean_mv = {mean:.3f}")
        lines.append(f"replica_mismatch.{corner.name}.{key}_sigma_mv = {sigma:.3f}")
        lines.append(f"replica_mismatch.{corner.name}.{key}_mean_3sigma_mv = {abs(mean) + 3 * sigma:.2f}")
    return lines


CASES = {
    "switch_leak": (switch_leak, ["tt", "ss_hot", "ff_cold"]),
    "vq_mismatch": (vq_mismatch, ["tt"]),
    "replica_drawing": (replica_drawing, ["tt", "ss_hot", "ff_cold"]),
    "replica_mismatch": (replica_mismatch, ["tt"]),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="simulate the cases of the second plan review")
    parser.add_argument("cases", nargs="*", help=f"any of {', '.join(sorted(CASES))}, all by default")
    parser.add_argument("--runs", default=str(Path(tempfile.gettempdir()) / "dampix-review"))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    runs = Path(arguments.runs)
    corners = render.corners()
    cases = arguments.cases or sorted(CASES)
    unknown = sorted(set(cases) - set(CASES))
    if unknown:
        parser.error(f"unknown case {', '.join(unknown)}")
    jobs = [(CASES[case][0], corners[name]) for case in cases for name in CASES[case][1]]

    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(function, runs, corner) for function, corner in jobs]
        for future in futures:
            try:
                print("\n".join(future.result()))
            except RunError as error:
                print(f"FAIL: {error}")
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
