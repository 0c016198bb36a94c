# Ring: V-to-I that covers the whole vtune window at every corner

- An nfet pair cannot work at vtune = 0.45 V: the lvt nfet needs about 0.5 V of Vgs at 5 uA (runs/ring t_n.sp), so its source would sit below vss.
- First we used a pfet alone, degenerated to vdd, whose current (vdd - vtune - vsg)/R is subtracted from a fixed sink. At tt it tuned by 1.30 over the window (tune_r5), but at ss_hot the pfet runs out of Vsg near the window top and the band tuned by only 1.08 (tune_r4, ss_hot), so adjacent bands did not overlap.
- An lvt nfet alone, degenerated to vss, is flat below about 0.7 V and tuned by only 1.15 to 1.20 at tt (tune_r6, tune_r7).
- Fix: both halves feed the same tuning diode. The pfet half tunes the lower part of the window, the nfet half the upper part, and each saturates outside the window, the nfet half through a series current limiter. The ss_hot range was then limited by the rail current sources running out of compliance near a 1.5 V rail, so we lowered the fixed part of the rail current (quick runs pn10 against pn11, ss_hot: tuning ratio 1.26 against 1.31).
