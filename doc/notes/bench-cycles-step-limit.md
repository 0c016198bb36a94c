# Ten-cycle bench: 25 ps step limit from the refine deck on

The ten-cycle deck's step limit binds almost everywhere (10291 time points over 203 ns at 20 ps), so its cost
follows the limit. The refine deck, the settled ring, the start deck, the ten cycles and the tile-clock path now run
at 25 ps instead of 20 ps, 50 steps of an 800 MHz period. The band sweep stays at 20 ps, because band 7 runs above
1 GHz at ff_cold and would get under 40 steps a period at 25 ps.

## What the figures need

- Frequency: the trap method lengthens the ring's period with the step (about 0.08% at 20 ps and 0.13% at 25 ps at
  800 MHz). The spur and the locked error depend on how closely the ten cycles start in lock, so the lock voltage is
  found at the step that the loop runs at. A 0.05% mismatch between the decks adds 10 ps of phase error each
  reference cycle until the loop takes it up, and the note "Ten-cycle bench: settled ring run on from the refine
  deck" shows the spur 9 dB worse for a 0.12% start. Every deck of the chain therefore changed together.
- Spur: a 50 MHz phase tone of 2 to 4 mrad is an edge-time modulation of 0.4 to 0.8 ps. It is read from the pdiv
  edges, which are interpolated between time points. At 25 ps the tone moved by 1.0 dB at tt, about as far as it
  moves between runs whose lock points differ by 0.01% (-57.19 to -58.27 dBc over the four tt runs of this work),
  and it stays 20 dB or more inside the limit at every corner (note "Ten-cycle bench: CPU time with the loop core
  and the 25 ps limit").
- Power: a mean supply current, which moved by 0.1%.
- Model comparison: the movements after the step follow the start error at the step edge (393.8 ps at 20 ps and
  398.0 ps at 25 ps at tt) and moved by 1 to 4%, the correction by 1.4%.

## Same deck at both limits

The ten-cycle decks of the tt runs at 20 ps (commit 916587e) and 25 ps (commit 534d5f7), each from its own chain,
rerun side by side with `rusage all` at the same load:

| Limit | Time points (rejected) | Newton iterations | CPU, s |
|---|---|---|---|
| 20 ps | 10291 (0) | 48621 | 269.0 |
| 25 ps | 8261 (3) | 41098 | 222.8 |

Each point takes about 5 iterations at either limit, and device evaluation is 76% of the time, so the deck costs
17% less.

## Figures at tt

`signoff sim signoff/clockgen.toml cycles --corner tt`, extracted ring, other blocks schematic, loop core and tile
path apart in both:

| Figure | 20 ps (916587e) | 25 ps (534d5f7) |
|---|---|---|
| lock_voltage_v, kvco_mhz_per_v | 0.9131, 405.8 | 0.9145, 398.0 |
| settled_mhz, start_mhz | 800.309, 800.279 | 800.27, 800.21 |
| count_error | 0 | 0 |
| locked_error_ps | 9.78 | 6.08 |
| ref_spur_dbc | -57.19 | -58.21 |
| correction_mv | 7.87 | 7.76 |
| power_mw | 8.437 | 8.446 |
| margin_deg | 47.11 | 47.54 |
| model_error_pct | 12.28 | 11.55 |

Kvco moved by 1.9%. The refine chord's two points, 30 mV apart, differ by 12 MHz, so a 0.03% drift of the ring
between them moves Kvco by 2%, and the refine readings moved by 0.05 and 0.08% between the two limits. margin_deg
follows Kvco and keeps 2.5 degrees to its limit.
