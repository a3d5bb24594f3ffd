"""Stimulus timing of the comparator bench, and the figures read from its output."""

import math
import re

from dampix import cell, values

# STATES
LEVELS = {1: 0.1, 2: 0.5, 3: 0.9}  # V above vref; the offset line runs through these
WHITE_PIXEL = 4  # written at the span
OVERRANGE_PIXEL = 1  # written again at pixel.overrange_v once its own reads are done
REFERENCE_PIXEL = 1  # converted at vref before any write; its trip starts the count
DIVISORS = (16, 4, 1)  # of the conversion slope, slowest first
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
BEFORE_LSB = 3.0
LAG_LSB = 11.0  # expected lag at the conversion slope, a fourth of it at a sixteenth
AFTER_LSB = 8.0  # past the lag, so that the output falls through a tenth of the supply inside the window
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
def operations(span, overrange):
    """[(kind, pixel, level above vref, divisor)] in bench order. Reads at a sixteenth and a
    quarter of the conversion slope run a window around their trip; the conversions at the
    conversion slope, the reference's included, start at the ramp's step. The kick read's ramp
    stops just past the trip and holds while the output falls to the bottom of its swing."""
    found = [("reference", REFERENCE_PIXEL, 0.0, 1)]
    written = dict(LEVELS)
    written[WHITE_PIXEL] = span
    for pixel in cell.PIXELS:
        found.append(("write", pixel, written[pixel], None))
    for pixel in cell.PIXELS:
        for divisor in DIVISORS:
            found.append(("read", pixel, written[pixel], divisor))
    found.append(("kick", KICK_PIXEL, written[KICK_PIXEL], KICK_DIVISOR))
    found.append(("write", OVERRANGE_PIXEL, overrange, None))
    found.append(("read", OVERRANGE_PIXEL, overrange, 1))
    return found


def schedule(ramp, gain, span, overrange):
    """Control windows of every line, the ramp's points and each operation's times."""
    gain = values.real("gain", gain, ComparatorError)
    span = values.real("span", span, ComparatorError)
    overrange = values.real("overrange", overrange, ComparatorError)
    if not gain > 0:
        raise ComparatorError(f"the CDS gain must be positive, got {gain:g}")
    if not 0 < span < overrange:
        raise ComparatorError(f"the over-range state of {overrange:g} V must lie above the span of {span:g} V")
    lines = {"az": []}
    for pixel in cell.PIXELS:
        for line in ("ref", "wr", "rd", "pl"):
            lines[f"{line}{pixel}"] = []
    points = [(0.0, RAMP_REST)]
    az_from = 0.0
    plate_from = {k: 0.0 for k in cell.PIXELS}
    reference_from = {k: 0.0 for k in cell.PIXELS}
    found, start = [], 0.0
    for index, (kind, pixel, level, divisor) in enumerate(operations(span, overrange)):
        entry = {"index": index, "kind": kind, "pixel": pixel, "level": level, "divisor": divisor, "start": start}
        lines["az"].append((az_from, start + AZ_OFF))
        lines[f"pl{pixel}"].append((plate_from[pixel], start + PLATE_OFF))
        if kind == "write":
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
            elif kind == "read" and divisor == 1:
                low, high = -step_v, ramp.top_v
            elif kind == "kick":
                low, high = expected - BEFORE_LSB * ramp.lsb_v, expected + KICK_LSB * ramp.lsb_v
            else:
                low = expected - BEFORE_LSB * ramp.lsb_v
                high = expected + (LAG_LSB / math.sqrt(divisor) + AFTER_LSB) * ramp.lsb_v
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


def schedule_of(spec):
    """(ramp, schedule) of the bench for a specification."""
    ramp = Ramp.of(spec)
    return ramp, schedule(ramp, spec["capacitors"]["cds_gain"], spec["signal"]["span"], spec["pixel"]["overrange_v"])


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


def figures(text, timing, ramp, gain, vref):
    """The comparator bench's figures from what ngspice printed."""
    gain = values.real("gain", gain, ComparatorError)
    vref = values.real("vref", vref, ComparatorError)
    if not gain > 0:
        raise ComparatorError(f"the CDS gain must be positive, got {gain:g}")
    printed = read_values(text, timing)
    ops = timing["operations"]

    # trips
    # A conversion that does not trip while its ramp rises is read at the end of that ramp, as a
    # saturated count would read it, and counted as a miss.
    errors, rises, trips, misses = {}, {}, {}, []
    for op in ops:
        i = op["index"]
        if op["kind"] in ("write", "kick"):
            continue
        if not op["trips"]:
            if printed[(i, "cmp")] <= 0:
                misses.append(f"operation {i}: the over-range state of pixel {op['pixel']} tripped before its ramp "
                              "ended")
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

    # zero slope and conversion slope, per written pixel
    reads = {}
    for op in ops:
        if op["kind"] == "read" and op["trips"]:
            reads.setdefault(op["pixel"], {})[op["divisor"]] = op
    if set(reads) != set(LEVELS) | {WHITE_PIXEL}:
        raise ComparatorError("the bench must read every level and the white state")
    zero, conversion, lag, nodes, converted = {}, {}, {}, {}, {}
    for pixel, by_divisor in reads.items():
        if set(by_divisor) != set(DIVISORS):
            raise ComparatorError(f"pixel {pixel} lacks a read at one of the slopes")
        slow, slower = errors[by_divisor[4]["index"]], errors[by_divisor[16]["index"]]
        conversion[pixel] = errors[by_divisor[1]["index"]]
        zero[pixel] = 2 * slower - slow
        lag[pixel] = conversion[pixel] - zero[pixel]
        nodes[pixel] = (printed[(by_divisor[16]["index"], "before")] + printed[(by_divisor[4]["index"], "before")]) / 2 - vref
        converted[pixel] = printed[(by_divisor[1]["index"], "before")] - vref
    intercept, zero_slope = line_fit([(nodes[p], zero[p]) for p in LEVELS])
    base, slope = line_fit([(converted[p], conversion[p]) for p in LEVELS])
    distances = {p: conversion[p] - (base + slope * converted[p]) for p in reads}
    level_pixel, level_error = largest(distances)
    zero_distances = {p: zero[p] - (intercept + zero_slope * nodes[p]) for p in reads}
    delay_pixel = max(lag, key=lambda p: lag[p])

    # count and margin
    reference = next(op for op in ops if op["kind"] == "reference")
    white = reads[WHITE_PIXEL][1]
    count = ((trips[white["index"]] - white["rising"]) - (trips[reference["index"]] - reference["rising"])) / ramp.period_ns

    # kickback: the input's step while the output falls to its bottom, less the ramp's share
    kick = next((op for op in ops if op["kind"] == "kick"), None)
    if kick is None:
        raise ComparatorError("the bench has no kick read")
    i = kick["index"]
    kickback = share = None
    if (i, "highin") not in printed or (i, "highramp") not in printed:
        misses.append(f"operation {i}: the kick read's output never fell through three quarters of the supply")
    elif not printed[(i, "highramp")] - printed[(i, "aramp")] > 0:
        misses.append(f"operation {i}: the kick read's output fell before its ramp rose")
    elif not printed[(i, "endout")] < 0:
        misses.append(f"operation {i}: the kick read's output was not below a tenth of the supply at the end of "
                      "the hold")
    else:
        before = printed[(i, "highramp")] - printed[(i, "aramp")]
        share = (printed[(i, "highin")] - printed[(i, "ain")]) / before
        kickback = printed[(i, "endin")] - printed[(i, "highin")] - share * (printed[(i, "endramp")]
                                                                            - printed[(i, "highramp")])

    # pattern and range
    first_read, last_write = {}, {}
    for op in ops:
        if op["kind"] == "write" and op["pixel"] not in first_read:
            last_write[op["pixel"]] = op
        elif op["kind"] == "read" and op["pixel"] not in first_read:
            first_read[op["pixel"]] = op
    neighbour = {p: printed[(first_read[p]["index"], "before")] - printed[(last_write[p]["index"], "after")]
                 for p in first_read if p in last_write}
    neighbour_pixel, neighbour_change = largest(neighbour)
    changes = {op["index"]: printed[(op["index"], "after")] - printed[(op["index"], "before")]
               for op in ops if op["kind"] == "read"}
    change_index, change = largest(changes)
    overrange = [op["index"] for op in ops if op["kind"] == "read" and not op["trips"]]
    if not overrange:
        raise ComparatorError("the bench has no over-range read")
    conversions = [op["index"] for op in ops if op["kind"] != "write"]
    return {
        "offset_mv": 1000 * intercept,
        "read_gain_error_pct": 100 * slope,
        "level_error_mv": 1000 * abs(level_error),
        "level_error_pixel": level_pixel,
        "trip_delay_ns": lag[delay_pixel] / ramp.slope,
        "trip_delay_pixel": delay_pixel,
        "white_margin_lsb": (ramp.top_v - rises[white["index"]]) / ramp.lsb_v,
        "white_count": count,
        "white_code": min(ramp.codes - 1, max(0, math.floor(count))),
        "kickback_mv": None if kickback is None else 1000 * kickback,
        "rail_v": printed[(reference["index"], "rail")],
        "share": share,
        "read_misses": len(misses),
        "misses": misses,
        "input_low_v": min(printed[(i, "low")] for i in conversions),
        "input_high_v": max(printed[(i, "high")] for i in conversions),
        "neighbour_mv": 1000 * neighbour_change,
        "neighbour_pixel": neighbour_pixel,
        "read_change_mv": 1000 * change,
        "read_change_operation": change_index,
        "overrange_change_mv": 1000 * largest({i: changes[i] for i in overrange})[1],
        "zero_slope_mv": {p: 1000 * value for p, value in zero.items()},
        "conversion_mv": {p: 1000 * value for p, value in conversion.items()},
        "lag_mv": {p: 1000 * value for p, value in lag.items()},
        "zero_gain_error_pct": 100 * zero_slope,
        "zero_level_error_mv": 1000 * abs(largest(zero_distances)[1]),
        "nodes_v": nodes,
    }


def measure(text, spec):
    """figures() of what the bench printed for a specification."""
    ramp, timing = schedule_of(spec)
    return figures(text, timing, ramp, spec["capacitors"]["cds_gain"], spec["signal"]["vref"])
