Design review findings
======================

The plan was reviewed before any circuit was drawn, by reading and arithmetic alone. The table keeps each finding,
how severe it was, what was changed, and the test or run that now shows it. A finding whose part is not built yet
says so, and its case stands on the pending list (signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - C3 behind R3 beside C2 put the real poles at 9 and 85 MHz, so pump codes 5 to 7 had 39 to 45 deg of margin
       once the Tref/2 sampling delay was counted.
     - binding row
     - C1 12 pF, C2 0.35 pF, R3 10 kohm, C3 0.1 pF plus about 30 fF of V-to-I gate. Bandwidth means the open-loop
       unity-gain frequency. On the compact core, whose V-to-I loads vtune with about 55 fF, C2 is 0.25 pF (note
       "Loop filter: C2 cut to 0.25 pF for the compact core's vtune load").
     - Bench ``filter`` (all corners): AC run of ``lf`` with the stopped ring as its vtune load, printing the zero and
       both poles fitted to the transimpedance, and the bandwidth and margin of every pump code with the Kvco
       measured at the lock voltage. Row ``filter_margin`` judges the codes whose bandwidth lies in 2 to 5 MHz.
       Bench ``model`` prints phase_margin_deg and bandwidth_mhz for every N and band that can serve it, with the
       controller's pump code (rows ``phase_margin`` and ``loop_bandwidth``).
   * - R2
     - Eight bands at 1.18 spacing and 11% reach covered 3.97 to 1 against 4.15 needed for the corner spread.
     - binding rows
     - Spacing 1.20 and 15% reach (4.8 to 1). The spread was measured before the bank was placed.
     - Bench ``tuning`` at tt, ss_hot and ff_cold (rows range_low, range_high, band_overlap), printing every band's
       centre. The crossings and the extracted ring come later (pending).
   * - R3
     - Calibration judged bands at vpre and left no drift margin.
     - binding rows
     - Count with N = 8 over 48 cycles, choose by ratio, upward sweep. The acceptance is 10% on either side of
       6N, from the reach of band 7 at ss_hot (model).
     - Bench ``logic``: cold start at each corner's fit, and a calibration that can't succeed (cal_fail, the
       interrupt, the tile clock held low). Bench ``model``: the cold start at every corner.
   * - R4
     - late was cleared by the edge that samples it, so lock was always declared.
     - lock detection
     - late changes only at the ref falling edge and holds for a whole period.
     - Bench ``pfdlate`` (errors from 0.5 to 1.2 ns in 50 ps steps, row ``late_threshold``). Bench ``logic``: a
       steady 1.5 ns error never declared lock, and a 2 ns lag for 16 cycles that raises loss of lock.
   * - R5
     - A relock that can't lock never ended.
     - binding row, hang
     - Relock timeout after 160 cycles (P2). The band is dropped for that N and the next serving band is tried,
       then cal_fail (P1).
     - Bench ``logic``: a relock that can't lock times out into the next band and finally cal_fail, and a band that
       serves by count but can't reach its target.
   * - R6
     - swbox had no reset, so with the ring stopped tck kept its power-up level.
     - start-up and reset
     - rst_b clears every flop and forces tck low.
     - Bench ``swreset`` (all corners): ring stopped, flops started high and low, then the ring started. Row
       ``reset_quiet``. Bench ``logic``: resets in the middle of a sweep and of a relock. Bench ``switch``: sw_rst_b
       while the ring runs.
   * - R7
     - The divider loaded p0 alone, skewing quadrature by about 17 ps.
     - binding row
     - The divider is clocked from pdiv on the 45 deg path, and the other odd phases carry equal dummies.
     - Bench ``spacing`` at tt with the real switch box and divider as loads, mismatch off. Bench ``quad`` runs the
       quadrature row with ten mismatch samples at every corner. The ring's own crossings lie within 3 ps of even
       quarters. The phase buffers' first inverters were widened and their latch lengthened, because their
       offsets under mismatch had set a duty error of up to 33 ps in one pair (note "Phase buffer: sizing for
       quadrature under mismatch").
   * - R8
     - A 2 us transistor lock run takes 38 to 75 minutes a corner.
     - bench
     - Time 100 ns at ff_cold first, then choose the settling run's form.
     - The recorded timing in the note on the settling run's form, and the ``cycles`` bench.
   * - R9
     - The band was applied before the safe ratio took effect.
     - binding row
     - The safe ratio is requested first.
     - Bench ``switch`` (case band: the band changed under the safe ratio while the tile clock runs). Bench
       ``logic``: the safe state is in force at every code change.
   * - R10
     - Four cycles of hold moved C1 only 30% of the way to vpre, and the PFD was not cleared.
     - margin
     - hold ties vc1 to vpre through about 1 kohm and clears the PFD.
     - Bench ``loop`` (its starting error after a release from hold) and bench ``preset`` (vcp and vc1 after 80 ns of
       hold from 0.3 V and 1.5 V). Bench ``model``: every one of the 72 N steps, with its starting frequency error
       and peak vcp.
   * - R11
     - The bias wait was shorter than the bias settling.
     - margin
     - The wait is 32 cycles (0.64 us).
     - Bench ``bias`` at every corner, row ``bias_settling``.

Second review
-------------

A second reading of the plan against the specification gave five more cases. Each was checked against the plan
as it then stood, and each held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Calibrated at 1.80 V with a target 9.5% above its band centre, about 3% of reach is left. A drop to 1.71 V
       or a warm-up then takes the ring out of its band, so a running tile loses lock, and an N step from the stored
       codes times out into an 8.3 us sweep. Every bench calibrates and runs at one supply and temperature.
     - binding row
     - Each band's reach must cover the selection error plus the measured supply and temperature drift, with R1
       rescaled to keep the bandwidth. The logic bench gets a run that calibrates at one extreme and relocks at the
       other.
     - Open (pending, reach_margin). The ring was drawn, extracted and re-sized (note "Ring: bank placed for
       extraction and for the count at vpre"), and its bank centred by the tuning diode (note "Ring: bank centred
       between band 0 at ff_cold and band 7 at ss_hot"). Bench ``reach`` prints, at every corner on the extracted
       ring, the reach of every serving band from its count at vpre after drifting to the far end of temperature and
       supply on the same process, against a target accepted 10% away plus one count (row ``reach_margin``), and
       the targets left unserved (row ``reach_targets``). The worst margin is -2.20% at ss_hot and -6.23% at ff_cold
       (reach bench runs on commit 9d62317), because the bottom of the window runs up to about 34% faster at the
       other end of temperature and supply. Bench ``logic`` keeps the drift cases on tt, ss and ff (calibration at
       -40 C and 1.89 V, relocks at 105 C and 1.71 V). On the parameters generated from the extracted ring, tt and
       ss pass and ff relocks to N = 12 in 2.28 us against 2, a listed miss (note "Logic bench: drift case on ff
       relocks to N = 12 in 2.28 us").
   * - S2
     - A sweep after a loss of lock or a timeout runs with the tile clock open, so the tile sees a band near
       1.15 GHz at /1 or /2, or start-up's sw_rst_b cuts a high phase short.
     - binding row
     - Before any repeated sweep the controller closes en, waits until the output has stopped low, then asserts
       sw_rst_b, and reopens en only after lock.
     - Bench ``logic``: a loss of lock and a relock timeout with the tile clock running, and the rule that the tile
       clock has stopped low before sw_rst_b, checked in every scenario.
   * - S3
     - sel and div cross into the oscillator domain as separate bits, so a ring edge inside their skew can capture
       a half-changed code (/1 for /2, or a phase a quarter early).
     - binding row
     - sel is Gray coded (00, 01, 11, 10 for p0, p90, p180, p270) and div codes /1, /2, /4 as 00, 01, 11, so every
       legal step changes one bit. The controller changes one bit at a time and steps through /2.
     - Bench ``switch``: every sel step and ratio change with each control edge landing in eight positions across
       the ring period. Bench ``logic``: one control bit at a time, checked in every scenario.
   * - S4
     - With N and the ratio changed together (400 MHz at /1 to 200 MHz at /4), the safe ratio taken from the
       present ratio lets an overshooting ring give 560 MHz to the tile.
     - binding row
     - The safe state is derived from the larger of the present and requested ratios, and the requested ratio is
       applied only after lock.
     - Bench ``switch`` (case jump: a ring jump of about 44% under /4). Bench ``logic``: N and ratio changed
       together, and the safe state checked at every code change. The logic fault (safe state from the ratio in
       force alone) is caught by it.
   * - S5
     - hold also reset the divider, so during the sweep (hold set for a fixed vtune) fb never toggled and every band
       counted zero.
     - binding row
     - clockgen has a separate div_rst_b input, in the place of the top-level rst_b that no leaf used. The sweep
       keeps it released while hold is set.
     - Bench ``sweepcount``: the whole clock generator with hold set and div_rst_b released counts fb edges while
       vtune stays at vpre. Row ``sweep_counts``.

Review of the first loop
------------------------

A reading of the landed netlists, benches and notes as at a design review gave nine findings. Each was checked
against the netlists and the first loop's own figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Band 7 reaches 995 MHz at ss_hot on the schematic, and an extracted ring runs at 0.45 to 0.8 of its
       schematic, so range_high fails after extraction. Band 0 lies wholly below 400 MHz at tt.
     - binding rows, after layout
     - Draw the ring, measure every band extracted at every corner, then place the bank again.
     - The ring is drawn by ``layout/ring.py`` and every bench of the clock generator simulates its extraction.
       The first drawn ring ran at 0.82 (band 0) to 0.58 (band 7) of its schematic, because each node carries
       about 46 fF of drawn wiring against the 5 fF estimate. The stages, the V-to-I and the bank were re-sized
       twice and drawn again. Benches ``tuning`` (range_low, range_high, band_overlap) and ``osc`` (ring's own
       configuration, ring_range_high) on the extracted ring.
   * - L2
     - The pfet half of the V-to-I is referenced to vdd, so the top of band 7 moves 3.8% from 1.71 to 1.89 V.
     - drift, spur
     - Reference the V-to-I to the bias and print the supply pushing.
     - The low half of the V-to-I is a degenerated pfet pair that compares vtune with the bias's nfet diode, so
       no tuning current depends on vdd directly. Bench ``reach`` prints the pushing at 0.45, 0.85 and 1.25 V.
       Row ``supply_pushing`` (at most 2% at 0.85 V from 1.71 to 1.89 V) is still missed, at 3.99 and 4.05% at
       ss_hot and ff_cold on the extracted ring (reach bench runs on commit b776758), because the tuning mirror sits
       near triode at 1.71 V (pending).
   * - L3
     - ref_spur came from the vtune ripple through a narrow-band FM formula, not from the ring's phase.
     - figure
     - The spur is the 50 MHz component of the phase of the pdiv edges against a fitted line with a slow drift
       removed. The ripple figure stays as ripple_spur_dbc.
     - Bench ``cycles`` (ref_spur_dbc, ripple_spur_dbc, phase_tone_mrad) at every corner. The ten cycles of the
       loop core, with the switch box's input stages on the phases, start in lock from the settled ring with the
       controller's pump code. The spur is taken over the six cycles after the first edge, and ref steps 400 ps
       early at the eighth edge for the correction (notes "Ten-cycle bench: one run for the spur and the
       correction" and "Ten-cycle bench: ten cycles on the loop core, tile-clock path in a deck of its own").
   * - L4
     - The late bench tested 0.2, 0.5 and 1.5 ns, while late set near 1.05 ns at ss_hot, so a steady 1.02 ns
       error was declared lock.
     - lock detection
     - The detector resistor went from 28 to 24 kohm. The threshold is 750, 900 and 600 to 650 ps at tt, ss_hot
       and ff_cold (schematic).
     - Bench ``pfdlate``: errors from 0.5 to 1.2 ns in 50 ps steps of both signs at every corner, row
       ``late_threshold`` (below 1000 ps), and ``late_flag``.
   * - L5
     - The divider's highest count rate was never checked in CI.
     - later stage
     - None needed. The divider counts at 1.2 times the ring's fastest frequency at every corner.
     - Bench ``divider``: N = 9, 13 and 15 at 1.2 times band 7 at vtune = vdd, row ``divider_rate``.
   * - L6
     - The replica amplifier's 10 uA tails let the dummy node walk 0.65 V during long pulses, so the sink left
       saturation.
     - relock, model agreement
     - Tails of 130 uA with their own bias diodes and a 0.85 pF dummy capacitor. The walk is 27 to 74 mV.
     - Bench ``pump`` (rows ``pump_walk``, ``pump_current_error``, ``pump_mismatch``) and the model's pump fit.
   * - L7
     - The benches chose the band and took Kvco at 0.85 V, not at the corner's vpre and lock voltage.
     - conditions
     - Each loop bench simulates vpre first, chooses the band by the calibration rule there, and takes Kvco at the
       lock voltage.
     - Benches ``loop``, ``cycles`` and ``filter``. The loop bench also settles the worst-placed band that the rule
       allows (row ``lock_worst_band``). The extracted ring runs fast until its bias line recovers from the ring's
       start, about 150 ns after en, so every ring sweep opens its first window then (note "osc bench: the ring
       measured while its tuning current still settled").
   * - L8
     - The tuning bench's 14 ns window held fewer than three edges below about 215 MHz.
     - bench
     - Each band's window holds three periods of its slowest possible frequency (four in the model's tables).
     - Bench ``tuning``, run once at ss and -40 C outside CI (131 MHz at band 0, 0.45 V).
   * - L9
     - The ten-cycle run at ff_cold passed its 30-minute limit on a loaded machine.
     - CI
     - Shorter sweeps before the ten-cycle deck, and a time-out of at least twice the recorded time on every bench
       over 10 minutes.
     - The ``minutes`` keys of signoff/clockgen.toml, and the bench times in the notes on the settling run's form
       and on the clean-clone runs. In the clean-clone run of commit fa1d6a2 the ten-cycle bench took 32 to 34
       minutes under the whole run's load, as one run of the whole clock generator, and still passes 30 minutes
       (pending, ci_time).

Review of the plan for the logic, model and layout
--------------------------------------------------

A reading of the new sections of the plan against the specification and the first loop's figures gave five
findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At ss_hot a band counting 105 at vpre serves N = 16 by count but can't reach 800 MHz downwards, and the sweep
       picked it again after every timeout.
     - hang
     - A band is judged on the side where the target lies. After a timeout the band is dropped for that N and the
       next serving band is tried, then cal_fail.
     - Bench ``logic``: a band that serves by count but can't reach, and a timeout into the next band and cal_fail.
   * - P2
     - A 100-cycle timeout fired on a relock that met the 2 us row.
     - row passes while the design fails
     - Timeout of 160 cycles. The model's pump clips as the transistors do.
     - Bench ``model``: time to 1 ns and to declared lock for each of the 72 N steps.
   * - P3
     - sw_rst_b while the ring ran cut a tile-clock phase to about 25%.
     - binding row
     - sw_rst_b closes the output through the enable path. The clear and force-low come from a delayed copy (45 to
       81 ns over the corners), so a stopped ring still ends low.
     - Bench ``switch`` (case reset) and bench ``swreset``.
   * - P4
     - The drift case compared two processes, not drift.
     - test meaningless
     - Calibrate on one process at -40 C and 1.89 V and relock on the same process at 105 C and 1.71 V.
     - Bench ``logic``, drift cases on tt, ss and ff from the model's tables at those ends.
   * - P5
     - The switch bench as planned would overrun the 30-minute run limit.
     - bench
     - Three decks side by side, each control toggling at a period that is not a multiple of the ring's.
     - The recorded times in the notes on the switch bench's run time and on the clean-clone runs. The decks now
       start from a settled ring at the chosen band, and the bench took 17.3, 17.6 and 20.5 minutes at tt, ss_hot and
       ff_cold in the clean-clone run of commit 337adfa.

Review of the controller, the model and the drawn ring
------------------------------------------------------

A reading of the landed netlists, layout script, benches, model, RTL, tests and sign-off files, beside a clean-clone
run of CI and runs at the specification's crossings, gave fourteen findings. D8 to D11 and D14 were taken up by the
ring's second drawing, the compact core. D15 came from a later run from a fast supply ramp.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A deck cache in build/decks handed one bench's outputs to the others and was never cleared, so a second
       sign-off in the same checkout simulated none of those decks.
     - sign-off independence
     - The cache is gone. The tuning bench prints the tuning, reach, pushing and divider rows from its one ring
       sweep, the ten-cycle bench prints the filter rows, and the loop bench runs its own short decks.
     - Two runs of ``signoff sim signoff/clockgen.toml tuning --corner tt`` in one checkout, every deck simulated
       both times (note "Benches simulate their own decks again"), and the clean-clone run in the README.
   * - D2
     - A clean-clone run took 492 CPU-minutes, about four hours on a 2-core machine.
     - CI
     - Lean divider and switch box, the quadrature bench on the blocks' input stages, the loop bench's own decks with
       a load cell on vtune, one table deck and a quarter-rate oscillator pair in the model bench, one lock point in
       the ten-cycle bench, and deck slots given to the dearest waiting deck first. The pump-code fault is judged
       by the pump bench, which reads every code's current (149% at tt with the bits reversed), because the margin
       and bandwidth lines keep their place in the model bench, whose figures the specification names, and a rerun
       of that bench at three corners cost about 30 CPU-minutes.
     - The CPU-minutes of the clean-clone run in the README, and each bench's in its note. Every deck's log ends
       with its own CPU time.
   * - D3
     - The model's agreement was taken with the settling run's own oscillator fit, so a wrong table row moved
       nothing.
     - figure not what the row claims
     - The loop bench runs the model on its own table rows. The model bench counts each band of its table against
       the ring, and the ten-cycle bench runs the model on the ten-cycle start.
     - Rows ``model_agreement``, ``table_count`` and ``model_step_agreement``.
   * - D4
     - The reset test waited three reference edges, and ring_en, sel and div were unknown before them.
     - figure not what the row claims
     - A power-on reset ``por_b`` clears ring_en, sel and div at once. The test samples from time zero.
     - Bench ``reset`` (rows ``reset_known`` and ``reset_checked``).
   * - D5
     - The drift checks counted only toward a figure that no row judged, and one was hard-wired to pass.
     - test meaningless
     - Every drift check counts in failures except the named miss, printed as drift_misses and on the pending list.
     - Bench ``logic``, and the planted patch that stops doubling the safe ratio after the first lock, caught with
       6 failures (note "Logic bench: drift checks counted").
   * - D6
     - The code behind model_error_pct, relock_us, coldstart_us, the PFD and divider delays, the oscillator table
       and Kvco at the lock voltage had no known-answer test.
     - measurement
     - Synthetic traces with known answers, worst picks in both orders, and garbled inputs that must fail.
     - The unit tests of the loop, the model and the ten-cycle bench.
   * - D7
     - The pump bench left out a figure it could not measure and exited normally.
     - a check that can't run passes
     - The static currents and the long pulses are two benches. Bench ``pulses`` fails when the walk can't be
       measured, and the mismatch is scaled so that every pump has one.
     - A unit test of the unmeasured walk, and the steering fault caught by ``pump_current_error``.
   * - D8
     - The ring's supply and tuning current run through 0.3 um wires that the capacitance-only extraction can't
       see.
     - range rows at ss_hot, tape-out
     - Every supply, rail and tuning wire of ``layout/ring.py`` is sized for its current at ss_hot, band 7, at the
       window top, with its current, drop and limit beside it (all under 10 mV and half the LEF limit). The
       extraction with resistance still runs 16% slower than capacitance only at ss_hot (724.3 against 866.1 MHz).
       The loss lies inside the devices, in the diffusion contacts and the gate poly, and four drawings of the gate
       bars each lost more speed than they saved, so the finding stays open on the pending list (ring_resistance).
     - ``layout/ring.py --wires``, and the extraction with resistance in note "Ring layout: the compact core on the
       ring's new circuit" (commit f8220a8).
   * - D9
     - The drawn ring is mostly empty space, and its wiring doubled the power.
     - power, area
     - A compact core of 43,476 um2 with stages at 0.75 of the first drawing's, and the outputs carried across the
       gap on met4. Its nodes carry 25.9 to 26.2 fF, 1.4% apart, against the 20 fF asked for. The banks and their
       connection carry 6.4 fF of it, which is on the pending list (ring_node_wiring).
     - The node wiring that ``make netlist`` prints from the sign-off's extraction, ``ring.area_um2`` of the ring's
       sign-off, and the power row (7.2 mW at tt, against 8.44 for the first drawing and 5 aimed at), all from
       the clean-clone run of commit 7dfb32a in the README.
   * - D10
     - The V-to-I follows supply and temperature as strongly as vtune.
     - reach, drift relock
     - Calibration by reach with the pump table of the compact core meets reach_margin at every corner, and the
       drift case on ff relocks to N = 12 in 1.28 us. Pushing still follows the tuning mirror's supply slope. Of
       five attempts in note "Ring: references for the V-to-I against supply and temperature", the fifth, a
       drain-matched mirror held by a sense amplifier, brings pushing under 2% on the schematic and is not drawn.
     - Rows ``reach_margin`` (tuning bench) and ``logic_bench`` (the drift relocks count in failures), from the
       clean-clone run in the README. ``supply_pushing`` stands on the pending list.
   * - D11
     - The ring's whole current is mirrored from three small devices.
     - jitter
     - The reference devices have ten times their area at the same W/L, with an RC of 130 to 300 kHz between each
       diode and its mirror gates, shorted while the ring is stopped.
     - Not covered yet. The noise budget, which must show their share, is not built.
   * - D12
     - lock_tt.png and ring_layout.png came from older commits.
     - documents
     - Both made again by ``make lock`` (loop bench at tt, split form and model) and ``make layout-plot``.
     - The plots' captions.
   * - D13
     - The divider (600 transistors) re-timed n while counting, and each of the switch box's flops carried its own
       clock inverters.
     - CI cost, power
     - A divider of 246 transistors that presets from n in reset, and one clock pair for each clock domain of the
       switch box. The synchronisers' resolution time constant is measured (note "Switch box: resolution time
       constant of the synchronisers").
     - The tuning bench's divider decks (``divider_rate``), the sweep count, switch, switch box reset and ten-cycle
       benches.
   * - D14
     - At ss, -40 C and 1.71 V calibration finds no band for N = 16.
     - binding rows at an allowed point
     - Calibration accepts a band by its window ends after drift and its span from vpre on the side of the target,
       by speed class and band, in the RTL, the generated header and the benches' band choice alike.
     - Loop bench at ss, -40 C, 1.71 V and at ff, 105 C, 1.71 V, and ten-cycle bench at ss, -40 C, on the compact
       core (note "Calibration by reach"). Both lock at both points, with every row met.
   * - D15
     - After a 20 ns supply ramp the filtered bias gates were unsettled at ring_en, so the sweep counted a starved
       ring.
     - calibration
     - Sensed start-up kicks on ibf and nbf, and filter switches that conduct.
     - Rows ``cold_start_windows`` and ``ring_start_current``, bench ``coldstart``.

Review of the plan for the next pieces
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - 200 CPU-minutes could not be reached with the levers first named.
     - CI
     - The budget is 240 CPU-minutes, aiming at 200, with at most 20 for one bench at one corner.
     - The CPU-minutes of the clean-clone run in the README.
   * - Q2
     - The controller changed n with the divider released, which a divider without re-timing would miscount.
     - lean divider miscounts
     - div_rst_b falls a reference cycle before n changes and rises a cycle after. The divider presets from n in
       reset.
     - Bench ``logic`` counts any change of n with div_rst_b high as a failure. The tuning bench's divider decks
       change n in reset.
   * - Q3
     - The model's eight-band table was compared with nothing, and the ten-cycle comparison saw only 80 ps of
       movement against a 400 ps step.
     - figure not what the row claims
     - The table's count of each band against the ring's, and the ten-cycle comparison judged against the
       transistor run's own movement.
     - Rows ``table_count`` and ``model_step_agreement``.
   * - Q4
     - Clearing the ring at once on rst_b cuts a tile-clock phase.
     - binding row
     - The power-on reset clears at once, and rst_b keeps the late stop.
     - Bench ``reset``, and the switch bench's reset case.
   * - Q5
     - Drawing the ring after the crossings and the datasheet would void them.
     - documents
     - The ring is drawn again before the flow, noise budget, crossings and datasheet.
     - The order of the pieces on the pending list.
