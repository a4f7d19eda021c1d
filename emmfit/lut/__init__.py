"""Lookup tables of the kit's transistors over corners."""
