* ------------------------------------------------------------------------------
* seqpower.spice  Sequencer supply header, delayed enable and output clamps
* ------------------------------------------------------------------------------
* Every device here sits on the always-on digital supply VDDD except the
* decoupling on VDDS. A device that is off in power-down has the longer
* channel where its leakage would count, since at ff and 105 C a PMOS leaks
* 8.2 nA/um at 0.13 um and 2.1 nA/um at 0.2 um, while an NMOS leaks least at
* 0.13 um (3.7 nA/um).
.subckt seqpower en ens vddd vdds vss
+ qon_in qcode4_in qcode3_in qcode2_in qcode1_in qcode0_in
+ bank4_in bank3_in bank2_in bank1_in bank0_in mode_in ready_in
+ qon qcode4 qcode3 qcode2 qcode1 qcode0 bank4 bank3 bank2 bank1 bank0 mode ready

* ------------------------------------------------------------------------------
* Header
* ------------------------------------------------------------------------------
* EN inverted drives the header's gate and the ENS gate below.
* The header's width is set at two ends. At slow its 58 ohm carries the
* running cells' 127 uA mean with 7 mV lost, and at fast it leaks 0.11 uA, a
* third of its share. A wider header would not lower the edge droop, which
* the MIM sets.
xenbp    enb      en       vddd     vddd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ header off in 0.3 ns
xenbn    enb      en       vss      vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ header on in 0.5 ns, 1.9 nA off at fast
xheader  vdds     enb      vddd     vddd  sg13_lv_pmos  w=64u    l=0.2u   ng=16  $ 58 ohm at slow, 0.11 uA off at fast

* decoupling
* Each clock edge draws about 0.7 pC from VDDS within 0.3 ns, faster than the
* header can follow, so the MIM holds the edge droop to 33 mV at slow.
xdecap1  vdds     vss      cap_cmim  w=58u  l=58u                               $ 5.05 pF, under the 8 pF of one cell
xdecap2  vdds     vss      cap_cmim  w=58u  l=58u                               $ repeated, 20.2 pF in all
xdecap3  vdds     vss      cap_cmim  w=58u  l=58u
xdecap4  vdds     vss      cap_cmim  w=58u  l=58u

* ------------------------------------------------------------------------------
* Delayed enable
* ------------------------------------------------------------------------------
* The sense gate is a NAND of EN and VDDS whose wide PMOS and weak NMOS on
* VDDS put its threshold near VDDD less a PMOS threshold, so it falls only
* once VDDS is most of the way up, and EN low breaks its NMOS stack, so a
* half-powered VDDS draws no current.
xsensep  sense    en       vddd     vddd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1   $ EN low raises sense at once
xsensev  sense    vdds     vddd     vddd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ wide, raises the threshold
xsensen  sense    vdds     sensemid vss   sg13_lv_nmos  w=0.3u   l=1u     ng=1   $ weak, raises the threshold
xsensee  sensemid en       vss      vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ EN low opens the stack

* delay
xrdelay  sense    late     vss      rppd      w=0.5u  l=16u                     $ 8.4 kohm
xcdelay  late     vss      cap_cmim  w=10u  l=10u                               $ 0.15 pF, ENS some ns after VDDS is up

* ENS, a NOR of the late sense and EN inverted, so ENS falls with EN at once
xnorpl   normid   late     vddd     vddd  sg13_lv_pmos  w=2u     l=0.2u   ng=1   $ series pair, 4 nA stacked leakage
xnorpe   ens      enb      normid   vddd  sg13_lv_pmos  w=2u     l=0.2u   ng=1   $ drives the EN pin and thirteen gates
xnornl   ens      late     vss      vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1
xnorne   ens      enb      vss      vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ ENS low 0.1 ns after EN
xensbp   ensb     ens      vddd     vddd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ drives 26 clamp gates
xensbn   ensb     ens      vss      vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ off in power-down, 3.7 nA

* ------------------------------------------------------------------------------
* Output clamps
* ------------------------------------------------------------------------------
* Each clamp is a transmission gate from the sequencer's output, open while
* ENS is high, and an NMOS that holds the core's side low while ENS is low.
* The gate parts the core's input from an output that the unpowered
* sequencer leaves floating, so no gate input sees a middle level. All
* thirteen are the same, so the QCODE bits keep their edges matched.

xqonn       qon      ens    qon_in     vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ 1.5 kohm with the PMOS, 20 ps into the qdac's first stage
xqonp       qon      ensb   qon_in     vddd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ off in power-down with both sides low
xqonhold    qon      ensb   vss        vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ holds the output low while ENS is low

xqcode4n    qcode4   ens    qcode4_in  vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xqcode4p    qcode4   ensb   qcode4_in  vddd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xqcode4hold qcode4   ensb   vss        vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

xqcode3n    qcode3   ens    qcode3_in  vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xqcode3p    qcode3   ensb   qcode3_in  vddd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xqcode3hold qcode3   ensb   vss        vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

xqcode2n    qcode2   ens    qcode2_in  vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xqcode2p    qcode2   ensb   qcode2_in  vddd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xqcode2hold qcode2   ensb   vss        vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

xqcode1n    qcode1   ens    qcode1_in  vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xqcode1p    qcode1   ensb   qcode1_in  vddd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xqcode1hold qcode1   ensb   vss        vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

xqcode0n    qcode0   ens    qcode0_in  vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xqcode0p    qcode0   ensb   qcode0_in  vddd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xqcode0hold qcode0   ensb   vss        vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

xbank4n     bank4    ens    bank4_in   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xbank4p     bank4    ensb   bank4_in   vddd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xbank4hold  bank4    ensb   vss        vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

xbank3n     bank3    ens    bank3_in   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xbank3p     bank3    ensb   bank3_in   vddd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xbank3hold  bank3    ensb   vss        vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

xbank2n     bank2    ens    bank2_in   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xbank2p     bank2    ensb   bank2_in   vddd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xbank2hold  bank2    ensb   vss        vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

xbank1n     bank1    ens    bank1_in   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xbank1p     bank1    ensb   bank1_in   vddd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xbank1hold  bank1    ensb   vss        vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

xbank0n     bank0    ens    bank0_in   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xbank0p     bank0    ensb   bank0_in   vddd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xbank0hold  bank0    ensb   vss        vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

xmoden      mode     ens    mode_in    vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ NB mode in power-down, as the RTL resets it
xmodep      mode     ensb   mode_in    vddd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xmodehold   mode     ensb   vss        vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

xreadyn     ready    ens    ready_in   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xreadyp     ready    ensb   ready_in   vddd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xreadyhold  ready    ensb   vss        vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
.ends seqpower
