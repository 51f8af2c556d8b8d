import argparse
import sys
from pathlib import Path

from tarlo import devices, fit, ngspice, record, rules, spice
from tarlo.layout.bitcell import LayoutError


def build(arguments: argparse.Namespace) -> int:
    sizing = record.load(Path(arguments.record))
    out = Path(arguments.out)
    spice.write(sizing, out / "spice", arguments.record)
    if not arguments.no_layout:
        from tarlo.layout import cells

        cells.write(sizing, out / "gds", arguments.record)
    return 0


def _corners(names: list[str] | None) -> list[ngspice.Corner]:
    known = ngspice.corners()
    for name in names or []:
        if name not in known:
            raise ngspice.SpiceError(f"corner {name} is not in {ngspice.LIMITS}")
    return [known[name] for name in names] if names else list(known.values())


def sweep(arguments: argparse.Namespace) -> int:
    chosen = _corners(arguments.corner)
    workers = arguments.jobs or ngspice.workers()
    if arguments.per_point:
        seconds = devices.sweep_per_point(Path(arguments.out), chosen, workers)
        runs = len(chosen) * (len(devices.KINDS) * len(devices.sizes()) + len(devices.MISMATCH_SIZES))
    else:
        seconds = devices.sweep(Path(arguments.out), chosen, workers)
        runs = 2 * len(chosen)
    print(f"sweep: {runs} ngspice runs on {workers} workers in {seconds:.1f} s")
    return 0


def fit_sweeps(arguments: argparse.Namespace) -> int:
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in _corners(arguments.corner):
        folder = Path(arguments.sweeps) / corner.name
        found = fit.fit_corner(devices.load(folder / "sweep.npz", corner.name),
                               devices.load_samples(folder / "mismatch.npz", corner.name), corner)
        fit.path_for(out, corner.name).write_text(fit.dump(found, f"{folder}"))
        for kind, model in found.models.items():
            sizes = list(model.fits.values())
            worst = max(sizes, key=lambda size: size.error_rms_pct)
            largest = max(size.error_max_pct for size in sizes)
            core_alone = max(size.core_rms_pct for size in sizes)
            leakage = max(size.leakage_rms_decades for size in sizes)
            checks = max(rms for _, _, rms, _ in found.checks[kind])
            checks_largest = max(largest for _, _, _, largest in found.checks[kind])
            match = found.mismatch[kind]
            print(f"{corner.name} {kind}: rms error at worst {worst.error_rms_pct:.2f}% ({worst.width}/{worst.length}), "
                  f"largest {largest:.1f}%, core alone {core_alone:.2f}%, leakage {leakage:.2f} decades; "
                  f"off-grid rms {checks:.2f}%, largest {checks_largest:.1f}%; "
                  f"A_vt {match.vt_mv_um:.2f} mV um, beta {match.beta['area']:.2f} % um, "
                  f"{match.beta['width']:.2f} nm, {match.beta['length']:.2f} nm")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tarlo")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("build", help="SPICE and GDS of every cell from the sizing record")
    command.add_argument("--record", default="records/column.toml")
    command.add_argument("--out", default="build")
    command.add_argument("--no-layout", action="store_true", help="write the SPICE views only")
    command.set_defaults(run=build)

    command = commands.add_parser("sweep", help="ngspice sweeps of the kit devices, one run per corner")
    command.add_argument("--out", default="build/sweeps")
    command.add_argument("--corner", action="append", help="a corner of the specification; default every one")
    command.add_argument("--jobs", type=int, default=0, help="ngspice runs at a time; default the usable cores")
    command.add_argument("--per-point", action="store_true",
                         help="load the library again for every device and size, for timing only")
    command.set_defaults(run=sweep)

    command = commands.add_parser("fit", help="equations and mismatch coefficients fitted to the sweeps")
    command.add_argument("--sweeps", default="build/sweeps")
    command.add_argument("--out", default="data/fits")
    command.add_argument("--corner", action="append")
    command.set_defaults(run=fit_sweeps)

    arguments = parser.parse_args(argv)
    try:
        result: int = arguments.run(arguments)
    except (record.RecordError, rules.RuleError, LayoutError, ngspice.SpiceError,
            devices.SweepError, fit.FitError) as error:
        print(f"tarlo: {error}", file=sys.stderr)
        return 2
    return result
