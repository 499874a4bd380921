* capstrobe select counter

.subckt select_counter ckn n0 n1 n2 inj_en rst_n arm clk_div g0 g1 g2 g3 vdd vss

* The window index b runs from L to H (H - L = N - 1) and reloads L after H. arm and tc are
* high in state H, the last ring cycle before the window, and clk_div is !b2, so it rises on
* the window's edge. The first frame after a reset runs from b = 0 to H.
*
*   n[2:0]  N  L  H
*   000     8  0  7
*   100     4  2  5
*   101     5  2  6
*   110     6  1  6
*   111     7  1  7
*
* g[3:0] is a Gray count of ring cycles modulo 16, apart from N, so exactly one bit changes
* at every clock edge, the wrap included, and the logic can sample all four at any time.
* rst_n clears every flop at once; they leave reset on the first clock fall after it rises.

* clock phases
* ckn comes inverted from the ring cell, whose xck1 sits beside x0. Every flop takes the same
* two phases, because a Gray group clocked later took rst_n released while the clock is high
* as a count.
xck2 ckn ckp vdd vss sc_inv wp=3.5 wn=1.75
* reset release retimed to the clock's fall
* rst_n clears at once but leaves on the first falling edge after it rises, so no flop sees
* its release near a rising edge. Released straight, 0.7 ns after the reference edge, it
* reached the flops as the restart edge's clock rose at ss and was taken as a count. d is
* rst_n itself, so the master holds 0 through the reset at either clock level and the
* release has no keeper race.
xrst rst_n rste vdd vss sc_inv wp=0.84 wn=0.42
xfrs rst_n ckn ckp rst_n rste rsq rsqn rsmn vdd vss sc_dff_core $ clock ports swapped: master open while clk is high
* The reset sets the slave node rsqn at once, so the clear gates driven from it assert
* within two gate delays at either clock level; without xrsf it followed only through the
* slave or its keeper and left the Gray flops mid-rail at ff. The release then reaches the
* flops two stages after the clock's fall, inside half a period at the bench's 2.1 GHz.
xrsf rsqn rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sets the slave on reset; the slave's own drive agrees, so no fight
xrsn rsqn rsn vdd vss sc_inv wp=2.5 wn=1.25 $ drives the clear gates of eleven flops, about 30 fF
xrsp rsq rst vdd vss sc_inv wp=2.5 wn=1.25 $ drives the clear devices of eleven flops, about 30 fF

* static decode of N
xnb2 n2 n2n vdd vss sc_inv wp=0.84 wn=0.42
xnb1 n1 n1n vdd vss sc_inv wp=0.84 wn=0.42
xnb0 n0 n0n vdd vss sc_inv wp=0.84 wn=0.42
xh1 n2 n1n n0n h1 vdd vss sc_nand3
xh1n h1 h1n vdd vss sc_inv wp=0.84 wn=0.42
xh0 n1 n0n n1n n0 h0 vdd vss sc_aoi22
xh0n h0 h0n vdd vss sc_inv wp=0.84 wn=0.42
xl1 n2n n1 l1 vdd vss sc_nor2
xl0 n2n n1n l0 vdd vss sc_nor2
xp1a n1 n0 p1a vdd vss sc_nand2
xp1n n2 p1a p1n vdd vss sc_and2
xp1 p1n p1 vdd vss sc_inv wp=0.84 wn=0.42

* state P = H - 1 ahead of the terminal state, registered as tc and as arm
* Registering tc keeps the compare off the path from b to its next value.
xr1 b1 p1n b1n p1 r1 vdd vss sc_aoi22
xr0 b0 h0 b0n h0n r0 vdd vss sc_aoi22
xr0n b0 h0n b0n h0 r0n vdd vss sc_aoi22
xa1 b2 r1 a1n vdd vss sc_nand2
xa2 r0 inj_en a2n vdd vss sc_nand2
xa3 a1n a2n armd vdd vss sc_nor2
xt1 a1n r0n tcd vdd vss sc_nor2

* increment b + 1
xi1 b1 b0 b1n b0n i1 vdd vss sc_aoi22
xc b1 b0 cn vdd vss sc_nand2
xcp b1n b0n c vdd vss sc_nor2
xi2 b2 c b2n cn i2 vdd vss sc_aoi22
xi2n b2 cn b2n c i2n vdd vss sc_aoi22

* next index, L after H
xbn2 tc i2n bn2 vdd vss sc_nor2
xbn2n tcn i2 bn2n vdd vss sc_nand2
xbn1 tc l1 tcn i1 bn1n vdd vss sc_aoi22
xbn1i bn1n bn1 vdd vss sc_inv wp=1.26 wn=0.65
xbn0 tc l0 tcn b0n bn0n vdd vss sc_aoi22
xbn0i bn0n bn0 vdd vss sc_inv wp=1.26 wn=0.65

* toggle terms of the Gray count
* p is bit 0 of the binary count. While p is low g0 toggles, otherwise the bit above the
* lowest set bit of g toggles, and g3 also takes the wrap from 1000 to 0000.
xgt1 gp gq0 gt1n vdd vss sc_nand2
xgt1i gt1n gt1 vdd vss sc_inv wp=0.84 wn=0.42
xgt2 gp gq0n gq1 gt2n vdd vss sc_nand3
xgt2i gt2n gt2 vdd vss sc_inv wp=0.84 wn=0.42
xgt3 gp gq0n gq1n gt3n vdd vss sc_nand3
xgt3i gt3n gt3 vdd vss sc_inv wp=0.84 wn=0.42

* next Gray state, each bit xor its toggle term
xgd0 gq0 gpn gq0n gp gd0 vdd vss sc_aoi22
xgd1 gq1 gt1 gq1n gt1n gd1 vdd vss sc_aoi22
xgd2 gq2 gt2 gq2n gt2n gd2 vdd vss sc_aoi22
xgd3 gq3 gt3 gq3n gt3n gd3 vdd vss sc_aoi22
xgdp gp gdp vdd vss sc_inv wp=0.84 wn=0.42

* state flops
* The index flops drive the increment and the compare through output buffers, because that
* fanout on the slave's pass gate alone held b too late for the next edge at ff.
xfb2 bn2 ckp ckn rsn rst b2 b2n vdd vss sc_dff_buffered
xfb1 bn1 ckp ckn rsn rst b1 b1n vdd vss sc_dff_buffered
xfb0 bn0 ckp ckn rsn rst b0 b0n vdd vss sc_dff_buffered
xftc tcd ckp ckn rsn rst tc tcn vdd vss sc_dff
xfar armd ckp ckn rsn rst armq armqn armmn vdd vss sc_dff_core
xfg0 gd0 ckp ckn rsn rst gq0 gq0n vdd vss sc_dff
xfg1 gd1 ckp ckn rsn rst gq1 gq1n vdd vss sc_dff
xfg2 gd2 ckp ckn rsn rst gq2 gq2n vdd vss sc_dff
xfg3 gd3 ckp ckn rsn rst gq3 gq3n vdd vss sc_dff
xfgp gdp ckp ckn rsn rst gp gpn vdd vss sc_dff

* outputs
* arm falls straight from ckn through arm_stop rather than through the slave, which is too
* slow for 0.4 of a period at the top clock rate. arm_end_n opens the stop only in state H
* once the master holds the low armd, so arm_stop switches once a frame.
xae armq armmn arm_end_n vdd vss sc_nand2
xas arm_end_n ckn arm_stop vdd vss sc_nor2 wp=1.68 wn=0.42
xoa armqn arm_stop arm vdd vss sc_nor2 wp=1.68 wn=1.3
xod b2 clk_div vdd vss sc_inv wp=1.26 wn=0.65
xog0 gq0n g0 vdd vss sc_inv wp=1.26 wn=0.65
xog1 gq1n g1 vdd vss sc_inv wp=1.26 wn=0.65
xog2 gq2n g2 vdd vss sc_inv wp=1.26 wn=0.65
xog3 gq3n g3 vdd vss sc_inv wp=1.26 wn=0.65

* wire load estimate: clock spine and output routes
cw_ckn ckn vss 4f
cw_ckp ckp vss 4f
cw_arm arm vss 2f
cw_clk_div clk_div vss 2f
cw_g0 g0 vss 2f
cw_g1 g1 vss 2f
cw_g2 g2 vss 2f
cw_g3 g3 vss 2f
.ends

* inverter
.subckt sc_inv a y vdd vss wp=0.84 wn=0.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ twice the nfet for equal edges
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ set by the caller
.ends

* y = !(a & b)
.subckt sc_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack
.ends

* y = a & b
.subckt sc_and2 a b y vdd vss
xnand a b yn vdd vss sc_nand2
xinv yn y vdd vss sc_inv wp=0.84 wn=0.42
.ends

* y = !(a & b & c)
.subckt sc_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum logic
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three-high stack
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three-high stack
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ three-high stack
.ends

* y = !(a | b)
.subckt sc_nor2 a b y vdd vss wp=1.26 wn=0.42
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ two-high pfet stack
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ two-high pfet stack
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ set by the caller
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ set by the caller
.ends

* y = !(a & b | c & d), an XOR of a and b when c and d are their complements
.subckt sc_aoi22 a b c d y vdd vss
xpa top a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two-high pfet stack
xpb top b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two-high pfet stack
xpc y c top vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two-high pfet stack
xpd y d top vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two-high pfet stack
xna y a mida vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ two-high stack
xnb mida b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ two-high stack
xnc y c midc vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ two-high stack
xnd midc d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ two-high stack
.ends

* rising-edge flop with active-low clear
.subckt sc_dff d ckp ckn rst_n rst q qn vdd vss
xcore d ckp ckn rst_n rst q qn mn vdd vss sc_dff_core
.ends

* flop with both outputs buffered for a wide fanout
.subckt sc_dff_buffered d ckp ckn rst_n rst q qn vdd vss
xcore d ckp ckn rst_n rst qi qni mn vdd vss sc_dff_core
xq qni q vdd vss sc_inv wp=1.26 wn=0.65
xqn qi qn vdd vss sc_inv wp=1.26 wn=0.65
.ends

* master-slave flop, the master's output mn brought out
.subckt sc_dff_core d ckp ckn rst_n rst q qn mn vdd vss

* master, open while the clock is low
xmtn d ckn m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ input pass gate, minimum for clock power
xmtp d ckp m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ input pass gate, minimum for clock power
xmp1 mn m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clear gate, drives the slave
xmp2 mn rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clear gate
xmn1 mn m mmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack
xmn2 mmid rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high stack
xmfp1 mfp mn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xmfp2 m ckn mfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper on while the clock is high
xmfn2 m ckp mfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper on while the clock is high
xmfn1 mfn mn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper

* slave, open while the clock is high
xstn mn ckp qn vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ pass gate, the nfet opens first
xstp mn ckn qn vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ pass gate
xsp1 qmid qn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two-high pfet stack, drives the logic
xsp2 q rst qmid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ two-high pfet stack
xsn1 q qn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ drives the logic
xsn2 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clear only
xsfp1 sfp q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xsfp2 qn ckp sfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper on while the clock is low
xsfn2 qn ckn sfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper on while the clock is low
xsfn1 sfn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
.ends
