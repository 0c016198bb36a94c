# Divider: late swallow request near two input periods

We saw N = 9 count 10 in a few periods of a clock chirp, near 2.0 GHz at tt and between 2.5 and 2.8 GHz at ff_cold, and count 9 again above those bands. N = 16 was clean over the whole chirp. The runs were the chirp bench with n = 1, from 1.0 to 3.2 GHz at tt and from 1.3 to 4.2 GHz at ff_cold.

- A fixed 2.4 GHz run at tt with the internal nodes saved showed the cause. The swallow request mc fell only about 10 ps before the prescaler's decision edge, two input clocks after the count clock that ends the swallow cycle. The first TSPC stage could not charge back in time and a second clock was swallowed.
- The request leaves the clock edge through the prescaler flop, the count-clock buffer, the phase gates, a flop and the request gates, about 0.8 ns at tt. Where that equals two input periods the request is marginal at a decision edge. Above that band it lands one decision later every time and the count is right again, which is why the chirp recovered.
- The first circuit decoded the request from the count, s and (count = 1). That decode could also pulse on the reload from 0 to 3, when the low count bit settles first, and the pulse reaches the prescaler under the same delay condition.

We now decode "next count = 1" from the counter's inputs, AND it with s and register it in its own flop. The request is a flop output with one gate less after it, so the pulse is gone and the band moves up, to about 2.3 GHz at tt. The band still sets the divider's maximum clock at each corner and is reported with the corner runs. A further gain would need a shorter count-clock path, for example a dedicated clock for this flop.

The chirp bench has to attribute each fb edge to the clock edge one clk-to-fb delay earlier. Counting clock edges between fb edges alone shows a false extra count wherever the delay crosses a whole number of periods.
