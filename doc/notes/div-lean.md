# Divider: lean counter preset in reset

The divider is a 2/3 prescaler followed by a 3-bit down counter, with 246 transistors against the 600 of the
version it replaces. The controller now changes n only with div_rst_b low, so the counter reads n directly and
nothing re-times it. The clock input stage, the prescaler and the reset synchroniser are the ones of the old
divider, so the phase buffer sees the same load and the start after release is unchanged.

## Operation

- The prescaler (two TSPC flops p1 and p2) divides pdiv by 2, or by 3 when mc is high at the clock rise that
  leaves state p1 p2 = 01. p1 is the count clock.
- The counter loads k = n3 n2 n1 at its terminal count and counts down through 0 and 7 to 5, the terminal
  count. It spends k + 4 prescaler cycles in a period.
- The swallow request w is registered from state 7 and ANDed with n0, so the prescaler divides by 3 in state 6
  when n0 is set. The period is 2(k + 4) + n0 = 8 + n clocks.
- f is registered from state 6, so it rises on the count clock that enters state 5 and stays high for two
  clocks. fb is taken from the flop's complement through three inverters, which brings the delay from clk
  close to the old divider's.

The count flops are static master-slave flops that share one set of phases. Loading from the port each period is
safe only because n does not move while the divider runs. A change of n with rst_b high could load a mix of old
and new bits for one period, and the next period would be right again.

| State | Next | Prescaler | Output |
|---|---|---|---|
| k (0 to 4) | k - 1, or 7 from 0 | /2 | |
| 7 | 6 | /2 | w set at the next count clock if n0 |
| 6 | 5 | /3 if n0 | f set at the next count clock |
| 5 | k | /2 | f high |

## Reset

rst_b low holds fb low, because rst keeps the input of the f flop low and rb opens every count flop at once.
With the flops open the gates force state 5. run follows the later of rst and its copy rsn, which the
synchroniser samples on a clock rise, so the forcing ends only after the flops have closed on state 5. The
first count clock after release then loads k from n as set in reset. The prescaler reaches its rest state on
clock rises alone, so rst_b must stay low for at least three clock rises with the clock running, as before.

The first fb edge comes from the N-th clock rise after the rising edge of rst_b, with the old divider and the
new one. A release shortly before a clock rise can miss that rise in the synchroniser and add one cycle. At tt
the old divider missed a rise 74 ps after the release, and the new one caught a rise 62 ps after it and missed
one 14 ps after it.

| Divider alone at tt, N = 16, 800 MHz (schematic) | Old (5241676) | New (59be61b) |
|---|---|---|
| Transistors | 600 | 246 |
| Clock rises from the release to the first fb edge | 16 | 16 |
| Delay from the clk rise to fb | 733 ps | 714 ps |
| Supply power | 321 uW | 239 uW |

The deck is the divider delay deck of the loop model (clock through two inverters with 50 ps edges, release at
20.3 ns, 10 fF and a standard input stage on fb), with the divider on a supply of its own. The power is averaged between fb rising edges.
The new divider gave 16 clock rises at ss_hot and ff_cold too, with delays of 961 ps and 559 ps. With the
release at 1.05 ns and the clock running from time zero, as in the start of the ten-cycle run, both dividers
gave 16 clock rises at tt, for two clock phases, and the new one's first fb edge came 19 ps earlier.

## Bench results

The divider bench now starts each deck at another ratio (N = 14 for 9, 16 for 13 and 8 for 15), changes n
after two clock cycles and releases rst_b four and a half cycles later. Between them the changes move every bit
of n, so a divider that kept its old ratio or missed a bit would miscount.

The phase buffer pair that drives the divider now takes complementary sine waves instead of square waves. The
edges at clk stayed at 42 to 44 ps (10 to 90%) at tt. A sine source sets no breakpoints, so a deck takes about
50 steps a clock cycle where square waves needed about 130. The fastest ring rate now comes from a sweep of
band 7 at vdd alone, 170 ns of ring, and no longer from the whole ring sweep and the vpre deck. At tt it gave
1061 MHz, against 1059 MHz from the whole sweep.

| Run (schematic, 59be61b) | fastest_mhz | test_mhz | count_errors | CPU-minutes |
|---|---|---|---|---|
| divider, tt | 1061 | 1273 | 0 | 3.8 |
| divider, ss_hot | 842.5 | 1011 | 0 | 2.7 |
| divider, ff_cold | 1239 | 1487 | 0 | 3.1 |

| Run (schematic, 59be61b) | fb_edges | count_error | CPU-minutes |
|---|---|---|---|
| sweepcount, tt | 5 | 0 | 3.6 |
| sweepcount, ss_hot | 4 | 0 | 3.0 |
| sweepcount, ff_cold | 7 | 0 | 4.4 |

The sweep count bench gave the same figures as with the old divider. At tt it took 4.8 CPU-minutes with the old
divider (5241676). The CPU-minutes are user and system time of `signoff sim` with two decks at a time, on a
shared machine.

The N = 13 deck of the divider bench at tt and 1273 MHz took 178 CPU-seconds with the old divider and square
waves (5241676), and 36 with the new divider and sine waves (59be61b).

A deck of the same form at N = 9 without the change of n, the shortest period with a swallow in every period,
counted right at 2.4 GHz at tt, 1.8 GHz at ss_hot and 2.7 GHz at ff_cold (schematic, 59be61b), about 1.8 times
each corner's test rate.
