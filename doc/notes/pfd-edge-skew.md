# up and dn edges, and the charge at zero phase error

In the one-edge bench (one_tt.sp, tt) dn first rose 14 ps ahead of up for equal ref and fb edges, because up and up_b drive the gates of the low-threshold steering PMOS (8 by 0.35 um) while dn and dn_b drive NMOS of 2 by 0.15 um.

We added gate dummies in cp so that each of the four nets carries one switch NMOS and one steering PMOS. A full copy of the PMOS overshot (dn 21 ps late), because with source and drain on vdd its channel forms over more of the swing than the switch's does with its source near 1 V. Half the width matched the four edges within 3 ps.

With the edges matched, the pump still put a net -1.4 fC per cycle into the filter at zero phase error (dz_tt.sp, tt), which would leave fb about 30 ps late in lock. Most of it came in the 370 ps when both currents flow into vcp, with the sink about 5 uA ahead of the source. The NMOS pair broke before it made, dn_b falling 8 ps before dn rose, so ns sagged and was refilled from vcp. The PMOS pair happened to make first.

- We skewed the last driver stages, strong NMOS for up and up_b and strong PMOS for dn and dn_b, so that both pairs make before they break.
- Variants of the driver sizes were run in the same bench at zero error (try*_tt.sp). The chosen one gives -0.5 fC, about 11 ps of static phase offset at code 3.
