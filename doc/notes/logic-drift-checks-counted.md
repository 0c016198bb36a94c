# Logic bench: every drift check counts

- Every check of the three drift cases, the rule checks among them, used to count only in drift_failures, which no
  row judges, and the check "emulated cold calibration" always passed. A controller that broke a switching rule
  only after the warm-up left failures at 0.
- Now every check counts in failures, except the one listed miss, the relock to N = 12 on the hot ff fit (note
  "Logic bench: drift case on ff relocks to N = 12 in 2.28 us"). It is printed as a listed miss with its relock
  time and counted in drift_misses, and the bench fails if that check is not made at all.
- The emulated calibration is now a check: the band that the controller releases first at N = 16 must be the cold
  fit's choice (band 6, 7 and 5 on tt, ss and ff), and the model's choice on the emulated counts must hold for
  every count one edge either way. The counts and the warm-up are printed as comments.
- A second planted bug, `tests/faults/safe_ratio_not_doubled_after_lock.patch`, takes the safe state as the larger
  ratio itself instead of twice it from the first lock on, so it acts only after the drift cases' warm-up. On a
  copy of commit 6bcd0f0 with the patch applied, the logic bench gave failures 6 (the safe-state rule in
  n_steps_and_loss_of_lock, timeout_to_cal_fail, resets, drift_tt, drift_ss and drift_ff) and drift_misses 1.
  Before this change the three drift failures would have counted only in drift_failures.
- The first run with this patch, on a copy of commit fafbcaa, also failed the check "n changed only under divider
  reset" twice, wrongly. Ref edges reach Icarus up to 1 ps early on its 1 ps step, so one ref cycle between
  div_rst_b falling and n changing read 19.999 ns. A reset that fell on the ref edge releasing the divider left a
  rise and a fall of div_rst_b at the same instant. The check now allows 10 ps and takes a rise undone at the same
  instant as no release, and the saved traces of the clean run of fafbcaa still pass it.
- The fault `tests/faults/safe_ratio_from_present_only.patch`, with its hunk moved to the changed RTL, applied to
  a copy of commit fafbcaa cleanly and gave failures 2 (the held-low check of step 2 and the safe-state rule, both
  in n_steps_and_loss_of_lock).
- Runs: `signoff sim signoff/clockgen.toml logic --corner tt` on copies of the worktree, loop model from the
  committed parameters.
