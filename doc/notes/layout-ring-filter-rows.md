# Ring layout: filter capacitor rows too close

- The four 20 um filter plates were first drawn as two rows (ibf's pair above nbf's) with 1.2 um between the capm of the two rows. Both DRC decks refused it: KLayout's capm.2b (1.2 um between bottom plates, which reach 0.14 um past each capm) and Magic's capm.11 (1.34 um from a capm to unrelated met3).
- Fix: the rows stand 1.9 um apart, so the bottom plates are 1.62 um apart and each capm is 1.76 um from the other row's plate. The two plates of one row share their bottom plate, 0.86 um apart, which the rules allow for one net.
