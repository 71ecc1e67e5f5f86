import textwrap

import klayout.db as db
import klayout.rdb as rdb
import pytest

from siklet import kit

from conftest import ROOT, _cell_name, run_kit_drc

CELLS = sorted(_cell_name(p) for p in (ROOT / "cells").glob("*.yaml"))
NBL_SHORT_UM = 0.25       # nBuLay edge this far inside the NWell ring's inner edge


def kit_drc(gds, cell, run_dir):
    """The kit's run_drc.py without density; returns (rules fired with their counts, exit status, log tail)."""
    status, log, reports = run_kit_drc(gds, cell, run_dir)

    # every rule counts, none is filtered
    fired = {}
    for path in reports:
        report = rdb.ReportDatabase("")
        report.load(str(path))
        assert report.top_cell_name == cell, f"{path.name} is a report of {report.top_cell_name}, not {cell}"
        assert any(True for _ in report.each_category()), f"{path.name} lists no rule: the deck did not run"
        for item in report.each_item():
            name = report.category_by_id(item.category_id()).name()
            fired[name] = fired.get(name, 0) + 1
    return fired, status, log


@pytest.mark.parametrize("cell", CELLS)
def test_kit_drc_clean_without_density(built, cell, tmp_path):
    fired, status, log = kit_drc(built / "gds" / f"{cell}.gds", cell, tmp_path / "drc")
    assert not fired, f"{cell}: kit DRC rules fired: {fired}"
    assert status == 0, f"{cell}: the kit's DRC exited {status} with a clean report: {log}"


def test_kit_drc_fails_an_nbulay_short_of_the_ring(built, tmp_path):
    # The isolated-body check passes this layout, because it judges only the body's tie, so the
    # well's construction rests on this deck.
    ly = db.Layout()
    ly.read(str(built / "gds" / "hold_switch.gds"))
    shapes = ly.cell("M1").shapes(ly.layer(*kit.LAYERS["nBuLay"]))
    nbulay = db.Region(shapes)
    assert not nbulay.is_empty(), "M1 of hold_switch has no nBuLay to pull back"
    overlap = kit.ISO_RING_WIDTH - kit.ISO_NBL_INSET
    shapes.clear()
    shapes.insert(nbulay.sized(-int(round((overlap + NBL_SHORT_UM) / kit.DBU))))
    gds = tmp_path / "nbl_short.gds"
    ly.write(str(gds))

    fired, status, log = kit_drc(gds, "hold_switch", tmp_path / "drc")
    assert "nmosi.b" in fired, f"the kit's DRC missed an nBuLay {NBL_SHORT_UM} um short of the ring: {fired}"
    assert status == 1, f"the kit's DRC exited {status} on violations: {log}"


FAKE_CRASH = """\
    import pathlib, sys
    run_dir = pathlib.Path([a for a in sys.argv if a.startswith("--run_dir=")][0].split("=", 1)[1])
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "x_main.lyrdb").write_text("")
    print("ERROR: Signal number: 11")
    sys.exit(11)
"""


def test_kit_drc_fails_a_crashed_deck(tmp_path, monkeypatch):
    # a report from an earlier table and a crash in the next one
    deck = tmp_path / "klayout" / "tech" / "drc"
    deck.mkdir(parents=True)
    (deck / "run_drc.py").write_text(textwrap.dedent(FAKE_CRASH))
    monkeypatch.setattr(kit, "klayout_tech", lambda: str(tmp_path / "klayout"))
    with pytest.raises(AssertionError, match="crashed"):
        run_kit_drc(tmp_path / "a.gds", "a", tmp_path / "drc")


def test_kit_drc_fails_a_missing_gds(tmp_path):
    with pytest.raises(AssertionError, match="no report"):
        run_kit_drc(tmp_path / "missing.gds", "missing", tmp_path / "drc")
