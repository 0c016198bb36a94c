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
| phbuf | `spice/phbuf.spice` | Full-swing phase buffers, equal loads on every ring node |
| div | `spice/div.spice` | TSPC programmable divider, N = 8 + n |
| swbox | `spice/swbox.spice` | Phase multiplexer and /1, /2, /4 post-divider, retimed in the oscillator domain |
| tbuf | `spice/tbuf.spice` | Tapered buffer into the 100 fF tile clock |
| clockgen | `spice/clockgen.spice` | Top level, leaves only |
| controller | `rtl/clockgen_ctrl.sv` and its modules | Sequencer, band sweep by count, code table, lock and loss-of-lock detection, relock timeout, registers, switch-box control |
| loop model | `model/` | Verilog-A oscillator, XSPICE PFD, the controller and stand-ins through d_cosim, pump and filter fitted at each corner |

The top-level ports are `vdd vss ref div_rst_b n0 n1 n2 n3 band0 band1 band2 pump0 pump1 pump2 hold ring_en
sel0 sel1 div0 div1 en sw_rst_b fb late tclk`. hold clears the PFD and presets the filter, and div_rst_b resets the
divider on its own, so the band sweep can count fb with the filter held.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 63cf4ba, at the sign-off's corners tt
(1.80 V, 27 C), ss_hot (ss, 1.71 V, 105 C, high R and C) and ff_cold (ff, 1.89 V, -40 C, low R and C). The ring is
its extracted layout (capacitance only) in every bench, and the other blocks are schematics with estimated junction
areas and wire loads. The model figures come from the loop model fitted at that corner to block benches run in the
same bench, and the settling run is the split form (behavioural oscillator and divider fitted in the same bench,
around the transistor bias, PFD, pump and filter). The ten-cycle run has every block on transistors. Misses are in
bold, and each stands on the pending list with its reason.

| Row | Limit | tt | ss_hot | ff_cold | Bench, form |
|---|---|---|---|---|---|
| range_low (MHz) | at most 400 | 267.7 | 235.0 | 295.7 | tuning, extracted ring |
| range_high (MHz) | at least 800 | 1081 | 868.1 | 1260 | tuning, extracted ring |
| band_overlap (%) | at least 5 | 32.7 | 11.7 | 52.2 | tuning, extracted ring |
| quadrature (ps), worst of ten samples | at most 10 | **20.2** | **19.3**, one sample stopped | **22.7** | quad, extracted ring with mismatch |
| glitch_free (%) | at least 45 | 47.8, **bench stopped** | 47.4 | 48.1, **bench stopped** | switch, extracted ring |
| lock_start (ps) | at least 2000 | 3548 | 3729 | 3176 | loop, split form |
| lock_typical, lock_every_corner (ps) | at most 1000 | 9.2 | 12.0 | 11.3 | loop, split form |
| static_phase_error (ps), stretch | at most 100 | 8.5 | 12.0 | 9.5 | loop, split form |
| model_agreement (%) | at most 20 | 4.5 | 2.8 | 11.1 | loop, model against split form |
| cycle_count | 0 | 0 | 0 | 0 | cycles, extracted ring |
| cycle_correction (mV) | at least 1 | 7.9 | 68.5 | 5.5 | cycles, extracted ring |
| ref_spur (dBc) | at most -35 | **-29.8** | **-24.9** | -41.9 | cycles, extracted ring (from the pdiv edge phase) |
| power (mW), tile clock into 100 fF | at most 14 | 8.01 | 7.33 | 8.70 | cycles, extracted ring |
| relock (us), worst of 72 N steps | at most 2 | 0.56 | 0.84 | **3.5** | model |
| cold_start (us) | at most 20 | 11.02 | 11.10 | **29.66** | model |
| phase_margin (deg), every N and serving band | at least 45 | 47.5 | 49.4 | 50.1 | model |
| loop_bandwidth (MHz), every N and serving band | 2 to 5 | 2.05 to 4.43 | **1.98** to 3.67 | 2.50 to 4.05 | model |
| logic_bench (failures) | 0 | 0 | | | logic, model (no corner) |
| logic_cases | at least 5 | 12 | | | logic, model (no corner) |
| reset_known (unknown bits) | 0 | 0 | | | reset, Icarus |
| reset_checked (bits) | at least 1 | 2160 | | | reset, Icarus |

The drawn ring alone (`signoff run signoff/ring.toml`, in the same run) ended SIGNOFF PASS: DRC clean in both decks,
LVS matched, the layout fault caught, and ring_range_high from bench `osc` on the extraction at 1082.5, 867.5 and
1272.1 MHz at tt, ss_hot and ff_cold (at least 800).

Rows of the project's own, from the same run:

| Row | Limit | tt | ss_hot | ff_cold | Bench, form |
|---|---|---|---|---|---|
| lock_worst_band (ps) | at most 1000 | 24.0 | 39.0 | 3.0 | loop, split form |
| filter_margin (deg) | at least 45 | 47.4 | 57.3 | 48.5 | filter, schematic filter and measured Kvco |
| late_threshold (ps) | at most 1000 | 750 | 900 | 650 | pfdlate, schematic |
| late_flag | 0 | 0 | 0 | 0 | pfdlate, schematic |
| pump_walk (mV) | at most 100 | 31.9 | 74.1 | 27.3 | pump, schematic |
| pump_current_error (%) | at most 8 | 3.5 | 4.1 | 2.7 | pump, schematic |
| pump_mismatch (%) | at most 5 | 2.9 | 3.2 | 3.3 | pump, schematic |
| quadrature_systematic (ps) | at most 10 | 3.5 | | | spacing, extracted ring, mismatch off |
| bias_settling (us) | at most 0.5 | 0.09 | 0.17 | 0.10 | bias, schematic |
| preset_spread (mV) | at most 10 | 0.04 | 2.31 | 0.0001 | preset, schematic |
| reset_quiet | 0 | 0 | 0 | 0 | swreset, extracted ring |
| reset_release | at least 10 | 32 | 26 | 37 | swreset, extracted ring |
| sweep_counts | at least 4 | 5 | 4 | 7 | sweepcount, extracted ring |
| sweep_count_exact | 0 | 0 | 0 | 0 | sweepcount, extracted ring |
| reach_targets | 0 | 0 | 0 | 0 | reach, extracted ring |
| reach_margin (%) | at least 0 | **-3.6** | **-2.3** | **-6.4** | reach, extracted ring |
| supply_pushing (%) | at most 2 | **3.5** | **4.5** | **4.0** | reach, extracted ring |
| divider_rate (miscounts) | 0 | 0 | 0 | 0 | divider, schematic, at 1.2 times the extracted ring's fastest (1336, 1054, 1568 MHz) |

The logic bench ran twelve scenarios around the loop model (cold start at each corner's fit, N steps with register
writes and a loss of lock, a calibration that can't succeed, a steady 1.5 ns error, a band that serves by count but
can't reach, a timeout into cal_fail, resets in a sweep and in a relock, and drift on tt, ss and ff), with no
failure. Its model parameters in `tests/cases/` and the pump-code table are still those of the schematic ring, and
the three drift cases are listed misses, printed apart as drift_failures (5), until they are generated again from the
extracted ring.

The ring's gain at the band that serves N = 16, taken at the lock voltage, is 394 MHz/V at tt, 231 MHz/V at ss_hot
and 520 MHz/V at ff_cold (loop bench). The misses on the extracted ring (ref_spur, loop_bandwidth at ss_hot, relock
and cold start at ff_cold, reach and pushing) are described in the note "Loop rows on the extracted ring" and on the
pending list. The tuning curves at tt on the extracted ring are in `doc/plots/tuning_tt.png` (from the same run), and the settling run at tt with the model's response
beside it in `doc/plots/lock_tt.png` is from the schematic ring's run of commit 1f818e5. Both are written by
`scripts/plot_tuning.py` and `scripts/plot_lock.py`.

The noise budget and the controller's flow have no bench yet and stand on the pending list with every other miss.

## Layout of the ring

The ring with its band bank is drawn by `layout/ring.py` on klayout.db, from plain shapes on the kit's layers, with
every net wired in the script. `make layout` writes `build/gds/ring.gds`, which is built in CI and never committed.
The four stage tiles are turned by quarter turns around the centre and joined by links of equal length, and each
bank sits beside its node, so the eight ring nodes carry the same wiring within 3%. The ring's own configuration,
`signoff/ring.toml`, checks it in the kit's KLayout deck and Magic's rules, matches it in Netgen, extracts it with
capacitance only and runs bench `osc` (band 7 at the top of the control window, with the phase buffers as loads) on
the extraction. The drawn ring measures 93,464 um2 (DRC check of `signoff run signoff/ring.toml` on the ring as now
drawn). The layout is in `doc/plots/ring_layout.png`, written by `make layout-plot`.

Every bench of `signoff/clockgen.toml` simulates the ring's extraction. Magic writes every gate finger as a
transistor of its own, which made the ring four times slower to simulate than its schematic, so `make netlist` merges
parallel fingers into one device with nf (`scripts/merge_fingers.py`) and the configuration names that netlist as the
ring's extraction. On the first drawn ring this took 600 transistors to 171, and an `osc` deck at tt ran in 29 s
instead of 65 s with the same frequency (704.44 against 704.43 MHz).

The first drawn ring ran at 0.82 (band 0) to 0.58 (band 7) of its schematic, because each node carries about 46 fF of
drawn wiring against the 5 fF estimate. The stages, the V-to-I and the bank were re-sized twice from that
measurement and drawn again (the notes "Extracted ring against its schematic" and "Ring: bank placed for extraction
and for the count at vpre").

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the benches of
`signoff/clockgen.toml` at the typical, slow-hot and fast-cold corners and holds every figure to the specification.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands on the pending list, `signoff/pending`, which CI prints. This release is open.

`make test` runs `signoff/ring.toml`, the drawn ring alone, beside `signoff/clockgen.toml`.

The clean-clone run of commit 63cf4ba (results above) ended SIGNOFF PASS for `signoff/ring.toml`. For
`signoff/clockgen.toml` its spec check failed 12 of 43 items, because the rows that the extracted ring missed were
not yet on the pending list when the run started. They were put there after the run with their figures and reasons,
with no change to the design or the benches, and the whole run has not been repeated since. In that run the logic fault was caught by logic_bench (2 failures), the pump-steering fault by
lock_typical (8779 ps at tt), and the layout fault by lvs in the ring's configuration. The pump-code fault moved loop_bandwidth
to 7.21 MHz at tt, but signoff can't count that catch while the row already fails at ss_hot, so it stands on the
pending list too. The whole run took 103 minutes, and the spec
check took 78.6 minutes on 8 cores, which stands on the pending list as ci_time.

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
| `clockgen/` | measurement code shared by the benches (edges, frequency, phase error, tones, pump curves, switching phases) and the deck pieces |
| `signoff/` | the configuration, the specification's rows (unchanged copies), the pending list |
| `tests/` | unit tests, the controller's Icarus self-test in `tests/rtl/`, model parameters in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | controller, loop model and design review documents, design notes, plots |
