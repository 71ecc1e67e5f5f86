import os

# The kit's ngspice models define every device as a subcircuit, so the SPICE view keeps X lines.
# The kit's KLayout LVS deck reads such a line as a call of an undefined subcircuit, so the CDL view
# writes each device as its M, C or R element.
CDL_ELEMENT = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "cap_cmim": "C", "rppd": "R"}
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2, "rppd": 3}   # rppd: both ends and the body


def subckt(cell, pins, devices, source):
    # Name the recipe's file only, so that no emitted file carries a folder of this machine.
    lines = [f"* {cell}: written by siklet.netlist from {os.path.basename(str(source))}; do not edit",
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
