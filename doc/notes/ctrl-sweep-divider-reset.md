# Controller: n changed with the divider running at the start of a sweep

- Seen by the self-test's new rule monitor (tests/rtl) on the controller as it was: after a loss of lock, the
  sweep set n to 0 and released div_rst_b on the same ref edge, with the divider already running at the old N. A
  failure followed the same path from the failure state. With a divider that takes n only in reset, the sweep then
  counted at the old N, and the lock after the new sweep was lost (three failures in the self-test).
- Cause: the sweep state set the divider's code and released it in one step, which was harmless only for a
  divider that re-times n while it counts.
- Fix: the sweep state takes three cycles. div_rst_b falls with hold on the first, n goes to 0 on the second, and
  the divider is released on the third, so n never changes within a ref cycle of the divider running. The preset
  before a lock already held the divider for a cycle before and after n changed. The sweep ends 40 ns later.
- The divider stand-ins of the self-test and of the loop model now take n only while in reset, and the logic
  bench holds every run to the rule (check "n changed only under divider reset").
- The self-test's reset-in-relock scenario had asked for N = 10, for which band 2 of its stand-in counts 55 or 56
  by the phase of the gate, on the edge of the 8% acceptance. The changed sweep start moved that phase and the
  count fell to 55. The scenario now asks for N = 12, whose band is clear of the limit either way.
