from pathlib import Path

import pytest

from dampix import cds, cell, diffusion

VREF = 0.5
RESET_OUT = 2.1
PD_RESET = 3.3
FOLLOWER_GAIN = 0.85


def printed(gains=None, darks=None, dark_drop=0.01, overrange_node=1.6, brightest_node=1.65, drops=None,
            plan=cds.CDS_WRITES, supply=True):
    """Bench output of a plan: each dark write drops the follower by dark_drop, each lit one by
    the level's drop; a pixel's node steps by its gain times the difference."""
    gains = gains or {k: 1.0 for k in cell.PIXELS}
    darks = darks or {k: 0.002 for k in cell.PIXELS}
    drops = drops or {k: level for k, level in cds.LEVELS.items()}
    lines = []
    for name, pixel, _ in cds.writes(plan):
        drop = dark_drop + (drops[pixel] if name != "dark" else 0.0)
        node = VREF + darks[pixel] + (gains[pixel] * drops[pixel] if name != "dark" else 0.0)
        if name == "light" and pixel == cds.OVERRANGE_PIXEL:
            node = overrange_node
        if name == cds.BRIGHT:
            node = brightest_node
        values = {"sf0": RESET_OUT, "sf1": RESET_OUT - drop, "pd0": PD_RESET,
                  "pd1": PD_RESET - drop / FOLLOWER_GAIN, "node": node}
        lines += [f"s_{name}_{pixel}_{quantity} = {value:.9e}" for quantity, value in values.items()]
    if supply:
        lines.append("supply_v = 3.3")
    return "\n".join(lines) + "\n"


def pixel_printed(**changes):
    return printed(plan=cds.PIXEL_WRITES, **changes)


def sweep(supply=3.3, gain=0.85, knee=0.6, step=0.01, below=0.5):
    """A follower that is off below 1 V of gate, rises with gain until the knee and then keeps its
    gain, so that its swing is the output at the supply less the output at the knee."""
    rows, out = [], 0.0
    gate = 0.0
    while gate <= supply + 0.3 + 1e-9:
        rows.append(f" {gate:.6e} {out:.6e}")
        slope = 0.0 if gate < 1.0 else (below * gain if out < knee else gain)
        out += slope * step
        gate += step
    return "\n".join(rows) + "\n"


# PLANS
EXPOSURE_NS, BRIGHTEST = 1000.0, 20.0


def test_the_cds_bench_writes_the_gain_pixels_dark_then_lit():
    found = cds.writes()
    assert [(name, pixel) for name, pixel, _ in found] == [(name, k) for name in cds.PASSES for k in (1, 3, 4)]
    assert [start for _, _, start in found] == [k * cds.WRITE_NS for k in range(6)]
    assert cds.GAIN_PIXELS == (1, 3, 4)


def test_the_pixel_bench_writes_the_dim_pixel_right_after_the_over_range_one():
    lit = [pixel for name, pixel, _ in cds.writes(cds.PIXEL_WRITES) if name == "light"]
    assert lit[lit.index(cds.OVERRANGE_PIXEL) + 1] == cds.AFTER_OVERRANGE_PIXEL
    assert cds.LEVELS[cds.AFTER_OVERRANGE_PIXEL] == min(cds.LEVELS.values())
    assert cds.writes(cds.PIXEL_WRITES)[-1][:2] == (cds.BRIGHT, cds.OVERRANGE_PIXEL)


def test_the_whole_plan_writes_every_pixel_dark_then_lit_then_the_over_range_one_brightest():
    found = cds.writes(cds.WHOLE_WRITES)
    expected = [(name, k) for name in cds.PASSES for k in cell.PIXELS] + [(cds.BRIGHT, cds.OVERRANGE_PIXEL)]
    assert [(name, pixel) for name, pixel, _ in found] == expected


@pytest.mark.parametrize("plan, message", [
    ([], "one write"),
    ([("dark", 1), ("dim", 1)], "no write"),
    ([("dark", 1), ("light", 5)], "no write"),
    ([("dark", 1), ("light", "1")], "no write"),
    ([("dark", 1), ("dark", 1)], "twice"),
    ([("light", 1)], "before its dark write"),
    ([("dark", 1), ("bright", 1)], "only the over-range pixel"),
    ([("dark", 1), ("bright", 2)], "before its dark write"),
    (5, "a list of"),
], ids=["empty", "unknown pass", "unknown pixel", "pixel as text", "twice", "lit before dark", "bright pixel 1",
        "bright before dark", "not a list"])
def test_a_plan_that_breaks_a_rule_fails(plan, message):
    with pytest.raises(cds.CdsError, match=message):
        cds.plan_of(plan)


def test_a_plan_keeps_its_order():
    plan = [("dark", 2), ("bright", 2), ("light", 2)]
    assert cds.plan_of(plan) == tuple(plan)


# TIMING
def test_schedule_opens_the_write_in_order():
    timing = cds.schedule(EXPOSURE_NS, BRIGHTEST, cds.WHOLE_WRITES)
    lines = timing["lines"]
    assert lines["az"][0] == (0.0, cds.T0)
    assert lines["ref1"][0] == (0.0, cds.REFERENCE_OFF)
    assert lines["wr1"][0] == (cds.OUTPUT_ON, cds.T1)
    assert lines["rd1"][0] == (cds.PLATE_INPUT, cds.PLATE_BACK_OFF)
    assert lines["pl1"][:2] == [(0.0, cds.PLATE_OFF), (cds.PLATE_BACK_ON, 4 * cds.WRITE_NS + cds.PLATE_OFF)]
    assert cds.RESET_OFF < cds.T0 < cds.REFERENCE_OFF < cds.OUTPUT_ON < cds.LIGHT_ON
    assert cds.T0 - cds.RESET_OFF <= 50  # a bright photodiode falls from its reset only this long before t0
    assert cds.LIGHT_ON + EXPOSURE_NS + cds.SETTLE_NS <= cds.T1
    assert cds.T1 < cds.PLATE_BACK_OFF < cds.PLATE_BACK_ON < cds.SELECT_OFF < cds.NODE_SAMPLE < cds.WRITE_NS
    assert lines["rst_b"][0] == (cds.RESET_OFF, cds.WRITE_NS)


def test_a_pixel_that_the_plan_never_writes_stays_on_vref_with_its_plate_on_vpl():
    timing = cds.schedule(EXPOSURE_NS, BRIGHTEST)
    lines, end = timing["lines"], timing["end"]
    assert end == 6 * cds.WRITE_NS
    assert lines["ref2"] == [(0.0, end)] and lines["pl2"] == [(0.0, end)]
    assert lines["sel2"] == lines["wr2"] == lines["rd2"] == []
    assert cds.OVERRANGE_PIXEL not in timing["light"]


def test_light_falls_in_every_lit_write_at_each_level():
    light = cds.schedule(EXPOSURE_NS, BRIGHTEST, cds.WHOLE_WRITES)["light"]
    for pixel, windows in light.items():
        assert len(windows) == 5
        on = cds.OVERRANGE_ON + cds.EDGE_NS if pixel == cds.OVERRANGE_PIXEL else cds.LIGHT_ON
        starts = [rise - on for rise, _, _ in windows]
        assert starts == [k * cds.WRITE_NS for k in range(4, 9)]
        levels = [level for _, _, level in windows]
        bright = BRIGHTEST if pixel == cds.OVERRANGE_PIXEL else cds.LEVELS[pixel]
        assert levels == [cds.LEVELS[pixel]] * 4 + [bright]


@pytest.mark.parametrize("plan, lit", [(cds.CDS_WRITES, [1, 3, 4]), (cds.PIXEL_WRITES, [2, 3])])
def test_only_the_photodiodes_that_a_plan_writes_are_lit(plan, lit):
    light = cds.schedule(EXPOSURE_NS, BRIGHTEST, plan)["light"]
    assert sorted(light) == lit
    lit_writes = sum(1 for name, _ in plan if name != "dark")
    assert all(len(windows) == lit_writes for windows in light.values())


def test_the_over_range_pixel_is_lit_from_reset_through_t1_and_the_others_only_after_t0():
    light = cds.schedule(EXPOSURE_NS, BRIGHTEST, cds.PIXEL_WRITES)["light"]
    for pixel, windows in light.items():
        for rise, fall, _ in windows:
            if pixel == cds.OVERRANGE_PIXEL:
                start = rise - cds.OVERRANGE_ON - cds.EDGE_NS
                assert rise < start + cds.RESET_OFF and fall > start + cds.T1
            else:
                start = rise - cds.LIGHT_ON
                assert start + cds.T0 < rise and fall == start + cds.LIGHT_ON + EXPOSURE_NS


@pytest.mark.parametrize("exposure", [2 * cds.EDGE_NS - 0.01, cds.T1 - cds.SETTLE_NS - cds.LIGHT_ON + 0.01])
def test_exposure_that_does_not_fit_fails(exposure):
    with pytest.raises(cds.CdsError, match="does not fit"):
        cds.schedule(exposure, BRIGHTEST)


@pytest.mark.parametrize("exposure", [2 * cds.EDGE_NS, cds.T1 - cds.SETTLE_NS - cds.LIGHT_ON])
def test_exposure_at_either_end_fits(exposure):
    assert cds.schedule(exposure, BRIGHTEST, cds.WHOLE_WRITES)["end"] == 9 * cds.WRITE_NS


def test_brightest_below_the_over_range_pixel_fails():
    with pytest.raises(cds.CdsError, match="brightest"):
        cds.schedule(EXPOSURE_NS, cds.LEVELS[cds.OVERRANGE_PIXEL] - 0.01)


def test_every_line_renders_as_a_pwl():
    timing = cds.schedule(EXPOSURE_NS, BRIGHTEST, cds.PIXEL_WRITES)
    for name, windows in timing["lines"].items():
        if windows:
            assert diffusion.pwl(windows, "{vdd}").startswith("pwl(0n"), name
    text = cds.current_pwl(timing["light"][cds.OVERRANGE_PIXEL], 45.0)
    assert "900n" in text and "90n" in text


def test_overlapping_light_fails():
    with pytest.raises(cds.CdsError, match="overlap"):
        cds.current_pwl([(100.0, 200.0, 1.0), (150.0, 300.0, 1.0)], 45.0)


@pytest.mark.parametrize("plan", [cds.CDS_WRITES, cds.PIXEL_WRITES, cds.WHOLE_WRITES])
def test_a_write_closes_only_its_own_node_switch(plan):
    lines = cds.schedule(EXPOSURE_NS, BRIGHTEST, plan)["lines"]
    for name, k, start in cds.writes(plan):
        for j in cell.PIXELS:
            if j != k:
                assert not any(rise <= start + cds.T1 <= fall for rise, fall in lines[f"wr{j}"])


# FIGURES
def test_figures_of_a_perfect_write():
    found = cds.figures(printed(), 1.0, VREF)
    assert found["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["sf_gain"] == pytest.approx(FOLLOWER_GAIN)
    assert found["dark_mv"] == pytest.approx(2.0)
    assert found["cds_gain"] == pytest.approx(1.0)
    assert sorted(found["per_pixel_pct"]) == [1, 3, 4]


def test_gain_error_keeps_its_sign_and_picks_the_largest_in_either_order():
    low_first = cds.figures(printed(gains={1: 0.99, 2: 1.0, 3: 1.0, 4: 1.015}), 1.0, VREF)
    assert low_first["gain_error_pct"] == pytest.approx(1.5)
    assert low_first["gain_error_pixel"] == 4
    high_first = cds.figures(printed(gains={1: 1.01, 2: 1.0, 3: 1.0, 4: 0.985}), 1.0, VREF)
    assert high_first["gain_error_pct"] == pytest.approx(-1.5)


def test_gain_error_is_against_the_specified_gain():
    found = cds.figures(printed(gains={k: 1.0 for k in cell.PIXELS}), 0.98, VREF)
    assert found["gain_error_pct"] == pytest.approx(100 * (1 / 0.98 - 1))


def test_gain_error_just_inside_and_just_past_two_percent():
    inside = cds.figures(printed(gains={1: 1.0199, 2: 1.0, 3: 1.0, 4: 1.0}), 1.0, VREF)
    past = cds.figures(printed(gains={1: 1.0201, 2: 1.0, 3: 1.0, 4: 1.0}), 1.0, VREF)
    assert abs(inside["gain_error_pct"]) < 2.0 < abs(past["gain_error_pct"])


def test_the_over_range_pixel_is_not_in_the_gain_error_of_the_whole_plan():
    text = printed(gains={1: 1.0, 2: 0.5, 3: 1.0, 4: 1.0}, plan=cds.WHOLE_WRITES)
    found = cds.figures(text, 1.0, VREF, cds.WHOLE_WRITES)
    assert found["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert sorted(found["per_pixel_pct"]) == [1, 3, 4]


def test_each_pixel_is_held_against_its_own_dark_write():
    found = cds.figures(printed(darks={1: 0.004, 2: -0.001, 3: 0.0, 4: 0.0}), 1.0, VREF)
    assert found["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_dark_level_picks_the_largest_magnitude_in_either_order():
    first = cds.figures(printed(darks={1: -0.006, 2: 0.0, 3: 0.004, 4: 0.0}), 1.0, VREF)
    second = cds.figures(printed(darks={1: 0.004, 2: 0.0, 3: 0.0, 4: -0.006}), 1.0, VREF)
    assert first["dark_mv"] == pytest.approx(-6.0) and second["dark_mv"] == pytest.approx(-6.0)


def test_dark_rate_is_the_largest_dark_drop_over_the_window():
    found = cds.figures(printed(dark_drop=0.015), 1.0, VREF)
    assert found["dark_rate_mv_per_us"] == pytest.approx(15.0 / ((cds.T1 - cds.T0) / 1000))


def test_a_plan_without_the_middle_pixel_has_no_follower_gain():
    plan = (("dark", 3), ("light", 3))
    with pytest.raises(cds.CdsError, match=f"pixel {cds.MIDDLE_PIXEL}"):
        cds.figures(printed(plan=plan), 1.0, VREF, plan)


def test_the_first_missing_sample_is_named_in_the_plan_order():
    text = "\n".join(line for line in printed().splitlines()
                     if not line.startswith(("s_dark_3_pd1", "s_dark_3_node", "s_light_1_sf0")))
    with pytest.raises(cds.CdsError, match="3 samples missing, the first s_dark_3_pd1"):
        cds.figures(text, 1.0, VREF)


def test_a_sample_of_another_plan_fails():
    with pytest.raises(cds.CdsError, match="not a write of this bench"):
        cds.figures(printed(plan=cds.WHOLE_WRITES), 1.0, VREF)


# PIXEL BENCH FIGURES
def test_pixel_figures_of_a_perfect_write():
    found = cds.pixel_figures(pixel_printed(), sweep(), 1.0, VREF)
    assert found["after_overrange_gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["overrange_node_v"] == pytest.approx(1.6)
    assert found["brightest_node_v"] == pytest.approx(1.65)
    assert found["sf_swing_v"] == pytest.approx(cds.swing(cds.read_sweep(sweep()), 3.3)[0])


@pytest.mark.parametrize("gain, inside", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_the_dim_pixel_after_the_over_range_one_just_inside_and_just_past_two_percent(gain, inside):
    found = cds.pixel_figures(pixel_printed(gains={2: 1.0, 3: gain}), sweep(), 1.0, VREF)
    assert found["after_overrange_gain_error_pct"] == pytest.approx(100 * (gain - 1), abs=1e-6)
    assert (abs(found["after_overrange_gain_error_pct"]) < 2.0) == inside


def test_over_range_nodes_are_read_from_pixel_2():
    found = cds.pixel_figures(pixel_printed(overrange_node=1.71, brightest_node=1.69), sweep(), 1.0, VREF)
    assert found["overrange_node_v"] == pytest.approx(1.71)
    assert found["brightest_node_v"] == pytest.approx(1.69)


def test_clamp_step_is_the_over_range_photodiode_less_the_brightest():
    lines = {}
    for line in pixel_printed().splitlines():
        key, _, value = line.partition(" = ")
        lines[key] = value
    over = float(lines["s_light_2_pd1"])
    text = pixel_printed().replace(f"s_bright_2_pd1 = {lines['s_bright_2_pd1']}",
                                   f"s_bright_2_pd1 = {over - 0.07:.9e}")
    assert cds.pixel_figures(text, sweep(), 1.0, VREF)["clamp_step_v"] == pytest.approx(0.07)


@pytest.mark.parametrize("plan, message", [
    ((("dark", 2), ("dark", 3), ("light", 2), ("light", 3)), "bright"),
    ((("dark", 2), ("dark", 3), ("light", 3), ("light", 2), ("bright", 2)), "right after"),
    ((("dark", 2), ("dark", 3), ("dark", 1), ("light", 2), ("light", 1), ("light", 3), ("bright", 2)), "right after"),
    ((("dark", 2), ("light", 2), ("bright", 2)), "dark write of pixel 3"),
], ids=["no brightest write", "dim pixel first", "another pixel between", "no dim pixel"])
def test_a_pixel_plan_that_cannot_show_the_memory_fails(plan, message):
    with pytest.raises(cds.CdsError, match=message):
        cds.pixel_figures(printed(plan=plan), sweep(), 1.0, VREF, plan)


@pytest.mark.parametrize("knee", [0.3, 0.6])
def test_swing_ends_where_the_gain_falls_below_the_fraction(knee):
    pairs = cds.read_sweep(sweep(knee=knee))
    swing, gain = cds.swing(pairs, 3.3)
    assert gain == pytest.approx(0.85)
    assert swing == pytest.approx(cds._output_at(pairs, 3.3) - knee, abs=0.01)


def test_swing_fraction_just_either_side():
    inside = cds.read_sweep(sweep(knee=0.6, below=0.81))
    past = cds.read_sweep(sweep(knee=0.6, below=0.79))
    assert cds.swing(inside, 3.3)[0] == pytest.approx(cds._output_at(inside, 3.3), abs=0.01)
    assert cds.swing(past, 3.3)[0] == pytest.approx(cds._output_at(past, 3.3) - 0.6, abs=0.01)


def test_swing_needs_the_supply_inside_the_sweep():
    with pytest.raises(cds.CdsError, match="does not reach the supply"):
        cds.swing(cds.read_sweep(sweep(supply=3.0)), 3.5)


@pytest.mark.parametrize("change, message", [
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("s_light_4_node")),
     "s_light_4_node"),
    (lambda text: text.replace("s_dark_3_sf1 = ", "s_dark_3_sf1 = x"), "unparsed"),
    (lambda text: text + "s_dark_1_node = 0.5\n", "twice"),
    (lambda text: "", "missing"),
], ids=["missing sample", "garbled sample", "sample twice", "empty"])
def test_garbled_output_fails(change, message):
    with pytest.raises(cds.CdsError, match=message):
        cds.figures(change(printed()), 1.0, VREF)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("supply_v = 3.3", ""), "supply_v printed 0 times"),
    (lambda text: text.replace("supply_v = 3.3", "supply_v = "), "supply_v"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("s_bright_2_node")),
     "s_bright_2_node"),
], ids=["absent supply", "garbled supply", "missing sample"])
def test_garbled_pixel_output_fails(change, message):
    with pytest.raises(cds.CdsError, match=message):
        cds.pixel_figures(change(pixel_printed()), sweep(), 1.0, VREF)


def test_a_pixel_that_saw_no_light_fails():
    with pytest.raises(cds.CdsError, match="pixel 3"):
        cds.figures(printed(drops={1: 0.5, 2: 1.1, 3: 0.0, 4: 0.9}), 1.0, VREF)


@pytest.mark.parametrize("text, message", [
    ("", "too few"),
    (" 0 0\n 1 1\n", "too few"),
    (" 0 0\n 1 x\n 2 2\n", "unparsed"),
    (" 0 0\n 1 1 1\n 2 2\n", "unparsed"),
    (" 0 0\n 2 1\n 1 2\n", "do not rise"),
    (" 0 0\n 1 nan\n 2 2\n", "not finite"),
])
def test_garbled_sweep_fails(text, message):
    with pytest.raises(cds.CdsError, match=message):
        cds.read_sweep(text)


@pytest.mark.parametrize("gain", [0.0, -1.0, "1.0", float("nan")])
def test_specified_gain_must_be_a_positive_number(gain):
    with pytest.raises(cds.CdsError):
        cds.figures(printed(), gain, VREF)
    with pytest.raises(cds.CdsError):
        cds.pixel_figures(pixel_printed(), sweep(), gain, VREF)


# RECORDED RUNS
CASES = Path(__file__).parent / "cases" / "write"
RUNS = ("tt", "mc1", "mc2")
AGREEMENT_PCT = 0.02


def recorded(name):
    return (CASES / name).read_text()


@pytest.mark.parametrize("run", RUNS)
def test_lean_cds_bench_agrees_with_its_whole_deck(run):
    lean = cds.figures(recorded(f"cds_{run}.out"), 1.0, VREF)
    whole = cds.figures(recorded(f"cds_whole_{run}.out"), 1.0, VREF, cds.WHOLE_WRITES)
    assert lean["per_pixel_pct"].keys() == whole["per_pixel_pct"].keys()
    for pixel, error in lean["per_pixel_pct"].items():
        assert error == pytest.approx(whole["per_pixel_pct"][pixel], abs=AGREEMENT_PCT), pixel
    assert lean["gain_error_pct"] == pytest.approx(whole["gain_error_pct"], abs=AGREEMENT_PCT)


def test_pixel_bench_agrees_with_the_whole_deck():
    pixel = cds.pixel_figures(recorded("pixel_tt.out"), recorded("pixel_sweep_tt.txt"), 1.0, VREF)
    whole = cds.pixel_figures(recorded("cds_whole_tt.out"), recorded("cds_whole_sweep_tt.txt"), 1.0, VREF,
                              cds.WHOLE_WRITES)
    assert pixel["after_overrange_gain_error_pct"] == pytest.approx(whole["after_overrange_gain_error_pct"],
                                                                    abs=AGREEMENT_PCT)
    for name in ("overrange_node_v", "brightest_node_v", "clamp_step_v", "sf_swing_v"):
        assert pixel[name] == pytest.approx(whole[name], abs=1e-3), name


def test_the_recorded_samples_differ():
    """Each Monte Carlo sample drew its own mismatch, or the agreement above would hold one case."""
    found = [cds.figures(recorded(f"cds_{run}.out"), 1.0, VREF)["per_pixel_pct"][4] for run in RUNS]
    assert min(abs(a - b) for a, b in ((found[0], found[1]), (found[0], found[2]), (found[1], found[2]))) > 0.01
