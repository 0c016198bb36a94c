# Switch box: one clock pair per domain

The switch box's 23 flops each carried their own two clock inverters (92 transistors). The flops of one clock
domain now share one complement and true pair, so the flop itself is 20 transistors. The domains are the four
phases (one enable flop each), the rise of the selected clock c (the two counter flops, the step flop and the wrap
flop) and its fall (the ten synchroniser flops, the two state flops and the three ratio flops).

| Domain | Pair | Sizes, nfet/pfet (um) | Load |
|---|---|---|---|
| phase p0 to p270 | k0b, k0 to k3b, k3 | 0.42/0.84, 0.42/0.84 | one flop, as before |
| rise of c | rise_ckb, rise_ck | 1.26/2.52, 1.26/2.52 | four flops, fan-out 3 and 2 |
| fall of c | cn, fall_ckb, fall_ck | 0.84/1.68, 3.36/6.72, 3.36/6.72 | fifteen flops, fan-out 4 and 3 |

Each pair is as many inverters from its source as the former own inverters were (one and two from c on the rise,
two and three on the fall), so the clocking of the flops against their data stays as it was. The true inverters
are sized up to keep the pair's skew short, because a flop fed from its own domain holds only while its master
closes before the data it samples changes.

## Clock arrival

A deck of the switch box alone, its phases driven at 800 MHz by bench_drive stages from pulse sources, at /1 with
en high, tt, measured the clock edges at every flop. The flops of one domain sit on one net, so within a domain
they are clocked together. Times are from the p0 edge that leads to the domain's active edge (the fall of p0 for the
phase and fall domains, the rise of p0 for the rise domain), 50% crossings, schematic switch box. Old is commit
5241676, new is commit c993da3.

| Net | Old, ps | New, ps |
|---|---|---|
| phase 0 complement, true | 80.3, 115.3 | 80.3, 115.4 |
| c, fall and rise | 259.4, 263.6 | 247.9, 250.0 |
| rise domain complement, true | 328.0, 370.3 | 321.6, 371.9 |
| fall domain complement, true | 451.4, 490.5 | 409.6, 468.1 |

The rise domain is clocked where it was. The fall domain samples 42 ps earlier at its complement and 22 ps earlier at
its true clock, because cn now drives one inverter instead of fifteen. The retiming paths that depend on these
arrivals, at 800 MHz and tt:

- Same domain (synchroniser chains, counter, state and ratio flops fed back through their own gates). The upstream
  flop's output changes 72 ps after the downstream master has fully closed (complement under 30% and true over 75%
  of vdd) in the fall domain, 78 ps before, and 131 ps in the rise domain, 136 ps before. The pair's skew is 58 and
  50 ps, against 39 and 42 ps for the former own inverters.
- Fall domain into the enable flops (state to decode). The state changes about 560 ps after the fall of the old
  phase, 20 ps earlier than before, and the enable flop has closed 120 ps after it.
- Rise into fall domain (step into the state, wrap into the ratio flops). Half a period plus 88 ps between the launch
  and the sample, less the 204 ps clock-to-output of the rise flop, leaves about 510 ps for the gates, 50 ps less than
  before.
- Fall into rise domain (state into the step decode). About 385 ps for the gates, 15 ps more than before.
- Ratio flops into the output gates. a1, a2 and a4 change about 565 ps after the fall of p0 and c rises again 310 ps
  later, so the /1, /2 and /4 gates see them only while c and the count are low, as before.

The /2 and /4 outputs are the counter flops' q0 and q1, whose rise comes through the slave's nfet, opened by the
true clock, and whose fall through its pfet, opened by the complement. With the rise pair's true side 8 ps later
than before against its complement, q0 rises later and its high phase is 10 ps shorter. In the same deck at /2 the
tile clock's high phase was 1186.1 ps of 2498.4 ps against 1196.7 of 2497.8 before, 0.4 points of the /2 period.

The phase steps, the interlock on the earlier phase's master node, the ratio load at the wrap, the enable path and
the delayed clear are unchanged, and so are the ports, the input stages on p0 to p270 and the clear of every flop.

## Size and power

| Switch box at tt | Old | New |
|---|---|---|
| transistors | 774 | 706 |
| power at /1, 800 MHz (mW) | 0.854 | 0.774 |

The power is the switch box's own supply averaged over 24 to 34 ns in the deck above, the tile buffer on the other
supply. It falls by only 9%, because most of the clock load is the flops' own transfer gates and keepers, which
every flop still has. The saving in the benches is the 68 transistors fewer in every deck that holds the switch box.
