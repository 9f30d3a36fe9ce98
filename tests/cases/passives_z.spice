* ------------------------------------------------------------------------------
* passives_z.spice  Z-parameters of the coil and transformer models
* ------------------------------------------------------------------------------
* The test fills in the model path and the temperature.
.include ${passives}
.temp ${temperature}

* coil
icoil   0     coil  dc 0 ac 1
xcoil   coil  0     coil  l=1n

* primary driven, secondary end to end open
iprimary   0     p1one  dc 0 ac 1
xone       p1one 0      saone  ctone  0      transformer  l1=2n

* secondary driven end to end, centre tap floating
isecondary 0     satwo  dc 0 ac 1
xtwo       p1two 0      satwo  cttwo  0      transformer  l1=2n

* half a driven, sa to grounded centre tap
ihalfa     0     sathree  dc 0 ac 1
xthree     p1three 0      sathree 0      sbthree  transformer  l1=2n

* half b driven, current in at the centre tap and out at sb
ihalfb     sbfour 0      dc 0 ac 1
xfour      p1four 0      safour  0      sbfour   transformer  l1=2n

.control
set wr_vecnames
set wr_singlescale
ac lin 1 5.25e9 5.25e9
let coilr     = real(v(coil))
let coili     = imag(v(coil))
let z11r      = real(v(p1one))
let z11i      = imag(v(p1one))
let z21r      = real(v(saone))
let z21i      = imag(v(saone))
let z22r      = real(v(satwo))
let z22i      = imag(v(satwo))
let zaar      = real(v(sathree))
let zaai      = imag(v(sathree))
let zbar      = real(-v(sbthree))
let zbai      = imag(-v(sbthree))
let zbbr      = real(-v(sbfour))
let zbbi      = imag(-v(sbfour))
wrdata passives_z.txt coilr coili z11r z11i z21r z21i z22r z22i zaar zaai zbar zbai zbbr zbbi
.endc
.end
