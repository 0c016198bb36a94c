# Quadrature and spacing benches: 10 ps step limit for the measurement runs

On the compact-core ring the row quadrature_load_cells failed at tt with 1.72 ps against its limit of 1 ps. The
load cells were not at fault. The measurement runs took every time step at the 20 ps limit, so a phase edge spans
only a few time points and its crossing is interpolated across them. Each deck lays its own grid over the edges
(326 points in the load-cell window, 329 in the whole-block window), and the two loads' mean quarter errors then
differed by up to 1.72 ps. At 10 ps they agree within 0.05 ps.

Fix: the final runs of the search (FINAL_SETTLE and FINAL_WINDOW) and the whole-block run of the spacing bench now
limit the step to 10 ps (FINAL_STEP). The band and vtune search keeps 20 ps, because it reads only a frequency.

## Spacing bench at tt, before and after

`signoff sim signoff/clockgen.toml spacing --corner tt`, mismatch off, extracted compact-core ring (`make netlist`
at 3965884), other blocks schematic, band 6 at 0.9108 V in both runs.

Commit 3965884, 20 ps limit, 804.0 MHz:

| Phase | Buffer delay, whole blocks (ps) | Buffer delay, load cells (ps) | Quarter error, whole blocks (ps) | Quarter error, load cells (ps) |
|---|---|---|---|---|
| p0 | 119.13 | 118.25 | -1.76 | -0.37 |
| p90 | 118.33 | 118.87 | +2.49 | +1.08 |
| p180 | 120.00 | 119.47 | -1.12 | +0.60 |
| p270 | 118.73 | 119.54 | +0.39 | -1.31 |

load_cell_error_ps was 1.72 (the quarter error of p180) and spacing_error_ps 3.16.

Commit 3744bf9, 10 ps limit, 804.8 MHz:

| Phase | Buffer delay, whole blocks (ps) | Buffer delay, load cells (ps) | Quarter error, whole blocks (ps) | Quarter error, load cells (ps) |
|---|---|---|---|---|
| p0 | 117.19 | 117.14 | -0.78 | -0.78 |
| p90 | 117.39 | 117.34 | +1.50 | +1.50 |
| p180 | 118.24 | 118.20 | +0.17 | +0.17 |
| p270 | 118.12 | 118.07 | -0.89 | -0.89 |

load_cell_error_ps is 0.047 and spacing_error_ps 1.77. The whole blocks lengthen every buffer delay by 0.05 ps
alike, which is all the load they add beyond the cells. The frequency moved by -0.0005% between the loads.

## Step limit

The bench's two decks of the failing run were rerun alone at band 6 and 0.9108 V with the limit changed (extracted
compact-core ring, tt, mismatch off). Departures are from the run at 2 ps.

| Limit | Largest departure of one cycle's quarter error (ps) | Largest departure of a mean quarter error, cells / blocks (ps) | Load cells against whole blocks (ps) | CPU, cells / blocks (s) |
|---|---|---|---|---|
| 20 ps | 1.59 | 0.41 / 1.28 | 1.70 | 2 / 15 |
| 10 ps | 0.05 | 0.00 / 0.00 | 0.05 | 3 / 22 |
| 5 ps | 0.02 | 0.01 / 0.01 | 0.07 | 5 / 46 |
| 2 ps | reference | reference | 0.07 | 12 / 85 |

The trap method also lengthens the buffer delays with the step (117.2 ps at 10 ps, 116.6 ps at 2 ps on the load
cells), but alike on all four phases, so the quarter errors do not move.

The first drawing of the ring passed at 20 ps by the luck of its grids. Its run of the note "Quadrature bench on
load cells, checked once against the whole blocks" (commit 8ae4db1) reproduced at 0.33 ps, with the buffer delays of single
cycles spread over 1.3 ps as on the compact core, and with the benches of 3744bf9 on that checkout it gave 0.050 ps and a
spacing_error_ps of 2.79 ps in place of 3.30 ps.

## Quadrature row at tt

`signoff sim signoff/clockgen.toml quad --corner tt`, ten samples with mismatch, extracted compact-core ring,
other blocks schematic, CLOCKGEN_DECKS=2:

| Commit | Step limit of the measurement | quad_error_ps, ten samples | CPU (user plus system), min |
|---|---|---|---|
| 3965884 | 20 ps | 3.40 to 7.07 | 1.77 |
| 3744bf9 | 10 ps | 2.17 to 6.09 | 2.06 |

The row is met with 3.9 ps to spare. The spacing bench took 0.45 CPU-minutes at 20 ps and 0.68 at 10 ps. The
figures at ss_hot and ff_cold have not been rerun at 10 ps.
