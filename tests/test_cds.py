import pytest

from dampix import cds, cell, diffusion

VREF = 0.5
RESET_OUT = 2.1
PD_RESET = 3.3
FOLLOWER_GAIN = 0.85


def printed(gains=None, darks=None, dark_drop=0.01, overrange_node=1.6, brightest_node=1.65, drops=None):
    """Bench output of four pixels: each dark write drops the follower by dark_drop, each lit one by
    the level's drop; a pixel's node steps by its gain times the difference."""
    gains = gains or {k: 1.0 for k in cell.PIXELS}
    darks = darks or {k: 0.002 for k in cell.PIXELS}
    drops = drops or {k: level for k, level in cds.LEVELS.items()}
    lines = []
    for name, pixel, _ in cds.writes():
        drop = dark_drop + (drops[pixel] if name != "dark" else 0.0)
        node = VREF + darks[pixel] + (gains[pixel] * drops[pixel] if name != "dark" else 0.0)
        if name == "light" and pixel == cds.OVERRANGE_PIXEL:
            node = overrange_node
        if name == cds.BRIGHT:
            node = brightest_node
        values = {"sf0": RESET_OUT, "sf1": RESET_OUT - drop, "pd0": PD_RESET,
                  "pd1": PD_RESET - drop / FOLLOWER_GAIN, "node": node}
        lines += [f"s_{name}_{pixel}_{quantity} = {value:.9e}" for quantity, value in values.items()]
    lines.append("supply_v = 3.3")
    return "\n".join(lines) + "\n"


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


# TIMING
EXPOSURE_NS, BRIGHTEST = 1000.0, 20.0


def test_every_pixel_is_written_dark_then_lit_then_the_over_range_one_brightest():
    found = cds.writes()
    expected = [(name, k) for name in cds.PASSES for k in cell.PIXELS] + [(cds.BRIGHT, cds.OVERRANGE_PIXEL)]
    assert [(name, pixel) for name, pixel, _ in found] == expected
    assert [start for _, _, start in found] == [k * cds.WRITE_NS for k in range(9)]


def test_the_dim_pixel_follows_the_over_range_one():
    lit = [pixel for name, pixel, _ in cds.writes() if name == "light"]
    assert cds.LEVELS[lit[lit.index(cds.OVERRANGE_PIXEL) + 1]] == min(cds.LEVELS.values())


def test_schedule_opens_the_write_in_order():
    timing = cds.schedule(EXPOSURE_NS, BRIGHTEST)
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


def test_light_falls_in_every_lit_write_at_each_level():
    light = cds.schedule(EXPOSURE_NS, BRIGHTEST)["light"]
    for pixel, windows in light.items():
        assert len(windows) == 5
        on = cds.OVERRANGE_ON + cds.EDGE_NS if pixel == cds.OVERRANGE_PIXEL else cds.LIGHT_ON
        starts = [rise - on for rise, _, _ in windows]
        assert starts == [k * cds.WRITE_NS for k in range(4, 9)]
        levels = [level for _, _, level in windows]
        bright = BRIGHTEST if pixel == cds.OVERRANGE_PIXEL else cds.LEVELS[pixel]
        assert levels == [cds.LEVELS[pixel]] * 4 + [bright]


def test_the_over_range_pixel_is_lit_from_reset_through_t1_and_the_others_only_after_t0():
    light = cds.schedule(EXPOSURE_NS, BRIGHTEST)["light"]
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
    assert cds.schedule(exposure, BRIGHTEST)["end"] == 9 * cds.WRITE_NS


def test_brightest_below_the_over_range_pixel_fails():
    with pytest.raises(cds.CdsError, match="brightest"):
        cds.schedule(EXPOSURE_NS, cds.LEVELS[cds.OVERRANGE_PIXEL] - 0.01)


def test_every_line_renders_as_a_pwl():
    timing = cds.schedule(EXPOSURE_NS, BRIGHTEST)
    for name, windows in timing["lines"].items():
        assert diffusion.pwl(windows, "{vdd}").startswith("pwl(0n"), name
    text = cds.current_pwl(timing["light"][cds.OVERRANGE_PIXEL], 45.0)
    assert "900n" in text and "90n" in text


def test_overlapping_light_fails():
    with pytest.raises(cds.CdsError, match="overlap"):
        cds.current_pwl([(100.0, 200.0, 1.0), (150.0, 300.0, 1.0)], 45.0)


def test_a_write_closes_only_its_own_node_switch():
    lines = cds.schedule(EXPOSURE_NS, BRIGHTEST)["lines"]
    for name, k, start in cds.writes():
        for j in cell.PIXELS:
            if j != k:
                assert not any(rise <= start + cds.T1 <= fall for rise, fall in lines[f"wr{j}"])


# FIGURES
def test_figures_of_a_perfect_write():
    found = cds.figures(printed(), sweep(), 1.0, VREF)
    assert found["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["sf_gain"] == pytest.approx(FOLLOWER_GAIN)
    assert found["dark_mv"] == pytest.approx(2.0)
    assert found["overrange_node_v"] == pytest.approx(1.6)
    assert found["cds_gain"] == pytest.approx(1.0)


def test_gain_error_keeps_its_sign_and_picks_the_largest_in_either_order():
    low_first = cds.figures(printed(gains={1: 0.99, 2: 1.0, 3: 1.0, 4: 1.015}), sweep(), 1.0, VREF)
    assert low_first["gain_error_pct"] == pytest.approx(1.5)
    assert low_first["gain_error_pixel"] == 4
    high_first = cds.figures(printed(gains={1: 1.01, 2: 1.0, 3: 1.0, 4: 0.985}), sweep(), 1.0, VREF)
    assert high_first["gain_error_pct"] == pytest.approx(-1.5)


def test_gain_error_is_against_the_specified_gain():
    found = cds.figures(printed(gains={k: 1.0 for k in cell.PIXELS}), sweep(), 0.98, VREF)
    assert found["gain_error_pct"] == pytest.approx(100 * (1 / 0.98 - 1))


def test_gain_error_just_inside_and_just_past_two_percent():
    inside = cds.figures(printed(gains={1: 1.0199, 2: 1.0, 3: 1.0, 4: 1.0}), sweep(), 1.0, VREF)
    past = cds.figures(printed(gains={1: 1.0201, 2: 1.0, 3: 1.0, 4: 1.0}), sweep(), 1.0, VREF)
    assert abs(inside["gain_error_pct"]) < 2.0 < abs(past["gain_error_pct"])


def test_the_over_range_pixel_is_not_in_the_gain_error():
    found = cds.figures(printed(gains={1: 1.0, 2: 0.5, 3: 1.0, 4: 1.0}), sweep(), 1.0, VREF)
    assert found["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_each_pixel_is_held_against_its_own_dark_write():
    found = cds.figures(printed(darks={1: 0.004, 2: -0.001, 3: 0.0, 4: 0.0}), sweep(), 1.0, VREF)
    assert found["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_dark_level_picks_the_largest_magnitude_in_either_order():
    first = cds.figures(printed(darks={1: -0.006, 2: 0.004, 3: 0.0, 4: 0.0}), sweep(), 1.0, VREF)
    second = cds.figures(printed(darks={1: 0.004, 2: 0.0, 3: 0.0, 4: -0.006}), sweep(), 1.0, VREF)
    assert first["dark_mv"] == pytest.approx(-6.0) and second["dark_mv"] == pytest.approx(-6.0)


def test_over_range_nodes_are_read_from_pixel_2():
    found = cds.figures(printed(overrange_node=1.71, brightest_node=1.69), sweep(), 1.0, VREF)
    assert found["overrange_node_v"] == pytest.approx(1.71)
    assert found["brightest_node_v"] == pytest.approx(1.69)


def test_clamp_step_is_the_over_range_photodiode_less_the_brightest():
    lines = {}
    for line in printed().splitlines():
        key, _, value = line.partition(" = ")
        lines[key] = value
    over = float(lines["s_light_2_pd1"])
    text = printed().replace(f"s_bright_2_pd1 = {lines['s_bright_2_pd1']}", f"s_bright_2_pd1 = {over - 0.07:.9e}")
    assert cds.figures(text, sweep(), 1.0, VREF)["clamp_step_v"] == pytest.approx(0.07)


def test_dark_rate_is_the_largest_dark_drop_over_the_window():
    found = cds.figures(printed(dark_drop=0.015), sweep(), 1.0, VREF)
    assert found["dark_rate_mv_per_us"] == pytest.approx(15.0 / ((cds.T1 - cds.T0) / 1000))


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
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("s_bright_2_node")),
     "s_bright_2_node"),
    (lambda text: text.replace("s_dark_2_sf1 = ", "s_dark_2_sf1 = x"), "unparsed"),
    (lambda text: text + "s_dark_1_node = 0.5\n", "twice"),
    (lambda text: text.replace("supply_v = 3.3", ""), "supply_v printed 0 times"),
    (lambda text: text.replace("supply_v = 3.3", "supply_v = "), "supply_v"),
], ids=["missing sample", "garbled sample", "sample twice", "absent supply", "garbled supply"])
def test_garbled_output_fails(change, message):
    with pytest.raises(cds.CdsError, match=message):
        cds.figures(change(printed()), sweep(), 1.0, VREF)


def test_a_pixel_that_saw_no_light_fails():
    with pytest.raises(cds.CdsError, match="pixel 3"):
        cds.figures(printed(drops={1: 0.5, 2: 1.1, 3: 0.0, 4: 0.9}), sweep(), 1.0, VREF)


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
        cds.figures(printed(), sweep(), gain, VREF)
