# Sweep count bench on the loop core

The sweep count deck ran the whole clock generator with the tile clock held in reset. The switch box (706
transistors) and the tile buffer sat on the four phases as loads only, and nothing of theirs was judged. The deck
now runs the loop core that the ten-cycle bench runs: bias, pfd, pump, filter, ring, phase buffer and divider, with
each tile phase loaded by the switch box's own input stage (bench_stage). The core's netlist comes from one
function of the loop module, shared with the ten-cycle decks, whose text is unchanged. The hold, the divider
release at N = 8 ten ns after ring_en, the 80 ns count window and the 30 ps step limit are as before.

The bench no longer prints tclk_high_v. No row read it, and the tile clock's behaviour in reset is held by the
reset_quiet row of the switch box reset bench, which runs the switch box and tile buffer themselves.

## Same figures

At ff_cold the deck on the loop core took 3,865 time points against 3,861, and each cost 27 ms of CPU instead of
64 ms. Its fb edges lay within 11 ps of those of the whole clock generator (22.45 to 108.48 ns), the ring's first
pdiv edge at the same 4.295 ns, and vtune_ripple_mv moved from 0.6915 to 0.6911. At tt and ss_hot every figure that
the earlier note records is the same.

## Runs

CPU is user plus system time of `signoff sim signoff/clockgen.toml sweepcount --corner C` under /usr/bin/time,
CLOCKGEN_SLOTS=/work/slots, CLOCKGEN_DECKS=2, on the shared 8-core machine. Schematic blocks and the extracted ring.
Before is commit 5b9cbb0 as the note "Sweep count bench: CPU left as it was" gives it, and a run of 708ebca at
ff_cold in this session. After is commit 9eea2cb, run at the three corners one after another.

| Corner | Before, min | After, min | Deck CPU after, s |
|---|---|---|---|
| tt | 3.5 (5b9cbb0) | 1.5 | 81.7 |
| ss_hot | 3.2 (5b9cbb0) | 1.2 | 66.4 |
| ff_cold | 4.0 (5b9cbb0), 4.3 (708ebca) | 1.9 | 105.2 |

A first run of commit d42678b, whose deck is the same, took 1.6, 1.5 and 2.1 CPU-minutes.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fb_edges (sweep_counts, at least 4) | 5 | 4 | 7 |
| count_error (sweep_count_exact, at most 0) | 0 | 0 | 0 |
| vtune_v | 0.8358 | 0.7496 | 0.928 |
| vtune_ripple_mv | 0.7992 | 0.8109 | 0.6911 |
| ring_mhz | 518.2 | 419.6 | 645.8 |

Both rows are met at all three corners. The run of 708ebca at ff_cold gave fb_edges 7, count_error 0, vtune_v 0.928,
vtune_ripple_mv 0.6915 and ring_mhz 645.7.
