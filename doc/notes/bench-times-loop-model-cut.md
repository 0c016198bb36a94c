# Loop and model benches: settling count, shared ring sweeps and shorter block decks

The loop bench spent most of its time in its two settling runs (3.1 us each of the split-form loop, 100 ps step),
and the model bench in its three oscillator-table sweeps and its three relock runs. Both run the same PFD, divider,
filter, preset and pump decks, which a build runs once. We kept every row, case and check, and cut what the figures
did not need.

## Cuts

- Settling runs: they now stop 100 reference cycles after the release instead of 150. The lock and static figures
  are taken over the last 20 cycles, so these must come after the error has reached its floor. The table below gives
  the first cycle from which the error stays within 1.5 times the lock figure (at least 20 ps), from the settling
  waveforms of the clean-clone run of 337adfa and from one run at ss_hot with the controller's code, kept to 150
  cycles for this purpose. The slowest run reaches its floor at cycle 62, so the last 20 cycles (80 to 100) begin 18
  cycles (0.36 us) after it. A run may settle 29% slower than the slowest seen before its lock window overlaps the
  settling.
- Settling runs: the band and pump code are now the ones the controller stores (the ten-cycle bench's rule, from
  the sweep counts at vpre and `rtl/pump_table.svh`), for N = 16 and for the worst-placed band. The code used to come
  from the measured gain through the plan's loop equation, which gave 6 at ss_hot where the table holds 5, and 1 for
  band 0 at N = 8 at ff_cold where the table holds 2. The worst-placed band is now taken over the bands the controller
  stores, with its acceptance of 9% below and 8% above.
- Loop fit: the quadratic of each band now goes through the five points of the model's oscillator table from 0.45 to
  1.25 V. The loop bench asks for the model bench's own table decks (only those holding its bands), so a build runs
  each once. The loop's fit deck (351 ns of loaded ring) is gone.
- Oscillator table: each window opens 10 ns after the step and holds two periods of the band's slowest frequency,
  instead of 6 ns and four periods. The ring rings at a few 0.1% for about 10 ns after each vtune step. The three
  decks are now 715, 566 and 377 ns long (985, 687 and 407 before).
- PFD deck: three comparisons in lock, then the pfdlate bench's lags and leads from 0.5 to 1 ns (its clear and set
  limits), and one last comparison, 26 in all instead of 40 (544 ns instead of 824). The small errors below 0.5 ns
  and the long ones at 1.5 ns were never near the threshold, and the threshold fit still fails when late sets at
  0.5 ns. The 20 ps step and the 50 ps grid are kept.
- Divider deck: it stops after the second fb edge (64 ns instead of 84).
- Filter deck: the AC sweep ends at 300 MHz, the top of what the model keeps.
- Relock runs: the N steps are 2.5 us apart instead of 3.5 us, 78 us of model per run instead of 102. The slowest
  declared lock on record came 1.46 us after its step, and a step that never settles counts 2.5 us, still past the 2
  us of the relock row.

| Run | Settled from cycle | Lock error, 150 / 100 cycles | Static error, 150 / 100 cycles |
|---|---|---|---|
| tt, N = 16, band 6, code 3 | 48 | 9.45 / 9.39 ps | 9.08 / 9.10 ps |
| tt, N = 11, band 4, code 2 | 52 | 24.04 / 23.37 ps | 16.19 / 14.79 ps |
| ss_hot, N = 16, band 7, code 6 | 62 | 13.02 / 14.94 ps | 4.56 / 7.71 ps |
| ss_hot, N = 16, band 7, code 5 (controller's) | 59 | 15.79 / 15.33 ps | 7.33 / 9.47 ps |
| ff_cold, N = 16, band 5, code 2 | 31 | 11.74 / 13.53 ps | 11.60 / 10.42 ps |
| ff_cold, N = 8, band 0, code 1 | 47 | 2.26 / 2.81 ps | 0.73 / 0.81 ps |

The figures at 100 cycles are the same waveforms cut at cycle 100. The lock error wanders by about 2 ps over the
floor, and the static error by about 3 ps, so that is how far the cut alone moves them.

## Left as they were

- The loop bench's band sweep at vpre (every band, 311 ns) is not the ten-cycle bench's sweep, which covers bands 3 to
  7 and the speed band at two voltages, so the two can't share a deck. The worst-placed band can lie in band 0.
- The 102 ns of hold before the settling runs' release, and the model's 18 us before its first N step, which covers
  cold starts up to the 20 us of the cold-start row.

## Times

CPU time is user plus system of `signoff sim signoff/clockgen.toml BENCH --corner CORNER` under /usr/bin/time, with
CLOCKGEN_DECKS=1, on the 8-core machine shared with other simulations (load 4 to 12, changing through the runs). The
loop bench ran after the model bench of the same corner in the same build, so it took the table, PFD, divider,
filter, preset and pump decks from the shared decks, as it does beside the model bench in CI. Before is commit
fffbda8, after is this change.

| Run | CPU | Wall | Where the time went |
|---|---|---|---|
| model, tt, before | 33.3 min, stopped by the 40-minute time-out in its third relock run | 40.1 min | block decks 22.6 min, relock runs 6.3 and 8.3 min, the third unfinished |
| model, tt, after | 31.1 min | 39.7 min | block decks 17.9 min, relock runs 7.4, 5.5 and 8.7 min |
| model, ff_cold, after | 28.6 min | 28.9 min | block decks 19.5 min (tables 5.8, 4.5 and 2.9, PFD 2.3, filter 2.4, divider 1.2), relock runs 2.9, 3.8 and 2.6 min |
| loop, tt, before (decks up to the first settling run) | | 5.9 min | band sweep 2.75 min, fit 3.1 min |
| loop, tt, after | 14.9 min | 15.7 min | band sweep 2.7 min, settling runs 6.4 and 7.0 min |
| loop, ff_cold, after | 14.1 min | 15.6 min | band sweep 2.4 min, settling runs 6.6 and 4.9 min |
| loop, ss_hot, 150 cycles, alone | 18.2 min | 18.6 min | every deck it needs, one table deck among them |

- The loop bench's own decks at tt (band sweep, fit, two settling runs) cost about 35 minutes under CI's load in
  the clean-clone run of 337adfa. Its fit is now shared, and its settling runs are two thirds as long (2.1 us
  against 3.1 us of the loop), so in a build that also runs the model bench it costs about 15 minutes of CPU at tt
  and ff_cold.
- The model bench's block decks got about 20% shorter. Its relock runs simulate 78 us instead of 102 us, but
  their times moved with the machine's load by more than that, so this run can't show the cut. With one deck at a
  time the bench takes about 40 minutes, so its time-out was raised to 50 minutes (CI runs its decks side by side).
- The bench times were not measured at the same load before and after, so the split between cut and load is an
  estimate from the simulated lengths.

## Figures

The same benches at tt and ff_cold after the change, against the clean-clone run of 337adfa (schematic blocks,
extracted ring; settling runs in split form, the rest from the model).

| Figure | tt, 337adfa | tt, after | ff_cold, 337adfa | ff_cold, after |
|---|---|---|---|---|
| start_error_ps | 3794 | 3803 | 3402 | 3417 |
| lock_error_ps | 9.45 | 23.22 | 11.74 | 12.60 |
| static_error_ps | 9.08 | 10.25 | 11.60 | 10.47 |
| worst_lock_error_ps | 24.04 (code 2) | 25.58 (code 2) | 2.26 (code 1) | 8.90 (code 2) |
| model_error_pct | 3.91 | 4.55 | 7.47 | 7.56 |
| relock_us | 0.58 | 0.60 | 0.54 | 0.54 |
| coldstart_us | 10.72 to 11.04 | 10.74 to 11.06 | 10.82 to 11.04 | 10.84 to 11.08 |
| phase_margin_deg, smallest | 51.74 | 51.92 | 50.89 | 51.0 |
| bandwidth_mhz | 2.87 to 3.61 | 2.84 to 3.58 | 2.94 to 3.83 | 2.93 to 3.80 |

- The lock error at tt rose from 9.5 to 23.2 ps. That run reached 100 ps within 0.52 us, held +8 to +10 ps, and
  between cycles 64 and 80 moved to -8 to -10 ps through a dip to -29 ps. The window of the last 20 cycles caught the
  end of that move, which a run of 150 cycles would have left behind. Such moves of a few 10 ps over the floor are
  seen at ss_hot too.
- The worst-placed band at ff_cold now runs with the controller's code 2 instead of 1, hence its larger lock error.
- The table's shorter windows moved the gain at tt by -1 to -2% and the open-loop bandwidth by up to -1.8% (N = 11,
  band 4), the margin by +0.1 to +0.3 deg and the lock voltages by up to 3 mV. The sweep counts at vpre did not change.
