"""Array compilers, one module per unit family.

Each module has compile(ly, array, recipe) -> Built:
- cell: the array's own cell in ly (origin at the array's lower-left corner);
- devices: SPICE instance lines (without the leading X name prefix clash: names start with the array's name);
- ports: Port entries, where the block joins the array's nets.
"""
import dataclasses


@dataclasses.dataclass
class Port:
    """A net's landing on an array.

    edge 'bottom' or 'top': a Metal2 stub of width w reaches the array's bounding box at x;
    edge 'pin': a shape (x1, y1, x2, y2) on `metal` that can take the pin directly.
    """
    net: str
    edge: str
    x: float = 0.0
    w: float = 0.0
    metal: str = "Metal2"
    box: tuple = ()


@dataclasses.dataclass
class Built:
    cell: object
    devices: list
    ports: list
    notes: dict = dataclasses.field(default_factory=dict)


def compiler(unit):
    if unit == "cap_cmim":
        from . import capacitor
        return capacitor
    if unit in ("sg13_lv_nmos", "sg13_lv_pmos"):
        from . import mos
        return mos
    return None
