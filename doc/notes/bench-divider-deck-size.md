# Divider bench: three dividers in one deck

- The first divider bench placed the dividers for N = 9, 13 and 15 side by side in one deck, each clocked by its own phase buffer stage at 1.48 GHz (tt). It had not finished after 15 minutes. A 10 ns cut of the same deck took 95 s, with about 5 ps steps and most of the time spent loading the device models (8.5 ms an iteration).
- The bench now runs one deck for each N after the short ring run, so each deck carries one divider. Each deck runs 6 clock cycles of reset and 9.5 fb periods, about 3, 4.5 and 5 minutes at tt. The whole bench took 11.5 to 14 minutes a run, which makes it one of the longer benches in CI.

| Run (bench divider, schematic) | fastest_mhz | test_mhz | count_errors |
|---|---|---|---|
| tt | 1232 | 1479 | 0 |
| ss_hot | 1011 | 1213 | 0 |
| ff_cold | 1441 | 1729 | 0 |
| ss_hot at -40 C | 993 | 1192 | 0 |
| ff_cold at 105 C and 1.71 V | 1299 | 1559 | 0 |
