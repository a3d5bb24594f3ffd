import math
import re
from pathlib import Path

from dampix import gain_stage, render, runner, spec as specification

QUANTITY = re.compile(r"^@n\.xdut\.(\w+)\.n\w+\[(\w+)\]\s*=\s*(\S+)\s*$", re.M)

# Schematic instance of each role, as in the cell template
INSTANCES = {"input": "xmin", "ncascode": "xmcn", "pcascode": "xmcp", "source": "xmsrc"}


TOLERANCE_DB = 1.0  # a factor of 2 in gm or gds is 6 dB


class HandCalcError(ValueError):
    pass


def _positive(op, role, quantity):
    try:
        value = op[role][quantity]
    except KeyError:
        raise HandCalcError(f"operating point lacks {quantity} of the {role} device") from None
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise HandCalcError(f"{quantity} of the {role} device must be positive and finite, got {value}")
    return value


def cascode_gain_db(op):
    """DC gain of the cascoded stage from small-signal values, for a comparison with the gain bench."""
    gm1 = _positive(op, "input", "gm")
    ro1 = 1 / _positive(op, "input", "gds")
    ro2 = 1 / _positive(op, "ncascode", "gds")
    ro3 = 1 / _positive(op, "pcascode", "gds")
    ro4 = 1 / _positive(op, "source", "gds")
    gm2 = _positive(op, "ncascode", "gm") + op["ncascode"].get("gmb", 0.0)
    gm3 = _positive(op, "pcascode", "gm") + op["pcascode"].get("gmb", 0.0)

    down = ro1 + ro2 + gm2 * ro1 * ro2
    up = ro3 + ro4 + gm3 * ro3 * ro4
    return 20 * math.log10(gm1 * down * up / (down + up))


def parse_op(text):
    op = {}
    roles = {instance: role for role, instance in INSTANCES.items()}
    for instance, quantity, value in QUANTITY.findall(text):
        if instance not in roles:
            raise HandCalcError(f"unexpected device {instance} in the operating point")
        try:
            op.setdefault(roles[instance], {})[quantity] = float(value)
        except ValueError:
            raise HandCalcError(f"unreadable {quantity} of {instance}: {value}") from None
    missing = sorted(set(INSTANCES) - set(op))
    if missing:
        raise HandCalcError(f"operating point lacks the {', '.join(missing)} device")
    return op


def compare(corner_name, folder, sizing_path=gain_stage.DEFAULT_SIZING):
    """Runs the gain bench with operating-point probes and returns the simulated and hand-calculated figures."""
    spec = specification.load()
    try:
        sizing = gain_stage.load(sizing_path)
        devices, _ = gain_stage.from_sizing(sizing)
    except gain_stage.SizingFileError as error:
        raise HandCalcError(str(error)) from None
    known = render.corners()
    if corner_name not in known:
        raise HandCalcError(f"unknown corner {corner_name}")
    corner = known[corner_name]
    probe = [{"name": INSTANCES[role], "model": devices[role]["model"]} for role in INSTANCES]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dampix_gain.spice").write_text(render.gain_cell(sizing))
    deck = render.gain_bench(spec, sizing, corner, ".", own=True, probe=probe)
    figures = runner.run(deck, folder, "gain")
    op = parse_op((folder / "gain.out").read_text())
    if "dc_gain_db" not in figures:
        raise HandCalcError("gain bench printed no dc_gain_db")
    return {"dc_gain_db": figures["dc_gain_db"], "hand_dc_gain_db": cascode_gain_db(op), "op": op}


def agrees(simulated_db, hand_db, tolerance_db=TOLERANCE_DB):
    for name, value in (("simulated", simulated_db), ("hand", hand_db)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HandCalcError(f"{name} gain is not a number: {value}")
    return abs(simulated_db - hand_db) <= tolerance_db
