# CI: memory filled by decks run side by side

- The first clean-clone run after the switch bench went to six decks side by side had 25 ngspice processes at once
  and 21 of the machine's 23 GB in use 17 minutes in, with the ten-cycle decks still to start. It was stopped before
  anything was killed.
- A deck keeps about 1 MB of device data for every transistor, so a deck holding the switch box or the divider takes
  1 to 1.6 GB and one of the whole clock generator about 2 GB, while a ring sweep takes 0.3 GB. Benches each run their
  decks side by side without knowing what the other benches run.
- Every deck now takes a slot in build/slots before ngspice starts: two more decks than cores, and one heavy deck
  (switch box, divider or whole clock generator) for each 2.5 GB of memory. The quadrature bench's open sessions
  take slots too. On this machine that is 10 decks and 9 heavy decks at once.
