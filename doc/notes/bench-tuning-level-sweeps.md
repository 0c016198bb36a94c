# Tuning bench: level sweeps on four phases

The tuning bench's ring decks now set vtune once for each level and step the band at that level, in serpentine
order, as the model's table decks do. Every reading is the mean over whole periods of p0, p90, p180 and p270 in its
window. The bench runs these decks at each corner:

| Deck | Settings | Simulated at tt, ns, before | After |
|---|---|---|---|
| ring_sweep | every band at 0.45 V, 0.85 V, vpre and 1.25 V, then band 7 at vdd | 795 | 517 |
| reach at each drift end | the served window ends, all tops at 1.25 V, then all bottoms at 0.45 V | 244 each | 160 each |
| pushing at 1.71 V and 1.89 V | the band that serves 800 MHz at 0.85 V | 78 each | 48 each |
| divider at N = 9, 13 and 15 | eight fb periods at each N, now at a 20 ps step | 71, 100, 114 | 71, 100, 114 |

The bench prints the same figures, judged by the same rows. The pushing decks no longer read their band at 0.45 V
and 1.25 V, so pushing_0v45_pct and pushing_1v25_pct (4.8% and 5.9% at tt before), which no row judges, are gone.

## What the old decks read

The old sweep stepped vtune at every setting (0.45 V, vpre, 0.85 V, 1.25 V, then 0.45 V in the next band) and read
each setting 6 ns after its step. A vtune step kicks the ring's bias line, and the ring rings and creeps for about
55 ns after it, so the old readings sat inside that transient. A run of the loaded ring at tt that held each
setting for 20 to 60 ns (bands 0 to 7 at 0.45 V, band 7 at vpre, 0.85 V and 1.25 V, bands 6 to 0 at 1.25 V,
extracted ring, commit 6658399) gave the settled frequencies below, read over the last 8 ns of each hold.

| Setting, tt | Settled, MHz | Old sweep | New sweep |
|---|---|---|---|
| band 0 at 0.45 V | 259.1 | -0.13% | -0.13% |
| band 1 at 0.45 V | 297.8 | +0.97% | -0.07% |
| band 6 at 0.45 V | 598.0 | -1.14% | -0.01% |
| band 7 at 0.45 V | 687.4 | -1.26% | -0.07% |
| band 7 at vpre | 876.9 | +1.21% | +0.15% |
| band 7 at 0.85 V | 884.5 | +0.09% | -0.39% |
| band 1 at 1.25 V | 464.2 | -0.49% | -0.04% |
| band 7 at 1.25 V | 1037.9 | +0.06% | -0.30% |

Over the 18 settings of that run the old sweep was off by up to 1.26%, and the new one by up to 0.39%, where the
largest errors fall on the first reading after a step: band 7 at 0.85 V, a band centre that no row judges, and
band 7 at 1.25 V, read low. At ss_hot, band 7 held at vpre (0.750 V) for 90 ns settled at 743.8 MHz. The new sweep
reads 743.8 MHz, and the old one read about 754 MHz (worked back from its reach margin). At ff_cold, band 7 after
the step to vdd settled at 1237.9 MHz. The old window, 6 to 20 ns after the step, read it 0.70% high (1244 MHz),
and the new one, 55 ns after the step, reads 1239 MHz.

## Cuts

- Level sweeps. A band change at a fixed vtune was settled within 0.1% after 2 to 5 ns, so each band waits 5 ns
  after its change. A vtune step waits 30 ns, a step of 0.1 V or less 15 ns, and the running start 45 ns. Band 7
  at vdd waits 55 ns, because the divider's test rate follows from it.
- Order of the levels. The first reading after a step up can still be 0.3 to 0.5% low (0.53% for band 7 at vpre at
  ss_hot), and one after a step down reads high. The ring sweep runs 0.45 V from band 0 up, then 0.85 V, then vpre
  after a step of 0.1 V or less from 0.85 V, so that the calibration counts at vpre all come after the creep has
  died away, then 1.25 V from band 7 down, whose first reading is the top of band 7, which a low reading only
  understates. The drift decks read the tops first, after the start, and the bottoms after the step down, so the
  creep reads the tops low and the bottoms high, which understates a reach.
- Windows of the ring sweep. Each window holds 1.25 periods of the extracted ring's floor (150 MHz for band 0,
  1.2 times higher a band) and at least 5.6 ns. Four phases a quarter period apart give at least one whole period
  at the floor. The floor sets the windows of bands 0 to 2, and at ss_hot the ring ran 1.40 to 1.50 times above it
  there at 0.45 V. Bands 3 to 7 take 5.6 ns, at least 1.9 periods at ss_hot.
- Windows of the drift and pushing decks. They follow the bench's own reading of the same setting at the corner:
  1.25 periods of 0.6 times that frequency, which leaves room for the ring to run 40% slower. The window ends moved
  by 8 to 34% between the drift ends. Each window then holds about two periods of each phase.
- Pushing decks. The row needs the band that serves 800 MHz at 0.85 V at the two supplies. The deck reads that
  setting alone, 45 ns after the start at each supply, so the start's creep cancels in the ratio.
- Divider decks. The step is 20 ps, two steps or more on each clk edge of about 45 ps, where it was a fiftieth of
  the test clock's period (15.7 ps at tt, 13.4 ps at ff_cold, 19.8 ps at ss_hot). At N = 15 and tt the fb edges came
  1 to 4 ps later than at 15.7 ps, on a clk-to-fb delay of 712 ps, and every count was the same. The bench prints
  the clk edge (44 to 55 ps) and fails when it is shorter than 1.5 steps. The decks still count eight fb periods at
  each N.

## Resolution against the rows

Whole periods of a noiseless run leave the settling as the only error of a reading: at most 0.4%, and 0.15% for the
calibration counts at vpre. Against the rows:

- range_low, at most 400 MHz, reads 226 to 287 MHz.
- range_high, at least 800 MHz, reads 833.5 MHz at ss_hot, 4.2% above the limit. Band 7 at 1.25 V is the first
  reading after its step, and reads up to 0.3% low, on the safe side.
- band_overlap, at least 5%, reads 12.88% and more. An error of 0.3% in each of its two readings moves it by about
  0.6 points.
- reach_targets. The bands are accepted 10% either side of each target, and a reading 0.15% off moves a band's
  distance from a target by 0.15 points.
- reach_margin and supply_pushing stay on the pending list. A reach margin moves by up to 0.5 points, and the
  creep after each step reads the drift tops low and the drift bottoms high, which only understates a reach. Both
  pushing decks start alike, so the creep cancels in the pushing figure to within 0.1 point.
- divider_rate. The test clock is 1.2 times the fastest rate read within 0.1% of its settled value.

## Figures

Figures of `signoff sim signoff/clockgen.toml tuning --corner C`, extracted ring, other blocks schematic. Before: the
run of commit 6658399 at tt, and the clean-clone run of commit a44894e at ss_hot and ff_cold (README), with
fastest_mhz from the note on the shared ring sweeps. After: commit 5b9cbb0 (tt on commit 1f23105, whose tuning
bench is the same).

| Figure | tt before | tt | ss_hot before | ss_hot | ff_cold before | ff_cold |
|---|---|---|---|---|---|---|
| band0_centre_mhz | 339.3 | 339.6 | | 277.5 | | 409.5 |
| band1_centre_mhz | 389.4 | 389.5 | | 320.3 | | 466.7 |
| band2_centre_mhz | 446.8 | 446.9 | | 370.2 | | 531.2 |
| band3_centre_mhz | 512.9 | 513.1 | | 428.7 | | 604.1 |
| band4_centre_mhz | 588.8 | 588.5 | | 496.8 | | 685.4 |
| band5_centre_mhz | 675.6 | 674.5 | | 575.9 | | 776.1 |
| band6_centre_mhz | 774.1 | 771.8 | | 667.0 | | 875.4 |
| band7_centre_mhz | 885.3 | 881.1 | | 770.6 | | 984.7 |
| f_low_mhz (range_low) | 258.8 | 258.8 | 225.9 | 225.8 | 286.9 | 286.9 |
| f_high_mhz (range_high) | 1039 | 1035 | 834.6 | 833.5 | 1211 | 1204 |
| overlap_pct (band_overlap) | 34.05 | 32.6 | 12.87 | 12.88 | 52.88 | 52.17 |
| unserved_targets (reach_targets) | 0 | 0 | 0 | 0 | 0 | 0 |
| reach_margin_pct, worst (reach_margin) | -4.57 | -3.67 | -2.32 | -1.12 | -6.41 | -5.88 |
| pushing_0v85_pct (supply_pushing) | 3.39 | 3.30 | 4.34 | 4.05 | 3.92 | 3.85 |
| fastest_mhz | 1059 | 1059 | 840.8 | 841.2 | 1244 | 1239 |
| test_mhz | 1270 | 1271 | | 1009 | | 1486 |
| count_errors (divider_rate) | 0 | 0 | 0 | 0 | 0 | 0 |

- The worst overlap at tt came down from 34.05 to 32.6% because the old sweep read band 1 at 0.45 V 1% high.
- The worst reach margin rose by 0.5 to 1.2 points at every corner (band 6 up at tt, band 7 up at ss_hot, band 4
  up at ff_cold), because the old sweep read the vpre counts 0.5 to 1.4% high inside the ringing, and a higher count
  asks a band to reach further. The row is still missed at every corner.
- At tt, band 7 now counts 878.2 MHz at vpre, 9.8% from 800 MHz, where the old sweep read 887.5 MHz (10.9%), so band
  7 serves 800 MHz and its down margin (2.94%) is printed too.
- range_high at ff_cold came down by 0.6% and fastest_mhz by 0.4%, both from the settling (see above).
- supply_pushing at ss_hot came down from 4.34 to 4.05%. The old decks read 0.85 V 6 ns after a step from 0.45 V
  at each supply, the new ones 45 ns after the start.

## CPU

CPU is user plus system time of the `signoff sim` command under /usr/bin/time, with CLOCKGEN_DECKS=2 and the deck
slots shared with the other checkouts on the 8-core machine. The load differed between the runs, and the same deck
took up to 1.4 times longer at a load of 12 than at 4, so the solver's steps (rows of each deck's table, one a
step) are given too. The steps before at ss_hot and ff_cold are those of the old decks planned from the new runs'
readings. The CPU before at ss_hot and ff_cold is that of the note on the one tuning bench, with the old divider.

| Corner | Steps before | Steps after | CPU before, min | CPU after, min | Load after |
|---|---|---|---|---|---|
| tt | 90,676 | 61,299 | 10.1 (load 2 to 5) | 7.9 | 8 to 12 |
| ss_hot | 75,840 | 57,339 | 11.9 | 7.5 | 10 to 12 |
| ff_cold | 82,392 | 51,554 | 14.7 | 7.4 | 10 to 11 |

Run side by side at a load of 12, the ring sweep deck of tt took 296.7 CPU-seconds before (39,927 steps) and 202.8
after (26,043 steps), 32% less. The divider decks at ss_hot took as many steps as before, since the test clock's
fiftieth there was already 19.8 ps.
