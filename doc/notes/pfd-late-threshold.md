# late threshold spread almost 2 to 1 over the corners

The first pulse-width detector charged r through 30 kohm into an NMOS gate capacitor and read it with a plain inverter. The PFD-only sweep (pfdonly_*.sp) put the pulse width at which late sets at 1.0 to 1.1 ns at tt, 1.42 to 1.52 ns at ss_hot and near 0.8 ns at ff_cold. At ff_cold a 0.5 ns error already gives a 0.79 ns pulse, so that corner had no margin left.

Two things moved it besides the resistor's own 18% corner swing.

- The inverter's threshold follows vdd - |Vtp|, 0.71 V at ss_hot and 0.89 V at ff_cold with the PMOS threshold near 1 V, and on an RC ramp that moves the crossing time by about a third.
- The NMOS gate capacitor is depleted over the first part of the ramp, and by a different part at each corner.

We compared variants in one deck per corner (var_*.sp). A PMOS capacitor with source and drain on vdd stays inverted over the whole ramp. An NMOS with a weak long PMOS load trips near the NMOS threshold, which moves little between ss_hot and ff_cold because temperature and process pull it opposite ways. Together they cut the spread to 1.53 to 1. With 28 kohm late now sets for a phase error between 0.75 and 0.85 ns at tt, 0.95 and 1.05 ns at ss_hot, and 0.65 and 0.75 ns at ff_cold, which is a pulse of about 1.2, 1.5 and 1.0 ns once the minimum pulse is added. Errors of 0.5 and 1.5 ns fall on the right sides at every corner (lateseq_*.sp).
