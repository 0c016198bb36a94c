# Bias settling read through a 0 V source wanders

In the first settling bench (bias_settle_tt.sp, tt) the output current, read as the current of a 0 V source in series with each load diode, crept from 10.1 to 9.4 uA and back between 0.3 and 1.5 us. The node voltages had stopped moving in the fourth digit by 0.3 us, so this was not the circuit. The trapezoidal integrator leaves a small ringing term in a voltage source's branch current, and on a 10 uA branch it showed up as a few percent.

- We now read the drain current of the load PMOS itself (`@m.xl1.msky130_fd_pr__pfet_01v8[id]`), which is smooth.
- With that probe the outputs are within 2% of their final value 75 ns after the ramp ends at tt, 166 ns at ss_hot and 116 ns at ff_cold.
- Supply currents in the benches are taken from a DC operating point or averaged over a whole cycle, not sampled.
