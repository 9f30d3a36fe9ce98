* ------------------------------------------------------------------------------
* model_input.spice  Verilog-A model, input impedance with the pair off
* ------------------------------------------------------------------------------
.param vdd=1.2
vsupply  vdd   0     1.2
venable  en    0     1.2
iref     vdd   iref  50u
vqon     qon   0     0
vq4      qcode4 0    0
vq3      qcode3 0    0
vq2      qcode2 0    0
vq1      qcode1 0    0
vq0      qcode0 0    0
vb4      bank4 0     0
vb3      bank3 0     0
vb2      bank2 0     0
vb1      bank1 0     0
vb0      bank0 0     0
idrive   0     rfin  dc 0 ac 1
ndut     rfin  rfout iref en qon qcode4 qcode3 qcode2 qcode1 qcode0
+        bank4 bank3 bank2 bank1 bank0 vdd 0 case_model
rload    rfout 0     2k
.model case_model bucina lg=$lg ls=$ls cgs=$cgs rin=$rin

.control
pre_osdi $osdi
set wr_vecnames
set wr_singlescale
ac lin 3 5.0e9 5.5e9
let vr = real(v(rfin))
let vi = imag(v(rfin))
wrdata model_input.txt vr vi
.endc
.end
