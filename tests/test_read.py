import json
import math
import re
from pathlib import Path

import pytest

from dampix import comparator, read, render, spec as specification
from test_comparator import GAIN, LAG_V, OVERRANGE, RAMP, SPAN, VREF, bench_output

TIMING = comparator.schedule(RAMP, GAIN, SPAN, comparator.pattern_operations(SPAN, OVERRANGE))
AT_CONVERSION = LAG_V  # the model's lag at the conversion slope, d^-p = 1


def output(**model):
    return bench_output(TIMING, **model)


def figures(text):
    return read.figures(text, TIMING, RAMP, GAIN, VREF)


# FIGURES
def test_ideal_stage_reads_its_lag_and_no_level_error():
    found = figures(output())
    assert found["read_gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["level_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["kickback_mv"] == pytest.approx(-1.3, rel=1e-6)
    assert found["white_margin_lsb"] == pytest.approx((RAMP.top_v - SPAN - AT_CONVERSION) / RAMP.lsb_v, rel=1e-6)
    assert found["white_count"] == pytest.approx(SPAN / RAMP.lsb_v, rel=1e-6)
    assert found["white_code"] == 255
    assert found["read_misses"] == 0


def test_gain_error_is_the_slope_through_the_levels():
    found = figures(output(offset=0.0015, slope=0.005))
    assert found["read_gain_error_pct"] == pytest.approx(0.5, rel=1e-6)
    assert found["level_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_level_error_takes_the_farthest_level_in_both_orders():
    # an error e on the middle level lifts the line by e / 3, so that level sits 2 e / 3 above it
    middle = figures(output(extra={2: 0.003, 4: 0.0005}))
    assert middle["level_error_pixel"] == 2
    assert middle["level_error_mv"] == pytest.approx(2.0, rel=1e-6)
    white = figures(output(extra={2: 0.0005, 4: 0.003}))
    assert white["level_error_pixel"] == 4
    assert white["level_error_mv"] == pytest.approx(3.0 - 0.5 / 3, rel=1e-6)


def test_white_error_outside_the_fit_counts_whole():
    found = figures(output(extra={4: 0.002}))
    assert found["level_error_mv"] == pytest.approx(2.0, rel=1e-6)


def test_a_leak_that_grows_over_the_conversion_shows_in_the_gain_error():
    found = figures(output(leak=0.002))
    assert found["read_gain_error_pct"] == pytest.approx(0.2, rel=1e-6)
    assert found["level_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_kickback_is_the_input_step_less_the_ramp_share():
    assert figures(output(kick=-0.0015))["kickback_mv"] == pytest.approx(-1.5, rel=1e-6)
    assert figures(output(kick=0.0007))["kickback_mv"] == pytest.approx(0.7, rel=1e-6)
    assert figures(output(share=0.3))["share"] == pytest.approx(0.3, rel=1e-6)


def test_kick_read_that_falls_too_early_or_not_at_all_is_a_miss():
    found = figures(output(late_fall=True))
    assert found["kickback_mv"] is None and found["read_misses"] == 1
    kick = next(op["index"] for op in TIMING["operations"] if op["kind"] == "kick")
    found = figures(output(drop={(kick, "highin"), (kick, "highramp")}))
    assert found["kickback_mv"] is None and found["read_misses"] == 1


def test_kick_read_whose_output_stays_up_is_a_miss():
    found = figures(output(high_end=True))
    assert found["kickback_mv"] is None and "a tenth of the supply" in found["misses"][0]


def test_white_code_saturates_and_a_lower_count_is_floored():
    assert figures(output())["white_code"] == 255
    found = figures(output(extra={4: -0.01}))
    assert found["white_count"] == pytest.approx((SPAN - 0.01) / RAMP.lsb_v, rel=1e-6)
    assert found["white_code"] == math.floor(found["white_count"])


def test_over_range_state_must_not_trip():
    assert figures(output(overrange_cmp=0.001))["read_misses"] == 0
    found = figures(output(overrange_cmp=-0.001))
    assert found["read_misses"] == 1 and "over-range" in found["misses"][0]


def test_a_conversion_that_never_trips_is_read_at_its_end_and_counted():
    op = next(op for op in TIMING["operations"] if op["kind"] == "convert" and op["pixel"] == 3)
    found = figures(output(drop={(op["index"], "trip"), (op["index"], "ramp")}))
    assert found["read_misses"] == 1 and "read at its end" in found["misses"][0]
    assert found["conversion_mv"][3] == pytest.approx(1000 * (op["high"] - op["level"]), rel=1e-6)


def test_input_range_takes_the_lowest_and_highest_read_in_both_orders():
    text = output()
    converts = [op["index"] for op in TIMING["operations"] if op["kind"] == "convert"]
    for low_at, high_at in ((converts[0], converts[1]), (converts[1], converts[0])):
        changed = re.sub(rf"(?m)^c_{low_at}_low .*$", f"c_{low_at}_low = 0.151", text)
        changed = re.sub(rf"(?m)^c_{high_at}_high .*$", f"c_{high_at}_high = 1.19", changed)
        found = figures(changed)
        assert found["input_low_v"] == pytest.approx(0.151)
        assert found["input_high_v"] == pytest.approx(1.19)


def test_read_change_takes_the_largest_in_both_orders():
    converts = [op["index"] for op in TIMING["operations"] if op["kind"] == "convert"]
    text = output()
    for up, down in ((converts[0], converts[1]), (converts[1], converts[0])):
        changed = text
        for index, step in ((up, 0.0012), (down, -0.0019)):
            before = float(re.search(rf"(?m)^c_{index}_before\s*=\s*(\S+)", text)[1])
            changed = re.sub(rf"(?m)^c_{index}_after .*$", f"c_{index}_after = {before + step:.9f}", changed)
        found = figures(changed)
        assert found["read_change_mv"] == pytest.approx(-1.9, abs=1e-6)
        assert found["read_change_operation"] == down


# GARBLED OUTPUT
def test_missing_figure_fails():
    with pytest.raises(comparator.ComparatorError, match="missing"):
        figures(output(drop={(5, "before")}))


def test_garbled_figure_fails():
    convert = next(op["index"] for op in TIMING["operations"] if op["kind"] == "convert")
    text = re.sub(rf"(?m)^(c_{convert}_ramp\s*=\s*)\S+", r"\1nan", output())
    with pytest.raises(comparator.ComparatorError):
        figures(text)


def test_empty_output_fails():
    with pytest.raises(comparator.ComparatorError, match="missing"):
        figures("")


def test_a_bench_without_the_white_state_fails():
    operations = [op for op in comparator.pattern_operations(SPAN, OVERRANGE) if op[1] != comparator.WHITE_PIXEL]
    timing = comparator.schedule(RAMP, GAIN, SPAN, operations)
    with pytest.raises(comparator.ComparatorError, match="white"):
        read.figures(bench_output(timing), timing, RAMP, GAIN, VREF)


# RECORDED RUN
CASES = Path(__file__).parent / "cases" / "comparator"
RECORDED_WHITE_MARGIN_LSB = 4.743
GM_ID_TT = 10.848  # S/A, the sized input device at tt (dampix size)
BIAS_A = 1e-6
LOAD_F = 50e-15


def test_measure_read_on_the_recorded_tt_run(capsys):
    from dampix import cli

    assert cli.main(["measure", "read", str(CASES / "read_tt.out")]) == 0
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(found["read_misses"]) == 0
    assert float(found["white_margin_lsb"]) == pytest.approx(RECORDED_WHITE_MARGIN_LSB, abs=0.001)
    assert 0.15 < float(found["input_low_v"]) < float(found["input_high_v"]) < 1.2


def test_trip_delay_against_the_hand_value():
    # the output integrates g_m b s t after the input crosses, so it falls from its rail to half the
    # supply after t = sqrt(2 C_L dV / (g_m b s)); b is the ramp's share on the input before the trip
    spec = specification.load()
    found = read.measure((CASES / "read_tt.out").read_text(), spec)
    lag = comparator.measure((CASES / "comparator_tt.out").read_text(), spec)
    slope = RAMP.slope * 1e9  # V/s
    swing = found["rail_v"] - 3.3 / 2
    hand = math.sqrt(2 * LOAD_F * swing / (GM_ID_TT * BIAS_A * found["share"] * slope)) * 1e9
    assert lag["trip_delay_ns"] == pytest.approx(hand, rel=0.25)
    assert 0.25 < found["share"] < 0.45


# DECK
@pytest.fixture(scope="module")
def deck(small_sizing):
    sized = json.loads(small_sizing.read_text())
    return render.read_bench(specification.load(), sized, render.corners()["tt"], "../cells", own=False)


def test_deck_measures_every_operation_of_the_pattern(deck):
    names = set(re.findall(r"(?m)^meas tran (c_\d+_\w+) ", deck))
    for op in TIMING["operations"]:
        assert f"c_{op['index']}_before" in names and f"c_{op['index']}_after" in names
        if op["kind"] == "convert" and op["trips"]:
            assert f"c_{op['index']}_trip" in names
    assert re.findall(r"(?m)^\.ic (.*)$", deck) == ["v(xdut.in)=0.7"]
    assert re.findall(r"(?m)^\.option (.*)$", deck) == [f"method=gear reltol={render.READ_RELTOL:g}"]


def test_figures_refuse_a_bad_gain_or_reference():
    text = output()
    for gain, vref in ((0.0, VREF), (GAIN, "0.5")):
        with pytest.raises(comparator.ComparatorError):
            read.figures(text, TIMING, RAMP, gain, vref)
