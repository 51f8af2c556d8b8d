import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import case
from tarlo import post
from tarlo.butterfly import Vector

SOURCE = Path(__file__).parent.parent / "src"
VDD = 1.08


def write_table(path: Path, columns: dict[str, Vector]) -> None:
    names = ["v-sweep", *columns]
    data = np.column_stack([next(iter(columns.values())), *columns.values()])
    lines = [" ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder: Path, trip_q: float, trip_qb: float, start: float = VDD) -> None:
    bitline = np.arange(VDD, -0.4 - 1e-3, -2e-3)
    held_q, held_qb = bitline > trip_q, bitline > trip_qb
    write_table(folder / "write_q.dat", {"v(wbl)": bitline,
                                         post.Q: np.where(held_q, start, 0.1),
                                         post.QB: np.where(held_q, 0.05, VDD)})
    write_table(folder / "write_qb.dat", {"v(wblb)": bitline,
                                          post.Q: np.where(held_qb, 0.05, VDD),
                                          post.QB: np.where(held_qb, start, 0.1)})


def hold_run(folder: Path, switch_qb: float, switch_q: float, top: float = VDD) -> None:
    driven = np.arange(0.0, top + 0.5e-3, 1e-3)
    write_table(folder / "hold_drive_q.dat", {post.Q: driven, post.QB: np.where(driven < switch_qb, VDD, 0.0)})
    write_table(folder / "hold_drive_qb.dat", {post.Q: np.where(driven < switch_q, VDD, 0.0), post.QB: driven})


def hold_run_with_plateau(folder: Path, plateau: float) -> None:
    driven = np.arange(0.0, VDD + 0.5e-3, 1e-3)
    write_table(folder / "hold_drive_q.dat", {post.Q: driven, post.QB: np.where(driven < VDD / 2, plateau, 0.0)})
    write_table(folder / "hold_drive_qb.dat", {post.Q: np.where(driven < VDD / 2, VDD, 0.0), post.QB: driven})


def figures(text: str) -> dict[str, float]:
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in pairs}


@pytest.fixture
def run_folder(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> Path:
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def run(bench: str, capsys: pytest.CaptureFixture[str]) -> tuple[int, dict[str, float], str]:
    status = post.main([bench])
    captured = capsys.readouterr()
    return status, figures(captured.out), captured.err


def assert_void(status: int, found: dict[str, float], error: str, cause: str) -> None:
    assert status != 0
    assert found == {}
    assert cause in error
    assert len(error.strip().splitlines()) == 1


# WRITE
@pytest.mark.parametrize("trip_q, trip_qb", [(0.30, 0.35), (0.35, 0.30)])
def test_smaller_side_either_order(run_folder: Path, capsys: pytest.CaptureFixture[str],
                                   trip_q: float, trip_qb: float) -> None:
    write_run(run_folder, trip_q, trip_qb)
    status, found, _ = run("write", capsys)
    assert status == 0
    assert found["trip_mv"] == pytest.approx(300, abs=2)
    assert found["trip_q_mv"] == pytest.approx(trip_q * 1e3, abs=2)
    assert found["trip_qb_mv"] == pytest.approx(trip_qb * 1e3, abs=2)


def test_flip_below_ground_prints_negative(run_folder: Path, capsys: pytest.CaptureFixture[str]) -> None:
    write_run(run_folder, 0.3, -0.2)
    status, found, _ = run("write", capsys)
    assert status == 0
    assert found["trip_mv"] == pytest.approx(-200, abs=2)


def test_no_crossing_is_void(run_folder: Path, capsys: pytest.CaptureFixture[str]) -> None:
    write_run(run_folder, 0.3, -0.5)
    assert_void(*run("write", capsys), cause="no trip point")


def test_start_just_under_limit_is_void(run_folder: Path, capsys: pytest.CaptureFixture[str]) -> None:
    write_run(run_folder, 0.3, 0.3, start=0.9 * VDD - 1e-4)
    assert_void(*run("write", capsys), cause="under 0.9 VDD")


def test_start_just_over_limit_passes(run_folder: Path, capsys: pytest.CaptureFixture[str]) -> None:
    write_run(run_folder, 0.3, 0.3, start=0.9 * VDD + 1e-4)
    status, found, _ = run("write", capsys)
    assert status == 0
    assert found["trip_mv"] == pytest.approx(300, abs=2)


def test_missing_write_file_is_void(run_folder: Path, capsys: pytest.CaptureFixture[str]) -> None:
    write_run(run_folder, 0.3, 0.3)
    (run_folder / "write_qb.dat").unlink()
    assert_void(*run("write", capsys), cause="write_qb.dat: missing")


def test_nan_is_void(run_folder: Path, capsys: pytest.CaptureFixture[str]) -> None:
    write_run(run_folder, 0.3, 0.3)
    path = run_folder / "write_q.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(maxsplit=1)[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    assert_void(*run("write", capsys), cause="line 6 holds a value that is not finite")


def test_missing_column_is_void(run_folder: Path, capsys: pytest.CaptureFixture[str]) -> None:
    write_run(run_folder, 0.3, 0.3)
    path = run_folder / "write_q.dat"
    path.write_text(path.read_text().replace("v(wbl)", "v(wbx)", 1))
    assert_void(*run("write", capsys), cause="no column v(wbl)")


# HOLD
def test_ideal_step_prints_half_vdd(run_folder: Path, capsys: pytest.CaptureFixture[str]) -> None:
    hold_run(run_folder, VDD / 2, VDD / 2)
    status, found, _ = run("snm", capsys)
    assert status == 0
    assert found["hold_mv"] == pytest.approx(VDD / 2 * 1e3, abs=1.0)


@pytest.mark.parametrize("switch_qb, q0_mv, q1_mv", [(0.44, 440, 540), (0.64, 540, 440)])
def test_smaller_lobe_either_order(run_folder: Path, capsys: pytest.CaptureFixture[str],
                                   switch_qb: float, q0_mv: float, q1_mv: float) -> None:
    hold_run(run_folder, switch_qb, VDD / 2)
    status, found, _ = run("snm", capsys)
    assert status == 0
    assert found["hold_q0_mv"] == pytest.approx(q0_mv, abs=1.0)
    assert found["hold_q1_mv"] == pytest.approx(q1_mv, abs=1.0)
    assert found["hold_mv"] == pytest.approx(440, abs=1.0)


def test_kit_curves(run_folder: Path, capsys: pytest.CaptureFixture[str]) -> None:
    case("hold_tt_drive_q.dat", run_folder, "hold_drive_q.dat")
    case("hold_tt_drive_qb.dat", run_folder, "hold_drive_qb.dat")
    status, found, _ = run("snm", capsys)
    assert status == 0
    assert found["hold_mv"] == pytest.approx(448.6, abs=0.5)


def test_garbled_hold_file_is_void(run_folder: Path, capsys: pytest.CaptureFixture[str]) -> None:
    case("garbled_hold_drive_q.dat", run_folder, "hold_drive_q.dat")
    case("hold_tt_drive_qb.dat", run_folder, "hold_drive_qb.dat")
    assert_void(*run("snm", capsys), cause="line 41 has 2 fields, not 3")


def test_missing_hold_file_is_void(run_folder: Path, capsys: pytest.CaptureFixture[str]) -> None:
    case("hold_tt_drive_q.dat", run_folder, "hold_drive_q.dat")
    assert_void(*run("snm", capsys), cause="hold_drive_qb.dat: missing")


def test_empty_hold_file_is_void(run_folder: Path, capsys: pytest.CaptureFixture[str]) -> None:
    hold_run(run_folder, VDD / 2, VDD / 2)
    (run_folder / "hold_drive_q.dat").write_text("")
    assert_void(*run("snm", capsys), cause="empty")


def test_header_only_hold_file_is_void(run_folder: Path, capsys: pytest.CaptureFixture[str]) -> None:
    hold_run(run_folder, VDD / 2, VDD / 2)
    path = run_folder / "hold_drive_q.dat"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    assert_void(*run("snm", capsys), cause="fewer than two data lines")


def test_short_sweep_just_past_limit_is_void(run_folder: Path, capsys: pytest.CaptureFixture[str]) -> None:
    hold_run(run_folder, VDD / 2, VDD / 2, top=(1 - post.SPAN_FRACTION) * VDD - 2e-3)
    assert_void(*run("snm", capsys), cause="not 0 to VDD")


def test_short_sweep_just_inside_limit_passes(run_folder: Path, capsys: pytest.CaptureFixture[str]) -> None:
    hold_run(run_folder, VDD / 2, VDD / 2, top=(1 - post.SPAN_FRACTION) * VDD + 2e-3)
    status, found, _ = run("snm", capsys)
    assert status == 0
    assert found["hold_mv"] == pytest.approx(VDD / 2 * 1e3, abs=1.0)


def test_swapped_columns_are_void(run_folder: Path, capsys: pytest.CaptureFixture[str]) -> None:
    hold_run(run_folder, VDD / 2, VDD / 2)
    path = run_folder / "hold_drive_q.dat"
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header.replace("v(xdut.qb)", "v(xdut.x)").replace("v(xdut.q)", "v(xdut.qb)")
                               .replace("v(xdut.x)", "v(xdut.q)"), *rows]) + "\n")
    assert_void(*run("snm", capsys), cause="Q does not rise")


def test_read_node_just_inside_half_vdd_passes(run_folder: Path, capsys: pytest.CaptureFixture[str]) -> None:
    hold_run_with_plateau(run_folder, VDD / 2 + 1e-3)
    status, _, _ = run("snm", capsys)
    assert status == 0


def test_read_node_just_under_half_vdd_is_void(run_folder: Path, capsys: pytest.CaptureFixture[str]) -> None:
    hold_run_with_plateau(run_folder, VDD / 2 - 1e-3)
    assert_void(*run("snm", capsys), cause="does not invert Q")



# ENVIRONMENT
def test_unset_run_folder_is_void(run_folder: Path, monkeypatch: pytest.MonkeyPatch,
                                  capsys: pytest.CaptureFixture[str]) -> None:
    hold_run(run_folder, VDD / 2, VDD / 2)
    monkeypatch.delenv("SIGNOFF_DIR")
    assert_void(*run("snm", capsys), cause="SIGNOFF_DIR is not set")


@pytest.mark.parametrize("text", ["", "1.08V", "nan", "-1.08"])
def test_bad_supply_is_void(run_folder: Path, monkeypatch: pytest.MonkeyPatch,
                            capsys: pytest.CaptureFixture[str], text: str) -> None:
    hold_run(run_folder, VDD / 2, VDD / 2)
    monkeypatch.setenv("SIGNOFF_VDD", text)
    assert_void(*run("snm", capsys), cause="SIGNOFF_VDD")


# ENTRY POINT
def module(bench: str, folder: Path) -> subprocess.CompletedProcess[str]:
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), PYTHONPATH=str(SOURCE))
    return subprocess.run([sys.executable, "-m", "tarlo.post", bench], env=environment,
                          capture_output=True, text=True, check=False)


def test_module_prints_figures(tmp_path: Path) -> None:
    write_run(tmp_path, 0.3, 0.35)
    result = module("write", tmp_path)
    assert result.returncode == 0
    assert figures(result.stdout)["trip_mv"] == pytest.approx(300, abs=2)


def test_module_exits_non_zero_without_data(tmp_path: Path) -> None:
    result = module("snm", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "hold_drive_q.dat: missing" in result.stderr
