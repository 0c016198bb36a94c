# Low-threshold PMOS refuse L = 0.15

The first cp netlist stopped in the DC bench (cp_dc_tt.sp, tt) with "could not find a valid modelname" on the steering switch. sky130_fd_pr__pfet_01v8_lvt has no bin below L = 0.35 um, unlike the standard PMOS.

- Every low-threshold PMOS in cp is now at L = 0.35 or longer, with the width doubled on the switches to keep their drop.
- The low-threshold NMOS do have L = 0.15 bins and stay there.
