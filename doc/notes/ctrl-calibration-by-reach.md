# Calibration by reach

Calibration now accepts a band for N by its reach from vpre, judged by constants of the ring's speed class, in
place of a fixed count window about 6N. The controller (rtl/band_choice.sv), the benches' band choice
(clockgen/calibration.py) and the tuning bench's reach rows (clockgen/reach.py) use the same rule from the same
generated header, rtl/pump_table.svh.

## Rule

A band counted at `count` serves N when both tests hold:

- the window ends after drift hold the target: `floor_count <= 6N <= top_count`;
- the span from vpre covers the target on its side: `count x span_up >= 1000 x 6N` when 6N lies above the count,
  `count x span_down <= 1000 x 6N` when it lies below, and both at the count itself.

A count of 0 (no fb) or 255 (above the sweep's stop) never serves. Of the serving bands the nearest by ratio is
stored, as before, and a relock timeout still drops that band for that N and chooses again. The speed class comes
from the count of `SPEED_BAND` in the finished sweep, and band_choice latches it when the choice starts, so every
band of one choice is judged by one class.

## Constants

model/pump_table.py groups the case files by speed class: ss_hot with ss_cold, tt with tt_cold and tt_hot, ff_cold
with ff_hot. For each class and band it writes:

| Constant | From the class's case files |
|---|---|
| `top_count` | slowest window top (1.25 V), in counts, less one count |
| `floor_count` | fastest window floor (0.45 V), in counts, plus one count |
| `span_up` | widest ratio of the window top to f(vpre), in thousandths, rounded down |
| `span_down` | smallest ratio of the window floor to f(vpre), in thousandths, rounded up |

The window ends are taken over every case file of the class, so a band calibrated at one end of temperature and
supply still reaches after drifting to the other. The spans only keep a band whose count lies far from the class's
own curves (a ring far slower or faster than its class) from serving.

The speed band is the band that the sweep counts at every case file and whose gate counts leave the widest gap
between the classes. Each threshold lies in the middle of its gap. The generator fails when a case file falls
outside its own class, when a drift end is missing, or when no band separates the classes.

From the case files of commit d8e7abc (`make pump-table`): band 4, slow at or below 63, fast at or above 77 (band 4
counts 57 to 58 at ss_hot and ss_cold, 68 to 70 at tt and its ends, 83 to 87 at ff_cold and ff_hot).

| Class | Constant | Band 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|---|
| 0 slow | top_count | 35 | 40 | 47 | 55 | 63 | 74 | 85 | 99 |
| | floor_count | 29 | 33 | 38 | 44 | 52 | 60 | 68 | 81 |
| | span_up | 1162 | 1162 | 1162 | 1161 | 1158 | 1156 | 1154 | 1148 |
| | span_down | 610 | 616 | 621 | 617 | 632 | 636 | 630 | 646 |
| 1 typical | top_count | 44 | 51 | 58 | 67 | 76 | 87 | 99 | 112 |
| | floor_count | 37 | 42 | 48 | 54 | 63 | 72 | 80 | 93 |
| | span_up | 1201 | 1200 | 1198 | 1197 | 1194 | 1190 | 1187 | 1178 |
| | span_down | 636 | 641 | 645 | 642 | 653 | 658 | 652 | 668 |
| 2 fast | top_count | 56 | 63 | 72 | 81 | 91 | 102 | 114 | 126 |
| | floor_count | 47 | 54 | 61 | 68 | 78 | 87 | 96 | 109 |
| | span_up | 1175 | 1174 | 1174 | 1172 | 1170 | 1169 | 1167 | 1163 |
| | span_down | 667 | 671 | 674 | 672 | 681 | 685 | 680 | 696 |

Every N is served at both counts the sweep's gate can catch, at all seven case files.

## Why the window ends are counts and not ratios

The first form tried wrote one ratio a side, the band's window end over f(vpre) less one count and less the drift
to the other end of the same process, and accepted `count x reach_up >= 6N`. With these case files it can't serve
N = 16 at ss_hot. Band 7 counted at ss_cold (787 MHz at vpre 0.969 V, count 94) keeps only 834 MHz at the window
top after drifting to ss_hot, a reach of 1.048. At ss_hot itself band 7 counts 89 to 90, and 90 x 1.048 = 94.3
falls short of 96, although its top there (834 MHz, count 100) holds 800 MHz. Nor can a ratio that band 7 bears at
ss_hot serve the point of review D14 (ss, -40 C, 1.71 V): band 7 counts 85 there (710 MHz at vpre 0.861 V) and
needs 1.129, while at ss_hot it spans only 1.118 from its own vpre. The span test passes it only because the span
is the widest of the class (1.148, from ss_cold), and the window top in counts (99) is what holds the reach. The tuning curves turn with temperature (review D10), so
f(vpre) moves about 6% between the ends of ss while the window top stays near 834 to 903 MHz. A ratio scaled from
f(vpre) follows that move and the window end in counts does not.

## Pump codes

The codes are taken by class from its own corner.

- A pair that the corner stores takes the code that holds the corner inside 2.4 to 4.2 MHz and 45 deg, else
  inside 2 to 5 MHz. Every pair stored at tt, ss_hot or ff_cold keeps the code it had.
- A pair that serves at the corner without being stored there can be stored after drift (the logic bench's drift
  case on ff stores N = 12 on band 2). Of the codes that hold the corner, it takes the one nearest 3.2 MHz at its
  worst over every case file of the class where it serves.
- A pair that serves only at drift ends takes the code that holds them, and any other pair the code nearest
  3.2 MHz at the corner.

Over every serving pair the model gives 2.53 to 3.89 MHz and at least 50.1 deg at the three corners (open loop of
the model, case files of d8e7abc). The drift ends are not judged by any row, and there some stored pairs run
outside the aim:

| Case file | Stored pair | Code before, now | fc (MHz) and margin (deg) before | now |
|---|---|---|---|---|
| ss_cold | N = 12, band 5 | 3, 4 | 5.30, 38.0 | 6.37, 30.3 |
| ss_cold | N = 14, band 6 | 2, 4 | 4.15, 46.2 | 6.38, 30.2 |
| tt_hot | N = 16, band 7 | 5, 2 | 3.66, 51.5 | 1.94, 56.1 |
| ff_hot | N = 13, band 4 | 3, 2 | 2.14, 52.7 | 1.68, 50.5 |

Each of these bands now also serves the same N at its class's corner, which bounds its code. The other stored
pairs keep their codes, and ss_cold runs them at 4.6 to 7.3 MHz and 23 to 43 deg and ff_hot at 1.6 to 1.9 MHz, as
before. For most pairs no code holds both ends of ss or of ff inside 2 to 5 MHz, so the gain measured by the
calibration itself, which the architecture plans for that case, is the next step.

## Runs

Every run below is `signoff sim signoff/clockgen.toml BENCH --corner C` on the extracted ring of the last release
and the schematic blocks, with the table generated from the case files of d8e7abc. The loop runs at tt and at ss,
-40 C were made on commits 4198055 and f5cd416, whose table differs from the final one (d197129) only in the codes
of pairs that no corner stores, so the bands and codes they ran are those of the final table. The other runs are of
d197129 and the commits after it, which change tests and documents only.

Loop bench (split form):

| Row | tt | ss_hot | ff_cold | ss_hot at -40 C | ff_cold at 105 C, 1.71 V |
|---|---|---|---|---|---|
| band, pump code for N = 16 | 6, 3 | 7, 5 | 5, 2 | 7, 5 | 5, 2 |
| lock_start (ps) | 3772 | 4014 | 3402 | 4364 | 3677 |
| lock_typical, lock_every_corner (ps) | 6.48 | 9.49 | 4.08 | 9.75 | 12.87 |
| static_phase_error (ps) | 4.01 | 4.46 | 2.17 | 4.79 | 10.94 |
| model_agreement (%) | 10.24 | 7.37 | 10.1 | 19.13 | 6.15 |
| lock_worst_band (ps) | 7.67 | 9.49 | 0.62 | 9.75 | 31.28 |

At ss, -40 C and 1.71 V (vpre 0.861 V) the bands run 234, 272, 317, 370, 433, 509, 600 and 710 MHz at vpre. Band 4
counts 51, so the class is slow, and band 7 counts 85: 85 x 1.148 = 97.6 covers 96, and its window top holds 96 in
the slow class (`top_count` 99). Calibration stores band 7 for N = 16, where it stopped before with "no band serves
N = 16 at vpre 0.861 V". The band locks at 1.08 V on a Kvco of 408 MHz/V, and model_agreement, 19.13% against 20,
is the closest row there.

Ten-cycle bench (every block on transistors), where the band and code for N = 16 are those of before at the
three corners:

| Row | tt | ss_hot | ff_cold | ss_hot at -40 C |
|---|---|---|---|---|
| cycle_count | 0 | 0 | 0 | 0 |
| cycle_correction (mV) | 7.76 | 16.74 | 4.40 | 8.75 |
| ref_spur (dBc) | -58.2 | -55.6 | -56.6 | -59.0 |
| power (mW) | 8.45 | 7.68 | 9.17 | 6.46 |
| filter_margin (deg) | 47.5 | 48.5 | 50.0 | 46.9 |
| model_step_agreement (%) | 11.6 | 18.2 | 13.2 | **32.2** |

The ten-cycle bench at ss, -40 C and 1.71 V now runs too (it stopped in the band choice before). It stores band 7
for N = 16 at code 5 (slow class), locks at 1.018 V on a Kvco of 434 MHz/V, and gives cycle_count 0,
cycle_correction 8.75 mV, ref_spur -59.0 dBc, power 6.46 mW and filter_margin 46.9 deg, all met, and
model_step_agreement 32.2% against 20, missed. Two things stand out there:

- Code 5 was chosen for ss_hot, where band 7 locks on 191 MHz/V. On 434 MHz/V the bench's own filter figures give
  5.9 MHz and 35 deg at code 5, against 3.2 MHz and 52.7 deg at code 2. The speed class follows the process and not
  the temperature, so one code by class can't serve both, and the gain measured by the calibration itself, which
  the architecture plans for that case, is needed here.
- The model that the bench fits takes its oscillator from points 0.2 V apart, 562 MHz/V between 0.85 and 1.05 V,
  where the ring bends to 434 MHz/V at the lock voltage. The model then settles faster than the transistors after
  the step (11 ps against 101 ps two cycles on), which is the 32.2%.

Tuning bench:

| Row | tt | ss_hot | ff_cold |
|---|---|---|---|
| range_low (MHz) | 258.8 | 225.8 | 286.9 |
| range_high (MHz) | 1035 | 833.5 | 1204 |
| band_overlap (%) | 32.6 | 12.88 | 52.17 |
| reach_targets | 0 | 0 | 0 |
| reach_margin (%), worst | 2.33 | 3.60 | 0.03 |
| supply_pushing (%), missed and pending as before | 3.3 | 4.05 | 3.85 |
| divider_rate | 0 | 0 | 0 |

reach_margin, -3.7, -1.1 and -5.9% before with a 10% window, is met at every corner, because no band is accepted
for a target that its window end can't hold after drift. The ring is the same. At ff_cold band 6 serves 800 MHz
from 925.9 MHz at vpre, and its floor after the drift to 105 C and 1.71 V reads 799.8 MHz on the ring, against the
786 MHz of the ff_hot case file: the one count to spare holds it by 0.03%.

Model bench:

| Row | tt | ss_hot | ff_cold |
|---|---|---|---|
| relock (us) | 0.58 | 0.72 | 0.56 |
| cold_start (us) | 11.1 | 11.3 | 11.12 |
| phase_margin (deg), every N and serving band | 51.28 | 46.57 | 51.08 |
| loop_bandwidth (MHz) | 2.867 to 3.702 | 2.541 to 4.085 | 2.947 to 3.862 |
| table_count | 1 | 0 | 1 |
| serving pairs judged | 15 | 13 | 12 |

The logic bench ran its twelve scenarios with 0 failures and the one listed miss (drift on ff, the relock to
N = 12 on band 2 in 2.26 us against 2). Under the new rule the failing calibration scales the oscillator to 0.78
(0.84 before), the steady error holds N = 16 on bands 6 and 7, and the timeout case locks at N = 11, slows the ring
by 20% over 10 us and asks for N = 10 on band 3. The reset bench gave 0 unknown bits of 2730, and the sweep count
bench at tt 5 edges with no count error. The unit tests (353) and `make rtl-check` (Yosys read_slang, no latch,
Icarus) pass.

CPU-minutes (user and system, children included, load 1 to 7 on the 8-core machine). The figures before are from
the note on bench CPU time against the CI budget, taken at a load of 4 to 25, so most of the drop is load.

| Bench | tt | ss_hot | ff_cold | Before (tt, ss_hot, ff_cold) |
|---|---|---|---|---|
| loop | 4.27 | 2.75 | 4.99 | 6.3, 4.3, 8.2 |
| loop at ss_hot, -40 C | | 3.07 | | failed in the band choice |
| loop at ff_cold, 105 C, 1.71 V | | | 3.81 | |
| cycles | 5.21 | 6.09 | 8.93 | 15.1, 15.2, 17.6 |
| cycles at ss_hot, -40 C | | 5.66 | | failed in the band choice |
| tuning | 5.49 | 3.99 | 3.31 | 15.9, 11.9, 14.7 (old divider decks) |
| model | 4.49 | 4.70 | 6.02 | 9.5, 11.3, 10.0 |
| logic (no corner) | 3.89 | | | 4.4 |
| reset (no corner) | 0.02 | | | 0.0 |
| sweepcount | 1.39 | | | 3.6 |

## On the compact core

The model cases and the pump table were generated again from the compact core's extraction (`make model-cases`
and `make pump-table`, first on the layout of commit 3965884 as commit 52fc7fe, then on the met4 links of commit
f8220a8 as commit 9e1ef9a). The speed class is now read from band 3 (slow at or below 50, fast at or above 64), and
the typical class counts 35, 41, 48, 57, 66, 79, 93 and 109 at vpre. The controller's own testbench takes those
counts, and its two timeout cases move to N = 10, which bands 3 (57) and 4 (66) serve, because band 2's window top
after drift (53) no longer holds N = 9.

Runs on commit 51d31b1 (extracted compact core of commit 3965884 with the cases of 52fc7fe, capacitance only, other
blocks schematic), one at each point:

| Bench, point | Figures |
|---|---|
| tuning, tt | reach_margin 4.00%, supply_pushing 3.14% |
| tuning, ss_hot | reach_margin 2.28%, supply_pushing 3.44% |
| tuning, ff_cold | reach_margin 1.16%, supply_pushing 3.77% |
| model, ss_hot | phase_margin 49.65 deg, loop_bandwidth 2.196 to 3.649 MHz, relock 0.78 us, cold_start 11.22 us |
| loop, tt | band 6, 447.2 MHz/V, lock error 6.56 ps, model_agreement 8.56% |
| loop, ss at -40 C, 1.71 V | band 7, 534.1 MHz/V, lock error 15.69 ps, static error 8.71 ps, **model_agreement 20.49%** |
| loop, ff at 105 C, 1.71 V | band 5, 259.5 MHz/V, lock error 12.11 ps, model_agreement 6.94% |
| cycles, ss_hot | power 6.36 mW, filter_margin 45.33 deg, model_step_agreement 10.62% |
| cycles, ss at -40 C, 1.71 V | band 7, 597.7 MHz/V, filter_margin 46.37 deg, model_step_agreement 13.81%, power 5.35 mW |
| logic (no corner) | 0 failures of 12 cases; drift on ff relocks to N = 12 in 1.28 us |

reach_margin is met at every corner, and the drift relock on ff, 2.26 us on the first drawn ring, is met with
0.72 us to spare. The loop and ten-cycle benches lock at both crossing points. At ss with -40 C the ten-cycle
comparison, 32.2% on the first drawn ring, is now 13.8%, while the loop bench's model agreement misses by half a
percent (20.49%), so that crossing stays on the pending list. supply_pushing still misses at every corner (note
"Ring: references for the V-to-I against supply and temperature").

The crossing runs were made again on the met4 links' extraction with the 0.25 pF C2 (note "Loop filter: C2 cut to
0.25 pF for the compact core's vtune load"), one run at each point:

| Bench, point, commit | Figures |
|---|---|
| loop, ss at -40 C, 1.71 V, 8e26999 | band 7, 541.5 MHz/V, lock error 17.07 ps, static error 9.25 ps, model_agreement 19.25%, every row met |
| loop, ff at 105 C, 1.71 V, ac446d6 (model with 30 fF on vtune) | band 5, 263.5 MHz/V, lock error 13.91 ps, static error 13.32 ps, model_agreement 6.88%, every row met |
| cycles, ss at -40 C, 1.71 V, 8e26999 | band 7, 612.7 MHz/V, filter_margin 48.46 deg, model_step_agreement 12.1%, ref_spur -61.3 dBc, power 5.33 mW, every row met |

Both benches lock at both points, and every row is met there.
