* ------------------------------------------------------------------------------
* modeswitch.spice  Wideband-mode switches at the input
* ------------------------------------------------------------------------------
.subckt modeswitch rfg rfin nboff vss

* narrowband gate to ground
xgate     rfg    nboff  vss   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=10  $ 30 ohm on, against the 1.35 pF DC block

* shunt termination
xterm     rfin   nboff  tap   vss  sg13_lv_nmos  w=40u   l=0.13u  ng=20  $ 15 ohm on
xrterm    tap    vss    vss        rppd  w=8u  l=2.6u                    $ 90 ohm, 105 ohm with the switch, the rest of the input in parallel

* estimated wire load
cwire_tap tap    vss    5f
.ends modeswitch
