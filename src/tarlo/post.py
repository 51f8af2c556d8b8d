import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from tarlo import butterfly, trip

Q = "v(xdut.q)"
QB = "v(xdut.qb)"

HOLD_FILES = {"Q": "hold_drive_q.dat", "QB": "hold_drive_qb.dat"}
WRITE_FILES = {"Q": ("write_q.dat", "v(wbl)"), "QB": ("write_qb.dat", "v(wblb)")}
SPAN_FRACTION = 0.01  # of VDD, how close a hold sweep must come to each rail


class DataError(ValueError):
    pass


def read_table(path: Path, columns: tuple[str, ...]) -> dict[str, butterfly.Vector]:
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DataError(f"{path}: missing, so the deck did not write it") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: unreadable ({error})") from None
    if not lines:
        raise DataError(f"{path}: empty")

    # HEADER
    names = lines[0].split()
    for column in columns:
        if column not in names:
            raise DataError(f"{path}: no column {column} in the header line")

    # ROWS
    rows: list[list[float]] = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise DataError(f"{path}: line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}: line {number} is not all numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two data lines")

    table = np.array(rows, dtype=np.float64)
    return {column: table[:, names.index(column)] for column in columns}


def environment() -> tuple[Path, float]:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set, so there is no run folder to read")
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise DataError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise DataError(f"SIGNOFF_VDD = {text!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise DataError(f"SIGNOFF_VDD = {text!r} is not a positive voltage")
    return Path(folder), vdd


# HOLD MARGIN
def hold_curve(path: Path, driven: str, vdd: float) -> butterfly.Curve:
    table = read_table(path, (Q, QB))
    drive, read = (table[Q], table[QB]) if driven == "Q" else (table[QB], table[Q])
    margin = SPAN_FRACTION * vdd
    if not np.all(np.diff(drive) > 0):
        raise DataError(f"{path}: {driven} does not rise at every sweep point")
    if drive[0] > margin or drive[-1] < vdd - margin:
        raise DataError(f"{path}: {driven} spans {drive[0]:.4g} to {drive[-1]:.4g} V, not 0 to VDD")
    if not read[0] > vdd / 2 > read[-1]:
        raise DataError(f"{path}: the read node does not invert {driven}")
    return butterfly.Curve(q=table[Q], qb=table[QB])


def snm(folder: Path, vdd: float) -> list[tuple[str, float]]:
    curves = {driven: hold_curve(folder / name, driven, vdd) for driven, name in HOLD_FILES.items()}
    found = butterfly.lobes(curves["Q"], curves["QB"])
    return [("hold_mv", found.hold * 1e3),
            ("hold_q1_mv", found.q_high * 1e3),
            ("hold_q0_mv", found.q_low * 1e3)]


# WRITE TRIP POINT
def write_sweep(path: Path, side: str, bitline: str) -> trip.Sweep:
    table = read_table(path, (bitline, Q, QB))
    written, other = (table[Q], table[QB]) if side == "Q" else (table[QB], table[Q])
    return trip.Sweep(side=side, bitline=table[bitline], written=written, other=other)


def write(folder: Path, vdd: float) -> list[tuple[str, float]]:
    points = {side: trip.trip_point(write_sweep(folder / name, side, bitline), vdd)
              for side, (name, bitline) in WRITE_FILES.items()}
    return [("trip_mv", min(points.values()) * 1e3),
            ("trip_q_mv", points["Q"] * 1e3),
            ("trip_qb_mv", points["QB"] * 1e3)]


BENCHES = {"snm": snm, "write": write}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tarlo.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)

    try:
        folder, vdd = environment()
        figures = BENCHES[arguments.bench](folder, vdd)
    except (DataError, butterfly.ButterflyError, trip.TripError) as error:
        print(f"tarlo.post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
