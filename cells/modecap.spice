* ------------------------------------------------------------------------------
* modecap.spice  Switched MIM pair across the tank for wideband mode
* ------------------------------------------------------------------------------
* Built as a bank bit: the switch's source and drain sit at 0 V through
* 24 kohm when it is on, and at VDD when it is off, so that its junctions are
* reverse-biased and add little capacitance in narrowband mode.
.subckt modecap tp tn mode vdd vss en

* select, low while enabled with MODE high
xpa      sd     mode   vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1    $ nand, mode and enable
xpb      sd     en     vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
xna      sd     mode   nd    vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1
xnb      nd     en     vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1
xpg      gate   sd     vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1    $ gate driver
xng      gate   sd     vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1

* strips and switch
xcp      tp     a      cap_cmim  w=19.6u  l=4.35u                         $ 130 fF, centres the notch span
xcn      tn     b      cap_cmim  w=19.6u  l=4.35u                         $ 130 fF
xrslowa  gate   slowa  vss   rhigh  w=0.5u  l=20u                         $ 260 kohm in four, the switch moves over about 15 ns
xrslowb  slowa  slowb  vss   rhigh  w=0.5u  l=20u                         $ drawn as four rows
xrslowc  slowb  slowc  vss   rhigh  w=0.5u  l=20u
xrslowd  slowc  slow   vss   rhigh  w=0.5u  l=20u
xsw      a      slow   b     vss  sg13_lv_nmos  w=32u    l=0.13u  ng=16   $ 22 ohm on, Q about 26
xra      a      sd     vss   rhigh  w=0.5u  l=8u                          $ 24 kohm, off-state reverse bias
xrb      b      sd     vss   rhigh  w=0.5u  l=8u
.ends modecap
