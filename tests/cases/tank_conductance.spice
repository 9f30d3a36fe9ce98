* ------------------------------------------------------------------------------
* tank_conductance.spice  Lossy and negative-resistance tanks, wide sweep
* ------------------------------------------------------------------------------
* lossy tank
ilossy  0     lossy  dc 0 ac 1
rlossy  lossy 0      1.2k
llossy  lossy 0      1n
clossy  lossy 0      1p

* tank with a negative resistance
inegative  0         negative  dc 0 ac 1
rnegative  negative  0         -2k
lnegative  negative  0         1n
cnegative  negative  0         1p

.control
set wr_vecnames
set wr_singlescale
ac lin 1901 1e9 20e9
let lossyr    = real(v(lossy))
let lossyi    = imag(v(lossy))
let negativer = real(v(negative))
let negativei = imag(v(negative))
wrdata tank_conductance.txt lossyr lossyi negativer negativei
.endc
.end
