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
    factor: float  # largest ratio either way that passes

    def problem(self) -> str | None:
        for label, value in (("predicted", self.predicted), ("simulated", self.simulated)):
            if not math.isfinite(value):
                return f"{label} value is not finite"
            if value <= 0:
                return f"{label} value {value:.4g} {self.unit} is not positive"
        ratio = max(self.predicted / self.simulated, self.simulated / self.predicted)
        if ratio > self.factor:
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
