# Ring benches: one shared sweep a corner

The tuning, reach and divider benches each ran their own sweep of the loaded ring at the corner, 848 ns for tuning,
848 ns for reach and 171 ns for the divider's fastest rate. The tuning and reach sweeps differed only in their middle
point (0.85 V against vpre). All three now ask for one deck, ring_sweep, which reads every band at 0.45 V, vpre,
0.85 V and 1.25 V in that order and then band 7 at vdd for 14 ns. The shared-deck cache runs it once a corner.

## Cuts

- Shared sweep: vpre comes before 0.85 V, so the points that the rows use (0.45 and 1.25 V, and vpre for reach)
  follow the same steps as before. Only the band centres, which no row judges, now follow vpre instead of 0.45 V.
- Windows: the tuning, reach and divider sweeps take three periods at each band's floor instead of four, which still
  gives three edges at the floor. The model's tables keep four periods.
- Drift ends: each serving band is read only at the window end on the side it serves (the bottom for targets
  below, the top for targets above). At tt this drops bands 1 and 2 at 0.45 V, which no margin used.
- Divider: the reset lasts four clock cycles instead of six (the prescaler needs three rises). The first fb edge
  comes N + 1 cycles after the release, so each deck now stops three cycles after the ninth edge instead of half of
  N cycles later. Every deck still counts eight fb periods.
- Shared decks: the cells file that signoff writes names its bench in its first comment, so two benches never had
  the same key. Comments in an included file now stay out of the key.
- The quadrature bench was left as it was. Each sample's real-load deck (about 60 s at tt) is an operating point
  and 12.5 ns of the ring with the divider, switch box and tile buffer. Its first 6 ns are the drift after the
  operating-point start, and its window holds the four cycles that the figure is taken over.

## Times

CPU time (user and system) of `signoff sim signoff/clockgen.toml BENCH --corner C` under /usr/bin/time, with
CLOCKGEN_DECKS=1, on the 8-core machine shared with other simulations (load 5 to 8). The decks ran one at a time,
so a deck's wall time is close to its CPU time. The times before are estimates: each old deck's simulated time at
the CPU cost per ns that the same kind of deck took in these runs. The quadrature bench did not change, and its
time is the one measured at tt.

| Deck | Simulated before, ns | Simulated after, ns | CPU after, tt, s | CPU after, ff_cold, s |
|---|---|---|---|---|
| tuning, reach_own and fastest, now ring_sweep | 848 + 848 + 171 | 916 | 396 | 511 |
| drift end at -40 C and 1.89 V (tt only) | 489 | 365 | 222 | |
| drift end at 105 C and 1.71 V | 489 (542 at ff_cold) | 365 (444 at ff_cold) | 190 | 224 |
| pushing at 1.71 V and 1.89 V | 209 (217 at ff_cold) each | 199 (205) each | 114, 113 | 118, 120 |
| divider at N = 9, 13 and 15, tt | 72, 102, 117 | 69, 98, 112 | 232, 324, 358 | |
| divider at N = 9, 13 and 15, ff_cold | 62, 87, 100 | 59, 83, 95 | | 239, 303, 358 |
| quadrature, ten samples | | | 858 | not run |

| CPU, minutes | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| tuning and reach | 25.4 | 17.2 | 24.5 | 15.9 |
| divider | 17.1 | 15.2 | 17.3 | 15.0 |
| quadrature | 14.3 | 14.3 | not run | not run |
| tuning, reach and divider | 42.5 | 32.4 | 41.8 | 30.9 |
| all four | 56.8 | 46.7 | | |

The ring sweeps lost 36 to 39% of their CPU time and the divider 11 to 13%. Tuning, reach and divider together
lost 24% at tt and 26% at ff_cold, and with the quadrature bench the four lost 18% at tt. The rest of the time is
in decks whose length the rows set:

- The divider's decks count eight fb periods at 1.2 times the ring's fastest rate with 50 steps a clock cycle. The
  counted periods are 82 to 85% of each deck, and the first fb edge can't come sooner than N + 1 cycles after the
  release.
- Every ring sweep opens its first window 150 ns after en. That is 151 ns of the 199 ns of each pushing deck and
  of each drift deck's 365 ns.
- The quadrature sample's real-load deck is 12.5 ns of about 1650 transistors after an operating point of about
  17 s. The search on the light deck takes about 20 s a sample.

Wall times of the runs: at tt reach 17.4 min (with the shared sweep), tuning 6.7 min (waiting for it), divider
6.1 min with the sweep and N = 9 and 13 already in the cache (its first run, 20 min, passed the old 20-minute
time-out), quad 14.6 min for ten samples. At ff_cold reach 16.4 min, tuning 8.6 min, divider 20.5 min. The divider
now waits for the shared sweep before its decks, so its time-out went from 20 to 40 minutes.

## Figures

| Figure | CI run, tt | After, tt | CI run, ff_cold | After, ff_cold |
|---|---|---|---|---|
| range_low, MHz | 259.5 | 259.5 | 287.2 | 287.2 |
| range_high, MHz | 1037 | 1038 | 1207 | 1211 |
| band_overlap, % | 33.48 | 33.99 | 52.7 | 53.24 |
| reach_margin, worst, % | -4.52 | -4.57 | -6.21 | -6.47 |
| supply_pushing at 0.85 V, % | 3.37 | 3.42 | 3.91 | 3.90 |
| divider fastest, MHz | 1061 | 1059 | 1239 | 1244 |
| divider count errors | 0 | 0 | 0 | 0 |
| quadrature, worst of ten, ps | 6.35 | 6.35 | | |

- The ring is still settling 6 ns after a step, so the shorter windows read the 0.45 V points up to 1% lower and
  the other points up to 0.3% higher. Recomputed from the CI run's own waveforms with the windows cut to three
  periods, the worst reach margin moves by -0.03 points at tt and -0.15 at ff_cold, and pushing by at most 0.03.
- The rest of the move at ff_cold (-0.1 points) comes from the order in the shared sweep: the top of each band now
  follows 0.85 V instead of vpre (0.928 V).
- Margins that are not the worst moved by up to 0.8 points (band 3 down at tt, 2.11 to 1.36%), because dropping a
  setting from a drift deck changes what the next setting starts from.
- The quadrature figures of the ten samples at tt are those of the CI run to the last digit.
