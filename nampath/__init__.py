"""Measurements of the nampath-twinband benches."""
