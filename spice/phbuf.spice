* Phase buffer for the ring nodes
.subckt phbuf vdd vss i0 i45 i90 i135 i180 i225 i270 i315 p0 p90 p180 p270 pdiv

* BUFFER PAIRS
* One pair per complementary pair of ring nodes, all alike, so every node sees the same load.
xc0 vdd vss i0 i180 p0 p180 phbuf_pair
xc90 vdd vss i90 i270 p90 p270 phbuf_pair
xc45 vdd vss i45 i225 pdiv q225 phbuf_pair
xc135 vdd vss i135 i315 q135 q315 phbuf_pair

* DUMMY LOADS
* Copies of the divider's clock input on the unused odd phases.
xdp135 z135 q135 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; as the divider's clock input
xdn135 z135 q135 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as the divider's clock input
cw_q135 q135 vss 4f
cw_z135 z135 vss 2f
xdp225 z225 q225 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; as the divider's clock input
xdn225 z225 q225 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as the divider's clock input
cw_q225 q225 vss 4f
cw_z225 z225 vss 2f
xdp315 z315 q315 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; as the divider's clock input
xdn315 z315 q315 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as the divider's clock input
cw_q315 q315 vss 4f
cw_z315 z315 vss 2f
.ends phbuf


.subckt phbuf_pair vdd vss ia ib oa ob
* A weak latch across the first inverters moves both edges to the crossing of the
* complementary inputs, so the duty does not follow the ring's rail.
* A rising output comes from the first nfet pulling its node down against the latch pfet, so that
* nfet and the latch set the quadrature error under mismatch. They are wide and the latch long.
xp1a ma ia vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; weaker than the nfet, duty near 50% at every corner
xn1a ma ia vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; sigma(Vt) about 9 mV and a fast fall against the latch; five times the old width costs about 8% of ring speed
xp2a oa ma vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98 ; edges under 60 ps into the input stage and 4 fF
xn2a oa ma vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; half the pfet, equal edges
xp1b mb ib vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; weaker than the nfet, duty near 50% at every corner
xn1b mb ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; sigma(Vt) about 9 mV and a fast fall against the latch; five times the old width costs about 8% of ring speed
xp2b ob mb vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98 ; edges under 60 ps into the input stage and 4 fF
xn2b ob mb vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; half the pfet, equal edges

* LATCH
* Twice the minimum length for matching. A stronger latch delays the flip and spreads it more.
xlpa ma mb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long for matching, a tenth of the first nfet's W/L
xlna ma mb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long for matching, a tenth of the first nfet's W/L
xlpb mb ma vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long for matching, a tenth of the first nfet's W/L
xlnb mb ma vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long for matching, a tenth of the first nfet's W/L

* WIRE ESTIMATES
cw_ma ma vss 2f
cw_mb mb vss 2f
cw_oa oa vss 2f
cw_ob ob vss 2f
.ends phbuf_pair
