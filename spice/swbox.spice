.subckt swbox vdd vss p0 p90 p180 p270 sel0 sel1 div0 div1 en rst_b tck

* STANDARD INPUT STAGES
* nb0..nb3 are the inverted ring phases
xmin0 nb0 p0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ standard input stage
xmip0 nb0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ standard input stage
xmin1 nb1 p90 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ standard input stage
xmip1 nb1 p90 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ standard input stage
xmin2 nb2 p180 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ standard input stage
xmip2 nb2 p180 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ standard input stage
xmin3 nb3 p270 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ standard input stage
xmip3 nb3 p270 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ standard input stage

* DELAYED CLEAR
* While the ring runs, rst_b closes the output through the enable synchroniser. The clear and the
* force-low follow only after 42 ns at the fastest corner (ff, low R and C, 105 C, 1.71 V), 58 ns
* for ss at -40 C and 81 ns at ss_hot. Closing takes at most 6.5 selected-clock cycles, which is
* 42 ns for a 155 MHz ring and 46 ns for the 140 MHz of band 0 at ss and -40 C, so the force-low
* never cuts a phase, and a stopped ring still ends low. Release takes about 2 ns.
xrq rst_b rq vdd vss swbox_inv $ minimum, drives two small gates
xdup dly rq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ recharges the cap in about 2 ns
xddn dly rq dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, far below the resistor
xdr dn vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=32 $ about 100 kohm, sets the delay with the cap
xdc dly vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, sets the delay with the resistor
xds dly dlyb vdd vss swbox_inv $ minimum, sees the slow edge once per reset
xdo dlyb rst_bd vdd vss swbox_inv wn=0.84 wp=1.68 $ sharpens the edge for the clear buffers

* RESET BUFFERS
xrst0 rst_bd rst vdd vss swbox_inv wn=1.68 wp=3.36 $ clears all 23 flops within about 100 ps
xrst1 rst rstb vdd vss swbox_inv wn=1.68 wp=3.36 $ same load as rst

* PHASE ENABLES
* Each enable flop is clocked by the fall of its own phase, so it opens and closes only while that
* phase is low. The selected clock is the OR of the enabled phases. Each phase is a clock domain of
* one flop, with a pair of minimum inverters.
xk0b nb0 k0b vdd vss swbox_inv $ light load on the phase
xk0 k0b k0 vdd vss swbox_inv $ one flop
xk1b nb1 k1b vdd vss swbox_inv $ light load on the phase
xk1 k1b k1 vdd vss swbox_inv $ one flop
xk2b nb2 k2b vdd vss swbox_inv $ light load on the phase
xk2 k2b k2 vdd vss swbox_inv $ one flop
xk3b nb3 k3b vdd vss swbox_inv $ light load on the phase
xk3 k3b k3 vdd vss swbox_inv $ one flop
xe0 d0 k0 k0b e0 eb0 mb0 rst rstb vdd vss swbox_dff
xe1 d1 k1 k1b e1 eb1 mb1 rst rstb vdd vss swbox_dff
xe2 d2 k2 k2b e2 eb2 mb2 rst rstb vdd vss swbox_dff
xe3 d3 k3 k3b e3 eb3 mb3 rst rstb vdd vss swbox_dff

* gated phases
xg0 nb0 eb0 x0 vdd vss swbox_nor2 wn=0.42 wp=1.68 $ stacked pfets, twice the nfet width each
xg1 nb1 eb1 x1 vdd vss swbox_nor2 wn=0.42 wp=1.68 $ stacked pfets, twice the nfet width each
xg2 nb2 eb2 x2 vdd vss swbox_nor2 wn=0.42 wp=1.68 $ stacked pfets, twice the nfet width each
xg3 nb3 eb3 x3 vdd vss swbox_nor2 wn=0.42 wp=1.68 $ stacked pfets, twice the nfet width each

* four-input OR
xo01 x0 x1 y01 vdd vss swbox_nor2 wn=0.42 wp=1.68 $ stacked pfets, twice the nfet width each
xo23 x2 x3 y23 vdd vss swbox_nor2 wn=0.42 wp=1.68 $ stacked pfets, twice the nfet width each
xoc y01 y23 c vdd vss swbox_nand2 wn=0.84 wp=1.26 $ drives the two domain buffers and the /1 gate

* DOMAIN CLOCKS
* The four flops on the rise of c share one complement and true pair, and the fifteen on its fall
* another. Each pair is as many inverters from c as a flop's own two inverters would be, so the
* retiming below keeps its margins. The true side trails its complement by 50 to 60 ps at tt, and a
* flop fed from its own domain still holds for 70 ps or more.
xrb c rise_ckb vdd vss swbox_inv wn=1.26 wp=2.52 $ four flops and the true inverter, fan-out 3
xrt rise_ckb rise_ck vdd vss swbox_inv wn=1.26 wp=2.52 $ four flops, fan-out 2, short skew
xcn c cn vdd vss swbox_inv wn=0.84 wp=1.68 $ one inverter, fan-out 4
xfb cn fall_ckb vdd vss swbox_inv wn=3.36 wp=6.72 $ fifteen flops and the true inverter, fan-out 4
xft fall_ckb fall_ck vdd vss swbox_inv wn=3.36 wp=6.72 $ fifteen flops, fan-out 3, short skew

* PHASE SELECT
* Synchroniser and state run on the fall of the selected clock. The state then settles before the
* old phase's enable flop samples again, a period later, and a step adds a quarter period to a low
* of the selected clock.
* A step is taken only at the fall after the count wraps, so at most once per tile-clock cycle at
* every ratio, and the added quarter lengthens a low phase of the /1 and /4 outputs and a high
* phase of the /2 output.
xs0a sel0 fall_ck fall_ckb s0a s0ab s0a_m rst rstb vdd vss swbox_dff
xs0b s0a fall_ck fall_ckb s0 s0b s0b_m rst rstb vdd vss swbox_dff
xs1a sel1 fall_ck fall_ckb s1a s1ab s1a_m rst rstb vdd vss swbox_dff
xs1b s1a fall_ck fall_ckb s1 s1b s1b_m rst rstb vdd vss swbox_dff

* state g1 g0 in Gray code, one step later at a wrap whenever it differs from the request
xq0 s0 g0b s0b g0 same0 vdd vss swbox_aoi22
xq1 s1 g1b s1b g1 same1 vdd vss swbox_aoi22
xdiff same0 same1 diff vdd vss swbox_nand2 wn=0.42 wp=0.42 $ off the clock path, minimum
xagree diff agree vdd vss swbox_inv $ off the clock path, minimum
xwhen agree last dstep vdd vss swbox_nor2 wn=0.42 wp=0.84 $ off the clock path, minimum
* step is registered on the rise into count 0, from the decode of count 3, so it is ready half a
* period before the state flops sample it
xstf dstep rise_ck rise_ckb step hold stf_m rst rstb vdd vss swbox_dff
xn1 step g0b hold g1b dg1 vdd vss swbox_aoi22
xn0 step g1 hold g0b dg0 vdd vss swbox_aoi22
xg1f dg1 fall_ck fall_ckb g1 g1b g1f_m rst rstb vdd vss swbox_dff
xg0f dg0 fall_ck fall_ckb g0 g0b g0f_m rst rstb vdd vss swbox_dff

* decode to the enable flops, 00 p0, 01 p90, 11 p180, 10 p270
* An enable may set only while the other three are clear, so the old phase's last pulse always
* ends before the new phase's first pulse begins. The phase a quarter earlier sampled only a
* quarter period ago, so its master (mb, high for clear) is read instead of its output.
xw0 mb3 eb1 eb2 w0 vdd vss swbox_nand3 wn=0.84 wp=0.42 $ light load on the master node
xw1 mb0 eb2 eb3 w1 vdd vss swbox_nand3 wn=0.84 wp=0.42 $ light load on the master node
xw2 mb1 eb3 eb0 w2 vdd vss swbox_nand3 wn=0.84 wp=0.42 $ light load on the master node
xw3 mb2 eb0 eb1 w3 vdd vss swbox_nand3 wn=0.84 wp=0.42 $ light load on the master node
xdec0 g1 g0 w0 d0 vdd vss swbox_nor3
xdec1 g1 g0b w1 d1 vdd vss swbox_nor3
xdec2 g1b g0b w2 d2 vdd vss swbox_nor3
xdec3 g1b g0 w3 d3 vdd vss swbox_nor3

* POST-DIVIDER
* counter on the rise of the selected clock, q0 is /2 and q1 is /4
xc0 q0b rise_ck rise_ckb q0 q0b k0_m rst rstb vdd vss swbox_dff
xcx q1 q0 q1b q0b dq1 vdd vss swbox_aoi22
xc1 dq1 rise_ck rise_ckb q1 q1b k1_m rst rstb vdd vss swbox_dff

* RATIO AND ENABLE
* synchronisers on the fall of the selected clock
xenr en rst_b enrb vdd vss swbox_nand2 wn=0.42 wp=0.42 $ off the clock path, minimum
xenq enrb enr vdd vss swbox_inv $ off the clock path, minimum
xen_a enr fall_ck fall_ckb ena enab en_a_m rst rstb vdd vss swbox_dff
xen_b ena fall_ck fall_ckb ens ensb en_b_m rst rstb vdd vss swbox_dff
xd0a div0 fall_ck fall_ckb d0a d0ab d0a_m rst rstb vdd vss swbox_dff
xd0b d0a fall_ck fall_ckb dv0 dv0b d0b_m rst rstb vdd vss swbox_dff
xd1a div1 fall_ck fall_ckb d1a d1ab d1a_m rst rstb vdd vss swbox_dff
xd1b d1a fall_ck fall_ckb dv1 dv1b d1b_m rst rstb vdd vss swbox_dff

* requested output, a1 for /1, a2 for /2, a4 for /4, none when disabled
xr1 ens dv1b dv0b na1 vdd vss swbox_nand3 wn=0.84 wp=0.42 $ off the clock path
xr2 ens dv1b dv0 na2 vdd vss swbox_nand3 wn=0.84 wp=0.42 $ off the clock path
xr4 ens dv1 na4 vdd vss swbox_nand2 wn=0.42 wp=0.42 $ off the clock path, minimum

* A new ratio or enable is loaded at a fall of the selected clock after the count has wrapped,
* while the /1, /2 and /4 outputs are all low. The wrap is registered with the count, from its
* complement node, because a decode after the counter missed the fall at ss_hot.
xz11 q0 q1 last vdd vss swbox_nand2 wn=0.42 wp=0.42 $ a full period to settle, minimum
xzf last rise_ck rise_ckb keep zero zf_m rst rstb vdd vss swbox_dff
xl1 zero na1 keep a1b da1 vdd vss swbox_aoi22
xl2 zero na2 keep a2b da2 vdd vss swbox_aoi22
xl4 zero na4 keep a4b da4 vdd vss swbox_aoi22
xa1 da1 fall_ck fall_ckb a1 a1b a1_m rst rstb vdd vss swbox_dff
xa2 da2 fall_ck fall_ckb a2 a2b a2_m rst rstb vdd vss swbox_dff
xa4 da4 fall_ck fall_ckb a4 a4b a4_m rst rstb vdd vss swbox_dff

* OUTPUT
xu1 a1 c u1 vdd vss swbox_nand2 wn=0.84 wp=0.84 $ /1 path, sized for even edges
xu2 a2 q0 u2 vdd vss swbox_nand2 wn=0.84 wp=0.84 $ matches the /1 path
xu4 a4 q1 u4 vdd vss swbox_nand2 wn=0.84 wp=0.84 $ matches the /1 path
xy u1 u2 u4 y vdd vss swbox_nand3 wn=2.52 wp=0.84 $ triple nfet stack, wide so the fall keeps up with the rise
* the delayed reset reaches the output gate directly, since the buffered clear is slower than the clock path
xyr y rst_bd ckb vdd vss swbox_nand2 wn=0.84 wp=0.84 $ two gates from rst_bd to tck
xout ckb tck vdd vss swbox_inv wn=0.84 wp=1.68 $ drives the buffer input and wiring

* WIRE ESTIMATES
cw_p0 p0 vss 4f
cw_p90 p90 vss 4f
cw_p180 p180 vss 4f
cw_p270 p270 vss 4f
cw_nb0 nb0 vss 2f
cw_nb1 nb1 vss 2f
cw_nb2 nb2 vss 2f
cw_nb3 nb3 vss 2f
cw_c c vss 4f
cw_cn cn vss 2f
cw_rise_ckb rise_ckb vss 3f
cw_rise_ck rise_ck vss 3f
cw_fall_ckb fall_ckb vss 8f
cw_fall_ck fall_ck vss 8f
cw_rst rst vss 8f
cw_rstb rstb vss 8f
cw_dly dly vss 2f
cw_y y vss 1f
cw_tck tck vss 3f
cw_eb0 eb0 vss 2f
cw_eb1 eb1 vss 2f
cw_eb2 eb2 vss 2f
cw_eb3 eb3 vss 2f
.ends swbox

* GATES
.subckt swbox_inv a y vdd vss wn=0.42 wp=0.84
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ size set per instance
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ size set per instance
.ends swbox_inv

.subckt swbox_nand2 a b y vdd vss wn=0.64 wp=0.84
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ size set per instance
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ size set per instance
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ size set per instance
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ size set per instance
.ends swbox_nand2

.subckt swbox_nand3 a b c y vdd vss wn=0.84 wp=0.84
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ size set per instance
xmnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ size set per instance
xmnc n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ size set per instance
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ size set per instance
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ size set per instance
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ size set per instance
.ends swbox_nand3

.subckt swbox_nor2 a b y vdd vss wn=0.42 wp=1.26
xmna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ size set per instance
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ size set per instance
xmpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ size set per instance
xmpb y b p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ size set per instance
.ends swbox_nor2

.subckt swbox_nor3 a b c y vdd vss
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ triple stack, off the clock path
xmpb p2 b p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ triple stack, off the clock path
xmpc y c p2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ triple stack, off the clock path
.ends swbox_nor3

* y = not (a and b or c and d)
.subckt swbox_aoi22 a b c d y vdd vss
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off the clock path, minimum
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off the clock path, minimum
xmnc y c n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off the clock path, minimum
xmnd n2 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off the clock path, minimum
xmpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ off the clock path, stacked
xmpb p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ off the clock path, stacked
xmpc y c p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ off the clock path, stacked
xmpd y d p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ off the clock path, stacked
.ends swbox_aoi22

* FLOP
* Static master-slave flop on the rising edge of ck with an asynchronous clear, clocked by its domain's
* pair (ckb falls first). The master's NAND and the slave's NOR take the clear, so it acts at once and
* holds with the clock stopped in either state.
* The slave node is the complement output. It holds the inverse of q in reset as well, and comes
* one gate earlier than q, which the phase interlock needs.
.subckt swbox_dff d ck ckb q qb mb rst rstb vdd vss

* master, transparent with the clock low
xmt1n d ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmt1p d ck m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmm2na mb m1 mn vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ stacked, drives the slave
xmm2nb mn rstb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ stacked, drives the slave
xmm2pa mb m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the slave
xmm2pb mb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clear only
xmf1pa mf1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xmf1pb m1 ckb mf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xmf1nb m1 ck mf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xmf1na mf2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum

* slave, transparent with the clock high
xmt2n mb ck qb vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ drives the complement output
xmt2p mb ckb qb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the complement output
xmqna q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives about three gates
xmqnb q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clear only
xmqpa qp qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ stacked, drives about three gates
xmqpb q rst qp vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ stacked, drives about three gates
xmf2pa sf1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xmf2pb qb ck sf1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xmf2nb qb ckb sf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
xmf2na sf2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, minimum
.ends swbox_dff
