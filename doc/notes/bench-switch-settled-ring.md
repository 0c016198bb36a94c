# Switch bench: landings spread by the ring's start

- Seen in the clean-clone run on the extracted ring (commit 63cf4ba). At tt and ff_cold the switch bench stopped with "too few switches or landing positions in sel_div1, reset", because those cases landed in only 7 of the 8 eighths of the ring period. Every phase measured held 47.4% or more.
- Cause: each deck started the ring at 1 ns and made its first switch at 40 ns, and the toggles were spaced from the frequency of the band sweep's window 80 to 137 ns after en. The extracted ring starts fast and slows down for over 100 ns while its tuning current settles. In the sweep at tt (band 4, 0.85 V) the period was 1634 ps at 42 ns, 1677 ps at 62 ns, 1693 ps at 82 ns and 1700 ps at 123 ns. Against the sweep's window the decks' ring therefore ran about 3.5% fast at their first switch and still 1% fast at 60 ns. Over the nine ring cycles between two switches of a case this moved a landing by up to 0.3 of a period, far beyond the 0.017 that an eighth-apart placement tolerates.
- Fix: the decks no longer start the ring. The band sweep is unchanged, but it now writes every node at its end (137 ns). A 30 ns ring deck starts from that state, moves the ring to the chosen band at 1 ns and takes its period over its last 16 ns. Each switch deck then starts from that deck's end state, the ring's nodes held by .ic through the operating point and the hand-over checked to 5 mV, as in the switch box reset bench. The switch box starts cleared, is released at 1 ns, its output opens at about 9 ns, and the first switch comes at 14 ns.
- The decks' instances carry the sweep's names (xoring, xophbuf) so that the nodes carry over, and the four bench_stage loads on p0 to p270 are dropped from the state, because the switch box's own input stages stand there.
- Runs: switch bench at tt, ss_hot and ff_cold (extracted ring, CLOCKGEN_DECKS=2). The decks' ring ran within 0.04% of the period planned from the ring deck, and a case's landings stepped 0.121 to 0.133 of a period apart, or 0.113 to 0.152 across the long reset. Every retimed case filled eight eighths at every corner.

| Switch bench, extracted ring | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, ring_mhz (band sweep) | 7, 896.2 | 7, 788.7 | 6, 883.8 |
| period planned / before the first switch, ps | 1115.9 / 1116.0 | 1267.5 / 1267.6 | 1132.3 / 1131.9 |
| eighths filled (sel_div1, ratio, enable, reset) | 8, 8, 8, 8 | 8, 8, 8, 8 | 8, 8, 8, 8 |
| reset_clear_ns | 61.32 | 80.82 | 45.05 |
| min_phase_pct | 47.57 | 47.72 | 47.78 |

- Each switch now lands at another point of the ring period, so the phase figures can't be compared digit for digit with the clean-clone run, whose worst phase was 47.4%. The case that sets min_phase_pct is ratio at tt, sel_div2 at ss_hot and band at ff_cold.
