"""Every emitted array through the kit's KLayout LVS deck (run_lvs.py, deep mode) against its own netlist.

The deck reads the CDL view (M and C elements); the SPICE view's X lines are taken by it for
undefined subcircuits, which the last case shows as a failure rather than a pass.
"""
import pytest

from siklet.checks import kitlvs

from conftest import ROOT, _cell_name

CELLS = sorted(_cell_name(p) for p in (ROOT / "cells").glob("*.yaml"))


@pytest.mark.parametrize("cell", CELLS)
def test_kit_lvs_matches_own_netlist(built, cell, tmp_path):
    r = kitlvs.run(str(built / "gds" / f"{cell}.gds"), str(built / "cdl" / f"{cell}.cdl"), cell, str(tmp_path))
    assert r.ok, f"{cell}: {r.status}: {r.mismatches}"


def test_kit_lvs_fails_on_a_wrong_netlist(built, tmp_path):
    cdl = (built / "cdl" / "hold_switch.cdl").read_text()
    swapped = cdl.replace("MM1 H G1 A SH", "MM1 H G1 A VSS")   # M1's body on VSS in the netlist only
    assert swapped != cdl
    p = tmp_path / "swapped.cdl"
    p.write_text(swapped)
    r = kitlvs.run(str(built / "gds" / "hold_switch.gds"), str(p), "hold_switch", str(tmp_path / "run"))
    assert not r.ok


def test_kit_lvs_reads_no_x_lines(built, tmp_path):
    r = kitlvs.run(str(built / "gds" / "hold_switch.gds"), str(built / "spice" / "hold_switch.spice"),
                   "hold_switch", str(tmp_path))
    assert not r.ok and any("only in the layout" in m for m in r.mismatches)


def test_kit_lvs_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        kitlvs.run(str(tmp_path / "none.gds"), str(tmp_path / "none.cdl"), "hold_switch", str(tmp_path))


def test_kit_lvs_missing_database_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        kitlvs.read_lvsdb(str(tmp_path / "hold_switch.lvsdb"), "hold_switch")
