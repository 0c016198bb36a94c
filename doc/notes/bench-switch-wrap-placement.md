# Switch bench: requests placed before a known wrap (not kept)

The switch box applies a sel, div, en or sw_rst_b request at the fall in count 0 after its 4-count wraps. The bench
waits out the longest latency after every switch (8 to 12 ring cycles), because it does not know where the count
stands. A plan that reads the count from the opening deck (nodes c, zero, q0 and q1), places each request 2.5 to
3.9 ring periods before a wrap and lets the next request follow once that wrap has passed was tried in commits
8693e0d and its follow-up. Each such switch was checked at its wrap from the switch box's a1, a2, a4, g0 and g1.
Both commits are reverted, so the bench is as before.

## Results

Switch bench at ff_cold, extracted ring, schematic switch box, CLOCKGEN_DECKS=2, on the shared 8-core machine
(load 2 to 5). Before is commit 7bf3457.

| Deck | Before, CPU (s) | Before, time points | After, CPU (s) | After, time points |
|---|---|---|---|---|
| bands | 26.3 | 3750 | 28.6 | 3750 |
| settle | 8.5 | 869 | 6.9 | 869 |
| delayed clear | 12.7 | 371 | 10.7 | 371 |
| opening | 18.9 | 313 | 16.5 | 313 |
| divide | 456.2 | 9828 | 275.5 | 5806 |
| reset | 318.8 | 7364 | 241.0 | 5127 |
| whole bench | 847.6 (14.1 min) | | 585.1 (9.8 min) | |

At ff_cold every switch was applied at its planned wrap and every row was met: min_phase_pct 46.97 (47.22 before),
with sel_div1 47.92, sel_div2 47.17, sel_div4 47.99, ratio 47.08, enable 47.73, reset 47.53, band 46.97 and
jump 48.09, reset_clear_ns 44.99 (45.05), ring_mhz 877.2, and eight eighths in every retimed case.

## Why it was not kept

- A first run at ff_cold let the next request come before the last switch's hand-over phases were whole. The
  0.73-period low after /1 to /2 was then judged in the next window against two ring periods and read 36.7%.
  A switch judged against a longer period now waits for those phases.
- At tt the fifth select step at /1 (request 23.86 ns, 1.14 periods after the last step's wrap, in the stretched low)
  was applied a count late (g0 rose at 32.31 ns, not near 27.4 ns), and the bench stopped with five switches not
  applied at their wraps. The fourth step, placed the same way, was applied in time. The cause is not found yet. A
  probe deck of the first 30 ns at tt with the select synchroniser's nodes was run but not read.
