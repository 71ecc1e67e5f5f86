# Reads the run logs and decks of the last `signoff sim` of a DDA bench (build/signoff/shielded_sh.sim.BENCH/spec/BENCH/*/, here or in --project) and merges them into doc/dda/BENCH.csv, each row stamped with the commit it ran on.
import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402

HERE = Path(__file__).resolve().parent
BENCHES = {
    "loop": ["gain_db", "pm_deg"],
    "track": ["track_uv", "sense_drift_fa", "sense_vds_mv", "sense_current_pct"],
    "range": ["range_low_v", "range_high_v", "headroom_v", "tail_cascode_margin_mv", "tail_bottom_margin_mv",
              "supply_ua"],
}
KEY = ["corner", "temp_c", "vdd_v", "vin_v"]
PER_VIN = re.compile(rf"^(?P<name>[a-z]\w*?)_vin(?P<tag>\d{{3}})\s*=\s*(?P<value>{post.NUMBER})\s*$", re.I | re.M)


def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"collect: git {' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def corner_names(project):
    limits = project / "signoff" / "shielded_sh.limits.toml"
    try:
        return [corner["name"] for corner in tomllib.loads(limits.read_text())["corner"]]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as e:
        raise SystemExit(f"collect: {limits} gives no corner names: {e}")


def conditions(deck, folder, corners):
    """(corner, temperature, vdd): the corner that the run's folder is named after, .temp and .param vdd of its deck."""
    text = deck.read_text()
    named = [name for name in corners if folder.name == name or folder.name.startswith(name + "_")]
    temp = re.search(r"(?m)^\.temp\s+(\S+)", text)
    vdd = re.search(r"(?m)^\.param vdd=(\S+)", text)
    if not (named and temp and vdd):
        raise SystemExit(f"collect: {deck} lacks a known corner in its folder's name, a .temp or a .param vdd line")
    return max(named, key=len), f"{float(temp[1]):g}", f"{float(vdd[1]):g}"


def rows_of(bench, folder, stamp, corners):
    figures = BENCHES[bench]
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise SystemExit(f"collect: {path} is missing")
    corner, temp, vdd = conditions(deck, folder, corners)
    text = log.read_text(errors="replace")
    problem = post.problem(text, figures)
    status = f"void: {problem}" if problem else "clean"

    rows = []
    per_vin = {}
    for match in PER_VIN.finditer(text):
        vin = f"{int(match['tag']) / 100:g}"
        per_vin.setdefault(vin, {})[match["name"]] = match["value"]
    for vin, values in sorted(per_vin.items()):
        rows.append({"corner": corner, "temp_c": temp, "vdd_v": vdd, "vin_v": vin, **values,
                     "status": status, "commit": stamp})

    whole = {}
    if not problem:
        for name in figures:
            whole[name] = f"{post.figure_value(post.figure_lines(text, name)[0]):g}"
    rows.append({"corner": corner, "temp_c": temp, "vdd_v": vdd, "vin_v": "all", **whole,
                 "status": status, "commit": stamp})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the last signoff sim of a DDA bench into doc/dda/BENCH.csv.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--project", type=Path, default=ROOT,
                        help="the copy of the project that signoff sim ran in (default: this checkout)")
    args = parser.parse_args(argv)

    runs = args.project / "build" / "signoff" / f"shielded_sh.sim.{args.bench}" / "spec" / args.bench
    folders = sorted(path for path in runs.glob("*") if path.is_dir())
    if not folders:
        raise SystemExit(f"collect: no runs under {runs}; run signoff sim first")

    dirty = git("status", "--porcelain", "--", "benches", "cells", "siklet", "signoff")
    stamp = git("rev-parse", "--short", "HEAD") + ("+uncommitted" if dirty else "")
    corners = corner_names(args.project)
    new = [row for folder in folders for row in rows_of(args.bench, folder, stamp, corners)]

    table = HERE / f"{args.bench}.csv"
    old = list(csv.DictReader(table.open())) if table.is_file() else []
    replaced = {tuple(row[key] for key in KEY[:3]) for row in new}
    kept = [row for row in old if tuple(row[key] for key in KEY[:3]) not in replaced]
    rows = sorted(kept + new, key=lambda row: (row["corner"], float(row["temp_c"]), float(row["vdd_v"]),
                                               row["vin_v"] == "all", row["vin_v"]))

    columns = list(KEY)
    for row in rows:
        columns += [name for name in row if name not in columns and name not in ("status", "commit")]
    columns += ["status", "commit"]
    with table.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, restval="")
        writer.writeheader()
        writer.writerows(rows)
    for row in new:
        if row["vin_v"] == "all":
            print(f"{args.bench} {row['corner']} {row['temp_c']} C {row['vdd_v']} V: {row['status']}")
    print(f"wrote {table.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
