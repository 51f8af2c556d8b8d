import math
from dataclasses import dataclass

import numpy as np
from numpy.typing import NDArray

Vector = NDArray[np.float64]


class ButterflyError(ValueError):
    pass


@dataclass(frozen=True)
class Curve:
    q: Vector  # V
    qb: Vector  # V


@dataclass(frozen=True)
class Lobes:
    q_high: float  # V, side of the largest square in the lobe that holds Q = 1
    q_low: float  # V, the same for Q = 0

    @property
    def hold(self) -> float:
        return min(self.q_high, self.q_low)


def _rotated(curve: Curve, name: str) -> tuple[Vector, Vector]:
    # 45-degree rotation
    u = (curve.q - curve.qb) / math.sqrt(2)
    v = (curve.q + curve.qb) / math.sqrt(2)
    steps = np.diff(u)
    if np.all(steps < 0):
        return u[::-1], v[::-1]
    if not np.all(steps > 0):
        raise ButterflyError(f"{name}: the transfer curve is not monotonic")
    return u, v


def lobes(drive_q: Curve, drive_qb: Curve) -> Lobes:
    u_q, v_q = _rotated(drive_q, "Q driven")
    u_qb, v_qb = _rotated(drive_qb, "QB driven")

    low = max(u_q[0], u_qb[0])
    high = min(u_q[-1], u_qb[-1])
    grid = np.union1d(u_q, u_qb)
    grid = grid[(grid >= low) & (grid <= high)]
    if grid.size < 2:
        raise ButterflyError("the two transfer curves do not overlap")

    # Diagonals between the curves; the gap is positive in the Q = 0 lobe, where the
    # Q-driven curve is the outer one, and negative in the Q = 1 lobe.
    gap = np.interp(grid, u_q, v_q) - np.interp(grid, u_qb, v_qb)
    return Lobes(q_high=float(np.max(-gap)) / math.sqrt(2),
                 q_low=float(np.max(gap)) / math.sqrt(2))
