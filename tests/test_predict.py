import math

import pytest

from dampix import cds, cli, gain_stage, predict, render, runner, spec as specification


# TOLERANCES, JUST INSIDE AND JUST PAST, IN BOTH DIRECTIONS
@pytest.mark.parametrize("figure, base, inside, outside", [
    ("dc_gain_db", 80.0, 2.99, 3.01),
    ("trip_v", 0.70, 0.0299, 0.0301),
    ("input_drain_v", 0.35, 0.0299, 0.0301),
    ("source_drain_v", 2.70, 0.0299, 0.0301),
    ("cds_gain", 1.0, 0.0049, 0.0051),
])
@pytest.mark.parametrize("sense", [1, -1])
def test_absolute_tolerance(figure, base, inside, outside, sense):
    assert predict.judge(figure, base + sense * inside, base)[1]
    assert not predict.judge(figure, base + sense * outside, base)[1]


@pytest.mark.parametrize("figure, tolerance", [("ron_ohm", 0.25), ("tau_ns", 0.25), ("sigma_vq_mv", 0.20),
                                               ("sigma_per_update", 0.03), ("idd_ua", 0.10), ("sf_gain", 0.02),
                                               ("sf_swing_v", 0.10), ("full_scale_fc", 0.10), ("step_v", 0.25)])
@pytest.mark.parametrize("sense", [1, -1])
def test_relative_tolerance_is_of_the_simulated_value(figure, tolerance, sense):
    simulated = 1000.0
    assert predict.judge(figure, simulated * (1 + sense * (tolerance - 0.001)), simulated)[1]
    assert not predict.judge(figure, simulated * (1 + sense * (tolerance + 0.001)), simulated)[1]


def test_difference_keeps_its_sense():
    assert predict.judge("dc_gain_db", 82.0, 80.0)[0] == pytest.approx(2.0)
    assert predict.judge("ron_ohm", 900.0, 1000.0)[0] == pytest.approx(-0.1)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "80", None, True])
def test_garbled_value_fails(value):
    with pytest.raises(predict.PredictError, match="not a number"):
        predict.judge("dc_gain_db", value, 80.0)
    with pytest.raises(predict.PredictError, match="not a number"):
        predict.judge("dc_gain_db", 80.0, value)


def test_unknown_figure_fails():
    with pytest.raises(predict.PredictError, match="no tolerance"):
        predict.judge("nosuch_mv", 1.0, 1.0)


def test_auto_zero_offset_is_held_to_one_millivolt():
    assert predict.judge("offset_mv", 0.0, -0.999)[1]
    assert not predict.judge("offset_mv", 0.0, -1.001)[1]
    assert not predict.judge("offset_mv", 0.0, 1.001)[1]


def test_relative_against_zero_fails():
    with pytest.raises(predict.PredictError, match="other than 0"):
        predict.judge("ron_ohm", 1.0, 0.0)


# SIGMA FROM PAIRS
def test_sigma_from_pairs_by_hand():
    # differences of -1 and +1 mV: their sample sigma is the root of 2, so one stage has 1 mV
    assert predict.sigma_from_pairs([-1.0, 1.0]) == pytest.approx(1.0)


def test_sigma_from_one_pair_fails():
    with pytest.raises(predict.PredictError, match="two samples"):
        predict.sigma_from_pairs([1.0])


def test_series_counts_each_sample():
    text = "seed = 1\nvq_difference_mv = 0.5\nseed = 2\nvq_difference_mv = -0.25\n"
    assert runner.series(text, ["vq_difference_mv"], 2) == {"vq_difference_mv": [0.5, -0.25]}
    with pytest.raises(runner.SimulationError, match="printed 2 times, expected 3"):
        runner.series(text, ["vq_difference_mv"], 3)
    with pytest.raises(runner.SimulationError, match="unparsed"):
        runner.series(text.replace("-0.25", "-0.2x5"), ["vq_difference_mv"], 2)


# FOLLOWER SWEEP
def _sweep(points):
    return "".join(f" {gate:.8e}  {out:.8e} \n" for gate, out in points)


def test_sweep_slope_by_hand():
    text = _sweep([(2.0, 1.4), (2.02, 1.417), (2.04, 1.434)])
    assert predict.sweep_slope(text, 2.0, 2.04) == pytest.approx(0.85)


@pytest.mark.parametrize("text, message", [
    ("", "0 points"),
    (_sweep([(2.0, 1.4), (2.04, 1.434)]), "2 points"),
    (_sweep([(2.0, 1.4), (2.02, 1.417), (2.04, 1.434)]).replace("1.417", "1.4x7"), "unparsed"),
    (_sweep([(2.0, 1.4), (2.02, 1.417), (2.04, float("nan"))]), "not finite"),
    (_sweep([(2.0, 1.4), (2.02, 1.417), (2.03, 1.4255)]), "not 2 V to 2.04 V"),
])
def test_sweep_slope_refuses_a_short_or_garbled_sweep(text, message):
    with pytest.raises(predict.PredictError, match=message):
        predict.sweep_slope(text, 2.0, 2.04)


def test_sf_gain_without_its_sweep_fails(tmp_path):
    sizing = {"pixel": {"follower": {"predicted": {"at": {"gate_v": {"tt": 2.7}}}}}}
    with pytest.raises(predict.PredictError, match="sf bench"):
        predict.sf_gain_of(tmp_path, sizing, "tt")


def test_sf_deck_needs_the_gate_voltage_of_its_corner(small_sizing):
    sized = gain_stage.load(small_sizing)
    del sized["pixel"]["follower"]["predicted"]["at"]["gate_v"]["ss_hot"]
    with pytest.raises(predict.PredictError, match="pixel.follower.predicted.at.gate_v.ss_hot"):
        predict.sf_deck(sized, "ss_hot", render.corners()["ss_hot"])


def test_sf_deck_does_not_read_the_predicted_gain(small_sizing):
    # A gain planted in the sizing must show as a miss, so the bench must not depend on it
    sized = gain_stage.load(small_sizing)
    deck = predict.sf_deck(sized, "tt", render.corners()["tt"])
    sized["pixel"]["follower"]["predicted"]["sf_gain"]["tt"] *= 1.05
    assert predict.sf_deck(sized, "tt", render.corners()["tt"]) == deck


def test_sf_bench_sweeps_the_follower(small_sizing, tmp_path):
    sized = gain_stage.load(small_sizing)
    runner.run(predict.sf_deck(sized, "tt", render.corners()["tt"]), tmp_path, "sf")
    simulated = predict.sf_gain_of(tmp_path, sized, "tt")
    assert 0.75 < simulated < 0.95
    assert predict.judge("sf_gain", simulated * 1.019, simulated)[1]
    assert not predict.judge("sf_gain", simulated * 1.021, simulated)[1]


# CDS BENCH
def test_cds_bench_does_not_read_the_predicted_gain(small_sizing):
    sized = gain_stage.load(small_sizing)
    spec, tt = specification.load(), render.corners()["tt"]
    deck = render.cds_bench(spec, sized, tt, ".", own=True)
    sized["capacitors"]["predicted"]["cds_gain"] += 0.01
    assert render.cds_bench(spec, sized, tt, ".", own=True) == deck
    assert render.cell_netlist(sized) == render.cell_netlist(gain_stage.load(small_sizing))


def test_cds_figures_without_an_output_fail(tmp_path):
    with pytest.raises(predict.PredictError, match="cds bench"):
        predict.cds_figures_of(tmp_path, specification.load())


def test_pixel_figures_without_their_sweep_fail(tmp_path):
    (tmp_path / "pixel.out").write_text("s_dark_2_sf0 = 2.1\n")
    with pytest.raises(predict.PredictError, match="pixel bench"):
        predict.pixel_figures_of(tmp_path, specification.load())


@pytest.mark.parametrize("output, message", [
    ("s_dark_1_sf0 = 2.1\n", "samples missing"),
    ("s_dark_1_sf0 = 2.1x\n", "unparsed sample"),
])
def test_cds_figures_of_a_short_or_garbled_output_fail(tmp_path, output, message):
    (tmp_path / "cds.out").write_text(output)
    with pytest.raises(predict.PredictError, match=message):
        predict.cds_figures_of(tmp_path, specification.load())


@pytest.mark.parametrize("output, message", [
    ("s_dark_2_sf0 = 2.1\n", "samples missing"),
    ("s_dark_2_sf0 = 2.1x\n", "unparsed sample"),
])
def test_pixel_figures_of_a_short_or_garbled_output_fail(tmp_path, output, message):
    (tmp_path / "pixel.out").write_text(output)
    (tmp_path / render.SWEEP_FILE).write_text(_sweep([(0.0, 0.0), (0.01, 0.0), (0.02, 0.0)]))
    with pytest.raises(predict.PredictError, match=message):
        predict.pixel_figures_of(tmp_path, specification.load())


# TABLE
def test_rows_need_every_simulation():
    with pytest.raises(predict.PredictError, match="no simulation of trip_v at tt"):
        predict.rows({("trip_v", "tt"): 0.7}, {})


def test_rows_mark_a_miss():
    table = predict.rows({("trip_v", "tt"): 0.70, ("dc_gain_db", "tt"): 80.0},
                         {("trip_v", "tt"): 0.75, ("dc_gain_db", "tt"): 81.0})
    assert [row["ok"] for row in table] == [False, True]
    assert any("MISS" in line for line in predict.format_rows(table))


def test_sizing_without_a_prediction_fails():
    with pytest.raises(predict.PredictError, match="gain_stage.predicted.dc_gain_db.tt"):
        predict.predictions({"gain_stage": {"predicted": {}}}, {"tt": None})


def test_pixel_predictions_are_held_at_every_corner(small_sizing):
    sized = gain_stage.load(small_sizing)
    corners = render.corners()
    found = predict.predictions(sized, corners)
    for name in corners:
        assert found[("cds_gain", name)] == sized["capacitors"]["predicted"]["cds_gain"]
        assert found[("sf_gain", name)] == sized["pixel"]["follower"]["predicted"]["sf_gain"][name]
        assert found[("sf_swing_v", name)] == sized["pixel"]["follower"]["predicted"]["sf_swing_v"][name]
        assert found[("step_v", name)] == sized["pixel"]["clamp"]["predicted"]["step_v"][name]
        assert found[("full_scale_fc", name)] == sized["pixel"]["photodiode"]["predicted"]["full_scale_fc"]
    del sized["pixel"]["follower"]["predicted"]["sf_gain"]["ff_cold"]
    with pytest.raises(predict.PredictError, match="pixel.follower.predicted.sf_gain.ff_cold"):
        predict.predictions(sized, corners)


# ON THE SCHEMATIC
def test_predict_runs_on_a_sizing(small_sizing, tmp_path, capsys):
    # The coarse tables of the tests need not meet the tolerances; the engine's own grid is held
    # to them by `make predict` in CI. Here the command must run, print every row and decide.
    # One corner besides tt, which the Monte Carlo always adds, keeps the test short on two cores.
    status = cli.main(["predict", "--sizing", str(small_sizing), "--runs", str(tmp_path), "--samples", "8",
                       "--corner", "ss_hot"])
    out = capsys.readouterr().out
    assert status in (0, 1)
    for figure in ("dc_gain_db", "trip_v", "input_drain_v", "source_drain_v", "ron_ohm", "tau_ns",
                   "sigma_per_update", "idd_ua", "cds_gain", "sf_gain", "offset_mv"):
        assert out.count(figure) >= 2, figure
    assert out.count("sigma_vq_mv") == 1
    assert ("predict: PASS" in out) == (status == 0)


def test_predict_names_each_missed_figure_with_its_corners(monkeypatch, capsys):
    table = predict.rows({("sigma_per_update", "tt"): 0.756, ("sigma_per_update", "ff_cold"): 0.756,
                          ("dc_gain_db", "tt"): 84.0},
                         {("sigma_per_update", "tt"): 0.499, ("sigma_per_update", "ff_cold"): 0.4999,
                          ("dc_gain_db", "tt"): 84.3})
    monkeypatch.setattr(predict, "run", lambda *arguments, **keywords: table)
    assert cli.main(["predict"]) == 1
    out = capsys.readouterr().out
    assert "predict: MISS sigma_per_update at tt, ff_cold" in out
    assert "MISS dc_gain_db" not in out
    assert "predict: FAIL: 2 of 3 predictions missed" in out


def test_predict_fails_on_an_unknown_corner(small_sizing, tmp_path, capsys):
    assert cli.main(["predict", "--sizing", str(small_sizing), "--runs", str(tmp_path), "--corner", "nokit"]) == 1
    assert "unknown corner nokit" in capsys.readouterr().out


def test_predict_fails_without_a_sizing(tmp_path, capsys):
    assert cli.main(["predict", "--sizing", str(tmp_path / "none.json"), "--runs", str(tmp_path)]) == 1
    assert "run dampix size" in capsys.readouterr().out


def test_offset_prediction_of_the_hand_stage_against_its_monte_carlo(small_tables, tmp_path):
    # A second point of the offset model, away from the sized stage: the hand-sized stage of the
    # second review (input W 4 L 4, source W 1 L 2), whose sigma the model puts near 2.4 mV.
    from dampix import sizing
    from conftest import HAND_SIZING

    hand = gain_stage.load(HAND_SIZING)
    devices, bias = gain_stage.from_sizing(hand)
    point = sizing.stage_point(small_tables, "tt", devices, bias, 1e-6, render.corners()["tt"].vdd)
    predicted = sizing.sigma_vq_mv(small_tables.mismatch, devices, point["small"]["input"]["gm"],
                                   point["small"]["source"]["gm"], 1e-6)
    (tmp_path / "dampix_gain.spice").write_text(render.gain_cell(hand))
    runner.run(predict.mc_deck(specification.load(), hand, render.corners()["tt"]), tmp_path, "mc")
    series = runner.series((tmp_path / "mc.out").read_text(), ["vq_difference_mv"], predict.SAMPLES)
    simulated = predict.sigma_from_pairs(series["vq_difference_mv"])
    assert 2.0 < predicted < 3.0
    assert predict.judge("sigma_vq_mv", predicted, simulated)[1]


def test_implied_full_scale_by_hand(small_sizing):
    sized = gain_stage.load(small_sizing)
    spec = specification.load()
    full_scale = sized["pixel"]["photodiode"]["predicted"]["full_scale_fc"]
    # the middle pixel gets half of full scale; writing 0.25 V of a 1 V span means twice the charge
    found = predict.implied_full_scale(sized, spec, {"levels_v": {cds.MIDDLE_PIXEL: 0.25}})
    assert found == pytest.approx(2 * full_scale)
    with pytest.raises(predict.PredictError, match="middle pixel"):
        predict.implied_full_scale(sized, spec, {"levels_v": {cds.MIDDLE_PIXEL: 0.0}})
