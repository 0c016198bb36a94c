# Run time of the loop, model and divider benches on the extracted ring

Each of these benches spends its time in a few long decks that wait for one another, although they share nothing.
We kept every deck and every simulated nanosecond that a figure is taken from, and ran side by side what was
queued in series.

## Cuts

- Loop bench: the settling run at N = 16 and the run of the worst-placed band ran one after the other inside the
  band-choice job, 8.3 and 7.7 minutes at ff_cold. They now run side by side, so the job ends after the longer one.
  The filter's AC deck, which waited for every other block deck, now runs as soon as the preset deck has given vpre.
  The model's first comparison run, which only places the ring's start, stops four cycles after the release instead
  of running all 150 cycles (it took seconds either way).
- Model bench: the oscillator-table sweeps (6.5, 4.1 and 2.4 minutes at ff_cold) are queued before the short block
  decks, so the three workers finish together instead of starting the longest sweep last.
- Divider bench: the decks at N = 9, 13 and 15 run side by side after the short ring run.
- `make model-cases` runs the model bench with `--at params_only=1`, which stops after the block benches. A relock
  run on a table made from other parameters judges nothing, so it was three times 4 to 5 minutes of waste.

The model's PFD deck got longer (40 comparisons instead of 29, note on the late threshold grid), which adds about a
minute of CPU to the model and loop benches at every corner. Its 20 ps step was kept.

## Times

CPU time is user plus system of `signoff sim signoff/clockgen.toml BENCH --corner CORNER` under /usr/bin/time, on
the 8-core machine shared with other simulations (load 8 to 14), with the CLOCKGEN_DECKS setting given. With one
deck at a time the wall time is the sum of the decks, so the times of single decks below come from the same runs.

| Run | CLOCKGEN_DECKS | CPU | Wall | Longest chain of decks |
|---|---|---|---|---|
| loop, ff_cold | 1 | 25.3 min | 31.6 min | vpre, band sweep and fit 5.5 min, then settling runs 8.3 and 7.7 min |
| loop, tt | 2 | 19.4 min | 8.9 min | vpre, band sweep and fit 3.2 min, then both settling runs side by side 5.5 min |
| model, block benches only (`params_only`), tt | 1 | 16.3 min | 19.3 min | table sweeps 13 min in all |
| model, block benches only, ss_hot | 1 | 15.2 min | 18.4 min | |
| model, block benches only, ff_cold | 1 | 19.1 min | 22.5 min | table0 6.5, table1 4.1, table2 2.4, PFD 3.5, filter 3.5, divider 1.8 min |
| model, relock runs alone, tt / ss_hot / ff_cold | 1 | | 13.5 / 14.4 / 14.0 min | three runs of 4 to 5 min each |
| model, whole bench, ff_cold | 3 | 29.2 min | 10.4 min | block benches 5.5 min, then the three relock runs side by side 4.8 min |
| divider, tt | 2 | 11.8 min | 8.4 min | ring run 0.5 min, then N = 9 (3.0) beside N = 13 (4.3), then N = 15 (4.8) |

With its decks side by side (CI leaves CLOCKGEN_DECKS unset), the loop bench at ff_cold needs the band choice and
fit (5.5 min) and then the longer settling run (8.3 min), about 14 minutes of wall time on this load instead of 22
for the same chain in series, because the block decks (PFD 6.5 min under this load, filter 2.8, divider 1.6) fit
beside it. The figures of the changed benches were not run before and after on the same commit, so we can't show
that they did not move. The loop bench's settling runs are the same decks as before. The divider bench at tt
read 1094 MHz as the ring's fastest rate, tested at 1312 MHz, with no miscount. With three decks at once it
needs the ring run and the N = 15 deck, about 6 minutes, against 11 minutes in CI with the decks in series.
