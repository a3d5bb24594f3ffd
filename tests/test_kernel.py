import ast
import math
from pathlib import Path

import numpy as np
import pytest

from dampix import kernel


def test_measurements_never_use_the_equations():
    source = Path(kernel.__file__).read_text()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, (ast.Import, ast.ImportFrom)):
            names = [getattr(node, "module", None) or ""] + [alias.name for alias in node.names]
            assert not any("equations" in name for name in names)


def test_second_moment_by_hand():
    # weights 1, 2, 1 along the columns: variance 0.5 about the middle, none along the rows
    assert kernel.second_moment([[1.0, 2.0, 1.0]]) == pytest.approx((0.0, 0.5))
    assert kernel.second_moment([[1.0], [2.0], [1.0]]) == pytest.approx((0.5, 0.0))


def test_second_moment_about_centroid_and_above_baseline():
    # weights 1 and 3 one pixel apart: centroid 0.75, variance 3/16
    assert kernel.second_moment([[0.5, 1.5, 3.5, 0.5]], baseline=0.5) == pytest.approx((0.0, 0.1875))


def test_weight_ratio_by_hand():
    weights = np.zeros((3, 3))
    weights[1, 1] = 6.0
    weights[0, 1], weights[2, 1], weights[1, 0], weights[1, 2] = 1.0, 1.0, 0.5, 1.5
    assert kernel.weight_ratio(weights, (1, 1)) == pytest.approx(6.0)
    assert kernel.weight_ratio(weights + 0.5, (1, 1), baseline=0.5) == pytest.approx(6.0)


def test_sigma_from_ratio_uses_natural_log():
    assert kernel.sigma_from_ratio(7.5) == pytest.approx((2 * math.log(7.5)) ** -0.5)
    assert kernel.sigma_from_ratio(7.5) == pytest.approx(0.4981, abs=1e-4)


def test_ratio_limit():
    assert kernel.sigma_from_ratio(1 + 1e-9) > 0
    for bad in (1.0, 0.5, -2.0, float("nan"), "7.5", None):
        with pytest.raises(kernel.KernelError, match="ratio"):
            kernel.sigma_from_ratio(bad)


@pytest.mark.parametrize("order", [0, 1])
def test_largest_error_picks_greatest_in_either_order(order):
    ideal = np.zeros((2, 3))
    simulated = ideal.copy()
    places = [(0, 1), (1, 2)]
    if order:
        places.reverse()
    simulated[places[0]] = 0.01
    simulated[places[1]] = 0.03
    assert kernel.largest_error(simulated, ideal) == (pytest.approx(0.03), places[1])


@pytest.mark.parametrize("order", [0, 1])
def test_negative_error_counts_by_magnitude(order):
    ideal = np.zeros((4,))
    simulated = ideal.copy()
    places = [0, 3]
    if order:
        places.reverse()
    simulated[places[0]] = 0.02
    simulated[places[1]] = -0.025
    assert kernel.largest_error(simulated, ideal) == (pytest.approx(0.025), (places[1],))


def test_node_error_in_percent_of_step():
    ideal = np.full((10, 4, 4), 0.5)
    simulated = ideal.copy()
    simulated[9, 3, 0] += 0.0101
    assert kernel.node_error_pct(simulated, ideal, 1.0) == pytest.approx(1.01)
    assert kernel.node_error_pct(simulated, ideal, 0.5) == pytest.approx(2.02)


@pytest.mark.parametrize("simulated, ideal, step, message", [
    (np.zeros((2, 2)), np.zeros((2, 3)), 1.0, "shape"),
    (np.zeros((2, 2)), np.zeros((2, 2)), 0.0, "step"),
    (np.zeros((2, 2)), np.zeros((2, 2)), "1.0", "step"),
    (np.full((2, 2), np.nan), np.zeros((2, 2)), 1.0, "simulated"),
    ("0.5", np.zeros((2, 2)), 1.0, "simulated"),
    (np.zeros((2, 2)), [], 1.0, "ideal"),
    (np.zeros((2, 2)), 0.0, 1.0, "ideal"),
])
def test_garbled_error_inputs_fail(simulated, ideal, step, message):
    with pytest.raises(kernel.KernelError, match=message):
        kernel.node_error_pct(simulated, ideal, step)


def test_garbled_kernels_fail():
    good = np.ones((3, 3))
    with pytest.raises(kernel.KernelError, match="centre"):
        kernel.weight_ratio(good, (0, 1))
    with pytest.raises(kernel.KernelError, match="centre"):
        kernel.weight_ratio(good, (1.0, 1))
    with pytest.raises(kernel.KernelError, match="weight"):
        kernel.weight_ratio(np.zeros((3, 3)), (1, 1))
    with pytest.raises(kernel.KernelError, match="weight"):
        kernel.second_moment(np.ones((3, 3)), baseline=1.0)
    with pytest.raises(kernel.KernelError, match="kernel"):
        kernel.second_moment(np.ones(3))
    with pytest.raises(kernel.KernelError, match="baseline"):
        kernel.second_moment(good, baseline="x")


# PROBED INPUTS

def test_weights_below_baseline_fail():
    with pytest.raises(kernel.KernelError, match="negative variance"):
        kernel.second_moment([[0.0, 4.0, 0.0]], baseline=1.0)
    with pytest.raises(kernel.KernelError, match="weight"):
        kernel.weight_ratio([[0, 1, 0], [1, -1, 1], [0, 1, 0]], (1, 1))


def test_strings_inside_lists_fail():
    with pytest.raises(kernel.KernelError, match="kernel"):
        kernel.second_moment([["0", "1", "0"]])
    with pytest.raises(kernel.KernelError, match="simulated"):
        kernel.largest_error([["1"]], [["0"]])
    with pytest.raises(kernel.KernelError, match="ratio"):
        kernel.sigma_from_ratio(10 ** 400)
