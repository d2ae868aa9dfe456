import subprocess
from pathlib import Path

from .waveform import period, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
STOP_S = 100e-9
F8_AFTER_S = 60e-9  # the tester waits for the carrier to settle
F8_CYCLES = 8
TANK_AFTER_S = 70e-9
TANK_CYCLES = 64

DECK = """\
* dublo whole circuit at trim code {code}
.include "{header}"
{temp}.include "{netlist}"
.include "{root}/src/coil.spice"
.param code={code} vddc_end={{vdd}}
.include "{root}/tb/fixture.spice"

.control
save v(f8) v(tp) v(tn)
tran 2p {stop} 0 2p
wrdata {f8_name} v(f8)
wrdata {tank_name} v(tp)-v(tn)
.endc
.end
"""


class SimulationError(Exception):
    """ngspice did not finish the run."""


def run(code, folder, header, netlist, temp=None):
    """Simulate the whole circuit at one trim code. Returns the F8 and tank waveform files.

    With `temp`, the deck sets its own temperature after the header's.
    """
    folder = Path(folder)
    name = f"code{code}" if temp is None else f"code{code}_{temp:g}c"
    f8, tank = folder / f"f8_{name}.txt", folder / f"tank_{name}.txt"
    for stale in (f8, tank):
        stale.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    line = "" if temp is None else f".temp {temp:g}\n"
    deck.write_text(DECK.format(code=code, header=header, temp=line, netlist=netlist, root=ROOT, stop=STOP_S, f8_name=f8.name, tank_name=tank.name))
    ngspice(deck)
    return f8, tank


def ngspice(deck):
    """Run a deck in batch in its own folder. Returns the log's text."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    (deck.parent / ".spiceinit").write_text("set num_threads=1\n")  # one thread a run
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], stdout=stream, stderr=subprocess.STDOUT, cwd=deck.parent)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal")) or "aborted" in line]
    if done.returncode != 0 or failed:
        raise SimulationError(f"{deck.name}: ngspice exit {done.returncode}: {failed[:2]}; see {log}")
    return text


def f8_frequency(path, vddb):
    """Carrier frequency from the F8 period, as the tester measures it."""
    time, value = read_wrdata(path)
    return 8 / period(time, value, vddb / 2, F8_CYCLES, after=F8_AFTER_S)


def tank_frequency(path):
    """Carrier frequency straight from the differential tank voltage."""
    time, value = read_wrdata(path)
    return 1 / period(time, value, 0.0, TANK_CYCLES, after=TANK_AFTER_S)
