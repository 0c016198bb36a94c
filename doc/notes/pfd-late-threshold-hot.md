# late threshold at 1 ns at ss_hot

The first threshold sweep (bench pfdlate, phase error from 0.5 to 1.2 ns in 50 ps steps, fb late and fb early) showed late set only from 1.05 ns for a late fb and from 1.0 ns for an early one at ss_hot, so a steady error of about 1 ns would have been declared lock. The same detector gave 850 ps at tt, 700 to 750 ps at ff_cold, and 800 ps at both crossings (ss at -40 C, and ff at 105 C and 1.71 V). Heat, not process, sets the top of the range: the same ss devices at -40 C trip 250 ps sooner.

- The detection time has a fixed part from the gates and a part from r. Going from 28 to 25 kohm moved the threshold by 100 ps at ss_hot and 75 ps at ff_cold (PFD decks at those corners, run beside the bench), so about two thirds of it scales with the resistor.
- We chose 24 kohm (res_high_po 0.35 by 24 um), which splits the room between 1 ns at ss_hot and 0.5 ns at ff_cold. Errors of 0.5 ns must still leave late clear, so that the lock count is not held off by a loop that is already within the relock criterion.

| Run (bench pfdlate, schematic) | fb late (ps) | fb early (ps) |
|---|---|---|
| tt | 750 | 750 |
| ss_hot | 900 | 900 |
| ff_cold | 600 | 650 |
| ss_hot at -40 C | 650 | 700 |
| ff_cold at 105 C and 1.71 V | 700 | 700 |

The sweep reads the smallest error in its 50 ps grid that sets late, so each true threshold lies up to 50 ps below the figure. late still changes only at the ref falling edge, 138 to 276 ps after it over these runs, because the flop and the clear pulse were not touched.
