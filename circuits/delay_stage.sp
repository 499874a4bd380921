* capstrobe ring delay stage

.subckt delay_stage in out ctrl pbias vdd vss

* starved pull-up
xps np pbias vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.3 ad=7.54 as=7.54 pd=52.6 ps=52.6 $ 16 times a mirror leg, twice min length for flicker noise
xpf np vss vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.3 ad=2.19 as=2.19 pd=15.7 ps=15.7 $ fixed leg, matches the nmos fixed leg current
xpi out in np vdd sky130_fd_pr__pfet_01v8 w=8.64 l=0.15 ad=2.51 as=2.51 pd=17.9 ps=17.9 $ switch, minimum length for speed

* starved pull-down
xni out in nn vss sky130_fd_pr__nfet_01v8_lvt w=4.32 l=0.15 ad=1.25 as=1.25 pd=9.22 ps=9.22 $ switch, half the pmos switch for equal edges
xns nn ctrl ns vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.3 ad=13.9 as=13.9 pd=96.6 ps=96.6 $ wide so it conducts at the window low end, twice min length for flicker noise
xrs ns vss vss sky130_fd_pr__res_high_po_0p69 l=3.3 $ degeneration, keeps the starve current close to linear in ctrl
xnf nn vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.32 l=0.3 ad=0.383 as=0.383 pd=3.22 ps=3.22 $ fixed leg, carries the stage current at the window low end

* pbias mirror leg
* The mirror that sets pbias from ctrl is split into one leg a stage. Its nmos must be
* the same low-vt device as the starve device to track it, and low-vt devices are kept
* to the delay stages and the edge mux.
xmn pbias ctrl ms vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1/16 of the starve device
xrm ms vss vss sky130_fd_pr__res_high_po_0p69 l=52.8 $ 16 times the degeneration, same source voltage
xmp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.625 l=0.3 ad=0.471 as=0.471 pd=3.83 ps=3.83 $ 1/16 of the pmos starve device

* wire load estimate: inner supply nodes
cw_np np vss 1f
cw_nn nn vss 1f
cw_ms ms vss 1f
.ends
