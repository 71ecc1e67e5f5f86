"""Layout and netlist checks: each reads a file, and a check that can't run fails."""
