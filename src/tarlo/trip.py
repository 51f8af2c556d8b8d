from dataclasses import dataclass

import numpy as np
from numpy.typing import NDArray

Vector = NDArray[np.float64]

START_FRACTION = 0.9
START_TOLERANCE = 1e-3  # V, first bitline point against VDD


class TripError(ValueError):
    pass


@dataclass(frozen=True)
class Sweep:
    side: str  # the written node, Q or QB
    bitline: Vector  # V, falling from VDD
    written: Vector  # V, the node that starts high
    other: Vector  # V


def trip_point(sweep: Sweep, vdd: float) -> float:
    side = sweep.side
    if sweep.bitline.size < 2:
        raise TripError(f"side {side}: fewer than two sweep points")
    if abs(sweep.bitline[0] - vdd) > START_TOLERANCE:
        raise TripError(f"side {side}: the sweep starts at {sweep.bitline[0]:.4g} V, not at VDD = {vdd:.4g} V")
    if not np.all(np.diff(sweep.bitline) < 0):
        raise TripError(f"side {side}: the bitline does not fall at every sweep point")

    # START STATE
    floor = START_FRACTION * vdd
    start = float(sweep.written[0])
    if start < floor:
        raise TripError(f"side {side}: {side} starts at {start:.4g} V, under 0.9 VDD = {floor:.4g} V, "
                        f"so the run is void")

    # FIRST CROSSING
    difference = sweep.written - sweep.other
    if difference[0] <= 0:
        raise TripError(f"side {side}: {side} does not start above the other node")
    below = np.nonzero(difference <= 0)[0]
    if below.size == 0:
        raise TripError(f"side {side}: {side} stays above the other node down to "
                        f"{sweep.bitline[-1]:.4g} V, no trip point")
    index = int(below[0])
    before, after = float(difference[index - 1]), float(difference[index])
    fraction = before / (before - after)
    return float(sweep.bitline[index - 1] + fraction * (sweep.bitline[index] - sweep.bitline[index - 1]))
