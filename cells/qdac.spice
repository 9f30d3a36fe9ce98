* ------------------------------------------------------------------------------
* qdac.spice  PTAT tail current DAC, fixed leg and binary trim
* ------------------------------------------------------------------------------
* Every source device is a 2 um by 0.5 um finger, the same as the reference
* diode in the bias block, so each finger carries IREF. Bit k has 3 x 2^k
* fingers, so the LSB is three reference currents.
.subckt qdac tail qcode4 qcode3 qcode2 qcode1 qcode0 qon vbn vdd vss

* ------------------------------------------------------------------------------
* Matched code drivers
* ------------------------------------------------------------------------------
* Every chain is a copy of the bit 0 chain scaled with the switch it drives,
* so that all six switch gates see the same fanout and move together at a code
* edge. The first stage is scaled by the square root, which keeps the input
* load on the sequencer's drivers small.
xpon1   onb    qon     vdd   vdd  sg13_lv_pmos  w=3u     l=0.13u  ng=2    $ stage 1, 2.8x
xnon1   onb    qon     vss   vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1
xpon2   gon    onb     vdd   vdd  sg13_lv_pmos  w=16u    l=0.13u  ng=8    $ stage 2, 8x for 32 um
xnon2   gon    onb     vss   vss  sg13_lv_nmos  w=8u     l=0.13u  ng=4

xp41    b4b    qcode4  vdd   vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2    $ stage 1, 3.9x
xn41    b4b    qcode4  vss   vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1
xp42    g4     b4b     vdd   vdd  sg13_lv_pmos  w=30u    l=0.13u  ng=15   $ stage 2, 15x for 60 um
xn42    g4     b4b     vss   vss  sg13_lv_nmos  w=14u    l=0.13u  ng=7

xp31    b3b    qcode3  vdd   vdd  sg13_lv_pmos  w=3u     l=0.13u  ng=2    $ stage 1, 2.7x
xn31    b3b    qcode3  vss   vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1
xp32    g3     b3b     vdd   vdd  sg13_lv_pmos  w=14u    l=0.13u  ng=7    $ stage 2, 7x for 30 um
xn32    g3     b3b     vss   vss  sg13_lv_nmos  w=7u     l=0.13u  ng=4

xp21    b2b    qcode2  vdd   vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1    $ stage 1, 1.9x
xn21    b2b    qcode2  vss   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1
xp22    g2     b2b     vdd   vdd  sg13_lv_pmos  w=7.6u   l=0.13u  ng=4    $ stage 2, 3.8x for 16 um
xn22    g2     b2b     vss   vss  sg13_lv_nmos  w=3.8u   l=0.13u  ng=2

xp11    b1b    qcode1  vdd   vdd  sg13_lv_pmos  w=1.4u   l=0.13u  ng=1    $ stage 1, 1.4x
xn11    b1b    qcode1  vss   vss  sg13_lv_nmos  w=0.7u   l=0.13u  ng=1
xp12    g1     b1b     vdd   vdd  sg13_lv_pmos  w=3.8u   l=0.13u  ng=2    $ stage 2, 1.9x for 8 um
xn12    g1     b1b     vss   vss  sg13_lv_nmos  w=1.9u   l=0.13u  ng=1

xp01    b0b    qcode0  vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1    $ stage 1, unit
xn01    b0b    qcode0  vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xp02    g0     b0b     vdd   vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1    $ stage 2, unit for 4 um
xn02    g0     b0b     vss   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Fixed leg
* ------------------------------------------------------------------------------
xsfix   tail   gon     sfix  vss  sg13_lv_nmos  w=32u    l=0.13u  ng=16   $ switch, 20 mV drop at 1.25 mA
xmfix   sfix   vbn     vss   vss  sg13_lv_nmos  w=50u    l=0.5u   ng=25   $ 25 fingers, Q 40 near code 0 when cold

* ------------------------------------------------------------------------------
* Binary trim
* ------------------------------------------------------------------------------
xs4     tail   g4      s4    vss  sg13_lv_nmos  w=60u    l=0.13u  ng=30   $ switch scaled with its bit
xm4     s4     vbn     vss   vss  sg13_lv_nmos  w=96u    l=0.5u   ng=48   $ 48 fingers
xs3     tail   g3      s3    vss  sg13_lv_nmos  w=30u    l=0.13u  ng=15
xm3     s3     vbn     vss   vss  sg13_lv_nmos  w=48u    l=0.5u   ng=24   $ 24 fingers
xs2     tail   g2      s2    vss  sg13_lv_nmos  w=16u    l=0.13u  ng=8
xm2     s2     vbn     vss   vss  sg13_lv_nmos  w=24u    l=0.5u   ng=12   $ 12 fingers
xs1     tail   g1      s1    vss  sg13_lv_nmos  w=8u     l=0.13u  ng=4
xm1     s1     vbn     vss   vss  sg13_lv_nmos  w=12u    l=0.5u   ng=6    $ 6 fingers
xs0     tail   g0      s0    vss  sg13_lv_nmos  w=4u     l=0.13u  ng=2
xm0     s0     vbn     vss   vss  sg13_lv_nmos  w=6u     l=0.5u   ng=3    $ 3 fingers, the LSB

.ends qdac
