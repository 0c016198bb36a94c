* Clock generator top level
.subckt clockgen vdd vss ref div_rst_b n0 n1 n2 n3 band0 band1 band2 pump0 pump1 pump2 hold ring_en
+ sel0 sel1 div0 div1 en sw_rst_b fb late tclk

* BIAS
xbias vdd vss ib_cp ib_amp ib_ring bias

* LOOP
xpfd vdd vss ref fb hold up up_b dn dn_b late pfd
xcp vdd vss up up_b dn dn_b pump0 pump1 pump2 hold ib_cp ib_amp vcp vc1 cp
xlf vcp vc1 vtune vss lf

* OSCILLATOR AND PHASES
xring vdd vss vtune band0 band1 band2 ring_en ib_ring o0 o45 o90 o135 o180 o225 o270 o315 ring
xphbuf vdd vss o0 o45 o90 o135 o180 o225 o270 o315 p0 p90 p180 p270 pdiv phbuf

* FEEDBACK DIVIDER
xdiv vdd vss pdiv n0 n1 n2 n3 div_rst_b fb div

* TILE CLOCK
xswbox vdd vss p0 p90 p180 p270 sel0 sel1 div0 div1 en sw_rst_b tck swbox
xtbuf vdd vss tck tclk tbuf
.ends clockgen
