# local-tile-clockgen

A per-tile clock generator for a many-tile accelerator on SKY130 (sky130A). It is an integer-N charge-pump PLL
that multiplies a 50 MHz reference by N = 8 to 16 into a four-phase ring at 400 to 800 MHz. A switch box takes the
four quadrature phases and forms the tile clock through a /1, /2 or /4 post-divider, so a tile sees 100 to 800 MHz
and every change of its clock is made on aligned phase edges without runt pulses. Relock speed comes first, so the
band and pump codes of every N are stored and the filter is preset before each relock.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, one block a file under `spice/`. The
controller is synthesisable SystemVerilog under `rtl/`, clocked by the reference, and a behavioural loop model under
`model/` runs the controller through cold start, calibration and every relock.

```
            +------------------------------ ctrl (SystemVerilog, 50 MHz) ----------------------------------+
            |  n[3:0]  band[2:0] pump[2:0] hold div_rst_b ring_en  late  sw_rst_b sel[1:0] div[1:0] en        |
            v               |        |      |        |      |        ^         |                               |
 ref ---> pfd --up/dn--> cp --vcp,vc1--> lf --vtune--> ring ==8==> phbuf ==p0,p90,p180,p270==> swbox --> tbuf --> tclk
           ^  \--late--------------------------------------------------/ |pdiv                           (100 fF)
           |                                                              v
           +------------------------- fb <------------------------------ div
 bias ---> 10 uA each to cp (pump unit and amplifier) and ring (fixed starving current)
```

## Blocks

| Block | File | What it is |
|---|---|---|
| bias | `spice/bias.spice` | Beta multiplier in res_high_po with start-up, three 10 uA sinks |
| pfd | `spice/pfd.spice` | Tri-state PFD with a reset delay, clear input and the `late` flag |
| cp | `spice/cp.spice` | Current-steering pump, (code + 1) x 12 uA, replica amplifier, hold preset to vpre |
| lf | `spice/lf.spice` | Third-order passive filter in res_high_po and cap_mim_m3_1 |
| ring | `spice/ring.spice`, drawn by `layout/ring.py` | Four pseudo-differential stages with latches, V-to-I starving referenced to the bias, eight bands |
| phbuf | `spice/phbuf.spice` | Full-swing phase buffers with wide first inverters and a long latch for matching, equal loads on every ring node |
| div | `spice/div.spice` | TSPC divider, N = 8 + n, a 2/3 prescaler and a down counter that presets from n in reset (246 transistors) |
| swbox | `spice/swbox.spice` | Phase multiplexer and /1, /2, /4 post-divider, retimed in the oscillator domain, one clock pair for each clock domain (706 transistors) |
| tbuf | `spice/tbuf.spice` | Tapered buffer into the 100 fF tile clock |
| clockgen | `spice/clockgen.spice` | Top level, leaves only |
| controller | `rtl/clockgen_ctrl.sv` and its modules | Sequencer, band sweep by count, code table, lock and loss-of-lock detection, relock timeout, registers, switch-box control, a power-on reset `por_b` of its own |
| loop model | `model/` | Verilog-A oscillator, XSPICE PFD, the controller and stand-ins through d_cosim, pump and filter fitted at each corner |

The top-level ports are `vdd vss ref div_rst_b n0 n1 n2 n3 band0 band1 band2 pump0 pump1 pump2 hold ring_en
sel0 sel1 div0 div1 en sw_rst_b fb late tclk`. hold clears the PFD and presets the filter, and div_rst_b resets the
divider on its own, so the band sweep can count fb with the filter held. The controller lowers div_rst_b a
reference cycle before it changes n and raises it a cycle after, so the divider re-times nothing.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit a44894e, at the sign-off's corners tt
(1.80 V, 27 C), ss_hot (ss, 1.71 V, 105 C, high R and C) and ff_cold (ff, 1.89 V, -40 C, low R and C). The ring is
its extracted layout (capacitance only) in every bench, and the other blocks are schematics with estimated junction
areas and wire loads. Each bench simulates its own decks in its own run folder. The model figures come from the loop
model fitted at that corner to block decks of the same bench, and the settling run is the split form (behavioural
oscillator and divider fitted in the same bench, around the transistor bias, PFD, pump and filter). The ten-cycle
run has every block on transistors. Misses are in bold, and each stands on the pending list with its reason.

| Row | Limit | tt | ss_hot | ff_cold | Bench, form |
|---|---|---|---|---|---|
| range_low (MHz) | at most 400 | 258.8 | 225.9 | 286.9 | tuning, extracted ring |
| range_high (MHz) | at least 800 | 1039 | 834.6 | 1211 | tuning, extracted ring |
| band_overlap (%) | at least 5 | 34.05 | 12.87 | 52.88 | tuning, extracted ring |
| quadrature (ps), worst of ten samples | at most 10 | 5.95 | 5.13 | 5.89 | quad, extracted ring with mismatch, blocks' input stages as loads |
| glitch_free (%) | at least 45 | 46.74 | 47.20 | 46.66 | switch, extracted ring |
| lock_start (ps) | at least 2000 | 3797 | 4026 | 3396 | loop, split form |
| lock_typical, lock_every_corner (ps) | at most 1000 | 9.6 | 14.7 | 13.3 | loop, split form |
| static_phase_error (ps), stretch | at most 100 | 9.1 | 9.9 | 10.1 | loop, split form |
| model_agreement (%) | at most 20 | 10.5 | 7.2 | 9.8 | loop, model on its own table against the split form |
| cycle_count | 0 | 0 | 0 | 0 | cycles, extracted ring |
| cycle_correction (mV) | at least 1 | 7.8 | 16.7 | 4.5 | cycles, extracted ring |
| ref_spur (dBc) | at most -35 | -57.9 | -57.4 | -53.7 | cycles, extracted ring, six locked cycles of the ten (from the pdiv edge phase) |
| power (mW), tile clock into 100 fF | at most 14 | 8.44 | 7.67 | 9.16 | cycles, extracted ring |
| relock (us), worst of 72 N steps | at most 2 | 0.58 | 0.72 | 0.56 | model |
| cold_start (us) | at most 20 | 11.10 | 11.28 | 11.12 | model |
| phase_margin (deg), every N and serving band | at least 45 | 51.7 | 46.5 | 51.1 | model |
| loop_bandwidth (MHz), every N and serving band | 2 to 5 | 2.87 to 3.61 | 3.06 to 4.10 | 2.95 to 3.86 | model |
| logic_bench (failures) | 0 | 0 | | | logic, model (no corner) |
| logic_cases | at least 5 | 12 | | | logic, model (no corner) |
| reset_known (unknown bits) | 0 | 0 | | | reset, Icarus, from time zero |
| reset_checked (bits) | at least 1 | 2730 | | | reset, Icarus |

The drawn ring alone (`signoff run signoff/ring.toml`, in the same run) ended SIGNOFF PASS: DRC clean in both
decks, LVS matched, the layout fault caught, and ring_range_high from bench `osc` on the extraction at 1038.9, 833.5
and 1217.9 MHz at tt, ss_hot and ff_cold (at least 800).

Rows of the project's own, from the same run:

| Row | Limit | tt | ss_hot | ff_cold | Bench, form |
|---|---|---|---|---|---|
| lock_worst_band (ps) | at most 1000 | 22.4 | 14.7 | 1.5 | loop, split form |
| filter_margin (deg) | at least 45 | 47.1 | 48.0 | 50.1 | cycles, schematic filter and measured Kvco |
| model_step_agreement (%) | at most 20 | 12.4 | 18.1 | 11.0 | cycles, model against the ten cycles after the 400 ps step |
| table_count (counts) | at most 1 | 1 | 1 | 1 | model, its table against the ring at vpre |
| late_threshold (ps) | at most 1000 | 750 | 900 | 650 | pfdlate, schematic |
| late_flag | 0 | 0 | 0 | 0 | pfdlate, schematic |
| pump_walk (mV) | at most 100 | 31.9 | 74.1 | 27.3 | pulses, schematic |
| pump_current_error (%) | at most 8 | 3.5 | 4.1 | 2.7 | pump, schematic |
| pump_mismatch (%) | at most 5 | 2.9 | 3.2 | 3.3 | pump, schematic |
| quadrature_systematic (ps) | at most 10 | 3.28 | | | spacing, extracted ring, mismatch off, whole blocks as loads |
| quadrature_load_cells (ps) | at most 1 | 0.29 | | | spacing, whole blocks against their input stages |
| bias_settling (us) | at most 0.5 | 0.09 | 0.17 | 0.10 | bias, schematic |
| preset_spread (mV) | at most 10 | 0.04 | 2.31 | 0.0001 | preset, schematic |
| reset_quiet | 0 | 0 | 0 | 0 | swreset, extracted ring |
| reset_release | at least 10 | 29 | 27 | 35 | swreset, extracted ring |
| sweep_counts | at least 4 | 5 | 4 | 7 | sweepcount, extracted ring |
| sweep_count_exact | 0 | 0 | 0 | 0 | sweepcount, extracted ring |
| reach_targets | 0 | 0 | 0 | 0 | tuning, extracted ring |
| reach_margin (%) | at least 0 | **-4.6** | **-2.3** | **-6.4** | tuning, extracted ring |
| supply_pushing (%) | at most 2 | **3.4** | **4.3** | **3.9** | tuning, extracted ring |
| divider_rate (miscounts) | 0 | 0 | 0 | 0 | tuning, schematic divider at 1.2 times the extracted ring's fastest |

The logic bench ran twelve scenarios around the loop model (cold start at each corner's fit, N steps with register
writes and a loss of lock, a calibration that can't succeed, a steady 1.5 ns error, a band that serves by count but
can't reach, a timeout into cal_fail, resets in a sweep and in a relock, and drift on tt, ss and ff) with no failure.
Every check counts in its failures, n never changed with div_rst_b high, and the one named miss counts apart: on ff
the relock to N = 12 after drift took 2.28 us against 2 (drift_misses 1, on the pending list). A planted patch that
stops doubling the safe ratio after the first lock gave 6 failures (note "Logic bench: drift checks counted"). Ten
scenarios step at the model's relock step of 90 ps and two at 31 ps (note "Logic bench: the relock step of 90 ps").
Its model parameters in `tests/cases/` were generated from the extracted ring at commit d8e7abc (`make model-cases`).
The pump-code table `rtl/pump_table.svh` is generated from them by `make pump-table`. It holds three speed classes,
each with its own reach constants by band, and a band serves N when its window ends after drift hold 6N with a count
to spare and its span from vpre covers 6N on the side of the target (note "Calibration by reach"). Every N is
served at both counts the sweep's gate can catch at every case file, and the codes keep every N and serving band
within 2 to 5 MHz and 45 deg at every corner of the model bench.

The ring's gain at the band that serves N = 16, taken at the lock voltage, is 382.5, 190.8 and 499.4 MHz/V at tt,
ss_hot and ff_cold (loop bench). The tuning curves at tt are in `doc/plots/tuning_tt.png` (tuning bench), and the
settling run at tt with the model's response beside it is in `doc/plots/lock_tt.png` (loop bench), both from the same
run and written by `scripts/plot_tuning.py` and `scripts/plot_lock.py`.

The noise budget and the controller's flow have no bench yet and stand on the pending list with every other miss.

## Layout of the ring

The ring with its band bank is drawn by `layout/ring.py` on klayout.db, from plain shapes on the kit's layers, with
every net wired in the script. `make layout` writes `build/gds/ring.gds`, which is built in CI and never committed.
The four stage tiles are turned by quarter turns around the centre and joined by links of equal length, and each
bank sits beside its node, so the eight ring nodes carry the same wiring within 3%. The ring's own configuration,
`signoff/ring.toml`, checks it in the kit's KLayout deck and Magic's rules, matches it in Netgen, extracts it with
capacitance only and runs bench `osc` (band 7 at the top of the control window, with the phase buffers as loads) on
the extraction. The ring is now drawn as a compact core with wires sized for their currents at ss_hot (`layout/ring.py --wires`
prints each wire's current, drop and limit). It measures 44,518 um2 and carries 26.0 to 26.7 fF of wiring on each
ring node (extraction of commit 2bb91f9, note "Ring layout: the compact core on the ring's new circuit"), against
93,464 um2 and 46 to 66 fF for the first drawing. The result tables above still come from the first drawing, and the
compact core has no clean-clone run yet. The layout is in `doc/plots/ring_layout.png`, written by `make layout-plot`.

Every bench of `signoff/clockgen.toml` simulates the ring's extraction. Magic writes every gate finger as a
transistor of its own, which made the ring four times slower to simulate than its schematic, so `make netlist` merges
parallel fingers into one device with nf (`scripts/merge_fingers.py`) and the configuration names that netlist as the
ring's extraction. On the first drawn ring this took 600 transistors to 171, and an `osc` deck at tt ran in 29 s
instead of 65 s with the same frequency (704.44 against 704.43 MHz).

The first drawn ring ran at 0.82 (band 0) to 0.58 (band 7) of its schematic, because each node carries about 46 fF of
drawn wiring against the 5 fF estimate. The stages, the V-to-I and the bank were re-sized twice from that
measurement and drawn again (the notes "Extracted ring against its schematic" and "Ring: bank placed for extraction
and for the count at vpre"). The tuning diode then centres the bank between band 0 at ff_cold and band 7 at ss_hot,
which the wider phase buffer had moved apart (note "Ring: bank centred between band 0 at ff_cold and band 7 at
ss_hot").

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the benches of
`signoff/clockgen.toml` at the typical, slow-hot and fast-cold corners and holds every figure to the specification.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands on the pending list, `signoff/pending`, which CI prints. This release is open.

`make test` runs `signoff/ring.toml`, the drawn ring alone, beside `signoff/clockgen.toml`.

The clean-clone run of commit a44894e (results above) ended SIGNOFF OPEN for `signoff/clockgen.toml` and SIGNOFF
PASS for `signoff/ring.toml`. The spec check passed 40 of 46 items, and the six that failed (the flow's four rows, not
built yet, and the project's own rows reach_margin and supply_pushing) stand on the pending list with their reasons.
The logic fault was caught by logic_bench (2 failures), the pump-steering fault by pump_current_error (101.6 to
102.3%), the pump-code fault by loop_bandwidth (1.41 to 6.55 MHz), and the layout fault by lvs in the ring's
configuration.

The whole `.ci/run` on a clean clone of commit bb65574 took 225.9 CPU-minutes (219.2 user and 6.7 system, from
bash's `time` around it) and 31 minutes of wall time on 8 cores, inside the 240 CPU-minutes that a 2-core machine can
finish in CI's 120 minutes. That run ended SIGNOFF OPEN for `signoff/clockgen.toml` (every failed item on the pending
list, all four faults caught) and SIGNOFF PASS for `signoff/ring.toml`. The figures in the tables above are still
those of commit a44894e. Each bench's CPU-minutes at each corner are in the bench notes, and every deck's log ends
with its own CPU time.

## Use

Two commands do all the set-up on a fresh machine (Debian, with ngspice, Icarus, OpenVAF, Yosys, Magic, Netgen, the
kit under `$PDK_ROOT`, a Python with the klayout module in `$PYTHON_EXE`, and `signoff`). Both draw and extract the
ring first (`make netlist`):

| Command | What it does |
|---|---|
| `make lock` | installs the Python packages, runs the loop bench at typical (settling run and model) and writes `doc/plots/lock_tt.png` |
| `make test` | installs the Python packages, runs the unit tests, checks that Yosys synthesises the controller without latches, then `signoff run` on the ring's configuration and the clock generator's, side by side |

`.ci/run` installs what it uses and calls `make test`. Other targets: `make layout` writes the ring's GDS,
`make layout-plot` its picture, `make tuning-plot` writes the tuning curves of
a corner (`CORNER=ss_hot`), `make model-cases` runs the model bench at the three corners and the drift ends and
writes the model's parameters into `tests/cases/`, `make pump-table` generates `rtl/pump_table.svh` from them,
`make rtl-check` runs the synthesis check alone, and `signoff sim signoff/clockgen.toml BENCH --corner tt` runs one
bench while designing.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | the blocks and the top level |
| `layout/` | the ring's klayout.db script and its device drawing |
| `rtl/` | the controller, one module a file, and the generated pump-code table |
| `model/` | the loop model: Verilog-A oscillator, digital stand-ins, the d_cosim wrapper, the model and loop benches, the pump-table generator |
| `benches/` | command benches: Python drivers that write plain ngspice decks, the logic bench and reset test, and the bench's drive and load cells |
| `scripts/` | plots, and the merge of the extracted ring's fingers |
| `clockgen/` | measurement code that the benches call (edges, frequency, phase error, tones, pump curves, switching phases), the deck pieces, the deck slots and the controller's band and pump-code rules; it imports nothing above it |
| `signoff/` | the configuration, the specification's rows (unchanged copies), the pending list |
| `tests/` | unit tests, the controller's Icarus self-test in `tests/rtl/`, model parameters in `tests/cases/`, planted faults in `tests/faults/` (the four of the configurations, and one the logic bench was run with once) |
| `doc/` | controller, loop model and design review documents, design notes, plots |
