import pytest

from dampix import gain_stage, guard
from dampix.layout import build, gain


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build.build_all(tmp_path_factory.mktemp("layout"))


def test_layout_has_a_closed_ring(built):
    devices, top = built
    assert devices.name == "dampix_devices.gds"
    assert any("4 devices" in line or "devices: 4" in line for line in guard.check(str(top), "dampix_gain", "avss"))


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(build.LayoutError, match="nokit"):
        build.build_all(tmp_path)


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(build.LayoutError, match="klayout is not on PATH"):
        build.build_all(tmp_path)


def test_width_off_the_grid_fails(tmp_path, monkeypatch):
    devices = {role: dict(device) for role, device in gain_stage.DEVICES.items()}
    devices["input"]["w"] = 4.005
    monkeypatch.setattr(gain_stage, "DEVICES", devices)
    with pytest.raises((build.LayoutError, ValueError)):
        build.build_all(tmp_path)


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
            build.device_library(tmp_path / folder)
    assert len(set(seen)) == 2
    assert all("dampix-klayout-" in folder for folder in seen)


def test_klayout_failure_quotes_its_log(tmp_path, monkeypatch):
    class Failed:
        returncode = 1
        stdout = "ERROR: something in the PCell library\n"
        stderr = "devices: the PCell library SG13_dev is not loaded\n"

    monkeypatch.setattr(build.subprocess, "run", lambda *arguments, **options: Failed())
    with pytest.raises(build.LayoutError, match="SG13_dev is not loaded"):
        build.device_library(tmp_path)
