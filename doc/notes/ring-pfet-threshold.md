# Ring: standard pfet too slow under the starved rail

- We first sized the ring inverters with sky130_fd_pr__pfet_01v8 at l = 0.3 um, for flicker.
- A diode check at 1 uA per square (runs/ring t_p2.sp, tt) gave Vsg = 1.05 V at l = 0.3 and 1.15 V at l = 1. With the rail at 1.2 to 1.4 V that leaves almost no overdrive, and at Vsg = 1.2 V the l = 0.3 device gave 11 uA/um at tt and only 7.8 uA/um at ff_cold (t_p3.sp at the three corners), so its drive even runs against the corner.
- sky130_fd_pr__pfet_01v8_lvt at its minimum l = 0.35 gave 50 uA/um at tt and 41 to 62 uA/um over the corners at the same bias.
- Fix: the ring inverters and latches use pfet_01v8_lvt at l = 0.35 um, with the bulk on the rail to avoid body effect. The inverter nfets went to nfet_01v8_lvt at l = 0.15 later, which lowered the rail needed for a given frequency by about 50 mV (quick tuning runs pn6 against pn8, all three corners).
