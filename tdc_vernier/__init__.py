"""Vernier TDC: netlist, benches, layout and datasheet."""
