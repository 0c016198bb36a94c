# osc bench: the ring measured while its tuning current still settled

- The first osc deck took ten periods of p0 from 100 ns, 50 ns after en, as the tuning bench's note on the start transient allowed for the first ring. On the ring re-sized for its drawn wiring it gave 996.8 MHz at tt, while the tuning bench's window at band 7 and 1.25 V gave 973.5 MHz on the same extracted ring.
- A run of the same deck to 420 ns (tt, extracted) gave 981.5 MHz for ten periods from 400 ns, so the ring still ran 1.6% fast at 100 ns. The tuning mirror's output pfet is now 960 um wide, and its gate load slows the settling of td.
- Fix: the osc deck takes its ten periods from 400 ns. A run takes about three times as long (13 minutes at tt on a loaded machine).
- Cause, found later: a probe run of the osc deck at tt (extracted ring, commit b776758) read td, the rail and the
  bias line ib_ring from 40 to 400 ns. When en rises the rail falls from 1.80 to 1.59 V, and the kick through the
  wide mirror pulls td down by 22 mV and ib_ring by 46 mV. ib_ring recovers over about 150 ns. The ten-period time
  was 8.906, 9.319, 9.451, 9.464, 9.464 and 9.463 ns from 60, 100, 150, 200, 300 and 400 ns.
- Second fix: the osc deck takes its ten periods from 200 ns and stops at 220 ns, which halves its run.
- Third change: the quiet 50 ns before en only cost time steps at the 20 ps limit, so en now rises at 1 ns and the
  ten periods are taken from 151 ns, still 150 ns after en. At tt (extracted ring, commit after 708ebca) the deck
  read 1038.9 MHz, as before, in 4.0 CPU-minutes.
