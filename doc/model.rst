Loop model
==========

The loop model is a behavioural copy of the PLL in ngspice that runs a cold start in about a minute and a relock
in a few seconds, so that the 72 N steps, the cold start and the logic bench can be simulated at every corner. It is
refitted at every corner from block benches that run in the same bench, on the same models and netlists as the
transistor benches. Every figure it gives is a model figure.

The model is ``model/loopmodel.py``. It writes one ngspice deck for each run, compiles ``model/osc.va`` with
OpenVAF and the digital side with Icarus into the run folder, and reads the results back.

Blocks
------

Oscillator
~~~~~~~~~~

The ring is a quadrature pair :math:`(x, y)` with amplitude control, written in Verilog-A with continuous-time
constructs only:

.. math::

   \dot x = e\,(-\omega y + k(1 - r^2)x) + (1 - e)\,k(x_0 - x), \qquad
   \dot y = e\,(\omega x + k(1 - r^2)y) + (1 - e)\,k(y_0 - y)

with :math:`r^2 = x^2 + y^2`, :math:`k` = 0.5 per ns, :math:`e` the ring enable and
:math:`\omega = 2\pi f(\mathrm{band}, v_{tune}) \cdot \mathrm{fscale} / 4`. The pair turns once in four ring
periods. Its outputs :math:`x`, :math:`x + y`, :math:`y` and :math:`y - x` change sign every 45 degrees, and the
exclusive or of their signs (four adc_bridges at zero and a d_xor) is the ring clock, so the solver needs a quarter
of the points for the same accuracy. The state stays on the unit circle, so no phase grows over the run. While the
ring is disabled the pair rests at 247.5 degrees, :math:`(x_0, y_0) = (-0.383, -0.924)`, in the middle of a sector
where all four outputs are negative, so the clock is low and the first rising edge comes a quarter ring period
after the enable.

:math:`f(\mathrm{band}, v_{tune})` is linear between seven control voltages (0.3, 0.45, 0.65, 0.85, 1.05 and
1.25 V and vdd) and flat outside them, from the loaded-ring sweep of ``clockgen.decks.Sweep`` at the corner. The
point at vdd is where the V-to-I saturates, so the model clips where the ring does. ``fscale`` is a PWL input that
scales the whole table (drift cases of the logic bench).

Note that the trap method runs a sampled oscillator slow by about :math:`(\omega h)^2/12`. With the step held
under 31 ps (128 points a turn at 1 GHz) this is 0.02%. The model bench's relock runs take steps of up to 90 ps,
0.2% at 1 GHz, and the ring clock then lags each sign change by up to one step, under a tenth of the relock's 1 ns
bound.

PFD and late level
~~~~~~~~~~~~~~~~~~

Two XSPICE flops with their data tied high are clocked by ref and fb. Their AND, delayed so that the up and dn
pulses in lock last exactly the measured minimum pulse, clears both, and hold clears them too. The flop's clock
delay is the measured ref-to-up delay.

The late level copies the transistor PFD. A ramp of 1 V/ns runs while up or dn is high and is emptied when both are
low. A bridge at the threshold voltage sets a seen flop, which is sampled on the falling edge of ref (delayed by the
measured ref-to-late delay) and then cleared by a short pulse. hold clears the seen flop as clr does. The threshold
is the mean of the measured lag and lead thresholds plus the minimum pulse, since the ramp also runs for that time in
lock.

Divider and switch box
~~~~~~~~~~~~~~~~~~~~~~

The divider and the switch-box stand-in are small SystemVerilog modules (``model/stand_ins.sv``) that run in the
same Icarus process as the controller, because ngspice's Icarus interface can hold only one simulation. The
divider loads N = 8 + n at terminal count, div_rst_b holds fb low, and the first fb edge comes N ring cycles after
the release. fb follows the ring edge by the delay of the divider bench. The stand-in takes sel, div, en and
sw_rst_b only when its /1, /2 and /4 outputs are all low, and forces its output low 20 ns after sw_rst_b falls, so
the logic bench sees the tile clock's ratio and whether it runs. The tile clock goes only to the event log, never
out to ngspice, because its changes at ring rate cost fb edges at the PFD when they were passed out beside fb.

Every output of the digital side reaches ngspice 200 ps after Icarus makes it (the d_cosim delay), twice the
longest step. A delay of 1 ps let ngspice reject an analog step after Icarus had moved on, which ends the run with
a time reversal. Icarus gives fb
on the ring edge itself, and an XSPICE buffer after the digital side adds the rest of the divider bench's delay.
With that delay inside Icarus, an fb edge that landed close to the next ring edge at its input could fail to reach
the PFD. The event log is shifted to the times that the PFD sees.

Pump
~~~~

The pump is a behavioural current

.. math::

   i_{cp} = u\,I_{up}(\mathrm{code}, v_{cp}) - d\,I_{dn}(\mathrm{code}, v_{cp})

where :math:`u` and :math:`d` are the up and dn levels (20 ps edges) and :math:`I_{up}` and :math:`I_{dn}` are the
DC curves of the real cp with its own bias, measured for every code from 0 V to vdd in 50 mV steps. The curves
include compliance, so a large start error clips vcp as the transistors do. hold presets vcp and vc1 to the
corner's vpre through 1 kohm each, with vpre taken from a cp held on its own filter.

Filter
~~~~~~

The filter is ``lf`` itself, from $SIGNOFF_NETLIST on the corner's models, with 30 fF on vtune for the ring's
V-to-I gate and wiring.

Controller
~~~~~~~~~~

The controller is the RTL through d_cosim (``simulation="ivlng"``). ``model/ctrl_cosim.sv`` gathers its ports
into one input vector ``din[18:0]`` and one output vector ``dout[29:0]``, and ``model/model_top.sv`` joins it to the
stand-ins. The register port and ref come from a d_source file.

Fitting
-------

Bench ``model`` measures every block at the corner before it runs the model. The decks run three at a time.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Fitted from
   * - f(band, vtune)
     - One loaded-ring deck that sets each control voltage once, lowest first, and runs every band there. A
       window opens 25 ns after a vtune step and 5 ns after a band change, and holds whole periods of p0, p90,
       p180 and p270, at least 1.25 periods of the band's slowest frequency and at least 5.6 ns. The same deck
       runs every band at vpre for the table check (row table_count)
   * - Pump currents
     - DC sweep of vcp with up alone and dn alone on, every code, each cp with its own bias
   * - vpre
     - A cp in hold on its own filter
   * - PFD delays, minimum pulse, late threshold and delay
     - Transient of the PFD on the cp at a 20 ps step: three comparisons in lock, then the pfdlate bench's lags
       and leads in turn from 0.5 to 1 ns in 50 ps steps, the errors between those that must leave late clear and
       those that must set it
   * - Divider delay
     - Divider at N = 16 from an 800 MHz clock with real edges, six cycles in reset, checked for 16 cycles to
       the first fb edge, where the deck stops
   * - Z_lf(s)
     - AC run of lf into a stopped ring at vpre, 10 kHz to 300 MHz. The eight bands' rings gave the same load
       within 0.006%, so one is used for every band

Open loop
---------

For every N and every band that serves it by the controller's reach rule on the model's counts at vpre, the
bench takes the controller's pump code from ``rtl/pump_table.svh`` and prints the unity-gain frequency and phase
margin of

.. math::

   G(s) = I_{cp}(v_{lock})\, Z_{lf}(s)\, \frac{K_{vco}(v_{lock})}{s N}\, e^{-s T_{ref}/2}

where :math:`v_{lock}` is the control voltage at which the band runs at N x 50 MHz, :math:`I_{cp}` is the mean of
the up and down currents there and :math:`K_{vco}` is the slope of the table at that voltage.

Use from other benches
----------------------

``from model import loopmodel`` works from the project root. The logic bench closes its loops with these:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Call
     - Result
   * - ``read_params(path)``, ``write_params(params, path)``
     - Parameters as JSON. ``params["run"]`` names the run that made them.
   * - ``run(params, stimulus, duration, folder, fscale=None, name="run")``
     - One model run in ``folder/name``, returned as a ``Trace``. The stimulus is a list of
       ``(time_s, input, value)`` with input ``rst_b``, ``wr``, ``rd``, ``addr`` or ``wdata``, each value held
       until changed. ``fscale`` is a list of ``(time_s, factor)`` that scales f(band, vtune) from that time on.
   * - ``write_register(time_s, addr, data)``, ``read_register(time_s, addr)``
     - Stimulus entries for one access, set up 8 ns before the ref edge that samples it.
   * - ``Trace.ref_edges``, ``Trace.fb_edges``
     - Rising edges at the PFD inputs, in seconds.
   * - ``Trace.errors()``
     - fb less ref for every paired edge, as ``clockgen.measure.phase_errors`` gives it.
   * - ``Trace.outputs[name]``, ``Trace.value(name, time_s)``
     - Changes of every controller output as ``(time_s, value)``, None where a bit is unknown.
   * - ``Trace.reads``
     - ``(time_s, addr, rdata)`` for every read in the stimulus, rdata taken a quarter period after the edge on
       which it is valid.
   * - ``Trace.tile_rises``, ``Trace.tile_falls``, ``Trace.vtune``, ``Trace.vcp``
     - Edges of the switch-box stand-in's output, and vtune and vcp on a 1 ns grid.
   * - ``FREF``, ``PERIOD``, ``REF_PHASE``
     - 50 MHz, 20 ns, and the first rising edge of ref at 10 ns.

The first ref edge comes at 10 ns, and rst_b is low until the stimulus raises it. A 2 us run takes about 5 s and a
20 us cold start about a minute on one core. The parameter files of the three corners and of the drift ends are
in ``tests/cases`` (``model_tt.json``, ``model_ss_hot.json``, ``model_ff_cold.json``, and
``model_tt_cold.json``, ``model_tt_hot.json``, ``model_ss_cold.json`` and ``model_ff_hot.json``), written by
``make model-cases``, which runs the model bench with ``--at params_only=1`` so that it stops after the block
benches. The drift ends are their corner's parameters with the oscillator table measured at -40 C and 1.89 V
(cold) or at 105 C and 1.71 V (hot). ss hot and ff cold are the corners ss_hot and ff_cold themselves.

Pump codes
----------

The controller picks the pump code from N, the band and the sweep counts alone, through
``pump_code(speed, n, band)`` in ``rtl/pump_table.svh``. The table is written by ``model/pump_table.py`` from the
parameter files of the three corners (``make pump-table``). For every N and every band that serves it at some
corner, the script takes the code whose bandwidth lies inside 2.4 to 4.2 MHz with 45 deg at every corner where that
band serves that N, nearest 3.2 MHz by ratio at the worst corner. Where no code stays inside 2.4 to 4.2 MHz, it takes
the best code inside 2 to 5 MHz. Only if some pair has no such code does it class the ring's speed by the sweep count
of one band and give each class its own codes.

One constant table by N and band is sufficient on the extracted ring too, so the speed class is not used
(``SPEED_SLOW_MAX`` 0, ``SPEED_FAST_MIN`` 255). The first loop's codes 2, 5 and 1 came from Kvco at 0.85 V with the
nominal Icp and R1. Taken at the lock voltage, with the measured pump curves and the real filter, the bandwidth of
one code for one N and band spreads far less over the corners, and a slower ring serves each N with a higher band.
The codes are 2 to 4. The table of the schematic ring gave 1.98 MHz for N = 9 in band 3 at ss_hot on the extracted
ring, where the gain falls by half over the window, and it was generated again from the extracted ring's fits.

.. list-table:: Open loop with the table's codes (model, extracted ring, parameters of commit 70402cf)
   :header-rows: 1
   :widths: 20 25 25 30

   * - Corner
     - fc
     - Smallest margin
     - N and band pairs
   * - tt
     - 2.82 to 3.64 MHz
     - 51.6 deg
     - 9
   * - ss_hot
     - 2.82 to 3.63 MHz
     - 49.6 deg
     - 11
   * - ff_cold
     - 2.96 to 3.79 MHz
     - 51.0 deg
     - 11

The reach constants are set in the same file, for each speed class and band. The window top less a count and the
window floor plus a count are taken as counts at the slowest top and the fastest floor over the class's case files
(its corner and the drift ends of the same process), so a band calibrated at one end of temperature and supply
still reaches at the other. The spans up and down from vpre are the widest that any case file of the class shows,
and they keep a band whose count lies far from the class's own curves from serving. From the case files of commit
d8e7abc every N is served at both counts the sweep's gate can catch, at every case file.

Results
-------

All figures below come from the model on the extracted ring with the 60 um tuning diode. The parameters are those
of ``signoff sim signoff/clockgen.toml model --at params_only=1`` at each corner (commit 70402cf), now in
``tests/cases``, and the relock runs are the bench's own three runs on them, made outside signoff with the
committed pump-code table. The whole bench at ff_cold through signoff (commit 779c60c) gave the same parameters and
the same figures. The relock runs start with a cold start at n = 8, 7 and 5 (n = 0, 3 and 2 at ff_cold)
and then take the 72 ordered N steps as one closed walk split over three runs, 3.5 us apart in these runs. The
bench now runs the whole walk after one cold start, the steps 2.2 us apart, at a step of up to 90 ps (note
"Model bench: CPU time and the table against the ring at vpre").

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - coldstart_us (limit 20)
     - 11.02 to 11.06
     - 10.78 to 11.18
     - 10.68 to 11.02
   * - relock_us, worst of 72 steps (limit 2)
     - 0.60 (n 8 to 0)
     - 0.74 (n 7 to 6)
     - 0.58 (n 3 to 1)
   * - Longest time to declared lock
     - 1.36 us
     - 1.46 us
     - 1.32 us
   * - Starting frequency error of the steps
     - -4.8 to +5.8%
     - -5.3 to +8.3%
     - -5.8 to +6.0%
   * - Peak vcp over the steps
     - 1.04 V
     - 1.08 V
     - 1.16 V
   * - phase_margin_deg, every serving N and band
     - 51.6 (N = 16, band 6)
     - 49.6 (N = 13, band 6)
     - 51.0 (N = 9, band 1)
   * - bandwidth_mhz (limit 2 to 5)
     - 2.82 (N = 14, band 5) to 3.64 (N = 16, band 6)
     - 2.82 (N = 11, band 5) to 3.63 (N = 13, band 6)
     - 2.96 (N = 15, band 4) to 3.79 (N = 9, band 1)
   * - CPU time of one relock run
     - 4.0 to 5.2 min
     - 4.7 to 5.0 min
     - 4.2 to 5.0 min

Bench ``loop`` compares the model with the settling run on the settling run's own starting step. The settling runs
take the band and pump code that the controller stores, run 100 reference cycles after the release, and take their
oscillator fit from the five points of the model's table between 0.45 and 1.25 V, from a table deck of its
own that holds only the bands it runs. At ff_cold on the
extracted ring (``signoff sim signoff/clockgen.toml loop --corner ff_cold`` at commit 62ae239 with the settling
runs side by side, CLOCKGEN_DECKS=1) the settling run took band 5 with code 2 (496 MHz/V at 0.899 V) and a start of
3.375 ns, and the model's phase error stayed within 214 ps of the settling run's, 6.4% of the step
(``model_error_pct``, limit 20%). The settling run's lock error was 13.1 ps, and 11.1 ps on the worst-placed band
(band 0 for N = 8, 7.5% above its target at vpre). At tt (commit 43a4d6e) the settling run took band 6 with code 3
(381 MHz/V at 0.907 V) and a start of 3.733 ns, the model stayed within 195 ps (5.2%), and the lock errors were 9.9
ps at N = 16 and 11.8 ps on the worst-placed band (band 4 for N = 11, 6.0% above). The loop bench was not run at
ss_hot on the extracted ring in this round. ``doc/plots/lock_tt.png`` shows both curves from an earlier run at tt on the schematic.
