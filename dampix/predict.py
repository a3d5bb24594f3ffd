"""Holds the sizing's predictions against ngspice on the schematic."""

import math
import statistics
from pathlib import Path

from dampix import cds, comparator, diffusion, gain_stage, render, runner, spec as specification
from dampix.render import dotted

SAMPLES = 40
SWITCH_VDS = 0.01
TAU_STEP = 0.02  # V, small, so that the on-resistance stays that of the top of the range
SF_HALF_V = 0.02  # gate sweep either side of the predicted point
SF_STEP_V = 0.005
SF_SWEEP_FILE = "sf_sweep.txt"
TOLERANCES = {
    # figure: (kind, tolerance, unit)
    "dc_gain_db": ("absolute", 3.0, "dB"),
    "trip_v": ("absolute", 0.030, "V"),
    "input_drain_v": ("absolute", 0.030, "V"),
    "source_drain_v": ("absolute", 0.030, "V"),
    "ron_ohm": ("relative", 0.25, "ohm"),
    "tau_ns": ("relative", 0.25, "ns"),
    "sigma_vq_mv": ("relative", 0.20, "mV"),
    "sigma_per_update": ("relative", 0.03, ""),
    "idd_ua": ("relative", 0.10, "uA"),
    "cds_gain": ("absolute", 0.005, ""),
    "sf_gain": ("relative", 0.02, ""),
    "sf_swing_v": ("relative", 0.10, "V"),
    "full_scale_fc": ("relative", 0.10, "fC"),
    "step_v": ("relative", 0.25, "V"),
    "offset_mv": ("absolute", 1.0, "mV"),
}


class PredictError(ValueError):
    pass


def judge(figure, predicted, simulated):
    """(difference, within tolerance) of a prediction against its simulation. An absolute
    tolerance compares the difference, a relative one the difference over the simulated value."""
    if figure not in TOLERANCES:
        raise PredictError(f"no tolerance for {figure}")
    for name, value in (("predicted", predicted), ("simulated", simulated)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PredictError(f"{figure}: {name} value is not a number: {value!r}")
    kind, tolerance, _ = TOLERANCES[figure]
    difference = predicted - simulated
    if kind == "relative":
        if simulated == 0:
            raise PredictError(f"{figure}: a relative tolerance needs a simulated value other than 0")
        difference = difference / abs(simulated)
    return difference, abs(difference) <= tolerance


def _predicted(sizing, *keys):
    value = sizing
    for key in keys:
        try:
            value = value[key]
        except (KeyError, TypeError):
            raise PredictError(f"the sizing has no prediction {'.'.join(keys)}") from None
    return value


def op_deck(spec, sizing, corner):
    _, bias = gain_stage.from_sizing(sizing)
    switch = _predicted(sizing, "exchange_switch")
    node_v = _predicted(sizing, "exchange_switch", "predicted", "at", "node_v")
    template = render.ENVIRONMENT.get_template("benches/predict_op.sp.j2")
    return template.render(corner=corner, b=dotted(bias), bias_ua=spec["gain_stage"]["bias_ua"],
                           sw=dotted({key: switch[key] for key in ("model", "w", "l")}), node_v=node_v,
                           vds=SWITCH_VDS)


def tau_deck(sizing, corner):
    switch = _predicted(sizing, "exchange_switch")
    at = _predicted(sizing, "exchange_switch", "predicted", "at")
    tau = max(_predicted(sizing, "exchange_switch", "predicted", "tau_ns").values())
    template = render.ENVIRONMENT.get_template("benches/predict_tau.sp.j2")
    return template.render(corner=corner, sw=dotted({key: switch[key] for key in ("model", "w", "l")}),
                           node_v=at["node_v"], ce_ff=at["ce_ff"], step=TAU_STEP, start_ns=1.0, edge_ns=0.001,
                           stop_ns=round(1.0 + 12 * tau, 3), print_ps=max(round(tau * 1000 / 200, 2), 0.01))


def mc_deck(spec, sizing, corner, samples=SAMPLES):
    _, bias = gain_stage.from_sizing(sizing)
    template = render.ENVIRONMENT.get_template("benches/predict_mc.sp.j2")
    return template.render(corner=corner, b=dotted(bias), bias_ua=spec["gain_stage"]["bias_ua"], samples=samples)


def sf_deck(sizing, name, corner):
    low, high = sf_span(sizing, name)
    gate_v = round((low + high) / 2, 6)
    parts = {role: dotted({key: _predicted(sizing, "pixel", role, key) for key in ("model", "w", "l")})
             for role in ("follower", "sink")}
    template = render.ENVIRONMENT.get_template("benches/predict_sf.sp.j2")
    return template.render(corner=corner, follower=parts["follower"], sink=parts["sink"],
                           bias_ua=_predicted(sizing, "pixel", "bias_ua"), gate_v=gate_v, half_v=SF_HALF_V,
                           start_v=low, stop_v=high, step_v=SF_STEP_V, sweep_file=SF_SWEEP_FILE)


def sf_span(sizing, name):
    gate_v = _predicted(sizing, "pixel", "follower", "predicted", "at", "gate_v", name)
    if isinstance(gate_v, bool) or not isinstance(gate_v, (int, float)) or not math.isfinite(gate_v):
        raise PredictError(f"the follower's gate voltage at {name} is not a number: {gate_v!r}")
    return round(gate_v - SF_HALF_V, 6), round(gate_v + SF_HALF_V, 6)


def sweep_slope(text, low, high):
    """Output step over gate step between the ends of a .dc sweep written by wrdata, which must
    run from low to high."""
    try:
        pairs = cds.read_sweep(text)
    except cds.CdsError as error:
        raise PredictError(str(error)) from None
    (gate_first, out_first), (gate_last, out_last) = pairs[0], pairs[-1]

    # ngspice steps a .dc source by repeated addition, so its ends are held to a tenth of a step
    slack = SF_STEP_V / 10
    if abs(gate_first - low) > slack or abs(gate_last - high) > slack:
        raise PredictError(f"the sweep runs from {gate_first:g} V to {gate_last:g} V, not {low:g} V to {high:g} V")
    return (out_last - out_first) / (gate_last - gate_first)


def sf_gain_of(folder, sizing, name):
    """Slope of the follower's sweep at one corner, from the file that the sf bench wrote."""
    path = Path(folder) / SF_SWEEP_FILE
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PredictError(f"sf bench: {error}") from None
    try:
        return sweep_slope(text, *sf_span(sizing, name))
    except PredictError as error:
        raise PredictError(f"{path}: {error}") from None


def _figures_of(path, bench, measure, error, sweep=False):
    """What measure reads from a bench's output (and its sweep file), with a failure named."""
    path = Path(path)
    try:
        texts = [path.read_text()] + ([(path.parent / render.SWEEP_FILE).read_text()] if sweep else [])
    except (OSError, UnicodeDecodeError) as found:
        raise PredictError(f"{bench} bench: {found}") from None
    try:
        return measure(*texts)
    except error as found:
        raise PredictError(f"{path}: {found}") from None


def cds_figures_of(folder, spec):
    """The cds bench's figures, from what it printed."""
    return _figures_of(Path(folder) / "cds.out", "cds",
                       lambda text: cds.figures(text, spec["capacitors"]["cds_gain"], spec["signal"]["vref"]),
                       cds.CdsError)


def pixel_figures_of(folder, spec):
    """The pixel bench's figures, from what it printed and its sweep file."""
    return _figures_of(Path(folder) / "pixel.out", "pixel",
                       lambda text, sweep: cds.pixel_figures(text, sweep, spec["capacitors"]["cds_gain"],
                                                             spec["signal"]["vref"]),
                       cds.CdsError, sweep=True)


def comparator_offset_of(folder, spec):
    """offset_mv of the comparator bench, from what it printed."""
    return _figures_of(Path(folder) / "comparator.out", "comparator",
                       lambda text: comparator.measure(text, spec)["offset_mv"], comparator.ComparatorError)


def implied_full_scale(sizing, spec, figures):
    """The full-scale charge (fC) that the cds bench shows: the middle pixel's light, which the
    engine's full scale sets, over the span that its follower drop writes."""
    level = cds.LEVELS[cds.MIDDLE_PIXEL]
    written = figures["levels_v"][cds.MIDDLE_PIXEL]
    if not written > 0:
        raise PredictError(f"the cds bench wrote {written:g} V for its middle pixel")
    return level * _predicted(sizing, "pixel", "photodiode", "predicted", "full_scale_fc") * spec["signal"]["span"] / written


def sigma_from_pairs(differences):
    """Sigma of one stage from the differences of pairs of stages (mV)."""
    if len(differences) < 2:
        raise PredictError(f"a sigma needs two samples at least, got {len(differences)}")
    return statistics.stdev(differences) / math.sqrt(2)


def simulate(spec, sizing, runs, corners, samples=SAMPLES, workers=None):
    """{(figure, corner): simulated value} from the benches, each run in its own folder."""
    runs = Path(runs)
    cell = render.gain_cell(sizing)
    whole = render.cell_netlist(sizing)
    jobs, keys = [], []

    # CDS, PIXEL AND FOLLOWER BENCHES
    # The pixel and cds runs are the longest, so they enter the pool first. A sweep file left by an
    # earlier run is removed, so that a run which writes none fails instead of reading old data.
    for name, corner in corners.items():
        for bench, deck, sweep in (("pixel", render.pixel_bench(spec, sizing, corner, ".", own=True), render.SWEEP_FILE),
                                   ("cds", render.cds_bench(spec, sizing, corner, ".", own=True), None),
                                   ("sf", sf_deck(sizing, name, corner), SF_SWEEP_FILE)):
            folder = runs / f"{bench}-{name}"
            folder.mkdir(parents=True, exist_ok=True)
            if sweep:
                (folder / sweep).unlink(missing_ok=True)
            if bench != "sf":
                (folder / "dampix_cell.spice").write_text(whole)
            jobs.append((deck, folder, bench))
            keys.append((bench, name))

    for name, corner in corners.items():
        folder = runs / f"comparator-{name}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "dampix_cell.spice").write_text(whole)
        jobs.append((render.comparator_bench(spec, sizing, corner, ".", own=True), folder, "comparator"))
        keys.append(("comparator", name))

    for name, corner in corners.items():
        for bench, deck in (("kernel", render.kernel_bench(spec, sizing, corner, ".", own=True)),
                            ("gain", render.gain_bench(spec, sizing, corner, ".", own=True)),
                            ("op", op_deck(spec, sizing, corner)), ("tau", tau_deck(sizing, corner))):
            folder = runs / f"{bench}-{name}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "dampix_gain.spice").write_text(cell)
            (folder / "dampix_cell.spice").write_text(whole)
            jobs.append((deck, folder, bench))
            keys.append((bench, name))
    mc_folder = runs / "mc-tt"
    mc_folder.mkdir(parents=True, exist_ok=True)
    (mc_folder / "dampix_gain.spice").write_text(cell)
    jobs.append((mc_deck(spec, sizing, corners["tt"], samples), mc_folder, "mc"))
    keys.append(("mc", "tt"))

    found = {}
    for (bench, name), figures, job in zip(keys, runner.run_many(jobs, workers), jobs):
        if bench == "gain":
            found[("dc_gain_db", name)] = _figure(figures, "dc_gain_db", job)
        elif bench == "op":
            for figure in ("trip_v", "input_drain_v", "source_drain_v", "ron_ohm"):
                found[(figure, name)] = _figure(figures, figure, job)
        elif bench == "tau":
            found[("tau_ns", name)] = _figure(figures, "tau_ns", job)
        elif bench == "cds":
            figures_of_cds = cds_figures_of(job[1], spec)
            found[("cds_gain", name)] = figures_of_cds["cds_gain"]
            found[("full_scale_fc", name)] = implied_full_scale(sizing, spec, figures_of_cds)
        elif bench == "pixel":
            # The swing ends where the gain falls to 80 % in the bench and at 2 I / gm of the sink in
            # the engine, so the two are held only to 10 %.
            figures_of_pixel = pixel_figures_of(job[1], spec)
            found[("sf_swing_v", name)] = figures_of_pixel["sf_swing_v"]
            found[("step_v", name)] = figures_of_pixel["clamp_step_v"]
        elif bench == "comparator":
            found[("offset_mv", name)] = comparator_offset_of(job[1], spec)
        elif bench == "sf":
            found[("sf_gain", name)] = sf_gain_of(job[1], sizing, name)
        elif bench == "kernel":
            output = (Path(job[1]) / "kernel.out").read_text()
            rows, cols = (2 * side for side in render.ARRAY)
            try:
                _, found[("sigma_per_update", name)] = diffusion.impulse_response(output, rows, cols,
                                                                                   render.IMPULSE_CENTRE)
            except diffusion.MeasureError as error:
                raise PredictError(f"{Path(job[1]) / 'kernel.sp'}: {error}") from None
            cells = render.ARRAY[0] * render.ARRAY[1]
            found[("idd_ua", name)] = statistics.mean(runner.series(output, ["idd_ua"], cells)["idd_ua"])
        else:
            output = (Path(job[1]) / "mc.out").read_text()
            series = runner.series(output, ["vq_difference_mv"], samples)
            found[("sigma_vq_mv", name)] = sigma_from_pairs(series["vq_difference_mv"])
    return found


def _figure(figures, name, job):
    if name not in figures:
        raise PredictError(f"{Path(job[1]) / job[2]}.sp printed no {name}")
    return figures[name]


def predictions(sizing, corners):
    found = {}
    for name in corners:
        found[("dc_gain_db", name)] = _predicted(sizing, "gain_stage", "predicted", "dc_gain_db", name)
        for figure in ("trip_v", "input_drain_v", "source_drain_v"):
            found[(figure, name)] = _predicted(sizing, "gain_stage", "predicted", figure, name)
        for figure in ("ron_ohm", "tau_ns"):
            found[(figure, name)] = _predicted(sizing, "exchange_switch", "predicted", figure, name)
        found[("sigma_per_update", name)] = _predicted(sizing, "capacitors", "predicted", "sigma_per_update")
        found[("idd_ua", name)] = _predicted(sizing, "gain_stage", "predicted", "idd_ua", name)
        found[("cds_gain", name)] = _predicted(sizing, "capacitors", "predicted", "cds_gain")
        found[("sf_gain", name)] = _predicted(sizing, "pixel", "follower", "predicted", "sf_gain", name)
        found[("sf_swing_v", name)] = _predicted(sizing, "pixel", "follower", "predicted", "sf_swing_v", name)
        found[("full_scale_fc", name)] = _predicted(sizing, "pixel", "photodiode", "predicted", "full_scale_fc")
        found[("step_v", name)] = _predicted(sizing, "pixel", "clamp", "predicted", "step_v", name)
        found[("offset_mv", name)] = _predicted(sizing, "autozero_switch", "predicted", "offset_mv_without_mismatch")
    found[("sigma_vq_mv", "tt")] = _predicted(sizing, "gain_stage", "predicted", "sigma_vq_mv")
    return found


def rows(predicted, simulated):
    table = []
    for key, value in predicted.items():
        if key not in simulated:
            raise PredictError(f"no simulation of {key[0]} at {key[1]}")
        difference, good = judge(key[0], value, simulated[key])
        table.append({"figure": key[0], "corner": key[1], "predicted": value, "simulated": simulated[key],
                      "difference": difference, "ok": good})
    return table


def format_rows(table):
    lines = [f"{'figure':16} {'corner':8} {'predicted':>11} {'simulated':>11} {'difference':>12} {'tolerance':>10}  verdict"]
    for row in table:
        kind, tolerance, unit = TOLERANCES[row["figure"]]
        if kind == "relative":
            difference, allowed = f"{100 * row['difference']:+.1f} %", f"{100 * tolerance:g} %"
        else:
            difference, allowed = f"{row['difference']:+.4g} {unit}".rstrip(), f"{tolerance:g} {unit}".rstrip()
        lines.append(f"{row['figure']:16} {row['corner']:8} {row['predicted']:11.5g} {row['simulated']:11.5g} "
                     f"{difference:>12} {allowed:>10}  {'ok' if row['ok'] else 'MISS'}")
    return lines


def run(sizing_path, runs, corner_names=None, spec_path=specification.DEFAULT, workers=None, samples=SAMPLES):
    spec = specification.load(spec_path)
    sizing = gain_stage.load(sizing_path)
    known = render.corners()
    corner_names = corner_names or list(known)
    unknown = [name for name in corner_names if name not in known]
    if unknown:
        raise PredictError(f"unknown corner {', '.join(unknown)}")
    if "tt" not in corner_names:
        corner_names = ["tt"] + corner_names  # the Monte Carlo runs at tt
    corners = {name: known[name] for name in corner_names}
    return rows(predictions(sizing, corners), simulate(spec, sizing, runs, corners, samples, workers))
