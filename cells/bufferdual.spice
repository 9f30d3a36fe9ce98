* ------------------------------------------------------------------------------
* bufferdual.spice  Two-input common-source buffer with a peaked load
* ------------------------------------------------------------------------------
.subckt bufferdual inn inw out vbb vbbw vdd vss

* narrowband input, from P
xcinn     inn    gaten  cap_cmim  w=8.5u  l=8.5u               $ 0.11 pF, with the gate's 60 fF keeps the NB gain 3 dB under 30 dB
xrgaten   vbb    gaten  vss       rhigh   w=0.5u  l=37u        $ 120 kohm, 20 ns with the coupling and the gate
xmn       out    gaten  vss  vss  sg13_lv_nmos  w=30u  l=0.13u  ng=30  $ gm/ID 6, 88 uA/um, the wideband input's current

* wideband input, from WD
xcinw     inw    gatew  cap_cmim  w=18u   l=18u                $ 0.49 pF, 2 % of the gate's reactance at 3.1 GHz
xrgatew   vbbw   gatew  vss       rppd    w=0.5u  l=76u        $ 40 kohm, 21 ns with the coupling
xmw       out    gatew  vss  vss  sg13_lv_nmos  w=40u  l=0.13u  ng=40  $ gm/ID 6.8, 66 uA/um, 2.7 mA for 8 dB at slow_hot

* shared load
xrload    vdd    load   vss       rppd    w=4u    l=1.6u       $ 120 ohm, 0.32 V drop at 2.7 mA
xpeaking  load   out    coil      l=2.5n                       $ shunt peaking against 190 fF at OUT

* estimated wire load
cwire_inn   inn    vss  10f
cwire_inw   inw    vss  10f
cwire_gaten gaten  vss  5f
cwire_gatew gatew  vss  5f
cwire_out   out    vss  15f
.ends bufferdual
