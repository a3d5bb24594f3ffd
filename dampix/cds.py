"""Stimulus timing of the cds bench, and the figures read from its output."""

import math
import re

from dampix import cell, diffusion, values

# Light on each photodiode in the lit writes, in full scales. Pixel 2 is over range and the dim
# pixel 3 is written right after it, so that a write that remembers the one before shows.
LEVELS = {1: 0.5, 2: 2.0, 3: 0.1, 4: 0.9}
OVERRANGE_PIXEL = 2
MIDDLE_PIXEL = 1  # its follower gain is printed as sf_gain
PASSES = ("dark", "light")
BRIGHT = "bright"  # a last write of the over-range pixel at the specification's brightest light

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
def writes():
    """[(pass, pixel, start ns)] of the bench: every pixel dark, then every pixel lit, then the
    over-range pixel at the brightest light."""
    found, start = [], 0.0
    for name in PASSES:
        for pixel in cell.PIXELS:
            found.append((name, pixel, start))
            start += WRITE_NS
    found.append((BRIGHT, OVERRANGE_PIXEL, start))
    return found


def schedule(exposure_ns, brightest):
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
    lines = {"az": []}
    for pixel in cell.PIXELS:
        for line in ("sel", "ref", "wr", "rd", "pl"):
            lines[f"{line}{pixel}"] = []
    light = {pixel: [] for pixel in cell.PIXELS}
    samples = []
    az_from, reference_from, plate_from = 0.0, {k: 0.0 for k in cell.PIXELS}, {k: 0.0 for k in cell.PIXELS}
    reset_low = []
    for name, pixel, start in writes():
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
            for lit in cell.PIXELS:
                level = brightest if name == BRIGHT and lit == OVERRANGE_PIXEL else LEVELS[lit]
                if lit == OVERRANGE_PIXEL:
                    light[lit].append((start + OVERRANGE_ON + EDGE_NS, start + OVERRANGE_OFF, level))
                else:
                    light[lit].append((start + LIGHT_ON, start + LIGHT_ON + exposure_ns, level))
        for quantity, time in (("sf0", T0), ("pd0", T0), ("sf1", T1), ("pd1", T1)):
            samples.append((name, pixel, quantity, start + time - SAMPLE_AHEAD))
        samples.append((name, pixel, "node", start + NODE_SAMPLE))
    end = writes()[-1][2] + WRITE_NS
    lines["az"].append((az_from, end))
    for pixel in cell.PIXELS:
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
def read_samples(text):
    """{(pass, pixel, quantity): volts} of every sample that the bench printed."""
    found = {}
    for line in text.splitlines():
        match = SAMPLE.match(line)
        if not match:
            continue
        key = (match[1].lower(), int(match[2]), match[3].lower())
        value = values.printed(match[4], "sample", line, CdsError)
        if key in found:
            raise CdsError(f"sample s_{key[0]}_{key[1]}_{key[2]} printed twice")
        found[key] = value
    wanted = [(name, pixel, quantity) for name, pixel, _ in writes() for quantity in QUANTITIES]
    missing = [key for key in wanted if key not in found]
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


def gains(samples):
    """{pixel: node step over follower drop} of each pixel, each against its own dark write."""
    found = {}
    for pixel in cell.PIXELS:
        drop = {name: samples[(name, pixel, "sf0")] - samples[(name, pixel, "sf1")] for name in PASSES}
        signal = drop["light"] - drop["dark"]
        if not signal > 0:
            raise CdsError(f"pixel {pixel}: the follower did not drop under light ({1000 * signal:.3f} mV)")
        found[pixel] = (samples[("light", pixel, "node")] - samples[("dark", pixel, "node")]) / signal
    return found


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


def figures(text, sweep_text, gain, vref):
    """The cds bench's figures from what ngspice printed and the follower sweep."""
    gain = values.real("gain", gain, CdsError)
    vref = values.real("vref", vref, CdsError)
    if not gain > 0:
        raise CdsError(f"the specified CDS gain must be positive, got {gain:g}")
    samples = read_samples(text)
    per_pixel = gains(samples)
    errors = {pixel: 100 * (value / gain - 1) for pixel, value in per_pixel.items() if LEVELS[pixel] <= 1}
    worst_pixel, worst = largest(errors)
    darks = {pixel: 1000 * (samples[("dark", pixel, "node")] - vref) for pixel in cell.PIXELS}
    dark_pixel, dark = largest(darks)
    middle = [samples[("light", MIDDLE_PIXEL, q)] for q in ("sf0", "sf1", "pd0", "pd1")]
    if not middle[2] - middle[3] > 0:
        raise CdsError(f"pixel {MIDDLE_PIXEL}: the photodiode did not fall under light")
    supply = read_number(text, "supply_v")
    swing_v, _ = swing(read_sweep(sweep_text), supply)
    levels = {pixel: (samples[("light", pixel, "sf0")] - samples[("light", pixel, "sf1")]) * gain
              for pixel in cell.PIXELS}
    return {
        "gain_error_pct": worst,
        "gain_error_pixel": worst_pixel,
        "per_pixel_pct": errors,
        "cds_gain": sum(per_pixel[p] for p in errors) / len(errors),
        "sf_gain": (middle[0] - middle[1]) / (middle[2] - middle[3]),
        "sf_swing_v": swing_v,
        "dark_mv": dark,
        "dark_pixel": dark_pixel,
        "overrange_node_v": samples[("light", OVERRANGE_PIXEL, "node")],
        "brightest_node_v": samples[(BRIGHT, OVERRANGE_PIXEL, "node")],
        "clamp_step_v": samples[("light", OVERRANGE_PIXEL, "pd1")] - samples[(BRIGHT, OVERRANGE_PIXEL, "pd1")],
        "dark_rate_mv_per_us": max(1000 * gain * (samples[("dark", pixel, "sf0")] - samples[("dark", pixel, "sf1")])
                                   for pixel in cell.PIXELS) / ((T1 - T0) / 1000),
        "levels_v": levels,
    }


def read_number(text, name):
    try:
        return diffusion.read_figure(text, name)
    except diffusion.MeasureError as error:
        raise CdsError(str(error)) from None
