import re

import pytest

from siklet import kit, units
from siklet.checks.vias import check_vias
from siklet.route import stack_pads, via_stack

X, Y = 1.0, 2.0
EDGE = 0.145              # via half-width 0.095 plus the 0.05 endcap enclosure
PAD_H = {"Metal1": 0.32, "Metal2": 0.51, "Metal3": 0.51, "Metal4": 0.51, "Metal5": 0.51}
MIN_AREA = {"Metal1": kit.RULES["M1.d"], "Metal2": kit.RULES["M2.d"], "Metal3": 0.144, "Metal4": 0.144,
            "Metal5": 0.144}
ENCLOSURE = kit.RULES["Vn.c1"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


def _stack(bottom="Metal1", top="Metal5", **kw):
    ly = units.new_layout()
    cell = ly.create_cell("stack")
    via_stack(cell, X, Y, bottom, top, **kw)
    return ly, cell


def _boxes(ly, cell, name):
    shapes = cell.shapes(ly.layer(*kit.LAYERS[name]))
    return [s.box for s in shapes.each()]


def _um(box):
    return tuple(round(v * kit.DBU, 6) for v in (box.left, box.bottom, box.right, box.top))


def _expected(metal, extend):
    h = PAD_H[metal]
    if extend == "up":
        lo, hi = Y - EDGE, Y - EDGE + h
    elif extend == "down":
        lo, hi = Y + EDGE - h, Y + EDGE
    else:
        lo, hi = Y - h / 2, Y + h / 2
    return tuple(round(v, 6) for v in (X - EDGE, lo, X + EDGE, hi))


# PAD EXTENTS

@pytest.mark.parametrize("extend", ["up", "down", "both"])
def test_pads_have_exact_extents(extend):
    ly, cell = _stack(extend=extend)
    for metal in PAD_H:
        boxes = _boxes(ly, cell, metal)
        assert len(boxes) == 1, f"{metal}: {len(boxes)} shapes"
        assert _um(boxes[0]) == _expected(metal, extend), f"{metal} pad with extend={extend}"


def test_up_pad_grows_upward_only():
    ly, cell = _stack(extend="up")
    via_bottom = Y - 0.095
    for metal in PAD_H:
        x1, y1, x2, y2 = _um(_boxes(ly, cell, metal)[0])
        assert y1 == pytest.approx(via_bottom - ENCLOSURE, abs=1e-9), f"{metal} bottom edge moved"
        assert y2 - Y > Y - y1, f"{metal} did not grow upward"


def test_down_pad_grows_downward_only():
    ly, cell = _stack(extend="down")
    via_top = Y + 0.095
    for metal in PAD_H:
        x1, y1, x2, y2 = _um(_boxes(ly, cell, metal)[0])
        assert y2 == pytest.approx(via_top + ENCLOSURE, abs=1e-9), f"{metal} top edge moved"
        assert Y - y1 > y2 - Y, f"{metal} did not grow downward"


# RULES KEPT

@pytest.mark.parametrize("extend", ["up", "down", "both"])
def test_every_pad_meets_its_minimum_area(extend):
    ly, cell = _stack(extend=extend)
    for metal, area in MIN_AREA.items():
        x1, y1, x2, y2 = _um(_boxes(ly, cell, metal)[0])
        assert (x2 - x1) * (y2 - y1) >= area - 1e-9, f"{metal}: {(x2 - x1) * (y2 - y1):.4f} um^2 under {area}"


@pytest.mark.parametrize("extend", ["up", "down", "both"])
def test_every_via_keeps_its_enclosure(extend):
    ly, cell = _stack(extend=extend)
    for below, via in VIAS.items():
        above = f"Metal{int(below[-1]) + 1}"
        cuts = _boxes(ly, cell, via)
        assert len(cuts) == 1 and _um(cuts[0]) == (X - 0.095, Y - 0.095, X + 0.095, Y + 0.095), via
        for metal in (below, above):
            pad = _boxes(ly, cell, metal)[0]
            left, bottom = cuts[0].left - pad.left, cuts[0].bottom - pad.bottom
            right, top = pad.right - cuts[0].right, pad.top - cuts[0].top
            assert min(left, bottom, right, top) * kit.DBU >= ENCLOSURE - 1e-9, f"{metal} around {via}"


@pytest.mark.parametrize("extend", ["up", "down", "both"])
def test_a_pad_large_enough_does_not_grow(extend):
    ly, cell = _stack("Metal2", "Metal3", w=0.4, h=0.4, extend=extend)
    for metal in ("Metal2", "Metal3"):
        assert _um(_boxes(ly, cell, metal)[0]) == (X - 0.2, Y - 0.2, X + 0.2, Y + 0.2)


# BAD INPUT

@pytest.mark.parametrize("extend", ["sideways", "UP", "", None])
def test_a_bad_extend_is_refused(extend):
    ly = units.new_layout()
    cell = ly.create_cell("stack")
    with pytest.raises(ValueError, match=re.escape(repr(extend))):
        via_stack(cell, X, Y, "Metal1", "Metal2", extend=extend)
    assert cell.bbox().empty(), "a refused via stack drew shapes"


def test_a_stack_upside_down_is_refused():
    with pytest.raises(ValueError, match="the bottom metal lies above the top"):
        _stack(bottom="Metal3", top="Metal2")


@pytest.mark.parametrize("w, h", [(0.285, 0.29), (0.29, 0.285)])
def test_a_pad_one_grid_step_under_the_enclosure_is_refused(w, h):
    with pytest.raises(ValueError, match="the via's enclosure"):
        _stack(w=w, h=h)
    _stack(w=0.29, h=0.29)


# STACK TO THE TOP METALS

def test_stack_to_topmetal2_pads_hold_each_cut(tmp_path):
    ly, cell = _stack("Metal3", "TopMetal2")
    # TopVia1 wants 0.10 of Metal5 and 0.42 of TopMetal1, TopVia2 0.5 of both, TopMetal2 is 2.0 wide
    sides = {"Metal3": (0.29, 0.51), "Metal4": (0.29, 0.51), "Metal5": (0.62, 0.62), "TopMetal1": (1.9, 1.9),
             "TopMetal2": (2.0, 2.0)}
    for metal, (w, h) in sides.items():
        boxes = _boxes(ly, cell, metal)
        assert len(boxes) == 1, metal
        x1, y1, x2, y2 = _um(boxes[0])
        assert (round(x2 - x1, 6), round(y2 - y1, 6)) == (w, h), metal
        assert (x1 + x2) / 2 == pytest.approx(X) and (y1 + y2) / 2 == pytest.approx(Y), metal
    cut_sizes = {"Via3": 0.19, "Via4": 0.19, "TopVia1": kit.RULES["TV1.a"], "TopVia2": kit.RULES["TV2.a"]}
    for via, size in cut_sizes.items():
        cuts = _boxes(ly, cell, via)
        half = size / 2
        assert len(cuts) == 1 and _um(cuts[0]) == tuple(round(v, 6) for v in (X - half, Y - half, X + half, Y + half))
    gds = tmp_path / "stack.gds"
    ly.write(str(gds))
    r = check_vias(gds, "stack")
    assert r.ok, r.messages
    assert r.found == ["Via3: 1", "Via4: 1", "TopVia1: 1", "TopVia2: 1"]


def test_stack_pads_match_what_via_stack_draws():
    ly, cell = _stack("Metal2", "TopMetal1", extend="down")
    for metal, (x1, y1, x2, y2) in stack_pads("Metal2", "TopMetal1", extend="down").items():
        assert _um(_boxes(ly, cell, metal)[0]) == tuple(round(v, 6) for v in (X + x1, Y + y1, X + x2, Y + y2))


def test_a_stack_on_no_metal_is_refused():
    with pytest.raises(ValueError, match="'Metal6' is not a metal"):
        _stack("Metal3", "Metal6")
