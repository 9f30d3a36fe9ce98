* ------------------------------------------------------------------------------
* tank_ac.spice  Current-driven parallel RLC tank, ac sweep
* ------------------------------------------------------------------------------
idrive  0     top   dc 0 ac 1
rtank   top   0     1.2k
ltank   top   0     1n
ctank   top   0     1p

.control
set wr_vecnames
set wr_singlescale
ac lin 1401 4.6e9 6.0e9
let vr = real(v(top))
let vi = imag(v(top))
wrdata tank_ac.txt vr vi
.endc
.end
