Recorded runs
=============

These runs are too long for CI or are made once. Each figure names the make target that made it.
All of them run on the drawn core's extracted netlist (capacitance only) with the other blocks as
schematics, unless a figure says otherwise. Runs named as scratch runs were made outside the
project on copies of its netlists and are not repeatable from a make target.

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
run of commit 4c4c979, whose model bench made the fits. CI makes this record again before it
builds the datasheet.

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
     - 2.5461 GHz
     - 2.3134 GHz
     - 0.418%
     - 0.218%
     - 12.11
   * - tt
     - model
     - 2.5579 GHz
     - 2.3204 GHz
     - 0.430%
     - 0.210%
     - 13.05
   * - ss_cold
     - transistors
     - 2.5548 GHz
     - 2.2600 GHz
     - 0.536%
     - 0.271%
     - 9.67
   * - ss_cold
     - model
     - 2.5537 GHz
     - 2.2650 GHz
     - 0.529%
     - 0.263%
     - 9.76
   * - ff_hot
     - transistors
     - 2.5412 GHz
     - 2.3650 GHz
     - 0.320%
     - 0.164%
     - 16.12
   * - ff_hot
     - model
     - 2.5611 GHz
     - 2.3683 GHz
     - 0.352%
     - 0.166%
     - 17.34

Over all 32 codes the model's largest difference from the transistors is 0.47% at tt, 0.22% at
ss_cold and 0.785% at ff_hot, each at an end of the range (code 0 at tt and ff_hot, code 31 at
ss_cold). At ff_hot the model runs high by 0.785% at code 0 and 0.14% at code 31. The pair's
large-signal capacitance is taken at code 16 for every code, and the swing and the off switches'
junctions change with the code, so the error slopes across the range. The model's crossing code
lies 0.1 to 1.2 codes above the transistors' and its steps within 0.03% of theirs, so it serves for
the trim but not for a code table.

Trim yield on the model
-----------------------

``make model-fits`` runs the model's fit (``python3 -m dublo.model --fit-only``, the admittance and
drive decks of the model bench) at each corner, nominal and with 8 fixed-seed mismatch samples, from
``tb/records.toml``. ``make trim-yield`` then builds 1000 model parts a corner and runs the
production trim (``dublo/trim.py``) on each, every measurement a model run
(``python3 -m dublo.records yield --parts 1000 --seed 1``). The figures below were made on
2026-12-25 with the model, fit and trim code of commit 4c4c979. The 27 fits took about 30 min on
5 cores and the trim about 4 min on one.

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
     - +0.029%
     - 13 (every part)
     - 0.021 fF of 49.8 fF
   * - ss_cold
     - 1000
     - 1000
     - -0.113%
     - 10 (every part)
     - 0.025 fF of 62.6 fF
   * - ff_hot
     - 1000
     - 1000
     - +0.111%
     - 17 (every part)
     - 0.017 fF of 39.2 fF

No part missed, so ``doc/records/trim_yield_failures.csv`` holds no row. The kit's mismatch moves
each bit by well under 0.1% and C(0) by under 0.01%, against steps of 0.16% to 0.54%, so every
part of a corner lands on one code. The worst errors are the nominal part's own distance from the
target at that code.

What was sampled: the kit's mismatch of every device in the macro at each corner (the MIM units'
area term, the pair, the switches, the drivers, the buffers and the dividers), through the model's
C(0), bit capacitances, I and vn. What was not: process and temperature between the corners, the
MIM's width offset (the kit moves it only between corners), the coil's tolerance, the loss g (held at each
code's nominal), correlations between the parameters (8 samples cannot give them), the model's
own error against the transistors (up to 0.8% at ff_hot, see Model sweep) and the tester's error in
measuring F8.
