import csv
import dataclasses
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from siklet.sizing import dda, gm_id, hold

DROP = object()


def edited(tmp_path, changes, source=dda.DEFAULT, name="dda.yaml"):
    """A decisions file with values changed (dotted keys), or dropped with DROP, in tmp_path."""
    data = yaml.safe_load(source.read_text())
    for dotted, value in changes.items():
        *outer, key = dotted.split(".")
        block = data
        for part in outer:
            block = block[part]
        if value is DROP:
            del block[key]
        else:
            block[key] = value
    path = tmp_path / name
    path.write_text(yaml.safe_dump(data))
    return path


def refused(path, key):
    with pytest.raises(dda.DecisionError) as caught:
        dda.load(path)
    assert str(path) in str(caught.value)
    assert caught.value.key == key, str(caught.value)


def size_refused(path, key, hold_decisions=None):
    with pytest.raises(dda.DecisionError) as caught:
        dda.size(dda.load(path), hold_decisions)
    assert caught.value.key == key, str(caught.value)
    return caught.value


@pytest.fixture(scope="module")
def design():
    return dda.size(dda.load())


# COMMITTED DECISIONS
def test_committed_decisions_size_within_every_bound(design):
    assert set(design.devices) == {"main", "input_cascode", "tail.bottom", "tail.cascode", "aux.pair", "aux.tail",
                                   "fold.source", "fold.cascode", "load.bottom", "load.cascode", "second.source",
                                   "second.sink"}
    for name, device in design.devices.items():
        assert 0.15 <= device.w <= 10.0, name
        assert device.w == pytest.approx(round(device.w / 0.005) * 0.005, abs=1e-9), name
    assert design.supply <= 6e-6
    assert design.headroom[0] >= 0.1
    assert design.saturation[0] >= 0
    assert design.loop_db >= 80


def test_main_pair_comes_from_the_hold_decisions(tmp_path):
    decided = hold.load(edited(tmp_path, {"sense.w": 2.0, "sense.bias": "60n"}, hold.DEFAULT, "hold.yaml"))
    devices = dda.size(dda.load(), decided).devices
    assert (devices["main"].w, devices["main"].l, devices["main"].current) == pytest.approx((2.0, 0.5, 60e-9))
    assert devices["tail.bottom"].current == pytest.approx(120e-9)
    assert "sense" not in yaml.safe_load(dda.DEFAULT.read_text())


def test_supply_adds_every_branch(design):
    # two fold sources of 100 nA, the second stage's 2.5 uA and five bias branches of 100 nA
    assert design.supply == pytest.approx(2 * 100e-9 + 2.5e-6 + 5 * 100e-9, rel=1e-12)


# A W BY HAND
def table_rows(device, temp, l):
    with open(gm_id.TABLE) as f:
        rows = list(csv.reader(line for line in f if not line.startswith("#")))
    return [(float(r[4]), float(r[5]), float(r[6])) for r in rows[1:]
            if r[0] == device and float(r[1]) == temp and float(r[2]) == l]


def test_tail_bottom_width_by_hand_from_the_table(design):
    # 100 nA at gm/ID 24 /V, L = 4 um, 85 C: the two rows either side of 24 /V give ID/W by
    # interpolating log(ID/W) in gm/ID, and W = 100 nA / (ID/W). The table gave 4.155 um at commit 813059d.
    rows = table_rows("nmos", 85, 4.0)
    above, below = next((a, b) for a, b in zip(rows, rows[1:]) if a[1] >= 24 >= b[1])
    share = (above[1] - 24) / (above[1] - below[1])
    density = above[0] * (below[0] / above[0]) ** share
    width = 100e-9 / density
    assert design.devices["tail.bottom"].w == pytest.approx(width, abs=0.0025)
    assert design.devices["tail.bottom"].w == pytest.approx(4.155, rel=0.02)
    assert design.devices["tail.bottom"].gm == pytest.approx(24 * 100e-9, rel=0.005)


# GAIN
def test_gain_estimates_follow_the_devices_gm_and_gds(design):
    d = design.devices
    cascoded_main = d["main"].gds / (d["input_cascode"].gm / d["input_cascode"].gds)
    fold_node = d["fold.source"].gds + d["aux.pair"].gds + cascoded_main
    up = d["fold.cascode"].gm / d["fold.cascode"].gds / fold_node
    down = d["load.cascode"].gm / d["load.cascode"].gds / d["load.bottom"].gds
    assert design.gain1 == pytest.approx(d["main"].gm / (1 / up + 1 / down), rel=1e-9)
    assert design.gain2 == pytest.approx(d["second.source"].gm / (d["second.source"].gds + d["second.sink"].gds),
                                         rel=1e-9)
    assert design.loop_db == pytest.approx(20 * math.log10(design.gain1 * design.gain2))
    assert design.unity_hz == pytest.approx(d["main"].gm / (2 * math.pi * 0.2e-12))


def test_intrinsic_gain_against_an_op_of_the_kit_model(design):
    # The load's bottom device (0.98/4 um at its branch current, |Vds| 0.3 V, 85 C), whose width is
    # the table's own, so the table and the op must agree closely.
    op = dda.operating_point(design)
    device = design.devices["load.bottom"]
    gm, gds = op["load.bottom"]
    assert device.gm == pytest.approx(gm, rel=0.02)
    assert device.gm / device.gds == pytest.approx(gm / gds, rel=0.03)


def ngspice_gives(monkeypatch, stdout, returncode=0):
    def run(*args, **kwargs):
        return subprocess.CompletedProcess(args, returncode, stdout, "")
    monkeypatch.setattr(dda.subprocess, "run", run)
    monkeypatch.setattr(dda, "_OP_CACHE", {})


SENSE_LOG = "op vgs 0.2026\nop ids 5.0138E-08\nend of op\n"


@pytest.mark.parametrize("stdout, returncode", [
    (SENSE_LOG, 1),
    (SENSE_LOG.replace("op vgs 0.2026\n", ""), 0),
    (SENSE_LOG.replace("end of op\n", ""), 0),
    (SENSE_LOG.replace("0.2026", "0.2026x"), 0),
    (SENSE_LOG.replace("0.2026", "-5.75"), 0),
    (SENSE_LOG + "op vgs 0.21\n", 0),
    (SENSE_LOG + "Error: singular matrix\n", 0),
    (SENSE_LOG.replace("5.0138E-08", "5.06E-08"), 0),
], ids=["exit", "missing", "cut", "garbled", "negative", "repeated", "error", "current"])
def test_failed_or_garbled_sense_op_is_an_error(monkeypatch, stdout, returncode):
    ngspice_gives(monkeypatch, stdout, returncode)
    with pytest.raises(RuntimeError):
        dda.sense_vgs(hold.load(), 27)


def test_fake_sense_log_is_read(monkeypatch):
    ngspice_gives(monkeypatch, SENSE_LOG)
    assert dda.sense_vgs(hold.load(), 27) == pytest.approx(0.2026)


def test_device_op_whose_drain_is_off_its_vds_is_an_error(monkeypatch, design):
    lines = []
    for k in range(len(design.devices)):
        lines += [f"op {k} gm 1e-6", f"op {k} gds 1e-8", f"op {k} vds {0.3 if k else 0.3011}"]
    ngspice_gives(monkeypatch, "\n".join(lines) + "\nend of op\n")
    with pytest.raises(RuntimeError, match="main at 0.3011 V"):
        dda.operating_point(design)


def test_missing_ngspice_is_an_error(monkeypatch):
    monkeypatch.setattr(dda, "_OP_CACHE", {})
    monkeypatch.setenv("PATH", "")
    with pytest.raises(RuntimeError, match="ngspice did not run"):
        dda.sense_vgs(hold.load(), 27)


# LEAST AND GREATEST
@pytest.mark.parametrize("values, expected", [({27: 0.15, 85: 0.21}, (0.15, 27)), ({27: 0.21, 85: 0.15}, (0.15, 85))])
def test_least_picks_the_smaller_in_either_order(values, expected):
    assert dda.least(values) == expected


@pytest.mark.parametrize("values, expected", [({27: 0.06, 85: 0.08}, (0.08, 85)), ({27: 0.08, 85: 0.06}, (0.08, 27))])
def test_greatest_picks_the_larger_in_either_order(values, expected):
    assert dda.greatest(values) == expected


# BOUNDS OF THE DESIGN
def checked(design, **changes):
    dda.check(dataclasses.replace(design, **changes), dda.load())


def check_refused(design, key, **changes):
    with pytest.raises(dda.DecisionError) as caught:
        checked(design, **changes)
    assert caught.value.key == key, str(caught.value)
    return str(caught.value)


def test_supply_just_past_the_bound_is_refused(tmp_path):
    # 0.2 uA of fold sources, 2.5 uA of second stage and five bias branches
    path = edited(tmp_path, {"bias.branch": "0.662u"})
    error = size_refused(path, "bounds.supply")
    assert "6.01 uA" in str(error) and error.allowed == "at most 6 uA"
    assert dda.size(dda.load(edited(tmp_path, {"bias.branch": "0.66u"}))).supply == pytest.approx(6e-6)


@pytest.mark.parametrize("source", [{27: 0.099, 85: 0.2}, {27: 0.2, 85: 0.099}])
def test_headroom_just_under_the_bound_is_refused(design, source):
    text = check_refused(design, "bounds.headroom", source=source, tail_vstar={27: 0.05, 85: 0.05})
    cold = min(source, key=source.get)
    assert f"0.099 V above VSS at VIN 0.35 V and {cold} C" in text


def test_headroom_on_the_bound_passes(design):
    checked(design, source={27: 0.1, 85: 0.2}, tail_vstar={27: 0.05, 85: 0.05})


def test_headroom_just_under_the_bound_from_the_sense_op(monkeypatch):
    real = dda.sense_vgs

    def vgs(hold_decisions, temp, pdk_root=None):
        return 0.35 - 0.099 if temp == 27 else real(hold_decisions, temp, pdk_root)
    monkeypatch.setattr(dda, "sense_vgs", vgs)
    with pytest.raises(dda.DecisionError) as caught:
        dda.size(dda.load())
    assert caught.value.key == "bounds.headroom"
    assert "0.099 V above VSS" in str(caught.value)


@pytest.mark.parametrize("vstar", [{27: 0.151, 85: 0.1}, {27: 0.1, 85: 0.211}])
def test_tail_out_of_saturation_is_refused(design, vstar):
    text = check_refused(design, "tail", source={27: 0.15, 85: 0.21}, tail_vstar=vstar)
    assert ("27 C" if vstar[27] > 0.15 else "85 C") in text


def test_tail_just_saturated_passes(design):
    checked(design, source={27: 0.15, 85: 0.21}, tail_vstar={27: 0.149, 85: 0.209})


def test_a_weak_inversion_short_of_the_tail_is_refused(tmp_path):
    size_refused(edited(tmp_path, {"tail.bottom.gm_id": 14}), "tail")


def test_auxiliary_common_mode_just_under_its_tail_is_refused(tmp_path, design):
    margin = design.aux_saturation[0]
    need = 0.6 - margin
    size_refused(edited(tmp_path, {"aux.common_mode": round(need - 0.001, 6)}), "aux.common_mode")
    dda.size(dda.load(edited(tmp_path, {"aux.common_mode": round(need + 0.001, 6)})))


@pytest.mark.parametrize("key, low, high", [
    ("output_at_1v2", 0.33, 0.8699), ("output_at_1v2", 0.3301, 0.95),
    ("output_at_1v08", 0.33, 0.8199), ("output_at_1v08", 0.3301, 0.9),
])
def test_output_range_just_short_is_refused(design, key, low, high):
    vdd = design.output[key][0]
    output = dict(design.output, **{key: (vdd, low, high)})
    assert key in check_refused(design, f"bounds.{key}", output=output)


def test_output_range_on_the_bounds_passes(design):
    checked(design, output={"output_at_1v2": (1.2, 0.33, 0.87), "output_at_1v08": (1.08, 0.33, 0.82)})


def test_a_weak_second_stage_source_is_refused_at_the_low_supply(tmp_path):
    # gm/ID 7 /V is a V* of 0.29 V, which leaves 1.08 V short of 0.82 V but 1.2 V above 0.87 V
    size_refused(edited(tmp_path, {"second_stage.source.gm_id": 7}), "bounds.output_at_1v08")


class Skewed(gm_id.Tables):
    """The committed tables with gm/ID at one temperature scaled, so that its V* grows or shrinks."""

    def __init__(self, temp, factor):
        base = gm_id.load()
        super().__init__(base.curves, base.path)
        self.temp, self.factor = temp, factor

    def at(self, device, temp, l, density, where):
        point = super().at(device, temp, l, density, where)
        return dataclasses.replace(point, gm_id=point.gm_id * (self.factor if temp == self.temp else 1))


@pytest.mark.parametrize("temp, factor", [(27, 0.7), (85, 1.4), (85, 0.7), (27, 1.4)])
def test_output_range_takes_the_larger_vstar_of_both_temperatures(monkeypatch, temp, factor):
    # V* runs 0.15 to 0.2 V at 27 C and 0.17 to 0.2 V at 85 C on the committed table, so each
    # skew puts the larger V* at a known temperature.
    monkeypatch.setattr(dda, "check", lambda design, decisions: None)
    design = dda.size(dda.load(), tables=Skewed(temp, factor))
    source, sink = design.devices["second.source"], design.devices["second.sink"]
    other = {27: 85, 85: 27}
    larger = temp if factor < 1 else other[temp]
    assert source.vstar[larger] > source.vstar[other[larger]]
    assert sink.vstar[larger] > sink.vstar[other[larger]]
    for key, vdd in (("output_at_1v2", 1.2), ("output_at_1v08", 1.08)):
        assert design.output[key] == pytest.approx((vdd, sink.vstar[larger], vdd - source.vstar[larger]))


@pytest.mark.parametrize("ratio, passes", [(0.4079, False), (0.4081, True)])
def test_auxiliary_pair_must_reach_the_trim_range(tmp_path, ratio, passes):
    # The auxiliary tail is 2 x ratio x gm_main / 24 /V, and the main pair draws gm_main x 34 mV at
    # the trim's end, so the two meet at a ratio of 24 x 0.034 / 2 = 0.408.
    path = edited(tmp_path, {"aux.gm_ratio": ratio})
    if passes:
        dda.size(dda.load(path))
    else:
        size_refused(path, "aux.gm_ratio")


def test_trim_range_under_four_sigma_of_the_sized_offset_is_refused(tmp_path, design):
    least = 4 * design.offset
    for below, passes in ((1e-6, False), (-1e-6, True)):
        decided = hold.load(edited(tmp_path, {"trim.range": least - below}, hold.DEFAULT, "hold.yaml"))
        if passes:
            dda.size(dda.load(), decided)
        else:
            error = size_refused(dda.DEFAULT, "trim.range", decided)
            assert str(tmp_path / "hold.yaml") in str(error)


def test_offset_terms_of_the_main_pair_match_the_hold_figures(design):
    # 1/0.5 um nmos: sigma_vt 5.515 mV, sqrt(2) of it 7.80 mV (doc/leakage-budget.md)
    assert design.offset_terms["main vt"] == pytest.approx(7.80e-3, rel=2e-3)
    assert design.offset == pytest.approx(math.sqrt(sum(t ** 2 for t in design.offset_terms.values())))


def test_fold_current_that_leaves_no_load_branch_is_refused(tmp_path, design):
    used = design.devices["main"].current + design.devices["aux.pair"].current
    size_refused(edited(tmp_path, {"fold.current": used - 1e-9}), "fold.current")


@pytest.mark.parametrize("key, value", [
    ("load.bottom.gm_id", 7),       # W far under 0.15 um at the branch current
    ("tail.cascode.gm_id", 27),     # past the table's weak-inversion peak at 85 C
    ("second_stage.sink.gm_id", 2),  # under the table's least, where 0.3 V no longer saturates it
])
def test_gm_id_that_no_kit_device_meets_is_refused(tmp_path, key, value):
    size_refused(edited(tmp_path, {key: value}), key)


def test_length_missing_from_the_table_is_refused(tmp_path):
    error = size_refused(edited(tmp_path, {"fold.cascode.l": 3.0}), "fold.cascode.l")
    assert "python3 -m siklet.sizing.gm_id" in str(error)


def test_gain_boosted_topology_loads_but_is_not_sized(tmp_path):
    size_refused(edited(tmp_path, {"topology": "gain_boosted"}), "topology")


# DECISIONS FILE
def test_missing_file(tmp_path):
    refused(tmp_path / "absent.yaml", "(file)")


@pytest.mark.parametrize("text, key", [("tail: [\n", "line 2"), ("- tail\n", "(file)"), ("", "(file)")])
def test_garbled_or_non_mapping_file(tmp_path, text, key):
    path = tmp_path / "dda.yaml"
    path.write_text(text)
    refused(path, key)


def test_missing_section(tmp_path):
    data = yaml.safe_load(dda.DEFAULT.read_text())
    del data["compensation"]
    path = tmp_path / "dda.yaml"
    path.write_text(yaml.safe_dump(data))
    refused(path, "compensation")


@pytest.mark.parametrize("key, value", [
    ("topology", "single_stage"), ("tail.middle", {"l": 1.0, "gm_id": 20}), ("tail.bottom.w", 1.0),
    ("tail.bottom.gm_id", DROP), ("aux.pair", [4.0, 24]), ("fold.current", "100 nA"), ("fold.current", "nan"),
    ("second_stage.current", float("inf")), ("compensation.capacitor", True), ("compensation.resistor", None),
    ("bias.count", 1.5), ("bias.count", -1), ("bias.count", 21), ("bounds.supply", DROP),
    ("bounds.output_at_1v2.mid", 0.6),
])
def test_bad_key_or_value(tmp_path, key, value):
    refused(edited(tmp_path, {key: value}), key)


@pytest.mark.parametrize("key, value", [
    ("tail.bottom.l", 0.13), ("tail.bottom.l", 10.0), ("fold.source.gm_id", 38), ("aux.gm_ratio", 1.0),
    ("aux.common_mode", 1.08), ("bias.count", 0), ("bias.count", 20), ("bounds.supply", "6u"),
    ("bounds.supply", "5u"), ("bounds.headroom", 0.1), ("bounds.headroom", 0.12),
    ("bounds.output_at_1v2.low", 0.33), ("bounds.output_at_1v2.high", 0.87), ("bounds.output_at_1v08.high", 0.82),
    ("bounds.output_at_1v08.low", 0.3),
])
def test_value_on_bound_loads(tmp_path, key, value):
    dda.load(edited(tmp_path, {key: value}))


@pytest.mark.parametrize("key, value, allowed", [
    ("tail.bottom.l", 0.12, "0.13 to 10 um"),
    ("tail.bottom.l", 10.01, "0.13 to 10 um"),
    ("fold.source.l", 0, "0.13 to 10 um"),
    ("fold.source.gm_id", 38.01, "above 0 up to 38 /V"),
    ("load.cascode.gm_id", 0, "above 0 up to 38 /V"),
    ("aux.gm_ratio", 1.01, "above 0 up to 1 (of the main pair's gm)"),
    ("aux.common_mode", 1.081, "above 0 up to 1.08 V"),
    ("fold.current", "-100n", "above 0 A"),
    ("compensation.capacitor", 0, "above 0 F"),
    ("compensation.resistor", "-300k", "above 0 ohm"),
    ("bias.branch", 0, "above 0 A"),
    ("bounds.supply", "6.01u", "above 0 up to 6 uA"),
    ("bounds.supply", 6.01e-6, "above 0 up to 6 uA"),
    ("bounds.headroom", 0.099, "0.1 to 0.35 V"),
    ("bounds.headroom", 0.351, "0.1 to 0.35 V"),
    ("bounds.output_at_1v2.high", 1.201, "0.87 to 1.2 V"),
    ("bounds.output_at_1v2.low", 0.331, "above 0 up to 0.33 V"),
    ("bounds.output_at_1v2.high", 0.869, "0.87 to 1.2 V"),
    ("bounds.output_at_1v08.high", 0.819, "0.82 to 1.08 V"),
])
def test_value_past_bound_is_refused_with_the_allowed_range(tmp_path, key, value, allowed):
    path = edited(tmp_path, {key: value})
    with pytest.raises(dda.DecisionError) as caught:
        dda.load(path)
    assert caught.value.key == key
    assert caught.value.allowed == allowed
    assert str(path) in str(caught.value)


# GM/ID TABLE
def table_copy(tmp_path, edit):
    lines = gm_id.TABLE.read_text().splitlines()
    edit(lines)
    path = tmp_path / "gm_id.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def row_of(lines, device, temp, l, nth=0):
    prefix = f"{device},{temp},{l:g},"
    return [k for k, line in enumerate(lines) if line.startswith(prefix)][nth]


def replace_field(lines, k, column, value):
    fields = lines[k].split(",")
    fields[gm_id.COLUMNS.index(column)] = value
    lines[k] = ",".join(fields)


def test_committed_table_covers_every_length_of_the_decisions():
    tables = gm_id.load()
    needed = set(dda.lengths(dda.load())) | {hold.load().sense_l}
    for device in gm_id.DEVICES:
        assert needed <= set(tables.lengths(device)), device


def test_missing_table(tmp_path):
    with pytest.raises(dda.DecisionError) as caught:
        gm_id.load(tmp_path / "gm_id.csv")
    assert caught.value.key == "(file)"
    assert str(tmp_path / "gm_id.csv") in str(caught.value)


def test_missing_table_refuses_the_sizing(tmp_path):
    with pytest.raises(dda.DecisionError, match="gm_id.csv: \\(file\\): can't be read"):
        dda.size(dda.load(), tables=gm_id.load(tmp_path / "gm_id.csv"))


def drop_first_line(lines):
    del lines[0]


def drop_bias(lines):
    lines[1] = "# lv devices"


def swap_columns(lines):
    lines[2] = "device,temp_c,l_um,vgs_v,gm_id_per_v,id_per_w_a_per_um,gds_id_per_v"


def garble_number(lines):
    replace_field(lines, row_of(lines, "nmos", 85, 4.0, 10), "gm_id_per_v", "2O.5")


def nan_number(lines):
    replace_field(lines, row_of(lines, "pmos", 27, 1.0, 3), "gds_id_per_v", "nan")


def short_row(lines):
    k = row_of(lines, "nmos", 27, 0.5, 5)
    lines[k] = lines[k].rsplit(",", 1)[0]


def unknown_device(lines):
    replace_field(lines, row_of(lines, "pmos", 85, 2.0, 0), "device", "nmos_hv")


def unswept_temperature(lines):
    replace_field(lines, row_of(lines, "nmos", 85, 1.0, 0), "temp_c", "-40")


def negative_density(lines):
    replace_field(lines, row_of(lines, "nmos", 85, 2.0, 0), "id_per_w_a_per_um", "-1e-9")


def rows_out_of_order(lines):
    a, b = row_of(lines, "nmos", 85, 4.0, 20), row_of(lines, "nmos", 85, 4.0, 21)
    lines[a], lines[b] = lines[b], lines[a]


def curve_missing(lines):
    lines[:] = [line for line in lines if not line.startswith("pmos,27,4,")]


def curve_twice(lines):
    lines += [line for line in lines if line.startswith("nmos,85,0.5,")]


def empty(lines):
    del lines[3:]


@pytest.mark.parametrize("edit, key", [
    (drop_first_line, "line 1"), (drop_bias, "line 2"), (swap_columns, "line 3"), (garble_number, "line"),
    (nan_number, "line"), (short_row, "line"), (unknown_device, "line"), (unswept_temperature, "line"),
    (negative_density, "line"), (rows_out_of_order, "line"), (curve_missing, "(file)"), (curve_twice, "line"),
    (empty, "(file)"),
])
def test_garbled_table_is_refused(tmp_path, edit, key):
    path = table_copy(tmp_path, edit)
    with pytest.raises(dda.DecisionError) as caught:
        gm_id.load(path)
    assert str(path) in str(caught.value)
    assert caught.value.key.startswith(key), str(caught.value)


def test_garbled_row_is_named_by_its_line(tmp_path):
    lines = gm_id.TABLE.read_text().splitlines()
    k = row_of(lines, "nmos", 85, 4.0, 10)
    path = table_copy(tmp_path, garble_number)
    with pytest.raises(dda.DecisionError) as caught:
        gm_id.load(path)
    assert caught.value.key == f"line {k + 1}"


def test_interpolation_returns_the_table_rows_and_lies_between_them():
    tables = gm_id.load()
    rows = tables.curves["pmos", 85, 1.0]
    where = ("test", "key")
    for row in rows[::20]:
        assert tables.density("pmos", 85, 1.0, row.gm_id, where) == pytest.approx(row.density, rel=1e-9)
        assert tables.at("pmos", 85, 1.0, row.density, where).gm_id == pytest.approx(row.gm_id, rel=1e-9)
    lower, upper = rows[30], rows[31]
    middle = tables.at("pmos", 85, 1.0, math.sqrt(lower.density * upper.density), where)
    assert middle.gm_id == pytest.approx((lower.gm_id + upper.gm_id) / 2)
    assert tables.density("pmos", 85, 1.0, middle.gm_id, where) == pytest.approx(middle.density, rel=1e-9)


def test_table_is_current_with_the_kit_models():
    run = subprocess.run([sys.executable, "-m", "siklet.sizing.gm_id", "--check"], cwd=dda.ROOT,
                         capture_output=True, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr


def test_table_names_its_generator_and_commit():
    first = gm_id.TABLE.read_text().splitlines()[0]
    assert first.startswith("# generated by python3 -m siklet.sizing.gm_id at commit ")


@pytest.mark.parametrize("text", ["", "Error: no such model\n", "end of sweep\n"])
def test_failed_sweep_is_an_error(monkeypatch, text):
    def run(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, text, "")
    monkeypatch.setattr(gm_id.subprocess, "run", run)
    with pytest.raises(RuntimeError):
        gm_id.run_sweep(85, [4.0])


# MAIN
@pytest.fixture
def tree(tmp_path):
    tree = tmp_path / "tree"
    for part in ("siklet", "cells"):
        shutil.copytree(dda.ROOT / part, tree / part, ignore=shutil.ignore_patterns("__pycache__"))
    (tree / "benches").mkdir()
    shutil.copy(dda.BENCH_INC, tree / "benches" / "dda.inc")
    return tree


def sizing(tree, *words):
    return subprocess.run([sys.executable, "-m", "siklet.sizing.dda", *words], cwd=tree, capture_output=True,
                          text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})


def test_main_prints_every_device_and_the_bounds(tree):
    run = sizing(tree)
    assert run.returncode == 0, run.stdout + run.stderr
    for name in ("main", "tail.bottom", "aux.pair", "fold.cascode", "load.cascode", "second.source", "second.sink"):
        assert f"\n{name} " in run.stdout, run.stdout
    for words in ("supply 3.2 uA, bound 6 uA", "bound 0.1 V", "loop", "unity-gain frequency", "op gm/gds"):
        assert words in run.stdout, run.stdout


@pytest.mark.parametrize("file, text", [("cells/decisions/dda.yaml", "tail: [\n"),
                                        ("siklet/sizing/gm_id.csv", "device,temp_c\n")])
def test_main_fails_on_a_garbled_input(tree, file, text):
    (tree / file).write_text(text)
    run = sizing(tree)
    assert run.returncode == 1, run.stdout + run.stderr
    assert f"{tree / file}: line " in run.stderr, run.stderr


# RECIPE WRITER
@pytest.fixture(scope="module")
def plan(design):
    return dda.plan(design, dda.load())


@pytest.fixture(scope="module")
def emitted(tmp_path_factory):
    """The committed cells/dda.yaml built into a folder of its own; returns its spice view."""
    from siklet import blocks
    out = tmp_path_factory.mktemp("dda_build")
    _, spice, _, _ = blocks.build(str(dda.RECIPE), str(out))
    return Path(spice).read_text()


def devices(spice):
    """(name, [nets], model) of every device line."""
    out = []
    for line in spice.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            k = next(i for i, w in enumerate(words) if w in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"))
            out.append((words[0], words[1:k], words[k]))
    return out


def test_committed_recipe_is_what_the_decisions_give():
    run = subprocess.run([sys.executable, "-m", "siklet.sizing.dda", "--check"], cwd=dda.ROOT, capture_output=True,
                         text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr


def test_check_fails_on_a_stale_recipe_and_leaves_it(tree):
    recipe = tree / "cells" / "dda.yaml"
    stale = recipe.read_text() + "# edited by hand\n"
    recipe.write_text(stale)
    run = sizing(tree, "--check")
    assert run.returncode == 1, run.stdout + run.stderr
    assert "cells/dda.yaml differs" in run.stderr
    assert recipe.read_text() == stale


def test_check_fails_on_a_stale_bench_include(tree):
    include = tree / "benches" / "dda.inc"
    include.write_text(include.read_text().replace("trim_pin_end=", "trim_pin_end=2*"))
    run = sizing(tree, "--check")
    assert run.returncode == 1 and "benches/dda.inc differs" in run.stderr, run.stdout + run.stderr


def test_trim_pin_end_is_the_trim_range_over_the_auxiliary_ratio():
    # +/-34 mV at the input over a gm ratio of 0.5
    assert "trim_pin_end=0.068" in dda.BENCH_INC.read_text()


def test_check_fails_on_a_missing_recipe(tree):
    (tree / "cells" / "dda.yaml").unlink()
    run = sizing(tree, "--check")
    assert run.returncode == 1 and "cells/dda.yaml is missing" in run.stderr, run.stdout + run.stderr
    assert not (tree / "cells" / "dda.yaml").exists()


def test_write_renews_a_stale_recipe_and_a_plain_run_writes_nothing(tree):
    recipe = tree / "cells" / "dda.yaml"
    recipe.write_text("# edited by hand\n")
    assert sizing(tree, "--no-op").returncode == 0
    assert recipe.read_text() == "# edited by hand\n"
    run = sizing(tree, "--write")
    assert run.returncode == 0, run.stdout + run.stderr
    assert recipe.read_text() == (dda.ROOT / "cells" / "dda.yaml").read_text()
    assert sizing(tree, "--check").returncode == 0


def test_check_fails_when_a_decision_moves(tree):
    decisions = tree / "cells" / "decisions" / "dda.yaml"
    decisions.write_text(decisions.read_text().replace("tail_servo: {l: 1.0, vds: 0.1}",
                                                       "tail_servo: {l: 1.0, vds: 0.11}"))
    run = sizing(tree, "--check")
    assert run.returncode == 1, run.stdout + run.stderr


def test_recipe_names_its_generator_first():
    assert dda.RECIPE.read_text().splitlines()[0].startswith("# Generated by python3 -m siklet.sizing.dda --write")


def test_recipe_loads_with_the_spec_and_has_eight_ports():
    from siklet import spec
    recipe = spec.load(dda.RECIPE)
    assert recipe.cell == "dda"
    assert recipe.pins == ["H", "SH", "VB", "VN", "IBN", "IBP", "VDD", "VSS"]
    assert set(recipe.inner) == set(dda.INNER)


def test_no_own_subcircuit_is_called_with_m(emitted):
    assert not [line for line in emitted.splitlines() if any(w.lower().startswith("m=") for w in line.split())]


def test_every_device_name_is_its_own(emitted):
    # A group lettered D took the dummies' names, and ngspice bails out on the second one.
    names = [name for name, _, _ in devices(emitted)]
    assert len(names) == len(set(names))


def test_h_is_touched_only_by_the_sense_devices_gate(emitted, plan):
    on_h = [(name, nets.index("H")) for name, nets, _ in devices(emitted) if "H" in nets]
    main = next(part for part in plan.parts if part.name == "MAIN")
    sense = next(letter for letter, (_, nets, _) in main.groups.items() if nets["g"] == "H")
    assert on_h and all(name.startswith(f"XMAIN_{sense}") and where == 1 for name, where in on_h), on_h
    assert len(on_h) == main.groups[sense][0]


def test_main_pair_sits_in_one_isolated_well_with_bodies_on_the_common_source(emitted):
    from siklet import spec
    main = next(a for a in spec.load(dda.RECIPE).arrays if a.name == "MAIN")
    assert main.well == "isolated"
    assert {tn["b"] for tn in main.nets.values()} == {"CS"}
    assert {tn["s"] for g, tn in main.nets.items() if g != "dummy"} == {"CS"}
    assert {tn["g"] for g, tn in main.nets.items() if g != "dummy"} == {"H", "SH"}


def test_partner_gate_and_second_stage_drain_are_sh(emitted):
    found = devices(emitted)
    assert any(name.startswith("XSTAGE2") and nets[0] == "SH" for name, nets, _ in found)
    assert sum(1 for name, nets, _ in found if name.startswith("XMAIN_") and nets[1] == "SH") == 2


def test_mirror_currents_follow_the_unit(plan, design):
    unit = dda.load().level_unit
    groups = {what: n for part in plan.parts for n, _, what in part.groups.values()}
    assert groups["tail bottom"] * unit == pytest.approx(2 * design.devices["main"].current + unit)
    assert groups["IBN diode"] * unit == pytest.approx(100e-9)
    assert groups["IBP diode"] * unit == pytest.approx(100e-9)
    assert groups["second-stage sink"] == dda.SINK_RATIO * groups["sink diode"]
    assert groups["second-stage sink diode feed"] * unit * dda.SINK_RATIO == pytest.approx(2.5e-6)


def test_cell_supply_adds_every_branch_of_the_plan(plan):
    # references 2 x 100 nA, fold 2 x 100 nA, servo feeds 25 and 50 nA, fold gate 100 nA,
    # sink diode 250 nA and the second stage's 2.5 uA
    assert plan.supply == pytest.approx(200e-9 + 200e-9 + 75e-9 + 100e-9 + 250e-9 + 2.5e-6)


@pytest.mark.parametrize("bound, passes", [("3.32u", False), ("3.33u", True)])
def test_cell_supply_just_past_its_bound_is_refused(tmp_path, bound, passes):
    decisions = dda.load(edited(tmp_path, {"bounds.supply": bound}))
    design = dda.size(decisions)
    if passes:
        dda.plan(design, decisions)
    else:
        with pytest.raises(dda.DecisionError) as caught:
            dda.plan(design, decisions)
        assert caught.value.key == "bounds.supply"


@pytest.mark.parametrize("unit, passes", [("27.45n", True), ("27.55n", False)])
def test_a_unit_that_splits_a_branch_badly_is_refused(tmp_path, unit, passes):
    # Four units carry the 100 nA reference: 109.8 nA is within 10 %, 110.2 nA is not.
    decisions = dda.load(edited(tmp_path, {"levels.unit": unit}))
    design = dda.size(decisions)
    if passes:
        dda.plan(design, decisions)
        return
    with pytest.raises(dda.DecisionError) as caught:
        dda.plan(design, decisions)
    assert caught.value.key == "levels.unit"


@pytest.mark.parametrize("counts", [{"A": 2, "B": 2}, {"A": 4, "B": 5, "C": 2, "E": 4},
                                    {"A": 4, "B": 4, "C": 4, "E": 1, "F": 2, "G": 10}, {"A": 1, "B": 10}])
def test_patterns_centre_every_group(counts):
    from siklet import spec
    rows = dda.centred_pattern(counts, "x.yaml", "T")
    assert {g: sum(r.count(g) for r in rows) for g in counts} == counts
    spec._check_centred("x.yaml", "pattern", "/".join(rows), rows)


def test_two_odd_groups_in_one_array_are_refused():
    with pytest.raises(dda.DecisionError) as caught:
        dda.centred_pattern({"A": 3, "B": 1}, "x.yaml", "T")
    assert caught.value.key == "levels.unit"


@pytest.mark.parametrize("key, value, allowed", [
    ("levels.tail_servo.vds", 0.351, "above 0 up to 0.35 V"),
    ("levels.fold_gate.vds", 0.281, "above 0 up to 0.28 V"),
    ("levels.input_servo.l", 0.12, "0.13 to 10 um"),
    ("levels.unit", 0, "above 0 A"),
])
def test_level_past_its_bound_is_refused(tmp_path, key, value, allowed):
    path = edited(tmp_path, {key: value})
    with pytest.raises(dda.DecisionError) as caught:
        dda.load(path)
    assert (caught.value.key, caught.value.allowed) == (key, allowed)


def test_missing_levels_section_is_refused(tmp_path):
    data = yaml.safe_load(dda.DEFAULT.read_text())
    del data["levels"]
    path = tmp_path / "dda.yaml"
    path.write_text(yaml.safe_dump(data))
    refused(path, "levels")


def test_input_servo_is_sized_for_the_sense_vds(plan):
    # Its Vgs at its own current, read back from the table at tt and 85 C, is the hold decisions' cascode.
    w, l, current, _ = plan.levels["input servo"]
    point = gm_id.load().at("nmos", 85, l, current / w, ("x", "y"))
    assert point.vgs == pytest.approx(hold.load().sense_cascode, abs=0.003)


@pytest.mark.parametrize("servo_units, passes", [(1, True), (2, False)])
def test_fold_that_leaves_no_start_up_margin_is_refused(monkeypatch, design, servo_units, passes):
    # Two servo units make the tail 150 nA, and with 50 nA of auxiliary tail that is all of the
    # 200 nA fold, though each load branch still gets 25 nA.
    monkeypatch.setattr(dda, "INPUT_SERVO_UNITS", servo_units)
    if passes:
        dda.plan(design, dda.load())
        return
    with pytest.raises(dda.DecisionError) as caught:
        dda.plan(design, dda.load())
    assert caught.value.key == "fold.current" and "power-up" in str(caught.value)
