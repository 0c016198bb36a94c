.subckt pfd vdd vss ref fb clr up up_b dn dn_b late

* INPUT BUFFERS
* ref and fb see the same buffers and loads. The late logic has its own ref buffer.
xbr1 rb1 ref vdd vss pfd_inv wn=0.42 wp=0.84 ; light load on ref
xbr2 rc rb1 vdd vss pfd_inv wn=0.84 wp=1.68 ; sharp clock edge into the flop
xbf1 fb1 fb vdd vss pfd_inv wn=0.42 wp=0.84 ; as xbr1
xbf2 fc fb1 vdd vss pfd_inv wn=0.84 wp=1.68 ; as xbr2
xbl1 rl1 ref vdd vss pfd_inv wn=0.42 wp=0.84 ; late logic is slow, minimum
xbl2 rl2 rl1 vdd vss pfd_inv wn=0.42 wp=0.84 ; minimum
xbfd fbd fb vdd vss pfd_inv wn=0.42 wp=0.84 ; matches the load of xbl1 on ref

* FLOPS
xfu vdd vss rc rst rstb qu pfd_flop ; sizes inside
xfd vdd vss fc rst rstb qd pfd_flop ; sizes inside

* RESET PATH
* The two inverters pad the reset path to about 200 ps from q to rst, which leaves a minimum
* up and dn pulse of about 360 ps at tt.
xra nab qu qd vdd vss pfd_nand2 wn=0.84 wp=0.84 ; stacked NMOS doubled
xrd1 rd1 nab vdd vss pfd_inv wn=0.42 wp=0.84 ; delay pad, minimum
xrd2 rd2 rd1 vdd vss pfd_inv wn=0.84 wp=1.68 ; drives the reset NAND
xrc clrb clr vdd vss pfd_inv wn=0.42 wp=0.84 ; clr is slow, minimum
xro rst rd2 clrb vdd vss pfd_nand2 wn=1.68 wp=1.68 ; rst = (qu and qd, delayed) or clr
xrb rstb rst vdd vss pfd_inv wn=1.68 wp=3.36 ; drives both reset pull-ups

* OUTPUT DRIVERS
* up goes through two inverters and up_b through a pass gate and one inverter, so both edges
* leave at nearly the same time. The last stages are skewed so that each steering pair makes
* before it breaks: up and up_b cross low for the PMOS pair, dn and dn_b cross high for the
* NMOS pair. With plain drivers the NMOS pair broke first, ns sagged, and the pump put a net
* -1.4 fC per cycle into the filter at zero phase error. The skew brings that to -0.5 fC.
xou1 ou1 qu vdd vss pfd_inv wn=0.84 wp=1.68 ; taper into xou2
xou2 up ou1 vdd vss pfd_inv wn=1.68 wp=1.68 ; about 30 fF of switch gates, fast fall
xtun ou2 vdd qu vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; stands in for an inverter delay
xtup ou2 vss qu vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; pairs with xtun
xou3 up_b ou2 vdd vss pfd_inv wn=1.68 wp=1.68 ; as xou2
xod1 od1 qd vdd vss pfd_inv wn=0.84 wp=1.68 ; as xou1
xod2 dn od1 vdd vss pfd_inv wn=0.84 wp=4.2 ; about 30 fF of switch gates, fast rise
xtdn od2 vdd qd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as xtun
xtdp od2 vss qd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; as xtup
xod3 dn_b od2 vdd vss pfd_inv wn=0.84 wp=4.2 ; as xod2

* PULSE WIDTH DETECTOR
* r ramps through 24 kohm while up or dn is high and is emptied at once when both are low.
* An NMOS threshold against a weak load detects it, because the threshold of an inverter moves
* with vdd - |Vtp| and spread the detection time by almost 2 to 1 over the corners. late sets
* for a phase error of 0.55 to 0.9 ns over the corners and the crossings, highest at ss_hot.
xwn wn qu qd vdd vss pfd_nor2 wn=0.42 wp=1.68 ; stacked PMOS doubled
xwi w wn vdd vss pfd_inv wn=0.42 wp=0.84 ; drives the 28 kohm only
xwr w r vss sky130_fd_pr__res_high_po w=0.35 l=24 ; keeps the threshold 0.1 ns under 1 ns at ss_hot
xwd r wn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; fast reset
xwc vdd r vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; about 50 fF, inverted over the whole ramp
xwt lgb r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; trips near its threshold
xwl lgb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak load
xwu lng lgb vdd vss pfd_inv wn=0.42 wp=0.84 ; minimum

* CLEAR PULSE AFTER THE FALLING REF EDGE
* The seen latch is cleared only after the late flop has closed on the same edge.
xcp1 c1 rl2 vdd vss pfd_inv wn=0.42 wp=0.84 l=0.3 ; long for delay
xcp2 c2 c1 vdd vss pfd_inv wn=0.42 wp=0.84 l=0.3 ; long for delay
xcp3 c3 c2 vdd vss pfd_inv wn=0.42 wp=0.84 l=0.3 ; long for delay
xcp4 c4 c3 vdd vss pfd_inv wn=0.42 wp=0.84 l=0.3 ; long for delay
xcp5 c5 c4 vdd vss pfd_inv wn=0.42 wp=0.84 l=0.3 ; long for delay
xcpn clp c2 c5 vdd vss pfd_nor2 wn=0.42 wp=1.68 ; stacked PMOS doubled

* SEEN LATCH
* clr empties it too, so the first sample after a hold reads a real comparison.
xsl1 seen clp clr seenb vdd vss pfd_nor3 ; minimum NMOS, tripled PMOS
xsl2 seenb lng seen vdd vss pfd_nor2 wn=0.42 wp=1.68 ; stacked PMOS doubled

* LATE FLOP ON THE FALLING REF EDGE
* Master open while ref is high, slave open while ref is low.
xlm1 seen rl2 m rl1 vdd vss pfd_tg ; minimum
xlm2 mb m vdd vss pfd_inv wn=0.42 wp=0.84 ; minimum
xlm3 mf mb vdd vss pfd_inv wn=0.42 wp=0.84 l=0.3 ; weak feedback
xlm4 mf rl1 m rl2 vdd vss pfd_tg ; minimum
xls1 mb rl1 s rl2 vdd vss pfd_tg ; minimum
xls2 late s vdd vss pfd_inv wn=0.84 wp=1.68 ; drives the controller input
xls3 sf late vdd vss pfd_inv wn=0.42 wp=0.84 l=0.3 ; weak feedback
xls4 sf rl2 s rl1 vdd vss pfd_tg ; minimum

* WIRE ESTIMATES
cw_rc rc vss 2f
cw_fc fc vss 2f
cw_qu qu vss 2f
cw_qd qd vss 2f
cw_rst rst vss 3f
cw_rstb rstb vss 3f
cw_up up vss 3f
cw_upb up_b vss 3f
cw_dn dn vss 3f
cw_dnb dn_b vss 3f
cw_r r vss 1f
.ends

* INVERTER
.subckt pfd_inv out in vdd vss wn=0.42 wp=0.84 l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* NAND2
.subckt pfd_nand2 out a b vdd vss wn=0.84 wp=0.84
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* NOR2
.subckt pfd_nor2 out a b vdd vss wn=0.42 wp=1.68
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* NOR3
.subckt pfd_nor3 out a b c vdd vss
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpc out c m2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc out c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

* TRANSMISSION GATE, on when en is high
.subckt pfd_tg a en b enb vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp a enb b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends

* FLOP WITH D TIED HIGH
* x is precharged while clk is low and emptied by rst. A rising clk pulls y low when x is high,
* and only rst brings y back, so q stays high across later clock edges. The weak keeper holds y.
.subckt pfd_flop vdd vss clk rst rstb q
xpa xa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; precharges x within a half period
xpb x rst xa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as xpa
xnr x rst vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; empties x first on reset
xne y x ye vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; evaluate stack, overpowers the keeper
xnf ye clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; overpowers the keeper
xpr y rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reset pull-up
xq q y vdd vss pfd_inv wn=0.84 wp=1.68 ; drives the reset NAND and the output drivers
xkp y q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak keeper
xkn y q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak keeper
cw_x x vss 1f
cw_y y vss 1f
.ends
