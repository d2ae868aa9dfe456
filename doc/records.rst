Recorded runs
=============

These runs are too long for CI or are made once. Each figure names the make target that made it.
The sections from Start margin to Trim yield on the model were run before the other five blocks
were drawn, on the drawn core's extracted netlist (capacitance only) with the other blocks as
schematics, unless a figure says otherwise. The sections from Baseline before drawing on say what
they ran. Runs named as scratch runs were made outside the project on copies of its netlists and
are not repeatable from a make target.

Start margin
------------

The pair starts in weak inversion, so the start time falls steeply with VDDC near the critical
supply. ``make margin`` runs the start-up bench (code 31, kick at the end of the 10 ns ramp, no
mismatch) from 0.46 to 0.6 V at each corner. A supply "starts" when the tank has grown past 0.1 V
at the end of the 120 ns run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest VDDC that starts
     - Lowest VDDC within 50 ns
     - t90 at 0.57 V
     - t90 at 0.6 V
   * - tt
     - 0.52 V (68.8 ns)
     - 0.54 V (28.8 ns)
     - 19.1 ns
     - 15.8 ns
   * - ss_cold
     - 0.57 V (67.2 ns)
     - 0.58 V (38.9 ns)
     - 67.2 ns
     - 24.1 ns
   * - ff_hot
     - 0.46 V (119 ns)
     - 0.48 V (32.8 ns)
     - 14.4 ns
     - 13.6 ns

At ss_cold and 0.56 V the ringing from the kick had neither died away nor grown by 120 ns (64 uV
against about 0.1 mV at the kick), so the critical supply at ss_cold is close to 0.56 V.

The project row ``start_margin`` asks for 50 ns at 0.57 V at ss_cold. It was tried three times:

#. Schematic, pair of 42 fingers of 5 um (W = 210 um), feed of 72 ohm, no fixed MIM units, with the
   estimated 3.5 ohm gate resistance in series with each gate: 55.3 ns (scratch run). Core power
   at tt 1.390 mW.
#. Extracted, pair of 38 fingers of 5 um (W = 190 um, the width the drawn tank's capacitance
   allows), feed of 72 ohm: 67.2 ns (``make margin``). Core power at tt 1.30 mW.
#. As 2 with the feed lowered to 62 ohm: 56.8 ns (scratch run). Core power at tt 1.361 mW, and
   1.447 mW with the drawn gate resistance, over the 1.4 mW limit.

The row stays unmet, with 67.2 ns as the figure of the design as built. In weak inversion the
pair's current at ss_cold falls by half for each 23 mV or so of gate drive. The feed resistor takes
about 16 mV of it at ss_cold, and it cannot go lower without breaking the core power limit at tt,
where the same resistor sets the current. The pair carries about 80% of the tank capacitance in
steady oscillation, so a wider pair lowers the frequency below the typical row. The drawn gate
resistance adds loss that no netlist carries (next section). The binding start at 0.6 V is met at
every corner with 8 mismatch samples.

Gate resistance
---------------

The kit's FET models have no gate resistance and the extraction is capacitance only. Each pair
device has 38 fingers of 5 um at L = 0.3 um, contacted at both ends, so the drawn poly gives
(48 x 5 / (12 x 0.3) + 152 / 2) / 38 = 3.7 ohm a device, which ``make layout`` prints.
``make gate-res`` puts that resistance in series with each pair gate of a copy of the extracted
netlist and runs the start-up and typical benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted
     - Extracted with 3.7 ohm gate resistance
   * - t90, ss_cold, 0.6 V
     - 24.1 ns
     - 25.5 ns
   * - t90, ss_cold, 0.57 V
     - 67.2 ns
     - 104.8 ns
   * - Core power, tt
     - 1.30 mW
     - 1.374 mW

The metal 3 gate tracks of the pair add about 1 ohm more, fed from one end, which these runs do
not include.

With the macro assembled, ``make gate-res`` puts the resistance into the extracted macro instead,
on the circuit of commit 5e8a115. The extracted figures are ``macro_startup``, ``start_margin``
and ``core_power`` of the CI run of 870075e.

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted macro
     - Extracted macro with 3.7 ohm gate resistance
   * - t90, ss_cold, 0.6 V
     - 24.7 ns
     - 26.4 ns
   * - t90, ss_cold, 0.57 V
     - 73.6 ns
     - 121.5 ns
   * - Core power, tt
     - 1.306 mW
     - 1.379 mW

The target ends on SIGNOFF FAIL, since its configuration holds the start-margin row, which stays
unmet. The binding start at 0.6 V and the core power hold with the gate resistance.

In the sixth package ``tb/gate_res.toml`` gained the ff_hot corner and the boosted start row, whose
netlist ``make boost-margin`` uses for its runs with the gate resistance (Start-boost mode). The
table above was not rerun on the circuit with the start-boost network.

Early kick
----------

With the 1 uA kick at 0 to 1 ns instead of at the end of the ramp (``make early-kick``), the start
at ss_cold and 0.6 V took 33.5 ns, against 24.1 ns with the kick at the end of the ramp. The ringing
from an early kick decays before the pair has gain.

Crossings
---------

``make crossings`` runs each block's shortest bench at four corners that the locked set does not
hold. The drawn core's bench (``core``) covers the core, the feed and the drivers, and ``ends``
runs the whole circuit at codes 0 and 31.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, temperature
     - VDDC, VDDB
     - Passives
   * - ss_cold_high
     - ss, 0 C
     - 0.9 V, 1.98 V
     - high
   * - ff_hot_low
     - ff, 70 C
     - 0.6 V, 1.62 V
     - low
   * - ss_passives_low
     - ss, 0 C
     - 0.6 V, 1.62 V
     - low
   * - ff_passives_high
     - ff, 70 C
     - 0.9 V, 1.98 V
     - high

Every row held at every crossing:

- Core start at 0.6 V, code 31: 13.6 to 23.7 ns (worst at ss_cold_high), limit 50 ns.
- Code 0 at least 2.514 GHz (ff_passives_high) and code 31 at most 2.392 GHz (ss_passives_low), so
  every crossing can be trimmed to 2.44 GHz.
- Buffer phase margin at least 67.3 deg and bias settling at most 1.8 ns.
- dublo_div2 divides by 2 at 2.44 and 3 GHz, and dublo_div4 by 4, at every crossing.

With all six blocks drawn, ``make crossings`` ran again on the circuit of commit 8c62383 (every bench on
the six extracted blocks, 3.2 min) and every row held:

- Core start at 0.6 V, code 31: 13.6 to 23.8 ns (worst at ss_cold_high).
- Code 0 at least 2.496 GHz (ff_passives_high) and code 31 at most 2.378 GHz (ss_passives_low).
- Buffer phase margin at least 61.5 deg (ss_passives_low) and bias settling at most 2.4 ns.
- dublo_div2 divides by 2 at 2.44 and 3 GHz, and dublo_div4 by 4, at every crossing.

With the macro assembled, ``make crossings`` ran once more on the circuit of commit a710b47: the
whole-circuit bench (``ends``) on the extracted macro, and each block's bench on that block's
extraction, with the buffer's doubled output stage (4.7 min on 3 cores). Every row held:

- Core start at 0.6 V, code 31: 13.6 to 24.2 ns (worst at ss_cold_high).
- Code 0 at least 2.495 GHz (ff_passives_high) and code 31 at most 2.378 GHz (ss_passives_low).
- Buffer phase margin at least 63.7 deg (ss_passives_low) and bias settling at most 2.4 ns.
- dublo_div2 divides by 2 at 2.44 and 3 GHz, and dublo_div4 by 4, at every crossing.

Sweep start
-----------

Each code of the sweep starts from the operating point with both rails up and a 0.1 pC kick, and
is measured over 20 cycles from 15 ns. ``make settle`` compares that start with a run from the
ramp measured over 20 cycles from 300 ns, at codes 0, 16 and 31.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 16
     - Code 31
   * - ss_cold
     - -83 ppm
     - -40 ppm
     - +16 ppm
   * - ff_hot
     - +85 ppm
     - -4 ppm
     - +5 ppm

Every code agrees within 100 ppm, against steps of 0.16% and more. The largest differences are at
code 0, where the off switches' bias nodes settle through the longest resistors.

On the schematic cells a code took about 24 s with the first cut's 70 ns runs and 9.5 s with this
start (scratch runs). On the extracted core a code takes about 28 s (``make sweep``).

Model sweep
-----------

``make model-sweep`` runs the model at all 32 codes with each corner's fit from the last sign-off
run, beside that run's transistor sweep (``python3 -m dublo.records sweep``, written to
``doc/records/model_sweep.csv`` and ``model_sweep_summary.csv``). The figures below are from the CI
run of commit 870075e on the extracted macro, whose model bench made the fits. CI makes this record
again before it builds the datasheet; the files in ``doc/records`` are from the CI run of 146c770,
in which the sweep and the model ran at 4 ps (CI time).

.. list-table::
   :header-rows: 1

   * - Corner
     - Netlist
     - Code 0
     - Code 31
     - Largest step
     - Smallest step
     - Crossing code
   * - tt
     - transistors
     - 2.5273 GHz
     - 2.3004 GHz
     - 0.417%
     - 0.220%
     - 9.86
   * - tt
     - model
     - 2.5377 GHz
     - 2.3057 GHz
     - 0.429%
     - 0.213%
     - 10.71
   * - ss_cold
     - transistors
     - 2.5368 GHz
     - 2.2482 GHz
     - 0.534%
     - 0.274%
     - 8.23
   * - ss_cold
     - model
     - 2.5362 GHz
     - 2.2533 GHz
     - 0.523%
     - 0.267%
     - 8.32
   * - ff_hot
     - transistors
     - 2.5218 GHz
     - 2.3509 GHz
     - 0.321%
     - 0.165%
     - 12.95
   * - ff_hot
     - model
     - 2.5368 GHz
     - 2.3495 GHz
     - 0.351%
     - 0.168%
     - 13.98

Over all 32 codes the model's largest difference from the transistors is 0.41% at tt, 0.23% at
ss_cold and 0.60% at ff_hot, each at an end of the range (code 0 at tt and ff_hot, code 31 at
ss_cold). On six extracted blocks (CI run of 8c62383) it was 0.42%, 0.23% and 0.61%, and on the
core alone drawn (CI run of 4c4c979) 0.47%, 0.22% and 0.785%. The pair's large-signal capacitance
is taken at code 16 for every code, and the swing and the off switches' junctions change with the
code, so the error slopes across the range. The model's crossing code lies 0.1 to 1.1 codes above
the transistors' and its steps within 0.03% of theirs, so it serves for the trim but not for a code
table.

Trim yield on the model
-----------------------

``make model-fits`` runs the model's fit (``python3 -m dublo.model --fit-only``, the admittance and
drive decks of the model bench) at each corner, nominal and with 8 fixed-seed mismatch samples, from
``tb/records.toml``. ``make trim-yield`` then builds 1000 model parts a corner and runs the
production trim (``dublo/trim.py``) on each, every measurement a model run
(``python3 -m dublo.records yield --parts 1000 --seed 1``). The figures below were made again on
2026-12-25 on the six extracted blocks, with the circuit, model and trim code of commit 8c62383 and
the model's 2 ps drive step. The 27 fits took 20 min on 6 cores and the trim about 5 min on one.
The first record, on the core alone drawn (commit 4c4c979), chose codes 13, 10 and 17 with worst
errors of +0.029%, -0.113% and +0.111%.

Each part draws C(0), the five bit capacitances (C(2^b) - C(0)), I and vn from independent normal
distributions about the nominal fit, with the standard deviation of each over the 8 samples
(``doc/records/trim_yield_spread.csv``). A part's C(k) is the nominal C(k) moved by its draws of
C(0) and of the bits that k sets, so the nominal's own departure from a sum of bits stays in.

.. list-table::
   :header-rows: 1

   * - Corner
     - Parts
     - Within 0.5%
     - Worst error
     - Codes chosen
     - Sigma of the MSB's capacitance
   * - tt
     - 1000
     - 1000
     - -0.107%
     - 11 (every part)
     - 0.021 fF of 49.8 fF
   * - ss_cold
     - 1000
     - 1000
     - +0.174%
     - 8 (every part)
     - 0.025 fF of 62.6 fF
   * - ff_hot
     - 1000
     - 1000
     - +0.019%
     - 14 (every part)
     - 0.017 fF of 39.3 fF

No part missed, so ``doc/records/trim_yield_failures.csv`` holds no row. The kit's mismatch moves
each bit by well under 0.1% and C(0) by under 0.01%, against steps of 0.16% to 0.54%, so every
part of a corner lands on one code. The worst errors are the nominal part's own distance from the
target at that code.

What was sampled: the kit's mismatch of every device in the macro at each corner (the MIM units'
area term, the pair, the switches, the drivers, the buffers and the dividers), through the model's
C(0), bit capacitances, I and vn. What was not: process and temperature between the corners, the
MIM's width offset (the kit moves it only between corners), the coil's tolerance, the loss g (held at each
code's nominal), correlations between the parameters (8 samples cannot give them), the model's
own error against the transistors (up to 0.6% at ff_hot in the CI run of 8c62383, see Model sweep)
and the tester's error in measuring F8.

Baseline before drawing
-----------------------

Before the other five blocks were drawn, their resistors took the names that the generator draws
(res_high_po_0p35, _0p69 and _5p73) and ``src/dublo.spice`` gained the 8 fF route estimates on TP,
TN and CT. ``signoff run signoff/dublo.toml`` then ran on a clean clone of that tree (commit
06d7fae, the core extracted and the other blocks schematic). Its model bench failed there for want
of scipy on the path and was run again alone (``signoff sim signoff/dublo.toml model``). The table
sets it beside the CI run of 05825f8, before the change, and the CI run of commit 8c62383, with all
six blocks drawn.

.. list-table::
   :header-rows: 1

   * - Row
     - CI of 05825f8
     - Baseline, 06d7fae
     - Six extracted blocks
   * - ``startup`` (ns)
     - 13.56 to 24.57
     - 13.58 to 24.63
     - 13.59 to 25.09
   * - ``amplitude`` (V)
     - 0.9808 to 1.079
     - 0.9787 to 1.077
     - 0.9748 to 1.076
   * - ``sustain_0v5`` (V)
     - 0.8259
     - 0.8239
     - 0.8212
   * - ``typical`` (GHz)
     - 2.412
     - 2.402
     - 2.397
   * - ``trimmed`` (%)
     - -0.1863 to 0.0433
     - -0.1899 to 0.1485
     - -0.0749 to 0.0679
   * - ``untrimmed`` (%)
     - -2.396 to 0.0433
     - -2.79 to -0.3998
     - -2.976 to -0.6253
   * - ``step`` (%)
     - 0.32 to 0.5357
     - 0.3169 to 0.5311
     - 0.3151 to 0.5287
   * - ``monotonic`` (%)
     - 0.1643 to 0.2709
     - 0.1631 to 0.2688
     - 0.1622 to 0.2678
   * - ``range`` (code)
     - 9.667 to 16.12
     - 8.687 to 14.2
     - 8.247 to 12.95
   * - ``pushing`` (MHz/V)
     - 23.83
     - 22.59
     - 20.19
   * - ``divider`` (ratio)
     - 8 to 8
     - 8 to 8
     - 8 to 8
   * - ``core_power`` (mW)
     - 1.299
     - 1.303
     - 1.306
   * - ``total_power`` (mW)
     - 3.861
     - 3.859
     - 4.164
   * - ``buffer_phase_margin`` (deg)
     - 69.82 to 89.9
     - 69.82 to 89.9
     - 63.85 to 87.28
   * - ``buffer_bias_start`` (ns)
     - 0 to 1.794
     - 0 to 1.794
     - 0 to 2.366
   * - ``phase_noise`` (dBc/Hz)
     - -128.4 to -124.6
     - -128.4 to -124.6
     - -128.4 to -124.6
   * - ``model`` (%)
     - 0.2199 to 0.7823
     - 0.226 to 0.6817
     - 0.2251 to 0.6026
   * - ``start_margin`` (ns)
     - 67.19
     - 69.59
     - 73.65
   * - ``start_vddb_absent`` (ns)
     - 12.93 to 18.7
     - 12.95 to 18.74
     - 12.95 to 18.76
   * - ``sequence_amplitude`` (V)
     - 0.8804 to 1.065
     - 0.8894 to 1.056
     - 0.8829 to 1.058
   * - ``sequence_divider`` (ratio)
     - 7.999 to 8
     - 7.999 to 8
     - 7.997 to 8
   * - ``restart`` (ns)
     - 12.93 to 18.71
     - 12.95 to 18.75
     - 12.95 to 18.77
   * - ``restart_gate`` (V)
     - 0.05582 to 0.1679
     - 0.05583 to 0.1681
     - 0.05661 to 0.1664
   * - ``stress`` (V)
     - 1.067 to 1.837
     - 1.065 to 1.834
     - 1.062 to 1.834
   * - ``switch_drive`` (V)
     - 1.498 to 1.732
     - 1.497 to 1.731
     - 1.502 to 1.738
   * - ``divider_mismatch`` (ratio)
     - 8 to 8
     - 8 to 8
     - 8 to 8

The route estimates lowered every frequency by about 0.4% and moved the crossing code down by one
to two codes at every corner. The renaming moved nothing (Design review, V5).

Macro routes
------------

``make routes`` extracts the whole macro and each block alone (``signoff extract``, capacitance
only) and takes each route as the macro's wiring capacitance on the net less the blocks' own
wiring on its ports (``doc/records/routes.csv``). On the layout of commit a710b47:

.. list-table::
   :header-rows: 1

   * - Route
     - Extracted
     - Estimate before assembly
   * - TP
     - 7.30 fF
     - 8 fF
   * - TN
     - 7.36 fF
     - 8 fF
   * - CT
     - 33.8 fF
     - 8 fF
   * - CLKP, CLKN
     - 42.3 and 41.9 fF
     - 10 fF
   * - QP, QN, Q2
     - 0.74, 1.71 and 0.37 fF
     - 2, 2 and 3 fF
   * - G0 to G4, S0 to S4
     - 2.0 to 4.8 fF
     - 4 fF

TP carries 0.06 fF less than TN, well inside the 2 fF that would call for mending. Most of each
tank route is the metal 2 and 3 plate that takes the core's VSS current out past the spines (about
3 fF a side, against 4.4 fF without it). CT's strap crosses the core and the drivers on metal 5,
and its capacitance is held by the 10.9 pF decoupling. The carrier columns run the macro's height
to the bottom edge, so each carries about four times the estimate; the buffer's output stage was
doubled for it (Design failures, Assembling the macro). The block configurations take these
figures, rounded, from ``tb/routes.spice``.

With the routes extracted, code 16 at tt runs at 2.3968 GHz (``typical`` in the CI run of
870075e), against 2.397 GHz with the 8 fF estimates. The typical row's margin is 16.8 MHz (0.70%)
above its 2.38 GHz limit, about 6.6 fF of differential tank capacitance, so the bank was not
re-centred.

Macro size
----------

The macro is 117.84 um wide and 270.17 um high, 0.0318 mm2, about 6% over the 0.03 mm2 the plan
aimed at (``make layout``, the layout of commit a710b47). The six blocks alone take 0.0165 mm2.
The height is the stack of core, drivers, feed and divider row on the centre line under the coil's
centre tap, and the width the core with a buffer on each side and the carrier columns at the edges.

Supply drop
-----------

Extraction is capacitance only, so the drop on the supply straps is computed by hand from the
drawn geometry of ``layout/dublo.tcl`` and the kit's sheet and via resistances at the corner's
resistor setting (``libs.tech/combined/rescap``: low at ff_hot, typical at tt, high at ss_cold).
The currents are the core's at code 16 in ``typ`` on the extracted macro at each corner's VDDC
(3.02, 1.87 and 1.28 mA, single-corner runs on the layout of commit a710b47), and each tank
buffer's supply current from ``tb/buffer.sp`` on the extracted buffer with its 69 fF load (0.91,
0.71 and 0.51 mA).

.. list-table::
   :header-rows: 1

   * - Path
     - Resistance (ff_hot, tt, ss_cold)
     - Drop at ff_hot
     - Drop at tt
     - Drop at ss_cold
   * - VDDC, one side pin to the feed's head
     - 0.51, 0.66, 0.93 ohm
     - 1.5 mV
     - 1.2 mV
     - 1.2 mV
   * - VSS, the pins to the ends of the pair's source bar
     - 1.15, 1.43, 1.73 ohm a side
     - 2.4 mV
     - 2.0 mV
     - 1.6 mV
   * - VSS, the pins to a buffer's rail
     - 1.00, 2.20, 4.71 ohm of via fields, and the strap
     - 2.7 mV
     - 3.0 mV
     - 3.6 mV
   * - VDDB, the pin to a buffer's rail
     - 2.75, 4.52, 7.87 ohm
     - 2.5 mV
     - 3.2 mV
     - 4.0 mV

Each VSS row counts the other currents that share the strap. The dividers' row is fed near the
pins from the same straps and stays under 2 mV. The figures stop at each block's rail. Inside the
core, the pair's source bar is 0.4 um of metal 2 fed from its two ends, so at 3 mA its middle sits
about 5 mV above the ends at ff_hot and 4 mV at tt. The core's own drawing sets that, and at the
start, before the swing builds up, the current is a fraction of these.

Temperature drift
-----------------

``make drift`` trims one part at tt and 27 C with the production trim, then runs the chosen code at
0 and 70 C in the same run (each deck sets its own temperature after the corner's header). It ran
on the six extracted blocks (the circuit of commit 8c62383: code 10, -135.8 ppm/C, +0.30% at 0 C
and -0.65% at 70 C), and again on the extracted macro, the circuit of commit a710b47, which
``doc/records/drift.csv`` now holds:

.. list-table::
   :header-rows: 1

   * - Temperature
     - Frequency at code 10
     - Error from 2.44 GHz
   * - 0 C
     - 2.4472 GHz
     - +0.30%
   * - 27 C
     - 2.4381 GHz
     - -0.08%
   * - 70 C
     - 2.4241 GHz
     - -0.65%

The drift is -135.6 ppm/C over 0 to 70 C, as the review found on the landed tree (-137 ppm/C at
code 13). A part trimmed once at 27 C leaves the specification's 0.5% near 58 C. The kit gives the
MIM no temperature coefficient, so the drift is the pair's and the switches' capacitance.

Planted faults on the extracted macro
-------------------------------------

Each fault was planted by its configuration's run in the CI run of commit 870075e, where every
whole-circuit bench simulates the extracted macro.

.. list-table::
   :header-rows: 1

   * - Fault
     - Configuration, row
     - Result at tt, ss_cold and ff_hot
     - Against the limit
   * - ``own_drain_coupling``
     - ``dublo.toml``, ``typical``
     - the core does not oscillate, so no frequency is printed (tt only)
     - caught
   * - ``off_bias_on_vddb``
     - ``dublo.toml``, ``stress``
     - 2.281, 1.994 and 2.662 V
     - caught, up to 0.71 V past 1.95 V
   * - ``msb_switch_lsb_size``
     - ``dublo.toml``, ``model``
     - 0.19, 0.47 and 1.36%
     - caught, 0.36% past 1% at ff_hot
   * - ``msb_switch_quarter_width``
     - ``dublo.toml``, ``model``
     - 0.50, 0.17 and 0.95%
     - missed, 0.05% short of 1% at ff_hot (listed in ``signoff/pending``)
   * - ``trim_pins_crossed``
     - ``macro.toml``, LVS
     - TRIM3 drives bit 4 and TRIM4 bit 3 in the layout
     - caught
   * - ``msb_plate``
     - ``core.toml``, LVS
     - one MIM unit's top plate on TN in the layout
     - caught
   * - ``div2_slave_same_phase``
     - ``div2.toml``, ``div2_ratio``
     - 0.990, 1.003 and 0.999
     - caught, 1.0 below 1.99

On six extracted blocks (the CI run of 8c62383) the same faults landed within 0.01 V and 0.01% of
these figures. ``div2_slave_same_phase`` is judged by ``signoff run`` itself now that the locked
row gives its reason. With both latches on one phase the divide-by-2 stops dividing: the output
follows the clock at about its own rate with 0.10 to 0.15 V of swing, so the ratio falls to about 1
at every corner. The model's figure of the design as built was 0.41, 0.22 and 0.60% in the same
run.

Start-boost mode
----------------

While VDDB is absent the pair's body (BODY, the p-well of the pair in its deep n-well) is forward
biased: a divider from VDDC (0.58 of it, res_high_po_0p35 of 112 and 154 um) sets its level, two
diode-connected LVT clamps hold it near 0.32 V at ff_hot and 0.9 V, and two MIMs from VDDC lift it
with a fast rail. An nfet gated by VDDB (30 um) empties it when VDDB comes up. Every figure here is
on the whole extracted macro (capacitance only), with VDDB absent and code 0 unless it says
otherwise.

**Lowest boosted start supply.** ``make boost-margin`` runs the boost start bench (the 10 ns ramp,
the 1 uA, 1 ns kick at its end, 80 ns, no mismatch) from 0.40 to 0.55 V at each corner, on the
extracted macro and on it with the drawn gate resistance of 3.7 ohm in series with each pair gate
(the netlist of ``make gate-res``), into ``doc/records/boost_margin.csv``. The lowest supply is the
lowest of the sweep from which every higher supply starts within 50 ns. Run on the circuit of
917d502.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest start supply
     - With the gate resistance
     - t90 at 0.50 V
     - t90 at 0.55 V (with the gate resistance)
   * - tt
     - 0.48 V (27.7 ns)
     - 0.48 V (32.0 ns)
     - 20.0 ns
     - 14.5 ns (14.9 ns)
   * - ss_cold
     - 0.52 V (27.9 ns)
     - 0.52 V (31.8 ns)
     - 75.2 ns
     - 18.1 ns (18.9 ns)
   * - ff_hot
     - 0.42 V (45.2 ns)
     - 0.44 V (27.6 ns)
     - 14.9 ns
     - 13.4 ns (13.4 ns)

The aim of 0.50 V at ss_cold is not reached: at 0.50 V the start takes 75.2 ns, and with the gate
resistance it does not start within the 80 ns run. Three steps were taken towards it, each run
with ``signoff sim`` of the boost start bench at ss_cold:

#. The network alone (divider of 0.54 of VDDC, clamps, switch): 0.52 V took 38.4 ns and 0.50 V did
   not start within 80 ns. BODY at the end of the 0.50 V ramp was 0.198 V against 0.268 V in DC,
   since the extraction holds no capacitance from the deep n-well to the p-well and only the
   pair's drain junctions lifted BODY.
#. Two MIMs of 2.4 x 22 um from VDDC to BODY, the widest that keep 1.2 um from the arrays: BODY at
   the end of the ramp 0.257 V, 0.55 V in 18.1 ns (from 20.4 ns), 0.50 V still no start in 80 ns.
#. The divider at 0.58 of VDDC (0.29 to 0.34 V at ss_cold from 0.5 to 0.6 V, the top of the
   planned 0.25 to 0.35 V): 0.52 V in 27.9 ns, 0.50 V in 75.2 ns.

From the operating point, a rail too slow to lift BODY, 0.50 V at ss_cold starts in 44.0 ns, since
BODY then sits at its DC level of 0.288 V from the first cycle. The extracted macro starts more
slowly than the schematic near the critical supply (0.50 V at ss_cold in 52 ns on the schematic
with the first network). In the tag the ss_cold start from a fast rail is safe down to 0.52 V.

**Supply for the power-up sequence.** ``make hold`` runs the sequence bench (VDDC from 0 ns, VDDB
at 40 ns, code 31 at 60 ns, 105 ns, no mismatch) from 0.40 to 0.60 V at each corner, into
``doc/records/hold.csv``, on the circuit of 917d502. The lowest supply that keeps 0.4 V of
differential peak after both steps is 0.48 V at tt, 0.52 V at ss_cold and 0.44 V at ff_hot. At each
corner it is the lowest supply at which the boosted start is done by 40 ns, when VDDB removes the
bias: at every supply where the core was running at 40 ns, the smallest peak after both steps was
at least 0.72 V (0.739, 0.731 and 0.724 V at those supplies), so the normal mode's own hold lies
lower and was not sought. Below these supplies the transmitter must wait for the rail, or give the
start more than 40 ns (the boosted start took 73.8 ns at 0.46 V at tt, 75.2 ns at 0.50 V at
ss_cold and 45.2 ns at 0.42 V at ff_hot).

**BODY, the network's current and the vertical npn.** ``make boost-body`` reads BODY from the boost
benches of a sign-off run (at the end of the ramp, in DC at the operating point, and averaged over
20 whole cycles of steady oscillation) and books, at each level, the current of every network
device from the kit's models with VDDB absent, and the vertical npn as 58 copies of the kit's
1 um2 npn_05v5 (the pair's sources, 29 um2 a device in the cell; the four dummy fingers are left
out), collector on VDDC. Into ``doc/records/boost_body.csv``, from the CI run of 3183723:

.. list-table::
   :header-rows: 1

   * - Corner, VDDC
     - BODY: end of ramp, DC, whole cycles
     - Network current from VDDC (whole cycles)
     - npn collector and base current (whole cycles)
   * - tt, 0.55 V
     - 0.279, 0.303, 0.290 V
     - 2.31 uA
     - 0.054 nA, 0.010 nA
   * - ss_cold, 0.55 V
     - 0.282, 0.314, 0.296 V
     - 2.08 uA
     - 0.047 nA, 0.004 nA
   * - ff_hot, 0.55 V
     - 0.273, 0.271, 0.265 V
     - 2.81 uA
     - 0.41 nA, 0.071 nA
   * - tt, 0.7 V
     - DC 0.349 V, whole cycles 0.341 V
     - 3.20 uA
     - 0.108 nA, 0.023 nA
   * - ss_cold, 0.6 V
     - DC 0.338 V, whole cycles 0.321 V
     - 2.29 uA
     - 0.052 nA, 0.005 nA
   * - ff_hot, 0.9 V
     - DC 0.330 V, whole cycles 0.327 V
     - 5.65 uA
     - 2.78 nA, 0.28 nA

The whole-cycle averages sit 3 to 18 mV under the DC level: in oscillation the pair's junctions
draw a little from BODY, which the divider's source resistance of about 60 kohm turns into a drop.
The npn's collector current is at most 2.8 nA (ff_hot, 0.9 V), against 1.3 to 3 mA of core
current; at ss_cold and tt most of it is the base-collector junction's leakage, which is 0.07 to
0.10 nA with BODY on VSS. Its base current stays under 0.3 nA, far under the network's
microamperes, so the npn moves BODY by well under a millivolt. At ff_hot and 0.9 V the
network draws 5.65 uA from VDDC, somewhat more than the planned few uA. With VDDB up (the normal
mode) BODY sits on VSS, and the divider's top leg draws 4.9, 6.2 and 8.9 uA from VDDC at ss_cold
(0.6 V), tt (0.7 V) and ff_hot (0.9 V): 4.4 uW at tt, inside the ``core_power`` figure.

CI time
-------

**Bench steps.** The CI run of 1c56a70 (documents only since 68af9db) did not finish within CI's
120 min: the block configurations' times in its log put the end of the rows of
``signoff/dublo.toml`` near 95 min, against 34 min in the run of 68af9db. The same runs take up to
four times as long on one machine as on another: ``typ`` at tt took 350 s by ``signoff sim`` alone
on 2026-12-27, against 88.4 s of analysis below. No row, limit, fault or circuit changed; every
whole-circuit bench of ``signoff/dublo.toml`` now runs at a 4 ps step instead of 2 ps (about 100
points a cycle), but ``typ`` and the trim, whose rows are absolute frequencies, and the phase-noise
bench, which keep 2 ps; and ``signoff/dublo.toml`` sets ``patience = 2``, which doubles every
time-out of the tool. Scratch runs of single benches at one corner, 4 ps against
2 ps (the 2 ps figure from the CI run of 68af9db where no scratch run is named):

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - 2 ps
     - 4 ps
   * - startup, ss_cold (scratch runs at both steps)
     - t90 25.112 ns, 0.98036 V
     - t90 25.115 ns, 0.98031 V
   * - startup, ff_hot (scratch runs at both steps)
     - t90 13.604 ns, 1.08058 V
     - t90 13.606 ns, 1.08071 V
   * - typ, tt (scratch runs at both steps)
     - 2.390544 GHz
     - 2.390092 GHz (-189 ppm)
   * - sweep, tt
     - step 0.41207%, monotonic 0.21756%, crossing code 8.9937
     - step 0.41148%, monotonic 0.21752%, crossing code 8.9320; every code 159 to 251 ppm lower
   * - pushing, tt
     - 29.159 MHz/V
     - 29.205 MHz/V
   * - sequence, tt (scratch runs at both steps)
     - smallest peak 0.99711 V, ratio 7.99984
     - smallest peak 0.99521 V, ratio 7.99984
   * - model, ff_hot
     - 0.5601%
     - 0.545% (drive alone at 4 ps), 0.5375% (drive, transistors and model)
   * - the other changed benches, tt
     - as in the datasheet of 68af9db
     - within 0.08% (restart_gate) or 1.1 ps of it: boost_start 14.545 ns, boost_start_slow
       4.149 ns, boost_stress 1.3360 V, stress 1.3304 V, switch_drive 1.6488 V, restart
       13.381 ns, restart_gate 0.05626 V, start_vddb_absent 13.016 ns, sustain_0v5 0.82515 V,
       divider 8.000003

The trapezoidal rule reads a tank low by about (2 pi f h)^2 / 12, so the sweep's codes all moved
alike and its steps hardly at all; the model bench runs the model at the transistors' step, so
the error falls mostly out of the comparison (``dublo/model.py``). The CI run of 146c770 with
these steps (``.ci/run`` on a clean clone with an empty HOME, on the machine and the day on which
``typ`` took 350 s) took 78.6 min: 3197 s of rows and 1484 s of faults, with the block
configurations beside the faults. Every configuration's verdict was as before, the rows moved as
in the scratch runs above, and the datasheet in ``doc/`` is that run's. The sweep took about 23 min
a corner and the trim at ff_hot 28 min (run folders' times); the two model faults still run their
three corners one after another, about 8 min a corner, and make the fault phase. A second run, on
9cba122 (the sweep's own ``minutes = 60`` dropped, documents), gave the same table in every
configuration and the same datasheet figures, and took 94.2 min on the same machine an hour
later (3955 s of rows, 1646 s of faults): the margin under CI's 120 min is about 25 min on such a
machine, and the fault phase is the next place to cut.

**Sixth package.** The CI run of 3183723 took 59.9 min on 8 cores (``.ci/run`` on a clean clone
with an empty HOME), over the 45 min the package asks for. ``signoff/dublo.toml`` spent 2294 s on
its rows and 1277 s on its five planted faults. The first run of the package, on 34e461c, took
54.0 min (2025 s of rows, 1195 s of faults) and stopped in ``make datasheet``, which had no place
for the boost rows. What was measured about the time:

- The extracted macro costs about 10% more a run: ``typ`` at tt took 88.4 s of analysis against
  80.5 s on the macro of d8c4e15, in the same 50023 time points (both run side by side by hand
  with ``rusage``); the model bench at tt took 313 s against 297 s. Removing the lift MIMs or most
  of the clamp and switch fingers from a copy of the netlist did not change the time.
- The boost rows add nine runs, 14 CPU-min.
- The two model faults ran their three corners one after another in both runs (about 7 min a
  corner), so the fault phase took 21 min, while the other faults left most cores idle. In the
  fifth package's run the four faults took 609 s.
- The same benches ran slower in these runs than in the fifth package's: the sweep of one corner
  took 14.6 min then, 18.7 min in the run of 34e461c and 21.3 min in that of 3183723, more than
  the 10% above.

A third run, on 68af9db (the same circuit; the records' code and documents changed), took 53.4 min
(2049 s of rows, 1125 s of faults) with the same table in every configuration; the datasheet in
``doc/`` is that run's. Two changes were made for the second run: the block configurations wait for the rows of
``signoff/dublo.toml`` and then run beside its faults (they finished within the fault phase), and
the model's faults come first in its list. The rows phase is bound by the CPU (about 250 CPU-min on
8 cores), with the sweep, the longest run, starting only after the 27 start-up runs that the locked
rows list first.

**Fifth package.** The CI run of 870075e took 36.2 min on 8 cores (``.ci/run`` on a clean clone with an empty HOME).
A second run on commit baa4569, after changes to documents, the datasheet's wording and the block
benches' include of their route estimates, gave the same figures in every configuration's table
and took 39.8 min.
``make pex`` starts ``signoff run signoff/dublo.toml`` on 8 cores and runs the macro's own
configuration and the six block configurations beside it on 2, whose checks took about 12 minutes
in all: the macro's three start-up runs took 212 s and the core's 175 s. The run of
``signoff/dublo.toml`` spent 1536 s on its rows and 609 s on its four planted faults, which run side
by side. Its runs, from the run folders' times:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU time
     - Longest run
   * - startup (startup, amplitude, start_margin)
     - 28
     - 52.9 min
     - 3.2 min
   * - sweep
     - 3
     - 43.8 min
     - 14.6 min
   * - trim
     - 3
     - 26.9 min
     - 10.5 min
   * - chain (divider, divider_mismatch)
     - 27
     - 18.5 min
     - 0.8 min
   * - model
     - 3
     - 16.1 min
     - 5.5 min
   * - stress
     - 3
     - 9.4 min
     - 3.1 min
   * - restart
     - 3
     - 8.6 min
     - 2.9 min
   * - the other seven benches
     - 15
     - 25.5 min
     - 4.2 min

The rows took 202 CPU-min against 193 on six extracted blocks (the CI run of 8c62383, 34.7 min in
all). A whole-macro extraction is no slower to simulate than six block extractions, and the macro's
own configuration adds under 4 minutes on its two cores, all of it beside the longest run. The
longest single runs are still the sweep of one corner (14.6 min) and the trim at ff_hot (10.5 min),
so the time is bound by those two and by the startup bench's 28 runs.

On six extracted blocks the CI run of 8c62383 took 34.7 min, 1472 s of rows and 581 s of faults.
Before the cuts of that package, a working run took 52 min: the start-up bench ran 120 ns, the
chain ran from the ramp and the model's drive at 1 ps. The start-up bench now runs 80 ns, where the
worst start of 25 ns has long settled (t90 and amplitude at ss_cold, 0.6 V moved by 0 and 0.14%
against 120 ns), and the start-margin row asks for 160 ns. The chain bench starts from the
operating point with the short kick, as the sweep does. The model's drive runs at a 2 ps step, which
moved the model row by under 0.01% at tt and ff_hot.
