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

## Compact core

- The ring sized for a compact core shorts its bias filters while stopped and has no mirror gate on a filtered
  node with its drain on the rail, so nothing moves before en and the start no longer kicks the bias line. en
  comes at 1 ns.
- A run of the deck to 600 ns at ss_hot, with en at 50 ns (schematic with 20 fF of estimated wiring on each ring
  node, ring of commit 80616df), read ten periods of 856.2, 857.2, 857.6, 858.2,
  858.5, 858.8, 859.0 and 859.3 MHz from 60, 80, 100, 150, 200, 300, 400 and 580 ns. ibf, nbf, td and ib_ring
  held within 0.1 mV from 60 ns on.
- The drift that remains is the bank's. The same run at band 0, with every unit switched in, read 272.32 MHz from
  60 ns on, within 0.001%. At band 7 every unit is off, and its bottom plate floats on its switch's junction and
  settles over about 0.5 us.
- Third fix: the deck takes its ten periods from 50 ns, 49 ns after en, and stops at 66 ns instead of 220 ns. It
  read 857.6 MHz at ss_hot on the same ring and estimate, 0.2% below the settled frequency, which is on the safe
  side of the row's lower limit. On the ring of commit 91bc655 with the same estimate it read 855.6 MHz at ss_hot
  and took 26 CPU-seconds.
- `signoff sim signoff/ring.toml osc --corner ss_hot` with this deck on the extraction of the ring as drawn before
  the compact core took 1.7 CPU-minutes (100.5 s) and read 837.3 MHz. That ring still kicks its bias line at the
  start and reads fast 49 ns after en, so the run stands for the deck's cost only, until the compact core is drawn.
