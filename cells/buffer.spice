* ------------------------------------------------------------------------------
* buffer.spice  Common-source output buffer with resistor load
* ------------------------------------------------------------------------------
.subckt buffer in out vbb vdd vss en

* input coupling and gate bias
xcin      in     gate   cap_cmim  w=18u   l=18u                $ 0.49 pF, 10 ns with the gate resistor
xrgate    vbb    gate   vss       rppd    w=0.5u  l=38u        $ 20 kohm, 10 ns with the coupling

* input device
xm3       out    gate   vss  vss  sg13_lv_nmos  w=30u  l=0.13u  ng=30  $ gm/ID 6.8, 66 uA/um, 0.36 V over vdsat at slow_hot

* load
xrload    vdd    out    vss       rppd    w=4u    l=2.6u       $ 188 ohm, 0.37 V drop at 2 mA

* estimated wire load
cwire_in    in    vss  10f
cwire_gate  gate  vss  5f
cwire_out   out   vss  15f
.ends buffer
