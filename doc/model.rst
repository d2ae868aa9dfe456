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

The CI run of commit 4c4c979 (``.ci/run`` on a clean clone) gave, on the extracted core:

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
     - 5.25 mA
     - 640 mV
     - 1.32 V
     - -6.6 fF
     - 419.3, 469.1, 510.2 fF
     - +0.47%, +0.30%, +0.30%
     - 0.47
   * - ss_cold
     - 4.87 mA
     - 767 mV
     - 1.05 V
     - +6.3 fF
     - 424.7, 487.3, 539.7 fF
     - -0.05%, +0.10%, +0.22%
     - 0.22
   * - ff_hot
     - 6.23 mA
     - 503 mV
     - 1.80 V
     - -18.3 fF
     - 410.5, 449.7, 481.6 fF
     - +0.78%, +0.34%, +0.13%
     - 0.78

The row's limit is 1%. The model bench takes about 5.5 min a corner in CI, most of it in the drive
deck. The model sweep over all 32 codes and the trim yield on 1000 model parts a corner are in the
Recorded runs note.

Limits of the model
-------------------

- The tanh is odd and memoryless. A tail-less pair compresses and then loses gain as its drains
  swing into triode, so the fit misses the drive's currents by up to about 10% rms. The check in
  ``dublo/fit.py`` stops only a garbled run (20% rms).
- The large-signal term is taken at code 16 and applied to every code. The bank's own large-signal
  change with code is not in the model, which is what the planted fault
  ``msb_switch_quarter_width`` relies on.
- The row is met on the extracted core only. On the schematic core
  (``signoff sim signoff/dublo.toml model --schematic``, run at tt and ff_hot on a tree whose
  circuits, benches and model are those of 4c4c979; not run at ss_cold) the model misses by
  0.97% at tt and 2.12% at ff_hot (+2.1%, +1.33% and +0.86% at codes 0, 16 and 31). The schematic core has none of the drawn wiring capacitance, so
  its tank is smaller and the pair's share of it, which the single large-signal term carries, is
  larger; we did not trace the miss further. The row judges the extracted core, as the
  specification asks.
- The model has no common mode, no supply and no start-up transient worth reading. It is for
  frequency against code and for the trim.
