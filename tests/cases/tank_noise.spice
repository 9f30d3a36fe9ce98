* ------------------------------------------------------------------------------
* tank_noise.spice  Tank fed from a 50 ohm source, ac and noise
* ------------------------------------------------------------------------------
* Source and load resistors are noiseless, as in the benches, so the
* tank resistor is the only noise. At 290 K this gives F = 1 + 50/1200.
vemf    emf   0     dc 0 ac 1
rsource emf   top   50    noisy=0
rload   top   0     2k    noisy=0
rtank   top   0     1.2k
ltank   top   0     1n
ctank   top   0     1p
.temp 16.85

.control
set wr_vecnames
set wr_singlescale
ac lin 11 4.5e9 5.5e9
let vr = real(v(top))
let vi = imag(v(top))
wrdata tank_transfer.txt vr vi
noise v(top) vemf lin 11 4.5e9 5.5e9
setplot noise1
wrdata tank_noise.txt onoise_spectrum
.endc
.end
