# Switch bench: requests placed before a known wrap

The switch box applies a ratio, en or sw_rst_b request at the fall in count 0 after its 4-count wraps, and takes a
select step at the same fall. Without knowing the count, the bench waited out the longest latency after every
switch (8 to 12 ring cycles). The bench now reads the count from the opening deck (nodes c, zero, q0 and q1),
follows it through every switch in ring periods, places each request between two falls of the selected clock and
lets the next request follow once the applying wrap has passed. A select step lengthens the low after the fall in
count 1 by a quarter period, so the later falls of that cycle and every later wrap move by a quarter. After the
long reset's clear or a band change the count is not known, and a switch waits out the latency as before. Every
switch placed at a wrap is checked there from the switch box's a1, a2, a4, g0 and g1, half a period before and
after, so a switch applied a count early or late stops the bench.

## Capturing falls

Both synchronisers are two flops on the fall of the selected clock, but the two paths end differently.

| Request | Applied by | Falls that capture it for the next wrap | Latest capture, periods before the wrap |
|---|---|---|---|
| div, en, sw_rst_b | a1, a2, a4 loaded at the fall in count 0 | counts 0, 1 and 2 | 2 |
| sel | step flop at the rise into count 0, from the decode of count 3 | count 3 of the cycle before, counts 0 and 1 | 3, or 3.25 after a select step |

A request is placed half a period or more before the latest fall that may capture it and half a period or more
after the latest fall that must not (count 3 of the cycle before for div, en and sw_rst_b, count 2 of the cycle
before for sel). Away from the last switch the window is two periods wide, so every landing eighth fits in it. A request must also come after
the last switch's wrap, or after its new phases are whole where the new switch is judged against a longer period.

## Late select step at tt (first cut)

- Seen at tt in the first cut (commits 8693e0d and 446cf9e, reverted). Select steps were placed 2.5 to 3.9
  periods before the wrap, the window of the div path. At tt the fifth or sixth step at /1 was applied a count
  late and the bench stopped with four or five switches not applied at their wraps. ff_cold passed, at 9.8
  CPU-minutes against 14.1 for commit 7bf3457 on the first drawing of the ring.
- Cause: a select request captured at the fall in count 2 moves the second flop (s0 or s1) at the fall in count
  3. The step is decided half a period later, at the rise into count 0, through same, diff, agree and dstep into
  the step flop. In the probe deck at tt (the first cut reapplied at 3965884, with the select nodes written) the
  sixth step's request came 3.01 periods before its wrap. After a select step the fall in count 1 comes 3.25
  periods before the wrap, so the request came 0.27 periods after it and the fall in count 2 captured it. s1 rose
  348 ps after the fall in count 3 and dstep 618 ps after it, at the rise into count 0 (half period 553 ps). The
  step flop kept 0, and g0 and g1 moved at the next wrap. A falling s1 captured the same way at /4 reached dstep
  in 515 ps and made it, so the path is marginal rather than always late. The gates are faster at ff_cold, which
  is why that corner passed.
- Fix: a select request must be captured by the fall in count 1 (table above), counted from the known wrap and
  the quarter stretch of the last step. A request that misses the window before the first wrap goes on to the
  wrap after it. In a tt run of the fix with the select
  nodes written (otherwise 260d089), every select request was captured in count 3, 0 or 1 (read from the first
  flops s0a and s1a), and all 37 switches placed at a wrap were applied there, as they were at every corner in the
  runs below.
- The switch box is not changed. A select request captured in count 2 is applied at the wrap or a count later
  (the first cut saw both), and where dstep moves at the step flop's clock edge that flop has only half a period
  to settle before g0 and g1 sample it. The half-cycle path is noted here for the switch box and not judged.

## Results

CPU (user and system) of `signoff sim signoff/clockgen.toml switch --corner CORNER` under /usr/bin/time, extracted
compact-core ring (make netlist), schematic switch box, CLOCKGEN_DECKS=2, on the shared 8-core machine (load 2 to
5). Before is commit 3965884 (the bench without wrap placement), after is commit 260d089.

| Corner | Before, CPU (min) | After, CPU (min) | Divide deck before, after (ns, s, time points) | Reset deck before, after (ns, s, time points) |
|---|---|---|---|---|
| tt | 5.9 | 3.0 | 277, 181, 8278 / 186, 77, 5610 | 234, 137, 6737 / 169, 66, 4898 |
| ss_hot | 5.0 | 3.6 | 313, 146, 8414 / not kept | 276, 127, 7278 / not kept |
| ff_cold | 7.7 | 4.9, and 5.2 run again | 283, 242, 9741 / 194, 158, 6788 | 222, 175, 7296 / 156, 106, 5120 |

The last clean-clone CI that completed (bb65574, first drawing of the ring, every bench at once) gave 20.8
CPU-minutes at ff_cold. The same bench on that ring (commit 7bf3457) cost 14.1 on a load of 2 to 5, so the CI's load
cost about 1.5 times as much. At that factor we expect about 12 CPU-minutes at ff_cold in the CI before this change and about 8
after it. The CI has not been run on either.

Every row was met. Switch bench figures (extracted ring, schematic switch box):

| Figure | tt before, after | ss_hot before, after | ff_cold before, after |
|---|---|---|---|
| ring_mhz (band) | 904.3 (7), 904.3 (7) | 792.9 (7), 792.9 (7) | 884.1 (6), 884.1 (6) |
| reset_clear_ns | 61.32, 61.24 | 80.82, 80.66 | 45.05, 45.04 |
| sel_div1_min_phase_pct | 47.63, 47.75 | 48.17, 48.29 | 47.43, 47.38 |
| sel_div2_min_phase_pct | 46.89, 47.15 | 47.02, 46.85 | 47.06, 47.46 |
| sel_div4_min_phase_pct | 47.49, 47.47 | 47.48, 47.49 | 47.77, 47.86 |
| ratio_min_phase_pct | 46.76, 46.76 | 46.90, 46.73 | 47.08, 47.02 |
| enable_min_phase_pct | 48.05, 48.00 | 48.79, 48.54 | 48.42, 47.78 |
| reset_min_phase_pct | 48.01, 47.88 | 48.83, 48.70 | 47.74, 47.59 |
| band_min_phase_pct | 47.36, 46.31 | 46.85, 46.91 | 47.11, 47.39 |
| jump_min_phase_pct | 47.43, 47.89 | 48.06, 48.14 | 47.90, 47.79 |
| band_ring_min_phase_pct, jump_ring_min_phase_pct | 49.41, 49.28 / 49.36, 49.43 | 48.53, 48.55 / 48.48, 48.51 | 48.90, 49.10 / 48.99, 49.00 |
| min_phase_pct (glitch_free, at least 45) | 46.76, 46.31 | 46.85, 46.73 | 47.06, 47.02 |

Every case made the same number of switches as before (8, 2, 2, 11, 8, 8, 2 and 2), and every retimed case
(sel_div1, ratio, enable, reset) filled eight eighths of the ring period at every corner. The switches now land
at other points of the ring period, so the case figures move by up to 1.1 points. The lowest, band at tt
(46.31%), is a phase at /2 after the band change back to band 7.
