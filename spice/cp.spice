.subckt cp vdd vss up up_b dn dn_b pump0 pump1 pump2 hold ib_cp ib_amp vcp vc1

* CODE AND HOLD INVERTERS
xi0p p0b pump0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; static controls, minimum size
xi0n p0b pump0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum size
xi1p p1b pump1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as xi0p
xi1n p1b pump1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xi0n
xi2p p2b pump2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as xi0p
xi2n p2b pump2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xi0n
xihp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; hold is slow, minimum size
xihn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum size

* PUMP MIRRORS
* Pump mirrors use 2/2 PMOS and 1/2 NMOS fingers, so ratios are finger counts. Narrow fingers keep
* the capacitance on ps and ns small, because charge stored there follows the vcp ripple and is lost.
xpd ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; diode for the 10 uA from the bias
xpn vn ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 ; 12 uA into the sink diode
xnd vn vn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 ; sink unit diode

* source units, 12 uA per six fingers
xsu0 ps ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 ; code + 1, always on
xsu1 ps gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 ; pump0
xsu2 ps gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 ; pump1
xsu3 ps gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 ; pump2

* sink units
xku0 ns vn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 ; code + 1, always on
xku1 ns gn0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 ; pump0
xku2 ns gn1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06 ; pump1
xku3 ns gn2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=24 ad=3.48 as=3.77 pd=30.96 ps=33.54 ; pump2

* CODE GATE SWITCHES
* The unit gates are switched, not the drains, so the code costs no headroom.
xgp0n ib_cp pump0 gp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; passes a DC gate voltage, minimum size
xgp0p gp0 pump0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; parks the gate at vdd, minimum size
xgp1n ib_cp pump1 gp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum size
xgp1p gp1 pump1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum size
xgp2n ib_cp pump2 gp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum size
xgp2p gp2 pump2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum size
xgn0n vn pump0 gn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; passes a DC gate voltage, minimum size
xgn0k gn0 p0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; parks the gate at vss, minimum size
xgn1n vn pump1 gn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum size
xgn1k gn1 p1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum size
xgn2n vn pump2 gn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum size
xgn2k gn2 p2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum size

* STEERING
* Low-threshold PMOS keep the source in saturation with vcp at 1.25 V and vdd at 1.71 V.
xsv pv up_b ps vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; source to vcp
xsd pd up ps vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; source to dummy
xkv nv dn ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; vcp to sink
xkd nd dn_b ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dummy to sink

* STEERING LOAD DUMMIES
* Each of up, up_b, dn and dn_b carries one switch PMOS and one switch NMOS gate, so the four
* edges see the same load and the up and dn pulses come out equally wide.
xdu vss up vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of xkv
xdub vss up_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of xkd
xdd vdd dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half of xsd, its channel forms over more of the swing
xddb vdd dn_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half of xsv

* HOLD BLOCKING AND STEERING
* Series devices open the vcp paths in hold, and copies that never open sit in the dummy paths
* so that both paths drop the same voltage.
xhpv vcp hold pv vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; open in hold
xhpd dm vss pd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; always on, matches xhpv
xhnv vcp holdb nv vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; open in hold
xhnd dm vdd nd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; always on, matches xhnv
xhps dm holdb ps vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; source to dummy in hold
xhns dm hold ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sink from dummy in hold

* AMPLIFIER BIAS
xad ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; diode for the 10 uA from the bias
xan na ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; 10 uA into the NMOS diode
xand na na vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; NMOS bias for the preset buffer

* The amplifier tails get diodes of their own. Their large gates and the drain swing of the tails
* would otherwise kick ib_amp and na, which also bias the preset buffer. The PMOS tail diode charges
* about 4 pF of gate from 10 uA, so pb settles about 0.45 us after the supply, inside the bias wait.
xat nb ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; 10 uA into the NMOS tail diode
xatd nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; NMOS tail diode, as xand
xpt pb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; 10 uA out of the PMOS tail diode
xptd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; PMOS tail diode, as xad

* REPLICA AMPLIFIER
* Two single-stage OTAs in parallel. The NMOS pair covers the top of the window and the PMOS pair
* the bottom, and both are low-threshold so they overlap around 0.8 V at 1.71 V. During a long up or
* dn pulse the idle half of the pump draws its whole current from dm, so near either end of the
* window one OTA alone must source or sink 96 uA at code 7. Each tail is 130 uA for that reason.
xant nt nb vss vss sky130_fd_pr__nfet_01v8 w=130 l=2 nf=65 ad=19.14 as=19.14 pd=151.1 ps=151.1 ; 13 times xatd, 130 uA tail
xan1 nm1 vcp nt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; twice the width for gm at 65 uA, gate still small on vcp
xan2 dm dm nt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; matches xan1
xal1 nm1 nm1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; wide for 130 uA, Vsg stays near 0.7 V so the pair is saturated at 1.25 V
xal2 dm nm1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; matches xal1, sources up to the tail into dm
xapt pt pb vdd vdd sky130_fd_pr__pfet_01v8 w=260 l=2 nf=65 ad=38.28 as=38.28 pd=283.1 ps=283.1 ; 13 times xptd, 130 uA tail
xap1 pm1 vcp pt vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; twice the width for gm at 65 uA, gate still small on vcp
xap2 dm dm pt vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; matches xap1
xbl1 pm1 pm1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; wide for 130 uA, Vgs near 0.8 V leaves the PMOS pair saturated at 0.45 V
xbl2 dm pm1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; matches xbl1, sinks up to the tail from dm
xcdm vss dm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 0.85 pF, small enough that dm follows vcp within 30 mV by the next comparison

* PRESET REFERENCE
* The divider and the buffer below draw current only in hold.
xr0 vtop holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; divider enable
xr1 vtop vr vss sky130_fd_pr__res_high_po w=0.35 l=84 ; divider at 0.58 vdd, the buffer sits about 0.1 V lower
xr2 vr vss vss sky130_fd_pr__res_high_po w=0.35 l=116 ; 190 kohm in all, 9 uA in hold

* PRESET BUFFER
* Class AB follower pair. A large error turns one output device hard on, so C1 slews through
* the switch, and the standing current of about 200 uA sets the last millivolts.
xbe1 bs ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 ; 40 uA
xbe2 ba holdb bs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; enable
xbf1 vss vr ba ba sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; level shift up
xbe3 ba holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; parks the NMOS output off
xbn1 bt na vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 ; 40 uA
xbe4 bb hold bt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; enable
xbf2 vdd vr bb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; level shift down
xbe5 bb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; parks the PMOS output off
xbon vdd ba vpre vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; eight times xbf2, sources into vpre
xbop vss bb vpre vpre sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; eight times xbf1, sinks from vpre

* PRESET SWITCHES
* Low-threshold pass gates, because the standard PMOS barely conducts between 0.8 and 1.5 V.
xsw1n vcp hold vpre vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 1 kohm with the PMOS at ss_hot
xsw1p vcp holdb vpre vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; carries the top of the range
xsw2n vc1 hold vpre vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xsw1n
xsw2p vc1 holdb vpre vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as xsw1p

* WIRE ESTIMATES
cw_ps ps vss 5f
cw_ns ns vss 5f
cw_pv pv vss 2f
cw_pd pd vss 2f
cw_nv nv vss 2f
cw_nd nd vss 2f
cw_dm dm vss 5f
cw_vcp vcp vss 5f
cw_vpre vpre vss 5f
.ends
