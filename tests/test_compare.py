import math

import pytest

from tarlo.compare import MEAN_FACTOR, Comparison, report


def compared(predicted: float, simulated: float, factor: float = MEAN_FACTOR) -> Comparison:
    return Comparison("hold_snm fs_hot mean", "mV", predicted, simulated, factor)


@pytest.mark.parametrize("predicted, simulated", [(114.9, 100.0), (100.0, 114.9), (87.0, 100.0), (100.0, 87.0)])
def test_inside_the_factor_passes(predicted: float, simulated: float) -> None:
    assert compared(predicted, simulated).problem() is None


@pytest.mark.parametrize("predicted, simulated", [(115.1, 100.0), (100.0, 115.1), (200.0, 100.0), (100.0, 200.0)])
def test_just_past_the_factor_fails_either_way(predicted: float, simulated: float) -> None:
    problem = compared(predicted, simulated).problem()
    assert problem is not None and "factor" in problem


@pytest.mark.parametrize("predicted, simulated", [(-80.0, 80.0), (80.0, -80.0), (0.0, 80.0), (80.0, 0.0)])
def test_a_swapped_sign_or_zero_fails(predicted: float, simulated: float) -> None:
    problem = compared(predicted, simulated).problem()
    assert problem is not None and "not positive" in problem


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_a_value_that_is_not_finite_fails(value: float) -> None:
    assert compared(value, 100.0).problem() == "predicted value is not finite"
    assert compared(100.0, value).problem() == "simulated value is not finite"


def test_report_prints_both_numbers() -> None:
    lines, passed = report([compared(101.0, 100.0), compared(150.0, 100.0)])
    assert not passed
    assert lines[0] == "hold_snm fs_hot mean: predicted 101 mV, simulated 100 mV, ok"
    assert lines[1].startswith("hold_snm fs_hot mean: predicted 150 mV, simulated 100 mV, FAIL")


def test_no_comparison_is_a_failure() -> None:
    lines, passed = report([])
    assert not passed and lines == ["no comparison was made"]


# ABSOLUTE TOLERANCE
def within(predicted: float, simulated: float, tolerance: float = 2.0) -> Comparison:
    return Comparison("read.split_mv sf_cold 120 fF nominal eight_ones", "mV", predicted, simulated,
                      tolerance=tolerance)


@pytest.mark.parametrize("predicted, simulated", [(81.99, 80.0), (80.0, 81.99), (78.01, 80.0), (80.0, 78.01),
                                                  (82.0, 80.0), (80.0, 82.0)])
def test_inside_the_tolerance_passes(predicted: float, simulated: float) -> None:
    assert within(predicted, simulated).problem() is None


@pytest.mark.parametrize("predicted, simulated", [(82.01, 80.0), (80.0, 82.01), (77.99, 80.0), (80.0, 77.99)])
def test_just_past_the_tolerance_fails_either_way(predicted: float, simulated: float) -> None:
    problem = within(predicted, simulated).problem()
    assert problem is not None and "more than 2 mV" in problem


def test_a_tolerance_is_not_eased_by_the_factor() -> None:
    # 5 mV on 80 mV is inside the mean factor, but a tolerance given beside it still judges.
    both = Comparison("split", "mV", 85.0, 80.0, MEAN_FACTOR, 2.0)
    problem = both.problem()
    assert problem is not None and "more than 2 mV" in problem


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_a_value_that_is_not_finite_fails_the_tolerance(value: float) -> None:
    assert within(value, 80.0).problem() == "predicted value is not finite"
    assert within(80.0, value).problem() == "simulated value is not finite"


@pytest.mark.parametrize("tolerance", [math.nan, math.inf, -1.0])
def test_a_tolerance_that_is_not_a_bar_fails(tolerance: float) -> None:
    problem = within(80.0, 80.0, tolerance).problem()
    assert problem is not None and "tolerance" in problem


def test_a_swapped_sign_fails_the_tolerance() -> None:
    problem = within(-0.5, 0.5).problem()
    assert problem is not None and "not positive" in problem


def test_a_comparison_with_no_bar_fails() -> None:
    assert Comparison("split", "mV", 80.0, 80.0).problem() == "no factor or tolerance to judge by"
