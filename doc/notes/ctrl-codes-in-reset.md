# Controller: sel and div changed at the instant of a reset

- Seen in the logic bench, scenario resets, at tt on the loop model. A reset in the middle of a relock cleared div from the safe /2 to /1 at the same instant as en and sw_rst_b fell, with the tile clock still running. The rule check flagged a ratio lowered without lock.
- Cause: sel and div were reset asynchronously with the rest of the sequencer. The switch box closes its output on its next low phase and forces it low only after a delay, so for that time it could still take a code that changed under it, two bits at once when sel was not 00.
- Fix: sel and div are cleared by the same late reset as ring_en, two to three ref cycles after rst_b falls, when en has closed the output and the switch box's own reset has acted. They now change only through the step engine outside reset.
- Run: benches/logic.py --only resets, loop model at tt.
