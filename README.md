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

RESULTS_TABLE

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
