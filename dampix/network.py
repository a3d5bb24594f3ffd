import numpy as np

from dampix import values
from dampix.equations import EquationError, check_alpha

MOST_UPDATES = 100_000
MOST_PIXELS = 10_000  # along either axis

DIRECTIONS = ("north", "east", "south", "west")
OFFSETS = ((-1, 0), (0, 1), (1, 0), (0, -1))
EDGES = ("mirror", "periodic")
UPDATES_PER_CYCLE = 2  # phi2 then phi1, each phase one update
ORIENTATIONS = ("columns", "rows")


class NetworkError(ValueError):
    pass


def _array(name, value, shape):
    array = values.real_array(name, value, NetworkError)
    try:
        return np.array(np.broadcast_to(array, shape))
    except ValueError:
        raise NetworkError(f"{name} of shape {array.shape} does not fit shape {shape}") from None


def _count(name, value, least=0, most=MOST_UPDATES):
    return values.count(name, value, NetworkError, least, most)


def _capacitances(name, value, shape, zero_allowed=False, directional=False):
    """Per-capacitor values; a directional one may give four values in the order of DIRECTIONS."""
    array = values.real_array(name, value, NetworkError)
    if directional:
        shape = (4, *shape)
        if array.ndim == 1:
            if array.size != 4:
                raise NetworkError(f"{name} must give four directions ({', '.join(DIRECTIONS)}), "
                                   f"got {array.size} values")
            array = array.reshape(4, 1, 1)
    array = _array(name, array, shape)
    if np.any(array < 0) or (not zero_allowed and np.any(array == 0)):
        raise NetworkError(f"{name} must be {'not negative' if zero_allowed else 'positive'} everywhere")
    return array


def updates_for(cycles):
    """Updates in a number of diffusion cycles."""
    return UPDATES_PER_CYCLE * _count("cycles", cycles, most=MOST_UPDATES // UPDATES_PER_CYCLE)


def cycle_ends(trace):
    """Node voltages at the end of every cycle from a trace that run() returned."""
    trace = values.real_array("trace", trace, NetworkError)
    if trace.ndim < 1 or len(trace) <= UPDATES_PER_CYCLE:
        raise NetworkError(f"trace must hold at least one whole cycle ({UPDATES_PER_CYCLE + 1} frames)")
    return trace[UPDATES_PER_CYCLE::UPDATES_PER_CYCLE]


class Network:
    """The exchange network of a rectangular pixel grid, switched phase by phase.

    Node (r, c) holds its state capacitor and owns one exchange capacitor toward each direction.
    In phi1 every exchange capacitor is on its home node and in phi2 on the neighbour in its
    direction. Both plates rest at AC ground during diffusion, so each parasitic simply adds to
    the capacitor that it travels with. Under a mirror edge the capacitor that points out of the
    grid goes back to its home node in phi2, as the cell's edge terminal tied to its far terminal
    does. Row 0 is north and column 0 is west.
    """

    def __init__(self, c_p, c_e, edge="mirror", c_node=0.0, c_ex=0.0):
        if edge not in EDGES:
            raise NetworkError(f"edge must be one of {', '.join(EDGES)}, got {edge!r}")
        c_p = values.real_array("c_p", c_p, NetworkError)
        if c_p.ndim != 2:
            raise NetworkError(f"c_p must be a (rows, cols) array, got shape {c_p.shape}")
        self.shape = c_p.shape
        self.edge = edge
        self.node = (_capacitances("c_p", c_p, self.shape)
                     + _capacitances("c_node", c_node, self.shape, zero_allowed=True))
        self.exchange = (_capacitances("c_e", c_e, self.shape, directional=True)
                         + _capacitances("c_ex", c_ex, self.shape, zero_allowed=True, directional=True))
        with np.errstate(over="ignore"):
            total = self.node + np.sum(self.exchange, axis=0)
        if not np.all(np.isfinite(total)):
            raise NetworkError("c_p, c_e, c_node and c_ex add up beyond the floating-point range")
        self.targets = self._targets()

    @classmethod
    def uniform(cls, rows, cols, c_p, c_e, edge="mirror", c_node=0.0, c_ex=0.0):
        """Equal capacitors; c_e and c_ex may give four values in the order of DIRECTIONS."""
        rows = _count("rows", rows, 1, MOST_PIXELS)
        cols = _count("cols", cols, 1, MOST_PIXELS)
        c_p = values.real("c_p", c_p, NetworkError)
        return cls(np.full((rows, cols), c_p), c_e, edge, c_node, c_ex)

    @classmethod
    def ideal(cls, rows, cols, alpha, edge="mirror"):
        """Equal capacitors with the given alpha and no parasitics."""
        try:
            alpha = check_alpha(alpha)
        except EquationError as error:
            raise NetworkError(str(error)) from None
        return cls.uniform(rows, cols, 1.0, alpha / (1 - 4 * alpha), edge)

    def _targets(self):
        rows, cols = self.shape
        row, col = np.indices(self.shape)
        targets = []
        for row_step, col_step in OFFSETS:
            to_row, to_col = row + row_step, col + col_step
            if self.edge == "periodic":
                to_row, to_col = to_row % rows, to_col % cols
            else:
                outside = (to_row < 0) | (to_row >= rows) | (to_col < 0) | (to_col >= cols)
                to_row, to_col = np.where(outside, row, to_row), np.where(outside, col, to_col)
            targets.append((to_row, to_col))
        return targets

    @staticmethod
    def _voltages(name, value, shape):
        array = values.real_array(name, value, NetworkError)
        if array.shape != shape:
            raise NetworkError(f"{name} must have shape {shape}, got {array.shape}")
        return array

    def charge(self, node_voltages, exchange_voltages):
        node_voltages = self._voltages("node_voltages", node_voltages, self.shape)
        exchange_voltages = self._voltages("exchange_voltages", exchange_voltages, self.exchange.shape)
        return float(np.sum(self.node * node_voltages) + np.sum(self.exchange * exchange_voltages))

    def phase(self, node_voltages, exchange_voltages, phase):
        """One update; returns the node and exchange-capacitor voltages after it."""
        node_voltages = self._voltages("node_voltages", node_voltages, self.shape)
        exchange_voltages = self._voltages("exchange_voltages", exchange_voltages, self.exchange.shape)
        if phase == "phi1":
            charge = self.node * node_voltages + np.sum(self.exchange * exchange_voltages, axis=0)
            nodes = charge / (self.node + np.sum(self.exchange, axis=0))
            return nodes, np.broadcast_to(nodes, self.exchange.shape).copy()
        if phase == "phi2":
            charge = self.node * node_voltages
            capacitance = self.node.copy()
            for direction, target in enumerate(self.targets):
                np.add.at(charge, target, self.exchange[direction] * exchange_voltages[direction])
                np.add.at(capacitance, target, self.exchange[direction])
            nodes = charge / capacitance
            return nodes, np.stack([nodes[target] for target in self.targets])
        raise NetworkError(f"phase must be phi1 or phi2, got {phase!r}")

    def run(self, initial, updates):
        """Node voltages before and after every update, shape (updates + 1, rows, cols).

        Diffusion starts with phi2 and every exchange capacitor holding its home node's voltage,
        as the write leaves it.
        """
        updates = _count("updates", updates)
        nodes = self._voltages("initial", initial, self.shape)
        exchange = np.broadcast_to(nodes, self.exchange.shape).copy()
        trace = [nodes]
        for update in range(updates):
            nodes, exchange = self.phase(nodes, exchange, "phi2" if update % 2 == 0 else "phi1")
            trace.append(nodes)
        trace = np.array(trace)
        if not np.all(np.isfinite(trace)):  # charge of huge voltages
            raise NetworkError("initial voltages and capacitances overflow the floating-point range")
        return trace


def _image(rows, cols, name, level):
    rows = _count("rows", rows, 1, MOST_PIXELS)
    cols = _count("cols", cols, 1, MOST_PIXELS)
    return np.full((rows, cols), values.real(name, level, NetworkError))


def step(rows, cols, orientation, low=0.0, high=1.0):
    """An edge between the two halves of the grid; 'columns' puts it between pixel columns."""
    if orientation not in ORIENTATIONS:
        raise NetworkError(f"orientation must be one of {', '.join(ORIENTATIONS)}, got {orientation!r}")
    image = _image(rows, cols, "low", low)
    high = values.real("high", high, NetworkError)
    across = 1 if orientation == "columns" else 0
    if image.shape[across] < 2:
        raise NetworkError(f"a step between {orientation} needs at least two {orientation}")
    if across:
        image[:, image.shape[1] // 2:] = high
    else:
        image[image.shape[0] // 2:, :] = high
    return image


def impulse(rows, cols, row, col, height=1.0, background=0.0):
    image = _image(rows, cols, "background", background)
    row = _count("row", row, 0, rows - 1)
    col = _count("col", col, 0, cols - 1)
    image[row, col] += values.real("height", height, NetworkError)
    return image
