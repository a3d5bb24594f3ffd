import math
import re

from dampix import cds, cell, gain_stage, render, values

PIXEL = 1  # the pixel whose write is analysed
WINDOW_NS = cds.T1 - cds.T0
LOW_HZ = 1 / (math.pi ** 2 * WINDOW_NS * 1e-9)
HIGH_HZ = 1e9
PER_DECADE = 20
GAIN_HZ = 1e3
CHARGE_HZ = 1e6
LEVELS = (0.0, 0.5, 1.0)  # node at t1, in fractions of the span above vref
MIDDLE = 1  # the level of the write and float states
CHOKE = 1e9  # henry
SWING = 0.4  # V, of the input's DC path about vpl

# KT/C TRANSIENT
SEED = 1
SAMPLES = 4000
HOLD = 0.5  # step of the random source, in time constants of R_on and C
SPACING = 6.0  # time constants between samples, a whole number of steps

# LIMITS OF THE CHECKS
RATIO_TOLERANCE = 0.05  # 4.5 sigma of an rms from SAMPLES samples
HAND_TOLERANCE = 0.03
LEVEL_TOLERANCE_V = 0.05  # stage output against the state it should hold
AUTOZERO_TOLERANCE_V = 0.005
INPUT_RANGE_V = (0.15, 1.2)

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

STATES = ("write", "float", "autozero")
SINGLE = ("cds_gain_ac", "charge_weight", "noise_t0_uv", "write_in_v", "write_out_v", "float_in_v", "float_out_v",
          "autozero_in_v", "autozero_out_v", "ktc_temp_c", "ktc_uv", "ktc_ron_ohm", "ktc_cap_ff", "ktc_samples",
          "ktc_sampled_uv")
PER_LEVEL = ("level_{}_v", "level_{}_in_v", "level_{}_out_v", "noise_t1_{}_uv")
LEVEL_NAME = re.compile(r"^(?:level_(\d+)_(?:in_|out_)?v|noise_t1_(\d+)_uv)$")
LINE = re.compile(r"^\s*([a-z]\w*)\s*=(.*)$", re.I)


class NoiseError(ValueError):
    pass


# SWITCH STATES
def _state(name):
    """{port: 1 or 0} of every control line: autozero is the write up to t0, write is t0 to t1,
    float has the input floating with the node on vref. Plate PIXEL stays on vpl_dut outside
    auto-zero, because that is the input's DC path."""
    on = {"cds": 1, "rst_b": 1, "phi1": 1, f"sel{PIXEL}": 1, f"rd{PIXEL}": 1}
    for k in cell.PIXELS:
        if k != PIXEL:
            on[f"sel{k}_b"] = 1
            on[f"wr{k}_b"] = 1
    on |= {"autozero": {"az": 1, f"ref{PIXEL}": 1},
           "write": {f"wr{PIXEL}": 1, f"pl{PIXEL}": 1},
           "float": {f"ref{PIXEL}": 1, f"pl{PIXEL}": 1}}[name]
    on["az_b"] = 1 - on.get("az", 0)
    on[f"wr{PIXEL}_b"] = 1 - on.get(f"wr{PIXEL}", 0)
    return {port: on.get(port, 0) for port in cell.CONTROL}


def states():
    """(lines of the first state, {state: lines that it turns}, lines back to the first state)."""
    first = _state(STATES[0])
    changes, now = {}, first
    for name in STATES[1:]:
        target = _state(name)
        changes[name] = [(port, gain) for port, gain in target.items() if now[port] != gain]
        now = target
    back = [(port, gain) for port, gain in first.items() if now[port] != gain]
    return list(first.items()), changes, back


# BENCH
NOISE_CELL = "dut"


def _nets(port):
    return "vpl_dut" if port == "vpl" else render.single_cell_lines(NOISE_CELL, port)


def noise_bench(spec, sizing, corner, cells, own):
    periphery = render.pixel_periphery(spec, sizing)
    try:
        switch = sizing["cell_switches"]["node_output"]
        halves = {"nmos": switch["nmos"]["switch"], "pmos": switch["pmos"]["switch"]}
        drawn = sizing["capacitors"]["drawn"]
        cp_ff, ce_ff = drawn["cp"]["ff"], drawn["ce"]["ff"]
    except (KeyError, TypeError) as error:
        raise gain_stage.SizingFileError(f"the sizing lacks {error}") from None
    cp_ff = values.real("drawn C_P", cp_ff, gain_stage.SizingFileError)
    ce_ff = values.real("drawn C_E", ce_ff, gain_stage.SizingFileError)
    if not (cp_ff > 0 and ce_ff > 0):
        raise gain_stage.SizingFileError(f"drawn C_P {cp_ff:g} fF and C_E {ce_ff:g} fF must be positive")
    cf_ff = cp_ff + 4 * ce_ff
    node = cell.pixel_net(*cell.PIXELS[PIXEL])
    group = [(node, round(cp_ff / cf_ff, 6), "group_node")]
    group += [(link["plate"], round(ce_ff / cf_ff, 6), f"group_{link['plate']}")
              for link in cell.links() if link["pixel"] == PIXEL]
    found = [(NOISE_CELL, nets) for _, nets in render.instances(1, 1, lambda name, port: _nets(port))]
    vref, span = spec["signal"]["vref"], spec["signal"]["span"]
    first, changes, back = states()
    levels = [(k, round(vref + fraction * span, 6)) for k, fraction in enumerate(LEVELS)]
    template = render.ENVIRONMENT.get_template("benches/noise.sp.j2")
    return template.render(
        **render.array_bench(spec, sizing, corner, cells, own, found), **periphery,
        pixel=PIXEL, cell=NOISE_CELL, node=node, group=group,
        others=[cell.pixel_net(*place) for k, place in cell.PIXELS.items() if k != PIXEL],
        levels=levels, middle=levels[MIDDLE][1],
        first=first, changes=changes, back=back, vref=vref, trip_v=spec["gain_stage"]["trip_v"],
        choke=f"{CHOKE:g}", swing=f"{SWING:g}",
        low_hz=f"{LOW_HZ:.6g}", high_hz=f"{HIGH_HZ:g}", low_khz=f"{LOW_HZ / 1e3:.1f}", high_ghz=f"{HIGH_HZ / 1e9:g}",
        per_decade=PER_DECADE,
        gain_hz=f"{GAIN_HZ:g}", charge_hz=f"{CHARGE_HZ:g}",
        switch=render.dotted(halves), sampling=render.dotted({"cp": drawn["cp"], "ce": drawn["ce"]}),
        ktc_level=round(vref + span / 2, 6),
        seed=SEED, samples=SAMPLES, hold=f"{HOLD:g}", spacing=f"{SPACING:g}", steps=round(SPACING / HOLD),
    )


# MEASUREMENTS
def read(text):
    """({name: value} of the figures printed once, {level: {name: value}}) from what the bench
    printed; every figure must be printed exactly once and every level must be whole."""
    single, levels = {}, {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name = match[1].lower()
        level = LEVEL_NAME.match(name)
        if name not in SINGLE and not level:
            continue
        value = values.printed(match[2], "figure", line, NoiseError)
        table = levels.setdefault(int(level[1] or level[2]), {}) if level else single
        if name in table:
            raise NoiseError(f"{name} printed twice")
        table[name] = value
    missing = [name for name in SINGLE if name not in single]
    if missing:
        raise NoiseError(f"{len(missing)} figures missing, the first {missing[0]}")
    if sorted(levels) != list(range(len(LEVELS))):
        raise NoiseError(f"levels {sorted(levels)} printed, not {list(range(len(LEVELS)))}")
    for k, table in sorted(levels.items()):
        missing = [pattern.format(k) for pattern in PER_LEVEL if pattern.format(k) not in table]
        if missing:
            raise NoiseError(f"level {k} lacks {missing[0]}")
    return single, levels


def check_states(single, levels):
    """Raises unless every switch state settled where the write puts it."""
    low, high = INPUT_RANGE_V
    inputs = {name: single[f"{name}_in_v"] for name in STATES}
    inputs |= {f"level {k}": table[f"level_{k}_in_v"] for k, table in levels.items()}
    for name, value in inputs.items():
        if not low <= value <= high:
            raise NoiseError(f"the stage input sits at {value:.3f} V in the {name} state, outside {low:g} V to "
                             f"{high:g} V")
    middle = levels[MIDDLE][f"level_{MIDDLE}_v"]
    targets = [(f"level {k}", table[f"level_{k}_out_v"], table[f"level_{k}_v"]) for k, table in levels.items()]
    targets += [(name, single[f"{name}_out_v"], middle) for name in ("write", "float")]
    for name, value, target in targets:
        if abs(value - target) > LEVEL_TOLERANCE_V:
            raise NoiseError(f"cmp sits at {value:.3f} V in the {name} state, not at {target:.3f} V")
    step = single["autozero_out_v"] - single["autozero_in_v"]
    if abs(step) > AUTOZERO_TOLERANCE_V:
        raise NoiseError(f"auto-zero leaves {1000 * step:.1f} mV between cmp and the stage input")


def hold_correction(hold):
    """Variance of a first-order lowpass driven by a held white source and sampled at its steps,
    over the variance from a continuous white source of the same low-frequency density; hold is
    the step over the time constant."""
    hold = values.real("hold", hold, NoiseError)
    if not hold > 0:
        raise NoiseError(f"the hold must be positive, got {hold:g}")
    return 2 / hold * math.tanh(hold / 2)


def hand_ktc_uv(cap_ff, temp_c):
    """sqrt(k T / C) in uV."""
    cap_ff = values.real("ktc_cap_ff", cap_ff, NoiseError)
    temp_c = values.real("ktc_temp_c", temp_c, NoiseError)
    if not cap_ff > 0:
        raise NoiseError(f"the sampling capacitance must be positive, got {cap_ff:g} fF")
    if not temp_c + ZERO_CELSIUS > 0:
        raise NoiseError(f"{temp_c:g} C lies below absolute zero")
    return 1e6 * math.sqrt(BOLTZMANN * (temp_c + ZERO_CELSIUS) / (cap_ff * 1e-15))


def greatest(per_level):
    """(level, value) of the greatest value."""
    if not per_level:
        raise NoiseError("nothing to choose the greatest from")
    level = max(per_level, key=lambda k: per_level[k])
    return level, per_level[level]


def figures(text):
    """The noise bench's figures from what ngspice printed; raises when a check fails."""
    single, levels = read(text)
    for name in ("cds_gain_ac", "charge_weight", "noise_t0_uv", "ktc_uv", "ktc_sampled_uv", "ktc_ron_ohm"):
        if not single[name] > 0:
            raise NoiseError(f"{name} = {single[name]:g} must be positive")
    if single["ktc_samples"] != SAMPLES:
        raise NoiseError(f"the transient kept {single['ktc_samples']:g} samples, not {SAMPLES}")
    check_states(single, levels)
    t1 = {k: table[f"noise_t1_{k}_uv"] for k, table in levels.items()}
    for k, value in t1.items():
        if not value > 0:
            raise NoiseError(f"noise_t1_{k}_uv = {value:g} must be positive")
    level, t1_greatest = greatest(t1)
    gain = single["cds_gain_ac"]
    ktc_tran = single["ktc_sampled_uv"] / math.sqrt(hold_correction(HOLD))
    hand = hand_ktc_uv(single["ktc_cap_ff"], single["ktc_temp_c"])
    found = {
        "input_noise_uv": math.hypot(single["noise_t0_uv"], t1_greatest) / gain,
        "noise_t0_uv": single["noise_t0_uv"],
        "noise_t1_uv": t1_greatest,
        "noise_level_v": levels[level][f"level_{level}_v"],
        "cds_gain_ac": gain,
        "charge_weight": single["charge_weight"],
        "ktc_uv": single["ktc_uv"],
        "ktc_tran_uv": ktc_tran,
        "ktc_ratio": ktc_tran / single["ktc_uv"],
        "ktc_hand_uv": hand,
        "ktc_hand_ratio": single["ktc_uv"] / hand,
    }
    if abs(found["ktc_ratio"] - 1) > RATIO_TOLERANCE:
        raise NoiseError(f"ktc_ratio = {found['ktc_ratio']:.4f}: the transient and .noise of the sampling "
                         f"capacitors differ by more than {100 * RATIO_TOLERANCE:g} %")
    if abs(found["ktc_hand_ratio"] - 1) > HAND_TOLERANCE:
        raise NoiseError(f".noise gives {found['ktc_uv']:.2f} uV on the sampling capacitors, kT/C "
                         f"{hand:.2f} uV")
    return found


def report(found):
    """Lines that dampix measure prints: the figures, then notes."""
    lines = [f"{name} = {found[name]:.6g}" for name in ("input_noise_uv", "noise_t1_uv", "ktc_ratio", "ktc_hand_uv")]
    lines.append(f"* t0 {found['noise_t0_uv']:.1f} uV, t1 {found['noise_t1_uv']:.1f} uV at a node of "
                 f"{found['noise_level_v']:g} V, CDS gain {found['cds_gain_ac']:.4f}")
    lines.append(f"* kT/C {found['ktc_uv']:.2f} uV by .noise, {found['ktc_tran_uv']:.2f} uV by the transient, "
                 f"{found['ktc_hand_uv']:.2f} uV by hand")
    return lines
