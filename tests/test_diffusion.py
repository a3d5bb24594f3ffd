import math
from pathlib import Path

import numpy as np
import pytest

from dampix import cli, diffusion, render
from dampix import network as nw
from dampix import spec as specification

CASES = Path(__file__).parent / "cases" / "diffusion"
RATIO = 7.5
ALPHA = 1 / (RATIO + 4)


def ideal_samples(rows, cols, cycles, orientation="columns", alpha=ALPHA, low=0.5, high=1.5):
    """Cycle-end samples of the ideal mirror network after a step, sample 0 the written step."""
    image = nw.step(rows, cols, orientation, low, high)
    trace = nw.Network.ideal(rows, cols, alpha).run(image, nw.updates_for(cycles))
    return np.concatenate([image[np.newaxis], nw.cycle_ends(trace)])


def sample_lines(tag, samples):
    return [f"s_{tag}_{k}_{row}_{col}     =  {value:.12e}" for (k, row, col), value in np.ndenumerate(samples)]


def bench_output(samples, step="1.0"):
    """Text as the diffusion bench prints it: step_v, then the samples of each orientation."""
    lines = ["No. of Data Rows : 1943"]
    if step is not None:
        lines.append(f"step_v = {step}")
    for tag, found in samples.items():
        lines += ["idd_0_0_" + tag + "     =  9.968325e-07 from=  1.600000e-07 to=  1.060100e-06",
                  "idd_ua = 9.968325e-01"]
        lines += sample_lines(tag, found)
    return "\n".join(lines) + "\n"


def impulse_samples(rows=4, cols=4, centre=(1, 1), background=0.474, neighbours=(0.1, 0.1, 0.1, 0.1),
                    centre_weight=0.75):
    before = np.full((rows, cols), background)
    before[centre] += 1.0
    after = np.full((rows, cols), background)
    after[centre] += centre_weight
    for (row_step, col_step), weight in zip(nw.OFFSETS, neighbours):
        after[centre[0] + row_step, centre[1] + col_step] += weight
    return np.stack([before, after])


def times_of(source):
    body = source.removeprefix("pwl(").removesuffix(")").split()
    return [float(word.removesuffix("n")) for word in body[::2]]


def increasing(times):
    return all(later > earlier for earlier, later in zip(times, times[1:]))


# TIMING

def test_phase_is_half_a_cycle_less_the_gap():
    timing = diffusion.Timing(90.0, 6.0, 10)
    assert timing.phase == pytest.approx(39.0)
    assert diffusion.Timing.of({"diffusion": {"cycle_ns": 90.0, "nonoverlap_ns": 6.0, "cycles": 10}}).phase == 39.0


def test_phases_begin_with_phi2():
    found = diffusion.Timing(90.0, 6.0, 2).phases(160.0)
    assert found["phi2"] == [(160.0, 199.0), (250.0, 289.0)]
    assert found["phi1"] == [(205.0, 244.0), (295.0, 334.0)]
    assert diffusion.Timing(90.0, 6.0, 2).phases(160.0, 1)["phi2"] == [(160.0, 199.0)]


def test_samples_sit_in_the_middle_of_each_gap():
    assert diffusion.Timing(90.0, 6.0, 3).samples(160.0) == [157.0, 247.0, 337.0, 427.0]


def test_first_write_starts_from_the_operating_point():
    timing = diffusion.Timing(90.0, 6.0, 10)
    assert timing.write(0.0) == (0.0, 150.0, 160.0)
    assert timing.write(1060.0) == (1062.0, 1212.0, 1222.0)


def test_a_shorter_write_moves_only_the_reference_off_and_the_first_phase():
    timing = diffusion.Timing(90.0, 6.0, 10, write_ns=75.0)
    assert timing.write(0.0) == (0.0, 75.0, 85.0)
    assert diffusion.diffusion_schedule(timing)["rows"]["reference"] == (987.0, 1062.0)


@pytest.mark.parametrize("write, fits", [(2 * diffusion.EDGE_NS, True), (2 * diffusion.EDGE_NS - 0.01, False)])
def test_a_write_just_inside_and_just_past_its_two_edges(write, fits):
    if fits:
        assert diffusion.Timing(90.0, 6.0, 1, write_ns=write).write_ns == write
    else:
        with pytest.raises(diffusion.MeasureError, match="shorter than its two edges"):
            diffusion.Timing(90.0, 6.0, 1, write_ns=write)


@pytest.mark.parametrize("write", ["75", float("nan"), None])
def test_a_garbled_write_is_named(write):
    with pytest.raises(diffusion.MeasureError, match="write_ns"):
        diffusion.Timing(90.0, 6.0, 1, write_ns=write)


@pytest.mark.parametrize("cycle, gap", [(90.0, 1.0), (4.002, 1.0)])
def test_timing_at_its_limits_passes(cycle, gap):
    timing = diffusion.Timing(cycle, gap, 1)
    assert timing.phase > 2 * diffusion.EDGE_NS
    assert timing.gap >= 2 * diffusion.EDGE_NS


@pytest.mark.parametrize("cycle, gap", [
    (90.0, 0.999),  # gap shorter than a fall and a rise
    (4.0, 1.0),  # phase exactly one rise and one fall
    (6.0, 2.5),  # no phase at all
    (90.0, -6.0),
])
def test_timing_without_room_for_the_edges_fails(cycle, gap):
    with pytest.raises(diffusion.MeasureError, match="no room for the edges"):
        diffusion.Timing(cycle, gap, 1)


@pytest.mark.parametrize("cycles", [1, 1000])
def test_cycle_count_at_its_limits_passes(cycles):
    assert diffusion.Timing(90.0, 6.0, cycles).cycles == cycles


@pytest.mark.parametrize("cycle, gap, cycles, name", [
    (90.0, 6.0, 0, "cycles"),
    (90.0, 6.0, 1001, "cycles"),
    (90.0, 6.0, 10.0, "cycles"),
    (90.0, 6.0, True, "cycles"),
    ("90", 6.0, 10, "cycle_ns"),
    (float("nan"), 6.0, 10, "cycle_ns"),
    (90.0, float("inf"), 10, "nonoverlap_ns"),
])
def test_garbled_timing_is_named(cycle, gap, cycles, name):
    with pytest.raises(diffusion.MeasureError, match=name):
        diffusion.Timing(cycle, gap, cycles)


# SCHEDULES

def test_diffusion_schedule_puts_rows_after_columns():
    found = diffusion.diffusion_schedule(diffusion.Timing(90.0, 6.0, 10))
    columns, rows = found["columns"], found["rows"]
    assert (columns["start"], columns["reference"], columns["begin"], columns["end"]) == (0.0, (0.0, 150.0), 160.0,
                                                                                          1060.0)
    assert columns["write_phi1"] == (0.0, 154.0)
    assert (rows["start"], rows["reference"], rows["begin"], rows["end"]) == (1060.0, (1062.0, 1212.0), 1222.0,
                                                                              2122.0)
    assert len(rows["samples"]) == 11
    assert rows["samples"][0] == 1219.0 and rows["samples"][-1] == 2119.0


@pytest.mark.parametrize("cycle, gap, cycles", [(90.0, 6.0, 10), (4.002, 1.0, 3), (200.0, 20.0, 1)])
def test_diffusion_samples_fall_between_phases(cycle, gap, cycles):
    schedule = diffusion.diffusion_schedule(diffusion.Timing(cycle, gap, cycles))
    windows = []
    for orientation in diffusion.ORIENTATIONS:
        phases = schedule[orientation]["phases"]
        windows += [schedule[orientation]["write_phi1"]] + phases["phi1"] + phases["phi2"]
    windows.sort()
    for (_, fall), (rise, _) in zip(windows, windows[1:]):
        assert rise - fall >= gap - 1e-9
    for orientation in diffusion.ORIENTATIONS:
        for time in schedule[orientation]["samples"]:
            assert all(time <= rise - gap / 2 + 1e-9 or time >= fall + gap / 2 - 1e-9 for rise, fall in windows)
        assert schedule[orientation]["samples"][-1] < schedule[orientation]["end"]


def test_control_lines_of_the_diffusion_bench_build():
    schedule = diffusion.diffusion_schedule(diffusion.Timing(90.0, 6.0, 10))
    phi1 = [schedule[orientation]["write_phi1"] for orientation in diffusion.ORIENTATIONS]
    phi2 = []
    for orientation in diffusion.ORIENTATIONS:
        phi1 += schedule[orientation]["phases"]["phi1"]
        phi2 += schedule[orientation]["phases"]["phi2"]
    for windows in (phi1, phi2):
        assert increasing(times_of(diffusion.pwl(windows, "{vdd}")))


def test_kernel_schedule_by_hand():
    found = diffusion.kernel_schedule(diffusion.Timing(90.0, 6.0, 10))
    assert found["reference"] == (0.0, 150.0)
    assert found["impulse_line"] == 150.5
    assert found["impulse_reference"] == (0.0, 302.0)
    assert found["write_phi1"] == (0.0, 306.0)
    assert found["phi2"] == [(312.0, 351.0)]
    assert found["samples"] == [309.0, 354.0]
    assert found["end"] == 357.0


def test_impulse_line_steps_while_only_the_impulse_switch_is_on():
    found = diffusion.kernel_schedule(diffusion.Timing(90.0, 6.0, 10))
    line_settled = found["impulse_line"] + 1.0  # edge of steps()
    assert found["reference"][1] < found["impulse_line"]
    assert line_settled < found["impulse_reference"][1] < found["write_phi1"][1] < found["samples"][0]
    assert found["phi2"][0][1] < found["samples"][1] < found["end"]


# CONTROL SOURCES

def test_pwl_by_hand():
    assert diffusion.pwl([(10, 50)], 3.3) == "pwl(0n 0 10n 0 10.5n 3.3 49.5n 3.3 50n 0)"
    assert diffusion.pwl([(60, 80), (10, 50)], 1) == diffusion.pwl([(10, 50), (60, 80)], 1)


def test_pwl_window_at_zero_is_high_from_the_operating_point():
    assert diffusion.pwl([(0, 150)], "{vdd}") == "pwl(0n {vdd} 149.5n {vdd} 150n 0)"


@pytest.mark.parametrize("windows", [[(10, 50), (50.5, 80)], [(0.5, 10)], [(0, 10), (10.5, 20)]])
def test_pwl_windows_one_edge_apart_pass(windows):
    assert increasing(times_of(diffusion.pwl(windows, 1)))


@pytest.mark.parametrize("windows", [[(10, 50), (50.4, 80)], [(0.4, 10)], [(-1, 10)], [(0, 10), (0, 20)],
                                     [(10, 50), (20, 30)]])
def test_pwl_overlapping_windows_fail(windows):
    with pytest.raises(diffusion.MeasureError, match="overlap"):
        diffusion.pwl(windows, 1)


def test_pwl_window_longer_than_its_edges_passes():
    assert increasing(times_of(diffusion.pwl([(10, 11.1)], 1)))


@pytest.mark.parametrize("windows", [[(10, 10.9)], [(0, 0.4)], [(20, 10)]])
def test_pwl_window_shorter_than_its_edges_fails(windows):
    with pytest.raises(diffusion.MeasureError):
        diffusion.pwl(windows, 1)


def test_steps_must_start_at_zero():
    with pytest.raises(diffusion.MeasureError, match="from 0"):
        diffusion.steps([(5.0, 0.5), (100.0, 1.5)])


def test_steps_by_hand():
    assert diffusion.steps([(0.0, 0.5), (1060.0, 1.5)]) == "pwl(0n 0.5 1060n 0.5 1061n 1.5)"
    assert diffusion.steps([(0.0, 0.5)]) == "pwl(0n 0.5)"


@pytest.mark.parametrize("levels", [[], [(0.0, 0.5), (10.0, 1.5), (10.5, 0.5)], [(0.0, 0.5), (20.0, 1.5), (10.0, 0.5)]])
def test_steps_out_of_order_fail(levels):
    with pytest.raises(diffusion.MeasureError):
        diffusion.steps(levels)


# READING

def test_samples_are_read_among_other_lines():
    text = "\n".join([
        "v_0_0                                      0.5",
        "idd_ua = 9.968325e-01",
        "s_rows_0_0_0     =  9.0",
        "s_columns_0_0_0     =  4.740146e-01",
        "s_columns_0_0_1     =  1.483398e+00",
        "  s_columns_1_0_0 = 0.5",
        "s_columns_1_0_1 = 1.25",
        "Note: Simulation executed from .control section",
    ])
    found = diffusion.read_samples(text, "columns", 1, 2, 2)
    assert found.tolist() == [[[0.4740146, 1.483398]], [[0.5, 1.25]]]


def test_samples_of_the_tt_bench_are_read():
    found = diffusion.read_samples((CASES / "diffusion_tt.out").read_text(), "rows", 4, 4, 3)
    assert found.shape == (3, 4, 4)
    assert found[0, 3, 0] == 1.483399
    assert found[2, 1, 2] == 0.713245


GOOD = sample_lines("columns", np.arange(8, dtype=float).reshape(2, 2, 2) / 10)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:5] + lines[6:], "1 samples of columns missing, the first s_columns_1_0_1"),
    (lambda lines: [], "8 samples of columns missing"),
    (lambda lines: lines + [lines[3]], "printed twice"),
    (lambda lines: lines + ["s_columns_0_0_0 = 0.25"], "s_columns_0_0_0 printed twice"),
    (lambda lines: lines[1:] + ["s_columns_0_0_0 = abc"], "unparsed"),
    (lambda lines: lines[1:] + ["s_columns_0_0_0 = nan"], "finite"),
    (lambda lines: lines[1:] + ["s_columns_0_0_0 = -inf"], "finite"),
    (lambda lines: lines + ["s_columns_2_0_0 = 0.5"], "outside"),
    (lambda lines: lines + ["s_columns_0_2_0 = 0.5"], "outside"),
    (lambda lines: lines + ["s_columns_0_0_2 = 0.5"], "outside"),
    (lambda lines: lines[1:] + ["s_columns_0_0_0 = 0.5 junk"], "unparsed"),
    (lambda lines: lines[1:] + ["S_COLUMNS_0_0_0 = 0.5", "s_columns_0_0_0 = 0.5"], "printed twice"),
])
def test_garbled_samples_fail(change, message):
    assert diffusion.read_samples("\n".join(GOOD), "columns", 2, 2, 2).shape == (2, 2, 2)
    with pytest.raises(diffusion.MeasureError, match=message):
        diffusion.read_samples("\n".join(change(list(GOOD))), "columns", 2, 2, 2)


def test_figure_is_read_once():
    text = "step_v = 1.0\nstep_v_max = 2.0\nidd_ua = 1.0\nidd_ua = 2.0\n"
    assert diffusion.read_figure(text, "step_v") == 1.0


@pytest.mark.parametrize("text, message", [
    ("step_v = 1.0\nstep_v = 1.0\n", "printed 2 times"),
    ("idd_ua = 1.0\n", "printed 0 times"),
    ("step_v = abc\n", "unparsed"),
    ("step_v = nan\n", "not finite"),
    ("step_v = 1.0 V\n", "unparsed"),
])
def test_garbled_figure_fails(text, message):
    with pytest.raises(diffusion.MeasureError, match=message):
        diffusion.read_figure(text, "step_v")


# NODE ERROR

def test_ideal_samples_read_no_error():
    percent, *_ = diffusion.node_error(ideal_samples(4, 4, 10), ALPHA, 1.0)
    assert percent == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("move", [0.005, -0.005])
def test_node_moved_by_5_mv_reads_half_a_percent(move):
    samples = ideal_samples(4, 4, 10)
    samples[3, 1, 2] += move
    assert diffusion.node_error(samples, ALPHA, 1.0) == (pytest.approx(0.5), 3, 1, 2)
    assert diffusion.node_error(samples, ALPHA, 0.5)[0] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [0, 1])
def test_node_error_picks_the_largest_node(order):
    places = [(2, 0, 3), (10, 3, 1)]
    if order:
        places.reverse()
    samples = ideal_samples(4, 4, 10, "rows")
    samples[places[0]] += 0.003
    samples[places[1]] -= 0.005
    assert diffusion.node_error(samples, ALPHA, 1.0) == (pytest.approx(0.5), *places[1])


def test_node_error_follows_the_model_alpha():
    samples = ideal_samples(4, 4, 3, alpha=0.1)
    assert diffusion.node_error(samples, 0.1, 1.0)[0] == pytest.approx(0.0, abs=1e-9)
    assert diffusion.node_error(samples, ALPHA, 1.0)[0] > 0.1


def test_single_cycle_passes():
    assert diffusion.node_error(ideal_samples(2, 2, 1), ALPHA, 1.0)[0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("samples, alpha, step, message", [
    (np.zeros((1, 2, 2)), ALPHA, 1.0, "samples"),
    (np.zeros((3, 2)), ALPHA, 1.0, "samples"),
    (np.full((2, 2, 2), np.nan), ALPHA, 1.0, "samples"),
    (np.zeros((2, 2, 2)), ALPHA, 0.0, "step"),
    (np.zeros((2, 2, 2)), ALPHA, -1.0, "step"),
    (np.zeros((2, 2, 2)), ALPHA, float("nan"), "step"),
    (np.zeros((2, 2, 2)), 0.25, 1.0, "alpha"),
    (np.zeros((2, 2, 2)), 0.0, 1.0, "alpha"),
])
def test_garbled_node_error_inputs_fail(samples, alpha, step, message):
    with pytest.raises(diffusion.MeasureError, match=message):
        diffusion.node_error(samples, alpha, step)


# BOTH ORIENTATIONS

@pytest.mark.parametrize("larger", diffusion.ORIENTATIONS)
def test_diffusion_reports_the_larger_orientation(larger):
    samples = {orientation: ideal_samples(4, 4, 10, orientation) for orientation in diffusion.ORIENTATIONS}
    smaller = next(orientation for orientation in diffusion.ORIENTATIONS if orientation != larger)
    samples[larger][10, 2, 1] += 0.006
    samples[smaller][5, 0, 0] += 0.004
    found, worst = diffusion.diffusion(bench_output(samples), ALPHA, 4, 4, 10)
    assert worst == larger
    assert found[larger] == (pytest.approx(0.6), 10, 2, 1)
    assert found[smaller] == (pytest.approx(0.4), 5, 0, 0)


def test_diffusion_reads_the_step_of_the_bench():
    samples = {orientation: ideal_samples(4, 4, 2, orientation, low=0.5, high=0.7)
               for orientation in diffusion.ORIENTATIONS}
    samples["rows"][1, 0, 0] += 0.001
    found, worst = diffusion.diffusion(bench_output(samples, "0.2"), ALPHA, 4, 4, 2)
    assert found[worst][0] == pytest.approx(0.5)


def test_diffusion_of_the_tt_bench():
    ratio = 0.1333
    found, worst = diffusion.diffusion((CASES / "diffusion_tt.out").read_text(), ratio / (1 + 4 * ratio), 4, 4, 2)
    assert found["columns"] == (pytest.approx(0.161053, rel=1e-4), 2, 0, 2)
    assert found["rows"] == (pytest.approx(0.161060, rel=1e-4), 2, 2, 1)
    assert worst == "rows"


@pytest.mark.parametrize("step, drop, extra, message", [
    ("1.0\nstep_v = 1.0", None, [], "step_v printed 2 times"),
    (None, None, [], "step_v printed 0 times"),
    ("0", None, [], "step"),
    ("1.0", "s_rows_2_3_3 ", [], "s_rows_2_3_3"),
    ("1.0", None, ["s_columns_3_0_0 = 0.5"], "outside"),
    ("1.0", None, ["s_rows_0_0_0 = abc"], "unparsed"),
])
def test_garbled_diffusion_output_fails(step, drop, extra, message):
    samples = {orientation: ideal_samples(4, 4, 2, orientation) for orientation in diffusion.ORIENTATIONS}
    lines = [line for line in bench_output(samples, step).splitlines() if not (drop and line.startswith(drop))]
    with pytest.raises(diffusion.MeasureError, match=message):
        diffusion.diffusion("\n".join(lines + extra), ALPHA, 4, 4, 2)


# IMPULSE RESPONSE

def impulse_output(samples):
    return "\n".join(["No. of Data Rows : 244"] + sample_lines(diffusion.IMPULSE, samples)) + "\n"


def test_impulse_weights_of_7_5_to_1_read_by_hand():
    ratio, sigma = diffusion.impulse_response(impulse_output(impulse_samples()), 4, 4, (1, 1))
    assert ratio == pytest.approx(7.5)
    assert sigma == pytest.approx((2 * math.log(7.5)) ** -0.5)


def test_impulse_takes_the_mean_of_its_neighbours_and_background():
    samples = impulse_samples(neighbours=(0.08, 0.12, 0.09, 0.11))
    row, col = np.indices((4, 4))
    far = np.abs(row - 1) + np.abs(col - 1) >= 2
    samples[1][far] += np.linspace(-0.003, 0.003, np.count_nonzero(far))
    assert diffusion.impulse_response(impulse_output(samples), 4, 4, (1, 1))[0] == pytest.approx(7.5)


def test_common_switching_charge_leaves_the_ratio():
    samples = impulse_samples()
    samples[1] -= 0.026
    assert diffusion.impulse_response(impulse_output(samples), 4, 4, (1, 1))[0] == pytest.approx(7.5)


def test_one_update_of_the_network_reads_c_p_over_c_e():
    image = nw.impulse(4, 4, 1, 1, height=1.0, background=0.474)
    trace = nw.Network.ideal(4, 4, ALPHA).run(image, 1)
    ratio, sigma = diffusion.impulse_response(impulse_output(trace), 4, 4, (1, 1))
    assert ratio == pytest.approx(RATIO)
    assert sigma == pytest.approx(0.4981, abs=1e-4)


@pytest.mark.parametrize("centre", [None, (1,), (1.0, 1), "11"])
def test_garbled_centre_fails(centre):
    with pytest.raises(diffusion.MeasureError, match="centre"):
        diffusion.impulse_response(impulse_output(impulse_samples()), 4, 4, centre)


def test_impulse_of_the_tt_bench():
    ratio, sigma = diffusion.impulse_response((CASES / "kernel_tt.out").read_text(), 4, 4, (1, 1))
    assert ratio == pytest.approx(7.42085, rel=1e-5)
    assert sigma == pytest.approx(0.499464, rel=1e-5)


def test_smallest_grid_with_a_pixel_two_steps_away_passes():
    samples = impulse_samples(3, 3)
    assert diffusion.impulse_response(impulse_output(samples), 3, 3, (1, 1))[0] == pytest.approx(7.5)


@pytest.mark.parametrize("rows, cols, centre", [(1, 3, (0, 1)), (3, 1, (1, 0)), (1, 1, (0, 0))])
def test_kernel_without_a_pixel_two_steps_away_fails(rows, cols, centre):
    samples = np.full((2, rows, cols), 0.5)
    with pytest.raises(diffusion.MeasureError, match="two steps"):
        diffusion.impulse_response(impulse_output(samples), rows, cols, centre)


@pytest.mark.parametrize("change, centre, message", [
    (lambda samples: samples, (0, 1), "four neighbours"),
    (lambda samples: samples, (1, 4), "centre|weight"),
    (lambda samples: samples, (1.0, 1), "centre"),
    (lambda samples: np.full_like(samples, 0.5), (1, 1), "weight"),
    (lambda samples: samples[:, :, :3], (1, 1), "missing"),
])
def test_garbled_kernel_output_fails(change, centre, message):
    with pytest.raises(diffusion.MeasureError, match=message):
        diffusion.impulse_response(impulse_output(change(impulse_samples())), 4, 4, centre)


# MEASURE COMMAND

@pytest.fixture
def spec_alpha():
    found = specification.load()["diffusion"]
    return found["ce_over_cp"] / (1 + 4 * found["ce_over_cp"]), found["cycles"]


def figures_of(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def test_measure_reads_a_good_diffusion_output(tmp_path, capsys, spec_alpha):
    alpha, cycles = spec_alpha
    rows, cols = (2 * side for side in render.ARRAY)
    samples = {orientation: ideal_samples(rows, cols, cycles, orientation, alpha)
               for orientation in diffusion.ORIENTATIONS}
    samples["columns"][cycles, 0, cols - 1] += 0.005
    (tmp_path / "run.log").write_text(bench_output(samples))
    assert cli.main(["measure", "diffusion", str(tmp_path / "run.log")]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert set(figures) == {"node_error_columns_pct", "node_error_rows_pct", "node_error_pct"}
    assert figures["node_error_columns_pct"] == pytest.approx(0.5, abs=1e-5)
    assert figures["node_error_rows_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["node_error_pct"] == pytest.approx(0.5, abs=1e-5)


def test_measure_reads_a_good_kernel_output(tmp_path, capsys):
    (tmp_path / "run.log").write_text(impulse_output(impulse_samples(centre=render.IMPULSE_CENTRE)))
    assert cli.main(["measure", "kernel", str(tmp_path / "run.log")]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["weight_ratio"] == pytest.approx(7.5, rel=1e-5)
    assert figures["sigma_one_update"] == pytest.approx((2 * math.log(7.5)) ** -0.5, rel=1e-5)


@pytest.mark.parametrize("bench", ["diffusion", "kernel"])
def test_measure_of_a_missing_output_fails(tmp_path, capsys, bench):
    assert cli.main(["measure", bench, str(tmp_path / "run.log")]) == 1
    assert "measure: FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("bench", ["diffusion", "kernel"])
def test_measure_of_a_garbled_output_fails(tmp_path, capsys, spec_alpha, bench):
    _, cycles = spec_alpha
    if bench == "diffusion":
        samples = {orientation: ideal_samples(4, 4, cycles, orientation) for orientation in diffusion.ORIENTATIONS}
        text = bench_output(samples) + "s_columns_1_2_3 = abc\n"
    else:
        text = impulse_output(impulse_samples()[:, :3, :])
    (tmp_path / "run.log").write_text(text)
    assert cli.main(["measure", bench, str(tmp_path / "run.log")]) == 1
    assert "measure: FAIL" in capsys.readouterr().out


def test_measure_of_an_undecodable_output_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_bytes(b"step_v = 1.0\n\xff\xfe\x00 garbled\n")
    assert cli.main(["measure", "diffusion", str(tmp_path / "run.log")]) == 1
    assert "measure: FAIL" in capsys.readouterr().out


# LEAN BENCH AGAINST ITS WHOLE DECK
WRITE_CASES = Path(__file__).parent / "cases" / "write"


@pytest.mark.parametrize("run", ["tt", "mc1", "mc2"])
def test_lean_diffusion_bench_agrees_with_its_whole_deck(spec_alpha, run):
    alpha, cycles = spec_alpha
    found = {}
    for deck in ("diffusion", "diffusion_whole"):
        text = (WRITE_CASES / f"{deck}_{run}.out").read_text()
        errors, worst = diffusion.diffusion(text, alpha, 4, 4, cycles)
        found[deck] = errors[worst][0]
    assert found["diffusion"] == pytest.approx(found["diffusion_whole"], abs=0.02)
