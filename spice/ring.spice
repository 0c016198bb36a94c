* Four-phase ring oscillator with band bank
.subckt ring vdd vss vtune band0 band1 band2 en ib_ring o0 o45 o90 o135 o180 o225 o270 o315

* FIXED CURRENT
xbias ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; takes the 10 uA of ib_ring, low overdrive for rail compliance
xfix rail ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=1 nf=18 ad=20.9 as=20.9 pd=154 ps=154 ; fixed part, 180 uA

* TUNING CURRENT
xnref nb ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA copy for the nfet bias
xndio nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nfet diode, long for matching
* Low side. The pfet takes (vdd - vtune - vsg)/R from the sink, and the diode td carries
* the rest, which grows with vtune until the pfet turns off near vdd - 0.45 V.
xnsink td nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9 ; 50 uA, above the pfet half at the window bottom at ff_cold
xrdegp vdd vsp vss sky130_fd_pr__res_high_po w=1 l=80 ; about 27 kohm, low-side gain
xvip td vtune vsp vsp sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 ; lvt in its own well, stays on up to the window top
* High side. The lvt nfet adds (vtune - vgs)/R from about 0.6 V up. The tail nfet in series
* is in triode inside the window and limits the current above it.
xvin td vtune vsn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; lvt, conducts from about 0.6 V
xrdegn vsn vtl vss sky130_fd_pr__res_high_po w=1 l=30 ; about 10 kohm, high-side gain
xlim vtl nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=3.48 as=3.48 pd=27.5 ps=27.5 ; limits the high side to 60 uA
xnmin td nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; 20 uA floor keeps the td pole fast
xtdio td td vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 ; l=0.5 for a small gate load on td
xtune rail td vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=100 ad=58 as=58 pd=458 ps=458 ; 10 times the tuning diode
xcrail rail vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF rail decoupling

* START CONTROL
* en reaches stage 0 through an RC of about 1 ns, so a power-up with en already high
* still starts from the held state.
xren en en_rc vss sky130_fd_pr__res_high_po w=1 l=59 ; 20 kohm
xcen en_rc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF
xibp run_b en_rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; static, twice the nfet
xibn run_b en_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xirp run run_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; drives the stage 0 switches
xirn run run_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the stage 0 switches

* STAGES
* While run is low, stage 0 is switched off and holds o0 low and o180 high.
xs0 rail vss o135 o315 o0 o180 run run_b run_b run vss rail ring_stage
xs1 rail vss o180 o0 o45 o225 vdd vss vss rail vss rail ring_stage
xs2 rail vss o225 o45 o90 o270 vdd vss vss rail vss rail ring_stage
xs3 rail vss o270 o90 o135 o315 vdd vss vss rail vss rail ring_stage

* BAND DECODER
* Unit k is switched in while the band is below k, so the bank is thermometer coded.
xd1pa d1a band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; three in series
xd1pb d1b band1 d1a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; three in series
xd1pc s1 band2 d1b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; three in series
xd1na s1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xd1nb s1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xd1nc s1 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xd2pa d2a band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; static
xd2pb s2 band2 d2a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; static
xd2na s2 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xd2nb s2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xd3pa d3a band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; static
xd3pb d3a band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; static
xd3pc s3 band2 d3a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; static
xd3na s3 band0 d3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xd3nb d3b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xd3nc s3 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xd4p s4 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; static, twice the nfet
xd4n s4 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xd5pa d5a band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; static
xd5pb s5 band1 d5a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; static
xd5pc s5 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; static
xd5na d5b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xd5nb d5b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xd5nc s5 band2 d5b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xd6pa s6 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; static
xd6pb s6 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; static
xd6na s6 band1 d6a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xd6nb d6a band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xd7pa s7 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; static
xd7pb s7 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; static
xd7pc s7 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; static
xd7na s7 band0 d7a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xd7nb d7a band1 d7b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xd7nc d7b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum

* BANK
xb0 o0 vss s1 s2 s3 s4 s5 s6 s7 ring_bank
xb45 o45 vss s1 s2 s3 s4 s5 s6 s7 ring_bank
xb90 o90 vss s1 s2 s3 s4 s5 s6 s7 ring_bank
xb135 o135 vss s1 s2 s3 s4 s5 s6 s7 ring_bank
xb180 o180 vss s1 s2 s3 s4 s5 s6 s7 ring_bank
xb225 o225 vss s1 s2 s3 s4 s5 s6 s7 ring_bank
xb270 o270 vss s1 s2 s3 s4 s5 s6 s7 ring_bank
xb315 o315 vss s1 s2 s3 s4 s5 s6 s7 ring_bank

.ends ring

.subckt ring_stage rail vss xa xb ya yb run run_b hold_a hold_b off_n off_p

* STAGE SWITCHES
* Only stage 0 switches them. The others keep them on so that every stage has the same delay.
xps ph run_b rail rail sky130_fd_pr__pfet_01v8 w=45 l=0.15 ad=13 as=13 pd=90.6 ps=90.6 ; six times the inverter pfet, small drop
xns nl run vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.6 ps=44.6 ; six times the inverter nfet

* INVERTERS
xpma ya xa ph rail sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.17 as=2.17 pd=15.6 ps=15.6 ; lvt for overdrive under the rail, twice the nfet
xnma ya xa nl vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08 ; lvt, sets the speed of the top band
xpmb yb xb ph rail sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.17 as=2.17 pd=15.6 ps=15.6 ; lvt for overdrive under the rail, twice the nfet
xnmb yb xb nl vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08 ; lvt, sets the speed of the top band

* LATCH
* The latch has its own switches. Sharing the inverter switch nodes would leave a path
* from yb to ya through them while the stage is held.
xpsl phl run_b rail rail sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6 ; six times the latch pfet
xnsl nll run vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6 ; six times the latch nfet
xlpa ya yb phl rail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half the inverter, so the latched state is unstable
xlna ya yb nll vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the inverter
xlpb yb ya phl rail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half the inverter
xlnb yb ya nll vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the inverter

* HOLD DEVICES
xhna ya hold_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, the stage and its latch are off while it holds
xhpa ya off_p rail rail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; copy of hpb, kept off
xhnb yb off_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; copy of hna, kept off
xhpb yb hold_b rail rail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; holds yb high while the stage is off
.ends ring_stage

.subckt ring_bank node vss s1 s2 s3 s4 s5 s6 s7
* Unit k is about 0.2 x 1.2^(7-k) of the node load at band 7, so each band step is near 1.2.
* Switch width 1 um per 16 fF keeps Ron x C under 10 ps.
xc1 node x1 sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24 ; 36 fF
xm1 x1 s1 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.652 as=0.652 pd=5.08 ps=5.08 ; switch for 36 fF
xc2 node x2 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87 ; 30 fF
xm2 x2 s2 vss vss sky130_fd_pr__nfet_01v8 w=1.88 l=0.15 ad=0.545 as=0.545 pd=4.34 ps=4.34 ; switch for 30 fF
xc3 node x3 sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54 ; 25 fF
xm3 x3 s3 vss vss sky130_fd_pr__nfet_01v8 w=1.56 l=0.15 ad=0.452 as=0.452 pd=3.7 ps=3.7 ; switch for 25 fF
xc4 node x4 sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24 ; 21 fF
xm4 x4 s4 vss vss sky130_fd_pr__nfet_01v8 w=1.31 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2 ; switch for 21 fF
xc5 node x5 sky130_fd_pr__cap_mim_m3_1 w=2.92 l=2.92 ; 17 fF
xm5 x5 s5 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=0.15 ad=0.307 as=0.307 pd=2.7 ps=2.7 ; switch for 17 fF
xc6 node x6 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65 ; 14 fF
xm6 x6 s6 vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.255 as=0.255 pd=2.34 ps=2.34 ; switch for 14 fF
xc7 node x7 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 ; 12 fF
xm7 x7 s7 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 ; switch for 12 fF
.ends ring_bank
