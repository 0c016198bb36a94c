Controller
==========

The controller is synthesisable SystemVerilog in ``rtl/``, one module a file. Everything runs on the 50 MHz
reference (``clk_ref``) except the band counter, which runs on ``fb``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - File
     - Contents
   * - ``clockgen_ctrl.sv``
     - Top level: reset synchroniser, registers, code table, sequencer and switch-box control.
   * - ``band_counter.sv``
     - Counts fb rising edges while a gate from the ref domain is open, and echoes the gate back.
   * - ``band_choice.sv``
     - Picks the serving band for each N from the sweep counts.
   * - ``lock_detect.sv``
     - Samples late, counts clean cycles after a release, watches the loss window and the relock timeout.
   * - ``pump_table.svh``
     - Acceptance limits, speed class and ``pump_code(speed, n, band)``, included by the top level.

Sequence
--------

After the resets rise the controller calibrates at once, whatever the enable bit says.

* **Bias wait.** For 32 ref cycles the switch box is held in reset (``sw_rst_b`` low, ``en`` low, tile clock
  low), the ring is off, ``hold`` is set and the divider is held.
* **Sweep.** The ring is enabled with ``hold`` still set and the divider in reset. One cycle later ``n`` is set
  to 0 (N = 8), and one cycle after that the divider is released. From band 0 upwards, each band gets 4 cycles
  to settle, then the counter gate opens for 48 cycles, so the count is fvco / 8.33 MHz (96 at 800 MHz). The
  sweep stops after the first band that counts more than 115 (1.2 times 96) or after band 7. Bands above the stop
  read 255 and a band whose fb never ran reads 0.
* **Band choice.** A band serves N when it reaches 6N from vpre by the constants of its speed class in
  ``rtl/pump_table.svh``. Two tests must both hold. The window ends after drift must hold the target,
  ``floor_count <= 6N <= top_count``, and the band's span from vpre must cover it on the side where the target
  lies, ``count x span_up >= 1000 x 6N`` for a target above the count and ``count x span_down <= 1000 x 6N`` for
  one below, both at the count itself. A count of 0 or 255 never serves. The speed class is taken from the
  finished sweep when the choice starts, so every band is judged by the same class. For each N the nearest serving
  count below 6N and the nearest at or above it are kept, and the nearer one by ratio wins (above x below <
  (6N)^2 picks the one above). A tie goes to the band below. The table entry gets the band, ``pump_code`` and the
  valid bit. The choice takes 17 cycles.
* **Lock.** Once calibrated and enabled, the controller locks at the requested N by the relock order below.
  With the output held low at start-up, the safe state is already in force.

Each band takes 56 to 68 ref cycles (4 to settle, 48 counting, 4 to 16 for the echo). With the bias wait, the
reset synchroniser, the 3 cycles of the sweep's start and the 19 cycles of the choice, a sweep of all eight bands
ends 10.1 to 12.0 us after ``rst_b`` rises, and a ring that stops the sweep early saves 1.1 us for each band left
out.

Relock order
~~~~~~~~~~~~

A write of CTRL_N with a new n while locked is an N step. It runs the same order as the first lock.

1. ``locked`` falls. The safe state is taken from the larger of the ratio in force and the requested one:
   twice that ratio for /1 and /2, the output held low (``en`` low) for /4. ``div`` moves towards it one bit at a
   time and every step is followed by a wait of 8 ref cycles, so the switch box has taken it before the next
   change. An output already held low needs no step.
2. ``hold`` is set and ``div_rst_b`` falls on the same edge. One cycle later ``n``, ``band`` and ``pump`` are
   applied from the table. After 4 cycles ``hold`` and ``div_rst_b`` are released together on a ref edge, so
   the first ref and fb edges pair.
3. Lock is declared after 32 consecutive ref cycles without ``late``. ``locked`` rises with the lock interrupt.
4. The switch box leaves reset if it was held, then ``div`` steps to the requested ratio (through /2 between /1
   and /4), ``sel`` steps one quarter forward at a time to the requested phase, and ``en`` opens last. Every
   step is again followed by 8 cycles.

The 8-cycle wait (160 ns) covers two periods of the slowest tile clock, a 140 MHz ring (band 0 at ss and
-40 C) at /4, and three ring cycles of the switch box synchronisers, with a factor of two to spare.

A change of ratio or phase alone while locked is applied by step 4 without a relock. Clearing the enable bit
closes ``en``, waits, and puts the switch box into reset. The loop keeps running.

Lock supervision
~~~~~~~~~~~~~~~~

* **Loss of lock.** While locked, 4 late cycles within a sliding window of 16 are a loss of lock. The loss
  interrupt is raised, the output is stopped as for a repeated sweep, and the sweep runs again.
* **Relock timeout.** No lock within 160 cycles of a release is a relock timeout. The timeout interrupt is raised,
  ``hold`` is set, and that band is dropped for that N. The choice runs again for that N alone among the
  remaining bands, and the relock order starts again from the preset with the safe state still in force.
  The dropped bands are forgotten at the next sweep.
* **Calibration failure.** When the entry for the requested N is not valid at a lock request taken in IDLE, the
  output is stopped, ``cal_fail`` is set and its interrupt raised. A step of N while locked or acquiring goes to
  SAFE and PRESET without reading the valid bit, so it first runs the relock order with the band and pump code
  that the invalid entry holds. Unless that locks, it is failed only after the relock timeout (with its
  interrupt) and a new choice for that N, which finds no serving band, so the sequence reaches IDLE with the
  entry still not valid. The controller then waits with ``hold`` set. Only a new write of CTRL_N starts another
  sweep, so a failure never repeats by itself.

Every path ends in lock or in the failure state. A timeout removes one band, so at most eight timeouts can
follow each other for one N.

Reset
~~~~~

The controller has two asynchronous resets, both active low. ``por_b`` is the power-on reset. It is asserted
from power-up until the supply is good, while the ring has never run, and it clears every flop at once. ``rst_b``
is the functional reset and can be asserted at any time, also with the tile clock running. Either reset clears
every flop asynchronously and is released through two flops, except for two groups:

* The registers written through the bus are reset without the synchroniser, so a write on the first ref edge
  after the release is kept. ``wr`` must be low while the resets rise.
* On ``rst_b``, ``ring_en``, ``sel`` and ``div`` are cleared two to three ref cycles after it falls, while ``en``
  and ``sw_rst_b`` fall at once. The switch box can then close its output on a low phase while the ring still
  runs, and no code changes while it can still pass a ring edge. ``por_b`` clears these three at once as well,
  so every output is known from the first instant of power-up.

``por_b`` must not be asserted while the ring runs, because clearing ``ring_en``, ``sel`` and ``div`` at once
can cut a tile-clock phase.

Band counter crossing
~~~~~~~~~~~~~~~~~~~~~

The gate is a ref-domain flop. In the fb domain it passes two synchroniser flops, and a third flop marks the
first fb edge with the gate open, which loads the count with 1. Every later fb edge with the gate open adds
one, up to 255. The fb-domain gate returns to the ref domain through two more flops as the echo.

The counted window is the 48-cycle gate shifted by the same synchroniser delay at both ends, so the count is
exact to one fb edge. The count bus crosses without synchronisers. It is read when the echo has fallen, which is
at least two ref cycles after its last change, so its paths are false paths for timing. At 17.5 MHz, the
slowest fb (the 140 MHz ring above), the echo returns within about 9 ref cycles. A band whose echo never rose
during the gate, or has not fallen 16 cycles after it, has no running fb and counts 0.

Timing exceptions for the flow:

* ``band_counter.fb_count`` to the ref domain: false path.
* ``rst_b``, ``por_b``, ``late`` and ``gate`` into the fb domain: synchronised, asynchronous inputs.
* ``fb`` is a clock of its own, up to 1.2 times 800 MHz / 8 during the sweep (150 MHz).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 12 58

   * - Port
     - Dir
     - Width
     - Reset
     - Meaning
   * - clk_ref
     - in
     - 1
     -
     - Reference clock, 50 MHz.
   * - rst_b
     - in
     - 1
     -
     - Functional reset, asynchronous, active low, released synchronously inside. The ring stops two to three
       ref cycles after it falls.
   * - por_b
     - in
     - 1
     -
     - Power-on reset, asynchronous, active low, released synchronously inside. It clears every output at once
       and is asserted only before the ring has run.
   * - fb
     - in
     - 1
     -
     - Divider output, the band counter clock.
   * - late
     - in
     - 1
     -
     - PFD late level, sampled on the rising edge of clk_ref through two flops.
   * - addr
     - in
     - 5
     -
     - Register address.
   * - wdata
     - in
     - 8
     -
     - Write data.
   * - wr
     - in
     - 1
     -
     - Write strobe, sampled on the rising edge of clk_ref.
   * - rd
     - in
     - 1
     -
     - Read strobe, sampled on the rising edge of clk_ref.
   * - rdata
     - out
     - 8
     - 0x00
     - Read data, registered and valid from the edge that sampled rd. It holds until the next read.
   * - irq
     - out
     - 1
     - 0
     - High while any enabled IRQ bit is set, one cycle after the bit.
   * - n
     - out
     - 4
     - 0
     - Divider code, N = 8 + n.
   * - band
     - out
     - 3
     - 0
     - Band code, 0 slowest.
   * - pump
     - out
     - 3
     - 0
     - Pump code, Icp = (code + 1) x 12 uA.
   * - hold
     - out
     - 1
     - 1
     - Presets vcp and vc1 to vpre and clears the PFD.
   * - div_rst_b
     - out
     - 1
     - 0
     - Divider reset, active low.
   * - ring_en
     - out
     - 1
     - 0
     - Ring enable.
   * - sw_rst_b
     - out
     - 1
     - 0
     - Switch box reset, active low.
   * - sel
     - out
     - 2
     - 00
     - Phase select, Gray coded: 00 p0, 01 p90, 11 p180, 10 p270.
   * - div
     - out
     - 2
     - 00
     - Post-divider: 00 /1, 01 /2, 11 /4.
   * - en
     - out
     - 1
     - 0
     - Tile clock enable.
   * - locked
     - out
     - 1
     - 0
     - Lock declared.
   * - cal_fail
     - out
     - 1
     - 0
     - Calibration failed.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 12 16 8 10 54

   * - Address
     - Name
     - Access
     - Reset
     - Bits
   * - 0x00
     - CTRL_N
     - rw
     - 0x08
     - [3:0] requested n (a value above 8 is stored as 8), [7] enable.
   * - 0x01
     - CTRL_CLK
     - rw
     - 0x00
     - [1:0] requested post-divider code (00 /1, 01 /2, 11 /4, and 10 is stored as 11), [3:2] requested phase in
       quarter steps.
   * - 0x02
     - STATUS
     - ro
     - 0x00
     - [0] locked, [1] cal_fail, [2] calibrated, [7:3] sequencer state.
   * - 0x03
     - CODES
     - ro
     - 0x00
     - [2:0] band in use, [5:3] pump in use.
   * - 0x04 to 0x0C
     - TABLE0 to TABLE8
     - rw
     - 0x00
     - [2:0] band, [5:3] pump, [6] valid, for N = 8 + index. A sweep rewrites every entry, and a timeout rewrites
       the entry of its N.
   * - 0x0D
     - LOCK_COUNT
     - rw
     - 0x20
     - Clean cycles that declare lock (32).
   * - 0x0E
     - LOSS
     - rw
     - 0xF4
     - [3:0] late cycles that are a loss of lock (4, and 0 turns the check off), [7:4] window length less one (15).
   * - 0x0F
     - TIMEOUT
     - rw
     - 0xA0
     - Relock timeout in ref cycles after a release (160).
   * - 0x10
     - IRQ
     - w1c
     - 0x00
     - [0] lock, [1] loss of lock, [2] relock timeout, [3] calibration failure.
   * - 0x11
     - IRQ_ENABLE
     - rw
     - 0x0F
     - Same bits as IRQ.
   * - 0x12 to 0x19
     - COUNT0 to COUNT7
     - ro
     - 0x00
     - Sweep count of each band (255 above the band that stopped the sweep).

Other addresses read 0.

.. list-table:: Sequencer states in STATUS[7:3]
   :header-rows: 1
   :widths: 10 20 70

   * - Code
     - State
     - Activity
   * - 0
     - BIAS
     - Bias wait after reset.
   * - 1
     - SWEEP
     - Start of a sweep: ring on, hold, N = 8 with the divider in reset.
   * - 2, 3, 4
     - SETTLE, COUNT, DRAIN
     - Per band: settle, gate open, wait for the echo and store the count.
   * - 5
     - CHOOSE
     - Band choice.
   * - 6
     - IDLE
     - Calibrated and not enabled, or about to lock.
   * - 7
     - SAFE
     - Safe state being taken.
   * - 8
     - PRESET
     - Hold and divider reset, codes applied.
   * - 9
     - ACQUIRE
     - Released, waiting for lock or timeout.
   * - 10
     - RESTORE
     - Locked, stepping to the requested ratio and phase, then opening en.
   * - 11
     - LOCKED
     - Running.
   * - 12
     - STOP
     - Closing en and putting the switch box into reset.
   * - 13
     - FAIL
     - Calibration failed.

Rules
-----

These rules bind the logic, and the logic bench checks each one.

* **Sweep under hold.** The band sweep keeps ``hold`` set (vtune at vpre) and ``div_rst_b`` released, so fb runs
  and is counted. ``div_rst_b`` is asserted for the start of a sweep and, together with ``hold``, for the preset
  before a lock.
* **Ratio under divider reset.** The divider takes ``n`` only in reset and re-times nothing. ``n`` changes only
  while ``div_rst_b`` is low, at least one ref cycle after it falls and at least one before it rises.
* **Drift.** The stored band must leave room for the measured drift of supply and temperature after calibration.
  The logic bench calibrates at one supply and temperature extreme and then holds lock and relocks at the other.
* **Repeated sweep.** Before any sweep after a loss of lock, and before the failure state, the controller closes
  ``en``, waits until the tile clock has stopped low, then asserts ``sw_rst_b``. ``en`` reopens only after lock.
  A relock timeout starts no sweep. It moves to the next band with the safe state in force.
* **Control codes.** ``sel`` is Gray coded and ``div`` codes /1, /2, /4 as 00, 01, 11. The controller changes one
  bit of either at a time, steps through /2 between /1 and /4, and steps ``sel`` one quarter forward at a time
  with at least one tile-clock cycle between steps, so no ring edge can capture a half-changed code.
* **Safe ratio.** The safe state is taken from the larger of the present and requested post-divider ratios (twice
  that ratio for /1 and /2, the output held low for /4). It is in force before any code changes, and the
  requested ratio is applied only after lock.
* **Ring stop.** ``en`` is low for at least two ref cycles before ``ring_en`` falls.
* **No endless sequence.** A relock timeout drops a band for good until the next sweep, and only a register
  write leaves the failure state.

Pump code
---------

The pump code is the controller's own function of N, band and the sweep counts, ``pump_code(speed, n, band)`` in
``rtl/pump_table.svh``. The speed class is 0 (slow) when the count of band ``SPEED_BAND`` is at most
``SPEED_SLOW_MAX``, 2 (fast) when it is at least ``SPEED_FAST_MIN``, and 1 otherwise. Note that a band above
the one that stopped the sweep reads 255, so a ring that is fast enough to stop before ``SPEED_BAND`` falls in
the fast class whenever that class is enabled.

The file is generated by ``model/pump_table.py`` from the model case files in ``tests/cases`` (``make model-cases
pump-table``), and its first line names those files and the runs that made them. The speed band is the band that
the sweep counts at every case file and whose counts leave the widest gap between the three classes, and each
threshold lies in the middle of its gap. A class holds its corner (ss_hot, tt or ff_cold) and the drift ends of
the same process. Each class has its own reach constants by band, and its pump codes come from its own corner. The
committed case files and table come from the compact core's extraction with the 0.25 pF C2 (commit af7456d). The rule
and its constants are in the note on calibration by reach.

Verification
------------

Three benches check the logic.

* **Reset test** (bench ``reset``). The RTL alone in Icarus with every input driven and both clocks running.
  ``por_b`` and ``rst_b`` are asserted at time zero. Every output bit is sampled 1 ps after a reset asserts and on
  each falling ref edge after it: 9 samples with both resets low, 9 with ``rst_b`` alone low after ``por_b`` has
  risen, 64 after the release with reads of every address, and 9 after ``rst_b`` falls again with the ring
  running. Any x or z counts as an unknown bit.
* **Self-test** (``tests/rtl``, pytest). The RTL in Icarus around a behavioural stand-in of the loop, with a
  frequency table per band and a late flag from the frequency error. It runs the sequences before they meet the
  model, with the rule monitors of the logic bench.
* **Logic bench** (bench ``logic``). The RTL through d_cosim around the loop model, from the committed model
  parameters of each corner, three runs side by side. Every scenario checks itself, and every run is also held to
  the rules above: every output known from power-up, one control bit at a time, the safe state at every code
  change, ``n`` changed only under divider reset, ``en`` and smaller ratios only under lock, the tile clock stopped
  low before ``sw_rst_b``, and ``en`` low for two cycles before ``ring_en`` falls. Every failed check counts in
  ``failures``. A miss listed apart would count in ``drift_misses`` and stand on the pending list, and none is
  listed.

The model cannot express two of the faults through its oscillator scale or register writes, so its runs take two
more inputs, used only by the logic bench:

* ``vcp_leak``, a current into vcp from given times on. A leak out of vcp that the pump can only balance with up
  pulses 1.5 ns long gives the steady error that must never be declared lock.
* ``fb_lag``, a window in which fb reaches the PFD 2 ns late and the pump is held off, so the PFD sees a steady
  2 ns lag for 16 cycles while the ring keeps its frequency.

The table gives the logic bench's scenarios and what they showed in the clean-clone run of commit 7dfb32a, on the
loop model fitted to the extraction of the ring's final drawing (model bench at commit baff966, parameters in
``tests/cases``). All figures are model figures. The run gave failures 0, drift_misses 0 and cases 12.

.. list-table::
   :header-rows: 1
   :widths: 24 44 32

   * - Scenario
     - What it covers
     - Result
   * - cold_start_tt, cold_start_ss_hot, cold_start_ff_cold
     - Cold start at N = 16 (tt, ss_hot) and N = 8 (ff_cold), registers written in the first ref cycles.
     - Locked 11.10, 11.18 and 11.04 us after the release of reset. Output at the requested ratio and frequency.
   * - n_steps_and_loss_of_lock
     - N steps 16 to 8 at /2, 8 to 12 with /2 to /4 (S4), 12 to 16 at /1 (R9), a ratio and phase change
       alone (S3), then a 2 ns lag for 16 cycles with the tile clock running (R4, S2).
     - Relocks in 0.94, 1.34 and 1.22 us. Output held low before the codes changed for /4. Loss of lock
       145 ns into the lag, lock again 10.53 us later after a new sweep.
   * - calibration_fails
     - Ring scaled by 0.75, so no band serves N = 16 (R3).
     - cal_fail and its interrupt at 10.17 us, no lock, no tile-clock edge, failure state held.
   * - steady_error
     - A leak of 2.68 uA out of vcp holding 1.5 ns or more at N = 16, whose serving bands 6 and 7 hold for a
       count one edge either way (R4, R5).
     - Never locked. Both bands timed out, then cal_fail.
   * - band_cannot_reach
     - Band 4 written into the table for N = 12, then the ring moved from 0.935 to 0.884 so that it cannot reach
       600 MHz while band 5 can (P1, R5).
     - Timeout on band 4, lock on band 5 4.94 us after enable.
   * - timeout_to_cal_fail
     - Locked at N = 14 with the tile clock running, ring sped up by 33% over 17 us (at most 2% a microsecond),
       then N = 9, whose only serving band 3 misses it by 3.3% or more (R5, P1, S2).
     - Lock held through the move, timeout, output stopped low, cal_fail.
   * - resets
     - Reset in the middle of a sweep and in the middle of a relock with the tile clock running (R6).
     - Output closed at once, ring stopped two cycles later, cold start again in 11.11 and 11.22 us.
   * - drift_tt, drift_ss, drift_ff
     - Calibrated on the -40 C, 1.89 V fit and relocked on the 105 C, 1.71 V fit of each process (S1, P4), each
       end with its own preset level.
     - N = 16 on the cold fit's band, and every cold start and warm-up held lock. Relocks on the hot fit to
       N = 8, 16 and 12 locked in 0.94, 1.48 and 1.44 us (tt), 1.30, 1.32 and 1.36 us (ss) and 1.42, 1.32 and
       1.28 us (ff).
