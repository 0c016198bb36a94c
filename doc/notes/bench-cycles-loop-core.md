# Ten-cycle bench: ten cycles on the loop core, tile-clock path in a deck of its own

The ten-cycle deck held the whole clock generator, 1398 transistors, of which the switch box and tile buffer are
about 720. Neither is in the loop. They load the four tile phases through the switch box's standard input stages
and draw from the supply, and the deck's supply is ideal, so they reach the loop only through that load. The ten
cycles now run on the loop core, 692 transistors, the same circuit as the start deck:

- The four tile phases are loaded by the switch box's input stages with their wiring (bench_stage), as in the start
  deck and the quadrature bench. These load cells draw from a supply of their own (vdd_load), so i(vdd) is the
  core's supply current. pdiv drives the divider itself.
- The ten cycles start from every node of the start deck's snapshot under the same names, so the switch box's
  operating point is no longer solved for the hand-over and the deck's own operating point needs no new solution.
- The switch box at /1 and the tile buffer into 100 fF run in a deck of their own on the settled ring at the lock
  voltage (vtune from a source through 10 kohm, as in the ring sweeps), started from the settled ring's nodes and
  from their own operating point with the phases held there. pdiv is loaded by the divider's input stage. The
  switch box and tile buffer draw from vdd_tile.
- power_mw is the core's power over ref edges 1 to 10 of the ten cycles (core_power_mw) plus the tile-clock path's
  power over four whole tile-clock periods (tile_power_mw). tclk_mhz comes from the same four periods.

## Tile-clock path deck

From its operating point the switch box gives a first tile-clock edge after 4 ns, two long periods, and one
quarter-period step of its phase select at about 13 ns, and runs regularly from 14.3 ns on (tt and ff_cold alike).
The window opens at the first rising edge after 20 ns, and the bench fails if any of its periods lies more than 1%
from their mean. The post-divider's counter repeats every four periods, and both ends of the window are
interpolated, so four periods give the same power as eight or sixteen within 0.03% (1.2458 +/- 0.0003 mW at tt).
Averaging over the samples inside the window without interpolating the ends read 1.21 to 1.24 mW over four
periods, because the supply current peaks at the clock edges. The core's power now uses the same interpolation
(supply_power), a change of under 0.1% over its 180 ns.

## Check against the whole block

Both runs at tt from the same lock point, settled ring and start deck (commits 6658399 and 916587e, extracted ring,
other blocks schematic, 20 ps step limit in both):

| Figure | Whole clock generator | Loop core, tile path apart |
|---|---|---|
| count_error | 0 | 0 |
| phase error at ref edges 0 to 7 (ps) | -1.8 to -9.0 | -2.5 to -9.8 |
| start_phase_error_ps, edges 9 and 10 (ps) | 392.1, 267.3, 132.4 | 393.8, 267.8, 133.3 |
| locked_error_ps | 8.97 | 9.78 |
| ref_spur_dbc | -57.94 | -57.19 |
| ripple_spur_dbc | -58.11 | -56.67 |
| correction_mv | 7.83 | 7.87 |
| power_mw | 8.438 | 8.437 (7.191 + 1.246) |
| tclk_mhz | 801.2 | 800.2 |
| model_error_pct | 12.41 | 12.28 |

The phase errors agree within 1.7 ps and the power within 0.01%. The spur moved by 0.75 dB, less than it moves
between runs of the same deck whose lock point lands 0.01% apart, and it stays 22 dB inside the limit. tclk_mhz read
801.2 before because its window began while the switch box was still stepping its phase select.

## CPU

Ten-cycle deck at tt: 476.8 s of CPU before and 223.5 s after (load 5 to 7 and 9 to 14), 10407 and 10291 time
points. The tile-clock path's decks took 6.2 s (operating point) and 54.6 s (eight periods, 31.9 ns) in that run.
The bench took 11.9 CPU-minutes at tt before and 8.7 after.
