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

Every figure below comes from one run of `.ci/run` on a clean clone of commit fa1d6a2, at the sign-off's corners tt
(1.80 V, 27 C), ss_hot (ss, 1.71 V, 105 C, high R and C) and ff_cold (ff, 1.89 V, -40 C, low R and C). The ring is
its extracted layout (capacitance only) in every bench, and the other blocks are schematics with estimated junction
areas and wire loads. The model figures come from the loop model fitted at that corner to block benches run in the
same bench, and the settling run is the split form (behavioural oscillator and divider fitted in the same bench,
around the transistor bias, PFD, pump and filter). The ten-cycle run has every block on transistors. Misses are in
bold, and each stands on the pending list with its reason.

| Row | Limit | tt | ss_hot | ff_cold | Bench, form |
|---|---|---|---|---|---|
| range_low (MHz) | at most 400 | 259.5 | 227.0 | 287.2 | tuning, extracted ring |
| range_high (MHz) | at least 800 | 1038 | 834.6 | 1211 | tuning, extracted ring |
| band_overlap (%) | at least 5 | 34.0 | 12.9 | 53.2 | tuning, extracted ring |
| quadrature (ps), worst of ten samples | at most 10 | 6.35 | 5.11 | 6.20 | quad, extracted ring with mismatch |
| glitch_free (%) | at least 45 | 47.54 | 47.75 | 47.77 | switch, extracted ring |
| lock_start (ps) | at least 2000 | 3803 | 3970 | 3417 | loop, split form |
| lock_typical, lock_every_corner (ps) | at most 1000 | 23.2 | 15.3 | 12.6 | loop, split form |
| static_phase_error (ps), stretch | at most 100 | 10.3 | 9.5 | 10.5 | loop, split form |
| model_agreement (%) | at most 20 | 4.6 | 3.2 | 7.6 | loop, model against split form |
| cycle_count | 0 | 0 | 0 | 0 | cycles, extracted ring |
| cycle_correction (mV) | at least 1 | 8.1 | 16.7 | 4.5 | cycles, extracted ring |
| ref_spur (dBc) | at most -35 | -48.2 | -59.2 | -57.5 | cycles, extracted ring, six locked cycles of the ten (from the pdiv edge phase) |
| power (mW), tile clock into 100 fF | at most 14 | 8.59 | 7.82 | 9.34 | cycles, extracted ring |
| relock (us), worst of 72 N steps | at most 2 | 0.60 | 0.72 | 0.54 | model |
| cold_start (us) | at most 20 | 11.06 | 11.20 | 11.08 | model |
| phase_margin (deg), every N and serving band | at least 45 | 51.9 | 50.2 | 51.0 | model |
| loop_bandwidth (MHz), every N and serving band | 2 to 5 | 2.84 to 3.58 | 2.96 to 3.55 | 2.93 to 3.80 | model |
| logic_bench (failures) | 0 | 0 | | | logic, model (no corner) |
| logic_cases | at least 5 | 12 | | | logic, model (no corner) |
| reset_known (unknown bits) | 0 | 0 | | | reset, Icarus |
| reset_checked (bits) | at least 1 | 2160 | | | reset, Icarus |

The drawn ring alone (`signoff run signoff/ring.toml`, in the same run) ended SIGNOFF PASS: DRC clean in both
decks, LVS matched, the layout fault caught, and ring_range_high from bench `osc` on the extraction at 1038.9, 833.5 and 1217.9 MHz
at tt, ss_hot and ff_cold (at least 800).

Rows of the project's own, from the same run:

| Row | Limit | tt | ss_hot | ff_cold | Bench, form |
|---|---|---|---|---|---|
| lock_worst_band (ps) | at most 1000 | 25.6 | 15.3 | 8.9 | loop, split form |
| filter_margin (deg) | at least 45 | 47.1 | 48.0 | 50.1 | filter, schematic filter and measured Kvco |
| late_threshold (ps) | at most 1000 | 750 | 900 | 650 | pfdlate, schematic |
| late_flag | 0 | 0 | 0 | 0 | pfdlate, schematic |
| pump_walk (mV) | at most 100 | 31.9 | 74.1 | 27.3 | pump, schematic |
| pump_current_error (%) | at most 8 | 3.5 | 4.1 | 2.7 | pump, schematic |
| pump_mismatch (%) | at most 5 | 2.9 | 3.2 | 3.3 | pump, schematic |
| quadrature_systematic (ps) | at most 10 | 3.3 | | | spacing, extracted ring, mismatch off |
| bias_settling (us) | at most 0.5 | 0.10 | 0.17 | 0.09 | bias, schematic |
| preset_spread (mV) | at most 10 | 0.04 | 2.31 | 0.0001 | preset, schematic |
| reset_quiet | 0 | 0 | 0 | 0 | swreset, extracted ring |
| reset_release | at least 10 | 29 | 27 | 35 | swreset, extracted ring |
| sweep_counts | at least 4 | 5 | 4 | 7 | sweepcount, extracted ring |
| sweep_count_exact | 0 | 0 | 0 | 0 | sweepcount, extracted ring |
| reach_targets | 0 | 0 | 0 | 0 | reach, extracted ring |
| reach_margin (%) | at least 0 | **-4.6** | **-2.3** | **-6.5** | reach, extracted ring |
| supply_pushing (%) | at most 2 | **3.4** | **4.3** | **3.9** | reach, extracted ring |
| divider_rate (miscounts) | 0 | 0 | 0 | 0 | divider, schematic, at 1.2 times the extracted ring's fastest |

In that run the switch box reset bench stopped at ss_hot, because en had been moved to 20 ns after the ring starts
and the ring made fewer than the ten edges the bench asks for. With en back at 30 ns (commit cb09830), `signoff sim`
of the bench at each corner gave reset_quiet 0 and reset_release 29, 27 and 35, the figures in the table.

The logic bench ran twelve scenarios around the loop model (cold start at each corner's fit, N steps with register
writes and a loss of lock, a calibration that can't succeed, a steady 1.5 ns error, a band that serves by count but
can't reach, a timeout into cal_fail, resets in a sweep and in a relock, and drift on tt, ss and ff), with no
failure outside the drift cases. Its model parameters in `tests/cases/` and the pump-code table `rtl/pump_table.svh`
were generated from the extracted ring at commit d8e7abc (`make model-cases`, `make pump-table`); one table of codes
2 to 5 by N and band holds 2 to 5 MHz and 45 deg at every corner, with a band accepted 8% either side of 6N. The drift
cases on tt and ss pass. On ff the relock to N = 12 after the warm-up took 2.28 us against 2, so that check is a
listed miss, printed apart as drift_failures (1), while the bands' reach after drift falls short
(row reach_margin; note "Logic bench: drift case on ff relocks to N = 12 in 2.28 us").

The ring's gain at the band that serves N = 16, taken at the lock voltage, is 377.2, 174.9 and 490.3 MHz/V at tt, ss_hot and
ff_cold (loop bench). The tuning curves at tt on the extracted ring are in `doc/plots/tuning_tt.png` (tuning bench of
the same run), and the settling run at tt with the model's response beside it in `doc/plots/lock_tt.png` is from the
schematic ring's run of commit 1f818e5. Both are written by `scripts/plot_tuning.py` and `scripts/plot_lock.py`.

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
and for the count at vpre"). The tuning diode then centres the bank between band 0 at ff_cold and band 7 at ss_hot,
which the wider phase buffer had moved apart (note "Ring: bank centred between band 0 at ff_cold and band 7 at
ss_hot").

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the benches of
`signoff/clockgen.toml` at the typical, slow-hot and fast-cold corners and holds every figure to the specification.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands on the pending list, `signoff/pending`, which CI prints. This release is open.

`make test` runs `signoff/ring.toml`, the drawn ring alone, beside `signoff/clockgen.toml`.

The clean-clone run of commit fa1d6a2 (results above) ended SIGNOFF FAIL for `signoff/clockgen.toml` on the switch
box reset bench at ss_hot alone (see above). Its spec check passed 35 of 43 items; the two reset rows had no value at
ss_hot, and the six other items that failed (the flow's four rows, not built yet, and the project's own rows
reach_margin and supply_pushing) stand on the pending list with their reasons. The logic fault was caught by
logic_bench (2 failures), the pump-steering fault by pump_current_error (101.6 to 102.3%), the pump-code fault by
loop_bandwidth (1.33 to 5.91 MHz), and the layout fault by lvs in the ring's configuration, which ended SIGNOFF PASS
(osc on the extraction as before). The spec check took 67 minutes on 8 cores and the faults 23, 91 minutes for the
whole run, which stands on the pending list as ci_time. The whole run was not repeated after the reset bench was mended.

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
