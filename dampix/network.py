import numpy as np

from dampix.equations import EquationError, check_alpha, check_updates

DIRECTIONS = ("north", "east", "south", "west")
OFFSETS = ((-1, 0), (0, 1), (1, 0), (0, -1))
EDGES = ("mirror", "periodic")
UPDATES_PER_CYCLE = 2  # phi2 then phi1, each phase one update
ORIENTATIONS = ("columns", "rows")


class NetworkError(ValueError):
    pass


def _array(name, value, shape):
    if isinstance(value, (bool, np.bool_, str, bytes)):
        raise NetworkError(f"{name} must be numbers, got {value!r}")
    try:
        array = np.array(np.broadcast_to(np.asarray(value, dtype=float), shape))
    except (TypeError, ValueError):
        raise NetworkError(f"{name} must be numbers that fit shape {shape}, got {value!r}") from None
    if not np.all(np.isfinite(array)):
        raise NetworkError(f"{name} must be finite")
    return array


def _capacitances(name, value, shape, zero_allowed=False, directional=False):
    """Per-capacitor values; a directional one may give four values in the order of DIRECTIONS."""
    if directional:
        shape = (4, *shape)
        if np.ndim(value) == 1:
            if np.size(value) != 4:
                raise NetworkError(f"{name} must give four directions ({', '.join(DIRECTIONS)}), "
                                   f"got {np.size(value)} values")
            value = np.reshape(value, (4, 1, 1))
    array = _array(name, value, shape)
    if np.any(array < 0) or (not zero_allowed and np.any(array == 0)):
        raise NetworkError(f"{name} must be {'not negative' if zero_allowed else 'positive'} everywhere")
    return array


def _updates(value):
    try:
        return check_updates(value)
    except EquationError as error:
        raise NetworkError(str(error)) from None


def updates_for(cycles):
    """Updates in a number of diffusion cycles."""
    try:
        return UPDATES_PER_CYCLE * check_updates(cycles, "cycles")
    except EquationError as error:
        raise NetworkError(str(error)) from None


def cycle_ends(trace):
    """Node voltages at the end of every cycle from a trace that run() returned."""
    return np.asarray(trace)[UPDATES_PER_CYCLE::UPDATES_PER_CYCLE]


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
        if np.ndim(c_p) != 2 or min(np.shape(c_p)) < 1:
            raise NetworkError(f"c_p must be a (rows, cols) array, got {c_p!r}")
        self.shape = np.shape(c_p)
        self.edge = edge
        self.node = (_capacitances("c_p", c_p, self.shape)
                     + _capacitances("c_node", c_node, self.shape, zero_allowed=True))
        self.exchange = (_capacitances("c_e", c_e, self.shape, directional=True)
                         + _capacitances("c_ex", c_ex, self.shape, zero_allowed=True, directional=True))
        self.targets = self._targets()

    @classmethod
    def uniform(cls, rows, cols, c_p, c_e, edge="mirror", c_node=0.0, c_ex=0.0):
        """Equal capacitors; c_e and c_ex may give four values in the order of DIRECTIONS."""
        for name, value in (("rows", rows), ("cols", cols)):
            try:
                check_updates(value, name, least=1)
            except EquationError:
                raise NetworkError(f"{name} must be a whole number of at least 1, got {value!r}") from None
        if np.ndim(c_p) != 0:
            raise NetworkError(f"c_p must be one value for a uniform network, got {c_p!r}")
        return cls(_array("c_p", c_p, (rows, cols)), c_e, edge, c_node, c_ex)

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

    def charge(self, node_voltages, exchange_voltages):
        return float(np.sum(self.node * node_voltages) + np.sum(self.exchange * exchange_voltages))

    def phase(self, node_voltages, exchange_voltages, phase):
        """One update; returns the node and exchange-capacitor voltages after it."""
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
        updates = _updates(updates)
        nodes = _array("initial", initial, self.shape)
        if np.shape(initial) != self.shape:
            raise NetworkError(f"initial must have shape {self.shape}, got {np.shape(initial)}")
        exchange = np.broadcast_to(nodes, self.exchange.shape).copy()
        trace = [nodes]
        for update in range(updates):
            nodes, exchange = self.phase(nodes, exchange, "phi2" if update % 2 == 0 else "phi1")
            trace.append(nodes)
        return np.array(trace)


def step(rows, cols, orientation, low=0.0, high=1.0):
    """An edge between the two halves of the grid; 'columns' puts it between pixel columns."""
    if orientation not in ORIENTATIONS:
        raise NetworkError(f"orientation must be one of {', '.join(ORIENTATIONS)}, got {orientation!r}")
    image = np.full((rows, cols), float(low))
    if orientation == "columns":
        if cols < 2:
            raise NetworkError("a step between columns needs at least two columns")
        image[:, cols // 2:] = high
    else:
        if rows < 2:
            raise NetworkError("a step between rows needs at least two rows")
        image[rows // 2:, :] = high
    return image


def impulse(rows, cols, row, col, height=1.0, background=0.0):
    if not (0 <= row < rows and 0 <= col < cols):
        raise NetworkError(f"impulse at ({row}, {col}) lies outside a {rows}x{cols} grid")
    image = np.full((rows, cols), float(background))
    image[row, col] = background + height
    return image
