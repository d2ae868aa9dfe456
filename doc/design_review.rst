Design review
=============

The plan was reviewed before design work, and a second review of the plan followed once the
first cut existed. Each finding below is a failing case worked through the plan, with its fix and
the test or run that covers it now. Rows R1 to R8 come from the first review and S1 and S2 from the
second. Where a run is named, it is a bench of ``signoff/dublo.toml`` or a test under ``tests/``.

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
     - ``sweep`` (step, monotonic, range) and ``startup`` (startup, amplitude) at every corner.
       The start with VDDB absent is not run yet and is listed as pending.
   * - R2
     - tt, mid-code, VDDC 0.60 to 0.65 V. A varactor as fixed capacitance alone exceeds the
       pushing limit, adds loss and follows the transistor corner.
     - serious
     - No varactor. The fixed capacitance is the bank's own 2 x 2 um MIM unit.
     - ``pushing`` and ``sweep``.
   * - R3
     - ss_cold. A 2 x 2 um MIM unit moves by +21.6% and -19%, which pushed the largest step past
       0.6% and leaves the crossing of slow transistors with low capacitance untrimmable.
     - serious
     - The nominal step sits near 0.4% at tt, so ss_cold stays near 0.52%. The pair carries
       most of the tank capacitance and moves against the MIM at the locked corners.
     - ``sweep`` step row at ss_cold. The crossing run is not done yet and is listed as pending.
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
     - ``startup`` with 8 mismatch samples at each corner. The early-kick run is not done yet and
       is listed as pending.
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
