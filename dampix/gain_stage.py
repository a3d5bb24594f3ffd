"""The gain stage K: its ports and roles, and its sized devices as `dampix size` wrote them."""

import json
import math
from pathlib import Path

PORTS = ["in", "out", "vbp", "vcp", "vcn", "avdd", "avss"]
ROLES = ("input", "ncascode", "pcascode", "source")
# Diode-connected devices of the bench's bias mirrors, which sit in the periphery
BIAS_ROLES = ("vbp", "vcp", "vcn")
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
DEFAULT_SIZING = Path("build") / "sizing.json"


class SizingFileError(ValueError):
    pass


def _device(name, entry):
    if not isinstance(entry, dict):
        raise SizingFileError(f"{name} is not a device")
    if entry.get("model") not in MODELS:
        raise SizingFileError(f"{name} has no known model: {entry.get('model')!r}")
    for key in ("w", "l"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingFileError(f"{name}.{key} must be a positive number, got {value!r}")
    return {"model": entry["model"], "w": float(entry["w"]), "l": float(entry["l"])}


def from_sizing(sizing):
    """({role: device}, {bias line: device}) of the stage from a sizing dict."""
    try:
        stage = sizing["gain_stage"]
        devices = {role: _device(f"gain_stage.devices.{role}", stage["devices"][role]) for role in ROLES}
        bias = {role: _device(f"gain_stage.bias_devices.{role}", stage["bias_devices"][role]) for role in BIAS_ROLES}
    except (KeyError, TypeError) as error:
        raise SizingFileError(f"the sizing lacks {error}") from None
    return devices, bias


def load(path=DEFAULT_SIZING):
    """The sizing written by `dampix size`."""
    path = Path(path)
    if not path.is_file():
        raise SizingFileError(f"no sizing {path}; run dampix size")
    try:
        sizing = json.loads(path.read_text())
    except ValueError as error:
        raise SizingFileError(f"{path} is not JSON: {error}") from None
    from_sizing(sizing)
    return sizing
