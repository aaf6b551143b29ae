"""Leakage-first Liberty characterisation of custom sky130A cells."""
