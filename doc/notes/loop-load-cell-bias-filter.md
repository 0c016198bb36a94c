# Loop bench: vtune load cell on the filtered bias references

The split form of the loop bench replaces the ring with a behavioural oscillator, and keeps the ring's vtune load as
a cell cut from the ring's netlist. The cell holds every device and capacitor whose nodes all lie in the V-to-I, and
returns the wiring from them to any other node to vss. Each run checks the cell against the whole stopped ring in an
AC deck at vpre and at the lock voltage, and stops if they lie more than 5% apart from 1 to 100 MHz.

## Failure

- With the ring's new bias references (see "Ring: quiet bias references and their filters"), the loop bench stopped
  at tt with the cell 61.1% from the stopped ring.
- Cause: the mirror gates now sit on ibf and nbf behind the RC filters, and the cell knew neither node. The copy
  xnref, the sinks, the tails and the limiter dropped out of the cell, as did both filter resistors (nine segments
  each in the extraction, joined by nodes that Magic names) and the switches across them. nb was then driven by its
  diode only and td by nothing but the input pair.

## Fix

- ibf and nbf are V-to-I nodes of the cell.
- The inner nodes of a resistor chain join the cell when the chain starts at a V-to-I node and its inner nodes touch
  no other device and no port. They are found from the netlist on every run, so a new extraction with other node
  names needs no change.
- The stopped ring holds en low, so run is low and run_b high. The cell ties run to vss and run_b to vdd, which
  keeps both shorting switches on, as in the ring it is checked against. A device that is left with only the rails
  (the run inverter) and wiring between the rails are dropped.
- The stages, the band decoder and the bank still stay out, because each of their devices has a node outside the
  V-to-I.

## Results

Loop bench at tt, commit 473880b, extracted ring:

| Figure | Value |
|---|---|
| load cell against the stopped ring, 0.836 V (vpre) | 0.0005% apart |
| load cell against the stopped ring, 0.890 V (lock) | 0.0005% apart |
| lock error, band 6, N = 16 | 6.628 ps |
| static phase error | 3.612 ps |
| settling time | 0.38 us |
| lock error, worst-placed band (band 5, N = 12) | 13.11 ps |
| model_error_pct | 8.292 |

The cell from before the fix, on the same netlist and deck, was 60.0% and 61.1% apart. The settling runs use the
cell while the ring would be running, with both switches off. A deck of the same check with run high and run_b low
in the cell put it 0.45% from the stopped ring, so the stopped state stands for the running one.
