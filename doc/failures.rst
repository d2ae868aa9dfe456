Design failures
===============

Each note gives what failed, why, and what changed. The runs were made while designing, with
``signoff sim`` on one bench at one corner unless a note says otherwise.

Pair too small to start at ss_cold
----------------------------------

The first pair (nfet_01v8_lvt, W = 88 um, L = 0.35 um) did not start at ss_cold, 0.6 V, code 31.
An AC analysis of the tank at the operating point gave gm/gm_crit of 1.04. Two things were
missed in the budget. The pair sits in moderate inversion with gm/Id near 22 /V, not deep
subthreshold, so it needs about 0.15 mA per device. The feed resistor's 20 mV drop then costs
about 40% of that gm, since the current is nearly exponential in VGS.

We moved the pair to W = 200 um at L = 0.3 um, the length with the highest gm per gate
capacitance at ss_cold (scanned from 0.25 to 0.5 um). The same analysis now gives 1.81, and t90 at
ss_cold is 25 ns.

Corner spread past the trim range
---------------------------------

With the small pair, MIM units made most of the tank. At ff_hot, 0.9 V, code 31 still ran above
2.44 GHz, because the transistor capacitance did not move far enough against the MIM's -19%.
The larger pair carries most of the tank capacitance, so the fixed array shrank from 21 units to 3.
The crossing code is now 12.2 at ss_cold, 15.4 at tt and 20.9 at ff_hot.

Uneven trim steps
-----------------

The first bank had binary switch widths and equal bias resistors. The step from code 15 to 16
was 0.68% at tt against 0.42% for the LSB. A fit of C(code) showed the LSB about 12% short per unit.
Two effects hit the small bits and not the large ones.

- The bias resistor's own end capacitance adds to the off-state node.
- Its conductance shunts the off-state node when the node holds only one or two units.

Both effects shrink the small bits' on-off difference. Each bit's resistor length is set near its
own optimum (60, 30, 80, 160 and 320 um), and the switch widths (2.5, 8.6, 19, 40 and 80 um)
equalise the per-unit step within 1%. The per-unit step also fell to about 3.4 fF, so the largest
step at ss_cold is 0.52%.

Off-state bias at VDDB over-stresses the switch oxide
-----------------------------------------------------

With the off switch's source and drain pulled to VDDB, the gate oxide saw 2.79 V at ff_hot
(``chain`` on a copy of the core). The bias inverter now runs on VDDC, so an off switch sits at
VDDC and the peak is 1.72 V. This also keeps the junctions reverse biased when VDDB is absent.

Bench mistakes
--------------

- ngspice does not take ``cross=last-20`` in a measure. The tank frequency is timed over a fixed
  count of rising crossings after a fixed delay.
- A measure window cannot come from another measure in netlist form. The whole-circuit benches
  measure in a ``.control`` block and pass times with ``$&``.
- After ``reset`` each transient lands in a new plot, so the per-code results of a loop were lost.
  The sweep and pushing loops keep their results in the ``const`` plot.
- ``alterparam`` does not take an indexed vector. The loop copies the element to a scalar first.
- ``.noise`` wrote nothing after the transient's ``save`` list. The noise bench deletes the list
  first. A stop frequency written as an expression was read as the start, which gave a single
  point without device contributions, so it is computed into a vector.
- ``wrdata`` kept the quotes of a quoted file name. The trim writes plain names in its run folder.
- A parameter is not a vector in ``.control``. The F8 threshold is taken from ``v(vddb)``.
- ngspice takes the last ``.param`` of a name without a warning, and signoff writes ``vdd``,
  ``vddb`` and a row's ``at`` after the deck. The fixture's event knobs have their defaults in the
  fixture alone, and decks change them only with ``alterparam`` and ``reset``.
- A ``save`` placed before ``reset`` is dropped, so the first sweep and pushing loops saved every
  node. The loops now save after each ``reset``.

Divider and buffer blocks
-------------------------

- dublo_div2: ngspice stopped with a BSIM4 parameter error for nfet_01v8 at w = 4, l = 1 with
  nf = 2 or 4. The bias devices use w = 8, l = 1, nf = 4, which pass at every corner.
- dublo_div2: the symmetric divider sits at its metastable point in the block bench, so that
  bench starts it with an initial condition. In the whole circuit the clock edges start it.
- dublo_div4: the first sizing (0.84 um everywhere) failed above 2.75 GHz input at ss with 2 to
  3 fF of route on each net, because the first flop's output did not reach the rail in half a
  cycle. Its output stage is 1.26 um now.
- dublo_div4: shrinking the second flop's clock gates to unload the first flop moved the failure
  into the second flop. They are back at 0.84 um, with a 1.26 um pull-up on its output.
- dublo_buffer: two inverters, as planned, did not reach full swing at ss_cold with a 0.2 V
  input into 30 fF (best 1.20 V of 1.62 V). The buffer has four inverters now, which keeps OUT in
  phase with IN.
- dublo_buffer: with a 2:1 p/n ratio the chain settled at a rail at ss on large swings, because
  the nfet wins and the next stage latches. The low-threshold stages use 3:1.
- dublo_buffer: the kit picks the model bin from the total width, and some finger counts lose
  most of the current (pfet_01v8 w = 5.04 um with nf = 3 gives about 15% of nf = 1). Every nf
  in the cells was checked against nf = 1.
- dublo_buffer: one lumped feedback resistor read the phase margin about 8 degrees high at ss,
  because at 2.44 GHz it behaves as a distributed line. At 280 kohm the eight-leg model gave only
  37 degrees. The resistor is now eight series legs of about 125 kohm in all, with a 53 fF coupling
  capacitor.
- buffer bench: a supply with only a PWL ramp is 0 V at the AC operating point, which read the
  loop gain as -1. The supplies carry a dc value as well.

Start margin of about 20 mV at ss_cold
--------------------------------------

The first cut met the 50 ns start at ss_cold only above about 0.58 V (62 ns at 0.57 V), and its
pair had 20 fingers of 10 um contacted at one end. The kit's FET models carry no gate resistance
and the extraction is capacitance only, so no netlist showed the roughly 34 ohm a device that this
drawing gives. With the pair in weak inversion near its critical supply, every loss counts several
times over in the growth rate. In scratch runs at ss_cold, 0.57 V, code 31 (schematic):

- The feed resistor drops about 16 mV at ss_cold, which costs about 40% of the pair's gm. Taking
  it from 100 to 70 ohm moved t90 from 62 to 43 ns and the core power at tt from 1.17 to 1.33 mW.
  At 60 ohm the power reached 1.40 mW.
- A shorter pair does not help. The threshold of nfet_01v8_lvt rises at short length, so gm per
  farad at ss_cold is nearly the same from L = 0.15 to 0.3 um, and L = 0.3 um keeps the most
  current per width.
- The pair carries about 80% of the tank capacitance in steady oscillation, but far less in weak
  inversion at start-up, so moving capacitance from the fixed MIM units into the pair helps the
  start. Each 10 um of pair width lowers the tt frequency by about 2%, so the width is set by the
  frequency, not by the start.
- Gate resistance costs about 3.5 ns per ohm at this supply, and it also raised the tt core power
  by about 0.1 mW in these runs. Narrow fingers lower it but lose current to the narrow-width
  threshold rise (2 um fingers give 68% of the current of 10 um fingers at ss_cold).

On the schematic we first took 42 fingers of 5 um contacted at both ends (3.5 ohm a device with
one 152 ohm poly contact at each end), W = 210 um, no fixed MIM units, and a feed of two 144 ohm legs
(about 72 ohm at tt). With the gate resistance in the schematic this gave 2.445 GHz and 1.390 mW at
tt, and t90 of 22.7 ns at 0.6 V and 55.3 ns at 0.57 V at ss_cold. The drawn core then lost pair
width to its wiring (next note). The 0.57 V start stays unmet after the three attempts recorded in
Recorded runs (Start margin), because the core power limit at tt bounds the feed resistor and the tank
capacitance bounds the pair.

Wiring capacitance of the drawn core
------------------------------------

The first drawing put the MIM arrays at the far ends of the core with long metal 4 bars, and ran
the pair's drain tracks over every finger. Extraction gave 68 fF from each tank node to VSS and
35 fF from TP to TN, about 70 fF across the tank against the schematic's 4 fF estimate, and the tt
frequency at code 16 fell from 2.445 to 2.253 GHz. The arrays now sit under the pair with narrow
top-plate straps and one bar, the pair's drains and sources keep metal 1 only near their vias, and
the pair alternates in pairs of units. That gave 38 fF to VSS and 18 fF from TP to TN. The pair
itself accounts for about 25 fF to VSS and 15 fF TP to TN before any wiring. The pair then shrank
from 210 to 190 um (38 fingers) to bring code 16 at tt back to about 2.41 GHz.

The partial metal 1 leaves each drain strip on local interconnect for part of its length. The kit
gives no current limit for local interconnect, so its current density is not checked.

Bit weights on the drawn core
-----------------------------

On the extracted core the ss_cold sweep gave a largest step of 0.686% (code 7 to 8) against 0.6%.
A fit of 1/f^2 to the code bits showed bits 0 and 1 about 4% light per unit and bits 3 and 4 3 to 5%
heavy, because the small bits' switch nodes carry more wiring capacitance per unit. A small-signal
AC run of each bit did not show the same split, so the widths were set from the sweep. The switches
of bits 2, 3 and 4 went from 19, 40 and 80 um to 22, 50 and 105 um, which adds off-state capacitance
where the bits were heavy and lowers the switch loss at code 31. The ss_cold sweep then gave bit
weights within 0.3% per unit and a largest step of 0.536%.

Switch drive over the VDDB rail
-------------------------------

With the stress bench at each corner's own VDDC, an on switch at ff_hot saw 2.07 V from gate to
channel against the 1.98 V drive row. The channel of an on switch follows the tank's common-mode
second harmonic through the MIM units and dipped 0.13 V below VSS. The bias inverters now pull an
on switch's source and drain to a divider at about 0.2 VDDC (7 uA from VDDC) instead of VSS, and
the drive at ff_hot fell to 1.74 V.

Off-state bias too weak at 0.6 V
--------------------------------

The off-state bias pfet (pfet_01v8, 0.42 um) is subthreshold at 0.6 V and 0 C, so the off switches'
nodes crept for more than a microsecond. The ss_cold frequency at code 0 was still moving at 1.4 us,
the sweep's fast start read 0.17% above a run measured at 300 to 380 ns, and with VDDB absent at
0.6 V the MSB bias node reached only 0.35 V. The bias device is now pfet_01v8_lvt, 1 um by 0.35 um.
The gate keeper is nfet_01v8_lvt, 0.84 um by 0.5 um, which pulls a floating gate down at 0.6 V (the
first keeper, nfet_01v8 with l = 4 um, passed 75 nA there).

Planted faults after the split
------------------------------

Moving the bit drivers into dublo_trim and redrawing the pair left both circuit faults unable to
apply. The off-state bias fault now patches dublo_trim. The cross-coupling fault now patches the
layout script, because the pair is simulated from its extraction and a slip in the schematic no
longer reaches the benches.

Record configurations
---------------------

- A row whose bench never uses ``{vdd}`` is refused where the corner sets VDDC. The divider rows of
  the crossing configuration carry a reason, because the dividers run on VDDB alone.
- Two ``signoff sim`` runs of one bench share a folder unless ``--out`` names another.

Model fitted without the common mode
------------------------------------

The first drive deck held each tank node half the drive away from CT with two sources, so the
tank's common mode could not move. A tail-less pair draws a large second harmonic from the centre
tap, and with the common mode held the pair's in-phase current turned positive above 1.3 V. The fit
gave I = 28 mA, vn = 1.24 V and g = 18 mS, and the model ran 1.24% low at tt (2.383 against
2.412 GHz at code 16, ``signoff sim signoff/dublo.toml model --corner tt``). The drive now keeps
the coil and sets the differential voltage with one source across it, and the same run gave 0.32%.

Model from the small-signal capacitance alone
---------------------------------------------

With C(k) from the AC run alone and the tanh fitted to the fundamental, the model missed by -0.32%
at tt, +0.93% at ss_cold and -1.39% at ff_hot (one ``make model`` run at each corner). At ff_hot the
tank swings 1.8 V, and under that drive the pair's capacitance is 18 fF below its small-signal
value. With that large-signal term added the model overshot to +0.98% at ff_hot, because a tanh
fitted to the fundamental makes less third harmonic than the pair (1.8 against 2.25 mA at 1.75 V,
ff_hot), so its frequency pull was too small. The fit now takes the third harmonic beside the
fundamental, and the three corners gave 0.47%, 0.22% and 0.78%. The drive also had to reach 2.5 V,
because at ff_hot the swing that balances the coil's loss is 1.8 V.

The planted model fault
-----------------------

The model's planted fault must move ``model.error_pct`` past 1% at some corner. The slip in the
plan, the MSB switch's off-state bias left out, does not. We ran each slip below through the model
bench on a patched copy (``signoff sim signoff/dublo.toml model --corner C``), against 0.47% at
tt, 0.22% at ss_cold and 0.78% at ff_hot for the design as built (0.97% at tt and 2.12% at ff_hot
on the schematic core, for the two slips run there).

.. list-table::
   :header-rows: 1

   * - Slip
     - Corners run
     - model.error_pct
     - What happened
   * - MSB bias output off S4, so A4 and B4 float
     - ff_hot (first fit)
     - 1.38 against 1.39
     - The floating nodes sit at 0 V in the AC run and self-bias a few hundred mV higher in
       oscillation. AC and transistors moved code 0 by -0.29% and -0.21%.
   * - Bit 3's bias resistors on S4 (schematic core)
     - tt, ff_hot
     - 0.99, 2.12 against 0.97, 2.12
     - Bit 3's off-state bias follows the MSB's. Nothing moved.
   * - The MSB's bias resistors on S3 (schematic core)
     - tt, ff_hot
     - 0.94, 2.13 against 0.97, 2.12
     - The mirror of the slip above. Nothing moved.
   * - MSB bias pin of the core tied to VSS at the top level
     - tt, ss_cold, ff_hot
     - 0.38, 0.22, 0.65
     - The off MSB's nodes sit at VSS in both runs and the error fell.
   * - MSB driver on VDDC
     - tt, ss_cold, ff_hot
     - 0.55, 0.19, 0.95
     - The keeper, gated from VDDC, holds the gate at VSS, so the MSB is off in both runs.
   * - Off-state bias inverter fed from TRIMB
     - tt, ss_cold, ff_hot
     - 0.42, 0.21, 0.73
     - Off switches sit at 0.2 VDDC and on switches at VDDC. The AC run follows both.
   * - MSB bias output on its gate net
     - tt, ss_cold, ff_hot
     - 0.36, 0.22, 0.62
     - The gate settles between the two drivers. The AC run follows it.
   * - Keeper gated from VDDB
     - tt, ss_cold, ff_hot
     - 0.56, 0.04, 0.98
     - Every gate is held at VSS, so every code is code 0 in both runs.
   * - First inverter of each driver on VDDC
     - tt, ff_hot
     - 0.27, 0.76
     - At tt an off bit's gate rises with the contention and every bit is on in both runs.
       At ff_hot nothing moved.
   * - Centre-tap decoupling left out
     - tt, ff_hot
     - 0.36, 0.46
     - The frequency fell by 5 to 9%, and the drive at code 16 carried it into the model.
   * - MSB switch drawn at 10.5 um
     - tt, ff_hot
     - 0.43, 0.50
     - The 0.53 um fingers merge their diffusions, so A4 and B4 extract as one net and the MSB's
       capacitors sit in series at every code. A drawing error, not a model fault (DRC was not
       run on it).
   * - MSB switch at bit 3's width, 50 um, drawn only
     - tt, ff_hot
     - 0.53, 1.004
     - Past the limit at ff_hot by a hair, and a layout that no longer matches its schematic.
   * - MSB switch at 26 um, bit 2's four units of 6.6 um, in schematic and layout
     - tt, ff_hot, drawn core changed
     - 0.51, 1.12
     - Caught. Code 0 went from +0.78% to +1.12% at ff_hot.

The bank's off-state nodes self-bias close to their AC operating point, and the junctions are a
small share of each bit, so the small-signal C(k) follows the bank in large signal. Whatever acts
on every code alike reaches the model through the drive at code 16. A slip that the model misses
must change the large-signal capacitance with the code, and most slips in the drivers, the feed
or the top level do not.

The narrow MSB switch does. Probed at ff_hot and code 0 on the extracted core (a copy of the model
bench's whole-circuit deck, not committed, run at codes 0 and 16 with the MSB's nodes saved), the off MSB's
nodes swing 1.41 V peak to peak down to 0.40 V with the 26 um switch, against 1.07 V down to
0.53 V as built: with a quarter of the switch's drain and source capacitance they follow the tank
further, over a wider stretch of their capacitance-voltage curve, which the AC run sees only at
its bias. At code 16 the MSB is on and its nodes stay under 0.37 V either way, so the model's
large-signal term, taken there, carries none of it. It is the fault ``msb_switch_quarter_width``
in ``signoff/dublo.toml``, with its patch in ``tests/faults/``; the first lines of the patch say
why it stands in for the plan's slip. The patch changes the schematic and the drawn core
alike, as a sizing slip would, so LVS does not flag it.

With all six blocks drawn the model agrees better at ff_hot (0.61% against 0.78%), and the same
fault reached only 0.96% there, under the 1% it must pass (``signoff run signoff/dublo.toml`` in
``make check`` on the working tree, before the model's drive step went from 1 to 2 ps), and 0.95%
in the CI run of 8c62383. It stays
in ``signoff/dublo.toml`` as a listed miss in ``signoff/pending``. Two narrower copies of the slip
were run through the model bench with its 2 ps drive step, on patched copies of the tree, at tt
and ff_hot (``signoff sim signoff/dublo.toml model --corner tt,ff_hot``):

.. list-table::
   :header-rows: 1

   * - Slip
     - model.error_pct, tt and ff_hot
   * - As built
     - 0.42, 0.60
   * - MSB switch with bit 1's line (8.6 um, two fingers)
     - 0.29, 1.002
   * - MSB switch with bit 0's line (2.5 um, one finger)
     - 0.19, 1.36

The second is past the limit by a hair, the third clearly. It is the fault ``msb_switch_lsb_size``,
a copy of the LSB's switch line onto the MSB in the schematic and the layout script alike.

Drawing the other five blocks
-----------------------------

Each block was drawn by its own script and brought to a clean DRC and a matched LVS with
``signoff extract`` and ``signoff run`` on its configuration. What failed on the way:

- Vias off the grid. Magic snaps a via cut whose centre is off the 5 nm grid and drops the cuts
  that end up too small, with only "problems occurred" in its log. The buffer's feedback resistor
  lost its via 1 and via 2 at the gate end (an open in LVS), and the feed's decoupling lost some of
  its via 3 field (DRC and LVS still passed). Both scripts now snap the resistor's position and the
  field's origin to the grid.
- dublo_buffer, LVS: the output stage's gate spine was placed from the wrong contact strip and
  shorted the predriver's output to VDDB. It is now placed from the leftmost strip of both devices.
- dublo_buffer, DRC: the drawn n-well stopped 0.05 um above the generator's wells and left notches
  (nwell.2a), and the gate's via stack sat 0.4 um from the MIM's bottom plate against 1.2 um
  (capm.2b, capm.11). The well now reaches 0.6 um below the pfets, and the MIM moved 1 um left.
- dublo_buffer, loading of the tank: drawn, the buffer's input reads about 13 fF and 33 kohm at
  2.44 GHz against 9 fF and 60 to 68 kohm on the schematic (``tb/buffer.sp`` on the extraction).
  The bottom plate's wiring (1.6 fF), the gate's wiring to the rails (1.4 fF), 0.3 fF from the gate
  to the first stage's output, which that stage multiplies, and the resistor's heads account for
  it. Contacting the single-finger gates at one end and moving the drain line off the gate
  contacts took the input from 14.2 to 13.4 fF. The rest stays: code 16 at tt fell from 2.402 to
  2.397 GHz and the start at ss_cold, 0.57 V from 69.6 to 73.6 ns (single-corner runs of ``typ``
  and ``startup`` with all six blocks drawn).
- dublo_div2, DRC: the unused gate pad of a single-finger device at L = 0.15 um is 0.067 um2 of
  metal 1, under the 0.083 um2 of met1.6. Both pads of each switch are lengthened.
- dublo_div2, LVS: one row of bias diodes left its drain strip floating. Both rows now reach the
  bias bar on metal 3.
- dublo_div2, floorplan: two rows of ten-finger tails kept the latches 18 um apart, with 24.6 um
  latch-to-latch tracks, about 8 fF an output and 12 fF of clock input. The latches now sit in the
  middle over tails of four rows of five-finger units, which gave about 1 fF a track and 6.8 fF of
  clock input. Widening the track pitch alone did not help, since the length set the capacitance.
- dublo_div2, clock balance: with both clock tracks on one side, INN carried 0.44 fF more than INP
  and the two were coupled by 0.75 fF. INP now runs above the clock row and INN below it (2.37 and
  2.39 fF).
- dublo_div2, bias resistor: a drawn res_high_po_0p69 leg carries its own contact heads (about
  390 ohm), so four legs of 43.5 / 4 um read low against one 43.5 um resistor. The schematic now
  has the four legs of 10.28 um that keep 21.8 kohm at tt.
- dublo_div4: the flop outputs q1 and q2 span their own first stage and the next stage's gates and
  extract at 6.3 and 4.3 fF, over the 2 to 3 fF planned. The drawn block divides at 2.4 GHz at
  ss_cold but not at 2.6 GHz, where the schematic still did. In the macro it sees the tank
  frequency over 2, and its row at 1.3 GHz is met at every corner.
- dublo_feed, DRC: the tap ring's side pieces only butted against the top and bottom pieces, so
  the inset local interconnect left 0.1 um notches at the corners (li.3). The side pieces now
  overlap the corners.
- dublo_trim, DRC: an input stub stopped 0.14 um short of the pfet's gate pad on the same net
  (li.3). The stub now reaches the pad.
- The dividers' rows: ``signoff run`` refuses ``div2_ratio`` and ``div4_ratio`` at the three
  corners, because the dividers have no VDDC and their locked rows carry no reason for a deck
  that never uses ``{vdd}`` (the crossing configuration met the same check and gives its own
  divider rows a reason). The rows stand in ``signoff/pending`` with a ``tool:`` reason, and
  ``make rows-div2`` and ``make rows-div4`` run them one corner at a time, where the check does
  not arise. The divide-by-2's planted fault is judged by the same command.

Assembling the macro
--------------------

``layout/dublo.tcl`` was brought to a clean DRC and a matched LVS with ``signoff extract`` and
``signoff run --only drc,lvs,lef,pex`` on ``signoff/macro.toml``. What failed on the way:

- The blocks' sizes came out 200 times too small, so the first floorplan was 4.5 x 28.6 um.
  ``layout/draw.tcl`` sets Magic's units to microns, and the script scaled ``box values`` as if
  they were internal units. It now takes them as they come.
- Via 4 drawn at the cut's own 0.8 um gave no cut in the GDS, and TP, TN and CT were open at their
  pins. Magic draws a via 4 contact with its 0.19 um metal 4 border (1.18 um), as its via 1 to via 3
  carry theirs, and the helper in ``layout/draw.tcl`` now does.
- CLKP and CLKN missed the buffers' output devices in LVS. The output's metal 2 is a C round the
  drain vias, and the first via 2 landed in its empty middle. It now sits on the top bar.
- VDDB of the divide-by-2 was open: its via stack went to the middle of the merged metal 2 shape
  (the rail and the bias leg above it), 1.2 um above the 0.5 um rail. It now lands on the rail.
- Via 2 spacing in the trim channel: the drivers' G1 pin and the core's sit 0.3 um apart, so their
  two via 2 on one track broke via2.2. Where the two metal 3 lines overlap, the net takes no track.
- The carrier route is 42 fF a side in the extraction (``make routes``), against the 10 fF
  estimate, almost all of it the metal 3 column from each buffer to the bottom edge, to the
  substrate. With the 68 fF that the buffer then drove, its output at ss_cold swung 1.28 V of
  1.62 V with a 0.2 V input (``tb/buffer.sp`` on the extracted buffer, 37 fF before: 1.65 V).
  Moving the column out from under the VSS strap changed nothing. The predriver and the output
  driver are now twice as wide, which gave 1.58 V (1.70 V with a 0.9 V input) and 0.51 mA at
  ss_cold with the final 69 fF, and moved the total power at tt from 4.57 to 5.27 mW (``typ`` on
  the extracted macro).
- dublo_buffer, LVS: the wider predriver as two nfet fingers of 0.84 um shorted its output to VSS.
  With fingers that short, a source via's metal 2 reaches the drain line, which the script runs to
  the right of the last drain. The predriver's nfet is one finger of 1.68 um.
- The phase-noise row gave no value on the extracted macro (``noise`` at tt): the post script took
  the pair's devices by their place under the core instance, which the flat extraction no longer
  has, and read the pair's noise as zero. It now takes the pair from the run's netlist as the
  nfet_01v8_lvt devices gated by TP or TN, which gave -126.2 dBc/Hz at tt.
- With only the macro listed in ``signoff/dublo.toml``, the buffer's own bench would have run the
  deck's schematic buffer, with no error, because it instantiates no listed cell. The buffer is now
  listed beside the macro, and that bench reads 13.4 fF of input at tt, the extracted figure.

Start-boost mode
----------------

The body network was sized with DC runs of the network alone at each corner (scratch decks
outside the project, with the pair's junctions as load), then checked with ``signoff sim`` on the
extracted macro at one corner at a time, and the layout with ``signoff run --only drc,lvs`` on
``signoff/core.toml`` and ``signoff/macro.toml``. What failed on the way:

- A resistor into one diode-connected device set BODY too high. A 200 um res_high_po_0p35 into a
  diode-connected nfet_01v8_lvt held BODY at 0.40 to 0.47 V at ss_cold from 0.5 to 0.6 V even at
  W = 40 um, L = 0.5 um, since the LVT threshold there is near 0.5 V; a plain divider that gives
  0.27 V at ss_cold and 0.5 V gives 0.48 V at ff_hot and 0.9 V. The network is a divider (first 0.54,
  then 0.58 of VDDC, below) that sets the level at ss_cold, where the clamps pass under 2% of its
  current, with two such clamps that hold 0.32 V at ff_hot and 0.9 V.
- A 2 um BODY switch moved the normal mode. Code 16 at tt fell from 2.3968 to 2.3862 GHz (``typ``
  on the extracted macro) and the core power rose by 1%. The pair's drain junctions put the
  carrier's second harmonic, a common-mode signal, onto BODY, which the switch held through a few
  hundred ohms. On the schematic the shift against the body on VSS was -0.43% with that switch,
  -0.20% at 20 um, -0.15% at 30 um and -0.08% at 60 um (``typ`` at tt on a schematic
  configuration). The switch is 30 um in ten fingers, the most that fits between the right clamp
  and its divider leg: 2.3913 GHz on the extracted macro.
- The first BODY tap bars ran with metal 1 0.06 um beside the outer metal 3 tank tracks, and TP
  and TN each carried 2.7 fF more in the extracted core (``make routes``: 84.77 to 87.50 fF on TP).
  The bars moved 0.4 um away and stay on local interconnect: 86.62 fF. Most of the rest is the TP
  and TN spines over the n-well ring, on VDDC, where the substrate was before.
- The clamps' bars shorted their strips (metal 1 spacing, and one net in LVS). With its gate
  contacted at one end only, the generator centres a device about 0.155 um off its channel. The
  script now measures the offset from the drawn diffusion contacts. That measurement, made after
  other devices were placed, left Magic drawing the rest of the core into a generated cell; it now
  runs before anything is placed.
- Magic writes no label whose text holds a slash into the GDS (a three-label test cell, and
  KLayout on the built macro: its top cell held only the 24 pin labels). The XCORE/A0 to XCORE/B4
  labels that the fifth package put in the top cell for layout faults were never in the GDS. They
  are now XCORE_A0 to XCORE_B4, with XCORE_BODY, which is the name signoff gives a probe of
  ``xdut.xcore.a0`` in a flat netlist.
- The p-well fault first moved only the pair's body to VSS in the cell. In the layout the network
  then falls into two halves, since the tap ring was its only joint between the sides, and the
  faulted macro did not match its cell (LVS in a copy). With LVS unmatched, the boost bench could
  not find BODY. The patch now netlists the left half as its own net, and LVS matches.
- The slow-rail row (from the operating point) gave t90 = -0.97 ns at ff_hot with the kick at
  10 ns: the tank grew from the operating point's numerical residue and passed 90% before the kick.
  The kick now lands at 0 s, from which t90 is counted: 3.4 ns at ff_hot and 0.55 V.
- The first CI run of the package (34e461c) stopped in ``make datasheet``, which has a place for
  every row of ``signoff/dublo.toml`` and had none for the boost rows; they now have one, and the
  datasheet was made from the second run. That run took 54.0 min and the second 59.9 min, over
  the 45 min asked (Recorded runs, CI time). Letting the block configurations wait for the rows
  and putting the model's faults first did not bring it under; the cause and the measurements are
  in that record, and the CI time stays open.


Documents of the carrier phase and the trim conditions
-------------------------------------------------------

``.ci/run`` on a clean clone of de6c816 (a change to documents only) ended SIGNOFF FAIL on
``signoff/dublo.toml``: the sweep, one ngspice run of 32 codes a corner, was stopped at the tool's
30 min default after 21 codes at tt, so step, monotonic and range gave no value. The machine was
slower under load than in earlier runs (rows 4814 s against 2049 s in the run of 68af9db, 120 min
in all), and the sweep had run 21.3 min a corner in the CI run of 3183723, close to the default.
The sweep bench then got ``minutes = 60``; no limit or row changed. With it the run of 5e1000c
on the same machine passed with the same tables (rows 4946 s, faults 2288 s), but took 121 min,
over the 120 min that CI allows: the CI time stays open (Recorded runs, CI time).

In CI the run of 1c56a70 (the tree with the note above) did not finish within 120 min: the rows of
``signoff/dublo.toml`` ended near 95 min, and the block configurations were still running at the
cut. Cause: the CI time left no room for a machine that runs the same runs two to four times as
long as the one of the run of 68af9db. Fix: every whole-circuit bench but ``typ``, the trim and the
phase-noise bench now runs at a 4 ps step, and every time-out of the tool is doubled; no row or
limit changed. The CI run of 146c770 then took 78.6 min on a machine on which ``typ`` took 350 s
(Recorded runs, CI time). Since then the sweep's own ``minutes = 60`` is gone: the doubled
default, 60 min, covers its 23 min a corner.
