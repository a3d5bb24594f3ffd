import pytest

import json
import shutil

from dampix import guard
from dampix.layout import build

from conftest import HAND_SIZING


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    shutil.copy(HAND_SIZING, folder / "sizing.json")
    return build.build_all(folder)


def test_sized_stage_is_laid_out(small_sizing, tmp_path):
    devices, top = build.build_all(tmp_path, small_sizing)
    assert any("4 devices" in line or "devices: 4" in line for line in guard.check(str(top), "dampix_gain", "avss"))


def test_layout_has_a_closed_ring(built):
    devices, top = built
    assert devices.name == "dampix_devices.gds"
    assert any("4 devices" in line or "devices: 4" in line for line in guard.check(str(top), "dampix_gain", "avss"))


def test_missing_kit_fails(hand_build, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(hand_build / "nokit"))
    with pytest.raises(build.LayoutError, match="nokit"):
        build.build_all(hand_build)


def test_missing_klayout_fails(hand_build, monkeypatch):
    monkeypatch.setenv("PATH", str(hand_build))
    with pytest.raises(build.LayoutError, match="klayout is not on PATH"):
        build.build_all(hand_build)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(build.LayoutError, match="run dampix size"):
        build.build_all(tmp_path)


def test_garbled_sizing_fails(hand_build):
    sizing = json.loads((hand_build / "sizing.json").read_text())
    sizing["gain_stage"]["devices"]["input"]["w"] = "4u"
    (hand_build / "sizing.json").write_text(json.dumps(sizing))
    with pytest.raises(build.LayoutError, match="gain_stage.devices.input.w"):
        build.build_all(hand_build)


def test_width_off_the_grid_fails(hand_build):
    sizing = json.loads((hand_build / "sizing.json").read_text())
    sizing["gain_stage"]["devices"]["input"]["w"] = 4.005
    (hand_build / "sizing.json").write_text(json.dumps(sizing))
    with pytest.raises((build.LayoutError, ValueError)):
        build.build_all(hand_build)


def test_klayout_runs_get_their_own_temporary_folder(tmp_path, monkeypatch):
    # signoff builds its faults in parallel, and the kit's PCell library writes fixed file names
    # into the temporary folder
    seen = []

    def fake_run(command, env, **options):
        seen.append(env["TMPDIR"])
        raise build.LayoutError("stopped after the call")

    monkeypatch.setattr(build.subprocess, "run", fake_run)
    for folder in ("first", "second"):
        (tmp_path / folder).mkdir()
        with pytest.raises(build.LayoutError, match="stopped"):
            build.device_library(tmp_path / folder, {})
    assert len(set(seen)) == 2
    assert all("dampix-klayout-" in folder for folder in seen)


def test_klayout_failure_quotes_its_log(tmp_path, monkeypatch):
    class Failed:
        returncode = 1
        stdout = "ERROR: something in the PCell library\n"
        stderr = "devices: the PCell library SG13_dev is not loaded\n"

    monkeypatch.setattr(build.subprocess, "run", lambda *arguments, **options: Failed())
    with pytest.raises(build.LayoutError, match="SG13_dev is not loaded"):
        build.device_library(tmp_path, {})
