"""Cell library shared by both TDCs: one folder per cell (netlist, benches, layout, datasheet)."""
