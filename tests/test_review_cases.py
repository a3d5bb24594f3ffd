import importlib.util
from pathlib import Path

import pytest

RUNNER = Path(__file__).parent / "cases" / "review" / "run.py"


@pytest.fixture(scope="module")
def review():
    spec = importlib.util.spec_from_file_location("review_run", RUNNER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_switch_leak_runs(review, tmp_path, capsys):
    assert review.main(["switch_leak", "--runs", str(tmp_path)]) == 0
    assert "switch_leak.tt.plate_leak_na" in capsys.readouterr().out


def test_unknown_case_fails(review, tmp_path):
    with pytest.raises(SystemExit):
        review.main(["nosuchcase", "--runs", str(tmp_path)])


def test_missing_kit_fails(review, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert review.main(["switch_leak", "--runs", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_short_output_fails(review, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "short.sp").write_text("short\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"vq_v = 0.7\"\n.endc\n.end\n")
    with pytest.raises(review.RunError, match="printed 1 times, expected 2"):
        review.simulate(folder, "short.sp", ["vq_v"], 2)


def test_replica_drawing_shows_the_wide_replica_offset(review, tmp_path, capsys):
    assert review.main(["replica_drawing", "--runs", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for corner in ("tt", "ss_hot", "ff_cold"):
        assert abs(float(figures[f"replica_drawing.{corner}.copies_offset_mv"])) < 0.01
        assert float(figures[f"replica_drawing.{corner}.wide_offset_mv"]) > 2.0


def test_replica_mismatch_runs(review, tmp_path, capsys):
    assert review.main(["replica_mismatch", "--runs", str(tmp_path)]) == 0
    assert "replica_mismatch.tt.copies_mean_3sigma_mv" in capsys.readouterr().out
