import math

import pytest

from dampix import cli, gain_stage, handcalc, render, runner, spec as specification

from conftest import HAND_SIZING


def symmetric_op(**changes):
    op = {
        "input": {"gm": 1e-5, "gds": 1e-7},
        "ncascode": {"gm": 1e-5, "gmb": 0.0, "gds": 1e-7},
        "pcascode": {"gm": 1e-5, "gmb": 0.0, "gds": 1e-7},
        "source": {"gm": 1e-5, "gds": 1e-7},
    }
    for key, value in changes.items():
        role, quantity = key.split("__")
        op[role][quantity] = value
    return op


# HAND CALCULATION
def test_cascode_gain_by_hand():
    # each side 1.02 GOhm, in parallel 0.51 GOhm, times 10 uS
    assert handcalc.cascode_gain_db(symmetric_op()) == pytest.approx(20 * math.log10(5100), abs=1e-9)


def test_body_effect_raises_gain():
    plain = handcalc.cascode_gain_db(symmetric_op())
    assert handcalc.cascode_gain_db(symmetric_op(ncascode__gmb=3e-6)) > plain


def test_weaker_side_sets_gain_in_both_orders():
    weak_down = handcalc.cascode_gain_db(symmetric_op(ncascode__gds=1e-6))
    weak_up = handcalc.cascode_gain_db(symmetric_op(pcascode__gds=1e-6))
    assert weak_down == pytest.approx(weak_up)
    assert weak_down < handcalc.cascode_gain_db(symmetric_op())


@pytest.mark.parametrize("value", [0.0, -1e-7, float("nan"), float("inf")])
def test_bad_conductance_fails(value):
    with pytest.raises(handcalc.HandCalcError, match="gds of the source"):
        handcalc.cascode_gain_db(symmetric_op(source__gds=value))


def test_missing_quantity_fails():
    op = symmetric_op()
    del op["input"]["gm"]
    with pytest.raises(handcalc.HandCalcError, match="gm of the input"):
        handcalc.cascode_gain_db(op)


# AGREEMENT
@pytest.mark.parametrize("hand", [79.01, 80.99])
def test_agreement_inside_tolerance(hand):
    assert handcalc.agrees(80.0, hand)


@pytest.mark.parametrize("hand", [78.99, 81.01])
def test_agreement_just_past_tolerance(hand):
    assert not handcalc.agrees(80.0, hand)


def test_agreement_of_garbage_fails():
    with pytest.raises(handcalc.HandCalcError):
        handcalc.agrees(float("nan"), 80.0)


# OPERATING POINT TEXT
OP_TEXT = """
@n.xdut.xmin.nsg13_hv_nmos[gm] = 1.0e-05
@n.xdut.xmin.nsg13_hv_nmos[gds] = 1.0e-07
@n.xdut.xmcn.nsg13_hv_nmos[gm] = 1.0e-05
@n.xdut.xmcn.nsg13_hv_nmos[gds] = 1.0e-07
@n.xdut.xmcp.nsg13_hv_pmos[gm] = 1.0e-05
@n.xdut.xmcp.nsg13_hv_pmos[gds] = 1.0e-07
@n.xdut.xmsrc.nsg13_hv_pmos[gm] = 1.0e-05
@n.xdut.xmsrc.nsg13_hv_pmos[gds] = 1.0e-07
"""


def test_parse_op():
    assert handcalc.cascode_gain_db(handcalc.parse_op(OP_TEXT)) == pytest.approx(20 * math.log10(5100))


def test_parse_op_missing_device_fails():
    text = "\n".join(line for line in OP_TEXT.splitlines() if "xmsrc" not in line)
    with pytest.raises(handcalc.HandCalcError, match="source"):
        handcalc.parse_op(text)


def test_parse_op_garbled_value_fails():
    with pytest.raises(handcalc.HandCalcError, match="unreadable"):
        handcalc.parse_op(OP_TEXT.replace("1.0e-07", "1.0e-0x", 1))


# SIMULATION
def test_bench_agrees_with_hand_calculation(tmp_path):
    result = handcalc.compare("tt", tmp_path, HAND_SIZING)
    assert result["dc_gain_db"] >= 60
    assert handcalc.agrees(result["dc_gain_db"], result["hand_dc_gain_db"])


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(handcalc.HandCalcError, match="nokit"):
        handcalc.compare("nokit", tmp_path, HAND_SIZING)


def test_bench_prints_loop_figures(tmp_path):
    sizing = gain_stage.load(HAND_SIZING)
    (tmp_path / "dampix_gain.spice").write_text(render.gain_cell(sizing))
    deck = render.gain_bench(specification.load(), sizing, render.corners()["tt"], ".", own=True)
    figures = runner.run(deck, tmp_path, "gain")
    assert figures["loop_gain_db"] < figures["dc_gain_db"]
    assert 45 < figures["phase_margin_deg"] < 135


def test_handcalc_command(capsys, tmp_path):
    assert cli.main(["handcalc", "--build", str(tmp_path), "--sizing", str(HAND_SIZING)]) == 0
    assert "handcalc: PASS" in capsys.readouterr().out
