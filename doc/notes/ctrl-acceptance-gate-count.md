# Acceptance held at both counts of the sweep's gate

- The model bench at ff_cold (note "Model bench at ff_cold: N = 8 on band 0 at the acceptance edge") missed
  cold_start and relock, because band 0, the only band near N = 8 there, counts 51.77 in the model's table and
  51.90 on the ring against an acceptance limit of 51.84 (8% above 48). The gate counts whole fb edges, so it reads
  51 or 52 by the ring's phase when it opens, and at 52 calibration ends in cal_fail.
- model/pump_table.py chose the acceptance by asking that every N be served at the counts truncated from the
  table's frequencies. It now asks that every N have a band that serves it at both counts the gate can catch,
  floor(x) and floor(x) + 1, at every corner, and gives up drift allowance in half percent steps until that holds.
- `make pump-table` from the committed model cases (commit d8e7abc's runs) now gives 8% below and 9% above 6N,
  leaving 2.5% of the smallest reach for drift against 3.0% before. A count of 52 at N = 8 now serves (limit 52.32).
  The constant table keeps its codes and gains N = 14 on band 6 at code 2, which serves at tt under the wider limit
  (fc 2.87 to 3.61 MHz and at least 51.7 deg over the ten pairs there, model).
- The proper fix is the reach-based acceptance that the architecture plans for review D14, with a V-to-I flat in
  temperature. The reach margin row stays on the pending list until then.
- The model bench at ff_cold on commit 17a26f0 (model fitted to the schematic blocks and the extracted ring) then
  gave coldstart_us 11.12 and relock_us 0.56, phase margin 51.1 to 53.3 deg and bandwidth 2.95 to 3.86 MHz, in
  10.0 CPU-minutes.
