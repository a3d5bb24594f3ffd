import pytest

from dampix import spec

GOOD = spec.DEFAULT.read_text()


def write(tmp_path, text):
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


def test_default_specification_loads():
    loaded = spec.load()
    assert loaded["gain_stage"]["bias_ua"] == 1.0
    assert set(loaded) == set(spec.SCHEMA)


def test_small_positive_value_passes(tmp_path):
    assert spec.load(write(tmp_path, GOOD.replace("bias_ua = 1.0", "bias_ua = 1e-6")))


@pytest.mark.parametrize("value", ["0", "-1.0", "true", '"1.0"', "nan", "inf", "[1.0]"])
def test_bad_current_fails(tmp_path, value):
    with pytest.raises(spec.SpecError, match="gain_stage.bias_ua"):
        spec.load(write(tmp_path, GOOD.replace("bias_ua = 1.0", f"bias_ua = {value}")))


def test_current_just_past_its_bound(tmp_path):
    assert spec.load(write(tmp_path, GOOD.replace("bias_ua = 1.0", "bias_ua = 99.99")))
    with pytest.raises(spec.SpecError, match="gain_stage.bias_ua must be at most 100"):
        spec.load(write(tmp_path, GOOD.replace("bias_ua = 1.0", "bias_ua = 100.01")))


def test_misspelled_key_fails_and_names_both(tmp_path):
    with pytest.raises(spec.SpecError, match=r"unknown key gain_stage.bias_uaa.*gain_stage.bias_ua is missing"):
        spec.load(write(tmp_path, GOOD.replace("bias_ua = 1.0", "bias_uaa = 1.0")))


def test_unknown_section_fails(tmp_path):
    with pytest.raises(spec.SpecError, match=r"unknown section \[gain\]"):
        spec.load(write(tmp_path, GOOD + "\n[gain]\nbias_ua = 1.0\n"))


def test_missing_key_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="diffusion.settle_residual is missing"):
        spec.load(write(tmp_path, GOOD.replace("settle_residual = 1e-4", "")))


def test_whole_number_key_refuses_a_fraction(tmp_path):
    with pytest.raises(spec.SpecError, match="signal.bits must be a whole number"):
        spec.load(write(tmp_path, GOOD.replace("bits = 8", "bits = 8.5")))


@pytest.mark.parametrize("key, value", [("node_wiring_ff", "4.0"), ("exchange_wiring_ff", "0.3")])
def test_zero_wiring_is_allowed_and_a_negative_one_is_not(tmp_path, key, value):
    assert spec.load(write(tmp_path, GOOD.replace(f"{key} = {value}", f"{key} = 0.0")))
    with pytest.raises(spec.SpecError, match=f"capacitors.{key} must be at least 0"):
        spec.load(write(tmp_path, GOOD.replace(f"{key} = {value}", f"{key} = -0.1")))


def test_state_range_above_the_supply_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="signal.vref \\+ signal.span"):
        spec.load(write(tmp_path, GOOD.replace("span = 1.0", "span = 2.8")))


def test_nonoverlap_below_the_two_edges_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="diffusion.nonoverlap_ns must be at least 1"):
        spec.load(write(tmp_path, GOOD.replace("nonoverlap_ns = 6.0", "nonoverlap_ns = 0.99")))
    assert spec.load(write(tmp_path, GOOD.replace("nonoverlap_ns = 6.0", "nonoverlap_ns = 1.0")))


def test_nonoverlap_that_leaves_no_phase_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="diffusion.nonoverlap_ns"):
        spec.load(write(tmp_path, GOOD.replace("nonoverlap_ns = 6.0", "nonoverlap_ns = 22.5")))
    assert spec.load(write(tmp_path, GOOD.replace("nonoverlap_ns = 6.0", "nonoverlap_ns = 22.4")))


def test_missing_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="not found"):
        spec.load(tmp_path / "nothere.toml")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(spec.SpecError):
        spec.load(write(tmp_path, GOOD + "\n[gain_stage\n"))


def test_netlist_command_fails_on_bad_specification(tmp_path, capsys, hand_build):
    from dampix import cli

    bad = write(tmp_path, GOOD.replace("load_ff = 50.0", "load_ff = -50.0"))
    assert cli.main(["netlist", "--build", str(hand_build), "--spec", str(bad)]) == 1
    assert "gain_stage.load_ff" in capsys.readouterr().out


# PIXEL
def test_clamp_level_lies_between_the_span_and_the_over_range_level(tmp_path):
    for good in ("clamp_v = 1.01 ", "clamp_v = 1.19 "):
        assert spec.load(write(tmp_path, GOOD.replace("clamp_v = 1.1 ", good)))
    for bad in ("clamp_v = 1.0 ", "clamp_v = 1.2 "):
        with pytest.raises(spec.SpecError, match="pixel.clamp_v"):
            spec.load(write(tmp_path, GOOD.replace("clamp_v = 1.1 ", bad)))


def test_follower_gain_must_stay_below_one(tmp_path):
    assert spec.load(write(tmp_path, GOOD.replace("sf_min_gain = 0.75", "sf_min_gain = 0.99")))
    with pytest.raises(spec.SpecError, match="pixel.sf_min_gain must be below 1"):
        spec.load(write(tmp_path, GOOD.replace("sf_min_gain = 0.75", "sf_min_gain = 1.0")))


def test_photodiode_side_just_past_its_bounds(tmp_path):
    assert spec.load(write(tmp_path, GOOD.replace("photodiode_um = 8.0", "photodiode_um = 0.78")))
    for bad in ("0.77", "20.01"):
        with pytest.raises(spec.SpecError, match="pixel.photodiode_um"):
            spec.load(write(tmp_path, GOOD.replace("photodiode_um = 8.0", f"photodiode_um = {bad}")))


@pytest.mark.parametrize("given, good, bad", [
    ("ramp_lsb = 280", "ramp_lsb = 265", "ramp_lsb = 264"),  # the ramp must end past full scale
    ("hold_us = 2.0", "hold_us = 0.0", "hold_us = -0.1"),
])
def test_read_keys_just_past_their_bounds(tmp_path, given, good, bad):
    assert spec.load(write(tmp_path, GOOD.replace(given, good)))
    with pytest.raises(spec.SpecError, match=given.split()[0]):
        spec.load(write(tmp_path, GOOD.replace(given, bad)))
