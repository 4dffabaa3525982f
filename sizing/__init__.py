"""First milestone: hand analysis of gate delay, mismatch and inverter noise (numpy)."""
