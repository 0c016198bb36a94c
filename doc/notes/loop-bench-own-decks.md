# Loop bench: its own decks, the model on its own table

The loop bench now simulates every deck it reads in its own run folder, and measures only what its settling runs
and the model comparison use. The model bench's block decks (the whole PFD sweep, the pump at every code, the
filter at every band, the divider and the three table decks) are no longer run for it.

| Deck | What it measures | Used by |
|---|---|---|
| vpre | bias, pump and filter in hold for 100 ns | band choice, start of every run, the model's preset |
| bands | every band at vpre, as the calibration sweep counts it | band and pump code for N = 16 and for the worst-placed band |
| rows | the oscillator table's rows of those one or two bands, with the windows of the model bench's table decks | fit of each settling run, and the model's table |
| pfd_lock | four comparisons in lock | the model's PFD edge delay and minimum pulse |
| pump_currents | the pump at the code in use, 0 V to vdd | the model's pump |
| load_check | the stopped ring and the vtune load cell, AC | check of the cell at vpre and at the lock voltage |
| settle, settle_worst | the settling runs, split form | every row of the bench but model_agreement |
| compare | the loop model with fixed codes | model_agreement |

## Model on its own table

The comparison used to give the model the settling run's own quadratic for every band, so only the PFD and pump
models were compared. It now runs the model with the table rows measured in the bench, at the table's seven
control voltages, interpolated as in relock. Rows that were not measured, and pump codes other than the one in use,
are zero, so a run on a wrong row index or a swapped row cannot lock and the bench fails. The settling run keeps its
quadratic through five of the same points.

On the run of the loop bench at tt (commit 3a1eb93, extracted ring), the comparison repeated on its saved
settling errors gave model_error_pct 8.52 with the table as measured. With the rows of bands 6 and 4 swapped, the
model paired 88 of the settling run's 100 edges and the comparison failed, and with band 6 read from row 7 (not
measured) it failed before the run.

The quadratic used to be evaluated up to vdd in the settling run. The first pump pulses after the release kick
vtune to the supply, and at tt (band 6) the quadratic gives 1047 MHz there against the 931 MHz that the ring
measures. The fit is now held flat outside 0.45 to 1.25 V.

Nothing reads late in a fixed-code run, so the late threshold is set past half a period. The divider's delay is a
fixed shift of every fb edge, which the comparison's start correction takes out, so the model runs with none
beyond the digital side's own 100 ps.

## vtune load cell

The stopped ring loads vtune only through its V-to-I. The settling run takes every device and capacitor of the
ring's netlist whose nodes all lie among the V-to-I's (vdd, vss, vtune, ib_ring, nb, td, sp1, sp2, vsn, vtl,
rail), with wiring to any other node returned to vss. Every run compares the cell's vtune admittance with the
whole stopped ring's from 1 to 100 MHz, at vpre and at the lock voltage, and fails past 5%. On the extracted ring
at tt the two lay 0.01% apart.

## fb edges between ref edges

We tried larger time steps in the settling run, and they broke it:

- The phase integrator's fb edge (a tanh of the phase) gives the solver no warning. An edge that comes while
  ref is quiet lands on the step's grid. At tt, band 4 for N = 11 (the worst-placed band, where fb leads ref by
  up to 3.1 ns), 250 ps steps put the errors on a 250 ps grid and 1 ns steps broke the lock (537.7 ps lock
  error). At 100 ps the first 16 cycles stayed within 30 ps of a run at 20 ps.
- An XSPICE d_osc at the ring's frequency over N gives fb edges as events and let the step grow to 1 ns. Its
  phase does not follow a fast change of its control: a step from 50 to 100 MHz a quarter period after an edge
  moved the next edge 1.6 ns early. The pump's first pulses change the ring's frequency by about 20% within a
  nanosecond, and its settling run at tt gave model_error_pct 17.9% (commit a179244, with the quadratic still
  taken up to vdd), so it was dropped.
- A capacitor on a smooth bump of the phase near each fb edge did not shorten the step, and a PWL source with
  corners every 100 ps around each ref edge cost twice the steps of a 100 ps limit and left the 20 ps run by
  1.1 ns at cycle 8.

The settling run therefore keeps the integrator at a 100 ps maximum step.

## Figures and CPU time

Runs of `signoff sim signoff/clockgen.toml loop` on commit 3a1eb93 (the tt run by `make lock`), one corner after
another, with CLOCKGEN_DECKS=2 on the shared machine (load average near 20). The ring is its extracted layout, and
the settling runs are the split form.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lock_start (ps) | at least 2000 | 3803 | 4020 | 3418 |
| lock_typical, lock_every_corner (ps) | at most 1000 | 26.6 | 16.0 | 13.6 |
| static_phase_error (ps) | at most 100 | 7.6 | 8.0 | 11.2 |
| model_agreement (%) | at most 20 | 8.5 | 4.0 | 7.2 |
| lock_worst_band (ps) | at most 1000 | 21.0 | 16.0 | 8.9 |

At ss_hot the worst-placed band is band 7 for N = 16, so that corner runs one settling run. The model now differs
more from the settling run at tt and ss_hot than with the settling run's own quadratic (4.6 and 3.2% in the
clean-clone run of fa1d6a2), because the table and the quadratic are two readings of the same ring.

CPU time (user and system, every child included, `/usr/bin/time -v` around the command), in minutes:

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| commit 5241676, empty deck cache | 19.0 | | |
| commit 3a1eb93 | 8.4 | 4.3 | 8.2 |

The tt figure of 3a1eb93 includes `make netlist`. Rerun alone, the decks of that tt run took 2.0 minutes (settle,
N = 16 in band 6), 2.7 (rows, bands 6 and 4), 0.27 (pfd_lock) and 0.04 (load_check), and the band deck 1.9 minutes
in the run of 5241676. Most of what is left is the two settling runs at a 100 ps step and the two ring decks, each
of which spends 150 ns letting the ring's bias settle after en. Starting the rows deck from the band deck's last
state would save one of those starts, about 1 minute.
