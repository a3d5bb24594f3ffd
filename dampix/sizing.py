"""Sizing of the gain stage, the switches and the capacitors from the gm/ID tables and the kit."""

import math
import tempfile
from pathlib import Path

from dampix import cds, cmim, equations, gmid, handcalc, parasitics, photodiode, spec as specification

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
CORNERS = ("tt", "ss_hot", "ff_cold")
FINGER_MAX = 10.0  # the largest finger width and length, um: the tables' range, one finger a device
STEP = 0.01  # drawn sizes in 10 nm steps
MID_FRACTION = 0.5  # input drain at this fraction of V_Q at tt
SOURCE_MARGIN_V = 0.2  # source drain-source voltage above its overdrive at tt
LEAST_OVERDRIVE_V = 0.1  # the overdrive counted for a source in weak inversion
SOURCE_TIE = 0.02  # source widths within 2 % of the least sigma count as equal; the narrowest wins
SWITCH_VDS = 0.01  # drain-source voltage of an on-resistance, V
PASSES = 3  # of the switches, their parasitics and the capacitors
HELD = {
    "dc_gain_db": "gain bench, open loop (dampix predict, 3 dB)",
    "trip_v": "operating point of the auto-zeroed stage (dampix predict, 30 mV)",
    "input_drain_v": "operating point of the auto-zeroed stage (dampix predict, 30 mV)",
    "source_drain_v": "operating point of the auto-zeroed stage (dampix predict, 30 mV)",
    "tau_ns": "a transient of one step through the switch onto C_E (dampix predict, 25 %)",
    "sigma_vq_mv": "40-seed Monte Carlo of the auto-zero level (dampix predict, 20 %)",
    "ron_ohm": "operating point of the switch (dampix predict, 25 %)",
    "idd_ua": "mean supply current of the cells during the update of the kernel bench (dampix predict, 10 %); "
              "the source copies the bench's reference 1:1",
    "sf_gain": "slope of a .dc sweep of the follower's gate around the middle of the span (dampix predict, 2 %)",
    "cds_gain": "slope of the node against the follower's drop in the cds bench (dampix predict, 0.5 % absolute)",
    "step_v": "the over-range photodiode at t1 less the brightest one, in the cds bench (dampix predict, 25 %)",
    "sf_swing_v": "output at reset less the lowest output with 80 % of the gain, in the cds bench's sweep "
                  "(dampix predict, 10 %)",
    "full_scale_fc": "the charge that the cds bench's 50 % pixel shows for a full span (dampix predict, 10 %)",
}
SINK_LENGTH = 2.0  # um
SINK_SATURATION_V = 0.2  # 2 I / gm of the sink at every corner
SINK_VDS = 0.5
CLAMP_SHARE = 0.8  # of the room above the clamp level; the rest is left to the periphery's replica


class SizingError(ValueError):
    pass


def snap(value, least=0.0):
    """Up to the 10 nm grid, and not below least."""
    return max(least, math.ceil(round(value / STEP, 6)) * STEP)


def device(model, w, l):
    return {"model": model, "w": round(w, 2), "l": round(l, 2)}


# GAIN STAGE
def bias_voltages(tables, corner, bias, current, vdd):
    n, p = tables.get(NMOS, corner), tables.get(PMOS, corner)
    return {
        "vcn": n.diode_vgs(current, bias["vcn"]["w"], bias["vcn"]["l"]),
        "vbp": vdd - p.diode_vgs(current, bias["vbp"]["w"], bias["vbp"]["l"]),
        "vcp": vdd - p.diode_vgs(current, bias["vcp"]["w"], bias["vcp"]["l"]),
    }


def _inside(value, low, high):
    return min(max(value, low), high)


def stage_point(tables, corner, devices, bias, current, vdd):
    """Node voltages, current and small-signal values of the auto-zeroed stage (input on output).

    Each device's gate voltage at the stage current is read from its table; the four node
    equations are solved together for V_Q, the input's drain, the source's drain and the current."""
    from scipy.optimize import root

    n, p = tables.get(NMOS, corner), tables.get(PMOS, corner)
    d = devices
    lines = bias_voltages(tables, corner, bias, current, vdd)
    vds_low, vds_high = 0.01, 3.0

    def residual(x):
        v_q, v_mid, v_s, log_ratio = x
        i = current * math.exp(log_ratio)
        v_mid_c = _inside(v_mid, vds_low, v_q - vds_low)
        v_s_c = _inside(v_s, vdd - 1.5, vdd - vds_low)
        return [
            n.at_current("vgs", i, d["input"]["w"], d["input"]["l"], v_mid_c) - v_q,
            n.at_current("vgs", i, d["ncascode"]["w"], d["ncascode"]["l"], _inside(v_q - v_mid_c, vds_low, vds_high),
                         _inside(v_mid_c, 0, 1.5)) - (lines["vcn"] - v_mid),
            p.at_current("vgs", i, d["source"]["w"], d["source"]["l"], _inside(vdd - v_s_c, vds_low, vds_high))
            - (vdd - lines["vbp"]),
            p.at_current("vgs", i, d["pcascode"]["w"], d["pcascode"]["l"], _inside(v_s_c - v_q, vds_low, vds_high),
                         _inside(vdd - v_s_c, 0, 1.5)) - (v_s - lines["vcp"]),
        ]

    try:
        solution = root(residual, [0.7, 0.35, vdd - 0.6, 0.0], method="hybr", options={"xtol": 1e-9})
    except gmid.GmidError as error:
        raise SizingError(f"the stage at {corner} leaves its tables: {error}") from None
    v_q, v_mid, v_s, log_ratio = solution.x
    if not solution.success or max(abs(value) for value in residual(solution.x)) > 1e-5:
        raise SizingError(f"the operating point of the stage at {corner} does not converge: {solution.message}")
    if not (vds_low <= v_mid <= v_q - vds_low and v_q + vds_low <= v_s <= vdd - vds_low):
        raise SizingError(f"the stage at {corner} has a device out of its range: V_Q {v_q:.3f} V, "
                          f"input drain {v_mid:.3f} V, source drain {v_s:.3f} V")
    i = current * math.exp(log_ratio)
    bias_of = {
        "input": (n, d["input"], v_mid, 0.0),
        "ncascode": (n, d["ncascode"], v_q - v_mid, v_mid),
        "source": (p, d["source"], vdd - v_s, 0.0),
        "pcascode": (p, d["pcascode"], v_s - v_q, vdd - v_s),
    }
    small = {}
    for role, (table, part, vds, vsb) in bias_of.items():
        small[role] = {q: table.at_current(q, i, part["w"], part["l"], vds, vsb) for q in ("gm", "gds", "gmb", "vth")}
        small[role]["vgs"] = table.at_current("vgs", i, part["w"], part["l"], vds, vsb)
        small[role]["vds"] = vds
    return {
        "v_q": v_q, "v_mid": v_mid, "v_s": v_s, "current": i, "lines": lines, "small": small,
        "dc_gain_db": handcalc.cascode_gain_db(small),
    }


def vq_shares_mv(mismatch, devices, gm_n, gm_p, current):
    """The parts of sigma of V_Q (mV) from the stage's own input and source, on shared bias lines.

    The input's threshold enters whole and the source's through g_m,p / g_m,n; the current factor
    of both (mobility and the kit's width and length mismatch) through I / g_m,n."""
    shares = {}
    for role, gain in (("input", 1.0), ("source", gm_p / gm_n)):
        part = devices[role]
        coefficients = mismatch[part["model"]]
        area = part["w"] * part["l"]
        beta = math.hypot(coefficients["a_beta_pct_um"] / 100 / math.sqrt(area),
                          coefficients["sigma_dw_nm"] * 1e-3 / part["w"],
                          coefficients["sigma_dl_nm"] * 1e-3 / part["l"])
        shares[role] = {"vth": gain * coefficients["a_vth_mv_um"] / math.sqrt(area),
                        "beta": 1000 * current / gm_n * beta}
    return shares


def sigma_vq_mv(mismatch, devices, gm_n, gm_p, current):
    shares = vq_shares_mv(mismatch, devices, gm_n, gm_p, current)
    return math.sqrt(sum(part["vth"] ** 2 + part["beta"] ** 2 for part in shares.values()))


def size_diode(table, model, current, target, name):
    """A diode-connected device whose voltage at the current is the target: the narrowest width of
    the tables that reaches it, with the length found between the least and the longest."""
    from scipy.optimize import brentq

    l_min = gmid.MODELS[model]["l_min"]
    for w in gmid.WIDTHS:
        low, high = table.diode_vgs(current, w, l_min), table.diode_vgs(current, w, FINGER_MAX)
        if low <= target <= high:
            length = brentq(lambda l: table.diode_vgs(current, w, l) - target, l_min, FINGER_MAX, xtol=1e-4)
            return device(model, w, min(snap(length, l_min), FINGER_MAX))
    raise SizingError(f"no {model} diode of the tables gives {target:.3f} V at {current * 1e6:g} uA for {name}")


def size_bias(tables, devices, current, v_q, vdd):
    """The bench's bias diodes at tt: vbp copies the source, vcn and vcp set the cascodes' sources."""
    n, p = tables.get(NMOS, "tt"), tables.get(PMOS, "tt")
    v_mid = MID_FRACTION * v_q
    v_cn = v_mid + n.at_current("vgs", current, devices["ncascode"]["w"], devices["ncascode"]["l"], v_q - v_mid, v_mid)
    source = devices["source"]
    vsg = p.diode_vgs(current, source["w"], source["l"])
    overdrive = max(vsg - p.at_current("vth", current, source["w"], source["l"], vsg), LEAST_OVERDRIVE_V)
    v_s = vdd - overdrive - SOURCE_MARGIN_V
    v_cp = v_s - p.at_current("vgs", current, devices["pcascode"]["w"], devices["pcascode"]["l"], v_s - v_q, vdd - v_s)
    return {
        "vbp": dict(source),
        "vcp": size_diode(p, PMOS, current, vdd - v_cp, "vcp"),
        "vcn": size_diode(n, NMOS, current, v_cn, "vcn"),
    }


def size_source(tables, mismatch, current, trip_v):
    """The PMOS source: longest length, and the narrowest table width whose sigma of V_Q, beside an
    input of the largest area at the trip voltage, lies within SOURCE_TIE of the least."""
    n, p = tables.get(NMOS, "tt"), tables.get(PMOS, "tt")
    gm_n = n.at_current("gm", current, FINGER_MAX, FINGER_MAX, MID_FRACTION * trip_v)
    found = []
    for w in gmid.WIDTHS:
        parts = {"input": device(NMOS, FINGER_MAX, FINGER_MAX), "source": device(PMOS, w, FINGER_MAX)}
        try:
            vsg = p.diode_vgs(current, w, FINGER_MAX)
        except gmid.GmidError:
            continue  # too narrow to carry the current inside the supply
        gm_p = p.at_current("gm", current, w, FINGER_MAX, vsg)
        found.append((sigma_vq_mv(mismatch, parts, gm_n, gm_p, current), w))
    if not found:
        raise SizingError(f"gain_stage.bias_ua: no PMOS source of {FINGER_MAX:g} um carries {current * 1e6:g} uA")
    source = device(PMOS, narrowest_within(found, SOURCE_TIE), FINGER_MAX)
    source["candidates"] = [{"w": w, "sigma_vq_mv": round(sigma, 4)} for sigma, w in found]
    return source


def narrowest_within(found, tie):
    """The narrowest width of [(sigma, width)] whose sigma lies within tie (a fraction) of the least."""
    if not found:
        raise SizingError("no width to choose from")
    least = min(sigma for sigma, _ in found)
    return min(w for sigma, w in found if sigma <= least * (1 + tie))


def shortest_length(lengths, gains_of, target):
    """(length, {corner: gain}) of the shortest length whose least gain over the corners reaches the
    target. gains_of(length) returns {corner: dB}, or None where that length cannot be biased."""
    best = None
    for length in sorted(lengths):
        gains = gains_of(length)
        if gains is None:
            continue
        worst = min(gains.values())
        if worst >= target:
            return length, gains
        if best is None or worst > best[0]:
            best = (worst, length, min(gains, key=gains.get))
    reached = (f"the best is {best[0]:.1f} dB at {best[2]}, with cascodes of {best[1]:g} um" if best
               else "no length can be biased")
    raise SizingError(f"gain_stage.min_gain_db = {target:g} dB: no cascode length up to {max(lengths):g} um "
                      f"reaches it at every corner; {reached}")


def size_input(tables, mismatch, source, current, spec):
    """The input: area for sigma_vq_mv, aspect for trip_v, both at tt."""
    from scipy.optimize import brentq

    target = spec["gain_stage"]["sigma_vq_mv"]
    trip_v = spec["gain_stage"]["trip_v"]
    n, p = tables.get(NMOS, "tt"), tables.get(PMOS, "tt")
    coefficients = mismatch[NMOS]
    l_min, w_min = gmid.MODELS[NMOS]["l_min"], gmid.MODELS[NMOS]["w_min"]
    largest = FINGER_MAX * FINGER_MAX
    vds = MID_FRACTION * trip_v
    vsg = p.diode_vgs(current, source["w"], source["l"])
    gm_p = p.at_current("gm", current, source["w"], source["l"], vsg)

    def shape(area, aspect):
        return math.sqrt(area * aspect), math.sqrt(area / aspect)

    # first guess: the threshold term alone
    area = coefficients["a_vth_mv_um"] ** 2 / target ** 2
    if area > largest:
        raise SizingError(f"gain_stage.sigma_vq_mv = {target:g} mV needs an input of {area:.0f} um2 for its threshold "
                          f"alone, more than the {largest:.0f} um2 of one finger of {FINGER_MAX:g} um by "
                          f"{FINGER_MAX:g} um that the cell holds")
    grown = False  # whether the area came from the offset rather than the first guess
    for _ in range(50):
        # the aspect for the trip voltage, with width and length inside the least and largest finger
        low = max(area / FINGER_MAX ** 2, w_min ** 2 / area)
        high = min(FINGER_MAX ** 2 / area, area / l_min ** 2)

        def trip(a):
            w, l = shape(area, a)
            return n.at_current("vgs", current, w, l, vds) - trip_v

        if low > high or trip(high) > 0 or trip(low) < 0:
            w_hi, l_hi = shape(area, high)
            w_lo, l_lo = shape(area, low)
            reach = (f"an input of {area:.1f} um2 inside one finger of {FINGER_MAX:g} um by {FINGER_MAX:g} um trips "
                     f"between {trip(high) + trip_v:.3f} V (w {w_hi:.2f} um, l {l_hi:.2f} um) and "
                     f"{trip(low) + trip_v:.3f} V (w {w_lo:.2f} um, l {l_lo:.2f} um) at tt")
            if grown:
                raise SizingError(f"gain_stage.sigma_vq_mv = {target:g} mV needs an input of {area:.1f} um2 at "
                                  f"gain_stage.trip_v = {trip_v:g} V, but {reach}")
            raise SizingError(f"gain_stage.trip_v = {trip_v:g} V: {reach}")
        aspect = brentq(trip, low, high, xtol=1e-6)
        w, l = shape(area, aspect)
        gm_n = n.at_current("gm", current, w, l, vds)
        shares = vq_shares_mv(mismatch, {"input": device(NMOS, w, l), "source": source}, gm_n, gm_p, current)
        # what the source and the input's width and length mismatch leave for the area terms
        left = target ** 2 - shares["source"]["vth"] ** 2 - shares["source"]["beta"] ** 2
        left -= (1000 * current / gm_n * math.hypot(coefficients["sigma_dw_nm"] * 1e-3 / w,
                                                      coefficients["sigma_dl_nm"] * 1e-3 / l)) ** 2
        per_area = coefficients["a_vth_mv_um"] ** 2 + (1000 * current / gm_n * coefficients["a_beta_pct_um"] / 100) ** 2
        needed = per_area / left if left > 0 else math.inf
        if needed > largest:
            source_mv = math.hypot(shares["source"]["vth"], shares["source"]["beta"])
            raise SizingError(
                f"gain_stage.sigma_vq_mv = {target:g} mV needs an input of "
                + (f"{needed:.0f} um2" if math.isfinite(needed) else
                   f"infinite area, since the source alone gives {source_mv:.2f} mV")
                + f", more than the {largest:.0f} um2 of one finger of {FINGER_MAX:g} um by {FINGER_MAX:g} um"
                " that the cell holds")
        if abs(needed - area) < 1e-4 * area:
            area = needed
            break
        area, grown = needed, True
    else:
        raise SizingError("the input's area and aspect do not settle in 50 steps")
    w, l = shape(area, aspect)
    return device(NMOS, min(snap(w, w_min), FINGER_MAX), min(snap(l, l_min), FINGER_MAX))


def size_gain_stage(tables, spec):
    current = spec["gain_stage"]["bias_ua"] * 1e-6
    target = spec["gain_stage"]["min_gain_db"]
    mismatch = tables.mismatch
    source = size_source(tables, mismatch, current, spec["gain_stage"]["trip_v"])
    candidates = source.pop("candidates")
    input_device = size_input(tables, mismatch, source, current, spec)
    corners = {name: corner for name, corner in tables.corners.items() if name in CORNERS}
    found = {}

    def gains_of(length):
        devices = {
            "input": input_device,
            "ncascode": device(NMOS, input_device["w"], max(length, gmid.MODELS[NMOS]["l_min"])),
            "pcascode": device(PMOS, source["w"], max(length, gmid.MODELS[PMOS]["l_min"])),
            "source": source,
        }
        try:
            bias = size_bias(tables, devices, current, spec["gain_stage"]["trip_v"], corners["tt"].vdd)
            points = {name: stage_point(tables, name, devices, bias, current, corner.vdd)
                      for name, corner in corners.items()}
        except (SizingError, gmid.GmidError):
            return None
        found[length] = (devices, bias, points)
        return {name: point["dc_gain_db"] for name, point in points.items()}

    lengths = sorted(set(gmid.lengths(NMOS)) | set(gmid.lengths(PMOS)))
    length, _ = shortest_length(lengths, gains_of, target)
    devices, bias, points = found[length]

    gm_n = points["tt"]["small"]["input"]["gm"]
    gm_p = points["tt"]["small"]["source"]["gm"]
    sigma = sigma_vq_mv(mismatch, devices, gm_n, gm_p, current)
    predicted = {
        "dc_gain_db": {name: round(point["dc_gain_db"], 2) for name, point in points.items()},
        "trip_v": {name: round(point["v_q"], 4) for name, point in points.items()},
        "sigma_vq_mv": round(sigma, 4),
        "sigma_vq_replica_mv": round(sigma * math.sqrt(1 + 1 / 4), 4),
        "idd_ua": {name: spec["gain_stage"]["bias_ua"] for name in points},
        "input_drain_v": {name: round(point["v_mid"], 4) for name, point in points.items()},
        "source_drain_v": {name: round(point["v_s"], 4) for name, point in points.items()},
    }
    parts = {}
    tt = points["tt"]["small"]
    for role, part in devices.items():
        entry = dict(part)
        entry["gm_id"] = round(tt[role]["gm"] / points["tt"]["current"], 3)
        entry["gm_gds"] = round(tt[role]["gm"] / tt[role]["gds"], 1)
        entry["vds_v"] = round(tt[role]["vds"], 4)
        parts[role] = entry
    mm = mismatch
    parts["input"]["predicted"] = {
        "sigma_vth_mv": round(mm[NMOS]["a_vth_mv_um"] / math.sqrt(input_device["w"] * input_device["l"]), 4),
        "why": "area from gain_stage.sigma_vq_mv, aspect from gain_stage.trip_v",
    }
    parts["source"]["predicted"] = {
        "sigma_vth_referred_mv": round(gm_p / gm_n * mm[PMOS]["a_vth_mv_um"] / math.sqrt(source["w"] * source["l"]), 4),
        "why": "longest length; the narrowest width of the tables within 2 % of the least sigma of V_Q",
        "candidates_beside_largest_input": candidates,
    }
    for role in ("ncascode", "pcascode"):
        parts[role]["predicted"] = {"why": "shortest length of the tables with gain_stage.min_gain_db at every corner",
                                    "dc_gain_db_worst": round(min(predicted["dc_gain_db"].values()), 2)}
    return {
        "bias_ua": spec["gain_stage"]["bias_ua"],
        "devices": parts,
        "bias_devices": bias,
        "predicted": predicted,
        "held_against": {key: HELD[key] for key in ("dc_gain_db", "trip_v", "input_drain_v", "source_drain_v",
                                                    "sigma_vq_mv", "idd_ua")},
    }


# SWITCHES
def switch_ron(table, part, gate_v, node_v):
    """On-resistance of an NMOS switch between two nodes at node_v, gate at gate_v, bulk on avss."""
    current = table.at("id", part["w"], part["l"], gate_v - node_v, SWITCH_VDS, node_v)
    return SWITCH_VDS / current


def size_exchange_switch(tables, spec, ce_ff):
    """The narrowest NMOS of least length whose phase settles to diffusion.settle_residual at the top of
    the state range at every corner, the gate at the corner's supply."""
    d = spec["diffusion"]
    phase_ns = d["cycle_ns"] / 2 - d["nonoverlap_ns"]
    node_v = spec["signal"]["vref"] + spec["signal"]["span"]
    c_e = ce_ff * 1e-15
    l_min, w_min = gmid.MODELS[NMOS]["l_min"], gmid.MODELS[NMOS]["w_min"]
    corners = {name: corner for name, corner in tables.corners.items() if name in CORNERS}
    w = w_min
    while w <= FINGER_MAX:
        part = device(NMOS, w, l_min)
        ron = {name: switch_ron(tables.get(NMOS, name), part, corner.vdd, node_v) for name, corner in corners.items()}
        residual = {name: math.exp(-phase_ns * 1e-9 / (value * c_e)) for name, value in ron.items()}
        if max(residual.values()) <= d["settle_residual"]:
            part["predicted"] = {
                "ron_ohm": {name: round(value, 1) for name, value in ron.items()},
                "tau_ns": {name: round(value * c_e * 1e9, 4) for name, value in ron.items()},
                "settle_residual": {name: float(f"{value:.3g}") for name, value in residual.items()},
                "at": {"node_v": node_v, "gate_v": "supply of the corner", "phase_ns": phase_ns, "ce_ff": ce_ff},
                "why": "narrowest width of least length that settles C_E to diffusion.settle_residual in a phase",
            }
            part["held_against"] = {"ron_ohm": HELD["ron_ohm"], "tau_ns": HELD["tau_ns"],
                                    "settle_residual": "exp(-phase / tau_ns), from the time constant held above"}
            return part
        w = round(w + 0.05, 2)
    raise SizingError(f"diffusion.settle_residual = {d['settle_residual']:g}: no exchange switch up to "
                      f"{FINGER_MAX:g} um settles within a phase of {phase_ns:g} ns")


def size_cell_switches(tables, spec, exchange, cf_ff):
    """The node and plate switches of a pixel, each of the least drawable size.

    The reference switch writes C_F from vref; its time constant at the top of the state range is
    recorded. The output switch is a transmission gate with a dummy on the node side, each half
    twice the least width so that a half-width dummy can be drawn.
    """
    least = {model: device(model, gmid.MODELS[model]["w_min"], gmid.MODELS[model]["l_min"]) for model in (NMOS, PMOS)}
    node_v = spec["signal"]["vref"] + spec["signal"]["span"]
    corners = {name: corner for name, corner in tables.corners.items() if name in CORNERS}
    reference = dict(least[NMOS])
    ron = {name: switch_ron(tables.get(NMOS, name), reference, corner.vdd, node_v) for name, corner in corners.items()}
    reference["predicted"] = {
        "ron_ohm": {name: round(value, 1) for name, value in ron.items()},
        "tau_ns": {name: round(value * cf_ff * 1e-6, 3) for name, value in ron.items()},
        "at": {"node_v": node_v, "gate_v": "supply of the corner", "cf_ff": cf_ff},
        "why": "least size; writes C_F in a few ns, against hundreds of ns of write",
    }
    return {
        "exchange": exchange,
        "reference": reference,
        "plate_rail": dict(least[NMOS], why="least size; plate to vpl, near 0.7 V"),
        "plate_input": dict(least[NMOS], why="least size; plate to the stage input, near 0.7 V"),
        "node_output": {
            half: {"switch": device(model, 2 * gmid.MODELS[model]["w_min"], gmid.MODELS[model]["l_min"]),
                   "dummy": dict(least[model])}
            for half, model in (("nmos", NMOS), ("pmos", PMOS))
        },
    }


def size_autozero_switch():
    """The auto-zero transmission gate: each half twice the least width, so that its half-width
    dummy can be drawn, at the least length."""
    halves = {}
    for model, half in ((NMOS, "nmos"), (PMOS, "pmos")):
        w_min, l_min = gmid.MODELS[model]["w_min"], gmid.MODELS[model]["l_min"]
        halves[half] = {"switch": device(model, 2 * w_min, l_min), "dummy": device(model, w_min, l_min)}
    return {
        "halves": halves,
        "why": "twice the least width, so that a dummy of half its width is drawable",
        "predicted": {"offset_mv_without_mismatch": 0.0,
                      "note": "the dummy of half width takes back the half of the channel charge that reaches "
                              "the input; the rest is mismatch and the clock edges"},
        "held_against": {"offset_mv_without_mismatch": "offset_mv of the comparator bench at every corner "
                                                        "(dampix predict, 1 mV)"},
    }


# PIXEL AND SOURCE FOLLOWER
def follower_point(table, follower, sink, current, gate_v, vdd):
    """Output, gain and sink saturation voltage of the follower with its gate at gate_v and its
    drain on the supply. The gain counts the body effect and both output conductances."""
    from scipy.optimize import brentq

    def excess(out):
        return gate_v - out - table.at_current("vgs", current, follower["w"], follower["l"], vdd - out, out)

    low = max(0.05, vdd - table.axes["vds"][-1])
    high = min(gate_v - 0.05, table.axes["vsb"][-1])
    try:
        if excess(low) < 0 or excess(high) > 0:
            raise SizingError(f"the follower w={follower['w']:g} l={follower['l']:g} has no output for a gate at "
                              f"{gate_v:.3f} V at {table.corner}")
        out = brentq(excess, low, high, xtol=1e-6)
    except gmid.GmidError as error:
        raise SizingError(f"the follower leaves its tables: {error}") from None
    small = {q: table.at_current(q, current, follower["w"], follower["l"], vdd - out, out)
             for q in ("gm", "gmb", "gds")}
    sink_gm = table.at_current("gm", current, sink["w"], sink["l"], max(out, SINK_VDS))
    sink_gds = table.at_current("gds", current, sink["w"], sink["l"], max(out, SINK_VDS))
    gain = small["gm"] / (small["gm"] + small["gmb"] + small["gds"] + sink_gds)
    return {"out": out, "gain": gain, "sink_saturation_v": 2 * current / sink_gm}


def follower_gate(table, follower, sink, current, out_v, vdd):
    """The gate voltage that puts the follower's output at out_v."""
    try:
        return out_v + table.at_current("vgs", current, follower["w"], follower["l"], vdd - out_v, out_v)
    except gmid.GmidError as error:
        raise SizingError(f"the follower leaves its tables: {error}") from None


def size_sink(tables, corners, current):
    """The narrowest sink of SINK_LENGTH whose saturation voltage stays below SINK_SATURATION_V."""
    for w in gmid.WIDTHS:
        part = device(NMOS, w, SINK_LENGTH)
        try:
            saturation = {name: 2 * current / tables.get(NMOS, name).at_current("gm", current, w, SINK_LENGTH,
                                                                                  SINK_VDS)
                          for name in corners}
        except gmid.GmidError:
            continue
        if max(saturation.values()) <= SINK_SATURATION_V:
            part["predicted"] = {"saturation_v": {name: round(value, 4) for name, value in saturation.items()},
                                 "why": f"narrowest width of {SINK_LENGTH:g} um length with 2 I / gm at most "
                                        f"{SINK_SATURATION_V:g} V at every corner"}
            return part
    raise SizingError(f"pixel.sf_bias_ua: no sink of {SINK_LENGTH:g} um length keeps 2 I / gm below "
                      f"{SINK_SATURATION_V:g} V")


def size_follower(tables, corners, spec, sink, current):
    """The follower of least gate area whose gain reaches pixel.sf_min_gain at every corner, at the
    reset level and in the middle of the span, and whose swing at ss_hot holds the over-range level.

    The gate area is kept least because the follower's gate loads the photodiode."""
    gain_of_stage = spec["capacitors"]["cds_gain"]
    span_out = spec["signal"]["span"] / gain_of_stage
    needed = spec["pixel"]["overrange_v"] / gain_of_stage
    least = spec["pixel"]["sf_min_gain"]
    best = None
    candidates = sorted(((w * l, w, l) for w in gmid.WIDTHS for l in gmid.lengths(NMOS)))
    for _, w, l in candidates:
        part = device(NMOS, w, l)
        try:
            found = {}
            for name, corner in corners.items():
                table = tables.get(NMOS, name)
                reset = follower_point(table, part, sink, current, corner.vdd, corner.vdd)
                gate_mid = follower_gate(table, part, sink, current, reset["out"] - span_out / 2, corner.vdd)
                middle = follower_point(table, part, sink, current, gate_mid, corner.vdd)
                found[name] = {"reset": reset, "middle": middle, "gate_mid": gate_mid}
        except SizingError:
            continue
        gains = [point[kind]["gain"] for point in found.values() for kind in ("reset", "middle")]
        swing = found["ss_hot"]["reset"]["out"] - found["ss_hot"]["reset"]["sink_saturation_v"]
        if min(gains) >= least and swing >= needed:
            part["predicted"] = {
                "sf_gain": {name: round(point["middle"]["gain"], 5) for name, point in found.items()},
                "sf_gain_reset": {name: round(point["reset"]["gain"], 5) for name, point in found.items()},
                "reset_out_v": {name: round(point["reset"]["out"], 4) for name, point in found.items()},
                "sf_swing_v": {name: round(point["reset"]["out"] - point["reset"]["sink_saturation_v"], 4)
                               for name, point in found.items()},
                "span_over_gain_v": round(span_out, 4),
                "overrange_over_gain_v": round(needed, 4),
                "at": {"gate_v": {name: round(point["gate_mid"], 4) for name, point in found.items()},
                       "current_ua": current * 1e6, "drain": "supply of the corner"},
                "why": "least gate area with pixel.sf_min_gain at every corner and the over-range swing at ss_hot",
            }
            part["held_against"] = {"sf_gain": HELD["sf_gain"], "sf_swing_v": HELD["sf_swing_v"]}
            return part, found
        if best is None or swing > best[0]:
            best = (swing, min(gains), w, l)
    reached = f"; the widest swing is {best[0]:.3f} V (gain {best[1]:.3f}, w {best[2]:g} l {best[3]:g})" if best else ""
    raise SizingError(f"pixel.sf_min_gain = {least:g}: no follower of the tables reaches it with a swing of "
                      f"{needed:.3f} V at ss_hot{reached}")


def clamp_step(table, w, l, vdd, level, replica_a, brightest_a):
    """How far a photodiode on a clamp falls below level when its current rises from replica_a to
    brightest_a, with the clamp's gate where the replica puts it. The body effect of the falling
    source is counted, because the clamp's bulk is avss."""
    from scipy.optimize import brentq

    if brightest_a <= replica_a:
        return 0.0
    gate = level + table.at_current("vgs", replica_a, w, l, vdd - level, level)

    def excess(source):
        return gate - source - table.at_current("vgs", brightest_a, w, l, vdd - source, source)

    low = max(table.axes["vsb"][0], vdd - table.axes["vds"][-1])
    if excess(level) >= 0 or excess(low) <= 0:
        raise gmid.GmidError(f"no source of the clamp w={w:g} l={l:g} carries {brightest_a:.3g} A below {level:.3f} V")
    return level - brentq(excess, low, level, xtol=1e-6)


def size_clamp(tables, corners, spec, follower_gain, replica_a, brightest_a, clamp_drop_v):
    """The anti-blooming clamp of least gate area whose node at the brightest photocurrent stays
    below pixel.overrange_v at every corner, with CLAMP_SHARE of the room above pixel.clamp_v.

    The replica holds the node at pixel.clamp_v when the clamp carries the replica's current, so
    a brighter pixel rises by the clamp's gate-source step between the two currents, seen at the
    node, and by 3 sigma of the clamp's threshold offset against its replica."""
    coefficient = tables.mismatch[NMOS]["a_vth_mv_um"]
    room = spec["pixel"]["overrange_v"] - spec["pixel"]["clamp_v"]
    to_node = spec["capacitors"]["cds_gain"] * follower_gain
    candidates = sorted((w * l, l, w) for w in gmid.WIDTHS for l in gmid.lengths(NMOS))
    best = None
    for _, l, w in candidates:
        sigma = math.sqrt(2) * coefficient / math.sqrt(w * l) * 1e-3 * to_node
        steps = {}
        try:
            for name, corner in corners.items():
                table = tables.get(NMOS, name)
                steps[name] = clamp_step(table, w, l, corner.vdd, corner.vdd - clamp_drop_v, replica_a, brightest_a)
        except gmid.GmidError:
            continue
        rises = {name: to_node * step for name, step in steps.items()}
        used = max(rises.values()) + 3 * sigma
        if best is None or used < best[0]:
            best = (used, w, l)
        if used <= CLAMP_SHARE * room:
            part = device(NMOS, w, l)
            part["predicted"] = {
                "rise_v": {name: round(value, 4) for name, value in rises.items()},
                "step_v": {name: round(value, 4) for name, value in steps.items()},
                "sigma_node_mv": round(1000 * sigma, 3),
                "replica_na": round(replica_a * 1e9, 3),
                "brightest_na": round(brightest_a * 1e9, 3),
                "why": "least gate area whose node rises from the replica's current to the brightest one, with 3 "
                       f"sigma of its offset against the replica, within {100 * CLAMP_SHARE:g} % of the room between "
                       "pixel.clamp_v and pixel.overrange_v",
            }
            part["held_against"] = {"step_v": HELD["step_v"]}
            return part
    reached = f"; the least is {1000 * best[0]:.1f} mV (w {best[1]:g} l {best[2]:g})" if best else ""
    raise SizingError(f"pixel.brightest = {spec['pixel']['brightest']:g}: no clamp of the tables holds the node's "
                      f"rise at {brightest_a * 1e9:.4g} nA within {1000 * CLAMP_SHARE * room:.0f} mV above "
                      f"pixel.clamp_v{reached}")


def size_pixel(tables, spec, runs=None):
    """The photodiode, its reset, select and clamp, the source follower and its sink, and C's
    left-plate switch, with the photodiode charges that the cds bench writes.

    The full-scale charge counts the junction and the devices on the photodiode's node. The clamp
    is among those devices and is sized for the brightest photocurrent, which follows from that
    charge, so the two are found together in a few passes."""
    corners = {name: corner for name, corner in tables.corners.items() if name in CORNERS}
    current = spec["pixel"]["sf_bias_ua"] * 1e-6
    least = {model: device(model, gmid.MODELS[model]["w_min"], gmid.MODELS[model]["l_min"]) for model in (NMOS, PMOS)}
    sink = size_sink(tables, corners, current)
    follower, points = size_follower(tables, corners, spec, sink, current)

    # photodiode drops at tt: full scale and the clamp level, from the follower's output
    gain = spec["capacitors"]["cds_gain"]
    table, vdd = tables.get(NMOS, "tt"), corners["tt"].vdd
    reset_out = points["tt"]["reset"]["out"]
    drops = {}
    for name, above in (("full_scale", spec["signal"]["span"]), ("clamp", spec["pixel"]["clamp_v"])):
        drops[name] = vdd - follower_gate(table, follower, sink, current, reset_out - above / gain, vdd)
    side = spec["pixel"]["photodiode_um"]
    constants = photodiode.kit_constants()
    junction_fc = photodiode.charge(side, side, vdd, vdd - drops["full_scale"], constants)
    per_amp = 1e-15 / (spec["pixel"]["exposure_us"] * 1e-6)  # fC over the exposure, in A
    halves = {"nmos": dict(least[NMOS]), "pmos": dict(least[PMOS])}
    pixel = {
        "reset": dict(least[PMOS], why="least size; a PMOS resets the photodiode to the full supply"),
        "select": {half: dict(part) for half, part in halves.items()},
        "follower": follower,
        "sink": sink,
        "left": {half: dict(part) for half, part in halves.items()},
        "bias_ua": spec["pixel"]["sf_bias_ua"],
        "why": {"select": "transmission gate of least halves, because the photodiode sits near the supply",
                "left": "transmission gate of least halves; C's left plate takes the follower (near 2 V) or the ramp"},
    }
    gate_ff = 1e15 * table.at_current("cgg", current, follower["w"], follower["l"], vdd - reset_out, reset_out)
    devices = gate_ff  # first pass: the follower's gate alone
    clamp = None
    for _ in range(PASSES):
        full_scale_fc = junction_fc + devices * drops["full_scale"]
        brightest_a = spec["pixel"]["brightest"] * full_scale_fc * per_amp
        replica_a = cds.LEVELS[cds.OVERRANGE_PIXEL] * full_scale_fc * per_amp
        sized_clamp = size_clamp(tables, corners, spec, follower["predicted"]["sf_gain"]["tt"], replica_a,
                                 brightest_a, drops["clamp"])
        if clamp is not None and (sized_clamp["w"], sized_clamp["l"]) == (clamp["w"], clamp["l"]):
            clamp = sized_clamp
            break
        clamp = sized_clamp
        pixel["clamp"] = clamp
        level = vdd - drops["clamp"]
        clamp_gate_v = level + table.at_current("vgs", replica_a, clamp["w"], clamp["l"], vdd - level, level)
        with tempfile.TemporaryDirectory() as scratch:
            devices = photodiode.devices_ff(pixel, corners["tt"], vdd - drops["full_scale"] / 2, clamp_gate_v,
                                            Path(runs or scratch) / "photodiode_node")
    else:
        raise SizingError(f"the clamp and the photodiode's full-scale charge did not agree in {PASSES} passes")
    pixel["clamp"] = clamp
    pixel["photodiode"] = {"w": side, "l": side, "predicted": {
        "capacitance_ff": round(photodiode.capacitance(side, side, vdd, constants), 3),
        "devices_ff": round(devices, 3),
        "full_scale_drop_v": round(drops["full_scale"], 4),
        "clamp_drop_v": round(drops["clamp"], 4),
        "full_scale_fc": round(junction_fc + devices * drops["full_scale"], 3),
        "at": {"corner": "tt", "reset_v": vdd, "devices_at_v": round(vdd - drops["full_scale"] / 2, 4)},
        "why": "pixel.photodiode_um; the charges count the junction and the devices on its node (AC run at the "
               "middle of the drop)",
    }, "held_against": {"full_scale_fc": HELD["full_scale_fc"]}}
    return pixel


# CAPACITORS
def size_capacitors(spec, parasitic=None, constants=None):
    """C_P and C_E whose alpha, with the node and exchange-plate parasitics, is that of
    diffusion.ce_over_cp, with C_P + 4 C_E drawn at capacitors.cf_ff; C from the CDS gain.

    Without parasitics (the first pass, before the switches are sized) the drawn values are the
    bare ratio. The parasitics go to ground, so they enter alpha but not C_F or the CDS gain.
    """
    c_f = spec["capacitors"]["cf_ff"]
    ratio = spec["diffusion"]["ce_over_cp"]
    c_node = parasitic["c_node_ff"] if parasitic else 0.0
    c_ex = parasitic["c_ex_ff"] if parasitic else 0.0
    c_e = (ratio * (c_f + c_node) - c_ex) / (1 + 4 * ratio)
    c_p = c_f - 4 * c_e
    if c_e <= 0 or c_p <= 0:
        raise SizingError(f"capacitors.cf_ff = {c_f:g} fF leaves no room to draw C_E beside {c_ex:g} fF of "
                          "exchange-plate parasitic")
    c = equations.cds_capacitance(spec["capacitors"]["cds_gain"], c_p, c_e)
    found = {
        "cf_ff": round(c_f, 3), "cp_ff": round(c_p, 3), "ce_ff": round(c_e, 3), "c_ff": round(c, 3),
        "c_node_ff": c_node, "c_ex_ff": c_ex,
    }
    if constants is None:
        return found
    drawn = {name: cmim.drawn(found[f"{name}_ff"], constants) for name in ("cp", "ce", "c")}
    cp_drawn, ce_drawn = drawn["cp"]["ff"], drawn["ce"]["ff"]
    found["drawn"] = drawn
    found["predicted"] = {
        "alpha": round(equations.alpha(cp_drawn, ce_drawn, c_node, c_ex), 6),
        "alpha_of_spec": round(ratio / (1 + 4 * ratio), 6),
        "sigma_per_update": round(equations.sigma_per_update(cp_drawn, ce_drawn, c_node, c_ex), 5),
        "cds_gain": round(equations.cds_gain(drawn["c"]["ff"], cp_drawn, ce_drawn), 5),
        "why": "C_P and C_E drawn smaller by the estimated node and exchange-plate parasitics",
    }
    found["held_against"] = {
        "sigma_per_update": "weight ratio of the kernel bench, one update (dampix predict, 3 %)",
        "alpha": "node error of the diffusion bench against the network model (signoff, diffusion_error)",
        "cds_gain": HELD["cds_gain"],
    }
    return found


def size(spec, tables, runs=None):
    """The sized design. The switches are sized on a first pass of the capacitors; their terminals
    then set the parasitics that the capacitors are drawn smaller by."""
    stage = size_gain_stage(tables, spec)
    constants = cmim.kit_constants()
    first = size_capacitors(spec)
    exchange = size_exchange_switch(tables, spec, first["ce_ff"])
    corner = tables.corners["tt"]
    node_v = spec["signal"]["vref"] + spec["signal"]["span"] / 2
    for _ in range(PASSES):
        switches = size_cell_switches(tables, spec, exchange, first["cf_ff"])
        with tempfile.TemporaryDirectory() as scratch:
            found = parasitics.measure(switches, corner, node_v, Path(runs or scratch) / "terminals")
        parasitic = parasitics.totals(found, spec["capacitors"]["node_wiring_ff"],
                                      spec["capacitors"]["exchange_wiring_ff"])
        parasitic["at"] = {"corner": "tt", "node_v": node_v}
        capacitors = size_capacitors(spec, parasitic, constants)
        settled = size_exchange_switch(tables, spec, capacitors["drawn"]["ce"]["ff"])
        if settled["w"] == exchange["w"]:
            break
        exchange = settled
    else:
        raise SizingError(f"the exchange switch and C_E did not agree in {PASSES} passes")
    switches["exchange"] = settled
    capacitors["held_against"]["cds_gain"] = HELD["cds_gain"]
    return {
        "generator": "dampix size (dampix.sizing), from the specification and the gm/ID tables",
        "capacitors": capacitors,
        "parasitics": parasitic,
        "gain_stage": stage,
        "exchange_switch": settled,
        "cell_switches": switches,
        "autozero_switch": size_autozero_switch(),
        "pixel": size_pixel(tables, spec, runs),
    }


def load_spec_and_tables(spec_path, tables_folder):
    from dampix import render

    spec = specification.load(spec_path)
    tables = gmid.Tables(tables_folder)
    tables.corners = render.corners()
    return spec, tables


def summary(sized):
    """Lines that name each sized part with its size and predicted figures."""
    stage = sized["gain_stage"]
    predicted = stage["predicted"]
    lines = [f"{'part':22} {'model':13} {'w um':>6} {'l um':>6}  predicted"]
    for role, part in stage["devices"].items():
        lines.append(f"{'gain stage ' + role:22} {part['model']:13} {part['w']:6.2f} {part['l']:6.2f}  "
                     f"gm/ID {part['gm_id']:.1f}, gm/gds {part['gm_gds']:.0f} at tt")
    for role, part in stage["bias_devices"].items():
        lines.append(f"{'bias diode ' + role:22} {part['model']:13} {part['w']:6.2f} {part['l']:6.2f}")
    switch = sized["exchange_switch"]
    ron = ", ".join(f"{name} {value / 1e3:.1f}" for name, value in switch["predicted"]["ron_ohm"].items())
    lines.append(f"{'exchange switch':22} {switch['model']:13} {switch['w']:6.2f} {switch['l']:6.2f}  Ron kohm {ron}")
    for half, entry in sized["autozero_switch"]["halves"].items():
        for kind in ("switch", "dummy"):
            part = entry[kind]
            lines.append(f"{'az ' + half + ' ' + kind:22} {part['model']:13} {part['w']:6.2f} {part['l']:6.2f}")
    pixel = sized["pixel"]
    for role in ("follower", "sink", "clamp", "reset"):
        part = pixel[role]
        lines.append(f"{role:22} {part['model']:13} {part['w']:6.2f} {part['l']:6.2f}")
    follower = pixel["follower"]["predicted"]
    sf_gains = ", ".join(f"{name} {value:.3f}" for name, value in follower["sf_gain"].items())
    gains = ", ".join(f"{name} {value:.1f}" for name, value in predicted["dc_gain_db"].items())
    trips = ", ".join(f"{name} {value:.3f}" for name, value in predicted["trip_v"].items())
    capacitors = sized["capacitors"]
    lines += [
        f"dc gain dB: {gains}",
        f"trip V: {trips}",
        f"sigma of V_Q: {predicted['sigma_vq_mv']:.3f} mV ({predicted['sigma_vq_replica_mv']:.3f} mV against a "
        "replica four times wider)",
        f"capacitors fF: C {capacitors['c_ff']:g}, C_F {capacitors['cf_ff']:g}, C_P {capacitors['cp_ff']:g}, "
        f"C_E {capacitors['ce_ff']:g}",
        f"follower gain: {sf_gains}",
        f"follower swing at ss_hot: {follower['sf_swing_v']['ss_hot']:.3f} V against span / CDS gain "
        f"{follower['span_over_gain_v']:.3f} V (over-range {follower['overrange_over_gain_v']:.3f} V)",
        f"photodiode: {pixel['photodiode']['predicted']['capacitance_ff']:.1f} fF at reset, full scale "
        f"{pixel['photodiode']['predicted']['full_scale_fc']:.1f} fC over "
        f"{pixel['photodiode']['predicted']['full_scale_drop_v']:.3f} V at tt",
    ]
    return lines
