* capstrobe ring delay stage

.subckt delay_stage in out ctrl pbias vdd vss

* control filter
* Each stage sees ctrl through its own RC (about 2.5 ns), which keeps the starve gates'
* kickback off the loop filter's Cc. The loop sees this as a short lag after every SHARE.
xrg ctrl cgate vss sky130_fd_pr__res_high_po_0p69 l=10.8 $ about 5 kohm
xcg cgate vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 400 fF, several times the starve gates

* starved pull-up
xps np pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=0.35 ad=7.54 as=7.54 pd=52.6 ps=52.6 $ 16 times a mirror leg, low vt and the kit's shortest lvt pfet
xpf np vss vdd vdd sky130_fd_pr__pfet_01v8 w=9.08 l=0.3 ad=2.63 as=2.63 pd=18.7 ps=18.7 $ fixed leg, matches the nmos fixed leg current
xpi out in np vdd sky130_fd_pr__pfet_01v8 w=8.64 l=0.15 ad=2.51 as=2.51 pd=17.9 ps=17.9 $ switch, minimum length for speed

* starved pull-down
* Two starve devices share the control. The low-vt one with its poly degeneration conducts
* from the window's low end and rises about linearly. The regular-vt one has no
* degeneration, so its source does not swing to kick the gate, and it adds the current
* that the upper half of the window needs.
xni out in nn vss sky130_fd_pr__nfet_01v8_lvt w=4.32 l=0.15 ad=1.25 as=1.25 pd=9.22 ps=9.22 $ switch, half the pmos switch for equal edges
xnl nn cgate nl vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ linear starve device, twice min length for flicker noise
xrl nl vss vss sky130_fd_pr__res_high_po_0p69 l=3.3 $ about 1.5 kohm degeneration
xns nn cgate vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ square-law starve device, sets the upper half of the window
xnf nn vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.58 l=0.3 ad=0.458 as=0.458 pd=3.74 ps=3.74 $ fixed leg, carries the stage current below both thresholds

* pbias mirror legs
* The mirror that sets pbias from ctrl is split into one leg a stage, and each starve
* device has its own leg of the same type, so the legs track them over corners.
xml pbias cgate ml vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1/16 of the linear starve device
xrm ml vss vss sky130_fd_pr__res_high_po_0p69 l=52.8 $ 16 times the degeneration, same source voltage
xmn pbias cgate vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ 1/16 of the square-law starve device
xmp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.625 l=0.35 ad=0.471 as=0.471 pd=3.83 ps=3.83 $ 1/16 of the pmos starve device, low vt so the legs keep headroom at 1.71 V

* wire load estimate: inner supply nodes
cw_np np vss 1f
cw_nn nn vss 1f
cw_nl nl vss 1f
cw_ml ml vss 1f
cw_cgate cgate vss 1f
.ends
