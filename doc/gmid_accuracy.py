"""Writes the accuracy table of the note "Sizing engine" to standard output.

    make tables && .venv/bin/python doc/gmid_accuracy.py

Each point lies off the tables' grid in width, length, drain and source-bulk voltage. The gate
voltage for the current is read from the table (at_current), one .op of the single device runs at
that gate voltage, and the table's figures are compared with the operating point's.
"""

import sys
import tempfile
from pathlib import Path

from dampix import gmid, render

POINTS = [
    {"w": 0.9, "l": 1.3, "vds": 0.63, "vsb": 0.37},
    {"w": 7.0, "l": 7.0, "vds": 0.33, "vsb": 0.0},
    {"w": 2.0, "l": 2.3, "vds": 1.2, "vsb": 0.7},
    {"w": 0.35, "l": 0.52, "vds": 0.7, "vsb": 0.1},
]
CURRENTS = (1e-7, 1e-6, 1e-5)
QUANTITIES = ("gm_id", "gm_gds", "cgg_w")


def main(folder="build/gmid"):
    tables = gmid.Tables(folder)
    corner = render.corners()["tt"]
    print("| Device | W um | L um | V_DS V | V_SB V | I_D uA | current at the table's V_GS | gm/ID | gm/gds | Cgg/W |")
    print("| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |")
    with tempfile.TemporaryDirectory() as runs:
        for model in gmid.MODELS:
            table = tables.get(model, "tt")
            for index, point in enumerate(POINTS):
                for current in CURRENTS:
                    vgs = table.at_current("vgs", current, **point)
                    direct = gmid.operating_point(model, corner, vgs=vgs, folder=Path(runs) / f"{model}-{index}",
                                                  **point)
                    cells = [f"{100 * (current / direct['id'] - 1):+.1f} %"]
                    for quantity in QUANTITIES:
                        value = table.at_current(quantity, current, **point)
                        cells.append(f"{100 * (value / direct[quantity] - 1):+.1f} %")
                    print(f"| {model.removeprefix('sg13_hv_')} | {point['w']:g} | {point['l']:g} | {point['vds']:g} "
                          f"| {point['vsb']:g} | {current * 1e6:g} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(*sys.argv[1:])
