# Switch box reset bench: flop start state set on names that do not exist

- The first whole-configuration run with a probe on the first flop's q stopped at every corner with "no such vector xswbox.xe0.q".
- Cause: q, qb and mb are ports of swbox_dff, so in the flattened netlist they carry the names of the switch box's own nets (e0, eb0, mb0 for xe0). The bench's .ic lines on xswbox.xe0.q, .qb and .mb had matched nothing and were dropped without an error, so only each flop's internal master node had been started high or low.
- Fix: the bench reads each flop's q, qb and mb nets from its instance line and sets those, and prints the first flop's q at the first time point (1.8 V in the run started high, 0 V in the run started low, swreset at tt).
