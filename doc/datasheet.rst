.. ------------------------------------------------------------------------------
.. datasheet.rst  Bucina channel-select filter macro datasheet
.. ------------------------------------------------------------------------------

=================================================
Bucina 5 GHz Q-enhanced channel-select filter
=================================================

1. Design
=========

Bucina is a channel-select filter for the 5 GHz receiver of an industrial sensor node, on
IHP SG13G2 with ``sg13_lv`` devices only. It runs from 1.08 to 1.32 V over -40 to 105 C,
and is trimmed to a loaded Q of at least 40 at 5170, 5250 and 5330 MHz.

An inductively degenerated cascode LNA drives the primary of a 2:1 transformer (L1 = 2 nH,
k = 0.7). The secondary is centre-tapped to VDD and carries the tank. A cross-coupled NMOS pair
(60 um each) cancels most of the tank loss. Its tail current comes from a PTAT current DAC
with a fixed leg of 25 reference fingers, switched by QON, and a 5-bit binary trim whose LSB
is three reference fingers (150 uA at 27 C). A 5-bit binary bank of MIM strips with floating
NMOS switches sets the centre. A common-source stage senses the LNA drain and drives the
mixer input through RFOUT. The bias block mirrors the PTAT reference into the LNA, buffer and
tail DAC, and opens the reference when EN is low.

The pair, the tail DAC and the bank form the drawn core, described in section 5. The coils
and the transformer are lumped models outside it, each with a Q of 10 at 5.25 GHz and 27 C and
a metal temperature coefficient of 3.9e-3/K.

The wake-up sequencer ``bucina_seq`` is synthesised and routed on the kit's standard cells by
the stock OpenROAD flow (section 8). Its cells run behind a supply header with delayed enable
and output clamps, ``cells/seqpower.spice``, so that they draw almost nothing in power-down
(section 9). A Verilog-A model of the whole macro, ``models/bucina.va``, takes its parameters
from the blocks at each corner (section 10).

2. Ports
========

The macro has the ports below. Digital inputs swing from VSS to VDD.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - RFIN
     - in
     - RF input from the pad, 50 ohm, with the kit's ESD pair at the pad
   * - RFOUT
     - out
     - RF output into the mixer input (1 pF in series, then 150 fF and 2 kohm)
   * - IREF
     - in
     - PTAT reference current, 50 uA at 300.15 K, sunk into the macro
   * - EN
     - in
     - enable, low for power-down
   * - QON
     - in
     - switches the tail DAC's fixed leg
   * - QCODE[4:0]
     - in
     - Q trim code, binary
   * - BANK[4:0]
     - in
     - bank code, binary, higher codes tune lower
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

The sequencer ``bucina_seq`` drives QON, QCODE and BANK from its own ports, listed next.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - 64 MHz clock
   * - EN
     - in
     - enable, clears the outputs at once when low
   * - MODEIN
     - in
     - mode to apply, low for the filter, asynchronous, tied low by ``bucina``
   * - QTRIM[4:0]
     - in
     - Q code to reach with MODE low, asynchronous
   * - QTRIMW[4:0]
     - in
     - Q code to reach with MODE high, asynchronous, tied low by ``bucina``
   * - BANKIN[4:0]
     - in
     - bank code to apply, asynchronous
   * - QON, QCODE[4:0], BANK[4:0]
     - out
     - to the macro
   * - MODE
     - out
     - to ``bucina_dual`` (section 11), left open by ``bucina``
   * - READY
     - out
     - high once QCODE has reached the trim word of its mode after a wake-up

3. Operation
============

3.1 Wake-up
-----------

The sequencer's cells run on their own rail VDDS behind a PMOS header, which EN switches on.
Its enable ENS rises only once VDDS is up, about 11 ns after EN at slow, so every register
powers up held in reset. While EN is low, a clamp holds each sequencer output low. When ENS
rises, the sequencer's reset releases two clock edges later and QON is held low for 16 cycles
while the bias settles. QON then rises, QCODE steps up by one code a
cycle to QTRIM, and READY rises. Later QTRIM changes are followed by one code a cycle. A new
BANKIN is applied only after QCODE has ramped down to 0, and QCODE then ramps back up. QTRIM
and BANKIN each pass a two-flop synchroniser, and a word is used only after two equal
successive samples. The sequencer gates its own clock while EN is low.

A change of MODEIN is handled like one of BANKIN. QCODE ramps down to 0, MODE is loaded there,
and QCODE stays at 0 for 8 cycles while the bias of the new mode settles. It then ramps toward
the trim word of the new mode, QTRIM with MODE low or QTRIMW with MODE high. The word of the
mode not driven never moves the code, so the host may write MODEIN and the two words in either
order. MODEIN and QTRIMW pass the same synchronisers as QTRIM and BANKIN.

3.2 Trim
--------

Q and bank codes are chosen per part and per corner. Codes hold only near the temperature and
supply at which they were chosen. Onset falls by several codes as the part cools, so codes
chosen hot set the tank past onset when it is cold, and the filter oscillates, while codes
chosen cold leave the loaded Q under 40 when it is hot. The host chooses the codes again
whenever the temperature moves. In the ``make bank`` run of section 6, onset at the 5250 MHz
setting of the slow process at 1.08 V is code 22 at 105 C (bank 6) and code 9 at -40 C
(bank 7).

The onset code is the lowest Q code at which the small-signal tank conductance turns
negative. For a bank code, q40 is the lowest code below onset whose loaded Q is at least 40.
For each channel, the bank code whose centre at its q40 is nearest the channel is used.

4. Electrical characteristics
=============================

The table gives the figures of the CI run of ``signoff run signoff/bucina.toml`` over its four
corners, tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives), slow_hot (ss, 1.08 V,
105 C, wcs passives) and fast (ff, 1.32 V, 105 C, bcs passives), and its mismatch run. Typ is
the tt figure, and min and max are the extremes over the corners. Every bench simulated the
whole circuit in ngspice with the core as extracted from its layout (capacitance only,
fingers merged) and the LNA, buffer and bias as schematics, which signoff labels "met on the
schematic". The model rows come from the Verilog-A model, whose parameters the same bench takes
from those blocks, and are those of ``signoff sim signoff/bucina.toml model`` run at each
corner after the tail fit of design note 31.

.. list-table::
   :header-rows: 1
   :widths: 26 24 8 8 8 7 19

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - View, bench
   * - Loaded Q after trim
     - lowest of the three channel settings
     - 40.1
     - 40.1
     - 40.9
     -
     - extracted core, ``tune``
   * - Centre error
     - each channel at its Q-40 code, worst of the three
     -
     - 5.5
     - 13.3
     - MHz
     - extracted core, ``tune``
   * - Gain, source to MIXIN
     - at centre, lowest channel
     - 24.8
     - 27.1
     -
     - dB
     - extracted core, ``tune``
   * - Gain, source to MIXIN
     - at centre, highest channel
     -
     - 28.6
     - 28.9
     - dB
     - extracted core, ``tune``
   * - Noise figure
     - at centre, highest of the three channels, ``.noise``
     -
     - 6.8
     - 9.4
     - dB
     - extracted core, ``tune``
   * - Return loss
     - 5.15 to 5.35 GHz
     - 11.1
     - 17.0
     -
     - dB
     - extracted core, ``tune``
   * - Active power
     - at the Q-40 code
     - 3.09
     - 5.83
     - 9.71
     - mW
     - extracted core, ``tune``
   * - Q-40 code below onset
     - no mismatch
     - 6
     - 6
     - 9
     - codes
     - extracted core, ``margin``
   * - Q-40 code below onset
     - 30 mismatch samples at tt, 1.08 V, each of -40 C and 105 C
     - 6
     -
     - 8
     - codes
     - extracted core, ``margin``
   * - Settling from EN
     - 5250 MHz setting, within 1 dB of final
     - 314
     - 392
     - 485
     - ns
     - extracted core with the RTL, ``startup``
   * - Idle amplitude at MIXIN
     - no input, kicked, through and after the wake-up
     - 0.15
     - 0.16
     - 0.29
     - mV
     - extracted core with the RTL, ``quiet``
   * - Power-down current
     - EN low, clock running, sequencer cells included
     - 0.84
     - 0.95
     - 2.56
     - uA
     - extracted core and routed cells, ``pd``
   * - Input 1 dB compression
     - 5250 MHz setting, available power
     - -33.9
     - -33.9
     - -31.5
     - dBm
     - model, ``model``
   * - IIP3
     - 5250 MHz setting, tones at fc +/- 2 MHz
     - -24.8
     - -24.8
     - -22.3
     - dBm
     - model, ``model``
   * - Model gain error
     - each response at its own centre, worst of three channels
     -
     - 0.02
     - 0.04
     - dB
     - model against extracted core, ``model``

The active power is judged at tt alone and is given at the other corners for reference. The
gain at the Q-40 code is taken where Q lies between 40 and the next code's Q, so it can read up
to about 3 dB above the gain at exactly Q 40. The noise figure's shares by device group at
slow_hot are in the design notes. The span of the drawn core is given in section 5, the
sequencer's timing in section 8, and the two-tone run of the transistors beside the model's
IIP3 in section 10.

The gain is held near 27 dB, within the plan's budget of 30 dB, because at 25 dB the tank's
own noise put the noise figure at slow_hot over 10 dB (design note 8).

The response of the three channel settings at tt, from ``make tune`` on the extracted core, is
shown below.

.. image:: figures/response_tt.png

A wake-up at tt to the 5250 MHz setting, from ``make wake`` (the ``startup`` bench) on the
extracted core with the sequencer in co-simulation behind its header, is shown below. The dip
near 60 ns is the bias settling through the mixer's coupling capacitor, before QON rises.

.. image:: figures/wake_tt.png

5. Drawn core
=============

5.1 Floorplan
-------------

The core is drawn from the kit's PCells by ``layout/core.py``, which places three blocks drawn
by ``layout/resonator.py``, ``layout/qdac.py`` and ``layout/bank.py`` and wires them by
coordinates. ``make layout`` writes ``build/gds/core.gds``. The core measures 100.4 by
210.7 um. The tail DAC sits at the bottom, the pair above it and the bank on top, under the
transformer. TP lies left and TN right of one mirror axis through all three blocks.

.. image:: figures/core_layout.png

The matching of each part is listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Part
     - Matching as drawn
   * - Pair
     - 60 fingers of 2 um in one row, in ABBA order, with a dummy finger on VSS at each end.
       TP and TN run on mirrored tracks, which change sides once above and once below the
       axis, each net once in Metal2 and once in Metal3, so that both carry the same load.
   * - Tail DAC
     - 118 unit fingers of 2 by 0.5 um in five rows of 25, with dummy columns at both ends.
       Every bit's fingers have their centroid at the array's centre. The switches stand in
       a row above the array, each over its bit's riser, and the drivers above them.
   * - Bank
     - Each bit's two MIM strips are mirror images about the axis, with its switch on the
       axis between them and its logic and bias resistors beside the switch. The fixed
       capacitor is centred at the top. TP and TN run on 6 um TopMetal2 rails.

The ports of the core are on metal at the edges below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Port
     - Layer
     - Edge
   * - TP, TN
     - TopMetal2
     - top, facing the transformer
   * - QCODE[4:0], QON
     - Metal4
     - bottom
   * - VBN
     - Metal3
     - bottom
   * - BANK[4:0], EN
     - Metal2
     - left
   * - VDD, VSS
     - Metal4, Metal3
     - bottom left, on straps that feed all three blocks

5.2 Sign-off of the core
------------------------

``signoff run signoff/core.toml`` found no violation in the kit's KLayout deck and matched
the layout to the schematic (96 devices and 17 ports). It extracts capacitance only. Magic
writes each finger as its own device, and ``tools/fingers.py`` merges the equal fingers of a
group into one instance of the kit's device with ``m``, which gave the same response as the
unmerged netlist and simulates five times faster. Every bench of the whole circuit uses that
merged netlist. The extraction of the widened core (``make extract``) puts 76.6 fF of wiring
on TP and 83.6 fF on TN, each sum counting the 14.0 fF between them. TN carries 7 fF more than
TP because the fixed capacitor's bottom plate is on its side.

The span bench trims the whole circuit around the extracted core at tt. It gives the figures
below against the specification's span.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
   * - centre of bank code 31 at its Q-40 code (MHz)
     - at most 4900
     - 4857.4
   * - centre of bank code 0 at its Q-40 code (MHz)
     - at least 5600
     - 5642.5

5.3 Antenna and current density
-------------------------------

signoff's DRC of the core runs no antenna rule, so ``make antenna`` runs the kit's antenna
deck on the drawn core on one thread, in CI after the build. It found no violation of its 31
rules. A test places a 200 um poly gate and sees the deck flag it.

The core's metal carries the tail current at Q code 31 at fast, 8.43 mA, the supply current at
code 31 less that with QON low on the extracted core. Each line on its path was sized against
the kit's current-density rule, and the table with every line's width and margin is note 21 of
``doc/design_notes.rst``. The tightest line is the unit row's VSS rail of the tail DAC, with
4 % margin. The widening moved the span at tt by 5 and 8 MHz to the figures above.

6. Bank and Q codes
===================

``make bank`` trims every bank code at its own Q-40 code on the whole circuit with the
extracted core, at the four corners, and plots the centre against the bank code. The plot and
the table below come from ``make bank`` on the widened core of design note 21, run with two
workers (``BLOCK_WORKERS=2``).

.. image:: figures/bank_centre.png

The step and DNL over 5.1 to 5.4 GHz are given next, against the budget of 30 MHz and
0.25 LSB that the plan sets at tt. The LSB is the mean step in that window, and the DNL of a
step is its size over the LSB, less one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step (MHz)
     - LSB (MHz)
     - Largest DNL (LSB)
   * - tt
     - 28.2
     - 25.6
     - 0.11
   * - slow
     - 32.0
     - 28.5
     - 0.13
   * - slow_hot
     - 31.7
     - 28.6
     - 0.11
   * - fast
     - 25.9
     - 22.9
     - 0.13

At tt the budget is met. At slow and slow_hot the band lies in the upper half of the bank's
range, where each step is wider, and the largest step exceeds 30 MHz. The channel rows, which
ask for a centre within 20 MHz, still hold there (section 5). Strips 7 % shorter would bring
the step under 30 MHz at slow but would leave the bottom of the span at tt above 4900 MHz.

The same run plots the loaded Q against the Q code at each corner's 5250 MHz setting, up to
the code below onset, with the onset code dotted.

.. image:: figures/q_code.png

7. Crossings
============

``make crossings`` ran the shortest bench of each block once at the four crossings of the
specification's ranges: the ``margin`` bench of the whole circuit with the widened extracted
core, and the block decks of the LNA, bias and buffer. The tail DAC's block deck ran at the
same crossings from ``python3 tools/blocks.py qdac crossings``, since the make target leaves
it out. The table gives the main figures of those two runs, made with two workers
(``BLOCK_WORKERS=2``) and one.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ff, 1.08 V, 105 C, bcs
     - ff, 1.32 V, -40 C, bcs
     - ss, 1.08 V, -40 C, bcs
     - ff, 1.32 V, 105 C, wcs
   * - Q-40 code below onset (codes)
     - 7
     - 6
     - 7
     - 6
   * - LNA largest S11, 5.15 to 5.35 GHz (dB)
     - -12.0
     - -14.3
     - -15.3
     - -13.5
   * - LNA noise figure at 5.25 GHz (dB)
     - 7.8
     - 4.8
     - 5.9
     - 7.7
   * - buffer drain above saturation (V)
     - 0.36
     - 0.76
     - 0.63
     - 0.45
   * - buffer gain into the mixer load (dB)
     - 0.81
     - 1.45
     - -0.32
     - 2.35
   * - power-down current of bias, LNA and buffer (uA)
     - 0.27
     - 0.001
     - 0.00002
     - 0.30
   * - tail DAC down skew, bit 0 to bit 4 (ps)
     - 70
     - 51
     - 98
     - 54

Every block worked at every crossing. The buffer's gain into the mixer load falls to -0.3 dB
with slow devices and bcs resistors, below the plan's 0 dB for that block, because its load
resistor is at its lowest. No row of the specification is affected, since the gain of the whole
path stays far above 10 dB. The LNA figures are those of its block deck, with a fixed tank in
place of the filter.

8. Sequencer
============

8.1 Routed block
----------------

``make flow`` runs the stock OpenROAD flow on ``rtl/bucina_seq.sv`` for the kit's standard
cells, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty both repaired, a clock
of 15.625 ns, a hold margin of 0.10 ns and fill cells without decaps. ``flow/fill.py`` then
fills every layer to the kit's filler rules. The kit's own KLayout filler fills only inside a
seal ring and leaves a block as it is (design note 32). The routed block is shown below without
its fill.

.. image:: figures/sequencer_routed.png

The ``flow`` bench of ``signoff run signoff/bucina.toml`` times the routed database at each
corner alone with a 5 % derate on cells and nets, reads the detailed router's count and runs
the kit's KLayout deck with density on the filled GDS. Its figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - slow
     - fast
   * - worst setup slack (ns)
     - 2.68
     - 2.94
   * - worst hold slack (ns)
     - 0.34
     - 0.11
   * - cells, of which flip-flops
     - 432, 70
     -
   * - cell area (um2)
     - 6895
     -
   * - block (um)
     - 115.0 by 115.0
     -
   * - violations, router and KLayout deck
     - 0 and 0
     -

Synthesis gives 333 cells. The flow adds 33 hold buffers, 17 clock buffers over the 70
flip-flops behind the clock gate, and buffers on the ports.

8.2 Wake-up timing
------------------

A wake-up runs in whole cycles of the 64 MHz clock from the rising edge of ENS, as listed
below. The times are those of a wake-up to QTRIM 31, the longest, and each holds to within
one period, set by the clock's phase at ENS.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Event
     - Cycles after ENS
     - Time (ns)
     - Run
   * - ENS rises after EN, at slow
     -
     - 11.3
     - ``make seqpower``
   * - reset released
     - 2
     - 31
     - RTL
   * - QON rises, after the bias has settled
     - 18
     - 281
     - RTL
   * - QCODE reaches QTRIM 31, one code a cycle, and READY rises
     - 49
     - 766
     - RTL

At the 5250 MHz setting the filter settled within 1 dB of its final amplitude 314 to 485 ns
after EN over the four corners (``startup``). In ``make seqpower`` at slow with QTRIM 5, the
routed cells raised QON at cycle 17 and READY at cycle 22 of the comparison, the same cycles
as the RTL.

9. Power-down
=============

9.1 Current by block
--------------------

With EN low the reference is opened, every bias line is pulled to its off rail, and the tail
DAC and the bank switches are off. The sequencer's cells sit behind a PMOS header that EN low
turns off, its clock is gated, and a clamp on each of its 13 outputs holds QON, QCODE, BANK,
MODE and READY low.

The ``pd`` bench simulates the routed gate netlist at transistor level on the kit's
standard-cell netlists, behind the header, with EN low and the 64 MHz clock driven into CLK by
one ``sg13g2_buf_1`` on vdd_dig. Its figure is the mean current from VDD and vdd_dig over the
last 100 ns of a 250 ns run at a maximum step of 1 ns. The parts of the CI run are listed
below in uA, with the plan's budget at fast.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Part
     - tt
     - slow
     - slow_hot
     - fast
     - budget at fast
   * - analog part on VDD
     - 0.035
     - 0.027
     - 0.065
     - 1.345
     - 1.5
   * - header off-leakage
     - 0.001
     - 0.000
     - 0.007
     - 0.107
     - 0.3
   * - clamps and ENS
     - 0.005
     - 0.003
     - 0.006
     - 0.013
     - 0.2
   * - clock pin
     - 0.306
     - 0.268
     - 0.270
     - 0.370
     - 0.5
   * - clock buffer
     - 0.607
     - 0.541
     - 0.537
     - 0.727
     - 0.8
   * - code inputs
     - 0.000
     - 0.000
     - 0.000
     - 0.002
     - none
   * - total, ``pd.idd_ua``
     - 0.953
     - 0.837
     - 0.886
     - 2.562
     - 3.3

The clock buffer stands for the chip's clock driver and is counted because it sits on vdd_dig.
The figure at fast, 2.56 uA, is within the plan's budget of 3.3 uA, which gives that buffer
0.8 uA, and every share of the budget is met. A rerun of ``pd`` alone at fast
(``signoff sim signoff/bucina.toml pd --corner fast``) on the committed sequencer, routed again
by ``make flow``, gave the same 2.562 uA. ``make pdstep`` reran fast with the run doubled and
with the step halved, and the figure moved by +0.010 % and -0.169 %.

9.2 Supply switch
-----------------

The header is one ``sg13_lv_pmos`` of 64 by 0.2 um, with 20 pF of MIM on the switched rail
VDDS. Its length of 0.2 um leaks about four times less a micron than 0.13 um at fast, and its
width carries the running cells with little loss at slow. The droop on VDDS is set by the
clock edges' charge on the MIM, so a wider header would add leakage and gain nothing.
``make seqpower`` wakes the routed sequencer through the header at slow and compares its
outputs with the RTL in Icarus over the first 24 cycles after ENS. Its figures are below, with
the header's off-current at fast from the ``pd`` run.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Figure
     - Value
   * - header on-resistance at slow (ohm)
     - 58
   * - header off-current at fast, from ``pd`` (uA)
     - 0.11
   * - EN to VDDS within 50 mV (ns)
     - 9.4
   * - EN to ENS (ns)
     - 11.3
   * - largest droop of VDDS while running (mV)
     - 33.1
   * - mean current of the running cells (uA)
     - 127
   * - output samples that differ from the RTL
     - 0 of 312

.. image:: figures/seqpower_wake.png

While the supplies ramp with EN low, ENS rises briefly to 0.12 V at fast and about 0.2 V at
slow, far below any cell's threshold, while VDDS stays under 4 mV.

10. Model
=========

10.1 Equations
--------------

``models/bucina.va`` is a Verilog-A model of the macro with the ports of ``bucina``, IREF
included. ``make model`` compiles it with OpenVAF into ``build/models/bucina.osdi``, and the
``model`` bench compiles its own copy. Its parts follow the circuit as listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Part
     - Equation
   * - LNA input
     - Zin = jw(Lg + Ls) + Rg + Rs + 1/(jwCgs) + Rin, where Rg and Rs are the coils' losses at
       a Q of 10 at 5.25 GHz with the metal's temperature coefficient and Rin stands for wT Ls
   * - LNA output
     - a current Gm times the voltage across Cgs into node P
   * - Node P
     - a conductance Gp in parallel with Cp through its series resistance Rp
   * - Transformer
     - the primary L1 and two secondary halves, coupled to each other by 0.5 and to the
       primary by 0.7 times the square root of 0.75, each with its coil loss
   * - Tank
     - C0 and Gt across TP and TN, and for each bank bit k a capacitance dCk in series with
       its switch resistance Rk, switched by the bit and by EN
   * - Pair
     - i = -A tanh(G_pair v / A) + g3 v^3, with G_pair = a sqrt(I) + b I + c I^1.5 of the
       tail current I, and A and g3 in proportion to I from one fit of the pair's DC curve,
       so that g3 holds only what the tanh leaves
   * - Tail
     - the fixed leg and the binary bits, switched by QON and QCODE, through the tail DAC's
       time constant
   * - Buffer
     - Av times V(P), inverted and limited by swing tanh(x / swing), out through Rout and
       Cout about its operating voltage
   * - Codes and bias
     - each code pin is a smooth step about VDD/2, every bias follows the current into IREF,
       and EN gates it

10.2 Parameters
---------------

The ``model`` bench takes the parameters at each corner from its own runs of the LNA with its
coils and the pad ESD, the buffer into the mixer load, the extracted core against bank and Q
code, and the pair's DC curve. The tail DAC's current at all 32 codes is fitted as
L/(1 + k L), where L is the fixed leg plus the bits that are on, so that the model's legs are
taken before the DAC's compression (design note 31). The main parameters of the runs of
``signoff sim signoff/bucina.toml model`` at each corner are listed below.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Parameter
     - tt
     - fast
     - slow_hot
     - slow
   * - Cgs (fF)
     - 161
     - 147
     - 171
     - 175
   * - Rin (ohm)
     - 43.0
     - 51.3
     - 37.7
     - 34.7
   * - Gm (mS)
     - 3.46
     - 4.00
     - 3.15
     - 2.79
   * - Cp (fF), Rp (ohm), Gp (uS)
     - 106, 20.2, 182
     - 107, 21.1, 159
     - 104, 18.8, 194
     - 103, 17.8, 197
   * - Av, Rout (ohm)
     - 1.87, 159
     - 1.81, 142
     - 1.77, 170
     - 1.77, 178
   * - buffer swing (V)
     - 0.88
     - 0.84
     - 0.69
     - 0.92
   * - C0 (pF), Gt (uS)
     - 1.346, 146
     - 1.234, 164
     - 1.459, 160
     - 1.457, 142
   * - dC4 (fF), R4 (ohm)
     - 286, 7.2
     - 254, 7.7
     - 318, 10.3
     - 318, 8.5
   * - fixed leg, bit 4 (mA)
     - 1.22, 2.34
     - 1.61, 3.09
     - 1.40, 2.74
     - 0.88, 1.69
   * - tail compression k (1/A), fit only
     - 4.8
     - 3.3
     - 18.5
     - 8.0
   * - G_pair fit a, b, c
     - 0.042, 1.96, -10.7
     - 0.039, 1.64, -8.1
     - 0.044, 1.67, -10.5
     - 0.053, 2.15, -13.8
   * - A and g3 per ampere of tail
     - 0.634, 1.20
     - 0.623, 0.48
     - 0.606, 0.49
     - 0.632, 3.32
   * - tail time constant (ps)
     - 88
     - 64
     - 145
     - 144

The fit of G_pair takes the model's tail current L in amperes and gives siemens. The model's
defaults are rounded from the tt column and are not the bench's parameters. The bench sets
every parameter that it extracts, and the agreement of section 10.3 holds only with those.

10.3 Agreement with the transistors
-----------------------------------

At each corner the ``model`` bench trims the transistors to the three channel settings and
runs the model at the same bank and Q codes. Each response is read at its own centre. The
largest errors over the three settings in the runs of ``signoff sim signoff/bucina.toml model``
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - slow
     - slow_hot
     - fast
   * - gain error at centre (dB), limit 1
     - 0.021
     - 0.043
     - 0.009
     - 0.020
   * - centre error (MHz)
     - 0.86
     - 0.91
     - 0.99
     - 0.91
   * - Q error (%)
     - 1.2
     - 1.4
     - 0.8
     - 1.0
   * - model's gain, lowest channel (dB), limit 10
     - 27.11
     - 24.80
     - 25.11
     - 28.35
   * - wake-up failures, limit 0
     - 0
     - 0
     - 0
     - 0

Before the tail fit, the model's Q read 5.8 % and its gain 0.44 dB high at slow_hot, because a
plain sum of the tail DAC's bits overstated the tail current at the high Q codes that
slow_hot needs (design note 31). The model's Q still reads about 1 % high at every corner.

10.4 Compression and intercept
------------------------------

The model's 1 dB compression point comes from a staircase of input levels at the 5250 MHz
setting, and its IIP3 from two tones at fc +/- 2 MHz at two levels 6 dB apart, below the
compression point by 15 dB or more, with an IM3 slope within 0.3 of 3 over a whole number of
beat periods. ``make twotone`` (tt, slow_hot and fast) and
``python3 tools/blocks.py twotone slow --extracted`` ran the same two-tone test on the
transistors with the extracted core at -52 and -46 dBm a tone, over a 500 ns window of two beat
periods after a lead of 550 ns, at a 4 ps step. At slow a lead of 150 ns left the gain still settling, so every corner takes the
longer lead. At tt a 2 ps step moved IM3 by 0.33 dB. Both are given below, input levels as
available power from 50 ohm.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - slow
     - slow_hot
     - fast
   * - model, input 1 dB compression (dBm)
     - -33.9
     - -31.6
     - -31.5
     - -32.2
   * - model, IIP3 (dBm)
     - -24.8
     - -22.4
     - -22.3
     - -23.1
   * - transistors, IIP3 (dBm)
     - -23.4
     - -21.1
     - -21.1
     - -22.2
   * - transistors, IM3 slope
     - 2.91
     - 2.95
     - 2.97
     - 2.95

The model reads 0.9 to 1.4 dB below the transistors, so the ``iip3`` row judged on the model is
the more cautious figure. The model's pair follows its DC curve, which at 5.25 GHz compresses
about 23 % more than the pair does.

10.5 Sequencer around the model
-------------------------------

The same bench drives the model with the RTL in ``d_cosim`` through a fixed-seed sequence of
wake-ups, QTRIM steps and BANKIN changes at random clock phases, with the tank kicked by
10 uA for 100 ps every 50 ns as in the ``quiet`` bench. Each wake-up carries a tone of 4 mV
at MIXIN. It fails if it does not settle within 1 us of EN or if its final amplitude differs
from the model's small-signal gain by more than 1 dB. A step also fails if QON, QCODE and BANK
differ from the codes asked, and a window fails if the idle amplitude exceeds 1 mV. The bench first holds the model two codes past onset and stops unless
that grows.

11. Dual-mode variant
=====================

``bucina_dual`` is a variant of the macro with a second mode for wideband reception. With
MODE low it is the filter of sections 1 to 10. With MODE high it is a wideband LNA for 3.1 to
10.6 GHz whose gain has a notch at the 5 GHz channel that the bank and Q codes select, so
that a WLAN signal there is rejected before the mixer. Both modes share RFIN, RFOUT, the
drawn core, the reference and the sequencer. ``bucina`` itself is unchanged.

11.1 Design
-----------

The notch comes from the same tank. The transformer gains a third winding, the notch winding
(0.4 nH, Q of 10, coupled by 0.7 to the whole secondary and by 0.5 to the primary), which is
the source degeneration of the wideband device. Away from the tank's resonance the winding is
a small inductance and the device amplifies. At resonance the tank reflects a large real
impedance into the winding, the device's effective transconductance collapses, and the gain
drops. The notch code is the Q code at which the pair just cancels the tank's own loss, and
the load that the device reflects back into the tank keeps the tank far from onset, so that
no Q code oscillates in wideband mode at any corner.

Each LNA is turned off by its own bias, so the idle one ends in an off device and no switch
sits in series with a winding. The blocks added to ``bucina`` are listed next.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Function
   * - ``lnawide``
     - 96 um common-source device under a 64 um cascode, gate from RFIN through a 2 pF DC
       block and 20 kohm from VBW, source through the notch winding, drain on WD through
       120 ohm and a 2 nH peaking coil, biased at 32 times its replica's 150 uA
   * - ``modeswitch``
     - in wideband mode a 16 um switch grounds the narrow LNA's gate, so that its input branch
       becomes a shunt inductance, a 40 um switch connects a shunt termination of 103 ohm in
       series with 0.33 pF, and an 80 um switch joins the wideband coil to ``lnawide``, all
       three gates driven from NBOFF through 130 kohm
   * - ``modecap``
     - two 130 fF MIM strips across the tank with a 32 um switch between them, on in wideband
       mode, drawn as a bank bit (section 11.5)
   * - ``bufferdual``
     - the buffer's 30 um input device from P through 0.11 pF and a 40 um one from WD through
       0.49 pF, each biased only in its own mode and both at 2.7 mA, on a shared 120 ohm load
       with a 2.5 nH peaking coil
   * - ``biasdual``
     - the bias block with mirrors for VBW and VBBW, mode selects that release the idle lines
       to VSS through RC sections, and the NBOFF driver of ``modeswitch``, with VBN the same in
       both modes

A 0.7 nH coil between RFIN and the wideband stage cancels the capacitance of the termination
and of the series switch above 6 GHz. The termination ends in its capacitor so that it loads
the input less below the notch, where its own noise counts most, and the notch winding is
0.4 nH so that it couples less of the tank's noise into the device's source (design notes 43
and 44). The narrow input coil Lg stays at 3.76 nH, the value of ``bucina``. With MODE low the
series switch opens the wideband device's input. Its off gate would otherwise couple the
notch winding and the tank to RFIN and load the pad, which left the narrowband return loss
under 9 dB at slow or fast for any Lg (design notes 45 and 49).

At a mode change the buffer's two inputs hand the shared load over. Each buffer line leaves
its replica diode through two RC sections ahead of the gate's own RC, the clamp of an idle
line sits at the diode, so that the outgoing gate is released through the sections, and the
wideband LNA's line is released slowly. RFOUT still rises while neither input conducts, but
over about 60 ns, and MIXIN, which sees RFOUT through 1 pF, reads its curvature rather than
its level (design notes 40 and 41). The narrow input's 0.11 pF coupling capacitor keeps the
narrowband gain under 30 dB at every corner (design note 42).

11.2 Ports and modes
--------------------

``bucina_dual`` has the ports of ``bucina`` and one more, given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - MODE
     - in
     - low for the filter, high for the wideband LNA with its notch

The sequencer drives MODE. It takes MODEIN and a second trim word QTRIMW for wideband mode,
synchronised like QTRIM and BANKIN, as section 3.1 describes. It changes MODE only at QCODE 0,
waits 8 cycles for the bias of the new mode, and then ramps toward the trim word of the mode
that it drives. The host may write MODEIN and the words in either order.

11.3 Channel settings
---------------------

With MODE low the variant is trimmed as in section 3.2. With MODE high each channel setting
is found at every corner by a search on the extracted core. For each bank code the notch
centre is the lowest point of the gain between 4.8 and 5.8 GHz, and the Q code is the one
below wideband onset with the highest rejection, a tie going to the lower code. The
rejection is the lowest gain over the passbands, 3.1 to 4.6 and 6.0 to 10.6 GHz, less the
highest gain within ft ± 10 MHz. The bank code is the one whose notch is nearest ft. Gain,
noise figure, return loss, input resistance and power are taken at the 5250 setting, and
the input resistance from 1 to 20 GHz.

The settings at tt from ``make dualplot`` on the cells of commit 15c3fe7 are listed next. That
run takes the core as extracted and ``modecap`` as its schematic, so its codes may differ from
those of the sign-off run, which takes both as extracted.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Channel (MHz)
     - WB bank
     - WB Q code
     - notch (MHz)
     - NB bank
     - NB Q code
     - NB centre (MHz)
   * - 5170
     - 18
     - 11
     - 5166.2
     - 17
     - 5
     - 5167.3
   * - 5250
     - 15
     - 10
     - 5243.3
     - 14
     - 4
     - 5242.6
   * - 5330
     - 12
     - 9
     - 5319.7
     - 11
     - 3
     - 5321.7

The gain from 1 to 12 GHz at the three wideband settings, with the passbands shaded, is
shown beside the narrowband response of the same run.

.. image:: figures/dual_response_tt.png

11.4 Results
------------

The rows of the variant stand in ``signoff/dual.toml``, on the extracted core and the
extracted ``modecap`` with the other blocks as transistor-level schematics with estimated wire
loads. Its benches are ``narrow`` (MODE low), ``narrowmargin``, ``widespan``, ``wide``,
``dualpd`` and ``modechange``. The figures below come from the eight-core CI run of commit
354cd89, whose run of ``signoff/dual.toml`` ended ``SIGNOFF PASS``. A row with one corner was
run at that corner alone.

.. list-table::
   :header-rows: 1
   :widths: 40 16 11 11 11 11

   * - Row
     - Limit
     - tt
     - slow
     - slow_hot
     - fast
   * - loaded Q after trim, MODE low, lowest channel
     - at least 40
     - 43.43
     - 41.95
     - 42.45
     - 44.24
   * - centre error at 5170 MHz, MODE low (MHz)
     - at most 20
     - 10.8
     - 11.6
     - 6.3
     - 2.4
   * - centre error at 5250 MHz, MODE low (MHz)
     - at most 20
     - 8.2
     - 7.9
     - 2.9
     - 10.8
   * - centre error at 5330 MHz, MODE low (MHz)
     - at most 20
     - 6.3
     - 4.3
     - 6.0
     - 2.2
   * - gain to MIXIN at centre, MODE low, lowest channel (dB)
     - at least 10
     - 27.02
     - 24.26
     - 24.25
     - 27.72
   * - highest gain of the three channels, MODE low (dB), no row
     - at most 30 in the plan
     - 27.35
     - 25.04
     - 24.69
     - 28.14
   * - noise figure at centre, MODE low, highest channel (dB)
     - at most 10
     - 6.78
     - 6.12
     - 9.46
     - 7.89
   * - Q-40 code below onset, MODE low (codes)
     - at least 2
     - 6
     - 5
     - 8
     - 6
   * - return loss over 5.15 to 5.35 GHz, MODE low (dB)
     - at least 9
     - 17.76
     - 13.42
     - 14.73
     - 10.94
   * - active power, MODE low (mW)
     - at most 18
     - 6.07
     -
     -
     -
   * - notch of bank code 31, MODE high (MHz)
     - at most 4900
     - 4872.2
     -
     -
     -
   * - notch of bank code 0, MODE high (MHz)
     - at least 5600
     - 5669.2
     -
     -
     -
   * - lowest gain over the passbands, MODE high (dB)
     - at least 8
     - 13.12
     - 10.88
     - 9.35
     - 11.67
   * - rejection over ft ± 10 MHz, lowest channel (dB)
     - at least 20
     - 23.05
     - 21.09
     - 21.53
     - 23.92
   * - depth at the notch's own centre, lowest channel (dB), no row
     -
     - 35.12
     - 39.73
     - 37.41
     - 36.29
   * - notch centre error, largest channel (MHz)
     - at most 20
     - 12.7
     - 13.5
     - 11.3
     - 8.1
   * - return loss over 3.1 to 10.6 GHz, MODE high (dB)
     - at least 10
     - 10.33
     - 10.37
     - 11.63
     - 10.28
   * - noise figure over the passbands, MODE high (dB)
     - at most 10
     - 7.96
     - 7.64
     - 9.93
     - 8.77
   * - Q code below wideband onset (codes)
     - at least 2
     - 21
     - 25
     - 10
     - 15
   * - lowest input resistance from 1 to 20 GHz, MODE high (ohm)
     - at least 0
     - 27.6
     - 27.1
     - 29.7
     - 29.6
   * - active power, MODE high (mW)
     - at most 18
     - 11.35
     -
     -
     -
   * - power-down current (uA)
     - at most 5
     -
     -
     -
     - 3.29
   * - failures of a mode change under the sequencer
     - at most 0
     - 0
     -
     -
     -

The mismatch run with MODE low (row ``narrow_margin_mc``, 30 fixed seeds at tt process and
1.08 V) kept the Q-40 code 6 to 7 codes below onset at -40 C and 7 to 8 codes at 105 C, against
a limit of 2. No Q code reaches wideband onset at any corner. The power-down current at fast is
3.30 uA against the limit of 5 uA.

The narrowband return loss is at least 10.94 dB, at fast, since the series switch opens the
wideband device's input with MODE low. It closed the row on the fourth recorded attempt
(``signoff/attempts/narrow_match_4.txt``). The narrowband gain is at most 28.45 dB, at fast,
within the plan's budget of 30 dB. The wideband noise figure at slow_hot, 9.93 dB, and the
wideband return loss at fast, 10.28 dB, hold the least margin of the variant's rows (design
note 49).

The ``modechange`` bench changes the variant's mode under the sequencer (RTL in
``d_cosim``) at the 5250 setting, with the quiet bench's kicks and no tone. It runs three
transients side by side, each from its own wake. ``round_before`` wakes in NB mode and changes
to WB mode and back with QTRIMW and QTRIM written before MODEIN. ``to_wb_after`` wakes in NB
mode and changes to WB mode with QTRIMW written 1 us after MODEIN, and ``to_nb_after`` wakes
in WB mode and changes to NB mode with QTRIM written 1 us after it. BANKIN goes with MODEIN
in each change. At tt, its row's only corner, every step ended with the QON, MODE, BANK and
QCODE asked and no window exceeded 1 mV.

An earlier form of the bench ran all four changes after one wake in NB mode in a single
transient, first with the trim words written 1 us after MODEIN and then with them written
before it. That form was also run once at slow_hot and at fast on the cells of commit 15c3fe7
with ``signoff sim signoff/dual.toml modechange``, and its results are listed next.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Failures
     - Largest window, to WB (mV)
     - Largest window, to NB (mV)
     - Processor time (min)
   * - slow_hot
     - 0
     - 0.473
     - 0.257
     - 37.9
   * - fast
     - 1
     - 0.653
     - 1.622
     - 30.4

The failure at fast is the first window after the change to NB mode in the round whose trim
words follow MODEIN, and every other window at fast stayed under 0.75 mV. The three-transient
bench at fast, run once with ``signoff sim signoff/dual.toml modechange --corner fast``, also
counted one failure. It is a window of 1.244 mV in ``round_before`` as the sequencer took the
first step of its ramp down from WB code 16 after MODEIN, and every other window stayed under
0.75 mV. The row is set at tt alone, so this miss gates nothing, and it stands in
``signoff/pending`` as an open item.

One MODE edge each way at fixed codes (bank 14, Q code 0, extracted core, the other blocks as
schematics) is run by ``make modeedge``. It prints the largest per-cycle amplitude at MIXIN in
the 50 ns after each edge and after that, and RFOUT's level before the edge, its largest
excursion, its final level 400 ns after the edge and the time it took to settle within 2 mV.
The rows below come from ``make modeedge`` on the cells of commit 15c3fe7, which took 10.3
processor-minutes.

.. list-table::
   :header-rows: 1
   :widths: 12 10 13 13 13 13 13 13

   * - Corner
     - Edge
     - Window (mV)
     - After (mV)
     - RFOUT (V)
     - Excursion (mV)
     - Final (V)
     - Settled (ns)
   * - tt
     - to WB
     - 0.146
     - 0.069
     - 0.857
     - 333.9
     - 0.901
     - not in 400
   * - tt
     - to NB
     - 0.150
     - 0.063
     - 0.896
     - 283.0
     - 0.857
     - 299.1
   * - slow
     - to WB
     - 0.057
     - 0.040
     - 0.833
     - 245.9
     - 0.932
     - not in 400
   * - slow
     - to NB
     - 0.058
     - 0.026
     - 0.929
     - 149.3
     - 0.839
     - 370.2
   * - slow_hot
     - to WB
     - 0.106
     - 0.067
     - 0.721
     - 345.5
     - 0.766
     - not in 400
   * - slow_hot
     - to NB
     - 0.107
     - 0.056
     - 0.761
     - 285.4
     - 0.722
     - 320.8
   * - fast
     - to WB
     - 0.379
     - 0.029
     - 0.877
     - 399.6
     - 0.878
     - 374.1
   * - fast
     - to NB
     - 0.312
     - 0.032
     - 0.877
     - 318.9
     - 0.877
     - 184.6

Into WB mode RFOUT has not settled 400 ns after the edge at tt, slow and slow_hot, because WD
settles slowly as the wideband LNA's gate reaches its final bias, and that reaches the buffer's
wideband gate through its coupling capacitor. No window sees it.

11.5 Drawn mode capacitor
-------------------------

``modecap`` is drawn by ``layout/modecap.py`` as a bank bit, on the helpers of
``layout/kit.py`` and the switch and resistor drawing that it shares with ``layout/bank.py``.
The two 19.6 by 4.35 um MIM strips sit symmetric about the TP/TN axis with the 16-finger
switch between them. The select logic and the two 24 kohm bias resistors sit below the
switch, and the 260 kohm gate resistor lies in four rows of 20 um below them. TP and TN are
TopMetal2 rails over the strips with their ports at the north edge, the side that faces the
core, and MODE, EN, VDD and VSS are Metal2 ports at the west edge. The block is 51.8 by
23.5 um.

.. image:: figures/modecap_layout.png

The drawn blocks have their own configuration, ``signoff/blocks.toml``, which runs DRC, LVS,
capacitance extraction and each block's row on a short bench of the block alone. The bench
``modecapblock`` (``benches/blocks/modecap.sp``) holds MODE and EN high with ideal sources and
drives TP and TN differentially. Its row compares the capacitance across TP and TN at
5.25 GHz with the 64.74 fF of the schematic whose 130 fF strips centred the notch span
(design note 36). The results of ``signoff run signoff/blocks.toml`` in the CI run of this
design, which ended ``SIGNOFF PASS``, are given next.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Check
     - Limit
     - Result
   * - DRC with the kit's rules, antennas aside
     - no violation
     - no violation
   * - LVS against ``cells/modecap.spice``
     - match
     - 15 devices and 6 ports match
   * - wiring capacitance that extraction found
     -
     - 52.3 fF
   * - capacitance across TP and TN at 5.25 GHz, from 64.74 fF (tt)
     - at most 10 %
     - 2.49 %, 66.35 fF
   * - planted fault ``modecap_strip_open``
     - caught
     - caught by LVS

The capacitance that extraction found on the block's nodes is listed next, beside the
estimated wire load that it replaced in the schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Node
     - Extracted (fF)
     - Estimated before (fF)
   * - switch node on the TP side to VSS
     - 4.71
     - 5
   * - switch node on the TN side to VSS
     - 4.32
     - 5
   * - between the two switch nodes
     - 4.23
     - none
   * - TP and TN, each to VSS
     - 2.26
     - none
   * - TP and TN, each to its strip's switch node
     - 0.93
     - none
   * - gate node to each switch node
     - 0.85 to 0.94
     - none

In ``signoff/dual.toml`` the block has its layout key with ``parasitics = "c"``, so every
extracted row of the variant simulates it as drawn. The planted fault ``modecap_strip_open``
draws the Metal5 bridge to the TP strip's bottom plate on the wrong side, which leaves that
strip unconnected, and LVS catches it.

12. Verification status
=======================

Every row of ``bucina`` and of the drawn core is met in the CI run at every corner it names, on
the views given in section 4, and so is every row of the variant (CI run of commit 354cd89,
on eight cores). The run caught the nine planted faults, each a patch applied to a copy. The
pair's gate on its own drain and the open tail strap were caught by the core's LVS, a wake-up trimmed past onset by ``quiet``, and the three sequencer faults by its
bench, the third of them a ramp toward QTRIM whatever the mode. The buffer's input device cut
to 2 um was caught by the ``model`` bench's gain row, the mode switches of the variant driven
with the wrong polarity by the ``wide`` bench's return loss row, and the open strip of
``modecap`` by its LVS.

One case fails. Codes chosen hot and held as the part cools set the tank past onset, where the
filter oscillates (section 3.2). No bench holds codes across corners, since each chooses them
at its own corner.

A wake-up transient that has failed ends early. Once MIXIN passes 100 mV after the first idle
window, an ngspice breakpoint stops the run, and the cycles of the last 10 ns count as a window
(design note 47).

Some checks were not made. The noise figure is from ``.noise`` on the small-signal circuit.
The extraction is capacitance only. Of the variant's new blocks only ``modecap`` is drawn, the
others are schematics with estimated wire loads, and the model covers ``bucina`` alone. The
mode-change row is judged at tt, and its miss at fast, run outside CI, stands in
``signoff/pending``.
