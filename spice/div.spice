.subckt div vdd vss clk n0 n1 n2 n3 rst_b fb

* CLOCK INPUT
xmin ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ standard input stage
xmip ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ standard input stage
xck ckb ck vdd vss div_inv wn=0.84 wp=1.68 $ eight clock gates and the sync flop

* RESET
* rb opens every count flop at once, so they take the values that the gates force. run follows the
* later of the release and its sampled copy rsn, so the forcing ends only after the flops have closed
* on the forced state. The prescaler reaches its rest state on clock edges alone, so rst_b must stay
* low for at least three clock rises with the clock running.
xrst0 rst_b rst vdd vss div_inv wn=0.42 wp=0.84 $ light load on the port
xrst1 rst rb vdd vss div_inv wn=0.64 wp=1.26 $ two phase gates and two gates
xsync rst ck rsn rsb vdd vss div_sff
xrun rst rsn run vdd vss div_nor2
xrunb run runb vdd vss div_inv wn=0.42 wp=0.84 $ one gate, minimum

* PRESCALER
* Divide by 2, or by 3 while mc is high at the rise that leaves state p1 p2 = 01. In reset p2 is
* forced high and mc high, so the pair rests in 01 and p1 rises on the second clock after release.
xp1 p2 mc p1 ck p1 vdd vss div_tspc_aoi21
xp1b p1 p1b vdd vss div_inv wn=0.42 wp=0.84 $ one TSPC input and the clock buffer
xp2 p1b rsb ck p2 vdd vss div_tspc_nand2
xpc p1b pc vdd vss div_inv wn=0.64 wp=1.26 $ drives the phase gates

* PHASES FOR THE COUNTER DOMAIN
* Every flop below has its master open while x is high and its slave open while y is high. rb low
* opens both.
xpcb pc pcb vdd vss div_inv wn=0.42 wp=0.84 $ one gate
xphx pc rb phx vdd vss div_nand2 wn=0.84 wp=0.84 $ ten transfer and keeper gates
xphxb phx phxb vdd vss div_inv wn=0.42 wp=0.84 $ ten transfer and keeper gates
xphy pcb rb phy vdd vss div_nand2 wn=0.84 wp=0.84 $ ten transfer and keeper gates
xphyb phy phyb vdd vss div_inv wn=0.42 wp=0.84 $ ten transfer and keeper gates

* COUNTER
* Loads k = n3 n2 n1 at terminal count and counts down through 0 and 7 to the terminal count 5, so it
* spends k + 4 prescaler cycles in a period. The prescaler swallows one clock in state 6 when n0 is
* set, so the period is 2(k + 4) + n0 = 8 + n clocks. Reset forces state 5, so the first count clock
* loads k. n changes only in reset, so it is read directly.
xtc cb2 c1 cb0 tc vdd vss div_nor3
xtcb tc tcb vdd vss div_inv wn=0.42 wp=0.84 $ one gate, minimum

* bit 0 toggles, or takes n1
xt0 tc n1 t0b vdd vss div_nand2 wn=0.42 wp=0.84 $ one gate, minimum
xdc0 run c0 t0b dc0 vdd vss div_nand3
xc0 dc0 c0 cb0 phx phxb phy phyb vdd vss div_dff

* bit 1 toggles when bit 0 is low, or takes n2
xnd1 c1 c0 cb1 cb0 nd1 vdd vss div_aoi22
xt1 tc n2 t1b vdd vss div_nand2 wn=0.42 wp=0.84 $ one gate, minimum
xdc1 nd1 t1b runb dc1 vdd vss div_aoi21
xc1 dc1 c1 cb1 phx phxb phy phyb vdd vss div_dff

* bit 2 toggles when bits 1 and 0 are low, or takes n3
xz c1 c0 z vdd vss div_nor2
xzb z zb vdd vss div_inv wn=0.42 wp=0.84 $ one gate, minimum
xnd2 c2 zb cb2 z nd2 vdd vss div_aoi22
xt2 tcb n3 t2 vdd vss div_nor2
xdc2 nd2 t2 run dc2 vdd vss div_oai21
xc2 dc2 c2 cb2 phx phxb phy phyb vdd vss div_dff

* SWALLOW REQUEST
* w is registered from state 7, so it rises on the count clock that enters state 6 and cannot pulse
* on a reload.
xnb0 n0 nb0 vdd vss div_inv wn=0.42 wp=0.84 $ one gate, minimum, and a light load on the port
xdw cb2 cb1 cb0 nb0 dw vdd vss div_nor4
xw dw w wb phx phxb phy phyb vdd vss div_dff
xmcb w rsn mcb vdd vss div_nor2
xmc mcb mc vdd vss div_inv wn=0.42 wp=0.84 $ two gates of the prescaler

* OUTPUT
* f rises on the count clock that enters state 5. fb is taken from fq through three inverters, which
* keeps the delay from clk near 0.73 ns at tt, where the loop model and the ten-cycle start expect it.
xdf cb2 cb1 c0 rst df vdd vss div_nor4
xf df f fq phx phxb phy phyb vdd vss div_dff
xfo0 fq fo vdd vss div_inv wn=0.42 wp=0.42 $ light load on the flop, slow rise for the delay
xfo1 fo fob vdd vss div_inv wn=0.42 wp=0.84 $ one driver
xfo2 fob fb vdd vss div_inv wn=1.26 wp=2.52 $ 10 fF and one PFD input, edges under 0.1 ns

* WIRE ESTIMATES
cw_ckb ckb vss 1f
cw_ck ck vss 3f
cw_rst rst vss 3f
cw_rb rb vss 2f
cw_run run vss 2f
cw_runb runb vss 1f
cw_p1 p1 vss 1f
cw_p1b p1b vss 1f
cw_p2 p2 vss 1f
cw_mc mc vss 2f
cw_rsn rsn vss 2f
cw_rsb rsb vss 1f
cw_pc pc vss 1f
cw_pcb pcb vss 1f
cw_phx phx vss 3f
cw_phxb phxb vss 3f
cw_phy phy vss 3f
cw_phyb phyb vss 3f
cw_tc tc vss 2f
cw_tcb tcb vss 1f
cw_c0 c0 vss 2f
cw_c1 c1 vss 2f
cw_c2 c2 vss 1f
cw_cb0 cb0 vss 2f
cw_cb1 cb1 vss 1f
cw_cb2 cb2 vss 2f
cw_w w vss 1f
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

.subckt div_nand3 a b c y vdd vss
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ stack of three
xmnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ stack of three
xmnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ stack of three
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single pull-up, as in an inverter
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single pull-up, as in an inverter
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single pull-up, as in an inverter
.ends div_nand3

* y = not (a and b or c)
.subckt div_aoi21 a b c y vdd vss
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ count domain, minimum
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ count domain, minimum
xmnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ count domain, minimum
xmpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair
xmpb p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair
xmpc y c p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair
.ends div_aoi21

* y = not ((a or b) and c)
.subckt div_oai21 a b c y vdd vss
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked pair
xmnb y b n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked pair
xmnc n1 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stacked pair
xmpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair
xmpb y b p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single pull-up, as in an inverter
.ends div_oai21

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
