import numbers

import numpy as np

from dampix import values

# These measurements take their own logarithm and never call dampix.equations, so that an error
# planted in the engine's sigma functions cannot cancel in a prediction check.


class KernelError(ValueError):
    pass


def _number(name, value):
    return values.real(name, value, KernelError)


def _grid(name, value, dimensions=None):
    array = values.real_array(name, value, KernelError)
    if array.ndim == 0 or (dimensions and array.ndim != dimensions):
        raise KernelError(f"{name} must be a {dimensions or 'one or more'}-D array, got shape {array.shape}")
    return array


def _weights(kernel, baseline):
    weights = _grid("kernel", kernel, 2) - _number("baseline", baseline)
    if not np.sum(weights) > 0:
        raise KernelError("kernel has no positive weight above its baseline")
    return weights


def second_moment(kernel, baseline=0.0):
    """Variance of the kernel about its centroid, in pixels squared, as (rows, columns)."""
    weights = _weights(kernel, baseline)
    total = np.sum(weights)
    row, col = np.indices(weights.shape)
    row_mean = np.sum(weights * row) / total
    col_mean = np.sum(weights * col) / total
    variances = (float(np.sum(weights * (row - row_mean) ** 2) / total),
                 float(np.sum(weights * (col - col_mean) ** 2) / total))
    if min(variances) < 0:
        raise KernelError(f"weights below the baseline give a negative variance {variances}")
    return variances


def weight_ratio(kernel, centre, baseline=0.0):
    """Centre weight over the mean weight of its four neighbours."""
    weights = _weights(kernel, baseline)
    rows, cols = weights.shape
    try:
        row, col = centre
    except (TypeError, ValueError):
        row = col = None
    if not all(isinstance(index, numbers.Integral) and not isinstance(index, bool) for index in (row, col)):
        raise KernelError(f"centre must be a (row, column) pair of whole numbers, got {centre!r}")
    if not (1 <= row < rows - 1 and 1 <= col < cols - 1):
        raise KernelError(f"centre {centre} must have four neighbours inside a {rows}x{cols} kernel")
    neighbours = (weights[row - 1, col] + weights[row + 1, col] + weights[row, col - 1] + weights[row, col + 1]) / 4
    if not neighbours > 0 or not weights[row, col] > 0:
        raise KernelError(f"the centre {centre} or its neighbours carry no weight")
    return float(weights[row, col] / neighbours)


def sigma_from_ratio(ratio):
    """Sigma of the sampled Gaussian whose neighbour-to-centre weight is 1 / ratio."""
    ratio = _number("ratio", ratio)
    if ratio <= 1:
        raise KernelError(f"a centre-to-neighbour ratio must exceed 1, got {ratio!r}")
    return float((2 * np.log(ratio)) ** -0.5)


def largest_error(simulated, ideal):
    """Largest absolute difference over every node and sample, as (value, index)."""
    simulated = _grid("simulated", simulated)
    ideal = _grid("ideal", ideal)
    if simulated.shape != ideal.shape:
        raise KernelError(f"simulated {simulated.shape} and ideal {ideal.shape} differ in shape")
    difference = np.abs(simulated - ideal)
    index = np.unravel_index(np.argmax(difference), difference.shape)
    return float(difference[index]), tuple(int(i) for i in index)


def node_error_pct(simulated, ideal, step):
    """largest_error over cycle ends in percent of the step."""
    step = _number("step", step)
    if step <= 0:
        raise KernelError(f"step must be a positive voltage, got {step!r}")
    return 100 * largest_error(simulated, ideal)[0] / step
