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

The table gives the figures of a CI run of ``signoff run signoff/bucina.toml`` at the four
corners. Each comes from the transistor-level schematic with estimated wire loads, in ngspice,
through the bench named in the last column. Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V,
-40 C, wcs passives), slow_hot (ss, 1.08 V, 105 C, wcs passives) and fast (ff, 1.32 V, 105 C,
bcs passives).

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
     - 43.4
     - 46.1
     - 42.2
     - 44.6
     - tune
   * - largest centre error (MHz)
     - <= 20
     - 8.6
     - 12.3
     - 11.5
     - 11.4
     - tune
   * - gain to MIXIN, lowest channel (dB)
     - >= 10
     - 27.4
     - 25.5
     - 24.2
     - 28.5
     - tune
   * - noise figure, highest channel (dB)
     - <= 10
     - 6.8
     - 6.2
     - 9.5
     - 7.9
     - tune
   * - return loss, 5.15 to 5.35 GHz (dB)
     - >= 9
     - 17.1
     - 13.4
     - 14.1
     - 11.1
     - tune
   * - active power (mW)
     - <= 18
     - 5.61
     -
     -
     -
     - tune
   * - Q-40 code below onset (codes)
     - >= 2
     - 6
     - 6
     - 8
     - 6
     - margin
   * - settling from EN (ns)
     - <= 1000
     - 361
     - 299
     - 454
     - 439
     - startup
   * - idle amplitude, kicked (mV)
     - <= 1
     - 0.16
     - 0.08
     - 0.07
     - 0.15
     - quiet
   * - power-down current (uA)
     - <= 5
     - 0.009
     - 0.0002
     - 0.030
     - 0.97
     - pd

The mismatch run, 30 fixed seeds at tt process and 1.08 V, kept the Q-40 code 6 to 7 codes
below onset at -40 C and 7 to 8 codes at 105 C. The gain exceeds the 25 dB budget of the
plan by up to 3.5 dB, because at 25 dB the tank's own noise took the noise figure over 10 dB
at slow_hot. Note that the gain at the q40 code is taken where Q lies between 40 and the next
code's Q, so it can read up to about 3 dB above the gain at exactly Q 40.

The response of the three channel settings at tt, from ``make tune`` on the schematic, is
shown below.

.. image:: figures/response_tt.png

A wake-up at tt to the 5250 MHz setting, from ``make wake`` (the ``startup`` bench) on the
schematic with the sequencer in co-simulation, is shown below. The dip near 50 ns is the
bias settling through the mixer's coupling capacitor, before QON rises.

.. image:: figures/wake_tt.png

5. Power-down
=============

With EN low the reference is opened, every bias line is pulled to its off rail, the tail DAC
and the bank switches are off and the sequencer's clock is gated.

6. Verification status
======================

The rows of the specification that are judged by the Verilog-A model and by the
sequencer's flow, the drawn and extracted core, the crossing runs outside CI, the bank's step
and DNL, and a Q-versus-code plot per corner are not built yet. Each is listed in
``signoff/pending``. The power-down figure counts the sequencer's output drivers on the digital
supply, but not its synthesised cells, which are not yet at transistor level. The noise figure
is from ``.noise`` on the small-signal circuit.
