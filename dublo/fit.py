import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .waveform import MeasurementError, read_rows

PHASES = np.linspace(0, 2 * np.pi, 1024, endpoint=False)
RMS_GUARD = 0.2  # a tail-less pair is no tanh; this only stops a garbled run
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class FitError(Exception):
    """The block runs cannot give trustworthy model parameters."""


# READING
def read_columns(path, count):
    """The value columns of an ngspice wrdata file of `count` vectors, with the shared x column."""
    try:
        data = read_rows(path, 2 * count)
    except MeasurementError as error:
        raise FitError(str(error)) from None
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path} holds a value that is not finite")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", word.strip().lower())
    if not match:
        raise FitError(f"not a SPICE number: {word!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def coil(path):
    """Differential inductance and series resistance of the two coupled halves of the coil fixture."""
    elements = {}
    for line in Path(path).read_text().splitlines():
        words = line.split(";")[0].split()
        if len(words) >= 4 and words[0][0].upper() in "LRK":
            elements[words[0].upper()] = spice_number(words[-1])
    try:
        half, coupling = elements["L1"], elements["K1"]
        resistance = elements["R1"] + elements["R2"]
    except KeyError as missing:
        raise FitError(f"{path}: no {missing} in the coil") from None
    if elements.get("L2") != half:
        raise FitError(f"{path}: the two halves differ")
    return 2 * half * (1 + coupling), resistance


# PAIR
def tanh_harmonic(amplitude, current, scale, order=1):
    """In-phase harmonic `order` of current * tanh(amplitude sin(t) / scale)."""
    amplitude = np.asarray(amplitude, dtype=float)[..., None]
    return current * 2 * np.mean(np.tanh(amplitude * np.sin(PHASES) / scale) * np.sin(order * PHASES), axis=-1)


def harmonics(time, current, frequency, cycles):
    """In-phase and quadrature fundamental and in-phase third harmonic of a current against a
    drive sin(2 pi f t), over the last `cycles` whole cycles of the run."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or np.any(np.diff(time) <= 0):
        raise FitError("the current is not a single increasing waveform")
    start = time[-1] - cycles / frequency
    if start < time[0]:
        raise FitError(f"the run holds fewer than {cycles} cycles")
    grid = start + np.arange(cycles * 256) / (256 * frequency)
    sampled = np.interp(grid, time, current)
    phase = 2 * np.pi * frequency * grid
    return (2 * np.mean(sampled * np.sin(phase)), 2 * np.mean(sampled * np.cos(phase)),
            2 * np.mean(sampled * np.sin(3 * phase)))


def fit_pair(amplitudes, first, third):
    """Current limit I, voltage scale vn and parallel loss g of a core whose in-phase current at
    differential amplitude A has the fundamental g A - I b1(A / vn) and the third harmonic
    -I b3(A / vn).

    The third harmonic is fitted beside the fundamental because it sets the model's frequency
    pull, which the fundamental alone leaves free.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    first, third = np.asarray(first, dtype=float), np.asarray(third, dtype=float)
    if amplitudes.shape != first.shape or amplitudes.shape != third.shape or amplitudes.size < 4:
        raise FitError(f"{amplitudes.size} drive amplitudes with matching currents, at least 4 needed")
    if not all(np.all(np.isfinite(values)) for values in (amplitudes, first, third)) or np.any(amplitudes <= 0):
        raise FitError("a drive amplitude or current is not a positive finite number")
    order = np.argsort(amplitudes)
    amplitudes, first, third = amplitudes[order], first[order], third[order]
    scale = np.max(np.abs(first))
    slope = first[0] / amplitudes[0]
    if slope >= 0:
        raise FitError(f"the core shows no negative conductance at {amplitudes[0]:g} V ({slope:g} S)")

    def residual(x):
        current, vn, loss = math.exp(x[0]), math.exp(x[1]), x[2]
        return np.concatenate([loss * amplitudes - tanh_harmonic(amplitudes, current, vn) - first,
                               -tanh_harmonic(amplitudes, current, vn, 3) - third]) / scale

    vn0 = amplitudes[len(amplitudes) // 2] / 2
    start = [math.log(-slope * vn0), math.log(vn0), 0.0]
    solution = least_squares(residual, start, bounds=([-30, -12, 0], [5, 3, 1]), x_scale=[1, 1, 1e-3])
    rms = float(np.sqrt(np.mean(solution.fun ** 2)))
    if not solution.success or rms > RMS_GUARD:
        raise FitError(f"tanh fit misses the currents by {100 * rms:.1f}% rms")
    return math.exp(solution.x[0]), math.exp(solution.x[1]), float(solution.x[2]), rms


def balance(amplitudes, currents, conductance):
    """Amplitude at which the core's in-phase current just feeds a parallel load `conductance`,
    by interpolation between the drive amplitudes."""
    amplitudes, currents = np.asarray(amplitudes, dtype=float), np.asarray(currents, dtype=float)
    order = np.argsort(amplitudes)
    amplitudes, currents = amplitudes[order], currents[order]
    net = currents + conductance * amplitudes
    crossing = np.nonzero((net[:-1] < 0) & (net[1:] >= 0))[0]
    if crossing.size == 0:
        raise FitError(f"the core does not balance a {conductance * 1e3:.3g} mS load between {amplitudes[0]:g} and {amplitudes[-1]:g} V")
    index = crossing[0]
    return amplitudes[index] + (amplitudes[index + 1] - amplitudes[index]) * net[index] / (net[index] - net[index + 1])


# TANK CAPACITANCE
def resonance(frequencies, admittance, inductance, resistance):
    """Frequency at which the core's small-signal susceptance cancels the coil's, with the core's
    capacitance and conductance there."""
    frequencies = np.asarray(frequencies, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequencies.shape != admittance.shape or frequencies.size < 3 or np.any(np.diff(frequencies) <= 0):
        raise FitError("the admittance needs at least 3 points at increasing frequencies")
    if not np.all(np.isfinite(admittance)):
        raise FitError("the admittance holds a value that is not finite")
    omega = 2 * np.pi * frequencies
    capacitance = admittance.imag / omega
    coil = inductance / (resistance ** 2 + (omega * inductance) ** 2)
    excess = capacitance - coil
    crossing = np.nonzero(np.diff(np.sign(excess)) != 0)[0]
    if crossing.size != 1:
        raise FitError(f"the core resonates with the coil {crossing.size} times between {frequencies[0]:g} and {frequencies[-1]:g} Hz")
    index = crossing[0]
    fraction = excess[index] / (excess[index] - excess[index + 1])
    frequency = frequencies[index] + fraction * (frequencies[index + 1] - frequencies[index])
    return (frequency, float(np.interp(frequency, frequencies, capacitance)),
            float(np.interp(frequency, frequencies, admittance.real)))
