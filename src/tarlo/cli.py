import argparse
import sys
from pathlib import Path

from tarlo import record, rules, spice
from tarlo.layout.bitcell import LayoutError


def build(arguments: argparse.Namespace) -> int:
    sizing = record.load(Path(arguments.record))
    out = Path(arguments.out)
    spice.write(sizing, out / "spice", arguments.record)
    if not arguments.no_layout:
        from tarlo.layout import cells

        cells.write(sizing, out / "gds", arguments.record)
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tarlo")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("build", help="SPICE and GDS of every cell from the sizing record")
    command.add_argument("--record", default="records/column.toml")
    command.add_argument("--out", default="build")
    command.add_argument("--no-layout", action="store_true", help="write the SPICE views only")
    command.set_defaults(run=build)

    arguments = parser.parse_args(argv)
    try:
        result: int = arguments.run(arguments)
    except (record.RecordError, rules.RuleError, LayoutError) as error:
        print(f"tarlo: {error}", file=sys.stderr)
        return 2
    return result
