"""The kit's MIM capacitor `cap_cmim`: its capacitance per area and edge, and drawn sizes for a value."""

import math
import re

from dampix import runner, values

CORNER_FILE = "cornerCAP.lib"
MODEL_FILE = "capacitors_mod.lib"
GRID = 0.01  # um
LEAST_SIDE = 1.14  # um, the kit's least MIM width


class CmimError(ValueError):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CmimError(f"{what} = {text} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise CmimError(f"{what} = {text} must be a positive number")
    return value


def kit_constants(root=None):
    """{area_ff_um2: {section: value}, edge_ff_um: value} read from the kit's model files.

    The model scales the area term by corner (cap_carea) and keeps the edge term (CJSW) fixed.
    A length of 1 um enters the model as 1, so CJ in F/m2 is F per um2 here and CJSW F per um.
    """
    folder = runner.kit_models(root, CmimError)
    texts = {}
    for name in (CORNER_FILE, MODEL_FILE):
        if not (folder / name).is_file():
            raise CmimError(f"the kit's capacitor file {folder / name} is missing")
        texts[name] = (folder / name).read_text()
    area = {}
    for section in ("typ", "wcs", "bcs"):
        body = re.search(rf"(?ims)^\.LIB\s+cap_{section}\s*$(.*?)^\.(ENDL|LIB)\b", texts[CORNER_FILE])
        if not body or body[2].upper() != "ENDL":
            raise CmimError(f"{CORNER_FILE} has no section cap_{section} closed by .ENDL")
        found = re.search(r"(?im)^\.param\s+cap_carea\s*=\s*(?:([\d.]+)\s*\*\s*)?(\S+)\s*$", body[1])
        if not found:
            raise CmimError(f"{CORNER_FILE} cap_{section} sets no cap_carea")
        factor = _number(found[1], f"cap_{section} factor") if found[1] else 1.0
        area[section] = factor * _number(found[2], f"cap_{section} cap_carea") * 1e15
    joined = re.sub(r"\n\s*\+", " ", texts[MODEL_FILE])  # continuation lines
    model = re.search(r"(?im)^\.model\s+cmim_core\s+C\s*\((.*)\)", joined)
    if not model:
        raise CmimError(f"{MODEL_FILE} has no model cmim_core")
    if not re.search(r"(?i)\bCJ\s*=\s*cap_carea\b", model[1]):
        raise CmimError(f"{MODEL_FILE}: cmim_core does not take its area term from cap_carea")
    edge = re.search(r"(?i)\bCJSW\s*=\s*(\S+?)\s*(?:\s|$)", model[1])
    if not edge:
        raise CmimError(f"{MODEL_FILE}: cmim_core has no CJSW")
    return {"area_ff_um2": area, "edge_ff_um": _number(edge[1], "CJSW") * 1e15}


def _real(name, value):
    return values.real(name, value, CmimError)


def capacitance(w, l, constants, section="typ"):
    """fF of a cap_cmim of w by l um."""
    if section not in constants["area_ff_um2"]:
        raise CmimError(f"no capacitor corner {section!r}")
    if _real("w", w) <= 0 or _real("l", l) <= 0:
        raise CmimError(f"a cap_cmim needs positive sides, got {w!r} by {l!r} um")
    return constants["area_ff_um2"][section] * w * l + 2 * constants["edge_ff_um"] * (w + l)


def drawn(target_ff, constants):
    """{w, l, ff} of the squarest cap_cmim on the grid nearest target_ff at the typical corner."""
    target_ff = _real("a capacitance", target_ff)
    area, edge = constants["area_ff_um2"]["typ"], constants["edge_ff_um"]
    side = (-4 * edge + math.sqrt(16 * edge * edge + 4 * area * target_ff)) / (2 * area) if target_ff > 0 else 0
    w = round(round(side / GRID) * GRID, 2)
    if w < LEAST_SIDE:
        raise CmimError(f"{target_ff:g} fF needs a side of {side:.3f} um, below the least {LEAST_SIDE} um")
    l = round(round((target_ff - 2 * edge * w) / (area * w + 2 * edge) / GRID) * GRID, 2)
    l = max(l, LEAST_SIDE)  # where w was rounded up to the least side
    return {"w": w, "l": l, "ff": round(capacitance(w, l, constants), 4)}
