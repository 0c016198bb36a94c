# Pump-code table generated again from the extracted ring

- With the pump-code table and model parameters of the schematic ring, the model bench at ss_hot on the extracted
  ring gave 1.98 MHz for N = 9 in band 3 (lock voltage 0.944 V, 137 MHz/V), under the 2 MHz of loop_bandwidth.
- Cause: the extracted ring's gain falls by half over the window at ss_hot, and the table's codes had been chosen
  for the schematic's gains.
- Fix: `make netlist model-cases pump-table` on the ring with the 60 um tuning diode (model bench parameters at
  commit 70402cf). One table by N and band still holds at every corner, with codes 2 to 4 and the speed class off,
  so the calibration needs no gain measurement of its own.
- The acceptance became 9% below 6N and 8% above, because band 7 at ss_hot reaches only 13.3% up and 11.2% down from
  vpre (0.75 V) and the script keeps 3% of that reach for drift. At tt every N is then served by one band only, and
  N = 16 by band 6 (count 92 against 96), since band 7 counts 106, 10% above.

| Corner (model, extracted ring) | fc with the table's codes | Smallest margin | N and band pairs |
|---|---|---|---|
| tt | 2.82 to 3.64 MHz | 51.6 deg | 9 |
| ss_hot | 2.82 to 3.63 MHz | 49.6 deg | 11 |
| ff_cold | 2.96 to 3.79 MHz | 51.0 deg | 11 |

At ss_hot the gain at the lock voltage now spans 172 to 304 MHz/V over the serving pairs, and the codes follow it
(code 4 for N = 12 in band 5 at 0.95 V, code 2 for N = 11 in band 5 at 0.73 V).
