# Ring: low half of the V-to-I referenced to vdd

- The pfet half of the first V-to-I took (vdd - vtune - vsg)/27 kohm from the tuning diode, so a supply change acted as a vtune change wherever that half conducted. The held-out tuning run at tt from 1.71 to 1.89 V moved the top of band 7 by 3.8% and the worst overlap from 20.7% to 26.7%.
- Fix: the low half is a pfet pair with a tail on each source from the ib_ring mirror and a res_high_po resistor between the sources. One gate takes vtune and the other nb, the nfet diode of the bias copy. The vtune side feeds td with up to twice the tail current at the window bottom and turns off above about 1 V, where the nfet half has taken over. No current in the V-to-I now depends on vdd except through the output conductance of the mirrors. The first pair had 15 uA tails and 20 kohm, and the ring now has 37.5 uA and 8 kohm (notes, Ring: reach after drift).
- With the pair alone (first ring otherwise), band 7 at ss_hot ran 780, 885 and 1003 MHz at 0.45, 0.75 and 1.25 V, against 779, about 880 and 995 MHz before (development deck, schematic), so the window and the monotonic tuning were kept.
