# Tuning bench: windows too short for the slow bands

- Every setting of the tuning sweep had a 14 ns window, and the frequency needs three edges inside it, so the bench could not measure below about 215 MHz. At ss and -40 C band 0 runs near 140 MHz at 0.45 V, and the bench stopped with an error there instead of printing a figure.
- Each band now has its own window, four periods long at the slowest frequency that band is expected to reach. The floor is 100 MHz for band 0 and 1.2 times higher for each band above it, so the windows run from 40 ns for band 0 down to 11 ns for band 7. The sweep is about 800 ns long instead of 580 ns.
- The crossing run (ss_hot at -40 C) now completes. Its slowest settings were 131, 160, 195 and 239 MHz for bands 0 to 3 at 0.45 V, at least 1.3 times above the floors, and its range and overlap figures were 131.2 MHz, 985.3 MHz and 36.5%.
- The floors were set from the schematic. An extracted ring runs at 0.45 to 0.8 of its schematic, so they must be lowered when the drawn ring replaces it.
