import math
from dataclasses import dataclass

MEAN_FACTOR = 1.15  # a mean must agree within 15 %
SIGMA_FACTOR = 1.5  # a sigma from 40 samples is itself uncertain by about 11 %


@dataclass(frozen=True)
class Comparison:
    name: str  # figure, corner and statistic, e.g. "hold_snm fs_hot mean"
    unit: str
    predicted: float
    simulated: float
    factor: float | None = None  # largest ratio either way that passes
    tolerance: float | None = None  # largest difference either way that passes, in unit

    def problem(self) -> str | None:
        for label, value in (("predicted", self.predicted), ("simulated", self.simulated)):
            if not math.isfinite(value):
                return f"{label} value is not finite"
            if value <= 0:
                return f"{label} value {value:.4g} {self.unit} is not positive"
        if self.factor is None and self.tolerance is None:
            return "no factor or tolerance to judge by"
        if self.tolerance is not None:
            if not (math.isfinite(self.tolerance) and self.tolerance >= 0):
                return f"tolerance {self.tolerance!r} {self.unit} is not a finite, non-negative number"
            difference = abs(self.predicted - self.simulated)
            if difference > self.tolerance:
                return f"off by {difference:.3g} {self.unit}, more than {self.tolerance:g} {self.unit}"
        if self.factor is not None:
            ratio = max(self.predicted / self.simulated, self.simulated / self.predicted)
            if not ratio <= self.factor:
                return f"off by a factor of {ratio:.3f}, more than {self.factor:g}"
        return None

    def line(self) -> str:
        problem = self.problem()
        verdict = "ok" if problem is None else f"FAIL, {problem}"
        return (f"{self.name}: predicted {self.predicted:.4g} {self.unit}, "
                f"simulated {self.simulated:.4g} {self.unit}, {verdict}")


def report(comparisons: list[Comparison]) -> tuple[list[str], bool]:
    if not comparisons:
        return ["no comparison was made"], False
    lines = [comparison.line() for comparison in comparisons]
    return lines, all(comparison.problem() is None for comparison in comparisons)
