import math
import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Any

from tarlo import rules

LIMITS = Path("signoff/column.limits.toml")
MODELS = "libs.tech/ngspice/models"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
TIMEOUT_S = 1800  # a hung run is an error, never a result

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERRORS = re.compile(r"^(Error|ERROR)\b|\berror:|simulation\(s\) aborted|doAnalyses:|no such vector", re.M)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str  # tt, ff, ss, fs, sf
    vdd: float  # V
    temperature: float  # C


def limits_table(path: Path = LIMITS) -> dict[str, Any]:
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise SpiceError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: {error}") from None


def corners(path: Path = LIMITS) -> dict[str, Corner]:
    table = limits_table(path)
    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{path}: corner {entry.get('name', '?')} is incomplete ({error})") from None
        found[corner.name] = corner
    if not found:
        raise SpiceError(f"{path}: no [[corner]] entries")
    return found


def model_library(corner: Corner, mismatch: bool = False) -> str:
    library = rules.pdk_root() / rules.KIT / MODELS / "cornerMOSlv.lib"
    section = f"mos_{corner.process}" + ("_mismatch" if mismatch else "")
    return f".lib {library} {section}\n.temp {corner.temperature:g}\n"


def run(deck: str, folder: Path, name: str = "run") -> str:
    """Run one deck in its own folder with one thread; return the log."""
    # An earlier run's tables are cleared first, so that a table the deck failed to
    # write is missing rather than stale.
    if folder.exists():
        if any(folder.iterdir()) and not (folder / ".spiceinit").exists():
            raise SpiceError(f"{folder}: holds files but no earlier run, so it is not cleared")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says, so the run's own
    # copy of the kit's init file holds it to one
    try:
        kit_init = (rules.pdk_root() / rules.KIT / SPICEINIT).read_text()
    except OSError as error:
        raise SpiceError(f"the kit's ngspice init file: {error}") from None
    (folder / ".spiceinit").write_text(kit_init.rstrip("\n") + "\nset num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=rules.KIT, PDK_ROOT=str(rules.pdk_root()))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice did not finish in {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"{path}: ngspice exited with {done.returncode}, see {name}.log")
    found = ERRORS.search(log)
    if found:
        line = log[found.start():].splitlines()[0]
        raise SpiceError(f"{path}: {line.strip()}")
    return log


def run_all(jobs: list[tuple[str, Path]], workers: int) -> list[str]:
    """Run decks over a pool of workers, each run in its own folder."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def figures(log: str, names: tuple[str, ...]) -> dict[str, float]:
    """Read each named 'name = value' line once; a missing, repeated or unparsed one is an error."""
    found: dict[str, float] = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise SpiceError(f"figure {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"figure {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"figure {name} = {text} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"figure {missing[0]} not printed")
    return found


def workers() -> int:
    return len(os.sched_getaffinity(0))
