* ------------------------------------------------------------------------------
* biasdual.spice  PTAT mirrors for both modes, mode select and clamps
* ------------------------------------------------------------------------------
.subckt biasdual iref mode vbn vbl vbb vbw vbbw nboff vdd vss en

* ------------------------------------------------------------------------------
* Enable and mode logic
* ------------------------------------------------------------------------------
xminvn    enb    en     vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u
xminvp    enb    en     vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u
xmmodn    modeb  mode   vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u
xmmodp    modeb  mode   vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u

* narrowband select, low while enabled with MODE low
xnbpa     nbselb  en     vdd    vdd  sg13_lv_pmos  w=0.6u  l=0.13u
xnbpb     nbselb  modeb  vdd    vdd  sg13_lv_pmos  w=0.6u  l=0.13u
xnbna     nbselb  en     nbmid  vss  sg13_lv_nmos  w=0.6u  l=0.13u
xnbnb     nbmid   modeb  vss    vss  sg13_lv_nmos  w=0.6u  l=0.13u

* wideband select, low while enabled with MODE high
xwbpa     wbselb  en     vdd    vdd  sg13_lv_pmos  w=0.6u  l=0.13u
xwbpb     wbselb  mode   vdd    vdd  sg13_lv_pmos  w=0.6u  l=0.13u
xwbna     wbselb  en     wbmid  vss  sg13_lv_nmos  w=0.6u  l=0.13u
xwbnb     wbmid   mode   vss    vss  sg13_lv_nmos  w=0.6u  l=0.13u

* NBOFF drives the mode switch's wide gates
xnboffp   nboff  wbselb  vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ into the mode switches' gate resistor
xnboffn   nboff  wbselb  vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Reference and PMOS mirror
* ------------------------------------------------------------------------------
* VBN feeds the tail DAC in both modes, so the reference and its diode are
* those of the filter's bias block.
xmswitch  vbn    enb    iref  vdd   sg13_lv_pmos  w=4u    l=0.13u        $ 0.16 V drop at 50 uA
xmref     vbn    vbn    vss   vss   sg13_lv_nmos  w=2u    l=0.5u  ng=1  $ gm/ID 6.9, 25 uA/um, as the tail DAC's finger
xmsink    vbp    vbn    vss   vss   sg13_lv_nmos  w=2u    l=0.5u  ng=1  $ 1:1 with the reference
xmpdiode  vbp    vbp    vdd   vdd   sg13_lv_pmos  w=24u   l=0.5u  ng=8  $ gm/ID 11, 2 uA/um, keeps xmsink saturated at 1.08 V

* ------------------------------------------------------------------------------
* Narrowband lines
* ------------------------------------------------------------------------------
xmplna    lnaleg  vbp    vdd    vdd  sg13_lv_pmos  w=24u   l=0.5u  ng=8  $ 50 uA to the LNA replica
xsplna    vbl     nbselb lnaleg vdd  sg13_lv_pmos  w=4u    l=0.13u       $ leg switch, 0.1 V drop
xmpbufa   bufleg  vbp    vdd    vdd  sg13_lv_pmos  w=24u   l=0.5u  ng=8  $ with xmpbufb, 100 uA to the buffer replica
xmpbufb   bufleg  vbp    vdd    vdd  sg13_lv_pmos  w=24u   l=0.5u  ng=8
xspbuf    vbb     nbselb bufleg vdd  sg13_lv_pmos  w=4u    l=0.13u       $ leg switch
xmlna     vbl     vbl    vss    vss  sg13_lv_nmos  w=4u    l=0.13u ng=2  $ gm/ID 12, 12.5 uA/um, 1/8 of the LNA input device
xmbuf     vbb     vbb    vss    vss  sg13_lv_nmos  w=1.14u l=0.13u ng=1  $ 1/27 of the buffer input device, the same current as in WB mode

* ------------------------------------------------------------------------------
* Wideband lines
* ------------------------------------------------------------------------------
xmpwidea  wideleg vbp    vdd     vdd  sg13_lv_pmos  w=24u   l=0.5u  ng=8  $ three legs, 150 uA to the wideband LNA replica
xmpwideb  wideleg vbp    vdd     vdd  sg13_lv_pmos  w=24u   l=0.5u  ng=8
xmpwidec  wideleg vbp    vdd     vdd  sg13_lv_pmos  w=24u   l=0.5u  ng=8
xspwide   vbw     wbselb wideleg vdd  sg13_lv_pmos  w=8u    l=0.13u       $ leg switch
xmpbufwa  bufwleg vbp    vdd     vdd  sg13_lv_pmos  w=24u   l=0.5u  ng=8  $ with xmpbufwb, 100 uA to the buffer replica
xmpbufwb  bufwleg vbp    vdd     vdd  sg13_lv_pmos  w=24u   l=0.5u  ng=8
xspbufw   vbbw    wbselb bufwleg vdd  sg13_lv_pmos  w=4u    l=0.13u       $ leg switch
xmwide    vbw     vbw    vss     vss  sg13_lv_nmos  w=3u    l=0.13u ng=1  $ gm/ID 7.9, 47 uA/um, 1/32 of the wideband LNA device
xmbufw    vbbw    vbbw   vss     vss  sg13_lv_nmos  w=1.5u  l=0.13u ng=1  $ 1/27 of the buffer's wideband device

* ------------------------------------------------------------------------------
* Clamps of the idle lines
* ------------------------------------------------------------------------------
xmoffn    vbn    enb     vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u
xmoffl    vbl    nbselb  vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u
xmoffb    vbb    nbselb  vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u
xmoffw    vbw    wbselb  vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u
xmoffbw   vbbw   wbselb  vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u
xmoffp    vbp    en      vdd   vdd   sg13_lv_pmos  w=0.5u  l=0.13u

* estimated wire load
cwire_vbn   vbn   vss  10f
cwire_vbl   vbl   vss  10f
cwire_vbb   vbb   vss  10f
cwire_vbw   vbw   vss  10f
cwire_vbbw  vbbw  vss  10f
.ends biasdual
