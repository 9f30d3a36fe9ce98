* ------------------------------------------------------------------------------
* bank.spice  Five-bit binary MIM tuning bank with NMOS switches
* ------------------------------------------------------------------------------
* Bit k is a MIM strip on each side of a floating NMOS switch. The switch
* source and drain sit at 0 V through 24 kohm when the bit is on, and at VDD
* when it is off, which reverse-biases the junctions and shrinks the off-state
* capacitance. EN low turns every switch off.
.subckt bank tp tn bank4 bank3 bank2 bank1 bank0 vdd vss en

* ------------------------------------------------------------------------------
* Fixed tank capacitance
* ------------------------------------------------------------------------------
xcfix    tp    tn     cap_cmim  w=27.1u  l=27.1u  $ 1.11 pF sets the top of the range

* ------------------------------------------------------------------------------
* Switched bits
* ------------------------------------------------------------------------------
* bit 4
xpa4     sd4   bank4  vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1    $ nand, bit and enable
xpb4     sd4   en      vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
xna4     sd4   bank4  nd4  vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1
xnb4     nd4   en      vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1
xpg4     g4    sd4    vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1    $ gate driver
xng4     g4    sd4    vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xcp4a    tp    a4      cap_cmim  w=39.2u  l=5.7u  $ 339 fF
xcp4b    tp    a4      cap_cmim  w=39.2u  l=5.7u  $ repeated strip
xcn4a    tn    b4      cap_cmim  w=39.2u  l=5.7u  $ 339 fF
xcn4b    tn    b4      cap_cmim  w=39.2u  l=5.7u  $ repeated strip
xsw4     a4     g4     b4    vss  sg13_lv_nmos  w=128u  l=0.13u  ng=64  $ 5 ohm on, Q about 26
xra4     a4     sd4    vss   rhigh  w=0.5u  l=8u   $ 24 kohm, off-state reverse bias
xrb4     b4     sd4    vss   rhigh  w=0.5u  l=8u

* bit 3
xpa3     sd3   bank3  vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1    $ nand, bit and enable
xpb3     sd3   en      vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
xna3     sd3   bank3  nd3  vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1
xnb3     nd3   en      vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1
xpg3     g3    sd3    vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1    $ gate driver
xng3     g3    sd3    vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xcp3    tp    a3      cap_cmim  w=39.2u  l=5.7u  $ 339 fF
xcn3    tn    b3      cap_cmim  w=39.2u  l=5.7u  $ 339 fF
xsw3     a3     g3     b3    vss  sg13_lv_nmos  w=64u  l=0.13u  ng=32  $ 11 ohm on, Q about 26
xra3     a3     sd3    vss   rhigh  w=0.5u  l=8u   $ 24 kohm, off-state reverse bias
xrb3     b3     sd3    vss   rhigh  w=0.5u  l=8u

* bit 2
xpa2     sd2   bank2  vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1    $ nand, bit and enable
xpb2     sd2   en      vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
xna2     sd2   bank2  nd2  vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1
xnb2     nd2   en      vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1
xpg2     g2    sd2    vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1    $ gate driver
xng2     g2    sd2    vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xcp2    tp    a2      cap_cmim  w=19.6u  l=5.7u  $ 170 fF
xcn2    tn    b2      cap_cmim  w=19.6u  l=5.7u  $ 170 fF
xsw2     a2     g2     b2    vss  sg13_lv_nmos  w=32u  l=0.13u  ng=16  $ 22 ohm on, Q about 26
xra2     a2     sd2    vss   rhigh  w=0.5u  l=8u   $ 24 kohm, off-state reverse bias
xrb2     b2     sd2    vss   rhigh  w=0.5u  l=8u

* bit 1
xpa1     sd1   bank1  vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1    $ nand, bit and enable
xpb1     sd1   en      vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
xna1     sd1   bank1  nd1  vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1
xnb1     nd1   en      vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1
xpg1     g1    sd1    vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1    $ gate driver
xng1     g1    sd1    vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xcp1    tp    a1      cap_cmim  w=9.8u  l=5.7u  $ 85 fF
xcn1    tn    b1      cap_cmim  w=9.8u  l=5.7u  $ 85 fF
xsw1     a1     g1     b1    vss  sg13_lv_nmos  w=16u  l=0.13u  ng=8  $ 44 ohm on, Q about 26
xra1     a1     sd1    vss   rhigh  w=0.5u  l=8u   $ 24 kohm, off-state reverse bias
xrb1     b1     sd1    vss   rhigh  w=0.5u  l=8u

* bit 0
xpa0     sd0   bank0  vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1    $ nand, bit and enable
xpb0     sd0   en      vdd   vdd  sg13_lv_pmos  w=0.6u   l=0.13u  ng=1
xna0     sd0   bank0  nd0  vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1
xnb0     nd0   en      vss   vss  sg13_lv_nmos  w=0.6u   l=0.13u  ng=1
xpg0     g0    sd0    vdd   vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1    $ gate driver
xng0     g0    sd0    vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xcp0    tp    a0      cap_cmim  w=4.9u  l=5.7u  $ 43 fF
xcn0    tn    b0      cap_cmim  w=4.9u  l=5.7u  $ 43 fF
xsw0     a0     g0     b0    vss  sg13_lv_nmos  w=8u  l=0.13u  ng=4  $ 88 ohm on, Q about 26
xra0     a0     sd0    vss   rhigh  w=0.5u  l=8u   $ 24 kohm, off-state reverse bias
xrb0     b0     sd0    vss   rhigh  w=0.5u  l=8u

.ends bank
