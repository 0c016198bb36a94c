# Model and loop benches: table inside the control window and a tighter solver tolerance

The model bench spent its CPU in the oscillator table deck (1.1 us of the loaded ring at a 20 ps step), the relock
run and the PFD deck. The loop bench spent it in its two settling runs and its two ring decks (bands at vpre and the
table rows of the bands it runs). We cut what the figures did not use, and where a solver setting was changed we
compared it with a run at a much finer step. Every check is as strict as before.

## Model's table inside the control window

The table now holds 0.45, 0.65, 0.85, 1.05 and 1.25 V, the ends of the control window and the points between, and the
table deck still reads every band at vpre for row table_count. The points at 0.3 V and at vdd are gone. The model
held its table flat outside the measured voltages before, and does so now outside the window. The oscillator model
still takes seven voltages, so a table of five gets a point 0.1 V beyond each end with that end's frequencies
(`loopmodel.osc_points`). The parameter files in tests/cases keep their seven points and are read as before. The
ten-cycle bench's model rows are not changed.

The two points could only matter where vtune leaves the window. In the relock runs below (72 steps and a cold
start, sampled every 1 ns) it stayed inside:

| Run (model bench, commit 9e25e7c) | vtune | vcp |
|---|---|---|
| tt | 0.663 to 0.994 V | 0.636 to 1.046 V |
| ss_hot | 0.538 to 1.131 V | 0.509 to 1.216 V |
| ff_cold | 0.700 to 1.067 V | 0.675 to 1.101 V |

Every pair that the margin rows judged before is judged now, each at a lock voltage inside the window. A target
that lies above f(1.25 V) would now print "can't reach" where before it was judged on the flat stretch up to vdd,
and none does at any corner. The reach rows of the tuning bench judge that case.

## Table deck

- The ring starts running, as in the tuning bench's sweeps, and the first window opens 100 ns later instead of
  150 ns after en. Band 0 at 0.45 V then lay within 0.044% (ss_hot), 0.013% (tt) and 0.003% (ff_cold) of its
  frequency 200 to 250 ns after the start, against 0.055, 0.023 and 0.011% 150 ns after en from a held ring (one
  250 ns deck of each kind at each corner, extracted ring).
- The first band after a level step still reads up to 0.3% off. With the first level dropped, the serpentine order
  flipped, and the first run put band 7 first at 1.25 V, which read 1036 MHz against 1039 MHz and moved Kvco at
  N = 16 by 2% (tt). The bands now run down at the first level, so every level keeps its old order.
- The windows, the level settle (25 ns) and the band settle (5 ns) stay, for the reason below.
- The deck saves the four phases and the supply current alone (3% less CPU, a quarter less memory).
- The 20 ps step stays. At a truncation tolerance of 1 and a 40 ps limit the ring took 94% as many steps, so the
  step is set by the edges.

The deck now simulates 0.80 us (vpre 0.750 V at ss_hot) instead of 1.10 us.

### Band 7 at vpre at ss_hot

Windows of one floor period and 4 ns instead of 1.25 periods and 5.6 ns read every point of the tt run within
0.032% of the full windows, and cut the deck to 0.72 us. But each band then came up to 14 ns sooner after its
level step, and at ss_hot band 7 read 709.11 and 774.07 MHz at 0.65 and 0.85 V against 709.20 and 774.26 MHz. The
model's band 7 at vpre fell from 88.999 to 88.982 counts (the ring itself counts 89.14), and the controller in the
relock run then counted 88, one under the 89 that N = 16 needs, where it had counted 89. No band served N = 16, the
cold start took 28.18 us and the worst relock 2.2 us (model bench at ss_hot, commit 95174e9, against 11.28 and
0.72 us from commit 6658399 in the same hour). The windows went back to 1.25 periods and 5.6 ns, which read the
levels from 0.65 V up at the same times after each level step as the old deck.

The model's margin for N = 16 at ss_hot is thus a few thousandths of a count: its linear table reads band 7 at
vpre 0.18% under the ring, between points 0.2 V apart where the curve bends, and the controller's whole-edge count
falls on 89 or 88 with it. Any change that moves band 7 by 0.02% there, in the table deck or in the ring, can
break relock and cold start at ss_hot.

## PFD decks

The PFD deck (26 comparisons) and the loop bench's four comparisons in lock ran at a fixed 20 ps step, which sets
the step everywhere, also in the 18 ns of each reference period where nothing switches. They now run at a
truncation tolerance of 1 with a 200 ps limit. The same deck at tt, run four at a time:

| Step | Rows | CPU | Edge delay | Minimum pulse | Late delay | Late threshold |
|---|---|---|---|---|---|---|
| fixed 5 ps | 109,392 | 255 s | 324.20 ps | 336.81 ps | 188.28 ps | 725 / 725 ps |
| fixed 10 ps | 54,993 | 170 s | 324.93 ps | 337.24 ps | 188.60 ps | 725 / 725 ps |
| fixed 20 ps (before) | 27,777 | 86 s | 328.15 ps | 340.98 ps | 190.67 ps | 725 / 725 ps |
| tolerance 1, up to 200 ps (now) | 6,744 | 31 s | 326.11 ps | 338.60 ps | 189.45 ps | 725 / 725 ps |

The new setting is nearer the 5 ps run than the old one. The late threshold is read on the pfdlate bench's 50 ps
grid and did not move.

## Settling runs

The split-form settling runs ran at a fixed 100 ps limit with the default truncation tolerance. They now run at a
tolerance of 3 with a 200 ps limit. Runs of the two decks of the loop bench at tt against the same decks at a
fixed 20 ps step, four at a time on the shared machine:

| Run | Step | Rows | Lock error | Static error | Settled | Largest difference from 20 ps |
|---|---|---|---|---|---|---|
| N = 16, band 6 | fixed 20 ps | 106,376 | 2.15 ps | 2.00 ps | 0.54 us | |
| | fixed 100 ps (before) | 24,024 | 9.56 ps | 9.06 ps | 0.54 us | 28.8 ps |
| | tolerance 3, up to 200 ps (now) | 17,582 | 6.90 ps | 3.68 ps | 0.54 us | 22.0 ps |
| | tolerance 3, up to 1 ns | 10,642 | 5.93 ps | 4.32 ps | 0.54 us | 17.5 ps |
| N = 11, band 4 | fixed 20 ps | 106,376 | 9.56 ps | 9.06 ps | 0.80 us | |
| | fixed 100 ps (before) | 24,016 | 26.21 ps | 17.27 ps | 0.78 us | 37.1 ps |
| | tolerance 3, up to 200 ps (now) | 17,629 | 7.58 ps | 5.37 ps | 0.80 us | 28.9 ps |
| | tolerance 3, up to 400 ps | 13,027 | 7.64 ps | 5.59 ps | 0.86 us | 220.1 ps |
| | tolerance 3, up to 1 ns | 10,385 | 10.18 ps | 7.06 ps | 1.12 us | 619.8 ps |

A limit of 1 ns cut the steps by more than half, and the N = 16 run stayed close, but in the band 4 run, where fb
leads ref by 1 to 3 ns while the loop acquires, fb edges far from ref moved in jumps of 300 to 600 ps. The first
loop run at tt after the change had used it (worst_settle_us 1.12 against 0.80), and the limit went back to
200 ps. The new setting stays nearer the 20 ps runs than the old one in both decks, at about three quarters of
the steps. Most of the remaining steps fall within a nanosecond of the two ref edges, where the transistor PFD,
its late logic and the pump switch.

## Loop bench's band deck

The band deck read each band at vpre over 14 ns of p0 after 6 ns, 150 ns after en. It now reads whole periods of
the four phases in the table deck's windows, after 5 ns, from a running start 100 ns before its first window, so
it simulates 0.19 us instead of 0.31 us. The rows deck is the model bench's table deck for the one or two bands
that the loop runs, so it now holds the five points of the window and starts running. Its settling runs still fit
their quadratic through the same five points.

## Left as they were

- The relock run (18 us of cold start and 72 steps 2.2 us apart at a 90 ps step). It takes 2.2 million steps.
  d_cosim steps Icarus in its own thread at every accepted step, and perf put about a third of the run in the kernel's
  thread hand-overs. The pump's table expression costs 5%. A spacing under 2.1 us would let a step that never
  settles pass the 2 us row, and a longer step would move every settle time.
- The pump, divider, filter and preset decks take under 30 s together.

## Times

CPU is user plus system of `signoff sim signoff/clockgen.toml BENCH --corner CORNER` under `/usr/bin/time -v`, with
CLOCKGEN_DECKS=2 and the shared slots, on the 8-core machine shared with other helpers (load 4 to 12). Before is
commit 6658399 run here (model at tt and ss_hot, loop at tt) or the last measured figure (model at ff_cold, loop at
ss_hot and ff_cold). After is commit 9e25e7c, the benches run one corner after another, a model run beside a loop
run. Under load the same deck takes longer: the divider deck took 8.4 s in the run before and 9.5 s in the run
after at tt (19.6 s at ff_cold), so the after figures read high.

| Bench | tt, before | tt, after | ss_hot, before | ss_hot, after | ff_cold, before | ff_cold, after |
|---|---|---|---|---|---|---|
| model (CPU-minutes) | 9.34 | 8.31 | 9.14 | 8.02 | 10.0 | 8.46 |
| loop (CPU-minutes) | 9.07 | 6.49 | 4.3 | 4.25 | 8.2 | 6.75 |

The decks at tt, CPU seconds from each deck's log:

| Deck | model, before | model, after | loop, before | loop, after |
|---|---|---|---|---|
| table (model) or rows (loop) | 311.1 | 276.4 | 151.6 | 112.6 |
| relock run (model) or comparison (loop) | 151.9 | 164.9 | 3.5 | 6.3 |
| PFD | 73.4 | 29.1 | 25.9 | 7.5 |
| bands at vpre | | | 102.1 | 60.8 |
| settling runs | | | 124.5 and 122.0 | 94.2 and 92.0 |
| pump, divider, filter, preset, vpre, load check | 15.8 | 19.4 | 5.3 | 7.1 |

Neither bench reaches its aim (6 CPU-minutes for the model bench, 4 for the loop bench at each corner). What is left
is the ring at a 20 ps step (the table deck, and the loop's band and rows decks), the relock run, and the settling
runs' steps at the ref edges. The next levers are the relock run's step count, which would need the digital side
in the same thread as ngspice or a stimulus that follows the controller's lock, and a table deck whose level
steps settle sooner, which is the ring's own td pole.

## Figures

Model figures on the schematic blocks and the extracted ring; the loop bench's settling runs in split form. Before
is commit 6658399 run here where it was run, and otherwise the clean-clone run of the README.

| Figure (limit) | tt, before | tt, after | ss_hot, before | ss_hot, after | ff_cold, before | ff_cold, after |
|---|---|---|---|---|---|---|
| relock_us (at most 2) | 0.58 | 0.58 | 0.72 | 0.72 | 0.56 | 0.56 |
| coldstart_us (at most 20) | 11.1 | 11.1 | 11.28 | 11.3 | 11.12 | 11.12 |
| phase_margin_deg, smallest (at least 45) | 51.70 | 51.70 | 46.51 | 46.57 | 51.1 | 51.11 |
| bandwidth_mhz (2 to 5) | 2.865 to 3.614 | 2.867 to 3.613 | 3.058 to 4.095 | 3.053 to 4.085 | 2.95 to 3.86 | 2.947 to 3.856 |
| table_count_error (at most 1) | 1 | 1 | 1 | 0 | 1 | 1 |
| start_error_ps (at least 2000) | 3797 | 3772 | 4026 | 4014 | 3396 | 3402 |
| lock_error_ps (at most 1000) | 9.56 | 6.48 | 14.7 | 9.49 | 13.3 | 4.08 |
| static_error_ps (at most 100) | 9.06 | 4.01 | 9.9 | 4.46 | 10.1 | 2.17 |
| model_error_pct (at most 20) | 10.49 | 10.24 | 7.2 | 7.37 | 9.8 | 10.1 |
| worst_lock_error_ps (at most 1000) | 22.39 | 7.67 | 14.7 | 9.49 | 1.5 | 0.62 |
| worst_settle_us (no limit) | 0.80 | 0.80 | | 0.88 | | 0.58 |

- The table deck reads the same points as before within 1 MHz at tt and ss_hot. At ss_hot the model's band 7 now
  counts 89 at vpre where it counted 88 (88.999 before), so table_count reads 0 and the pair N = 16 on band 7 is
  judged by the model's own count (52.7 deg, 3.13 MHz) instead of as a pair the controller stored.
- The PFD's edge delay and minimum pulse read 2 ps shorter at tt (326 and 339 ps), nearer a 5 ps run, and the late
  thresholds did not move. The relock and cold-start figures did not move.
- The settling runs' lock and static errors are smaller because the new steps follow the 20 ps runs more closely
  (table above). At ss_hot the worst-placed band is band 7 for N = 16, so that corner runs one settling run.
