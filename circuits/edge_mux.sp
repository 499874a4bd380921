* capstrobe edge multiplexer

.subckt edge_mux fb arm ref x0 sel refp_n vdd vss ctrl band0 band1 band2 band3

* output stage x0 = !((fb + sel) & refp_n)
* Built as two matched inverting branches, fb enabled in free run (sel low, sel_n high)
* and refp_n enabled in the window (sel high, sel_n low). The enable devices sit next to
* x0 and the switching devices at the rails, so the disabled branch hides its input from
* x0. The injected edge and the ring's own edge then see the same load whatever fb does in
* the window. This equals the NAND form in every state the latch reaches, because refp_n
* is high while sel is low.
xps x0 sel stack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ free-run enable
xpf stack fb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ring edge
xnh x0 sel_n tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ free-run enable
xnf tail fb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ring falling edge, low vt for speed
xph x0 sel_n stackr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ window enable
xpr stackr refp_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ injected edge, same as the fb branch
xns x0 sel tailr vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ window enable
xnr tailr refp_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the fb branch

* window enable sel_n
* The refp_n branch is enabled from sel_n, which follows sel one gate late, so the two
* branches overlap when the window closes. hold_n is not used because it rises before sel
* falls, which would leave x0 floating while an injected edge is still rising.
xep sel_n sel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both enable gates
xen sel_n sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives both enable gates

* reference gate refp_n = !(ref & sel)
* refp_n falls through a copy of the last delay stage's switch and starved pull-down, with
* the same band bank and gate load, so it has the shape of the fb fall at any band, ctrl and
* corner. The switch is driven from ref_win to keep the starve node discharged between
* windows, as it is in the stage. The gate is level-sensitive, so a reference that is
* already high when the window opens pulls refp_n low at once.
xwp1 win_n ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xwp2 win_n sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xwn1 win_n ref winm vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two-high stack
xwn2 winm sel vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two-high stack
xvp ref_win win_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ weak, gives ref_win the rise time of a stage output
xvn ref_win win_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ releases refp_n when the window closes
xgp refp_n ref_win vdd vdd sky130_fd_pr__pfet_01v8 w=8.64 l=0.15 ad=2.51 as=2.51 pd=17.9 ps=17.9 $ same drain as the stage pmos switch, unstarved
xgn refp_n ref_win starve vss sky130_fd_pr__nfet_01v8_lvt w=4.32 l=0.15 ad=1.25 as=1.25 pd=9.22 ps=9.22 $ same as the stage switch
xgs starve ctrl starve_s vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.3 ad=13.9 as=13.9 pd=96.6 ps=96.6 $ same as the stage starve device
xgr starve_s vss vss sky130_fd_pr__res_high_po_0p69 l=3.3 $ same as the stage degeneration
xgf starve vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.32 l=0.3 ad=0.383 as=0.383 pd=3.22 ps=3.22 $ same as the stage fixed leg
xgb refp_n band0 band1 band2 band3 vss band_bank

* dummy load on refp_n, copies the fb_n and set gates on fb
xgdp refp_dummy refp_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ fb_n and set pmos gates
xgdn refp_dummy refp_n vss vss sky130_fd_pr__nfet_01v8 w=1.49 l=0.15 ad=0.43 as=0.43 pd=3.56 ps=3.56 $ fb_n and set nmos gates

* fb inverted
xip fb_n fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ small load on the ring node
xin fb_n fb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ small load on the ring node

* set term set_n = !(arm & fb)
xsp1 set_n arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xsp2 set_n fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xsn1 set_n fb setm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack
xsn2 setm arm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack

* reset term reset_n = !(x0 & fb_n)
xrp1 reset_n x0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xrp2 reset_n fb_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xrn1 reset_n x0 resm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack
xrn2 resm fb_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack

* window latch sel = !(set_n & hold_n), hold_n = !(sel & reset_n & release_n)
xlp1 sel set_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sel fans out to ten gates
xlp2 sel hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sel fans out to ten gates
xln1 sel set_n selm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast window close
xln2 selm hold_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast window close
xhp1 hold_n sel vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives the wide latch nfet
xhp2 hold_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives the wide latch nfet
xhp3 hold_n release_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives the wide latch nfet
xhn1 hold_n sel holdm1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three-high stack
xhn2 holdm1 reset_n holdm2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three-high stack
xhn3 holdm2 release_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three-high stack

* release timer start_n = !(sel & (fb_n + x0))
* The timer also runs while x0 is high with fb high. An early reference can leave an
* injected low pulse too short to cross the ring, and then fb never falls to close the window.
xtp1 start_n sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xtp2 startp fb_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two-high stack
xtp3 start_n x0 startp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two-high stack
xtn1 start_n sel startm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack
xtn2 startm fb_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
xtn3 startm x0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic

* release delay, RC ramp sensed near the nfet threshold
* The ramp is sensed by an inverter with a weak pmos, so it trips a little above the nfet
* threshold. That threshold is lowest at the hot slow corner and highest at the cold fast
* one, which offsets part of the resistor's corner spread. The kit's poly resistor models
* carry no useful temperature coefficient, so none is relied on.
xdp charge start_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on-resistance small against the resistor
xdr charge ramp vss sky130_fd_pr__res_xhigh_po_0p35 l=5.2 $ sets the release delay with the capacitor
xdc vdd ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitance, inverted and flat while the ramp is low
xdn ramp start_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ empties the ramp quickly between windows
xqp release_n ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, puts the trip point near the nfet threshold
xqn release_n ramp vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.26 ps=3.26 $ strong against the pmos

* wire load estimate: output, window and internal nets
* refp_n runs beside fb to the detector, so it carries the same estimate as fb in the ring.
cw_x0 x0 vss 3f
cw_sel sel vss 3f
cw_refp refp_n vss 10f
cw_starve starve vss 1f
cw_fbn fb_n vss 1f
cw_hold hold_n vss 1f
cw_seln sel_n vss 1f
cw_ramp ramp vss 1f
.ends
