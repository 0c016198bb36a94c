* Four-phase ring oscillator with band bank
.subckt ring vdd vss vtune band0 band1 band2 en ib_ring o0 o45 o90 o135 o180 o225 o270 o315

* FIXED CURRENT
xbias ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; takes the 10 uA of ib_ring, low overdrive for rail compliance
xfix rail ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=172 l=1 nf=43 ad=49.9 as=49.9 pd=369 ps=369 ; fixed part, 430 uA

* TUNING CURRENT
xnref nb ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA copy for the nfet bias
xndio nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nfet diode, long for matching
xnsink td nb vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=9 ad=5.22 as=5.22 pd=41.2 ps=41.2 ; 90 uA, above the pair's 75 uA at the window bottom
* Low side. A degenerated pfet pair compares vtune with nb, so its share of td runs from twice
* the tail current at the window bottom to none above 1 V and never depends on vdd.
xpt1 sp1 ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.6 ps=30.6 ; 37.5 uA tail
xpt2 sp2 ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.6 ps=30.6 ; 37.5 uA tail
xrdegp sp1 sp2 vss sky130_fd_pr__res_high_po w=1 l=24 ; about 8 kohm, low-side gain, steep for the short reach below vpre at ss_hot
xvip td vtune sp1 sp1 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 ; lvt in its own well, on at the window bottom
xvir vss nb sp2 sp2 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6 ; matches xvip
* High side. The lvt nfet adds (vtune - vgs)/R from about 0.6 V up. The tail nfet in series
* is in triode inside the window and limits the current above it.
xvin td vtune vsn vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.6 ps=36.6 ; lvt, conducts from about 0.6 V
xrdegn vsn vtl vss sky130_fd_pr__res_high_po w=1 l=16.8 ; about 5.6 kohm, high-side gain
xlim vtl nb vss vss sky130_fd_pr__nfet_01v8 w=22 l=1 nf=11 ad=6.38 as=6.38 pd=50.4 ps=50.4 ; limits the high side to 110 uA
xnmin td nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3 ; 40 uA floor keeps the td pole fast
xtdio td td vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=28 ad=16.2 as=16.2 pd=128 ps=128 ; l=0.5 for a small gate load on td; a seventeenth of the tuning mirror, which centres the bank between band 0 at ff_cold and band 7 at ss_hot on the extracted ring
xtune rail td vdd vdd sky130_fd_pr__pfet_01v8 w=960 l=0.5 nf=480 ad=278 as=278 pd=2198 ps=2198 ; 17 times the tuning diode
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
xps ph run_b rail rail sky130_fd_pr__pfet_01v8 w=108 l=0.15 ad=31.32 as=31.32 pd=216.58 ps=216.58 ; six times the inverter pfet, small drop
xns nl run vss vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 ad=15.66 as=15.66 pd=108.58 ps=108.58 ; six times the inverter nfet

* INVERTERS
xpma ya xa ph rail sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; lvt for overdrive under the rail, twice the nfet
xnma ya xa nl vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; lvt, wide against about 46 fF of drawn wiring on each node
xpmb yb xb ph rail sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; lvt for overdrive under the rail, twice the nfet
xnmb yb xb nl vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; lvt, wide against about 46 fF of drawn wiring on each node

* LATCH
* The latch has its own switches. Sharing the inverter switch nodes would leave a path
* from yb to ya through them while the stage is held.
xpsl phl run_b rail rail sky130_fd_pr__pfet_01v8 w=54 l=0.15 ad=15.66 as=15.66 pd=108.58 ps=108.58 ; six times the latch pfet
xnsl nll run vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58 ; six times the latch nfet
xlpa ya yb phl rail sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; half the inverter, so the latched state is unstable
xlna ya yb nll vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; half the inverter
xlpb yb ya phl rail sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; half the inverter
xlnb yb ya nll vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; half the inverter

* HOLD DEVICES
xhna ya hold_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, the stage and its latch are off while it holds
xhpa ya off_p rail rail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; copy of hpb, kept off
xhnb yb off_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; copy of hna, kept off
xhpb yb hold_b rail rail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; holds yb high while the stage is off
.ends ring_stage

.subckt ring_bank node vss s1 s2 s3 s4 s5 s6 s7
* Unit k is 0.15 x 1.15^(7-k) of 195 fF, the node load at band 7 with the drawn node wiring,
* so each band step is near 1.15.
* Switch width 1 um per 16 fF keeps Ron x C under 10 ps.
xc1 node x1 sky130_fd_pr__cap_mim_m3_1 w=5.82 l=5.82 ; 68 fF
xm1 x1 s1 vss vss sky130_fd_pr__nfet_01v8 w=4.23 l=0.15 ad=1.227 as=1.227 pd=9.04 ps=9.04 ; switch for 68 fF
xc2 node x2 sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42 ; 59 fF
xm2 x2 s2 vss vss sky130_fd_pr__nfet_01v8 w=3.68 l=0.15 ad=1.067 as=1.067 pd=7.94 ps=7.94 ; switch for 59 fF
xc3 node x3 sky130_fd_pr__cap_mim_m3_1 w=5.06 l=5.06 ; 51 fF
xm3 x3 s3 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 ; switch for 51 fF
xc4 node x4 sky130_fd_pr__cap_mim_m3_1 w=4.72 l=4.72 ; 44 fF
xm4 x4 s4 vss vss sky130_fd_pr__nfet_01v8 w=2.78 l=0.15 ad=0.806 as=0.806 pd=6.14 ps=6.14 ; switch for 44 fF
xc5 node x5 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 ; 39 fF
xm5 x5 s5 vss vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.702 as=0.702 pd=5.42 ps=5.42 ; switch for 39 fF
xc6 node x6 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1 ; 34 fF
xm6 x6 s6 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; switch for 34 fF
xc7 node x7 sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82 ; 29 fF
xm7 x7 s7 vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=0.15 ad=0.531 as=0.531 pd=4.24 ps=4.24 ; switch for 29 fF
.ends ring_bank
