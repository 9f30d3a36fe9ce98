* ------------------------------------------------------------------------------
* modeswitch.spice  Wideband-mode switches at the input
* ------------------------------------------------------------------------------
.subckt modeswitch rfg rfin wide nboff vss

* gate drive
* The switch gates are driven through 130 kohm, so that a mode change moves
* them over about 30 ns and kicks neither the tank nor RFOUT.
xrslow    nboff  slow   vss        rhigh  w=0.5u  l=40u                     $ 130 kohm into about 230 fF of gates

* narrowband gate to ground
xgate     rfg    slow   vss   vss  sg13_lv_nmos  w=16u   l=0.13u  ng=8   $ 43 ohm on, trades WB match above 6 GHz against noise

* shunt termination
* The termination ends in a series capacitor, so that it loads the input
* less below the notch, where the match has room and its noise counts most.
xterm     rfin   slow   tap   vss  sg13_lv_nmos  w=40u   l=0.13u  ng=20  $ 17 ohm on
xrterm    tap    bottom vss        rppd  w=8u  l=2.9u                    $ 103 ohm, 120 ohm with the switch, the rest of the input in parallel
xcterm    bottom vss    cap_cmim   w=14.8u  l=14.8u                      $ 0.33 pF, 96 ohm at 5 GHz

* series switch to the wideband device
* The wideband device's input opens in NB mode, so that its off gate no longer
* couples the notch winding and the tank to the pad.
xseries   rfin   slow   wide  vss   sg13_lv_nmos  w=80u   l=0.13u  ng=40  $ 8 ohm on, wider loads the WB match at fast

* estimated wire load
cwire_tap tap    vss    5f
.ends modeswitch
