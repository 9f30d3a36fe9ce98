* ------------------------------------------------------------------------------
* sequencer.spice  Sequencer RTL in d_cosim with transistor output drivers
* ------------------------------------------------------------------------------
* The deck must run in the folder that holds bucina_seq.vvp, because ngspice
* lowers the case of sim_args and so only a short relative path is safe.
* The deck also needs .param vdd_dig for the bridge levels.

* ------------------------------------------------------------------------------
* Output driver, two inverters sized as the kit's buf_1
* ------------------------------------------------------------------------------
.subckt sequencer_driver in out vdd_dig vss
xn1  mid  in   vss      vss      sg13_lv_nmos w=0.55u l=0.13u ng=1   $ buf_1 input stage
xp1  mid  in   vdd_dig  vdd_dig  sg13_lv_pmos w=0.84u l=0.13u ng=1   $ buf_1 input stage
xn2  out  mid  vss      vss      sg13_lv_nmos w=0.74u l=0.13u ng=1   $ buf_1 output stage
xp2  out  mid  vdd_dig  vdd_dig  sg13_lv_pmos w=1.12u l=0.13u ng=1   $ buf_1 output stage
.ends sequencer_driver

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
.subckt sequencer clk en qtrim4 qtrim3 qtrim2 qtrim1 qtrim0
+ bankin4 bankin3 bankin2 bankin1 bankin0
+ qon qcode4 qcode3 qcode2 qcode1 qcode0 bank4 bank3 bank2 bank1 bank0 ready
+ vdd_dig vss

* input bridges, threshold at half supply
ainputs [%vd(clk vss) %vd(en vss)
+        %vd(qtrim4 vss) %vd(qtrim3 vss) %vd(qtrim2 vss) %vd(qtrim1 vss) %vd(qtrim0 vss)
+        %vd(bankin4 vss) %vd(bankin3 vss) %vd(bankin2 vss) %vd(bankin1 vss) %vd(bankin0 vss)]
+       [d_clk d_en d_qtrim4 d_qtrim3 d_qtrim2 d_qtrim1 d_qtrim0
+        d_bankin4 d_bankin3 d_bankin2 d_bankin1 d_bankin0] sequencer_adc
.model sequencer_adc adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2}
+ rise_delay=10p fall_delay=10p

* RTL, ports in declaration order and each word MSB first
alogic [d_clk d_en d_qtrim4 d_qtrim3 d_qtrim2 d_qtrim1 d_qtrim0
+       d_bankin4 d_bankin3 d_bankin2 d_bankin1 d_bankin0]
+      [d_qon d_qcode4 d_qcode3 d_qcode2 d_qcode1 d_qcode0
+       d_bank4 d_bank3 d_bank2 d_bank1 d_bank0 d_ready] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["./bucina_seq.vvp"] delay=10p

* output bridges
aoutputs [d_qon d_qcode4 d_qcode3 d_qcode2 d_qcode1 d_qcode0
+         d_bank4 d_bank3 d_bank2 d_bank1 d_bank0 d_ready]
+        [%vd(qon_logic vss) %vd(qcode4_logic vss) %vd(qcode3_logic vss) %vd(qcode2_logic vss)
+         %vd(qcode1_logic vss) %vd(qcode0_logic vss) %vd(bank4_logic vss) %vd(bank3_logic vss)
+         %vd(bank2_logic vss) %vd(bank1_logic vss) %vd(bank0_logic vss) %vd(ready_logic vss)]
+        sequencer_dac
.model sequencer_dac dac_bridge out_low=0 out_high={vdd_dig} out_undef={vdd_dig/2}
+ t_rise=20p t_fall=20p

* output drivers
xqon    qon_logic    qon    vdd_dig vss sequencer_driver
xqcode4 qcode4_logic qcode4 vdd_dig vss sequencer_driver
xqcode3 qcode3_logic qcode3 vdd_dig vss sequencer_driver
xqcode2 qcode2_logic qcode2 vdd_dig vss sequencer_driver
xqcode1 qcode1_logic qcode1 vdd_dig vss sequencer_driver
xqcode0 qcode0_logic qcode0 vdd_dig vss sequencer_driver
xbank4  bank4_logic  bank4  vdd_dig vss sequencer_driver
xbank3  bank3_logic  bank3  vdd_dig vss sequencer_driver
xbank2  bank2_logic  bank2  vdd_dig vss sequencer_driver
xbank1  bank1_logic  bank1  vdd_dig vss sequencer_driver
xbank0  bank0_logic  bank0  vdd_dig vss sequencer_driver
xready  ready_logic  ready  vdd_dig vss sequencer_driver
.ends sequencer
