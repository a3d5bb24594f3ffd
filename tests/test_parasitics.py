import math
import re

import pytest

from dampix import cmim, parasitics, runner

NMOS, PMOS = parasitics.NMOS, parasitics.PMOS
TT = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27, "cap": "typ"}
NODE_V = 1.0

# Switches of the sized cell, as dampix.sizing.size_cell_switches returns them
LEAST_NMOS = {"model": NMOS, "w": 0.3, "l": 0.45}
SWITCHES = {
    "exchange": dict(LEAST_NMOS),
    "reference": dict(LEAST_NMOS),
    "plate_rail": dict(LEAST_NMOS),
    "plate_input": dict(LEAST_NMOS),
    "node_output": {
        "nmos": {"switch": {"model": NMOS, "w": 0.6, "l": 0.45}, "dummy": dict(LEAST_NMOS)},
        "pmos": {"switch": {"model": PMOS, "w": 0.6, "l": 0.4}, "dummy": {"model": PMOS, "w": 0.3, "l": 0.4}},
    },
}

# The ramp and the AC reading see the same model charges at the same bias and agree to about
# 0.1 % when both are right. 2 % leaves room for the ramp averaging C(V) over 0.1 V and still
# catches a terminal read at the wrong bias, long before a factor of 2.
RAMP_TOLERANCE = 0.02

# Each terminal is charged from a ramp of 0.1 V centred on NODE_V through its own ammeter, with
# every bulk on its rail and every gate as it is held between the phases.
RAMP = """terminal capacitance from the charge of a slow ramp
.lib cornerMOShv.lib mos_tt
.temp 27

Vsup avdd 0 3.3
Vmid mid 0 1.0
Vramp ramp 0 pwl(0 0.95 10n 0.95 110n 1.05 150n 1.05)

* AMMETERS
Vexchange ramp exchange 0
Vreference ramp reference 0
Voutput_nmos ramp output_nmos 0
Voutput_pmos ramp output_pmos 0
Voutput_dummy_nmos ramp output_dummy_nmos 0
Voutput_dummy_pmos ramp output_dummy_pmos 0

* TERMINALS
Xexchange exchange 0 mid 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
Xreference reference 0 mid 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
Xoutput_nmos output_nmos 0 mid 0 sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
Xoutput_pmos output_pmos avdd mid avdd sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
Xoutput_dummy_nmos output_dummy_nmos avdd output_dummy_nmos 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
Xoutput_dummy_pmos output_dummy_pmos 0 output_dummy_pmos avdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1

.control
set num_threads=1
tran 0.2n 150n
meas tran exchange_charge integ i(vexchange) from=5n to=130n
meas tran reference_charge integ i(vreference) from=5n to=130n
meas tran output_nmos_charge integ i(voutput_nmos) from=5n to=130n
meas tran output_pmos_charge integ i(voutput_pmos) from=5n to=130n
meas tran output_dummy_nmos_charge integ i(voutput_dummy_nmos) from=5n to=130n
meas tran output_dummy_pmos_charge integ i(voutput_dummy_pmos) from=5n to=130n
let exchange_ff = exchange_charge/0.1*1e15
let reference_ff = reference_charge/0.1*1e15
let output_nmos_ff = output_nmos_charge/0.1*1e15
let output_pmos_ff = output_pmos_charge/0.1*1e15
let output_dummy_nmos_ff = output_dummy_nmos_charge/0.1*1e15
let output_dummy_pmos_ff = output_dummy_pmos_charge/0.1*1e15
print exchange_ff reference_ff output_nmos_ff output_pmos_ff output_dummy_nmos_ff output_dummy_pmos_ff
.endc
.end
"""

CMIM = """cap_cmim admittance at 1 MHz
.lib cornerCAP.lib cap_SECTION
.temp 27

Vsmall small 0 dc 0 ac 1
Vlarge large 0 dc 0 ac 1
Xsmall small 0 cap_cmim w=3.66u l=3.67u
Xlarge large 0 cap_cmim w=10.05u l=10.05u

.control
set num_threads=1
ac lin 1 1e6 1e6
let small_ff = -imag(i(vsmall))/(2*pi*1e6)*1e15
let large_ff = -imag(i(vlarge))/(2*pi*1e6)*1e15
print small_ff large_ff
.endc
.end
"""
CMIM_SIZES = {"small": (3.66, 3.67), "large": (10.05, 10.05)}

# sg13g2_hv_nmos_psp at tt, as written in the kit's HV MOS parameter library (SI units)
CARD = {
    "swjuncap": 3.0,
    "cjorbot": 8.5856e-4, "vbirbot": 0.74373, "pbot": 0.27424,
    "cjorsti": 2.4557e-11, "vbirsti": 1.597, "psti": 0.16571,
    "cjorgat": 1.3846e-11, "vbirgat": 0.6629, "pgat": 0.1451,
    "toxovo": 7.4256e-9, "epsroxo": 3.9, "lov": 6.3866e-8, "novo": 5.5814e24,
    "cfrw": 1.2e-16, "wot": 3e-8, "dwq": 3e-8,
}
CORNER_SCALED = ("cjorbot", "cjorsti", "cjorgat", "toxovo")
EPSILON_0 = 8.8541878e-12
EPSILON_SI = 11.8 * EPSILON_0
CHARGE = 1.6021918e-19


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return parasitics.measure(SWITCHES, TT, NODE_V, tmp_path_factory.mktemp("terminals"))


@pytest.fixture(scope="module")
def ramped(tmp_path_factory):
    return runner.run(RAMP, tmp_path_factory.mktemp("ramp"), "ramp")


# TERMINALS AGAINST A RAMP
@pytest.mark.parametrize("kind", sorted(parasitics.NODE_TERMINALS))
def test_terminal_against_ramp(kind, measured, ramped):
    assert ramped[f"{kind}_ff"] > 0
    assert measured[kind] == pytest.approx(ramped[f"{kind}_ff"], rel=RAMP_TOLERANCE)


def test_terminal_bulks_are_on_driven_nets():
    deck = parasitics.deck(SWITCHES, TT, NODE_V)
    driven = {"0"} | set(re.findall(r"(?m)^V\w+\s+(\S+)\s+0\b", deck))
    bulks = re.findall(r"(?m)^X\w+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+sg13_hv_", deck)
    assert bulks
    assert set(bulks) <= driven, f"bulk nets left floating: {sorted(set(bulks) - driven)}"


# OFF NMOS BY HAND
def junction(zero_bias, built_in, grading, reverse):
    return zero_bias * (1 + reverse / built_in) ** -grading


def test_model_card_holds_hand_values():
    _, kit = runner.kit_root()
    models = kit / "models"
    parameters = (models / "sg13g2_moshv_parm.lib").read_text()
    card = re.search(r"(?ims)^\.model\s+sg13g2_hv_nmos_psp\s+psp103va\b(.*?)^\s*$", parameters)
    assert card, "no sg13g2_hv_nmos_psp card"
    expressions = {name.lower(): text for name, text in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", card[1])}
    for name, value in CARD.items():
        numbers = [float(text) for text in re.findall(r"(?<![\w.])\d+\.?\d*(?:e[-+]?\d+)?", expressions[name], re.I)]
        assert any(math.isclose(number, value, rel_tol=1e-9) for number in numbers), (name, expressions[name])

    corners = (models / "cornerMOShv.lib").read_text()
    typical = re.search(r"(?ims)^\.LIB\s+mos_tt\s*$(.*?)^\.ENDL", corners)[1]
    for name in CORNER_SCALED:
        factor = re.search(rf"(?im)^\s*\.param\s+sg13g2_hv_nmos_{name}\s*=\s*(\S+)", typical)
        assert float(factor[1]) == 1.0, name


def test_off_nmos_against_model_card(measured):
    width, z1 = 0.3e-6, 0.34e-6
    drain_area, drain_perimeter = width * z1, 2 * (width + z1)

    # junction, bulk at 0 V
    # With swjuncap = 3 the model takes the gate edge (W - 2 wot) out of the drawn perimeter.
    gate_edge = width - 2 * CARD["wot"]
    bottom = junction(CARD["cjorbot"], CARD["vbirbot"], CARD["pbot"], NODE_V) * drain_area
    isolation = junction(CARD["cjorsti"], CARD["vbirsti"], CARD["psti"], NODE_V) * (drain_perimeter - gate_edge)
    gate_side = junction(CARD["cjorgat"], CARD["vbirgat"], CARD["pgat"], NODE_V) * gate_edge

    # gate-drain overlap
    # The gate sits NODE_V below the drain, so the overlap doping (novo) is depleted and
    # the oxide capacitance is taken in series with the depletion layer.
    oxide = EPSILON_0 * CARD["epsroxo"] / CARD["toxovo"]
    body = math.sqrt(2 * CHARGE * EPSILON_SI * CARD["novo"]) / oxide
    surface_root = (math.sqrt(body * body + 4 * NODE_V) - body) / 2
    overlap = oxide * CARD["lov"] * (gate_edge + CARD["dwq"]) * body / (body + 2 * surface_root)

    # outer fringe, cfrw per um of width
    fringe = CARD["cfrw"] * (width + CARD["dwq"]) / 1e-6

    # The junction constants hold at trj = 21 C, and their shift to 27 C is under 1 %, so
    # it is left out. 5 % is ten times that and below the smallest part (the fringe, 20 %).
    hand_ff = (bottom + isolation + gate_side + overlap + fringe) * 1e15
    assert measured["exchange"] == pytest.approx(hand_ff, rel=0.05)


# CMIM AGAINST AC
@pytest.mark.parametrize("section", ["typ", "wcs"])
def test_cmim_against_ac(section, tmp_path):
    figures = runner.run(CMIM.replace("SECTION", section), tmp_path, f"cmim_{section}")
    constants = cmim.kit_constants()
    for name, (width, length) in CMIM_SIZES.items():
        simulated = figures[f"{name}_ff"]
        assert simulated > 0
        assert cmim.capacitance(width, length, constants, section) == pytest.approx(simulated, rel=0.005)


# TOTALS BY HAND
TERMINALS_FF = {"exchange": 0.2, "reference": 0.3, "output_nmos": 0.5, "output_pmos": 0.7,
                "output_dummy_nmos": 1.1, "output_dummy_pmos": 1.3}


def test_totals_by_hand():
    found = parasitics.totals(dict(TERMINALS_FF), 4.0, 0.3)

    # A state node carries its own four hold switches and the four transfer switches that
    # reach it from its neighbours. An exchange plate carries one hold and one transfer switch.
    node_devices = 8 * 0.2 + 0.3 + 0.5 + 0.7 + 1.1 + 1.3
    plate_devices = 2 * 0.2
    assert found["node_devices_ff"] == pytest.approx(node_devices)
    assert found["c_node_ff"] == pytest.approx(node_devices + 4.0)
    assert found["exchange_devices_ff"] == pytest.approx(plate_devices)
    assert found["c_ex_ff"] == pytest.approx(plate_devices + 0.3)
    assert found["node_wiring_ff"] == 4.0
    assert found["exchange_wiring_ff"] == 0.3


@pytest.mark.parametrize("kind", sorted(TERMINALS_FF))
def test_totals_missing_terminal_fails(kind):
    found = dict(TERMINALS_FF)
    del found[kind]
    with pytest.raises(parasitics.ParasiticError, match=kind):
        parasitics.totals(found, 4.0, 0.3)
