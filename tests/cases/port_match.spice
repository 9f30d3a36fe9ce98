* ------------------------------------------------------------------------------
* port_match.spice  50 ohm port into a series RLC load
* ------------------------------------------------------------------------------
vemf    emf   0     dc 0 ac 1
rsource emf   port  50
rload   port  a     50
lload   a     b     1n
cload   b     0     1p

.control
set wr_vecnames
set wr_singlescale
ac lin 51 5.0e9 5.5e9
let vr = real(v(port))
let vi = imag(v(port))
wrdata port_match.txt vr vi
.endc
.end
