import math
from pathlib import Path

import numpy as np
import pytest

from dublo import fit

ROOT = Path(__file__).resolve().parent.parent
AMPLITUDES = np.array([0.05, 0.1, 0.2, 0.35, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5])


# PAIR
def synthetic(current=3e-3, scale=0.25, loss=0.8e-3, amplitudes=AMPLITUDES):
    """Fundamental and third harmonic of g V - I tanh(V / vn) at each amplitude."""
    return (loss * amplitudes - fit.tanh_harmonic(amplitudes, current, scale),
            -fit.tanh_harmonic(amplitudes, current, scale, 3))


def test_tanh_harmonics_have_the_textbook_limits():
    assert fit.tanh_harmonic(1e-4, 2e-3, 0.1) == pytest.approx(2e-3 * 1e-4 / 0.1, rel=1e-6)
    assert fit.tanh_harmonic(1e3, 2e-3, 0.1) == pytest.approx(4 / math.pi * 2e-3, rel=1e-3)
    assert fit.tanh_harmonic(1e3, 2e-3, 0.1, 3) == pytest.approx(4 / (3 * math.pi) * 2e-3, rel=1e-2)


def test_fit_recovers_a_synthetic_tanh():
    current, scale, loss, rms = fit.fit_pair(AMPLITUDES, *synthetic())
    assert current == pytest.approx(3e-3, rel=1e-3)
    assert scale == pytest.approx(0.25, rel=1e-3)
    assert loss == pytest.approx(0.8e-3, rel=1e-3)
    assert rms < 1e-4


def test_fit_takes_the_amplitudes_in_any_order():
    first, third = synthetic()
    order = np.arange(len(AMPLITUDES))[::-1]
    assert fit.fit_pair(AMPLITUDES[order], first[order], third[order])[:2] == pytest.approx((3e-3, 0.25), rel=1e-3)


def test_harmonics_of_a_known_current():
    frequency = 2.44e9
    time = np.sort(np.random.default_rng(7).uniform(0, 12e-9, 20000))
    phase = 2 * np.pi * frequency * time
    current = 2e-3 * np.sin(phase) + 3e-3 * np.cos(phase) - 0.5e-3 * np.sin(3 * phase) + 1e-3
    assert fit.harmonics(time, current, frequency, 8) == pytest.approx((2e-3, 3e-3, -0.5e-3), rel=1e-3)


def test_balance_of_a_known_core():
    first, _ = synthetic(loss=0)
    amplitude = fit.balance(AMPLITUDES, first, 3e-3)
    assert fit.tanh_harmonic(amplitude, 3e-3, 0.25) == pytest.approx(3e-3 * amplitude, rel=2e-2)


def test_a_core_that_never_balances_its_load_fails():
    first, _ = synthetic(loss=0)
    with pytest.raises(fit.FitError, match="does not balance"):
        fit.balance(AMPLITUDES, first, 1e-5)


def test_a_core_with_no_negative_conductance_fails():
    with pytest.raises(fit.FitError, match="no negative conductance"):
        fit.fit_pair(AMPLITUDES, 1e-3 * AMPLITUDES, 0 * AMPLITUDES)


def test_too_few_amplitudes_fail():
    first, third = synthetic(amplitudes=AMPLITUDES[:3])
    with pytest.raises(fit.FitError, match="at least 4"):
        fit.fit_pair(AMPLITUDES[:3], first, third)


def test_a_garbled_current_fails():
    first, third = synthetic()
    first[4] = float("nan")
    with pytest.raises(fit.FitError, match="finite"):
        fit.fit_pair(AMPLITUDES, first, third)


def test_currents_that_no_tanh_fits_fail():
    first = -1e-3 * np.array([1, -1] * 5) * AMPLITUDES
    first[0] = -1e-4
    with pytest.raises(fit.FitError, match="misses"):
        fit.fit_pair(AMPLITUDES, first, -first)


# TANK CAPACITANCE
def test_capacitance_with_a_known_answer():
    inductance, resistance, capacitance, loss = 9e-9, 13.8, 476e-15, 0.2e-3
    frequencies = np.linspace(1.9e9, 3.0e9, 45)
    admittance = loss + 2j * np.pi * frequencies * capacitance
    frequency, found, conductance = fit.resonance(frequencies, admittance, inductance, resistance)
    expected = math.sqrt(1 / (inductance * capacitance) - (resistance / inductance) ** 2) / (2 * math.pi)
    assert found == pytest.approx(capacitance, rel=1e-9)
    assert conductance == pytest.approx(loss, rel=1e-9)
    assert frequency == pytest.approx(expected, rel=1e-4)


def test_a_resonance_outside_the_sweep_fails():
    frequencies = np.linspace(1.9e9, 3.0e9, 45)
    with pytest.raises(fit.FitError, match="0 times"):
        fit.resonance(frequencies, 2j * np.pi * frequencies * 5e-12, 9e-9, 13.8)


def test_a_garbled_admittance_fails():
    frequencies = np.linspace(1.9e9, 3.0e9, 45)
    admittance = 2j * np.pi * frequencies * 476e-15
    admittance[3] = complex("nan")
    with pytest.raises(fit.FitError, match="finite"):
        fit.resonance(frequencies, admittance, 9e-9, 13.8)


# FILES
def test_the_coil_fixture_reads_as_9_nh_and_13_8_ohm():
    inductance, resistance = fit.coil(ROOT / "src/coil.spice")
    assert inductance == pytest.approx(9e-9)
    assert resistance == pytest.approx(13.8)


def test_wrdata_columns_are_read(tmp_path):
    path = tmp_path / "admittance_0"
    path.write_text("".join(f" {f:e} {f * 1e-12:e} {f:e} {-f * 1e-13:e} \n" for f in (1e9, 2e9, 3e9)))
    x, (real, imaginary) = fit.read_columns(path, 2)
    assert x == pytest.approx([1e9, 2e9, 3e9])
    assert imaginary == pytest.approx([-1e-4, -2e-4, -3e-4])


def test_a_missing_data_file_fails(tmp_path):
    with pytest.raises(fit.FitError, match="no data file"):
        fit.read_columns(tmp_path / "drive_3", 1)


def test_a_garbled_data_file_fails(tmp_path):
    path = tmp_path / "drive_0"
    path.write_text(" 0.0 1e-3\n 1e-12 2e-3\n 2e-12 nan(ind)\n")
    with pytest.raises(fit.FitError, match="not a row of numbers"):
        fit.read_columns(path, 1)


def test_a_truncated_data_file_fails(tmp_path):
    path = tmp_path / "admittance_5"
    path.write_text(" 1e9 1e-3 1e9 2e-3\n 2e9 1e-3\n 3e9 1e-3 3e9 2e-3\n")
    with pytest.raises(fit.FitError, match="columns"):
        fit.read_columns(path, 2)
