import math
import os
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6

# COIL FIXTURE
INDUCTANCE_H = 9e-9
SERIES_OHM = 13.8

# Sub-terms that ngspice lists under a device beside its total.
PARTS = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_1overf|_thermal)$")


class NoiseError(Exception):
    """The noise record or the transient figures are missing or unreadable."""


def read_raw(path):
    """{name: [values]} of an ngspice ASCII raw file with real values."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no noise record {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        numbers = [float(word) for line in lines[lines.index("Values:") + 1:] for word in line.split()]
    except (StopIteration, ValueError, IndexError) as error:
        raise NoiseError(f"{path} is not an ASCII raw file: {error}") from None
    if len(numbers) != points * (count + 1):
        raise NoiseError(f"{path} holds {len(numbers)} numbers, {points * (count + 1)} expected")
    table = {name: [] for name in names}
    for point in range(points):
        row = numbers[point * (count + 1) + 1:(point + 1) * (count + 1)]
        for name, value in zip(names, row):
            table[name].append(value)
    return table


def read_figures(path, names):
    """The last 'name = number' of each name in an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise NoiseError(f"{path}: {match[1]} is {match[2]!r}") from None
    if missing := [name for name in names if name not in found]:
        raise NoiseError(f"{path} gives no {', '.join(missing)}")
    return found


# Where each subcircuit that can hold the pair sits under the bench's macro instance: the whole
# extracted macro is flat, and on its schematic the pair is in the core.
PAIR_PATHS = {"dublo": "xdut", "dublo_core": "xdut.xcore"}
PAIR_MODEL = "sky130_fd_pr__nfet_01v8_lvt"


def pair_devices(path):
    """Noise names of the pair's devices: the nfet_01v8_lvt whose gate is a tank node."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no netlist {path}")
    names, inside = set(), None
    for line in path.read_text(errors="replace").splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1:
            inside = PAIR_PATHS.get(words[1])
        elif words[:1] == [".ends"]:
            inside = None
        elif inside and len(words) > 5 and words[0].startswith("x") and words[5] == PAIR_MODEL and words[2] in ("tp", "tn"):
            names.add(f"onoise.m.{inside}.{words[0]}.m{PAIR_MODEL}")
    if not names:
        raise NoiseError(f"{path} holds no {PAIR_MODEL} gated by TP or TN")
    return names


def noise_shares(table, pair_names, index=0):
    """Output noise power density of the pair, of the coil and of everything, at one frequency."""
    totals = {name: values[index] ** 2 for name, values in table.items()
              if name.startswith("onoise") and name != "onoise_spectrum" and not PARTS.search(name)}
    if "onoise_spectrum" not in table or not totals:
        raise NoiseError("the record holds no device contributions")
    if missing := sorted(set(pair_names) - set(totals)):
        raise NoiseError(f"the record has no contribution of {missing[0]} and {len(missing) - 1} more of the pair")
    pair = sum(totals[name] for name in pair_names)
    coil = sum(value for name, value in totals.items() if "xcoil" in name)
    every = table["onoise_spectrum"][index] ** 2
    if not (pair > 0 and coil > 0 and every > pair):
        raise NoiseError(f"pair {pair:g}, coil {coil:g} and total {every:g} V^2/Hz make no noise factor")
    return pair, coil, every


def phase_noise(freq_hz, amplitude_v, pair, coil, every, temp_c):
    """Leeson's estimate at OFFSET_HZ, in dBc/Hz.

    Every loss of the tank is taken as thermal, so its share of the output noise gives the loaded
    conductance against the coil's own. The pair adds its noise on top, which is its noise factor.
    """
    if not (freq_hz > 0 and amplitude_v > 0):
        raise NoiseError(f"no oscillation to estimate ({freq_hz:g} Hz, {amplitude_v:g} V)")
    factor = every / (every - pair)
    loading = coil / (every - pair)
    omega = 2 * math.pi * freq_hz
    quality = omega * INDUCTANCE_H / SERIES_OHM * loading
    parallel = (omega * INDUCTANCE_H) ** 2 / SERIES_OHM * loading
    power = amplitude_v ** 2 / (2 * parallel)
    kelvin = temp_c + 273.15
    density = 2 * factor * BOLTZMANN * kelvin / power * (1 + (freq_hz / (2 * quality * OFFSET_HZ)) ** 2)
    return 10 * math.log10(density), factor, quality


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = read_figures(folder / "run.log", ["freq_hz", "amp_v"])
        pair, coil, every = noise_shares(read_raw(folder / "noise.raw"), pair_devices(folder / "cells.spice"))
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        estimate, factor, quality = phase_noise(figures["freq_hz"], figures["amp_v"], pair, coil, every, temp_c)
    except (NoiseError, KeyError, ValueError) as error:
        sys.exit(f"no phase-noise estimate: {error}")
    print(f"noise_factor = {factor:.4f}")
    print(f"loaded_q = {quality:.3f}")
    print(f"pn_1mhz_dbc = {estimate:.2f}")


if __name__ == "__main__":
    main()
