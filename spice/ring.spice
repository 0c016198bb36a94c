* Four-phase ring oscillator with band bank
.subckt ring vdd vss vtune band0 band1 band2 en ib_ring o0 o45 o90 o135 o180 o225 o270 o315

* BIAS REFERENCES
* Each reference device has ten times the area of the first ring's at the same W/L, and an RC of 130 to 300 kHz
* lies between it and its mirror gates, well below the loop's 2 to 5 MHz, so their flicker noise is filtered where
* the loop can't correct it. While the ring is stopped a switch shorts each resistor, so the filtered gates follow
* their diodes, and the start-up below brings them there within the controller's bias wait after a supply ramp.
xbias ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=3.2 ad=3.65 as=3.65 pd=25.8 ps=25.8 ; takes the 10 uA of ib_ring, 40 um2 against 4 for flicker
xrib ib_ring ibf vss sky130_fd_pr__res_high_po w=0.35 l=250 ; about 250 kohm
xcib1 ibf vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; about 0.8 pF to vdd, the largest plate the rules allow
xcib2 ibf vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; with xcib1 and the gates, a pole near 300 kHz
xbib ibf run_b ib_ring vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; shorts xrib while stopped; an nfet, because a pfet is off with ibf near 0.5 V
xnref nb ibf vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=3.2 ad=3.65 as=3.65 pd=25.8 ps=25.8 ; 10 uA copy for the nfet bias, the geometry of xbias
xndio nb nb vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=3.2 ad=1.83 as=1.83 pd=13.2 ps=13.2 ; nfet diode, 20 um2 against 2
xrnb nb nbf vss sky130_fd_pr__res_high_po w=0.35 l=250 ; about 250 kohm
xcnb1 nbf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; about 0.8 pF to vss
xcnb2 nbf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; with xcnb1 and the long sink gates, a pole near 130 kHz
xbnb nbf run_b nb vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; shorts xrnb while stopped; lvt and wide, for 0.25 V of overdrive at ss and -40 C with nb at 0.75 V
xbnbp nbf run nb vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; off while the ring runs, its gate overlap on run cancels the channel charge xbnb leaves on nbf when it opens

* FILTER START-UP
* After a fast supply ramp ibf starts at vdd and nbf at 0 V, on the side where each diode is off and only the
* 10 uA reference moves it, which takes several microseconds through the filters. While the ring is stopped a kick
* device pulls each filtered gate towards its level until a sense device of its diode's geometry, loaded by about
* 0.5 uA, turns on at least 130 mV short of the level, and the diode brings it the rest of the way through the
* shorting switch. While the ring runs the loads are off, the sense devices carry no current and both kicks are off.
xnsense nb_sense nbf vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=3.2 ad=1.83 as=1.83 pd=13.2 ps=13.2 ; the geometry of xndio at a twentieth of its current
xnload nb_sense run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; about 0.5 uA while stopped
xnsp nb_kick_b nb_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; static, twice the nfet
xnsn nb_kick_b nb_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xnkick nbf nb_kick_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 90 uA, nbf's 4.8 pF to the sense level in about 40 ns
xisense ib_sense ibf vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=3.2 ad=3.65 as=3.65 pd=25.8 ps=25.8 ; the geometry of xbias at a twentieth of its current
xiweak ib_weak run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; about 0.5 uA while stopped
xiwdio ib_weak ib_weak vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; diode for the sense load
xiload ib_sense ib_weak vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; copies it as the sense load
xisp ib_kick ib_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; static, twice the nfet
xisn ib_kick ib_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xikick ibf ib_kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; about 50 uA at 1 V, ibf's 2.5 pF to the sense level in about 40 ns

* TUNING CURRENT
* Copies that stay in saturation have the reference's geometry. The tails and the limiter are l=1, where a 4 um
* pfet finger carries about 13.6 uA and a 2 um nfet finger 6.6 uA from the long references at tt.
xnsink td nbf vss vss sky130_fd_pr__nfet_01v8 w=60.8 l=3.2 nf=8 ad=17.6 as=17.6 pd=122 ps=122 ; 96.5 uA, near the pair's 103 uA at the window bottom, the geometry of xndio
xnmin td nbf vss vss sky130_fd_pr__nfet_01v8 w=44.1 l=3.2 nf=6 ad=12.8 as=12.8 pd=88.8 ps=88.8 ; 70 uA floor, which keeps the td pole fast and carries the fixed part of the rail current
* Low side. A degenerated pfet pair compares vtune with nb, so its share of td runs from twice
* the tail current at the window bottom to none above 1 V and never depends on vdd.
xpt1 sp1 ibf vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=1 nf=4 ad=4.41 as=4.41 pd=31 ps=31 ; 51.5 uA tail; short, because it enters triode at the window top and its gate charge would move ibf
xpt2 sp2 ibf vdd vdd sky130_fd_pr__pfet_01v8 w=15.2 l=1 nf=4 ad=4.41 as=4.41 pd=31 ps=31 ; 51.5 uA tail
xrdegp sp1 sp2 vss sky130_fd_pr__res_high_po w=1 l=17.5 ; about 5.9 kohm, 0.3 V of span with the tails
xvip td vtune sp1 sp1 sky130_fd_pr__pfet_01v8_lvt w=17 l=0.5 ad=4.93 as=4.93 pd=34.6 ps=34.6 ; lvt in its own well, on at the window bottom
xvir vss nb sp2 sp2 sky130_fd_pr__pfet_01v8_lvt w=17 l=0.5 ad=4.93 as=4.93 pd=34.6 ps=34.6 ; matches xvip; on nb, not nbf, because its source follows vtune and would move the filtered node
* High side. The lvt nfet adds (vtune - vgs)/R from about 0.6 V up. The tail nfet in series
* is in triode inside the window and limits the current above it.
xvin td vtune vsn vss sky130_fd_pr__nfet_01v8_lvt w=19.3 l=0.5 ad=5.6 as=5.6 pd=39.2 ps=39.2 ; lvt, conducts from about 0.6 V
xrdegn vsn vtl vss sky130_fd_pr__res_high_po w=1 l=15.5 ; about 5.3 kohm, high-side gain
xlim vtl nbf vss vss sky130_fd_pr__nfet_01v8 w=35.5 l=1 nf=8 ad=10.3 as=10.3 pd=71.6 ps=71.6 ; limits the high side to about 117 uA; short, because it is in triode inside the window and its gate charge would move nbf
xtdio td td vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.35 nf=28 ad=16.2 as=16.2 pd=113 ps=113 ; l=0.35 for a small gate load on td, wide for a low overdrive, so the mirror keeps its headroom at 1.71 V
xtune rail td vdd vdd sky130_fd_pr__pfet_01v8 w=688 l=0.35 nf=344 ad=200 as=200 pd=1.38e+03 ps=1.38e+03 ; 12.3 times the tuning diode, which centres the bank between band 0 at ff_cold and band 7 at ss_hot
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
xps ph run_b rail rail sky130_fd_pr__pfet_01v8 w=81 l=0.15 ad=23.49 as=23.49 pd=162.6 ps=162.6 ; six times the inverter pfet, small drop
xns nl run vss vss sky130_fd_pr__nfet_01v8 w=40.5 l=0.15 ad=11.74 as=11.74 pd=81.58 ps=81.58 ; six times the inverter nfet

* INVERTERS
xpma ya xa ph rail sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.35 ad=3.915 as=3.915 pd=27.58 ps=27.58 ; lvt for overdrive under the rail, twice the nfet
xnma ya xa nl vss sky130_fd_pr__nfet_01v8_lvt w=6.75 l=0.15 ad=1.957 as=1.957 pd=14.08 ps=14.08 ; lvt, 1.35 times the first ring's, for 20 fF of wiring on each node and 800 MHz at ss_hot with room for extraction
xpmb yb xb ph rail sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.35 ad=3.915 as=3.915 pd=27.58 ps=27.58 ; lvt for overdrive under the rail, twice the nfet
xnmb yb xb nl vss sky130_fd_pr__nfet_01v8_lvt w=6.75 l=0.15 ad=1.957 as=1.957 pd=14.08 ps=14.08 ; lvt, 1.35 times the first ring's, for 20 fF of wiring on each node and 800 MHz at ss_hot with room for extraction

* LATCH
* The latch has its own switches. Sharing the inverter switch nodes would leave a path
* from yb to ya through them while the stage is held.
xpsl phl run_b rail rail sky130_fd_pr__pfet_01v8 w=40.5 l=0.15 ad=11.74 as=11.74 pd=81.58 ps=81.58 ; six times the latch pfet
xnsl nll run vss vss sky130_fd_pr__nfet_01v8 w=20.25 l=0.15 ad=5.872 as=5.872 pd=41.08 ps=41.08 ; six times the latch nfet
xlpa ya yb phl rail sky130_fd_pr__pfet_01v8_lvt w=6.75 l=0.35 ad=1.957 as=1.957 pd=14.08 ps=14.08 ; half the inverter, so the latched state is unstable
xlna ya yb nll vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 ; half the inverter
xlpb yb ya phl rail sky130_fd_pr__pfet_01v8_lvt w=6.75 l=0.35 ad=1.957 as=1.957 pd=14.08 ps=14.08 ; half the inverter
xlnb yb ya nll vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 ; half the inverter

* HOLD DEVICES
xhna ya hold_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, the stage and its latch are off while it holds
xhpa ya off_p rail rail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; copy of hpb, kept off
xhnb yb off_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of hna, kept off
xhpb yb hold_b rail rail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; holds yb high while the stage is off
.ends ring_stage

.subckt ring_bank node vss s1 s2 s3 s4 s5 s6 s7
* Unit k is 0.17 x 1.17^(7-k) of 155 fF, the node load at band 7 with 20 fF of node wiring,
* so each band step is near 1.17.
* Switch width 1 um per 16 fF keeps Ron x C under 10 ps.
xc1 node x1 sky130_fd_pr__cap_mim_m3_1 w=5.81 l=5.81 ; 68 fF
xm1 x1 s1 vss vss sky130_fd_pr__nfet_01v8 w=4.22 l=0.15 ad=1.225 as=1.225 pd=9.03 ps=9.03 ; switch for 68 fF
xc2 node x2 sky130_fd_pr__cap_mim_m3_1 w=5.37 l=5.37 ; 58 fF
xm2 x2 s2 vss vss sky130_fd_pr__nfet_01v8 w=3.61 l=0.15 ad=1.047 as=1.047 pd=7.80 ps=7.80 ; switch for 58 fF
xc3 node x3 sky130_fd_pr__cap_mim_m3_1 w=4.97 l=4.97 ; 49 fF
xm3 x3 s3 vss vss sky130_fd_pr__nfet_01v8 w=3.09 l=0.15 ad=0.895 as=0.895 pd=6.75 ps=6.75 ; switch for 49 fF
xc4 node x4 sky130_fd_pr__cap_mim_m3_1 w=4.59 l=4.59 ; 42 fF
xm4 x4 s4 vss vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 ad=0.765 as=0.765 pd=5.86 ps=5.86 ; switch for 42 fF
xc5 node x5 sky130_fd_pr__cap_mim_m3_1 w=4.25 l=4.25 ; 36 fF
xm5 x5 s5 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.654 as=0.654 pd=5.09 ps=5.09 ; switch for 36 fF
xc6 node x6 sky130_fd_pr__cap_mim_m3_1 w=3.93 l=3.93 ; 31 fF
xm6 x6 s6 vss vss sky130_fd_pr__nfet_01v8 w=1.93 l=0.15 ad=0.559 as=0.559 pd=4.43 ps=4.43 ; switch for 31 fF
xc7 node x7 sky130_fd_pr__cap_mim_m3_1 w=3.63 l=3.63 ; 26 fF
xm7 x7 s7 vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.478 as=0.478 pd=3.87 ps=3.87 ; switch for 26 fF
.ends ring_bank
