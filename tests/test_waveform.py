import numpy as np
import pytest

from dublo import simulate
from dublo.waveform import MeasurementError, period, read_wrdata, rising_edges

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def square(period_s, duty, cycles, step_s, edge_s=40e-12, high=1.8, start_s=0.13e-9):
    """A trapezoidal clock sampled at an uneven step, as ngspice writes it."""
    time = np.cumsum(np.r_[0, step_s * (1 + 0.5 * np.sin(np.arange(int(cycles * period_s / step_s))))])
    phase = ((time - start_s) % period_s) / period_s
    rise, fall = edge_s / period_s, duty
    value = np.clip(np.minimum(phase / rise, (fall + rise - phase) / rise), 0, 1) * high
    return time, value


# KNOWN ANSWERS
def test_period_of_a_known_clock():
    time, value = square(3.2787e-9, 0.3, 20, 7e-12)
    assert period(time, value, 0.9, 8, after=5e-9) == pytest.approx(3.2787e-9, rel=1e-4)


def test_a_short_duty_cycle_is_not_taken_for_the_period():
    time, value = square(3.2787e-9, 0.3, 20, 7e-12)
    measured = period(time, value, 0.9, 8)
    assert abs(measured / 3.2787e-9 - 1) < 1e-3  # half (both edges) or 0.3 (rise to fall) would fail


def test_rising_edges_are_interpolated():
    edges = rising_edges([0, 1, 2, 3], [0, 1, 0, 2], 0.5)
    assert edges == pytest.approx([0.5, 2.25])


def test_f8_file_gives_eight_times_its_rate(tmp_path):
    time, value = square(8 / 2.44e9, 0.5, 40, 5e-12)
    path = tmp_path / "f8.txt"
    np.savetxt(path, np.column_stack([time, value]))
    assert simulate.f8_frequency(path, 1.8) == pytest.approx(2.44e9, rel=1e-4)


def test_tank_file_gives_its_own_rate(tmp_path):
    time = np.arange(0, 110e-9, 3e-12)
    path = tmp_path / "tank.txt"
    np.savetxt(path, np.column_stack([time, 0.6 * np.sin(2 * np.pi * 2.4567e9 * time)]))
    assert simulate.tank_frequency(path) == pytest.approx(2.4567e9, rel=1e-5)


# GARBLED AND MISSING
def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt")


def test_garbled_file_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "garbled_f8.txt")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "empty.txt")


def test_time_that_goes_back_fails():
    with pytest.raises(MeasurementError):
        period([0, 2, 1, 3, 4], [0, 1, 0, 1, 0], 0.5, 1)


def test_not_a_number_fails():
    with pytest.raises(MeasurementError):
        period([0, 1, 2, 3], [0, float("nan"), 0, 1], 0.5, 1)


def test_too_few_edges_fail():
    time, value = square(3.2787e-9, 0.5, 5, 7e-12)
    with pytest.raises(MeasurementError):
        period(time, value, 0.9, 8)


def test_a_lost_pulse_fails():
    time, value = square(3.2787e-9, 0.5, 20, 7e-12)
    value[(time > 22e-9) & (time < 24e-9)] = 0
    with pytest.raises(MeasurementError):
        period(time, value, 0.9, 8, after=15e-9)


def test_a_stuck_clock_fails():
    time = np.linspace(0, 100e-9, 1000)
    with pytest.raises(MeasurementError):
        period(time, np.full_like(time, 1.8), 0.9, 8)
