import os
import sys

from . import production, simulate, trim
from .waveform import MeasurementError

ENDS_C = (0.0, 70.0)  # the specification's temperature range


def main():
    header, netlist, folder, vddb = production.environment()
    try:
        trimmed_at = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        sys.exit(f"the drift bench needs the corner's temperature in SIGNOFF_TEMP: {error}")

    try:
        result, tanks = production.trim_part(header, netlist, folder, vddb)
        frequency = {trimmed_at: simulate.tank_frequency(tanks[result.code])}
        for temp in ENDS_C:
            _, tank = simulate.run(result.code, folder, header, netlist, temp=temp)
            frequency[temp] = simulate.tank_frequency(tank)
    except (simulate.SimulationError, MeasurementError, trim.TrimError) as error:
        sys.exit(f"drift run failed: {error}")

    # TRIM AT THE CORNER'S TEMPERATURE
    print(f"trim_temp_c = {trimmed_at:g}")
    print(f"code = {result.code}")

    # THE SAME CODE ACROSS THE RANGE
    cold, hot = ENDS_C
    for temp in (cold, trimmed_at, hot):
        print(f"freq_{temp:g}c_ghz = {frequency[temp] / 1e9:.5f}")
        print(f"error_{temp:g}c_pct = {trim.error_pct(frequency[temp]):.4f}")
    slope = (frequency[hot] - frequency[cold]) / (hot - cold) / frequency[trimmed_at]
    print(f"ppm_per_c = {slope * 1e6:.1f}")


if __name__ == "__main__":
    main()
