from pathlib import Path

import pytest

from tarlo import ngspice


def test_corners_of_the_specification() -> None:
    found = ngspice.corners()
    assert list(found) == ["tt", "fs_hot", "sf_cold", "ss_hot"]
    assert found["sf_cold"] == ngspice.Corner("sf_cold", "sf", 1.08, -40.0)


def test_corner_library_lines() -> None:
    corner = ngspice.Corner("fs_hot", "fs", 1.08, 125.0)
    assert ngspice.model_library(corner).endswith("cornerMOSlv.lib mos_fs\n.temp 125\n")
    assert "mos_fs_mismatch" in ngspice.model_library(corner, mismatch=True)


def test_missing_or_garbled_limits_fail(tmp_path: Path) -> None:
    with pytest.raises(ngspice.SpiceError, match="No such file"):
        ngspice.corners(tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]]\nname = \"tt\"\nvdd = 1.08\n")
    with pytest.raises(ngspice.SpiceError, match="incomplete"):
        ngspice.corners(garbled)
    garbled.write_text("kind = \"analog\"\n")
    with pytest.raises(ngspice.SpiceError, match="no \\[\\[corner\\]\\]"):
        ngspice.corners(garbled)


# FIGURES
def test_figures_read_each_name_once() -> None:
    log = "Circuit: x\nsplit_mv = 81.25\nnoise\ncm_mv = 2.1e2\n"
    assert ngspice.figures(log, ("split_mv", "cm_mv")) == {"split_mv": 81.25, "cm_mv": 210.0}


@pytest.mark.parametrize("log, message", [
    ("split_mv = 81\n", "cm_mv not printed"),
    ("split_mv = 81\ncm_mv = 200\nsplit_mv = 82\n", "printed twice"),
    ("split_mv = 81\ncm_mv = abc\n", "not a number"),
    ("split_mv = nan\ncm_mv = 200\n", "not finite"),
])
def test_garbled_figures_fail(log: str, message: str) -> None:
    with pytest.raises(ngspice.SpiceError, match=message):
        ngspice.figures(log, ("split_mv", "cm_mv"))


# RUNS
def test_a_deck_runs_in_its_own_folder(tmp_path: Path) -> None:
    log = ngspice.run("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\necho \"half = $&v(b)\"\n.endc\n.end\n",
                      tmp_path / "run")
    assert ngspice.figures(log, ("half",)) == {"half": 0.5}
    assert (tmp_path / "run" / ".spiceinit").read_text().endswith("osdi'\nset num_threads=1\n")


def test_a_deck_with_an_error_fails(tmp_path: Path) -> None:
    with pytest.raises(ngspice.SpiceError):
        ngspice.run("broken\nX1 a b nosuchsubcircuit\n.control\nop\n.endc\n.end\n", tmp_path / "run")


def test_no_ngspice_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SpiceError, match="not on PATH"):
        ngspice.run("empty\n.end\n", tmp_path / "run")


def test_no_kit_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ngspice.SpiceError, match="init file"):
        ngspice.run("empty\n.end\n", tmp_path / "run")


def test_an_earlier_run_is_cleared(tmp_path: Path) -> None:
    deck = "divider\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    ngspice.run(deck, tmp_path / "run")
    (tmp_path / "run" / "stale.dat").write_text("1 2\n")
    ngspice.run(deck, tmp_path / "run")
    assert not (tmp_path / "run" / "stale.dat").exists()


def test_a_folder_that_is_not_a_run_is_kept(tmp_path: Path) -> None:
    (tmp_path / "notes.txt").write_text("keep\n")
    with pytest.raises(ngspice.SpiceError, match="not cleared"):
        ngspice.run("empty\n.end\n", tmp_path)
    assert (tmp_path / "notes.txt").exists()
