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
xp1a ma ia vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 ; small load on the ring node
xn1a ma ia vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; trip point below mid supply, the ring swings to its rail
xp2a oa ma vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98 ; edges under 60 ps into the input stage and 4 fF
xn2a oa ma vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; half the pfet, equal edges
xp1b mb ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 ; small load on the ring node
xn1b mb ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; trip point below mid supply, the ring swings to its rail
xp2b ob mb vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98 ; edges under 60 ps into the input stage and 4 fF
xn2b ob mb vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; half the pfet, equal edges

* LATCH
xlpa ma mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; about half the first inverter
xlna ma mb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; about half the first inverter
xlpb mb ma vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; about half the first inverter
xlnb mb ma vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; about half the first inverter

* WIRE ESTIMATES
cw_ma ma vss 1f
cw_mb mb vss 1f
cw_oa oa vss 2f
cw_ob ob vss 2f
.ends phbuf_pair
