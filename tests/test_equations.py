import math

import numpy as np
import pytest

from dampix import equations as eq

C_P, C_E = 150.0, 20.0


# CDS AND COMPARATOR

def test_cds_gain_uses_feedback_capacitance():
    assert eq.feedback_capacitance(C_P, C_E) == 230.0
    assert eq.cds_gain(236.0, C_P, C_E) == pytest.approx(236.0 / 230.0)


def test_cds_capacitance_inverts_gain():
    c = eq.cds_capacitance(1.026, C_P, C_E)
    assert c == pytest.approx(1.026 * 230.0)
    assert eq.cds_gain(c, C_P, C_E) == pytest.approx(1.026)


def test_cds_output_by_hand():
    # 0.4 V of SF drop on C = C_F lifts the node from 0.5 V to 0.9 V; with C = C_F / 2 to 0.7 V
    assert eq.cds_output(0.5, 2.0, 1.6, 236.0, 236.0) == pytest.approx(0.9)
    assert eq.cds_output(0.5, 2.0, 1.6, 118.0, 236.0) == pytest.approx(0.7)


def test_comparator_output_falls_when_ramp_passes_state():
    assert eq.comparator_output(1.001, 1.0, 1000.0, 0.7) == pytest.approx(-0.3)
    assert eq.comparator_output(0.999, 1.0, 1000.0, 0.7) == pytest.approx(1.7)


def _cds_by_solve(v_ref, v_q, v_t0, v_t1, gain, c, c_f, c_in):
    # charge on the stage input and the stage equation, solved for (input, output)
    held = c * (v_q - v_t0) + c_f * (v_q - v_ref) + c_in * v_q
    matrix = np.array([[c + c_f + c_in, -c_f], [gain, 1.0]])
    right = np.array([held + c * v_t1, v_q * (1 + gain)])
    return np.linalg.solve(matrix, right)[1]


@pytest.mark.parametrize("c, c_f, c_in", [(236.0, 236.0, 0.0), (472.0, 236.0, 0.0), (118.0, 236.0, 12.0)])
def test_equation_13_agrees_with_a_solve(c, c_f, c_in):
    arguments = (0.5, 0.71, 2.0, 1.6, 300.0, c, c_f, c_in)
    assert eq.cds_output_finite_gain(*arguments) == pytest.approx(_cds_by_solve(*arguments), abs=1e-12)


def test_equation_13_tends_to_equation_6():
    assert eq.cds_output_finite_gain(0.5, 0.71, 2.0, 1.6, 1e9, 118.0, 236.0) == pytest.approx(0.7, abs=1e-8)


def test_equation_13_as_printed_holds_only_for_equal_capacitors():
    gain, c_f = 100.0, 236.0

    def printed(c):
        weight = gain * c / (c_f + (gain + 1) * c)
        return weight * 0.5 + (1 - weight) * 0.71 + weight * 0.4

    assert eq.cds_output_finite_gain(0.5, 0.71, 2.0, 1.6, gain, c_f, c_f) == pytest.approx(printed(c_f))
    assert eq.cds_output_finite_gain(0.5, 0.71, 2.0, 1.6, gain, 2 * c_f, c_f) != pytest.approx(printed(2 * c_f), abs=0.1)


# DIFFUSION

def test_alpha_with_and_without_parasitics():
    assert eq.alpha(C_P, C_E) == pytest.approx(20 / 230)
    assert eq.alpha(C_P, C_E, c_node=7.0, c_ex=1.0) == pytest.approx(21 / (157 + 84))


def test_parasitics_move_alpha_not_cds_gain():
    assert eq.alpha(C_P, C_E, 7.0, 1.0) != pytest.approx(eq.alpha(C_P, C_E))
    assert eq.cds_gain(236.0, C_P, C_E) == pytest.approx(236.0 / 230.0)


@pytest.mark.parametrize("c_node, c_ex", [(0.0, 0.0), (7.0, 0.8)])
def test_equations_8_and_14_agree_for_equal_capacitors(c_node, c_ex):
    generator = np.random.default_rng(1)
    v, *neighbours = generator.uniform(0.5, 1.5, 5)
    eight = eq.diffusion_update(v, neighbours, C_P, C_E, c_node, c_ex)
    fourteen = eq.diffusion_update_unequal(v, C_P + c_node, [(n, C_E + c_ex) for n in neighbours])
    assert eight == pytest.approx(fourteen, abs=1e-15)


def test_equation_14_conserves_charge_for_unequal_capacitors():
    # phi2 on a 3x4 periodic grid: each node takes the capacitors that point at it
    generator = np.random.default_rng(2)
    rows, cols = 3, 4
    v = generator.uniform(0.5, 1.5, (rows, cols))
    c_p = generator.uniform(120, 180, (rows, cols))
    c_e = generator.uniform(15, 25, (4, rows, cols))
    offsets = ((-1, 0), (0, 1), (1, 0), (0, -1))
    before = np.sum(c_p * v) + sum(np.sum(c_e[d] * v) for d in range(4))
    after = 0.0
    for row in range(rows):
        for col in range(cols):
            incoming = []
            for d, (dr, dc) in enumerate(offsets):
                source = ((row - dr) % rows, (col - dc) % cols)
                incoming.append((v[source], c_e[d][source]))
            new = eq.diffusion_update_unequal(v[row, col], c_p[row, col], incoming)
            after += (c_p[row, col] + sum(c for _, c in incoming)) * new
    assert after == pytest.approx(before, rel=1e-14)


def test_equation_9_with_equation_10_sigma_is_equation_8():
    generator = np.random.default_rng(3)
    v, *neighbours = generator.uniform(0.5, 1.5, 5)
    sigma = eq.sigma_per_update(C_P, C_E)
    assert eq.gaussian_update(v, neighbours, sigma) == pytest.approx(eq.diffusion_update(v, neighbours, C_P, C_E))


def test_sigma_readings_at_ratio_7_5():
    assert eq.sigma_per_update(7.5, 1.0) == pytest.approx(0.4981, abs=1e-4)
    assert eq.sigma_after(1, 7.5, 1.0) == pytest.approx(0.4170, abs=1e-4)
    assert eq.sigma_after(20, 7.5, 1.0) == pytest.approx(math.sqrt(40 / 11.5))
    assert eq.sigma_after(0, 7.5, 1.0) == 0.0


@pytest.mark.parametrize("c_node, c_ex", [(0.0, 0.0), (7.0, 0.8)])
def test_inverses_round_trip(c_node, c_ex):
    c_e = eq.exchange_for_sigma_per_update(0.5, C_P, c_node, c_ex)
    assert eq.sigma_per_update(C_P, c_e, c_node, c_ex) == pytest.approx(0.5)
    c_e = eq.exchange_for_sigma_after(1.9, 20, C_P, c_node, c_ex)
    assert eq.sigma_after(20, C_P, c_e, c_node, c_ex) == pytest.approx(1.9)
    c_e = eq.exchange_for_alpha(0.087, C_P, c_node, c_ex)
    assert eq.alpha(C_P, c_e, c_node, c_ex) == pytest.approx(0.087)


# INPUT LIMITS

@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), "150", True, None, []])
def test_bad_capacitance_is_named(bad):
    with pytest.raises(eq.EquationError, match="c_p"):
        eq.alpha(bad, C_E)
    with pytest.raises(eq.EquationError, match="c_e"):
        eq.cds_gain(236.0, C_P, bad)


def test_smallest_capacitance_passes():
    assert eq.alpha(1e-18, 1e-18) == pytest.approx(0.2)


def test_negative_parasitic_is_named():
    assert eq.alpha(C_P, C_E, c_node=0.0, c_ex=0.0)
    with pytest.raises(eq.EquationError, match="c_node"):
        eq.alpha(C_P, C_E, c_node=-1e-6)
    with pytest.raises(eq.EquationError, match="c_ex"):
        eq.sigma_per_update(C_P, C_E, c_ex=-1e-6)


@pytest.mark.parametrize("bad", [0.25, 0.2500001, 0.0, -0.1, float("nan"), "0.1"])
def test_alpha_outside_range_is_named(bad):
    with pytest.raises(eq.EquationError, match="alpha"):
        eq.exchange_for_alpha(bad, C_P)


def test_alpha_just_inside_range_passes():
    assert eq.exchange_for_alpha(0.25 - 1e-9, C_P) > 0
    assert eq.exchange_for_alpha(1e-9, C_P) > 0


@pytest.mark.parametrize("bad", [2.0, 1.5, "2", True, -1, None])
def test_bad_update_count_is_named(bad):
    with pytest.raises(eq.EquationError, match="updates"):
        eq.sigma_after(bad, C_P, C_E)


def test_update_count_limits_of_the_inverse():
    assert eq.exchange_for_sigma_after(0.5, 1, C_P) > 0
    with pytest.raises(eq.EquationError, match="updates"):
        eq.exchange_for_sigma_after(0.5, 0, C_P)
    with pytest.raises(eq.EquationError, match="alpha"):
        eq.exchange_for_sigma_after(math.sqrt(0.5), 1, C_P)
    assert eq.exchange_for_sigma_after(math.sqrt(0.5) - 1e-9, 1, C_P) > 0


def test_equation_10_needs_c_e_below_c_p():
    assert eq.sigma_per_update(C_P, C_P * (1 - 1e-9)) > 0
    with pytest.raises(eq.EquationError, match="c_e"):
        eq.sigma_per_update(C_P, C_P)
    with pytest.raises(eq.EquationError, match="c_e"):
        eq.sigma_per_update(C_P, C_P - 1.0, c_ex=1.0)


def test_parasitic_larger_than_needed_exchange_is_named():
    needed = eq.exchange_for_alpha(0.087, C_P)
    assert eq.exchange_for_alpha(0.087, C_P, c_ex=needed * (1 - 1e-9)) > 0
    with pytest.raises(eq.EquationError, match="c_ex"):
        eq.exchange_for_alpha(0.087, C_P, c_ex=needed)


def test_bad_sigma_and_gain_are_named():
    with pytest.raises(eq.EquationError, match="sigma"):
        eq.exchange_for_sigma_per_update(0.0, C_P)
    with pytest.raises(eq.EquationError, match="gain"):
        eq.cds_output_finite_gain(0.5, 0.7, 2.0, 1.6, -1.0, 236.0, 236.0)
    with pytest.raises(eq.EquationError, match="c_in"):
        eq.cds_output_finite_gain(0.5, 0.7, 2.0, 1.6, 100.0, 236.0, 236.0, c_in=-1.0)


def test_equation_8_needs_four_neighbours():
    with pytest.raises(eq.EquationError, match="neighbours"):
        eq.diffusion_update(1.0, [0.0, 0.0, 0.0], C_P, C_E)
    with pytest.raises(eq.EquationError, match=r"neighbours\[2\]"):
        eq.diffusion_update(1.0, [0.0, 0.0, "x", 0.0], C_P, C_E)


def test_equation_14_rejects_garbled_pairs():
    with pytest.raises(eq.EquationError, match="neighbours"):
        eq.diffusion_update_unequal(1.0, C_P, [])
    with pytest.raises(eq.EquationError, match=r"neighbours\[1\]"):
        eq.diffusion_update_unequal(1.0, C_P, [(0.0, C_E), (0.0,)])
    with pytest.raises(eq.EquationError, match=r"neighbours\[0\] capacitance"):
        eq.diffusion_update_unequal(1.0, C_P, [(0.0, 0.0)])


# PROBED INPUTS

@pytest.mark.parametrize("bad", [["7.5"], [7.5, "1"], [[1.0], [1.0, 2.0]], 10 ** 400, 1 + 2j, [True]])
def test_garbled_values_are_named(bad):
    with pytest.raises(eq.EquationError, match="c_p"):
        eq.alpha(bad, C_E)


def test_floating_point_overflow_is_an_error():
    with pytest.raises(eq.EquationError, match="floating-point"):
        eq.alpha(1e308, 1e308)
    with pytest.raises(eq.EquationError, match="floating-point"):
        eq.sigma_per_update(1e300, 1e-300)
    assert eq.sigma_per_update(1e150, 1e-150) == pytest.approx((2 * math.log(1e300)) ** -0.5)


def test_tiny_sigma_gives_no_exchange_capacitance():
    assert eq.gaussian_weight(1e-170) == 0.0
    with pytest.raises(eq.EquationError, match="sigma"):
        eq.exchange_for_sigma_per_update(1e-170, C_P)


def test_single_value_functions_reject_arrays():
    with pytest.raises(eq.EquationError, match="c_e"):
        eq.sigma_per_update(C_P, [C_E, C_E])
    with pytest.raises(eq.EquationError, match="c_p"):
        eq.exchange_for_alpha(0.087, [C_P, C_P])
    with pytest.raises(eq.EquationError, match="c_p"):
        eq.sigma_after(1, [C_P, C_P], C_E)
    with pytest.raises(eq.EquationError, match="sigma"):
        eq.gaussian_weight([0.5, 0.6])


def test_neighbours_that_are_no_list_are_named():
    with pytest.raises(eq.EquationError, match="neighbours"):
        eq.diffusion_update(1.0, 5, C_P, C_E)
    with pytest.raises(eq.EquationError, match="neighbours"):
        eq.diffusion_update_unequal(1.0, C_P, 5)
