* ------------------------------------------------------------------------------
* halt_ring.spice  Growing ring that a MIXIN breakpoint ends
* ------------------------------------------------------------------------------
* growing 1 GHz ring with a time constant of 10 ns
vring   mixin 0 dc 0 sin(0 1m 1g 0 -1e8)
rload   mixin 0 1k

.control
set wr_vecnames
set wr_singlescale
save v(mixin)
$halt
tran 10p 200n 0 10p
wrdata halt_ring.txt v(mixin)
.endc
.end
