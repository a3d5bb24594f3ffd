from collections import Counter

import pytest

from dampix import cell
from dampix import network as nw

OPPOSITE = {"north": "south", "south": "north", "east": "west", "west": "east"}
NODE = {f"node{pixel}": pixel for pixel in cell.PIXELS}


def place_after(pixel, direction):
    row, col = cell.PIXELS[pixel]
    row_step, col_step = cell.OFFSETS[direction]
    return row + row_step, col + col_step


# LINKS

def test_sixteen_links_eight_in_each_block():
    links = cell.links()
    assert len(links) == 16
    assert Counter(link["block"] for link in links) == {"A": 8, "B": 8}


def test_every_pixel_owns_one_link_per_direction():
    owned = Counter((link["pixel"], link["direction"]) for link in cell.links())
    assert set(owned) == {(pixel, direction) for pixel in cell.PIXELS for direction in cell.DIRECTIONS}
    assert set(owned.values()) == {1}


def test_names_and_plates_are_unique():
    links = cell.links()
    assert len({link["name"] for link in links}) == 16
    assert len({link["plate"] for link in links}) == 16
    assert {link["name"] for link in links if link["pixel"] == 2} == {"2n", "2e", "2s", "2w"}


def test_block_a_links_reach_the_neighbour_inside_the_cell():
    links = {(link["pixel"], link["direction"]): link for link in cell.links()}
    for (pixel, direction), link in links.items():
        if link["block"] != "A":
            continue
        other = NODE[link["reaches"]]
        assert cell.PIXELS[other] == place_after(pixel, direction)
        assert links[(other, OPPOSITE[direction])]["reaches"] == f"node{pixel}"


def test_block_b_links_leave_the_cell_on_a_far_terminal():
    for link in cell.links():
        inside = place_after(link["pixel"], link["direction"]) in cell.PIXELS.values()
        assert (link["block"] == "A") == inside
        if link["block"] == "B":
            assert link["reaches"] == f"{link['direction'][0]}{link['pixel']}_far"


def test_vertical_links_are_north_and_south():
    for link in cell.links():
        assert link["vertical"] == (link["direction"] in ("north", "south"))


def test_p1_links_by_hand():
    found = {link["direction"]: (link["block"], link["reaches"]) for link in cell.links() if link["pixel"] == 1}
    assert found == {"north": ("B", "n1_far"), "east": ("A", "node2"), "south": ("A", "node3"),
                     "west": ("B", "w1_far")}


# PORTS

def test_ports_are_unique():
    ports = cell.ports()
    assert len(ports) == len(set(ports)) == 62


def test_ports_hold_every_node_and_far_terminal():
    ports = cell.ports()
    assert set(NODE) <= set(ports)
    far = [link["reaches"] for link in cell.links() if link["block"] == "B"]
    assert sorted(far) == sorted(cell.far_terminals()) == sorted(port for port in ports if port.endswith("_far"))
    for line in ("phi1", "phi2", "az", "az_b", "avdd", "avss", "vref", "cmp"):
        assert line in ports


def test_ports_hold_the_pixel_lines():
    ports = cell.ports()
    for line in ("ramp", "vab", "sfb", "cds", "cds_b", "rst_b", "pd1", "pd4", "sel1", "sel4_b"):
        assert line in ports
    assert "rst" not in ports  # the reset is a lone PMOS, asserted low


# ARRAY

def test_array_of_2_by_2_by_hand():
    found = cell.array(2, 2)
    assert [(row, col) for row, col, _ in found] == [(0, 0), (0, 1), (1, 0), (1, 1)]
    nets = {(row, col): place for row, col, place in found}
    first = nets[(0, 0)]
    assert [first[f"node{pixel}"] for pixel in cell.PIXELS] == ["v_0_0", "v_0_1", "v_1_0", "v_1_1"]
    assert first["e2_far"] == "v_0_2"
    assert first["n1_far"] == "v_0_0"
    assert first["w1_far"] == "v_0_0"
    assert first["s4_far"] == "v_2_1"
    assert nets[(0, 1)]["w1_far"] == "v_0_1"
    assert nets[(0, 1)]["e2_far"] == "v_0_3"
    assert nets[(1, 1)]["s4_far"] == "v_3_3"
    assert nets[(1, 1)]["w3_far"] == "v_3_1"


def test_every_array_net_is_a_port():
    ports = set(cell.ports())
    for _, _, nets in cell.array(2, 3):
        assert set(nets) == set(NODE) | set(cell.far_terminals())
        assert set(nets) <= ports


@pytest.mark.parametrize("rows, cols", [(1, 1), (1, 3), (2, 3), (3, 2)])
def test_array_wires_the_mirror_network(rows, cols):
    # every exchange capacitor reaches in phi2 the node that the network model sends it to
    model = nw.Network.uniform(2 * rows, 2 * cols, 1.0, 1.0, "mirror")
    for row, col, nets in cell.array(rows, cols):
        for link in cell.links():
            inner_row, inner_col = cell.PIXELS[link["pixel"]]
            here = (2 * row + inner_row, 2 * col + inner_col)
            target_rows, target_cols = model.targets[cell.DIRECTIONS.index(link["direction"])]
            expected = cell.pixel_net(int(target_rows[here]), int(target_cols[here]))
            assert nets[link["reaches"]] == expected, (row, col, link["name"])


@pytest.mark.parametrize("rows, cols", [(1, 1), (1, 64), (64, 1), (64, 64)])
def test_array_sizes_at_their_limits_pass(rows, cols):
    found = cell.array(rows, cols)
    assert len(found) == rows * cols
    assert found[-1][2]["node4"] == f"v_{2 * rows - 1}_{2 * cols - 1}"


@pytest.mark.parametrize("rows, cols, name", [
    (0, 1, "rows"),
    (1, 0, "cols"),
    (65, 1, "rows"),
    (1, 65, "cols"),
    (-1, 1, "rows"),
    (2.0, 1, "rows"),
    (True, 1, "rows"),
    (1, "2", "cols"),
    (1, None, "cols"),
])
def test_array_sizes_past_their_limits_fail(rows, cols, name):
    with pytest.raises(cell.CellError, match=name):
        cell.array(rows, cols)
