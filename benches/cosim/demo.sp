Bucina sequencer in d_cosim, wake-up at QTRIM 20
* ------------------------------------------------------------------------------
* demo.sp  Sequencer wake-up through the co-simulation wrapper
* ------------------------------------------------------------------------------
* Runs in a folder that holds header.spice, sequencer.spice and
* bucina_seq.vvp, as demo.py prepares it.
.include header.spice
.include sequencer.spice

.param period    = 15.625n
.param edge      = 100p
.param en_rise   = 100n
.param load      = 10f

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vdig   vdd_dig     0  {vdd_dig}
vclk   clk_source  0  pulse(0 {vdd_dig} 0 {edge} {edge} {period/2-edge} {period})
rclk   clk_source  clk  50
ven    en_source   0  pwl(0 0 {en_rise} 0 {en_rise+edge} {vdd_dig})
ren    en_source   en   50

* ------------------------------------------------------------------------------
* Sequencer, QTRIM 20 and BANKIN 9
* ------------------------------------------------------------------------------
xseq clk en vdd_dig 0 vdd_dig 0 0 0 vdd_dig 0 0 vdd_dig
+ qon qcode4 qcode3 qcode2 qcode1 qcode0 bank4 bank3 bank2 bank1 bank0 ready
+ vdd_dig 0 sequencer

* gate load of the next stage
cqon     qon     0  {load}
cqcode4  qcode4  0  {load}
cqcode3  qcode3  0  {load}
cqcode2  qcode2  0  {load}
cqcode1  qcode1  0  {load}
cqcode0  qcode0  0  {load}
cbank4   bank4   0  {load}
cbank3   bank3   0  {load}
cbank2   bank2   0  {load}
cbank1   bank1   0  {load}
cbank0   bank0   0  {load}
cready   ready   0  {load}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The output is interpolated to 100 ps, the step itself is held at 3 ps.
.options method=trap interp

.control
set wr_vecnames
set wr_singlescale
save v(clk) v(en) v(qon) v(qcode4) v(qcode3) v(qcode2) v(qcode1) v(qcode0) v(bank4) v(bank3) v(bank2) v(bank1) v(bank0) v(ready)
tran 100p 1.2u 0 3p
rusage totiter traniter trantime
wrdata demo_outputs.txt v(clk) v(en) v(qon) v(qcode4) v(qcode3) v(qcode2) v(qcode1) v(qcode0) v(bank4) v(bank3) v(bank2) v(bank1) v(bank0) v(ready)
.endc

.end
