Behavioural model
=================

``model/dublo.va`` is the macro with its coil as a differential tank: the coil's inductance L and
series resistance r, the macro's capacitance c and loss g across the tank, and the pair as a
negative conductance ``-i tanh(V / vn)``. OpenVAF compiles it for ngspice (``make osdi``). It is
continuous-time only. Every parameter is a module parameter, and a tank instance is made for one
trim code at one corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source
   * - ``l``, ``r``
     - Differential inductance and series resistance of the coil
     - The coil fixture: 2 L (1 + k) = 9 nH and 2 x 6.9 ohm
   * - ``c``
     - Tank capacitance at the code
     - AC admittance of the macro at that code, plus the pair's large-signal term
   * - ``g``
     - Loss across the tank at the code
     - The drive fit at code 16, moved by each code's small-signal conductance
   * - ``i``, ``vn``
     - Current limit and voltage scale of the pair
     - The drive fit at code 16

Fit
---

The fit runs from block simulations at the corner being judged, never from the oscillation
frequency that the model is compared on. Both block runs use ``tb/drive.spice``: the macro with its
output loads and the coil, and one source across the coil that sets the differential tank voltage.
Two sense sources at TP and TN give the macro's differential current.

- **Admittance.** An AC run at the operating point gives the differential admittance from 1.9 to
  3.0 GHz at each of the 32 codes. At each code we take the frequency where the macro's
  susceptance cancels the coil's, and the capacitance and conductance there.
- **Drive.** At code 16 a sine of 0.05 to 2.5 V differential peak, 2.44 GHz, is held across the
  coil for 12 ns, and the last 8 cycles of the macro's current give its in-phase fundamental, its
  quadrature fundamental and its in-phase third harmonic. I, vn and g are fitted to the
  fundamental and the third harmonic together. The third harmonic sets the model's frequency
  pull, which the fundamental alone leaves free.
- **Large-signal capacitance.** The pair swings far beyond small signal. The amplitude at which
  the drive's in-phase current just feeds the coil's loss is the expected swing. The quadrature
  current there, less the small-signal capacitance at code 16, is added to every code's C.

The coil stays in the drive because a tail-less pair draws a large second harmonic from the centre
tap. With two sources holding each tank node half the drive away from CT, the common mode could not
move, and the model came out 1.2% low at tt (Design failures, Model fitted without the common mode).

``python3 -m dublo.model`` is the command bench ``model`` of ``signoff/dublo.toml``. It runs the two
block decks and the whole circuit with its coil at codes 0, 16 and 31 (the sweep's fast start and
20-cycle measure), fits, runs the model at the same codes and prints ``error_pct``, the largest
frequency error of the model against the transistors. It also prints the fitted ``i_ma``,
``vn_mv``, ``g_drive_us``, the swing, the large-signal term and C at codes 0, 16 and 31, and writes
every parameter to ``fit.json`` in its run folder. ``make model CORNER=ss TEMP=0`` runs it at one
corner. The fit's own code is ``dublo/fit.py`` with its tests in ``tests/test_fit.py``.

Agreement
---------

The CI run of commit 8c62383 (``.ci/run`` on a clean clone) gave, on the six extracted blocks:

.. list-table::
   :header-rows: 1

   * - Corner
     - I
     - vn
     - Swing
     - Large-signal term
     - C(0), C(16), C(31)
     - Model against transistors at codes 0, 16, 31
     - error_pct
   * - tt
     - 5.09 mA
     - 627 mV
     - 1.32 V
     - -6.0 fF
     - 426.0, 475.8, 516.9 fF
     - +0.42%, +0.24%, +0.24%
     - 0.42
   * - ss_cold
     - 4.69 mA
     - 752 mV
     - 1.05 V
     - +6.1 fF
     - 430.5, 493.1, 545.5 fF
     - -0.03%, +0.11%, +0.23%
     - 0.23
   * - ff_hot
     - 6.10 mA
     - 493 mV
     - 1.81 V
     - -16.4 fF
     - 418.6, 457.9, 489.7 fF
     - +0.60%, +0.16%, -0.05%
     - 0.60

The row's limit is 1%. On the core alone drawn (CI run of 4c4c979) the same row gave 0.47%, 0.22%
and 0.78%. The model bench took about 5 min a corner in CI, half of it in the drive deck, whose
step went from 1 to 2 ps once the other blocks were drawn. That moved the row from 0.417% and
0.607% at tt and ff_hot (a ``make check`` run) to 0.416% and 0.603% (the model bench alone on a
copy of the same tree). To bring CI under its time, the drive, the compared transistors and the
model now run at 4 ps, the transistors and the model at one step so that the trapezoidal rule's
frequency error falls mostly out of the comparison. At ff_hot that moved the row from 0.5601% (the
CI run of 68af9db) to 0.545% with the drive alone at 4 ps and 0.5375% with all three (scratch runs
of the model bench; Recorded runs, CI time). The model sweep over all 32 codes and the
trim yield on 1000 model parts a corner are in the Recorded runs note.

Limits of the model
-------------------

- The tanh is odd and memoryless. A tail-less pair compresses and then loses gain as its drains
  swing into triode, so the fit misses the drive's currents by up to about 10% rms. The check in
  ``dublo/fit.py`` stops only a garbled run (20% rms).
- The large-signal term is taken at code 16 and applied to every code. The bank's own large-signal
  change with code is not in the model, which is what the planted faults
  ``msb_switch_lsb_size`` and ``msb_switch_quarter_width`` rely on (the second no longer passes 1%
  on the six extracted blocks, Design failures).
- The row is met on the extracted blocks only. On the schematic core
  (``signoff sim signoff/dublo.toml model --schematic``, run at tt and ff_hot on a tree whose
  circuits, benches and model are those of 4c4c979; not run at ss_cold) the model misses by
  0.97% at tt and 2.12% at ff_hot (+2.1%, +1.33% and +0.86% at codes 0, 16 and 31). The schematic core has none of the drawn wiring capacitance, so
  its tank is smaller and the pair's share of it, which the single large-signal term carries, is
  larger; we did not trace the miss further. The row judges the extracted blocks, as the
  specification asks.
- The model has no common mode, no supply and no start-up transient worth reading. It is for
  frequency against code and for the trim.
