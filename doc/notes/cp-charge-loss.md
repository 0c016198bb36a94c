# Pump delivered a third less charge than its current

With a phase error of 1 ns at code 3 the first pump put 33 fC per cycle into the filter (one_tt.sp, tt), where 48 uA for 1 ns is 48 fC. The static current at the same vcp was 47.7 uA, and the source array did carry it during the pulse.

The loss came from capacitance that follows the vcp ripple. With C2 at 0.35 pF, vcp climbs about 70 mV during a 1 ns up pulse and falls back as the charge moves to C1. The common source node ps follows vcp up, charged by the pump current, and after the pulse it is switched to the dummy, so its charge goes there and never reaches vcp. The gate charge of the replica amplifier's input pair is lost the same way through its tail. A MOS capacitor on the dummy was also wired with its gate to vss, so it did nothing.

- We halved the finger widths of the pump mirrors (2/2 PMOS, 1/2 NMOS), counted shared drains in the junction estimates, shrank the amplifier input pair, and rewired the dummy capacitor.
- The same run then gave 41 fC. In the final dead-zone sweep (dz_tt.sp, tt) the slope is 45 fC/ns near zero error and 42 to 43 fC/ns at 1 ns, so the effective pump gain is 0.88 to 0.94 of the static current. The rest is the same mechanism and scales with the ps and ns capacitance over C2, so the loop model should take the pump gain from this sweep rather than from the static current.
