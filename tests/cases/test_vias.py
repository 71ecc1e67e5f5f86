import klayout.db as db
import pytest

from siklet import kit
from siklet.checks.rings import CheckError
from siklet.checks.vias import LANDINGS, LISTED, check_vias

from conftest import ROOT, _cell_name

CELLS = sorted(_cell_name(p) for p in (ROOT / "cells").glob("*.yaml"))
GRID = int(round(kit.GRID / kit.DBU))
SIZE = {"Cont": kit.RULES["Cnt.a"], "TopVia1": kit.RULES["TV1.a"], "TopVia2": kit.RULES["TV2.a"]}


def dbu(um):
    return int(round(um / kit.DBU))


def one_via(path, via, shrink=None, endcap_axis="x"):
    """One via with both metals at exactly the kit's enclosure; shrink=(k, edge) pulls in one edge of metal k."""
    ly = db.Layout()
    ly.dbu = kit.DBU
    top = ly.create_cell("T")
    s = dbu(SIZE.get(via, 0.19))
    box = db.Box(0, 0, s, s)
    top.shapes(ly.layer(*kit.LAYERS[via])).insert(box)
    for k, (names, enclosure, endcap) in enumerate(LANDINGS[via]):
        c, e = dbu(enclosure), dbu(endcap if endcap is not None else enclosure)
        grow = (max(c, e), c) if endcap_axis == "x" else (c, max(c, e))
        m = box.enlarged(*grow)
        if shrink and shrink[0] == k:
            edge = shrink[1]
            m = db.Box(m.left + (GRID if edge == "left" else 0), m.bottom + (GRID if edge == "bottom" else 0),
                       m.right - (GRID if edge == "right" else 0), m.top - (GRID if edge == "top" else 0))
        top.shapes(ly.layer(*kit.LAYERS[names[0]])).insert(m)
    ly.write(str(path))
    return path


# EMITTED CELLS

@pytest.mark.parametrize("cell", CELLS)
def test_every_via_of_the_cell_lands(built, cell):
    r = check_vias(built / "gds" / f"{cell}.gds", cell)
    assert r.ok, "\n".join(r.messages)
    assert r.found


def test_metal5_pulled_in_under_the_dummy_ties_fails(built, tmp_path):
    # The kit's deck passes this layout, with the Metal5 plate's left edge 0.52 um in. By hand, the
    # four left dummy ties of seven TopVia1 each lose their Metal5, 28 of the 140.
    ly = db.Layout()
    ly.read(str(built / "gds" / "hold_cap.gds"))
    shapes = ly.cell("hold_cap_CH").shapes(ly.layer(*kit.LAYERS["Metal5"]))
    plates = list(shapes.each())
    assert len(plates) == 1
    b = plates[0].box
    shapes.replace(plates[0], db.Box(b.left + dbu(0.52), b.bottom, b.right, b.top))
    path = tmp_path / "metal5_in.gds"
    ly.write(str(path))
    r = check_vias(path, "hold_cap")
    assert not r.ok
    assert all("TopVia1" in m and "on Metal5: off the metal" in m for m in r.messages[:LISTED]), r.messages
    assert f"{28 - LISTED} more like these (28 of 140)" in r.messages[-1], r.messages


# ONE VIA AT THE LIMIT

CASES = [(via, k) for via in LANDINGS for k in range(2)]


@pytest.mark.parametrize("via, k", CASES)
def test_enclosure_at_the_limit_passes(tmp_path, via, k):
    r = check_vias(one_via(tmp_path / "v.gds", via), "T")
    assert r.ok, r.messages


@pytest.mark.parametrize("via, k", CASES)
def test_enclosure_one_grid_step_short_fails(tmp_path, via, k):
    names, enclosure, endcap = LANDINGS[via][k]
    r = check_vias(one_via(tmp_path / "v.gds", via, shrink=(k, "bottom")), "T")
    assert not r.ok
    why = "off the metal" if enclosure == 0 else f"enclosure under {enclosure} um"
    assert r.messages == [m for m in r.messages if f"{via} at" in m and f"on {' or '.join(names)}: {why}" in m]
    assert len(r.messages) == 1, r.messages


ENDCAPS = [(via, k) for via, k in CASES if LANDINGS[via][k][2] is not None]


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("via, k", ENDCAPS)
def test_endcap_one_grid_step_short_fails(tmp_path, via, k, axis):
    names, enclosure, endcap = LANDINGS[via][k]
    assert check_vias(one_via(tmp_path / "ok.gds", via, endcap_axis=axis), "T").ok
    edge = "right" if axis == "x" else "top"
    r = check_vias(one_via(tmp_path / "v.gds", via, shrink=(k, edge), endcap_axis=axis), "T")
    assert not r.ok
    assert r.messages == [m for m in r.messages if f"no pair of opposite sides with the {endcap} um endcap" in m]
    assert len(r.messages) == 1, r.messages


def test_many_faults_are_counted_past_the_listed_ones(tmp_path):
    ly = db.Layout()
    ly.dbu = kit.DBU
    top = ly.create_cell("T")
    for n in range(LISTED + 2):
        top.shapes(ly.layer(*kit.LAYERS["Via2"])).insert(db.Box(n * 1000, 0, n * 1000 + 190, 190))
    ly.write(str(tmp_path / "bare.gds"))
    r = check_vias(tmp_path / "bare.gds", "T")
    assert not r.ok
    # each via misses both metals
    assert len([m for m in r.messages if "off the metal" in m]) == 2 * LISTED
    assert [m for m in r.messages if "more like these" in m] == [
        f"Via2 on Metal2: 2 more like these ({LISTED + 2} of {LISTED + 2})",
        f"Via2 on Metal3: 2 more like these ({LISTED + 2} of {LISTED + 2})"]


# INPUT THAT CAN'T BE CHECKED

def test_missing_file_raises(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check_vias(tmp_path / "none.gds", "T")


def test_garbled_file_raises(tmp_path):
    p = tmp_path / "junk.gds"
    p.write_text("not a GDS stream\n")
    with pytest.raises(CheckError, match="can't be read"):
        check_vias(p, "T")


def test_cell_with_no_via_raises(tmp_path):
    ly = db.Layout()
    ly.dbu = kit.DBU
    ly.create_cell("T").shapes(ly.layer(*kit.LAYERS["Metal1"])).insert(db.Box(0, 0, 500, 500))
    ly.write(str(tmp_path / "novia.gds"))
    with pytest.raises(CheckError, match="holds no via"):
        check_vias(tmp_path / "novia.gds", "T")
