* ------------------------------------------------------------------------------
* core.spice  Drawn resonator core, pair, tail DAC and bank
* ------------------------------------------------------------------------------
.subckt core tp tn qcode4 qcode3 qcode2 qcode1 qcode0 qon bank4 bank3 bank2 bank1 bank0
+ vbn vdd vss en

xresonator  tp  tn  tail  vss  resonator
xqdac       tail  qcode4 qcode3 qcode2 qcode1 qcode0  qon  vbn  vdd  vss  qdac
xbank       tp  tn  bank4 bank3 bank2 bank1 bank0  vdd  vss  en  bank
.ends core
