"""The filter-and-readout specification: every key, its unit and the values it may take."""

import math
import tomllib
from pathlib import Path

DEFAULT = Path(__file__).resolve().parent.parent / "spec" / "dampix_cell.toml"


class Key:
    """One key: a real number (or a whole one) inside bounds, with its meaning."""

    def __init__(self, about, least=None, most=None, whole=False, least_open=True, most_open=False):
        self.about = about
        self.least, self.most = least, most
        self.whole = whole
        self.least_open, self.most_open = least_open, most_open

    def check(self, name, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            return f"{name} must be a number, got {value!r}"
        if self.whole and not isinstance(value, int):
            return f"{name} must be a whole number, got {value!r}"
        if not math.isfinite(value):
            return f"{name} must be finite, got {value!r}"
        if self.least is not None and (value <= self.least if self.least_open else value < self.least):
            word = "above" if self.least_open else "at least"
            return f"{name} must be {word} {self.least:g}, got {value:g}"
        if self.most is not None and (value >= self.most if self.most_open else value > self.most):
            word = "below" if self.most_open else "at most"
            return f"{name} must be {word} {self.most:g}, got {value:g}"
        return None


SCHEMA = {
    "supply": {
        "avdd": Key("supply of the cell, V", 1.5, 5.0, least_open=False),
    },
    "signal": {
        "vref": Key("dark level of a state node, V", 0.0),
        "span": Key("state range above vref that converts to full scale, V", 0.0),
        "bits": Key("bits of the conversion", 1, 16, whole=True, least_open=False),
    },
    "diffusion": {
        "ce_over_cp": Key("C_E / C_P, which sets sigma per update (equation 10)", 0.0, 0.25, most_open=True),
        "cycles": Key("diffusion cycles of one filter", 1, 10000, whole=True, least_open=False),
        "cycle_ns": Key("length of one cycle (phi1 and phi2), ns", 0.0),
        "nonoverlap_ns": Key("gap between phi1 and phi2, ns, at least the two 0.5 ns edges of the lines", 1.0,
                             least_open=False),
        "settle_residual": Key("exchange charge left unsettled at the end of a phase, of its step", 0.0, 0.1),
    },
    "capacitors": {
        "cf_ff": Key("C_F = C_P + 4 C_E, the state capacitance of a pixel, fF", 0.0),
        "cds_gain": Key("CDS gain C / C_F (equation 6)", 0.0, 10.0),
        "node_wiring_ff": Key("wiring of a state node to ground, estimated before layout, fF", 0.0, least_open=False),
        "exchange_wiring_ff": Key("wiring of an exchange-capacitor plate to ground, estimated before layout, fF",
                                  0.0, least_open=False),
    },
    "gain_stage": {
        "bias_ua": Key("bias current of the gain stage, uA", 0.0, 100.0),
        "load_ff": Key("load on the stage output (TSV and register input on cmp), fF", 0.0),
        "min_gain_db": Key("least DC gain at every corner, dB", 0.0, 200.0),
        "sigma_vq_mv": Key("largest sigma of the auto-zero level from the stage's own mismatch, mV", 0.0),
        "trip_v": Key("auto-zero level (input trip voltage) at tt, V", 0.0),
    },
    "pixel": {
        "photodiode_um": Key("side of the square photodiode junction, um", 0.78, 20.0, least_open=False),
        "sf_bias_ua": Key("source-follower current while a pixel is written, uA", 0.0, 100.0),
        "sf_min_gain": Key("least source-follower gain at every corner", 0.0, 1.0, most_open=True),
        "clamp_v": Key("node above vref at which the clamp holds an over-range pixel, V", 0.0),
        "overrange_v": Key("node above vref that an over-range pixel may reach at most, V", 0.0),
        "exposure_us": Key("light window of the cds bench, which sets the largest full-scale photocurrent, us", 0.0),
        "brightest": Key("brightest photocurrent that the clamp holds below pixel.overrange_v, in full scales",
                         2.0, 1000.0, least_open=False),
    },
    "read": {
        "clock_mhz": Key("counter clock; the ramp rises one LSB in each period, MHz", 0.0),
        "ramp_lsb": Key("rise of the ramp in one conversion, LSB", 1, 100000, whole=True, least_open=False),
        "ramp_step_lsb": Key("step of the ramp below its rest before it rises, LSB", 0, 1000, whole=True,
                             least_open=False),
        "hold_us": Key("time that the ramp holds its step before it rises, us", 0.0, 100.0, least_open=False),
    },
}


class SpecError(ValueError):
    pass


def load(path=DEFAULT):
    """The specification as a dict of sections; every key is required and no other is allowed."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"specification {path} not found")
    try:
        spec = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"specification {path}: {error}") from error
    problems = []
    for section in spec:
        if section not in SCHEMA:
            problems.append(f"unknown section [{section}]; known: {', '.join(SCHEMA)}")
        elif not isinstance(spec[section], dict):
            problems.append(f"{section} must be a section")
    for section, keys in SCHEMA.items():
        given = spec.get(section, {})
        if not isinstance(given, dict):
            continue
        for key in given:
            if key not in keys:
                problems.append(f"unknown key {section}.{key}; known: {', '.join(keys)}")
        for key, rule in keys.items():
            name = f"{section}.{key}"
            if key not in given:
                problems.append(f"{name} is missing ({rule.about})")
            elif message := rule.check(name, given[key]):
                problems.append(message)
    if not problems:
        problems += relations(spec)
    if problems:
        raise SpecError(f"specification {path}: " + "; ".join(problems))
    return spec


def relations(spec):
    """Bounds that join two keys."""
    found = []
    top = spec["signal"]["vref"] + spec["signal"]["span"]
    if top >= spec["supply"]["avdd"]:
        found.append(f"signal.vref + signal.span = {top:g} V must stay below supply.avdd")
    if spec["gain_stage"]["trip_v"] >= spec["supply"]["avdd"]:
        found.append("gain_stage.trip_v must stay below supply.avdd")
    pixel = spec["pixel"]
    if not spec["signal"]["span"] < pixel["clamp_v"] < pixel["overrange_v"]:
        found.append(f"pixel.clamp_v = {pixel['clamp_v']:g} V must lie above signal.span and below "
                     "pixel.overrange_v")
    read = spec["read"]
    if read["ramp_lsb"] - read["ramp_step_lsb"] <= 2 ** spec["signal"]["bits"]:
        found.append(f"read.ramp_lsb less read.ramp_step_lsb must exceed the {2 ** spec['signal']['bits']} codes, "
                     "or a white state trips after the ramp")
    if 2 * spec["diffusion"]["nonoverlap_ns"] >= spec["diffusion"]["cycle_ns"] / 2:
        found.append("diffusion.nonoverlap_ns leaves no phase inside diffusion.cycle_ns")
    return found
