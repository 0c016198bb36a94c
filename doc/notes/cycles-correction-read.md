# Ten-cycle run: correction read through the proportional step

- The first ten-cycle run at tt printed correction_mv = -14.6, the wrong sign, with the loop plainly pulling the phase error from -818 ps to -54 ps.
- Cause: the bench took the mean of vtune over the first and the last reference cycle. That mean carries the step across R1 (R1 times the mean pump current), which shrinks as the error shrinks, so the mean rose by about 20 mV while C1 was being discharged.
- A second cause made the start unlike lock: a 1 ns hold pulse at the start, used to clear the PFD, pulled the preset filter 25 mV towards vpre.
- Fix: the control voltage is read 1 ns before each ref edge, when the pump has been idle for most of a period, and hold is high only for the operating point, falling in the first 100 ps.
- With the start in lock made exact (refined lock voltage, ring settled before the first ref edge), the tt run gave -0.6 mV with a starting error of +675 ps. The control voltage rose 9.3 mV in the first cycles and came back to its start by the tenth cycle, as a type-2 loop does after a pure phase step, so the difference of the first and last samples says nothing about the sign. The bench now takes the largest excursion of the sampled control voltage in the cancelling direction, and prints the end-to-start difference beside it.
