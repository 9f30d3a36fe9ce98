* ------------------------------------------------------------------------------
* lna.spice  Cascode LNA with inductive degeneration
* ------------------------------------------------------------------------------
.subckt lna rfin rfg src p vbl vdd vss en

* input DC block and gate bias
xcblock   rfin   rfg    cap_cmim  w=30u   l=30u                $ 1.35 pF, 22 ohm at 5.25 GHz
xrgate    vbl    rfg    vss       rppd    w=0.5u  l=38u        $ 20 kohm, 27 ns with the DC block

* common source and cascode
* The gate-source MIM sets the stage's omega_T near 4.5 GHz, so that the gain to
* the Q-40 tank stays under 30 dB. Retune Lg and Ls whenever it changes.
xm1       mid    rfg    src  vss  sg13_lv_nmos  w=32u   l=0.13u  ng=16  $ gm/ID 12, 12.5 uA/um, 0.4 mA, 8x the replica
xcgs      rfg    src    cap_cmim  w=9.6u  l=9.6u               $ 138 fF, most of the input capacitance
xm2       p      casc   mid  vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4   $ gm/ID 7.7, 50 uA/um, 6 fF on p

* cascode gate from enable
xrcasc    en     casc   vss       rppd    w=0.5u  l=10u        $ 5 kohm, 5 ns with the decoupling
xccasc    casc   vss    cap_cmim  w=26u   l=26u                $ 1 pF, 30 ohm at 5.25 GHz

* estimated wire load
cwire_rfin  rfin  vss  10f
cwire_rfg   rfg   vss  10f
cwire_src   src   vss  10f
cwire_mid   mid   vss  5f
cwire_p     p     vss  15f
.ends lna
