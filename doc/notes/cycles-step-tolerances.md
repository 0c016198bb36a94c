# Ten-cycle deck: step and tolerances

The ten-cycle deck (whole clock generator, extracted ring, 203 ns) is about two thirds of the ten-cycle bench's
CPU time, so we tried to shorten it through the transient's step and tolerances. Each variant below reran the
same deck, the ten-cycle deck of the run of commit 5241676 at tt, by hand with `rusage all`, at a machine load of
about 20. None of them is used.

| Variant | CPU, s | Timepoints (rejected) | Newton iterations | ref_spur_dbc | locked_error_ps | correction_mv | power_mw |
|---|---|---|---|---|---|---|---|
| as run: `tran 5p ... 0 20p` | 641 | 10618 (219) | 52277 | -48.21 | 41.5 | 8.065 | 8.592 |
| largest step 50 ps | 531 | 7804 (1936) | 41966 | -55.69 | 51.0 | 8.418 | 8.624 |
| largest step 50 ps, reltol 2e-3 | 380 | 4918 (403) | 29151 | -36.57 | 205.0 | 8.520 | 8.655 |
| abstol 1e-10, vntol 1e-5 | 668 | 10618 (218) | 51257 | -48.20 | 41.5 | 8.091 | 8.592 |

- The largest step binds almost everywhere: 10618 points over 203 ns is 19.1 ps on average against the 20 ps
  limit. With 50 ps the ring's frequency error in the trap method grows, the locked phase walks the other way
  (+51 ps against -41 ps) and the spur moves by 7.5 dB, so the spur figure is not step-independent above 20 ps.
- A looser reltol lets the ring run about 0.2% slow, the locked error reaches 205 ps and the spur reads -36.6 dBc.
- Looser Newton tolerances change nothing: the iteration count falls by 2% and the figures by under 0.3%.
- Device bypass (`.option bypass=1`) was tried on the settled-ring deck alone: 49 s of CPU against 60 s, but the
  ring ran at 802.60 MHz against 800.99 MHz, so it was not tried on the ten-cycle deck.

The step and tolerances stay as they were. Below 20 ps the figures were not checked for convergence, which would
take a run of about twice the CPU.
