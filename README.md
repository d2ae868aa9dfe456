# DUBLO

DUBLO is a trimmed 2.44 GHz LC oscillator hard macro for SKY130 that starts from a 0.6 V
harvester rail.

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of commit 05825f8 (2026-12-25,
35.4 min wall on 8 cores), unless the row says otherwise. In that run every whole-circuit bench
simulates the drawn core from its extracted netlist (capacitance only) and the other five blocks
from their schematics, with estimated wire loads. The buffer rows come from the buffer's own bench
on its schematic, and the model row compares the Verilog-A model with the same extracted circuit.
The corners are tt (27 C, VDDC 0.7 V, VDDB 1.8 V), ss_cold (0 C, 0.6 V, 1.62 V, resistors and
capacitors high) and ff_hot (70 C, 0.9 V, 1.98 V, resistors and capacitors low).

| Row | Limit | Worst | Where | Range over corners | Netlist | Status |
|---|---|---|---|---|---|---|
| Start-up t90 at 0.6 V, code 31, 8 mismatch samples | at most 50 ns | 24.6 ns | ss_cold, sample 6 | 13.6 to 24.6 ns | extracted core | met |
| Amplitude at 0.6 V, code 31 | at least 0.4 V | 0.981 V | ss_cold | 0.981 to 1.079 V | extracted core | met |
| Frequency at code 16, tt | 2.38 to 2.50 GHz | 2.412 GHz | tt | | extracted core | met |
| Error after trim | within 0.5% | -0.186% | ss_cold | -0.186% to 0.043% | extracted core | met |
| Untrimmed error at code 16 (reported) | | | | -2.40% to 0.04% | extracted core | stretch |
| Largest trim step | at most 0.6% | 0.536% | ss_cold | 0.320% to 0.536% | extracted core | met |
| Smallest trim step | at least 0.05% | 0.164% | ff_hot | 0.164% to 0.271% | extracted core | met |
| Crossing code of 2.44 GHz | 1 to 30 | 9.67 | ss_cold | 9.67 to 16.12 | extracted core | met |
| Pushing, 0.6 to 0.9 V, tt | at most 200 MHz/V | 23.8 MHz/V | tt | | extracted core | met |
| Tank cycles per F8 cycle, code 0 | 7.99 to 8.01 | 8.0001 | ss_cold | 8.0000 to 8.0001 | extracted core | met |
| Core power, tt | at most 1.4 mW | 1.299 mW | tt | | extracted core | met |
| Total power, tt | at most 7.5 mW | 3.861 mW | tt | | extracted core | met |
| Buffer loop phase margin | at least 45 deg | 69.8 deg | ss_cold | 69.8 to 89.9 deg | schematic | met |
| Buffer bias settling after the VDDB ramp | at most 100 ns | 1.8 ns | ss_cold | 0 to 1.8 ns | schematic | met |
| Phase noise at 1 MHz, Leeson estimate | at most -105 dBc/Hz | -124.6 dBc/Hz | ss_cold | -128.4 to -124.6 dBc/Hz | extracted core | stretch, met |
| Oscillation at 0.5 V after a sag from 0.7 V, tt, code 31 | at least 0.1 V | 0.826 V | tt | | extracted core | stretch, met |
| Model against transistors, codes 0, 16 and 31 | at most 1% | 0.78% | ff_hot | 0.22% to 0.78% | model against extracted core | met |
| Drawn core alone, start-up t90 at 0.6 V (`signoff/core.toml`) | at most 50 ns | 24.1 ns | ss_cold | 13.6 to 24.1 ns | extracted core | met |

The project's own rows:

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| Start margin, t90 at 0.57 V, ss_cold | at most 50 ns | 67.2 ns | ss_cold | | unmet, pending |
| Start with VDDB absent (code 0), 0.6 V | at most 50 ns | 18.7 ns | ss_cold | 12.9 to 18.7 ns | met |
| Smallest amplitude after VDDB at 40 ns and code 31 at 60 ns | at least 0.4 V | 0.880 V | ss_cold | 0.880 to 1.065 V | met |
| Tank cycles per F8 cycle after that sequence | 7.99 to 8.01 | 7.9986 | ss_cold | 7.9986 to 8.0000 | met |
| Restart t90 after a burst ends and VDDC falls | at most 50 ns | 18.7 ns | ss_cold | 12.9 to 18.7 ns | met |
| Highest switch gate from the restart on | at most 0.3 V | 0.168 V | ss_cold | 0.056 to 0.168 V | met |
| Peak device voltage, codes 0 and 31, each corner's VDDC | at most 1.95 V | 1.837 V | ff_hot | 1.067 to 1.837 V | met |
| On-switch gate to channel, code 31 | at most 1.98 V | 1.732 V | ff_hot | 1.498 to 1.732 V | met |
| Tank cycles per F8 cycle, 8 mismatch samples, code 0 | 7.99 to 8.01 | 8.0001 | ss_cold | 8.0000 to 8.0001 | met |

Records on the model, outside CI (the Recorded runs note):

| Record | Result | Run |
|---|---|---|
| 32-code sweep, model beside transistors | largest difference 0.47%, 0.22% and 0.785% (tt, ss_cold, ff_hot); crossing codes 13.05, 9.76 and 17.34 against 12.11, 9.67 and 16.12 | `make model-sweep` on the CI run above |
| Trim yield, 1000 model parts a corner | 100% within 0.5% at each corner, every part on one code (13, 10 and 17) | `make model-fits`, `make trim-yield` on the tree of 4c4c979, 2026-12-25 |

The verdicts of that run are SIGNOFF PASS on `signoff/core.toml` (DRC with no error in KLayout's
deck and Magic's full rules, LVS matched) and SIGNOFF OPEN on `signoff/dublo.toml`. One item stays
open in `signoff/pending`: the start margin at 0.57 V is unmet after three recorded attempts,
because the core power limit at tt bounds the feed resistor and the tank capacitance bounds the
pair, while the binding start at 0.6 V is met at every corner. The model's planted fault,
`msb_switch_quarter_width` (the MSB switch drawn and netlisted at a quarter of its width), moved the
model row to 1.12% at ff_hot and was caught; the slip that the plan suggested, the MSB's off-state
bias left out, did not move it (Design failures, The planted model fault). The other three planted
faults were caught in the same run. The drawn gate resistance of the pair (3.7 ohm a device) is in
no netlist. With it added, the start at ss_cold and 0.6 V takes 25.5 ns and the tt core power is
1.374 mW (`make gate-res`, the run recorded with commit 35d1e67; Recorded runs, Gate resistance).
The phase-noise figure is an estimate from `.noise` at the operating point, not a periodic noise
analysis. The datasheet (`doc/datasheet.md`, `make datasheet`) gives every row with its minimum,
typical and maximum, the pins, the power-up sequence and the curves.

## Design

DUBLO is a trimmed 2.44 GHz LC oscillator hard macro for SKY130. It starts from a 0.6 V harvester
rail (VDDC) before any regulator is up, and gives the carrier of a duty-cycled 2.4 GHz transmitter
on a battery-less tag. A tail-less cross-coupled nfet_01v8_lvt pair is fed through the centre tap of
a lumped 9 nH coil (Q = 10, off the macro). A 5-bit MIM bank trims the frequency, and buffers, a CML
divide-by-2 and a TSPC divide-by-4 on the regulated rail (VDDB) give the carrier and an f/8 test
output. The core (the pair and the bank) is drawn by a short Magic script and every bench runs on
its extracted netlist.

```
 VDDC 0.6 to 0.9 V
   |
 dublo_feed ........ 72 ohm feed resistor, 10.9 pF centre-tap decoupling
   |
   CT ---- coil centre tap (off-macro, 9 nH differential, Q = 10)
          +----+----+
   TP ----+---------+---- TN
   |  dublo_core ..... drawn: nfet_01v8_lvt pair, 5-bit MIM bank with its switches
   |  dublo_trim ..... bit drivers (TRIM[4:0] at VDDB levels), off-state bias on VDDC
   |                     |
 dublo_buffer         dublo_buffer ...... VDDB 1.62 to 1.98 V
   |                     |
 CLKP                  CLKN ---> transmitter
   +----------+----------+
              |
         dublo_div2 ..... resistive-load CML master-slave /2
              | QP
         dublo_buffer ... CML to CMOS
              |
         dublo_div4 ..... two TSPC /2 flops and the F8 driver
              |
             F8 ......... f/8, about 305 MHz, to the tester
```

![Drawn core](doc/dublo_core_layout.png)

The drawn core is 70.6 by 82.8 um. The pair (38 fingers of 5 um a device, L = 0.3 um) runs along
the top with a dummy at each end, the TP-side MIM units sit on the left and the TN-side units mirror
them on the right, and each bit's switch and bias resistors lie on the centre line below. TP and TN
leave at the top edge. `doc/dublo_core_layout.py` draws the picture from the GDS (`make picture`).

## Ports

| Pin | Direction | Level |
|---|---|---|
| TP, TN, CT | analog | the coil's ends and centre tap |
| TRIM0 to TRIM4 | input, static | 0 or VDDB; TRIM4 is the MSB |
| CLKP, CLKN | output | 0 to VDDB carrier, in phase with TP and TN |
| F8 | output | 0 to VDDB at f/8 |
| VDDC | supply | 0.6 to 0.9 V core rail |
| VDDB | supply | 1.62 to 1.98 V buffer and divider rail |
| VSS | ground | |

VDDC comes up first. With VDDB absent every trim switch is off (code 0) and the core starts on its
own, then VDDB and the code can be applied while the core runs. When VDDB falls at the end of a
burst, a keeper per bit pulls the switch gates to VSS.

## Getting started

Two commands, from a clone on a machine with the tools below:

- `make typ` draws the core, then runs the whole circuit at tt, 27 C, VDDC = 0.7 V, code 16 on its
  extracted netlist, and prints the frequency, amplitude, centre-tap voltage and power.
- `make test` makes a venv in `build/venv` with numpy, scipy and pytest, then runs the tests.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | the six leaf blocks, one hand-written SPICE subcircuit each |
| `src/` | the top level `dublo.spice` and the coil fixture `coil.spice` |
| `layout/` | `dublo_core.tcl`, the Magic script that draws the core |
| `tb/` | ngspice testbenches, `fixture.spice` around the whole macro, and the record configurations |
| `dublo/` | production trim, F8 period measurement, Leeson estimate, sweep cases, the model's fit and bench, the records on the model, the datasheet generator |
| `model/` | `dublo.va`, the Verilog-A model of the tank and pair |
| `signoff/` | `dublo.toml` and `core.toml`, the locked limits, and `pending` |
| `tests/` | pytest tests, `cases/` (inputs written here), `faults/` (planted bugs) |
| `doc/` | datasheet, design review, design failures, recorded runs, the model note, the records on the model (`records/`), and the plots |

## Tools and commands

The sign-off tool `signoff` is required and is not part of this repository, nor are ngspice, Magic,
netgen, KLayout, OpenVAF and gnuplot. Only a run whose last line is `SIGNOFF PASS` is signed off. While any row or
part stands in `signoff/pending` the verdict is `SIGNOFF OPEN`.

- Main job: `make check` runs the tests, compiles the model, draws the core, runs
  `signoff run signoff/core.toml` (DRC, LVS, extraction and the core's own start-up row) and then
  `signoff run signoff/dublo.toml` whole on the extracted core, the model bench included.
- CI runs `.ci/run`, which installs numpy, scipy and pytest (and gnuplot where it is missing), runs
  `make check` and then `make datasheet` from that run, prints `signoff/pending` and fails on
  `SIGNOFF FAIL` or any failed step.

| Target | What it runs |
|---|---|
| `make typ` | whole circuit at tt, 27 C, VDDC = 0.7 V, code 16 |
| `make start CORNER=ss TEMP=0 VDDC=0.6` | the start-up bench at one corner (tt, ss or ff) |
| `make trim CORNER=ff TEMP=70` | the production trim on the simulated die, and the check of its code |
| `make sweep`, `make cases` | the 32-code sweep at every corner, and the test cases written from it |
| `make layout`, `make pex` | the drawn core, and both sign-off runs on it |
| `make margin`, `make early-kick`, `make gate-res`, `make settle`, `make crossings` | the runs kept in the Recorded runs note |
| `make osdi` | compiles `model/dublo.va` with OpenVAF |
| `make model CORNER=ss TEMP=0` | the model's fit and its agreement with the transistors at one corner |
| `make model-fits`, `make model-sweep`, `make trim-yield` | the records on the model: fits with mismatch, the 32-code sweep of the last sign-off run, the trim yield |
| `make datasheet` | `doc/datasheet.md` and its plots from the last sign-off run, made first if missing |

There is no synthesizable logic in DUBLO. The trim pins are static, the dividers are transistor
circuits and the production trim is Python on the tester, so the specification's logic checks
(self-checking bench, reset test, OpenROAD flow) have nothing to judge.

The Python code uses numpy and scipy, with pytest for the tests.
