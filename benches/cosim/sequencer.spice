* ------------------------------------------------------------------------------
* sequencer.spice  Sequencer RTL in d_cosim behind its supply switch
* ------------------------------------------------------------------------------
* The deck must run in the folder that holds bucina_seq.vvp, because ngspice
* lowers the case of sim_args and so only a short relative path is safe.
* The same folder must hold a copy of cells/seqpower.spice, which
* wake.build puts there with the RTL. The deck also needs .param vdd_dig for
* the bridge levels.
.include seqpower.spice

* ------------------------------------------------------------------------------
* Output driver, the output stage of the kit's buf_1
* ------------------------------------------------------------------------------
* The bridge gives it the inverted word, so one stage drives each output.
.subckt sequencer_driver inverse out vdd_cells vss
xn   out  inverse  vss        vss        sg13_lv_nmos w=0.74u l=0.13u ng=1   $ buf_1 output stage
xp   out  inverse  vdd_cells  vdd_cells  sg13_lv_pmos w=1.12u l=0.13u ng=1   $ buf_1 output stage
.ends sequencer_driver

* ------------------------------------------------------------------------------
* Sequencer with both modes
* ------------------------------------------------------------------------------
.subckt sequencer_dual clk en modein qtrim4 qtrim3 qtrim2 qtrim1 qtrim0
+ qtrimw4 qtrimw3 qtrimw2 qtrimw1 qtrimw0 bankin4 bankin3 bankin2 bankin1 bankin0
+ qon qcode4 qcode3 qcode2 qcode1 qcode0 bank4 bank3 bank2 bank1 bank0 mode ready
+ vdd_dig vss

* supply switch, delayed enable and output clamps
xpower  en ens vdd_dig vdds vss
+       qon_cell qcode4_cell qcode3_cell qcode2_cell qcode1_cell qcode0_cell
+       bank4_cell bank3_cell bank2_cell bank1_cell bank0_cell mode_cell ready_cell
+       qon qcode4 qcode3 qcode2 qcode1 qcode0 bank4 bank3 bank2 bank1 bank0 mode ready
+       seqpower

* input bridges, threshold at half supply
* The RTL sees ENS, as the cells' EN pin does.
ainputs [%vd(clk vss) %vd(ens vss) %vd(modein vss)
+        %vd(qtrim4 vss) %vd(qtrim3 vss) %vd(qtrim2 vss) %vd(qtrim1 vss) %vd(qtrim0 vss)
+        %vd(qtrimw4 vss) %vd(qtrimw3 vss) %vd(qtrimw2 vss) %vd(qtrimw1 vss) %vd(qtrimw0 vss)
+        %vd(bankin4 vss) %vd(bankin3 vss) %vd(bankin2 vss) %vd(bankin1 vss) %vd(bankin0 vss)]
+       [d_clk d_en d_modein d_qtrim4 d_qtrim3 d_qtrim2 d_qtrim1 d_qtrim0
+        d_qtrimw4 d_qtrimw3 d_qtrimw2 d_qtrimw1 d_qtrimw0
+        d_bankin4 d_bankin3 d_bankin2 d_bankin1 d_bankin0] sequencer_adc
.model sequencer_adc adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2}
+ rise_delay=10p fall_delay=10p

* RTL, ports in declaration order and each word MSB first
alogic [d_clk d_en d_modein d_qtrim4 d_qtrim3 d_qtrim2 d_qtrim1 d_qtrim0
+       d_qtrimw4 d_qtrimw3 d_qtrimw2 d_qtrimw1 d_qtrimw0
+       d_bankin4 d_bankin3 d_bankin2 d_bankin1 d_bankin0]
+      [d_qon d_qcode4 d_qcode3 d_qcode2 d_qcode1 d_qcode0
+       d_bank4 d_bank3 d_bank2 d_bank1 d_bank0 d_mode d_ready] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["./bucina_seq.vvp"] delay=10p

* output bridges, each bit inverted for its driver
aoutputs [d_qon d_qcode4 d_qcode3 d_qcode2 d_qcode1 d_qcode0
+         d_bank4 d_bank3 d_bank2 d_bank1 d_bank0 d_mode d_ready]
+        [%vd(qon_inverse vss) %vd(qcode4_inverse vss) %vd(qcode3_inverse vss) %vd(qcode2_inverse vss)
+         %vd(qcode1_inverse vss) %vd(qcode0_inverse vss) %vd(bank4_inverse vss) %vd(bank3_inverse vss)
+         %vd(bank2_inverse vss) %vd(bank1_inverse vss) %vd(bank0_inverse vss) %vd(mode_inverse vss)
+         %vd(ready_inverse vss)]
+        sequencer_dac
.model sequencer_dac dac_bridge out_low={vdd_dig} out_high=0 out_undef={vdd_dig/2}
+ t_rise=20p t_fall=20p

* output drivers on the switched rail
xqon     qon_inverse     qon_cell     vdds vss sequencer_driver
xqcode4  qcode4_inverse  qcode4_cell  vdds vss sequencer_driver
xqcode3  qcode3_inverse  qcode3_cell  vdds vss sequencer_driver
xqcode2  qcode2_inverse  qcode2_cell  vdds vss sequencer_driver
xqcode1  qcode1_inverse  qcode1_cell  vdds vss sequencer_driver
xqcode0  qcode0_inverse  qcode0_cell  vdds vss sequencer_driver
xbank4   bank4_inverse   bank4_cell   vdds vss sequencer_driver
xbank3   bank3_inverse   bank3_cell   vdds vss sequencer_driver
xbank2   bank2_inverse   bank2_cell   vdds vss sequencer_driver
xbank1   bank1_inverse   bank1_cell   vdds vss sequencer_driver
xbank0   bank0_inverse   bank0_cell   vdds vss sequencer_driver
xmode    mode_inverse    mode_cell    vdds vss sequencer_driver
xready   ready_inverse   ready_cell   vdds vss sequencer_driver
.ends sequencer_dual

* ------------------------------------------------------------------------------
* Sequencer of bucina
* ------------------------------------------------------------------------------
* bucina ties MODEIN and QTRIMW low and leaves MODE open.
.subckt sequencer clk en qtrim4 qtrim3 qtrim2 qtrim1 qtrim0
+ bankin4 bankin3 bankin2 bankin1 bankin0
+ qon qcode4 qcode3 qcode2 qcode1 qcode0 bank4 bank3 bank2 bank1 bank0 ready
+ vdd_dig vss
xdual   clk en vss qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 vss vss vss vss vss
+       bankin4 bankin3 bankin2 bankin1 bankin0
+       qon qcode4 qcode3 qcode2 qcode1 qcode0 bank4 bank3 bank2 bank1 bank0 mode ready
+       vdd_dig vss sequencer_dual
.ends sequencer
