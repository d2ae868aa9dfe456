# DUBLO

DUBLO is a trimmed 2.44 GHz LC oscillator hard macro for SKY130 that starts from a 0.6 V
harvester rail.

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of commit 8c62383 (2026-12-25,
34.7 min wall on 8 cores), unless the row says otherwise. In that run every whole-circuit bench
simulates all six blocks from their extracted netlists (capacitance only), and each drawn block's
own row simulates that block extracted with the other blocks as schematics. The corners are tt
(27 C, VDDC 0.7 V, VDDB 1.8 V), ss_cold (0 C, 0.6 V, 1.62 V, resistors and capacitors high) and
ff_hot (70 C, 0.9 V, 1.98 V, resistors and capacitors low).

| Row | Limit | Worst | Where | Range over corners | Netlist | Status |
|---|---|---|---|---|---|---|
| Start-up t90 at 0.6 V, code 31, 8 mismatch samples | at most 50 ns | 25.1 ns | ss_cold, sample 5 | 13.6 to 25.1 ns | six extracted blocks | met |
| Amplitude at 0.6 V, code 31 | at least 0.4 V | 0.975 V | ss_cold | 0.975 to 1.076 V | six extracted blocks | met |
| Frequency at code 16, tt | 2.38 to 2.50 GHz | 2.397 GHz | tt | | six extracted blocks | met |
| Error after trim | within 0.5% | -0.075% | tt | -0.075% to 0.068% | six extracted blocks | met |
| Untrimmed error at code 16 (reported) | | | | -2.98% to -0.63% | six extracted blocks | stretch |
| Largest trim step | at most 0.6% | 0.529% | ss_cold | 0.315% to 0.529% | six extracted blocks | met |
| Smallest trim step | at least 0.05% | 0.162% | ff_hot | 0.162% to 0.268% | six extracted blocks | met |
| Crossing code of 2.44 GHz | 1 to 30 | 8.25 | ss_cold | 8.25 to 12.95 | six extracted blocks | met |
| Pushing, 0.6 to 0.9 V, tt | at most 200 MHz/V | 20.2 MHz/V | tt | | six extracted blocks | met |
| Tank cycles per F8 cycle, code 0 | 7.99 to 8.01 | 8.0000 | | 8.0000 | six extracted blocks | met |
| Core power, tt | at most 1.4 mW | 1.306 mW | tt | | six extracted blocks | met |
| Total power, tt | at most 7.5 mW | 4.164 mW | tt | | six extracted blocks | met |
| Buffer loop phase margin | at least 45 deg | 63.8 deg | ss_cold | 63.8 to 87.3 deg | six extracted blocks | met |
| Buffer bias settling after the VDDB ramp | at most 100 ns | 2.4 ns | ss_cold | 0 to 2.4 ns | six extracted blocks | met |
| Phase noise at 1 MHz, Leeson estimate | at most -105 dBc/Hz | -124.6 dBc/Hz | ss_cold | -128.4 to -124.6 dBc/Hz | six extracted blocks | stretch, met |
| Oscillation at 0.5 V after a sag from 0.7 V, tt, code 31 | at least 0.1 V | 0.821 V | tt | | six extracted blocks | stretch, met |
| Model against transistors, codes 0, 16 and 31 | at most 1% | 0.60% | ff_hot | 0.23% to 0.60% | model against six extracted blocks | met |
| Drawn core alone, start-up t90 at 0.6 V (`signoff/core.toml`) | at most 50 ns | 24.1 ns | ss_cold | 13.6 to 24.1 ns | extracted core | met |
| Drawn buffer alone, phase margin (`signoff/buffer.toml`) | at least 45 deg | 63.8 deg | ss_cold | 63.8 to 87.3 deg | extracted buffer | met |
| Drawn divide-by-2 alone at 2.6 GHz (`make rows-div2`) | 1.99 to 2.01 | 1.99998 | tt, ff_hot | 1.99998 to 2.00000 | extracted divide-by-2 | met, stand-in |
| Drawn divide-by-4 alone at 1.3 GHz (`make rows-div4`) | 3.99 to 4.01 | 4.0000 | | 4.0000 | extracted divide-by-4 | met, stand-in |
| Core power through the drawn feed, tt (`signoff/feed.toml`) | at most 1.4 mW | 1.233 mW | tt | | extracted feed | met |
| Step from code 15 to 16 through the drawn drivers (`signoff/trim.toml`) | 0.05 to 0.6% | 0.310% | ss_cold | 0.175% to 0.310% | extracted trim drivers | met |

The project's own rows:

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| Start margin, t90 at 0.57 V, ss_cold | at most 50 ns | 73.6 ns | ss_cold | | unmet, pending |
| Start with VDDB absent (code 0), 0.6 V | at most 50 ns | 18.8 ns | ss_cold | 13.0 to 18.8 ns | met |
| Smallest amplitude after VDDB at 40 ns and code 31 at 60 ns | at least 0.4 V | 0.883 V | ss_cold | 0.883 to 1.058 V | met |
| Tank cycles per F8 cycle after that sequence | 7.99 to 8.01 | 7.9974 | ss_cold | 7.9974 to 8.0000 | met |
| Restart t90 after a burst ends and VDDC falls | at most 50 ns | 18.8 ns | ss_cold | 13.0 to 18.8 ns | met |
| Highest switch gate from the restart on | at most 0.3 V | 0.166 V | ss_cold | 0.057 to 0.166 V | met |
| Peak device voltage, codes 0 and 31, each corner's VDDC | at most 1.95 V | 1.834 V | ff_hot | 1.062 to 1.834 V | met |
| On-switch gate to channel, code 31 | at most 1.98 V | 1.738 V | ff_hot | 1.502 to 1.738 V | met |
| Tank cycles per F8 cycle, 8 mismatch samples, code 0 | 7.99 to 8.01 | 8.0002 | ss_cold | 7.9999 to 8.0002 | met |

Records outside CI (the Recorded runs note):

| Record | Result | Run |
|---|---|---|
| Temperature drift of a part trimmed at tt, 27 C (code 10) | -135.8 ppm/C; +0.30% at 0 C, -0.65% at 70 C | `make drift` on the six extracted blocks, the circuit of 8c62383 |
| 32-code sweep, model beside transistors | largest difference 0.42%, 0.23% and 0.61% (tt, ss_cold, ff_hot) | `make model-sweep` on the CI run above |
| Trim yield, 1000 model parts a corner | 100% within 0.5% at each corner, every part on one code (11, 8 and 14), worst -0.107%, +0.174% and +0.019% | `make model-fits`, `make trim-yield` on the six extracted blocks, the circuit of 8c62383 |
| Crossings of the ranges, every block's shortest bench | every row held at the four crossings | `make crossings` on the six extracted blocks, the circuit of 8c62383 |

The verdicts of that run are SIGNOFF PASS on `signoff/core.toml`, `signoff/buffer.toml`,
`signoff/feed.toml` and `signoff/trim.toml` (each with no DRC error in KLayout's deck or Magic's
full rules and a matched LVS), SIGNOFF OPEN on `signoff/div2.toml` and `signoff/div4.toml`, and
SIGNOFF OPEN on `signoff/dublo.toml`. Four items stay open in `signoff/pending`:

- `start_margin` is unmet after three recorded attempts (73.6 ns at 0.57 V on the six extracted
  blocks). The core power limit at tt bounds the feed resistor and the tank capacitance bounds the
  pair, while the binding start at 0.6 V is met at every corner with mismatch.
- `div2_ratio` and `div4_ratio` cannot be judged by `signoff run`, which refuses a row whose deck
  never uses VDDC unless the row gives a reason, and the locked rows give none (the dividers run on
  VDDB alone). `make rows-div2` and `make rows-div4` run the same rows on the extracted blocks one
  corner at a time, and CI fails if either misses.
- The model's first planted fault, `msb_switch_quarter_width`, reaches only 0.95% at ff_hot on the
  six extracted blocks against the 1% it must pass, and stays in as a listed miss. The fault
  `msb_switch_lsb_size` (the MSB switch at the LSB's size) moves the model row to 1.36% at ff_hot
  and is caught.

Every other planted fault was caught in the same run: `own_drain_coupling` (the core stops
oscillating), `off_bias_on_vddb` (2.67 V of device stress at ff_hot against 1.95 V), `msb_plate`
(LVS of the core) and `div2_slave_same_phase` (a ratio of 0.99 at tt against 1.99). The drawn gate
resistance of the pair (3.7 ohm a device) is in no netlist (Recorded runs, Gate resistance). The
phase-noise figure is an estimate from `.noise` at the operating point, not a periodic noise
analysis. The datasheet (`doc/datasheet.md`, `make datasheet`) gives every row with its minimum,
typical and maximum, the pins, the power-up sequence, the drift and the curves, from the same run.

## Design

DUBLO is a trimmed 2.44 GHz LC oscillator hard macro for SKY130. It starts from a 0.6 V harvester
rail (VDDC) before any regulator is up, and gives the carrier of a duty-cycled 2.4 GHz transmitter
on a battery-less tag. A tail-less cross-coupled nfet_01v8_lvt pair is fed through the centre tap of
a lumped 9 nH coil (Q = 10, off the macro). A 5-bit MIM bank trims the frequency, and buffers, a CML
divide-by-2 and a TSPC divide-by-4 on the regulated rail (VDDB) give the carrier and an f/8 test
output. Each of the six blocks is drawn by a short Magic script of its own, and every
whole-circuit bench runs on the six extracted netlists.

```
 VDDC 0.6 to 0.9 V
   |
 dublo_feed ........ 75 ohm feed resistor, 10.9 pF centre-tap decoupling
   |
   CT ---- coil centre tap (off-macro, 9 nH differential, Q = 10)
          +----+----+
   TP ----+---------+---- TN
   |  dublo_core ..... nfet_01v8_lvt pair, 5-bit MIM bank with its switches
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

Each block is drawn by its own Magic script in `layout/` from the kit's device generators, with the
matching it needs, and signed off alone in its own configuration (the CI run above).

| Block | Drawn size | Area | Extracted wiring | Configuration |
|---|---|---|---|---|
| dublo_core | 70.6 x 82.8 um | 5885 um2 | 401 fF | `signoff/core.toml`, PASS |
| dublo_feed | 68.9 x 104.5 um | 7246 um2 | 509 fF | `signoff/feed.toml`, PASS |
| dublo_buffer | 18.8 x 30.5 um | 576 um2 | 32 fF | `signoff/buffer.toml`, PASS |
| dublo_div2 | 19.7 x 42.9 um | 863 um2 | 89 fF | `signoff/div2.toml`, OPEN (tool row) |
| dublo_div4 | 16.6 x 8.9 um | 150 um2 | 28 fF | `signoff/div4.toml`, OPEN (tool row) |
| dublo_trim | 37.9 x 11.8 um | 449 um2 | 56 fF | `signoff/trim.toml`, PASS |

- dublo_core: the pair (38 fingers of 5 um a device, L = 0.3 um) runs along the top with a dummy at
  each end, the TP-side MIM units sit on the left and the TN-side units mirror them on the right,
  and each bit's switch and bias resistors lie on the centre line below. TP and TN leave at the top.
- dublo_feed: the two feed legs side by side, and six 30 x 30 um decoupling units with wide plates
  and via fields.
- dublo_buffer: the coupling MIM with its top plate on the high-impedance gate node, the feedback
  resistor as eight legs below the first two stages, and the four inverters in a row, the gate node
  kept short and away from the output and predriver.
- dublo_div2: master and slave latches drawn alike and mirrored about the centre line, all loads in
  one orientation, INP above and INN below the clock row, over a tail and bias block of four rows.
- dublo_div4: both flops and the output inverter in one row of columns, with one channel track a
  net.
- dublo_trim: five drivers in a row, each with its keeper and off-state bias inverter (the bias
  pfet in its own n-well on VDDC), and the channel divider as five equal legs.

The feed's wiring is almost all from CT to VSS around its MIM units, about 5% on top of the
decoupling. `make picture` draws `doc/<block>_layout.png` from each GDS.

| | |
|---|---|
| ![dublo_core](doc/dublo_core_layout.png) | ![dublo_feed](doc/dublo_feed_layout.png) |
| ![dublo_buffer](doc/dublo_buffer_layout.png) | ![dublo_div2](doc/dublo_div2_layout.png) |
| ![dublo_div4](doc/dublo_div4_layout.png) | ![dublo_trim](doc/dublo_trim_layout.png) |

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

- `make typ` draws the six blocks, then runs the whole circuit at tt, 27 C, VDDC = 0.7 V, code 16
  on their extracted netlists, and prints the frequency, amplitude, centre-tap voltage and power.
- `make test` makes a venv in `build/venv` with numpy, scipy and pytest, then runs the tests.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | the six leaf blocks, one hand-written SPICE subcircuit each |
| `src/` | the top level `dublo.spice` and the coil fixture `coil.spice` |
| `layout/` | one Magic script a block (`dublo_core.tcl` to `dublo_trim.tcl`) and `draw.tcl`, their few drawing helpers |
| `tb/` | ngspice testbenches, `fixture.spice` around the whole macro, and the record configurations |
| `dublo/` | production trim, F8 period measurement, Leeson estimate, sweep cases, the model's fit and bench, the drift bench, the records, the datasheet generator |
| `model/` | `dublo.va`, the Verilog-A model of the tank and pair |
| `signoff/` | `dublo.toml` for the macro, one configuration a drawn block, the locked limits, and `pending` |
| `tests/` | pytest tests, `cases/` (inputs written here), `faults/` (planted bugs) |
| `doc/` | datasheet, design review, design failures, recorded runs, the model note, the records (`records/`), the plots and the layout pictures |

## Tools and commands

The sign-off tool `signoff` is required and is not part of this repository, nor are ngspice, Magic,
netgen, KLayout, OpenVAF and gnuplot. Only a run whose last line is `SIGNOFF PASS` is signed off. While any row or
part stands in `signoff/pending` the verdict is `SIGNOFF OPEN`.

- Main job: `make check` runs the tests, compiles the model, draws the six blocks and runs
  `signoff run signoff/dublo.toml` whole on their extractions, the model bench included. Beside it,
  on two cores, it runs each drawn block's own configuration (DRC, LVS, extraction and the block's
  row) and `make rows-div2 rows-div4`, which stand in for the dividers' rows (`signoff/pending`).
- CI runs `.ci/run`, which installs numpy, scipy and pytest (and gnuplot where it is missing), runs
  `make check` and then `make datasheet` from that run, prints `signoff/pending` and fails on
  `SIGNOFF FAIL` or any failed step.

| Target | What it runs |
|---|---|
| `make typ` | whole circuit at tt, 27 C, VDDC = 0.7 V, code 16 |
| `make start CORNER=ss TEMP=0 VDDC=0.6` | the start-up bench at one corner (tt, ss or ff) |
| `make trim CORNER=ff TEMP=70` | the production trim on the simulated die, and the check of its code |
| `make sweep`, `make cases` | the 32-code sweep at every corner, and the test cases written from it |
| `make layout`, `make pex` | the six drawn blocks, and every sign-off run on them |
| `make rows-div2`, `make rows-div4` | each divider's row on its extracted block, one corner a run |
| `make picture` | `doc/<block>_layout.png` for every block, from its GDS |
| `make margin`, `make early-kick`, `make gate-res`, `make settle`, `make crossings` | the runs kept in the Recorded runs note |
| `make osdi` | compiles `model/dublo.va` with OpenVAF |
| `make model CORNER=ss TEMP=0` | the model's fit and its agreement with the transistors at one corner |
| `make model-fits`, `make model-sweep`, `make trim-yield` | the records on the model: fits with mismatch, the 32-code sweep of the last sign-off run, the trim yield |
| `make drift` | a part trimmed at tt and 27 C, its code run at 0 and 70 C, recorded in `doc/records/drift.csv` |
| `make datasheet` | `doc/datasheet.md` and its plots from the last sign-off runs, made first if missing |

There is no synthesizable logic in DUBLO. The trim pins are static, the dividers are transistor
circuits and the production trim is Python on the tester, so the specification's logic checks
(self-checking bench, reset test, OpenROAD flow) have nothing to judge.

The Python code uses numpy and scipy, with pytest for the tests.
