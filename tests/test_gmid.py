import json
import math
import shutil

import numpy as np
import pytest

from dampix import gmid, render

AXES = {
    "w": np.array([0.3, 1.0, 10.0]),
    "l": np.array([0.45, 1.0, 10.0]),
    "vsb": np.array([0.0, 0.5, 1.5]),
    "vds": np.array([0.01, 0.5, 3.0]),
    "vgs": gmid.vgs_axis(3.3),
}


def synthetic(path, **changes):
    """A table whose current is exp(vgs / 0.1) w / l exp(-vsb), linear in every log the lookups use."""
    w, l, vsb, vds, vgs = np.meshgrid(*AXES.values(), indexing="ij")
    current = 1e-9 * np.exp(vgs / 0.1) * w / l * np.exp(-vsb)
    arrays = {
        "id": current, "gm": current / 0.1, "gds": current / 100, "gmb": current / 0.5,
        "cgg": 1e-15 * w * l, "vth": 0.5 + 0.1 * vsb,
    }
    arrays.update(AXES)
    arrays.update(changes)
    meta = json.dumps({"model": "sg13_hv_nmos", "corner": "tt"})
    np.savez(path, meta=meta, **arrays)
    return path


@pytest.fixture
def table(tmp_path):
    return gmid.Table(synthetic(tmp_path / "table.npz"))


# LOOKUP
def test_lookup_is_exact_for_a_log_linear_current(table):
    expected = 1e-9 * math.exp(0.8 / 0.1) * 2.0 / 3.0 * math.exp(-0.3)
    assert table.at("id", 2.0, 3.0, 0.8, 1.0, 0.3) == pytest.approx(expected, rel=1e-9)
    assert table.at("gm_id", 2.0, 3.0, 0.8, 1.0, 0.3) == pytest.approx(10.0, rel=1e-9)
    assert table.at("id_w", 2.0, 3.0, 0.8, 1.0, 0.3) == pytest.approx(expected / 2e-6, rel=1e-9)


def test_gate_voltage_for_a_current_inverts_the_lookup(table):
    current = table.at("id", 2.0, 3.0, 0.8123, 1.0, 0.3)
    assert table.at_current("vgs", current, 2.0, 3.0, 1.0, 0.3) == pytest.approx(0.8123, abs=1e-6)
    assert table.at_current("gm_id", current, 2.0, 3.0, 1.0, 0.3) == pytest.approx(10.0, rel=1e-9)


def test_diode_voltage_carries_the_current(table):
    v = table.diode_vgs(1e-6, 1.0, 1.0)
    assert table.at_current("vgs", 1e-6, 1.0, 1.0, v) == pytest.approx(v, abs=1e-6)


@pytest.mark.parametrize("name, value", [("w", 10.5), ("l", 0.4), ("vsb", -0.1), ("vds", 3.01), ("vgs", 3.35)])
def test_point_just_outside_the_table_fails(table, name, value):
    point = {"w": 1.0, "l": 1.0, "vgs": 1.0, "vds": 1.0, "vsb": 0.0, name: value}
    with pytest.raises(gmid.GmidError, match=f"{name} = "):
        table.at("id", **point)


def test_current_out_of_reach_fails(table):
    with pytest.raises(gmid.GmidError, match="at no gate voltage"):
        table.at_current("vgs", 1e9, 1.0, 1.0, 1.0)


@pytest.mark.parametrize("current", [0.0, -1e-6, float("nan"), "1e-6"])
def test_bad_current_fails(table, current):
    with pytest.raises(gmid.GmidError, match="current"):
        table.at_current("vgs", current, 1.0, 1.0, 1.0)


def test_unknown_quantity_fails(table):
    with pytest.raises(gmid.GmidError, match="unknown quantity"):
        table.at("gain", 1.0, 1.0, 1.0, 1.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="make tables"):
        gmid.Table(tmp_path / "none.npz")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.npz"
    path.write_bytes(b"not a table")
    with pytest.raises(gmid.GmidError, match="not a gm/ID table"):
        gmid.Table(path)


def test_table_with_a_wrong_shape_fails(tmp_path):
    path = synthetic(tmp_path / "short.npz", vth=np.zeros(3))
    with pytest.raises(gmid.GmidError, match="vth has shape"):
        gmid.Table(path)


def test_table_with_a_nan_fails(tmp_path):
    w, l, vsb, vds, vgs = np.meshgrid(*AXES.values(), indexing="ij")
    gds = np.full(w.shape, 1e-9)
    gds[0, 0, 0, 0, 0] = np.nan
    with pytest.raises(gmid.GmidError, match="gds"):
        gmid.Table(synthetic(tmp_path / "nan.npz", gds=gds))


def test_folder_without_index_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="make tables"):
        gmid.Tables(tmp_path)


# KIT MISMATCH
def test_kit_mismatch_coefficients():
    found = gmid.kit_mismatch()
    assert found["sg13_hv_nmos"]["a_vth_mv_um"] == pytest.approx(7.0)
    assert found["sg13_hv_pmos"]["a_vth_mv_um"] == pytest.approx(4.5)
    assert found["sg13_hv_nmos"]["a_beta_pct_um"] == pytest.approx(0.5)
    assert found["sg13_hv_pmos"]["sigma_dw_nm"] == pytest.approx(3.0)


def kit_copy(tmp_path):
    root, kit = gmid.runner.kit_root()
    target = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    target.mkdir(parents=True)
    for name in gmid.KIT_MISMATCH:
        shutil.copy(kit / "models" / name, target / name)
    return tmp_path / "kit", target


def test_garbled_kit_coefficient_fails(tmp_path):
    root, models = kit_copy(tmp_path)
    path = models / gmid.KIT_MISMATCH[0]
    path.write_text(path.read_text().replace("sg13g2_hv_nmos_delvto_mm  = 0.007", "sg13g2_hv_nmos_delvto_mm  = 7mV"))
    with pytest.raises(gmid.GmidError, match="delvto_mm = 7mV"):
        gmid.kit_mismatch(root)


def test_changed_kit_form_fails(tmp_path):
    root, models = kit_copy(tmp_path)
    path = models / gmid.KIT_MISMATCH[1]
    path.write_text(path.read_text().replace("/sqrt(m*l*w*1e12)", "/sqrt(m*l*1e12)"))
    with pytest.raises(gmid.GmidError, match="does not draw"):
        gmid.kit_mismatch(root)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="nokit"):
        gmid.kit_mismatch(tmp_path / "nokit")


# SWEEPS
def test_unknown_model_fails():
    with pytest.raises(gmid.GmidError, match="nokit_nmos"):
        gmid.decks("nokit_nmos", render.corners()["tt"])


def test_sweep_without_its_raw_file_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="wrote no"):
        gmid.read_sweep(tmp_path / "vds0.raw", "sg13_hv_nmos", ["w0l0"], gmid.vgs_axis(3.3))


def test_sweep_on_another_gate_grid_fails(small_tables_folder, tmp_path):
    # the coarse tables keep no raw files, so one sweep is run again here
    corner = render.corners()["tt"]
    jobs = gmid.sweep_jobs("sg13_hv_nmos", corner, tmp_path, widths=(1.0,), lengths_above=(), vsb=(0.0,), vds=(0.5,))
    gmid.runner.run_many(jobs)
    raw = jobs[0][1] / "vds0.raw"
    gmid.read_sweep(raw, "sg13_hv_nmos", ["w0l0"], gmid.vgs_axis(3.3))
    with pytest.raises(gmid.GmidError, match="gate sweep"):
        gmid.read_sweep(raw, "sg13_hv_nmos", ["w0l0"], gmid.vgs_axis(3.0))
    with pytest.raises(gmid.GmidError, match="lacks"):
        gmid.read_sweep(raw, "sg13_hv_nmos", ["w0l1"], gmid.vgs_axis(3.3))


def test_small_tables_cover_the_corners(small_tables):
    assert small_tables.index["corners"] == ["ff_cold", "ss_hot", "tt"]
    for model in gmid.MODELS:
        for corner in ("tt", "ss_hot", "ff_cold"):
            table = small_tables.get(model, corner)
            assert table.axes["vgs"][-1] == pytest.approx(render.corners()[corner].vdd)


def test_pmos_table_holds_magnitudes(small_tables):
    table = small_tables.get("sg13_hv_pmos", "tt")
    assert table.at("id", 1.0, 1.0, 1.5, 1.0) > table.at("id", 1.0, 1.0, 1.0, 1.0) > 0


# AGAINST A DIRECT OPERATING POINT
@pytest.fixture(scope="module")
def fine_nmos(tmp_path_factory):
    """The engine's own grid, for the NMOS at tt and two source-bulk voltages."""
    folder = tmp_path_factory.mktemp("fine")
    corner = render.corners()["tt"]
    gmid.build(folder, corners={"tt": corner}, models=("sg13_hv_nmos",), vsb=(0.0, 0.25))
    return gmid.Table(folder / "sg13_hv_nmos-tt.npz")


def test_table_agrees_with_a_direct_operating_point_off_the_grid(fine_nmos, tmp_path):
    # w, l, vds and vsb all lie between grid points; the gate voltage is the table's own for 1 uA
    point = {"w": 2.0, "l": 2.3, "vds": 0.7, "vsb": 0.1}
    assert point["w"] not in gmid.WIDTHS and point["l"] not in gmid.LENGTHS and point["vds"] not in gmid.VDS
    vgs = fine_nmos.at_current("vgs", 1e-6, **point)
    direct = gmid.operating_point("sg13_hv_nmos", render.corners()["tt"], vgs=vgs, folder=tmp_path, **point)
    assert fine_nmos.at_current("gm_id", 1e-6, **point) == pytest.approx(direct["gm_id"], rel=0.02)
    assert 1e-6 == pytest.approx(direct["id"], rel=0.02)
    # gm/gds reads coarser near the edge of saturation, but never by a factor of 2
    assert fine_nmos.at_current("gm_gds", 1e-6, **point) == pytest.approx(direct["gm_gds"], rel=0.10)
    assert fine_nmos.at_current("cgg_w", 1e-6, **point) == pytest.approx(direct["cgg_w"], rel=0.02)
