* buffer block deck: gain into the mixer load, input capacitance and current
* ------------------------------------------------------------------------------
* buffer.sp  Buffer driven at its input, mixer-input load
* ------------------------------------------------------------------------------
.include cells/buffer.spice
.include cells/bias.spice

* supplies and reference
vsupply   vdd     0      {vdd}
vbufvdd   vddbuf  0      {vdd}
venable   en      0      {vdd}
ireference vdd    iref   {iref_value}
rreference vdd    iref   1meg

* input held at the LNA drain's working point
vinput    in      0      dc {vdd-0.025}  ac 1

* block and bias
xbuffer   in      rfout  vbb   vddbuf  0     en    buffer
xbias     iref    vbn    vbl   vbb     vdd   0     en    bias

* mixer-input load
cmixer    rfout   mixin  1p
cmixin    mixin   0      150f
rmixin    mixin   0      2k

.control
op
let buffer_ma = -i(vbufvdd)*1e3
let vout_dc   = v(rfout)
let vgate_dc  = v(xbuffer.gate)
let drain_margin = v(rfout) - @n.xbuffer.xm3.nsg13_lv_nmos[vdss]
print buffer_ma vout_dc vgate_dc drain_margin

ac lin 41 5.15g 5.35g
let gain_db = db(v(mixin)/v(in))
let cin = imag(-i(vinput))/(2*pi*frequency)*1e15
meas ac gain_5250_db  find gain_db at=5.25g
meas ac gain_min_db   min gain_db
meas ac cin_ff        find cin at=5.25g
.endc
.end
