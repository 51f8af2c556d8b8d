import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tarlo import ngspice, post, predict, record, spice, trip

FAULT = Path("tests/faults/write_solver_aids.patch")
CORNER = "sf_cold"
SEED = 14  # a schematic sample in which the first flip used to carry other cells
START_SEED = 33  # a schematic sample of the hand sizing that needs the transient op where X10 flips

# The low node starts well above 0 because its access device pulls it towards a bitline at VDD
# while the word line is high.
START_HIGH = 0.99  # of VDD, floor for the node that starts high
START_LOW = 0.25  # of VDD, ceiling for the node that starts low


def single_cell_deck(netlist: Path, corner: ngspice.Corner, seed: int) -> str:
    # Each cell is written on its own: only its row's word line is high and only its
    # column's bitline falls, on the same netlist and seed as the bench.
    lines = ["write trip point of one cell at a time", ngspice.model_library(corner, True).rstrip(),
             f".option seed={seed}", f".param vdd={corner.vdd:g}", f".include {netlist.resolve()}",
             "XDUT WBL0 WBLB0 RBL RBLB WBL1 WBLB1 RBL RBLB WWL0 RWL WWL1 RWL VDD 0 bitcell_2x2",
             "VVDD VDD 0 {vdd}", "VRBL RBL 0 {vdd}", "VRBLB RBLB 0 {vdd}", "VRWL RWL 0 0",
             ".param row0=1 row1=1 q_start={vdd} qb_start=0",
             "VWWL0 WWL0 0 {row0*vdd}", "VWWL1 WWL1 0 {row1*vdd}"]
    lines += [f"V{net}{column} {net}{column} 0 {{vdd}}" for column in (0, 1) for net in ("WBL", "WBLB")]
    lines += [f".nodeset v(xdut.{cell}.q)={{q_start}} v(xdut.{cell}.qb)={{qb_start}}" for cell in post.CELLS]
    lines += [".csparam vdd_sweep={vdd}", ".control", "set wr_singlescale", "set wr_vecnames"]
    for cell in post.CELLS:
        row, column = cell[1], cell[2]
        for side, bitline, start in (("q", "wbl", ("$&vdd_sweep", "0")), ("qb", "wblb", ("0", "$&vdd_sweep"))):
            lines += [f"alterparam row0={1 if row == '0' else 0}", f"alterparam row1={1 if row == '1' else 0}",
                      f"alterparam q_start={start[0]}", f"alterparam qb_start={start[1]}", "reset",
                      f"dc V{bitline.upper()}{column} $&vdd_sweep -0.4 -2m",
                      f"wrdata {cell}_{side}.dat v({bitline}{column}) v(xdut.{cell}.q) v(xdut.{cell}.qb)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def single_cell_points(folder: Path, vdd: float) -> dict[str, float]:
    found = {}
    for cell in post.CELLS:
        for side in ("q", "qb"):
            table = post.read_table(folder / f"{cell}_{side}.dat")
            bitline = table.column(f"v({'wbl' if side == 'q' else 'wblb'}{cell[2]})")
            q, qb = table.probe(cell, "q"), table.probe(cell, "qb")
            written, other = (q, qb) if side == "q" else (qb, q)
            found[f"trip_{cell}_{side}_mv"] = 1e3 * trip.trip_point(trip.Sweep(side.upper(), bitline, written, other), vdd)
    return found


def bench_points(benches: Path, netlist: Path, corner: ngspice.Corner, folder: Path) -> dict[str, float]:
    ngspice.run(predict.deck(predict.WRITE_BENCH, corner, netlist, SEED, benches), folder)
    return {name: value for name, value in post.write(folder, corner.vdd) if name.endswith(("_q_mv", "_qb_mv"))}


def wrong_starts(folder: Path, vdd: float) -> list[str]:
    wrong = []
    for side, (name, bitline) in post.WRITE_FILES.items():
        table = post.read_table(folder / name)
        first = float(table.column(bitline)[0])
        if abs(first - vdd) > trip.START_TOLERANCE:
            wrong.append(f"side {side}: the first point is at {first:.4g} V, not at VDD")
        for cell in post.CELLS:
            q, qb = float(table.probe(cell, "q")[0]), float(table.probe(cell, "qb")[0])
            high, low = (q, qb) if side == "Q" else (qb, q)
            if high < START_HIGH * vdd or low > START_LOW * vdd:
                wrong.append(f"side {side}: {cell} starts at Q = {q:.3f} V, QB = {qb:.3f} V")
    return wrong


@pytest.fixture(scope="module")
def runs(tmp_path_factory: pytest.TempPathFactory) -> tuple[Path, Path, dict[str, float]]:
    root = tmp_path_factory.mktemp("write_bench")
    netlist = next(path for path in spice.write(record.load(Path("records/column.toml")), root / "spice", "test")
                   if path.stem == "bitcell_2x2")
    corner = ngspice.corners()[CORNER]
    ngspice.run(single_cell_deck(netlist, corner, SEED), root / "single")
    return root, netlist, single_cell_points(root / "single", corner.vdd)


def test_each_cell_of_the_bench_trips_on_its_own(runs: tuple[Path, Path, dict[str, float]]) -> None:
    root, netlist, single = runs
    found = bench_points(Path("benches"), netlist, ngspice.corners()[CORNER], root / "bench")
    assert found.keys() == single.keys()
    assert max(abs(found[name] - single[name]) for name in single) < 0.5
    assert np.ptp(list(single.values())) > 5, "the sample's cells must differ for the test to mean anything"


def test_solver_fallback_fault_is_caught(runs: tuple[Path, Path, dict[str, float]]) -> None:
    root, netlist, single = runs
    copy = root / "faulty"
    shutil.copytree("benches", copy / "benches")
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(FAULT.resolve())], check=True)
    found = bench_points(copy / "benches", netlist, ngspice.corners()[CORNER], root / "faulty_bench")
    assert max(abs(found[name] - single[name]) for name in single) > 5


@pytest.fixture(scope="module")
def start_run(runs: tuple[Path, Path, dict[str, float]]) -> Path:
    root, netlist, _ = runs
    folder = root / "start"
    ngspice.run(predict.deck(predict.WRITE_BENCH, ngspice.corners()[CORNER], netlist, START_SEED), folder)
    return folder


def test_every_cell_starts_in_its_stated_state(start_run: Path) -> None:
    assert wrong_starts(start_run, ngspice.corners()[CORNER].vdd) == []


def test_a_wrong_start_is_caught(start_run: Path, tmp_path: Path) -> None:
    vdd = ngspice.corners()[CORNER].vdd
    for name, _ in post.WRITE_FILES.values():
        shutil.copy(start_run / name, tmp_path / name)

    # X10 starts the Q-side sweep holding the opposite value
    path = tmp_path / post.WRITE_FILES["Q"][0]
    header, first, *rest = path.read_text().splitlines()
    names, values = header.split(), first.split()
    q, qb = names.index("v(xdut.x10.q)"), names.index("v(xdut.x10.qb)")
    values[q], values[qb] = values[qb], values[q]
    path.write_text("\n".join([header, " ".join(values), *rest]) + "\n")
    wrong = wrong_starts(tmp_path, vdd)
    assert len(wrong) == 1 and wrong[0].startswith("side Q: x10 starts")

    # missing table
    (tmp_path / post.WRITE_FILES["QB"][0]).unlink()
    with pytest.raises(post.DataError, match="missing"):
        wrong_starts(tmp_path, vdd)
