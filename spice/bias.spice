.subckt bias vdd vss ib_cp ib_amp ib_ring

* CORE
xp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long for equal branch currents
xp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xp1
xn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; reference diode, long for mirror accuracy
xn2a vp vn nr vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; four units give K = 4
xn2b vp vn nr vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; with xn2a
xn2c vp vn nr vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; with xn2a
xn2d vp vn nr vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; with xn2a
xr nr vss vss sky130_fd_pr__res_high_po w=1 l=25 ; about 8.5 kohm, sets 10 uA at tt

* START-UP
* The pull-up is a weak always-on device, so the start-up costs about 0.5 uA. Once the core runs,
* vn pulls s low and xs1 is off.
xs0 s vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak pull-up
xs2 s vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; overrides xs0 when running
xs1 vp s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; kicks the PMOS gates low

* OUTPUT SINKS
xo1 ib_cp vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1:1 with xn1
xo2 ib_amp vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1:1 with xn1
xo3 ib_ring vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1:1 with xn1

* WIRE ESTIMATES
cw_vn vn vss 4f
cw_vp vp vss 3f
cw_nr nr vss 2f
cw_s s vss 1f
.ends
