import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from collections.abc import Mapping, Sequence
from typing import Any, Protocol, runtime_checkable

import numpy as np
from numpy.polynomial import chebyshev
from numpy.typing import ArrayLike, NDArray

from tarlo import charge, devices, ngspice

Array = NDArray[np.float64]

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
FLOOR_FRACTION = 1e-4  # of the largest current, below which the fit weighs a point less
ERROR_FRACTION = 1e-3  # of the largest current, above which the fit error is quoted in %
LEAKAGE_FLOOR = 1e-12  # A, below which no line of the column moves in a read
DEGREE = (6, 6, 2)  # of the correction in vgs, vds and vsb
CORE = ("vt0", "body", "dibl", "log_n1", "log_is", "log_theta", "log_vsat", "clm")

# The correction is valid inside the swept box only, so its arguments are held there.
BOX = {"vgs": (devices.VGS[0], devices.VGS[1]), "vds": (devices.VDS[0], devices.VDS[1]),
       "vsb": (devices.VSB[0], devices.VSB[-1])}

# Current factor spread: Pelgrom area term plus the kit's absolute width and length spread.
BETA_TERMS = ("area", "width", "length")


class FitError(ValueError):
    pass


# What a prediction needs of a device model and of its mismatch; tests stand in for both.
class CurrentModel(Protocol):
    def current(self, width: float, length: float, vg: ArrayLike, vd: ArrayLike, vs: ArrayLike,
                dvt: ArrayLike = 0.0, dbeta: ArrayLike = 0.0) -> NDArray[np.float64]: ...


@runtime_checkable
class ChargeModel(CurrentModel, Protocol):
    def charges(self, width: float, length: float, vg: ArrayLike, vd: ArrayLike,
                vs: ArrayLike) -> tuple[NDArray[np.float64], NDArray[np.float64]]: ...

    def junction(self, area: float, perimeter: float, width: float, voltage: ArrayLike) -> NDArray[np.float64]: ...


class Spread(Protocol):
    def sigma_vt(self, width: float, length: float) -> float: ...

    def sigma_beta(self, width: float, length: float) -> float: ...


# CORE EQUATION
def _interpolation(x: Array) -> Array:
    return np.asarray(np.logaddexp(0.0, x / 2) ** 2)


def core(p: Array, vgs: Array, vds: Array, vsb: Array, thermal: float) -> Array:
    vt0, body, dibl, log_n1, log_is, log_theta, log_vsat, clm = p
    slope = 1 + np.exp(log_n1)
    threshold = vt0 + body * vsb - dibl * vds
    forward = (vgs - threshold) / (slope * thermal)
    i_forward = _interpolation(forward)
    i_reverse = _interpolation(forward - vds / thermal)
    q_source = np.sqrt(0.25 + i_forward) - 0.5
    q_drain = np.sqrt(0.25 + i_reverse) - 0.5
    degradation = (1 + np.exp(log_theta) * (q_source + q_drain)) * (1 + np.exp(log_vsat) * (q_source - q_drain))
    modulation = 1 + clm * vds * q_source / (1 + q_source)
    return np.asarray(np.exp(log_is) * (i_forward - i_reverse) / degradation * modulation)


def _box(vgs: Array, vds: Array, vsb: Array) -> tuple[Array, Array, Array]:
    scaled = []
    for name, value in (("vgs", vgs), ("vds", vds), ("vsb", vsb)):
        low, high = BOX[name]
        scaled.append((2 * np.clip(value, low, high) - (low + high)) / (high - low))
    return scaled[0], scaled[1], scaled[2]


def correction(coefficients: Array, vgs: Array, vds: Array, vsb: Array) -> Array:
    return np.asarray(chebyshev.chebval3d(*_box(vgs, vds, vsb), coefficients.reshape(_shape())))


def _shape() -> tuple[int, int, int]:
    return (DEGREE[0] + 1, DEGREE[1] + 1, DEGREE[2] + 1)


@dataclass(frozen=True)
class SizeFit:
    width: float
    length: float
    core: Array
    correction: Array
    error_rms_pct: float
    error_max_pct: float
    leakage_rms_decades: float
    core_rms_pct: float  # the core equation alone, for comparison

    def current(self, vgs: Array, vds: Array, vsb: Array, thermal: float) -> Array:
        return core(self.core, vgs, vds, vsb, thermal) * np.exp(correction(self.correction, vgs, vds, vsb))


# FITTING
def _levenberg(residual: Any, start: Array, iterations: int = 300) -> Array:
    p = np.array(start, dtype=np.float64)
    r = residual(p)
    cost = float(r @ r)
    damping = 1e-2
    for _ in range(iterations):
        jacobian = np.empty((r.size, p.size))
        for j in range(p.size):
            h = 1e-6 * max(1.0, abs(p[j]))
            shifted = p.copy()
            shifted[j] += h
            jacobian[:, j] = (residual(shifted) - r) / h
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        while damping < 1e10:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = p + step
            r_trial = residual(trial)
            cost_trial = float(r_trial @ r_trial)
            if math.isfinite(cost_trial) and cost_trial < cost:
                gain = (cost - cost_trial) / cost
                p, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 3, 1e-9)
                improved = True
                break
            damping *= 4
        if not improved or gain < 1e-10:
            break
    return p


def _points(sweep: devices.Sweep, kind: str, index: int) -> tuple[Array, Array, Array, Array]:
    current = sweep.current[kind][index]
    vsb, vgs, vds = np.meshgrid(sweep.vsb, sweep.vgs, sweep.vds, indexing="ij")
    keep = vds > 1e-6
    return vgs[keep], vds[keep], vsb[keep], current[keep]


def _errors(model: Array, simulated: Array) -> tuple[float, float, float]:
    largest = float(np.max(simulated))
    strong = simulated > ERROR_FRACTION * largest
    relative = model[strong] / simulated[strong] - 1
    weak = ~strong & (simulated > LEAKAGE_FLOOR)
    decades = np.log10(np.maximum(model[weak], 1e-300) / simulated[weak]) if np.any(weak) else np.zeros(1)
    return (100 * float(np.sqrt(np.mean(relative ** 2))), 100 * float(np.max(np.abs(relative))),
            float(np.sqrt(np.mean(decades ** 2))))


def fit_size(sweep: devices.Sweep, kind: str, index: int, thermal: float) -> SizeFit:
    width, length = sweep.sizes[index]
    vgs, vds, vsb, simulated = _points(sweep, kind, index)
    if np.any(simulated[vgs > 0.9] <= 0):
        raise FitError(f"{kind} {width}/{length} at {sweep.corner}: no positive on-current, so the sweep is garbled")
    largest = float(np.max(simulated))
    floor = FLOOR_FRACTION * largest

    def residual(p: Array) -> Array:
        # a trial step far off may overflow; its cost is then infinite and the step refused
        with np.errstate(over="ignore", invalid="ignore"):
            model = np.abs(core(p, vgs, vds, vsb, thermal))
            return np.asarray(np.log((model + floor) / (np.abs(simulated) + floor)))

    start = np.array([0.35, 0.15, 0.03, math.log(0.35), math.log(largest / 200), math.log(0.2), math.log(0.2), 0.05])
    p = _levenberg(residual, start)

    # CORRECTION
    # Weighted least squares on the log of what the core leaves, leakage points weighed down.
    base = core(p, vgs, vds, vsb, thermal)
    positive = (simulated > 0) & (base > 0)
    target = np.log(simulated[positive] / base[positive])
    weight = simulated[positive] / (simulated[positive] + floor)
    basis = chebyshev.chebvander3d(*_box(vgs[positive], vds[positive], vsb[positive]), list(DEGREE))
    coefficients = np.asarray(np.linalg.lstsq(basis * weight[:, None], target * weight, rcond=None)[0], dtype=np.float64)

    fitted = SizeFit(width, length, p, coefficients, 0.0, 0.0, 0.0, 0.0)
    errors = _errors(fitted.current(vgs, vds, vsb, thermal), simulated)
    core_rms = _errors(base, simulated)[0]
    return SizeFit(width, length, p, coefficients, *errors, core_rms)


# MODEL
POINTS = 3  # grid sizes on each axis that a size between them is blended from


def _weights(axis: list[float], value: float) -> list[tuple[float, float]]:
    # Lagrange weights in the log of the size over the nearest grid points; the log of
    # the current is blended, so a current that goes as a power of the size is exact.
    if value in axis:
        return [(value, 1.0)]
    count = min(POINTS, len(axis))
    upper = int(np.searchsorted(axis, value))
    first = min(max(upper - count // 2, 0), len(axis) - count)
    nodes = axis[first:first + count]
    x = math.log(value)
    weights = []
    for node in nodes:
        weight = 1.0
        for other in nodes:
            if other != node:
                weight *= (x - math.log(other)) / (math.log(node) - math.log(other))
        weights.append((node, weight))
    return weights


def _terminals(vg: ArrayLike, vd: ArrayLike, vs: ArrayLike) -> tuple[NDArray[np.bool_], Array, Array, Array]:
    """Whether drain and source swap, the lower of the two, vds and vgs taken from it."""
    gate, drain, source = np.broadcast_arrays(np.asarray(vg, dtype=np.float64), np.asarray(vd, dtype=np.float64),
                                              np.asarray(vs, dtype=np.float64))
    reverse = drain < source
    low = np.where(reverse, drain, source)
    return reverse, low, np.where(reverse, source, drain) - low, gate - low


@dataclass(frozen=True)
class Sized:
    """One device size, blended from the grid fits around it."""
    cores: list[tuple[Array, float]]
    correction: Array
    thermal: float

    def current(self, vg: ArrayLike, vd: ArrayLike, vs: ArrayLike,
                dvt: ArrayLike = 0.0, dbeta: ArrayLike = 0.0) -> Array:
        reverse, low, vds, vgs = _terminals(vg, vd, vs)
        vgs = vgs - np.asarray(dvt, dtype=np.float64)
        log_current = correction(self.correction, vgs, vds, low)
        for parameters, weight in self.cores:
            value = core(parameters, vgs, vds, low, self.thermal)
            log_current = log_current + weight * np.log(np.maximum(value, 1e-300))
        magnitude = np.exp(log_current) * (1 + np.asarray(dbeta, dtype=np.float64))
        magnitude = np.where(vds > 0, magnitude, 0.0)
        return np.asarray(np.where(reverse, -magnitude, magnitude))

    def channel(self, vg: ArrayLike, vd: ArrayLike, vs: ArrayLike) -> tuple[Array, Array]:
        """Drain and source shares of the inversion charge over the oxide capacitance, in V,
        from the EKV charges of the blended cores."""
        reverse, low, vds, vgs = _terminals(vg, vd, vs)
        far = np.zeros(vgs.shape)
        near = np.zeros(vgs.shape)
        for parameters, weight in self.cores:
            vt0, body, dibl, log_n1 = parameters[:4]
            slope = 1 + np.exp(log_n1)
            forward = (vgs - (vt0 + body * low - dibl * vds)) / (slope * self.thermal)
            q_source = np.sqrt(0.25 + _interpolation(forward)) - 0.5
            q_drain = np.sqrt(0.25 + _interpolation(forward - vds / self.thermal)) - 0.5
            drain_share, source_share = charge.partition(q_source, q_drain)
            far = far + weight * 2 * slope * self.thermal * drain_share
            near = near + weight * 2 * slope * self.thermal * source_share
        return np.where(reverse, near, far), np.where(reverse, far, near)


@dataclass(frozen=True)
class Model:
    kind: str
    corner: str
    temperature: float  # C
    fits: dict[tuple[float, float], SizeFit]
    charge_fit: charge.ChargeFit | None = field(default=None, compare=False, repr=False)
    sized: dict[tuple[float, float], Sized] = field(default_factory=dict, compare=False, repr=False)

    @property
    def thermal(self) -> float:
        return BOLTZMANN_OVER_Q * (self.temperature + 273.15)

    def device(self, width: float, length: float) -> Sized:
        key = (round(width, 6), round(length, 6))
        if key not in self.sized:
            self.sized[key] = self._blend(*key)
        return self.sized[key]

    def _blend(self, width: float, length: float) -> Sized:
        widths = sorted({size[0] for size in self.fits})
        lengths = sorted({size[1] for size in self.fits})
        if not (widths[0] <= width <= widths[-1] and lengths[0] <= length <= lengths[-1]):
            raise FitError(f"{self.kind} {width}/{length} um lies outside the fitted sizes "
                           f"{widths[0]}-{widths[-1]} by {lengths[0]}-{lengths[-1]} um")
        cores, blended = [], np.zeros(int(np.prod(_shape())))
        for w, weight_w in _weights(widths, width):
            for l, weight_l in _weights(lengths, length):
                fit = self.fits[(w, l)]
                cores.append((fit.core, weight_w * weight_l))
                blended = blended + weight_w * weight_l * fit.correction
        return Sized(cores, blended, self.thermal)

    def current(self, width: float, length: float, vg: ArrayLike, vd: ArrayLike, vs: ArrayLike,
                dvt: ArrayLike = 0.0, dbeta: ArrayLike = 0.0) -> Array:
        """Drain to source current in A. Voltages are taken from the bulk, and for the pmos
        from the bulk down, so both kinds conduct from drain to source when vd > vs."""
        return self.device(width, length).current(vg, vd, vs, dvt, dbeta)

    def _charge(self) -> charge.ChargeFit:
        if self.charge_fit is None:
            raise FitError(f"{self.kind} at {self.corner}: no charge fit; run make fits")
        return self.charge_fit

    def charges(self, width: float, length: float, vg: ArrayLike, vd: ArrayLike,
                vs: ArrayLike) -> tuple[Array, Array]:
        """Drain and source charge in C of the channel and the overlaps, taken from the bulk."""
        fitted = self._charge()
        drain, source = self.device(width, length).channel(vg, vd, vs)
        oxide = -fitted.oxide * width * max(length + fitted.length_offset, 0.0)
        gate = np.asarray(vg, dtype=np.float64)
        return (oxide * drain + fitted.overlap_charge(width, np.asarray(vd) - gate),
                oxide * source + fitted.overlap_charge(width, np.asarray(vs) - gate))

    def junction(self, area: float, perimeter: float, width: float, voltage: ArrayLike) -> Array:
        return self._charge().junction(area, perimeter, width, voltage)


# MISMATCH
@dataclass(frozen=True)
class Mismatch:
    kind: str
    vt_mv_um: float  # Pelgrom coefficient of threshold
    beta: dict[str, float]  # pct um for area, nm for width and length

    def sigma_vt(self, width: float, length: float) -> float:
        return self.vt_mv_um * 1e-3 / math.sqrt(width * length)

    def sigma_beta(self, width: float, length: float) -> float:
        area = (self.beta["area"] * 1e-2) ** 2 / (width * length)
        edges = (self.beta["width"] * 1e-3 / width) ** 2 + (self.beta["length"] * 1e-3 / length) ** 2
        return math.sqrt(area + edges)


@dataclass(frozen=True)
class Measured:
    width: float
    length: float
    sigma_vt_mv: float
    sigma_beta_pct: float
    correlation: float


def spreads(samples: devices.Samples, kind: str) -> list[Measured]:
    """Threshold and current factor of each copy against the nominal copy: the threshold
    at a constant current near turn-on, the current factor from the on-current less
    what the threshold explains."""
    found = []
    vgs = samples.vgs
    for index, (width, length) in enumerate(samples.sizes):
        current = samples.current[kind][index]
        if np.any(current[:, -1] <= 0):
            raise FitError(f"{kind} {width}/{length} at {samples.corner}: a copy has no on-current")
        critical = 1e-7 * width / length
        log_current = np.log(np.maximum(current, 1e-30))
        thresholds = []
        for copy in log_current:
            if not np.all(np.diff(copy) > 0):
                raise FitError(f"{kind} {width}/{length} at {samples.corner}: a copy's current does not rise with vgs")
            if not copy[0] < math.log(critical) < copy[-1]:
                raise FitError(f"{kind} {width}/{length} at {samples.corner}: {critical:.3g} A is outside a copy's sweep")
            thresholds.append(float(np.interp(math.log(critical), copy, vgs)))
        shift = np.array(thresholds[1:]) - thresholds[0]
        gm_over_i = float((log_current[0, -1] - log_current[0, -2]) / (vgs[-1] - vgs[-2]))
        beta = current[1:, -1] / current[0, -1] - 1 + gm_over_i * shift
        found.append(Measured(width, length, 1e3 * float(np.std(shift, ddof=1)),
                            100 * float(np.std(beta, ddof=1)), float(np.corrcoef(shift, beta)[0, 1])))
    return found


def pelgrom(found: list[Measured], kind: str) -> Mismatch:
    area = np.array([1 / (spread.width * spread.length) for spread in found])
    vt = np.array([spread.sigma_vt_mv for spread in found])
    vt_coefficient = math.sqrt(float(area @ vt ** 2) / float(area @ area))

    # Squares add, so the three beta terms are a linear fit of the variance; a negative
    # term has no meaning and is dropped.
    variance = np.array([spread.sigma_beta_pct ** 2 for spread in found])
    columns = [area, np.array([1e4 / s.width ** 2 for s in found]), np.array([1e4 / s.length ** 2 for s in found])]
    names = list(BETA_TERMS)
    while True:
        matrix = np.stack(columns, axis=1)
        terms = np.linalg.lstsq(matrix, variance, rcond=None)[0]
        if np.all(terms >= 0) or len(columns) == 1:
            break
        drop = int(np.argmin(terms))
        del columns[drop], names[drop]
    beta = {name: 0.0 for name in BETA_TERMS}
    for name, term in zip(names, terms):
        beta[name] = math.sqrt(max(float(term), 0.0)) * (1.0 if name == "area" else 1e3)
    return Mismatch(kind, vt_coefficient, beta)


# FIT FILES
@dataclass(frozen=True)
class Fits:
    corner: ngspice.Corner
    models: dict[str, Model]
    mismatch: dict[str, Mismatch]
    spreads: dict[str, list[Measured]]
    checks: dict[str, list[tuple[float, float, float, float]]]  # width, length, rms %, max %


def fit_corner(sweep: devices.Sweep, samples: devices.Samples, corner: ngspice.Corner) -> Fits:
    thermal = BOLTZMANN_OVER_Q * (corner.temperature + 273.15)
    grid = set(devices.grid_sizes())
    models: dict[str, Model] = {}
    mismatch: dict[str, Mismatch] = {}
    found: dict[str, list[Measured]] = {}
    checks: dict[str, list[tuple[float, float, float, float]]] = {}
    for kind in devices.KINDS:
        fits = {}
        for index, size in enumerate(sweep.sizes):
            if size in grid:
                fits[size] = fit_size(sweep, kind, index, thermal)
        if set(fits) != grid:
            raise FitError(f"{kind} at {corner.name}: the sweep lacks sizes of the grid")
        models[kind] = Model(kind, corner.name, corner.temperature, fits)

        checks[kind] = []
        for index, size in enumerate(sweep.sizes):
            if size in grid:
                continue
            vgs, vds, vsb, simulated = _points(sweep, kind, index)
            predicted = models[kind].current(size[0], size[1], vgs + vsb, vds + vsb, vsb)
            rms, largest, _ = _errors(predicted, simulated)
            checks[kind].append((size[0], size[1], rms, largest))

        found[kind] = spreads(samples, kind)
        mismatch[kind] = pelgrom(found[kind], kind)
    return Fits(corner, models, mismatch, found, checks)


def _floats(values: Array) -> str:
    return "[" + ", ".join(f"{value:.7g}" for value in values) + "]"


def dump(fits: Fits, source: str) -> str:
    corner = fits.corner
    lines = [f"# Written by tarlo fit from {source}. Do not edit.",
             f"# Drain current of {', '.join(devices.KINDS.values())} at {corner.name}: EKV core with a "
             f"Chebyshev correction of degree {DEGREE} in the log of the current.",
             "",
             f'corner = "{corner.name}"', f'process = "{corner.process}"',
             f"vdd = {corner.vdd:g}", f"temperature = {corner.temperature:g}",
             f"degree = [{', '.join(str(d) for d in DEGREE)}]",
             f"core = [{', '.join(repr(name) for name in CORE)}]".replace("'", '"')]
    for kind, model in fits.models.items():
        match = fits.mismatch[kind]
        lines += ["", f"[{kind}.mismatch]", f"vt_mv_um = {match.vt_mv_um:.4g}"]
        lines += [f"beta_{name} = {value:.4g}" for name, value in match.beta.items()]
        for spread in fits.spreads[kind]:
            lines += ["", f"[[{kind}.spread]]", f"w = {spread.width:g}", f"l = {spread.length:g}",
                      f"sigma_vt_mv = {spread.sigma_vt_mv:.4g}", f"sigma_beta_pct = {spread.sigma_beta_pct:.4g}",
                      f"correlation = {spread.correlation:.3f}"]
        for width, length, rms, largest in fits.checks[kind]:
            lines += ["", f"[[{kind}.check]]", f"w = {width:g}", f"l = {length:g}",
                      f"error_rms_pct = {rms:.3g}", f"error_max_pct = {largest:.3g}"]
        for fit in model.fits.values():
            lines += ["", f"[[{kind}.size]]", f"w = {fit.width:g}", f"l = {fit.length:g}",
                      f"error_rms_pct = {fit.error_rms_pct:.3g}", f"error_max_pct = {fit.error_max_pct:.3g}",
                      f"leakage_rms_decades = {fit.leakage_rms_decades:.3g}",
                      f"core_rms_pct = {fit.core_rms_pct:.3g}",
                      f"core = {_floats(fit.core)}", f"correction = {_floats(fit.correction)}"]
    return "\n".join(lines) + "\n"


def path_for(folder: Path, corner: str) -> Path:
    return folder / f"{corner}.toml"


def _get(table: dict[str, Any], key: str, where: str) -> Any:
    if key not in table:
        raise FitError(f"{where}: no {key}")
    return table[key]


def _vector(table: dict[str, Any], key: str, length: int, where: str) -> Array:
    value = _get(table, key, where)
    if not isinstance(value, list) or len(value) != length or not all(
            isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item) for item in value):
        raise FitError(f"{where}: {key} is not a list of {length} numbers")
    return np.array(value, dtype=np.float64)


def load(folder: Path, corner: str) -> tuple[ngspice.Corner, dict[str, Model], dict[str, Mismatch]]:
    path = path_for(folder, corner)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise FitError(f"{path}: missing; run make fits") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: unreadable ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{path}: {error}") from None
    where = str(path)
    if _get(table, "corner", where) != corner:
        raise FitError(f"{where}: holds corner {table['corner']!r}, not {corner}")
    if _get(table, "degree", where) != list(DEGREE):
        raise FitError(f"{where}: correction degree {table['degree']} is not {list(DEGREE)}")
    try:
        found = ngspice.Corner(corner, str(table["process"]), float(table["vdd"]), float(table["temperature"]))
    except (KeyError, TypeError, ValueError) as error:
        raise FitError(f"{where}: corner is incomplete ({error})") from None
    known = ngspice.corners()
    if corner not in known:
        raise FitError(f"{where}: {corner} is not a corner of the specification")
    wanted = known[corner]
    if found != wanted:
        raise FitError(f"{where}: fitted at {found.process}, {found.vdd:g} V, {found.temperature:g} C, not at the "
                       f"corner's {wanted.process}, {wanted.vdd:g} V, {wanted.temperature:g} C")
    count = int(np.prod(_shape()))
    models, mismatch = {}, {}
    for kind in devices.KINDS:
        part = _get(table, kind, where)
        fits = {}
        for number, entry in enumerate(_get(part, "size", f"{where}: {kind}")):
            at = f"{where}: {kind} size {number + 1}"
            size = (float(_get(entry, "w", at)), float(_get(entry, "l", at)))
            fits[size] = SizeFit(size[0], size[1], _vector(entry, "core", len(CORE), at),
                                 _vector(entry, "correction", count, at),
                                 float(_get(entry, "error_rms_pct", at)), float(_get(entry, "error_max_pct", at)),
                                 float(_get(entry, "leakage_rms_decades", at)),
                                 float(_get(entry, "core_rms_pct", at)))
        if set(fits) != set(devices.grid_sizes()):
            raise FitError(f"{where}: {kind} does not hold every size of the grid")
        fitted = None
        if kind == "nmos":
            try:
                fitted = charge.load(folder, corner)
            except charge.ChargeError as error:
                raise FitError(str(error)) from None
        models[kind] = Model(kind, corner, found.temperature, fits, fitted)
        match = _get(part, "mismatch", f"{where}: {kind}")
        mismatch[kind] = Mismatch(kind, float(_get(match, "vt_mv_um", f"{where}: {kind}.mismatch")),
                                  {name: float(_get(match, f"beta_{name}", f"{where}: {kind}.mismatch"))
                                   for name in BETA_TERMS})
    return found, models, mismatch


CornerFits = tuple[ngspice.Corner, Mapping[str, CurrentModel], Mapping[str, Spread]]


def load_corners(folder: Path, names: Sequence[str]) -> dict[str, CornerFits]:
    return {name: load(folder, name) for name in names}
