# Equation numbers are those of "CMOS-3D Smart Imager Architectures for Feature Detection",
# Section III.A. c_node and c_ex (state node and switched exchange plate to ground) enter alpha
# and sigma but never the CDS gain.

import math

import numpy as np

from dampix import values


class EquationError(ValueError):
    pass


# INPUT CHECKS

def _number(name, value, single=False):
    if single:
        return values.real(name, value, EquationError)
    array = values.real_array(name, value, EquationError)
    return array if array.ndim else float(array)


def _capacitance(name, value, single=False):
    value = _number(name, value, single)
    if np.any(np.asarray(value) <= 0):
        raise EquationError(f"{name} must be a positive capacitance, got {value!r}")
    return value


def _parasitic(name, value, single=False):
    value = _number(name, value, single)
    if np.any(np.asarray(value) < 0):
        raise EquationError(f"{name} must not be negative, got {value!r}")
    return value


def _positive(name, value, single=False):
    value = _number(name, value, single)
    if np.any(np.asarray(value) <= 0):
        raise EquationError(f"{name} must be positive, got {value!r}")
    return value


def _in_range(result, *names):
    # capacitances near the float limits overflow into a silent 0 or inf
    if not math.isfinite(result) or result <= 0:
        raise EquationError(f"{', '.join(names)} lie outside the floating-point range")
    return result


def check_alpha(value, name="alpha"):
    value = _number(name, value, single=True)
    if not 0 < value < 0.25:
        raise EquationError(f"{name} must lie between 0 and 1/4, got {value!r}")
    return value


def check_updates(value, name="updates", least=0):
    return values.count(name, value, EquationError, least)


def _neighbours(name, voltages, count):
    try:
        voltages = list(voltages)
    except TypeError:
        raise EquationError(f"{name} must be a list of {count} voltages, got {voltages!r}") from None
    if len(voltages) != count:
        raise EquationError(f"{name} must hold {count} voltages, got {len(voltages)}")
    return [_number(f"{name}[{index}]", value) for index, value in enumerate(voltages)]


# CDS AND COMPARATOR

def feedback_capacitance(c_p, c_e):
    """C_F: the state capacitor and its four exchange capacitors share the plate net."""
    return _capacitance("c_p", c_p) + 4 * _capacitance("c_e", c_e)


def cds_gain(c, c_p, c_e):
    return _capacitance("c", c) / feedback_capacitance(c_p, c_e)


def cds_capacitance(gain, c_p, c_e):
    """C for a CDS gain, the inverse of cds_gain."""
    return _positive("gain", gain) * feedback_capacitance(c_p, c_e)


def cds_output(v_ref, v_t0, v_t1, c, c_f):
    """Equation 6 with C_F in place of the paper's C_P."""
    v_ref, v_t0, v_t1 = _number("v_ref", v_ref), _number("v_t0", v_t0), _number("v_t1", v_t1)
    return v_ref + _capacitance("c", c) / _capacitance("c_f", c_f) * (v_t0 - v_t1)


def comparator_output(v_ramp, v_state, gain, v_q):
    """Equation 7, the small-signal output of the auto-zeroed stage around V_Q."""
    v_ramp, v_state, v_q = _number("v_ramp", v_ramp), _number("v_state", v_state), _number("v_q", v_q)
    return -_positive("gain", gain) * (v_ramp - v_state) + v_q


def cds_output_finite_gain(v_ref, v_q, v_t0, v_t1, gain, c, c_f, c_in=0.0):
    """Equation 13: node voltage at the end of the CDS write with a stage gain K.

    Derived from the charge on the stage input, which is held from the end of auto-zero.
    The printed equation has C in both numerators and C_P + (K + 1) C below. That is the same
    only for C = C_P, as in the paper's design, so the general form is used here.
    c_in is the stage's own input capacitance.
    """
    v_ref, v_q = _number("v_ref", v_ref), _number("v_q", v_q)
    v_t0, v_t1 = _number("v_t0", v_t0), _number("v_t1", v_t1)
    gain = _positive("gain", gain)
    c, c_f = _capacitance("c", c), _capacitance("c_f", c_f)
    c_in = _parasitic("c_in", c_in)
    below = (gain + 1) * c_f + c + c_in
    reference_weight = gain * c_f / below
    signal_weight = gain * c / below
    return reference_weight * v_ref + (1 - reference_weight) * v_q + signal_weight * (v_t0 - v_t1)


# DIFFUSION

def alpha(c_p, c_e, c_node=0.0, c_ex=0.0):
    """Weight of each neighbour in one update, with the node and exchange-plate parasitics."""
    exchange = _capacitance("c_e", c_e) + _parasitic("c_ex", c_ex)
    node = _capacitance("c_p", c_p) + _parasitic("c_node", c_node)
    result = exchange / (node + 4 * exchange)
    for value in np.ravel(result):
        _in_range(value, "c_p", "c_e", "c_node", "c_ex")
    return result


def diffusion_update(v, neighbours, c_p, c_e, c_node=0.0, c_ex=0.0):
    """Equation 8.

    As printed, the coefficient C_E / (1 + 4 C_E / C) is a capacitance, so the update would not
    be dimensionless. Dividing by C gives C_E / (C + 4 C_E), which is alpha and agrees with
    equation 14 for equal capacitors.
    """
    v = _number("v", v)
    total = sum(_neighbours("neighbours", neighbours, 4))
    return v + (total - 4 * v) * alpha(c_p, c_e, c_node, c_ex)


def gaussian_weight(sigma):
    sigma = _positive("sigma", sigma, single=True)
    return math.exp(-0.5 / sigma / sigma)


def gaussian_update(v, neighbours, sigma):
    """Equation 9: the update whose neighbour-to-centre weight is a sampled Gaussian."""
    v = _number("v", v)
    total = sum(_neighbours("neighbours", neighbours, 4))
    weight = gaussian_weight(sigma)
    return v + (total - 4 * v) * weight / (1 + 4 * weight)


def diffusion_update_unequal(v, c_p, neighbours):
    """Equation 14: neighbours are (voltage, capacitance) pairs of the capacitors carried in.

    The paper's second fraction has C_E,i-1,j twice and no C_E,i,j-1 below. Both fractions share
    one denominator here, which charge conservation needs.
    """
    v = _number("v", v)
    c_p = _capacitance("c_p", c_p)
    try:
        pairs = list(neighbours)
    except TypeError:
        raise EquationError(f"neighbours must be a list of (voltage, capacitance) pairs, got {neighbours!r}") from None
    if not pairs:
        raise EquationError("neighbours must hold at least one (voltage, capacitance) pair")
    charge, capacitance = c_p * v, c_p
    for index, pair in enumerate(pairs):
        try:
            voltage, c_e = pair
        except (TypeError, ValueError):
            raise EquationError(f"neighbours[{index}] must be a (voltage, capacitance) pair") from None
        c_e = _capacitance(f"neighbours[{index}] capacitance", c_e)
        charge = charge + c_e * _number(f"neighbours[{index}] voltage", voltage)
        capacitance = capacitance + c_e
    return charge / capacitance


def sigma_per_update(c_p, c_e, c_node=0.0, c_ex=0.0):
    """Equation 10, the sampled-Gaussian reading of one update (neighbour to centre C_E / C_P)."""
    node = _capacitance("c_p", c_p, True) + _parasitic("c_node", c_node, True)
    exchange = _capacitance("c_e", c_e, True) + _parasitic("c_ex", c_ex, True)
    if exchange >= node:
        raise EquationError(f"c_e ({exchange!r} with c_ex) must be smaller than c_p ({node!r} with c_node)")
    return (2 * math.log(_in_range(node / exchange, "c_p", "c_e"))) ** -0.5


def sigma_after(updates, c_p, c_e, c_node=0.0, c_ex=0.0):
    """Equation 11, the variance reading: each update adds 2 alpha per axis."""
    updates = check_updates(updates)
    exchange = _capacitance("c_e", c_e, True) + _parasitic("c_ex", c_ex, True)
    node = _capacitance("c_p", c_p, True) + _parasitic("c_node", c_node, True)
    return math.sqrt(2 * updates * alpha(node, exchange))


def _drawn(needed, c_ex, target):
    c_ex = _parasitic("c_ex", c_ex, True)
    if not math.isfinite(needed):
        raise EquationError("c_p and c_node lie outside the floating-point range")
    if needed - c_ex <= 0:
        raise EquationError(f"{target} needs {needed!r} of exchange capacitance, "
                            f"which c_ex ({c_ex!r}) leaves no room to draw")
    return needed - c_ex


def exchange_for_alpha(alpha_value, c_p, c_node=0.0, c_ex=0.0):
    """Drawn C_E that gives alpha once the parasitics are added."""
    alpha_value = check_alpha(alpha_value)
    node = _capacitance("c_p", c_p, True) + _parasitic("c_node", c_node, True)
    return _drawn(alpha_value * node / (1 - 4 * alpha_value), c_ex, f"alpha {alpha_value!r}")


def exchange_for_sigma_per_update(sigma, c_p, c_node=0.0, c_ex=0.0):
    """Drawn C_E for a sigma per update, the inverse of equation 10."""
    node = _capacitance("c_p", c_p, True) + _parasitic("c_node", c_node, True)
    return _drawn(node * gaussian_weight(sigma), c_ex, f"sigma {sigma!r}")


def exchange_for_sigma_after(sigma, updates, c_p, c_node=0.0, c_ex=0.0):
    """Drawn C_E for a sigma after a number of updates, the inverse of equation 11."""
    sigma = _positive("sigma", sigma, single=True)
    updates = check_updates(updates, least=1)
    needed = sigma * sigma / (2 * updates)
    if needed >= 0.25:
        raise EquationError(f"sigma {sigma!r} needs alpha {needed!r} after {updates} updates, "
                            f"but alpha must stay below 1/4; raise updates")
    return exchange_for_alpha(needed, c_p, c_node, c_ex)
