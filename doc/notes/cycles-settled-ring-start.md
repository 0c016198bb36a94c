# Ten-cycle bench: settled ring run on from the refine deck

The lock point's refine deck finds the lock voltage from two points 15 mV either side of the secant estimate, and
the settled-ring deck then runs the ring at that voltage to hand its state to the start deck. Both started the ring
cold and opened their windows 150 ns after en.

## Failure

In the run of commit 5241676 at tt the settled ring measured 800.99 MHz at the lock voltage that refine had put at
800.00 MHz. Read in 4 ns steps, the cold settled deck was still drifting down, from 802.3 MHz at 100 ns to about
800.8 MHz at 160 ns, while the refine deck's windows at 160 to 202 ns were flat within 0.05%. The loop then started
0.12% fast, its phase walked to -41.5 ps in the six locked cycles, and the spur and ripple figures were those of a
loop pulling in from that offset.

## Fix

- The refine deck snapshots every node at the end of its upper point, and the settled ring runs on from that state
  with en high from the start: 20 ns after the 17 mV step to the lock voltage, then the 16 ns window. The deck is
  36 ns instead of 166 ns. After a 30 mV step the refine deck's ring was within 0.05% of its new frequency in 8 ns.
- In the run of commit afd6c94 at tt the settled ring measured 800.31 MHz, the start deck 800.26 MHz, and the
  locked error stayed within 12.0 ps (extracted ring, other blocks schematic).
- The ring's phase at the hand-over sets where the first fb edge falls, and with the new state it fell 1.65 ns
  before N / f of the release, only 0.85 ns after the old hand-over. The start deck now measures its first fb edge
  (`meas ... when`) and takes the hand-over snapshot 2.5 ns before it, and the bench checks the snapshot's time.

## Tried and dropped

The refine deck was also run on from the band sweep's last state (band 7 at vpre + 0.2 V), with its first window
30 ns after the change. The ring's frequency then wandered between 796.2 and 798.2 MHz inside a window, and Kvco read
382.6 MHz/V against 405.8 MHz/V from the cold start, so the refine deck starts cold again.
