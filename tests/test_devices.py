from pathlib import Path

import numpy as np
import pytest

from tarlo import devices, ngspice

CORNER = ngspice.Corner("sf_cold", "sf", 1.08, -40.0)


def test_one_sweep_deck_holds_every_size_and_body_bias() -> None:
    deck = devices.sweep_deck(CORNER, ("nmos", "pmos"), devices.sizes())
    assert deck.count("cornerMOSlv.lib mos_sf\n") == 1
    assert deck.count("\ndc VD 0 1.2 0.02 VG -0.1 1.2 0.02\n") == len(devices.VSB)
    assert deck.count("\nreset\n") == len(devices.VSB) - 1
    assert deck.count(" sg13_lv_nmos w=") == deck.count(" sg13_lv_pmos w=") == len(devices.sizes())
    assert "XN0 DN0 G 0 B sg13_lv_nmos w=0.15u l=0.13u" in deck


def test_check_sizes_lie_off_the_grid() -> None:
    for width, length in devices.CHECK_SIZES:
        assert width not in devices.WIDTHS and length not in devices.LENGTHS
        assert devices.WIDTHS[0] < width < devices.WIDTHS[-1]
        assert devices.LENGTHS[0] < length < devices.LENGTHS[-1]


def test_mismatch_deck_has_one_nominal_copy_a_size() -> None:
    deck = devices.mismatch_deck(CORNER)
    assert "mos_sf_mismatch" in deck and f".option seed={devices.SEEDS['sf_cold']}" in deck
    copies = len(devices.MISMATCH_SIZES) * (devices.MISMATCH_COPIES + 1)
    assert deck.count(" sg13_lv_nmos w=") == deck.count(" sg13_lv_pmos w=") == copies
    assert deck.count("mm_ok=0") == 2 * len(devices.MISMATCH_SIZES)
    assert "XMN0_0 MN0_0 G 0 0 sg13_lv_nmos w=0.15u l=0.13u mm_ok=0" in deck


# SWEEP OUTPUT
def write_sweep(folder: Path, rows: int | None = None, bad_row: bool = False) -> None:
    vgs, vds = devices.axis(*devices.VGS), devices.axis(*devices.VDS)
    folder.mkdir(parents=True, exist_ok=True)
    for step, vsb in enumerate(devices.VSB):
        lines = [" v-sweep i(van0) i(vap0)"]
        for gate in vgs:
            for drain in vds:
                lines.append(f" {drain:.7e} {gate * drain + vsb:.7e} {-gate * drain:.7e}")
        if rows is not None:
            lines = lines[:rows + 1]
        if bad_row:
            lines[5] = " 1.0 2.0 garbled"
        (folder / f"vsb{step}.dat").write_text("\n".join(lines) + "\n")


def test_sweep_output_is_read_on_its_grid(tmp_path: Path) -> None:
    write_sweep(tmp_path)
    sweep = devices.read_sweep(tmp_path, "sf_cold", ("nmos", "pmos"), [(0.3, 0.2)])
    assert sweep.current["nmos"].shape == (1, len(devices.VSB), 66, 61)
    assert sweep.current["nmos"][0, 2, 10, 7] == pytest.approx(sweep.vgs[10] * sweep.vds[7] + devices.VSB[2], abs=1e-6)
    assert sweep.current["pmos"][0, 0, 10, 7] == pytest.approx(-sweep.vgs[10] * sweep.vds[7], abs=1e-6)


def test_garbled_sweep_output_fails(tmp_path: Path) -> None:
    write_sweep(tmp_path, bad_row=True)
    with pytest.raises(devices.SweepError, match="not all numbers"):
        devices.read_sweep(tmp_path, "sf_cold", ("nmos", "pmos"), [(0.3, 0.2)])


def test_cut_sweep_output_fails(tmp_path: Path) -> None:
    write_sweep(tmp_path, rows=1000)
    with pytest.raises(devices.SweepError, match="do not follow"):
        devices.read_sweep(tmp_path, "sf_cold", ("nmos", "pmos"), [(0.3, 0.2)])


def test_missing_column_or_file_fails(tmp_path: Path) -> None:
    write_sweep(tmp_path)
    with pytest.raises(devices.SweepError, match="no column i\\(van1\\)"):
        devices.read_sweep(tmp_path, "sf_cold", ("nmos",), [(0.3, 0.2), (0.5, 0.2)])
    with pytest.raises(devices.SweepError, match="missing"):
        devices.read_sweep(tmp_path / "empty", "sf_cold", ("nmos",), [(0.3, 0.2)])


def test_saved_sweeps_round_trip(tmp_path: Path) -> None:
    write_sweep(tmp_path)
    sweep = devices.read_sweep(tmp_path, "sf_cold", ("nmos", "pmos"), [(0.3, 0.2)])
    devices.save(sweep, tmp_path / "sweep.npz")
    again = devices.load(tmp_path / "sweep.npz", "sf_cold")
    assert again.sizes == [(0.3, 0.2)]
    assert np.array_equal(again.current["pmos"], sweep.current["pmos"])
    with pytest.raises(devices.SweepError, match="missing; run tarlo sweep"):
        devices.load(tmp_path / "none.npz", "sf_cold")
    with pytest.raises(devices.SweepError, match="missing; run tarlo sweep"):
        devices.load_samples(tmp_path / "none.npz", "sf_cold")
