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

The coils and the transformer are lumped models outside the drawn core, each with a Q of 10 at
5.25 GHz and 27 C and a metal temperature coefficient of 3.9e-3/K.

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

4. Results
==========

RESULTS_SECTION

5. Power-down
=============

With EN low the reference is opened, every bias line is pulled to its off rail, the tail DAC
and the bank switches are off and the sequencer's clock is gated.

6. Verification status
======================

STATUS_SECTION
