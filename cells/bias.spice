* ------------------------------------------------------------------------------
* bias.spice  PTAT reference mirrors for the LNA and buffer
* ------------------------------------------------------------------------------
.subckt bias iref vbn vbl vbb vdd vss en

* enable inverter
xminvn    enb    en     vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u
xminvp    enb    en     vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u

* reference switch and diode
* The tail DAC mirrors vbn with the same device, so xmref keeps its size.
xmswitch  vbn    enb    iref  vdd   sg13_lv_pmos  w=4u    l=0.13u        $ 0.16 V drop at 50 uA
xmref     vbn    vbn    vss   vss   sg13_lv_nmos  w=2u    l=0.5u  ng=1  $ gm/ID 6.9, 25 uA/um from the table

* PMOS mirror
xmsink    vbp    vbn    vss   vss   sg13_lv_nmos  w=2u    l=0.5u  ng=1  $ 1:1 with the reference
xmpdiode  vbp    vbp    vdd   vdd   sg13_lv_pmos  w=24u   l=0.5u  ng=8  $ gm/ID 11, 2 uA/um, keeps xmsink saturated at 1.08 V
xmplna    vbl    vbp    vdd   vdd   sg13_lv_pmos  w=24u   l=0.5u  ng=8  $ 50 uA to the LNA replica
xmpbufa   vbb    vbp    vdd   vdd   sg13_lv_pmos  w=24u   l=0.5u  ng=8  $ with xmpbufb, 100 uA to the buffer replica
xmpbufb   vbb    vbp    vdd   vdd   sg13_lv_pmos  w=24u   l=0.5u  ng=8

* replicas
xmlna     vbl    vbl    vss   vss   sg13_lv_nmos  w=4u    l=0.13u ng=2  $ gm/ID 12, 12.5 uA/um, 1/8 of the LNA input device
xmbuf     vbb    vbb    vss   vss   sg13_lv_nmos  w=1.5u  l=0.13u ng=1  $ gm/ID 6.8, 66 uA/um, 1/20 of the buffer input device

* power-down clamps
xmoffn    vbn    enb    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u
xmoffl    vbl    enb    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u
xmoffb    vbb    enb    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u
xmoffp    vbp    en     vdd   vdd   sg13_lv_pmos  w=0.5u  l=0.13u

* estimated wire load
cwire_vbn   vbn   vss  10f
cwire_vbl   vbl   vss  10f
cwire_vbb   vbb   vss  10f
.ends bias
