Controller rules
================

The controller is SystemVerilog clocked by ref and is not built yet. Its sequence follows the plan: a start-up
that holds the switch box in reset, an upward band sweep by frequency count with the divider at N = 8, a code table
of band and pump code for each N, lock after 32 cycles without late, and relock from the stored codes with the
filter preset. The rules below came out of the second design review and bind the logic when it is written.

* **Sweep under hold.** The band sweep keeps hold set (vtune at vpre) and div_rst_b released, so fb runs and is
  counted. div_rst_b is asserted together with hold only for the preset before a lock.
* **Drift.** The stored band must leave room for the measured drift of supply and temperature after calibration.
  The logic bench calibrates at one supply and temperature extreme and then holds lock and relocks at the other.
* **Repeated sweep.** Before any sweep after a loss of lock or a relock timeout, the controller closes en, waits
  until the tile clock has stopped low, then asserts sw_rst_b. en reopens only after lock. Both triggers are logic
  bench cases with the tile clock running.
* **Control codes.** sel is Gray coded and div codes /1, /2, /4 as 00, 01, 11. The controller changes one bit of
  either at a time and steps through /2 between /1 and /4, so no ring edge can capture a half-changed code.
* **Safe ratio.** The safe state is taken from the larger of the present and requested post-divider ratios (twice
  that ratio for /1 and /2, the output held low for /4). It is in force before any code changes, and the requested
  ratio is applied only after lock.
