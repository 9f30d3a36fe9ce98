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
* All six controls pass through identical two-inverter chains, so that the
* switch gates move together at a code edge.
xpon1   onb    qon     vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1    $ driver stage 1
xnon1   onb    qon     vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xpon2   gon    onb     vdd   vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=2    $ driver stage 2
xnon2   gon    onb     vss   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1

xp41    b4b    qcode4  vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xn41    b4b    qcode4  vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xp42    g4     b4b     vdd   vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=2
xn42    g4     b4b     vss   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1

xp31    b3b    qcode3  vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xn31    b3b    qcode3  vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xp32    g3     b3b     vdd   vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=2
xn32    g3     b3b     vss   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1

xp21    b2b    qcode2  vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xn21    b2b    qcode2  vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xp22    g2     b2b     vdd   vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=2
xn22    g2     b2b     vss   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1

xp11    b1b    qcode1  vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xn11    b1b    qcode1  vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xp12    g1     b1b     vdd   vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=2
xn12    g1     b1b     vss   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1

xp01    b0b    qcode0  vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
xn01    b0b    qcode0  vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xp02    g0     b0b     vdd   vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=2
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
xs2     tail   g2      s2    vss  sg13_lv_nmos  w=15u    l=0.13u  ng=8
xm2     s2     vbn     vss   vss  sg13_lv_nmos  w=24u    l=0.5u   ng=12   $ 12 fingers
xs1     tail   g1      s1    vss  sg13_lv_nmos  w=7.5u   l=0.13u  ng=4
xm1     s1     vbn     vss   vss  sg13_lv_nmos  w=12u    l=0.5u   ng=6    $ 6 fingers
xs0     tail   g0      s0    vss  sg13_lv_nmos  w=4u     l=0.13u  ng=2
xm0     s0     vbn     vss   vss  sg13_lv_nmos  w=6u     l=0.5u   ng=3    $ 3 fingers, the LSB

* estimated wire loads
cwire_vbn   vbn   vss   20f
.ends qdac
