# Switch bench: the first cut ran past the 30-minute limit

- Seen in the first switch bench run at tt. Its three decks of 310 to 370 ns had not finished after 30 minutes, and the run was stopped with no figure.
- Cause: with the ring, phase buffer, divider, switch box and tile buffer on transistors, the time step stays at the 20 ps limit and each step costs about 70 ms, so 100 ns takes about 5.7 CPU minutes (a 40 ns cut of the select deck took 2 min 16 s of CPU), not the 2 minutes assumed. With other simulations on the machine the wall time was about half as long again. A 40 ps limit saved only 28% of the CPU time and moved the ring's edges by 0.45% in frequency, which spoils the planned landing positions.
- Fix: every case waits only as long as its switch needs (eight ring cycles to the applying wrap plus one tile period), the tile-clock periods come from the ring's own period and the ratio in force instead of from long steady stretches, the sel steps at /2 and /4 were cut to two each, and the delayed clear of the switch box was shortened so the long reset pulse is 90 ns. Each case's landing positions are placed directly, so the cases can share a deck.
