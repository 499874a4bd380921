* Sample-reset loop filter

* loop_en is not connected. SHARE runs on every reference edge, because the
* detector is held reset while loop_en is low and only a calibration pulse can
* then put charge on Cp.
.subckt loop_filter ref up dn loop_en hold empty vcal_mid pump ctrl vdd vss

* pump and control capacitors
xcp pump vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF, sets the share ratio with Cc
xcc ctrl vss sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ 0.6 pF, sets the loop gain with the pump current
cw_pump pump vss 4f $ wire load estimate
cw_ctrl ctrl vss 6f $ wire load estimate

* share switch
* Every switch and dummy sits in wells tied to pump (nfet p-well in deep
* n-well, pfet n-well), so the switches have no body effect. With bulks at
* vss and vdd the pair barely conducts near 0.95 V at ss and -40 C. The ctrl
* dummies share the pump wells because a switch's well charge goes to pump
* as it opens, and so must the charge its dummies take. Note that a large
* pump step forward-biases the ctrl-side junctions in these wells, which then
* leak pump toward ctrl until SHARE.
xmn_share pump share ctrl pump sky130_fd_pr__nfet_01v8 l=0.15 w=18 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 $ about 1 mS at the weakest point of the window, ss and -40 C
xmp_share pump share_n ctrl pump sky130_fd_pr__pfet_01v8 l=0.15 w=36 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06 $ twice the nfet for the upper half of the window
xmn_share_dummy_pump pump share_n pump pump sky130_fd_pr__nfet_01v8 l=0.15 w=9 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ half the share nfet
xmp_share_dummy_pump pump share pump pump sky130_fd_pr__pfet_01v8 l=0.15 w=18 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 $ half the share pfet
xmn_share_dummy_ctrl ctrl share_n ctrl pump sky130_fd_pr__nfet_01v8 l=0.15 w=9 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ half the share nfet
xmp_share_dummy_ctrl ctrl share ctrl pump sky130_fd_pr__pfet_01v8 l=0.15 w=18 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 $ half the share pfet

* well junctions
xd_pwell pump vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=85e-12 perim=40e-6 $ p-well of every switch and dummy nfet, in deep n-well
xd_nwell vss pump sky130_fd_pr__model__parasitic__diode_pw2dn area=125e-12 perim=50e-6 $ n-well of every switch and dummy pfet to substrate, the kit's well junction model

* fine switch
* The fine switch opens about 0.6 ns after the share switch. Until then it
* evens out whatever the share switch and its dummies left on the two sides,
* so only the fine switch's own small charge reaches ctrl unevenly.
xmn_fine pump fine ctrl pump sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under a quarter of the share nfet, evens out the sides in the lag
xmp_fine pump fine_n ctrl pump sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ under a quarter of the share pfet, evens out the sides in the lag

* fine switch dummies
* These turn on about 0.3 ns after the fine switch is off, so each takes its
* charge from its own capacitor only. With the wells on pump the opening
* charge does not split evenly, so the pump pfet and the ctrl dummies are sized
* by simulation to centre the injected charge over the window and the corners.
xmn_fine_dummy_pump pump dummy_on pump pump sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the fine nfet
xmp_fine_dummy_pump pump dummy_on_n pump pump sky130_fd_pr__pfet_01v8 l=0.15 w=4.27 ad=1.2383 as=1.2383 pd=9.12 ps=9.12 $ trimmed with the ctrl dummies, see above
xmn_fine_dummy_ctrl ctrl dummy_on ctrl pump sky130_fd_pr__nfet_01v8 l=0.15 w=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ trimmed, see above
xmp_fine_dummy_ctrl ctrl dummy_on_n ctrl pump sky130_fd_pr__pfet_01v8 l=0.15 w=4.1 ad=1.189 as=1.189 pd=8.78 ps=8.78 $ trimmed, see above

* hold switch
* Both devices sit in wells tied to vcal_mid. With bulks at vss and vdd the pair
* was all but off at 0.85 V at ss and -40 C.
xmn_hold ctrl hold vcal_mid vcal_mid sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ p-well in its own deep n-well, conducts at mid-window at every corner
xmp_hold ctrl hold_n vcal_mid vcal_mid sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice the nfet, helps above mid-window
xd_hold_pwell vcal_mid vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=14e-12 perim=15e-6 $ p-well of the hold nfet, in deep n-well
xd_hold_nwell vss vcal_mid sky130_fd_pr__model__parasitic__diode_pw2dn area=18e-12 perim=17e-6 $ n-well of the hold pfet to substrate, the kit's well junction model

* reference delay
xmn_ref ref_n ref vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance well under R1
xmp_ref ref_n ref vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance well under R1
xr1 ref_n open_ramp vss sky130_fd_pr__res_xhigh_po w=0.69 l=7.3 $ about 24 kohm, with C1 most of the 1.4 ns
xmn_c1 vss open_ramp vss vss sky130_fd_pr__nfet_01v8 l=2.9 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitor, spreads less over the corners than a MIM, so the delay stays inside 1 to 2 ns
xmn_open open open_ramp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small crowbar on the slow ramp
xmp_open open open_ramp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, small crowbar on the slow ramp

* window length delay
xmn_open_n open_n open vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance well under R2
xmp_open_n open_n open vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance well under R2
xr2 open_n close_ramp vss sky130_fd_pr__res_xhigh_po w=0.69 l=6 $ about 20 kohm, with C2 most of the 1.1 ns window
xc2 close_ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, same dielectric as Cp and Cc
xmn_close close close_ramp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small crowbar on the slow ramp
xmp_close close close_ramp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, small crowbar on the slow ramp
xmn_close_n close_n close vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate load
xmp_close_n close_n close vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, one gate load

* quiet detect, up, dn and restore all low
* A restore counts as pump activity, so a reference edge that comes late after
* an empty window opens no SHARE until Cp is restored and settled.
xmn_quiet_up quiet up vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the detector outputs
xmn_quiet_dn quiet dn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the detector outputs
xmn_quiet_restore quiet restore vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow signal
xmp_quiet_up quiet_mid up vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ stacked three, quick release after the pulses, keeps the SHARE width at ff, 105 C and 1.71 V
xmp_quiet_dn quiet_low dn quiet_mid vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ stacked three, quick release after the pulses, keeps the SHARE width at ff, 105 C and 1.71 V
xmp_quiet_restore quiet restore quiet_low vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ stacked three, quick release after the pulses, keeps the SHARE width at ff, 105 C and 1.71 V

* quiet delay, at least 200 ps before SHARE may close
xmn_quiet_n quiet_n quiet vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance well under R3
xmp_quiet_n quiet_n quiet vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance well under R3
xr3 quiet_n quiet_ramp vss sky130_fd_pr__res_xhigh_po w=0.69 l=1 $ about 3.5 kohm, with C3 part of the quiet delay
xc3 quiet_ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, same dielectric as Cp and Cc
xmn_settled settled quiet_ramp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast edge into the window gate
xmp_settled settled quiet_ramp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast edge into the window gate

* window gate, open and not close and quiet and settled
xmn_gate_open window_n open gate_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four in series
xmn_gate_close gate_1 close_n gate_2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four in series
xmn_gate_quiet gate_2 quiet gate_3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four in series
xmn_gate_settled gate_3 settled vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four in series
xmp_gate_open window_n open vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single pull-up, 8 um of gate below
xmp_gate_close window_n close_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single pull-up, 8 um of gate below
xmp_gate_quiet window_n quiet vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single pull-up, 8 um of gate below
xmp_gate_settled window_n settled vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single pull-up, 8 um of gate below

* hold forces the share switch on
xmn_hold_n hold_n hold vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static signal
xmp_hold_n hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static signal
xmn_drive_window drive window_n drive_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series
xmn_drive_hold drive_1 hold_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series
xmp_drive_window drive window_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives both phases and the fine lag
xmp_drive_hold drive hold_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives both phases and the fine lag

* share phase, two inverters
xmn_drive_n drive_n drive vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ predriver, fan-out of two
xmp_drive_n drive_n drive vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ predriver, fan-out of two
xmn_share_drv share drive_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ scaled with the switch and dummy gates, about 80 fF
xmp_share_drv share drive_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ scaled with the switch and dummy gates, about 80 fF

* share_n phase, pass gate and one inverter
xmn_drive_pass drive vdd drive_d vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.9 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ delay of the predriver
xmp_drive_pass drive vss drive_d vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.8 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ delay of the predriver
xmn_share_n_drv share_n drive_d vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ same load as share
xmp_share_n_drv share_n drive_d vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ same load as share
cw_share share vss 3f $ wire load estimate
cw_share_n share_n vss 3f $ wire load estimate

* fine phases, closing with share and opening later
* R4 and R5 are high_po, whose body is a plain resistor. The kit's xhigh_po body
* has a voltage coefficient that turns its resistance negative above about 150 V
* across it, and the operating point of the detector and pump run settled there,
* with lag_ramp at -1e9 V, so the fine switch opened with the share switch.
xmn_lag_in lag_in drive_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance well under R4
xmp_lag_in lag_in drive_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance well under R4
xr4 lag_in lag_ramp vss sky130_fd_pr__res_high_po w=0.35 l=55 $ about 50 kohm, with C4 about 0.5 ns of fine switch lag; high_po, see the note above
xc4 lag_ramp vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2 $ 11 fF
xmn_lag lag lag_ramp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small crowbar on the slow ramp
xmp_lag lag lag_ramp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, small crowbar on the slow ramp
xmn_fine_drive fine drive_n fine_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xmn_fine_lag fine_1 lag vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xmp_fine_drive fine drive_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um of nfet gate and one inverter
xmp_fine_lag fine lag vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um of nfet gate and one inverter
xmn_fine_n_drv fine_n fine vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 um of pfet gate
xmp_fine_n_drv fine_n fine vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 um of pfet gate

* fine dummy phases, off with fine closing and on later
xmn_lag2_in lag2_in fine_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance well under R5
xmp_lag2_in lag2_in fine_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance well under R5
xr5 lag2_in lag2_ramp vss sky130_fd_pr__res_high_po w=0.35 l=8.5 $ about 8 kohm, with C5 the dummy lag; high_po, see the note above
xc5 lag2_ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF
xmn_lag2 lag2 lag2_ramp vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small crowbar on the slow ramp
xmp_lag2 lag2 lag2_ramp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, small crowbar on the slow ramp
xmn_dummy_fine dummy_on_n fine_n dummy_1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xmn_dummy_lag dummy_1 lag2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xmp_dummy_fine dummy_on_n fine_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 um of pfet dummy gate
xmp_dummy_lag dummy_on_n lag2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 um of pfet dummy gate
xmn_dummy_drv dummy_on dummy_on_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 um of nfet dummy gate
xmp_dummy_drv dummy_on dummy_on_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um of nfet dummy gate

* restore timer, about 5.5 ns from the start of empty
xmn_stretch stretch empty vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ empties C6 fully inside the shortest empty pulse, so every restore starts alike
xr6 vdd stretch vss sky130_fd_pr__res_xhigh_po w=0.69 l=41 $ about 130 kohm, with C6 the restore time
xmn_c6 vss stretch vss vss sky130_fd_pr__nfet_01v8 l=3 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gate capacitor, spreads less over the corners than a MIM, so the restore stays inside 4 to 8 ns
xmn_stretch_n stretch_n stretch vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small crowbar on the slow ramp
xmp_stretch_n stretch_n stretch vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, small crowbar on the slow ramp

* restore phases, sharp edges one inverter apart
xmn_restore_n restore_n stretch_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the ramp, drives one inverter and the switch pfet
xmp_restore_n restore_n stretch_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharpens the ramp, drives one inverter and the switch pfet
xmn_restore_drv restore restore_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the switch nfet and the quiet gate
xmp_restore_drv restore restore_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch nfet and the quiet gate

* restore buffer bias
xr7 vdd buffer_bias vss sky130_fd_pr__res_xhigh_po w=0.69 l=70 $ about 230 kohm, 5 uA reference
xmn_buffer_bias buffer_bias buffer_bias vss vss sky130_fd_pr__nfet_01v8 l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
xmn_buffer_pbias buffer_pbias buffer_bias vss vss sky130_fd_pr__nfet_01v8 l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit into the pfet diode
xmp_buffer_pbias buffer_pbias buffer_pbias vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ a fifteenth of a current source
xmn_buffer_cbias buffer_casp buffer_bias vss vss sky130_fd_pr__nfet_01v8 l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit into the cascode diode
xmp_buffer_cbias buffer_casp buffer_casp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, folding nodes a source's saturation below vdd

* restore buffer
* A folded cascode follower with a native input pair, because the kit's pfet
* threshold of about 1 V leaves no p pair that works in the middle of the
* window at 1.71 V. The buffer stays on, so its input pair never swings and
* ctrl sees only the bootstrapped gates.
xmn_buffer_tail buffer_tail buffer_bias vss vss sky130_fd_pr__nfet_01v8 l=1 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ twelve units, 60 uA, sets the gm that settles Cp
xmn_buffer_in buffer_fold1 ctrl buffer_tail vss sky130_fd_pr__nfet_03v3_nvt l=0.5 w=48 nf=12 ad=6.96 as=7.54 pd=51.48 ps=55.77 $ native, works down to the window's low end and leaves the folding nodes headroom at its top
xmn_buffer_fb buffer_fold2 copy buffer_tail vss sky130_fd_pr__nfet_03v3_nvt l=0.5 w=48 nf=12 ad=6.96 as=7.54 pd=51.48 ps=55.77 $ matches the input device
xmp_buffer_src1 buffer_fold1 buffer_pbias vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=120 nf=24 ad=17.4 as=18.125 pd=130.74 ps=136.19 $ fifteen times the diode, 75 uA, with a low saturation voltage for headroom at the window's top
xmp_buffer_src2 buffer_fold2 buffer_pbias vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=120 nf=24 ad=17.4 as=18.125 pd=130.74 ps=136.19 $ fifteen times the diode, 75 uA, with a low saturation voltage for headroom at the window's top
xmp_buffer_casc1 buffer_mirror buffer_casp buffer_fold1 vdd sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=8 ad=5.8 as=6.525 pd=43.66 ps=49.12 $ low saturation voltage for the window's top
xmp_buffer_casc2 copy buffer_casp buffer_fold2 vdd sky130_fd_pr__pfet_01v8 l=0.5 w=40 nf=8 ad=5.8 as=6.525 pd=43.66 ps=49.12 $ low saturation voltage for the window's top
xmn_buffer_mirror_d buffer_mirror buffer_mirror vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ sets the gain and the offset, short enough for its pole to sit above the settling
xmn_buffer_mirror copy buffer_mirror vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ sets the gain and the offset, short enough for its pole to sit above the settling
xc_copy copy vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF keeps the unloaded follower below the mirror pole
cw_copy copy vss 3f $ wire load estimate

* restore switch
* Both devices sit in wells tied to copy, so the gate-to-well charge that each
* couples as it opens goes to the driven side. In wells tied to the pump node
* the two couplings cancel at one level only.
xmn_restore pump restore copy copy sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ p-well in its own deep n-well, no body effect
xmp_restore pump restore_n copy copy sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ twice the nfet for the window's top, where the nfet is off
xd_copy_pwell copy vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=12e-12 perim=14e-6 $ p-well of the restore nfet, in deep n-well
xd_copy_nwell vss copy sky130_fd_pr__model__parasitic__diode_pw2dn area=16e-12 perim=16e-6 $ n-well of the restore pfet to substrate, the kit's well junction model

.ends loop_filter
