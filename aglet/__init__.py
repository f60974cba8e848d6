"""Aglet: double-height sequential cells for sky130A."""
