"""Stimulus timing of the comparator and read benches, and the comparator bench's figures."""

import math
import re

import numpy as np

from dampix import cell, values

# STATES
LEVELS = {1: 0.1, 2: 0.5, 3: 0.9}  # V above vref; the offset line runs through these
WHITE_PIXEL = 4  # written at the span
OVERRANGE_PIXEL = 1  # written again at pixel.overrange_v once its own reads are done
REFERENCE_PIXEL = 1  # converted at vref before any write; its trip starts the count
# The comparator bench reads every level at a sixteenth and a quarter of the conversion slope, and
# the middle level also at a 64th, which gives the lag's exponent, and at the conversion slope for
# the trip delay. Slowest first.
OFFSET_DIVISORS = {1: (16, 4), 2: (64, 16, 4, 1), 3: (16, 4)}
EXPONENT_PIXEL = 2
RAMP_REST = 1.5  # V, inside the range that the left-plate transmission gate passes

# TIMES INSIDE AN OPERATION, ns from its start
PLATE_OFF, PLATE_INPUT = 5.0, 10.0
REFERENCE_ON = 15.0  # a write's node goes to vref if it is not there already
AZ_OFF = 700.0
REFERENCE_OFF, OUTPUT_ON = 710.0, 715.0  # write: the node leaves vref for the stage output
NODE_REFERENCE = 710.0  # read: the node goes to vref and its charge moves onto the input
WRITE_FALL = (800.0, 1100.0)  # write: the ramp falls by the level over the CDS gain
NODE_FLOAT = 2000.0  # write: the node floats
RAMP_START = 900.0  # read: the ramp steps down
STEP_NS = 10.0
JUMP_NS = 400.0  # least time of the jump to the start of a window
RETURN_NS = 200.0  # least time of the ramp back to rest

# The ramp rises no faster than this outside its measured rises (the jump to a window, the return
# to rest after a write). A cell whose auto-zero never closes trips during such a move, and at
# 2.3 V/us its output fell so fast that the run stopped on a time step too small; at 0.5 V/us one of
# 40 samples at ff_cold still stopped. ngspice retries a rejected step from its last Newton iterate,
# which the PSP models load, so no shorter step recovered.
MOVE_V_PER_NS = 0.25e-3
RESTORE_NS = 1200.0  # the node on the stage output after a read
TAIL_NS = 400.0  # from the node floating to the end of a read
REST_NS = 100.0  # from the ramp back at rest to the end of a write
SAMPLE_AHEAD = 1.0

# WINDOWS, LSB of ramp around the trip that the write's ramp step predicts
# A window reaches past the expected lag by LAG_SPREAD of it and AFTER_LSB more, which holds the
# lag's spread over corners, an offset past the specification's limit and the state's rise over
# the reads before.
BEFORE_LSB = 3.0
LAG_LSB = 11.0  # expected lag at the conversion slope, a fourth of it at a sixteenth
LAG_SPREAD = 0.3
AFTER_LSB = 3.0
REFERENCE_LSB = 30.0  # of the reference conversion's ramp, from its start
KICK_PIXEL, KICK_DIVISOR = 2, 16
KICK_LSB = 5.0  # past the written step, where the kick read's ramp stops
KICK_HOLD_NS = 10000.0

FIGURE = re.compile(r"^\s*c_(\d+)_([a-z]+)\s*=\s*(\S*)(?:\s+at=\s*\S+)?\s*$", re.I)


class ComparatorError(ValueError):
    pass


class Ramp:
    """The conversion's ramp: LSB in volts and ns, its slope, its step below rest, the hold of that
    step and its rise."""

    def __init__(self, span, bits, clock_mhz, ramp_lsb, step_lsb, hold_us):
        self.span = values.real("span", span, ComparatorError)
        self.bits = values.count("bits", bits, ComparatorError, 1, 16)
        clock = values.real("clock_mhz", clock_mhz, ComparatorError)
        self.rise_lsb = values.count("ramp_lsb", ramp_lsb, ComparatorError, 1)
        self.step_lsb = values.count("ramp_step_lsb", step_lsb, ComparatorError, 0)
        self.hold_ns = 1000 * values.real("hold_us", hold_us, ComparatorError)
        if not (self.span > 0 and clock > 0 and self.hold_ns >= 0):
            raise ComparatorError("the span and the clock must be positive and the hold not negative")
        if self.rise_lsb - self.step_lsb <= self.codes:
            raise ComparatorError(f"a ramp of {self.rise_lsb} LSB that starts {self.step_lsb} LSB below rest ends "
                                  f"below full scale ({self.codes} LSB)")
        self.lsb_v = self.span / self.codes
        self.period_ns = 1000.0 / clock
        self.slope = self.lsb_v / self.period_ns  # V/ns

    @property
    def codes(self):
        return 2 ** self.bits

    @property
    def top_v(self):
        """The ramp's end above its rest."""
        return (self.rise_lsb - self.step_lsb) * self.lsb_v

    @classmethod
    def of(cls, spec):
        read = spec["read"]
        return cls(spec["signal"]["span"], spec["signal"]["bits"], read["clock_mhz"], read["ramp_lsb"],
                   read["ramp_step_lsb"], read["hold_us"])


# TIMING
# An operation is (kind, pixel, level above vref, divisor of the conversion slope):
# - "reference": the pixel on vref, converted from the ramp's step; its trip starts the count
# - "write": a CDS write of the level with C's left plate on the ramp
# - "window": a read whose ramp jumps below the trip and rises at the slope over the divisor
#   through a window around it
# - "convert": a read over the whole ramp at the conversion slope, from the ramp's step
# - "kick": a window read whose ramp stops past the trip and holds while the output falls to the
#   bottom of its swing
KINDS = ("reference", "write", "window", "convert", "kick")
READS = ("reference", "window", "convert", "kick")


def offset_operations():
    """The comparator bench's operations: the three levels of the offset line written, then each
    read in windows at the slopes of OFFSET_DIVISORS."""
    found = [("write", pixel, level, None) for pixel, level in LEVELS.items()]
    for pixel, level in LEVELS.items():
        found += [("window", pixel, level, divisor) for divisor in OFFSET_DIVISORS[pixel]]
    return found


def pattern_operations(span, overrange, windows=False):
    """The read bench's write-and-read pattern: the reference conversion, the four pixels written
    (the offset line's levels and white at the span), each converted over the whole ramp, a kick
    read, and last the over-range state written again on its pixel and converted. With windows,
    the comparator bench's window reads come before each level's conversion, which makes the
    whole bench that the comparator bench is held against."""
    span = values.real("span", span, ComparatorError)
    overrange = values.real("overrange", overrange, ComparatorError)
    if not 0 < span < overrange:
        raise ComparatorError(f"the over-range state of {overrange:g} V must lie above the span of {span:g} V")
    written = dict(LEVELS)
    written[WHITE_PIXEL] = span
    found = [("reference", REFERENCE_PIXEL, 0.0, 1)]
    found += [("write", pixel, written[pixel], None) for pixel in cell.PIXELS]
    for pixel in cell.PIXELS:
        if windows and pixel in LEVELS:
            found += [("window", pixel, written[pixel], divisor) for divisor in OFFSET_DIVISORS[pixel]]
        found.append(("convert", pixel, written[pixel], 1))
    found.append(("kick", KICK_PIXEL, written[KICK_PIXEL], KICK_DIVISOR))
    found.append(("write", OVERRANGE_PIXEL, overrange, None))
    found.append(("convert", OVERRANGE_PIXEL, overrange, 1))
    return found


SLOW_PIXEL = 2
SLOW_DIVISORS = (1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 1024)


def slow_operations():
    """The slow-ramp study: the offset line's middle level written on its pixel and read in a
    window at each divisor of SLOW_DIVISORS, fastest first, each read after a write of its own, so
    that every read starts from the same state and the state's rise over reads stays inside the
    windows."""
    level = LEVELS[SLOW_PIXEL]
    found = []
    for divisor in SLOW_DIVISORS:
        found += [("write", SLOW_PIXEL, level, None), ("window", SLOW_PIXEL, level, divisor)]
    return found


def window_high(expected, divisor, lsb_v):
    """The top of a window read's ramp above rest."""
    return expected + ((1 + LAG_SPREAD) * LAG_LSB / math.sqrt(divisor) + AFTER_LSB) * lsb_v


def schedule(ramp, gain, span, operations):
    """Control windows of every line, the ramp's points and each operation's times. A window read
    runs from BEFORE_LSB below the trip that its level predicts to window_high()."""
    gain = values.real("gain", gain, ComparatorError)
    span = values.real("span", span, ComparatorError)
    if not gain > 0:
        raise ComparatorError(f"the CDS gain must be positive, got {gain:g}")
    if not span > 0:
        raise ComparatorError(f"the span must be positive, got {span:g}")
    if not operations:
        raise ComparatorError("the bench has no operations")
    lines = {"az": []}
    for pixel in cell.PIXELS:
        for line in ("ref", "wr", "rd", "pl"):
            lines[f"{line}{pixel}"] = []
    points = [(0.0, RAMP_REST)]
    az_from = 0.0
    plate_from = {k: 0.0 for k in cell.PIXELS}
    reference_from = {k: 0.0 for k in cell.PIXELS}
    found, start = [], 0.0
    for index, (kind, pixel, level, divisor) in enumerate(operations):
        if kind not in KINDS:
            raise ComparatorError(f"operation {index}: unknown kind {kind!r}")
        if pixel not in cell.PIXELS:
            raise ComparatorError(f"operation {index}: no pixel {pixel!r}")
        level = values.real("level", level, ComparatorError)
        if kind != "write":
            divisor = values.count("divisor", divisor, ComparatorError, 1)
            if kind in ("reference", "convert") and divisor != 1:
                raise ComparatorError(f"operation {index}: a {kind} runs at the conversion slope")
        entry = {"index": index, "kind": kind, "pixel": pixel, "level": level, "divisor": divisor, "start": start}
        lines["az"].append((az_from, start + AZ_OFF))
        lines[f"pl{pixel}"].append((plate_from[pixel], start + PLATE_OFF))
        if kind == "write":
            if not level > 0:
                raise ComparatorError(f"operation {index}: a write must be above vref, got {level:g} V")
            if reference_from[pixel] is None:
                reference_from[pixel] = start + REFERENCE_ON
            lines[f"ref{pixel}"].append((reference_from[pixel], start + REFERENCE_OFF))
            reference_from[pixel] = None
            lines[f"wr{pixel}"].append((start + OUTPUT_ON, start + NODE_FLOAT))
            step = level / gain
            returned = start + NODE_FLOAT + 100 + max(RETURN_NS, step / MOVE_V_PER_NS)
            points += [(start + WRITE_FALL[0], RAMP_REST), (start + WRITE_FALL[1], RAMP_REST - step),
                       (start + NODE_FLOAT + 100, RAMP_REST - step), (returned, RAMP_REST)]
            floating = start + NODE_FLOAT
            end = returned + REST_NS
        else:
            step_v = ramp.step_lsb * ramp.lsb_v
            slope = ramp.slope / divisor
            expected = level / gain
            if kind == "reference":
                low, high = -step_v, (REFERENCE_LSB - ramp.step_lsb) * ramp.lsb_v
            elif kind == "convert":
                low, high = -step_v, ramp.top_v
            elif kind == "kick":
                low, high = expected - BEFORE_LSB * ramp.lsb_v, expected + KICK_LSB * ramp.lsb_v
            else:
                low = expected - BEFORE_LSB * ramp.lsb_v
                high = window_high(expected, divisor, ramp.lsb_v)
            if low < -step_v:
                raise ComparatorError(f"operation {index}: its window starts below the ramp's step")
            stepped = start + RAMP_START + STEP_NS
            points += [(start + RAMP_START, RAMP_REST), (stepped, RAMP_REST - step_v)]
            rising = stepped
            if low <= -step_v:
                rising = stepped + ramp.hold_ns
                points.append((rising, RAMP_REST - step_v))
            else:
                rising = stepped + max(JUMP_NS, (low + step_v) / MOVE_V_PER_NS)
                points.append((rising, RAMP_REST + low))
            top = rising + (high - low) / slope
            flat = top + (KICK_HOLD_NS if kind == "kick" else 0.0)
            back = flat + RETURN_NS
            points += [(top, RAMP_REST + high)] + ([(flat, RAMP_REST + high)] if flat > top else [])
            points.append((back, RAMP_REST))
            # the reference conversion's node sits on vref from the start
            node_on = start + NODE_REFERENCE if reference_from[pixel] is None else reference_from[pixel]
            reference_from[pixel] = None
            lines[f"ref{pixel}"].append((node_on, back + 20))
            lines[f"wr{pixel}"].append((back + 25, back + 25 + RESTORE_NS))
            floating = back + 25 + RESTORE_NS
            end = floating + TAIL_NS
            entry.update(stepped=stepped, rising=rising, top=top, flat=flat, back=back, low=low, high=high,
                         slope=slope, expected=expected, full=low <= -step_v, trips=kind != "kick" and level <= span)
        lines[f"rd{pixel}"].append((start + PLATE_INPUT, floating + 5))
        plate_from[pixel] = floating + 10
        az_from = floating + 20
        entry.update(floating=floating, end=end)
        found.append(entry)
        start = end
    lines["az"].append((az_from, start))
    for pixel in cell.PIXELS:
        lines[f"pl{pixel}"].append((plate_from[pixel], start))
        if reference_from[pixel] is not None:
            lines[f"ref{pixel}"].append((reference_from[pixel], start))
    lines = {name: [window for window in windows if window[1] > window[0]] for name, windows in lines.items()}
    return {"lines": lines, "ramp": points, "operations": found, "end": start}


def schedule_of(spec, operations=None):
    """(ramp, schedule) of a bench for a specification, the comparator bench's by default."""
    ramp = Ramp.of(spec)
    operations = offset_operations() if operations is None else operations
    return ramp, schedule(ramp, spec["capacitors"]["cds_gain"], spec["signal"]["span"], operations)


def ramp_pwl(points):
    """A pwl() of the ramp's (ns, V) points, which must not go back in time."""
    for (t0, _), (t1, _) in zip(points, points[1:]):
        if t1 < t0:
            raise ComparatorError(f"the ramp goes back in time at {t1:g} ns")
    return "pwl(" + " ".join(f"{time:.10g}n {volts:.8g}" for time, volts in points) + ")"


def measures(timing, node_net, input_net, output_net):
    """[(name, text)] of the .meas tran lines of every operation. node_net(pixel) and input_net
    name the probed nets; the deck's v(half), v(high_mark) and v(low_mark) are cmp less half, three
    quarters and a tenth of the supply. The kick read holds its ramp until the output has settled
    at the bottom of its swing, because most of the kick comes there, as the cascode leaves
    saturation and pulls the input device's drain down."""
    found = []
    for op in timing["operations"]:
        i, start, end, node = op["index"], op["start"], op["end"], node_net(op["pixel"])
        found.append((f"c_{i}_before", f"find v({node}) at={start + SAMPLE_AHEAD:.10g}n"))
        found.append((f"c_{i}_after", f"find v({node}) at={end - SAMPLE_AHEAD:.10g}n"))
        if op["kind"] == "write":
            continue
        if op["kind"] == "reference":
            found.append((f"c_{i}_rail", f"find v({output_net}) at={op['rising'] - 1:.10g}n"))
        span = f"from={start + NODE_REFERENCE:.10g}n to={op['back']:.10g}n"
        found.append((f"c_{i}_low", f"min v({input_net}) {span}"))
        found.append((f"c_{i}_high", f"max v({input_net}) {span}"))
        after = f"fall=1 from={op['stepped']:.10g}n"
        if op["kind"] == "kick":
            found.append((f"c_{i}_ain", f"find v({input_net}) at={op['rising'] + 200:.10g}n"))
            found.append((f"c_{i}_aramp", f"find v(ramp) at={op['rising'] + 200:.10g}n"))
            found.append((f"c_{i}_highin", f"find v({input_net}) when v(high_mark)=0 {after}"))
            found.append((f"c_{i}_highramp", f"find v(ramp) when v(high_mark)=0 {after}"))
            for quantity, net in (("endin", input_net), ("endramp", "ramp"), ("endout", "low_mark")):
                found.append((f"c_{i}_{quantity}", f"find v({net}) at={op['flat'] - 1:.10g}n"))
            continue
        if not op["trips"]:
            found.append((f"c_{i}_cmp", f"min v(half) from={op['rising'] + 100:.10g}n to={op['top']:.10g}n"))
            continue
        found.append((f"c_{i}_trip", f"when v(half)=0 {after}"))
        found.append((f"c_{i}_ramp", f"find v(ramp) when v(half)=0 {after}"))
        found.append((f"c_{i}_start", f"find v(half) at={op['rising']:.10g}n"))
        found.append((f"c_{i}_end", f"find v(half) at={op['top']:.10g}n"))
    return found


# MEASUREMENTS
def read_values(text, timing):
    """{(operation, quantity): value} of every figure that the bench printed; each one that the
    schedule asks for must be there once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        key = (int(match[1]), match[2].lower())
        if key in found:
            raise ComparatorError(f"c_{key[0]}_{key[1]} printed twice")
        found[key] = values.printed(match[3], "figure", line, ComparatorError)
    missing = []
    for op in timing["operations"]:
        wanted = ["before", "after"]
        if op["kind"] == "kick":
            wanted += ["low", "high", "ain", "aramp", "endin", "endramp", "endout"]
        elif op["kind"] != "write":
            wanted += ["low", "high"] + (["start", "end"] if op["trips"] else ["cmp"])
            if op["kind"] == "reference":
                wanted.append("rail")
        missing += [(op["index"], quantity) for quantity in wanted if (op["index"], quantity) not in found]
    if missing:
        index, quantity = missing[0]
        raise ComparatorError(f"{len(missing)} figures missing, the first c_{index}_{quantity}")
    return found


def trip_errors(printed, timing, gain, vref):
    """({operation: trip error (V)}, {operation: ramp rise at the trip (V)}, {operation: trip time
    (ns)}, [misses]) of every read that should trip. A read that does not trip while its ramp rises
    is read at the start or the end of that rise, as a saturated count would read it, and counted as
    a miss."""
    gain = values.real("gain", gain, ComparatorError)
    vref = values.real("vref", vref, ComparatorError)
    if not gain > 0:
        raise ComparatorError(f"the CDS gain must be positive, got {gain:g}")
    errors, rises, trips, misses = {}, {}, {}, []
    for op in timing["operations"]:
        i = op["index"]
        if op["kind"] in ("write", "kick") or not op["trips"]:
            continue
        trip = printed[(i, "trip")] * 1e9 if (i, "trip") in printed else math.inf
        if op["rising"] <= trip <= op["top"] and (i, "ramp") in printed:
            trips[i] = trip
            rises[i] = printed[(i, "ramp")] - RAMP_REST
        else:
            early = printed[(i, "start")] <= 0
            misses.append(f"operation {i} (pixel {op['pixel']}, slope / {op['divisor']}): no trip while its ramp "
                          f"rose, read at its {'start' if early else 'end'}")
            trips[i] = op["rising"] if early else op["top"]
            rises[i] = op["low"] if early else op["high"]
        errors[i] = rises[i] - (printed[(i, "before")] - vref) / gain
    return errors, rises, trips, misses


def line_fit(points):
    """(intercept, slope) of the least-squares line through [(x, y)]; the x must differ."""
    if len(points) < 2:
        raise ComparatorError("a line needs two points")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if not spread > 0:
        raise ComparatorError("the levels of the line fit do not differ")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return mean_y - slope * mean_x, slope


def largest(found):
    """(key, value) of the value of largest magnitude."""
    if not found:
        raise ComparatorError("nothing to choose the largest from")
    key = max(found, key=lambda k: abs(found[k]))
    return key, found[key]


# ZERO SLOPE
# The lag grows as a power p of the slope, E(s / d) = E0 + L d^-p. The middle level is read at s/4,
# s/16 and s/64, so that with r = 4^p
#     r = (E(s/4) - E(s/16)) / (E(s/16) - E(s/64)),   E0 = E(s/16) - (E(s/4) - E(s/16)) / (r - 1)
# at every level. The rule 2 E(s/16) - E(s/4) is this one at p = 0.5. The exponent drifts with the
# slope, so it is taken over the slopes just below the ones that set E0. The fitted lag at the
# conversion slope misses the read there by up to 0.26 mV at the corners, because the exponent
# is lower at the fast end, so that read gives the trip delay but cannot hold E0 to 0.2 mV.
EXPONENT_RANGE = (0.4, 0.65)  # of p; a ratio outside it is a miss, and p is held at the nearer end


def lag_exponent(errors):
    """(p, inside) of the lag from {divisor: error} at s/4, s/16 and s/64; inside is False where the
    ratio gives no exponent within EXPONENT_RANGE, and p is then the nearer end."""
    fast, slow = errors[4] - errors[16], errors[16] - errors[64]
    low, high = EXPONENT_RANGE
    if not (fast > 0 and slow > 0):
        return (low if fast <= 0 else high), False
    exponent = math.log(fast / slow, 4)
    if not low <= exponent <= high:
        return min(max(exponent, low), high), False
    return exponent, True


def zero_slope(errors, exponent):
    """The trip error at zero slope from {divisor: error} at s/4 and s/16, for a lag that grows as
    the slope to the power exponent."""
    return errors[16] - (errors[4] - errors[16]) / (4 ** exponent - 1)


def offset_figures(text, timing, ramp, gain, vref):
    """The comparator bench's figures: the zero-slope trip error of each level, the offset line
    through them, the lag's exponent, and the lag at the conversion slope with the fit's there."""
    printed = read_values(text, timing)
    errors, _, _, misses = trip_errors(printed, timing, gain, vref)
    reads = {}
    for op in timing["operations"]:
        if op["kind"] == "window" and op["pixel"] in LEVELS and op["trips"]:
            reads.setdefault(op["pixel"], {})[op["divisor"]] = op
    if set(reads) != set(LEVELS):
        raise ComparatorError("the bench must read every level of the offset line")
    by_level, nodes = {}, {}
    for pixel, by_divisor in reads.items():
        missing = set(OFFSET_DIVISORS[pixel]) - set(by_divisor)
        if missing:
            raise ComparatorError(f"pixel {pixel} lacks window reads at the slopes s / {sorted(missing)}")
        by_level[pixel] = {d: errors[op["index"]] for d, op in by_divisor.items()}
        nodes[pixel] = sum(printed[(op["index"], "before")] for op in by_divisor.values()) / len(by_divisor) - vref
    middle = by_level[EXPONENT_PIXEL]
    exponent, inside = lag_exponent(middle)
    if not inside:
        misses.append(f"the lag's exponent from s/4, s/16 and s/64 lies outside {EXPONENT_RANGE[0]:g} to "
                      f"{EXPONENT_RANGE[1]:g}; {exponent:g} was used")
    zero = {p: zero_slope(e, exponent) for p, e in by_level.items()}
    square_root = {p: 2 * e[16] - e[4] for p, e in by_level.items()}
    lag = middle[1] - zero[EXPONENT_PIXEL]
    fitted = (middle[16] - zero[EXPONENT_PIXEL]) * 16 ** exponent
    intercept, slope = line_fit([(nodes[p], zero[p]) for p in LEVELS])
    distances = {p: zero[p] - (intercept + slope * nodes[p]) for p in LEVELS}
    return {
        "offset_mv": 1000 * intercept,
        "offset_square_root_mv": 1000 * line_fit([(nodes[p], square_root[p]) for p in LEVELS])[0],
        "zero_gain_error_pct": 100 * slope,
        "zero_level_error_mv": 1000 * abs(largest(distances)[1]),
        "lag_exponent": exponent,
        "trip_delay_ns": lag / ramp.slope,
        "conversion_check_mv": 1000 * (lag - fitted),
        "trip_misses": len(misses),
        "misses": misses,
        "zero_slope_mv": {p: 1000 * value for p, value in zero.items()},
        "errors_mv": {p: {d: 1000 * value for d, value in e.items()} for p, e in by_level.items()},
        "nodes_v": nodes,
    }


# SLOW RAMPS
def slow_errors(text, spec):
    """{divisor: trip error (V)} of what the slow-ramp study printed; a read that missed its trip
    fails."""
    ramp, timing = schedule_of(spec, slow_operations())
    printed = read_values(text, timing)
    errors, _, _, misses = trip_errors(printed, timing, spec["capacitors"]["cds_gain"], spec["signal"]["vref"])
    if misses:
        raise ComparatorError(f"the slow-ramp run missed {len(misses)} trips, the first {misses[0]}")
    return {op["divisor"]: errors[op["index"]] for op in timing["operations"] if op["index"] in errors}


FIT_EXPONENTS = (0.3, 0.8, 0.0001)  # from, to and step of the exponents that power_fit tries


def power_fit(points):
    """(E0, L, p) of the least-squares fit E = E0 + L d^-p through [(divisor, error)], with p the
    best of FIT_EXPONENTS; three distinct divisors at least, and a best p at an end of the range
    fails."""
    divisors = sorted({d for d, _ in points})
    if len(divisors) < 3 or len(divisors) != len(points) or divisors[0] <= 0:
        raise ComparatorError("a power fit needs three distinct positive divisors, each once")
    x = np.array([d for d, _ in points], dtype=float)
    y = np.array([e for _, e in points], dtype=float)
    first, last, step = FIT_EXPONENTS
    exponents = np.arange(first, last + step / 2, step)
    best = None
    for exponent in exponents:
        basis = np.column_stack([np.ones_like(x), x ** -exponent])
        solution, *_ = np.linalg.lstsq(basis, y, rcond=None)
        residual = float(np.sum((basis @ solution - y) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(solution[0]), float(solution[1]), float(exponent))
    _, zero, lag, exponent = best
    if exponent <= first + step / 2 or exponent >= last - step / 2:
        raise ComparatorError(f"the best exponent {exponent:g} lies at an end of {first:g} to {last:g}")
    return zero, lag, exponent


def measure(text, spec):
    """offset_figures() of what the comparator bench printed for a specification."""
    ramp, timing = schedule_of(spec)
    return offset_figures(text, timing, ramp, spec["capacitors"]["cds_gain"], spec["signal"]["vref"])
