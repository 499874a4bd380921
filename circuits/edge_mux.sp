* capstrobe edge multiplexer

.subckt edge_mux fb arm ref x0 sel refp_n vdd vss

* output stage x0 = !((fb + sel) & refp_n)
* refp_n pulls up through a stack gated by hold_n, which is low all through the window, so
* the injected edge and the ring's own edge rise through matched two-high stacks.
xph stackr hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail side, static in the window
xpr x0 refp_n stackr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ injected edge, mirrors the fb stack
xps stack sel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rail side, static during free run
xpf x0 fb stack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ring edge, next to the output for speed
xnf x0 fb tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ring falling edge, low vt for speed
xns x0 sel tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as fb, so both inputs see the same pull-down
xnr tail refp_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ in series with fb, sized up to keep the fall fast

* reference gate refp_n = !(ref & sel)
* The gate is level-sensitive, so a reference that is already high when the window opens
* pulls refp_n low at once.
xgp1 refp_n ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release only, not timing critical
xgp2 refp_n sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release only, not timing critical
xgn1 refp_n ref gate vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ weak on purpose, gives refp_n the fall time of fb at 800 MHz
xgn2 gate sel vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ static in the window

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
xlp1 sel set_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sel fans out to six gates
xlp2 sel hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sel fans out to six gates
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

* release delay, RC ramp sensed by an inverter
* The ramp capacitor is an nfet gate because its capacitance barely moves over the corners,
* where a MIM capacitor tracks the resistor's corner and widens the spread.
xdp charge start_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on-resistance small against the resistor
xdr charge ramp vss sky130_fd_pr__res_xhigh_po_0p35 l=6 $ sets the release delay with the capacitor
xdc vss ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitance, flat over the corners unlike the MIM
xdn ramp start_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ empties the ramp quickly between windows
xqp release_n ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold near mid-rail
xqn release_n ramp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ threshold near mid-rail

* wire load estimate: output, window and internal nets
cw_x0 x0 vss 3f
cw_sel sel vss 3f
cw_refp refp_n vss 2f
cw_fbn fb_n vss 1f
cw_hold hold_n vss 1f
cw_ramp ramp vss 1f
.ends
