* Third-order passive loop filter
.subckt lf vcp vc1 vtune vss

* R1, 20 kohm in two 10 kohm legs
* w=1 keeps the body-width error small, l=29.62 gives 10 kohm with both heads
xr1a vcp r1mid vss sky130_fd_pr__res_high_po w=1 l=29.62
xr1b r1mid vc1 vss sky130_fd_pr__res_high_po w=1 l=29.62

* C1, 12 pF as ten 1.2 pF plates
* top plate on vc1, bottom plate to vss to keep the plate parasitic off the signal
xc1a vc1 vss sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xc1b vc1 vss sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xc1c vc1 vss sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xc1d vc1 vss sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xc1e vc1 vss sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xc1f vc1 vss sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xc1g vc1 vss sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xc1h vc1 vss sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xc1i vc1 vss sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xc1j vc1 vss sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34

* C2, 0.25 pF on the pump output, below the plan's 0.35 pF because the compact core's V-to-I loads vtune harder
xc2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* R3 and C3, the third pole
* the ring's V-to-I gate and wiring add about 30 fF to C3
xr3 vcp vtune vss sky130_fd_pr__res_high_po w=1 l=29.62
xc3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* WIRE ESTIMATES
cw_vcp vcp vss 5f
cw_vc1 vc1 vss 10f
cw_vtune vtune vss 5f
.ends lf
