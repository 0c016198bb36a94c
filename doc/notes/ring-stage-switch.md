# Ring: cost of the stage switches

- en has to stop the ring in a differential state, so stage 0 is switched off by a series pfet and nfet while o0 is held low and o180 high. The other stages carry the same switches, held on, so that all stages have the same delay.
- With one series switch per inverter at twice the inverter width, the ring ran 25% slower at a 1.5 V rail than with the switches made ten times wider (runs/ring t_vc.sp, variants A and B, tt), and it did not oscillate at all below 1.3 V.
- Fix: one pfet and one nfet switch shared by both inverters of a stage, six times the inverter width. Only one side of a stage pulls up at a time, so the shared switch gives each transition the full width, and its internal node acts as a local reservoir. This recovered most of the loss (variant D against G).
