# Ring: supply pushing from the tuning mirror's headroom

- With the V-to-I referenced to the bias, the band that serves 800 MHz still moved 3.1% (ss_hot) and 4.0% (ff_cold) at vtune 0.85 V between 1.71 and 1.89 V (reach bench, first re-size, schematic with 5 fF estimates). The first ring's 0.2% at the band centres had come from two vdd terms cancelling: the pfet half's current rose with vdd while the mirrors' output conductance raised the rail current.
- An operating-point run of band 6 at ss_hot and 0.85 V put the rail at 1.385 V and td at 0.717 V at 1.71 V (development deck, schematic). The tuning mirror had about 1.0 V of Vsg and 0.33 V of Vds, at the edge of triode, so the rail current still follows vdd.
- Lengthening the tuning diode and mirror to l = 1 um at the same overdrive cut the figure from 3.1% to 2.4%, and lengthening every other mirror to l = 2 um gained nothing more (2.8%, development deck, ss_hot). A longer tuning mirror also slows the pole at td by its larger gate, so it was not taken.
- Open: the supply_pushing row (2% at 0.85 V) fails. The committed ring moves 3.3% at tt, 3.2% at ss_hot and 4.1% at ff_cold at 0.85 V, and 4.1 to 6.5% at the window ends (reach bench, schematic with 50 fF on each node). A lower overdrive for the tuning mirror without a slower td pole needs a smaller mirror ratio and more current in the V-to-I, or a regulated ring supply, which the plan leaves for later.
