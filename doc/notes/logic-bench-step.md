# Logic bench: the relock step of 90 ps

Ten of the twelve logic runs now step at the model's relock step of 90 ps (RELOCK_STEP) instead of 31 ps
(MAX_STEP). The d_cosim output delay stays at 200 ps, twice the longer step. calibration_fails and resets stay at
31 ps for the reasons given below. Every check and every threshold is unchanged.

## What the step can move

In the loop model only fb and the tile clock come from the ring. The ring clock lags each sign change of the
oscillator pair by up to one step, so at 90 ps an fb or tile-clock edge can be up to 90 ps late. Everything else
is an event of the digital side: ref comes from a d_source, and the controller, its register port and its outputs
run on ref. We read every check against that.

- Divider reset around a change of n (10 ps tolerance). n and div_rst_b are both clocked by ref, so the step does
  not move them. In the first run at 90 ps (all twelve cases at 90 ps on commit 8255cba) every change of n came
  19.999 ns or more after div_rst_b fell, and the divider was released 20.001 ns or more after it. Of the 371
  controller output changes, all but one (in cold_start_ff_cold) lay within 2 ps of a ref edge plus the 200 ps
  delay.
- Steady 1.5 ns error never declared lock. The late level compares the PFD pulse with the late bound (0.725 ns of
  error at tt). With hold low the smallest error in steady_error was 1.419 ns, 0.69 ns beyond the bound, and the
  run never came to 32 clean cycles.
- Late threshold while locked. The largest error while locked was 0.553 ns (timeout_to_cal_fail, in the
  slowdown) against 0.725 ns, and no locked run other than resets (below) saw a late cycle. A longer step adds
  up to a step of jitter to fb, which makes a run that must hold lock harder to pass, not easier.
- Tile clock stopped before sw_rst_b. Outside reset, sw_rst_b fell 157.6 ns (n_steps_and_loss_of_lock) and
  160.0 ns (timeout_to_cal_fail) after the last tile-clock edge, against 40 ns.
- Tile-clock frequency (1%). A 90 ps error at each end of the 300 ns window gives 0.06%.
- Relock and cold-start times. The settle time moves by about one ref cycle. Every relock at tt and ss took 1.70 us
  or less, and drift_ff's listed miss took 2.26 us, so it still misses by 0.26 us.

## The two runs kept at 31 ps

- calibration_fails. The case picks the oscillator scale nearest 1 that leaves N = 16 without a serving band,
  so one band sits a fraction of a count outside acceptance. At 90 ps the controller's sweep counted that band in
  and locked on it at 11.27 us, and five checks failed.
- resets. At 90 ps the model's PFD came out of the reset in the relock with up and dn both high, and both stayed
  high to the end of the run with hold set and later released (v(upa) and v(dna) saved from 17.750 us on). The
  late level is set by a rising edge of its comparator, so a pulse that never ends gives no late cycle. Lock was
  declared 0.66 us after release with fb 1% fast, and the tile clock read 505.20 MHz against 500 MHz. The
  lockup is in the model's deck, not in the controller, so the case runs at 31 ps, where it passed.

## Figures

Every figure is from the loop model with the committed parameters of each corner (no corner of its own),
`signoff sim signoff/clockgen.toml logic --corner tt` with CLOCKGEN_DECKS=2, on the 8-core machine shared with
a CI run. CPU is user plus system from `/usr/bin/time -v`, children included. Before is the note "Logic bench:
CPU time" (commits fafbcaa, 6bcd0f0 and af3ae2b, every run at 31 ps).

| Run | failures | cases | drift_misses | CPU-minutes |
|---|---|---|---|---|
| before, clean | 0 | 12 | 1 | 7.3 to 8.5 |
| before, safe_ratio_from_present_only.patch | 2 | 12 | 1 | 8.2 |
| before, safe_ratio_not_doubled_after_lock.patch | 6 | 12 | 1 | 7.4 |
| commit 8255cba, all twelve at 90 ps | 6 | 12 | 1 | 3.4 |
| commit a2804ca, clean | 0 | 12 | 1 | 4.4 |
| commit a2804ca, safe_ratio_from_present_only.patch | 2 | 12 | 1 | 3.9 |
| commit a2804ca, safe_ratio_not_doubled_after_lock.patch | 6 | 12 | 1 | 4.0 |

The faults fail the same checks as at 31 ps: the first the /4 step's held-low output and the safe state in
n_steps_and_loss_of_lock, the second the safe state in n_steps_and_loss_of_lock, timeout_to_cal_fail, resets
and the three drift cases. In the clean run at a2804ca resets took 1.1 minutes of the 4.4 and calibration_fails
0.3. Fixing the PFD lockup in the model would let resets take the longer step too.
