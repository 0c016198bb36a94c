# Phase buffer: sizing for quadrature under mismatch

- The quadrature row was missed at every corner with the first phase buffer (first nfet 1.0 um, first pfet 0.9 um,
  latch 0.5/0.15 um), worst 20.2 / 19.3 / 22.7 ps at tt / ss_hot / ff_cold on the extracted ring.
- Cause: a rising output starts when the first nfet pulls its node down against the latch pfet, whose gate is still
  low. With 0.5 um latch devices (sigma(Vt) about 44 mV) and a weak first stage that contest sets the edge, so a few
  tens of millivolts moved it by 10 to 30 ps. The first inverter's own offset divided by the ring node's slope is
  only 2 to 4 ps.
- Fix: first nfet 5/0.15 um and first pfet 3/0.15 um, latch 1/0.3 um, output inverter unchanged. The first stage now
  overpowers the latch early in the edge, and the longer latch matches better while it is weaker.

## How the candidates were compared

Each candidate drove the same recorded ring waveforms: the eight ring nodes of one run of the loaded ring with the
first buffer and mismatch off (tt, band 6 at 0.86 V, 800.7 MHz; ss_hot, band 7 at 0.95 V, 798 MHz; ff_cold, band 5
at 0.93 V, 810 MHz), played back through 200 ohm into the buffer alone with the standard input stage on each output.
The tt recording was made without ngspice's HSPICE compatibility setting that signoff's start-up file sets, so its
ring ran a few percent fast. It serves only to compare buffers. Seeds 1 to 12 or 1 to 14 drew the buffer's mismatch,
and the table gives the spread (rms over seeds and quarters) of each quarter's mean error about its value at seed 0.
The ring's own mismatch is not in it. Duty is that of p0 to p270 at seed 0.

| Candidate | Random part (ps rms) | Duty tt (%) | Cost |
|---|---|---|---|
| first buffer (seeds 1 to 10) | 8.7 | 50.9 | |
| inverters 1.5/2.4 um at l = 0.3 into a NAND set-reset latch and two inverters | 3.6 | 54.3 | two more stages |
| the same, inverters 3/4.8 um at l = 0.15, strong set pfet | 1.9 | 57.5 | duty |
| the same, inverters 4/6.4 um, latch and output sized for duty | 1.6 | 53.4 (54.6 at ss_hot) | duty, 0.9 mW |
| first buffer with the first stage 2/1.8 um at l = 0.3, latch 0.5/0.3 | 2.5 | 53.1 | |
| first buffer with the first stage 2/1.8 um, latch 0.5/0.3 | 2.9 | 48.7 | |
| the same with a three-inverter output chain | 3.4 | 48.8 | |
| first buffer with the old first stage, latch 0.5/0.3 | 7.7 | 50.9 | |
| first stage 4/3.6 um, latch 1/0.15 | 1.6 | 49.3 | |
| first stage 4/3.6 um, latch 2/0.3 | 1.8 | 50.3 | |
| first stage 6/5.4 um, latch 1.5/0.3 | 1.2 | 48.5 | heavier ring load |
| first stage 5/3 um, latch 1/0.3 (chosen) | 1.4 | 49.9 (51.2 ss_hot, 49.7 ff_cold) | band 7 about 4% slower |

- The set-reset latch makes every rising edge a single path, but its reset adds a gate to the falling edge, so the
  duty rose to 53 to 58% and moved with the corner. The glitch-free row needs the phases near 50%, so we kept the
  latch across the first inverters.
- A stronger latch, a longer first stage or small devices anywhere in the rising path made it worse. Only the first
  stage's width helped much, and that is what loads the ring.
- The first buffer gave 50.9, 51.8 and 50.9% duty at tt, ss_hot and ff_cold in the same playback, the chosen one
  49.9, 51.2 and 49.7%. The output inverter is unchanged, so the edges into the switch box are as before.

## Results on the extracted ring

Bench quad, ten mismatch samples at each corner (`signoff sim signoff/clockgen.toml quad --corner C --samples 10`),
extracted ring with the other blocks as schematics:

| Corner | quad_error_ps, samples 1 to 10 | Worst | Wall time a sample |
|---|---|---|---|
| tt | 1.94, 5.62, 2.83, 4.52, 4.43, 3.39, 4.96, 5.34, 2.73, 4.85 | 5.62 | 1.2 min |
| ss_hot | 1.21, 4.85, 3.09, 4.15, 4.80, 2.76, 4.49, 4.26, 3.67, 4.87 | 4.87 | 1.3 min |
| ff_cold | 1.93, 5.90, 2.55, 3.42, 5.00, 2.14, 5.87, 4.46, 3.71, 4.79 | 5.90 | 2.1 min |

Bench spacing at tt (mismatch off) gives 3.774 ps against 3.5 ps with the first buffer.

## What it costs

The wider first stage loads each ring node more, so every band runs slower. Frequencies at vpre, mismatch off, read
from the quadrature bench's light deck 3 to 11 ns after the operating-point start (this reading runs a few percent
below the reach bench's):

| Corner, vpre | Band 4 | Band 5 | Band 6 | Band 7 |
|---|---|---|---|---|
| tt, 0.836 V, first buffer | 572.9 | 659.6 | 758.4 | 872.3 |
| tt, 0.836 V, new buffer | 556.6 (-2.8%) | 638.0 (-3.3%) | 730.4 (-3.7%) | 835.6 (-4.2%) |
| ss_hot, 0.750 V, first buffer | 463.8 | 542.5 | 632.6 | 736.8 |
| ss_hot, 0.750 V, new buffer | 451.4 (-2.7%) | 526.0 (-3.0%) | 610.4 (-3.5%) | 707.5 (-4.0%) |
| ff_cold, 0.928 V, first buffer | 712.6 | 810.0 | 918.9 | 1037.7 |
| ff_cold, 0.928 V, new buffer | 690.5 (-3.1%) | 781.7 (-3.5%) | 882.9 (-3.9%) | 993.0 (-4.3%) |

Band 0 at ff_cold moved from 420.7 to 412.8 MHz (-1.9%). The bank was centred between band 0 at ff_cold and band 7
at ss_hot, so about 3% more ring speed would centre it again. At ss_hot one sample (2) needed 1.222 V of the
window's 1.25 V to reach 800 MHz in band 7, and six of ten read band 7 below calibration's 12% in the bench's
own reading. The reach bench at ss_hot with the new buffer (mismatch off) reads band 7 at 734.5 MHz at vpre, which
serves N = 16 (count 88 against 96), reaches 825.2 MHz at 1.25 V, and leaves a reach margin of -0.64% upwards
(row reach_margin, still pending).

Power at tt of the ring, buffer, divider, switch box and tile buffer near 800 MHz (quadrature deck with its real
loads, mismatch off, 6 to 14 ns):

| Buffer | Band, vtune, frequency | Power | p0 rise / fall (10 to 90%) | p0 duty |
|---|---|---|---|---|
| first | band 6, 0.935 V, 803.4 MHz | 7.40 mW | 56.5 / 51.9 ps | 51.0% |
| new | band 6, 0.975 V, 789.2 MHz | 7.52 mW | 48.7 / 43.5 ps | 50.1% |
| new | band 7, 0.763 V, 802.9 MHz | 6.67 mW | 48.0 / 45.5 ps | 49.5% |

The buffer itself draws about 0.2 mW more (1.03 against 0.81 mW in the playback at tt). Which band calibration
stores at tt decides whether the row power rises by about 0.2 mW or falls. The stronger first stage drives the
unchanged output inverter faster, so the switch box sees quicker edges than before.

The switch bench at ss_hot with the new buffer (`CLOCKGEN_DECKS=2`, 16.8 minutes) gave min_phase_pct 47.79, against
47.4 with the first buffer, with every case at 47.8% or more. It was not run at tt or ff_cold, and the ten-cycle
bench, which prints the row power, was not run.
