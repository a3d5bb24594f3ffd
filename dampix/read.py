"""Figures of the read bench: the write-and-read pattern of the cell's four analog memories."""

import math

from dampix.comparator import (LEVELS, WHITE_PIXEL, ComparatorError, largest, line_fit, pattern_operations,
                               read_values, schedule_of, trip_errors)


def figures(text, timing, ramp, gain, vref):
    """The read bench's figures from what ngspice printed."""
    printed = read_values(text, timing)
    ops = timing["operations"]
    errors, rises, trips, misses = trip_errors(printed, timing, gain, vref)
    for op in ops:
        if op["kind"] == "convert" and not op["trips"] and printed[(op["index"], "cmp")] <= 0:
            misses.append(f"operation {op['index']}: the over-range state of pixel {op['pixel']} tripped before its "
                          "ramp ended")

    # conversions of the written states
    conversions = {op["pixel"]: op for op in ops if op["kind"] == "convert" and op["trips"]}
    if set(conversions) != set(LEVELS) | {WHITE_PIXEL}:
        raise ComparatorError("the bench must convert every level and the white state")
    error = {p: errors[op["index"]] for p, op in conversions.items()}
    converted = {p: printed[(op["index"], "before")] - vref for p, op in conversions.items()}
    base, slope = line_fit([(converted[p], error[p]) for p in LEVELS])
    distances = {p: error[p] - (base + slope * converted[p]) for p in conversions}
    level_pixel, level_error = largest(distances)

    # count and margin
    reference = next((op for op in ops if op["kind"] == "reference"), None)
    if reference is None:
        raise ComparatorError("the bench has no reference conversion")
    white = conversions[WHITE_PIXEL]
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
        elif op["kind"] == "convert" and op["pixel"] not in first_read:
            first_read[op["pixel"]] = op
    neighbour = {p: printed[(first_read[p]["index"], "before")] - printed[(last_write[p]["index"], "after")]
                 for p in first_read if p in last_write}
    neighbour_pixel, neighbour_change = largest(neighbour)
    changes = {op["index"]: printed[(op["index"], "after")] - printed[(op["index"], "before")]
               for op in ops if op["kind"] == "convert"}
    change_index, change = largest(changes)
    overrange = [op["index"] for op in ops if op["kind"] == "convert" and not op["trips"]]
    if not overrange:
        raise ComparatorError("the bench has no over-range read")
    reads = [op["index"] for op in ops if op["kind"] not in ("write",)]
    return {
        "read_gain_error_pct": 100 * slope,
        "level_error_mv": 1000 * abs(level_error),
        "level_error_pixel": level_pixel,
        "white_margin_lsb": (ramp.top_v - rises[white["index"]]) / ramp.lsb_v,
        "white_count": count,
        "white_code": min(ramp.codes - 1, max(0, math.floor(count))),
        "kickback_mv": None if kickback is None else 1000 * kickback,
        "rail_v": printed[(reference["index"], "rail")],
        "share": share,
        "read_misses": len(misses),
        "misses": misses,
        "input_low_v": min(printed[(i, "low")] for i in reads),
        "input_high_v": max(printed[(i, "high")] for i in reads),
        "neighbour_mv": 1000 * neighbour_change,
        "neighbour_pixel": neighbour_pixel,
        "read_change_mv": 1000 * change,
        "read_change_operation": change_index,
        "overrange_change_mv": 1000 * largest({i: changes[i] for i in overrange})[1],
        "conversion_mv": {p: 1000 * value for p, value in error.items()},
        "nodes_v": converted,
    }


def measure(text, spec):
    """figures() of what the read bench printed for a specification."""
    ramp, timing = schedule_of(spec, pattern_operations(spec["signal"]["span"], spec["pixel"]["overrange_v"]))
    return figures(text, timing, ramp, spec["capacitors"]["cds_gain"], spec["signal"]["vref"])
