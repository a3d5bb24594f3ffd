import tomllib
from pathlib import Path

import jinja2

from dampix import gain_stage, spec as specification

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


def write_all(build, spec_path=specification.DEFAULT, sizing_path=None):
    spec = specification.load(spec_path)
    build = Path(build)
    sizing = gain_stage.load(sizing_path or build / "sizing.json")
    (build / "cells").mkdir(parents=True, exist_ok=True)
    (build / "benches").mkdir(parents=True, exist_ok=True)
    written = [build / "cells" / "dampix_gain.spice", build / "benches" / "gain.sp"]
    written[0].write_text(gain_cell(sizing))
    written[1].write_text(gain_bench(spec, sizing, corners()["tt"], "../cells", own=False))
    return written
