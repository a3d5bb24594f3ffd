import json
import math
import re
from pathlib import Path

import pytest

from dampix import comparator, render, spec as specification

VREF, GAIN, SPAN, OVERRANGE = 0.5, 1.0, 1.0, 1.2
RAMP = comparator.Ramp(1.0, 8, 10.0, 280, 8, 2.0)
TIMING = comparator.schedule(RAMP, GAIN, SPAN, comparator.offset_operations())
LAG_V = 0.044  # at the conversion slope
EXPONENT = 0.52


def bench_output(timing=TIMING, offset=0.0, slope=0.0, extra=None, lag=LAG_V, exponent=EXPONENT, lags=None,
                 trip_shift=None, drop=(), kick=-0.0013, share=0.33, overrange_cmp=0.2, leak=0.0, late_fall=False,
                 high_end=False, at_conversion=0.0):
    """What a bench would print for a stage whose trip error at slope s / d is offset + slope *
    level + lag d^-exponent, plus extra[pixel] and lags[pixel] d^-exponent, plus leak * level in a
    whole conversion and at_conversion in any read at the conversion slope."""
    extra, lags, trip_shift = extra or {}, lags or {}, trip_shift or {}
    lines = ["supply_v = 3.3"]
    for op in timing["operations"]:
        i = op["index"]
        node = VREF + op["level"]
        values = {"before": node if op["kind"] != "write" else VREF, "after": node}
        if op["kind"] == "kick":
            aramp = comparator.RAMP_REST + op["low"] + 200 * op["slope"]
            highramp = comparator.RAMP_REST + (op["high"] - 0.002 if not late_fall else op["low"] - 0.01)
            endramp = comparator.RAMP_REST + op["high"]
            ain = 0.68
            highin = ain + share * (highramp - aramp)
            values.update(low=0.5, high=0.72, ain=ain, aramp=aramp, highin=highin, highramp=highramp,
                          endin=highin + share * (endramp - highramp) + kick, endramp=endramp,
                          endout=-0.2 if not high_end else 0.001)
        elif op["kind"] != "write":
            values.update(low=0.4, high=0.72)
            if op["kind"] == "reference":
                values["rail"] = 3.08
            if op["trips"]:
                error = (offset + slope * op["level"] + (lag + lags.get(op["pixel"], 0.0)) * op["divisor"] ** -exponent
                         + extra.get(op["pixel"], 0.0))
                if op["kind"] == "convert":
                    error += leak * op["level"]
                if op["divisor"] == 1:
                    error += at_conversion
                rise = op["level"] / GAIN + error
                trip = op["rising"] + (rise - op["low"]) / op["slope"] + trip_shift.get(i, 0.0)
                values.update(trip=trip * 1e-9, ramp=comparator.RAMP_REST + rise, start=0.8, end=-1.0)
            else:
                values["cmp"] = overrange_cmp
        for quantity, value in values.items():
            if (i, quantity) in drop:
                continue
            suffix = "  at=  1.000000e-06" if quantity in ("low", "high", "cmp") else ""
            lines.append(f"c_{i}_{quantity}          =  {value:.12e}{suffix}")
    return "\n".join(lines) + "\n"


def figures(text, timing=TIMING):
    return comparator.offset_figures(text, timing, RAMP, GAIN, VREF)


def window(pixel, divisor, timing=TIMING):
    return next(op for op in timing["operations"]
                if op["kind"] == "window" and op["pixel"] == pixel and op["divisor"] == divisor)


# ZERO SLOPE
@pytest.mark.parametrize("exponent", [0.45, 0.5, 0.52, 0.6])
def test_zero_slope_rule_takes_out_a_lag_of_any_exponent(exponent):
    found = figures(bench_output(offset=0.0021, lag=0.05, exponent=exponent))
    assert found["offset_mv"] == pytest.approx(2.1, abs=1e-4)
    assert found["lag_exponent"] == pytest.approx(exponent, abs=1e-9)
    assert found["trip_misses"] == 0


def test_square_root_rule_reads_low_by_hand():
    # at p = 0.52 the rule 2 E(s/16) - E(s/4) keeps L (2 * 16^-p - 4^-p) of the lag, -0.0133 L
    found = figures(bench_output(offset=0.0, lag=LAG_V, exponent=0.52))
    kept = LAG_V * (2 * 16 ** -0.52 - 4 ** -0.52)
    assert found["offset_square_root_mv"] == pytest.approx(1000 * kept, rel=1e-6)
    assert found["offset_square_root_mv"] == pytest.approx(-0.585, abs=0.001)
    assert found["offset_mv"] == pytest.approx(0.0, abs=1e-6)


def test_offset_and_gain_error_are_the_line_through_the_levels():
    found = figures(bench_output(offset=0.0015, slope=0.005))
    assert found["offset_mv"] == pytest.approx(1.5, rel=1e-6)
    assert found["zero_gain_error_pct"] == pytest.approx(0.5, rel=1e-6)
    assert found["zero_level_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_zero_level_error_takes_the_farthest_level_in_both_orders():
    # errors 0, a, b on the levels 0.1, 0.5, 0.9 V: the line's slope is 1.25 b and it passes
    # (a + b) / 3 at 0.5 V, so the middle level sits (2 a - b) / 3 from it and each end (b - 2 a) / 6
    middle = figures(bench_output(extra={2: 0.003, 3: 0.0003}))
    assert middle["zero_level_error_mv"] == pytest.approx(1.9, abs=1e-6)
    top = figures(bench_output(extra={2: 0.0003, 3: 0.003}))
    assert top["zero_level_error_mv"] == pytest.approx(0.8, abs=1e-6)


def test_trip_delay_is_the_middle_level_lag_and_the_conversion_slope_checks_the_fit():
    found = figures(bench_output(lags={1: 0.002, 3: 0.001}))
    assert found["trip_delay_ns"] == pytest.approx(LAG_V / RAMP.slope, rel=1e-6)
    assert found["conversion_check_mv"] == pytest.approx(0.0, abs=1e-6)
    found = figures(bench_output(at_conversion=0.0004))
    assert found["conversion_check_mv"] == pytest.approx(0.4, abs=1e-6)
    assert found["offset_mv"] == pytest.approx(0.0, abs=1e-6)


# EXPONENT LIMITS
def test_an_exponent_just_inside_the_range_is_used():
    low, high = comparator.EXPONENT_RANGE
    for exponent in (low + 0.001, high - 0.001):
        found = figures(bench_output(offset=0.001, exponent=exponent))
        assert found["trip_misses"] == 0
        assert found["offset_mv"] == pytest.approx(1.0, abs=1e-6)


def test_an_exponent_just_past_the_range_is_held_at_its_end_and_counted():
    low, high = comparator.EXPONENT_RANGE
    for exponent, held in ((low - 0.001, low), (high + 0.001, high)):
        found = figures(bench_output(exponent=exponent))
        assert found["trip_misses"] == 1 and "exponent" in found["misses"][0]
        assert found["lag_exponent"] == held


def test_a_lag_that_does_not_grow_with_the_slope_is_counted():
    found = figures(bench_output(lag=0.0, lags={1: 0.0}, extra={}))
    assert found["trip_misses"] == 1
    assert math.isfinite(found["offset_mv"])


def test_lag_exponent_in_both_orders_of_the_differences():
    assert comparator.lag_exponent({4: 0.022, 16: 0.011, 64: 0.0055}) == (pytest.approx(0.5), True)
    assert comparator.lag_exponent({4: 0.0055, 16: 0.011, 64: 0.022}) == (comparator.EXPONENT_RANGE[0], False)


def test_exponent_comes_from_the_middle_level_alone():
    # a lag that grows faster on another level leaves the middle level's exponent, and that level's
    # error, as they are
    found = figures(bench_output(lags={1: 0.01}))
    assert found["lag_exponent"] == pytest.approx(EXPONENT, abs=1e-6)
    assert found["zero_slope_mv"][2] == pytest.approx(0.0, abs=1e-4)


# LIMITS OF A WINDOW READ
def test_a_trip_just_inside_its_window_is_read():
    op = window(1, 16)
    natural = op["rising"] + (op["expected"] + LAG_V * 16 ** -EXPONENT - op["low"]) / op["slope"]
    found = figures(bench_output(trip_shift={op["index"]: op["rising"] - natural + 1.0}))
    assert found["trip_misses"] == 0


def test_a_trip_before_its_window_is_read_at_its_start_and_counted():
    op = window(1, 16)
    natural = op["rising"] + (op["expected"] + LAG_V * 16 ** -EXPONENT - op["low"]) / op["slope"]
    text = bench_output(trip_shift={op["index"]: op["rising"] - natural - 1.0})
    text = re.sub(rf"(?m)^c_{op['index']}_start .*$", f"c_{op['index']}_start = -1.0", text)
    found = figures(text)
    assert found["trip_misses"] >= 1 and "read at its start" in found["misses"][0]
    assert found["errors_mv"][1][16] == pytest.approx(-1000 * comparator.BEFORE_LSB * RAMP.lsb_v, rel=1e-6)


def test_a_trip_after_its_window_is_read_at_its_end_and_counted():
    op = window(2, 4)
    natural = op["rising"] + (op["expected"] + LAG_V * 4 ** -EXPONENT - op["low"]) / op["slope"]
    found = figures(bench_output(trip_shift={op["index"]: op["top"] - natural + 1.0}))
    assert found["trip_misses"] >= 1 and "read at its end" in found["misses"][0]


def test_a_read_that_never_trips_is_counted():
    op = window(2, 1)
    found = figures(bench_output(drop={(op["index"], "trip"), (op["index"], "ramp")}))
    assert found["trip_misses"] >= 1


def test_windows_hold_an_offset_past_the_limit_and_the_lag_spread():
    # the limit is 5 mV, the lag at a corner 20 % above tt's, and a level read before rose by
    # 2.6 mV a read (ff_cold); each of these must trip inside its window
    for op in TIMING["operations"]:
        if op["kind"] != "window":
            continue
        earlier = [o for o in TIMING["operations"] if o["kind"] == "window" and o["pixel"] == op["pixel"]
                   and o["index"] < op["index"]]
        late = op["expected"] + 0.005 + 1.2 * LAG_V * op["divisor"] ** -0.5 + 0.0026 * len(earlier)
        early = op["expected"] - 0.005
        assert op["low"] < early and late < op["high"], op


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


def test_a_bench_without_every_slope_fails():
    short = comparator.schedule(RAMP, GAIN, SPAN, [op for op in comparator.offset_operations() if op[3] != 64])
    with pytest.raises(comparator.ComparatorError, match="slopes"):
        comparator.offset_figures(bench_output(short), short, RAMP, GAIN, VREF)


# LINE FIT, LARGEST, POWER FIT AND RAMP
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


def test_power_fit_finds_zero_slope_error_and_exponent_in_both_orders():
    points = [(d, 0.4 + 43.8 * d ** -0.521) for d in (16, 32, 64, 128, 256)]
    for order in (points, points[::-1]):
        zero, lag, exponent = comparator.power_fit(order)
        assert zero == pytest.approx(0.4, abs=0.002)
        assert exponent == pytest.approx(0.521, abs=0.0002)


def test_power_fit_refuses_too_few_or_repeated_divisors_and_an_exponent_at_an_end():
    with pytest.raises(comparator.ComparatorError, match="three"):
        comparator.power_fit([(16, 1.0), (64, 0.5)])
    with pytest.raises(comparator.ComparatorError, match="three"):
        comparator.power_fit([(16, 1.0), (16, 1.1), (64, 0.5)])
    with pytest.raises(comparator.ComparatorError, match="end"):
        comparator.power_fit([(d, 43.8 * d ** -0.9) for d in (16, 64, 256, 1024)])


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
def test_comparator_bench_writes_the_three_levels_and_reads_each_in_its_windows():
    ops = TIMING["operations"]
    assert [(op["kind"], op["pixel"]) for op in ops[:3]] == [("write", 1), ("write", 2), ("write", 3)]
    for pixel in comparator.LEVELS:
        reads = [op["divisor"] for op in ops if op["kind"] == "window" and op["pixel"] == pixel]
        assert reads == list(comparator.OFFSET_DIVISORS[pixel])
        assert reads == sorted(reads, reverse=True) and {4, 16} <= set(reads)
    assert set(comparator.OFFSET_DIVISORS[comparator.EXPONENT_PIXEL]) == {64, 16, 4, 1}
    assert {op["kind"] for op in ops} == {"write", "window"}


def test_whole_bench_puts_the_same_window_reads_before_each_conversion():
    whole = comparator.pattern_operations(SPAN, OVERRANGE, windows=True)
    pattern = comparator.pattern_operations(SPAN, OVERRANGE)
    assert [op for op in whole if op[0] != "window"] == pattern
    windows = [op for op in whole if op[0] == "window"]
    assert windows == [op for op in comparator.offset_operations() if op[0] == "window"]
    for pixel in comparator.LEVELS:
        last_window = max(i for i, op in enumerate(whole) if op[0] == "window" and op[1] == pixel)
        assert whole[last_window + 1] == ("convert", pixel, comparator.LEVELS[pixel], 1)


def test_schedule_refuses_bad_operations():
    with pytest.raises(comparator.ComparatorError, match="kind"):
        comparator.schedule(RAMP, GAIN, SPAN, [("nokind", 1, 0.1, 1)])
    with pytest.raises(comparator.ComparatorError, match="pixel"):
        comparator.schedule(RAMP, GAIN, SPAN, [("write", 5, 0.1, None)])
    with pytest.raises(comparator.ComparatorError, match="conversion slope"):
        comparator.schedule(RAMP, GAIN, SPAN, [("convert", 1, 0.1, 4)])
    with pytest.raises(comparator.ComparatorError, match="above vref"):
        comparator.schedule(RAMP, GAIN, SPAN, [("write", 1, 0.0, None)])
    with pytest.raises(comparator.ComparatorError, match="no operations"):
        comparator.schedule(RAMP, GAIN, SPAN, [])
    with pytest.raises(comparator.ComparatorError):
        comparator.schedule(RAMP, 0.0, SPAN, comparator.offset_operations())


def test_pattern_refuses_an_over_range_state_inside_the_span():
    with pytest.raises(comparator.ComparatorError):
        comparator.pattern_operations(SPAN, 0.9)
    comparator.pattern_operations(SPAN, SPAN + 0.001)


def test_each_line_has_ordered_windows():
    for timing in (TIMING, comparator.schedule(RAMP, GAIN, SPAN, comparator.pattern_operations(SPAN, OVERRANGE))):
        for name, windows in timing["lines"].items():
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
    for operations in (comparator.offset_operations(), comparator.pattern_operations(SPAN, OVERRANGE),
                       comparator.slow_operations()):
        timing = comparator.schedule(RAMP, GAIN, SPAN, operations)
        rises = unmeasured_rises(timing)
        assert max(rate for _, _, rate in rises) <= comparator.MOVE_V_PER_NS * (1 + 1e-9)
    kinds = {op["kind"] for op in TIMING["operations"] for t0, t1, _ in unmeasured_rises(TIMING)
             if op["start"] <= t0 < op["end"]}
    assert kinds == {"write", "window"}


def test_a_move_just_past_the_limit_is_found(monkeypatch):
    operations = comparator.offset_operations()
    slow = comparator.schedule(RAMP, GAIN, SPAN, operations)
    monkeypatch.setattr(comparator, "MOVE_V_PER_NS", comparator.MOVE_V_PER_NS * 1.01)
    faster = comparator.schedule(RAMP, GAIN, SPAN, operations)
    assert max(rate for _, _, rate in unmeasured_rises(faster)) > max(rate for _, _, rate in unmeasured_rises(slow))
    assert faster["end"] < slow["end"]


def test_a_write_ends_after_its_ramp_is_back_at_rest():
    for op in TIMING["operations"]:
        if op["kind"] == "write":
            back = max(time for time, volts in TIMING["ramp"] if op["start"] <= time <= op["end"])
            assert op["end"] - back == pytest.approx(comparator.REST_NS)


def test_ramp_pwl_refuses_time_going_back():
    with pytest.raises(comparator.ComparatorError):
        comparator.ramp_pwl([(0.0, 1.5), (10.0, 1.5), (5.0, 1.4)])


def test_slow_study_writes_before_each_read():
    ops = comparator.slow_operations()
    assert [op[3] for op in ops if op[0] == "window"] == list(comparator.SLOW_DIVISORS)
    assert all(ops[i][0] == "write" and ops[i + 1][0] == "window" for i in range(0, len(ops), 2))


# RECORDED RUNS
# The comparator bench, its whole bench and the slow-ramp study as ngspice printed them in runs of
# signoff sim (tests/cases/comparator/README.md).
RECORDED_TT_OFFSET_MV = 0.224
CASES = Path(__file__).parent / "cases" / "comparator"
SPEC = specification.load()
AGREEMENT_MV = 0.05
EXTRAPOLATION_MV = 0.2
SLOW_FIT = (8, 16, 32, 64, 128, 256)  # the slopes whose fit is the reference; slower ones bend at the corners
def recorded_offset(name, operations=None):
    ramp, timing = comparator.schedule_of(SPEC, operations)
    return comparator.offset_figures((CASES / name).read_text(), timing, ramp, 1.0, 0.5)


def whole_operations():
    return comparator.pattern_operations(SPEC["signal"]["span"], SPEC["pixel"]["overrange_v"], windows=True)


def test_measure_comparator_on_the_recorded_tt_run(capsys):
    from dampix import cli

    assert cli.main(["measure", "comparator", str(CASES / "comparator_tt.out")]) == 0
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(found["offset_mv"]) == pytest.approx(RECORDED_TT_OFFSET_MV, abs=0.001)
    assert float(found["trip_misses"]) == 0
    assert 0.5 < float(found["lag_exponent"]) < 0.53


@pytest.mark.parametrize("lean, whole", [("comparator_tt.out", "whole_tt.out"),
                                         ("comparator_mc1.out", "whole_mc1.out"),
                                         ("comparator_mc2.out", "whole_mc2.out")])
def test_comparator_bench_agrees_with_the_whole_bench(lean, whole):
    found = recorded_offset(lean)
    reference = recorded_offset(whole, whole_operations())
    assert found["trip_misses"] == 0 and reference["trip_misses"] == 0
    assert abs(found["offset_mv"] - reference["offset_mv"]) < AGREEMENT_MV


def slow_reference(corner):
    errors = comparator.slow_errors((CASES / f"slow_{corner}.out").read_text(), SPEC)
    zero, _, exponent = comparator.power_fit([(d, errors[d]) for d in SLOW_FIT])
    return errors, zero, exponent


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_zero_slope_rule_against_the_slow_ramp_run(corner):
    errors, zero, exponent = slow_reference(corner)
    rule, inside = comparator.lag_exponent(errors)
    assert inside
    assert abs(comparator.zero_slope(errors, rule) - zero) < EXTRAPOLATION_MV / 1000
    assert 0.5 < exponent < 0.54


def test_square_root_rule_misses_the_slow_ramp_run():
    errors, zero, _ = slow_reference("tt")
    assert abs(2 * errors[16] - errors[4] - zero) > EXTRAPOLATION_MV / 1000


def test_comparator_bench_zero_slope_error_against_the_slow_ramp_run():
    _, zero, _ = slow_reference("tt")
    found = recorded_offset("comparator_tt.out")
    assert abs(found["zero_slope_mv"][comparator.EXPONENT_PIXEL] - 1000 * zero) < 1000 * EXTRAPOLATION_MV / 1000


def test_recorded_run_without_a_figure_fails():
    ramp, timing = comparator.schedule_of(SPEC)
    text = (CASES / "comparator_tt.out").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("c_8_start"))
    with pytest.raises(comparator.ComparatorError, match="missing"):
        comparator.offset_figures(cut, timing, ramp, 1.0, 0.5)


# DECK
@pytest.fixture(scope="module")
def deck(small_sizing):
    sized = json.loads(small_sizing.read_text())
    return render.comparator_bench(specification.load(), sized, render.corners()["tt"], "../cells", own=False)


def test_deck_loads_one_cell_with_its_register_and_one_wide_replica(deck):
    assert len(re.findall(r"(?m)^X\w+ .* dampix_cell$", deck)) == 1
    assert re.search(r"(?m)^Ccmp_dut cmp_dut 0 50\.0f$", deck)
    assert not re.search(r"(?m)^X.* dampix_gain", deck)
    replica = re.findall(r"(?m)^XR(IN|CN|CP|SRC) .* w=(\S+) l=(\S+) ng=1 m=(\d)$", deck)
    assert [(role, m) for role, _, _, m in replica] == [("IN", "4"), ("CN", "4"), ("CP", "4"), ("SRC", "4")]


def test_replica_has_the_stage_sizes(deck, small_sizing):
    stage = render.gain_cell(json.loads(small_sizing.read_text()))
    sizes = re.findall(r"(?m)^XM(?:IN|CN|CP|SRC) .* (\S+) w=(\S+) l=(\S+) ng=1 m=1$", stage)
    replica = re.findall(r"(?m)^XR(?:IN|CN|CP|SRC) .* (\S+) w=(\S+) l=(\S+) ng=1 m=4$", deck)
    assert replica == sizes and len(sizes) == 4


def test_deck_keeps_the_follower_idle_and_c_on_the_ramp(deck):
    held = dict(re.findall(r"(?m)^V(\w+) \w+ 0 (\S+)$", deck))
    assert held["cds"] == "0" and held["cds_b"] == "{vdd}"
    assert held["sfb"] == "0" and held["rst_b"] == "0"
    assert all(held[f"sel{k}"] == "0" for k in range(1, 5))


def test_deck_drives_every_control_port(deck):
    from dampix import cell

    nets = {net for _, net in re.findall(r"(?m)^V(\w+) (\w+) 0 ", deck)}
    for port in cell.CONTROL + ["vref", "ramp", "vab", "sfb"]:
        assert port in nets, port


def test_deck_measures_every_operation(deck):
    names = set(re.findall(r"(?m)^meas tran (c_\d+_\w+) ", deck))
    for op in TIMING["operations"]:
        assert f"c_{op['index']}_before" in names and f"c_{op['index']}_after" in names
        if op["kind"] == "window":
            assert f"c_{op['index']}_trip" in names


def test_deck_starts_the_stage_input_at_the_auto_zero_level(deck):
    trip_v = specification.load()["gain_stage"]["trip_v"]
    assert re.findall(r"(?m)^\.ic (.*)$", deck) == [f"v(xdut.in)={trip_v:g}"]


def test_deck_integrates_with_gear_at_its_step_and_tolerance(deck):
    assert re.findall(r"(?m)^\.option (.*)$", deck) == [f"method=gear reltol={render.READ_RELTOL:g}"]
    step = render.READ_STEP_NS
    assert re.search(rf"(?m)^tran {step}n \S+ 0 {step}n$", deck)


def test_study_decks_are_titled_and_an_unknown_study_fails(small_sizing):
    sized = json.loads(small_sizing.read_text())
    tt = render.corners()["tt"]
    for study in ("whole", "slow"):
        text = render.comparator_bench(SPEC, sized, tt, ".", own=True, study=study)
        assert text.splitlines()[0] == "dampix comparator bench" + render.STUDY_TITLES[study][0]
    with pytest.raises(ValueError):
        render.comparator_bench(SPEC, sized, tt, ".", own=True, study="nostudy")


def test_pwl_keeps_half_nanosecond_edges_past_100_us():
    from dampix import diffusion

    text = diffusion.pwl([(150000.0, 160000.0)], "{vdd}")
    assert "150000.5n" in text and "159999.5n" in text


def test_figures_refuse_a_bad_gain_or_reference():
    text = bench_output()
    for gain, vref in ((0.0, VREF), (-1.0, VREF), (GAIN, "0.5"), (GAIN, float("nan"))):
        with pytest.raises(comparator.ComparatorError):
            comparator.offset_figures(text, TIMING, RAMP, gain, vref)
