* lna block deck: match, gain to p, noise, current and node p capacitance
* ------------------------------------------------------------------------------
* lna.sp  LNA with pad ESD, coils and tank-loaded primary
* ------------------------------------------------------------------------------
.include models/passives.spice
.include cells/lna.spice
.include cells/bias.spice

.param lg = 3.76n
.param ls = 2.04n

* supplies and reference
vsupply   vdd     0      {vdd}
vlnavdd   vddlna  0      {vdd}
venable   en      0      {vdd}
ireference vdd    iref   {iref_value}
rreference vdd    iref   1meg

* source, pad ESD and coils
vsource   emf     0      dc 0  ac 1
rsource   emf     pad    50    noisy=0
xesdvdd   vdd     pad    0     diodevdd_2kv
xesdvss   vdd     pad    0     diodevss_2kv
xlg       pad     rfin   coil  l={lg}
xls       src     0      coil  l={ls}

* block and bias
xlna      rfin    rfg    src   p     vbl   vdd   0    en   lna
xbias     iref    vbn    vbl   vbb   vdd   0     en   bias

* primary with the tank standing for the filter
xtransformer  p   vddlna sa    vddlna  sb  transformer  l1=2n
rtank     sa      sb     300
ctank     sa      sb     1.8p

* copy for the capacitance at p, drain held at its working point
vprobe    probe   0      dc {vdd-0.025}  ac 0
xlnacopy  rfincopy rfgcopy srccopy probe vbl vdd 0 en lna
xlgcopy   padcopy rfincopy coil l={lg}
xlscopy   srccopy 0      coil  l={ls}
rsourcecopy padcopy 0    50
xesdvddcopy vdd   padcopy 0    diodevdd_2kv
xesdvsscopy vdd   padcopy 0    diodevss_2kv

.control
set wr_vecnames
set wr_singlescale
op
let lna_ma  = -i(vlnavdd)*1e3
let bias_ua = -i(vsupply)*1e6
let vp_dc   = v(p)
let vmid_dc = v(xlna.mid)
let vgs_dc  = v(rfg)-v(src)
print lna_ma bias_ua vp_dc vmid_dc vgs_dc

* match and gain across the band
ac lin 41 5.15g 5.35g
let gamma   = 2*v(pad)-1
let s11_db  = db(gamma)
let gain_db = db(v(p)/0.5)
meas ac s11_max_db    max s11_db
meas ac s11_5250_db   find s11_db  at=5.25g
meas ac gain_5250_db  find gain_db at=5.25g
meas ac gain_min_db   min gain_db
let zin_real = real(50*(1+gamma)/(1-gamma))
let zin_imag = imag(50*(1+gamma)/(1-gamma))
meas ac zin_real_ohm  find zin_real at=5.25g
meas ac zin_imag_ohm  find zin_imag at=5.25g

* capacitance at p
alter @vsource[acmag] = 0
alter @vprobe[acmag]  = 1
ac lin 1 5.25g 5.25g
let cp_ff = imag(-i(vprobe))/(2*pi*frequency)*1e15
print cp_ff

* noise from the source, source resistor noiseless
alter @vsource[acmag] = 1
alter @vprobe[acmag]  = 0
noise v(p) vsource lin 1 5.25g 5.25g
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
.endc
.end
