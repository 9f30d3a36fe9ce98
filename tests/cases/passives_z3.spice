* ------------------------------------------------------------------------------
* passives_z3.spice  Z-parameters of the three-winding transformer
* ------------------------------------------------------------------------------
* The test fills in the model path and the temperature.
.include ${passives}
.temp ${temperature}

* primary driven, secondary and notch winding open
iprimary   0     p1one  dc 0 ac 1
xone       p1one 0      saone  ctone  0      wone   0      transformer3  l1=2n  lw=0.4n

* secondary driven end to end, centre tap floating
isecondary 0     satwo  dc 0 ac 1
xtwo       p1two 0      satwo  cttwo  0      wtwo   0      transformer3  l1=2n  lw=0.4n

* notch winding driven
inotch     0     wthree dc 0 ac 1
xthree     p1three 0    sathree ctthree 0    wthree 0      transformer3  l1=2n  lw=0.4n

.control
set wr_vecnames
set wr_singlescale
ac lin 1 5.25e9 5.25e9
let z11r      = real(v(p1one))
let z11i      = imag(v(p1one))
let z21r      = real(v(saone))
let z21i      = imag(v(saone))
let z31r      = real(v(wone))
let z31i      = imag(v(wone))
let z22r      = real(v(satwo))
let z22i      = imag(v(satwo))
let z32r      = real(v(wtwo))
let z32i      = imag(v(wtwo))
let z33r      = real(v(wthree))
let z33i      = imag(v(wthree))
wrdata passives_z3.txt z11r z11i z21r z21i z31r z31i z22r z22i z32r z32i z33r z33i
.endc
.end
