# Ring layout: run and run_b shorted at the start control

- The first LVS of the whole ring found one net where the schematic has run and run_b. The tracks of the start control were carried west to the first stage's control risers with a via1 at their ends, and the met2 pad of the run_b track's via touched the hold_b riser on its way up to the run track.
- Fix: the two tracks are carried west on met1 alone, and each riser has its own via on the track it lands on.
