.subckt div vdd vss clk n0 n1 n2 n3 rst_b fb

* CLOCK INPUT
xmin ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ standard input stage
xmip ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ standard input stage
xck ckb ck vdd vss div_inv wn=0.84 wp=1.68 $ eight clock gates and the sync flop

* RESET
* rb clears and releases the count flops at once, rsn holds and releases the prescaler on clock
* edges. The prescaler only reaches its rest state on clock edges, so rst_b must stay low for at
* least three clock rises with the clock running.
xrst0 rst_b rst vdd vss div_inv wn=0.42 wp=0.84 $ light load on the port
xrst1 rst rb vdd vss div_inv wn=0.84 wp=1.68 $ phase gates and four load muxes
xsync rst ck rsn rsb vdd vss div_sff

* PRESCALER
* Divide by 2, or by 3 while mc is high at the rise that leaves state p1 p2 = 01. In reset p2 is
* forced high and mc high, so the pair rests in 01 and p1 rises on the second clock after release.
xp1 p2 mc p1 ck p1 vdd vss div_tspc_aoi21
xp1b p1 p1b vdd vss div_inv wn=0.42 wp=0.84 $ one TSPC input and the clock buffer
xp2 p1b rsb ck p2 vdd vss div_tspc_nand2
xpc p1b pc vdd vss div_inv wn=0.64 wp=1.26 $ drives the phase gates

* PHASES FOR THE COUNTER DOMAIN
* All flops below take x high as master open and y high as slave open. rb low opens both, so every
* flop is transparent in reset and takes the value its input logic forces.
xpcb pc pcb vdd vss div_inv wn=0.42 wp=0.84 $ one gate
xphx pc rb phx vdd vss div_nand2 wn=1.26 wp=1.26 $ 36 transfer gates and wiring
xphxb phx phxb vdd vss div_inv wn=0.84 wp=1.68 $ 36 transfer gates and wiring
xphy pcb rb phy vdd vss div_nand2 wn=1.26 wp=1.26 $ 36 transfer gates and wiring
xphyb phy phyb vdd vss div_inv wn=0.84 wp=1.68 $ 36 transfer gates and wiring

* RATIO INPUT
* a and b are two samples of n one count clock apart. Where they agree the sample is whole and m
* takes it, otherwise m keeps the last whole value in l. In reset a, b and l follow n.
xnb0 n0 nb0 vdd vss div_inv wn=0.42 wp=0.84
xnb1 n1 nb1 vdd vss div_inv wn=0.42 wp=0.84
xnb2 n2 nb2 vdd vss div_inv wn=0.42 wp=0.84
xnb3 n3 nb3 vdd vss div_inv wn=0.42 wp=0.84
xnt0 nb0 nt0 vdd vss div_inv wn=0.42 wp=0.84
xnt1 nb1 nt1 vdd vss div_inv wn=0.42 wp=0.84
xnt2 nb2 nt2 vdd vss div_inv wn=0.42 wp=0.84
xnt3 nb3 nt3 vdd vss div_inv wn=0.42 wp=0.84
xa0 nt0 a0 ab0 phx phxb phy phyb vdd vss div_dff
xa1 nt1 a1 ab1 phx phxb phy phyb vdd vss div_dff
xa2 nt2 a2 ab2 phx phxb phy phyb vdd vss div_dff
xa3 nt3 a3 ab3 phx phxb phy phyb vdd vss div_dff
xb0 a0 b0 bb0 phx phxb phy phyb vdd vss div_dff
xb1 a1 b1 bb1 phx phxb phy phyb vdd vss div_dff
xb2 a2 b2 bb2 phx phxb phy phyb vdd vss div_dff
xb3 a3 b3 bb3 phx phxb phy phyb vdd vss div_dff

* agreement
xx0 a0 b0 ab0 bb0 x0 vdd vss div_aoi22
xx1 a1 b1 ab1 bb1 x1 vdd vss div_aoi22
xx2 a2 b2 ab2 bb2 x2 vdd vss div_aoi22
xx3 a3 b3 ab3 bb3 x3 vdd vss div_aoi22
xeq x0 x1 x2 x3 eq vdd vss div_nor4
xeqb eq eqb vdd vss div_inv wn=0.42 wp=0.84

* selected ratio m and held ratio l
xm0 eq a0 eqb l0 mb0 vdd vss div_aoi22
xm1 eq a1 eqb l1 mb1 vdd vss div_aoi22
xm2 eq a2 eqb l2 mb2 vdd vss div_aoi22
xm3 eq a3 eqb l3 mb3 vdd vss div_aoi22
xmi1 mb1 m1 vdd vss div_inv wn=0.42 wp=0.84
xmi2 mb2 m2 vdd vss div_inv wn=0.42 wp=0.84
xmi3 mb3 m3 vdd vss div_inv wn=0.42 wp=0.84
xmi0 mb0 m0 vdd vss div_inv wn=0.42 wp=0.84
xdl0 rb mb0 rst nb0 dl0 vdd vss div_aoi22
xdl1 rb mb1 rst nb1 dl1 vdd vss div_aoi22
xdl2 rb mb2 rst nb2 dl2 vdd vss div_aoi22
xdl3 rb mb3 rst nb3 dl3 vdd vss div_aoi22
xl0 dl0 l0 lb0 phx phxb phy phyb vdd vss div_dff
xl1 dl1 l1 lb1 phx phxb phy phyb vdd vss div_dff
xl2 dl2 l2 lb2 phx phxb phy phyb vdd vss div_dff
xl3 dl3 l3 lb3 phx phxb phy phyb vdd vss div_dff

* COUNTER
* Counts the prescaler cycles down from v = 3 + m3m2m1 to 0 and reloads. The prescaler swallows
* one clock in the cycle at count 1 when s is set, so the period is 2(v + 1) + s = 8 + n clocks.
xv1 m2 mb1 mb2 m1 v1 vdd vss div_aoi22
xv2n m3 m2 m1 v2b vdd vss div_nor3
xv2 v2b v2 vdd vss div_inv wn=0.42 wp=0.84
xt0 tcb mb1 t0 vdd vss div_nor2
xt1 tcb v1 t1 vdd vss div_nor2
xt2 tcb v2 t2 vdd vss div_nor2

* decrement, or load at terminal count
xz c1 c0 z vdd vss div_nor2
xzb z zb vdd vss div_inv wn=0.42 wp=0.84
xnd1 c1 c0 cb1 cb0 nd1 vdd vss div_aoi22
xnd2 c2 zb cb2 z nd2 vdd vss div_aoi22
xdc0 c0 t0 rst dc0 vdd vss div_nor3
xdc1 nd1 t1 rst dc1 vdd vss div_nor3
xdc2 nd2 t2 rst dc2 vdd vss div_nor3
xc0 dc0 c0 cb0 phx phxb phy phyb vdd vss div_dff
xc1 dc1 c1 cb1 phx phxb phy phyb vdd vss div_dff
xc2 dc2 c2 cb2 phx phxb phy phyb vdd vss div_dff
xtc c2 c1 c0 tc vdd vss div_nor3
xtcb tc tcb vdd vss div_inv wn=0.42 wp=0.84

* swallow bit, taken with the load
xds tc mb0 tcb sb ds vdd vss div_aoi22
xs ds s sb phx phxb phy phyb vdd vss div_dff
* The swallow request is decoded from the next count and registered, so it cannot pulse on a
* reload such as 0 to 3, and it reaches the prescaler one gate sooner.
xdcb0 dc0 dcb0 vdd vss div_inv wn=0.42 wp=0.84
xdw sb dc2 dc1 dcb0 dw vdd vss div_nor4
xw dw w wb phx phxb phy phyb vdd vss div_dff
xmcb w rsn mcb vdd vss div_nor2
xmc mcb mc vdd vss div_inv wn=0.42 wp=0.84 $ two gates of the prescaler

* OUTPUT
* f rises on the count clock that enters count 0
xdf c2 c1 cb0 rst df vdd vss div_nor4
xf df f fq phx phxb phy phyb vdd vss div_dff
xfo1 f fob vdd vss div_inv wn=0.42 wp=0.84 $ light load on the flop
xfo2 fob fb vdd vss div_inv wn=1.26 wp=2.52 $ 10 fF and one PFD input, edges under 0.1 ns

* WIRE ESTIMATES
cw_ckb ckb vss 1f
cw_ck ck vss 3f
cw_rst rst vss 4f
cw_rb rb vss 5f
cw_p1 p1 vss 1f
cw_p1b p1b vss 1f
cw_p2 p2 vss 1f
cw_mc mc vss 3f
cw_rsn rsn vss 2f
cw_rsb rsb vss 1f
cw_pc pc vss 1f
cw_pcb pcb vss 1f
cw_phx phx vss 6f
cw_phxb phxb vss 6f
cw_phy phy vss 6f
cw_phyb phyb vss 6f
cw_eq eq vss 2f
cw_eqb eqb vss 2f
cw_tc tc vss 2f
cw_tcb tcb vss 2f
cw_c0 c0 vss 1f
cw_c1 c1 vss 1f
cw_c2 c2 vss 1f
cw_w w vss 1f
cw_s s vss 1f
cw_f f vss 1f
cw_fb fb vss 2f
.ends div

* GATES
.subckt div_inv a y vdd vss wn=0.42 wp=0.84
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ size set per instance
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ size set per instance
.ends div_inv

.subckt div_nand2 a b y vdd vss wn=0.64 wp=0.84
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ size set per instance
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ size set per instance
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ size set per instance
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ size set per instance
.ends div_nand2

.subckt div_nor2 a b y vdd vss
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ count domain, minimum
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ count domain, minimum
xmpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair
xmpb y b p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair
.ends div_nor2

.subckt div_nor3 a b c y vdd vss
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ count domain, minimum
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ count domain, minimum
xmnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ count domain, minimum
xmpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ stack of three
xmpb p2 b p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ stack of three
xmpc y c p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ stack of three
.ends div_nor3

.subckt div_nor4 a b c d y vdd vss
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ count domain, minimum
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ count domain, minimum
xmnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ count domain, minimum
xmnd y d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ count domain, minimum
xmpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ stack of four
xmpb p2 b p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ stack of four
xmpc p3 c p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ stack of four
xmpd y d p3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ stack of four
.ends div_nor4

* y = not (a and b or c and d)
.subckt div_aoi22 a b c d y vdd vss
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ count domain, minimum
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ count domain, minimum
xmnc y c n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ count domain, minimum
xmnd n2 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ count domain, minimum
xmpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair
xmpb p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair
xmpc y c p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair
xmpd y d p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair
.ends div_aoi22

* TSPC FLOPS
* q takes the value of the first stage's gate at the rise of ck. The first stage may only fall
* while ck is high, so its inputs may change at any time after the rise. q holds dynamically
* while ck is low and must not be loaded by more than a few gates.
.subckt div_tspc_aoi21 a b c ck q vdd vss
xmp1 p1 c vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of three
xmp2 p2 a p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of three
xmp3 p2 b p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of three
xmp4 x ck p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ stack of three, next to x against charge sharing
xmn1 x c vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ single pull-down
xmn2 x a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair
xmn3 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair

xmp5 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ precharge within half a period
xmn5 y x n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked evaluate
xmn6 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked evaluate

xmp7 q y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives about four gates
xmn8 q ck n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked, drives about four gates
xmn9 n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked, drives about four gates
.ends div_tspc_aoi21

.subckt div_tspc_nand2 a b ck q vdd vss
xmp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ parallel pair
xmp2 p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ parallel pair
xmp3 x ck p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ next to x against charge sharing
xmn1 x a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair
xmn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair

xmp5 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ precharge within half a period
xmn5 y x n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked evaluate
xmn6 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked evaluate

xmp7 q y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives two gates
xmn8 q ck n3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ stacked, drives two gates
xmn9 n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ stacked, drives two gates
.ends div_tspc_nand2

* STATIC FLOPS
* Master open while x is high, slave open while y is high. With both high the flop is a wire.
.subckt div_dff d q qb x xb y yb vdd vss
xmt1n d x m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmt1p d xb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmmn mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives the slave
xmmp mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the slave
xmfn mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xmfp mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xmk1n mf xb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xmk1p mf x m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum

xmt2n mb y s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmt2p mb yb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmqn q s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives about four gates
xmqp q s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives about four gates
xmsn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper and about three gates
xmsp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ keeper and about three gates
xmk2n qb yb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xmk2p qb y s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
.ends div_dff

* rising-edge flop with its own clock phases
.subckt div_sff d ck q qb vdd vss
xckn ck ckn vdd vss div_inv wn=0.42 wp=0.84
xckp ckn ckp vdd vss div_inv wn=0.42 wp=0.84
xff d q qb ckn ckp ckp ckn vdd vss div_dff
.ends div_sff
