"""Writes the accuracy tables of the note "Sizing engine" to standard output.

    make tables && .venv/bin/python doc/gmid_accuracy.py

Each point lies off the tables' grid in width, length, drain and source-bulk voltage. The gate
voltage for the current is read from the table (at_current), one .op of the single device runs at
that gate voltage, and the table's figures are compared with the operating point's.
"""

import sys
import tempfile
from pathlib import Path

from dampix import gmid, render, runner

POINTS = [
    {"w": 0.9, "l": 1.3, "vds": 0.63, "vsb": 0.37},
    {"w": 7.0, "l": 7.0, "vds": 0.33, "vsb": 0.0},
    {"w": 2.0, "l": 2.3, "vds": 1.2, "vsb": 0.7},
    {"w": 0.35, "l": 0.52, "vds": 0.7, "vsb": 0.1},
]
CURRENTS = (1e-7, 1e-6, 1e-5)
QUANTITIES = ("gm_id", "gm_gds", "cgg_w")
WIDTHS = (0.3, 0.6, 1.0, 1.2, 1.5, 4.0, 10.0)
CGG_DECK = """gate capacitance of one sg13_hv_nmos by AC
.lib cornerMOShv.lib mos_tt
Vg g 0 dc 1.0 ac 1
Vd d 0 1.0
XM d g 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
.control
set num_threads=1
op
let terms = @n.xm.nsg13_hv_nmos[cgg] + @n.xm.nsg13_hv_nmos[cgsol] + @n.xm.nsg13_hv_nmos[cgdol]
print terms
ac lin 1 1meg 1meg
let cgg_ac = -imag(i(vg))/(2*pi*1e6)
print cgg_ac
.endc
.end
"""


def width_table(corner, runs):
    print("| W um | I_D / W, A per um | Vth V |")
    print("| ---: | ---: | ---: |")
    for w in WIDTHS:
        direct = gmid.operating_point("sg13_hv_nmos", corner, w=w, l=1.2, vgs=0.7, vds=0.6, vsb=0.5,
                                      folder=Path(runs) / f"width-{w}")
        print(f"| {w:g} | {direct['id'] / w:.3g} | {direct['vth']:.4f} |")
    print()


def lookup_table(table, corner, runs):
    point = dict(POINTS[0])
    vgs = table.at_current("vgs", 1e-7, **point)
    direct = gmid.operating_point("sg13_hv_nmos", corner, vgs=vgs, folder=Path(runs) / "lookup", **point)
    fixed_voltage = table.at("id", vgs=vgs, **point)
    print("| Lookup | I_D against the .op |")
    print("| --- | ---: |")
    print(f"| fixed gate voltage, {vgs:.4f} V | {100 * (fixed_voltage / direct['id'] - 1):+.1f} % |")
    print(f"| fixed current, 0.1 uA | {100 * (1e-7 / direct['id'] - 1):+.1f} % |")
    print()


def cgg_check(runs):
    figures = runner.run(CGG_DECK, Path(runs) / "cgg", "cgg")
    print(f"Cgg at W 1 um, L 1 um, V_GS = V_DS = 1 V, tt: {figures['terms'] * 1e15:.2f} fF from the model's three"
          f" terms, {figures['cgg_ac'] * 1e15:.2f} fF from a 1 MHz AC reading")
    print()


def main(folder="build/gmid"):
    tables = gmid.Tables(folder)
    corner = render.corners()["tt"]
    with tempfile.TemporaryDirectory() as runs:
        width_table(corner, runs)
        lookup_table(tables.get("sg13_hv_nmos", "tt"), corner, runs)
        cgg_check(runs)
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
