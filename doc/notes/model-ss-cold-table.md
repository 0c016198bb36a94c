# Model table at ss, -40 C and 1.89 V: band 0 too slow for its window

- The oscillator table for the drift end ss at -40 C and 1.89 V (model bench at ss_hot with `--at temp=-40 --at vdd=1.89 --at table_only=1`) stopped with "fewer than three edges between 106 and 128 ns", which is band 0 at 0.3 V.
- Cause: the table's windows are 22 ns, enough for three rising edges down to about 140 MHz. Band 0 at ss and -40 C runs lower than that at 0.3 V (review L8 saw about 140 MHz at 0.45 V).
- Not fixed: the window must be sized from the slowest band at the coldest slow crossing before tests/cases/model_ss_cold.json can be written. The other three drift ends were written.
