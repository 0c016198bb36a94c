# Cold-start bench: the ring's references after a fast power-up

The ring's mirror gates sit behind RC filters of about 250 kohm and 1.6 pF (ibf and nbf, note "Ring: quiet bias
references and their filters"). A supply that comes up in 20 ns with every node at 0 V leaves ibf at vdd and nbf at
0 V, and the controller starts the band sweep about 0.7 us later. Bench `coldstart` measures how far the ring's
tuning current then stands from that of a settled start in each count window of the sweep, so a band counted on an
unsettled bias shows as a failed row.

## How the bench works

- The controller's RTL runs in Icarus with a 50 MHz reference, por_b and rst_b held low until the end of the 20 ns
  ramp, no register writes and fb from the testbench as a 55 MHz clock, so every band counts below the sweep's
  stop. The testbench prints the time of ring_en's rise and of the rise and fall of `gate` for bands 0 to 7, and
  any missing, extra or disordered line stops the bench.
- The deck holds the ring's references alone, cut from the extracted ring in the way of the loop bench's vtune load
  cell. Every device and capacitor whose nodes all lie in the V-to-I, the start control (en, en_rc, run, run_b) and
  the start-up nets of the mended circuit is kept, and other wiring returns to vss. run and run_b are left to the
  ring's own inverters, so the filter switches open when en rises. The cell must hold the start control, both
  filter switches and a device on rail, or the bench stops.
- The rail is held at 1.0 V by a source whose current is the tuning current. vtune is held at the corner's vpre
  from the bench's own preset deck, and ring_en comes through a 1 kohm source at the testbench's time.
- Two transients in gear run to the end of band 7's window. The cold run ramps vdd from 0 V in 20 ns with `uic`, and
  the reference run starts from the operating point with vdd at its value.

| Figure | Meaning |
|---|---|
| window_current_error_pct | largest over the eight windows of the mean cold-run current against the mean reference current in the same window, as abs(ratio - 1) in % (row cold_start_windows, at most 0.5%) |
| enable_current_pct | cold-run current at ring_en as a share of the reference's, in % |
| ring_enable_us | ring_en's rise after the start of the ramp |
| current_90pct_us | time after the start of the ramp from which the cold-run current stays above 90% of the reference's |
| start_kick_pct | largest over the eight windows of the mean reference-run current against its settled current 10 ns before ring_en, as abs(ratio - 1) in % (row ring_start_current, at most 0.5%) |

## Results on the circuit before its start-up

Bench of commit 3763cbe, `signoff sim signoff/clockgen.toml coldstart`, extracted ring (compact core). CPU is user
plus system time of the whole command under /usr/bin/time. The decks' own CPU lines sum to 32 to 37 s of it.

| Corner | window_current_error_pct | enable_current_pct | current_90pct_us | ring_enable_us | CPU, s |
|---|---|---|---|---|---|
| tt | 99.997 | 0.4211 | 5.007 | 0.73 | 41.2 |
| ss_hot | 99.99 | 1.603 | 5.712 | 0.73 | 45.7 |
| ff_cold | 99.998 | 0.07356 | 4.232 | 0.73 | 44.8 |
| ss, -40 C, 1.71 V | 100.0 | 0.0005623 | 6.581 | 0.73 | 40.1 |

The row fails at every corner. The worst window is band 0 everywhere except at the crossing, where band 1 still
carries no current. At tt the cold run's window currents are 0.003, 16, 63 and 86% of the reference's for bands 0
to 3, and band 7 is still 0.23% low. At the crossing band 7 is still 1.30% low. At ring_en the cold run's ibf stood
at 0.647 V against 0.503 V and nbf at 0.211 V against 0.741 V (tt).

## Time step

The cold run's window currents depend on the step while the current recovers. At tt, against a run at 0.1 ns, band
1's window was 0.73% low at 1 ns, 0.15% low at 0.5 ns and 0.02% high at 0.25 ns. The bench takes 0.25 ns, 80 steps
on the ramp. The reference run's eight window currents moved by at most 0.0004% from 0.25 to 4 ns.

## Failures on the way

- The first step runs by hand read the reference current 1.1% above the bench's own run of the same deck. signoff
  starts ngspice with a start-up file of its own that sets `ngbehavior=hsa`, which these runs lacked. We repeated
  them with signoff's start-up file (SPICE_USERINIT_DIR set to its folder) and the figures above agree with the
  bench.
- The cell's first check asked only that some device reach rail, run and run_b. Its unit test, with the nbf switch
  removed, still passed, because run_b also drives the run inverter. The check now asks for a transistor from each
  gate to its channel node (en_rc to run_b, run_b to run, run_b to ibf, run_b to nbf, for the circuit with its start-up).

## Start kick in the reference run

The reference run was not flat either. When en rose, the run and run_b wires kicked ibf up by about 3.7 mV and nbf
down by about 1.9 mV (tt), and the tuning current in band 0's window was 1.38, 1.18, 1.57 and 1.78% below that in
band 7's at tt, ss_hot, ff_cold and the crossing, recovering over about 3 us. The extraction coupled 4.5 fF from run
to ibf and 4.3 fF from run_b to nbf. With those wires, and the smaller ones from run and run_b to ib_ring, nb and td,
returned to vss in a copy of the tt reference deck at a 1 ns step, the dip fell from 1.2% to 0.05% at 0.8 us. The
bench now prints start_kick_pct for row ring_start_current, and the figures after the ring's start-up and its
rewiring are in note "Ring: bias filters unsettled after a fast power-up".
