.subckt tbuf vdd vss in out

* TAPER, FANOUT ABOUT THREE
xm1n n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small load on the switch box
xm1p n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the switch box
xm2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38 $ fanout three
xm2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ fanout three
xm3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=2 ad=0.38 as=0.75 pd=3.18 ps=6.36 $ fanout three
xm3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 nf=2 ad=0.93 as=1.86 pd=6.98 ps=13.96 $ fanout three
xm4n out n3 vss vss sky130_fd_pr__nfet_01v8 w=7.0 l=0.15 nf=2 ad=1.02 as=2.03 pd=7.58 ps=15.16 $ 100 fF in 66 ps
xm4p out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=20.0 l=0.15 nf=4 ad=2.90 as=4.35 pd=21.16 ps=31.74 $ 100 fF in 72 ps, equal delay both ways

* WIRE ESTIMATES
cw_n1 n1 vss 1f
cw_n2 n2 vss 2f
cw_n3 n3 vss 3f
.ends tbuf
