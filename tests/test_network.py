import tomllib
from pathlib import Path

import numpy as np
import pytest

from dampix import equations as eq
from dampix import kernel
from dampix import network as nw

CASES = Path(__file__).parent / "cases"
RATIO = 7.5
ALPHA = 1 / (RATIO + 4)


# AGREEMENT WITH THE EQUATIONS

def test_equal_capacitors_follow_equation_8_with_mirror_edges():
    generator = np.random.default_rng(4)
    image = generator.uniform(0.5, 1.5, (3, 5))
    trace = nw.Network.uniform(3, 5, 150.0, 20.0, c_node=7.0, c_ex=0.8).run(image, 6)
    expected = image
    for update in range(1, 7):
        padded = np.pad(expected, 1, mode="edge")
        neighbours = [padded[:-2, 1:-1], padded[2:, 1:-1], padded[1:-1, :-2], padded[1:-1, 2:]]
        expected = eq.diffusion_update(expected, neighbours, 150.0, 20.0, 7.0, 0.8)
        assert trace[update] == pytest.approx(expected, abs=1e-14)


def test_phi2_is_equation_14_for_unequal_capacitors():
    generator = np.random.default_rng(5)
    rows, cols = 3, 4
    c_p = generator.uniform(120, 180, (rows, cols))
    c_e = generator.uniform(15, 25, (4, rows, cols))
    network = nw.Network(c_p, c_e, "periodic")
    image = generator.uniform(0.5, 1.5, (rows, cols))
    nodes, _ = network.phase(image, np.broadcast_to(image, (4, rows, cols)), "phi2")
    for row in range(rows):
        for col in range(cols):
            incoming = []
            for d, (dr, dc) in enumerate(nw.OFFSETS):
                source = ((row - dr) % rows, (col - dc) % cols)
                incoming.append((image[source], c_e[d][source]))
            assert nodes[row, col] == pytest.approx(eq.diffusion_update_unequal(image[row, col], c_p[row, col], incoming))


@pytest.mark.parametrize("edge", nw.EDGES)
@pytest.mark.parametrize("shape", [(3, 5), (1, 4), (4, 1), (2, 2)])
def test_every_phase_conserves_charge(edge, shape):
    generator = np.random.default_rng(6)
    network = nw.Network(generator.uniform(120, 180, shape), generator.uniform(15, 25, (4, *shape)), edge,
                         c_node=generator.uniform(5, 8, shape), c_ex=generator.uniform(0.5, 1.0, (4, *shape)))
    nodes = generator.uniform(0.5, 1.5, shape)
    exchange = np.broadcast_to(nodes, (4, *shape)).copy()
    start = network.charge(nodes, exchange)
    for update in range(7):
        nodes, exchange = network.phase(nodes, exchange, "phi2" if update % 2 == 0 else "phi1")
        assert network.charge(nodes, exchange) == pytest.approx(start, rel=1e-13)


def test_uniform_image_stays_put():
    network = nw.Network.uniform(4, 4, 150.0, (25.0, 20.0, 25.0, 20.0), c_ex=0.7)
    assert network.run(np.full((4, 4), 0.9), 20) == pytest.approx(0.9, abs=1e-14)


def test_mirror_edge_is_an_even_reflection():
    generator = np.random.default_rng(7)
    image = generator.uniform(0.5, 1.5, (4, 4))
    mirror = nw.Network.uniform(4, 4, RATIO, 1.0).run(image, 20)
    unfolded = np.block([[image, image[:, ::-1]], [image[::-1, :], image[::-1, ::-1]]])
    periodic = nw.Network.uniform(8, 8, RATIO, 1.0, edge="periodic").run(unfolded, 20)
    assert mirror == pytest.approx(periodic[:, :4, :4], abs=1e-14)


# KERNEL RELATIONS

def test_variance_grows_by_2_alpha_per_update_on_each_axis():
    size = 41
    trace = nw.Network.uniform(size, size, RATIO, 1.0).run(nw.impulse(size, size, 20, 20), 12)
    for updates in range(13):
        rows, cols = kernel.second_moment(trace[updates])
        assert rows == pytest.approx(2 * updates * ALPHA, abs=1e-12)
        assert cols == pytest.approx(2 * updates * ALPHA, abs=1e-12)
        assert rows == pytest.approx(eq.sigma_after(updates, RATIO, 1.0) ** 2, abs=1e-12)


def test_one_update_weight_ratio_is_c_p_over_c_e():
    trace = nw.Network.uniform(6, 6, RATIO, 1.0).run(nw.impulse(6, 6, 2, 3), 1)
    assert kernel.weight_ratio(trace[1], (2, 3)) == pytest.approx(RATIO)


def test_parasitics_enter_the_weight_ratio():
    trace = nw.Network.uniform(6, 6, 150.0, 20.0, c_node=7.0, c_ex=0.8).run(nw.impulse(6, 6, 2, 3), 1)
    assert kernel.weight_ratio(trace[1], (2, 3)) == pytest.approx(157.0 / 20.8)


def test_equation_10_follows_from_equation_9():
    # one update of an inner impulse is equation 9 with the sigma of equation 10
    image = nw.impulse(5, 5, 2, 2)
    trace = nw.Network.uniform(5, 5, RATIO, 1.0).run(image, 1)
    sigma = eq.sigma_per_update(RATIO, 1.0)
    padded = np.pad(image, 1)
    neighbours = [padded[:-2, 1:-1], padded[2:, 1:-1], padded[1:-1, :-2], padded[1:-1, 2:]]
    assert trace[1] == pytest.approx(eq.gaussian_update(image, neighbours, sigma), abs=1e-15)
    assert kernel.sigma_from_ratio(kernel.weight_ratio(trace[1], (2, 2))) == pytest.approx(sigma)


def test_two_filters_compose_by_adding_variances():
    size = 41
    first, second = 0.05, 0.1
    middle = nw.Network.ideal(size, size, first).run(nw.impulse(size, size, 20, 20), 6)[-1]
    final = nw.Network.ideal(size, size, second).run(middle, 4)[-1]
    expected = 2 * 6 * first + 2 * 4 * second
    assert kernel.second_moment(final) == pytest.approx((expected, expected), abs=1e-12)


def test_closed_cell_reaches_each_neighbour_twice():
    trace = nw.Network.uniform(2, 2, RATIO, 1.0, edge="periodic").run(nw.impulse(2, 2, 0, 0), 1)
    assert trace[1][0, 0] == pytest.approx(RATIO / (RATIO + 4))
    assert trace[1][0, 0] / trace[1][0, 1] == pytest.approx(3.75)
    assert trace[1][0, 0] / trace[1][1, 0] == pytest.approx(3.75)


@pytest.mark.parametrize("mode, decay", [
    ([[1, -1], [1, -1]], 1 - 4 * ALPHA),
    ([[1, 1], [-1, -1]], 1 - 4 * ALPHA),
    ([[1, -1], [-1, 1]], 1 - 8 * ALPHA),
])
def test_closed_cell_modes_decay(mode, decay):
    mode = np.array(mode, dtype=float)
    trace = nw.Network.uniform(2, 2, RATIO, 1.0, edge="periodic").run(mode, 5)
    for updates in range(6):
        assert trace[updates] == pytest.approx(mode * decay ** updates, abs=1e-14)


# FIGURES OF THE DESIGN REVIEW

REVIEW = tomllib.loads((CASES / "network_review.toml").read_text())


@pytest.mark.parametrize("case", REVIEW["case"], ids=lambda case: case["name"])
def test_review_figure(case):
    rows, cols, ratio = REVIEW["rows"], REVIEW["cols"], REVIEW["c_p_over_c_e"]
    updates = nw.updates_for(REVIEW["cycles"])
    image = nw.step(rows, cols, case["orientation"], 0.0, 1.0)
    drawn = nw.Network.uniform(rows, cols, ratio, case["scale"]).run(image, updates)
    ideal = nw.Network.ideal(rows, cols, 1 / (ratio + 4)).run(image, updates)
    error = kernel.node_error_pct(nw.cycle_ends(drawn), nw.cycle_ends(ideal), 1.0)
    assert round(error, case["digits"]) == case["error_pct"]


# CYCLES AND STIMULI

def test_cycle_ends_are_every_second_update():
    trace = np.arange(21)
    assert nw.updates_for(10) == 20
    assert list(nw.cycle_ends(trace)) == [2, 4, 6, 8, 10, 12, 14, 16, 18, 20]


def test_step_orientations():
    assert nw.step(4, 4, "columns").tolist()[0] == [0, 0, 1, 1]
    assert nw.step(4, 4, "rows")[:, 0].tolist() == [0, 0, 1, 1]


# INPUT LIMITS

@pytest.mark.parametrize("arguments, name", [
    (dict(c_p=0.0), "c_p"),
    (dict(c_e=-1.0), "c_e"),
    (dict(c_e=(1.0, 1.0, 1.0)), "c_e"),
    (dict(c_e="1.0"), "c_e"),
    (dict(c_node=-1e-9), "c_node"),
    (dict(c_ex=float("nan")), "c_ex"),
    (dict(edge="open"), "edge"),
    (dict(rows=0), "rows"),
    (dict(cols=2.0), "cols"),
])
def test_bad_network_is_named(arguments, name):
    settings = dict(rows=4, cols=4, c_p=RATIO, c_e=1.0, edge="mirror", c_node=0.0, c_ex=0.0) | arguments
    with pytest.raises(nw.NetworkError, match=name):
        nw.Network.uniform(**settings)


def test_zero_parasitics_and_smallest_grid_pass():
    assert nw.Network.uniform(1, 1, RATIO, 1e-18, c_node=0.0, c_ex=0.0).run(np.ones((1, 1)), 2).shape == (3, 1, 1)


@pytest.mark.parametrize("alpha", [0.25, 0.0])
def test_ideal_network_rejects_alpha_past_its_limits(alpha):
    assert nw.Network.ideal(2, 2, 0.25 - 1e-9)
    with pytest.raises(nw.NetworkError, match="alpha"):
        nw.Network.ideal(2, 2, alpha)


def test_bad_run_inputs_are_named():
    network = nw.Network.uniform(4, 4, RATIO, 1.0)
    with pytest.raises(nw.NetworkError, match="updates"):
        network.run(np.zeros((4, 4)), 2.0)
    with pytest.raises(nw.NetworkError, match="initial"):
        network.run(np.zeros((4, 3)), 2)
    with pytest.raises(nw.NetworkError, match="initial"):
        network.run(np.full((4, 4), np.nan), 2)
    with pytest.raises(nw.NetworkError, match="phase"):
        network.phase(np.zeros((4, 4)), np.zeros((4, 4, 4)), "phi3")
    with pytest.raises(nw.NetworkError, match="orientation"):
        nw.step(4, 4, "diagonal")
    with pytest.raises(nw.NetworkError, match="cycles"):
        nw.updates_for(1.5)
    with pytest.raises(nw.NetworkError, match="row"):
        nw.impulse(4, 4, 4, 0)


# PROBED INPUTS

def test_impulse_and_step_check_their_arguments():
    with pytest.raises(nw.NetworkError, match="row"):
        nw.impulse(4, 4, True, 1)
    with pytest.raises(nw.NetworkError, match="col"):
        nw.impulse(4, 4, 1, 1.0)
    with pytest.raises(nw.NetworkError, match="height"):
        nw.impulse(4, 4, 1, 1, height=np.nan)
    with pytest.raises(nw.NetworkError, match="high"):
        nw.step(4, 4, "rows", high="150")
    with pytest.raises(nw.NetworkError, match="cols"):
        nw.step(4, 0, "rows")
    with pytest.raises(nw.NetworkError, match="columns"):
        nw.step(4, 1, "columns")
    assert nw.step(4, 2, "columns").tolist()[0] == [0, 1]


@pytest.mark.parametrize("c_p", [[["7.5", "7.5"]], [[1.0, 2.0], [3.0]]])
def test_garbled_capacitors_fail(c_p):
    with pytest.raises(nw.NetworkError, match="c_p"):
        nw.Network(c_p, 1.0)


def test_overflowing_capacitors_fail():
    with pytest.raises(nw.NetworkError, match="floating-point"):
        nw.Network([[1e308, 1e308]], 1e308)


def test_phase_checks_voltage_shapes():
    network = nw.Network.uniform(2, 3, RATIO, 1.0)
    with pytest.raises(nw.NetworkError, match="node_voltages"):
        network.phase(np.zeros((3, 2)), np.zeros((4, 2, 3)), "phi2")
    with pytest.raises(nw.NetworkError, match="exchange_voltages"):
        network.phase(np.zeros((2, 3)), np.zeros((2, 3)), "phi1")
    with pytest.raises(nw.NetworkError, match="initial"):
        network.run([["1", "0", "0"], ["0", "0", "0"]], 2)


def test_update_count_is_bounded():
    assert nw.updates_for(nw.MOST_UPDATES // 2) == nw.MOST_UPDATES
    with pytest.raises(nw.NetworkError, match="cycles"):
        nw.updates_for(nw.MOST_UPDATES // 2 + 1)
    with pytest.raises(nw.NetworkError, match="updates"):
        nw.Network.uniform(1, 1, RATIO, 1.0).run(np.ones((1, 1)), nw.MOST_UPDATES + 1)
    with pytest.raises(nw.NetworkError, match="rows"):
        nw.Network.uniform(10 ** 400, 1, RATIO, 1.0)


def test_cycle_ends_need_a_whole_cycle():
    assert nw.cycle_ends(np.zeros((3, 2, 2))).shape == (1, 2, 2)
    for bad in (np.zeros((2, 2, 2)), 0.0, None, "abc", []):
        with pytest.raises(nw.NetworkError, match="trace"):
            nw.cycle_ends(bad)
