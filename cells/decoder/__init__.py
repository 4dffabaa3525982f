"""Bubble-tolerant thermometer-to-binary decoder (therm2bin) from kit standard cells."""
