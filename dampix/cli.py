import argparse
import json
import sys
from pathlib import Path

from dampix import render


def netlist(arguments):
    from dampix import gain_stage, netlist as netlists

    try:
        written = netlists.write_all(arguments.build, arguments.spec)
    except (render.specification.SpecError, gain_stage.SizingFileError, render.diffusion.MeasureError) as error:
        print(f"netlist: FAIL: {error}")
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


def layout(arguments):
    from dampix.layout import build

    try:
        written = build.build_all(Path(arguments.build))
    except (build.LayoutError, ValueError) as error:
        print(f"layout: FAIL: {error}")
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


def tables(arguments):
    from dampix import gmid, runner

    try:
        written = gmid.build(arguments.out, workers=arguments.workers)
    except (gmid.GmidError, runner.SimulationError) as error:
        print(f"tables: FAIL: {error}")
        return 1
    index = json.loads(written[-1].read_text())
    for path in written:
        print(f"wrote {path}")
    print(f"tables: {len(index['tables'])} tables in {index['seconds']} s with {index['workers']} workers")
    return 0


def size(arguments):
    from dampix import cmim, gmid, parasitics, runner, sizing

    try:
        spec, found = sizing.load_spec_and_tables(arguments.spec, arguments.tables)
        sized = sizing.size(spec, found)
    except (sizing.SizingError, gmid.GmidError, render.specification.SpecError, cmim.CmimError,
            parasitics.ParasiticError, runner.SimulationError) as error:
        print(f"size: FAIL: {error}")
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(sized, indent=1) + "\n")
    for line in sizing.summary(sized):
        print(line)
    print(f"wrote {out}")
    return 0


def predict(arguments):
    from dampix import gain_stage, predict as prediction, runner

    corners = arguments.corner.split(",") if arguments.corner != "all" else None
    try:
        table = prediction.run(arguments.sizing, Path(arguments.runs), corners, arguments.spec,
                               workers=arguments.workers, samples=arguments.samples)
    except (prediction.PredictError, gain_stage.SizingFileError, runner.SimulationError,
            render.specification.SpecError) as error:
        print(f"predict: FAIL: {error}")
        return 1
    for line in prediction.format_rows(table):
        print(line)
    missed = [row for row in table if not row["ok"]]
    if missed:
        for figure in dict.fromkeys(row["figure"] for row in missed):
            where = ", ".join(row["corner"] for row in missed if row["figure"] == figure)
            print(f"predict: MISS {figure} at {where}")
        print(f"predict: FAIL: {len(missed)} of {len(table)} predictions missed")
        return 1
    print(f"predict: PASS: {len(table)} predictions")
    return 0


def measure(arguments):
    from dampix import diffusion, render as rendering

    rows, cols = (2 * side for side in rendering.ARRAY)
    try:
        text = Path(arguments.output).read_text()
        if arguments.bench == "pixel":
            sweep = (Path(arguments.output).parent / rendering.SWEEP_FILE).read_text()
    except (OSError, UnicodeDecodeError) as error:
        print(f"measure: FAIL: {error}")
        return 1
    if arguments.bench == "noise":
        from dampix import noise

        try:
            found = noise.figures(text)
        except noise.NoiseError as error:
            print(f"measure: FAIL: {error}")
            return 1
        for line in noise.report(found):
            print(line)
        return 0
    if arguments.bench == "comparator":
        return measure_comparator(text, arguments.spec)
    if arguments.bench == "read":
        return measure_read(text, arguments.spec)
    if arguments.bench == "cds":
        return measure_cds(text, arguments.spec)
    if arguments.bench == "pixel":
        return measure_pixel(text, sweep, arguments.spec)
    try:
        spec = render.specification.load(arguments.spec)
        if arguments.bench == "diffusion":
            ratio = spec["diffusion"]["ce_over_cp"]
            found, worst = diffusion.diffusion(text, ratio / (1 + 4 * ratio), rows, cols, spec["diffusion"]["cycles"])
        else:
            ratio, sigma = diffusion.impulse_response(text, rows, cols, rendering.IMPULSE_CENTRE)
    except (diffusion.MeasureError, render.specification.SpecError) as error:
        print(f"measure: FAIL: {error}")
        return 1
    if arguments.bench == "diffusion":
        for orientation, (percent, cycle, row, col) in found.items():
            print(f"node_error_{orientation}_pct = {percent:.6g}")
            print(f"* {orientation}: largest at the end of cycle {cycle}, pixel row {row} column {col}")
        print(f"node_error_pct = {found[worst][0]:.6g}")
    else:
        print(f"weight_ratio = {ratio:.6g}")
        print(f"sigma_one_update = {sigma:.6g}")
    return 0


def measure_cds(text, spec_path):
    from dampix import cds

    found = _measured(lambda output, spec: cds.figures(output, spec["capacitors"]["cds_gain"], spec["signal"]["vref"]),
                      text, spec_path, cds.CdsError)
    if found is None:
        return 1
    for pixel, percent in found["per_pixel_pct"].items():
        print(f"gain_error_{pixel}_pct = {percent:.6g}")
        print(f"* pixel {pixel}: {cds.LEVELS[pixel]:g} of full scale, follower drop times the CDS gain "
              f"{found['levels_v'][pixel]:.4f} V")
    for name in ("gain_error_pct", "sf_gain", "dark_mv", "dark_rate_mv_per_us"):
        print(f"{name} = {found[name]:.6g}")
    return 0


def measure_pixel(text, sweep, spec_path):
    from dampix import cds

    found = _measured(lambda output, spec: cds.pixel_figures(output, sweep, spec["capacitors"]["cds_gain"],
                                                             spec["signal"]["vref"]),
                      text, spec_path, cds.CdsError)
    if found is None:
        return 1
    print(f"* pixel {cds.AFTER_OVERRANGE_PIXEL} is written lit right after the over-range pixel {cds.OVERRANGE_PIXEL}")
    for name in ("after_overrange_gain_error_pct", "overrange_node_v", "brightest_node_v", "clamp_step_v", "sf_swing_v"):
        print(f"{name} = {found[name]:.6g}")
    return 0


COMPARATOR_FIGURES = ("offset_mv", "offset_square_root_mv", "lag_exponent", "trip_delay_ns", "conversion_check_mv",
                      "zero_gain_error_pct", "zero_level_error_mv", "trip_misses")
READ_FIGURES = ("level_error_mv", "read_gain_error_pct", "white_margin_lsb", "white_count", "kickback_mv",
                "input_low_v", "input_high_v", "neighbour_mv", "read_change_mv", "overrange_change_mv", "read_misses")


def measure_comparator(text, spec_path):
    from dampix import comparator

    found = _measured(comparator.measure, text, spec_path, comparator.ComparatorError)
    if found is None:
        return 1
    for pixel, error in found["zero_slope_mv"].items():
        slopes = ", ".join(f"{value:.4f} mV at s/{divisor}" for divisor, value in found["errors_mv"][pixel].items())
        print(f"* pixel {pixel}: node {found['nodes_v'][pixel]:.4f} V above vref, trip error {slopes}; "
              f"{error:.4f} mV at zero slope")
    print(f"* the lag grows as the slope to the power {found['lag_exponent']:.4f} from s/4 to s/64; "
          "conversion_check_mv is the lag at the conversion slope less the fitted lag there; offset_square_root_mv is the "
          "offset line's intercept by the rule 2 E(s/16) - E(s/4), for comparison")
    return _print_figures(found, COMPARATOR_FIGURES)


def measure_read(text, spec_path):
    from dampix import comparator, read

    found = _measured(read.measure, text, spec_path, comparator.ComparatorError)
    if found is None:
        return 1
    for pixel, error in found["conversion_mv"].items():
        print(f"* pixel {pixel}: node {found['nodes_v'][pixel]:.4f} V above vref, trip error {error:.4f} mV at the "
              "conversion slope")
    return _print_figures(found, READ_FIGURES)


def _measured(measure_output, text, spec_path, error_type):
    """The figures of a bench's output, or None after printing why there are none."""
    try:
        return measure_output(text, render.specification.load(spec_path))
    except (error_type, render.specification.SpecError) as error:
        print(f"measure: FAIL: {error}")
        return None


def _print_figures(found, names):
    for miss in found["misses"]:
        print(f"* miss: {miss}")
    for name in names:
        if found[name] is None:
            print(f"* {name} not measured: see the misses above")
        else:
            print(f"{name} = {found[name]:.6g}")
    return 0


def handcalc(arguments):
    from dampix import handcalc as hand

    folder = Path(arguments.build) / "runs" / f"handcalc_{arguments.corner}"
    try:
        result = hand.compare(arguments.corner, folder, arguments.sizing)
        good = hand.agrees(result["dc_gain_db"], result["hand_dc_gain_db"])
    except (hand.HandCalcError, RuntimeError) as error:
        print(f"handcalc: FAIL: {error}")
        return 1
    print(f"{'corner':8} {'bench dB':>9} {'hand dB':>9} {'difference':>11}")
    difference = result["dc_gain_db"] - result["hand_dc_gain_db"]
    print(f"{arguments.corner:8} {result['dc_gain_db']:9.2f} {result['hand_dc_gain_db']:9.2f} {difference:11.2f}")
    if not good:
        print(f"handcalc: FAIL: bench and hand calculation differ by more than {hand.TOLERANCE_DB} dB")
        return 1
    print("handcalc: PASS")
    return 0


def check_guard(arguments):
    from dampix import guard

    try:
        report = guard.check(arguments.gds, arguments.cell, arguments.net)
    except guard.GuardError as error:
        print(f"check-guard: FAIL: {error}")
        return 1
    for line in report:
        print(line)
    print(f"check-guard: PASS: {arguments.cell}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dampix")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="render cell schematics and bench decks")
    command.add_argument("--build", default="build")
    command.add_argument("--spec", default=str(render.specification.DEFAULT))
    command.set_defaults(run=netlist)

    command = commands.add_parser("layout", help="build the GDS of every cell")
    command.add_argument("--build", default="build")
    command.set_defaults(run=layout)

    command = commands.add_parser("tables", help="sweep the kit's transistors into gm/ID tables")
    command.add_argument("--out", default="build/gmid")
    command.add_argument("--workers", type=int, default=None, help="ngspice runs at once (default: the cores)")
    command.set_defaults(run=tables)

    command = commands.add_parser("size", help="size the design from the specification and the tables")
    command.add_argument("--spec", default=str(render.specification.DEFAULT))
    command.add_argument("--tables", default="build/gmid")
    command.add_argument("--out", default="build/sizing.json")
    command.set_defaults(run=size)

    command = commands.add_parser("predict", help="hold the sizing's predictions against ngspice")
    command.add_argument("--spec", default=str(render.specification.DEFAULT))
    command.add_argument("--sizing", default="build/sizing.json")
    command.add_argument("--runs", default="build/predict")
    command.add_argument("--corner", default="all", help="all, or corners joined by commas")
    command.add_argument("--samples", type=int, default=40, help="Monte Carlo seeds, from 1")
    command.add_argument("--workers", type=int, default=None, help="ngspice runs at once (default: the cores)")
    command.set_defaults(run=predict)

    command = commands.add_parser("measure",
                                  help="figures of a kernel, diffusion, cds, pixel, noise, comparator or read bench "
                                       "from its ngspice output")
    command.add_argument("bench", choices=("diffusion", "kernel", "cds", "pixel", "noise", "comparator", "read"))
    command.add_argument("output", help="what ngspice printed for the bench (signoff: $SIGNOFF_DIR/run.log)")
    command.add_argument("--spec", default=str(render.specification.DEFAULT))
    command.set_defaults(run=measure)

    command = commands.add_parser("handcalc", help="hold the gain bench against a hand calculation")
    command.add_argument("--corner", default="tt")
    command.add_argument("--build", default="build")
    command.add_argument("--sizing", default="build/sizing.json")
    command.set_defaults(run=handcalc)

    command = commands.add_parser("check-guard", help="check the guard ring of a cell")
    command.add_argument("gds")
    command.add_argument("cell")
    command.add_argument("--net", default="avss", help="label of the ring's net")
    command.set_defaults(run=check_guard)

    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
