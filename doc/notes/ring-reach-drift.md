# Ring: reach after drift, short below vpre and rotated by temperature

- The reach bench judges every band that serves a target, on each side where it serves one: the window end after drifting to the far end of temperature and supply on the same process must still reach a target accepted 10% away from the count, plus one count.
- On the first re-size (schematic with 5 fF estimates) the worst margins were -2.7% at ss_hot and -3.6% at ff_cold. With the stages grown for the drawn wiring (schematic with 50 fF on each node) they were -3.2% and -4.5% (reach bench).
- At ss_hot the band tuned only 8 to 10% below vpre, because vpre lies 0.30 V above the window floor there, against the 10.9% that a count 10% above its target needs. Calibrated at 105 C and 1.71 V, the low bands then ran up to 6% slower at the window top at -40 C and 1.89 V.
- At ff_cold the window floor ran about 30% faster at 105 C and 1.71 V than at -40 C and 1.89 V, while vpre and the top moved by a few percent. The tuning curve turns with temperature. Two terms raise the tuning current at the window bottom when hot: the bias current rises with temperature, and nb, the pair's reference, falls with it, so the pair steers less current away from td. No run has separated the two.
- Fix, in part: the V-to-I currents grew by 1.8 with the stages, and the pair's tails went from 15 uA with 20 kohm between them to 37.5 uA with 8 kohm, which steepens the tuning below vpre. The worst margin became +0.15% at ss_hot and -1.7% at ff_cold (reach bench, 50 fF on each node). A standard-threshold nfet in the high half, tried next, did not move the hot floor (-5.4% at ff_cold) and was dropped.
- Open: the floor at ff_cold after drift. A pair reference that rises with temperature, or a V-to-I that is flat in temperature at the window bottom, is the next step.
