# local-tile-clockgen

A per-tile clock generator for a many-tile accelerator on SKY130 (sky130A). It is an integer-N charge-pump PLL
that multiplies a 50 MHz reference by N = 8 to 16 into a four-phase ring at 400 to 800 MHz. A switch box takes the
four quadrature phases and forms the tile clock through a /1, /2 or /4 post-divider, so a tile sees 100 to 800 MHz
and every change of its clock is made on aligned phase edges without runt pulses. Relock speed comes first, so the
band and pump codes of every N are stored and the filter is preset before each relock.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, one block a file under `spice/`.

```
            +------------------------------ ctrl (50 MHz, not built yet) ----------------------------------+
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
| ring | `spice/ring.spice` | Four pseudo-differential stages with latches, V-to-I starving, eight bands |
| phbuf | `spice/phbuf.spice` | Full-swing phase buffers, equal loads on every ring node |
| div | `spice/div.spice` | TSPC programmable divider, N = 8 + n |
| swbox | `spice/swbox.spice` | Phase multiplexer and /1, /2, /4 post-divider, retimed in the oscillator domain |
| tbuf | `spice/tbuf.spice` | Tapered buffer into the 100 fF tile clock |
| clockgen | `spice/clockgen.spice` | Top level, leaves only |

The top-level ports are `vdd vss ref div_rst_b n0 n1 n2 n3 band0 band1 band2 pump0 pump1 pump2 hold ring_en
sel0 sel1 div0 div1 en sw_rst_b fb late tclk`. hold clears the PFD and presets the filter, and div_rst_b resets the
divider on its own, so the band sweep can count fb with the filter held.

## Results

Every figure below comes from one run of `.ci/run` (and so of `signoff run signoff/clockgen.toml`) on a clean clone
of commit 51b5ceb, on the schematic, with estimated junction areas and wire loads and no layout, at the sign-off's corners tt (1.80 V, 27 C),
ss_hot (ss, 1.71 V, 105 C, high R and C) and ff_cold (ff, 1.89 V, -40 C, low R and C). Nothing is extracted yet.
The settling run is the split form: behavioural oscillator and divider fitted to the loaded ring measured in the same
bench at that corner, around the transistor bias, PFD, pump and filter. The ten-cycle run has every block on
transistors.

| Row | Limit | tt | ss_hot | ff_cold | Bench, form |
|---|---|---|---|---|---|
| range_low (MHz) | at most 400 | 226.6 | 200.6 | 233.1 | tuning, transistors |
| range_high (MHz) | at least 800 | 1193 | 995.4 | 1376 | tuning, transistors |
| band_overlap (%) | at least 5 | 24.4 | 6.5 | 55.3 | tuning, transistors |
| lock_start (ps) | at least 2000 | 3141 | 4189 | 3085 | loop, split form |
| lock_typical, lock_every_corner (ps) | at most 1000 | 23.0 | 33.9 | 8.5 | loop, split form |
| static_phase_error (ps), stretch | at most 100 | 14.1 | 12.1 | 8.5 | loop, split form |
| cycle_count | 0 | 0 | 0 | 0 | cycles, transistors |
| cycle_correction (mV) | at least 1 | 9.4 | 11.6 | 3.4 | cycles, transistors |
| ref_spur (dBc) | at most -35 | -44.0 | -60.4 | -42.5 | cycles, transistors |
| power (mW), tile clock into 100 fF | at most 14 | 4.22 | | | cycles, transistors |
| quadrature_systematic (ps), own row | at most 10 | 1.3 | | | spacing, transistors, mismatch off |
| filter_margin (deg), own row | at least 45 | 47.0 | 44.9 | 49.6 | filter, transistors and measured Kvco |
| bias_settling (us), own row | at most 0.5 | 0.09 | 0.17 | 0.10 | bias, transistors |
| late_flag, own row | 0 | 0 | 0 | 0 | pfdlate, transistors |
| preset_spread (mV), own row | at most 10 | 0.13 | 2.4 | 0.05 | preset, transistors |
| reset_quiet, own row | 0 | 0 | 0 | 0 | swreset, transistors |
| reset_release, own row | at least 10 | 30 | 26 | 38 | swreset, transistors |
| sweep_counts, own row | at least 4 | 5 | 4 | 6 | sweepcount, transistors |
| sweep_count_exact, own row | 0 | 0 | 0 | 0 | sweepcount, transistors |

The rows of the model, the noise budget, the quadrature mismatch run, the switch bench, the logic, its reset test and
its flow have no bench yet and stand on the pending list with every other miss. The tuning curves at tt are in
`doc/plots/tuning_tt.png` and the settling run at tt in `doc/plots/lock_tt.png`, both from that run, written by
`scripts/plot_tuning.py` and `scripts/plot_lock.py`.

The ring's measured gain differs from the plan's 0.375 fvco per volt: at the band that serves N = 16 it is 429 MHz/V
at tt, 256 MHz/V at ss_hot and 595 MHz/V at ff_cold (filter bench). The benches take the pump code from it, as the
code table will, so the bandwidth stays near 3 MHz.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the benches of
`signoff/clockgen.toml` at the typical, slow-hot and fast-cold corners and holds every figure to the specification.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands on the pending list, `signoff/pending`, which CI prints. This release is open.

## Use

Two commands do all the set-up on a fresh machine (Debian, with ngspice, the kit under `$PDK_ROOT` and `signoff`):

| Command | What it does |
|---|---|
| `make lock` | installs the Python packages, runs the settling run at typical and writes `doc/plots/lock_tt.png` |
| `make test` | installs the Python packages, runs the unit tests of the measurement code, then `signoff run` on the whole configuration |

`.ci/run` installs what it uses and calls `make test`. Other targets: `make tuning-plot` writes the tuning curves of
a corner (`CORNER=ss_hot`), and `signoff sim signoff/clockgen.toml BENCH --corner tt` runs one bench while designing.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | the blocks and the top level |
| `benches/` | command benches: Python drivers that write plain ngspice decks, and the bench's drive and load cells |
| `clockgen/` | measurement code shared by the benches (edges, frequency, phase error, tones) and the deck pieces |
| `signoff/` | the configuration, the specification's rows (an unchanged copy), the pending list |
| `tests/` | unit tests of the measurement code, planted faults in `tests/faults/` |
| `doc/` | design review table, design notes, plots |
