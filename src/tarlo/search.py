import hashlib
import itertools
import math
import multiprocessing
import pickle
import time
from collections.abc import Callable, Iterable, Mapping, Sequence
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from numpy.typing import NDArray
from scipy import optimize, stats

from tarlo import fit, ngspice, predict, rules, split
from tarlo.layout.bitcell import LayoutError
from tarlo.record import BITCELL_MODELS, GRID_NM, Bitcell, Device, Read, Record

Array = NDArray[np.float64]

# Each pair is drawn as a mirror image, so one size serves both sides of the cell.
PAIRS = (("PU_Q", "PU_QB"), ("PD_Q", "PD_QB"), ("AX_Q", "AX_QB"), ("RD_Q", "RD_QB"), ("RA_Q", "RA_QB"))
STORAGE = PAIRS[:3]
READ = PAIRS[3:]

# GUARD BANDS
# Each sampled row is held at mean less 3 sigma above its limit plus its band. The bands
# cover the differences that tarlo check finds between the predictions and ngspice.
HOLD_GUARD = 10.0  # mV
WRITE_GUARD = 10.0  # mV
SPLIT_GUARD = 5.0  # mV
COMMON_MODE_GUARD = 10.0  # mV
PULSE_FLOOR = 300e-12  # s, shortest read pulse of the plan
PULSE_GUARD = 30e-12  # s
CAPACITANCE = (60e-15, 120e-15)  # F, read bitline with its load and the cells on it
CAPACITANCE_STEP = 1e-15  # F
IMBALANCE = 0.005  # RBL against RBLB, the balance row's limit

# SEARCH
STORAGE_SAMPLES = 300  # hold and write, per prediction
SPLIT_SAMPLES = 2000
SEED = 1
POPULATION = 8  # times the number of variables of a block
GENERATIONS = 20  # of each block's evolution
ROUNDS = 3  # of the two blocks in turn
SEARCH_SEED = 2027
REFINE_STEPS = (8, 4, 2, 1)  # grid steps of the local moves after the evolution
REFINE_ROUNDS = 40

# A candidate that fails a stage stands behind every candidate that passed it, so each
# stage adds this much to the objective and the shortfalls within a stage rank the rest.
STAGE = 1000.0
UNDRAWN = 10 * STAGE  # the floorplan cannot draw it
SKIPPED = 20 * STAGE  # its area cannot beat the best sizing found so far


class SearchError(ValueError):
    pass


# TARGETS
@dataclass(frozen=True)
class Targets:
    hold: float  # mV, least mean less 3 sigma at the sampled corner and least nominal at every corner
    write: float  # mV
    split: float  # mV, at tt and sf_cold under mismatch, nominal at every corner
    common_mode: float  # mV, 9/7 words at SE
    pulse: float  # s, at every corner, nominal
    capacitance: tuple[float, float]  # F
    imbalance: float


def _limit(rows: Sequence[Mapping[str, object]], name: str, path: Path) -> float:
    for row in rows:
        if row.get("name") == name:
            value = row.get("min")
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SearchError(f"{path}: row {name} has no least value")
            return float(value)
    raise SearchError(f"{path}: no row {name}")


def targets(path: Path = ngspice.LIMITS, split_floor: float | None = None) -> Targets:
    """Targets from the specification's rows and the guard bands; split_floor (mV) replaces the split's."""
    try:
        rows = ngspice.limits_table(path).get("spec", [])
    except ngspice.SpiceError as error:
        raise SearchError(str(error)) from None
    hold = max(_limit(rows, "hold_snm", path), _limit(rows, "hold_snm_mc", path))
    write = max(_limit(rows, "write_trip", path), _limit(rows, "write_trip_corners", path))
    split_mv = max(_limit(rows, "rbl_split", path), _limit(rows, "rbl_split_mc", path))
    mode = _limit(rows, "rbl_common_mode", path)
    return Targets(hold + HOLD_GUARD, write + WRITE_GUARD,
                   split_mv + SPLIT_GUARD if split_floor is None else split_floor,
                   mode + COMMON_MODE_GUARD, PULSE_FLOOR + PULSE_GUARD, CAPACITANCE, IMBALANCE)


# CANDIDATES
@dataclass(frozen=True)
class Bounds:
    low: dict[str, int]  # grid steps, by variable
    high: dict[str, int]


def variables() -> list[str]:
    return [f"{pair[0]}.{size}" for pair in PAIRS for size in ("w", "l")]


def bounds(fits_by_corner: Mapping[str, fit.CornerFits]) -> Bounds:
    """Grid-legal sizes inside the fitted sizes of every corner, in steps of the drawing grid."""
    low: dict[str, int] = {}
    high: dict[str, int] = {}
    for name in variables():
        device, size = name.split(".")
        kind = "pmos" if BITCELL_MODELS[device].endswith("pmos") else "nmos"
        edges = []
        for corner, (_, models, _) in fits_by_corner.items():
            model = models.get(kind)
            if not isinstance(model, fit.Model):
                raise SearchError(f"{corner}: no fitted {kind} model")
            values = sorted({key[0 if size == "w" else 1] for key in model.fits})
            edges.append((values[0], values[-1]))
        least = max(edge[0] for edge in edges)
        most = min(edge[1] for edge in edges)
        low[name] = math.ceil(round(least * 1000 / GRID_NM, 6))
        high[name] = math.floor(round(most * 1000 / GRID_NM, 6))
        if low[name] > high[name]:
            raise SearchError(f"{name}: no grid size lies inside the fitted sizes")
    return Bounds(low, high)


def bitcell(steps: Mapping[str, int], template: Bitcell) -> Bitcell:
    sizes = {}
    for pair in PAIRS:
        width = steps[f"{pair[0]}.w"] * GRID_NM / 1000
        length = steps[f"{pair[0]}.l"] * GRID_NM / 1000
        for name in pair:
            device: Device = getattr(template, name)
            sizes[name] = replace(device, w=round(width, 3), l=round(length, 3), fingers=1)
    return Bitcell(**sizes)


def steps_of(cell: Bitcell, paired: bool = True) -> dict[str, int]:
    found = {}
    for pair in PAIRS:
        first, second = (getattr(cell, name) for name in pair)
        if paired and (first.w, first.l) != (second.w, second.l):
            raise SearchError(f"{pair[0]} and {pair[1]} differ, and the search sizes them as one")
        found[f"{pair[0]}.w"] = round(first.w * 1000 / GRID_NM)
        found[f"{pair[0]}.l"] = round(first.l * 1000 / GRID_NM)
    return found


def _key(steps: Mapping[str, int], pairs: Iterable[tuple[str, str]]) -> tuple[int, ...]:
    return tuple(steps[f"{pair[0]}.{size}"] for pair in pairs for size in ("w", "l"))


# CHECKS
@dataclass(frozen=True)
class Check:
    name: str
    value: float
    least: float
    scale: float  # of the shortfall in the objective

    @property
    def passed(self) -> bool:
        return self.value >= self.least

    @property
    def shortfall(self) -> float:
        return max(0.0, self.least - self.value) / self.scale


@dataclass(frozen=True)
class Stages:
    """Checks of one half of the cell, stage by stage; a failed stage ends the list."""
    stages: tuple[tuple[Check, ...], ...]
    total: int  # stages this half has
    facts: dict[str, float] = field(default_factory=dict)  # for the record: capacitance, k, SE

    @property
    def passed(self) -> int:
        return sum(all(check.passed for check in stage) for stage in self.stages)

    @property
    def checks(self) -> list[Check]:
        return [check for stage in self.stages for check in stage]

    def objective(self) -> float:
        shortfall = sum(check.shortfall for check in self.checks)
        return STAGE * (self.total - self.passed) + shortfall


@dataclass(frozen=True)
class Evaluation:
    area: float | None  # um2, tile; None when the floorplan cannot draw the cell
    storage: Stages | None
    read: Stages | None

    @property
    def feasible(self) -> bool:
        return (self.area is not None and self.storage is not None and self.read is not None
                and self.storage.passed == self.storage.total and self.read.passed == self.read.total)

    def objective(self) -> float:
        if self.area is None:
            return UNDRAWN
        if self.storage is None or self.read is None:
            return SKIPPED
        # Among sizings that miss a row, the smaller area breaks a tie of shortfalls.
        penalty = self.storage.objective() + self.read.objective()
        return self.area if penalty == 0 else penalty + 1e-3 * self.area


NONE = -1000.0  # mV, a margin that the prediction could not find (the cell does not hold or flip)
SAMPLED = ("tt", "sf_cold")  # corners of the split under mismatch


@dataclass(frozen=True)
class StorageFigures:
    nominal: dict[str, tuple[float, float]]  # mV, hold and write by corner
    sampled: tuple[float, float] | None  # mV, hold and write floors; None when a nominal row fails


@dataclass(frozen=True)
class ReadFigures:
    pulses: dict[str, float]  # s, nominal, by corner; empty when the 9/7 common mode cannot be met
    splits: dict[str, float]  # mV, nominal, by corner
    sampled: dict[str, float] | None  # mV, split floors at tt and sf_cold; None when the pulse is short
    facts: dict[str, float]  # capacitance (F), replica multiple, SE (s)


Figures = StorageFigures | ReadFigures


def storage_stages(figures: StorageFigures, goal: Targets) -> Stages:
    """Nominal hold and write at every corner, then their floors (mean less 3 sigma) at the sampled corners."""
    first = tuple(check for name, (hold, write) in figures.nominal.items()
                  for check in (Check(f"hold {name}", hold, goal.hold, 10.0),
                                Check(f"write {name}", write, goal.write, 10.0)))
    if not all(check.passed for check in first) or figures.sampled is None:
        return Stages((first,), 2)
    second = (Check(f"hold {predict.HOLD_CORNER} mean-3sigma", figures.sampled[0], goal.hold, 10.0),
              Check(f"write {predict.WRITE_CORNER} mean-3sigma", figures.sampled[1], goal.write, 10.0))
    return Stages((first, second), 2)


def storage_figures(cell: Bitcell, fits_by_corner: Mapping[str, fit.CornerFits], goal: Targets,
                    samples: int, seed: int) -> StorageFigures:
    nominal = {}
    for name, (corner, models, mismatch) in fits_by_corner.items():
        try:
            nominal[name] = (predict.hold(cell, models, mismatch, corner.vdd).worst,
                             predict.write(cell, models, mismatch, corner.vdd).worst)
        except predict.PredictError:
            nominal[name] = (NONE, NONE)
    if storage_stages(StorageFigures(nominal, None), goal).passed < 1:
        return StorageFigures(nominal, None)
    floors = []
    for name, predictor in ((predict.HOLD_CORNER, predict.hold), (predict.WRITE_CORNER, predict.write)):
        corner, models, mismatch = fits_by_corner[name]
        try:
            margin = predictor(cell, models, mismatch, corner.vdd, samples, seed)
            floors.append(margin.mean - 3 * margin.sigma)
        except predict.PredictError:
            floors.append(NONE)
    return StorageFigures(nominal, (floors[0], floors[1]))


def read_stages(figures: ReadFigures, goal: Targets) -> Stages:
    """Pulse and nominal split at every corner, then the split floors (mean less 3 sigma) at tt and sf_cold."""
    if not figures.pulses:
        return Stages(((Check("9/7 common mode", 0.0, goal.common_mode, 10.0),),), 2)
    first = (Check("shortest pulse", min(figures.pulses.values()) * 1e12, goal.pulse * 1e12, 10.0),
             *(Check(f"split {name} nominal", value, goal.split, 1.0) for name, value in figures.splits.items()))
    if not all(check.passed for check in first) or figures.sampled is None:
        return Stages((first,), 2, dict(figures.facts))
    second = tuple(Check(f"split {name} mean-3sigma", value, goal.split, 1.0)
                   for name, value in figures.sampled.items())
    return Stages((first, second), 2, dict(figures.facts))


def _record(cell: Bitcell) -> Record:
    return Record(kit=rules.KIT, bitcell=cell)


def least_capacitance(columns: Mapping[str, split.ReadColumn], goal: Targets) -> tuple[float, split.Timing]:
    """Least line capacitance on the grid whose nominal pulses reach the floor at every corner.

    The replica multiple hardly moves with the line, so it is chosen at the largest line
    and kept while the pulses, which grow with it, are scaled down to the floor; the
    common mode and the pulses are then taken again at the smaller line."""
    low, high = goal.capacitance
    floor = goal.common_mode * 1e-3
    widest = split.choose_timing(columns, high, goal.imbalance, floor=floor)
    shortest = min(widest.pulses.values())
    if shortest < goal.pulse:
        return high, widest
    steps = math.ceil(round(high * goal.pulse / shortest / CAPACITANCE_STEP, 6))
    capacitance = max(low, steps * CAPACITANCE_STEP)
    timing = widest
    while capacitance < high:
        modes = split.majority_common_mode(columns, timing.multiple, capacitance, goal.imbalance)
        if min(modes.values()) < floor:
            timing = split.choose_timing(columns, capacitance, goal.imbalance, floor=floor)
        else:
            pulses = split.nominal_pulses(columns, timing.multiple * capacitance)
            timing = split.Timing(timing.multiple, timing.limiting, pulses,
                                  float(split.sense_time(np.array(list(pulses.values()))[:, None])[0]))
        if min(timing.pulses.values()) >= goal.pulse:
            return capacitance, timing
        capacitance = min(high, capacitance + CAPACITANCE_STEP)
    return high, widest


def read_figures(cell: Bitcell, fits_by_corner: Mapping[str, fit.CornerFits], goal: Targets,
                 samples: int, seed: int) -> ReadFigures:
    """Figures of the read path. The split under mismatch is predicted whenever the pulse
    is long enough, whatever the nominal split, so that one set of figures serves every
    split target."""
    record = _record(cell)
    nominal_columns = {name: split.read_column(record, fits, slopes=False) for name, fits in fits_by_corner.items()}
    try:
        capacitance, timing = least_capacitance(nominal_columns, goal)
    except split.SplitError:
        # the 9/7 common mode misses its floor even at the shortest replica line
        return ReadFigures({}, {}, None, {})
    facts = {"capacitance": capacitance, "multiple": timing.multiple, "sense": timing.sense}
    nominal = split.split_columns(nominal_columns, capacitance, 2, seed, imbalance=goal.imbalance,
                                  timing=timing, replica=False)
    splits = {name: row.nominal * 1e3 for name, row in nominal.corners.items()}
    if min(timing.pulses.values()) < goal.pulse:
        return ReadFigures(dict(timing.pulses), splits, None, facts)
    columns = {name: split.read_column(record, fits_by_corner[name]) for name in SAMPLED}
    found = split.split_columns(columns, capacitance, samples, seed, imbalance=goal.imbalance, timing=timing)
    return ReadFigures(dict(timing.pulses), splits, {name: row.floor * 1e3 for name, row in found.corners.items()},
                       facts)


# EVALUATION
@dataclass
class Evaluator:
    fits_by_corner: Mapping[str, fit.CornerFits]
    goal: Targets
    template: Bitcell
    storage_samples: int = STORAGE_SAMPLES
    split_samples: int = SPLIT_SAMPLES
    seed: int = SEED
    storage: dict[tuple[int, ...], Figures] = field(default_factory=dict)
    read: dict[tuple[int, ...], Figures] = field(default_factory=dict)
    areas: dict[tuple[int, ...], float | None] = field(default_factory=dict)

    @property
    def predictions(self) -> int:
        return len(self.storage) + len(self.read)

    def area(self, steps: Mapping[str, int]) -> float | None:
        key = _key(steps, PAIRS)
        if key not in self.areas:
            try:
                self.areas[key] = predict.tile_area(_record(bitcell(steps, self.template)))
            except LayoutError:
                self.areas[key] = None
        return self.areas[key]

    def missing(self, steps: Mapping[str, int]) -> list[tuple[str, tuple[int, ...]]]:
        found = []
        for half, pairs, cache in (("storage", STORAGE, self.storage), ("read", READ, self.read)):
            key = _key(steps, pairs)
            if key not in cache:
                found.append((half, key))
        return found

    def compute(self, half: str, key: tuple[int, ...]) -> Figures:
        steps = dict(zip([f"{pair[0]}.{size}" for pair in (STORAGE if half == "storage" else READ)
                          for size in ("w", "l")], key))
        full = {**steps_of(self.template, paired=False), **steps}
        cell = bitcell(full, self.template)
        if half == "storage":
            return storage_figures(cell, self.fits_by_corner, self.goal, self.storage_samples, self.seed)
        return read_figures(cell, self.fits_by_corner, self.goal, self.split_samples, self.seed)

    def tag(self, source: str) -> str:
        """What every figure depends on besides the sizes: the fits, the code that predicts and
        the fixed targets."""
        goal = self.goal
        return repr((source, code_digest(), goal.pulse, goal.common_mode, goal.imbalance, goal.capacitance,
                     self.storage_samples, self.split_samples, self.seed))

    def load(self, path: Path, source: str) -> int:
        """Figures of earlier searches with the same tag; gives how many were read."""
        try:
            with path.open("rb") as handle:
                saved = pickle.load(handle)
        except FileNotFoundError:
            return 0
        except (OSError, pickle.UnpicklingError, EOFError, AttributeError) as error:
            raise SearchError(f"{path}: unreadable ({error}); remove it to start afresh") from None
        if not isinstance(saved, dict) or saved.get("tag") != self.tag(source):
            return 0
        self.storage.update(saved["storage"])
        self.read.update(saved["read"])
        return len(saved["storage"]) + len(saved["read"])

    def save(self, path: Path, source: str) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_suffix(".partial")
        with partial.open("wb") as handle:
            pickle.dump({"tag": self.tag(source), "storage": self.storage, "read": self.read}, handle)
        partial.replace(path)

    def judge(self, figures: Figures) -> Stages:
        if isinstance(figures, StorageFigures):
            return storage_stages(figures, self.goal)
        return read_stages(figures, self.goal)

    def store(self, half: str, key: tuple[int, ...], figures: Figures) -> None:
        (self.storage if half == "storage" else self.read)[key] = figures

    def evaluation(self, steps: Mapping[str, int]) -> Evaluation:
        area = self.area(steps)
        if area is None:
            return Evaluation(None, None, None)
        storage = self.storage.get(_key(steps, STORAGE))
        read = self.read.get(_key(steps, READ))
        return Evaluation(area, None if storage is None else self.judge(storage),
                          None if read is None else self.judge(read))


def code_digest() -> str:
    digest = hashlib.sha256()
    for path in sorted(Path(__file__).parent.rglob("*.py")):
        digest.update(path.read_bytes())
    return digest.hexdigest()


# Worker processes inherit the evaluator from the parent at fork and send back stages.
_WORKER: Evaluator | None = None


def _work(job: tuple[str, tuple[int, ...]]) -> Figures:
    assert _WORKER is not None
    return _WORKER.compute(*job)


# SEARCH
@dataclass
class Search:
    evaluator: Evaluator
    bounds: Bounds
    workers: int
    best: tuple[float, dict[str, int]] | None = None  # area and steps of the least feasible sizing
    least: tuple[float, dict[str, int]] | None = None  # objective and steps of the least predicted sizing
    candidates: int = 0
    skipped: int = 0
    pool: ProcessPoolExecutor | None = None

    def run_jobs(self, jobs: list[tuple[str, tuple[int, ...]]]) -> None:
        jobs = list(dict.fromkeys(jobs))
        if not jobs:
            return
        if self.pool is None:
            results = [self.evaluator.compute(*job) for job in jobs]
        else:
            results = list(self.pool.map(_work, jobs))
        for job, figures in zip(jobs, results):
            self.evaluator.store(*job, figures)

    def population(self, population: Array) -> Array:
        """Objective of every candidate (columns of population). A candidate whose area is
        under the least feasible area found before this population is predicted; any other
        is skipped unless both its halves were predicted already. Which candidates are
        predicted thus depends on neither the order of the workers nor their number."""
        names = variables()
        candidates = [dict(zip(names, (int(round(value)) for value in column))) for column in population.T]
        self.candidates += len(candidates)
        areas = [self.evaluator.area(steps) for steps in candidates]
        bound = self.best[0] if self.best else math.inf
        self.run_jobs([job for steps, area in zip(candidates, areas) if area is not None and area < bound
                       for job in self.evaluator.missing(steps)])

        values = np.empty(len(candidates))
        for index, steps in enumerate(candidates):
            found = self.evaluator.evaluation(steps)
            if found.area is not None and (found.storage is None or found.read is None):
                self.skipped += 1
            values[index] = found.objective()
            if values[index] < SKIPPED and (self.least is None or values[index] < self.least[0]):
                self.least = (float(values[index]), steps)
            if found.feasible and found.area is not None and (self.best is None or found.area < self.best[0]):
                self.best = (found.area, steps)
        return values


def moves(current: Mapping[str, int], limits: Bounds, size: int, free: Sequence[str]) -> list[dict[str, int]]:
    """Every move of one free variable, and of two at once, by size grid steps inside the bounds."""
    found = []
    for count in (1, 2):
        for chosen in itertools.combinations(free, count):
            for signs in itertools.product((-1, 1), repeat=count):
                move = dict(current)
                for name, sign in zip(chosen, signs):
                    move[name] += sign * size
                if all(limits.low[name] <= move[name] <= limits.high[name] for name in chosen):
                    found.append(move)
    return found


def refine(state: Search, steps: dict[str, int]) -> dict[str, int]:
    """Moves of one or two variables at a time, from large to single grid steps, while one of
    them lowers the objective; the evolution leaves sizes a few steps from the edge of a row.
    While a half of the cell misses a row, only that half's variables are moved, because the
    other half can change nothing but the area."""
    names = variables()
    current = dict(steps)
    score = float(state.population(_rows([current], names))[0])
    for size in REFINE_STEPS:
        for _ in range(REFINE_ROUNDS):
            missing = [half for half in ("storage", "read") if not _holds(state.evaluator, current, half)]
            pairs = [pair for half in missing for pair in (STORAGE if half == "storage" else READ)] or list(PAIRS)
            free = [name for name in names if name.split(".")[0] in {pair[0] for pair in pairs}]
            trials = moves(current, state.bounds, size, free)
            values = state.population(_rows(trials, names))
            best = int(np.argmin(values))
            if values[best] >= score:
                break
            current, score = trials[best], float(values[best])
    return current


@dataclass(frozen=True)
class Result:
    steps: dict[str, int]
    evaluation: Evaluation
    feasible: bool
    storage_predictions: int
    read_predictions: int
    candidates: int
    skipped: int
    generations: int
    seconds: float

    @property
    def predictions(self) -> int:
        return self.storage_predictions + self.read_predictions


def _rows(steps: Sequence[Mapping[str, int]], names: Sequence[str]) -> Array:
    return np.array([[row[name] for name in names] for row in steps], dtype=float).T


def evolve(state: Search, current: dict[str, int], block: Sequence[str], population: int, generations: int,
           seed: int) -> int:
    """Differential evolution of the variables of one block, the others held at current;
    gives the number of generations run."""
    names = variables()
    ranges = [(state.bounds.low[name], state.bounds.high[name]) for name in block]
    lows, highs = np.array(ranges, dtype=float).T
    initial = stats.qmc.LatinHypercube(d=len(block), rng=np.random.default_rng(seed)).random(population * len(block))
    initial = np.round(lows + initial * (highs - lows))
    initial[0] = [current[name] for name in block]
    fixed = _rows([current], names)
    rows = [names.index(name) for name in block]

    def objective(values: Array) -> Array:
        full = np.repeat(fixed, values.shape[1], axis=1)
        full[rows] = values
        return state.population(full)

    done = 0

    def count(*_: object) -> None:
        nonlocal done
        done += 1

    optimize.differential_evolution(
        objective, ranges, maxiter=generations, init=initial, integrality=[True] * len(block), vectorized=True,
        updating="deferred", polish=False, rng=np.random.default_rng(seed), tol=0.0, atol=0.0, callback=count)
    return done


def _holds(evaluator: Evaluator, steps: Mapping[str, int], half: str) -> bool:
    found = evaluator.evaluation(steps)
    stages = found.storage if half == "storage" else found.read
    return stages is not None and stages.passed == stages.total


def search(evaluator: Evaluator, limits: Bounds, start: Mapping[str, int], *, workers: int = 1,
           population: int = POPULATION, generations: int = GENERATIONS, rounds: int = ROUNDS,
           seed: int = SEARCH_SEED, progress: Callable[[str], None] | None = None) -> Result:
    """Least tile area over grid-legal sizes: the read path and the storage loop are evolved
    in turn, each with the other held, and single moves of every variable finish the search.
    With no sizing that holds every row, the result is the sizing of least shortfall."""
    global _WORKER
    begin = time.monotonic()
    names = variables()
    state = Search(evaluator, limits, workers)
    current = {name: min(max(start[name], limits.low[name]), limits.high[name]) for name in names}
    blocks = (("read", [name for name in names if name.split(".")[0] in {pair[0] for pair in READ}]),
              ("storage", [name for name in names if name.split(".")[0] in {pair[0] for pair in STORAGE}]))
    generation = 0

    def report(stage: str) -> None:
        if progress is not None:
            best = f"least area {state.best[0]:.4f} um2" if state.best else "no sizing holds every row yet"
            progress(f"{stage}: {best}, {evaluator.predictions} predictions, {time.monotonic() - begin:.0f} s")

    _WORKER = evaluator
    try:
        if workers > 1:
            state.pool = ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("fork"))
        state.population(_rows([current], names))
        for round_number in range(rounds):
            before = state.least[0] if state.least else math.inf
            for index, (label, block) in enumerate(blocks):
                # A storage loop that holds its rows beside a read path that misses one can
                # only trade area against nothing, so it waits for a read path that holds.
                if label == "storage" and _holds(evaluator, current, "storage") \
                        and not _holds(evaluator, current, "read"):
                    report(f"round {round_number + 1}, {label} held back while the read path misses a row")
                    continue
                generation += evolve(state, current, block, population, generations,
                                     seed + 10 * round_number + index)
                if state.least is not None:
                    current = dict(state.least[1])
                report(f"round {round_number + 1}, {label}")
            if state.least is not None and state.least[0] >= before:
                break
        current = refine(state, current)
        report("single moves")
    finally:
        if state.pool is not None:
            state.pool.shutdown()
        _WORKER = None

    evaluation = evaluator.evaluation(current)
    return Result(current, evaluation, evaluation.feasible, len(evaluator.storage), len(evaluator.read),
                  state.candidates, state.skipped, generation, time.monotonic() - begin)


# RECORD
def chosen(result: Result, template: Bitcell) -> Record:
    """Record of the search's sizing, with the read path's line, replica multiple and SE time."""
    facts = result.evaluation.read.facts if result.evaluation.read is not None else {}
    reading = None
    if facts:
        reading = Read(bitline_ff=round(facts["capacitance"] * 1e15, 3), replica_multiple=round(facts["multiple"], 5),
                       sense_ps=math.ceil(facts["sense"] * 1e12))
    return Record(kit=rules.KIT, bitcell=bitcell(result.steps, template), read=reading)


TRADE_HEADER = ("split_floor_mv  held  tile_um2  cell_um2  tt_floor_mv  sf_cold_floor_mv  line_ff  "
                "RD_w/l        RA_w/l")


def trade_row(floor: float, result: Result) -> str:
    read = result.evaluation.read
    sampled = {check.name.split()[1]: check.value for check in (read.checks if read else [])
               if check.name.endswith("mean-3sigma")}
    area = result.evaluation.area or math.nan
    line = read.facts.get("capacitance", math.nan) * 1e15 if read else math.nan
    sizes = [f"{result.steps[f'{name}.w'] * GRID_NM / 1000:.3f}/{result.steps[f'{name}.l'] * GRID_NM / 1000:.3f}"
             for name in ("RD_Q", "RA_Q")]
    return (f"{floor:14g}  {'yes' if result.feasible else 'no':4}  {area:8.4f}  {area / 4:8.4f}  "
            f"{sampled.get('tt', math.nan):11.2f}  {sampled.get('sf_cold', math.nan):16.2f}  {line:7.1f}  "
            f"{sizes[0]:12}  {sizes[1]}")


def record_text(record: Record, source: str, lines: Sequence[str]) -> str:
    text = [f"# Written by tarlo size from {source}; do not edit, run make size.", *(f"# {line}" for line in lines),
            f'kit = "{record.kit}"', "", "[bitcell]"]
    for device in record.bitcell.devices():
        text.append(f"{device.name} = {{ w = {device.w:.3f}, l = {device.l:.3f} }}")
    if record.read is not None:
        text += ["", "[read]",
                 f"bitline_ff = {record.read.bitline_ff:g}  # each read bitline, with its load and the cells on it",
                 f"replica_multiple = {record.read.replica_multiple:g}  # replica line over bitline",
                 f"sense_ps = {record.read.sense_ps:g}  # SE after RWL"]
    return "\n".join(text) + "\n"


def report(checks: Iterable[Check]) -> list[str]:
    return [f"{check.name:28} {check.value:9.2f}  least {check.least:7.2f}  {'ok' if check.passed else 'MISSED'}"
            for check in checks]


def load_fits(folder: Path) -> dict[str, fit.CornerFits]:
    return fit.load_corners(folder, list(ngspice.corners()))

