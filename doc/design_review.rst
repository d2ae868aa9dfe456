Design review
=============

The plan was reviewed before design work, and a second review of the plan followed once the
first cut existed. Each finding below is a failing case worked through the plan, with its fix and
the test or run that covers it now. Rows R1 to R8 come from the first review, S1 and S2 from the
second, T1 to T10 from the review of the first cut and of the plan for the drawn core, U1 to U3
and V1 to V5 from the review of the landed specification and of the plan for the other blocks
drawn, and W1 to W8 from the review of the plan for the assembled macro and the start-boost mode,
and X1 from the review of the documents.
W1, W2, W5, W6 and W8 bear on the start-boost mode, built in the sixth package. Where a run is named, it is a bench of a configuration in ``signoff/``, a test under
``tests/``, or a make target whose figures are kept in the Recorded runs note.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss_cold, 0.6 V, code 31. A trim switch gated from VDDC has no overdrive, so the bank
       either loses its range or drops the gm margin under 1.
     - serious
     - The switches are nfet_01v8 gated from VDDB through a driver per bit. With VDDB absent
       every switch is off, which is code 0.
     - ``sweep`` (step, monotonic, range) and ``startup`` (startup, amplitude) at every corner,
       and ``vddb_absent`` for the start with every switch off.
   * - R2
     - tt, mid-code, VDDC 0.60 to 0.65 V. A varactor as fixed capacitance alone exceeds the
       pushing limit, adds loss and follows the transistor corner.
     - serious
     - No varactor. The fixed capacitance is the bank's own 2 x 2 um MIM unit.
     - ``pushing`` and ``sweep``, and ``model`` with its planted fault
       ``msb_switch_lsb_size``. The plan's slip for that fault, the MSB switch's off-state
       bias left out, does not move ``model`` past its limit, and on six extracted blocks the MSB
       switch at a quarter of its width no longer does either (a listed miss); the MSB switch at
       the LSB's size does (Design failures, The planted model fault).
   * - R3
     - ss_cold. A 2 x 2 um MIM unit moves by +21.6% and -19%, which pushed the largest step past
       0.6% and leaves the crossing of slow transistors with low capacitance untrimmable.
     - serious
     - The nominal step sits near 0.4% at tt, so ss_cold stays near 0.52%. The pair carries
       most of the tank capacitance and moves against the MIM at the locked corners.
     - ``sweep`` step row at ss_cold, and ``make crossings``, where code 31 stays below and code 0
       above 2.44 GHz with the passives against the transistors.
   * - R4
     - ss_cold and ff_hot. A fixed C_base/u in the trim predicts a code several steps off.
     - serious
     - The spread is smaller (R2, R3), and the trim walks one code at a time while the error
       falls.
     - ``trim`` at every corner, and ``tests/test_trim.py`` with each corner's sweep.
   * - R5
     - tt, 0.7 V, code 16. A directly fed tail-less pair draws 2 to 3.6 mW.
     - serious
     - A feed resistor of about 100 ohm from VDDC to the centre tap with 10.9 pF of decoupling
       (dublo_feed).
     - ``typ`` (core_power, total_power, and the centre-tap voltage it prints).
   * - R6
     - A 1 ns kick leaves about 0.1 mV of ringing, and a kick at the start of the ramp decays
       before the pair has gain.
     - moderate
     - The kick is applied at the end of the ramp, and t90 is counted from the start of the
       ramp. The pair was sized for margin with a 0.1 mV seed.
     - ``startup`` with 8 mismatch samples at each corner, and ``make early-kick``.
   * - R7
     - ff_hot, 0.9 V. The pair's drain and gate-drain reach about 1.8 V, and stress was printed
       only at typical.
     - moderate
     - ``chain`` prints the peak device voltage at every corner, held by the project's own row
       at 1.95 V.
     - ``chain`` (stress).
   * - R8
     - The pair's capacitance was left out of the tank budget.
     - moderate
     - The budget carries the pair, and the feed resistor holds the centre tap so the bias moves
       less than VDDC.
     - ``pushing`` and ``sweep``.
   * - S1
     - ff_hot, 0.9 V, VDDB 1.98 V, bit off. With the off switch's source and drain pulled to
       VDDB, the gate oxide sees VDDB plus most of the tank swing. Run on a copy of the core with
       the bias inverter moved to VDDB, ``chain`` at ff_hot gave 2.79 V.
     - serious
     - The off-state source and drain are biased at VDDC by an inverter on VDDC and a
       res_high_po resistor per node. The static on-state gate drive has its own row at the
       VDDB maximum of 1.98 V.
     - ``chain`` (stress), ``startup`` (switch_drive), and the planted fault
       ``off_bias_on_vddb``.
   * - S2
     - A high-cap die whose true code is 1 predicts -0.7 from code 16, and the plan's rule
       rejected it. Code 30 likewise predicts 32, and codes 0 and 31 have one neighbour.
     - moderate
     - The prediction is clamped to 0 to 31, only neighbours that exist are measured, and pass
       or fail comes from the best measured error against the specification's 0.5%.
     - ``tests/test_trim.py`` (ends of the range, parts beyond the range).
   * - T1
     - ss_cold, code 31. The first cut met 50 ns only above about 0.58 V (62 ns at 0.57 V), and
       extraction adds capacitance to TP, TN and the bank nodes.
     - serious
     - The feed resistor went from 100 to 72 ohm, the fixed MIM units were dropped, and the pair
       was redrawn with 5 um fingers. Extraction added about 40 fF to the tank, so the pair had to
       shrink to 190 um. The 0.57 V start stays unmet (67 ns on the extracted core) after three
       recorded attempts, because the core power limit at tt fixes the feed resistor and the tank
       capacitance fixes the pair. It is listed in ``signoff/pending``.
     - ``start_margin`` (startup bench at 0.57 V, ss_cold), and ``make margin`` for the critical
       supply at every corner.
   * - T2
     - The sustain bench started the core at 0.5 V, which tests start-up, and ran code 31 while
       the documents said code 16.
     - moderate
     - The bench starts at 0.7 V, sags VDDC to 0.5 V between 40 and 60 ns and measures from 190 to
       200 ns, at code 31, which the documents now say.
     - ``sustain`` (stretch row ``sustain_0v5``).
   * - T3
     - The tag's own order (VDDC first with VDDB absent, then VDDB and the code while the core
       runs) was never simulated.
     - moderate
     - Rows at every corner for the start with VDDB absent and for VDDB at 40 ns with the code
       stepping from 0 to 31 at 60 ns. The early-kick start is recorded.
     - ``vddb_absent`` (``start_vddb_absent``), ``sequence`` (``sequence_amplitude``,
       ``sequence_divider``), ``make early-kick``.
   * - T4
     - Stress was measured at code 0 only and the switch drive at 0.6 V only. At ff_hot, 0.9 V and
       code 31 an on switch's channel dips 0.13 V below VSS with the tank's common-mode second
       harmonic, which put 2.07 V from gate to channel.
     - moderate
     - The stress bench runs codes 0 and 31 at each corner's own VDDC. The bias inverters now pull
       an on switch's channel to about 0.2 VDDC from a divider rather than to VSS, which keeps the
       drive at 1.74 V.
     - ``stress`` (``stress``, ``switch_drive``) and the planted fault ``off_bias_on_vddb``.
   * - T5
     - dublo_div2's latches were never run with mismatch.
     - moderate
     - A row on the divider ratio with 8 fixed-seed samples at every corner.
     - ``chain`` (``divider_mismatch``).
   * - T6
     - The sweep took 9.5 min a corner at 70 ns a code, before extraction slowed every run.
     - moderate
     - Each code starts from the operating point with a 0.1 pC kick and is measured from 15 to
       23 ns of a 26 ns run. A weak off-state bias had left the switch nodes creeping for over a
       microsecond at ss_cold; the bias device is now a low-threshold pfet.
     - ``sweep``, and ``make settle`` against runs measured at 300 to 380 ns.
   * - T7
     - The pair's gate resistance is in no netlist. The first cut's 20 fingers of 10 um with one
       contact gave about 34 ohm a device, which stopped the start at 0.6 V.
     - serious
     - 38 fingers of 5 um contacted at both ends, 3.7 ohm a device from the drawn poly, written
       beside the device in the layout script and the schematic.
     - ``make gate-res``, the extracted core with that resistance in series with each gate.
   * - T8
     - When VDDB falls during a burst nothing drives an on switch's gate down.
     - moderate
     - A keeper per bit (nfet_01v8_lvt gated from VDDC) pulls the gate to VSS once the driver's rail
       is gone. The burst end and VDDC restart are rows at every corner.
     - ``restart`` (``restart``, ``restart_gate``).
   * - T9
     - The power-up benches might start from the powered operating point.
     - checked, wrong
     - None. The transient starts from the ramps' values at zero.
     - A run that printed 0 V on VDDC, the centre tap, the MSB node and its gate at t = 0.
   * - T10
     - A 1 V initial condition across the tank is held through the operating point and drives
       about 72 mA through the coil.
     - moderate
     - No initial condition. The sweep and pushing benches keep the operating point and seed the
       tank with a kick.
     - As T6.
   * - U1
     - tt, VDDC 0.7 V. The frequency at a fixed code falls by about 137 ppm/C, so a part trimmed
       once at 27 C leaves the 0.5% band near 70 C. The kit's MIM has no temperature
       coefficient, so the drift is the pair's and the switches' capacitance.
     - serious for the product
     - None yet. ``make drift`` trims a part at tt and 27 C and reads its code at 0
       and 70 C in one run, on the six extracted blocks, and the datasheet gives df/dT and the
       error at each end. Reducing the drift is a candidate mode for the next package.
     - ``make drift`` (Recorded runs, Temperature drift), outside CI.
   * - U2
     - The specified 1 uA, 1 ns kick leaves about 0.1 mV of ringing, near the tank's thermal
       noise. A smaller seed might stretch the start past 50 ns.
     - checked, holds
     - None. With the kick cut to 50 nA (about 5 uV) the start at 0.6 V, code 31 took 28.6 ns at
       ss_cold, 17.5 ns at tt and 14.0 ns at ff_hot (24.1, 15.8 and 13.6 ns with the specified
       kick), and 31.2 ns at ss_cold with 10 nA. At 0.57 V and 50 nA it took 86.4 ns. These are
       the review's scratch runs on the landed tree (core extracted, other blocks schematic), not
       repeated here.
     - No row. ``startup`` keeps the specified kick.
   * - U3
     - ss_cold, 0.57 V, code 31. Forward body bias of the pair (0.2 V) took t90 from 67 to 22 ns
       in the review's scratch runs, at a higher tt core power and a deep n-well round the pair.
     - checked, a lever
     - Built as the start-boost mode (sixth package): the pair in its own p-well (BODY) in a deep
       n-well, forward biased while VDDB is absent, which is when every start happens.
       ``start_margin`` is a normal-mode row (VDDB up) and stays unmet (``signoff/pending``).
     - ``boost_start``, ``boost_start_slow`` and ``boost_stress`` at every corner, and
       ``make boost-margin`` for the lowest boosted start supply (Recorded runs, Start-boost mode).
   * - V1
     - A circuit fault that patches only a cell's schematic stops working once the cell is drawn,
       because every bench simulates the extraction of the unpatched layout.
     - serious
     - Every fault that patches a drawn cell patches its layout script too and redraws the
       layouts (``build`` in its entry): ``off_bias_on_vddb`` now patches ``layout/dublo_trim.tcl``.
       The new fault ``div2_slave_same_phase`` clocks both latches of the divide-by-2 from one
       phase in the cell and its script alike.
     - The faults of every configuration in CI, and the distance past each limit in Recorded
       runs (Planted faults on six extracted blocks).
   * - V2
     - Five more configurations in series with the macro's and every run slower with six
       extracted blocks put CI near an hour.
     - serious
     - The block configurations and the dividers' rows run beside the macro's run (``make pex``),
       and the chain bench (divider and its mismatch, 27 runs) starts from the operating point
       with a short kick. The feed's power and the carry step run that way from the first.
     - The CI time and its longest runs in Recorded runs (CI time).
   * - V3
     - A start row seeded at the tank's thermal noise would copy the start-up row: the specified
       kick already leaves about that much.
     - checked, dropped
     - None. U2 records the smaller seeds.
     - As U2.
   * - V4
     - The routes of TP, TN and CT are in no netlist, and code 16 at tt had about 13 fF
       differential left above the typical row's 2.38 GHz.
     - serious
     - 8 fF on each of TP, TN and CT in ``src/dublo.spice``, from a floorplan with the core on the
       coil edge and the buffers mirrored beside it. Code 16 at tt fell from 2.412 to 2.402 GHz on
       the schematic blocks and to 2.397 GHz with all six drawn, so the bank was not re-centred.
     - ``typ`` (``typical``) and ``sweep`` (``range``), and the baseline run in Recorded runs. In
       the assembled macro the routes are extracted (7.3 fF on TP and TN, Recorded runs, Macro
       routes), and code 16 at tt runs at 2.3968 GHz.
   * - V5
     - The buffer, the divide-by-2 and the feed used the generic res_high_po, which the
       generator does not draw, and the review's fixed-width models gave +11% on the buffer's
       feedback and -13% on the feed at ff_hot.
     - serious
     - Renamed to res_high_po_0p35, _0p69 and _5p73. The sign-off loads the kit's combined model
       set, where each fixed-width device is the generic res_high_po at its width, so a bench of
       each pair of names at the three corners gave equal values (16.48 kohm a buffer leg and
       150 ohm a feed leg at tt, 59 ohm of it the contact head). The +11% is the kit's separate
       fixed-width model files, which the sign-off does not load. No size moved. The divide-by-2's
       bias resistor became four drawn legs of 10.28 um, since each leg has its own heads.
     - LVS of each drawn block, and the baseline run in Recorded runs.
   * - W1
     - ss_cold and tt. The pair's source junctions pass 63 pA at 0.3 V and 45 nA at 0.5 V, so a
       1 Mohm pull-up leaves the body near 0.5 V, and a boost left on while transmitting breaks the
       core power row at tt and the bank's range at ss_cold.
     - serious
     - The boost is on only while VDDB is absent, an nfet gated by VDDB empties the body, and a
       network sets the body level itself: a divider of 0.58 of VDDC (112 and 154 um of
       res_high_po_0p35) with two diode-connected LVT clamps (40 um, L = 0.5 um each), which hold
       BODY near 0.32 V at ff_hot and 0.9 V, where the divider alone gives 0.52 V.
     - ``boost_start`` and ``boost_start_slow`` (the network's level with and without the ramp's
       lift) and ``boost_stress`` at every corner; with VDDB up, ``typical``, ``core_power`` and every
       other row. BODY and the network's current in ``make boost-body``.
   * - W2
     - A row on the change of mode could not fail in a short run, since the body rises over
       0.3 to 1.5 us after release, and a long run on the extracted macro costs 17 to 23 minutes a
       corner.
     - serious
     - No mode pin, so no change of mode while transmitting. The fast direction, VDDB rising, is
       inside the sequence rows.
     - ``sequence_amplitude`` and ``sequence_divider`` cover the fast direction: VDDB rises at
       40 ns and its nfet (30 um) empties BODY, which ``tb/sequence.sp`` now records for the
       datasheet's power-up curve. ``make hold`` gives the lowest VDDC that keeps 0.4 V through it.
   * - W3
     - The planned boost rows, with mismatch samples, a fault on them and long mode-change runs,
       would take CI to 50 to 60 minutes.
     - serious
     - For this package: ``signoff/macro.toml`` runs beside the macro's benches on two cores, with
       three start-up runs and one LVS fault, and every whole-circuit run simulates the extracted
       macro. While drawing, ``signoff sim`` of ``startup`` at tt (three runs side by side) took
       194 s on the extracted macro against 202 s on six extracted blocks. The boost rows are not
       built.
     - The CI run of 870075e took 36.2 min, its rows 202 CPU-min against 193 on six extracted
       blocks (Recorded runs, CI time). In the sixth package the boost rows were built without
       samples, from the operating point where the row allows, and the fault on a three-run row;
       the CI run of 3183723 still took 59.9 min, over 45 (Recorded runs, CI time): the extracted
       macro runs about 10% slower a run, and the two model faults ran their corners one after
       another. The run of 1c56a70 overran CI's 120 min on a slower machine; with every
       whole-circuit bench but ``typ``, the trim and the phase-noise bench at 4 ps, ``.ci/run`` on
       146c770 took 78.6 min on a machine where ``typ`` at tt took 350 s against 88.4 s (Recorded
       runs, CI time).
   * - W4
     - ``tb/stress.sp`` probes the bank nodes and the switch gates inside the core. Once the macro
       is the listed cell, a layout fault leaves only the top cell's labels to name nets, so the
       stress run of a layout fault would crash.
     - serious
     - ``layout/dublo.tcl`` labels XCORE/A0 to XCORE/B4 and G0 to S4 in the top cell, as the
       schematic names them. In the sixth package those labels were found missing from the GDS:
       Magic writes no label whose text holds a slash. They are now XCORE_A0 to XCORE_B4 and
       XCORE_BODY, with the underscore that signoff gives the hierarchy's dot, placed on the core's
       own labels.
     - A layout fault run once by hand in the fifth package: ``trim_pins_crossed`` planted in a
       copy, which fails LVS, and ``stress`` at tt on its extraction printed every probe
       (1.329 V); how it named the probes without the labels was not traced. In the sixth package,
       with the labels in the GDS (KLayout lists all eleven in the built macro's top cell), the
       same fault planted in a copy again gave LVS unmatched and ``stress`` at tt printed every
       probe (1.331 V). The faults in CI.
   * - W5
     - The boost fault first planned, the body switch's gate on VDDC, leaves the body at 0.50 V at
       ss_cold and cannot fail its row.
     - serious
     - The fault becomes the pair's p-well taps strapped to VSS in the cell and the core's script.
       The taps were the network's only joint between its two sides, so the patch netlists the
       left half as its own net and the faulted layout still matches its cell.
     - ``pwell_taps_on_vss`` in ``signoff/dublo.toml`` (fails ``boost_start``): at ss_cold and
       0.55 V the faulted macro did not start within the 80 ns run (``signoff sim`` in a copy).
   * - W6
     - The vertical npn of the sources, the p-well and the deep n-well is in no extracted netlist,
       and at these currents its beta is near 1.
     - minor
     - Booked by hand from the kit's npn_05v5 model: 58 um2 of the pair's sources as copies of the
       kit's 1 um2 device, biased at BODY's level with its collector on VDDC.
     - ``make boost-body`` (Recorded runs, Start-boost mode).
   * - W7
     - At ff_hot and 0.9 V the core draws up to about 3 mA, against the 1.9 mA planned for the CT
       route.
     - minor
     - CT runs on an 8 um metal 5 strap from its pin to a via 4 field on the feed's top plate, and
       the core's return leaves the pair's source bar at both ends for a metal 2 and 3 plate and bus
       to 8.3 um metal 5 VSS straps. VDDC, VDDB and VSS are sized with via fields for under 5 mV.
     - The supply drop computed from the drawn straps in Recorded runs (Supply drop).
   * - W8
     - The body currents in U3 came from windows not aligned to whole cycles.
     - minor
     - Body currents are recorded as whole-cycle averages.
     - The boost benches print BODY averaged over 20 whole cycles (``body_avg_v``), and
       ``make boost-body`` books the network's and the npn's currents at that level.
   * - X1
     - CLKP phased against TP; a part trimmed once at 27 C and 0.7 V, run at ss_cold.
     - minor
     - The pin tables drop "in phase"; the trimmed row and Production trim name the trim's VDDC
       and temperature.
     - Documents only; no bench.
