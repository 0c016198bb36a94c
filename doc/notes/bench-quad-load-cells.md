# Quadrature bench on load cells, checked once against the whole blocks

The divider and the switch box are only loads on the phase buffers in the quadrature bench. Both begin with the
standard input stage on every phase (bench_stage in the bench parts, 4 fF of wire at its input and 2 fF at its
output), and pdiv sees the divider's. So the phases are now loaded with that stage alone, the load cell, and the
tile buffer, which hangs off the switch box's output, drops out. The search deck already had these loads, so the
band search, the vtune search and the measurement are now one ngspice session.

- The measurement run is as before: 6 ns after the operating point, a 6.5 ns window with four whole cycles of the
  four phases, within 1% of 800 MHz, at most two runs. The search still lands within 0.4% first. The measurement
  runs now limit the step to 10 ps (note "Quadrature and spacing benches: 10 ps step limit for the measurement
  runs").
- The whole divider, switch box and tile buffer are no longer simulated for the quadrature row. That deck cost about
  4 s of CPU per simulated ns and 17 s for its operating point at tt, against 0.5 s and 1 s for the light deck.
- The spacing bench keeps the whole blocks for quadrature_systematic. It first runs the same session on the load
  cells with mismatch off, then the whole blocks from the same band and vtune. The first run on the whole blocks
  and the last on the load cells share band and vtune, and the row quadrature_load_cells takes the largest
  difference between them of the four phase buffers' delays (from the crossing of the ring pair behind each phase
  to the phase's rising edge, mean over the window's cycles) and of the four mean quarter errors.
- The limit of 1 ps is a tenth of the quadrature row's 10 ps. The worst sample at tt is 5.95 ps, so an error of the
  load cells that size still leaves the row with 3 ps to spare.

## Comparison at tt (spacing bench, mismatch off, band 6 at 0.9377 V)

Spacing bench at tt, commit 8ae4db1 (its quadrature and spacing code is that of the run), extracted ring, other
blocks schematic.

| Phase | Buffer delay, whole blocks (ps) | Buffer delay, load cells (ps) | Quarter error, whole blocks (ps) | Quarter error, load cells (ps) |
|---|---|---|---|---|
| p0 | 117.73 | 117.63 | -1.13 | -1.03 |
| p90 | 118.00 | 118.03 | +2.70 | +2.64 |
| p180 | 119.61 | 119.66 | +0.71 | +0.38 |
| p270 | 119.47 | 119.44 | -2.27 | -1.99 |

The frequency moved by -0.006% between the two loads, load_cell_error_ps was 0.33 ps, and spacing_error_ps on the
whole blocks 3.30 ps (3.3 in the clean-clone run of fa1d6a2).

These runs limited the step to 20 ps, which places each edge to about 1 ps. At 10 ps the same checkout gave
0.050 ps, and the compact-core ring 0.047 ps.

## Figures and CPU

CPU is user plus system time of `signoff sim signoff/clockgen.toml quad --corner C` (ten samples) and of the
spacing bench under /usr/bin/time, with CLOCKGEN_DECKS=2 and the deck slots shared with other checkouts, on the 8-core machine
shared with other simulations (load 17 to 26).

| Bench, corner | Figure, ps | CPU before, min | CPU after, min |
|---|---|---|---|
| quad, tt, quad_error_ps worst of ten | 5.95 (6.35 before) | 1.1 a sample (note on the quadrature run time) | 0.37 a sample |
| quad, ss_hot | 5.13 (5.11 before) | 1.3 a sample | 0.46 a sample |
| quad, ff_cold | 5.89 (6.20 before) | 1.8 a sample | 0.50 a sample |
| spacing, tt, spacing_error_ps | 3.30 (3.3 before) | 1.3 (wall time) | 1.35 |

The figures before are those of the clean-clone run of fa1d6a2, and the CPU before is from the note on the
quadrature run time (the whole-block measurement deck was then the larger part of each sample). The samples' values
moved because the load cells draw their own mismatch where the whole blocks drew theirs. The ten samples at each
corner ran on commits 8ae4db1 (tt, ss_hot) and 413fa91 (ff_cold), whose quadrature code is that of the
branch's last commit.
