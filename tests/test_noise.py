import json
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lfilter

from dampix import cds, cell, gain_stage, noise, render, runner
from dampix import spec as specification

CASES = Path(__file__).parent / "cases" / "noise"
RECORDED = CASES / "noise_tt.out"
BOLTZMANN = 1.380649e-23

TT_CAP_FF, TT_TEMP_C = 238.5, 27.0
TT_KTC_UV = 1e6 * math.sqrt(BOLTZMANN * (TT_TEMP_C + 273.15) / (TT_CAP_FF * 1e-15))
SAMPLE_SCALE = math.sqrt(2 / noise.HOLD * math.tanh(noise.HOLD / 2))  # held source, sampled at its steps


def printed(levels=None, **changes):
    """Output of a bench run that settled everywhere, as ngspice prints it. changes replace figures
    by name, None leaves a figure out; levels gives {level: (volts, noise at t1 in uV)}."""
    figures = {
        "write_in_v": 0.7, "write_out_v": 1.0, "cds_gain_ac": 1.0, "float_in_v": 0.7, "float_out_v": 1.0,
        "charge_weight": 2.1, "autozero_in_v": 0.7, "autozero_out_v": 0.7, "noise_t0_uv": 300.0,
        "ktc_temp_c": TT_TEMP_C, "ktc_uv": TT_KTC_UV, "ktc_ron_ohm": 3563.0, "ktc_cap_ff": TT_CAP_FF,
        "ktc_samples": noise.SAMPLES, "ktc_sampled_uv": TT_KTC_UV * SAMPLE_SCALE,
    }
    levels = {0: (0.5, 270.0), 1: (1.0, 280.0), 2: (1.5, 275.0)} if levels is None else levels
    for k, (volts, uv) in levels.items():
        figures |= {f"level_{k}_v": volts, f"level_{k}_in_v": 0.7, f"level_{k}_out_v": volts, f"noise_t1_{k}_uv": uv}
    figures |= changes
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", " Reference value :  1.00000e+03"]
    lines += [f"{name} = {value:e}" if isinstance(value, (int, float)) else f"{name} = {value}"
              for name, value in figures.items() if value is not None]
    return "\n".join(lines) + "\n"


# SWITCH STATES
def test_write_closes_the_loop_through_the_node_switch():
    state = noise._state("write")
    k = noise.PIXEL
    assert state[f"wr{k}"] == 1 and state[f"wr{k}_b"] == 0
    assert state["az"] == 0 and state["az_b"] == 1
    assert state[f"ref{k}"] == 0 and state[f"rd{k}"] == 1 and state[f"pl{k}"] == 1


def test_autozero_closes_the_stage_on_itself_with_the_node_on_vref():
    state = noise._state("autozero")
    k = noise.PIXEL
    assert state["az"] == 1 and state["az_b"] == 0
    assert state[f"ref{k}"] == 1 and state[f"rd{k}"] == 1
    assert state[f"wr{k}"] == 0 and state[f"pl{k}"] == 0


def test_float_leaves_the_input_floating_with_the_node_on_vref():
    state = noise._state("float")
    k = noise.PIXEL
    assert state["az"] == 0 and state[f"wr{k}"] == 0
    assert state[f"ref{k}"] == 1 and state[f"rd{k}"] == 1 and state[f"pl{k}"] == 1


@pytest.mark.parametrize("name", noise.STATES)
def test_every_state_drives_every_control_line_once(name):
    state = noise._state(name)
    assert list(state) == cell.CONTROL
    assert set(state.values()) <= {0, 1}
    assert state["cds"] == 1 and state["cds_b"] == 0 and state["rst_b"] == 1
    assert state["phi1"] == 1 and state["phi2"] == 0
    for k in cell.PIXELS:
        assert state[f"sel{k}"] == int(k == noise.PIXEL) and state[f"sel{k}_b"] == int(k != noise.PIXEL)
        if k != noise.PIXEL:
            assert state[f"ref{k}"] == state[f"wr{k}"] == state[f"rd{k}"] == state[f"pl{k}"] == 0
            assert state[f"wr{k}_b"] == 1


def test_changes_walk_through_every_state_and_back():
    first, changes, back = noise.states()
    now = dict(first)
    assert now == noise._state(noise.STATES[0])
    for name in noise.STATES[1:]:
        now |= dict(changes[name])
        assert now == noise._state(name)
    now |= dict(back)
    assert now == noise._state(noise.STATES[0])


# BENCH
@pytest.fixture(scope="module")
def sized(small_sizing):
    return json.loads(small_sizing.read_text())


@pytest.fixture(scope="module")
def deck(sized):
    return noise.noise_bench(specification.load(), sized, render.corners()["tt"], "../cells", own=False)


def test_deck_opens_with_its_title_and_holds_one_cell(deck):
    assert deck.splitlines()[0].startswith("dampix noise bench: ")
    assert len(re.findall(r"(?m)^X\w+ .* dampix_cell$", deck)) == 1
    assert re.search(r"(?m)^Vidd_dut avdd avdd_dut 0$", deck)
    assert ".lib" not in deck and ".include ../cells/dampix_cell.spice" in deck


def test_every_control_port_is_a_line_that_control_turns(deck):
    driven = dict(re.findall(r"(?m)^E(\w+) \1 0 on 0 ([01])$", deck))
    assert set(driven) == set(cell.CONTROL)
    turned = set(re.findall(r"(?m)^alter e(\w+) gain=[01]$", deck))
    assert turned <= set(cell.CONTROL) and {"az", f"wr{noise.PIXEL}", f"pl{noise.PIXEL}"} <= turned


def test_the_cell_plate_rail_is_the_input_dc_path(deck):
    nets = re.search(r"(?m)^Xdut (.*) dampix_cell$", deck)[1].split()
    assert nets[cell.ports().index("vpl")] == "vpl_dut"
    assert re.search(r"(?m)^Lhold shift vpl_dut 1e\+09$", deck)
    assert len(re.findall(r"(?m)^Lpd\d pd\d reset 1e\+09$", deck)) == 4


def test_noise_is_integrated_from_the_cds_window_to_1_ghz(deck):
    found = re.findall(r"(?m)^noise v\(.*\) ilight dec 20 (\S+) (\S+)$", deck)
    limits = {(float(low), float(high)) for low, high in found}
    assert len(limits) == 1
    low, high = limits.pop()
    assert low == pytest.approx(1 / (math.pi ** 2 * (cds.T1 - cds.T0) * 1e-9), rel=1e-5)
    assert high == 1e9
    assert len(re.findall(r"(?m)^noise ", deck)) == 1 + len(noise.LEVELS) + 1


def test_node_group_weights_split_c_f(deck, sized):
    weights = [float(value) for value in re.findall(r"(?m)^Egroup_\w+ group_\w+ \S+ \S+ 0 (\S+)$", deck)]
    assert len(weights) == 5
    assert sum(weights) == pytest.approx(1, abs=1e-5)
    drawn = sized["capacitors"]["drawn"]
    assert weights[0] / weights[1] == pytest.approx(drawn["cp"]["ff"] / drawn["ce"]["ff"], rel=1e-4)


def test_own_runs_seed_the_transient_and_signoff_decks_leave_it_to_signoff(deck, sized):
    own = noise.noise_bench(specification.load(), sized, render.corners()["tt"], "../cells", own=True)
    control = own[own.index(".control"):]
    assert "set num_threads=1" in control
    assert control.index(f"setseed {noise.SEED}") < control.index("tran ")
    assert "setseed" not in deck  # signoff refuses a deck that seeds itself
    assert "trrandom(" in deck and "trnoise(" not in deck


def test_sizing_without_the_node_switch_fails(sized):
    broken = json.loads(json.dumps(sized))
    del broken["cell_switches"]["node_output"]
    with pytest.raises(gain_stage.SizingFileError, match="node_output"):
        noise.noise_bench(specification.load(), broken, render.corners()["tt"], "../cells", own=False)


def test_sizing_with_a_garbled_capacitor_fails(sized):
    broken = json.loads(json.dumps(sized))
    broken["capacitors"]["drawn"]["ce"]["ff"] = "20.7"
    with pytest.raises(gain_stage.SizingFileError, match="C_E"):
        noise.noise_bench(specification.load(), broken, render.corners()["tt"], "../cells", own=False)


# MEASUREMENT
def test_recorded_run_at_tt():
    found = noise.figures(RECORDED.read_text())
    assert found["noise_t0_uv"] == pytest.approx(350.49, abs=0.01)
    assert found["noise_t1_uv"] == pytest.approx(275.73, abs=0.01)
    assert found["noise_level_v"] == 1.0
    assert found["input_noise_uv"] == pytest.approx(math.hypot(350.4898, 275.7288) / 0.9994064, rel=1e-6)
    assert found["ktc_ratio"] == pytest.approx(1.001, abs=0.001)
    assert found["ktc_hand_uv"] == pytest.approx(131.81, abs=0.01)


def test_input_noise_adds_the_two_samples_and_divides_by_the_gain():
    levels = {0: (0.5, 100.0), 1: (1.0, 400.0), 2: (1.5, 200.0)}
    found = noise.figures(printed(noise_t0_uv=300.0, cds_gain_ac=0.5, levels=levels))
    assert found["input_noise_uv"] == pytest.approx(1000.0)


@pytest.mark.parametrize("first, second", [(280.0, 290.0), (290.0, 280.0)])
def test_the_greatest_level_counts_in_either_order(first, second):
    found = noise.figures(printed(levels={0: (0.5, first), 1: (1.0, 100.0), 2: (1.5, second)}))
    assert found["noise_t1_uv"] == 290.0
    assert found["noise_level_v"] == (1.5 if second > first else 0.5)


@pytest.mark.parametrize("per_level, expected", [({0: 1.0, 1: 2.0}, (1, 2.0)), ({0: 2.0, 1: 1.0}, (0, 2.0))])
def test_greatest_in_both_orders(per_level, expected):
    assert noise.greatest(per_level) == expected


def test_greatest_of_nothing_fails():
    with pytest.raises(noise.NoiseError, match="nothing"):
        noise.greatest({})


@pytest.mark.parametrize("sense", [1, -1])
def test_ktc_ratio_just_inside_its_tolerance_passes(sense):
    scale = 1 + sense * (noise.RATIO_TOLERANCE - 0.001)
    found = noise.figures(printed(ktc_sampled_uv=TT_KTC_UV * SAMPLE_SCALE * scale))
    assert found["ktc_ratio"] == pytest.approx(scale)


@pytest.mark.parametrize("sense", [1, -1])
def test_ktc_ratio_just_past_its_tolerance_fails(sense):
    scale = 1 + sense * (noise.RATIO_TOLERANCE + 0.001)
    with pytest.raises(noise.NoiseError, match="ktc_ratio"):
        noise.figures(printed(ktc_sampled_uv=TT_KTC_UV * SAMPLE_SCALE * scale))


@pytest.mark.parametrize("sense", [1, -1])
def test_ktc_against_hand_just_inside_its_tolerance_passes(sense):
    scale = 1 + sense * (noise.HAND_TOLERANCE - 0.001)
    found = noise.figures(printed(ktc_uv=TT_KTC_UV * scale, ktc_sampled_uv=TT_KTC_UV * scale * SAMPLE_SCALE))
    assert found["ktc_hand_ratio"] == pytest.approx(scale)


@pytest.mark.parametrize("sense", [1, -1])
def test_ktc_against_hand_just_past_its_tolerance_fails(sense):
    scale = 1 + sense * (noise.HAND_TOLERANCE + 0.001)
    with pytest.raises(noise.NoiseError, match="kT/C"):
        noise.figures(printed(ktc_uv=TT_KTC_UV * scale, ktc_sampled_uv=TT_KTC_UV * scale * SAMPLE_SCALE))


@pytest.mark.parametrize("name", ["write_out_v", "float_out_v", "level_2_out_v"])
@pytest.mark.parametrize("sense", [1, -1])
def test_stage_output_just_inside_its_state_passes(name, sense):
    target = 1.5 if name.startswith("level_2") else 1.0
    noise.figures(printed(**{name: target + sense * (noise.LEVEL_TOLERANCE_V - 0.001)}))


@pytest.mark.parametrize("name", ["write_out_v", "float_out_v", "level_2_out_v"])
@pytest.mark.parametrize("sense", [1, -1])
def test_stage_output_just_off_its_state_fails(name, sense):
    target = 1.5 if name.startswith("level_2") else 1.0
    with pytest.raises(noise.NoiseError, match="cmp sits"):
        noise.figures(printed(**{name: target + sense * (noise.LEVEL_TOLERANCE_V + 0.001)}))


@pytest.mark.parametrize("name", ["write_in_v", "float_in_v", "level_0_in_v"])
def test_stage_input_at_the_ends_of_its_range_passes(name):
    low, high = noise.INPUT_RANGE_V
    noise.figures(printed(**{name: low}))
    noise.figures(printed(**{name: high}))


@pytest.mark.parametrize("name", ["write_in_v", "float_in_v", "level_0_in_v"])
@pytest.mark.parametrize("value", [noise.INPUT_RANGE_V[0] - 0.001, noise.INPUT_RANGE_V[1] + 0.001, -0.88])
def test_stage_input_out_of_range_fails(name, value):
    with pytest.raises(noise.NoiseError, match="stage input"):
        noise.figures(printed(**{name: value}))


@pytest.mark.parametrize("sense", [1, -1])
def test_autozero_step_just_inside_passes_and_just_past_fails(sense):
    noise.figures(printed(autozero_out_v=0.7 + sense * (noise.AUTOZERO_TOLERANCE_V - 0.0001)))
    with pytest.raises(noise.NoiseError, match="auto-zero"):
        noise.figures(printed(autozero_out_v=0.7 + sense * (noise.AUTOZERO_TOLERANCE_V + 0.0001)))


@pytest.mark.parametrize("changes", [
    {"noise_t0_uv": 0.0}, {"noise_t0_uv": -300.0}, {"cds_gain_ac": 0.0}, {"cds_gain_ac": -1.0},
    {"charge_weight": 0.0}, {"ktc_uv": 0.0}, {"ktc_sampled_uv": 0.0}, {"ktc_ron_ohm": -1.0},
])
def test_a_figure_that_is_not_positive_fails(changes):
    with pytest.raises(noise.NoiseError, match="positive"):
        noise.figures(printed(**changes))


def test_noise_at_t1_of_zero_fails():
    with pytest.raises(noise.NoiseError, match="noise_t1_1_uv"):
        noise.figures(printed(levels={0: (0.5, 280.0), 1: (1.0, 0.0), 2: (1.5, 280.0)}))


@pytest.mark.parametrize("count", [noise.SAMPLES - 1, 0])
def test_a_short_transient_fails(count):
    with pytest.raises(noise.NoiseError, match="samples"):
        noise.figures(printed(ktc_samples=count))


@pytest.mark.parametrize("name", noise.SINGLE)
def test_a_missing_figure_fails(name):
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.read(printed(**{name: None}))


@pytest.mark.parametrize("name", ["level_1_v", "level_1_in_v", "level_1_out_v", "noise_t1_1_uv"])
def test_a_level_without_one_of_its_figures_fails(name):
    with pytest.raises(noise.NoiseError, match="level 1 lacks"):
        noise.read(printed(**{name: None}))


@pytest.mark.parametrize("levels", [{}, {0: (0.5, 270.0), 1: (1.0, 280.0)}, {0: (0.5, 270.0), 2: (1.5, 275.0)},
                                    {0: (0.5, 270.0), 1: (1.0, 280.0), 2: (1.5, 275.0), 3: (2.0, 290.0)}])
def test_output_without_exactly_its_levels_fails(levels):
    with pytest.raises(noise.NoiseError, match="levels"):
        noise.read(printed(levels=levels))


@pytest.mark.parametrize("value, message", [("nan", "not finite"), ("inf", "not finite"), ("-", "unparsed"),
                                            ("3.5e+02 from=1", "unparsed")])
def test_a_garbled_figure_fails(value, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.read(printed(noise_t0_uv=value))


def test_a_figure_printed_twice_fails():
    with pytest.raises(noise.NoiseError, match="twice"):
        noise.read(printed() + "noise_t0_uv = 3.1e+02\n")


def test_empty_output_fails():
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.figures("")


def test_report_prints_the_judged_figure_first():
    lines = noise.report(noise.figures(RECORDED.read_text()))
    assert re.fullmatch(r"input_noise_uv = 446\.2\d*", lines[0])
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in lines if not line.startswith("*"))


# KT/C ARITHMETIC
def test_hand_ktc_by_hand():
    assert noise.hand_ktc_uv(236.0, 27.0) == pytest.approx(132.51, abs=0.01)
    assert noise.hand_ktc_uv(236.0, -40.0) == pytest.approx(116.79, abs=0.01)


@pytest.mark.parametrize("cap, temp", [(0.0, 27.0), (-236.0, 27.0), (236.0, -273.15), ("236", 27.0),
                                       (236.0, float("nan")), (True, 27.0)])
def test_hand_ktc_of_garbage_fails(cap, temp):
    with pytest.raises(noise.NoiseError):
        noise.hand_ktc_uv(cap, temp)


def test_hold_correction_of_a_short_hold_tends_to_one():
    assert noise.hold_correction(1e-3) == pytest.approx(1 - 1e-6 / 12, abs=1e-9)
    assert noise.hold_correction(0.5) == pytest.approx(0.97967, abs=1e-5)


def test_hold_correction_matches_a_simulated_held_source():
    rng = np.random.default_rng(5)
    hold = 0.5
    decay = math.exp(-hold)
    held = rng.standard_normal(400_000)
    sampled = lfilter([0, 1 - decay], [1, -decay], held)[1000:]
    continuous = hold / 2  # variance of the lowpass from a white source of the same density
    assert sampled.var() / continuous == pytest.approx(noise.hold_correction(hold), rel=0.01)


@pytest.mark.parametrize("hold", [0.0, -0.5, float("nan"), "0.5", None])
def test_hold_correction_of_garbage_fails(hold):
    with pytest.raises(noise.NoiseError):
        noise.hold_correction(hold)


# BENCH RUNS
@pytest.fixture(scope="module")
def runs(sized, tmp_path_factory):
    """Figures of the bench at tt and ss_hot on the coarse sizing, two runs at once."""
    folder = tmp_path_factory.mktemp("noise")
    (folder / "cells").mkdir()
    (folder / "cells" / "dampix_cell.spice").write_text(render.cell_netlist(sized))
    jobs = []
    for corner in ("tt", "ss_hot"):
        text = noise.noise_bench(specification.load(), sized, render.corners()[corner], str(folder / "cells"), own=True)
        jobs.append((text, folder / corner, "noise"))
    runner.run_many(jobs, workers=2)
    return {corner: noise.figures((folder / corner / "noise.out").read_text()) for corner in ("tt", "ss_hot")}


def test_ktc_of_the_sampling_capacitors_is_kt_over_c_at_tt(runs):
    found = runs["tt"]
    assert found["ktc_uv"] == pytest.approx(found["ktc_hand_uv"], rel=0.02)
    assert found["ktc_ratio"] == pytest.approx(1, abs=noise.RATIO_TOLERANCE)


def test_input_noise_within_the_stretch_limit_at_tt(runs):
    assert runs["tt"]["input_noise_uv"] < 500


def test_input_noise_within_the_stretch_limit_at_ss_hot(runs):
    assert runs["ss_hot"]["input_noise_uv"] < 500
