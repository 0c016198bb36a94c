# Ring: held state lost against the latch

- With en low, stage 0 is switched off and two small devices hold o0 low and o180 high. After the latch went to half the inverter width, the hold devices (nfet 0.42 um, pfet 0.84 um) could no longer overpower the latch, which still ran from the rail. At tt the ring stopped in the opposite state (o0 at 1.53 V, o180 at 0.07 V) and drew 0.44 mA through the contention (runs/ring st_op_b7_tt_pn14).
- Moving the latch onto the stage switch nodes left a path from o180 through the on inverter nfet, the shared switch node and the on latch nfet to o0. The held levels were 0.29 V and 1.10 V, the next stages drew crowbar current, and the ring took 0.32 mA while stopped (st_op_b7_tt_pn15).
- Fix: the latch has its own pair of switches in every stage, apart from the inverter switches. The held state is then o0 = 0, o180 = vdd and the same pattern down the ring, with 0.10 mA left in the bias branches, at all three corners (st_op_b7_*_pn16). Restart after the hold was clean in every case.
