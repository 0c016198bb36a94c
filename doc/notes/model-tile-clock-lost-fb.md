# Loop model: fb edges lost while the tile clock ran at /1

- In the model bench at ss_hot (schematic), every step to N = 10 settled to 0.1 ns and declared lock, and then the phase error ran away (-1.7, -4.3, -6.9 ns) as soon as the controller restored /1. vcp and vtune rose from 0.80 to 1.55 V in 50 ns, which only an up pulse held for most of each period can do, so the PFD had missed fb edges. The loss of lock started a new sweep, and 15 of the 72 steps failed.
- Cause: the switch-box stand-in's output left the digital side through the same d_cosim vector as fb. At /1 it changed on every ring edge, and at ss_hot with N = 10 those changes fell about 100 ps (the output delay) from the fb edges. fb changes in that window did not reach the PFD.
- Fix: the tile clock stays inside the digital side and goes only to the event log, from which the trace reads it. A cold start at N = 10 on the ss_hot parameters then held lock at /1 within 20 ps.
