# DUBLO

DUBLO is a trimmed 2.44 GHz LC oscillator hard macro for SKY130 that starts from a 0.6 V
harvester rail. While the regulated rail VDDB is absent, which is when every start in the tag
happens, the pair's body is forward biased (the start-boost mode), so the start keeps margin below
the rail.

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of commit 146c770 (2026-12-27,
78.6 min wall on 8 cores, over the 45 min budget: Recorded runs, CI time), which also made the
datasheet, unless the row says otherwise. In that run every whole-circuit bench ran at a 4 ps step
but `typ` and the trim, whose rows are absolute frequencies, and the phase-noise bench, at 2 ps. Every whole-circuit bench
simulates the assembled macro, extracted whole with its routes (capacitance only), and each drawn
block's own row simulates that block extracted with the other blocks as schematics and the route
estimates of `tb/routes.spice`. The corners are tt (27 C, VDDC 0.7 V, VDDB 1.8 V), ss_cold (0 C,
0.6 V, 1.62 V, resistors and capacitors high) and ff_hot (70 C, 0.9 V, 1.98 V, resistors and
capacitors low).

| Row | Limit | Worst | Where | Range over corners | Netlist | Status |
|---|---|---|---|---|---|---|
| Start-up t90 at 0.6 V, code 31, 8 mismatch samples | at most 50 ns | 25.1 ns | ss_cold, sample 1 | 13.6 to 25.1 ns | extracted macro | met |
| Amplitude at 0.6 V, code 31 | at least 0.4 V | 0.980 V | ss_cold | 0.980 to 1.081 V | extracted macro | met |
| Frequency at code 16, tt | 2.38 to 2.50 GHz | 2.391 GHz | tt | | extracted macro | met |
| Error after trim, 3 corners, each trimmed at its own VDDC and temperature | within 0.5% | -0.178% | ss_cold | -0.178% to -0.035% | extracted macro | met |
| Untrimmed error at code 16 (reported) | | | | -3.17% to -0.92% | extracted macro | stretch |
| Largest trim step | at most 0.6% | 0.525% | ss_cold | 0.316% to 0.525% | extracted macro | met |
| Smallest trim step | at least 0.05% | 0.163% | ff_hot | 0.163% to 0.271% | extracted macro | met |
| Crossing code of 2.44 GHz | 1 to 30 | 7.70 | ss_cold | 7.70 to 11.57 | extracted macro | met |
| Pushing, 0.6 to 0.9 V, tt | at most 200 MHz/V | 29.2 MHz/V | tt | | extracted macro | met |
| Tank cycles per F8 cycle, code 0 | 7.99 to 8.01 | 8.0000 | | 8.0000 | extracted macro | met |
| Core power, tt | at most 1.4 mW | 1.314 mW | tt | | extracted macro | met |
| Total power, tt | at most 7.5 mW | 5.274 mW | tt | | extracted macro | met |
| Buffer loop phase margin | at least 45 deg | 65.2 deg | ss_cold | 65.2 to 87.2 deg | extracted buffer alone | met |
| Buffer bias settling after the VDDB ramp | at most 100 ns | 2.4 ns | ss_cold | 0 to 2.4 ns | extracted buffer alone | met |
| Phase noise at 1 MHz, Leeson estimate | at most -105 dBc/Hz | -124.6 dBc/Hz | ss_cold | -128.4 to -124.6 dBc/Hz | extracted macro | stretch, met |
| Oscillation at 0.5 V after a sag from 0.7 V, tt, code 31 | at least 0.1 V | 0.825 V | tt | | extracted macro | stretch, met |
| Model against transistors, codes 0, 16 and 31 | at most 1% | 0.54% | ff_hot | 0.17% to 0.54% | model against the extracted macro | met |
| Start-up of the assembled macro at 0.6 V, code 31 (`signoff/macro.toml`) | at most 50 ns | 25.1 ns | ss_cold | 13.6 to 25.1 ns | extracted macro | met |
| Drawn core alone, start-up t90 at 0.6 V (`signoff/core.toml`) | at most 50 ns | 24.6 ns | ss_cold | 13.6 to 24.6 ns | extracted core | met |
| Drawn buffer alone, phase margin (`signoff/buffer.toml`) | at least 45 deg | 65.2 deg | ss_cold | 65.2 to 87.2 deg | extracted buffer | met |
| Drawn divide-by-2 alone at 2.6 GHz (`signoff/div2.toml`) | 1.99 to 2.01 | 2.0000 | | 2.0000 | extracted divide-by-2 | met |
| Drawn divide-by-4 alone at 1.3 GHz (`signoff/div4.toml`) | 3.99 to 4.01 | 4.0000 | | 4.0000 | extracted divide-by-4 | met |
| Core power through the drawn feed, tt (`signoff/feed.toml`) | at most 1.4 mW | 1.239 mW | tt | | extracted feed | met |
| Step from code 15 to 16 through the drawn drivers (`signoff/trim.toml`) | 0.05 to 0.6% | 0.303% | ss_cold | 0.176% to 0.303% | extracted trim drivers | met |

The project's own rows, on the extracted macro:

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| Start margin, t90 at 0.57 V, ss_cold, VDDB up | at most 50 ns | 75.0 ns | ss_cold | | unmet, pending |
| Boosted start, VDDB absent (code 0), 0.55 V, from the 10 ns ramp | at most 50 ns | 18.1 ns | ss_cold | 13.4 to 18.1 ns | met |
| Boosted start, VDDB absent, 0.55 V, from the operating point | at most 50 ns | 6.9 ns | ss_cold | 3.0 to 6.9 ns | met |
| Peak device voltage, VDDB absent, BODY forward biased, each corner's VDDC | at most 1.95 V | 1.837 V | ff_hot | 1.075 to 1.837 V | met |
| Start with VDDB absent (code 0), 0.6 V | at most 50 ns | 14.2 ns | ss_cold | 12.6 to 14.2 ns | met |
| Smallest amplitude after VDDB at 40 ns and code 31 at 60 ns | at least 0.4 V | 0.890 V | ss_cold | 0.890 to 1.066 V | met |
| Tank cycles per F8 cycle after that sequence | 7.99 to 8.01 | 7.9988 | ss_cold | 7.9988 to 8.0000 | met |
| Restart t90 after a burst ends and VDDC falls | at most 50 ns | 15.4 ns | ss_cold | 12.6 to 15.4 ns | met |
| Highest switch gate from the restart on | at most 0.3 V | 0.165 V | ss_cold | 0.056 to 0.165 V | met |
| Peak device voltage, codes 0 and 31, each corner's VDDC | at most 1.95 V | 1.834 V | ff_hot | 1.069 to 1.834 V | met |
| On-switch gate to channel, code 31 | at most 1.98 V | 1.729 V | ff_hot | 1.499 to 1.729 V | met |
| Tank cycles per F8 cycle, 8 mismatch samples, code 0 | 7.99 to 8.01 | 7.9998 | ff_hot, sample 5 | 7.9998 to 8.0001 | met |

Records outside CI (the Recorded runs note):

| Record | Result | Run |
|---|---|---|
| Lowest boosted start supply (VDDB absent, from the 10 ns ramp) | 0.48 V at tt, 0.52 V at ss_cold (0.50 V takes 75.2 ns; the aim was 0.50 V), 0.42 V at ff_hot; with the drawn gate resistance 0.48, 0.52 and 0.44 V | `make boost-margin` on the circuit of 917d502 |
| Lowest VDDC through the power-up sequence (VDDB at 40 ns, code 31 at 60 ns) | 0.48 V at tt, 0.52 V at ss_cold, 0.44 V at ff_hot, each the lowest boosted start done by 40 ns | `make hold` on the circuit of 917d502 |
| BODY and the currents of its network and of the vertical npn | BODY 0.27 to 0.31 V in DC at 0.55 V (0.33 to 0.35 V at each corner's own VDDC, 0.330 V at ff_hot and 0.9 V); network 2.1 to 2.8 uA at 0.55 V and 5.65 uA at ff_hot, 0.9 V; vertical npn at most 2.8 nA of collector and 0.3 nA of base current | `make boost-body` on the CI run of 3183723 (2 ps benches) |
| Routes of the macro | TP 7.33 fF, TN 7.48 fF (0.16 fF apart), CT 34.3 fF, each carrier 42 fF | `make routes` on the layout of 917d502 |
| Supply drop, pins to the blocks' rails | at most 3.6 mV on VSS, 4.0 mV on VDDB and 1.5 mV on VDDC over the corners | computed by hand from the drawn straps of a710b47, the kit's resistances and the core and buffer currents of single-corner runs; not redone for the start-boost network, which draws at most a few uA from VDDC |
| Temperature drift of a part trimmed at tt, 27 C (code 10) | -135.6 ppm/C; +0.30% at 0 C, -0.65% at 70 C | `make drift` on the extracted macro, the circuit of a710b47 (before the start-boost mode; not rerun) |
| Crossings of the ranges, every block's shortest bench | every row held at the four crossings | `make crossings` on the extracted macro and blocks, the circuit of a710b47 (not rerun) |
| 32-code sweep, model beside transistors | largest difference 0.409%, 0.175% and 0.555% (tt, ss_cold, ff_hot) | `make model-sweep` on the CI run above |
| Trim yield, 1000 model parts a corner | 100% within 0.5% at each corner, every part on one code (11, 8 and 14) | `make model-fits`, `make trim-yield` on the six extracted blocks, the circuit of 8c62383 (not rerun) |

The verdicts of that run are SIGNOFF PASS on `signoff/macro.toml` (the assembled macro: no DRC
error in KLayout's deck or Magic's full rules, a matched LVS, the LEF check passed and
`lef/dublo.lef` equal to the built one), on `signoff/core.toml`, `buffer.toml`, `div2.toml`,
`div4.toml`, `feed.toml` and `trim.toml` (each with a clean DRC and a matched LVS), and SIGNOFF
OPEN on `signoff/dublo.toml`. Two items stay open in `signoff/pending`:

- `start_margin` is unmet after three recorded attempts (75.0 ns at 0.57 V with VDDB up, the
  normal mode). The core power limit at tt bounds the feed resistor and the tank capacitance bounds
  the pair. Every start in the tag happens with VDDB absent, where the start-boost mode starts at
  0.55 V in 18.1 ns at ss_cold (`boost_start`).
- The model's first planted fault, `msb_switch_quarter_width`, moves the model row only to 0.88%
  at ff_hot on the extracted macro, under the 1% it must pass, and stays in as a listed miss. The fault `msb_switch_lsb_size` (the MSB
  switch at the LSB's size) moves the model row to 1.32% at ff_hot and is caught.

Every other planted fault was caught in the same run: `own_drain_coupling` (the core stops
oscillating), `off_bias_on_vddb` (2.66 V of device stress at ff_hot against 1.95 V), `msb_plate`
(LVS of the core), `trim_pins_crossed` (LVS of the macro), `div2_slave_same_phase` (a ratio of
0.99 at tt against 1.99) and `pwell_taps_on_vss` (the pair's p-well taps on VSS: the boosted start
at 0.55 V gives no start at ss_cold within its 80 ns run). The drawn gate resistance of the pair
(3.7 ohm a device) is in no netlist (Recorded runs, Gate resistance), nor is the vertical npn of
the pair's sources, p-well and deep n-well, booked by hand (Recorded runs, Start-boost mode). The
phase-noise figure is an estimate from `.noise` at the operating point, not a periodic noise
analysis. The datasheet (`doc/datasheet.md`, `make datasheet`) gives every row with its minimum,
typical and maximum, the pins with their positions, the modes, the power-up sequence with BODY,
the drift and the curves, from the same run.

## The macro

![dublo](doc/dublo_layout.png)

The macro is 120.95 um wide and 272.17 um high (0.0329 mm2, `make layout` on the circuit of the CI
run above), drawn by `layout/dublo.tcl` from the six block layouts. The pin positions below are
read from `lef/dublo.lef` of that run. The coil edge is the top: TP, CT and TN on metal 5, the core centred under them
and a tank buffer on each side, mirrored about the core's centre line, each fed straight from its
tank spine. Below the core sit the trim drivers, upside down so that one metal 2 track a gate and a
channel line joins them to the core, then the feed, whose top plate takes CT on an 8 um metal 5
strap down the centre line, and the divider row: the divide-by-2 on the centre line, fed by CLKP
and CLKN of one length and layer, with the converter and the divide-by-4 towards F8. The
transmitter's edge is the bottom, where the carriers, F8 and the supplies are pinned. VSS and VDDB
run on metal 5 straps down both sides and VDDC on a metal 4 strap across the macro, sized for under
5 mV of drop.

| Pin | Direction | Edge | Layer | Centre along the edge (um from the lower-left corner) | Level |
|---|---|---|---|---|---|
| TP | analog | top | met5 | 33.77 | the coil's end |
| CT | analog | top | met5 | 60.48 | the coil's centre tap |
| TN | analog | top | met5 | 87.19 | the coil's other end |
| TRIM0 to TRIM4 | input, static | left | met2 | 157.96 to 154.76, 0.8 apart | 0 or VDDB; TRIM4 is the MSB |
| CLKP | output | bottom | met3 | 0.55 | 0 to VDDB carrier at f, TP buffered without inversion and delayed by the buffer by a large, corner-dependent part of a cycle |
| CLKN | output | bottom | met3 | 120.40 | 0 to VDDB carrier at f, TN buffered the same way; the complement of CLKP |
| F8 | output | bottom | met3 | 109.95 | 0 to VDDB at f/8 |
| VDDC | supply | left and right | met4 | 151.56 on both | 0.6 to 0.9 V core rail |
| VDDB | supply | bottom | met5 | 11.90 | 1.62 to 1.98 V buffer and divider rail |
| VSS | ground | bottom | met5 | 4.15 | |

VDDC comes up first. With VDDB absent every trim switch is off (code 0), the pair's body is forward
biased and the core starts on its own, then VDDB and the code can be applied while the core runs.
VDDB empties the body through its own nfet, so every trimmed and transmitted figure is the normal
mode's. When VDDB falls at the end of a burst, a keeper per bit pulls the switch gates to VSS and
the body is biased again for the next start. There is no mode pin.

| VDDB | Mode | Pair body (BODY) | Used for |
|---|---|---|---|
| absent | start boost | forward biased, about 0.26 to 0.34 V, by a divider from VDDC with two LVT clamps and two lift MIMs | every start and restart |
| up | normal | VSS, through an nfet gated by VDDB | the trimmed transmit state and every locked row |

A chip team takes these views:

| View | File | Made by |
|---|---|---|
| Layout | `build/layout/dublo.gds` | `make layout` |
| Abstract | `lef/dublo.lef` | Magic's `lef write` in `make layout`, copied by `make lef`, held equal by `signoff/macro.toml` |
| Schematic for LVS | `src/dublo.spice` with `cells/*.spice` | hand-written |
| Extracted netlist | `build/extracted/dublo.spice` | `signoff extract signoff/macro.toml dublo` |
| Behavioural model | `model/dublo.va` | hand-written, fitted by `make model` |
| Datasheet | `doc/datasheet.md` | `make datasheet` |

## Design

DUBLO is a trimmed 2.44 GHz LC oscillator hard macro for SKY130. It starts from a 0.6 V harvester
rail (VDDC) before any regulator is up, and gives the carrier of a duty-cycled 2.4 GHz transmitter
on a battery-less tag. A tail-less cross-coupled nfet_01v8_lvt pair is fed through the centre tap of
a lumped 9 nH coil (Q = 10, off the macro). A 5-bit MIM bank trims the frequency, and buffers, a CML
divide-by-2 and a TSPC divide-by-4 on the regulated rail (VDDB) give the carrier and an f/8 test
output. Each of the six blocks is drawn by a short Magic script of its own, `layout/dublo.tcl`
assembles them, and every whole-circuit bench runs on the whole extracted macro.

```
 VDDC 0.6 to 0.9 V
   |
 dublo_feed ........ 75 ohm feed resistor, 10.9 pF centre-tap decoupling
   |
   CT ---- coil centre tap (off-macro, 9 nH differential, Q = 10)
          +----+----+
   TP ----+---------+---- TN
   |  dublo_core ..... nfet_01v8_lvt pair in its own p-well (BODY) in a deep n-well, 5-bit MIM bank
   |                   with its switches, and the start-boost network that biases BODY while VDDB is absent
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
matching it needs, and signed off alone in its own configuration. The sizes are from `make layout`
and the areas, wiring and verdicts from the CI run above.

| Block | Drawn size | Area | Extracted wiring | Configuration |
|---|---|---|---|---|
| dublo_core | 73.7 x 84.8 um | 6291 um2 | 687 fF | `signoff/core.toml`, PASS |
| dublo_feed | 68.9 x 104.5 um | 7246 um2 | 509 fF | `signoff/feed.toml`, PASS |
| dublo_buffer | 21.0 x 30.9 um | 652 um2 | 39 fF | `signoff/buffer.toml`, PASS |
| dublo_div2 | 19.7 x 42.9 um | 863 um2 | 89 fF | `signoff/div2.toml`, PASS |
| dublo_div4 | 16.6 x 8.9 um | 150 um2 | 28 fF | `signoff/div4.toml`, PASS |
| dublo_trim | 37.9 x 11.8 um | 449 um2 | 56 fF | `signoff/trim.toml`, PASS |
| dublo, the macro | 121.0 x 272.2 um | 32919 um2 | 1810 fF | `signoff/macro.toml`, PASS |

- dublo_core: the pair (38 fingers of 5 um a device, L = 0.3 um) runs along the top with a dummy at
  each end, in a p-well of its own (BODY) with a tap ring, inside a deep n-well whose n-well ring
  is on VDDC. The TP-side MIM units sit on the left and the TN-side units mirror them on the right,
  and each bit's switch and bias resistors lie on the centre line below. TP and TN leave at the
  top. The start-boost network sits outside the ring on both sides: a BODY clamp each side, mirror
  images, the divider's legs below them (VDDC to BODY on the left, BODY to VSS on the right, 112
  and 154 um, so not mirror images), a lift MIM over each leg, and the 30 um BODY switch on the
  right only, where VDDB comes in.
- dublo_feed: the two feed legs side by side, and six 30 x 30 um decoupling units with wide plates
  and via fields.
- dublo_buffer: the coupling MIM with its top plate on the high-impedance gate node, the feedback
  resistor as eight legs below the first two stages, and the four inverters in a row, the gate node
  kept short and away from the output and predriver. The predriver and output driver are sized for
  the 69 fF that each carrier output sees in the assembled macro.
- dublo_div2: master and slave latches drawn alike and mirrored about the centre line, all loads in
  one orientation, INP above and INN below the clock row, over a tail and bias block of four rows.
- dublo_div4: both flops and the output inverter in one row of columns, with one channel track a
  net.
- dublo_trim: five drivers in a row, each with its keeper and off-state bias inverter (the bias
  pfet in its own n-well on VDDC), and the channel divider as five equal legs.

The feed's wiring is almost all from CT to VSS around its MIM units, about 5% on top of the
decoupling. `make picture` draws `doc/<cell>_layout.png` from each GDS, the macro's among them.

| | |
|---|---|
| ![dublo_core](doc/dublo_core_layout.png) | ![dublo_feed](doc/dublo_feed_layout.png) |
| ![dublo_buffer](doc/dublo_buffer_layout.png) | ![dublo_div2](doc/dublo_div2_layout.png) |
| ![dublo_div4](doc/dublo_div4_layout.png) | ![dublo_trim](doc/dublo_trim_layout.png) |

## Getting started

Two commands, from a clone on a machine with the tools below:

- `make typ` draws the six blocks and the macro, then runs the whole circuit at tt, 27 C,
  VDDC = 0.7 V, code 16 on the extracted macro, and prints the frequency, amplitude, centre-tap
  voltage and power.
- `make test` makes a venv in `build/venv` with numpy, scipy and pytest, then runs the tests.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | the six leaf blocks, one hand-written SPICE subcircuit each |
| `src/` | the top level `dublo.spice`, the macro's schematic for LVS, and the coil fixture `coil.spice` |
| `layout/` | one Magic script a block (`dublo_core.tcl` to `dublo_trim.tcl`), `dublo.tcl` that assembles them, and `draw.tcl`, their few drawing helpers |
| `lef/` | `dublo.lef`, the macro's abstract as Magic writes it |
| `tb/` | ngspice testbenches, `fixture.spice` around the whole macro, `routes.spice` with the route estimates of the block benches, and the record configurations |
| `dublo/` | production trim, F8 period measurement, Leeson estimate, sweep cases, the model's fit and bench, the drift bench, the records, the datasheet generator |
| `model/` | `dublo.va`, the Verilog-A model of the tank and pair |
| `signoff/` | `dublo.toml` for the benches of the macro, `macro.toml` for its layout and LEF, one configuration a drawn block, the locked limits, and `pending` |
| `tests/` | pytest tests, `cases/` (inputs written here), `faults/` (planted bugs) |
| `doc/` | datasheet, design review, design failures, recorded runs, the model note, the records (`records/`), the plots and the layout pictures |

## Tools and commands

The sign-off tool `signoff` is required and is not part of this repository, nor are ngspice, Magic,
netgen, KLayout, OpenVAF and gnuplot. Only a run whose last line is `SIGNOFF PASS` is signed off. While any row or
part stands in `signoff/pending` the verdict is `SIGNOFF OPEN`.

- Main job: `make check` runs the tests, compiles the model, draws the six blocks and the macro,
  and runs `signoff run signoff/dublo.toml` whole on the extracted macro, the model bench included.
  Once its rows are done, beside its planted faults and on three cores, it runs `signoff/macro.toml`
  (DRC, LVS, extraction, the LEF check and the macro's row) and each drawn block's own
  configuration.
- CI runs `.ci/run`, which installs numpy, scipy and pytest (and gnuplot where it is missing), runs
  `make check` and then `make datasheet` from that run, prints `signoff/pending` and fails on
  `SIGNOFF FAIL` or any failed step.

| Target | What it runs |
|---|---|
| `make typ` | whole circuit at tt, 27 C, VDDC = 0.7 V, code 16 |
| `make start CORNER=ss TEMP=0 VDDC=0.6` | the start-up bench at one corner (tt, ss or ff) |
| `make trim CORNER=ff TEMP=70` | the production trim on the simulated die, and the check of its code |
| `make sweep`, `make cases` | the 32-code sweep at every corner, and the test cases written from it |
| `make layout`, `make pex` | the six drawn blocks and the macro with its LEF, and every sign-off run on them |
| `make lef` | copies the macro's LEF from `build/layout` to `lef/dublo.lef` |
| `make picture` | `doc/<cell>_layout.png` for every block and the macro, from its GDS |
| `make routes` | the macro and each block extracted, and each route's capacitance into `doc/records/routes.csv` |
| `make boost-margin` | the boosted start (VDDB absent) from 0.40 to 0.55 V at every corner, with and without the drawn gate resistance, into `doc/records/boost_margin.csv` |
| `make hold` | the power-up sequence from 0.40 to 0.60 V at every corner, into `doc/records/hold.csv` |
| `make boost-body` | BODY, its network's current and the vertical npn's, booked from the kit's models at the levels of the last sign-off run, into `doc/records/boost_body.csv` |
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
