.. ------------------------------------------------------------------------------
.. design_notes.rst  Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

====================
Bucina design notes
====================

Each note records a failure met while building the first cut, what caused it and how it was
fixed. Figures come from the schematic at the corner named, through the bench named.

1. Tank conductance read negative at every code
===============================================

The first ``margin`` run at typical found onset at code 0 for every bank code, while the
response at MIXIN showed a loaded Q of 20 at that code. The AC test current ran from TP to TN,
so it entered TN and the measured I/V had the wrong sign. The test current now enters TP.

2. Q 40 out of reach when hot
=============================

With a 50 uA LSB, a 1.6 mA fixed leg and a 40 um pair, ``margin`` at typical gave q40 at
code 18 with no onset below 32, but slow_hot and fast never reached Q 40 (q40 = 32 at every
channel). The coils lose Q when hot faster than the PTAT tail gains gm. The pair was widened
to 60 um and the LSB raised to 150 uA (three reference fingers). A first fixed leg of
2.6 mA then gave Q 77 at code 0 when cold, with onset near code 3, so the fixed leg was set to
2.0 mA. Typical now reaches Q 40 near code 6 with onset near 12, and slow_hot near code 13
with onset near 21.

3. Trim search held every plot in memory
========================================

The shared ngspice session kept each analysis' plot, so one ``margin`` run grew to 1.2 GB and
sixty mismatch samples could not share the machine. Each analysis now frees its plot once
its vectors are read, and a run stays near 110 MB.

4. Timestep too small at the QON edge
=====================================

The ``quiet`` transient stopped at the edge where QON rises, on the branch of the ideal
digital supply that feeds the sequencer's output drivers. Both bench supplies now come through
0.5 ohm, as from a package.

5. Repeated time points from the co-simulation
==============================================

The transient table holds repeated time points where the co-simulated sequencer switches, so
the measurement code refused it as unsorted. The wake-up benches drop the repeats, and refuse
a table whose time runs backwards.

6. Bias settling read as oscillation
====================================

The first ``quiet`` figure took the largest deviation from the window mean, which counted the
slow settling of the bias after QON (0.52 mV at typical). The figure now takes the amplitude
per carrier cycle, which reads 0.17 mV at most in the same run.

7. Sequencer never reset in co-simulation
=========================================

``d_cosim`` sets its inputs before the Verilog processes start, so an EN low from time zero
gave no falling edge and the sequencer stayed unknown for the whole run, while the SPICE
outputs sat at 0 V. The co-simulation top samples EN 1 ps after start, which gives the edge.

8. LNA gain far above its budget
================================

The first LNA (3.1 mA, M1 144 um) gave 42.7 dB from the source to MIXIN at typical, against a
budget of 25 dB, and a return loss of 0.7 dB. The Q-enhanced tank puts several kohm on node P,
and at that gain the reverse feedback through M1 spoiled the match at resonance. A gate-source
MIM now lowers the stage's omega_T, M1 is 32 um at 0.4 mA, and Lg and Ls were retuned. A
first redesign at 0.2 mA reached 24.7 dB but gave an NF of 11.9 dB at slow_hot, because about
three quarters of the excess noise is the tank's own (pair, secondary coils, bank switches),
which an LNA of lower Gm cannot hide. It also needed a 2.9 kohm load and a 52 fF MIM on P to
keep the old qdac's codes in range, which were removed once the fixed leg was cut to 1.25 mA.
At 0.4 mA the gain is 27.4 dB at typical and 28.5 dB at fast, above the 25 dB budget, which
is kept exceeded so that NF stays under 10 dB at slow_hot (9.5 dB).

9. LNA bias lost its PTAT slope at 1.08 V
=========================================

At slow_hot the LNA replica current stayed near its typical value while the reference rose by
a quarter, because the PMOS mirror diode left its NMOS sink at 0.33 V. The PMOS mirror was
widened four times, which lifts that node to 0.53 V, and slow_hot NF fell from 9.8 to 9.5 dB.

10. Buffer drain near the edge of saturation when hot
=====================================================

At slow_hot the buffer's PTAT current of 2.0 mA through its 265 ohm wcs load left the drain at
0.50 V with 0.89 V on the gate, 0.18 V above the device's saturation voltage, and its gain
into the mixer load fell to -0.1 dB. The current rises with temperature while the load does
not fall, so hot corners lose the headroom. The input device was widened from 20 to 30 um at
the same current, with its replica in the bias block widened to match, and the load cut to
188 ohm. The buffer block deck (``make blocks``) then gives the drain margins and gains below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current (mA)
     - Drain (V)
     - Drain above saturation (V)
     - Gain into the mixer load (dB)
   * - tt
     - 2.00
     - 0.83
     - 0.57
     - 1.5
   * - slow
     - 1.36
     - 0.81
     - 0.59
     - 0.6
   * - slow_hot
     - 2.09
     - 0.65
     - 0.36
     - 0.8
   * - fast
     - 2.76
     - 0.85
     - 0.53
     - 1.7

A load of 212 ohm gave 0.31 V of margin at slow_hot but 2.1 dB of buffer gain at fast, which
took the whole path to 29.7 dB there, close to its 30 dB ceiling, so the lower load was
kept. The wider device adds 14 fF to the input capacitance, which node P carries.

11. Code drivers of unequal speed
=================================

The six driver chains of the tail DAC were identical while their switches range from 4 to
60 um, so bit 4's gate moved last. Each chain's second stage now scales with its switch and
its first stage by about the square root of that ratio. The qdac block deck
(``benches/blocks/qdac.sp``, from ``tools/blocks.py qdac``) steps the code from 15 to 16 and
back through the sequencer's output drivers, with the tail held at 0.35 V. It reports the
time from a bit's gate crossing half supply to bit 4's, and the charge by which the tail
current departs from its final value, in LSB times ns. A positive down skew means a brief
code 31.

.. list-table::
   :header-rows: 1

   * - Drivers, corner
     - Up skew, bit 3 and bit 0 (ps)
     - Down skew, bit 3 and bit 0 (ps)
     - Charge error, up and down (LSB ns)
   * - landed, tt
     - 34, 81
     - 58, 98
     - -1.00, 0.55
   * - scaled, tt
     - 29, 67
     - 35, 74
     - -0.50, 0.45
   * - landed, slow
     - 57, 119
     - 71, 129
     - -2.27, 0.09
   * - scaled, slow
     - 48, 104
     - 52, 109
     - -1.18, 0.61
   * - landed, fast
     - 18, 62
     - 59, 90
     - -0.40, 0.97
   * - scaled, fast
     - 23, 52
     - 25, 54
     - -0.29, 0.39

The momentary code 31 lasts under 0.11 ns in every case, against a tank envelope time constant of
2.4 ns. Scaling the first stage in full as well moved the skew to the input side and made it
larger (94 ps down from bit 0 at tt), so the square-root taper was kept.

12. Extraction lowered the span
===============================

The first ``signoff run signoff/core.toml`` on the drawn core gave 4804 to 5415 MHz for bank
codes 31 and 0 at tt, against 4856 to 5567 MHz on the schematic of that day. Magic found about
70 fF on each of TP and TN and 40 fF on each switch node of bit 4, which added to the fixed
part of the tank and narrowed the ratio of the two ends as well as lowering them. Cutting the
fixed capacitor alone would have lifted the bottom end past 4900 MHz, so each bank strip was
made taller (4.9 to 5.7 um, 16 % more capacitance a bit) and the fixed capacitor was cut from
28.8 to 27.1 um a side (1.24 to 1.11 pF). The ``span`` bench then gives 4862.6 and 5650.6 MHz.
Strips of 5.3 um gave 4915 MHz at the bottom, and were not kept.

13. Extracted fingers made every bench five times slower
========================================================

Magic writes one device a finger, 520 in the core against 73 instances in its schematic, and
an AC sweep of the whole circuit took 0.66 s instead of 0.15 s. ``tools/fingers.py`` merges each
group of equal parallel fingers into one instance with ``m``, with the junction areas and
perimeters of every node shared out over the fingers, which leaves 98 instances. The kit's
device passes ``m`` to the model as its multiplier and its mismatch scales with it, so the
response at bank codes 0, 16 and 31 came out equal to the unmerged netlist to the last printed
digit. A first merge into one device of many ``ng`` gave 27 % less capacitance on an off switch
(7.4 fF against 10.2 fF for eight fingers), because the model treats the edges of a multi-finger
device differently, and was dropped. The configurations name the merged netlist in their
``extracted`` key, and ``layout/extract.toml`` feeds Magic's own extraction to the merge.

14. Step of the wake-up transients
==================================

The ``startup`` and ``quiet`` benches were run at tt at four steps, each from a frozen copy of
the tree with the schematic core. Both figures moved by well under 2 % from their 3 ps values
and the positive control grew at every step, so 6 ps was chosen.

.. list-table::
   :header-rows: 1

   * - Step
     - ``settle_ns``
     - ``idle_osc_mv``
     - Control (mV)
     - Startup CPU (s)
     - Quiet CPU (s)
   * - 3 ps
     - 360.98
     - 0.1689
     - 351.0
     - 594
     - 751
   * - 4 ps
     - 360.96
     - 0.1689
     - 351.1
     - 467
     - 598
   * - 5 ps
     - 360.91
     - 0.1695
     - 351.2
     - 364
     - 473
   * - 6 ps
     - 360.82
     - 0.1698
     - 351.4
     - 321
     - 398

At 6 ps the startup bench's check of the settled amplitude against the .ac gain reads 0.30 dB
of its 1 dB allowance, against 0.01 dB at 3 ps, which fits the frequency shift of trapezoidal
integration at a Q near 42.

15. Trim search spent its time in resets
========================================

A profile of the tt search showed 59 % of its time in the ``reset`` that each ``alterparam``
needs, 26 % in 1401-point sweeps and 14 % in conductance sweeps, so a coarse sweep followed by
a fine one saved almost nothing at first. The search now sets its code and AC sources with
``alter``, which needs no reset, and sweeps at 10 MHz before a 1 MHz sweep that spans both
-3 dB points. Every setting and onset of the search stayed the same, and the centres moved by
less than 0.1 Hz. ``margin`` at tt fell from 34 to 14 CPU-seconds on the schematic. The idle
power transient of ``tune`` now steps at 100 ps, which gives 5.658 mW at tt as 5 ps did, and
the bench fell from 77 to 17 CPU-seconds on the extracted core.

16. A wide peak stopped the bank sweep
======================================

At slow_hot the ``bank`` bench stopped at bank code 31, because at a low Q code the lower -3 dB
point of a peak near 4.7 GHz fell below the 4.6 GHz edge of the figure's window. The Q of such
a peak cannot be measured there, but the bandwidth is then more than the distance from the
upper -3 dB point to the edge, which bounds Q. The search now counts such a point as short of
Q 40 when that bound is under 40, and stops with an error otherwise.

17. Layout rule failures
========================

The first drawn blocks failed four rules of the kit's deck, and each was mended in the script.
Single-finger PMOS PCells side by side each drew their own pSD with 0.13 um gaps (pSD.b), so
one pSD rectangle now covers each row. A TopMetal1 pad 1.2 um from the fixed capacitor's top
plate broke TM1.b and was moved under the TN rail. A short TopMetal2 connector left a notch of
1.66 um against its rail (TM2.b) and now runs the height of its plate. A substrate tie 0.27 um
from an NMOS gate would have broken pSD.j and was moved before the run. The first pair layout
had 48 fF on each of TP and TN, and widening the gap between its drain and gate tracks from
0.3 to 1 um took the TP to TN part from 14.8 to 8.3 fF.

18. Schematic faults in the drawn core
======================================

With the core simulated from its layout, a slip in its schematic no longer moves any figure
of the whole circuit. The planted fault with a pair gate on its own drain is therefore judged
by the core's LVS in ``signoff/core.toml``.

19. Noise at slow_hot
=====================

The noise figure at slow_hot sits closest to its limit, so ``make noise`` (``benches/noise.py``
at slow_hot, extracted core) splits the output noise at each channel's centre by device group.
The table gives the shares at the 5170 MHz setting (bank 10, Q code 15), whose noise figure of
9.42 dB is the highest of the three. The source resistor is left out, so the shares add up to
the noise that the filter adds. The other two settings differ by under 2 points in every row.

.. list-table::
   :header-rows: 1

   * - Group
     - Share of the added output noise
   * - transformer windings
     - 34.9 %
   * - cross-coupled pair
     - 34.8 %
   * - LNA devices and resistors
     - 17.0 %
   * - gate and source coils
     - 7.7 %
   * - bank switches and resistors
     - 4.0 %
   * - buffer
     - 1.1 %
   * - rest of the core
     - 0.5 %
   * - bias, pad ESD, tail DAC
     - under 0.1 %

Seven tenths of the added noise is the tank's own, which the LNA's gain does not hide. The
tail DAC's noise is common to both sides of the tank and cancels at the differential output.

20. Flat response after the idle transient
==========================================

The first response plot from ``make tune`` after the search went over to ``alter`` showed the
three channel settings as one flat curve 5 dB below the gain. The plot's .ac sweeps ran in
the same ngspice session after the idle power transient, and without a reset they did not
see the codes set by ``alter``. The search now resets the session after a transient and sets
every source again before the next analysis. Every figure that ``tune`` prints is taken
before its transient, and none moved.

21. Electromigration of the tail and drain paths
================================================

The drawn core carried the pair's DC in lines sized for capacitance alone. The TAIL strap was
1.2 um of Metal4 at the pair and 2 um at the qdac, and each of TP's and TN's drain tracks was
0.62 to 0.7 um of Metal2. The kit's process specification (section 2.15, 11 years at 105 C)
allows 2 mA/um in Metal2 to Metal5 wider than 0.3 um, 0.6 mA in a narrower line, 1 mA/um in
Metal1, 16 mA/um in TopMetal2, 0.4 mA a cut for Via1 to Via4, 1.4 mA for TopVia1 and 10 mA for
TopVia2.

The current used for every width is the tail at code 31 at fast, 8.43 mA, which a QTRIM word of
31 holds for as long as it stands. It was measured as the supply current at code 31 less that
with QON low, from 200 to 250 ns of a transient on the extracted core. A unit source then
carries 71.4 uA and each side of the pair 4.2 mA. The highest code the trim search chose at
fast was 14, about 4.7 mA of tail.

The table lists each line of the path with its current, the metal now drawn, the limit of that
metal and what was drawn before. Every line that failed was widened, and ``make layout`` then
gave a core that passes DRC, LVS and the kit's antenna deck.

.. list-table::
   :header-rows: 1
   :widths: 32 10 30 10 18

   * - Line
     - Current, mA
     - Drawn
     - Limit, mA
     - Before
   * - Pair drain riser, one unit
     - 0.28
     - Metal1 0.26 um, two Via1
     - 0.36
     - same
   * - Outer drain track at its end
     - 4.2
     - Metal2 2.2 um
     - 4.4
     - 0.7 um, 1.4 mA
   * - Inner drain track
     - 2.1
     - Metal2 1.15 um
     - 2.3
     - 0.62 um, 1.24 mA
   * - TN's jog
     - 2.1
     - Metal2 1.1 um
     - 2.2
     - 0.3 um, 0.6 mA
   * - TP's bridge
     - 2.1
     - Metal3 1.1 um, 8 Via2 at each end
     - 2.2
     - 0.4 um and 2 cuts, 0.8 mA
   * - TP and TN, pair to their stacks
     - 4.2
     - Metal2 2.2 um
     - 4.4
     - 0.7 um, 1.4 mA
   * - Stacks to the tank rails
     - 4.2
     - 36 Via2 to Via4, 9 TopVia1, 1 TopVia2
     - 10
     - same
   * - Tank rails
     - 4.2
     - TopMetal2 6 um
     - 96
     - same
   * - Pair TAIL track, each half
     - 4.2
     - Metal2 2.5 um
     - 5.0
     - 1.2 um, 2.4 mA
   * - Pair TAIL cuts
     - 8.4
     - 45 Via2 and 45 Via3
     - 18
     - 9 each, 3.6 mA
   * - TAIL strap
     - 8.4
     - Metal4 5 um, 6.25 um between the blocks
     - 10
     - 1.2 to 2 um, 2.4 mA
   * - qdac TAIL bus, one side of the strap
     - 4.4
     - Metal2 and Metal3, 2.25 um each
     - 9.0
     - Metal2 1.2 um, 2.4 mA
   * - qdac strap cuts
     - 8.4
     - 36 Via3
     - 14.4
     - 12, 4.8 mA
   * - Bit 4 track, worst row
     - 0.93
     - Metal2 0.5 um
     - 1.0
     - 0.26 um, 0.6 mA
   * - Bit risers, 4, fix, 3 and 2
     - 3.43, 1.79, 1.71, 0.86
     - Metal3 2.4, 1.5, 1.5, 0.9 um, with 10, 6, 6, 4 cuts to the source track
     - 4.0, 2.4, 2.4, 1.6
     - 0.3 um and one cut, 0.4 mA
   * - Bit 4 source track, each side of its riser
     - 1.7
     - Metal2 1.0 um
     - 2.0
     - 0.6 um, 1.2 mA
   * - Unit row VSS rail
     - 1.8
     - Metal1 0.55 um and Metal2 0.66 um, joined at every source
     - 1.87
     - Metal1 0.5 um and one cut, 0.4 mA
   * - qdac VSS riser
     - 8.4
     - Metal3 4.5 um, 9 cuts from each row
     - 9.0
     - 0.6 um, 1.2 mA
   * - Core VSS bar to the port
     - 8.4
     - Metal2 4.8 um, the VSS port on its west end
     - 9.6
     - 0.8 um, 1.6 mA

The unit row's rail has the least room, 4 % at a row of 25 live units, because the drain
risers of the row below leave it no more height. The wider lines moved the span at tt by
5 and 8 MHz, to 4857.4 and 5642.5 MHz (``span.py`` on the new extraction).

22. Platform grid left no room for the density fill
===================================================

The platform's supply grid rings the core on the top metals, which needs a 17.5 um margin
around the rows. Neither that ring nor the platform's fill brought the kit's density rules
within reach, and the platform fills no Activ or GatPoly at all. The sequencer now takes its
supplies on TopMetal1 and TopMetal2 stripes with no ring (``flow/pdn.tcl``), keeps a 6 um
margin outside the rows for front-end fill, and ``flow/fill.py`` fills every layer to the kit's
filler rules after the stock flow. The routed block then shows no marker of the kit's deck,
density included (``flow`` bench).

23. Routed netlist ports in the writer's order
==============================================

OpenROAD's ``write_cdl`` lists the top subcircuit's ports in its own order, not the RTL's, so
a bench that instantiated the routed sequencer by position would have tied ports to the wrong nets.
``flow/netlist.py`` rewrites the header in the RTL's order, refuses a netlist whose port set
differs, and checks at the typical corner that every output sits within 0.12 V of VSS with EN
low.

24. Two-tone levels past the weakly nonlinear range
===================================================

The first ``make twotone`` drove each tone at -46 and -40 dBm. The IM3 slope between the two
levels was 2.81 at fast and 2.87 at slow_hot but 2.69 at tt, below the bench's range of 2.7
to 3.3, so the bench refused the tt figure. A slope under 3 shows terms above the third
order at the upper level. The levels are now -52 and -46 dBm, where the slope is 2.91 at
tt, 2.95 at fast and 2.97 at slow_hot, and the 2 ps step at tt moves IM3 by 0.33 dB.

25. RTL reference beside the routed cells
=========================================

``make seqpower`` first ran the RTL in ``d_cosim`` in the same deck as the routed cells, to
compare their outputs cycle by cycle. ngspice rejected steps after Icarus had already moved
on, and the shim reported a time reversal 7 times in 440 ns, so the run failed. The RTL now
runs in its own Icarus bench with the same clock edges and EN raised at the cells' measured
ENS time, and ``tools/seqpower.py`` compares the two sample by sample.

26. Power-down from an operating point
======================================

Starting ``pd`` from an operating point agreed with the supply ramp at fast (2.5626 against
2.5624 uA), but at slow the transient after it ran past 10 CPU-minutes and was stopped. The
bench keeps the ramp from 0 V with ``uic``. At tt the analog part is then still settling in
the window, so its figure reads 3 % high (0.953 against 0.925 uA).

27. Clock pin share read from ringing
=====================================

The clock pin's share, taken as the positive part of the pin current, read 3.6 uA at fast.
Trapezoidal steps of 1 ns leave a capacitor's current ringing from step to step. The bench
now integrates the pin's charge over each high half-period, which gives 0.37 uA, and a test
feeds it a ringing current.

28. Clock buffer outside the power-down budget
==============================================

The plan's power-down budget at fast, 2.5 uA, has shares for the analog part, the header, the
clock pin and the clamps, but none for the kit buffer that drives CLK from vdd_dig. That buffer
draws 0.73 uA at fast, so the figure is 2.56 uA, over the budget though half the 5 uA limit.
Every share of the budget that has one is met. The buffer stands for the chip's clock driver
and stays in the figure.

29. Model runs stopped at code and EN edges
===========================================

The sequencer run around the model stopped with "timestep too small" at bank and EN edges.
Outputs from one clock edge crossed within 1e-19 s of each other, and the breakpoints of their
PWL sources could not be met. Every stepped input of that run now comes from a B source with
``pwl(time, ...)``, which sets no breakpoints, and each recorded code is redrawn as a clean
100 ps ramp. A B source's ``pwl`` carries on along its last slope past its last point, which
in one trial drove EN to thousands of volts, so each source ends with a flat point 1 s past
the run.

30. Model's IIP3 set by its buffer
==================================

A tanh limit at the buffer's headroom of 0.37 V compressed by 0.52 dB at 0.1 V on P, where the
transistor buffer compresses by 0.065 dB, and that alone put the model's IIP3 3.6 dB low at
tt. The limit is now fitted to the buffer's own compression at four drive levels, which
raised the model's IIP3 at tt from -27.6 to -24.9 dBm. Fitting the pair to its describing
function at 5.25 GHz instead of its DC curve gained only 0.5 dB at tt, and the pair stays on
its DC curve.

31. Model's Q high at slow_hot
==============================

The ``model`` bench at slow_hot put the model's Q 5.8 % and its gain 0.44 dB above the
transistors at the 5170 MHz setting (bank 9, Q code 15), 4.5 % and 2.7 % high at the other two
settings, where the other corners agreed within 1.4 % and 0.054 dB. The gain error is the Q
error alone, since the gain at centre follows Q.

The core alone was measured first, in the model bench's own core deck on the extracted core at
slow_hot. Its differential admittance at bank 9 and Q code 15, against the model's sum of C0,
Gt, the bank bits and G_pair at the measured tail current, agreed within 4 uS of its -6.0 mS
from 5.05 to 5.45 GHz, so the bank, the pair's conductance and their frequency dependence are sound.
The model, however, does not use the measured tail current. It adds the fixed leg and each bit,
every bit measured alone from code 0. The tail node falls as the current rises, so every leg of
the tail DAC gives less with the others on, and the sum reads high at the upper codes. The
table gives that error from the core bench at two corners.

.. list-table::
   :header-rows: 1

   * - Corner, Q code
     - Tail current (mA)
     - Sum of the legs (mA)
     - G_pair too high by (uS)
   * - tt, 7
     - 2.224
     - 2.227
     - 4.6
   * - slow_hot, 11
     - 3.102
     - 3.121
     - 25.4
   * - slow_hot, 13
     - 3.407
     - 3.442
     - 41.8
   * - slow_hot, 15
     - 3.710
     - 3.765
     - 64.1

At slow_hot the pair cancels about 6.8 mS, and the loaded Q of 44 leaves about 1.2 mS of net
loss across the tank, so 64 uS of extra G_pair raises Q by about 5 %, as seen. At tt the Q
codes are low and the error is a tenth as large.

The extraction now fits the 32 tail currents with I = L/(1 + k L), where L is the fixed leg
plus the bits that are on, and gives the model those legs (``extraction.tail_fit``). k is
4.8 per ampere at tt and 18.5 at slow_hot, and the fit holds every code within 0.12 %. G_pair,
and A and g3 per ampere, are fitted against L, the current that the model computes, so the
model needs no new term. The ``model`` bench (``signoff sim signoff/bucina.toml model``,
extracted core) gives the errors below, with the errors before the fix in brackets.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - slow_hot
     - fast
   * - gain error (dB)
     - 0.021 (0.043)
     - 0.043 (0.040)
     - 0.009 (0.437)
     - 0.020 (0.054)
   * - Q error (%)
     - 1.2 (1.4)
     - 1.4 (1.4)
     - 0.8 (5.8)
     - 1.0 (1.4)

The model's Q still reads about 1 % high at every corner.

32. Kit filler on the routed block
==================================

The kit ships a KLayout filler, ``libs.tech/klayout/tech/scripts/filler.py``, which runs its
Activ and GatPoly, Metal and TopMetal macros. It was run on the routed sequencer's
``6_final.gds`` from ``make flow`` with ``PDK=ihp-sg13g2``. It took 3 s and wrote the layout
unchanged. Each macro fills only the holes of the EdgeSeal layer, the inside of a chip's seal
ring, and a block has no seal ring. The kit's deck with density (``run_drc.py``,
``--density_thr=1``, one thread) then marked M1.j to M5.j, TM1.c, TM2.c, AFil.g and GFil.g,
one marker each. The script's only options turn a macro off, and its metal distances are asked
in a dialog that batch mode skips, so no setting of it fills a block.

To see whether the kit's patterns would do once they had an area, a copy of the block was
given an EdgeSeal frame round the die, filled, and stripped of the frame before the deck ran.
GFil.g then passed, while the other eight rules were still marked. The routed block leaves
open only narrow gaps between its wires and its TopMetal stripes. There the kit's metal
pattern places its 1 um squares at a pitch of 2.5 to 3 um, and its TopMetal boxes of 5 by
10 um, kept 3 um from drawn TopMetal, fit almost nowhere. The table gives the global densities
that the deck reported for each run, in percent.

.. list-table::
   :header-rows: 1

   * - Layer
     - Minimum
     - Routed, platform fill
     - Kit filler in a frame
     - ``fill.py``
   * - Activ
     - 35
     - 25.4
     - 29.9
     - 35.8
   * - GatPoly
     - 15
     - 13.3
     - 16.0
     - 18.1
   * - Metal1
     - 35
     - 23.6
     - 29.4
     - 42.3
   * - Metal2
     - 35
     - 8.9
     - 16.1
     - 38.1
   * - Metal3
     - 35
     - 11.2
     - 16.1
     - 41.2
   * - Metal4
     - 35
     - 19.0
     - 25.7
     - 38.2
   * - Metal5
     - 35
     - 24.9
     - 30.5
     - 36.5
   * - TopMetal1
     - 25
     - 11.4
     - 15.0
     - 29.9
   * - TopMetal2
     - 25
     - 11.7
     - 11.7
     - 30.1

The block is therefore filled by ``flow/fill.py``, which places smaller boxes at the kit's
filler spacing in several passes and takes Activ and GatPoly into the 6 um margin outside the
rows. The deck marks nothing on its output. These runs were made on the committed RTL.

33. Wideband cascode in triode at slow_hot
==========================================

The first ``lnawide`` had a 48 um cascode over the 96 um input device. At slow_hot the PTAT
bias gives it 5.7 mA, 119 uA/um, and its gate-source voltage of 0.85 V from the 1.08 V supply
left the input device 0.23 V across it, so the input device left saturation and the WB gain
over the passbands fell to 5.7 dB at bank code 16. A 96 um cascode gave the input device 0.31 V
but added so much drain capacitance that the gain at 10.5 GHz fell by 1.6 dB at slow_hot. The cascode is
now 64 um, which leaves the input device 0.26 V at slow_hot, and the peaking coil went from
2.5 to 2 nH for the extra drain capacitance.

34. Wideband buffer rolling off at 10.6 GHz
===========================================

With the wideband input device of ``bufferdual`` as wide as the narrow one (30 um, 2 mA) and
the shared load at 188 ohm with 2 nH, the gain from WD to MIXIN fell from 3.6 dB at 2.5 GHz to
-2.0 dB at 10.5 GHz at slow_hot. The wideband device is now 40 um at 2.7 mA, and the load 120
ohm with 2.5 nH. The narrowband gain falls by about 4 dB with the lower load and keeps a wide
margin to its 10 dB limit.

35. Wideband match limited by the pad capacitance
=================================================

With the WB input stage on RFIN directly, the return loss reached only 10.2 dB at 10.6 GHz at
slow_hot, where the pad, the ESD pair and the gate branch look like 50 ohm in parallel with
about 180 fF. A 0.3 nH coil between RFIN and the wideband stage absorbs part of that
capacitance, and the lowest return loss over 3.1 to 10.6 GHz rose to 11.3 dB at tt and 15.1 dB
at slow_hot, now at 3.1 GHz.

36. Notch shift from the notch winding
======================================

Without ``modecap`` the WB notch sat 2.5 % (bank code 31) to 3.6 % (bank code 0) above the NB
centre of the same bank code at tt, less than the 5 to 7 % estimated for the plan, but bank
code 31 still put the notch at 4937 MHz, above the 4.9 GHz that the span needs. Two 170 fF
strips put the span at 4840 to 5605 MHz, 5 MHz inside its upper limit. Strips of 130 fF centre
it, at 4860 to 5650 MHz.

37. Wideband noise figure over 10 dB
====================================

With the shunt termination at 60 ohm the noise figure over the passbands reached 10.4 dB at
6.0 GHz at tt. The noise run at that frequency put a third of the output noise in the input
device, an eighth in its load, and nearly a third in the tank (the secondary's loss and the
pair), which the notch winding couples into the device's source on the notch's skirt. The
rest of the input network, Lg to the grounded gate and the device's own input, already
loads RFIN, and the termination could rise to 105 ohm. That gives the gate 10 % more of the
source's voltage and the termination less noise of its own, and the noise figure fell to 9.3
dB at tt with the lowest return loss at 13.1 dB.

38. RFOUT step at a mode change
===============================

The first mode-change run counted two failures at tt. RFOUT sat at 0.939 V in NB mode and
0.860 V in WB mode, because the narrow buffer input drew 2.0 mA and the wide one 2.7 mA from
the shared 120 ohm load, so MIXIN stepped by about 80 mV at each MODE change and read 12 to
20 mV within a carrier cycle. The narrow input's replica is now 1.14 um, which gives it the
wide input's current, and RFOUT moves by 1.3 mV between the modes at tt.

39. Buffer handover at a mode change
====================================

With equal currents the run still counted three failures, of up to 13.5 mV. A transient with
fixed codes and one MODE edge showed RFOUT rising to 1.18 V as the outgoing input turned off
before the incoming one turned on, since both gates follow their bias lines through the same
RC and a square-law device loses most of its current in the first third of its fall. The
switch gates' fast edges added a spike of 21 mV in the first 5 ns. The mode switches and the
mode capacitor's switch are now driven through 120 and 240 kohm, and the buffer gates through
40 kohm, which brought the spike down to 1.8 to 4.3 mV and the windows in which MODE changes to
1.6 to 4.2 mV, with every other window under 0.53 mV. A buffer whose two inputs steer one tail
current, with the sources bypassed, keeps the load current constant through the handover, and
is the next step for this row.

40. Buffer handover shaped in the bias block
============================================

The buffer keeps its two grounded-source inputs on one load, and ``biasdual`` now moves their
gates smoothly. Each buffer line leaves its replica diode through two RC sections (9 kohm with
1.6 pF, then 37 or 19 kohm with 0.4 pF) ahead of the gate's own RC, and the clamp of an idle
line sits at the diode, so that the outgoing gate is released through the sections rather than
pulled down at once. A gate behind three poles of about 20 ns starts and ends its move with no
step in slope, and MIXIN, which sees RFOUT through 1 pF into 150 fF and 2 kohm, reads the
curvature of RFOUT rather than its level. RFOUT still rises by about 0.33 V while neither input
conducts, but over about 60 ns. The narrow gate resistor is 120 kohm, so that the narrow gate
has a 20 ns pole of its own behind its smaller coupling capacitor (note 42).

One MODE edge each way at fixed codes (bank 14, Q code 0, tt, extracted core, ``make
modeedge``) read 4.21 mV into WB mode and 1.57 mV into NB mode in the 50 ns after the edge
before the change, and 0.15 and 0.15 mV after it.

The chosen handover needs no tail, so its slow_hot stack is the live device and the load alone.
At 1.08 V the edge run put RFOUT at 0.721 V in NB mode and 0.764 V in WB mode, 400 ns after the
edge and still settling, which leaves the live device about 0.4 V over the 0.31 V that it needs
at about 90 uA/um. The handover only lowers the load current, so RFOUT moves up from there
toward VDD and never eats into that margin. The same run read 0.11 mV in both windows.

41. Edge glitch through the wideband LNA
========================================

With the buffer lines shaped, the window into NB mode still read 0.54 mV in the cycle of the
MODE edge. VBL stepped from 0 to 0.5 V within 0.2 ns, pushed 25 uA into the narrow LNA's
grounded gate, and the kick reached the pad through the 1.35 pF DC block while the wideband LNA
was still live, so WD fell by 0.7 mV and RFOUT rose by 1.1 mV through the buffer's wideband
input. VBL now leaves its diode through 30 kohm with 1 pF, and NBOFF reaches the mode switches
through 100 kohm with 0.3 pF ahead of their own 120 kohm, and the cycle of the edge reads 0.05
mV.

The wideband LNA's line is bypassed by a PMOS while WB mode is selected and released through
200 kohm, so that WD falls early when the mode enters and rises slowly after the buffer's
wideband gate has fallen when it leaves. WD still settles over about 300 ns as the LNA's own
20 kohm and 2 pF bring its gate to the last 10 mV, and that tail reaches the buffer's wideband
gate through its coupling capacitor. RFOUT in WB mode was still 42 mV above its final level
400 ns after the edge at tt, which no window sees, and the bias wait was left at 8 cycles.

42. Narrowband gain over 30 dB
==============================

With the narrow buffer input at the wideband input's current (note 38), the NB gain reached
30.2 dB at tt and 31.6 dB at fast. The narrow input now keeps that current, so that RFOUT sits
at the same level in both modes, and its coupling capacitor went from 0.49 to 0.11 pF, which
divides the signal at P with the gate's 60 fF and takes about 3 dB off. The ``narrow`` bench at
fast read 28.25 dB at most and 27.42 dB at least, with the noise figure at 7.69 dB and the
margin at 6 codes.

43. Wideband termination ending in a capacitor
==============================================

At slow_hot the wideband noise figure reached 10.82 dB at 6.0 GHz, 10.79 dB at 4.6 GHz and
10.65 dB at 3.1 GHz, and 10.46 dB at fast. The noise run at 6.0 GHz put 29 % of the output
noise in the input device, 29 % in the tank (the secondary's loss and the pair), 12 % in the
device's load, 8 % in the buffer and 7 % in ``modeswitch``. Raising the termination's resistor
alone lowered the noise figure at the 5250 setting to 10.20 dB at 140 ohm and 9.60 dB at
280 ohm, but the return loss fell to 8.3 and 5.4 dB, since the match above 6 GHz already held
only 11.2 dB with a capacitive part of 22 to 30 ohm.

The match has room below the notch (18 to 23 dB from 3.1 to 4.6 GHz) and the noise figure has
room above 6.5 GHz (7.7 to 9.3 dB). The termination therefore ends in a 0.33 pF MIM, which
loads the input less below the notch, and the wideband coil grew from 0.3 to 0.8 nH to cancel
that capacitor's reactance above 6 GHz. With the notch winding still at 0.5 nH, the 5250
setting's codes at slow_hot gave a noise figure of 9.80 dB, a return loss of 11.9 dB and a
rejection at 5250 MHz of 27.6 dB, against 10.82 dB, 11.2 dB and 29.0 dB before. With the coil
still at 0.3 nH, a capacitor of 0.25 pF gave 9.76 dB but a return loss of 7.5 dB, and 0.7 pF
kept the noise figure at 10.58 dB.

44. Notch winding of 0.4 nH
===========================

The tank's share reaches the device's source through the notch winding, so a smaller winding
passes less of it. At the 5250 setting's codes at slow_hot, with the termination of note 43,
a winding of 0.4 nH gave a noise figure of 9.36 dB and kw of 0.6 gave 9.36 dB, against 9.80 dB
at 0.5 nH and kw 0.7. The winding went to 0.4 nH at kw 0.7, which kept more rejection at
those codes, 28.8 dB against 27.0 dB for kw 0.6. The ``wide`` bench gave the figures below after both changes, with those before them in
brackets where they were run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - slow_hot
     - fast
   * - noise figure (dB)
     - 7.59 (9.16)
     - 7.24 (8.56)
     - 9.49 (10.82)
     - 8.43 (10.46)
   * - rejection (dB)
     - 25.68 (29.94)
     - 22.61
     - 23.72 (24.81)
     - 25.77 (27.66)
   * - return loss (dB)
     - 11.12 (12.16)
     - 11.42
     - 12.62 (11.20)
     - 11.04 (14.09)
   * - lowest passband gain (dB)
     - 13.71 (12.65)
     - 11.61
     - 10.24 (10.01)
     - 12.22 (11.97)

The ``widespan`` bench put the notch of bank code 31 at 4854.6 MHz and of bank code 0 at
5640.3 MHz at tt, with the 130 fF strips of ``modecap`` as they are. ``lnawide`` was not
widened and keeps its 5 mA budget.

45. Narrowband match loaded by the wideband input
=================================================

On the trimmed settings the variant's narrowband return loss read 8.65 dB at slow and 8.99 dB
at fast with Lg at 3.76 nH, under the 9 dB of ``narrow_match``. The slow corner wants a smaller
Lg and the fast corner a larger one, and the two meet at about 8.8 dB near 3.75 nH. With the
wideband input cut from RFIN the same settings read 12.3 to 13.0 dB at both corners. The off
``lnawide`` device's gate couples the notch winding, and so the tank, to RFIN through its DC
block and the wideband coil, and its capacitance loads the pad. The lowest loss of the three
recorded attempts (``signoff/attempts/narrow_match_*.txt``) was 8.78 dB at slow, with a DC block
of 1 pF. A switch in series with the ``lnawide`` input, open with MODE low, is the next step.

46. Gate pad of the mode capacitor's switch under the Metal2 area
=================================================================

The first drawn ``modecap`` failed the kit's DRC once, at M2.d (Metal2 area at least
0.144 um²). The switch gate is reached from the slow resistor on Metal3, and its Via2 sat on a
0.3 by 0.3 um Metal2 pad. The pad now runs 0.5 um down toward the select logic, and the
block is clean in DRC and LVS (``signoff run signoff/blocks.toml``).

47. Processor time of an oscillating wake-up
============================================

The planted fault ``quiet_trim_past_onset`` ramps the pair two codes past onset, and its
``quiet`` runs at the four corners took about 53 CPU-minutes of CI, since each ran the whole
1.2 us wake-up after the oscillation had failed the row. At tt the tank passed 24 mV per cycle
at 0.83 us and 321 mV at 0.88 us, while the quiet run's largest excursion at MIXIN after the
first idle window was 0.78 mV. The wake-up transient now ends on an ngspice breakpoint once
MIXIN passes 100 mV either way after the first idle window, and the cycles of the last 10 ns
before the halt count as a window of their own. A halt whose cycles stay under 25 mV stops the
bench with an error, so that a fast excursion cannot leave the later windows unjudged. The
positive control halts at the same level once 10 ns past its kick, and is judged on the last
50 ns before the halt. At tt the quiet bench fell from 8.1 to 5.9 CPU-minutes and the fault's
run from 8.9 to 4.2 CPU-minutes, with the same 0.1854 mV on the quiet run.

48. Fault patch left behind by the bias block
=============================================

The CI run of commit 74f716f failed in ``signoff/dual.toml`` at the planted fault
``modeswitch_polarity``, whose patch names the NBOFF driver's lines of ``biasdual``. The
shaped handover moved that driver onto a new net, ``nbdrive``, ahead of the RC into NBOFF, so
the patch no longer applied and the fault could not be planted. The patch now swaps the
select line of the driver on ``nbdrive``, which still gives the mode switches the opposite
polarity of MODE.

49. Wideband input opened in NB mode
====================================

The switch that design note 45 named closes the narrowband match. An 80 um switch from the
wideband coil to the ``lnawide`` DC block shares the termination's gate line and opens with
MODE low. With the 0.8 nH coil it left the wideband rows short, since its own noise adds to
the gate's and its junctions load the input. The wide bench at slow_hot gave a noise figure of
9.86 dB and the one at fast a return loss of 9.39 dB, against 9.49 and 10.96 dB before. Runs of
``signoff sim signoff/dual.toml wide`` at slow_hot and fast gave the figures below for each
switch and coil, with the 90 ohm termination and the 20 um narrow gate switch.

.. list-table::
   :header-rows: 1

   * - Series switch
     - Wideband coil
     - Noise figure at slow_hot (dB)
     - Return loss at fast (dB)
   * - 60 um
     - 0.8 nH
     - 10.03
     - 10.12
   * - 60 um
     - 0.9 nH
     - 10.01
     - 8.99
   * - 80 um
     - 0.6 nH
     - 9.92
     - 9.28
   * - 80 um
     - 0.7 nH
     - 9.89
     - 9.84
   * - 80 um
     - 1.0 nH
     - 9.85
     - 7.45
   * - 100 um
     - 0.6 nH
     - 9.82
     - 9.00

The return loss at fast is lowest at 5.8 to 5.9 GHz, just above the notch, where the input's
real part falls to 27 ohm. The noise figure at slow_hot peaks at 3.1 GHz, where the noise run
put 8 % of the output noise in the series switch and 7 % in the narrow gate switch, whose
34 ohm sits in the shunt branch through Lg and the 1.35 pF DC block. At the 5250 setting's
codes held, the wide bench's sweeps gave the following with the 80 um switch and the 0.7 nH
coil. A wider ``lnawide`` (120 um under an 80 um cascode on 96 ohm) lowered the noise figure
to 9.53 dB but the return loss at fast to 9.30 dB. A narrow gate switch of 30 um raised the
noise figure to 10.03 dB, and one of 14 um moved its peak to 4.6 GHz at 10.09 dB with a
return loss of 10.50 dB at fast. A termination of 110 ohm raised the return loss at fast to
10.18 dB for 0.03 dB of noise figure. The kept design joins a 16 um narrow gate switch and a
103 ohm termination to the 80 um switch and the 0.7 nH coil. On it the narrow and wide
benches met each of their rows at every corner it names, with a narrowband return loss of at least
10.94 dB, a wideband noise figure of 9.93 dB at slow_hot and a wideband return loss of
10.28 dB at fast. The switch gates now load the 130 kohm gate resistor with about 230 fF, so
the switches move over about 30 ns at a mode change.

50. Mode-change run past its time limit
=======================================

The eight-core CI runs of commits e32be23 and d9aea03 gave no value for ``mode_change`` in
``signoff/dual.toml``, and the run of d9aea03 took 125 min against the 120 min that CI gets.
The bench ran a wake in NB mode and all four mode changes in one transient of 3.72 us at the
6 ps step, and on that machine the transient ran past ngspice's limit of 3000 s, in both runs
and again in a lone ``signoff sim`` after 3030 CPU-seconds. In the CI run of commit 354cd89 the same transient had taken 33.5
CPU-minutes. It was the last bench of the variant to start, so it also ran alone for most of
its time.

The bench now runs three transients side by side, each from its own wake, with the positive
control beside them. ``round_before`` wakes in NB mode and changes to WB mode and back with
the trim words written before MODEIN (1.43 us). ``to_wb_after`` wakes in NB mode and changes
to WB mode with QTRIMW written 1 us after MODEIN (1.59 us), and ``to_nb_after`` wakes in WB
mode and changes to NB mode with QTRIM written 1 us after it (1.53 us). The change to NB mode
with QTRIM written late now starts 0.46 us after EN, where it started 1.2 us after the change
to WB mode. In the one transient the first round had already written QTRIMW, so the second
round's write ahead of MODEIN changed nothing, and in ``round_before`` it now writes a new
word. The row comes first in the configuration, so that the bench starts with the variant's
other benches.

A split into two rounds of 2.12 and 1.97 us, each a wake in NB mode and a change to WB mode
and back, met the row at tt with ``signoff sim signoff/dual.toml modechange --corner tt`` but
took 40.5 min of wall time and 77.6 CPU-minutes with up to four other ngspice runs on the
machine.

On the three transients the bench met the row at tt in 32.2 min of wall time, with 90.1
CPU-minutes in ngspice and Icarus, beside a run at fast whose one failure section 11.4 of the
datasheet lists.

The ``quiet`` bench raised EN 200 ns after the supply ramp. Nothing is on while EN is low,
and the planted fault ``quiet_trim_past_onset`` runs that bench at its four corners one after
another. With EN at 120 ns the run at tt read 0.1648 mV against 0.1854 mV, and the fault's
run halted at 0.656 us instead of 0.844 us. In the CI run of commit c2be4d6, though, QON rose
a clock edge later than the bench places its kicks at slow and slow_hot, and ``quiet`` stopped
there. ENS follows EN by 5 to 11 ns over the corners, and from 120 ns the late end of that span,
131 ns, is past the clock edge at 130.05 ns. EN now rises at 112.5 ns, twelve clock periods before
300 ns, so that ENS falls between the same pair of edges as before, and the run stops at
1.0125 us with the same windows after QON. A run to 0.5 us at slow, slow_hot and fast found
QON at its edge at each.
