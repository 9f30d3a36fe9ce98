* qdac block deck: tail current across the 15 to 16 carry, both ways
* ------------------------------------------------------------------------------
* qdac.sp  Tail current steps through the code drivers
* ------------------------------------------------------------------------------
.include cells/qdac.spice
.include cells/bias.spice
.include benches/cosim/sequencer.spice

* supplies and reference
vsupply   vdd     0      {vdd}
vdigital  vddd    0      {vdd}
venable   en      0      {vdd}
ireference vdd    iref   {iref_value}
rreference vdd    iref   1meg

* tail held near the pair's common-source level
vtail     tail    0      dc 0.35

* code 15 to 16 at 2 ns and back at 7 ns, every bit from one edge
vlow      lowsource  0   pwl(0 {vdd} 2n {vdd} 2.1n 0 7n 0 7.1n {vdd})
vhigh     highsource 0   pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0)
xdrive4   highsource qcode4 vddd 0 sequencer_driver
xdrive3   lowsource  qcode3 vddd 0 sequencer_driver
xdrive2   lowsource  qcode2 vddd 0 sequencer_driver
xdrive1   lowsource  qcode1 vddd 0 sequencer_driver
xdrive0   lowsource  qcode0 vddd 0 sequencer_driver
vqon      qon     0      {vdd}

* block and bias
xqdac     tail    qcode4 qcode3 qcode2 qcode1 qcode0  qon  vbn  vdd  0  qdac
xbias     iref    vbn    vbl   vbb     vdd   0     en    bias

.options method=trap
.control
set wr_vecnames
set wr_singlescale
tran 2p 12n 0 2p
let tail_ma = -i(vtail)*1e3
meas tran code15_ma  avg tail_ma from=1n  to=2n
meas tran code16_ma  avg tail_ma from=6n  to=7n

* gate crossings at half supply
let half = {vdd}/2
meas tran bit4_on_s   when v(xqdac.g4)=half rise=1
meas tran bit3_off_s  when v(xqdac.g3)=half fall=1
meas tran bit0_off_s  when v(xqdac.g0)=half fall=1
meas tran bit4_off_s  when v(xqdac.g4)=half fall=1
meas tran bit3_on_s   when v(xqdac.g3)=half rise=1
meas tran bit0_on_s   when v(xqdac.g0)=half rise=1
let up_skew_ps   = (bit4_on_s - bit3_off_s)*1e12
let down_skew_ps = (bit4_off_s - bit3_on_s)*1e12
let up_skew0_ps   = (bit4_on_s - bit0_off_s)*1e12
let down_skew0_ps = (bit4_off_s - bit0_on_s)*1e12

* charge away from the final code, in LSB times ns
let up_error   = tail_ma - code16_ma
let down_error = tail_ma - code15_ma
meas tran up_charge    integ up_error   from=2n to=6n
meas tran down_charge  integ down_error from=7n to=11n
let lsb_ma = code16_ma - code15_ma
let up_error_lsb_ns   = up_charge/lsb_ma*1e9
let down_error_lsb_ns = down_charge/lsb_ma*1e9
print lsb_ma up_skew_ps down_skew_ps up_skew0_ps down_skew0_ps up_error_lsb_ns down_error_lsb_ns
wrdata qdac_carry.txt tail_ma v(xqdac.g4) v(xqdac.g3) v(xqdac.g0)
.endc
.end
