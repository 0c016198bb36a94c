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
| ring | `spice/ring.spice`, drawn by `layout/ring.py` | Four pseudo-differential stages with latches, V-to-I starving referenced to the bias through filtered mirror gates with a start-up, eight bands |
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

Every figure below comes from one run of `.ci/run` on a clean clone of commit 7dfb32a, at the sign-off's corners tt
(1.80 V, 27 C), ss_hot (ss, 1.71 V, 105 C, high R and C) and ff_cold (ff, 1.89 V, -40 C, low R and C). The ring is
its extracted layout, the compact core (capacitance only), in every bench, and the other blocks are schematics with
estimated junction areas and wire loads. Each bench simulates its own decks in its own run folder. The model figures
come from the loop model fitted at that corner to block decks of the same bench, and the settling run is the split
form (behavioural oscillator and divider fitted in the same bench, around the transistor bias, PFD, pump and filter,
with the ring's V-to-I as the vtune load). The ten-cycle run has every block on transistors. Rows not measured have
no bench yet. Misses are in bold, and each stands on the pending list with its reason. The tables are written by
`scripts/results_table.py` from the run's values.

| Row | Limit | tt | ss_hot | ff_cold | Bench, form |
|---|---|---|---|---|---|
| range_low (MHz) | at most 400 | 215.3 | 188 | 239.4 | tuning, extracted ring, vtune 0.45 to 1.25 V |
| range_high (MHz) | at least 800 | 1099 | 873.2 | 1295 | tuning, extracted ring, vtune 0.45 to 1.25 V |
| band_overlap (%) | at least 5 | 37.47 | 13.87 | 62.51 | tuning, extracted ring, vtune 0.45 to 1.25 V |
| quadrature (ps) | at most 10 | 6.251 | 6.788 | 5.887 | quad, extracted ring with mismatch, blocks' input stages as loads |
| glitch_free (%) | at least 45 | 46.61 | 46.9 | 47.13 | switch, extracted ring |
| lock_start (ps) | at least 2000 | 3690 | 3779 | 3312 | loop, split form |
| lock_typical (ps) | at most 1000 | 4.142 |  |  | loop, split form |
| lock_every_corner (ps) | at most 1000 | 4.142 | 9.325 | 0.1968 | loop, split form |
| cycle_count | 0 | 0 | 0 | 0 | cycles, extracted ring |
| cycle_correction (mV) | at least 1 | 5.564 | 7.707 | 3.937 | cycles, extracted ring |
| ref_spur (dBc) | at most -35 | -59.07 | -58.69 | -60.38 | cycles, extracted ring, locked cycles of the ten (from the pdiv edge phase) |
| power (mW) | at most 14 | 7.202 |  |  | cycles, extracted ring, tile clock into 100 fF |
| model_agreement (%) | at most 20 | 7.879 | 7.996 | 7.282 | loop, model on its own table against the split form |
| static_phase_error (ps) | at most 100 | 2.634 | 4.604 | 0.1006 | loop, split form (same driver on ref and fb, behavioural divider; the divider's own fb edge is not included) |
| relock (us) | at most 2 | 0.64 | 0.78 | 0.56 | model, worst of 72 N steps |
| cold_start (us) | at most 20 | 11.1 | 11.18 | 11.04 | model |
| phase_margin (deg) | at least 45 | 52.17 | 52.19 | 54.01 | model, every N and serving band |
| loop_bandwidth (MHz) | 2 to 5 | 2.729 to 4.065 | 2.229 to 3.733 | 2.93 to 3.501 | model, every N and serving band |
| jitter (ps) | at most 12 | not measured |  |  | noise |
| logic_bench | 0 | 0 |  |  | logic, model (no corner) |
| logic_cases | at least 5 | 12 |  |  | logic, model (no corner) |
| reset_known | 0 | 0 |  |  | reset, Icarus, from time zero |
| reset_checked | at least 1 | 2730 |  |  | reset, Icarus |
| flow_routed | 0 | not measured |  |  | flow |
| flow_setup (ns) | at least 0 | not measured |  |  | flow |
| flow_hold (ns) | at least 0 | not measured |  |  | flow |
| flow_derate (%) | at least 5 | not measured |  |  | flow |

The drawn ring alone (`signoff run signoff/ring.toml`, in the same run) ended SIGNOFF PASS: DRC clean in both
decks, LVS matched, the layout fault caught, and ring_range_high from bench `osc` on the extraction from 868.5 MHz
(ss_hot) to 1285 MHz (ff_cold), against at least 800.

Rows of the project's own, from the same run:

| Row | Limit | tt | ss_hot | ff_cold | Bench, form |
|---|---|---|---|---|---|
| reach_targets | 0 | 0 | 0 | 0 | tuning, extracted ring |
| reach_margin (%) | at least 0 | 3.562 | 2.525 | 1.377 | tuning, extracted ring |
| supply_pushing (%) | at most 2 | **3.118** | **3.488** | **3.764** | tuning, extracted ring |
| divider_rate | 0 | 0 | 0 | 0 | tuning, schematic divider at 1.2 times the extracted ring's fastest |
| late_threshold (ps) | at most 1000 | 750 | 900 | 650 | pfdlate, schematic |
| filter_margin (deg) | at least 45 | 50.72 | 47.09 | 50.2 | cycles, schematic filter and measured Kvco |
| model_step_agreement (%) | at most 20 | 19.02 | 19.09 | 16.9 | cycles, model against the ten cycles after the 400 ps step |
| bias_settling (us) | at most 0.5 | 0.09211 | 0.1714 | 0.1043 | bias, schematic |
| late_flag | 0 | 0 | 0 | 0 | pfdlate, schematic |
| preset_spread (mV) | at most 10 | 0.04431 | 2.293 | 2.307e-05 | preset, schematic |
| quadrature_systematic (ps) | at most 10 | 1.354 |  |  | spacing, extracted ring, mismatch off, whole blocks as loads |
| quadrature_load_cells (ps) | at most 1 | 0.04702 |  |  | spacing, whole blocks against their input stages |
| reset_quiet | 0 | 0 | 0 | 0 | swreset, extracted ring |
| reset_release | at least 10 | 29 | 24 | 34 | swreset, extracted ring |
| sweep_counts | at least 4 | 4 | 4 | 6 | sweepcount, extracted ring |
| sweep_count_exact | 0 | 0 | 0 | 0 | sweepcount, extracted ring |
| table_count | at most 1 | 1 | 1 | 1 | model, its table against the ring at vpre |
| pump_walk (mV) | at most 100 | 35.07 | 89.64 | 30.43 | pulses, schematic |
| pump_current_error (%) | at most 8 | 3.514 | 4.142 | 2.656 | pump, schematic |
| pump_mismatch (%) | at most 5 | 2.941 | 3.198 | 3.341 | pump, schematic |
| lock_worst_band (ps) | at most 1000 | 23.43 | 47.98 | 8.261 | loop, split form |
| cold_start_windows (%) | at most 0.5 | 0.0003984 | 0.05289 | 1.614e-05 | coldstart, extracted ring's references from a 20 ns supply ramp |
| ring_start_current (%) | at most 0.5 | 0.1237 | 0.1673 | 0.05363 | coldstart, extracted ring's references from a settled bias |

The logic bench ran twelve scenarios around the loop model (cold start at each corner's fit, N steps with register
writes and a loss of lock, a calibration that can't succeed, a steady 1.5 ns error, a band that serves by count but
can't reach, a timeout into cal_fail, resets in a sweep and in a relock, and drift on tt, ss and ff) with no failure.
Every check counts in its failures, the relocks after drift among them, and n never changed with div_rst_b high. On
ff the relock to N = 12 after drift takes 1.28 us against 2, which took 2.28 us on the first drawn ring. A planted
patch that stops doubling the safe ratio after the first lock gave 6 failures (note "Logic bench: drift checks
counted"). Eleven scenarios step at the model's relock step of 90 ps and the failing calibration at 31 ps (notes
"Logic bench: the relock step of 90 ps" and "Loop model: PFD flops set under a held clear"). Its model parameters in
`tests/cases/` were generated from the extraction of the ring's final drawing, with its filter start-up, at commit
baff966 (`make model-cases`, commit 5f438b3).
The pump-code table `rtl/pump_table.svh` is generated from them by `make pump-table`. It holds three speed classes,
each with its own reach constants by band, and a band serves N when its window ends after drift hold 6N with a count
to spare and its span from vpre covers 6N on the side of the target (note "Calibration by reach"). Every N is
served at both counts the sweep's gate can catch at every case file, and the codes keep every N and serving band
within 2 to 5 MHz and 45 deg at every corner of the model bench.

The ring's gain at the band that serves N = 16, taken at the lock voltage, is 449.5, 298.5 and 570.4 MHz/V at tt,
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
the extraction. The ring is drawn as a compact core with wires sized for their currents at ss_hot (`layout/ring.py
--wires` prints each wire's current, drop and limit), and each stage's outputs cross the gap to the next stage on
met4. `make netlist` prints the wiring on each ring node from the sign-off's extraction. In the clean-clone run of
commit 7dfb32a the ring measured 43,476 um2 (ring.area_um2) and carried 25.85 to 26.22 fF of wiring on each node (1.4%
apart), against 93,464 um2 and 46 to 66 fF for the first drawing, and the clock generator drew 7.2 mW at tt (row
power, against 8.44 mW for the first drawing in the clean-clone run of commit a44894e, and 5 mW aimed at). The 20 fF
aimed at is not reached, and the extraction with resistance runs 16% slower than the capacitance-only one at ss_hot
(note "Ring layout: the compact core on the ring's new circuit"). Both stand on the pending list. The layout is in
`doc/plots/ring_layout.png`, written by `make layout-plot`.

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

The clean-clone run of commit 7dfb32a (results above) ended SIGNOFF OPEN for `signoff/clockgen.toml` and SIGNOFF
PASS for `signoff/ring.toml`. The spec check passed 43 of 48 items, and the five that failed (the flow's four rows,
not built yet, and the project's own row supply_pushing) stand on the pending list with their reasons. The logic
fault was caught by logic_bench (2 failures), the pump-steering fault by pump_current_error (101.6 to 102.3%), the
pump-code fault by pump_current_error (147.9 to 153%), and the layout fault by lvs in the ring's configuration.

That run of the whole `.ci/run` took 103.4 CPU-minutes (97.8 user and 5.6 system, from bash's `time` around it) and
15 minutes of wall time on 8 cores, inside the 240 CPU-minutes that a 2-core machine can finish in CI's 120 minutes.
Summed from the CPU line that ends each deck's log (`scripts/bench_cpu.py`), the dearest bench at one corner was
the switch bench at ff_cold with 8.1 CPU-minutes. The quadrature bench's measurement sessions write no such line;
its ten samples at tt took 2.1 CPU-minutes run alone on the compact core of commit 8e26999 (note "Bench CPU time
against the CI budget"). On a machine about twice as slow, a clean-clone run of commit d607bfd, before the ring's
final drawing, took 228.8 CPU-minutes (same note).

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
