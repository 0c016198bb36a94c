# Switch bench: CPU time of the lean switch box

Every deck of the switch bench and of the switch box reset bench that times a switch holds the ring's extraction,
the phase buffer, the switch box and the tile buffer into 100 fF, with the divider as its input stage only. Each
such deck pays about 30 s of CPU before its first step, most of it expanding the kit's transistor subcircuits, and
then each step evaluates every device, so the cost follows the switch box's size, the number of decks and the
number of steps.

## Cuts

- The lean switch box, 706 transistors instead of 774 (note "Switch box: one clock pair per domain").
- Step limit 40 ps instead of 20 ps in every switch bench deck that runs the ring (band sweep, ring deck, opening
  deck and case decks) and in the switch box reset bench's run decks. The reset decks keep their 500 ps gear step.
- The switch cases run in two decks instead of six. The divide deck holds the eight sel steps at /1, the eight
  ratio steps and the /2 and /4 steps with the band jump. The reset deck holds the eight en switches, the long
  reset with its release, the six short resets and the band change. Each sequence starts at /1 with the output open,
  and a case's landings step an eighth of the ring period within its deck, as before.
- A band change waits one tile period of the slower ring and two ring cycles, or three cycles and two periods of the
  slower ring where the new period is measured, instead of two tile periods and two cycles. That is 8.4 instead of
  14.8 ring cycles for the jump at /4 and 7.8 instead of 11.6 for the band change at /2.

Not cut: the waits after sel, ratio, en and sw_rst_b switches, which their latencies set (note "Switch, switch box
reset and sweep count benches: CPU time of the decks"), the eight landings of every retimed case, every case of the
switch bench, the long reset past the corner's own delayed clear, en 30 ns after the ring starts in the reset bench
(note "Switch box reset bench: en too early for the ring at ss_hot") and the 50 ns after en that reset_release
counts.

## Accuracy of the 40 ps step

The ring deck of the switch bench at tt (band 7, 0.85 V) was run at both limits from the same start. The ring's
period over its last 16 ns was 1129.8 ps at 20 ps and 1135.2 ps at 40 ps, 0.48% longer. The shortest high or low
phase of p0 read 49.84% of the period at 20 ps and 49.51% at 40 ps, and the high phases spread by 7 ps instead of
3 ps. The ring deck and the case decks run at the same limit, so the planned period still holds in the case decks
(1135.2 ps planned and 1133.0 ps before the first switch in the tt run of c993da3, 1294.9 and 1294.6 ps at
ss_hot), and every retimed case filled its eight eighths at every corner. We take a phase share at this step to read within 0.5 points, against
figures of 46.5% or more and the limit of 45%.

## Results

CPU (user and system) of `signoff sim signoff/clockgen.toml BENCH --corner CORNER` under /usr/bin/time, extracted
ring and schematic switch box, CLOCKGEN_DECKS=3 for the switch bench and 2 for the reset bench, on the 8-core machine
shared with other simulations (load 8 to 24 unless the table says otherwise). Before is the figure recorded in the note "Switch and switch box reset
benches: what was cut", and for the reset bench also a run of commit 5241676 in the same session as the cuts.

| Bench | Corner | Before, min | After, min | Wall after, min | Commit |
|---|---|---|---|---|---|
| switch | tt | 21.3 | 11.7 | 19.6 | c993da3, three case decks and the band sweep at 20 ps |
| switch | tt | | 10.0 | 5.9 | 0c61926 |
| switch | ss_hot | 22.7 | 11.1 | 14.4 | 0c61926 |
| switch | ff_cold | 24.2 | 17.2 | 12.8 | 0c61926 |
| switch | ff_cold | | 16.1 | 9.7 | 7a297ae, comments only since 0c61926, load 4 to 5 |
| swreset | tt | 7.6, and 5.9 at 5241676 | 4.1 | 2.3 | 0c61926 |
| swreset | ss_hot | | 3.4 | 6.2 | 0c61926 |
| swreset | ff_cold | | 6.9 | 6.5 | 0c61926 |
| swreset | ff_cold | | 6.1 | 3.1 | 7a297ae, load 4 to 5 |

- The targets were 10 minutes a corner for the switch bench and 3 for the reset bench. The switch bench reaches
  10.0 at tt only, and the reset bench comes nearest at ss_hot with 3.4. ff_cold costs about 1.5 times tt in both
  benches with the same decks and about the same simulated time, also when run again on a quieter machine. Its
  decks take about 10% more time points a ns (31.8 against 28.9 in the opening deck), so most of the difference
  lies in the cost of each point. The logs hold no iteration counts, so that cause is not yet confirmed.
- In the reset bench at tt, the two reset decks and the set-up of all four decks took about a third of the time
  (from the decks' own timing in a run of c993da3), and the two run decks the rest.

| Switch bench | tt (c993da3) | tt (0c61926) | ss_hot | ff_cold |
|---|---|---|---|---|
| band, ring_mhz | 7, 885.2 | 7, 881.2 | 7, 771.7 | 6, 877.2 |
| reset_clear_ns | 61.31 | 61.32 | 80.83 | 45.05 |
| min_phase_pct, case | 46.53, sel_div2 | 46.74, band | 47.20, sel_div2 | 46.66, ratio |

| Switch box reset bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| runs_with_output_before_en | 0 | 0 | 0 |
| tclk_edges_after_en | 29 | 27 | 35 |
| clear_delay_high_ns, low | 61.12, 61.11 | 80.59, 80.59 | 44.88, 44.88 |

- The clean-clone run of fa1d6a2 gave min_phase_pct 47.54, 47.75 and 47.77. The /2 phases now read about 0.4 points
  lower from the rise domain's clock pair (note "Switch box: one clock pair per domain") and up to 0.5 points from
  the step. Every switch also lands at another point of the ring period, since the ring runs at another period.
