from pathlib import Path

import numpy as np
import pytest

from conftest import case
from tarlo import butterfly
from tarlo.butterfly import Curve, Vector

STEP = 1e-3


def sweep(vdd: float, step: float = STEP) -> Vector:
    return np.arange(0.0, vdd + step / 2, step)


def step_curves(vdd: float, switch_qb: float, switch_q: float) -> tuple[Curve, Curve]:
    # switch_qb is where the inverter that drives QB switches, switch_q the other one
    driven = sweep(vdd)
    drive_q = Curve(q=driven, qb=np.where(driven < switch_qb, vdd, 0.0))
    drive_qb = Curve(q=np.where(driven < switch_q, vdd, 0.0), qb=driven)
    return drive_q, drive_qb


def logistic_curves(vdd: float, switch_qb: float, switch_q: float, gain: float,
                    step: float) -> tuple[Curve, Curve]:
    driven = sweep(vdd, step)
    drive_q = Curve(q=driven, qb=vdd / (1 + np.exp(gain * (driven - switch_qb))))
    drive_qb = Curve(q=vdd / (1 + np.exp(gain * (driven - switch_q))), qb=driven)
    return drive_q, drive_qb


def table(path: Path, cell: int) -> Curve:
    # Q and QB of X00, X01, X10 and X11 follow the sweep column
    data = np.loadtxt(path, skiprows=1)
    return Curve(q=data[:, 1 + 2 * cell], qb=data[:, 2 + 2 * cell])


def brute_force_q_low(drive_q: Curve, drive_qb: Curve, vdd: float) -> float:
    # Place the lower left corner on QB driven and grow the square until its upper right
    # corner leaves the region under Q driven.
    def outer(q: Vector) -> Vector:
        return np.interp(q, drive_q.q, drive_q.qb)

    order = np.argsort(drive_qb.qb)
    sides = np.arange(0.0, vdd, 1e-4)
    best = 0.0
    for corner_qb in np.arange(0.0, vdd, 5e-4):
        corner_q = float(np.interp(corner_qb, drive_qb.qb[order], drive_qb.q[order]))
        fits = corner_qb + sides <= outer(corner_q + sides)
        misses = np.nonzero(~fits)[0]
        largest = sides[misses[0] - 1] if misses.size and misses[0] > 0 else 0.0
        best = max(best, float(largest))
    return best


# HAND CALCULATED
def test_ideal_step_holds_half_vdd() -> None:
    vdd = 1.08
    found = butterfly.lobes(*step_curves(vdd, vdd / 2, vdd / 2))
    assert found.hold == pytest.approx(vdd / 2, abs=STEP)
    assert found.q_high == pytest.approx(vdd / 2, abs=STEP)
    assert found.q_low == pytest.approx(vdd / 2, abs=STEP)


@pytest.mark.parametrize("switch_qb, q_low, q_high", [(0.4, 0.4, 0.5), (0.6, 0.5, 0.4)])
def test_smaller_lobe_either_order(switch_qb: float, q_low: float, q_high: float) -> None:
    found = butterfly.lobes(*step_curves(1.0, switch_qb, 0.5))
    assert found.q_low == pytest.approx(q_low, abs=STEP)
    assert found.q_high == pytest.approx(q_high, abs=STEP)
    assert found.hold == pytest.approx(0.4, abs=STEP)


def test_lost_lobe_is_negative() -> None:
    driven = sweep(1.0)
    drive_q = Curve(q=driven, qb=1.0 - driven)
    drive_qb = Curve(q=0.9 - driven, qb=driven)
    found = butterfly.lobes(drive_q, drive_qb)
    assert found.q_low == pytest.approx(0.05, abs=1e-9)
    assert found.q_high == pytest.approx(-0.05, abs=1e-9)
    assert found.hold < 0


# AGAINST A DIRECT SEARCH
def test_smooth_curves_match_direct_search() -> None:
    vdd = 1.2
    curves = logistic_curves(vdd, 0.55, 0.62, gain=25.0, step=5e-3)
    expected = brute_force_q_low(*curves, vdd)
    assert butterfly.lobes(*curves).q_low == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("cell, hold", [(0, 0.4034), (1, 0.3944), (2, 0.4017), (3, 0.3741)])
def test_kit_curves_match_direct_search(tmp_path: Path, cell: int, hold: float) -> None:
    vdd = 1.08
    curves = (table(case("hold_fs_hot_sample_12_drive_q.dat", tmp_path), cell),
              table(case("hold_fs_hot_sample_12_drive_qb.dat", tmp_path), cell))
    found = butterfly.lobes(*curves)
    assert found.q_low == pytest.approx(brute_force_q_low(*curves, vdd), abs=1e-3)
    assert found.hold == pytest.approx(hold, abs=5e-4)


def test_coarse_sweep_stays_close() -> None:
    fine = butterfly.lobes(*logistic_curves(1.08, 0.5, 0.5, gain=20.0, step=1e-3))
    coarse = butterfly.lobes(*logistic_curves(1.08, 0.5, 0.5, gain=20.0, step=10e-3))
    assert coarse.hold == pytest.approx(fine.hold, abs=1e-3)


# REFUSED CURVES
def test_rising_curve_is_refused() -> None:
    driven = sweep(1.0)
    drive_q = Curve(q=driven, qb=driven + 0.01 * np.sin(300 * driven) + 0.02)
    drive_qb = Curve(q=1.0 - driven, qb=driven)
    with pytest.raises(butterfly.ButterflyError, match="not monotonic"):
        butterfly.lobes(drive_q, drive_qb)


def test_disjoint_curves_are_refused() -> None:
    driven = sweep(1.0)
    drive_q = Curve(q=driven, qb=np.full_like(driven, 1.0))
    drive_qb = Curve(q=driven + 5.0, qb=np.full_like(driven, -5.0))
    with pytest.raises(butterfly.ButterflyError, match="do not overlap"):
        butterfly.lobes(drive_q, drive_qb)

