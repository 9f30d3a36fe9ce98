* ------------------------------------------------------------------------------
* modeswitch.spice  Wideband-mode switches at the input
* ------------------------------------------------------------------------------
.subckt modeswitch rfg rfin nboff vss

* gate drive
* The switch gates are driven through 120 kohm, so that a mode change moves
* them over about 10 ns and kicks neither the tank nor RFOUT.
xrslow    nboff  slow   vss        rhigh  w=0.5u  l=40u                     $ 120 kohm into about 110 fF of gates

* narrowband gate to ground
xgate     rfg    slow   vss   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=10  $ 30 ohm on, against the 1.35 pF DC block

* shunt termination
* The termination ends in a series capacitor, so that it loads the input
* less below the notch, where the match has room and its noise counts most.
xterm     rfin   slow   tap   vss  sg13_lv_nmos  w=40u   l=0.13u  ng=20  $ 15 ohm on
xrterm    tap    bottom vss        rppd  w=8u  l=2.6u                    $ 90 ohm, 105 ohm with the switch, the rest of the input in parallel
xcterm    bottom vss    cap_cmim   w=14.8u  l=14.8u                      $ 0.33 pF, 96 ohm at 5 GHz

* estimated wire load
cwire_tap tap    vss    5f
.ends modeswitch
