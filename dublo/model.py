import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import fit
from .simulate import SimulationError, ngspice

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/dublo.osdi"
CODES = range(32)
COMPARED = (0, 16, 31)
DRIVE_CODE = 16
DRIVE_HZ = 2.44e9
DRIVE_CYCLES = 8
AMPLITUDES_V = (0.05, 0.1, 0.2, 0.35, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.75, 2.0, 2.25, 2.5)
AC_POINTS = "lin 45 1.9e9 3.0e9"
TRANSISTOR_CYCLES = 20
MODEL_AFTER_S = 40e-9
MODEL_STOP_S = 52e-9

# STEPS
# The transistors at the compared codes run at the sweep's 4 ps, and the model that they are
# compared with runs at the same step, so that the trapezoidal rule's frequency error, nearly the
# same for two tanks at one frequency, falls out of the comparison (tb/sweep.sp). Absolute model
# frequencies (the trim yield) keep 2 ps.
COMPARE_STEP = "4p"
ABSOLUTE_STEP = "2p"

HEAD = """\
* {title}
.include "{header}"
.include "{netlist}"
.include "{root}/src/coil.spice"
"""

ADMITTANCE = HEAD + """\
.param code=0 amp=0 drive_hz={drive_hz}
.include "{root}/tb/drive.spice"

.control
setplot const
let index = 0
while index < 32
  alterparam code = $&index
  reset
  ac {points}
  let ydiff = (i(vsense_p) - i(vsense_n)) / 2
  wrdata admittance_$&index real(ydiff) imag(ydiff)
  set run_plot = $curplot
  setplot const
  destroy $run_plot
  let index = index + 1
end
.endc
.end
"""

DRIVE = HEAD + """\
.param code={code} amp=0 drive_hz={drive_hz}
.include "{root}/tb/drive.spice"

.control
{runs}.endc
.end
"""

# The drive forces the tank voltage, so no frequency is measured here: a 4 ps step, about 100
# points a cycle, serves the currents (tb/startup.sp gives the step's reason).
DRIVE_RUN = """\
alterparam amp = {amplitude}
reset
save i(vsense_p) i(vsense_n)
tran 4p {stop} 0 4p
let idiff = (i(vsense_p) - i(vsense_n)) / 2
wrdata drive_{index} idiff
destroy $curplot
"""

TRANSISTORS = HEAD + """\
.param code=0 vddc_end={{vdd}}
.include "{root}/tb/fixture.spice"

.control
alterparam fast_start=1
foreach code_now {codes}
  alterparam code = $code_now
  reset
  save v(tp) v(tn)
  tran {step} 26n 0 {step}
  meas tran tank_start when v(tp)=v(tn) rise=1 td=15n
  meas tran tank_end when v(tp)=v(tn) rise={last} td=15n
  let transistor_freq = {cycles} / (tank_end - tank_start)
  echo "transistor_freq_$code_now = $&transistor_freq"
  destroy $curplot
end
.endc
.end
"""

MODEL = """\
* dublo Verilog-A model, {count} tanks
.control
pre_osdi {osdi}
.endc
{tanks}
.control
tran {step} {stop} 0 {step}
{measures}
.endc
.end
"""

TANK = """\
.model tank_{index} dublo l={l:.6e} r={r:.6e} c={c:.6e} g={g:.6e} i={i:.6e} vn={vn:.6e}
n{index} tp{index} 0 tank_{index}
ik{index} 0 tp{index} pulse(0 5m 0 10p 10p 10p 1)"""

MEASURE = """\
meas tran start_{index} when v(tp{index})=0 rise=1 td={after}
meas tran end_{index} when v(tp{index})=0 rise={last} td={after}
let model_freq = {cycles} / (end_{index} - start_{index})
echo "model_freq_{index} = $&model_freq"
"""


def printed(text, name):
    """The values a log prints as 'NAME_KEY = number', by key."""
    return {match[1]: float(match[2]) for match in re.finditer(rf"(?m)^{name}_(\w+) = (\S+)$", text)}


# BLOCK RUNS
def admittances(folder, header, netlist):
    """Small-signal differential admittance of the macro at every trim code. The sense sources
    take the macro's current alone, not the coil's."""
    deck = folder / "admittance.sp"
    deck.write_text(ADMITTANCE.format(title="dublo macro admittance across the tank, every trim code", header=header,
                                      netlist=netlist, root=ROOT, drive_hz=DRIVE_HZ, points=AC_POINTS))
    ngspice(deck)
    table = {}
    for code in CODES:
        frequencies, (real, imaginary) = fit.read_columns(folder / f"admittance_{code}", 2)
        table[code] = (frequencies, real + 1j * imaginary)
    return table


def drive(folder, header, netlist):
    """Fundamental (in phase and quadrature) and third-harmonic current of the macro at each
    differential drive amplitude."""
    deck = folder / "drive.sp"
    runs = "".join(DRIVE_RUN.format(index=index, amplitude=amplitude, stop=12e-9) for index, amplitude in enumerate(AMPLITUDES_V))
    deck.write_text(DRIVE.format(title=f"dublo macro driven across the tank at code {DRIVE_CODE}", header=header,
                                 netlist=netlist, root=ROOT, code=DRIVE_CODE, drive_hz=DRIVE_HZ, runs=runs))
    ngspice(deck)
    currents = []
    for index in range(len(AMPLITUDES_V)):
        time, (current,) = fit.read_columns(folder / f"drive_{index}", 1)
        currents.append(fit.harmonics(time, current, DRIVE_HZ, DRIVE_CYCLES))
    in_phase, quadrature, third = np.array(currents).T
    return np.array(AMPLITUDES_V), in_phase, quadrature, third


def transistors(folder, header, netlist, codes=COMPARED):
    """Tank frequency of the whole circuit with its coil at each code, as the sweep measures it."""
    deck = folder / "transistors.sp"
    deck.write_text(TRANSISTORS.format(title="dublo whole circuit at the compared trim codes", header=header,
                                       netlist=netlist, root=ROOT, codes=" ".join(map(str, codes)), step=COMPARE_STEP,
                                       cycles=TRANSISTOR_CYCLES, last=TRANSISTOR_CYCLES + 1))
    values = printed(ngspice(deck), "transistor_freq")
    missing = [code for code in codes if not 1e9 < values.get(str(code), 0) < 5e9]
    if missing:
        raise SimulationError(f"no transistor frequency at codes {missing}; see {deck.with_suffix('.log')}")
    return {code: values[str(code)] for code in codes}


# PARAMETERS
def parameters(table, amplitudes, in_phase, quadrature, third, coil):
    """Model parameters of one corner.

    The pair's tanh comes from the drive's in-phase current, fundamental and third harmonic.
    C(k) and g(k) come from each code's small-signal admittance where the core resonates with
    the coil. The pair swings far beyond small signal, so its capacitance at the drive amplitude
    that balances the coil's loss, less its small-signal value, is added to every code. The
    drive's fitted loss is held at the drive code and moved with each code's small-signal
    conductance.
    """
    inductance, resistance = coil
    current, scale, loss, rms = fit.fit_pair(amplitudes, in_phase, third)
    tank = {code: fit.resonance(*table[code], inductance, resistance) for code in table}

    omega = 2 * np.pi * DRIVE_HZ
    coil_loss = resistance / (omega * inductance) ** 2
    swing = fit.balance(amplitudes, in_phase, coil_loss)
    large = np.interp(swing, amplitudes, quadrature / (omega * amplitudes))
    frequencies, admittance = table[DRIVE_CODE]
    small = np.interp(DRIVE_HZ, frequencies, admittance.imag / (2 * np.pi * frequencies))
    reference = tank[DRIVE_CODE][2]
    return {
        "l": inductance, "r": resistance, "i": current, "vn": scale, "g_drive": loss, "fit_rms": rms,
        "swing": swing, "c_large": large - small,
        "c": [tank[code][1] + large - small for code in sorted(tank)],
        "c_small": [tank[code][1] for code in sorted(tank)],
        "g": [max(loss + tank[code][2] - reference, 0.0) for code in sorted(tank)],
        "resonance_hz": [tank[code][0] for code in sorted(tank)],
    }


def part(values, code):
    return {"l": values["l"], "r": values["r"], "c": values["c"][code], "g": values["g"][code],
            "i": values["i"], "vn": values["vn"]}


# MODEL RUNS
def model_frequencies(folder, tanks, name="model", step=ABSOLUTE_STEP):
    """Oscillation frequency of the model for each set of parameters, one tank each in one run."""
    if not OSDI.is_file():
        raise SimulationError(f"no compiled model {OSDI}; build it with make osdi")
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(MODEL.format(
        count=len(tanks), osdi=OSDI, stop=MODEL_STOP_S, step=step,
        tanks="\n".join(TANK.format(index=index, **tank) for index, tank in enumerate(tanks)),
        measures="".join(MEASURE.format(index=index, after=MODEL_AFTER_S, cycles=TRANSISTOR_CYCLES,
                                        last=TRANSISTOR_CYCLES + 1) for index in range(len(tanks)))))
    values = printed(ngspice(deck), "model_freq")
    frequencies = [values.get(str(index), float("nan")) for index in range(len(tanks))]
    missing = [index for index, value in enumerate(frequencies) if not 1e9 < value < 5e9]
    if missing:
        raise SimulationError(f"no model frequency for tanks {missing[:5]}; see {deck.with_suffix('.log')}")
    return frequencies


def environment():
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"the model bench runs under signoff, which sets SIGNOFF_DIR, _HEADER and _NETLIST: no {missing}")


def main():
    parser = argparse.ArgumentParser(description="Fit the model from block runs and compare it with the transistors.")
    parser.add_argument("--fit-only", action="store_true", help="block runs and fit, no comparison")
    arguments = parser.parse_args()
    folder, header, netlist = environment()

    try:
        values = parameters(admittances(folder, header, netlist), *drive(folder, header, netlist),
                            fit.coil(ROOT / "src/coil.spice"))
    except (SimulationError, fit.FitError) as error:
        sys.exit(f"model fit failed: {error}")
    (folder / "fit.json").write_text(json.dumps(values, indent=1) + "\n")

    # FITTED PARAMETERS
    print(f"i_ma = {values['i'] * 1e3:.4f}")
    print(f"vn_mv = {values['vn'] * 1e3:.3f}")
    print(f"g_drive_us = {values['g_drive'] * 1e6:.2f}")
    print(f"fit_rms_pct = {values['fit_rms'] * 100:.2f}")
    print(f"swing_v = {values['swing']:.3f}")
    print(f"c_large_ff = {values['c_large'] * 1e15:.2f}")
    for code in COMPARED:
        print(f"c{code}_ff = {values['c'][code] * 1e15:.2f}")
    if arguments.fit_only:
        return

    # AGREEMENT AT THE COMPARED CODES
    try:
        measured = transistors(folder, header, netlist)
        modelled = model_frequencies(folder, [part(values, code) for code in COMPARED], step=COMPARE_STEP)
    except SimulationError as error:
        sys.exit(f"model comparison failed: {error}")
    errors = []
    for code, frequency in zip(COMPARED, modelled):
        errors.append(100 * (frequency - measured[code]) / measured[code])
        print(f"transistor_code{code}_ghz = {measured[code] / 1e9:.5f}")
        print(f"model_code{code}_ghz = {frequency / 1e9:.5f}")
    print(f"error_pct = {max(abs(error) for error in errors):.4f}")


if __name__ == "__main__":
    main()
