from pathlib import Path

import pytest

from tarlo import cli, compare, predict, split


def fake(comparisons: list[compare.Comparison]) -> object:
    return lambda *arguments: comparisons


def fake_split(comparisons: list[compare.Comparison], notes: list[str] | None = None) -> object:
    return lambda *arguments: (comparisons, notes or [])


def test_check_fails_when_a_prediction_disagrees(monkeypatch: pytest.MonkeyPatch, tmp_path: Path,
                                                 capsys: pytest.CaptureFixture[str]) -> None:
    monkeypatch.setattr(predict, "compare_cells", fake([compare.Comparison("hold", "mV", 400, 405, 1.15)]))
    monkeypatch.setattr(split, "compare_split", fake_split([compare.Comparison("split", "mV", 160, 75, 1.15)]))
    assert cli.main(["check", "--out", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "split: predicted 160 mV, simulated 75 mV, FAIL" in printed.out
    assert "disagrees" in printed.err


def test_check_prints_the_lines_it_does_not_judge(monkeypatch: pytest.MonkeyPatch, tmp_path: Path,
                                                  capsys: pytest.CaptureFixture[str]) -> None:
    monkeypatch.setattr(predict, "compare_cells", fake([compare.Comparison("hold", "mV", 400, 405, 1.15)]))
    note = "read.split_mv worst of the smaller word: predicted 50 mV, simulated 60 mV, not judged"
    monkeypatch.setattr(split, "compare_split", fake_split([compare.Comparison("split", "mV", 78, 75, 1.15)], [note]))
    assert cli.main(["check", "--out", str(tmp_path)]) == 0
    assert note in capsys.readouterr().out.splitlines()


def test_check_passes_when_every_prediction_agrees(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    monkeypatch.setattr(predict, "compare_cells", fake([compare.Comparison("hold", "mV", 400, 405, 1.15)]))
    monkeypatch.setattr(split, "compare_split", fake_split([compare.Comparison("split", "mV", 78, 75, 1.15)]))
    assert cli.main(["check", "--out", str(tmp_path)]) == 0


def test_check_with_no_comparison_fails(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    monkeypatch.setattr(predict, "compare_cells", fake([]))
    monkeypatch.setattr(split, "compare_split", fake_split([]))
    assert cli.main(["check", "--out", str(tmp_path)]) == 1


def test_missing_fits_fail_with_a_message(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert cli.main(["predict", "--fits", str(tmp_path)]) == 2
    assert "missing; run make fits" in capsys.readouterr().err
