import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import case
from tarlo import balance, spice

ROOT = Path(__file__).parent.parent
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "column.toml").read_text())["spec"]}
LIMIT = ROWS["rbl_balance"]["max"]
BITLINES = [f"{kind}{column}" for column in (0, 1) for kind in ("WBL", "WBLB", "RBL", "RBLB")]
STACK = f"bitcell_{spice.STACK_ROWS}x1"
STACK_BITLINES = ["WBL", "WBLB", "RBL", "RBLB"]
FEMTO = 1e-15

Figures = list[tuple[str, float]]


def netlist(capacitors: list[str], cell: str = "bitcell_2x2", ports: tuple[str, ...] = spice.tile_ports()) -> str:
    read, read_bar = ports[2:4]
    return "\n".join([f"* {cell}, extracted by Magic",
                      f".subckt {cell} {' '.join(ports)}",
                      "X0 VSS x00_q x00_qb VSS sg13_lv_nmos w=0.3u l=0.13u",
                      *capacitors,
                      f"R0 {read} {read_bar} 1k",
                      f".ends {cell}"]) + "\n"


def stack(capacitors: list[str], cell: str = STACK) -> str:
    return netlist(capacitors, cell, spice.stack_ports(spice.STACK_ROWS))


def grounded(farads: dict[str, float] | None = None, nets: list[str] = BITLINES) -> list[str]:
    values = {net: 2 * FEMTO for net in nets} | (farads or {})
    return [f"Cg{number} {net} VSS {value!r}" for number, (net, value) in enumerate(values.items())]


def stack_grounded(farads: dict[str, float] | None = None) -> list[str]:
    return grounded(farads, STACK_BITLINES)


def printed(text: str) -> Figures:
    pairs = (line.split(" = ") for line in text.splitlines())
    return [(name, float(value)) for name, value in pairs]


def each(found: Figures, name: str) -> list[float]:
    return [value for figure, value in found if figure == name]


def named(found: Figures) -> dict[str, float]:
    return {name: value for name, value in found if not name.endswith("_pct")}


def within(row: str, figure: float) -> bool:
    limits = ROWS[row]
    return bool(limits["min"] <= figure <= limits["max"])


@pytest.fixture
def path(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> Path:
    target = tmp_path / "cells.spice"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(target))
    return target


def outcome(capsys: pytest.CaptureFixture[str], *arguments: str) -> tuple[int, Figures, str]:
    status = balance.main(list(arguments))
    captured = capsys.readouterr()
    return status, printed(captured.out), captured.err


def run(path: Path, text: str, capsys: pytest.CaptureFixture[str], *arguments: str) -> tuple[int, Figures, str]:
    path.write_text(text)
    return outcome(capsys, *arguments)


def assert_void(status: int, found: Figures, error: str, cause: str) -> None:
    assert status != 0
    assert found == []
    assert cause in error
    assert len(error.strip().splitlines()) == 1


# READ BITLINE BALANCE
@pytest.mark.parametrize("larger", ["RBL0", "RBLB0", "RBL1", "RBLB1"])
@pytest.mark.parametrize("excess, inside", [(0.0099, True), (0.0101, False)])
def test_balance_near_limit_either_order(path: Path, capsys: pytest.CaptureFixture[str],
                                         larger: str, excess: float, inside: bool) -> None:
    status, found, _ = run(path, netlist(grounded({larger: (2 + excess) * FEMTO})), capsys)
    assert status == 0

    expected = 100 * excess / (2 + excess / 2)
    sign = -1 if larger.startswith("RBLB") else 1
    column = int(larger[-1])
    figures = each(found, "rbl_cap_pct")
    assert figures[column] == pytest.approx(sign * expected, abs=1e-5)
    assert figures[1 - column] == 0
    assert (abs(figures[column]) <= LIMIT) == inside


def test_balanced_tile_prints_every_figure(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    status, found, error = run(path, netlist(grounded()), capsys)
    assert status == 0
    assert error == ""
    assert [name for name, _ in found] == [
        "rbl_cap_pct", "rbl0_ff", "rblb0_ff", "rbl0_wbl_ff", "rbl0_wblb_ff", "rblb0_wbl_ff", "rblb0_wblb_ff",
        "write_coupling_pct",
        "rbl_cap_pct", "rbl1_ff", "rblb1_ff", "rbl1_wbl_ff", "rbl1_wblb_ff", "rblb1_wbl_ff", "rblb1_wblb_ff",
        "write_coupling_pct"]
    assert each(found, "rbl_cap_pct") == [0, 0]
    assert named(found)["rbl1_ff"] == pytest.approx(2.0)


# WRITE BITLINE COUPLING
@pytest.mark.parametrize("column", [0, 1])
@pytest.mark.parametrize("first, second, sign", [("RBL", "RBLB", 1), ("RBLB", "RBL", -1)])
def test_unequal_coupling_either_order(path: Path, capsys: pytest.CaptureFixture[str],
                                       column: int, first: str, second: str, sign: int) -> None:
    couplings = [f"Ck1 {first}{column} WBL{column} 0.3f",
                 f"Ck2 {first}{column} WBLB{column} 0.2f",
                 f"Ck3 WBLB{column} {second}{column} 0.1f"]
    status, found, _ = run(path, netlist(grounded() + couplings), capsys)
    assert status == 0

    figures = named(found)
    lower = {"RBL": "rbl", "RBLB": "rblb"}
    assert figures[f"{lower[first]}{column}_wbl_ff"] == pytest.approx(0.3)
    assert figures[f"{lower[first]}{column}_wblb_ff"] == pytest.approx(0.2)
    assert figures[f"{lower[second]}{column}_wbl_ff"] == 0
    assert figures[f"{lower[second]}{column}_wblb_ff"] == pytest.approx(0.1)
    mean = (2.5 + 2.1) / 2
    assert each(found, "write_coupling_pct")[column] == pytest.approx(sign * 100 * 0.4 / mean, abs=1e-5)
    assert each(found, "write_coupling_pct")[1 - column] == 0
    assert each(found, "rbl_cap_pct")[column] == pytest.approx(sign * 100 * 0.4 / mean, abs=1e-5)


def test_other_column_write_lines_are_not_coupling(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    status, found, _ = run(path, netlist(grounded() + ["Ck1 RBL0 WBLB1 0.5f"]), capsys)
    assert status == 0
    assert each(found, "write_coupling_pct") == [0, 0]
    assert named(found)["rbl0_ff"] == pytest.approx(2.5)
    assert named(found)["rbl0_wblb_ff"] == 0


# COUNTING
def test_read_line_pair_counts_on_both(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    status, found, _ = run(path, netlist(grounded() + ["Cr1 RBL0 RBLB0 1f", "Cr2 RBL1 RBL0 0.5f"]), capsys)
    assert status == 0
    figures = named(found)
    assert figures["rbl0_ff"] == pytest.approx(3.5)
    assert figures["rblb0_ff"] == pytest.approx(3.0)
    assert figures["rbl1_ff"] == pytest.approx(2.5)


def test_ground_capacitor_counts(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    status, found, _ = run(path, netlist(grounded() + ["Cz1 RBLB1 0 0.7f", "Cz2 GND RBLB1 0.3f"]), capsys)
    assert status == 0
    assert named(found)["rblb1_ff"] == pytest.approx(3.0)


@pytest.mark.parametrize("value, femtofarads", [("1.2f", 1.2), ("1.2fF", 1.2), ("3p", 3000.0),
                                                ("0.003P", 3.0), (".5e-15", 0.5), ("1200a", 1.2)])
def test_suffixed_values(path: Path, capsys: pytest.CaptureFixture[str], value: str, femtofarads: float) -> None:
    status, found, _ = run(path, netlist(grounded() + [f"Cs1 RBL0 VDD {value}"]), capsys)
    assert status == 0
    assert named(found)["rbl0_ff"] == pytest.approx(2 + femtofarads)


def test_continuation_line_is_joined(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    status, found, _ = run(path, netlist(grounded() + ["Cc1 RBLB0 VDD", "+ 0.4f"]), capsys)
    assert status == 0
    assert named(found)["rblb0_ff"] == pytest.approx(2.4)


def test_capacitors_outside_the_tile_are_ignored(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    text = "Cx1 RBL0 VSS 5f\n" + netlist(grounded()) + "Cx2 RBL0 VSS 5f\n"
    status, found, _ = run(path, text, capsys)
    assert status == 0
    assert named(found)["rbl0_ff"] == pytest.approx(2.0)


# REAL TILE
def test_extracted_tile(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    case("tile_capacitors.spice", path.parent, path.name)
    status, found, _ = outcome(capsys)
    assert status == 0

    # Cw0 to Cw15, and Cw16 to Cw30 with Cw0 on RBL1
    rbl = [1.0975e-16, 3.431e-17, 2.1463e-16, 2.1463e-16, 1.0533e-15, 2.4975e-16, 7.5896e-16, 1.43e-18,
           1.425e-17, 1.425e-17, 6.82e-18, 8.57e-18, 3.63e-18, 6.82e-18, 8.57e-18, 3.63e-18]
    # Cw1, and Cw31 to Cw43
    rblb = [3.431e-17, 2.1644e-16, 2.1644e-16, 3.13e-18, 5.542e-16, 1.37113e-15, 1.153e-17, 1.153e-17,
            1.09e-18, 2.75e-18, 1.95e-18, 1.09e-18, 2.75e-18, 1.95e-18]
    mean = (sum(rbl) + sum(rblb)) / 2
    balance_pct = 100 * (sum(rbl) - sum(rblb)) / mean
    coupling_pct = 100 * (7.5896e-16 - 1.37113e-15) / mean

    figures = named(found)
    for column in (0, 1):
        assert figures[f"rbl{column}_ff"] == pytest.approx(sum(rbl) / FEMTO, abs=1e-5)
        assert figures[f"rblb{column}_ff"] == pytest.approx(sum(rblb) / FEMTO, abs=1e-5)
        assert figures[f"rbl{column}_wblb_ff"] == pytest.approx(0.75896)
        assert figures[f"rblb{column}_wbl_ff"] == pytest.approx(1.37113)
    assert each(found, "rbl_cap_pct") == pytest.approx([balance_pct] * 2, abs=1e-5)
    assert each(found, "write_coupling_pct") == pytest.approx([coupling_pct] * 2, abs=1e-5)


# REFUSED NETLISTS
def test_missing_net_is_void(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    capacitors = [line for line in grounded() if " RBL1 " not in line]
    assert_void(*run(path, netlist(capacitors), capsys), cause="no capacitor on RBL1")


def test_missing_write_line_is_void(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    capacitors = [line for line in grounded() if " WBLB0 " not in line]
    assert_void(*run(path, netlist(capacitors), capsys), cause="no capacitor on WBLB0")


@pytest.mark.parametrize("line, cause", [
    ("Cb1 RBL0 VSS 2.4x5e-16", "'2.4x5e-16', which is not a number"),
    ("Cb1 RBL0 VSS", "3 fields"),
    ("Cb1 RBL0 VSS cap_cmim w=1u l=1u", "6 fields"),
    ("Cb1 RBL0 VSS 1f m=2", "5 fields"),
    ("Cb1 RBL0 VSS nan", "'nan', which is not a number"),
    ("Cb1 RBL0 VSS -1f", "is not a capacitance"),
    ("Cb1 RBL0 RBL0 1f", "joins RBL0 to itself"),
])
def test_garbled_capacitor_is_void(path: Path, capsys: pytest.CaptureFixture[str], line: str, cause: str) -> None:
    assert_void(*run(path, netlist(grounded() + [line]), capsys), cause=cause)


@pytest.mark.parametrize("spelling, net", [("rbl0", "RBL0"), ("RBLB1__2", "RBLB1"), ("WBL0_uq1", "WBL0")])
def test_second_spelling_is_void(path: Path, capsys: pytest.CaptureFixture[str], spelling: str, net: str) -> None:
    text = netlist(grounded() + [f"Cd1 {spelling} VSS 0.1f"])
    assert_void(*run(path, text, capsys), cause=f"{spelling}, a second spelling of {net}")


def test_zero_read_lines_are_void(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    text = netlist(grounded({"RBL0": 0.0, "RBLB0": 0.0}))
    assert_void(*run(path, text, capsys), cause="RBL0 and RBLB0 carry no capacitance")


def test_nested_subcircuit_is_void(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    text = netlist(grounded()).replace("X0 ", ".subckt inner A B\n.ends inner\nX0 ", 1)
    assert_void(*run(path, text, capsys), cause="opens a subcircuit inside bitcell_2x2")


def test_binary_netlist_is_void(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    path.write_bytes(b"\xff\xfe\x00C")
    assert_void(*outcome(capsys), cause="unreadable")


def test_missing_subcircuit_is_void(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert_void(*run(path, netlist(grounded(), cell="bitcell"), capsys), cause="no subcircuit bitcell_2x2")


def test_unclosed_subcircuit_is_void(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    text = netlist(grounded()).replace(".ends bitcell_2x2\n", "")
    assert_void(*run(path, text, capsys), cause="has no .ends")


def test_second_definition_is_void(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert_void(*run(path, netlist(grounded()) * 2, capsys), cause="defines bitcell_2x2 a second time")


def test_port_missing_is_void(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    text = netlist(grounded()).replace(" RBLB1 ", " RBLBX ", 1)
    assert_void(*run(path, text, capsys), cause="RBLB1 is not a port of bitcell_2x2")


def test_leading_continuation_is_void(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert_void(*run(path, "+ 1f\n" + netlist(grounded()), capsys), cause="line 1 continues no statement")


def test_missing_file_is_void(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert_void(*outcome(capsys), cause="cells.spice: missing")


@pytest.mark.parametrize("value", [None, ""])
def test_unset_netlist_is_void(path: Path, monkeypatch: pytest.MonkeyPatch,
                               capsys: pytest.CaptureFixture[str], value: str | None) -> None:
    path.write_text(netlist(grounded()))
    if value is None:
        monkeypatch.delenv("SIGNOFF_NETLIST")
    else:
        monkeypatch.setenv("SIGNOFF_NETLIST", value)
    assert_void(*outcome(capsys), cause="SIGNOFF_NETLIST is not set")


# 16-ROW STACK
def test_balanced_stack_prints_one_column(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    status, found, error = run(path, stack(stack_grounded()), capsys, STACK)
    assert status == 0
    assert error == ""
    assert found == [("rbl_cap_pct", 0), ("rbl_ff", 2), ("rblb_ff", 2), ("rbl_wbl_ff", 0), ("rbl_wblb_ff", 0),
                     ("rblb_wbl_ff", 0), ("rblb_wblb_ff", 0), ("write_coupling_pct", 0)]


@pytest.mark.parametrize("larger, sign", [("RBL", 1), ("RBLB", -1)])
@pytest.mark.parametrize("excess, inside", [(0.0099, True), (0.0101, False)])
def test_stack_balance_near_limit_either_order(path: Path, capsys: pytest.CaptureFixture[str],
                                               larger: str, sign: int, excess: float, inside: bool) -> None:
    text = stack(stack_grounded({larger: (2 + excess) * FEMTO}))
    status, found, _ = run(path, text, capsys, STACK)
    assert status == 0

    figure = each(found, "rbl_cap_pct")[0]
    assert figure == pytest.approx(sign * 100 * excess / (2 + excess / 2), abs=1e-5)
    assert within("rbl_balance_stack", figure) == inside


@pytest.mark.parametrize("read, other, sign", [("RBL", "RBLB", 1), ("RBLB", "RBL", -1)])
@pytest.mark.parametrize("write", ["WBL", "WBLB"])
@pytest.mark.parametrize("coupling, inside", [(0.0100, True), (0.0102, False)])
def test_stack_coupling_near_limit_either_order(path: Path, capsys: pytest.CaptureFixture[str], read: str,
                                                other: str, sign: int, write: str, coupling: float,
                                                inside: bool) -> None:
    # Ck2 keeps the two read line totals equal
    extra = [f"Ck1 {read} {write} {coupling}f", f"Ck2 {other} VSS {coupling}f"]
    status, found, _ = run(path, stack(stack_grounded() + extra), capsys, STACK)
    assert status == 0

    figures = named(found)
    assert figures[f"{read.lower()}_{write.lower()}_ff"] == pytest.approx(coupling)
    assert figures[f"{read.lower()}_ff"] == figures[f"{other.lower()}_ff"] == pytest.approx(2 + coupling)
    assert each(found, "rbl_cap_pct") == [0]
    figure = each(found, "write_coupling_pct")[0]
    assert figure == pytest.approx(sign * 100 * coupling / (2 + coupling), abs=1e-5)
    assert within("rbl_write_coupling_stack", figure) == inside


def test_stack_case(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    case("stack_capacitors.spice", path.parent, path.name)
    status, found, _ = outcome(capsys, STACK)
    assert status == 0

    # Cw0 to Cw9, and Cw0 with Cw10 to Cw18
    rbl = [5.198e-17, 1.2953e-16, 1.2958e-16, 1.2953e-16, 1.1421e-14, 4.1505e-15, 1.1379e-14, 1.507e-17,
           7.34e-18, 2.1e-18]
    rblb = [5.198e-17, 1.2953e-16, 1.2958e-16, 1.2953e-16, 3.2739e-16, 1.5173e-14, 1.505e-17, 1.1379e-14,
            7.93e-18, 1.3e-18]
    mean = (sum(rbl) + sum(rblb)) / 2
    balance_pct = 100 * (sum(rbl) - sum(rblb)) / mean
    coupling_pct = 100 * (2.1e-18 + 1.1379e-14 - 1.1379e-14 - 1.3e-18) / mean

    figures = named(found)
    assert figures["rbl_ff"] == pytest.approx(sum(rbl) / FEMTO, abs=1e-5)
    assert figures["rblb_ff"] == pytest.approx(sum(rblb) / FEMTO, abs=1e-5)
    assert figures["rbl_wbl_ff"] == pytest.approx(0.0021)
    assert figures["rbl_wblb_ff"] == pytest.approx(11.379)
    assert figures["rblb_wbl_ff"] == pytest.approx(11.379)
    assert figures["rblb_wblb_ff"] == pytest.approx(0.0013)
    assert each(found, "rbl_cap_pct") == pytest.approx([balance_pct], abs=1e-5)
    assert each(found, "write_coupling_pct") == pytest.approx([coupling_pct], abs=1e-5)


@pytest.mark.parametrize("net", STACK_BITLINES)
def test_stack_port_missing_is_void(path: Path, capsys: pytest.CaptureFixture[str], net: str) -> None:
    text = stack(stack_grounded()).replace(f" {net} ", " BLX ", 1)
    assert_void(*run(path, text, capsys, STACK), cause=f"{net} is not a port of {STACK}")


@pytest.mark.parametrize("net", STACK_BITLINES)
def test_stack_missing_net_is_void(path: Path, capsys: pytest.CaptureFixture[str], net: str) -> None:
    capacitors = [line for line in stack_grounded() if f" {net} " not in line]
    assert_void(*run(path, stack(capacitors), capsys, STACK), cause=f"no capacitor on {net}")


@pytest.mark.parametrize("spelling, net", [("rbl", "RBL"), ("WBLB__3", "WBLB"), ("RBLB_uq2", "RBLB")])
def test_stack_second_spelling_is_void(path: Path, capsys: pytest.CaptureFixture[str],
                                       spelling: str, net: str) -> None:
    text = stack(stack_grounded() + [f"Cd1 {spelling} VSS 0.1f"])
    assert_void(*run(path, text, capsys, STACK), cause=f"{spelling}, a second spelling of {net}")


def test_tile_netlist_to_stack_reading_is_void(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert_void(*run(path, netlist(grounded()), capsys, STACK), cause=f"no subcircuit {STACK}")


def test_tile_ports_under_stack_name_are_void(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    text = netlist(grounded(), cell=STACK)
    assert_void(*run(path, text, capsys, STACK), cause=f"RBL is not a port of {STACK}")


@pytest.mark.parametrize("arguments", [(), ("bitcell_2x2",)])
def test_stack_netlist_to_tile_reading_is_void(path: Path, capsys: pytest.CaptureFixture[str],
                                               arguments: tuple[str, ...]) -> None:
    assert_void(*run(path, stack(stack_grounded()), capsys, *arguments), cause="no subcircuit bitcell_2x2")


def test_stack_ports_under_tile_name_are_void(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    text = stack(stack_grounded(), cell="bitcell_2x2")
    assert_void(*run(path, text, capsys), cause="RBL0 is not a port of bitcell_2x2")


def test_unknown_cell_is_refused(path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    path.write_text(stack(stack_grounded()))
    with pytest.raises(SystemExit) as stopped:
        balance.main(["bitcell_4x4"])
    captured = capsys.readouterr()
    assert stopped.value.code == 2
    assert captured.out == ""
    assert "invalid choice: 'bitcell_4x4'" in captured.err


def test_unknown_cell_has_no_reading(path: Path) -> None:
    path.write_text(stack(stack_grounded(), cell="bitcell_4x4"))
    with pytest.raises(balance.NetlistError, match="no bitline reading for bitcell_4x4"):
        balance.balance(path, "bitcell_4x4")


# ENTRY POINT
def module(netlist_path: Path, *arguments: str) -> subprocess.CompletedProcess[str]:
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist_path), PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "tarlo.balance", *arguments], env=environment,
                          capture_output=True, text=True, check=False)


def test_module_prints_figures(tmp_path: Path) -> None:
    target = tmp_path / "cells.spice"
    target.write_text(netlist(grounded({"RBLB1": 2.1 * FEMTO})))
    result = module(target)
    assert result.returncode == 0
    assert result.stderr == ""
    assert each(printed(result.stdout), "rbl_cap_pct") == pytest.approx([0, -100 * 0.1 / 2.05], abs=1e-5)


def test_module_exits_non_zero_without_netlist(tmp_path: Path) -> None:
    result = module(tmp_path / "cells.spice")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cells.spice: missing" in result.stderr


def test_module_reads_stack(tmp_path: Path) -> None:
    target = tmp_path / "cells.spice"
    target.write_text(stack(stack_grounded({"RBLB": 2.1 * FEMTO})))
    result = module(target, STACK)
    assert result.returncode == 0
    assert result.stderr == ""
    assert each(printed(result.stdout), "rbl_cap_pct") == pytest.approx([-100 * 0.1 / 2.05], abs=1e-5)


def test_module_refuses_unknown_cell(tmp_path: Path) -> None:
    target = tmp_path / "cells.spice"
    target.write_text(stack(stack_grounded()))
    result = module(target, "bitcell_4x4")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "invalid choice: 'bitcell_4x4'" in result.stderr
