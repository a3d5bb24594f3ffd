"""Holds the sizing's predictions against ngspice on the schematic."""

import math
import statistics
from pathlib import Path

from dampix import diffusion, gain_stage, render, runner, spec as specification
from dampix.render import dotted

SAMPLES = 40
SWITCH_VDS = 0.01
TAU_STEP = 0.02  # V, small, so that the on-resistance stays that of the top of the range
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
            difference, allowed = f"{row['difference']:+.4g} {unit}", f"{tolerance:g} {unit}"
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
