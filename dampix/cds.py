"""Write plans and timing of the cds and pixel benches, and the figures read from their output."""

import math
import re

from dampix import cell, diffusion, values

# Light on each photodiode in the lit writes, in full scales. Pixel 2 is over range and the dim
# pixel 3 is written right after it in the pixel bench, so that a write that remembers the one
# before shows.
LEVELS = {1: 0.5, 2: 2.0, 3: 0.1, 4: 0.9}
OVERRANGE_PIXEL = 2
AFTER_OVERRANGE_PIXEL = 3
MIDDLE_PIXEL = 1  # its follower gain is printed as sf_gain
PASSES = ("dark", "light")
BRIGHT = "bright"  # a write of the over-range pixel at the specification's brightest light
GAIN_PIXELS = tuple(pixel for pixel, level in LEVELS.items() if level <= 1)

# Write plans: (pass, pixel) in the order of the bench. Every photodiode that a plan writes is lit
# in each of its lit writes, as a scene would light it.
CDS_WRITES = tuple((name, pixel) for name in PASSES for pixel in GAIN_PIXELS)
PIXEL_WRITES = (("dark", OVERRANGE_PIXEL), ("dark", AFTER_OVERRANGE_PIXEL), ("light", OVERRANGE_PIXEL),
                ("light", AFTER_OVERRANGE_PIXEL), (BRIGHT, OVERRANGE_PIXEL))
WHOLE_WRITES = tuple((name, pixel) for name in PASSES for pixel in cell.PIXELS) + ((BRIGHT, OVERRANGE_PIXEL),)

# Times inside one write, ns from its start
WRITE_NS = 2500.0
PLATE_OFF, PLATE_INPUT = 5.0, 10.0  # plate leaves vpl, then goes to the stage input
T0 = 900.0  # auto-zero opens, ten of its time constants at ss_hot after the write starts
RESET_OFF = 870.0  # photodiodes leave reset just before t0, so that a bright one has not yet fallen
REFERENCE_OFF, OUTPUT_ON = 910.0, 915.0  # node leaves vref for the stage output
LIGHT_ON = 1000.0  # light for the specification's exposure, ending at least 400 ns before t1
T1 = 2400.0  # node floats
OVERRANGE_ON, OVERRANGE_OFF = 0.0, 2420.0  # lit from the start of the write through t1, as in a scene
PLATE_BACK_OFF, PLATE_BACK_ON = 2405.0, 2410.0
SELECT_OFF = 2430.0  # and auto-zero closes again
NODE_SAMPLE = 2460.0
SAMPLE_AHEAD = 1.0  # samples at t0 and t1 are taken this long before the edge starts
EDGE_NS = 0.5
SETTLE_NS = 400.0  # from the end of the light to t1

SWING_GAIN_FRACTION = 0.8  # of the follower gain at the reset level, where the swing ends
SAMPLE = re.compile(r"^\s*s_(dark|light|bright)_(\d)_(sf0|sf1|pd0|pd1|node)\s*=(.*)$", re.I)
QUANTITIES = ("sf0", "sf1", "pd0", "pd1", "node")


class CdsError(ValueError):
    pass


# TIMING
def plan_of(plan):
    """The plan as a tuple of (pass, pixel), each pass known, each pixel the cell's, each write
    once, every lit pixel and the brightest write after its own dark write."""
    try:
        found = tuple((str(name), pixel) for name, pixel in plan)
    except (TypeError, ValueError):
        raise CdsError(f"a write plan is a list of (pass, pixel), got {plan!r}") from None
    if not found:
        raise CdsError("a write plan needs one write at least")
    seen = set()
    for name, pixel in found:
        if name not in (*PASSES, BRIGHT) or not isinstance(pixel, int) or pixel not in cell.PIXELS:
            raise CdsError(f"no write ({name!r}, {pixel!r}): a pass is one of {', '.join((*PASSES, BRIGHT))} and a "
                           f"pixel one of {', '.join(map(str, cell.PIXELS))}")
        if (name, pixel) in seen:
            raise CdsError(f"the write ({name}, {pixel}) comes twice")
        if name == BRIGHT and pixel != OVERRANGE_PIXEL:
            raise CdsError(f"only the over-range pixel {OVERRANGE_PIXEL} is written at the brightest light")
        if name != "dark" and ("dark", pixel) not in seen:
            raise CdsError(f"the {name} write of pixel {pixel} comes before its dark write")
        seen.add((name, pixel))
    return found


def writes(plan=CDS_WRITES):
    """[(pass, pixel, start ns)] of a plan, one write after the other."""
    return [(name, pixel, k * WRITE_NS) for k, (name, pixel) in enumerate(plan_of(plan))]


def lit_pixels(plan):
    """The photodiodes that a plan writes, which every lit write of it lights."""
    return sorted({pixel for _, pixel in plan_of(plan)})


def schedule(exposure_ns, brightest, plan=CDS_WRITES):
    """On-windows (rise, fall) in ns of every control line, the light of each photodiode as
    [(rise, fall, full scales)], the sample times and the end of the run."""
    exposure_ns = values.real("exposure_ns", exposure_ns, CdsError)
    brightest = values.real("brightest", brightest, CdsError)
    if not brightest >= LEVELS[OVERRANGE_PIXEL]:
        raise CdsError(f"the brightest light of {brightest:g} full scales lies below the over-range pixel's "
                       f"{LEVELS[OVERRANGE_PIXEL]:g}")
    if not 2 * EDGE_NS <= exposure_ns <= T1 - SETTLE_NS - LIGHT_ON:
        raise CdsError(f"an exposure of {exposure_ns:g} ns does not fit between {LIGHT_ON:g} ns and "
                       f"{T1 - SETTLE_NS:g} ns of a write")
    planned = writes(plan)
    lines = {"az": []}
    for pixel in cell.PIXELS:
        for line in ("sel", "ref", "wr", "rd", "pl"):
            lines[f"{line}{pixel}"] = []
    light = {pixel: [] for pixel in lit_pixels(plan)}
    samples = []
    az_from, reference_from, plate_from = 0.0, {k: 0.0 for k in cell.PIXELS}, {k: 0.0 for k in cell.PIXELS}
    reset_low = []
    for name, pixel, start in planned:
        lines["az"].append((az_from, start + T0))
        az_from = start + SELECT_OFF
        lines[f"sel{pixel}"].append((start, start + SELECT_OFF))
        reset_low.append((start, start + RESET_OFF))
        lines[f"ref{pixel}"].append((reference_from[pixel] if reference_from[pixel] is not None else start,
                                     start + REFERENCE_OFF))
        reference_from[pixel] = None
        lines[f"pl{pixel}"].append((plate_from[pixel], start + PLATE_OFF))
        plate_from[pixel] = start + PLATE_BACK_ON
        lines[f"rd{pixel}"].append((start + PLATE_INPUT, start + PLATE_BACK_OFF))
        lines[f"wr{pixel}"].append((start + OUTPUT_ON, start + T1))
        if name != "dark":
            for lit in light:
                level = brightest if name == BRIGHT and lit == OVERRANGE_PIXEL else LEVELS[lit]
                if lit == OVERRANGE_PIXEL:
                    light[lit].append((start + OVERRANGE_ON + EDGE_NS, start + OVERRANGE_OFF, level))
                else:
                    light[lit].append((start + LIGHT_ON, start + LIGHT_ON + exposure_ns, level))
        for quantity, time in (("sf0", T0), ("pd0", T0), ("sf1", T1), ("pd1", T1)):
            samples.append((name, pixel, quantity, start + time - SAMPLE_AHEAD))
        samples.append((name, pixel, "node", start + NODE_SAMPLE))
    end = planned[-1][2] + WRITE_NS
    lines["az"].append((az_from, end))
    for pixel in cell.PIXELS:
        # A pixel that the plan never writes keeps its reference switch closed and its plate on vpl.
        if reference_from[pixel] == 0.0:
            lines[f"ref{pixel}"].append((0.0, end))
        lines[f"pl{pixel}"].append((plate_from[pixel], end))
    lines["rst_b"] = _gaps(reset_low, end)
    return {"lines": lines, "light": light, "samples": samples, "end": end}


def current_pwl(windows, full_scale_na, edge_ns=EDGE_NS):
    """A pwl() current in nA that holds each window's level (in full scales) from its rise to its fall."""
    points = [(0.0, 0.0)]
    for rise, fall, level in sorted(windows):
        if rise < points[-1][0] + edge_ns or fall - rise < 2 * edge_ns:
            raise CdsError(f"light windows overlap or are too short at {rise:g} ns")
        amps = f"{level * full_scale_na:.6g}n"
        points += [(rise, "0"), (rise + edge_ns, amps), (fall - edge_ns, amps), (fall, "0")]
    return "pwl(" + " ".join(f"{time:.10g}n {level}" for time, level in points) + ")"


def _gaps(windows, end):
    """The windows between the given ones, up to end."""
    found, at = [], 0.0
    for rise, fall in sorted(windows):
        if rise > at:
            found.append((at, rise))
        at = fall
    if at < end:
        found.append((at, end))
    return found


# MEASUREMENTS
def read_samples(text, plan=CDS_WRITES):
    """{(pass, pixel, quantity): volts} of every sample that a bench of the plan printed; a sample
    that the plan does not hold fails, as one that it holds and the bench did not print."""
    ordered = [(name, pixel, quantity) for name, pixel, _ in writes(plan) for quantity in QUANTITIES]
    wanted = set(ordered)
    found = {}
    for line in text.splitlines():
        match = SAMPLE.match(line)
        if not match:
            continue
        key = (match[1].lower(), int(match[2]), match[3].lower())
        value = values.printed(match[4], "sample", line, CdsError)
        if key in found:
            raise CdsError(f"sample s_{key[0]}_{key[1]}_{key[2]} printed twice")
        if key not in wanted:
            raise CdsError(f"sample s_{key[0]}_{key[1]}_{key[2]} is not a write of this bench")
        found[key] = value
    missing = [key for key in ordered if key not in found]
    if missing:
        name, pixel, quantity = missing[0]
        raise CdsError(f"{len(missing)} samples missing, the first s_{name}_{pixel}_{quantity}")
    return found


def read_sweep(text):
    """(gate, output) pairs of the follower sweep, written by wrdata as two columns."""
    pairs = []
    for line in text.splitlines():
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2:
            raise CdsError(f"unparsed sweep line {line.strip()!r}")
        try:
            gate, out = float(parts[0]), float(parts[1])
        except ValueError:
            raise CdsError(f"unparsed sweep line {line.strip()!r}") from None
        if not (math.isfinite(gate) and math.isfinite(out)):
            raise CdsError(f"sweep line is not finite: {line.strip()!r}")
        pairs.append((gate, out))
    if len(pairs) < 3:
        raise CdsError(f"the follower sweep holds {len(pairs)} points, too few for a slope")
    gates = [gate for gate, _ in pairs]
    if any(b <= a for a, b in zip(gates, gates[1:])):
        raise CdsError("the follower sweep's gate voltages do not rise")
    return pairs


def largest(values_by_key):
    """(key, value) of the value of largest magnitude."""
    if not values_by_key:
        raise CdsError("nothing to choose the largest from")
    key = max(values_by_key, key=lambda k: abs(values_by_key[k]))
    return key, values_by_key[key]


def gains(samples, pixels):
    """{pixel: node step over follower drop} of each pixel, each against its own dark write."""
    found = {}
    for pixel in pixels:
        drop = {name: samples[(name, pixel, "sf0")] - samples[(name, pixel, "sf1")] for name in PASSES}
        signal = drop["light"] - drop["dark"]
        if not signal > 0:
            raise CdsError(f"pixel {pixel}: the follower did not drop under light ({1000 * signal:.3f} mV)")
        found[pixel] = (samples[("light", pixel, "node")] - samples[("dark", pixel, "node")]) / signal
    return found


def _specified(gain, vref):
    gain = values.real("gain", gain, CdsError)
    vref = values.real("vref", vref, CdsError)
    if not gain > 0:
        raise CdsError(f"the specified CDS gain must be positive, got {gain:g}")
    return gain, vref


def _gain_errors(samples, plan, gain):
    pixels = [pixel for pixel in GAIN_PIXELS if all((name, pixel) in plan for name in PASSES)]
    per_pixel = gains(samples, pixels)
    return {pixel: 100 * (value / gain - 1) for pixel, value in per_pixel.items()}, per_pixel


def figures(text, gain, vref, plan=CDS_WRITES):
    """The cds bench's figures: the gain error of every pixel that the plan writes dark and lit
    within full scale, the largest with its sign, the follower gain and the dark levels."""
    gain, vref = _specified(gain, vref)
    plan = plan_of(plan)
    samples = read_samples(text, plan)
    errors, per_pixel = _gain_errors(samples, plan, gain)
    if MIDDLE_PIXEL not in errors:
        raise CdsError(f"the plan does not write pixel {MIDDLE_PIXEL} dark and lit, whose follower gain is printed")
    worst_pixel, worst = largest(errors)
    darks = {pixel: 1000 * (samples[("dark", pixel, "node")] - vref) for name, pixel in plan if name == "dark"}
    dark_pixel, dark = largest(darks)
    middle = [samples[("light", MIDDLE_PIXEL, q)] for q in ("sf0", "sf1", "pd0", "pd1")]
    if not middle[2] - middle[3] > 0:
        raise CdsError(f"pixel {MIDDLE_PIXEL}: the photodiode did not fall under light")
    return {
        "gain_error_pct": worst,
        "gain_error_pixel": worst_pixel,
        "per_pixel_pct": errors,
        "cds_gain": sum(per_pixel.values()) / len(per_pixel),
        "sf_gain": (middle[0] - middle[1]) / (middle[2] - middle[3]),
        "dark_mv": dark,
        "dark_pixel": dark_pixel,
        "dark_rate_mv_per_us": max(1000 * gain * (samples[("dark", pixel, "sf0")] - samples[("dark", pixel, "sf1")])
                                   for name, pixel in plan if name == "dark") / ((T1 - T0) / 1000),
        "levels_v": {pixel: (samples[("light", pixel, "sf0")] - samples[("light", pixel, "sf1")]) * gain
                     for pixel in errors},
    }


def pixel_figures(text, sweep_text, gain, vref, plan=PIXEL_WRITES):
    """The pixel bench's figures: the over-range and brightest nodes, the clamp's step between
    them, the gain error of the dim pixel written right after the over-range one, and the
    follower's swing from the sweep."""
    gain, vref = _specified(gain, vref)
    plan = plan_of(plan)
    for needed in (("light", OVERRANGE_PIXEL), (BRIGHT, OVERRANGE_PIXEL), *(
            (name, AFTER_OVERRANGE_PIXEL) for name in PASSES)):
        if needed not in plan:
            raise CdsError(f"the plan lacks the {needed[0]} write of pixel {needed[1]}")
    if plan[plan.index(("light", OVERRANGE_PIXEL)) + 1:][:1] != (("light", AFTER_OVERRANGE_PIXEL),):
        raise CdsError(f"pixel {AFTER_OVERRANGE_PIXEL} is not written lit right after the over-range pixel")
    samples = read_samples(text, plan)
    after = gains(samples, [AFTER_OVERRANGE_PIXEL])[AFTER_OVERRANGE_PIXEL]
    supply = read_number(text, "supply_v")
    swing_v, _ = swing(read_sweep(sweep_text), supply)
    return {
        "overrange_node_v": samples[("light", OVERRANGE_PIXEL, "node")],
        "brightest_node_v": samples[(BRIGHT, OVERRANGE_PIXEL, "node")],
        "clamp_step_v": samples[("light", OVERRANGE_PIXEL, "pd1")] - samples[(BRIGHT, OVERRANGE_PIXEL, "pd1")],
        "after_overrange_gain_error_pct": 100 * (after / gain - 1),
        "sf_swing_v": swing_v,
    }


def swing(pairs, supply):
    """The follower's output at a gate on the supply, less the lowest output from which its
    incremental gain stays at or above SWING_GAIN_FRACTION of its gain there."""
    supply = values.real("supply", supply, CdsError)
    gates = [gate for gate, _ in pairs]
    if not gates[0] < supply <= gates[-1]:
        raise CdsError(f"the follower sweep from {gates[0]:g} V to {gates[-1]:g} V does not reach the supply "
                       f"{supply:g} V")
    slopes = []
    for (g0, v0), (g1, v1) in zip(pairs, pairs[1:]):
        slopes.append(((g0 + g1) / 2, (v0 + v1) / 2, (v1 - v0) / (g1 - g0)))
    top = max((entry for entry in slopes if entry[0] <= supply), key=lambda entry: entry[0])
    limit = SWING_GAIN_FRACTION * top[2]
    if not top[2] > 0:
        raise CdsError(f"the follower has no gain at the supply ({top[2]:g})")
    lowest = top[1]
    for middle, out, slope in reversed([entry for entry in slopes if entry[0] <= supply]):
        if slope < limit:
            break
        lowest = out
    top_out = _output_at(pairs, supply)
    return top_out - lowest, top[2]


def _output_at(pairs, gate):
    for (g0, v0), (g1, v1) in zip(pairs, pairs[1:]):
        if g0 <= gate <= g1:
            return v0 + (v1 - v0) * (gate - g0) / (g1 - g0)
    raise CdsError(f"no sweep point at {gate:g} V")


def read_number(text, name):
    try:
        return diffusion.read_figure(text, name)
    except diffusion.MeasureError as error:
        raise CdsError(str(error)) from None
