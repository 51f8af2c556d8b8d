import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CELL = "bitcell_2x2"

# bitline suffix of each column, by cell
COLUMNS = {"bitcell_2x2": ("0", "1"), "bitcell_16x1": ("",)}

# ngspice scale factors, so a bare 3F is 3 fF and 3pF is 3 pF
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?f?", re.IGNORECASE)

# Pieces of one net appear as NET__1 with rc parasitics and as NET_uq1 after extract unique.
PIECE = r"(?:__\w+|_uq\d+)?"


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitor:
    line: int
    name: str
    nets: tuple[str, str]
    farads: float


# NETLIST
def read_value(text: str) -> float:
    found = VALUE.fullmatch(text)
    if found is None:
        raise ValueError(text)
    number, scale = found.groups()
    return float(number) * (SCALES[scale.lower()] if scale else 1.0)


def statements(path: Path, lines: list[str]) -> list[tuple[int, str]]:
    joined: list[tuple[int, str]] = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}: line {number} continues no statement")
            first, previous = joined[-1]
            joined[-1] = (first, f"{previous} {text[1:].strip()}")
            continue
        joined.append((number, text))
    return joined


def subcircuit(path: Path, cell: str) -> tuple[list[str], list[tuple[int, str]]]:
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise NetlistError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: unreadable ({error})") from None

    ports: list[str] | None = None
    body: list[tuple[int, str]] = []
    inside = False
    for number, text in statements(path, lines):
        fields = text.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if inside:
                raise NetlistError(f"{path}: line {number} opens a subcircuit inside {cell}")
            if len(fields) > 1 and fields[1].lower() == cell.lower():
                if ports is not None:
                    raise NetlistError(f"{path}: line {number} defines {cell} a second time")
                ports, inside = fields[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append((number, text))
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    if inside:
        raise NetlistError(f"{path}: subcircuit {cell} has no .ends")
    return ports, body


def capacitors(path: Path, body: list[tuple[int, str]]) -> list[Capacitor]:
    found = []
    for number, text in body:
        if text[0].lower() != "c":
            continue
        fields = text.split()
        if len(fields) != 4:
            raise NetlistError(f"{path}: line {number} is a capacitor of {len(fields)} fields, "
                               "not a name, two nets and a value")
        name, first, second, value = fields
        try:
            farads = read_value(value)
        except ValueError:
            raise NetlistError(f"{path}: line {number}: {name} has the value {value!r}, "
                               "which is not a number") from None
        if not math.isfinite(farads) or farads < 0:
            raise NetlistError(f"{path}: line {number}: {name} = {value} is not a capacitance")
        if first == second:
            raise NetlistError(f"{path}: line {number}: {name} joins {first} to itself")
        found.append(Capacitor(number, name, (first, second), farads))
    return found


# BITLINE CAPACITANCE
def bitlines(column: str) -> dict[str, str]:
    return {kind: f"{kind.upper()}{column}" for kind in ("rbl", "rblb", "wbl", "wblb")}


def check_spellings(path: Path, found: list[Capacitor], nets: list[str]) -> None:
    patterns = {net: re.compile(re.escape(net) + PIECE, re.IGNORECASE) for net in nets}
    for capacitor in found:
        for spelling in capacitor.nets:
            for net, pattern in patterns.items():
                if spelling != net and pattern.fullmatch(spelling):
                    raise NetlistError(f"{path}: line {capacitor.line}: {capacitor.name} is on "
                                       f"{spelling}, a second spelling of {net}")


def total(found: list[Capacitor], net: str) -> float:
    return sum(capacitor.farads for capacitor in found if net in capacitor.nets)


def between(found: list[Capacitor], net: str, other: str) -> float:
    return sum(capacitor.farads for capacitor in found if set(capacitor.nets) == {net, other})


def column_figures(path: Path, found: list[Capacitor], column: str) -> list[tuple[str, float]]:
    nets = bitlines(column)
    for net in nets.values():
        if not any(net in capacitor.nets for capacitor in found):
            raise NetlistError(f"{path}: no capacitor on {net}")
    read = total(found, nets["rbl"])
    read_bar = total(found, nets["rblb"])
    if read + read_bar <= 0:
        raise NetlistError(f"{path}: {nets['rbl']} and {nets['rblb']} carry no capacitance")
    mean = (read + read_bar) / 2

    couplings = {f"{line}{column}_{write}": between(found, nets[line], nets[write])
                 for line in ("rbl", "rblb") for write in ("wbl", "wblb")}
    skew = (couplings[f"rbl{column}_wbl"] + couplings[f"rbl{column}_wblb"]
            - couplings[f"rblb{column}_wbl"] - couplings[f"rblb{column}_wblb"])
    return [("rbl_cap_pct", 100 * (read - read_bar) / mean),
            (f"rbl{column}_ff", read * 1e15),
            (f"rblb{column}_ff", read_bar * 1e15),
            *((f"{name}_ff", farads * 1e15) for name, farads in couplings.items()),
            ("write_coupling_pct", 100 * skew / mean)]


def balance(path: Path, cell: str = CELL) -> list[tuple[str, float]]:
    if cell not in COLUMNS:
        raise NetlistError(f"no bitline reading for {cell} (known cells: {', '.join(COLUMNS)})")
    ports, body = subcircuit(path, cell)
    nets = [net for column in COLUMNS[cell] for net in bitlines(column).values()]
    for net in nets:
        if net not in ports:
            raise NetlistError(f"{path}: {net} is not a port of {cell}")
    found = capacitors(path, body)
    check_spellings(path, found, nets)
    return [figure for column in COLUMNS[cell] for figure in column_figures(path, found, column)]


# ENTRY POINT
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tarlo.balance")
    parser.add_argument("cell", nargs="?", default=CELL, choices=list(COLUMNS))
    arguments = parser.parse_args(argv)

    try:
        text = os.environ.get("SIGNOFF_NETLIST")
        if not text:
            raise NetlistError("SIGNOFF_NETLIST is not set, so there is no extracted netlist to read")
        figures = balance(Path(text), arguments.cell)
    except NetlistError as error:
        print(f"tarlo.balance: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {round(value, 5) + 0.0:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
