import klayout.db as db
import pytest

from siklet import kit
from siklet.checks import kitlvs

from conftest import ROOT, _cell_name, cell_params

CELLS = sorted(_cell_name(p) for p in (ROOT / "cells").glob("*.yaml"))


def _layer(layout, name):
    return layout.layer(*kit.LAYERS[name])


def _edited_hold_switch(built, path, edit):
    layout = db.Layout()
    layout.read(str(built / "gds" / "hold_switch.gds"))
    edit(layout)
    layout.write(str(path))
    return str(path)


def _run_hold_switch(built, gds, run_dir):
    return kitlvs.run(gds, str(built / "cdl" / "hold_switch.cdl"), "hold_switch", str(run_dir))


# CLEAN CELLS

@pytest.mark.parametrize("cell", cell_params(CELLS, "kit_lvs"))
def test_kit_lvs_matches_own_netlist(built, cell, tmp_path):
    r = kitlvs.run(str(built / "gds" / f"{cell}.gds"), str(built / "cdl" / f"{cell}.cdl"), cell, str(tmp_path))
    assert r.ok, f"{cell}: {r.status}: {r.mismatches}"
    assert kitlvs.PASS_LINE in r.log


# WRONG NETLISTS

def test_kit_lvs_fails_on_a_wrong_netlist(built, tmp_path):
    cdl = (built / "cdl" / "hold_switch.cdl").read_text()
    swapped = cdl.replace("MM1 H G1 A SH", "MM1 H G1 A VSS")   # M1's body on VSS in the netlist only
    assert swapped != cdl
    path = tmp_path / "swapped.cdl"
    path.write_text(swapped)
    r = kitlvs.run(str(built / "gds" / "hold_switch.gds"), str(path), "hold_switch", str(tmp_path / "run"))
    assert not r.ok
    assert "deck summary: Status FAIL" in r.mismatches, r.mismatches


def test_kit_lvs_reads_no_x_lines(built, tmp_path):
    # The deck takes an X line of a kit device for a call of an undefined subcircuit.
    r = kitlvs.run(str(built / "gds" / "hold_switch.gds"), str(built / "spice" / "hold_switch.spice"),
                   "hold_switch", str(tmp_path))
    assert not r.ok and any("only in the layout" in m for m in r.mismatches), r.mismatches


# BROKEN LAYOUTS

def _tie(first, second):
    return lambda layout: _tie_tracks(layout, first, second)


def _tie_tracks(layout, first, second):
    top = layout.top_cell()
    tracks = db.Region(top.begin_shapes_rec(_layer(layout, "Metal3.pin")))
    labels = {}
    shapes = top.begin_shapes_rec(_layer(layout, "Metal3.text"))
    while not shapes.at_end():
        if shapes.shape().is_text():
            text = shapes.shape().text.transformed(shapes.trans())
            labels[text.string] = text.position()
        shapes.next()
    one, other = ([p.bbox() for p in tracks.each() if p.bbox().contains(labels[net])][0] for net in (first, second))

    # Metal2 strap clear of other Metal2, one Via2 on each track
    metal2 = db.Region(top.begin_shapes_rec(_layer(layout, "Metal2"))).sized(500)
    bottom, top_edge = min(one.bottom, other.bottom), max(one.top, other.top)
    for x in range(one.left + 500, one.right - 500, 50):
        strap = db.Box(x, bottom, x + 290, top_edge)
        if metal2.interacting(db.Region(strap)).is_empty():
            break
    else:
        raise AssertionError(f"no room for a Metal2 strap across the {first} and {second} tracks")
    top.shapes(_layer(layout, "Metal2")).insert(strap)
    for track in (one, other):
        y = track.center().y
        top.shapes(_layer(layout, "Via2")).insert(db.Box(x + 50, y - 95, x + 240, y + 95))


def _drop_gate_vias(layout):
    removed = 0
    via1 = _layer(layout, "Via1")
    for cell in layout.each_cell():
        gates = db.Region(cell.begin_shapes_rec(_layer(layout, "GatPoly")))
        for shape in list(cell.shapes(via1).each()):
            if not db.Region(shape.polygon).interacting(gates).is_empty():
                cell.shapes(via1).erase(shape)
                removed += 1
    assert removed == 2, f"{removed} Via1 on gate pads, not one per MOS"


def test_kit_lvs_fails_on_sh_tied_to_vss(built, tmp_path):
    gds = _edited_hold_switch(built, tmp_path / "sh_to_vss.gds", _tie("SH", "VSS"))
    r = _run_hold_switch(built, gds, tmp_path / "run")
    assert not r.ok
    assert "deck summary: Status FAIL" in r.mismatches, r.mismatches
    assert "hold_switch: layout net SH,VSS joins the labels SH, VSS" in r.mismatches, r.mismatches


@pytest.mark.xfail(strict=True, reason="listed miss: the kit's deck purges VDD and VSS of hold_switch, which "
                   "reach no device terminal, so it matches a layout with the two shorted; signoff lvs compares them")
def test_kit_lvs_fails_on_vdd_tied_to_vss(built, tmp_path):
    gds = _edited_hold_switch(built, tmp_path / "vdd_to_vss.gds", _tie("VDD", "VSS"))
    r = _run_hold_switch(built, gds, tmp_path / "run")
    assert not r.ok, "the kit's deck matched hold_switch with VDD strapped to VSS"


def test_kit_lvs_fails_without_gate_vias(built, tmp_path):
    gds = _edited_hold_switch(built, tmp_path / "no_gate_via1.gds", _drop_gate_vias)
    r = _run_hold_switch(built, gds, tmp_path / "run")
    assert not r.ok
    assert "deck summary: Status FAIL" in r.mismatches, r.mismatches
    for gate in ("G1", "G2"):
        assert f"hold_switch: pin None / {gate}: only in the schematic" in r.mismatches, r.mismatches


def test_kit_lvs_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        kitlvs.run(str(tmp_path / "none.gds"), str(tmp_path / "none.cdl"), "hold_switch", str(tmp_path))


# DECK LOG READER

SUMMARY = """\
{stamp} : Starting SG13G2 LVS Comparison in strict port mode.
{stamp} : {verdict}
23-Dec-2026 12:00:00 | INFO    | +------------------+------------------------------------------------+
23-Dec-2026 12:00:00 | INFO    | | Status           | {status:<46} |
23-Dec-2026 12:00:00 | INFO    | | Mode             | COMPARE                                        |
23-Dec-2026 12:00:00 | INFO    | | Outcome          | {outcome:<46} |
23-Dec-2026 12:00:00 | INFO    | | Errors           | {errors:<46} |
23-Dec-2026 12:00:00 | INFO    | +------------------+------------------------------------------------+
"""
STAMP = "2026-12-23 12:00:00 +0000: Memory Usage (406000K)"


def _log(verdict, status, outcome, errors):
    return SUMMARY.format(stamp=STAMP, verdict=verdict, status=status, outcome=outcome, errors=errors)


def test_log_with_pass_summary_passes():
    log = _log("INFO : Congratulations! Netlists match.", "PASS", "Comparison mode: PASS (netlists match).", 0)
    assert kitlvs.read_log(log) == []


def test_log_with_fail_summary_fails():
    log = _log("ERROR : Netlists don't match", "FAIL", "Comparison mode: FAIL (netlists do not match).", 1)
    problems = kitlvs.read_log(log)
    assert "deck printed: ERROR : Netlists don't match" in problems
    assert "deck printed: Outcome | Comparison mode: FAIL (netlists do not match)." in problems
    assert "deck summary: Status FAIL" in problems
    assert "deck summary: Errors 1" in problems


def test_log_with_fail_summary_and_pass_line_fails():
    log = _log("INFO : Congratulations! Netlists match.", "FAIL", "Comparison mode: FAIL (netlists do not match).", 1)
    assert "deck summary: Status FAIL" in kitlvs.read_log(log)


def test_log_without_verdict_fails():
    log = _log("LVS Total Run time 1.2 seconds", "UNKNOWN",
               "Comparison mode: completed (no explicit PASS/FAIL signature found).", 0)
    problems = kitlvs.read_log(log)
    assert "deck summary: Status UNKNOWN" in problems
    assert any(p.startswith("deck printed no PASS signature") for p in problems)


def test_empty_log_fails():
    problems = kitlvs.read_log("")
    assert "deck printed no Status row in its summary" in problems
    assert any(p.startswith("deck printed no PASS signature") for p in problems)


# DATABASE READER

def test_database_named_after_layout_file(tmp_path):
    assert kitlvs.database_path("gds/sh_to_vss.gds", str(tmp_path)) == str(tmp_path / "sh_to_vss.lvsdb")
    assert kitlvs.database_path("hold_switch.v2.gds", str(tmp_path)) == str(tmp_path / "hold_switch.lvsdb")


def test_run_without_database_fails(monkeypatch, tmp_path):
    # A stand-in deck prints a passing log and writes no database, and an old one must not be read.
    log = _log("INFO : Congratulations! Netlists match.", "PASS", "Comparison mode: PASS (netlists match).", 0)
    script = tmp_path / "run_lvs.py"
    script.write_text(f"import sys\nsys.stdout.write({log!r})\n")
    monkeypatch.setattr(kitlvs, "deck", lambda: str(script))
    gds, cdl = tmp_path / "sh_to_vss.gds", tmp_path / "hold_switch.cdl"
    gds.write_bytes(b"")
    cdl.write_text("")
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "sh_to_vss.lvsdb").write_text("left by an earlier run")
    r = kitlvs.run(str(gds), str(cdl), "hold_switch", str(tmp_path / "run"))
    assert not r.ok and r.status == "no database"
    assert r.mismatches == [f"{tmp_path / 'run' / 'sh_to_vss.lvsdb'}: the LVS deck wrote no database under this name"]
    assert r.log == log


def test_missing_database_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="wrote no database"):
        kitlvs.read_lvsdb(str(tmp_path / "hold_switch.lvsdb"), "hold_switch")


def test_garbled_database_fails(tmp_path):
    path = tmp_path / "hold_switch.lvsdb"
    path.write_text("#%lvsdb-klayout\nJ(\n W(hold_switch)\n U(0.001\n")
    with pytest.raises(ValueError, match="unreadable LVS database"):
        kitlvs.read_lvsdb(str(path), "hold_switch")


def test_empty_database_fails(tmp_path):
    path = tmp_path / "hold_switch.lvsdb"
    path.write_text("")
    with pytest.raises(ValueError, match="no cross-reference"):
        kitlvs.read_lvsdb(str(path), "hold_switch")


# RESISTOR ENDS

class _Device:
    def __init__(self, number, cls):
        self.number, self.cls = number, cls

    def id(self):
        return self.number

    def device_class(self):
        return self.cls


class _Terminal:
    def __init__(self, device, terminal):
        self._device, self.terminal = device, terminal

    def device(self):
        return self._device

    def terminal_id(self):
        return self.terminal


class _Ref:
    def __init__(self, first, second):
        self._first, self._second = first, second

    def first(self):
        return self._first

    def second(self):
        return self._second


def _lone_pair(cls, layout_end, schematic_end):
    layout, schematic = _Device(1, cls), _Device(7, cls)
    refs = [_Ref(_Terminal(layout, layout_end), None), _Ref(None, _Terminal(schematic, schematic_end))]
    return refs, {1: schematic}


@pytest.mark.parametrize("ends", [(0, 1), (1, 0)])
def test_swapped_resistor_ends_are_one_match(ends):
    refs, paired = _lone_pair(db.DeviceClassResistor(), *ends)
    assert kitlvs._unswapped(refs, paired) == []


def test_same_end_twice_stays_a_mismatch():
    refs, paired = _lone_pair(db.DeviceClassResistor(), 0, 0)
    assert len(kitlvs._unswapped(refs, paired)) == 2


def test_swapped_mos_ends_stay_a_mismatch():
    refs, paired = _lone_pair(db.DeviceClassMOS4Transistor(), 0, 2)
    assert len(kitlvs._unswapped(refs, paired)) == 2


def test_resistor_of_another_pair_stays_a_mismatch():
    refs, _ = _lone_pair(db.DeviceClassResistor(), 0, 1)
    assert len(kitlvs._unswapped(refs, {1: _Device(8, db.DeviceClassResistor())})) == 2
