* Ring at band 7 and the top of the control window, with the phase buffer and its loads
.include bench_parts.spice
.include ../spice/phbuf.spice
.include ../spice/bias.spice

vdd vdd 0 {vdd}

* CONTROLS
* vtune at the top of the tuning bench's window, the band and the enable through 1 kohm
vtune tune_src 0 1.25
rtune tune_src vtune 10k
vband0 band0_src 0 {vdd}
rband0 band0_src band0 1k
vband1 band1_src 0 {vdd}
rband1 band1_src band1 1k
vband2 band2_src 0 {vdd}
rband2 band2_src band2 1k
ven ring_en_src 0 pwl(0 0 1n 0 1.1n {vdd})
ren ring_en_src ring_en 1k

* RING AND LOADS
xring vdd 0 vtune band0 band1 band2 ring_en ib_ring o0 o45 o90 o135 o180 o225 o270 o315 ring
xphbuf vdd 0 o0 o45 o90 o135 o180 o225 o270 o315 p0 p90 p180 p270 pdiv phbuf
xbias vdd 0 ib_cp ib_amp ib_ring bias
xcpdiode_p1 ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xcpdiode_p2 ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xload_p0 p0 vdd 0 bench_stage
xload_p90 p90 vdd 0 bench_stage
xload_p180 p180 vdd 0 bench_stage
xload_p270 p270 vdd 0 bench_stage
xload_pdiv pdiv vdd 0 bench_stage

* en comes as soon as the operating point is set, because the bias filters are shorted while the ring is stopped.
* With band 7 every bank unit is off, and its floating plate settles over about 0.5 us, so ten periods from 50 ns
* read about 0.2% below the settled frequency, on the safe side of the row.
.option method=trap klu
.tran 5p 66n 0 20p
.meas tran ten_periods trig v(p0) val={vdd/2} td=50n rise=1 targ v(p0) val={vdd/2} td=50n rise=11
.meas tran f_high_mhz param='10 / ten_periods / 1e6'
.end
