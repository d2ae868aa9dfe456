# DUBLO datasheet

DUBLO is a trimmed 2.44 GHz LC oscillator hard macro for SKY130. A tail-less cross-coupled nfet_01v8_lvt pair is fed through the centre tap of an external differential coil, and a 5-bit MIM bank with NMOS switches, driven by static trim pins, trims the frequency. An AC-coupled inverter buffer on each side gives the carrier on CLKP and CLKN, and a CML divide-by-2 and a TSPC divide-by-4 give F8 = f/8 for the tester. The core starts from a harvester rail, VDDC (0.6 to 0.9 V). The buffers and dividers use VDDB (1.62 to 1.98 V), which a regulator brings up later. The temperature range is 0 to 70 C. All six blocks are drawn.

## Block diagram

```
 VDDC ---- dublo_feed ---- CT ---------+
                                       |  coil, off the macro
                              TP ------+------ TN
                               |     dublo_core       |
                               |  pair and MIM bank   |  <-- TRIM0..TRIM4 (static, VDDB levels)
                               |                      |      through dublo_trim
                         dublo_buffer            dublo_buffer         (VDDB)
                               |                      |
                             CLKP ----+     +------- CLKN  ---> transmitter
                                      |     |
                                    dublo_div2                        (VDDB)
                                         |
                                   dublo_buffer (CML to CMOS)
                                         |
                                    dublo_div4                        (VDDB)
                                         |
                                         F8 = f/8 ---> tester
```

## Pins

| Pin | Direction | Domain | Level | Load in the benches |
|---|---|---|---|---|
| TP, TN | analog | VDDC | tank ends, swing about CT | the coil's ends |
| CT | analog | VDDC | coil centre tap, fed from VDDC through the macro's feed resistor | the coil's centre tap |
| TRIM0 to TRIM4 | input, static | VDDB | 0 or VDDB; TRIM4 is the MSB | driven through 1 kohm from a source at VDDB or 0 |
| CLKP, CLKN | output | VDDB | 0 to VDDB carrier at f, in phase with TP and TN | 20 fF and 20 fF (transmitter driver) |
| F8 | output | VDDB | 0 to VDDB at f/8 | 50 fF (test route) |
| VDDC | supply | VDDC | core rail, from the harvester | — |
| VDDB | supply | VDDB | buffer and divider rail, from the regulator | — |
| VSS | ground | both | 0 | — |

## Power-up sequence

1. VDDC comes up first. With VDDB absent every trim switch is off, so the bank sits at code 0 and the core starts on its own (`start_vddb_absent` below).
2. VDDB comes up, then the trim code is applied while the core runs (`sequence_amplitude` and `sequence_divider`).
3. When VDDB falls at the end of a burst, the gate keeper of each bit, gated from VDDC, pulls the switch gate to VSS, so the switches stay off and the next start is again at code 0 (`restart` and `restart_gate`).

## Electrical characteristics

Min and max are over the corners (and the mismatch samples where the row has them), and typ is the tt value, the mean of the tt samples for a sampled row. The corners are tt (process tt, VDDC 0.7 V, 27 C, VDDB 1.8 V); ss_cold (process ss, VDDC 0.6 V, 0 C, VDDB 1.62 V, resistors and capacitors high); ff_hot (process ff, VDDC 0.9 V, 70 C, VDDB 1.98 V, resistors and capacitors low). A row's VDDC setting, where it has one, replaces the corner's. Whole-circuit rows simulate the six drawn blocks from their extracted netlists. A drawn block's own row simulates that block extracted with the others as schematics.

| Figure | Min | Typ | Max | Unit | Limit | Measured at | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| **Frequency and trim** | | | | | | | | |
| Frequency at code 16 before trim (`typical`) | 2.3968 | 2.3968 | 2.3968 | GHz | at least 2.38, at most 2.5 | tt | six extracted blocks | met |
| Error from the target after the production trim (`trimmed`) | -0.0749 | -0.0749 | 0.0679 | % | at least -0.5, at most 0.5 | 3 corners | six extracted blocks | met |
| Untrimmed spread, error from the target at code 16 (`untrimmed`) | -2.9764 | -1.7688 | -0.6253 | % | no limit | 3 corners | six extracted blocks | reported, no limit (stretch) |
| Largest step between adjacent codes (`step`) | 0.31507 | 0.41162 | 0.52872 | % | at most 0.6 | 3 corners | six extracted blocks | met |
| Smallest step between adjacent codes (`monotonic`) | 0.16224 | 0.21535 | 0.2678 | % | at least 0.05 | 3 corners | six extracted blocks | met |
| Step from code 15 to 16, drawn trim drivers (`carry_step`) | 0.17548 | 0.23702 | 0.30953 | % | at least 0.05, at most 0.6 | 3 corners | extracted dublo_trim, other blocks schematic | met |
| Fractional code at which the sweep crosses the target (`range`) | 8.2472 | 9.8705 | 12.946 | code | at least 1, at most 30 | 3 corners | six extracted blocks | met |
| Pushing, largest magnitude of df/dVDDC at code 16 (`pushing`) | 20.189 | 20.189 | 20.189 | MHz/V | at most 200 | tt | six extracted blocks | met |
| **Start-up** | | | | | | | | |
| Start-up t90, code 31, mismatch samples (`startup`) | 13.594 | 16.104 | 25.094 | ns | at most 50 | 3 corners, 8 samples each, VDDC 0.6 V | six extracted blocks | met |
| Start-up t90 of the drawn core, code 31 (`core_startup`) | 13.563 | 15.751 | 24.144 | ns | at most 50 | 3 corners, VDDC 0.6 V | extracted dublo_core, other blocks schematic | met |
| Start-up t90 with VDDB absent (code 0) (`start_vddb_absent`) | 12.954 | 14.486 | 18.759 | ns | at most 50 | 3 corners, VDDC 0.6 V | six extracted blocks | met |
| Restart t90 after a burst ends and VDDC falls (`restart`) | 12.955 | 14.487 | 18.77 | ns | at most 50 | 3 corners, VDDC 0.6 V | six extracted blocks | met |
| Highest switch gate from the restart on (`restart_gate`) | 0.056609 | 0.057244 | 0.16636 | V | at most 0.3 | 3 corners, VDDC 0.6 V | six extracted blocks | met |
| Start margin, t90 below the 0.6 V start, code 31 (`start_margin`) | 73.648 | — | 73.648 | ns | at most 50 | ss_cold, VDDC 0.57 V | six extracted blocks | unmet |
| **Amplitude** | | | | | | | | |
| Differential peak tank amplitude, code 31 (`amplitude`) | 0.9748 | 1.0276 | 1.0762 | V | at least 0.4 | 3 corners, VDDC 0.6 V | six extracted blocks | met |
| Oscillation sustained at 0.5 V, differential peak (`sustain_0v5`) | 0.82116 | 0.82116 | 0.82116 | V | at least 0.1 | tt, VDDC 0.5 V | six extracted blocks | met (stretch) |
| **Power-up sequence** | | | | | | | | |
| Smallest amplitude after VDDB and the code come up (`sequence_amplitude`) | 0.88293 | 0.98016 | 1.0582 | V | at least 0.4 | 3 corners, VDDC 0.6 V | six extracted blocks | met |
| Tank cycles per F8 cycle after that sequence (`sequence_divider`) | 7.9974 | 7.9999 | 8 | — | at least 7.99, at most 8.01 | 3 corners, VDDC 0.6 V | six extracted blocks | met |
| **Power** | | | | | | | | |
| VDDC power (core) (`core_power`) | 1.3064 | 1.3064 | 1.3064 | mW | at most 1.4 | tt | six extracted blocks | met |
| VDDC power through the drawn feed, from the operating point (`core_power`) | 1.2327 | 1.2327 | 1.2327 | mW | at most 1.4 | tt | extracted dublo_feed, other blocks schematic | met |
| Total power, VDDC and VDDB (`total_power`) | 4.164 | 4.164 | 4.164 | mW | at most 7.5 | tt | six extracted blocks | met |
| **Phase noise** | | | | | | | | |
| Phase noise at 1 MHz offset, Leeson estimate (not a periodic noise analysis) (`phase_noise`) | -128.41 | -126.18 | -124.59 | dBc/Hz | at most -105 | 3 corners | six extracted blocks | met (stretch) |
| **Device stress** | | | | | | | | |
| Peak device voltage, codes 0 and 31 (`stress`) | 1.0619 | 1.3275 | 1.8339 | V | at most 1.95 | 3 corners | six extracted blocks | met |
| On-switch gate to channel, code 31 (`switch_drive`) | 1.5016 | 1.6531 | 1.7379 | V | at most 1.98 | 3 corners | six extracted blocks | met |
| **Divider** | | | | | | | | |
| Tank cycles per F8 cycle, code 0 (`divider`) | 8 | 8 | 8 | — | at least 7.99, at most 8.01 | 3 corners | six extracted blocks | met |
| Tank cycles per F8 cycle, code 0, mismatch samples (`divider_mismatch`) | 7.9999 | 8 | 8.0002 | — | at least 7.99, at most 8.01 | 3 corners, 8 samples each | six extracted blocks | met |
| Drawn divide-by-2 alone, input cycles per output cycle at 2.6 GHz (`div2_ratio`) | 2 | 2 | 2 | — | at least 1.99, at most 2.01 | 3 corners | extracted dublo_div2, other blocks schematic | met |
| Drawn divide-by-4 alone, input cycles per output cycle at 1.3 GHz (`div4_ratio`) | 4 | 4 | 4 | — | at least 3.99, at most 4.01 | 3 corners | extracted dublo_div4, other blocks schematic | met |
| **Buffer** | | | | | | | | |
| Buffer self-bias loop phase margin (`buffer_phase_margin`) | 63.849 | 76.747 | 87.279 | deg | at least 45 | 3 corners | six extracted blocks | met |
| Phase margin of the drawn buffer alone (`buffer_phase_margin`) | 63.849 | 76.747 | 87.279 | deg | at least 45 | 3 corners | extracted dublo_buffer, other blocks schematic | met |
| Buffer bias settling after the VDDB ramp (`buffer_bias_start`) | 0 | 0.65232 | 2.3664 | ns | at most 100 | 3 corners | six extracted blocks | met |
| **Model** | | | | | | | | |
| Verilog-A model against the transistors, largest frequency error (`model`) | 0.2251 | 0.4162 | 0.6026 | % | at most 1 | 3 corners | model against six extracted blocks | met |

Run: the CI run of commit 8c62383 (.ci/run on a clean clone, 2026-12-25). Verdicts of that run: `signoff/dublo.toml` SIGNOFF OPEN, `signoff/core.toml` SIGNOFF PASS, `signoff/buffer.toml` SIGNOFF PASS, `signoff/div2.toml` SIGNOFF OPEN, `signoff/div4.toml` SIGNOFF OPEN, `signoff/feed.toml` SIGNOFF PASS, `signoff/trim.toml` SIGNOFF PASS.

`start_margin` is unmet: 73.648 ns (ss_cold stop_ns=160 vdd=0.57) against at most 50.

What each row measures:

- `typical` (`signoff/dublo.toml`): Frequency of the whole circuit at mid-code 16 before trim, typical conditions
- `trimmed` (`signoff/dublo.toml`): Frequency error from 2.44 GHz at the code chosen by the production trim, checked on the whole circuit
- `untrimmed` (`signoff/dublo.toml`): Frequency error from 2.44 GHz at mid-code 16 before trim (the untrimmed spread)
- `step` (`signoff/dublo.toml`): Largest relative frequency step between adjacent trim codes, over all 31 steps
- `monotonic` (`signoff/dublo.toml`): Smallest relative frequency step between adjacent trim codes: every code lowers the frequency
- `carry_step` (`signoff/trim.toml`): Relative frequency step from trim code 15 to code 16, where every bit and its drawn driver changes state, whole circuit at each corner's VDDC: positive and at most one trim step
- `range` (`signoff/dublo.toml`): Fractional code at which the swept frequency crosses 2.44 GHz: at least one step inside the trim range
- `pushing` (`signoff/dublo.toml`): Largest magnitude of df/dVDDC over 0.6 to 0.9 V at mid-code
- `startup` (`signoff/dublo.toml`): Time from the start of the 10 ns VDDC ramp to 90% of final amplitude, 1 uA 1 ns kick into TP at the end of the ramp, VDDC = 0.6 V, VDDB on, trim code 31, fixed-seed mismatch
- `core_startup` (`signoff/core.toml`): Drawn core (pair and bank) with the coil, the feed and both tank buffers as its load: time from the start of the 10 ns VDDC ramp to 90% of final amplitude, 1 uA 1 ns kick into TP at the end of the ramp, VDDC = 0.6 V, every bit on (code 31)
- `start_vddb_absent` (`signoff/dublo.toml`): Start-up t90 from the start of the 10 ns VDDC ramp with VDDB held at 0 V, so every trim switch is off (code 0), 1 uA 1 ns kick into TP at the end of the ramp
- `restart` (`signoff/dublo.toml`): t90 from the start of the 10 ns restart ramp at 100 ns, 1 uA 1 ns kick into TP at its end. Before it, a burst at code 31 ends with VDDB and the trim pins falling at 50 ns and VDDC falling to 0 V at 70 ns
- `restart_gate` (`signoff/dublo.toml`): Highest trim-switch gate (G0 to G4) from the start of the restart ramp on. The limit is half the lowest threshold of the switches (nfet_01v8, l = 0.15, 0.61 V by 100 nA W/L at ff_hot), where the MSB switch with its channel at VSS passes under 0.1 uA at 0.1 V drain
- `start_margin` (`signoff/dublo.toml`): Start-up t90 at ss_cold with VDDC = 0.57 V, code 31, from the start of the 10 ns ramp, in a 160 ns run
- `amplitude` (`signoff/dublo.toml`): Differential peak tank amplitude in steady oscillation, VDDC = 0.6 V, VDDB on, trim code 31
- `sustain_0v5` (`signoff/dublo.toml`): Differential peak tank amplitude after 200 ns at VDDC = 0.5 V
- `sequence_amplitude` (`signoff/dublo.toml`): Smallest differential peak over the cycles after the code steps from 0 to 31 at 60 ns, with VDDC up from 0 ns and VDDB from 40 ns
- `sequence_divider` (`signoff/dublo.toml`): Tank cycles per F8 cycle over 8 F8 cycles from 65 ns, after VDDB comes up at 40 ns and the code steps from 0 to 31 at 60 ns
- `core_power` (`signoff/dublo.toml`): Core power from VDDC, averaged over whole cycles in steady oscillation
- `core_power` (`signoff/feed.toml`): Core power from VDDC through the drawn feed resistor and centre-tap decoupling, averaged over whole cycles in steady oscillation at mid-code 16
- `total_power` (`signoff/dublo.toml`): Power from VDDC and VDDB together, averaged over whole F8 cycles
- `phase_noise` (`signoff/dublo.toml`): Leeson estimate at 1 MHz offset from the pair's noise factor in .noise; an estimate, not a periodic noise analysis
- `stress` (`signoff/dublo.toml`): Peak |VDS|, |VGD| and |VGS| of the pair and of every off trim switch, and every switch's |VDS|, over the whole run at code 0 and at code 31, each corner's own VDDC
- `switch_drive` (`signoff/dublo.toml`): Gate-to-channel voltage of the on trim switches at code 31, each corner's own VDDC, held to the VDDB rail's own maximum
- `divider` (`signoff/dublo.toml`): Tank cycles per F8 cycle, whole circuit at trim code 0 (highest frequency)
- `divider_mismatch` (`signoff/dublo.toml`): Tank cycles per F8 cycle, whole circuit at trim code 0, fixed-seed mismatch
- `div2_ratio` (`signoff/div2.toml`): Input cycles per output cycle of the drawn CML divide-by-2, driven by a complementary rail-to-rail clock at 2.6 GHz, above the tank's highest frequency (code 0) at any corner
- `div4_ratio` (`signoff/div4.toml`): Input cycles per F8 cycle of the drawn TSPC divide-by-4, driven by a rail-to-rail clock at 1.3 GHz, half the divide-by-2's highest input
- `buffer_phase_margin` (`signoff/dublo.toml`): Phase margin of the self-biased buffer's resistive feedback loop
- `buffer_phase_margin` (`signoff/buffer.toml`): Phase margin of the drawn buffer's resistive self-bias loop, from its extracted netlist
- `buffer_bias_start` (`signoff/dublo.toml`): Time after the VDDB ramp for the buffer input bias to settle within 10% of its final value
- `model` (`signoff/dublo.toml`): Largest frequency error of the Verilog-A model against the transistors at trim codes 0, 16 and 31

## Temperature drift

A part trimmed at tt and 27 C (code 10) drifts by -135.8 ppm/C over the temperature range, because the pair's and the switches' capacitance, most of the tank, follows temperature while the kit's MIM does not. A part is trimmed once, so the error at the ends of the range adds to its trim error.

| Temperature (C) | Frequency (GHz) | Error from the target (%) |
|---|---|---|
| 0 | 2.4473 | 0.2996 |
| 27 | 2.4382 | -0.0749 |
| 70 | 2.4241 | -0.6502 |

Run: `make drift` on the six extracted blocks, recorded in `doc/records/drift.csv`.

## Curves

### Start-up

![Start-up at ss_cold and VDDC 0.6 V](datasheet_startup.png)

Tank voltage from the start of the VDDC ramp at ss_cold, 0 C, VDDC 0.6 V, code 31, no mismatch: t90 24.662 ns, amplitude 0.9748 V. Run: the CI run of commit 8c62383 (.ci/run on a clean clone, 2026-12-25), the start-up bench of the amplitude row.

### Frequency against trim code

![Frequency against trim code](datasheet_sweep.png)

Transistors (solid) from the sweep bench at each corner, and the model (dashed) from `doc/records/model_sweep.csv`, with the 2.44 GHz target. A higher code adds capacitance and lowers the frequency. Run: the CI run of commit 8c62383 (.ci/run on a clean clone, 2026-12-25), and the model sweep of its fit (`make model-sweep`).

| Corner | Netlist | Code 0 (GHz) | Code 31 (GHz) | Largest step (%) | Smallest step (%) | Crossing code |
|---|---|---|---|---|---|---|
| tt | transistors | 2.5278 | 2.3000 | 0.412 | 0.215 | 9.87 |
| tt | model | 2.5383 | 2.3054 | 0.424 | 0.208 | 10.71 |
| tt | model error (%) | +0.416 | +0.236 |  |  | largest 0.416 at code 0 |
| ss_cold | transistors | 2.5374 | 2.2478 | 0.529 | 0.268 | 8.25 |
| ss_cold | model | 2.5368 | 2.2529 | 0.522 | 0.261 | 8.33 |
| ss_cold | model error (%) | -0.025 | +0.226 |  |  | largest 0.226 at code 31 |
| ff_hot | transistors | 2.5224 | 2.3505 | 0.315 | 0.162 | 12.95 |
| ff_hot | model | 2.5377 | 2.3494 | 0.346 | 0.163 | 14.03 |
| ff_hot | model error (%) | +0.605 | -0.046 |  |  | largest 0.605 at code 0 |

### Pushing

![Frequency against VDDC](datasheet_pushing.png)

Frequency against VDDC at tt, code 16, from the pushing bench. Run: the CI run of commit 8c62383 (.ci/run on a clean clone, 2026-12-25).

### Trim yield

![Codes chosen by the production trim](datasheet_trim_yield.png)

Codes that the production trim chose for the model parts at each corner. Run: `make model-fits` (the fit at each corner with 8 fixed-seed mismatch samples) and `make trim-yield` (the production trim on 1000 model parts a corner), recorded in `doc/records/`. No part missed.

| Corner | Parts | Passed | Yield (%) | Worst error (%) |
|---|---|---|---|---|
| tt | 1000 | 1000 | 100.00 | -0.1074 |
| ss_cold | 1000 | 1000 | 100.00 | +0.1738 |
| ff_hot | 1000 | 1000 | 100.00 | +0.0189 |

## Drawn blocks

Each block is drawn by its own Magic script from the kit's device generators (`layout/`), and signed off alone in its own configuration: DRC in KLayout's deck and Magic's full rules, LVS by netgen, and its one row on the extracted netlist.

| Block | Contents | Area (um2) | Wiring (fF) | Configuration | Verdict |
|---|---|---|---|---|---|
| dublo_core | cross-coupled pair and 5-bit MIM bank with its switches and bias resistors | 5885 | 400.89 | `signoff/core.toml` | SIGNOFF PASS |
| dublo_buffer | AC-coupled self-biased inverter buffer, three instances | 576.02 | 31.955 | `signoff/buffer.toml` | SIGNOFF PASS |
| dublo_div2 | resistive-load CML master-slave divide-by-2 with its tail bias | 862.94 | 88.859 | `signoff/div2.toml` | SIGNOFF OPEN |
| dublo_div4 | two TSPC divide-by-2 flops and the F8 driver | 149.98 | 28.137 | `signoff/div4.toml` | SIGNOFF OPEN |
| dublo_feed | feed resistor and centre-tap decoupling | 7245.6 | 509.04 | `signoff/feed.toml` | SIGNOFF PASS |
| dublo_trim | five bit drivers with gate keepers and off-state bias, and the channel divider | 448.64 | 55.645 | `signoff/trim.toml` | SIGNOFF PASS |

Run: the CI run of commit 8c62383 (.ci/run on a clean clone, 2026-12-25). Area and wiring capacitance are from each configuration's LVS and extraction.

![dublo_core](dublo_core_layout.png)

![dublo_buffer](dublo_buffer_layout.png)

![dublo_div2](dublo_div2_layout.png)

![dublo_div4](dublo_div4_layout.png)

![dublo_feed](dublo_feed_layout.png)

![dublo_trim](dublo_trim_layout.png)

Pictures drawn from the GDS by `make picture`.

## The coil

The macro expects a 9 nH differential coil of Q 10 at 2.44 GHz (13.8 ohm in series in total), its centre tap on CT, outside the macro. The bench fixture `src/coil.spice` models it as two halves with coupling k = 0.5. The frequency scales as 1/sqrt(L C), so another inductance moves every frequency above by sqrt(9 nH / L) before trim. The start-up and amplitude figures assume a Q of at least 10.

## Production trim

The tester measures F8 at code 16 and predicts the code that lands on 2.44 GHz from f proportional to 1/sqrt(C), with C rising linearly with the code. It then measures one code each way and walks on one code at a time while the error falls, keeping the code of least error (`dublo/trim.py`).

## Logic

DUBLO has no synthesizable logic (static trim pins, transistor dividers, the trim runs on the tester), so there is no logic bench, no Icarus reset test and no OpenROAD flow.

## Open items

From `signoff/pending`:

- `dublo:spec:start_margin`: unmet after three recorded attempts (Recorded runs, Start margin): t90 at ss_cold, 0.57 V, code 31 is 73.6 ns on the six extracted blocks against 50 ns (67.2 ns with the core alone drawn; the drawn buffers and the tank routes load the tank more). The core power limit at tt bounds the feed resistor and the tank capacitance bounds the pair, and the drawn gate resistance (3.7 ohm a device, in no netlist) adds more at this supply. Forward body bias of the pair is the lever found (design review, U3), not built. The binding start at 0.6 V is met.
- `dublo:faults:msb_switch_quarter_width`: missed on the six extracted blocks: the MSB switch at a quarter of its width moves model.error_pct from 0.60% to 0.95% at ff_hot, under the 1% it must pass (0.49% at tt, 0.17% at ss_cold; the CI run of 8c62383). It stays in as a listed miss. msb_switch_lsb_size, the MSB switch at the LSB's size, is the model's caught fault (1.36% at ff_hot).
- `div2:spec:div2_ratio`: tool: signoff refuses the locked row because tb/div2.sp never uses {vdd}, and the divider has no VDDC to use it for (it runs on VDDB alone). signoff asks for a reason in the row, and the row is locked. The lock needs a reason on the row. Standing in: `make rows-div2`, which runs the same row on the extracted block one corner at a time and stops on a miss; make check runs it, and the planted fault of signoff/div2.toml is judged by it.
- `div4:spec:div4_ratio`: tool: signoff refuses the locked row because tb/div4.sp never uses {vdd}, and the divider has no VDDC to use it for (it runs on VDDB alone). signoff asks for a reason in the row, and the row is locked. The lock needs a reason on the row. Standing in: `make rows-div4`, which runs the same row on the extracted block one corner at a time and stops on a miss; make check runs it.

---

Generated by `make datasheet` (`python3 -m dublo.datasheet`) from the files named above.
