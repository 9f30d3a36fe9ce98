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

The pair, the tail DAC and the bank form the drawn core, described in section 4. The coils
and the transformer are lumped models outside it, each with a Q of 10 at 5.25 GHz and 27 C and
a metal temperature coefficient of 3.9e-3/K.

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
   * - QTRIM[4:0]
     - in
     - Q code to reach, asynchronous
   * - BANKIN[4:0]
     - in
     - bank code to apply, asynchronous
   * - QON, QCODE[4:0], BANK[4:0]
     - out
     - to the macro
   * - READY
     - out
     - high once QCODE has reached QTRIM after a wake-up

3. Operation
============

3.1 Wake-up
-----------

EN must stay low while VDD ramps up, because the sequencer powers up in an unknown state
otherwise. When EN rises, the sequencer's reset releases two clock edges later and QON is
held low for 16 cycles while the bias settles. QON then rises, QCODE steps up by one code a
cycle to QTRIM, and READY rises. Later QTRIM changes are followed by one code a cycle. A new
BANKIN is applied only after QCODE has ramped down to 0, and QCODE then ramps back up. QTRIM
and BANKIN each pass a two-flop synchroniser, and a word is used only after two equal
successive samples. The sequencer gates its own clock while EN is low.

3.2 Trim
--------

Q and bank codes are chosen per part and per corner. The onset code is the lowest Q code at
which the small-signal tank conductance turns negative. For a bank code, q40 is the lowest
code below onset whose loaded Q is at least 40. For each channel, the bank code whose centre
at its q40 is nearest the channel is used.

4. Drawn core
=============

4.1 Floorplan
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

4.2 Sign-off of the core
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

4.3 Antenna and current density
-------------------------------

signoff's DRC of the core runs no antenna rule, so ``make antenna`` runs the kit's antenna
deck on the drawn core on one thread, in CI after the build. It found no violation of its 31
rules. A test places a 200 um poly gate and sees the deck flag it.

The core's metal carries the tail current at Q code 31 at fast, 8.43 mA, the supply current at
code 31 less that with QON low on the extracted core. Each line on its path was sized against
the kit's current-density rule, and the table with every line's width and margin is note 21 of
``doc/design_notes.rst``. The tightest line is the unit row's VSS rail of the tail DAC, with
4 % margin. The widening moved the span at tt by 5 and 8 MHz to the figures above.

5. Results
==========

The table gives the figures of one CI run of ``signoff run signoff/bucina.toml`` at the four
corners. Every bench simulated the whole circuit in ngspice with the core as extracted from
its layout (capacitance only, fingers merged) and the LNA, buffer and bias as schematics.
Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives), slow_hot (ss, 1.08 V,
105 C, wcs passives) and fast (ff, 1.32 V, 105 C, bcs passives). signoff labels each row
"met on the schematic", because three of the four blocks are schematics.

.. list-table::
   :header-rows: 1
   :widths: 34 11 9 9 9 9 19

   * - Figure
     - Limit
     - tt
     - slow
     - slow_hot
     - fast
     - Bench
   * - loaded Q, lowest channel
     - >= 40
     - 40.1
     - 45.6
     - 40.6
     - 41.3
     - tune
   * - centre error at 5170 MHz (MHz)
     - <= 20
     - 6.0
     - 12.0
     - 12.4
     - 9.5
     - tune
   * - centre error at 5250 MHz (MHz)
     - <= 20
     - 2.0
     - 11.6
     - 7.2
     - 0.9
     - tune
   * - centre error at 5330 MHz (MHz)
     - <= 20
     - 1.3
     - 3.9
     - 1.6
     - 7.7
     - tune
   * - gain to MIXIN, lowest channel (dB)
     - >= 10
     - 27.2
     - 25.7
     - 25.1
     - 28.5
     - tune
   * - gain to MIXIN, highest channel (dB)
     - plan <= 30
     - 28.6
     - 25.8
     - 25.3
     - 29.3
     - tune
   * - noise figure, highest channel (dB)
     - <= 10
     - 6.8
     - 6.2
     - 9.4
     - 7.9
     - tune
   * - return loss, 5.15 to 5.35 GHz (dB, stretch)
     - >= 9
     - 17.0
     - 13.5
     - 14.0
     - 11.1
     - tune
   * - active power (mW)
     - <= 18
     - 5.66
     -
     -
     -
     - tune
   * - Q-40 code below onset (codes)
     - >= 2
     - 6
     - 6
     - 9
     - 7
     - margin
   * - settling from EN (ns)
     - <= 1000
     - 360
     - 314
     - 459
     - 439
     - startup
   * - idle amplitude, kicked (mV)
     - <= 1
     - 0.20
     - 0.15
     - 0.15
     - 0.30
     - quiet
   * - power-down current (uA)
     - <= 5
     - 0.012
     - 0.0002
     - 0.040
     - 1.48
     - pd

The mismatch run, 30 fixed seeds at tt process and 1.08 V, kept the Q-40 code 6 to 7 codes
below onset at -40 C and 7 to 8 codes at 105 C. Note that the gain at the q40 code is taken
where Q lies between 40 and the next code's Q, so it can read up to about 3 dB above the gain
at exactly Q 40. The noise figure is from ``.noise`` on the small-signal circuit, and its
shares by device group at slow_hot are in the design notes.

The response of the three channel settings at tt, from ``make tune`` on the extracted core, is
shown below.

.. image:: figures/response_tt.png

A wake-up at tt to the 5250 MHz setting, from ``make wake`` (the ``startup`` bench) on the
extracted core with the sequencer in co-simulation, is shown below. The dip near
50 ns is the bias settling through the mixer's coupling capacitor, before QON rises.

.. image:: figures/wake_tt.png

6. Bank and Q codes
===================

``make bank`` trims every bank code at its own Q-40 code on the whole circuit with the
extracted core, at the four corners, and plots the centre against the bank code.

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
     - 28.3
     - 25.7
     - 0.11
   * - slow
     - 32.1
     - 28.2
     - 0.14
   * - slow_hot
     - 31.8
     - 28.7
     - 0.11
   * - fast
     - 26.0
     - 23.0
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
specification's ranges: the ``margin`` bench of the whole circuit with the extracted core,
and the block decks of the LNA, bias, buffer and tail DAC. The table gives the main figures of
that run.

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
     - 72
     - 51
     - 109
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
fills every layer to the kit's filler rules. The routed block is shown below without its fill.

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
     - 2.70
     - 2.95
   * - worst hold slack (ns)
     - 0.34
     - 0.11
   * - cells, of which flip-flops
     - 299, 48
     -
   * - cell area (um2)
     - 4817
     -
   * - block (um)
     - 98.8 by 98.8
     -
   * - violations, router and KLayout deck
     - 0 and 0
     -

Synthesis gives 239 cells. The flow adds 21 hold delay cells, 9 clock buffers of an H-tree
over the 48 flip-flops behind the clock gate, and buffers on the ports.

8. Power-down
=============

With EN low the reference is opened, every bias line is pulled to its off rail, the tail DAC
and the bank switches are off and the sequencer's clock is gated.

9. Verification status
======================

The rows of the specification that are judged by the Verilog-A model and by the sequencer's
flow are not built yet, and each is listed in ``signoff/pending``. The power-down figure counts
the sequencer's output drivers on the digital supply, but not its synthesised cells, which are
not yet at transistor level. No antenna rule and no electromigration check was run on the
drawn core, which ``signoff/pending`` also lists. The noise figure is from ``.noise`` on the
small-signal circuit.
