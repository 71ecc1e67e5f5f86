import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from siklet import kit  # noqa: E402


def _cell_name(yaml_path):
    """The cell a description names (its `cell:` key), else the file's stem."""
    data = yaml.safe_load(yaml_path.read_text())
    if isinstance(data, dict) and isinstance(data.get("cell"), str):
        return data["cell"]
    return yaml_path.stem


# BENCH COPIES
def populate(folder, source, build):
    """signoff/ and benches/ of source, and the gds and spice views of build, in folder."""
    for part in ("signoff", "benches"):
        shutil.copytree(source / part, folder / part)
    for kind in ("gds", "spice"):
        shutil.copytree(build / kind, folder / "build" / kind)
    return folder


def replace_once(folder, path, old, new):
    """Edit one file of a copy, failing unless `old` occurs exactly once."""
    target = folder / path
    text = target.read_text()
    if text.count(old) != 1:
        pytest.fail(f"{path} holds {text.count(old)} copies of {old!r}, not one")
    target.write_text(text.replace(old, new))
    return folder


# LISTED MISSES OF THE DDA'S LAYOUT
DDA_LAYOUT = {
    "centroid": "listed miss: the DDA's inner nets carry no label, so the centroid check can't tell "
                "groups on inner nets apart",
}


def cell_params(cells, check, key=lambda c: c):
    """Cells as pytest params, with the DDA a strict listed miss of `check`."""
    return [pytest.param(c, id=str(key(c)), marks=pytest.mark.xfail(strict=True, reason=DDA_LAYOUT[check]))
            if key(c) == "dda" and check in DDA_LAYOUT else pytest.param(c, id=str(key(c))) for c in cells]


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """A folder of the session's own with gds/, spice/ and cdl/ of every cell of cells/*.yaml."""
    cells = sorted((ROOT / "cells").glob("*.yaml"))
    assert cells, "no cells/*.yaml to build"
    out = tmp_path_factory.mktemp("build")
    cmd = [sys.executable, "-m", "siklet", "build", "--out", str(out), *[str(p.relative_to(ROOT)) for p in cells]]
    run = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, f"{' '.join(cmd)} exited {run.returncode}\n{run.stdout}\n{run.stderr}"
    for yaml_path in cells:
        name = _cell_name(yaml_path)
        for kind in ("gds", "spice", "cdl"):
            path = out / kind / f"{name}.{kind}"
            assert path.is_file(), f"the build wrote no {kind}/{path.name} for {yaml_path.name}"
    return out


def patched_copy(tmp_path, patch, patched_file):
    """siklet/ and cells/ copied under tmp_path with a planted fault applied; returns the copy's root."""
    tree = tmp_path / "tree"
    ignore = shutil.ignore_patterns("__pycache__", "*.pyc")
    shutil.copytree(ROOT / "siklet", tree / "siklet", ignore=ignore)
    shutil.copytree(ROOT / "cells", tree / "cells", ignore=ignore)
    run = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tree,
                         capture_output=True, text=True)
    assert run.returncode == 0, f"the planted fault no longer applies:\n{run.stdout}\n{run.stderr}"
    assert f"patching file {patched_file}" in run.stdout, run.stdout
    assert not list(tree.rglob("*.rej")), "the patch left rejects"
    assert "DELIBERATE TEST BUG" in (tree / patched_file).read_text()
    return tree


def build_recipe(tmp_path, data):
    """`siklet build` of a recipe mapping written to tmp_path; returns (completed run, recipe path, out)."""
    path = tmp_path / f"{data['cell']}.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    out = tmp_path / "out"
    run = subprocess.run([sys.executable, "-m", "siklet", "build", "--out", str(out), str(path)],
                         cwd=ROOT, capture_output=True, text=True)
    return run, path, out


def refused(tmp_path, data, key, *words):
    """The build fails naming the file and the key, and writes nothing for the cell."""
    run, path, out = build_recipe(tmp_path, data)
    assert run.returncode != 0, run.stdout
    assert str(path) in run.stderr and key in run.stderr, run.stderr
    for w in words:
        assert w in run.stderr, run.stderr
    assert not list(out.rglob(f"{data['cell']}.*")), list(out.rglob("*"))
    return run.stderr


# PLANTED CASES THROUGH THE KIT'S DECK
def plant_cases(folder, cases, draw, top, pitch_um):
    """One GDS in folder with every case as its own top cell, and a flat cell `top` holding them all on
    a pitch; returns (path, {case name: its frame in top})."""
    ly = db.Layout()
    ly.dbu = kit.DBU
    deck = ly.create_cell(top)
    frames = {}
    columns = math.ceil(math.sqrt(len(cases)))
    for k, case in enumerate(cases):
        cell = ly.create_cell(case.name)
        draw(cell, case)
        shift = db.DVector(pitch_um * (k % columns), pitch_um * (k // columns))
        deck.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift)))
        frames[case.name] = cell.dbbox().moved(shift).enlarged(1.0, 1.0)
    deck.flatten(False)
    path = folder / "planted.gds"
    ly.write(str(path))
    return path, frames


KIT_DRC_CRASH = ("Traceback", "Signal number:", "CalledProcessError")


def run_kit_drc(path, top, run_dir, *options):
    """The kit's run_drc.py without density on one thread: (exit status, log tail, reports).
    A deck that crashed fails here, whatever reports it left."""
    script = os.path.join(kit.klayout_tech(), "tech", "drc", "run_drc.py")
    assert os.path.isfile(script), f"{script} is missing: the kit's DRC can't run, so this fails"
    # KLayout 0.30.8 crashed in sg13g2_maximal.drc with 8 threads on a clean cell (CI of 8a6aee4,
    # exit 11 from its signal handler); --density_thr sets the thread count of every table.
    cmd = [sys.executable, script, f"--path={path}", f"--run_dir={run_dir}", f"--topcell={top}", "--no_density",
           "--density_thr=1", *options]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=900)
    log = f"{p.stdout[-2000:]}{p.stderr[-2000:]}"
    crash = [m for m in KIT_DRC_CRASH if m in p.stdout or m in p.stderr]
    assert not crash, f"the kit's DRC crashed on {path} (exit {p.returncode}, {crash}): {log}"
    reports = sorted(Path(run_dir).glob("*.lyrdb"))
    assert reports, f"the kit's DRC wrote no report (exit {p.returncode}): {log}"
    return p.returncode, log, reports


def kit_drc_flags(path, frames, top, run_dir, *options):
    """The kit's run_drc.py (no density) on path: ({case name: rules raised}, rules the deck ran,
    report count, log). Every marker must lie in exactly one case's frame."""
    _, log, reports = run_kit_drc(path, top, run_dir, *options)

    flags, categories = {name: set() for name in frames}, set()
    for report_path in reports:
        report = rdb.ReportDatabase("")
        report.load(str(report_path))
        assert report.top_cell_name == top, f"a report of {report.top_cell_name}, not {top}"
        categories |= {c.name() for c in report.each_category()}
        for item in report.each_item():
            rule = report.category_by_id(item.category_id()).name()
            for value in item.each_value():
                shape = value.edge_pair() if value.is_edge_pair() else value.polygon() if value.is_polygon() else value.box()
                centre = shape.bbox().center()
                owners = [name for name, frame in frames.items() if frame.contains(centre)]
                assert len(owners) == 1, f"a {rule} marker at {centre} lies in {owners or 'no case'}"
                flags[owners[0]].add(rule)
    return flags, categories, len(reports), log
