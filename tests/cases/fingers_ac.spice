* fingers_ac.spice  Off switch as extracted fingers and merged
$header
$devices
$merged

vsource   a1   0   dc 0.6 ac 1
vdrain    b1   0   dc 0.6
vgate     g    0   dc 0
vsupply   vdd  0   dc 1.2
xfingers  a1   b1  g   vdd  0  fingers

vsource2  a2   0   dc 0.6 ac 1
vdrain2   b2   0   dc 0.6
xmerged   a2   b2  g   vdd  0  merged

.control
ac lin 1 5e9 5e9
let fingers_ff = imag(-i(vsource))/(2*pi*5e9)*1e15
let merged_ff  = imag(-i(vsource2))/(2*pi*5e9)*1e15
print fingers_ff merged_ff
.endc
.end
