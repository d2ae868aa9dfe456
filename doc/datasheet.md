# DUBLO datasheet

DUBLO is a trimmed 2.44 GHz LC oscillator hard macro for SKY130. A tail-less cross-coupled nfet_01v8_lvt pair is fed through the centre tap of an external differential coil, and a 5-bit MIM bank with NMOS switches, driven by static trim pins, trims the frequency. An AC-coupled inverter buffer on each side gives the carrier on CLKP and CLKN, and a CML divide-by-2 and a TSPC divide-by-4 give F8 = f/8 for the tester. The core starts from a harvester rail, VDDC (0.6 to 0.9 V); the buffers and dividers use VDDB (1.62 to 1.98 V), which a regulator brings up later. The temperature range is 0 to 70 C.

## Block diagram

```
 VDDC ---- feed resistor ---- CT ------+
                                       |  coil, off the macro
                              TP ------+------ TN
                               |  cross-coupled pair  |
                               |  5-bit MIM trim bank |  <-- TRIM0..TRIM4 (static, VDDB levels)
                               |  (drawn core)        |      through the trim drivers
                               |                      |
                         AC-coupled              AC-coupled
                         inverter buffer         inverter buffer      (VDDB)
                               |                      |
                             CLKP ----+     +------- CLKN  ---> transmitter
                                      |     |
                                  CML divide-by-2                     (VDDB)
                                         |
                                  CML to CMOS buffer
                                         |
                                  TSPC divide-by-4                    (VDDB)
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

Min and max are over the corners (and the mismatch samples where the row has them); typ is the tt value, the mean of the tt samples for a sampled row. The corners are tt (process tt, VDDC 0.7 V, 27 C, VDDB 1.8 V); ss_cold (process ss, VDDC 0.6 V, 0 C, VDDB 1.62 V, resistors and capacitors high); ff_hot (process ff, VDDC 0.9 V, 70 C, VDDB 1.98 V, resistors and capacitors low). A row's VDDC setting, where it has one, replaces the corner's. The netlist column says what the row simulates: "extracted core" is the drawn core from its extracted netlist with the other blocks from their schematics, "schematic" is a block bench on the block's schematic, "model" is the Verilog-A model.

| Figure | Min | Typ | Max | Unit | Limit | Measured at | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| **Frequency and trim** | | | | | | | | |
| Frequency at code 16 before trim (`typical`) | 2.4121 | 2.4121 | 2.4121 | GHz | at least 2.38, at most 2.5 | tt | extracted core | met |
| Error from the target after the production trim (`trimmed`) | -0.1863 | 0.0021 | 0.0433 | % | at least -0.5, at most 0.5 | 3 corners | extracted core | met |
| Untrimmed spread, error from the target at code 16 (`untrimmed`) | -2.396 | -1.1425 | 0.0433 | % | no limit | 3 corners | extracted core | reported, no limit (stretch) |
| Largest step between adjacent codes (`step`) | 0.31999 | 0.41787 | 0.53569 | % | at most 0.6 | 3 corners | extracted core | met |
| Smallest step between adjacent codes (`monotonic`) | 0.16434 | 0.21802 | 0.27088 | % | at least 0.05 | 3 corners | extracted core | met |
| Fractional code at which the sweep crosses the target (`range`) | 9.6673 | 12.109 | 16.118 | code | at least 1, at most 30 | 3 corners | extracted core | met |
| Pushing, largest magnitude of df/dVDDC at code 16 (`pushing`) | 23.832 | 23.832 | 23.832 | MHz/V | at most 200 | tt | extracted core | met |
| **Start-up** | | | | | | | | |
| Start-up t90, code 31, mismatch samples (`startup`) | 13.563 | 15.753 | 24.574 | ns | at most 50 | 3 corners, 8 samples each, VDDC 0.6 V | extracted core | met |
| Start-up t90 of the drawn core alone (`signoff/core.toml`), code 31 (`core_startup`) | 13.563 | 15.751 | 24.144 | ns | at most 50 | 3 corners, VDDC 0.6 V | extracted core | met |
| Start-up t90 with VDDB absent (code 0) (`start_vddb_absent`) | 12.931 | 14.453 | 18.699 | ns | at most 50 | 3 corners, VDDC 0.6 V | extracted core | met |
| Restart t90 after a burst ends and VDDC falls (`restart`) | 12.932 | 14.454 | 18.709 | ns | at most 50 | 3 corners, VDDC 0.6 V | extracted core | met |
| Highest switch gate from the restart on (`restart_gate`) | 0.055821 | 0.056397 | 0.16794 | V | at most 0.3 | 3 corners, VDDC 0.6 V | extracted core | met |
| Start margin, t90 below the 0.6 V start, code 31 (`start_margin`) | 67.186 | — | 67.186 | ns | at most 50 | ss_cold, VDDC 0.57 V | extracted core | unmet |
| **Amplitude** | | | | | | | | |
| Differential peak tank amplitude, code 31 (`amplitude`) | 0.98077 | 1.0321 | 1.0792 | V | at least 0.4 | 3 corners, VDDC 0.6 V | extracted core | met |
| Oscillation sustained at 0.5 V, differential peak (`sustain_0v5`) | 0.82592 | 0.82592 | 0.82592 | V | at least 0.1 | tt, VDDC 0.5 V | extracted core | met (stretch) |
| **Power-up sequence** | | | | | | | | |
| Smallest amplitude after VDDB and the code come up (`sequence_amplitude`) | 0.88039 | 0.98821 | 1.0652 | V | at least 0.4 | 3 corners, VDDC 0.6 V | extracted core | met |
| Tank cycles per F8 cycle after that sequence (`sequence_divider`) | 7.9986 | 7.9999 | 8 | — | at least 7.99, at most 8.01 | 3 corners, VDDC 0.6 V | extracted core | met |
| **Power** | | | | | | | | |
| VDDC power (core) (`core_power`) | 1.299 | 1.299 | 1.299 | mW | at most 1.4 | tt | extracted core | met |
| VDDB power, computed: total minus core at tt (`vddb_power`) | 2.5618 | 2.5618 | 2.5618 | mW | none (computed) | tt | extracted core | computed |
| Total power, VDDC and VDDB (`total_power`) | 3.8607 | 3.8607 | 3.8607 | mW | at most 7.5 | tt | extracted core | met |
| **Phase noise** | | | | | | | | |
| Phase noise at 1 MHz offset, Leeson estimate (not a periodic noise analysis) (`phase_noise`) | -128.36 | -126.14 | -124.57 | dBc/Hz | at most -105 | 3 corners | extracted core | met (stretch) |
| **Device stress** | | | | | | | | |
| Peak device voltage, codes 0 and 31 (`stress`) | 1.0668 | 1.3319 | 1.8372 | V | at most 1.95 | 3 corners | extracted core | met |
| On-switch gate to channel, code 31 (`switch_drive`) | 1.4979 | 1.6488 | 1.7316 | V | at most 1.98 | 3 corners | extracted core | met |
| **Divider** | | | | | | | | |
| Tank cycles per F8 cycle, code 0 (`divider`) | 8 | 8 | 8.0001 | — | at least 7.99, at most 8.01 | 3 corners | extracted core | met |
| Tank cycles per F8 cycle, code 0, mismatch samples (`divider_mismatch`) | 8 | 8 | 8.0001 | — | at least 7.99, at most 8.01 | 3 corners, 8 samples each | extracted core | met |
| **Buffer** | | | | | | | | |
| Buffer self-bias loop phase margin (`buffer_phase_margin`) | 69.822 | 81.404 | 89.903 | deg | at least 45 | 3 corners | schematic | met |
| Buffer bias settling after the VDDB ramp (`buffer_bias_start`) | 0 | 0.16621 | 1.7936 | ns | at most 100 | 3 corners | schematic | met |
| **Model** | | | | | | | | |
| Verilog-A model against the transistors, largest frequency error (`model`) | 0.2199 | 0.4662 | 0.7823 | % | at most 1 | 3 corners | model | met |

Run: CI run of commit 05825f8 (.ci/run on a clean clone, 2026-12-25). Verdicts of that run: `signoff/dublo.toml` SIGNOFF OPEN, `signoff/core.toml` SIGNOFF PASS.

`start_margin` is unmet: 67.186 ns (ss_cold, VDDC 0.57 V) against at most 50 ns.

What each row measures:

- `typical`: Frequency of the whole circuit at mid-code 16 before trim, typical conditions
- `trimmed`: Frequency error from 2.44 GHz at the code chosen by the production trim, checked on the whole circuit
- `untrimmed`: Frequency error from 2.44 GHz at mid-code 16 before trim (the untrimmed spread)
- `step`: Largest relative frequency step between adjacent trim codes, over all 31 steps
- `monotonic`: Smallest relative frequency step between adjacent trim codes: every code lowers the frequency
- `range`: Fractional code at which the swept frequency crosses 2.44 GHz: at least one step inside the trim range
- `pushing`: Largest magnitude of df/dVDDC over 0.6 to 0.9 V at mid-code
- `startup`: Time from the start of the 10 ns VDDC ramp to 90% of final amplitude, 1 uA 1 ns kick into TP at the end of the ramp, VDDC = 0.6 V, VDDB on, trim code 31, fixed-seed mismatch
- `core_startup`: Drawn core (pair and bank) with the coil, the feed and both tank buffers as its load: time from the start of the 10 ns VDDC ramp to 90% of final amplitude, 1 uA 1 ns kick into TP at the end of the ramp, VDDC = 0.6 V, every bit on (code 31)
- `start_vddb_absent`: Start-up t90 from the start of the 10 ns VDDC ramp with VDDB held at 0 V, so every trim switch is off (code 0), 1 uA 1 ns kick into TP at the end of the ramp
- `restart`: t90 from the start of the 10 ns restart ramp at 100 ns, 1 uA 1 ns kick into TP at its end. Before it, a burst at code 31 ends with VDDB and the trim pins falling at 50 ns and VDDC falling to 0 V at 70 ns
- `restart_gate`: Highest trim-switch gate (G0 to G4) from the start of the restart ramp on. The limit is half the lowest threshold of the switches (nfet_01v8, l = 0.15, 0.61 V by 100 nA W/L at ff_hot), where the MSB switch with its channel at VSS passes under 0.1 uA at 0.1 V drain
- `start_margin`: Start-up t90 at ss_cold with VDDC = 0.57 V, code 31, from the start of the 10 ns ramp
- `amplitude`: Differential peak tank amplitude in steady oscillation, VDDC = 0.6 V, VDDB on, trim code 31
- `sustain_0v5`: Differential peak tank amplitude after 200 ns at VDDC = 0.5 V
- `sequence_amplitude`: Smallest differential peak over the cycles after the code steps from 0 to 31 at 60 ns, with VDDC up from 0 ns and VDDB from 40 ns
- `sequence_divider`: Tank cycles per F8 cycle over 8 F8 cycles from 65 ns, after VDDB comes up at 40 ns and the code steps from 0 to 31 at 60 ns
- `core_power`: Core power from VDDC, averaged over whole cycles in steady oscillation
- `vddb_power`: VDDB power at tt: total_power minus core_power, computed here, not a measured row
- `total_power`: Power from VDDC and VDDB together, averaged over whole F8 cycles
- `phase_noise`: Leeson estimate at 1 MHz offset from the pair's noise factor in .noise; an estimate, not a periodic noise analysis
- `stress`: Peak |VDS|, |VGD| and |VGS| of the pair and of every off trim switch, and every switch's |VDS|, over the whole run at code 0 and at code 31, each corner's own VDDC
- `switch_drive`: Gate-to-channel voltage of the on trim switches at code 31, each corner's own VDDC, held to the VDDB rail's own maximum
- `divider`: Tank cycles per F8 cycle, whole circuit at trim code 0 (highest frequency)
- `divider_mismatch`: Tank cycles per F8 cycle, whole circuit at trim code 0, fixed-seed mismatch
- `buffer_phase_margin`: Phase margin of the self-biased buffer's resistive feedback loop
- `buffer_bias_start`: Time after the VDDB ramp for the buffer input bias to settle within 10% of its final value
- `model`: Largest frequency error of the Verilog-A model against the transistors at trim codes 0, 16 and 31

## Curves

### Start-up

![Start-up at ss_cold and VDDC 0.6 V](datasheet_startup.png)

Tank voltage from the start of the VDDC ramp at ss_cold, 0 C, VDDC 0.6 V, code 31, no mismatch: t90 24.144 ns, amplitude 0.98077 V. Run: `make start CORNER=ss TEMP=0 VDDC=0.6` (`build/signoff/dublo.sim.startup/spec/startup/ss_cold_temp_0.0_vdd_0.6`); table run: CI run of commit 05825f8 (.ci/run on a clean clone, 2026-12-25).

### Frequency against trim code

![Frequency against trim code](datasheet_sweep.png)

Transistors (solid) from the sweep bench at each corner, model (dashed) from `doc/records/model_sweep.csv`, with the 2.44 GHz target. A higher code adds capacitance and lowers the frequency. Run: CI run of commit 05825f8 (.ci/run on a clean clone, 2026-12-25), and the model sweep of its fit (`make model-sweep`).

| Corner | Netlist | Code 0 (GHz) | Code 31 (GHz) | Largest step (%) | Smallest step (%) | Crossing code |
|---|---|---|---|---|---|---|
| tt | transistors | 2.5461 | 2.3134 | 0.418 | 0.218 | 12.11 |
| tt | model | 2.5579 | 2.3204 | 0.430 | 0.210 | 13.05 |
| tt | model error (%) | +0.466 | +0.304 |  |  | largest 0.466 at code 0 |
| ss_cold | transistors | 2.5548 | 2.2600 | 0.536 | 0.271 | 9.67 |
| ss_cold | model | 2.5537 | 2.2650 | 0.529 | 0.263 | 9.76 |
| ss_cold | model error (%) | -0.043 | +0.221 |  |  | largest 0.221 at code 31 |
| ff_hot | transistors | 2.5412 | 2.3650 | 0.320 | 0.164 | 16.12 |
| ff_hot | model | 2.5611 | 2.3683 | 0.352 | 0.166 | 17.34 |
| ff_hot | model error (%) | +0.785 | +0.137 |  |  | largest 0.785 at code 0 |

### Pushing

![Frequency against VDDC](datasheet_pushing.png)

Frequency against VDDC at tt, code 16, from the pushing bench (supplies read from `tb/pushing.sp`). Run: CI run of commit 05825f8 (.ci/run on a clean clone, 2026-12-25).

### Trim yield

![Codes chosen by the production trim](datasheet_trim_yield.png)

Codes that the production trim chose for the model parts at each corner, from `doc/records/trim_yield_codes.csv`; the yield per corner is from `doc/records/trim_yield.csv`. Run: `make model-fits` (the fit at each corner with 8 fixed-seed mismatch samples) and `make trim-yield` (the production trim on 1000 model parts a corner); the Recorded runs note says what was sampled. No part missed (`doc/records/trim_yield_failures.csv` is empty).

| Corner | Parts | Passed | Yield (%) | Worst error (%) |
|---|---|---|---|---|
| tt | 1000 | 1000 | 100 | 0.0287 |
| ss_cold | 1000 | 1000 | 100 | -0.1131 |
| ff_hot | 1000 | 1000 | 100 | 0.1115 |

### Core layout

![Drawn core](dublo_core_layout.png)

The drawn core (pair and trim bank), drawn from the GDS by `make picture`.

## The coil

The macro expects a 9 nH differential coil of Q 10 at 2.44 GHz (13.8 ohm in series in total), its centre tap on CT, outside the macro. The bench fixture `src/coil.spice` models it as two halves with coupling k = 0.5. The frequency scales as 1/sqrt(L C), so another inductance moves every frequency above by sqrt(9 nH / L) before trim; the start-up and amplitude figures assume a Q of at least 10.

## Production trim

The tester measures F8 at code 16 and predicts the code that lands on 2.44 GHz from f proportional to 1/sqrt(C), with C rising linearly with the code. It then measures one code each way and walks on one code at a time while the error falls, keeping the code of least error (`dublo/trim.py`).

## Logic

DUBLO has no synthesizable logic (static trim pins, transistor dividers, the trim runs on the tester), so there is no logic bench, no Icarus reset test and no OpenROAD flow.

## Open items

From `signoff/pending`:

- `dublo:spec:start_margin`: unmet after three recorded attempts (Recorded runs, Start margin): t90 at ss_cold, 0.57 V, code 31 is 67 ns on the extracted core against 50 ns. The core power limit at tt bounds the feed resistor and the tank capacitance bounds the pair, and the drawn gate resistance (3.7 ohm a device, in no netlist) adds more at this supply. The binding start at 0.6 V is met.

---

This file is generated by `make datasheet` (`python3 -m dublo.datasheet`) from the files named above and is not to be edited by hand.
