# Ten-cycle bench: slope of the chosen band alone, tried and dropped

The band sweep reads every candidate band (3 to 7 and the speed band) at vpre and again 0.2 V away, 150 ns after en
and then 16 ns a setting, 310 ns in all. The lock point uses only one of the five readings 0.2 V away, the chosen
band's, for the secant estimate that centres the refine points.

## What was tried

The sweep stopped after the readings at vpre (230 ns), and a slope deck of 20 ns ran on from the sweep's end state
with the chosen band 0.2 V away (10 ns to settle, a 10 ns window, 20 ps limit). The band sweep and slope deck took
82 s of CPU at tt against 105 s for the whole sweep (commit ebb5cb6).

## Failure

After a 0.2 V step of vtune the ring drifts by about 0.4% for tens of ns (band 3 in the sweep read 566.4 MHz 10 ns
after such a step and 564.3 MHz 6 ns later), while a change of band alone settles within 0.05% in 3 ns. In the whole
sweep the chosen band's reading 0.2 V away follows that step by 48 ns or more, in the slope deck by 10 to 20 ns. The
secant estimate moved from 0.9151 to 0.9179 V at tt and from 0.9539 to 0.9666 V at ss_hot, and the refine points
followed it.

At ss_hot the lock voltage then came out 2.5 mV lower (0.9558 V), Kvco read 175 against 185 MHz/V, and the ten cycles
started nearer lock (locked error 9.6 ps against 39.2 ps, start error 390 ps against 363 ps). The transistors then
moved 81 and 197 ps after the step and the model 119 and 239 ps, so model_step_agreement read 21.35% and missed its
20% limit (18.17% with the whole sweep). tt stayed met (11.84%).

## Fix

The whole sweep is back (commit 14d026d). The row at ss_hot rests on where the refine points fall: the model's Kvco
comes from its row's segment between 0.85 and 1.05 V (197 to 199 MHz/V), while the ring's chord near the lock
voltage read 175 to 185 MHz/V, and the model moves faster than the transistors at every corner. A change that moves
the lock point at ss_hot should be checked against this row first.
