# Switch box: phase steps came once per ring cycle

- The phase state stepped at every fall of the selected clock while it differed from the synchronised request. At /2 and /4 that allows two or four steps in one tile-clock period, against the rule of at most one step per tile-clock cycle, and the added quarter could land in a high phase of the /2 or /4 output.
- Fix: the step is registered in its own flop on the rise into count 0, from the decode of count 3 (the same wrap that loads a new ratio or enable). The state flops take it at the following fall, so the phase steps at most once every four ring cycles at every ratio, which is at most once per tile-clock cycle at /4 and less often at /1 and /2. The added quarter lengthens a low phase of the /1 and /4 outputs and a high phase of the /2 output.
- The step flop's data has half a ring period to settle after the synchronised request changes. A request that settles too late for one wrap is taken at the next one, four ring cycles later, because the synchroniser holds it.
- Runs: switch bench (sel_div1, sel_div2 and sel_div4). The shortest phase around any step was 47.2%, 49.7% and 49.6% of the period at /1, /2 and /4 at tt (858 MHz), 49.0%, 49.6% and 49.5% at ff_cold (814 MHz), and 47.7%, 47.5% and 47.6% at ss_hot (910 MHz, after the output NAND3 was widened).
