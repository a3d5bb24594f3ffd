"""Topology of dampix_cell: its pixels, exchange links, ports, and arrays of abutted cells."""

from dampix import network, values

# Pixel number: (row, column) inside the cell; P1 is top left
PIXELS = {1: (0, 0), 2: (0, 1), 3: (1, 0), 4: (1, 1)}
DIRECTIONS = network.DIRECTIONS
OFFSETS = dict(zip(DIRECTIONS, network.OFFSETS))
VERTICAL = ("north", "south")

CONTROL = (["az", "az_b", "cds", "cds_b", "rst_b"]
           + [f"sel{k}" for k in PIXELS] + [f"sel{k}_b" for k in PIXELS]
           + ["phi1", "phi2"]
           + [f"{line}{k}" for line in ("ref", "wr") for k in PIXELS]
           + [f"wr{k}_b" for k in PIXELS]
           + [f"{line}{k}" for line in ("rd", "pl") for k in PIXELS])
SUPPLY = ["avdd", "avss"]
MOST_CELLS = 64  # along either axis of an array
ANALOG = ["vpl", "vref", "ramp", "vab", "sfb", "vbp", "vcp", "vcn", "cmp"]
PHOTODIODES = [f"pd{k}" for k in PIXELS]


class CellError(ValueError):
    pass


def links():
    """The 16 exchange capacitors: one per pixel and direction, with the net its phi2 switch reaches.

    A link inside the cell (block A) reaches the neighbour's node; one that leaves the cell
    (block B) reaches a far terminal on the edge it crosses.
    """
    found = []
    for pixel, (row, col) in PIXELS.items():
        for direction in DIRECTIONS:
            row_step, col_step = OFFSETS[direction]
            target = (row + row_step, col + col_step)
            inside = [other for other, place in PIXELS.items() if place == target]
            if inside:
                block, reaches = "A", f"node{inside[0]}"
            else:
                block, reaches = "B", far_terminal(pixel, direction)
            found.append({
                "name": f"{pixel}{direction[0]}", "pixel": pixel, "direction": direction, "block": block,
                "plate": f"ex{pixel}{direction[0]}", "reaches": reaches, "vertical": direction in VERTICAL,
            })
    return found


def far_terminal(pixel, direction):
    return f"{direction[0]}{pixel}_far"


def far_terminals():
    return [link["reaches"] for link in links() if link["block"] == "B"]


def ports():
    return SUPPLY + ANALOG + PHOTODIODES + CONTROL + [f"node{k}" for k in PIXELS] + far_terminals()


def array(rows, cols):
    """Instances of an array of rows x cols cells with mirror edges.

    Each instance is (row, col, {port: net}) for the cell-level ports that depend on the place:
    nodeK on the pixel's net v_R_C (pixel row and column in the array) and each far terminal on the
    node of the pixel beyond that edge, or on its own node at the edge of the array.
    """
    rows = values.count("rows", rows, CellError, 1, MOST_CELLS)
    cols = values.count("cols", cols, CellError, 1, MOST_CELLS)
    pixel_rows, pixel_cols = 2 * rows, 2 * cols
    found = []
    for row in range(rows):
        for col in range(cols):
            nets = {}
            for pixel, (inner_row, inner_col) in PIXELS.items():
                nets[f"node{pixel}"] = pixel_net(2 * row + inner_row, 2 * col + inner_col)
            for link in links():
                if link["block"] != "B":
                    continue
                inner_row, inner_col = PIXELS[link["pixel"]]
                here = (2 * row + inner_row, 2 * col + inner_col)
                row_step, col_step = OFFSETS[link["direction"]]
                there = (here[0] + row_step, here[1] + col_step)
                if not (0 <= there[0] < pixel_rows and 0 <= there[1] < pixel_cols):
                    there = here
                nets[link["reaches"]] = pixel_net(*there)
            found.append((row, col, nets))
    return found


def pixel_net(row, col):
    return f"v_{row}_{col}"
