import numpy as np
import pytest

from tarlo import trip
from tarlo.trip import Sweep, Vector

VDD = 1.08
STEP = 2e-3


def falling(vdd: float = VDD, step: float = STEP) -> Vector:
    return np.arange(vdd, -0.4 - step / 2, -step)


def flip_at(point: float, start: float = VDD, side: str = "Q") -> Sweep:
    bitline = falling()
    held = bitline > point
    return Sweep(side=side, bitline=bitline,
                 written=np.where(held, start, 0.1), other=np.where(held, 0.05, VDD))


# TRIP POINT
def test_interpolated_crossing() -> None:
    sweep = Sweep(side="Q", bitline=np.array([1.0, 0.9, 0.8]),
                  written=np.array([1.0, 0.8, 0.2]), other=np.array([0.0, 0.2, 0.8]))
    assert trip.trip_point(sweep, 1.0) == pytest.approx(0.85)


@pytest.mark.parametrize("point", [0.3851, 0.2, 0.0011])
def test_flip_within_a_step(point: float) -> None:
    assert trip.trip_point(flip_at(point), VDD) == pytest.approx(point, abs=STEP)


def test_flip_below_ground_is_negative() -> None:
    assert trip.trip_point(flip_at(-0.1234), VDD) == pytest.approx(-0.1234, abs=STEP)


def test_no_crossing_fails() -> None:
    with pytest.raises(trip.TripError, match="no trip point"):
        trip.trip_point(flip_at(-1.0), VDD)


def test_first_crossing_is_taken() -> None:
    sweep = flip_at(0.3)
    written = sweep.written.copy()
    written[sweep.bitline < 0.1] = VDD
    assert trip.trip_point(Sweep("Q", sweep.bitline, written, sweep.other), VDD) == pytest.approx(0.3, abs=STEP)


# START STATE
def test_start_just_under_limit_is_void() -> None:
    with pytest.raises(trip.TripError, match="void"):
        trip.trip_point(flip_at(0.3, start=0.9 * VDD - 1e-4), VDD)


def test_start_just_over_limit_passes() -> None:
    assert trip.trip_point(flip_at(0.3, start=0.9 * VDD + 1e-4), VDD) == pytest.approx(0.3, abs=STEP)


def test_start_below_other_node_fails() -> None:
    sweep = flip_at(0.3)
    other = sweep.other.copy()
    other[0] = VDD + 0.01
    with pytest.raises(trip.TripError, match="does not start above"):
        trip.trip_point(Sweep("Q", sweep.bitline, sweep.written, other), VDD)


# SWEEP SHAPE
def test_sweep_start_just_inside_tolerance_passes() -> None:
    assert trip.trip_point(flip_at(0.3), VDD + 0.9e-3) == pytest.approx(0.3, abs=STEP)


def test_sweep_start_just_past_tolerance_fails() -> None:
    with pytest.raises(trip.TripError, match="not at VDD"):
        trip.trip_point(flip_at(0.3), VDD + 1.1e-3)


def test_rising_sweep_fails() -> None:
    sweep = flip_at(0.3)
    bitline = sweep.bitline.copy()
    bitline[10] = bitline[8]
    with pytest.raises(trip.TripError, match="does not fall"):
        trip.trip_point(Sweep("Q", bitline, sweep.written, sweep.other), VDD)


def test_single_point_fails() -> None:
    sweep = Sweep("QB", np.array([VDD]), np.array([VDD]), np.array([0.0]))
    with pytest.raises(trip.TripError, match="fewer than two"):
        trip.trip_point(sweep, VDD)
