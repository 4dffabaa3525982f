"""Inverter delay-line TDC: netlist, benches, layout and datasheet."""
