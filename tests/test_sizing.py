import copy
import json
import math
import re

import pytest

from dampix import cli, sizing, spec as specification


@pytest.fixture(scope="module")
def default_spec():
    return specification.load()


@pytest.fixture(scope="module")
def sized(small_tables, default_spec):
    return sizing.size(default_spec, small_tables)


def changed(spec, section, key, value):
    spec = copy.deepcopy(spec)
    spec[section][key] = value
    return spec


# THE DEFAULT SPECIFICATION
def test_stage_meets_its_targets(sized, default_spec):
    predicted = sized["gain_stage"]["predicted"]
    assert predicted["sigma_vq_mv"] <= default_spec["gain_stage"]["sigma_vq_mv"] * 1.001
    assert min(predicted["dc_gain_db"].values()) >= default_spec["gain_stage"]["min_gain_db"]
    assert predicted["trip_v"]["tt"] == pytest.approx(default_spec["gain_stage"]["trip_v"], abs=0.01)


def test_sizes_are_drawable(sized):
    parts = list(sized["gain_stage"]["devices"].values()) + list(sized["gain_stage"]["bias_devices"].values())
    parts += [sized["exchange_switch"]]
    parts += [half[kind] for half in sized["autozero_switch"]["halves"].values() for kind in ("switch", "dummy")]
    for part in parts:
        for key in ("w", "l"):
            assert 0.3 <= part[key] <= sizing.FINGER_MAX
            assert abs(part[key] * 100 - round(part[key] * 100)) < 1e-6


def test_input_is_near_100_um2_and_the_source_long(sized):
    devices = sized["gain_stage"]["devices"]
    assert 80 <= devices["input"]["w"] * devices["input"]["l"] <= 100
    assert devices["source"]["l"] == sizing.FINGER_MAX


def test_every_sized_part_carries_a_prediction(sized):
    for role, part in sized["gain_stage"]["devices"].items():
        assert part["predicted"], role
    assert sized["exchange_switch"]["predicted"]["ron_ohm"]
    assert sized["autozero_switch"]["predicted"]
    assert sized["capacitors"]["predicted"]["cds_gain"] == pytest.approx(1.0, abs=1e-3)  # drawn on the grid


def test_autozero_dummy_is_half_the_switch(sized):
    for half in sized["autozero_switch"]["halves"].values():
        assert half["dummy"]["w"] == pytest.approx(half["switch"]["w"] / 2)


def test_capacitors_follow_the_ratio_with_their_parasitics(sized, default_spec):
    capacitors = sized["capacitors"]
    ratio = default_spec["diffusion"]["ce_over_cp"]
    assert capacitors["cp_ff"] + 4 * capacitors["ce_ff"] == pytest.approx(capacitors["cf_ff"], rel=1e-4)
    with_parasitics = (capacitors["ce_ff"] + capacitors["c_ex_ff"]) / (capacitors["cp_ff"] + capacitors["c_node_ff"])
    assert with_parasitics == pytest.approx(ratio, rel=1e-4)
    assert capacitors["ce_ff"] / capacitors["cp_ff"] > ratio  # C_E drawn larger against a larger node parasitic
    assert capacitors["predicted"]["alpha"] == pytest.approx(ratio / (1 + 4 * ratio), rel=2e-3)


def test_capacitors_by_hand(default_spec):
    # C_F 236 fF, ratio 0.1333, C_node 8 fF, C_Ex 0.7 fF: C_E = (0.1333 * 244 - 0.7) / 1.5332
    found = sizing.size_capacitors(default_spec, {"c_node_ff": 8.0, "c_ex_ff": 0.7})
    assert found["ce_ff"] == pytest.approx((0.1333 * 244 - 0.7) / 1.5332, abs=1e-3)
    assert found["cp_ff"] == pytest.approx(236 - 4 * found["ce_ff"], abs=1e-3)
    bare = sizing.size_capacitors(default_spec)
    assert bare["ce_ff"] / bare["cp_ff"] == pytest.approx(0.1333, rel=1e-4)


@pytest.mark.parametrize("c_node, c_ex, larger", [(9.0, 0.7, "ce"), (8.0, 0.8, "cp")])
def test_more_parasitic_moves_the_drawn_capacitance(default_spec, c_node, c_ex, larger):
    # more node parasitic draws C_E larger; more exchange-plate parasitic draws it smaller
    base = sizing.size_capacitors(default_spec, {"c_node_ff": 8.0, "c_ex_ff": 0.7})
    moved = sizing.size_capacitors(default_spec, {"c_node_ff": c_node, "c_ex_ff": c_ex})
    assert moved[f"{larger}_ff"] > base[f"{larger}_ff"]


def test_exchange_parasitic_that_leaves_no_c_e_fails(default_spec):
    with pytest.raises(sizing.SizingError, match="exchange-plate parasitic"):
        sizing.size_capacitors(default_spec, {"c_node_ff": 8.0, "c_ex_ff": 0.1333 * 244})
    assert sizing.size_capacitors(default_spec, {"c_node_ff": 8.0, "c_ex_ff": 0.1333 * 244 - 0.1})["ce_ff"] > 0


# SHARES OF THE OFFSET, BY HAND
def test_offset_shares_by_hand():
    mismatch = {model: {"a_vth_mv_um": 7.0, "a_beta_pct_um": 0.5, "sigma_dw_nm": 3.0, "sigma_dl_nm": 3.0}
                for model in (sizing.NMOS, sizing.PMOS)}
    devices = {"input": sizing.device(sizing.NMOS, 4.0, 4.0), "source": sizing.device(sizing.PMOS, 1.0, 1.0)}
    shares = sizing.vq_shares_mv(mismatch, devices, gm_n=20e-6, gm_p=5e-6, current=1e-6)
    # input: 7 / 4 = 1.75 mV; source: 7 / 1 times 5 / 20 = 1.75 mV
    assert shares["input"]["vth"] == pytest.approx(1.75)
    assert shares["source"]["vth"] == pytest.approx(1.75)
    # source current factor: 0.5 % and 0.3 % twice, through I / gm_n = 50 mV
    assert shares["source"]["beta"] == pytest.approx(50 * math.sqrt(0.005 ** 2 + 2 * 0.003 ** 2))
    total = sizing.sigma_vq_mv(mismatch, devices, 20e-6, 5e-6, 1e-6)
    assert total == pytest.approx(math.sqrt(sum(v ** 2 for part in shares.values() for v in part.values())))


# CHOICES
@pytest.mark.parametrize("found", [[(1.00, 4.0), (1.01, 2.5), (1.05, 1.0)], [(1.05, 1.0), (1.01, 2.5), (1.00, 4.0)]])
def test_narrowest_within_the_tie_in_both_orders(found):
    assert sizing.narrowest_within(found, 0.02) == 2.5


def test_narrowest_just_past_the_tie():
    assert sizing.narrowest_within([(1.0, 4.0), (1.0201, 2.5)], 0.02) == 4.0
    assert sizing.narrowest_within([(1.0, 4.0), (1.0199, 2.5)], 0.02) == 2.5


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_shortest_length_judges_the_worst_corner_in_both_orders(order):
    table = {0.5: {"tt": 75.0, "ss_hot": 69.9}, 1.0: {"tt": 72.0, "ss_hot": 70.1}}

    def gains_of(length):
        return {corner: table[length][corner] for corner in order}

    length, gains = sizing.shortest_length([1.0, 0.5], gains_of, 70.0)
    assert length == 1.0 and min(gains.values()) == 70.1


def test_shortest_length_names_the_best_when_none_reaches():
    with pytest.raises(sizing.SizingError, match=r"min_gain_db = 80.*best is 72.0 dB at tt.*1 um"):
        sizing.shortest_length([0.5, 1.0], lambda length: {"tt": 70 + 2 * length, "ss_hot": 75.0}, 80.0)


def test_shortest_length_skips_lengths_without_bias():
    assert sizing.shortest_length([0.5, 1.0], lambda length: None if length < 1 else {"tt": 71.0}, 70.0)[0] == 1.0
    with pytest.raises(sizing.SizingError, match="no length can be biased"):
        sizing.shortest_length([0.5], lambda length: None, 70.0)


# IMPOSSIBLE SPECIFICATIONS AND THEIR EDGES
def test_offset_that_no_area_reaches_fails(small_tables, default_spec):
    with pytest.raises(sizing.SizingError, match=r"gain_stage.sigma_vq_mv = 0.4 mV needs an input of [\d.]+ um2"):
        sizing.size(changed(default_spec, "gain_stage", "sigma_vq_mv", 0.4), small_tables)


def test_offset_edge_is_the_largest_input(small_tables, default_spec):
    # bisect for the least sigma that sizes, then step 1 % to each side
    low, high = 0.4, 0.8
    for _ in range(12):
        middle = (low + high) / 2
        try:
            sizing.size_gain_stage(small_tables, changed(default_spec, "gain_stage", "sigma_vq_mv", middle))
            high = middle
        except sizing.SizingError:
            low = middle
    passed = sizing.size_gain_stage(small_tables, changed(default_spec, "gain_stage", "sigma_vq_mv", high * 1.01))
    area = passed["devices"]["input"]["w"] * passed["devices"]["input"]["l"]
    # the edge is the largest input that still trips at trip_v, a little below one finger of 100 um2
    assert 90 <= area <= sizing.FINGER_MAX ** 2 + 0.5
    with pytest.raises(sizing.SizingError, match="sigma_vq_mv"):
        sizing.size_gain_stage(small_tables, changed(default_spec, "gain_stage", "sigma_vq_mv", high * 0.99))


def test_gain_that_no_length_reaches_fails_just_past_the_best(small_tables, default_spec):
    with pytest.raises(sizing.SizingError, match="min_gain_db") as error:
        sizing.size_gain_stage(small_tables, changed(default_spec, "gain_stage", "min_gain_db", 150.0))
    best = float(re.search(r"best is ([\d.]+) dB", str(error.value))[1])
    assert 80 < best < 150
    with pytest.raises(sizing.SizingError, match="min_gain_db"):
        sizing.size_gain_stage(small_tables, changed(default_spec, "gain_stage", "min_gain_db", best + 0.1))
    passed = sizing.size_gain_stage(small_tables, changed(default_spec, "gain_stage", "min_gain_db", best - 0.1))
    assert min(passed["predicted"]["dc_gain_db"].values()) >= best - 0.1


def test_trip_voltage_that_no_aspect_reaches_fails(small_tables, default_spec):
    with pytest.raises(sizing.SizingError, match="gain_stage.trip_v = 2"):
        sizing.size(changed(default_spec, "gain_stage", "trip_v", 2.0), small_tables)


def test_settling_edge_widens_the_exchange_switch(small_tables, default_spec, sized):
    capacitors = sized["capacitors"]
    least = sized["exchange_switch"]
    residual = max(least["predicted"]["settle_residual"].values())
    assert least["w"] == 0.3
    wider = sizing.size_exchange_switch(small_tables, changed(default_spec, "diffusion", "settle_residual",
                                                              residual * 0.5), capacitors["drawn"]["ce"]["ff"])
    assert wider["w"] > 0.3
    same = sizing.size_exchange_switch(small_tables, changed(default_spec, "diffusion", "settle_residual",
                                                             residual * 2), capacitors["drawn"]["ce"]["ff"])
    assert same["w"] == 0.3


def test_phase_too_short_to_settle_fails(small_tables, default_spec, sized):
    spec = changed(default_spec, "diffusion", "cycle_ns", 0.01)
    spec["diffusion"]["nonoverlap_ns"] = 0.0
    with pytest.raises(sizing.SizingError, match="diffusion.settle_residual"):
        sizing.size_exchange_switch(small_tables, spec, sized["capacitors"]["drawn"]["ce"]["ff"])


# COMMAND
def test_size_command_writes_the_sizing(small_tables_folder, tmp_path, capsys):
    out = tmp_path / "sizing.json"
    assert cli.main(["size", "--tables", str(small_tables_folder), "--out", str(out)]) == 0
    assert json.loads(out.read_text())["gain_stage"]["devices"]["input"]["model"] == "sg13_hv_nmos"
    assert "sigma of V_Q" in capsys.readouterr().out


def test_size_command_fails_on_a_bad_specification(small_tables_folder, tmp_path, capsys):
    bad = tmp_path / "spec.toml"
    bad.write_text(specification.DEFAULT.read_text().replace("bias_ua = 1.0", "bias_ua = -1.0"))
    assert cli.main(["size", "--spec", str(bad), "--tables", str(small_tables_folder),
                     "--out", str(tmp_path / "sizing.json")]) == 1
    assert "gain_stage.bias_ua" in capsys.readouterr().out
    assert not (tmp_path / "sizing.json").exists()


def test_size_command_fails_without_tables(tmp_path, capsys):
    assert cli.main(["size", "--tables", str(tmp_path / "none"), "--out", str(tmp_path / "sizing.json")]) == 1
    assert "make tables" in capsys.readouterr().out


def test_source_records_its_candidates(sized):
    candidates = sized["gain_stage"]["devices"]["source"]["predicted"]["candidates_beside_largest_input"]
    chosen = sized["gain_stage"]["devices"]["source"]["w"]
    assert chosen == sizing.narrowest_within([(entry["sigma_vq_mv"], entry["w"]) for entry in candidates], 0.02)


# PIXEL AND SOURCE FOLLOWER
def test_follower_meets_its_gain_and_swing(sized, default_spec):
    predicted = sized["pixel"]["follower"]["predicted"]
    least = default_spec["pixel"]["sf_min_gain"]
    assert min(predicted["sf_gain"].values()) >= least
    assert min(predicted["sf_gain_reset"].values()) >= least
    needed = default_spec["pixel"]["overrange_v"] / default_spec["capacitors"]["cds_gain"]
    assert predicted["sf_swing_v"]["ss_hot"] >= needed == predicted["overrange_over_gain_v"]
    assert predicted["span_over_gain_v"] == pytest.approx(1.0)


def test_follower_gain_out_of_reach_fails(small_tables, default_spec):
    with pytest.raises(sizing.SizingError, match="pixel.sf_min_gain = 0.99"):
        sizing.size_pixel(small_tables, changed(default_spec, "pixel", "sf_min_gain", 0.99))


def test_follower_is_the_least_gate_area_that_passes(small_tables, default_spec):
    pixel = sizing.size_pixel(small_tables, default_spec)
    area = pixel["follower"]["w"] * pixel["follower"]["l"]
    reached = min(pixel["follower"]["predicted"]["sf_gain"].values())
    lower = sizing.size_pixel(small_tables, changed(default_spec, "pixel", "sf_min_gain", 0.5))
    assert lower["follower"]["w"] * lower["follower"]["l"] <= area
    try:
        higher = sizing.size_pixel(small_tables, changed(default_spec, "pixel", "sf_min_gain", reached + 0.001))
    except sizing.SizingError as error:
        assert "pixel.sf_min_gain" in str(error)
    else:
        assert higher["follower"]["w"] * higher["follower"]["l"] > area


def test_sink_saturates_below_its_limit(sized):
    assert max(sized["pixel"]["sink"]["predicted"]["saturation_v"].values()) <= sizing.SINK_SATURATION_V


def test_clamp_rise_and_mismatch_fit_the_room_above_the_clamp_level(sized, default_spec):
    clamp = sized["pixel"]["clamp"]
    room = default_spec["pixel"]["overrange_v"] - default_spec["pixel"]["clamp_v"]
    used = max(clamp["predicted"]["rise_v"].values()) + 3 * clamp["predicted"]["sigma_node_mv"] / 1000
    assert used <= sizing.CLAMP_SHARE * room
    assert clamp["predicted"]["brightest_na"] == pytest.approx(10 * clamp["predicted"]["replica_na"], rel=1e-3)


def test_a_dimmer_brightest_light_takes_a_smaller_clamp(sized, small_tables, default_spec):
    clamp = sized["pixel"]["clamp"]
    dimmer = sizing.size_pixel(small_tables, changed(default_spec, "pixel", "brightest", 2.0))
    assert dimmer["clamp"]["w"] * dimmer["clamp"]["l"] < clamp["w"] * clamp["l"]
    assert max(dimmer["clamp"]["predicted"]["rise_v"].values()) == pytest.approx(0.0, abs=1e-3)


def test_clamp_step_of_a_decade_is_near_one_subthreshold_swing(small_tables):
    table = small_tables.get("sg13_hv_nmos", "tt")
    step = sizing.clamp_step(table, 10.0, 0.45, 3.3, 2.0, 10e-9, 100e-9)
    assert 0.055 < step < 0.09  # kT/q ln 10 is 60 mV at 27 C; the source carries no slope factor
    assert sizing.clamp_step(table, 10.0, 0.45, 3.3, 2.0, 10e-9, 1e-6) > 2 * step * 0.95


def test_brightest_light_out_of_reach_fails(small_tables, default_spec):
    with pytest.raises(sizing.SizingError, match="pixel.brightest = 1000"):
        sizing.size_pixel(small_tables, changed(default_spec, "pixel", "brightest", 1000.0))


def test_full_scale_charge_by_hand(sized):
    from dampix import photodiode

    diode = sized["pixel"]["photodiode"]
    predicted = diode["predicted"]
    junction = photodiode.charge(diode["w"], diode["l"], 3.3, 3.3 - predicted["full_scale_drop_v"],
                                 photodiode.kit_constants())
    expected = junction + predicted["devices_ff"] * predicted["full_scale_drop_v"]
    assert predicted["full_scale_fc"] == pytest.approx(expected, abs=0.01)
    # the follower's drop over the photodiode's is its gain
    assert 1.0 / predicted["full_scale_drop_v"] == pytest.approx(sized["pixel"]["follower"]["predicted"]["sf_gain"]["tt"],
                                                                 rel=0.03)
    assert predicted["clamp_drop_v"] > predicted["full_scale_drop_v"]


def test_pixel_parts_are_drawable(sized):
    pixel = sized["pixel"]
    parts = [pixel[role] for role in ("reset", "clamp", "follower", "sink")]
    parts += list(pixel["select"].values()) + list(pixel["left"].values())
    for part in parts:
        assert part["model"] in ("sg13_hv_nmos", "sg13_hv_pmos")
        for key in ("w", "l"):
            assert 0.3 <= part[key] <= sizing.FINGER_MAX
            assert abs(part[key] * 100 - round(part[key] * 100)) < 1e-6


def test_summary_prints_the_swing_at_ss_hot_against_the_span(sized):
    lines = "\n".join(sizing.summary(sized))
    assert re.search(r"follower swing at ss_hot: \d\.\d{3} V against span / CDS gain 1\.000 V", lines)
