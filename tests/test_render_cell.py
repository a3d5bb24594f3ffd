import json
import re
import subprocess
from pathlib import Path

import pytest

from dampix import cell, gain_stage, render, spec as specification

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


@pytest.fixture(scope="module")
def sized(small_sizing):
    return json.loads(small_sizing.read_text())


@pytest.fixture(scope="module")
def netlist(sized):
    return render.cell_netlist(sized)


def cell_body(netlist):
    return re.search(r"(?ms)^\.subckt dampix_cell (.*?)$(.*?)^\.ends dampix_cell", netlist)


# CELL SCHEMATIC
def test_cell_ports_follow_the_topology(netlist):
    assert cell_body(netlist)[1].split() == cell.ports()


def test_cell_carries_the_gain_stage_ahead_of_it(netlist):
    assert netlist.index(".subckt dampix_gain") < netlist.index(".subckt dampix_cell")


def test_cell_device_counts(netlist):
    lines = [line.split() for line in cell_body(netlist)[2].splitlines() if line and line[0] in "Xx"]
    models = [line[-5] if "cap_cmim" not in line else "cap_cmim" for line in lines if line[-1] != "dampix_gain"]
    names = [line[0] for line in lines]
    assert sum(name.startswith("XCE") for name in names) == 16
    assert sum(name.startswith(("XH", "XT")) for name in names) == 32
    assert sum(name.startswith("XCP") for name in names) == 4
    assert models.count("cap_cmim") == 20
    assert set(models) == {"cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos"}


def test_cell_has_no_ideal_element(netlist):
    body = cell_body(netlist)[2]
    assert not [line for line in body.splitlines() if line and line[0].upper() in "RCLVIEGFHB"]


def test_exchange_capacitors_take_the_drawn_size(netlist, sized):
    drawn = sized["capacitors"]["drawn"]["ce"]
    sizes = re.findall(r"(?m)^XCE\S+ \S+ \S+ cap_cmim w=(\S+)u l=(\S+)u$", netlist)
    assert len(sizes) == 16
    assert {(float(w), float(l)) for w, l in sizes} == {(drawn["w"], drawn["l"])}


def test_cell_without_capacitors_fails(sized):
    incomplete = {key: value for key, value in sized.items() if key != "capacitors"}
    with pytest.raises(gain_stage.SizingFileError, match="capacitors"):
        render.cell_netlist(incomplete)


# BENCHES
@pytest.fixture(scope="module")
def diffusion_deck(sized):
    return render.diffusion_bench(specification.load(), sized, render.corners()["tt"], "../cells", own=False)


@pytest.fixture(scope="module")
def kernel_deck(sized):
    return render.kernel_bench(specification.load(), sized, render.corners()["tt"], "../cells", own=False)


def test_diffusion_samples_both_orientations(diffusion_deck):
    for orientation in ("columns", "rows"):
        found = re.findall(rf"(?m)^meas tran s_{orientation}_(\d+)_(\d)_(\d) find v\(v_\2_\3\)", diffusion_deck)
        assert len(found) == 11 * 16
    assert diffusion_deck.count("print idd_ua") == 8
    assert "echo step_v = 1.0" in diffusion_deck


def test_diffusion_reference_lines_turn_with_the_step(diffusion_deck):
    lines = dict(re.findall(r"(?m)^Vvref_(\d_\d) \S+ 0 pwl\((.*)\)$", diffusion_deck))
    levels = {name: [float(value) for value in text.split()[1::2]] for name, text in lines.items()}
    assert levels["0_0"][0] == 0.5 and levels["0_0"][-1] == 0.5
    assert levels["0_1"][0] == 1.5 and levels["0_1"][-1] == 0.5
    assert levels["1_0"][0] == 0.5 and levels["1_0"][-1] == 1.5
    assert levels["1_1"][0] == 1.5 and levels["1_1"][-1] == 1.5


def test_decks_feed_each_cell_through_its_own_supply_source(diffusion_deck, kernel_deck):
    for deck in (diffusion_deck, kernel_deck):
        for name in ("0_0", "0_1", "1_0", "1_1"):
            assert re.search(rf"(?m)^Vidd_{name} avdd avdd_{name} 0$", deck)
            assert re.search(rf"(?m)^X{name} avdd_{name} ", deck)
        assert "Vsup avdd 0 {vdd}" in deck


def test_kernel_writes_one_inner_pixel(kernel_deck):
    instances = dict(re.findall(r"(?m)^X(\d_\d) (.*) dampix_cell$", kernel_deck))
    ports = cell.ports()
    for name, nets in instances.items():
        refs = [net for port, net in zip(ports, nets.split()) if re.fullmatch(r"ref\d", port)]
        expected = ["ref", "ref", "ref", "ref_impulse"] if name == render.IMPULSE_CELL else ["ref"] * 4
        assert refs == expected
    node = dict(zip(ports, instances[render.IMPULSE_CELL].split()))[f"node{render.IMPULSE_PIXEL}"]
    assert node == cell.pixel_net(*render.IMPULSE_CENTRE)


# FAULT PATCHES
@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.stem)
def test_fault_patch_says_so_and_applies(patch):
    assert "deliberate test bug" in "".join(patch.read_text().splitlines()[:3]).lower()
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("patch, vertical, horizontal", [("ce_enlarged", 1.3, 1.3), ("ce_vertical", 1.12, 1.0)])
def test_capacitor_faults_widen_what_they_say(patch, vertical, horizontal, sized, tmp_path, monkeypatch):
    import shutil

    import jinja2

    shutil.copytree(ROOT / "dampix" / "templates", tmp_path / "dampix" / "templates")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / f"{patch}.patch")], cwd=tmp_path,
                   check=True, capture_output=True)
    monkeypatch.setattr(render, "ENVIRONMENT", render.ENVIRONMENT.overlay(
        loader=jinja2.FileSystemLoader(tmp_path / "dampix" / "templates")))
    drawn = sized["capacitors"]["drawn"]["ce"]["w"]
    widths = dict(re.findall(r"(?m)^XCE(\d\w) \S+ \S+ cap_cmim w=(\S+)u", render.cell_netlist(sized)))
    assert len(widths) == 16
    for name, width in widths.items():
        factor = vertical if name[1] in "ns" else horizontal
        assert float(width) == pytest.approx(round(drawn * factor, 2))
