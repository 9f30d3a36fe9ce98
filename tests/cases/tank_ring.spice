* ------------------------------------------------------------------------------
* tank_ring.spice  Tank ringing down from a charged capacitor
* ------------------------------------------------------------------------------
rtank   top   0     1.2k
ltank   top   0     1n
ctank   top   0     1p    ic=10m

.control
set wr_vecnames
set wr_singlescale
tran 1p 10n 0 1p uic
wrdata tank_ring.txt v(top)
.endc
.end
