# Logic bench: CPU time

The logic bench has no corner. Each figure is user plus system time of `/usr/bin/time -v signoff sim
signoff/clockgen.toml logic --corner tt`, children included, on a copy of the worktree, while other checkouts
loaded the 8-core machine (load 17 to 27).

| Run | User (s) | System (s) | CPU-minutes |
|---|---|---|---|
| commit 5241676, before the controller change | 453 | 150 | 10.0 |
| commit ddb4390, por_b and the sweep's divider reset, same timelines | 448 | 158 | 10.1 |
| commit fafbcaa, runs going on from 12.5 us | 371 | 138 | 8.5 |
| commit fafbcaa with safe_ratio_from_present_only.patch | 361 | 128 | 8.2 |
| commit 6bcd0f0 with safe_ratio_not_doubled_after_lock.patch | 317 | 127 | 7.4 |
| commit af3ae2b, the same runs as fafbcaa | 318 | 122 | 7.3 |

The runs of fafbcaa and af3ae2b simulate the same decks, so the load alone moved the figure by 1.2 CPU-minutes.
The reset test took 1.3 CPU-seconds (af3ae2b).

## Where the time goes

- Every run steps at the model's largest step of 31 ps, so it takes about 32,000 steps a microsecond whatever the
  loop does, and the bench's cost follows the simulated time (about 1.9 CPU-seconds a microsecond).
- d_cosim advances Icarus at every accepted step, and Icarus runs in a thread of its own. `perf record` on a 3 us
  piece of calibration_fails gave 31% in the kernel (task switches) and 10% in libc (thread hand-over), against
  48% in ngspice and 3% in Icarus. `strace -c` counted about 11 futex calls a step.
- A calibration takes 10 to 11 us of every run, and every run starts with one.

## Cut

The runs used to wait until 17 to 20 us before their next step, where every cold start has locked and opened the
output by 11.7 us. They now go on from 12.5 us: the cold starts end at 13.5 us instead of 19, the N steps start at
13.5 us instead of 17, the drift warm-up runs from 12.5 to 16.5 us instead of 15 to 19, the relock under reset
starts 12.5 us after the second release instead of 17, and the failing calibration ends at 12 us instead of 14.
The simulated time over the twelve runs went from about 306 to 266 us, with every check kept.

The target of 6 CPU-minutes is not reached. It needs about 190 us of simulated time at this cost, or a cheaper step,
for example a larger step while hold is set or a co-simulation without the thread hand-over.
