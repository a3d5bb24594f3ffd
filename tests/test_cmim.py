import math

import numpy as np
import pytest

from dampix import cmim

CORNERS = """**************** CORNERS OF CAPACITORS ****************
* Typical with mismatch modeling
.LIB cap_typ_mismatch
.param cap_carea = 9.9E-15
.param cap_cpara  = 1.0

.include capacitors_mod_mismatch.lib
.ENDL cap_typ_mismatch

* Typical without statistical modeling
.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0

.include capacitors_mod.lib
.ENDL cap_typ

* Best Case without statistical modeling
.LIB cap_bcs
.param cap_carea = 0.9*1.5E-15
.param cap_cpara  = 0.9

.include capacitors_mod.lib
.ENDL cap_bcs

* Worst Case without statistical modeling
.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.param cap_cpara  = 1.1

.include capacitors_mod.lib
.ENDL cap_wcs
"""

MODEL = """.subckt cap_cmim PLUS MINUS
.model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)
.ends cap_cmim
"""

TYPICAL = {"area_ff_um2": {"typ": 1.5, "wcs": 1.65, "bcs": 1.35}, "edge_ff_um": 0.04}


def fake_kit(root, corners=CORNERS, model=MODEL):
    folder = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    (folder.parent / ".spiceinit").write_text("set ngbehavior=hsa\n")
    if corners is not None:
        (folder / cmim.CORNER_FILE).write_text(corners)
    if model is not None:
        (folder / cmim.MODEL_FILE).write_text(model)
    return root


def square(side):
    return 1.5 * side * side + 4 * 0.04 * side


def same_constants(found, expected):
    assert found["area_ff_um2"] == pytest.approx(expected["area_ff_um2"], rel=1e-12)
    assert found["edge_ff_um"] == pytest.approx(expected["edge_ff_um"], rel=1e-12)


# KIT CONSTANTS

def test_fake_kit_reads_every_corner(tmp_path):
    same_constants(cmim.kit_constants(fake_kit(tmp_path)), TYPICAL)


def test_kit_is_found_through_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, CORNERS.replace("= 1.5E-15", "= 2.0E-15"))))
    assert cmim.kit_constants()["area_ff_um2"]["typ"] == pytest.approx(2.0)


def test_installed_kit_reads_1_5_ff_per_um2():
    same_constants(cmim.kit_constants(), TYPICAL)


@pytest.mark.parametrize("corners, model, message", [
    (None, MODEL, "cornerCAP.lib is missing"),
    (CORNERS, None, "capacitors_mod.lib is missing"),
    (CORNERS.replace("cap_wcs", "cap_slow"), MODEL, "no section cap_wcs"),
    (CORNERS.replace(".ENDL cap_wcs\n", ""), MODEL, "no section cap_wcs"),
    (CORNERS.replace(".param cap_carea = 1.5E-15\n", ""), MODEL, "cap_typ sets no cap_carea"),
    (CORNERS.replace(".param cap_carea = 0.9*1.5E-15", "*.param cap_carea = 0.9*1.5E-15"), MODEL,
     "cap_bcs sets no cap_carea"),
    (CORNERS.replace("= 1.5E-15", "= abc"), MODEL, "cap_typ cap_carea = abc is not a number"),
    (CORNERS.replace("= 1.5E-15", "= -1.5E-15"), MODEL, "positive"),
    (CORNERS.replace("= 1.5E-15", "= 0"), MODEL, "positive"),
    (CORNERS.replace("= 1.5E-15", "= nan"), MODEL, "positive"),
    (CORNERS.replace("1.1*", "1.1.1*"), MODEL, "cap_wcs factor = 1.1.1 is not a number"),
    (CORNERS.replace("0.9*", "0*"), MODEL, "cap_bcs factor = 0 must be a positive"),
    (CORNERS, MODEL.replace("cmim_core", "cmim_edge"), "no model cmim_core"),
    (CORNERS, MODEL.replace("CJ=cap_carea", "CJ=1.5E-3"), "cap_carea"),
    (CORNERS, MODEL.replace(" CJSW=40E-18", ""), "no CJSW"),
    (CORNERS, MODEL.replace("CJSW=40E-18", "CJSW=abc"), "CJSW = abc is not a number"),
    (CORNERS, MODEL.replace("CJSW=40E-18", "CJSW=-40E-18"), "positive"),
])
def test_garbled_kit_fails(tmp_path, corners, model, message):
    with pytest.raises(cmim.CmimError, match=message):
        cmim.kit_constants(fake_kit(tmp_path, corners, model))


def test_edge_term_on_a_continuation_line_is_read(tmp_path):
    model = MODEL.replace(" CJSW=40E-18)", "\n+ CJSW=40E-18)")
    assert cmim.kit_constants(fake_kit(tmp_path, CORNERS, model))["edge_ff_um"] == pytest.approx(0.04)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(cmim.CmimError, match="missing"):
        cmim.kit_constants(tmp_path / "nokit")


def test_missing_kit_under_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(cmim.CmimError):
        cmim.kit_constants()


def test_section_stops_at_its_own_end(tmp_path):
    # cap_typ without its own cap_carea must not take the one of the section after it
    corners = CORNERS.replace(".param cap_carea = 1.5E-15\n", "")
    with pytest.raises(cmim.CmimError, match="cap_typ"):
        cmim.kit_constants(fake_kit(tmp_path, corners))


# CAPACITANCE

def test_capacitance_of_10_by_10_by_hand():
    assert cmim.capacitance(10, 10, TYPICAL) == pytest.approx(150 + 0.04 * 40)
    assert cmim.capacitance(10, 10, TYPICAL, "wcs") == pytest.approx(165 + 0.04 * 40)
    assert cmim.capacitance(10, 10, TYPICAL, "bcs") == pytest.approx(135 + 0.04 * 40)
    assert cmim.capacitance(2, 5, TYPICAL) == pytest.approx(15 + 0.04 * 14)


@pytest.mark.parametrize("w, l", [(0, 10.0), (10.0, -1.0), (math.nan, 10.0), (True, 10.0)])
def test_capacitance_of_garbled_sides_fails(w, l):
    with pytest.raises(cmim.CmimError):
        cmim.capacitance(w, l, TYPICAL)


def test_drawn_takes_a_numpy_number():
    assert cmim.drawn(np.float64(20.7), TYPICAL) == cmim.drawn(20.7, TYPICAL)
    assert cmim.drawn(np.int64(150), TYPICAL)["ff"] == pytest.approx(150, abs=0.1)


def test_unknown_corner_fails():
    with pytest.raises(cmim.CmimError, match="fast"):
        cmim.capacitance(10, 10, TYPICAL, "fast")


# DRAWN SIZES

def test_drawn_square_by_hand():
    assert cmim.drawn(151.6, TYPICAL) == {"w": 10.0, "l": 10.0, "ff": pytest.approx(151.6)}


@pytest.mark.parametrize("target", [20.0, 37.3, 151.6, 155.0, 236.0, 1000.0])
def test_drawn_is_the_squarest_nearest_on_the_grid(target):
    found = cmim.drawn(target, TYPICAL)
    assert found["ff"] == pytest.approx(cmim.capacitance(found["w"], found["l"], TYPICAL), abs=1e-4)
    assert abs(found["l"] - found["w"]) <= cmim.GRID + 1e-9
    for value in (found["w"], found["l"]):
        assert round(value / cmim.GRID) * cmim.GRID == pytest.approx(value, abs=1e-12)
    grid_step = (1.5 * found["w"] + 2 * 0.04) * cmim.GRID
    assert abs(found["ff"] - target) <= grid_step / 2 + 1e-4


@pytest.mark.parametrize("side", [1.14, 1.15])
def test_drawn_at_the_least_side_passes(side):
    found = cmim.drawn(square(side), TYPICAL)
    assert (found["w"], found["l"]) == (side, side)


@pytest.mark.parametrize("side", [1.13, 1.134])
def test_drawn_below_the_least_side_fails(side):
    with pytest.raises(cmim.CmimError, match="least"):
        cmim.drawn(square(side), TYPICAL)


@pytest.mark.parametrize("side", [1.136, 1.137])
def test_drawn_sides_never_fall_below_the_least(side):
    # w rounds up to the least side here, so l rounds to below it
    found = cmim.drawn(square(side), TYPICAL)
    assert min(found["w"], found["l"]) >= cmim.LEAST_SIDE


@pytest.mark.parametrize("target", [0, -5.0, True, "150", None, math.nan, math.inf])
def test_garbled_target_fails(target):
    with pytest.raises(cmim.CmimError):
        cmim.drawn(target, TYPICAL)
