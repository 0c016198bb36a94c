# Ring layout: MIM top plates counted as node wiring

- The bank's capacitors had a met4 top plate over the whole capm, with a via3 array, and a met4 bar along their lower edges. Magic counts met4 over a capm as wiring between the top and bottom plates, on top of the cap_mim_m3_1 device: on the drawing of commit 6658399, o0 had 16.6 fF of its 64 fF of wiring to the seven bottom plates of its bank.
- Fix: each bank capacitor is contacted by two via3 at the middle of the edge next to the bar, under a 0.9 x 0.5 um met4 pad, and joined to the bar by a stub; the bar runs off the capm. On the same drawing this left 2.7 fF to the bottom plates. The rail and en capacitors keep their full top plates, since their wiring does not load a ring node.
