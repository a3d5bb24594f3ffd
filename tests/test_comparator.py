import json
import math
import re
from pathlib import Path

import pytest

from dampix import comparator, render, spec as specification

VREF, GAIN, SPAN, OVERRANGE = 0.5, 1.0, 1.0, 1.2
RAMP = comparator.Ramp(1.0, 8, 10.0, 280, 8, 2.0)
TIMING = comparator.schedule(RAMP, GAIN, SPAN, OVERRANGE)
LAG_V = 0.044  # at the conversion slope
SHARE = 0.33


def bench_output(offset=0.0, slope=0.0, extra=None, lag=LAG_V, kick=-0.0013, trip_shift=None, overrange_cmp=0.2,
                 drop=(), leak=0.0, late_fall=False, high_end=False):
    """What the bench would print for a stage whose trip error is offset + slope * level + lag at
    each slope, plus extra[pixel], plus leak * level at the conversion slope only."""
    extra = extra or {}
    trip_shift = trip_shift or {}
    lines = ["supply_v = 3.3"]
    for op in TIMING["operations"]:
        i = op["index"]
        node = VREF + op["level"]
        values = {"before": node if op["kind"] != "write" else VREF, "after": node}
        if op["kind"] == "kick":
            aramp = comparator.RAMP_REST + op["low"] + 200 * op["slope"]
            highramp = comparator.RAMP_REST + (op["high"] - 0.002 if not late_fall else op["low"] - 0.01)
            endramp = comparator.RAMP_REST + op["high"]
            ain = 0.68
            highin = ain + SHARE * (highramp - aramp)
            values.update(low=0.5, high=0.72, ain=ain, aramp=aramp, highin=highin, highramp=highramp,
                          endin=highin + SHARE * (endramp - highramp) + kick, endramp=endramp,
                          endout=-0.2 if not high_end else 0.001)
        elif op["kind"] != "write":
            values.update(low=0.4, high=0.72)
            if op["kind"] == "reference":
                values["rail"] = 3.08
            if op["trips"]:
                error = offset + slope * op["level"] + lag / math.sqrt(op["divisor"]) + extra.get(op["pixel"], 0.0)
                if op["divisor"] == 1:
                    error += leak * op["level"]
                rise = op["level"] / GAIN + error
                trip = op["rising"] + (rise - op["low"]) / op["slope"] + trip_shift.get(i, 0.0)
                values.update(trip=trip * 1e-9, ramp=comparator.RAMP_REST + rise, start=0.8, end=-1.0)
            else:
                values["cmp"] = overrange_cmp
        for quantity, value in values.items():
            if (i, quantity) in drop:
                continue
            suffix = "  at=  1.000000e-06" if quantity in ("low", "high", "cmp") else ""
            lines.append(f"c_{i}_{quantity}          =  {value:.9e}{suffix}")
    return "\n".join(lines) + "\n"


def figures(text):
    return comparator.figures(text, TIMING, RAMP, GAIN, VREF)


# FIGURES
def test_ideal_stage_reads_no_offset_and_its_lag():
    found = figures(bench_output())
    assert found["offset_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["read_gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["level_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["trip_delay_ns"] == pytest.approx(LAG_V / RAMP.slope, rel=1e-6)
    assert found["kickback_mv"] == pytest.approx(-1.3, rel=1e-6)
    assert found["white_margin_lsb"] == pytest.approx((RAMP.top_v - SPAN - LAG_V) / RAMP.lsb_v, rel=1e-6)
    assert found["white_count"] == pytest.approx(SPAN / RAMP.lsb_v, rel=1e-6)
    assert found["white_code"] == 255


def test_the_lag_is_taken_out_by_the_two_slow_ramps():
    assert figures(bench_output(offset=0.002, lag=0.03))["offset_mv"] == pytest.approx(2.0, rel=1e-6)
    assert figures(bench_output(offset=-0.0031, lag=0.05))["offset_mv"] == pytest.approx(-3.1, rel=1e-6)


def test_offset_and_gain_error_are_the_line_through_the_levels():
    found = figures(bench_output(offset=0.0015, slope=0.005))
    assert found["offset_mv"] == pytest.approx(1.5, rel=1e-6)
    assert found["read_gain_error_pct"] == pytest.approx(0.5, rel=1e-6)
    assert found["level_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_level_error_takes_the_farthest_level_in_both_orders():
    # an error e on the middle level lifts the line by e / 3, so that level sits 2 e / 3 above it
    middle = figures(bench_output(extra={2: 0.003, 4: 0.0005}))
    assert middle["level_error_pixel"] == 2
    assert middle["level_error_mv"] == pytest.approx(2.0, rel=1e-6)
    white = figures(bench_output(extra={2: 0.0005, 4: 0.003}))
    assert white["level_error_pixel"] == 4
    assert white["level_error_mv"] == pytest.approx(3.0 - 0.5 / 3, rel=1e-6)


def test_white_error_outside_the_fit_counts_whole():
    found = figures(bench_output(extra={4: 0.002}))
    assert found["offset_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["level_error_mv"] == pytest.approx(2.0, rel=1e-6)


def test_kickback_is_the_input_step_less_the_ramp_share():
    assert figures(bench_output(kick=-0.0015))["kickback_mv"] == pytest.approx(-1.5, rel=1e-6)
    assert figures(bench_output(kick=0.0007))["kickback_mv"] == pytest.approx(0.7, rel=1e-6)


def test_kick_read_that_falls_too_early_or_not_at_all_is_a_miss():
    found = figures(bench_output(late_fall=True))
    assert found["kickback_mv"] is None and found["read_misses"] == 1
    kick = next(op["index"] for op in TIMING["operations"] if op["kind"] == "kick")
    found = figures(bench_output(drop={(kick, "highin"), (kick, "highramp")}))
    assert found["kickback_mv"] is None and found["read_misses"] == 1


def test_kick_read_whose_output_stays_up_is_a_miss():
    found = figures(bench_output(high_end=True))
    assert found["kickback_mv"] is None and "a tenth of the supply" in found["misses"][0]


def test_a_leak_that_grows_over_the_conversion_shows_in_gain_and_level_error():
    found = figures(bench_output(leak=0.002, extra={4: 0.0}))
    assert found["read_gain_error_pct"] == pytest.approx(0.2, rel=1e-6)
    assert found["offset_mv"] == pytest.approx(0.0, abs=1e-6)
    bent = figures(bench_output(extra={4: 0.0}, leak=0.0, offset=0.0))
    assert bent["level_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_white_code_saturates_and_a_lower_count_is_floored():
    assert figures(bench_output(extra={4: 0.0})) ["white_code"] == 255
    found = figures(bench_output(extra={4: -0.01}))
    assert found["white_count"] == pytest.approx((SPAN - 0.01) / RAMP.lsb_v, rel=1e-6)
    assert found["white_code"] == math.floor(found["white_count"])


# LIMITS OF A READ
def first_read(divisor=16):
    return next(op for op in TIMING["operations"] if op["kind"] == "read" and op["divisor"] == divisor)


def test_a_trip_just_inside_its_window_is_read():
    op = first_read()
    natural = op["rising"] + (op["expected"] + LAG_V / 4 - op["low"]) / op["slope"]
    shift = op["rising"] - natural + 1.0
    found = figures(bench_output(trip_shift={op["index"]: shift}))
    assert math.isfinite(found["offset_mv"])


def test_a_trip_before_its_window_is_read_at_its_start_and_counted():
    op = first_read()
    natural = op["rising"] + (op["expected"] + LAG_V / 4 - op["low"]) / op["slope"]
    text = bench_output(trip_shift={op["index"]: op["rising"] - natural - 1.0})
    text = re.sub(rf"(?m)^c_{op['index']}_start .*$", f"c_{op['index']}_start = -1.0", text)
    found = figures(text)
    assert found["read_misses"] == 1 and "read at its start" in found["misses"][0]
    # E(s/16) sits at the window's start, 3 LSB below the written step
    assert found["zero_slope_mv"][1] == pytest.approx(1000 * (2 * -3 * RAMP.lsb_v - LAG_V / 2), rel=1e-6)


def test_a_trip_after_its_window_is_read_at_its_end_and_counted():
    op = first_read(4)
    natural = op["rising"] + (op["expected"] + LAG_V / 2 - op["low"]) / op["slope"]
    found = figures(bench_output(trip_shift={op["index"]: op["top"] - natural + 1.0}))
    assert found["read_misses"] == 1 and "read at its end" in found["misses"][0]
    assert abs(found["offset_mv"]) > 5


def test_a_conversion_that_never_trips_is_counted():
    op = first_read(16)
    found = figures(bench_output(drop={(op["index"], "trip"), (op["index"], "ramp")}))
    assert found["read_misses"] == 1


def test_intact_run_has_no_misses():
    assert figures(bench_output())["read_misses"] == 0


def test_over_range_state_must_not_trip():
    assert figures(bench_output(overrange_cmp=0.001))["read_misses"] == 0
    found = figures(bench_output(overrange_cmp=-0.001))
    assert found["read_misses"] == 1 and "over-range" in found["misses"][0]


# GARBLED OUTPUT
def test_missing_figure_fails():
    with pytest.raises(comparator.ComparatorError, match="missing"):
        figures(bench_output(drop={(5, "before")}))


def test_garbled_figure_fails():
    text = bench_output().replace("c_7_ramp          =  ", "c_7_ramp          =  nan")
    with pytest.raises(comparator.ComparatorError):
        figures(text)


def test_figure_printed_twice_fails():
    text = bench_output()
    line = next(line for line in text.splitlines() if line.startswith("c_3_after"))
    with pytest.raises(comparator.ComparatorError, match="twice"):
        figures(text + line + "\n")


def test_empty_output_fails():
    with pytest.raises(comparator.ComparatorError, match="missing"):
        figures("")


# LINE FIT AND RAMP
def test_line_fit_in_both_orders():
    points = [(0.1, 0.001), (0.5, 0.003), (0.9, 0.005)]
    for order in (points, points[::-1]):
        intercept, slope = comparator.line_fit(order)
        assert intercept == pytest.approx(0.0005)
        assert slope == pytest.approx(0.005)
    with pytest.raises(comparator.ComparatorError):
        comparator.line_fit([(0.5, 0.0), (0.5, 0.1)])


def test_largest_in_both_orders():
    assert comparator.largest({1: -2.0, 2: 1.5}) == (1, -2.0)
    assert comparator.largest({1: 1.5, 2: -2.0}) == (2, -2.0)
    with pytest.raises(comparator.ComparatorError):
        comparator.largest({})


def test_ramp_must_end_above_full_scale():
    assert comparator.Ramp(1.0, 8, 10.0, 265, 8, 2.0).top_v == pytest.approx(257 / 256)
    with pytest.raises(comparator.ComparatorError, match="below full scale"):
        comparator.Ramp(1.0, 8, 10.0, 264, 8, 2.0)
    with pytest.raises(comparator.ComparatorError):
        comparator.Ramp(1.0, 8, 0.0, 280, 8, 2.0)
    with pytest.raises(comparator.ComparatorError):
        comparator.Ramp(1.0, 8, 10.0, 280, 8, -0.001)


def test_ramp_of_the_specification():
    ramp = comparator.Ramp.of(specification.load())
    assert ramp.lsb_v == pytest.approx(1.0 / 256)
    assert ramp.period_ns == pytest.approx(100.0)
    assert ramp.top_v == pytest.approx(272 / 256)


# SCHEDULE
def test_schedule_reads_every_pixel_at_every_slope_after_its_write():
    ops = TIMING["operations"]
    assert ops[0]["kind"] == "reference"
    for pixel in (1, 2, 3, 4):
        write = next(op["index"] for op in ops if op["kind"] == "write" and op["pixel"] == pixel)
        reads = [op for op in ops if op["kind"] == "read" and op["pixel"] == pixel and op["trips"]]
        assert sorted(op["divisor"] for op in reads) == [1, 4, 16]
        assert all(op["index"] > write for op in reads)
    overrange = [op for op in ops if op["kind"] == "read" and not op["trips"]]
    assert [op["level"] for op in overrange] == [OVERRANGE]


def test_conversions_from_the_step_hold_it_before_rising():
    for op in TIMING["operations"]:
        if op["kind"] == "write":
            continue
        if op["full"]:
            assert op["rising"] - op["stepped"] == pytest.approx(RAMP.hold_ns)
        else:
            assert op["low"] < op["expected"] < op["high"]


def test_each_line_has_ordered_windows():
    for name, windows in TIMING["lines"].items():
        flat = [time for window in windows for time in window]
        assert flat == sorted(flat), name


def unmeasured_rises(timing):
    """[(from ns, to ns, V/ns)] of every rising stretch of the ramp outside a measured rise."""
    measured = [(op["rising"], op["top"]) for op in timing["operations"] if "rising" in op]
    found = []
    for (t0, v0), (t1, v1) in zip(timing["ramp"], timing["ramp"][1:]):
        if v1 > v0 and (t0, t1) not in measured:
            found.append((t0, t1, (v1 - v0) / (t1 - t0)))
    return found


def test_ramp_rises_slowly_outside_its_measured_rises():
    rises = unmeasured_rises(TIMING)
    kinds = {op["kind"] for op in TIMING["operations"] for t0, t1, _ in rises if op["start"] <= t0 < op["end"]}
    assert kinds == {"write", "read", "kick"}
    assert max(rate for _, _, rate in rises) <= comparator.MOVE_V_PER_NS * (1 + 1e-9)
    white = next(op for op in TIMING["operations"] if op["kind"] == "write" and op["level"] == SPAN)
    assert any(rate == pytest.approx(comparator.MOVE_V_PER_NS) for t0, _, rate in rises
               if white["start"] <= t0 < white["end"])


def test_a_move_just_past_the_limit_is_found(monkeypatch):
    fast = comparator.schedule(RAMP, GAIN, SPAN, OVERRANGE)
    monkeypatch.setattr(comparator, "MOVE_V_PER_NS", comparator.MOVE_V_PER_NS * 1.01)
    faster = comparator.schedule(RAMP, GAIN, SPAN, OVERRANGE)
    assert max(rate for _, _, rate in unmeasured_rises(faster)) > max(rate for _, _, rate in unmeasured_rises(fast))
    assert faster["end"] < fast["end"]


def test_a_write_ends_after_its_ramp_is_back_at_rest():
    for op in TIMING["operations"]:
        if op["kind"] == "write":
            back = max(time for time, volts in TIMING["ramp"] if op["start"] <= time <= op["end"])
            assert op["end"] - back == pytest.approx(comparator.REST_NS)


def test_ramp_pwl_refuses_time_going_back():
    with pytest.raises(comparator.ComparatorError):
        comparator.ramp_pwl([(0.0, 1.5), (10.0, 1.5), (5.0, 1.4)])


def test_schedule_refuses_an_over_range_state_inside_the_span():
    with pytest.raises(comparator.ComparatorError):
        comparator.schedule(RAMP, GAIN, SPAN, 0.9)
    with pytest.raises(comparator.ComparatorError):
        comparator.schedule(RAMP, 0.0, SPAN, OVERRANGE)


# RECORDED RUN
CASES = Path(__file__).parent / "cases" / "comparator"  # the comparator bench at tt as ngspice printed it
GM_ID_TT = 10.848  # S/A, the sized input device at tt (dampix size)
BIAS_A = 1e-6
LOAD_F = 50e-15


def recorded():
    spec = specification.load()
    ramp, timing = comparator.schedule_of(spec)
    text = (CASES / "comparator_tt.out").read_text()
    return text, timing, ramp, comparator.measure(text, spec)


def test_measure_comparator_on_a_recorded_run(capsys):
    from dampix import cli

    assert cli.main(["measure", "comparator", str(CASES / "comparator_tt.out")]) == 0
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(found["offset_mv"]) == pytest.approx(-0.153, abs=0.001)
    assert float(found["white_margin_lsb"]) == pytest.approx(4.482, abs=0.001)
    assert float(found["read_misses"]) == 0
    assert float(found["input_low_v"]) == pytest.approx(0.2408, abs=0.0001)


def test_zero_slope_error_of_one_level_by_hand():
    text, timing, ramp, found = recorded()
    printed = {key: float(value) for key, value in re.findall(r"(?m)^(c_\d+_\w+)\s*=\s*(\S+)", text)}
    reads = {op["divisor"]: op["index"] for op in timing["operations"]
             if op["kind"] == "read" and op["pixel"] == 2}

    def error(divisor):
        i = reads[divisor]
        return (printed[f"c_{i}_ramp"] - comparator.RAMP_REST) - (printed[f"c_{i}_before"] - 0.5)

    assert found["zero_slope_mv"][2] == pytest.approx(1000 * (2 * error(16) - error(4)), abs=1e-6)
    assert found["conversion_mv"][2] == pytest.approx(1000 * error(1), abs=1e-6)


def test_trip_delay_against_the_hand_value():
    # the output integrates g_m b s t after the input crosses, so it falls from its rail to half the
    # supply after t = sqrt(2 C_L dV / (g_m b s)); b is the ramp's share on the input before the trip
    _, _, ramp, found = recorded()
    slope = ramp.slope * 1e9  # V/s
    swing = found["rail_v"] - 3.3 / 2
    hand = math.sqrt(2 * LOAD_F * swing / (GM_ID_TT * BIAS_A * found["share"] * slope)) * 1e9
    assert found["trip_delay_ns"] == pytest.approx(hand, rel=0.25)
    assert 0.25 < found["share"] < 0.45


def test_recorded_run_without_a_figure_fails():
    text, timing, ramp, _ = recorded()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("c_16_start"))
    with pytest.raises(comparator.ComparatorError, match="missing"):
        comparator.figures(cut, timing, ramp, 1.0, 0.5)


# DECK
@pytest.fixture(scope="module")
def deck(small_sizing):
    sized = json.loads(small_sizing.read_text())
    return render.comparator_bench(specification.load(), sized, render.corners()["tt"], "../cells", own=False)


def test_deck_loads_one_cell_with_its_register_and_the_plate_replica(deck):
    assert len(re.findall(r"(?m)^X\w+ .* dampix_cell$", deck)) == 1
    assert re.search(r"(?m)^Ccmp_dut cmp_dut 0 50\.0f$", deck)
    assert len(re.findall(r"(?m)^XREPLICA\d replica replica vbp vcp vcn avdd 0 dampix_gain$", deck)) == 4


def test_deck_keeps_the_follower_idle_and_c_on_the_ramp(deck):
    held = dict(re.findall(r"(?m)^V(\w+) \w+ 0 (\S+)$", deck))
    assert held["cds"] == "0" and held["cds_b"] == "{vdd}"
    assert held["sfb"] == "0" and held["rst_b"] == "0"
    assert all(held[f"sel{k}"] == "0" for k in range(1, 5))


def test_deck_drives_every_control_port(deck):
    from dampix import cell

    driven = set(re.findall(r"(?m)^V(\w+) (\w+) 0 ", deck))
    nets = {net for _, net in driven}
    for port in cell.CONTROL + ["vref", "ramp", "vab", "sfb"]:
        assert port in nets, port


def test_deck_measures_every_operation(deck):
    names = set(re.findall(r"(?m)^meas tran (c_\d+_\w+) ", deck))
    for op in TIMING["operations"]:
        assert f"c_{op['index']}_before" in names and f"c_{op['index']}_after" in names
        if op["kind"] != "write" and op["trips"]:
            assert f"c_{op['index']}_trip" in names


def test_deck_starts_the_stage_input_at_the_auto_zero_level(deck):
    trip_v = specification.load()["gain_stage"]["trip_v"]
    assert re.findall(r"(?m)^\.ic (.*)$", deck) == [f"v(xdut.in)={trip_v:g}"]


def test_deck_integrates_with_gear_at_its_step(deck):
    assert re.search(r"(?m)^\.option method=gear$", deck)
    assert re.search(rf"(?m)^tran {render.COMPARATOR_STEP_NS}n \S+ 0 {render.COMPARATOR_STEP_NS}n$", deck)


def test_pwl_keeps_half_nanosecond_edges_past_100_us():
    from dampix import diffusion

    text = diffusion.pwl([(150000.0, 160000.0)], "{vdd}")
    assert "150000.5n" in text and "159999.5n" in text
