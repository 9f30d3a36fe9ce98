* ------------------------------------------------------------------------------
* bucina.spice  Top level with the lumped coils
* ------------------------------------------------------------------------------
.subckt bucina rfin rfout iref en qon qcode4 qcode3 qcode2 qcode1 qcode0
+ bank4 bank3 bank2 bank1 bank0 vdd vss

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
xgatecoil    rfin   lnain  coil  l=3.76n                       $ resonates the input at 5.25 GHz
xlna         lnain  rfg    src   p     vbl   vdd   vss   en  lna
xsourcecoil  src    vss    coil  l=2.04n                       $ sets the 50 ohm real part

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------
* The primary is the LNA load and the tank sits on the centre-tapped secondary,
* so both the pair and the LNA drain take their DC from VDD through the coils.
xtransformer p      vdd    tp    vdd   tn    transformer  l1=2n
xcore        tp tn  qcode4 qcode3 qcode2 qcode1 qcode0  qon
+            bank4 bank3 bank2 bank1 bank0  vbn  vdd  vss  en  core

* ------------------------------------------------------------------------------
* Output and bias
* ------------------------------------------------------------------------------
xbuffer      p      rfout  vbb   vdd   vss   en   buffer
xbias        iref   vbn    vbl   vbb   vdd   vss  en   bias

* estimated wire loads
cwire_p      p      vss    20f
.ends bucina
