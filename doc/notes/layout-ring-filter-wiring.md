# Ring layout: opens in the filter and the sinks' wiring

- The filter resistors of 250 um are drawn as straight res_high_po bodies in series, joined head to head on li. With ten bodies both free heads lie at the bottom, and the script wired only one of them, so LVS found ibf and nbf without their resistor. Fix: nine bodies of 27.78 um, so the last head is at the top and both ends are wired.
- The bodies were first drawn 0.16 um short of their share, on the reading that Magic adds 0.16 um to each length. Magic reports the drawn body length (xrdegn, drawn 15.34 um long, came out at 15.34 um against 15.5 um in the schematic), so the bodies are drawn at their full length.
- The filter supplies first rose on met2 lines 1.3 um west of the rail capacitor, which lay outside the vss loop's south side, and the capacitors' bottom plates stayed open. Fix: the vss line runs nearer the capacitor and the vdd line, whose loop is larger, further out.
- With the V-to-I split into the references and a row of sinks, the low-side pair lies below the mirror, and xvip's drain on td stayed open because the mirror's td column ends at its last row. Fix: td has a met2 column like the V-to-I's other nets, from the mirror's column down to the lowest block.
