* bias block deck: working point, then power-down leakage of the three blocks
* ------------------------------------------------------------------------------
* bias.sp  Bias with the LNA and buffer it feeds
* ------------------------------------------------------------------------------
.include models/passives.spice
.include cells/lna.spice
.include cells/buffer.spice
.include cells/bias.spice

* one supply per block
vbiasvdd  vddbias 0      {vdd}
vlnavdd   vddlna  0      {vdd}
vbufvdd   vddbuf  0      {vdd}
vpadvdd   vddpad  0      {vdd}
venable   en      0      {vdd}
ireference vddbias iref  {iref_value}
rreference vddbias iref  1meg

* LNA with its pad, coils and primary
rsource   pad     0      50
xesdvdd   vddpad  pad    0     diodevdd_2kv
xesdvss   vddpad  pad    0     diodevss_2kv
xlg       pad     rfin   coil  l=3.9n
xls       src     0      coil  l=0.35n
xlna      rfin    rfg    src   p      vbl   vddlna  0   en   lna
xtransformer  p   vddlna sa    vddlna  sb  transformer  l1=2n
rtank     sa      sb     300
ctank     sa      sb     1.8p

* buffer into the mixer-input load
xbuffer   p       rfout  vbb   vddbuf  0     en    buffer
cmixer    rfout   mixin  1p
cmixin    mixin   0      150f
rmixin    mixin   0      2k

* bias, vbn loaded by a copy of its own diode as the tail DAC would
xbias     iref    vbn    vbl   vbb    vddbias  0   en    bias
xmtail    tail    vbn    0     0      sg13_lv_nmos  w=2u  l=0.5u  ng=1
vtail     vddbias tail   0

.control
op
let bias_ua = (-i(vbiasvdd)-i(vtail))*1e6
let tail_ua = i(vtail)*1e6
let lna_ma  = -i(vlnavdd)*1e3
let buffer_ma = -i(vbufvdd)*1e3
let vbn_dc  = v(vbn)
let vbl_dc  = v(vbl)
let vbb_dc  = v(vbb)
let iref_dc = v(iref)
print bias_ua tail_ua lna_ma buffer_ma vbn_dc vbl_dc vbb_dc iref_dc

* power-down with the reference off, currents from a transient
alter venable dc = 0
alter ireference dc = 0
tran 2n 1u
meas tran pd_bias_a    avg i(vbiasvdd) from=900n to=1u
meas tran pd_lna_a     avg i(vlnavdd)  from=900n to=1u
meas tran pd_buffer_a  avg i(vbufvdd)  from=900n to=1u
meas tran pd_pad_a     avg i(vpadvdd)  from=900n to=1u
let pd_bias_ua   = -pd_bias_a*1e6
let pd_lna_ua    = -pd_lna_a*1e6
let pd_buffer_ua = -pd_buffer_a*1e6
let pd_pad_ua    = -pd_pad_a*1e6
print pd_bias_ua pd_lna_ua pd_buffer_ua pd_pad_ua
.endc
.end
