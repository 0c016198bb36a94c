# Ring layout: a neighbour's bank over the taller stage

- The first layout of the smaller stages drew the switches ps and psl as 12 and 6 fingers of 6.75 um and the inverter pfets as 2 fingers, to keep the stage short along its node tracks. Magic then found four sky130_fd_pr__cap_var_lvt devices (w 0.41, l 0.33) that the schematic does not have, one in each tile.
- The p side of each stage had grown by about 4.5 um, and the lower bank of the next tile, which reaches past its own tile's south edge, now lay over the stage's rail tie. A bank switch's gate bar crossed the tie's n+ tap inside the stage's well, which Magic reads as a varactor.
- Fix: ps and psl went to 18 and 9 fingers of 4.5 um and the inverter and latch pfets to 4 and 2 fingers of 3.375 um, so the p side is as tall as before and the stage is still 3 um shorter along its tracks than the drawn ring's.
