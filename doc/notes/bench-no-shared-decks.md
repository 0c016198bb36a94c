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
  through the same cache. Both now run their own.
- The deck slots stay. They cap how many decks run at once and pass no result (note "Deck slots: the dearest waiting
  deck first").

## Two runs in the same checkout

`CLOCKGEN_SLOTS=/work/slots CLOCKGEN_DECKS=2 signoff sim signoff/clockgen.toml tuning --corner tt`, run twice in
/work/wt/infra.
