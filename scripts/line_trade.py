"""Print the split floor against the column's area at fixed lines, over a grid of read sizings with the
committed storage loop, as reStructuredText: each sizing's figures, then the least column that holds
each floor at each line."""
import argparse
import dataclasses
from collections.abc import Callable
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import rst
from tarlo import predict, record, rules, search

LINES = (120e-15, 200e-15, 300e-15)  # F, the line's mean capacitance over a majority read's swing at tt
WIDTH = 1e-15  # F either side, so that a load step of about 1.7 fF lies in the range
FLOORS = (62.0, 60.0, 58.0, 55.0, 52.0, 50.0, 48.0, 45.0)  # mV
SIZINGS = (
    # RD and RA, W/L in um
    ((0.325, 0.19), (0.325, 0.31)),
    *(((width, length), (width, length)) for width in (0.30, 0.35, 0.42) for length in (0.19, 0.25, 0.30)),
    ((0.30, 0.19), (0.55, 0.25)), ((0.42, 0.20), (0.55, 0.25)),
    ((0.30, 0.16), (0.70, 0.29)), ((0.42, 0.145), (0.70, 0.29)),
    ((0.40, 0.40), (0.40, 0.40)), ((0.60, 0.25), (0.60, 0.25)), ((0.70, 0.29), (0.70, 0.29)),
)


def steps(size: tuple[float, float]) -> tuple[int, int]:
    return round(size[0] * 1000 / record.GRID_NM), round(size[1] * 1000 / record.GRID_NM)


@dataclasses.dataclass(frozen=True)
class Point:
    rd: tuple[float, float]
    ra: tuple[float, float]
    line: float  # F
    tile: float  # um2
    load: float  # um2 a load device
    column: float  # um2
    energy: float  # J
    pulse: float  # s, shortest
    floor: float  # mV, the lower of tt and sf_cold
    floors: dict[str, float]
    modes: dict[str, float]
    nominal: float  # mV


def evaluate(job: tuple[str, tuple[tuple[float, float], tuple[float, float]], float]) -> Point:
    fits_path, (rd, ra), line = job
    fits = search.load_fits(Path(fits_path))
    base = record.load(Path("records/column.toml")).bitcell
    sized = {**search.steps_of(base)}
    sized["RD_Q.w"], sized["RD_Q.l"] = steps(rd)
    sized["RA_Q.w"], sized["RA_Q.l"] = steps(ra)
    cell = search.bitcell(sized, base)
    goal = dataclasses.replace(search.targets(), line=(line - WIDTH, line + WIDTH))
    figures = search.read_figures(cell, fits, goal, search.SPLIT_SAMPLES, search.SEED)
    tile = predict.tile_area(record.Record(rules.KIT, cell))
    facts = figures.facts
    floors = figures.sampled or {}
    shortest = min(figures.pulses.values()) if figures.pulses else 0.0
    return Point(rd, ra, line, tile, facts.get("load", math.nan),
                 search.column_area(tile, facts.get("load", 0.0), facts.get("multiple", 0.0)),
                 facts.get("energy", math.nan), shortest, min(floors.values()) if floors else math.nan,
                 floors, figures.modes, min(figures.splits.values(), default=math.nan))


def holds(point: Point, goal: search.Targets) -> bool:
    """The pulse and the common mode hold, so that the floor alone is traded."""
    return point.pulse >= goal.pulse and bool(point.modes) and all(value >= goal.common_mode
                                                                   for value in point.modes.values())


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--fits", default="data/fits")
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args()
    jobs = [(arguments.fits, sizing, line) for line in LINES for sizing in SIZINGS]
    with ProcessPoolExecutor(arguments.jobs) as pool:
        found = list(pool.map(evaluate, jobs))
    goal = search.targets()

    print("Each sizing at each line (floors in mV, areas in um2, energy in fJ):\n")
    for point in found:
        print(f"{point.line * 1e15:4.0f} fF  RD {point.rd[0]:.3f}/{point.rd[1]:.3f}  RA {point.ra[0]:.3f}/"
              f"{point.ra[1]:.3f}  tile {point.tile:7.3f}  load {point.load:5.1f}  column {point.column:7.2f}  "
              f"pulse {point.pulse * 1e12:5.0f} ps  nominal {point.nominal:5.1f}  floors "
              + " ".join(f"{name} {value:5.1f}" for name, value in point.floors.items())
              + "  cm " + " ".join(f"{name} {value:5.1f}" for name, value in point.modes.items())
              + f"  energy {point.energy * 1e15:5.0f}{'' if holds(point, goal) else '  (pulse or common mode short)'}")

    tile_row = search.met_rows().largest_tile
    for title, admitted in (("any cell", lambda point: True),
                            (f"a tile of at most {tile_row:g} um2", lambda point: point.tile <= tile_row)):
        print(f"\nLeast column with {title} that holds each floor at tt and sf_cold, the pulse and the "
              f"common mode:\n")
        table(found, goal, admitted)


def table(found: list[Point], goal: search.Targets, admitted: Callable[[Point], bool]) -> None:
    header = ("line (fF)", "floor (mV)", "RD W/L", "RA W/L", "cell (um2)", "load (um2)", "column (um2)",
              "energy (fJ)")
    rows: list[tuple[str, ...]] = []
    for line in LINES:
        for floor in FLOORS:
            held = [point for point in found if point.line == line and point.floor >= floor and holds(point, goal)
                    and admitted(point)]
            if not held:
                rows.append((f"{line * 1e15:.0f}", f"{floor:g}", "none", "", "", "", "", ""))
                continue
            best = min(held, key=lambda point: point.column)
            rows.append((f"{line * 1e15:.0f}", f"{floor:g}", f"{best.rd[0]:.3f}/{best.rd[1]:.3f}",
                         f"{best.ra[0]:.3f}/{best.ra[1]:.3f}", f"{best.tile / 4:.3f}",
                         f"{best.load:.1f}", f"{best.column:.2f}", f"{best.energy * 1e15:.0f}"))
    print(rst.table(header, rows))


if __name__ == "__main__":
    main()
