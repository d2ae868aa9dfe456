import os
import sys
from pathlib import Path

from . import simulate, trim
from .waveform import MeasurementError


def environment():
    """Header, netlist, run folder and VDDB of the signoff run."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        return header, netlist, Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDDB"])
    except (KeyError, ValueError) as error:
        sys.exit(f"the trim runs under signoff, which sets SIGNOFF_HEADER, _NETLIST, _DIR and _VDDB: {error}")


def trim_part(header, netlist, folder, vddb):
    """The production trim on the simulated die. Returns the search result and the tank files."""
    tanks = {}

    def measure(code):
        f8, tank = simulate.run(code, folder, header, netlist)
        tanks[code] = tank
        return simulate.f8_frequency(f8, vddb)

    return trim.search(measure), tanks


def main():
    try:
        result, tanks = trim_part(*environment())
        chosen = simulate.tank_frequency(tanks[result.code])
        untrimmed = simulate.tank_frequency(tanks[trim.MID_CODE])
    except (simulate.SimulationError, MeasurementError, trim.TrimError) as error:
        sys.exit(f"trim failed: {error}")

    # SEARCH, AS THE TESTER SEES IT
    for code, frequency in result.measured.items():
        print(f"f8_code{code}_ghz = {frequency / 1e9:.6f}")
    print(f"predicted_code = {result.predicted:.3f}")
    print(f"code = {result.code}")
    print(f"trim_pass = {int(result.passed)}")

    # CHECK ON THE TANK OF THE SAME RUNS
    print(f"error_pct = {trim.error_pct(chosen):.4f}")
    print(f"untrimmed_pct = {trim.error_pct(untrimmed):.4f}")


if __name__ == "__main__":
    main()
