# Minimum pulse too long with four slow inverters in the reset

The first reset path had four inverters at L = 0.3 between the AND of the flops and the reset NAND. In the one-edge bench (one_tt.sp, tt) the dn pulse at 0.3 ns error was 650 ps wide, so the up and dn pulses in lock would have been about 650 ps, and the reset pull-up of the flop fought the evaluate stack until x was empty.

We dropped two of the inverters, doubled the device that empties x and the reset pull-up on y, and drove rstb from a larger inverter. The minimum pulse is now about 360 ps at tt, of which about 200 ps is the reset path from q to rst.
