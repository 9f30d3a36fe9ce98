* ------------------------------------------------------------------------------
* tank_drive.spice  Tank driven at resonance from 2 ns
* ------------------------------------------------------------------------------
idrive  0     top   sin(0 1m 5.0329212104e9 2n)
rtank   top   0     1.2k
ltank   top   0     1n
ctank   top   0     1p

.control
set wr_vecnames
set wr_singlescale
tran 2p 40n 0 2p
wrdata tank_drive.txt v(top)
.endc
.end
