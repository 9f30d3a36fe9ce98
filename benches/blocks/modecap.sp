* modecap block deck: capacitance across TP and TN at 5.25 GHz, switch on
* ------------------------------------------------------------------------------
* modecap.sp  Tank-side capacitance of the wideband-mode MIM pair
* ------------------------------------------------------------------------------
.include cells/modecap.spice

* supplies and select, WB mode enabled
vsupply   vdd     0      {vdd}
vmode     mode    0      {vdd}
venable   en      0      {vdd}

* TP and TN held at the centre-tap supply, driven differentially
vtp       tp      vmid   dc 0 ac 0.5
vtn       vmid    tn     dc 0 ac 0.5
vcentre   vmid    0      {vdd}

xmodecap  tp      tn     mode  vdd   0     en    modecap

* Capacitance of the schematic with its 5 fF wire loads on each switch node,
* which centred the notch span (design note 36), from this deck at tt with
* --schematic before the wire loads went.

.control
ac lin 1 5.25g 5.25g
let centring_ff = 64.74
let admittance = -i(vtp)
let cap_ff = imag(admittance)/(2*pi*5.25e9)*1e15
let cap_error_pct = abs(cap_ff/centring_ff - 1)*100
print cap_ff cap_error_pct
.endc
.end
