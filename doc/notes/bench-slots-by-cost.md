# Deck slots: the dearest waiting deck first

Every deck still takes one of the slots in the slots folder (build/slots, or the folder that CLOCKGEN_SLOTS names)
before ngspice starts, and a deck that holds the divider, the switch box or the whole clock generator also takes one
of the fewer heavy slots. The slots pass no result. They only cap how many decks run at once.

## Order of the waiting decks

- A waiting deck holds a ticket in the queue folder beside the slots, locked with flock for as long as it waits.
  The ticket's name holds its kind (deck or heavy), its expected cost and its arrival time, and nothing else.
- The expected cost is the transient's length in ns times the deck's transistors, counted through every project
  subcircuit it includes (the kit's files are not read). A caller can give a cost instead, as the quadrature and
  spacing sessions do for their runs of several transients in one ngspice process.
- A deck takes a slot only when more slots are free than live tickets of its kind rank above it (higher cost, or
  the same cost and earlier). So the dearest waiting deck gets the next free slot, and the others fill any further
  free slots in their order.
- A ticket is locked before it gets its name, so a named ticket that can be locked belongs to a process that has
  died. The first deck that meets it removes it. A waiting deck looks at the queue every 0.5 s, as before, and stops
  counting once it has met as many tickets ahead as there are slots.
- A heavy deck takes its heavy slot first and then a deck slot, so it never holds a deck slot while it waits for
  memory. No deck waits for anything while it holds a slot, so the slots can't deadlock.

Benches of other checkouts that share the folder and take slots without a ticket still take free slots at once.

## Order in which signoff starts the benches

`signoff help spec` says nothing of the order. The sign-off's spec check (signoff/checks/spec.py, read, not changed)
collects the runs from the [[spec]] rows in their order, the locked file's rows first and then ours, each row's
corners and samples in turn, and starts them in that order on as many threads as cores. The order of the [[bench]]
entries does not count, so they were left as they were. The tuning bench's own rows share the runs of range_low,
the first locked row, so its drift, pushing and divider decks start with the first runs of a sign-off.

## Tests

tests/test_spice.py covers the rank in both orders of cost, equal costs by arrival, the two kinds kept apart, a dead
or garbled ticket, two threads waiting for one slot (the dearer one gets it), a heavy deck that waits for its heavy
slot without a deck slot, and the cost of a small deck with an included file and a kit file left out.
