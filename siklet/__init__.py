"""Siklet: layout primitives for IHP SG13G2 1.2 V CMOS.

Each primitive is an array compiler: one YAML description yields a SPICE subcircuit and a GDS
with the same pins. See cells/ for the recipes and README.md for the build.
"""
