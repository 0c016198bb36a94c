# Ring: quiet bias references and their filters

The ring's whole current is mirrored from three reference devices: the pfet diode on ib_ring (xbias), its 10 uA copy
(xnref) and the nfet diode nb (xndio). Each now has ten times the area of the first ring's at the same W/L
(12.6/3.2 um for the pfets, 6.3/3.2 um for the nfet). A res_high_po resistor of about 250 kohm and 1.6 pF of
cap_mim_m3_1 (two plates of 20 um) lie between each diode and its mirror gates (ibf and nbf). With the gates' own
capacitance the poles are near 300 kHz on ibf and 130 kHz on nbf, well below the loop's 2 to 5 MHz, so the
references' flicker noise is filtered where the loop can't correct it. While the ring is stopped a switch shorts
each resistor, and a start-up brings each filtered gate to its diode's level within the controller's bias wait after
a supply ramp (note "Ring: bias filters unsettled after a fast power-up").

Every figure below comes from the schematic with estimated wiring (20 fF on each ring node, a compact core's
estimate on the other nets), in development decks and the tuning bench.

## Failures on the way

- Long reference, short mirrors. An operating-point deck of a 12.6/3.2 um pfet diode at 10 uA gave 13.6, 12.8 and
  14.4 uA in a 4/1 um copy at tt, ss_hot and ff_cold, and the 6.3/3.2 um nfet diode gave 6.6 uA in a 2/1 um copy.
  With the first ring's l=1 mirrors, the sinks on td fell to two thirds, the tuning diode was off at the window
  bottom and band 7 tuned from 396 to 695 MHz at ss_hot. Fix: the mirrors that stay in saturation (xnref, xnsink,
  xnmin) have the reference's geometry.
- Gate charge of triode devices. The pair's tails enter triode at the window top and the high side's limiter is in
  triode inside the window. As l=3.2 devices their channel charge moved nbf by 10 mV and ibf by 4 mV on each vtune
  step, which the filter then released over about 1 us. They went back to l=1, sized from the measured copy
  currents, and a vtune step now moves nbf and ibf by under 2 mV (tt, band 7, 0.45 and 1.25 V).
- The pair's reference on nbf. Its source follows vtune, and its gate charge moved nbf by 12 mV during a sweep
  (ss_hot). The pair compares vtune with nb itself, whose diode holds it.
- Start kick through the fixed mirror. When en rises the rail falls by about 0.2 V, and the gate-drain capacitance
  of the fixed-current pfet pulled ibf down by about 3 mV. The osc deck then ran 0.3% slow 10 ns after en and
  recovered with the filter's time constant of about 0.4 us. Fix: the fixed part of the rail current is carried by
  the tuning mirror (xnmin sinks it from td), so no mirror gate on a filtered node has its drain on the rail. After
  the fix ibf and nbf hold within 0.1 mV from 10 ns after en (osc deck at ss_hot, 600 ns run).
- The filters' plates were first single 31.6 um squares, which break the kit's rule capm.6 (a plate of at most
  20 um), so each filter has two 20 um plates and a longer resistor for about the same pole.
