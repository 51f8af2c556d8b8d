import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from numpy.typing import NDArray

from tarlo import charge, ngspice, post
from tarlo.record import NMOS, PMOS

Array = NDArray[np.float64]

KINDS = {"nmos": NMOS, "pmos": PMOS}

# SWEEP GRID
# Sizes the search may pick, in um; the check sizes lie between them and measure the
# error of interpolating across sizes.
WIDTHS = (0.15, 0.2, 0.3, 0.5, 0.7, 1.0)
LENGTHS = (0.13, 0.15, 0.2, 0.3, 0.5, 0.7, 1.0)
CHECK_SIZES = ((0.25, 0.17), (0.4, 0.4), (0.17, 0.8), (0.8, 0.25))
VGS = (-0.1, 1.2, 0.02)  # V, start, stop, step
VDS = (0.0, 1.2, 0.02)
VSB = (0.0, 0.2, 0.4, 0.6)

# MISMATCH SAMPLES
MISMATCH_SIZES = ((0.15, 0.13), (0.3, 0.13), (1.0, 0.13), (0.5, 0.2),
                  (0.15, 0.5), (0.5, 0.5), (0.2, 1.0), (1.0, 1.0))
MISMATCH_COPIES = 200
MISMATCH_VDS = 0.05  # V, linear region
MISMATCH_VGS_STEP = 0.01
SEEDS = {"tt": 8101, "fs_hot": 8102, "sf_cold": 8103, "ss_hot": 8104}


class SweepError(ValueError):
    pass


def grid_sizes() -> list[tuple[float, float]]:
    return [(width, length) for width in WIDTHS for length in LENGTHS]


def sizes() -> list[tuple[float, float]]:
    return grid_sizes() + list(CHECK_SIZES)


def axis(start: float, stop: float, step: float) -> Array:
    count = round((stop - start) / step) + 1
    return np.asarray(start + step * np.arange(count), dtype=np.float64)


def _um(value: float) -> str:
    return f"{value:g}u"


# NOMINAL SWEEP DECK
def sweep_deck(corner: ngspice.Corner, kinds: tuple[str, ...], chosen: list[tuple[float, float]]) -> str:
    # The pmos sees the same sweep mirrored through unity-gain sources, so that one
    # nested dc analysis drives both kinds with vgs, vds and vsb as magnitudes.
    lines = [f"device sweep at {corner.name}", ngspice.model_library(corner).rstrip(),
             ".param vsb=0",
             "VG G 0 0", "VD D 0 0", "VB B 0 {-vsb}",
             "EGP GP 0 G 0 -1", "EDP DP 0 D 0 -1", "EBP BP 0 B 0 -1"]
    vectors = []
    for index, (width, length) in enumerate(chosen):
        size = f"w={_um(width)} l={_um(length)}"
        if "nmos" in kinds:
            lines += [f"VAN{index} D DN{index} 0", f"XN{index} DN{index} G 0 B {NMOS} {size}"]
            vectors.append(f"i(van{index})")
        if "pmos" in kinds:
            lines += [f"VAP{index} DPP{index} DP 0", f"XP{index} DPP{index} GP 0 BP {PMOS} {size}"]
            vectors.append(f"i(vap{index})")

    sweep = f"dc VD {VDS[0]:g} {VDS[1]:g} {VDS[2]:g} VG {VGS[0]:g} {VGS[1]:g} {VGS[2]:g}"
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for step, vsb in enumerate(VSB):
        if step:
            lines += [f"alterparam vsb={vsb:g}", "reset"]
        lines += [sweep, f"wrdata vsb{step}.dat {' '.join(vectors)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Sweep:
    corner: str
    sizes: list[tuple[float, float]]
    vgs: Array
    vds: Array
    vsb: Array
    current: dict[str, Array]  # kind -> A, [size, vsb, vgs, vds], magnitude for both kinds


def read_sweep(folder: Path, corner: str, kinds: tuple[str, ...],
               chosen: list[tuple[float, float]]) -> Sweep:
    vgs, vds = axis(*VGS), axis(*VDS)
    current = {kind: np.empty((len(chosen), len(VSB), vgs.size, vds.size)) for kind in kinds}
    for step in range(len(VSB)):
        try:
            table = post.read_table(folder / f"vsb{step}.dat")
        except post.DataError as error:
            raise SweepError(str(error)) from None
        scale = table.column("v-sweep")
        if scale.size != vgs.size * vds.size or not np.allclose(scale, np.tile(vds, vgs.size), atol=1e-6):
            raise SweepError(f"{table.path}: {scale.size} rows do not follow the vds by vgs grid")
        for index in range(len(chosen)):
            for kind in kinds:
                name = f"i(va{kind[0]}{index})"
                try:
                    column = table.column(name)
                except post.DataError as error:
                    raise SweepError(str(error)) from None
                current[kind][index, step] = column.reshape(vgs.size, vds.size)
    return Sweep(corner, chosen, vgs, vds, np.array(VSB), current)


def _save(path: Path, sizes_saved: list[tuple[float, float]], current: dict[str, Array], **axes: Array) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays: dict[str, Array] = {"sizes": np.array(sizes_saved), **axes}
    arrays.update({f"current_{kind}": value for kind, value in current.items()})
    np.savez(path, **arrays)  # type: ignore[arg-type]


def _load(path: Path, names: tuple[str, ...]) -> tuple[list[tuple[float, float]], dict[str, Array], dict[str, Array]]:
    """Sizes, currents by kind and the named arrays of a saved sweep."""
    try:
        archive = np.load(path)
    except FileNotFoundError:
        raise SweepError(f"{path}: missing; run tarlo sweep first") from None
    except (OSError, ValueError) as error:
        raise SweepError(f"{path}: unreadable ({error})") from None
    with archive:
        try:
            current = {kind: archive[f"current_{kind}"] for kind in KINDS}
            found = [(float(width), float(length)) for width, length in archive["sizes"]]
            return found, current, {name: archive[name] for name in names}
        except KeyError as error:
            raise SweepError(f"{path}: no array {error}") from None


def save(sweep: Sweep, path: Path) -> None:
    _save(path, sweep.sizes, sweep.current, vgs=sweep.vgs, vds=sweep.vds, vsb=sweep.vsb)


def load(path: Path, corner: str) -> Sweep:
    found, current, axes = _load(path, ("vgs", "vds", "vsb"))
    return Sweep(corner, found, axes["vgs"], axes["vds"], axes["vsb"], current)


# MISMATCH DECK
def mismatch_deck(corner: ngspice.Corner, chosen: tuple[tuple[float, float], ...] = MISMATCH_SIZES) -> str:
    # Every copy draws its own threshold, mobility, width and length from the kit's
    # mismatch library; copy 0 has mm_ok=0 and is the nominal device.
    seed = SEEDS[corner.name]
    lines = [f"device mismatch at {corner.name}", ngspice.model_library(corner, mismatch=True).rstrip(),
             f".option seed={seed}",
             "VG G 0 0", f"VD D 0 {MISMATCH_VDS:g}",
             "EGP GP 0 G 0 -1", "EDP DP 0 D 0 -1"]
    vectors = []
    for index, (width, length) in enumerate(chosen):
        size = f"w={_um(width)} l={_um(length)}"
        for copy in range(MISMATCH_COPIES + 1):
            nominal = " mm_ok=0" if copy == 0 else ""
            tag = f"{index}_{copy}"
            lines += [f"VMN{tag} D MN{tag} 0", f"XMN{tag} MN{tag} G 0 0 {NMOS} {size}{nominal}",
                      f"VMP{tag} MP{tag} DP 0", f"XMP{tag} MP{tag} GP 0 0 {PMOS} {size}{nominal}"]
            vectors += [f"i(vmn{tag})", f"i(vmp{tag})"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"dc VG 0 {corner.vdd:g} {MISMATCH_VGS_STEP:g}",
              f"wrdata mismatch.dat {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Samples:
    corner: str
    vdd: float
    sizes: list[tuple[float, float]]
    vgs: Array
    current: dict[str, Array]  # kind -> A, [size, copy, vgs], copy 0 nominal


def read_mismatch(folder: Path, corner: ngspice.Corner) -> Samples:
    try:
        table = post.read_table(folder / "mismatch.dat")
        vgs = table.column("v-sweep")
        current = {kind: np.empty((len(MISMATCH_SIZES), MISMATCH_COPIES + 1, vgs.size)) for kind in KINDS}
        for index in range(len(MISMATCH_SIZES)):
            for copy in range(MISMATCH_COPIES + 1):
                for kind in KINDS:
                    current[kind][index, copy] = table.column(f"i(vm{kind[0]}{index}_{copy})")
    except post.DataError as error:
        raise SweepError(str(error)) from None
    return Samples(corner.name, corner.vdd, list(MISMATCH_SIZES), vgs, current)


def save_samples(samples: Samples, path: Path) -> None:
    _save(path, samples.sizes, samples.current, vgs=samples.vgs, vdd=np.array(samples.vdd))


def load_samples(path: Path, corner: str) -> Samples:
    found, current, axes = _load(path, ("vgs", "vdd"))
    return Samples(corner, float(axes["vdd"]), found, axes["vgs"], current)


# RUNS
def sweep(out: Path, chosen_corners: list[ngspice.Corner], workers: int) -> float:
    """Nominal and mismatch sweeps, one ngspice process each per corner; returns the wall time."""
    start = time.monotonic()
    jobs = []
    for corner in chosen_corners:
        jobs.append((sweep_deck(corner, tuple(KINDS), sizes()), out / corner.name / "nominal"))
        jobs.append((mismatch_deck(corner), out / corner.name / "mismatch"))
        jobs.append((charge.deck(corner), out / corner.name / "charge"))
    logs = ngspice.run_all(jobs, workers)
    for number, corner in enumerate(chosen_corners):
        folder = out / corner.name
        save(read_sweep(folder / "nominal", corner.name, tuple(KINDS), sizes()), folder / "sweep.npz")
        save_samples(read_mismatch(folder / "mismatch", corner), folder / "mismatch.npz")
        try:
            values = charge.read(logs[3 * number + 2])
        except charge.ChargeError as error:
            raise SweepError(f"{corner.name}: {error}") from None
        np.savez(folder / "charge.npz", **values)  # type: ignore[arg-type]
    return time.monotonic() - start


def load_charges(path: Path) -> dict[str, Array]:
    try:
        with np.load(path) as archive:
            values = {name: archive[name] for name in charge.NAMES if name in archive.files}
    except FileNotFoundError:
        raise SweepError(f"{path}: missing; run tarlo sweep first") from None
    except (OSError, ValueError) as error:
        raise SweepError(f"{path}: unreadable ({error})") from None
    missing = [name for name in charge.NAMES if name not in values]
    if missing:
        raise SweepError(f"{path}: no array {missing[0]}")
    return values


def sweep_per_point(out: Path, chosen_corners: list[ngspice.Corner], workers: int) -> float:
    """The same sweeps with the library loaded again for every device and size, for timing."""
    start = time.monotonic()
    jobs = []
    for corner in chosen_corners:
        for kind in KINDS:
            for index, size in enumerate(sizes()):
                jobs.append((sweep_deck(corner, (kind,), [size]), out / corner.name / f"{kind}_{index}"))
        for index, size in enumerate(MISMATCH_SIZES):
            jobs.append((mismatch_deck(corner, (size,)), out / corner.name / f"mismatch_{index}"))
    ngspice.run_all(jobs, workers)
    for corner in chosen_corners:
        for kind in KINDS:
            for index, size in enumerate(sizes()):
                read_sweep(out / corner.name / f"{kind}_{index}", corner.name, (kind,), [size])
    return time.monotonic() - start
