# Phase buffer: slow rising edge and short duty

- First sizing: first inverter nfet 0.84 um and pfet 0.84 um, output inverter nfet 1.26 um and pfet 2.52 um. At 800 MHz (tune_dev_tt, band 6) p0 rose in 71 ps (10 to 90%) and was high for only 45% of the period.
- The first inverter's trip point sat too high for a ring node that swings only to the starved rail (about 1.3 V), and the output pfet was too small for the standard input stage plus 4 fF.
- A first resize (first inverter nfet 1.0 um with pfet 0.7 um, output pfet 3.4 um) still gave 61 ps rise and 45% duty at 815 MHz, because the rail, and with it the ring swing, is lower in the middle of a band than at its top (q_pn16_pb1_tt).
- Fix: first inverter nfet 1.2 um with pfet 0.6 um, output inverter nfet 2.1 um with pfet 4.2 um. At 813 MHz p0 rises in 55 ps and falls in 57 ps, with 47.5% duty (q_final_tt, tt). The duty still moves with the rail voltage, so it varies a few percent across bands and vtune.
- That sizing still gave 44.4% duty at ff_cold and 54.4% at ss_hot near 820 MHz (q_final_ff_cold, q_final_ss_hot, with the buffer chains of that time), because the first inverter's trip point is fixed while the ring's rail moves with corner and code.
- Fix: the two nodes of each ring stage feed a buffer pair whose first inverters are joined by a weak cross-coupled latch (0.5 um devices), so both edges move to the crossing of the complementary inputs. The first pfet went up to 0.9 um against a 1.0 um nfet, because a weak pfet made the rising edge at the latch node late. Duty became 49.9% at tt, 51.7% at ss_hot and 50.2% at ff_cold, with 56 ps rise and 46 ps fall at tt (q_pb7_tt, q_pb7_ss_hot, q_pb7_ff_cold).
