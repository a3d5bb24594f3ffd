"""Device capacitance on the cell's state nodes and exchange plates, before any wiring is drawn."""

from pathlib import Path

from dampix import render, runner

FREQUENCY = 1e6
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

# Terminals on one state node and on one exchange plate, as they sit in the gap between the
# phases: every switch off, and the gates of the output switch's dummies on the complements. The
# PMOS dummy conducts only near the top of the state range, so C_node is read at one voltage (the
# middle) and rises by about 0.6 fF toward 1.5 V.
NODE_TERMINALS = {"exchange": 8, "reference": 1, "output_nmos": 1, "output_pmos": 1,
                  "output_dummy_nmos": 1, "output_dummy_pmos": 1}
PLATE_TERMINALS = {"exchange": 2}


class ParasiticError(ValueError):
    pass


def terminals(switches):
    """The terminal kinds of NODE_TERMINALS and PLATE_TERMINALS with their devices and bias."""
    output = switches["node_output"]
    plain = {
        "exchange": (switches["exchange"], "0", "avss", False),
        "reference": (switches["reference"], "0", "avss", False),
        "output_nmos": (output["nmos"]["switch"], "0", "avss", False),
        "output_pmos": (output["pmos"]["switch"], "avdd", "avdd", False),
        "output_dummy_nmos": (output["nmos"]["dummy"], "avdd", "avss", True),
        "output_dummy_pmos": (output["pmos"]["dummy"], "0", "avdd", True),
    }
    return [{"name": name, "model": part["model"], "w": part["w"], "l": part["l"], "gate": gate, "bulk": bulk,
             "shorted": shorted} for name, (part, gate, bulk, shorted) in plain.items()]


def deck(switches, corner, node_v):
    template = render.ENVIRONMENT.get_template("tables/terminals.sp.j2")
    return template.render(terminals=terminals(switches), corner=corner, node_v=node_v, frequency=f"{FREQUENCY:g}")


def measure(switches, corner, node_v, folder):
    """{terminal kind: fF} from one AC run."""
    figures = runner.run(deck(switches, corner, node_v), Path(folder), "terminals")
    found = {}
    for terminal in terminals(switches):
        value = figures.get(f"{terminal['name']}_ff")
        if value is None:
            raise ParasiticError(f"the terminal deck printed no {terminal['name']}_ff")
        if not 0 < value < 100:
            raise ParasiticError(f"{terminal['name']}_ff = {value:g} fF is no terminal capacitance")
        found[terminal["name"]] = round(value, 4)
    return found


def totals(found, node_wiring_ff, exchange_wiring_ff):
    """C_node and C_Ex: device terminals counted on each net, plus the wiring estimate."""
    missing = sorted(set(NODE_TERMINALS) - set(found))
    if missing:
        raise ParasiticError(f"no capacitance of the terminal {', '.join(missing)}")
    node_devices = sum(count * found[name] for name, count in NODE_TERMINALS.items())
    plate_devices = sum(count * found[name] for name, count in PLATE_TERMINALS.items())
    return {
        "terminals_ff": found,
        "node_devices_ff": round(node_devices, 4),
        "node_wiring_ff": node_wiring_ff,
        "c_node_ff": round(node_devices + node_wiring_ff, 4),
        "exchange_devices_ff": round(plate_devices, 4),
        "exchange_wiring_ff": exchange_wiring_ff,
        "c_ex_ff": round(plate_devices + exchange_wiring_ff, 4),
    }
