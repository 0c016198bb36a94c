# Band acceptance wider than the band's reach

- With the controller's 12% acceptance on both sides, the model's tables (schematic, model bench at tt, ss_hot and ff_cold) leave band 7 at ss_hot too little room. A count 12% below 6N needs 13.6% of upward reach from vpre, and band 7 has 14.1% there (vpre 0.75 V). A count 12% above needs 10.7% downward, against 12.0%.
- Cause: at ss_hot vpre lies 0.30 V above the window floor and 0.50 V below its top, and band 7 tunes less than the lower bands in both directions.
- Fix: model/pump_table.py sets the acceptance to the widest value that leaves a drift allowance on the side of the target and still serves every N at every corner. That is 10% on both sides, which leaves 2.5% for drift. A full 3% would leave N = 9 at tt and N = 16 at ss_hot without a band, so the bank's reach still binds (review S1).
