# Ten-cycle bench: hold release moved the ring for 20 ns

- With the ring started settled, the start deck (loop core, tt, band 6, lock voltage 0.8978 V) still ran 0.3% slow
  between 5 ns and the first fb edge, and the first fb edge came 60 ps later than without the kick.
- Cause: hold was high for the operating point, to clear the PFD, and fell in the first 100 ps. Its release puts
  about 5 fC on vcp (vcp fell 14 mV within 100 ps), which then spreads into C1 with R1 C2. vtune dipped 9 mV at 2 to
  5 ns and was still 3.3 mV low at 20 ns, and about 0.8 mV stays on C1.
- Fix: hold stays low in the loop decks, and both PFD flops start cleared by .ic on their y nodes. The start deck
  then ran at 800.09 MHz against 800.09 MHz in the settled ring run, and fb came within 3 ps of where it predicted.
- The same kick comes with every release of hold in the product. Against the start errors of a relock it is small
  (5 fC is the charge of a 140 ps error at pump code 2), so it is only noted here.
