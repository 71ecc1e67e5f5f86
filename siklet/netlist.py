"""Netlist writers: one subcircuit per cell, pins in the recipe's order, two views.

Views:
- SPICE (build/spice/CELL.spice): X lines, because the kit's ngspice models define
  sg13_lv_nmos, sg13_lv_pmos and cap_cmim as subcircuits; signoff and the benches read it;
- CDL (build/cdl/CELL.cdl): the same devices as M and C elements, the form that the kit's
  KLayout LVS deck reads (it takes an X line of a kit device for an undefined subcircuit).
"""

CDL_ELEMENT = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "cap_cmim": "C", "rppd": "R"}
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2, "rppd": 2}


def subckt(cell, pins, devices, source):
    lines = [f"* {cell}: written by siklet.netlist from {source}; do not edit",
             f".subckt {cell} {' '.join(pins)}"]
    lines += devices
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def cdl_line(line):
    """An X line of a kit device as the CDL element that the kit's LVS deck reads."""
    words = line.split()
    if not words or not words[0].upper().startswith("X"):
        raise ValueError(f"not a device line: {line!r}")
    model = next((w for w in words[1:] if w in CDL_ELEMENT), None)
    if model is None:
        raise ValueError(f"no kit device in: {line!r}")
    k = words.index(model)
    if k - 1 != TERMINALS[model]:
        raise ValueError(f"{model} takes {TERMINALS[model]} terminals, this line gives {k - 1}: {line!r}")
    return " ".join([CDL_ELEMENT[model] + words[0][1:]] + words[1:])


def cdl(cell, pins, devices, source):
    return subckt(cell, pins, [cdl_line(d) for d in devices], source).replace(
        "siklet.netlist from", "siklet.netlist (CDL view) from", 1)
