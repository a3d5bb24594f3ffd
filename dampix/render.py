import tomllib
from pathlib import Path

import jinja2

from dampix import cell, diffusion, gain_stage, spec as specification

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dampix_cell.limits.toml"
TEMPLATES = Path(__file__).resolve().parent / "templates"

ENVIRONMENT = jinja2.Environment(
    loader=jinja2.FileSystemLoader(TEMPLATES),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


class Dotted(dict):
    __getattr__ = dict.__getitem__


def dotted(value):
    if isinstance(value, dict):
        return Dotted({key: dotted(item) for key, item in value.items()})
    return value


def corners(path=LIMITS):
    table = tomllib.loads(Path(path).read_text())
    found = {}
    for corner in table.get("corner", []):
        found[corner["name"]] = Dotted(corner | {"cap": corner.get("cap", "typ")})
    if "tt" not in found:
        raise ValueError(f"{path} has no tt corner")
    return found


def gain_cell(sizing):
    devices, _ = gain_stage.from_sizing(sizing)
    template = ENVIRONMENT.get_template("cells/dampix_gain.spice.j2")
    return template.render(ports=gain_stage.PORTS, d=dotted(devices))


def gain_bench(spec, sizing, corner, cells, own, probe=()):
    _, bias = gain_stage.from_sizing(sizing)
    template = ENVIRONMENT.get_template("benches/gain.sp.j2")
    return template.render(
        corner=corner,
        cells=cells,
        own=own,
        probe=[dotted(device) for device in probe],
        b=dotted(bias),
        bias_ua=spec["gain_stage"]["bias_ua"],
        load_ff=spec["gain_stage"]["load_ff"],
        c_ff=sizing["capacitors"]["c_ff"],
        cf_ff=sizing["capacitors"]["cf_ff"],
    )


def cell_netlist(sizing):
    """dampix_cell with the gain stage's subcircuit ahead of it, so the file stands alone."""
    for key in ("capacitors", "cell_switches", "autozero_switch"):
        if key not in sizing:
            raise gain_stage.SizingFileError(f"the sizing lacks {key}; run dampix size")
    template = ENVIRONMENT.get_template("cells/dampix_cell.spice.j2")
    text = template.render(ports=cell.ports(), pixels=list(cell.PIXELS), links=cell.links(),
                           c=dotted(sizing["capacitors"]["drawn"]), s=dotted(sizing["cell_switches"]),
                           az=dotted(sizing["autozero_switch"]["halves"]))
    return gain_cell(sizing) + "\n" + text


def instances(rows, cols, lines):
    """[(name, nets in port order)] of an array; lines gives the net of each port that the place
    does not set, as lines(name, port)."""
    found = []
    for row, col, nets in cell.array(rows, cols):
        name = f"{row}_{col}"
        found.append((name, [nets.get(port) or lines(name, port) for port in cell.ports()]))
    return found


def _line(name, port, reference="ref"):
    fixed = {"avss": "0", "vpl": "vpl", "vbp": "vbp", "vcp": "vcp", "vcn": "vcn", "az": "on", "az_b": "0",
             "phi1": "phi1", "phi2": "phi2"}
    if port in fixed:
        return fixed[port]
    if port in ("avdd", "vref", "cmp"):
        return f"{port}_{name}"
    if port.startswith("ref"):
        return reference
    if port.startswith("wr"):
        return "on" if port.endswith("_b") else "0"
    if port.startswith("rd"):
        return "0"
    if port.startswith("pl"):
        return "on"
    raise ValueError(f"no bench line for the port {port}")


def _samples(tag, times, rows, cols):
    return [{"index": k, "row": row, "col": col, "net": cell.pixel_net(row, col), "time": round(time, 3)}
            for k, time in enumerate(times) for row in range(rows) for col in range(cols)]


ARRAY = (2, 2)  # cells of the kernel and diffusion benches


def _array_bench(spec, sizing, corner, cells, own, found):
    """What the kernel and diffusion decks share: models, periphery and the array."""
    _, bias = gain_stage.from_sizing(sizing)
    return {"own": own, "corner": corner, "cells": cells, "b": dotted(bias), "bias_ua": spec["gain_stage"]["bias_ua"],
            "instances": found, "load_ff": spec["gain_stage"]["load_ff"]}


def _levels(spec):
    return spec["signal"]["vref"], spec["signal"]["vref"] + spec["signal"]["span"]


def diffusion_bench(spec, sizing, corner, cells, own):
    timing = diffusion.Timing.of(spec)
    schedule = diffusion.diffusion_schedule(timing)
    rows, cols = ARRAY
    low, high = _levels(spec)
    found = instances(rows, cols, _line)
    references = []
    for row, col, _ in cell.array(rows, cols):
        levels = []
        for orientation in diffusion.ORIENTATIONS:
            upper = col >= cols / 2 if orientation == "columns" else row >= rows / 2
            levels.append((schedule[orientation]["start"], high if upper else low))
        references.append((f"{row}_{col}", diffusion.steps(levels)))
    phi1 = [schedule[o]["write_phi1"] for o in diffusion.ORIENTATIONS]
    phi2 = []
    for orientation in diffusion.ORIENTATIONS:
        phi1 += schedule[orientation]["phases"]["phi1"]
        phi2 += schedule[orientation]["phases"]["phi2"]
    orientations = [{"name": o, "begin": schedule[o]["begin"], "end": schedule[o]["end"],
                     "samples": _samples(o, schedule[o]["samples"], 2 * rows, 2 * cols)}
                    for o in diffusion.ORIENTATIONS]
    template = ENVIRONMENT.get_template("benches/diffusion.sp.j2")
    return template.render(
        **_array_bench(spec, sizing, corner, cells, own, found), cycles=timing.cycles, cycle_ns=timing.cycle,
        phi1=diffusion.pwl(phi1, "{vdd}"), phi2=diffusion.pwl(phi2, "{vdd}"),
        ref=diffusion.pwl([schedule[o]["reference"] for o in diffusion.ORIENTATIONS], "{vdd}"),
        references=references, stop_ns=schedule[diffusion.ORIENTATIONS[-1]]["end"],
        step_v=round(high - low, 6), orientations=orientations,
    )


IMPULSE_CELL, IMPULSE_PIXEL = "0_0", 4  # pixel (1, 1) of the array, an inner one
IMPULSE_CENTRE = (1, 1)


def kernel_bench(spec, sizing, corner, cells, own):
    schedule = diffusion.kernel_schedule(diffusion.Timing.of(spec))
    rows, cols = ARRAY
    low, high = _levels(spec)

    def lines(name, port):
        if name == IMPULSE_CELL and port == f"ref{IMPULSE_PIXEL}":
            return "ref_impulse"
        return _line(name, port)

    found = instances(rows, cols, lines)
    references = []
    for row, col, _ in cell.array(rows, cols):
        name = f"{row}_{col}"
        levels = [(0.0, low)] + ([(schedule["impulse_line"], high)] if name == IMPULSE_CELL else [])
        references.append((name, diffusion.steps(levels)))
    template = ENVIRONMENT.get_template("benches/kernel.sp.j2")
    return template.render(
        **_array_bench(spec, sizing, corner, cells, own, found),
        phi1=diffusion.pwl([schedule["write_phi1"]], "{vdd}"), phi2=diffusion.pwl(schedule["phi2"], "{vdd}"),
        ref=diffusion.pwl([schedule["reference"]], "{vdd}"),
        ref_impulse=diffusion.pwl([schedule["impulse_reference"]], "{vdd}"),
        references=references, stop_ns=schedule["end"], update_from=schedule["begin"],
        samples=_samples("impulse", schedule["samples"], 2 * rows, 2 * cols),
    )


def write_all(build, spec_path=specification.DEFAULT, sizing_path=None):
    spec = specification.load(spec_path)
    build = Path(build)
    sizing = gain_stage.load(sizing_path or build / "sizing.json")
    (build / "cells").mkdir(parents=True, exist_ok=True)
    (build / "benches").mkdir(parents=True, exist_ok=True)
    tt = corners()["tt"]
    texts = {
        build / "cells" / "dampix_gain.spice": gain_cell(sizing),
        build / "cells" / "dampix_cell.spice": cell_netlist(sizing),
        build / "benches" / "gain.sp": gain_bench(spec, sizing, tt, "../cells", own=False),
        build / "benches" / "diffusion.sp": diffusion_bench(spec, sizing, tt, "../cells", own=False),
        build / "benches" / "kernel.sp": kernel_bench(spec, sizing, tt, "../cells", own=False),
    }
    for path, text in texts.items():
        path.write_text(text)
    return list(texts)
