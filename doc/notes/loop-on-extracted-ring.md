# Loop rows on the extracted ring

- The first clean-clone run with every bench on the ring's extraction (commit 63cf4ba) met the range, overlap, lock,
  ten-cycle count and correction, power, glitch and model-agreement rows at every corner, but missed ref_spur at tt
  and ss_hot (-29.8 and -24.9 dBc), loop_bandwidth at ss_hot (1.98 MHz for N = 9 in band 3), and relock and
  cold_start at ff_cold (3.5 and 29.66 us).
- The extracted ring's gain falls with vtune at ss_hot, from 271 MHz/V at 0.52 V to 137 MHz/V at 0.94 V over the
  model's table. The committed pump-code table and the
  logic bench's model parameters were generated from the schematic ring, so the table's code for N = 9 in band 3
  puts the loop under 2 MHz.
- The ten-cycle bench took 286 and 100 MHz/V at its lock voltage at tt and ss_hot where the loop bench took 394 and
  231, chose pump codes 4 and 7, and corrected 7.9 and 68.5 mV a cycle. Which of the gain reading and the ring's curve
  sets the spur has not been run apart.
- At ff_cold band 0 counted 52 at vpre against 48 for N = 8, 8% above, and the cold start at N = 8 declared lock only
  after the first N step was written. Two of the 72 relock steps (N = 8 to 16 and 16 to 15) found no band left in the
  table and never locked. The model's late threshold at ff_cold came out at 300 ps against 650 ps in the pfdlate
  bench, which has not been explained either.
- Open. The next steps are to generate the model parameters and the pump-code table again from the extracted ring
  (`make model-cases`, `make pump-table`), to centre the bank so that band 0 at ff_cold counts nearer 48 (a tuning
  diode near 62 um instead of 56 would put band 0 at ff_cold near 422 MHz and band 7 at ss_hot near 750 MHz at vpre,
  by interpolating the two sizes run), and to smooth the V-to-I's gain over the window.
