import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from dampix import cds, cell, gain_stage, render, spec as specification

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


KIT_DEVICES = {"cap_cmim", "dantenna", "sg13_hv_nmos", "sg13_hv_pmos"}


def test_cell_device_counts(netlist):
    lines = [line.split() for line in cell_body(netlist)[2].splitlines() if line and line[0] in "Xx"]
    models = [next(word for word in line if word in KIT_DEVICES) for line in lines if line[-1] != "dampix_gain"]
    names = [line[0] for line in lines]
    assert sum(name.startswith("XCE") for name in names) == 16
    assert sum(name.startswith(("XH", "XT")) for name in names) == 32
    assert sum(name.startswith("XCP") for name in names) == 4
    assert models.count("cap_cmim") == 21
    assert models.count("dantenna") == 4
    assert set(models) == KIT_DEVICES


def test_each_pixel_has_reset_clamp_and_select(netlist):
    body = cell_body(netlist)[2]
    for k in cell.PIXELS:
        assert re.search(rf"(?m)^XPD{k} avss pd{k} dantenna w=8\.0u l=8\.0u$", body)
        assert re.search(rf"(?m)^XRST{k} pd{k} rst_b avdd avdd sg13_hv_pmos ", body)
        assert re.search(rf"(?m)^XAB{k} avdd vab pd{k} avss sg13_hv_nmos ", body)
        assert re.search(rf"(?m)^XSELN{k} sfg sel{k} pd{k} avss sg13_hv_nmos ", body)
        assert re.search(rf"(?m)^XSELP{k} sfg sel{k}_b pd{k} avdd sg13_hv_pmos ", body)


def test_c_sits_between_the_stage_input_and_the_two_way_left_plate(netlist, sized):
    body = cell_body(netlist)[2]
    drawn = sized["capacitors"]["drawn"]["c"]
    assert re.search(rf"(?m)^XC in cl cap_cmim w={drawn['w']}u l={drawn['l']}u$", body)
    ways = dict((name, (gate, far)) for name, gate, far in re.findall(r"(?m)^(XC[SR][NP]) cl (\S+) (\S+) ", body))
    assert ways == {"XCSN": ("cds", "sfo"), "XCSP": ("cds_b", "sfo"), "XCRN": ("cds_b", "ramp"),
                    "XCRP": ("cds", "ramp")}
    assert re.search(r"(?m)^XSF avdd sfg sfo avss sg13_hv_nmos ", body)
    assert re.search(r"(?m)^XSINK sfo sfb avss avss sg13_hv_nmos ", body)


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


# MODULE ORDER
def package_imports():
    """{module: dampix modules it imports at its top level} of every module of the package."""
    import ast

    found = {}
    for path in (ROOT / "dampix").glob("*.py"):
        names = set()
        for node in ast.parse(path.read_text()).body:
            if isinstance(node, ast.ImportFrom) and node.module == "dampix":
                names |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("dampix."):
                names.add(node.module.split(".")[1])
            elif isinstance(node, ast.Import):
                names |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("dampix.")}
        found[path.stem] = names
    return found


def test_package_imports_form_no_circle():
    imports = package_imports()
    assert {"render", "noise", "netlist"} <= set(imports)
    done, path = set(), []

    def visit(module):
        assert module not in path, " -> ".join(path[path.index(module):] + [module])
        if module in done:
            return
        path.append(module)
        for name in sorted(imports.get(module, ())):
            visit(name)
        path.pop()
        done.add(module)

    for module in sorted(imports):
        visit(module)


def test_measurements_depend_on_the_renderer_and_not_back():
    imports = package_imports()
    assert "render" in imports["noise"]
    assert not imports["render"] & {"noise", "netlist", "predict"}


# BENCHES
@pytest.fixture(scope="module")
def diffusion_deck(sized):
    return render.diffusion_bench(specification.load(), sized, render.corners()["tt"], "../cells", own=False)


@pytest.fixture(scope="module")
def kernel_deck(sized):
    return render.kernel_bench(specification.load(), sized, render.corners()["tt"], "../cells", own=False)


def test_diffusion_bench_takes_its_lean_settings(diffusion_deck):
    assert re.search(r"(?m)^option chgtol=1e-15$", diffusion_deck)
    assert re.search(r"(?m)^tran 10n 1972(\.0)?n 0 10n$", diffusion_deck)
    assert re.search(r"(?m)^Vref ref 0 pwl\(0n \{vdd\} 74\.5n \{vdd\} 75n 0 ", diffusion_deck)


def test_diffusion_whole_deck_keeps_the_earlier_write_and_steps(sized):
    deck = render.diffusion_bench(specification.load(), sized, render.corners()["tt"], ".", True, study="whole")
    assert re.search(r"(?m)^option chgtol=1e-15$", deck)
    assert re.search(r"(?m)^tran 1n 2122(\.0)?n 0 2n$", deck)
    assert re.search(r"(?m)^Vref ref 0 pwl\(0n \{vdd\} 149\.5n \{vdd\} 150n 0 ", deck)


def test_diffusion_settings_are_checked(sized):
    spec, tt = specification.load(), render.corners()["tt"]
    deck = render.diffusion_bench(spec, sized, tt, ".", True, options="", max_step=4)
    assert "option" not in deck and re.search(r"(?m)^tran 10n \S+ 0 4n$", deck)
    with pytest.raises(ValueError, match="no diffusion setting 'reltol'"):
        render.diffusion_bench(spec, sized, tt, ".", True, reltol=1e-4)
    with pytest.raises(ValueError, match="no diffusion study"):
        render.diffusion_bench(spec, sized, tt, ".", True, study="slow")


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


# CDS BENCH
@pytest.fixture(scope="module")
def cds_deck(sized):
    return render.cds_bench(specification.load(), sized, render.corners()["tt"], "../cells", own=False)


def test_cds_bench_has_one_cell_fed_through_its_own_supply_source(cds_deck):
    assert len(re.findall(r"(?m)^X\w+ .* dampix_cell$", cds_deck)) == 1
    assert re.search(r"(?m)^Vidd_dut avdd avdd_dut 0$", cds_deck)
    assert re.search(r"(?m)^Ccmp_dut cmp_dut 0 50\.0f$", cds_deck)


def test_cds_bench_biases_from_mirrors_and_a_replica_clamp(cds_deck, sized):
    sink, clamp = sized["pixel"]["sink"], sized["pixel"]["clamp"]
    assert re.search(rf"(?m)^XSFB sfb sfb 0 0 {sink['model']} w={sink['w']}u l={sink['l']}u ", cds_deck)
    assert re.search(rf"(?m)^XABR vab_replica vab_replica replica_pd 0 {clamp['model']} w={clamp['w']}u "
                     rf"l={clamp['l']}u ", cds_deck)
    follower = sized["pixel"]["follower"]
    for name in ("XRSFT avdd avdd reset_out", "XRSFC avdd replica_pd clamp_out"):
        assert re.search(rf"(?m)^{name} 0 {follower['model']} w={follower['w']}u l={follower['l']}u ", cds_deck)
    assert re.search(r"(?m)^Vclamp reset_out clamp_target 1\.1$", cds_deck)  # pixel.clamp_v over the CDS gain
    assert re.search(r"(?m)^Eclamp replica_pd reset_out clamp_target clamp_out 1000$", cds_deck)
    assert re.search(r"(?m)^Evab vab 0 vab_replica 0 1$", cds_deck)  # the periphery's buffer
    full_scale = sized["pixel"]["photodiode"]["predicted"]["full_scale_fc"]
    replica = float(re.search(r"(?m)^Irep avdd vab_replica (\S+)n$", cds_deck)[1])
    assert replica == pytest.approx(cds.LEVELS[cds.OVERRANGE_PIXEL] * full_scale, rel=1e-4)
    assert "Isfb avdd sfb 1.0u" in cds_deck


@pytest.fixture(scope="module")
def pixel_deck(sized):
    return render.pixel_bench(specification.load(), sized, render.corners()["tt"], "../cells", own=False)


@pytest.fixture(scope="module")
def whole_deck(sized):
    return render.cds_bench(specification.load(), sized, render.corners()["tt"], "../cells", own=False, study="whole")


def currents_of(deck):
    found = {}
    for pixel, text in re.findall(r"(?m)^Ipd(\d) pd\d 0 pwl\((.*)\)$", deck):
        found[int(pixel)] = sorted({float(value.rstrip("n")) for value in text.split()[1::2]} - {0.0})
    return found


def test_cds_bench_lights_only_its_own_photodiodes_at_their_levels(cds_deck, sized):
    full_scale = sized["pixel"]["photodiode"]["predicted"]["full_scale_fc"]
    currents = currents_of(cds_deck)
    assert sorted(currents) == [1, 3, 4]
    for pixel in currents:
        assert currents[pixel] == pytest.approx([cds.LEVELS[pixel] * full_scale], rel=1e-4)  # nA over 1 us


def test_pixel_bench_lights_the_over_range_pixel_and_the_dim_one(pixel_deck, sized):
    full_scale = sized["pixel"]["photodiode"]["predicted"]["full_scale_fc"]
    currents = currents_of(pixel_deck)
    assert sorted(currents) == [2, 3]
    assert currents[2] == pytest.approx([2 * full_scale, 20 * full_scale], rel=1e-4)
    assert currents[3] == pytest.approx([0.1 * full_scale], rel=1e-4)


def test_whole_deck_lights_every_photodiode(whole_deck, sized):
    full_scale = sized["pixel"]["photodiode"]["predicted"]["full_scale_fc"]
    currents = currents_of(whole_deck)
    for pixel, level in cds.LEVELS.items():
        expected = [level * full_scale] + ([20 * full_scale] if pixel == cds.OVERRANGE_PIXEL else [])
        assert currents[pixel] == pytest.approx(expected, rel=1e-4)


def samples_of(deck):
    return re.findall(r"(?m)^meas tran s_(dark|light|bright)_(\d)_(\w+) find v\((\S+)\) at=", deck)


def test_cds_bench_samples_its_writes_and_sweeps_nothing(cds_deck):
    samples = samples_of(cds_deck)
    assert len(samples) == 6 * len(cds.QUANTITIES)
    nets = {(pixel, quantity): net for _, pixel, quantity, net in samples}
    assert nets[("1", "node")] == cell.pixel_net(0, 0) and nets[("4", "node")] == cell.pixel_net(1, 1)
    assert nets[("3", "sf0")] == "xdut.sfo" and nets[("3", "pd1")] == "pd3"
    assert "dc vforce" not in cds_deck and "Rforce" not in cds_deck and "wrdata" not in cds_deck


def test_pixel_bench_sweeps_the_follower_first_through_its_first_pixel(pixel_deck):
    assert len(samples_of(pixel_deck)) == 5 * len(cds.QUANTITIES)
    assert re.search(r"(?m)^Rforce pd2 force 1e15$", pixel_deck)
    assert pixel_deck.index("dc vforce") < pixel_deck.index("tran ")
    assert "wrdata follower_sweep.txt v(xdut.sfo)" in pixel_deck
    # the sweep needs its photodiode selected at the operating point
    assert re.search(r"(?m)^Vsel2 sel2 0 pwl\(0n \{vdd\}", pixel_deck)


def test_whole_deck_samples_every_write_and_sweeps_through_pixel_1(whole_deck):
    assert len(samples_of(whole_deck)) == 9 * len(cds.QUANTITIES)
    assert re.search(r"(?m)^Rforce pd1 force 1e15$", whole_deck)


def test_write_decks_share_the_bench_time_step_and_method(cds_deck, pixel_deck, whole_deck):
    for deck in (cds_deck, pixel_deck, whole_deck):
        assert re.search(r"(?m)^option method=gear$", deck)
        assert re.search(r"(?m)^tran 10n \S+n 0 10n$", deck)
    assert re.search(r"(?m)^tran 10n 15000(\.0)?n 0 10n$", cds_deck)


def test_every_sample_time_is_a_corner_of_the_mark_source(cds_deck, pixel_deck):
    for deck in (cds_deck, pixel_deck):
        times = {float(time) for time in re.findall(r"(?m)^meas tran \S+ find v\(\S+\) at=(\S+)n$", deck)}
        marks = re.search(r"(?m)^Vmark mark 0 pwl\((.*)\)$", deck)[1].split()
        corners = {float(time.rstrip("n")) for time in marks[0::2]}
        assert times and times <= corners and set(marks[1::2]) == {"0"}


def test_without_marks_the_samples_are_interpolated(sized):
    deck = render.cds_bench(specification.load(), sized, render.corners()["tt"], ".", True, marks=False)
    assert "Vmark" not in deck and "meas tran s_dark_1_node" in deck


def test_an_unknown_cds_study_fails(sized):
    with pytest.raises(ValueError, match="no cds study"):
        render.cds_bench(specification.load(), sized, render.corners()["tt"], ".", True, study="slow")


def test_cds_bench_complements_the_transmission_gate_lines(cds_deck):
    lines = dict(re.findall(r"(?m)^V(\w+) \w+ 0 (pwl\(.*\))$", cds_deck))
    for name in ("az", "sel1", "wr3"):
        assert lines[name].startswith("pwl(0n {vdd}") != lines[f"{name}_b"].startswith("pwl(0n {vdd}")


# CDS AND PIXEL MEASUREMENT
CASES = ROOT / "tests" / "cases" / "write"  # the benches at tt as ngspice printed them, and the pixel bench's sweep


def test_measure_cds_on_a_recorded_run(capsys):
    from dampix import cli

    assert cli.main(["measure", "cds", str(CASES / "cds_tt.out")]) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(printed["gain_error_pct"]) == pytest.approx(0.0749, abs=0.0005)  # pixel 3

    # pixel 1 by hand from the printed samples
    text = (CASES / "cds_tt.out").read_text()
    sample = {key: float(value) for key, value in re.findall(r"(?m)^(s_\w+)\s*=\s*(\S+)$", text)}
    node_step = sample["s_light_1_node"] - sample["s_dark_1_node"]
    drop_step = (sample["s_light_1_sf0"] - sample["s_light_1_sf1"]) - (sample["s_dark_1_sf0"] - sample["s_dark_1_sf1"])
    assert float(printed["gain_error_1_pct"]) == pytest.approx(100 * (node_step / drop_step - 1), abs=1e-4)
    sf_gain = (sample["s_light_1_sf0"] - sample["s_light_1_sf1"]) / (sample["s_light_1_pd0"] - sample["s_light_1_pd1"])
    assert float(printed["sf_gain"]) == pytest.approx(sf_gain, rel=1e-5)
    darks = [1000 * (sample[f"s_dark_{k}_node"] - 0.5) for k in (1, 3, 4)]
    assert float(printed["dark_mv"]) == pytest.approx(max(darks, key=abs), abs=0.01)


def test_measure_pixel_on_a_recorded_run(tmp_path, capsys):
    from dampix import cli

    shutil.copy(CASES / "pixel_tt.out", tmp_path / "run.log")
    shutil.copy(CASES / "pixel_sweep_tt.txt", tmp_path / render.SWEEP_FILE)
    assert cli.main(["measure", "pixel", str(tmp_path / "run.log")]) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(printed["overrange_node_v"]) == pytest.approx(1.586, abs=0.001)
    assert float(printed["brightest_node_v"]) == pytest.approx(1.611, abs=0.001)

    # pixel 3 after the over-range one, by hand
    text = (CASES / "pixel_tt.out").read_text()
    sample = {key: float(value) for key, value in re.findall(r"(?m)^(s_\w+)\s*=\s*(\S+)$", text)}
    node_step = sample["s_light_3_node"] - sample["s_dark_3_node"]
    drop_step = (sample["s_light_3_sf0"] - sample["s_light_3_sf1"]) - (sample["s_dark_3_sf0"] - sample["s_dark_3_sf1"])
    assert float(printed["after_overrange_gain_error_pct"]) == pytest.approx(100 * (node_step / drop_step - 1),
                                                                             abs=1e-4)
    assert float(printed["clamp_step_v"]) == pytest.approx(sample["s_light_2_pd1"] - sample["s_bright_2_pd1"],
                                                           abs=1e-6)


def test_measure_pixel_without_its_sweep_fails(tmp_path, capsys):
    from dampix import cli

    shutil.copy(CASES / "pixel_tt.out", tmp_path / "run.log")
    assert cli.main(["measure", "pixel", str(tmp_path / "run.log")]) == 1
    assert "measure: FAIL" in capsys.readouterr().out


def test_measure_cds_of_a_pixel_bench_output_fails(capsys):
    from dampix import cli

    assert cli.main(["measure", "cds", str(CASES / "pixel_tt.out")]) == 1
    assert "not a write of this bench" in capsys.readouterr().out
