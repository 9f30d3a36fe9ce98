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
xnboffp   nbdrive wbselb vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ into the mode switches' gate resistor
xnboffn   nbdrive wbselb vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1

* The termination switch sits on the wideband input, and a step in the slope
* of its gate reaches RFOUT through the wideband LNA, so NBOFF gets an RC
* ahead of the switches' own.
xrnboff   nbdrive nboff  vss       rhigh  w=0.5u  l=31u       $ 100 kohm, 30 ns with 0.3 pF
xcnboff   nboff   vss    cap_cmim  w=14.1u l=14.1u            $ 0.3 pF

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
xsplna    lnadio  nbselb lnaleg vdd  sg13_lv_pmos  w=4u    l=0.13u       $ leg switch, 0.1 V drop
xmpbufa   bufleg  vbp    vdd    vdd  sg13_lv_pmos  w=24u   l=0.5u  ng=8  $ with xmpbufb, 100 uA to the buffer replica
xmpbufb   bufleg  vbp    vdd    vdd  sg13_lv_pmos  w=24u   l=0.5u  ng=8
xspbuf    bufdio  nbselb bufleg vdd  sg13_lv_pmos  w=4u    l=0.13u       $ leg switch
xmlna     lnadio  lnadio vss    vss  sg13_lv_nmos  w=4u    l=0.13u ng=2  $ gm/ID 12, 12.5 uA/um, 1/8 of the LNA input device
xmbuf     bufdio  bufdio vss    vss  sg13_lv_nmos  w=1.14u l=0.13u ng=1  $ 1/26 of the buffer input device, the same current as in WB mode

* LNA line shaping
* A step on VBL reaches the pad through the LNA's gate and DC block while
* the wideband LNA is live, so the line moves over about 30 ns.
xrlna     lnadio  vbl    vss       rhigh  w=0.5u  l=9u        $ 30 kohm, 30 ns with 1 pF
xclna     vbl     vss    cap_cmim  w=25.7u l=25.7u            $ 1 pF

* buffer line shaping
* The buffer's two inputs share one load, so each line reaches its gate
* through two RC sections ahead of the gate's own. The gate then moves with
* no step in slope or curvature, over about 60 ns.
xrbufa    bufdio  bufmid vss       rhigh  w=0.5u  l=2.7u      $ 9 kohm, 19 ns with 1.6 pF and the load beyond
xcbufa    bufmid  vss    cap_cmim  w=32.6u l=32.6u            $ 1.6 pF
xrbufb    bufmid  vbb    vss       rhigh  w=0.5u  l=11.4u     $ 37 kohm, 21 ns with 0.4 pF and the gate's coupling
xcbufb    vbb     vss    cap_cmim  w=16.3u l=16.3u            $ 0.4 pF

* ------------------------------------------------------------------------------
* Wideband lines
* ------------------------------------------------------------------------------
xmpwidea  wideleg vbp    vdd     vdd  sg13_lv_pmos  w=24u   l=0.5u  ng=8  $ three legs, 150 uA to the wideband LNA replica
xmpwideb  wideleg vbp    vdd     vdd  sg13_lv_pmos  w=24u   l=0.5u  ng=8
xmpwidec  wideleg vbp    vdd     vdd  sg13_lv_pmos  w=24u   l=0.5u  ng=8
xspwide   widedio wbselb wideleg vdd  sg13_lv_pmos  w=8u    l=0.13u       $ leg switch
xmpbufwa  bufwleg vbp    vdd     vdd  sg13_lv_pmos  w=24u   l=0.5u  ng=8  $ with xmpbufwb, 100 uA to the buffer replica
xmpbufwb  bufwleg vbp    vdd     vdd  sg13_lv_pmos  w=24u   l=0.5u  ng=8
xspbufw   bufwdio wbselb bufwleg vdd  sg13_lv_pmos  w=4u    l=0.13u       $ leg switch
xmwide    widedio widedio vss    vss  sg13_lv_nmos  w=3u    l=0.13u ng=1  $ gm/ID 7.9, 47 uA/um, 1/32 of the wideband LNA device
xmbufw    bufwdio bufwdio vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u ng=1  $ 1/27 of the buffer's wideband device

* wideband line shaping
* WD moves by about 0.45 V as the wideband LNA turns on or off, and reaches
* the buffer's wideband gate through its coupling capacitor. The LNA's line
* is therefore bypassed while WB mode is selected, so that WD has settled
* before the buffer's wideband gate rises, and it is released through
* 200 kohm, so that WD rises slowly after that gate has fallen.
xrwide    widedio vbw    vss       rhigh  w=0.5u  l=62u       $ 200 kohm, about 600 ns with the LNA's gate
xswide    vbw     wbselb widedio vdd  sg13_lv_pmos  w=1u  l=0.13u  $ bypass in WB mode
xcwide    vbw     vss    cap_cmim  w=25.7u l=25.7u            $ 1 pF, against the gate resistor's noise
xrbufwa   bufwdio bufwmid vss      rhigh  w=0.5u  l=2.7u      $ 9 kohm, 23 ns with 1.6 pF and the load beyond
xcbufwa   bufwmid vss    cap_cmim  w=32.6u l=32.6u            $ 1.6 pF
xrbufwb   bufwmid vbbw   vss       rhigh  w=0.5u  l=5.8u      $ 19 kohm, 18 ns with 0.4 pF and the gate's coupling
xcbufwb   vbbw    vss    cap_cmim  w=16.3u l=16.3u            $ 0.4 pF

* ------------------------------------------------------------------------------
* Clamps of the idle lines
* ------------------------------------------------------------------------------
xmoffn    vbn    enb     vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u
xmoffl    lnadio  nbselb vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u
xmoffb    bufdio  nbselb vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  $ at the diode, so that the RC shapes the release
xmoffw    widedio wbselb vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u
xmoffbw   bufwdio wbselb vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u
xmoffp    vbp    en      vdd   vdd   sg13_lv_pmos  w=0.5u  l=0.13u

* estimated wire load
cwire_vbn   vbn   vss  10f
cwire_vbl   vbl   vss  10f
cwire_vbb   vbb   vss  10f
cwire_vbw   vbw   vss  10f
cwire_vbbw  vbbw  vss  10f
.ends biasdual
