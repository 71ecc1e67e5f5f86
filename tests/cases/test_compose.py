import collections
import subprocess
import sys

import klayout.db as db
import pytest

from siklet import arrays, blocks, kit, route, spec
from siklet.arrays import Built, Port

from conftest import ROOT

COMPOSED = {"sh_shielded": ["M1", "M2"], "sh_tg_core": ["MN", "MP"]}

# Device terminals up to the top metal, and the MIM's top plate onto TopMetal1. MIM is not joined
# to Metal5, so the two plates stay two nets.
STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
         "TopMetal1", "TopVia2", "TopMetal2"]


# EXTRACTED CONNECTIVITY

def extract(gds, cell):
    """Flat LayoutToNetlist of a built cell: (layout, flat cell, l2n, regions by name)."""
    ly = db.Layout()
    ly.read(str(gds))
    flat = ly.cell(cell)
    flat.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, flat, []))
    reg = {n: l2n.make_layer(ly.layer(*kit.LAYERS[n]), n)
           for n in ["Activ", "GatPoly", "MIM", "Vmim"] + STACK}
    sd = reg["Activ"] - reg["GatPoly"]
    l2n.register(sd, "sd")
    reg["sd"] = sd
    for r in reg.values():
        l2n.connect(r)
    for a, b in zip(["sd"] + STACK, STACK):
        l2n.connect(reg[a], reg[b])
    l2n.connect(reg["GatPoly"], reg["Cont"])
    l2n.connect(reg["MIM"], reg["Vmim"])
    l2n.connect(reg["Vmim"], reg["TopMetal1"])
    label = l2n.make_text_layer(ly.layer(*kit.LAYERS["Metal3.text"]), "Metal3.text")
    l2n.connect(reg["Metal3"], label)
    l2n.extract_netlist()
    return ly, flat, l2n, reg


def probe(l2n, reg, layer, point):
    net = l2n.probe_net(reg[layer], point)
    assert net is not None, f"nothing on {layer} at {point}"
    return net


def inner_point(poly):
    return next(db.Region(poly).decompose_trapezoids_to_region().each()).bbox().center()


@pytest.fixture(scope="module")
def nets(built):
    return {cell: extract(built / "gds" / f"{cell}.gds", cell) for cell in COMPOSED}


def pin_net(ly, flat, l2n, reg, name):
    """The net under the Metal3 pin labelled `name`."""
    it = flat.begin_shapes_rec(ly.layer(*kit.LAYERS["Metal3.text"]))
    found = []
    while not it.at_end():
        if it.shape().is_text() and it.shape().text_string == name:
            found.append(it.shape().text.transformed(it.trans()).position())
        it.next()
    assert len(found) == 1, f"{len(found)} Metal3 labels {name}"
    return probe(l2n, reg, "Metal3", found[0])


@pytest.mark.parametrize("cell", COMPOSED)
def test_h_pin_reaches_the_switch_drains(nets, built, cell):
    ly, flat, l2n, reg = nets[cell]
    h, a = (pin_net(ly, flat, l2n, reg, n) for n in ("H", "A"))
    ref = db.Layout()
    ref.read(str(built / "gds" / f"{cell}.gds"))
    for dev in COMPOSED[cell]:
        box = ref.cell(dev).bbox()
        inst = next(i for i in ref.cell(cell).each_inst() if i.cell.name == dev)
        box = box.transformed(inst.cplx_trans)
        gates = (db.Region(flat.begin_shapes_rec(ly.layer(*kit.LAYERS["GatPoly"])))
                 & db.Region(flat.begin_shapes_rec(ly.layer(*kit.LAYERS["Activ"])))).merged() & db.Region(box)
        assert gates.count() == 1, f"{dev}: {gates.count()} gates"
        gate = gates.bbox()
        # the unit puts the drain right of the gate and the source left of it
        y = gate.center().y
        drain = probe(l2n, reg, "sd", db.Point(gate.right + 50, y))
        source = probe(l2n, reg, "sd", db.Point(gate.left - 50, y))
        assert drain.cluster_id == h.cluster_id, f"{dev}: drain on {drain.name or drain.expanded_name()}, not H"
        assert source.cluster_id == a.cluster_id, f"{dev}: source on {source.name or source.expanded_name()}, not A"


@pytest.mark.parametrize("cell", COMPOSED)
def test_h_pin_reaches_the_top_plates_and_vss_the_bottom_plate(nets, cell):
    ly, flat, l2n, reg = nets[cell]
    h, vss = (pin_net(ly, flat, l2n, reg, n) for n in ("H", "VSS"))
    assert h.cluster_id != vss.cluster_id
    mims = db.Region(flat.begin_shapes_rec(ly.layer(*kit.LAYERS["MIM"]))).merged()
    tops, bottoms = collections.Counter(), collections.Counter()
    for poly in mims.each():
        p = inner_point(poly)
        top = probe(l2n, reg, "MIM", p).cluster_id
        tops["H" if top == h.cluster_id else "VSS" if top == vss.cluster_id else "other"] += 1
        bottom = probe(l2n, reg, "Metal5", p).cluster_id
        bottoms["VSS" if bottom == vss.cluster_id else "other"] += 1
    # 16 active top plates on H and 20 dummies on VSS, every bottom plate on VSS
    assert tops == {"H": 16, "VSS": 20}, tops
    assert bottoms == {"VSS": 36}, bottoms


@pytest.mark.parametrize("cell", COMPOSED)
def test_h_is_lost_without_the_exit_stacks(built, tmp_path, cell):
    # without TopVia1 the stacks and the dummy ties both open, so no top plate reaches a pin
    ly = db.Layout()
    ly.read(str(built / "gds" / f"{cell}.gds"))
    ly.clear_layer(ly.layer(*kit.LAYERS["TopVia1"]))
    gds = tmp_path / f"{cell}.gds"
    ly.write(str(gds))
    ly, flat, l2n, reg = extract(gds, cell)
    h = pin_net(ly, flat, l2n, reg, "H")
    mims = db.Region(flat.begin_shapes_rec(ly.layer(*kit.LAYERS["MIM"]))).merged()
    on_h = [p for p in mims.each() if probe(l2n, reg, "MIM", inner_point(p)).cluster_id == h.cluster_id]
    assert on_h == []


# COMPOSER

PINS = ["A", "H", "G1", "VSS"]
MOS = {"unit": "sg13_lv_nmos", "w": 0.15, "l": 0.13, "fingers": 1, "pattern": "A", "dummies": 0,
       "well": "substrate", "ring": "ptap", "ring_net": "VSS",
       "nets": {"A": {"d": "H", "g": "G1", "s": "A", "b": "VSS"}}}


class Stand:
    """An array compiler that draws a 4 um Metal1 square and offers the ports it is given."""

    def __init__(self, ports):
        self.ports = ports

    def compile(self, ly, a, recipe):
        cell = ly.create_cell(a.name)
        route.rect(cell, "Metal1", 0, 0, 4, 4)
        return Built(cell, [f"X{a.name} H G1 A VSS sg13_lv_nmos w=0.15u l=0.13u ng=1"], self.ports[a.name])


def compose(monkeypatch, tmp_path, ports):
    recipe = spec.parse(tmp_path / "stand.yaml", {"cell": "stand", "pins": PINS,
                                                   "arrays": [dict(MOS, name=n) for n in ports]})
    monkeypatch.setattr(arrays, "compiler", lambda unit: Stand(ports))
    return blocks.compose(recipe)


def edge(net, x, **kw):
    return Port(net, "bottom", x, 0.29, **kw)


def rest(x):
    """The nets that every stand array leaves on Metal2 stubs, from x on."""
    return [edge("A", x), edge("G1", x + 0.8), edge("VSS", x + 1.6)]


def test_stubs_of_two_nets_too_close_are_refused(monkeypatch, tmp_path):
    ports = {"X1": [edge("H", 0.5), *rest(1.6)],
             "X2": [edge("H", 2.0), edge("A", 2.3), edge("G1", 3.0), edge("VSS", 3.6)]}
    with pytest.raises(spec.SpecError, match=r"collide: A and H on Metal2 .* under 0.21 um apart"):
        compose(monkeypatch, tmp_path, ports)


def test_a_stub_on_the_track_metal_is_refused(monkeypatch, tmp_path):
    ports = {"X1": [edge("H", 0.5, metal="Metal3"), *rest(1.2)], "X2": [edge("H", 0.5), *rest(1.2)]}
    with pytest.raises(spec.SpecError, match="stub of H on Metal3"):
        compose(monkeypatch, tmp_path, ports)


def test_a_net_on_a_pin_only_is_refused_in_a_cell_of_two_arrays(monkeypatch, tmp_path):
    ports = {"X1": [Port("H", "pin", metal="Metal1", box=(0, 0, 4, 4)), *rest(0.5)],
             "X2": [edge("H", 0.5), *rest(1.2)]}
    with pytest.raises(spec.SpecError, match="H leaves X1 on a pin only"):
        compose(monkeypatch, tmp_path, ports)


@pytest.mark.parametrize("keep", [0.0, 3.0, 6.0])
def test_clearance_pushes_the_channel_down(monkeypatch, tmp_path, keep):
    # H leaves on TopMetal2 and its TopMetal1 pad must keep `keep` off the array's bottom edge
    ports = {"X1": [edge("H", 2.0, metal="TopMetal2", clear={"TopMetal1": keep}), *rest(0.4)],
             "X2": [edge("H", 0.5), *rest(1.2)]}
    ly, top, _, _ = compose(monkeypatch, tmp_path, ports)
    tm1 = db.Region(top.shapes(ly.layer(*kit.LAYERS["TopMetal1"])))
    assert tm1.count() == 1
    gap = -tm1.bbox().top * kit.DBU          # the arrays' bottom edge is at y = 0
    _, y1, _, y2 = route.stack_pads("Metal3", "TopMetal2")["TopMetal1"]
    # with little to keep, the first track sits CHANNEL_GAP down and H on the second track
    least = blocks.CHANNEL_GAP + blocks.TRACK_PITCH + blocks.TRACK_W / 2 - y2
    assert gap == pytest.approx(max(keep, least), abs=kit.GRID + 1e-9)
    assert gap >= keep - 1e-9


class Sharing(Stand):
    """A stand compiler whose every array places a unit cell of one and the same name."""

    def __init__(self, ports, rename=False):
        super().__init__(ports)
        self.rename = rename

    def compile(self, ly, a, recipe):
        b = super().compile(ly, a, recipe)
        unit = ly.create_cell(f"unit_of_{a.name}" if self.rename else "unit")
        if self.rename:
            unit.name = "unit"
        route.rect(unit, "Metal1", 0, 0, 1, 1)
        b.cell.insert(db.CellInstArray(unit.cell_index(), db.Trans()))
        return b


@pytest.mark.parametrize("rename", [False, True])
def test_two_cells_of_one_name_are_refused(monkeypatch, tmp_path, rename):
    ports = {"X1": [edge("H", 0.5), *rest(1.2)], "X2": [edge("H", 0.5), *rest(1.2)]}
    recipe = spec.parse(tmp_path / "stand.yaml", {"cell": "stand", "pins": PINS,
                                                   "arrays": [dict(MOS, name=n) for n in ports]})
    monkeypatch.setattr(arrays, "compiler", lambda unit: Sharing(ports, rename))
    with pytest.raises(spec.SpecError, match=r"stand.yaml: arrays.X2: the layout has two cells named 'unit'"):
        blocks.compose(recipe)


def test_composed_tracks_follow_the_pin_order(built):
    ly = db.Layout()
    ly.read(str(built / "gds" / "sh_shielded.gds"))
    top = ly.cell("sh_shielded")
    texts = [s.text for s in top.shapes(ly.layer(*kit.LAYERS["Metal3.text"])).each() if s.is_text()]
    below = sorted((t for t in texts if t.y < 0), key=lambda t: -t.y)
    above = sorted((t for t in texts if t.y > 0), key=lambda t: t.y)
    assert [t.string for t in below] == ["A", "H", "SH", "VDD", "VSS"]
    assert [t.string for t in above] == ["G1", "G2"]


# BUILDS AT ONCE
def test_builds_at_once_do_not_collide(tmp_path):
    # The kit's PCell library writes preprocessed modules under fixed names in the temporary folder;
    # signoff builds its faults' copies at the same time, and such builds used to break each other.
    runs = [subprocess.Popen([sys.executable, "-m", "siklet", "build", "--out", str(tmp_path / str(k)),
                              "cells/pair_n.yaml", "cells/hold_switch.yaml"], cwd=ROOT,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) for k in range(6)]
    for run in runs:
        out, err = run.communicate(timeout=300)
        assert run.returncode == 0, err


# INNER NETS
def test_inner_nets_have_no_pin_or_port(built):
    recipe = spec.load(ROOT / "cells" / "dda.yaml")
    assert recipe.inner, "dda.yaml has no inner net"
    ly = db.Layout()
    ly.read(str(built / "gds" / "dda.gds"))
    top = ly.cell("dda")
    texts = {s.text.string for s in top.shapes(ly.layer(*kit.LAYERS["Metal3.text"])).each() if s.is_text()}
    assert texts == set(recipe.pins)
    head = next(line for line in (built / "spice" / "dda.spice").read_text().splitlines()
                if line.startswith(".subckt"))
    assert head.split()[2:] == recipe.pins


def test_inner_net_that_no_array_lands_on_is_refused(tmp_path):
    text = (ROOT / "cells" / "sh_shielded.yaml").read_text().replace("pins: [", "inner: [LOST]\npins: [", 1)
    path = tmp_path / "lost.yaml"
    path.write_text(text)
    with pytest.raises(spec.SpecError, match="lost.yaml: inner: no array lands on LOST"):
        blocks.compose(spec.load(path))
