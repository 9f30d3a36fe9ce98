* ------------------------------------------------------------------------------
* notch_ac.spice  50 ohm source into a series RLC shunt
* ------------------------------------------------------------------------------
* The shunt's series resonance is a notch at 5.033 GHz, 40.1 dB down.
vemf    emf   0     dc 0 ac 1
rsource emf   out   50
rnotch  out   a     0.5
lnotch  a     b     20n
cnotch  b     0     50f

.control
set wr_vecnames
set wr_singlescale
ac lin 751 3.1e9 10.6e9
let vr = real(v(out))
let vi = imag(v(out))
wrdata notch_coarse.txt vr vi
destroy all
ac lin 1001 4.8e9 5.8e9
let vr = real(v(out))
let vi = imag(v(out))
wrdata notch_fine.txt vr vi
.endc
.end
