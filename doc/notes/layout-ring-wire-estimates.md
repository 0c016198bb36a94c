# Ring schematic: wire estimates refused by LVS

- signoff's LVS of the drawn ring failed before any comparison because the schematic held ideal elements, the ten wire estimates (cw_o0 to cw_o315, cw_rail, cw_vtune).
- Fix: the estimates are removed from the ring's schematic now that the ring is drawn, and the extracted netlist carries the wiring instead. The schematic figures in the extraction ratio table were made with a copy of the schematic that still held them.
