# DUBLO datasheet

DUBLO is a trimmed 2.44 GHz LC oscillator hard macro for SKY130. A tail-less cross-coupled nfet_01v8_lvt pair is fed through the centre tap of an external differential coil, and a 5-bit MIM bank with NMOS switches, driven by static trim pins, trims the frequency. An AC-coupled inverter buffer on each side gives the carrier on CLKP and CLKN, and a CML divide-by-2 and a TSPC divide-by-4 give F8 = f/8 for the tester. The core starts from a harvester rail, VDDC (0.6 to 0.9 V). The buffers and dividers use VDDB (1.62 to 1.98 V), which a regulator brings up later. The temperature range is 0 to 70 C. The six blocks are drawn and assembled into one macro, `dublo`. While VDDB is absent the pair's body is forward biased (the start-boost mode), so every start in the tag, before the regulator is up, has margin below the rail.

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
| CLKP, CLKN | output | VDDB | 0 to VDDB carrier at f: CLKP is TP (CLKN is TN) buffered without inversion and delayed by the buffer by a large, corner-dependent part of a cycle; CLKN is the complement of CLKP | 20 fF and 20 fF (transmitter driver) |
| F8 | output | VDDB | 0 to VDDB at f/8 | 50 fF (test route) |
| VDDC | supply | VDDC | core rail, from the harvester | — |
| VDDB | supply | VDDB | buffer and divider rail, from the regulator | — |
| VSS | ground | both | 0 | — |

## Outline and pins

The macro is 120.950 um wide and 272.170 um high, 0.032919 mm2, as its LEF `lef/dublo.lef` gives it. Each pin is placed by the edge of the outline that it touches and the centre of its shape along that edge, in um from the lower-left corner (x on the top and bottom edges, y on the left and right). A pin that touches two edges, such as a strap across the macro or a pin in a corner, is given on each.

| Pin | Edge | Layer | Centre along the edge (um) |
|---|---|---|---|
| TP | top | met5 | 33.765 |
| TN | top | met5 | 87.185 |
| CT | top | met5 | 60.475 |
| TRIM0 | left | met2 | 157.960 |
| TRIM1 | left | met2 | 157.160 |
| TRIM2 | left | met2 | 156.360 |
| TRIM3 | left | met2 | 155.560 |
| TRIM4 | left | met2 | 154.760 |
| CLKP | bottom | met3 | 0.550 |
| CLKN | bottom | met3 | 120.400 |
| F8 | bottom | met3 | 109.945 |
| VDDC | left and right | met4 | 151.560 on the left, 151.560 on the right |
| VDDB | bottom | met5 | 11.900 |
| VSS | bottom and left | met5 | 4.150 on the bottom, 0.920 on the left |

## Modes

The pair sits in a p-well of its own (BODY) inside a deep n-well whose ring is on VDDC. VDDB alone sets the mode: there is no mode pin.

| VDDB | Mode | Pair body (BODY) | Used for | Rows |
|---|---|---|---|---|
| absent | start boost | forward biased by a divider from VDDC (0.58 of it) with two LVT clamps and two lift MIMs from VDDC, about 0.26 to 0.34 V | every start and restart, before the regulator is up; no carrier leaves the macro | `boost_start`, `boost_start_slow`, `boost_stress`, `start_vddb_absent`, `restart` |
| up | normal | VSS, through an nfet gated by VDDB | the trimmed transmit state | every other row |

The figures of BODY, the network's current and the booked current of the vertical npn (the pair's sources, the p-well and the deep n-well, which no extracted netlist holds) are in the records (Start-boost mode).

## Power-up sequence

1. VDDC comes up first. With VDDB absent every trim switch is off, so the bank sits at code 0, the pair's body is forward biased and the core starts on its own (`start_vddb_absent` at 0.6 V, `boost_start` at 0.55 V below).
2. VDDB comes up. Its nfet empties BODY within a few nanoseconds, and the core runs in the normal mode. Then the trim code is applied while the core runs (`sequence_amplitude` and `sequence_divider`). With VDDB at 40 ns and the code at 60 ns, the lowest VDDC that keeps 0.4 V of amplitude through both steps is 0.48 V at tt, 0.52 V at ss_cold, 0.44 V at ff_hot (`make hold`, `doc/records/hold_summary.csv`): the boosted start must be done before VDDB comes up. Below it the transmitter waits for the rail.
3. When VDDB falls at the end of a burst, the gate keeper of each bit, gated from VDDC, pulls the switch gate to VSS, so the switches stay off and the next start is again at code 0 (`restart` and `restart_gate`). BODY rises again through its network, which only raises the amplitude.

## Electrical characteristics

Min and max are over the corners (and the mismatch samples where the row has them), and typ is the tt value, the mean of the tt samples for a sampled row. The corners are tt (process tt, VDDC 0.7 V, 27 C, VDDB 1.8 V); ss_cold (process ss, VDDC 0.6 V, 0 C, VDDB 1.62 V, resistors and capacitors high); ff_hot (process ff, VDDC 0.9 V, 70 C, VDDB 1.98 V, resistors and capacitors low). A row's VDDC setting, where it has one, replaces the corner's. Whole-circuit rows simulate the extracted macro, the six drawn blocks assembled and extracted whole with their routes. A drawn block's own row simulates that block extracted with the others as schematics.

| Figure | Min | Typ | Max | Unit | Limit | Measured at | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| **Frequency and trim** | | | | | | | | |
| Frequency at code 16 before trim (`typical`) | 2.3905 | 2.3905 | 2.3905 | GHz | at least 2.38, at most 2.5 | tt | the extracted macro | met |
| Error from the target after the production trim (`trimmed`) | -0.1777 | -0.0351 | -0.0351 | % | at least -0.5, at most 0.5 | 3 corners, each trimmed at its own VDDC and temperature | the extracted macro | met |
| Untrimmed spread, error from the target at code 16 (`untrimmed`) | -3.1697 | -2.0271 | -0.9183 | % | no limit | 3 corners | the extracted macro | reported, no limit (stretch) |
| Largest step between adjacent codes (`step`) | 0.31585 | 0.41148 | 0.52527 | % | at most 0.6 | 3 corners | the extracted macro | met |
| Smallest step between adjacent codes (`monotonic`) | 0.16298 | 0.21752 | 0.27078 | % | at least 0.05 | 3 corners | the extracted macro | met |
| Step from code 15 to 16, drawn trim drivers (`carry_step`) | 0.17622 | 0.23513 | 0.30315 | % | at least 0.05, at most 0.6 | 3 corners | extracted dublo_trim, other blocks schematic | met |
| Fractional code at which the sweep crosses the target (`range`) | 7.7032 | 8.932 | 11.567 | code | at least 1, at most 30 | 3 corners | the extracted macro | met |
| Pushing, largest magnitude of df/dVDDC at code 16 (`pushing`) | 29.205 | 29.205 | 29.205 | MHz/V | at most 200 | tt | the extracted macro | met |
| **Start-up** | | | | | | | | |
| Start-up t90, code 31, mismatch samples (`startup`) | 13.603 | 16.166 | 25.115 | ns | at most 50 | 3 corners, 8 samples each, VDDC 0.6 V | the extracted macro | met |
| Start-up t90 of the drawn core, code 31 (`core_startup`) | 13.591 | 16.204 | 24.645 | ns | at most 50 | 3 corners, VDDC 0.6 V | extracted dublo_core, other blocks schematic | met |
| Start-up t90 of the assembled macro, code 31 (`macro_startup`) | 13.606 | 16.217 | 25.115 | ns | at most 50 | 3 corners, VDDC 0.6 V | the extracted macro | met |
| Start-up t90 with VDDB absent (code 0) (`start_vddb_absent`) | 12.635 | 13.016 | 14.192 | ns | at most 50 | 3 corners, VDDC 0.6 V | the extracted macro | met |
| Restart t90 after a burst ends and VDDC falls (`restart`) | 12.613 | 13.381 | 15.351 | ns | at most 50 | 3 corners, VDDC 0.6 V | the extracted macro | met |
| Highest switch gate from the restart on (`restart_gate`) | 0.056263 | 0.056263 | 0.16485 | V | at most 0.3 | 3 corners, VDDC 0.6 V | the extracted macro | met |
| Start margin, t90 below the 0.6 V start, code 31 (`start_margin`) | 75.037 | — | 75.037 | ns | at most 50 | ss_cold, VDDC 0.57 V | the extracted macro | unmet |
| **Start-boost mode** | | | | | | | | |
| Start-up t90 with VDDB absent at 0.55 V, from the 10 ns ramp (`boost_start`) | 13.375 | 14.545 | 18.097 | ns | at most 50 | 3 corners, VDDC 0.55 V | the extracted macro | met |
| Start-up t90 with VDDB absent at 0.55 V, from the operating point (`boost_start_slow`) | 2.9833 | 4.1486 | 6.9099 | ns | at most 50 | 3 corners, VDDC 0.55 V | the extracted macro | met |
| Peak device voltage with VDDB absent, BODY forward biased (`boost_stress`) | 1.0751 | 1.336 | 1.8374 | V | at most 1.95 | 3 corners | the extracted macro | met |
| **Amplitude** | | | | | | | | |
| Differential peak tank amplitude, code 31 (`amplitude`) | 0.98031 | 1.0326 | 1.0807 | V | at least 0.4 | 3 corners, VDDC 0.6 V | the extracted macro | met |
| Oscillation sustained at 0.5 V, differential peak (`sustain_0v5`) | 0.82515 | 0.82515 | 0.82515 | V | at least 0.1 | tt, VDDC 0.5 V | the extracted macro | met (stretch) |
| **Power-up sequence** | | | | | | | | |
| Smallest amplitude after VDDB and the code come up (`sequence_amplitude`) | 0.89025 | 0.99521 | 1.0656 | V | at least 0.4 | 3 corners, VDDC 0.6 V | the extracted macro | met |
| Tank cycles per F8 cycle after that sequence (`sequence_divider`) | 7.9988 | 7.9998 | 8 | — | at least 7.99, at most 8.01 | 3 corners, VDDC 0.6 V | the extracted macro | met |
| **Power** | | | | | | | | |
| VDDC power (core) (`core_power`) | 1.3136 | 1.3136 | 1.3136 | mW | at most 1.4 | tt | the extracted macro | met |
| VDDC power through the drawn feed, from the operating point (`core_power`) | 1.2394 | 1.2394 | 1.2394 | mW | at most 1.4 | tt | extracted dublo_feed, other blocks schematic | met |
| Total power, VDDC and VDDB (`total_power`) | 5.2743 | 5.2743 | 5.2743 | mW | at most 7.5 | tt | the extracted macro | met |
| **Phase noise** | | | | | | | | |
| Phase noise at 1 MHz offset, Leeson estimate (not a periodic noise analysis) (`phase_noise`) | -128.42 | -126.21 | -124.64 | dBc/Hz | at most -105 | 3 corners | the extracted macro | met (stretch) |
| **Device stress** | | | | | | | | |
| Peak device voltage, codes 0 and 31 (`stress`) | 1.0689 | 1.3304 | 1.8337 | V | at most 1.95 | 3 corners | the extracted macro | met |
| On-switch gate to channel, code 31 (`switch_drive`) | 1.4992 | 1.6488 | 1.7293 | V | at most 1.98 | 3 corners | the extracted macro | met |
| **Divider** | | | | | | | | |
| Tank cycles per F8 cycle, code 0 (`divider`) | 8 | 8 | 8 | — | at least 7.99, at most 8.01 | 3 corners | the extracted macro | met |
| Tank cycles per F8 cycle, code 0, mismatch samples (`divider_mismatch`) | 7.9998 | 8 | 8.0001 | — | at least 7.99, at most 8.01 | 3 corners, 8 samples each | the extracted macro | met |
| Drawn divide-by-2 alone, input cycles per output cycle at 2.6 GHz (`div2_ratio`) | 2 | 2 | 2 | — | at least 1.99, at most 2.01 | 3 corners | extracted dublo_div2, other blocks schematic | met |
| Drawn divide-by-4 alone, input cycles per output cycle at 1.3 GHz (`div4_ratio`) | 4 | 4 | 4 | — | at least 3.99, at most 4.01 | 3 corners | extracted dublo_div4, other blocks schematic | met |
| **Buffer** | | | | | | | | |
| Buffer self-bias loop phase margin (`buffer_phase_margin`) | 65.245 | 77.414 | 87.227 | deg | at least 45 | 3 corners | extracted dublo_buffer alone | met |
| Phase margin of the drawn buffer alone (`buffer_phase_margin`) | 65.245 | 77.414 | 87.227 | deg | at least 45 | 3 corners | extracted dublo_buffer, other blocks schematic | met |
| Buffer bias settling after the VDDB ramp (`buffer_bias_start`) | 0 | 0.65476 | 2.3693 | ns | at most 100 | 3 corners | extracted dublo_buffer alone | met |
| **Model** | | | | | | | | |
| Verilog-A model against the transistors, largest frequency error (`model`) | 0.1737 | 0.4046 | 0.5375 | % | at most 1 | 3 corners | model against the extracted macro | met |

Run: the CI run of commit 146c770 (.ci/run on a clean clone, 2026-12-27). Verdicts of that run: `signoff/dublo.toml` SIGNOFF OPEN, `signoff/core.toml` SIGNOFF PASS, `signoff/buffer.toml` SIGNOFF PASS, `signoff/div2.toml` SIGNOFF PASS, `signoff/div4.toml` SIGNOFF PASS, `signoff/feed.toml` SIGNOFF PASS, `signoff/trim.toml` SIGNOFF PASS, `signoff/macro.toml` SIGNOFF PASS.

`start_margin` is unmet: 75.037 ns (ss_cold stop_ns=160 vdd=0.57) against at most 50.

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
- `macro_startup` (`signoff/macro.toml`): The assembled macro, extracted whole with its routes between the blocks and the coil on its pins: time from the start of the 10 ns VDDC ramp to 90% of final amplitude, 1 uA 1 ns kick into TP at the end of the ramp, VDDC = 0.6 V, every bit on (code 31), the pair's body at VSS
- `start_vddb_absent` (`signoff/dublo.toml`): Start-up t90 from the start of the 10 ns VDDC ramp with VDDB held at 0 V, so every trim switch is off (code 0), 1 uA 1 ns kick into TP at the end of the ramp
- `restart` (`signoff/dublo.toml`): t90 from the start of the 10 ns restart ramp at 100 ns, 1 uA 1 ns kick into TP at its end. Before it, a burst at code 31 ends with VDDB and the trim pins falling at 50 ns and VDDC falling to 0 V at 70 ns
- `restart_gate` (`signoff/dublo.toml`): Highest trim-switch gate (G0 to G4) from the start of the restart ramp on. The limit is half the lowest threshold of the switches (nfet_01v8, l = 0.15, 0.61 V by 100 nA W/L at ff_hot), where the MSB switch with its channel at VSS passes under 0.1 uA at 0.1 V drain
- `start_margin` (`signoff/dublo.toml`): Start-up t90 at ss_cold with VDDC = 0.57 V, code 31, from the start of the 10 ns ramp, in a 160 ns run
- `boost_start` (`signoff/dublo.toml`): Start-up t90 with VDDB absent (code 0) at VDDC = 0.55 V, from the start of the 10 ns ramp, 1 uA 1 ns kick into TP at its end
- `boost_start_slow` (`signoff/dublo.toml`): Start-up t90 with VDDB absent (code 0) at VDDC = 0.55 V from the operating point, a rail too slow to lift BODY through the deep n-well or the lift MIMs, 1 uA 1 ns kick into TP when the run starts, counted from the kick
- `boost_stress` (`signoff/dublo.toml`): Peak |VDS|, |VGD| and |VGS| of the pair and of every trim switch (all off) with VDDB absent and BODY forward biased, from the operating point, each corner's own VDDC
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

A part trimmed at tt and 27 C (code 10) drifts by -135.6 ppm/C over the temperature range, because the pair's and the switches' capacitance, most of the tank, follows temperature while the kit's MIM does not. A part is trimmed once, so the drift to the ends of the temperature range, and the pushing to another core supply (VDDC), add to its trim error.

| Temperature (C) | Frequency (GHz) | Error from the target (%) |
|---|---|---|
| 0 | 2.4472 | 0.2964 |
| 27 | 2.4381 | -0.0774 |
| 70 | 2.4241 | -0.6518 |

Run: `make drift` on the extracted macro, recorded in `doc/records/drift.csv`.

## Curves

### Start-up

![Start-up at ss_cold, normal and boosted](datasheet_startup.png)

Tank voltage (least and greatest over 0.5 ns) from the start of the VDDC ramp at ss_cold, 0 C, no mismatch. Normal mode, VDDB up, VDDC 0.6 V, code 31: t90 25.115 ns, amplitude 0.98031 V (the start-up bench of the amplitude row). Start-boost mode, VDDB absent, VDDC 0.55 V, code 0: t90 18.097 ns, amplitude 0.95841 V (the bench of the boost_start row). Run: the CI run of commit 146c770 (.ci/run on a clean clone, 2026-12-27).

### Power-up sequence

![Power-up sequence at ss_cold with BODY](datasheet_power_up.png)

The power-up sequence at ss_cold, 0 C, VDDC 0.6 V from 0 ns: VDDB rises at 40 ns and empties BODY, and the code steps from 0 to 31 at 60 ns. Smallest peak after the step 0.89025 V. BODY and VDDB are averaged over 0.5 ns. Run: the CI run of commit 146c770 (.ci/run on a clean clone, 2026-12-27), the bench of the sequence rows.

### Frequency against trim code

![Frequency against trim code](datasheet_sweep.png)

Transistors (solid) from the sweep bench at each corner, and the model (dashed) from `doc/records/model_sweep.csv`, with the 2.44 GHz target. A higher code adds capacitance and lowers the frequency. Run: the CI run of commit 146c770 (.ci/run on a clean clone, 2026-12-27), and the model sweep of its fit (`make model-sweep`).

| Corner | Netlist | Code 0 (GHz) | Code 31 (GHz) | Largest step (%) | Smallest step (%) | Crossing code |
|---|---|---|---|---|---|---|
| tt | transistors | 2.5187 | 2.2951 | 0.411 | 0.218 | 8.93 |
| tt | model | 2.5290 | 2.2992 | 0.433 | 0.215 | 9.68 |
| tt | model error (%) | +0.409 | +0.175 |  |  | largest 0.409 at code 0 |
| ss_cold | transistors | 2.5287 | 2.2447 | 0.525 | 0.271 | 7.70 |
| ss_cold | model | 2.5293 | 2.2486 | 0.517 | 0.264 | 7.79 |
| ss_cold | model error (%) | +0.021 | +0.175 |  |  | largest 0.175 at code 31 |
| ff_hot | transistors | 2.5132 | 2.3444 | 0.316 | 0.163 | 11.57 |
| ff_hot | model | 2.5271 | 2.3419 | 0.349 | 0.167 | 12.39 |
| ff_hot | model error (%) | +0.555 | -0.105 |  |  | largest 0.555 at code 0 |

### Pushing

![Frequency against VDDC](datasheet_pushing.png)

Frequency against VDDC at tt, code 16, from the pushing bench. Run: the CI run of commit 146c770 (.ci/run on a clean clone, 2026-12-27).

### Trim yield

![Codes chosen by the production trim](datasheet_trim_yield.png)

Codes that the production trim chose for the model parts at each corner. Run: `make model-fits` (the fit at each corner with 8 fixed-seed mismatch samples) and `make trim-yield` (the production trim on 1000 model parts a corner), recorded in `doc/records/`. No part missed.

| Corner | Parts | Passed | Yield (%) | Worst error (%) |
|---|---|---|---|---|
| tt | 1000 | 1000 | 100.00 | -0.1074 |
| ss_cold | 1000 | 1000 | 100.00 | +0.1738 |
| ff_hot | 1000 | 1000 | 100.00 | +0.0189 |

## Drawn blocks

Each block is drawn by its own Magic script from the kit's device generators (`layout/`) and signed off alone in its own configuration, with DRC in KLayout's deck and Magic's full rules, LVS by netgen and its one row on the extracted netlist. `layout/dublo.tcl` places the six blocks in the macro `dublo` and draws the routes, straps and pins between them. The macro is signed off the same way in `signoff/macro.toml`, with its start-up row on the whole extraction.

| Block | Contents | Area (um2) | Wiring (fF) | Configuration | Verdict |
|---|---|---|---|---|---|
| dublo_core | cross-coupled pair and 5-bit MIM bank with its switches and bias resistors | 6291.3 | 686.85 | `signoff/core.toml` | SIGNOFF PASS |
| dublo_buffer | AC-coupled self-biased inverter buffer, three instances | 651.7 | 38.581 | `signoff/buffer.toml` | SIGNOFF PASS |
| dublo_div2 | resistive-load CML master-slave divide-by-2 with its tail bias | 862.94 | 88.859 | `signoff/div2.toml` | SIGNOFF PASS |
| dublo_div4 | two TSPC divide-by-2 flops and the F8 driver | 149.98 | 28.137 | `signoff/div4.toml` | SIGNOFF PASS |
| dublo_feed | feed resistor and centre-tap decoupling | 7245.6 | 509.04 | `signoff/feed.toml` | SIGNOFF PASS |
| dublo_trim | five bit drivers with gate keepers and off-state bias, and the channel divider | 448.64 | 55.645 | `signoff/trim.toml` | SIGNOFF PASS |
| dublo | the six blocks assembled, with their routes, straps and pins | 32919 | 1810.1 | `signoff/macro.toml` | SIGNOFF PASS |

Run: the CI run of commit 146c770 (.ci/run on a clean clone, 2026-12-27). Area and wiring capacitance are from each configuration's LVS and extraction.

![dublo_core](dublo_core_layout.png)

![dublo_buffer](dublo_buffer_layout.png)

![dublo_div2](dublo_div2_layout.png)

![dublo_div4](dublo_div4_layout.png)

![dublo_feed](dublo_feed_layout.png)

![dublo_trim](dublo_trim_layout.png)

![dublo](dublo_layout.png)

Pictures drawn from the GDS by `make picture`.

## The coil

The macro expects a 9 nH differential coil of Q 10 at 2.44 GHz (13.8 ohm in series in total), its centre tap on CT, outside the macro. The bench fixture `src/coil.spice` models it as two halves with coupling k = 0.5. The frequency scales as 1/sqrt(L C), so another inductance moves every frequency above by sqrt(9 nH / L) before trim. The start-up and amplitude figures assume a Q of at least 10.

## Production trim

The tester measures F8 at code 16 and predicts the code that lands on 2.44 GHz from f proportional to 1/sqrt(C), with C rising linearly with the code. It then measures one code each way and walks on one code at a time while the error falls, keeping the code of least error (`dublo/trim.py`).

The 0.5% of the `trimmed` row holds at the VDDC and temperature at which the trim runs. A code held at another VDDC or temperature adds the temperature drift and the pushing, so a part trimmed once at 27 C and 0.7 V fails the 0.5% at ss_cold.

## Logic

DUBLO has no synthesizable logic (static trim pins, transistor dividers, the trim runs on the tester), so there is no logic bench, no Icarus reset test and no OpenROAD flow.

## Open items

From `signoff/pending`:

- `dublo:spec:start_margin`: unmet after three recorded attempts (Recorded runs, Start margin): t90 at ss_cold, 0.57 V, code 31, VDDB up (the normal mode) is 75.0 ns on the extracted macro against 50 ns (the CI runs of 3183723 and 146c770; 73.6 ns before the start-boost mode, 67.2 ns with the core alone drawn). The core power limit at tt bounds the feed resistor and the tank capacitance bounds the pair, and the drawn gate resistance (3.7 ohm a device, in no netlist) adds more at this supply. Forward body bias of the pair (design review, U3) is built as the start-boost mode while VDDB is absent, when every start in the tag happens: boost_start at 0.55 V takes 18.1 ns at ss_cold. This row stays as it is, in the normal mode. The binding start at 0.6 V is met.
- `dublo:faults:msb_switch_quarter_width`: missed on the extracted macro: the MSB switch at a quarter of its width moves model.error_pct from 0.54% to 0.88% at ff_hot, under the 1% it must pass (0.50% at tt, 0.14% at ss_cold; the CI run of 146c770; 0.56% to 0.90% in that of 3183723, before the model bench's 4 ps step). It stays in as a listed miss. msb_switch_lsb_size, the MSB switch at the LSB's size, is the model's caught fault (1.32% at ff_hot).

---

Generated by `make datasheet` (`python3 -m dublo.datasheet`) from the files named above.
