# Benches simulate their own decks again

The shared-deck cache in build/decks is gone. It ran a deck once for every bench whose deck text and included
files matched, and copied the outputs into the other benches' folders. Nothing cleared it, and the kit's files and
the simulator's version were not in its key, so a second sign-off in the same checkout simulated none of those decks
again and a kit or simulator update would have reused old outputs. Now spice.run writes the deck in the bench's own
run folder and runs ngspice there, and the bench reads only what that run wrote.

- The ring sweep that the tuning, reach and divider benches shared is one deck of the tuning bench, which now prints
  the reach, pushing and divider rows too (note "Tuning bench: one ring sweep for the tuning, reach and divider
  rows").
- The filter bench took its decks from the ten-cycle bench, and the loop bench its block decks from the model bench,
  through the same cache. Both now simulate those decks in their own folders.
- The deck slots stay. They cap how many decks run at once and pass no result (note "Deck slots: the dearest waiting
  deck first").

## Two runs in the same checkout

`CLOCKGEN_DECKS=2 signoff sim signoff/clockgen.toml tuning --corner tt`, run twice in one checkout
with the deck slots in a folder shared with other checkouts.

| Deck | Run 1, log written | Run 2, log written | Data rows, both runs |
|---|---|---|---|
| vpre | 01:20:42 | 01:42:56 | 210 |
| ring_sweep | 01:26:52 | 01:46:40 | 39927 |
| reach_-40C_1.89V | 01:30:50 | 01:48:00 | 12363 |
| reach_+105C_1.71V | 01:33:50 | 01:49:08 | 12363 |
| divider_15 | 01:35:07 | 01:50:15 | 19304 |
| divider_13 | 01:38:44 | 01:52:13 | 16853 |
| divider_9 | 01:39:01 | 01:52:27 | 11947 |
| pushing_1.71V | 01:39:19 | 01:52:36 | 3929 |
| pushing_1.89V | 01:39:29 | 01:52:47 | 3929 |

Run 1 started at 01:19 and run 2 at 01:42:51 (UTC), both on commit e2bbc47. Every deck of the bench was simulated
in both runs, and both printed the same figures to the last digit. Run 1 took 19.4 CPU-minutes under a load of
about 15 and run 2 15.9 under a load of 5 to 9.

After the runs, build/ held outside the benches' run folders only the ring's layout products (build/gds,
build/extracted, build/netlist, build/signoff/ring.extract.ring) and, in each sim folder of signoff, the cell
netlists, the start-up file and the report tables that signoff writes for that run. The slots folder,
named by CLOCKGEN_SLOTS outside the checkout in these runs, holds only lock files and the waiting decks' tickets.
