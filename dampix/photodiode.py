"""The kit's junction `dantenna` as a photodiode: its depletion charge between two reverse voltages."""

import math
import re
from pathlib import Path

from dampix import runner, values

MODEL_FILE = "diodes.lib"
PARTS = ("darea", "dperim")  # the corner diode has no capacitance
KEYS = ("cj0", "vj", "m")


class PhotodiodeError(ValueError):
    pass


def kit_constants(root=None):
    """{darea: {cj0, vj, m}, dperim: {...}} of the kit's diode models.

    darea is scaled by the junction area in um2 and dperim by its perimeter over 2 um, as the
    subcircuit dantenna does, so cj0 is F per um2 and F per 2 um of edge."""
    path = runner.kit_models(root, PhotodiodeError) / MODEL_FILE
    if not path.is_file():
        raise PhotodiodeError(f"the kit's diode file {path} is missing")
    text = path.read_text()
    if not re.search(r"(?im)^\.subckt\s+dantenna\b", text):
        raise PhotodiodeError(f"{path} has no subcircuit dantenna")
    found = {}
    for part in PARTS:
        model = re.search(rf"(?im)^\.model\s+{part}\s+D\s*\((.*)\)", text)
        if not model:
            raise PhotodiodeError(f"{path} has no diode model {part}")
        entry = {}
        for key in KEYS:
            names = ("cj0", "cj") if key == "cj0" else (key,)
            match = None
            for name in names:
                match = re.search(rf"(?i)(?:^|\s){name}\s*=\s*([-+\d.eE]+)", model[1])
                if match:
                    break
            if not match:
                raise PhotodiodeError(f"{path}: diode model {part} has no {key}")
            try:
                entry[key] = float(match[1])
            except ValueError:
                raise PhotodiodeError(f"{path}: {part} {key} = {match[1]} is not a number") from None
            if not math.isfinite(entry[key]) or entry[key] < 0:
                raise PhotodiodeError(f"{path}: {part} {key} = {match[1]} must be a finite positive number")
        if entry["vj"] <= 0 or not 0 < entry["m"] < 1:
            raise PhotodiodeError(f"{path}: {part} needs vj above 0 and m between 0 and 1")
        found[part] = entry
    return found


def _charge(entry, reverse_v):
    """Depletion charge (C per unit of the model's scale) at a reverse voltage, from 0 V."""
    cj0, vj, m = entry["cj0"], entry["vj"], entry["m"]
    return cj0 * vj / (1 - m) * ((1 + reverse_v / vj) ** (1 - m) - 1)


def charge(w, l, high_v, low_v, constants):
    """Charge (fC) that takes a junction of w by l um from high_v down to low_v of reverse voltage."""
    w, l = values.real("w", w, PhotodiodeError), values.real("l", l, PhotodiodeError)
    high_v = values.real("high_v", high_v, PhotodiodeError)
    low_v = values.real("low_v", low_v, PhotodiodeError)
    if w <= 0 or l <= 0:
        raise PhotodiodeError(f"a junction needs positive sides, got {w!r} by {l!r} um")
    if not 0 <= low_v <= high_v:
        raise PhotodiodeError(f"reverse voltages must fall from {high_v:g} V to a level at or above 0 V, "
                              f"got {low_v:g} V")
    scales = {"darea": w * l, "dperim": (w + l) / 0.5}
    total = sum(scales[part] * (_charge(constants[part], high_v) - _charge(constants[part], low_v))
                for part in PARTS)
    return total * 1e15


def capacitance(w, l, reverse_v, constants):
    """Small-signal junction capacitance (fF) at a reverse voltage."""
    scales = {"darea": w * l, "dperim": (w + l) / 0.5}
    total = 0.0
    for part in PARTS:
        entry = constants[part]
        total += scales[part] * entry["cj0"] * (1 + reverse_v / entry["vj"]) ** -entry["m"]
    return total * 1e15


FREQUENCY = 1e6


def devices_deck(pixel, corner, node_v, clamp_gate_v):
    from dampix import render

    template = render.ENVIRONMENT.get_template("tables/photodiode_node.sp.j2")
    parts = {role: render.dotted(pixel[role]) for role in ("reset", "clamp", "follower", "sink", "select")}
    return template.render(corner=corner, node_v=round(node_v, 4), clamp_gate_v=round(clamp_gate_v, 4),
                           bias_ua=pixel["bias_ua"], frequency=f"{FREQUENCY:g}", **parts)


def devices_ff(pixel, corner, node_v, clamp_gate_v, folder):
    """Capacitance (fF) of the devices on a photodiode's node from one AC run: its reset, clamp
    and select, and through the select the follower's gate and the other selects."""
    figures = runner.run(devices_deck(pixel, corner, node_v, clamp_gate_v), Path(folder), "photodiode_node")
    value = figures.get("devices_ff")
    if value is None:
        raise PhotodiodeError("the photodiode node deck printed no devices_ff")
    if not 0 < value < 100:
        raise PhotodiodeError(f"devices_ff = {value:g} fF is no device capacitance on a photodiode")
    return value
