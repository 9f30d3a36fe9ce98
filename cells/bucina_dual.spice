* ------------------------------------------------------------------------------
* bucina_dual.spice  Dual-mode top level with the lumped coils
* ------------------------------------------------------------------------------
.subckt bucina_dual rfin rfout iref en mode qon qcode4 qcode3 qcode2 qcode1 qcode0
+ bank4 bank3 bank2 bank1 bank0 vdd vss

* ------------------------------------------------------------------------------
* Narrowband input stage
* ------------------------------------------------------------------------------
xgatecoil    rfin   lnain  coil  l=3.76n                       $ resonates the input at 5.25 GHz
xlna         lnain  rfg    src   p     vbl   vdd   vss   en  lna
xsourcecoil  src    vss    coil  l=2.04n                       $ sets the 50 ohm real part
xmodeswitch  rfg    wbin   wbgate nboff vss   modeswitch

* ------------------------------------------------------------------------------
* Wideband input stage
* ------------------------------------------------------------------------------
* The notch winding is the wideband device's source degeneration.
xwidecoil    rfin   wbin   coil  l=0.7n                        $ cancels the termination and switch capacitance above 6 GHz
xlnawide     wbgate wd     ws    vbw   vdd   vss   lnawide

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------
xtransformer p      vdd    tp    vdd   tn    ws    vss   transformer3  l1=2n  lw=0.4n  $ notch winding couples less tank noise than 0.5 nH
xcore        tp tn  qcode4 qcode3 qcode2 qcode1 qcode0  qon
+            bank4 bank3 bank2 bank1 bank0  vbn  vdd  vss  en  core
xmodecap     tp     tn     mode  vdd   vss   en   modecap

* ------------------------------------------------------------------------------
* Output and bias
* ------------------------------------------------------------------------------
xbuffer      p      wd     rfout vbb   vbbw  vdd   vss   bufferdual
xbias        iref   mode   vbn   vbl   vbb   vbw   vbbw  nboff  vdd  vss  en  biasdual

* estimated wire loads
cwire_p      p      vss    20f
cwire_wd     wd     vss    20f
.ends bucina_dual
