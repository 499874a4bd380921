* Charge pump

.subckt charge_pump up dn trim0 trim1 trim2 trim3 trim4 ibias pump vdd vss

* reference diode, two units
xmref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=5 nf=2 ad=1.45 as=1.45 pd=5.58 ps=5.58  $ two units, so I_unit is half the bias sink current
xcbp ibias vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ 0.45 pF holds vbp against kicks from the leg drains

* trim decode
xmti0_p trim_n0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, minimum
xmti0_n trim_n0 trim0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
xmti1_p trim_n1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, minimum
xmti1_n trim_n1 trim1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
xmti2_p trim_n2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, minimum
xmti2_n trim_n2 trim2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
xmti3_p trim_n3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, minimum
xmti3_n trim_n3 trim3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
xmti4_p trim_n4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, minimum
xmti4_n trim_n4 trim4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum

* up source legs, binary
xmup0 cu gp0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ unit of 2.8 uA at tt and 27 C, saturated down to 0.3 V
xmup1 cu gp1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=5 nf=2 ad=1.45 as=1.45 pd=5.58 ps=5.58  $ 2 units
xmup2 cu gp2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=10 nf=4 ad=2.9 as=2.9 pd=11.16 ps=11.16  $ 4 units
xmup3 cu gp3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=20 nf=8 ad=5.8 as=5.8 pd=22.32 ps=22.32  $ 8 units
xmup4 cu gp4 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=16 ad=11.6 as=11.6 pd=44.64 ps=44.64  $ 16 units

* up leg gates
xmgp0_n gp0 trim0 ibias vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static gate switch, minimum
xmgp0_p gp0 trim_n0 ibias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static gate switch, minimum
xmgp0_off gp0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks the leg off, minimum
xmgp1_n gp1 trim1 ibias vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static gate switch, minimum
xmgp1_p gp1 trim_n1 ibias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static gate switch, minimum
xmgp1_off gp1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks the leg off, minimum
xmgp2_n gp2 trim2 ibias vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static gate switch, minimum
xmgp2_p gp2 trim_n2 ibias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static gate switch, minimum
xmgp2_off gp2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks the leg off, minimum
xmgp3_n gp3 trim3 ibias vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static gate switch, minimum
xmgp3_p gp3 trim_n3 ibias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static gate switch, minimum
xmgp3_off gp3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks the leg off, minimum
xmgp4_n gp4 trim4 ibias vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static gate switch, minimum
xmgp4_p gp4 trim_n4 ibias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static gate switch, minimum
xmgp4_off gp4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks the leg off, minimum

* down source legs, binary
xmdn0 cd gn0 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit of 2.8 uA at tt and 27 C, saturated down to 0.3 V
xmdn1 cd gn1 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=2 ad=0.58 as=0.58 pd=2.58 ps=2.58  $ 2 units
xmdn2 cd gn2 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=4 ad=1.16 as=1.16 pd=5.16 ps=5.16  $ 4 units
xmdn3 cd gn3 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=8 ad=2.32 as=2.32 pd=10.32 ps=10.32  $ 8 units
xmdn4 cd gn4 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=16 nf=16 ad=4.64 as=4.64 pd=20.64 ps=20.64  $ 16 units

* down leg gates
xmgn0_n gn0 trim0 vbn vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static gate switch, minimum
xmgn0_p gn0 trim_n0 vbn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static gate switch, minimum
xmgn0_off gn0 trim_n0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks the leg off, minimum
xmgn1_n gn1 trim1 vbn vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static gate switch, minimum
xmgn1_p gn1 trim_n1 vbn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static gate switch, minimum
xmgn1_off gn1 trim_n1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks the leg off, minimum
xmgn2_n gn2 trim2 vbn vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static gate switch, minimum
xmgn2_p gn2 trim_n2 vbn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static gate switch, minimum
xmgn2_off gn2 trim_n2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks the leg off, minimum
xmgn3_n gn3 trim3 vbn vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static gate switch, minimum
xmgn3_p gn3 trim_n3 vbn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static gate switch, minimum
xmgn3_off gn3 trim_n3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks the leg off, minimum
xmgn4_n gn4 trim4 vbn vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static gate switch, minimum
xmgn4_p gn4 trim_n4 vbn vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static gate switch, minimum
xmgn4_off gn4 trim_n4 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ parks the leg off, minimum

* steering drive
xmupi_p up_i up vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ light load on the detector output
xmupi_n up_i up vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ light load on the detector output
xmupb_p up_b up_i vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ drives one final inverter
xmupb_n up_b up_i vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives one final inverter
xmupg_n up_g vdd up_i vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ pass gate matches the inverter delay
xmupg_p up_g vss up_i vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ pass gate matches the inverter delay
xmupt_p up_t up_g vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives an NMOS and a PMOS switch gate
xmupt_n up_t up_g vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives an NMOS and a PMOS switch gate
xmupc_p up_c up_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives an NMOS and a PMOS switch gate
xmupc_n up_c up_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives an NMOS and a PMOS switch gate
xmdni_p dn_i dn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.52 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ light load on the detector output
xmdni_n dn_i dn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ light load on the detector output
xmdnb_p dn_b dn_i vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ drives one final inverter
xmdnb_n dn_b dn_i vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives one final inverter
xmdng_n dn_g vdd dn_i vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ pass gate matches the inverter delay
xmdng_p dn_g vss dn_i vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ pass gate matches the inverter delay
xmdnt_p dn_t dn_g vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives an NMOS and a PMOS switch gate
xmdnt_n dn_t dn_g vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives an NMOS and a PMOS switch gate
xmdnc_p dn_c dn_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives an NMOS and a PMOS switch gate
xmdnc_n dn_c dn_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives an NMOS and a PMOS switch gate

* steering switches
xmsup_pump_n pump up_t cu vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ narrow, so the channel charge stays small against 12 uA at code 8 and ss
xmsup_pump_p pump up_c cu vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as narrow as the mismatch at code 31 and 1.25 V allows, since its channel charge sets the code 8 figure at the top of the window
xmsup_dum_n dummy up_c cu vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as the pump side, so the source sees no step
xmsup_dum_p dummy up_t cu vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as the pump side, so the source sees no step
xmsdn_pump_n pump dn_t cd vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ narrow, so the channel charge stays small against 12 uA at code 8 and ss
xmsdn_pump_p pump dn_c cd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as the up side
xmsdn_dum_n dummy dn_c cd vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as the pump side, so the source sees no step
xmsdn_dum_p dummy dn_t cd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as the pump side, so the source sees no step
xccd cd vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5  $ 25 fF, balances the up and down switch charge, and 50 fF slowed cd past the mismatch window
xcdum dummy vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ 4.0 pF, dominant pole of the replica loop

* The replica amplifier compares the dummy node with the pump node and trims vbn,
* so the down current equals the up current wherever the pump node sits in the window.

* down bias diode
xmfeed vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=5 nf=2 ad=1.45 as=1.45 pd=5.58 ps=5.58  $ two units of current
xmdio vbn vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=2 ad=0.58 as=0.58 pd=2.58 ps=2.58  $ two units, vbn near the legs' operating point

* replica amplifier bias
xmnbp nb ibias vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ one unit for the tail bias
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit, mirrors to the n tail
xmcpn vcp nb vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit through the cascode diode
xmcpb vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 l=1.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak diode, cascode gates about 1.3 V below vdd

* replica amplifier, p pair
xmtp tp ibias vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=10 nf=4 ad=2.9 as=2.9 pd=11.16 ps=11.16  $ four units of tail
xmpa b1 dummy tp tp sky130_fd_pr__pfet_01v8 l=0.5 w=20 nf=4 ad=5.8 as=5.8 pd=21.16 ps=21.16  $ wide for weak inversion, own well lowers the threshold
xmpb vbn pump_sense tp tp sky130_fd_pr__pfet_01v8 l=0.5 w=20 nf=4 ad=5.8 as=5.8 pd=21.16 ps=21.16  $ wide for weak inversion, own well lowers the threshold

* replica amplifier, n pair
xmtn tn nb vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=4 ad=1.16 as=1.16 pd=5.16 ps=5.16  $ four units of tail
xmna f1 dummy tn vss sky130_fd_pr__nfet_01v8 l=0.5 w=10 nf=2 ad=2.9 as=2.9 pd=10.58 ps=10.58  $ wide for weak inversion, covers the upper window
xmnb2 f2 pump_sense tn vss sky130_fd_pr__nfet_01v8 l=0.5 w=10 nf=2 ad=2.9 as=2.9 pd=10.58 ps=10.58  $ wide for weak inversion, covers the upper window

* window detector
* The replica amplifier follows the pump node only inside the window. Outside it
* the amplifier holds the dummy at the window middle, where hold brings the pump
* node back, so vbn does not wind up while the node sits at a rail.
xrw0 vdd wh vss sky130_fd_pr__res_high_po w=0.35 l=10.825  $ taps at 0.22, 0.47 and 0.78 of vdd, 40 uA, because at 10 uA the middle tap left the amplifier input 0.3 V off for over 5 ns at ss
xrw1 wh wm vss sky130_fd_pr__res_high_po w=0.35 l=15.175  $ see xrw0
xrw2 wm wl vss sky130_fd_pr__res_high_po w=0.35 l=12.4  $ see xrw0
xrw3 wl vss vss sky130_fd_pr__res_high_po w=0.35 l=10.825  $ high_po, because short xhigh_po segments overflowed their model in some operating points

* low comparator, p pair
xmlt lt ibias vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=5 nf=2 ad=1.45 as=1.45 pd=5.58 ps=5.58  $ two units of tail
xmla lo_raw pump lt vdd sky130_fd_pr__pfet_01v8 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input pair, works near the low rail
xmlb lo_m wl lt vdd sky130_fd_pr__pfet_01v8 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ input pair, works near the low rail
xmlm lo_m lo_m vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=2 ad=0.58 as=0.58 pd=2.58 ps=2.58  $ mirror load
xmlo lo_raw lo_m vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=2 ad=0.58 as=0.58 pd=2.58 ps=2.58  $ mirror load, lo_raw rises below the low tap

* high comparator, n pair
xmht ht nb vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=2 ad=0.58 as=0.58 pd=2.58 ps=2.58  $ two units of tail
xmha hi_raw pump ht vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input pair, works near the high rail
xmhb hi_m wh ht vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input pair, works near the high rail
xmhm hi_m hi_m vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=5 nf=2 ad=1.45 as=1.45 pd=5.58 ps=5.58  $ mirror load
xmho hi_raw hi_m vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=5 nf=2 ad=1.45 as=1.45 pd=5.58 ps=5.58  $ mirror load, hi_raw falls above the high tap

* window flag
xmlon_p lo_n lo_raw vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum
xmlon_n lo_n lo_raw vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xmhi_p hi hi_raw vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum
xmhi_n hi hi_raw vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xmhin_p hi_n hi vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum
xmhin_n hi_n hi vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xmout_pa outside lo_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ nand, minimum
xmout_pb outside hi_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ nand, minimum
xmout_na outside lo_n out_m vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ nand, series pair
xmout_nb out_m hi_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ nand, series pair
xmin_p inside outside vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum
xmin_n inside outside vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* replica input select
xmsel_pn pump_sense inside pump vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes the pump node inside the window
xmsel_pp pump_sense outside pump vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ passes the pump node inside the window
xmsel_dn pump_sense outside wm vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes the middle tap outside it
xmsel_dp pump_sense inside wm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ passes the middle tap outside it

* folded cascode and summing mirror
xmf1 f1 ibias vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=12.5 nf=5 ad=3.625 as=3.625 pd=16.74 ps=16.74  $ five units, above the n pair's four
xmf2 f2 ibias vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=12.5 nf=5 ad=3.625 as=3.625 pd=16.74 ps=16.74  $ five units, above the n pair's four
xmc1 b1 vcp f1 vdd sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=2.32 as=2.32 pd=8.58 ps=8.58  $ folds the n pair's current
xmc2 vbn vcp f2 vdd sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=2.32 as=2.32 pd=8.58 ps=8.58  $ folds the n pair's current
xmb1 b1 b1 vss vss sky130_fd_pr__nfet_01v8 l=1 w=6 nf=3 ad=1.74 as=1.74 pd=8.32 ps=8.32  $ sums both pairs into vbn, long against offset
xmb2 vbn b1 vss vss sky130_fd_pr__nfet_01v8 l=1 w=6 nf=3 ad=1.74 as=1.74 pd=8.32 ps=8.32  $ sums both pairs into vbn, long against offset

* wire load estimate
cw_cu cu vss 6f  $ wire load estimate
cw_cd cd vss 6f  $ wire load estimate
cw_dummy dummy vss 8f  $ wire load estimate
cw_vbn vbn vss 10f  $ wire load estimate
cw_pump_sense pump_sense vss 6f  $ wire load estimate
cw_wm wm vss 3f  $ wire load estimate
cw_inside inside vss 3f  $ wire load estimate
cw_outside outside vss 3f  $ wire load estimate
cw_ibias ibias vss 10f  $ wire load estimate
.ends
