from pathlib import Path

import numpy as np
import pytest

from dublo import trim
from dublo.cases import CORNERS, fit_ratio, read_case

CASES = Path(__file__).parent / "cases"
TARGET = trim.TARGET_HZ


def ideal_part(ratio, true_code):
    """Frequencies of a part whose C_base/u is `ratio` and that lands exactly on target at `true_code`."""
    return TARGET * np.sqrt((ratio + true_code) / (ratio + np.arange(32)))


def recorder(frequencies):
    order = []

    def measure(code):
        order.append(code)
        return float(frequencies[code])

    return measure, order


# PREDICTION
def test_prediction_of_a_design_part_is_exact():
    frequencies = ideal_part(trim.DESIGN_RATIO, 11.0)
    assert trim.predict(frequencies[16]) == pytest.approx(11.0, abs=1e-9)


def test_search_lands_on_a_design_part():
    measure, order = recorder(ideal_part(trim.DESIGN_RATIO, 21.0))
    result = trim.search(measure)
    assert (result.code, result.passed) == (21, True)
    assert order[0] == trim.MID_CODE and len(order) == 4


def test_higher_frequency_means_a_higher_code():
    fast = trim.search(recorder(ideal_part(trim.DESIGN_RATIO, 25.0))[0])
    slow = trim.search(recorder(ideal_part(trim.DESIGN_RATIO, 5.0))[0])
    assert fast.code == 25 and slow.code == 5
    assert fast.untrimmed_pct > 0 > slow.untrimmed_pct


def test_walk_goes_on_while_the_error_falls():
    # High-cap units: true ratio 96 against the design's, so the prediction misses by more than a code.
    frequencies = ideal_part(96.0, 27.0)
    measure, order = recorder(frequencies)
    result = trim.search(measure)
    assert result.code == int(np.argmin(np.abs(frequencies - TARGET)))
    assert abs(round(result.predicted) - result.code) >= 1


# NEAR TIES, BOTH ORDERS
@pytest.mark.parametrize("low_error, high_error", [(0.200, -0.201), (0.201, -0.200)])
def test_near_tie_takes_the_smaller_error(low_error, high_error):
    frequencies = ideal_part(trim.DESIGN_RATIO, 12.5)
    frequencies[12] = TARGET * (1 + low_error / 100)
    frequencies[13] = TARGET * (1 + high_error / 100)
    expected = 12 if abs(low_error) < abs(high_error) else 13
    assert trim.search(recorder(frequencies)[0]).code == expected


@pytest.mark.parametrize("start", [11, 14])
def test_near_tie_does_not_depend_on_the_order_measured(start):
    frequencies = ideal_part(trim.DESIGN_RATIO, 12.5)
    frequencies[12], frequencies[13] = TARGET * 1.00200, TARGET * 0.99799
    # Steer the prediction so that code 12 is measured first in one case and code 13 in the other.
    ratio = trim.DESIGN_RATIO
    frequencies[16] = TARGET * np.sqrt((ratio + start) / (ratio + 16))
    measure, order = recorder(frequencies)
    assert trim.search(measure).code == 12
    assert (order.index(12) < order.index(13)) == (start == 11)


# ENDS OF THE RANGE
def test_true_code_one_passes_though_the_prediction_is_negative():
    frequencies = ideal_part(96.0, 1.0)
    result = trim.search(recorder(frequencies)[0])
    assert result.predicted < 0
    assert (result.code, result.passed) == (1, True)


def test_true_code_thirty_passes_though_the_prediction_is_beyond_31():
    frequencies = ideal_part(96.0, 30.0)
    result = trim.search(recorder(frequencies)[0])
    assert result.predicted > 31
    assert (result.code, result.passed) == (30, True)


def test_neighbours_that_do_not_exist_are_not_measured():
    measure, order = recorder(ideal_part(trim.DESIGN_RATIO, 31.0))
    trim.search(measure)
    assert all(0 <= code <= 31 for code in order)


@pytest.mark.parametrize("true_code, code", [(-4.0, 0), (36.0, 31)])
def test_part_beyond_the_range_fails(true_code, code):
    result = trim.search(recorder(ideal_part(trim.DESIGN_RATIO, true_code))[0])
    assert result.code == code and not result.passed


# GARBLED AND MISSING MEASUREMENTS
@pytest.mark.parametrize("bad", [float("nan"), 0.0, -2.44e9, float("inf"), None, "2.44e9"])
def test_a_bad_measurement_fails(bad):
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: bad)


def test_a_measurement_that_raises_is_not_swallowed():
    def measure(code):
        raise FileNotFoundError("no waveform")

    with pytest.raises(FileNotFoundError):
        trim.search(measure)


# EACH CORNER'S SWEEP
@pytest.mark.parametrize("corner", CORNERS)
def test_sweep_case_trims_to_the_best_code(corner):
    frequencies = read_case(CASES / f"sweep_{corner}.csv")
    result = trim.search(recorder(frequencies)[0])
    best = int(np.argmin(np.abs(frequencies - TARGET)))
    assert result.code == best
    assert result.passed


def test_design_ratio_matches_the_typical_sweep():
    assert fit_ratio(read_case(CASES / "sweep_tt.csv")) == pytest.approx(trim.DESIGN_RATIO, rel=0.05)
