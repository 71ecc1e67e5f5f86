import math
import os
import re
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

from conftest import ROOT
from siklet.sizing import dda, hold

CONFIG = "signoff/shielded_sh.toml"
VIN = 0.6
TAG = "vin060"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DEVICE = re.compile(r"^(?P<name>X\w+) (?P<d>\S+) (?P<g>\S+) (?P<s>\S+) (?P<b>\S+) (?P<model>sg13_lv_[np]mos) ", re.M)
HEADER = ".subckt dda H SH VB VN IBN IBP VDD VSS"
PARTNER = "XMAIN_B"
BREAK_NET = "SHIN"
TROUBLE = re.compile(r"(?i)\berror\b|singular|stepping failed|transient op|iteration limit|checkvalid|failed")

# A factor of 2 is 6 dB and a swapped sign 180 deg, so either is far outside these bounds, while
# the two decks differ only in where they read the loop.
GAIN_DB = 1.0
PM_DEG = 3.0
HAND_DB = 20 * math.log10(2)


# OPEN COPY OF THE DDA
def open_netlist(text, path="dda.spice"):
    """The DDA's netlist as dda_open, with the partner's gates on a new port SHIN after SH."""
    if text.count(HEADER + "\n") != 1 or text.count(".ends dda\n") != 1:
        raise ValueError(f"{path}: no single '{HEADER}' ... '.ends dda'")
    lines = []
    renamed = 0
    for line in text.splitlines():
        if line.startswith(PARTNER):
            device = DEVICE.match(line + " ")
            if not device or device["g"] != "SH":
                raise ValueError(f"{path}: the partner unit '{line}' has no gate on SH")
            line = f"{device['name']} {device['d']} {BREAK_NET} {line[device.end('g') + 1:]}"
            renamed += 1
        lines.append(line)
    if not renamed:
        raise ValueError(f"{path}: no {PARTNER} unit, so the loop can't be broken at the partner")
    body = "\n".join(lines) + "\n"
    body = body.replace(HEADER, ".subckt dda_open H SH SHIN VB VN IBN IBP VDD VSS").replace(".ends dda\n", ".ends dda_open\n")
    return body, renamed


def devices(netlist):
    """{unit name: (d, g, s, model)} of every MOS unit that is not a dummy."""
    found = {}
    for device in DEVICE.finditer(netlist):
        if device["d"] != device["s"]:
            found[device["name"]] = (device["d"], device["g"], device["s"], device["model"])
    return found


def group(name):
    return re.sub(r"(_[A-Z])\d+$", r"\1", name)


# DECK TYPED HERE, NOT THE LOOP BENCH
def open_deck(built, units):
    decisions, hold_decisions = dda.load(), hold.load()
    lines = [
        "DDA loop broken at the partner's gate, tt 27 C",
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ",
        ".include dda_open.spice",
        f".include {built / 'spice' / 'sh_shielded.spice'}",
        ".temp 27",
        ".option gminsteps=0 gmin=1e-15 abstol=1e-15 reltol=1e-6 vntol=1e-10",
        # A start from zero stalls on a singular matrix in the nulling resistor's string, which
        # hangs off OS alone at dc. A guess on its ends avoids that and leaves the op unchanged.
        ".nodeset v(xdut.os)=0.7 v(xdut.cz)=0.7",
        "",
        "* SUPPLY, INPUT AND BIAS",
        "Vdd vdd 0 1.2",
        "Vss vss 0 0",
        f"Vh h 0 {VIN} ac 0",
        f"Ibn vdd ibn {decisions.bias_branch:g}",
        f"Ibp ibp vss {decisions.bias_branch:g}",
        f"Vvb vb 0 {decisions.aux_common_mode:g}",
        f"Vvn vn 0 {decisions.aux_common_mode:g}",
        "",
        "* HOLD CORE IN HOLD AND LOAD",
        f"Bg1 g1 0 V = v(sh) - {hold_decisions.dn:g}",
        f"Bg2 g2 0 V = v(sh) + {hold_decisions.dp:g}",
        "Xcore sh h sh g1 g2 vdd vss sh_shielded",
        "Cload sh 0 1p",
        "",
        "* BREAK",
        # The inductor closes the loop for the op and opens it above dc, and the capacitor puts the
        # source on the partner's gates alone.
        "Xdut h sh shin vb vn ibn ibp vdd vss dda_open",
        "Lbreak sh shin 1e21",
        "Cbreak shin inject 1e21",
        "Vinject inject 0 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        "ac dec 40 1m 1g",
        "let loop = -v(sh) / v(shin)",
        "let loop_db = db(loop)",
        "let loop_deg = cph(loop) * 180 / pi",
        "meas ac f_unity when loop_db=0 cross=1",
        "meas ac deg_unity find loop_deg at=$&f_unity",
        "let gain = loop_db[0]",
        "let gain_decade = loop_db[40]",
        "let deg_low = loop_deg[0]",
        "let pm = 180 + deg_unity",
        'echo "open_gain_db = $&gain"',
        'echo "open_gain_decade_db = $&gain_decade"',
        'echo "open_deg_low = $&deg_low"',
        'echo "open_pm_deg = $&pm"',
    ]

    # OP OF THE UNITS
    for name, (_, _, _, model) in units.items():
        for figure in ("gm", "gmb", "gds"):
            lines += [f"let value = @n.xdut.{name.lower()}.n{model}[{figure}]", f'echo "op {name} {figure} $&value"']

    # H ALONE, THEN H AND THE PARTNER TOGETHER
    # The bench's T / (1 - T) is A_H / (1 + A_SH - A_H), and A_H - A_SH is the common-mode gain. It is
    # read from one run with both sources on, because each ac redoes the op and A_H and A_SH near 2e5
    # then move by a few tenths between runs.
    lines += [
        "alter vinject ac = 0",
        "alter vh ac = 1",
        "ac dec 40 1m 1g",
        "let a_h = v(sh) / v(h)",
        "alter vinject ac = 1",
        "ac dec 40 1m 1g",
        "let a_cm = v(sh) / v(h)",
        "let closed = ac2.a_h / (1 - a_cm)",
        "let closed_db = db(closed)",
        "let closed_deg = cph(closed) * 180 / pi",
        "meas ac f_closed when closed_db=0 cross=1",
        "meas ac deg_closed find closed_deg at=$&f_closed",
        "let closed_gain = closed_db[0]",
        "let closed_pm = 180 + deg_closed",
        "let common = real(a_cm[0])",
        'echo "closed_gain_db = $&closed_gain"',
        'echo "closed_pm_deg = $&closed_pm"',
        'echo "common_mode_gain = $&common"',
        'echo "end of deck"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_log(log, names):
    """The figures 'name = number' of a clean, whole log, each printed once."""
    problem = TROUBLE.search(log)
    if problem:
        raise ValueError(f"ngspice log: '{problem[0]}' in it")
    if not re.search(r"^end of deck$", log, re.M):
        raise ValueError("ngspice log: it stops before 'end of deck'")
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = ({NUMBER})$", log, re.M)
        if len(values) != 1:
            raise ValueError(f"ngspice log: {name} printed {len(values)} times as a number")
        found[name] = float(values[0])
    return found


def read_op(log, units):
    """{unit: {gm, gmb, gds}} in S from the deck's 'op' lines, each unit and figure once and finite."""
    op = defaultdict(dict)
    for name in units:
        for figure in ("gm", "gmb", "gds"):
            values = re.findall(rf"^op {name} {figure} (\S+)$", log, re.M)
            if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
                raise ValueError(f"ngspice log: {figure} of {name} is {values or 'missing'}")
            op[name][figure] = float(values[0])
    return op


@pytest.fixture(scope="module")
def open_loop(built, tmp_path_factory):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("dda_open_loop")
    netlist, _ = open_netlist((built / "spice" / "dda.spice").read_text())
    units = devices(netlist)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "dda_open.spice").write_text(netlist)
    (folder / "deck.sp").write_text(open_deck(built, units))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env,
                         timeout=120)
    log = run.stdout + run.stderr
    (folder / "deck.log").write_text(log)
    assert run.returncode == 0, log[-3000:]
    figures = read_log(log, ["open_gain_db", "open_gain_decade_db", "open_deg_low", "open_pm_deg",
                             "closed_gain_db", "closed_pm_deg", "common_mode_gain"])

    # The first point must be dc, and the loop negative feedback: L near 0 deg, not 180.
    assert abs(figures["open_gain_db"] - figures["open_gain_decade_db"]) < 0.05, figures
    assert abs(figures["open_deg_low"]) < 1.0, figures
    return figures, units, read_op(log, units)


# LOOP BENCH
def bench_figures(stdout, names, corner="tt"):
    """The named figures of the loop bench's one run line at corner, each once and a plain number."""
    lines = [line for line in stdout.splitlines() if line.startswith(f"loop {corner} ")]
    if len(lines) != 1:
        raise ValueError(f"signoff sim: {len(lines)} run lines of loop at {corner}")
    _, _, body = lines[0].partition(": ")
    items = defaultdict(list)
    for item in body.split(", "):
        name, equals, value = item.partition("=")
        if equals:
            items[name].append(value)
    found = {}
    for name in names:
        values = items.get(name, [])
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            raise ValueError(f"signoff sim: {name} is {values or 'missing'} in '{lines[0]}'")
        found[name] = float(values[0])
    return found


@pytest.fixture(scope="module")
def bench(built, tmp_path_factory):
    # The bench runs in a copy that holds this session's build, so it sees the same netlist as the
    # open deck and never writes into the checkout's build/.
    assert shutil.which("signoff"), "signoff is not on PATH"
    project = tmp_path_factory.mktemp("dda_loop_bench")
    for part in ("signoff", "benches"):
        shutil.copytree(ROOT / part, project / part)
    shutil.copytree(built / "spice", project / "build" / "spice")
    cmd = ["signoff", "sim", CONFIG, "loop", "--corner", "tt", "--schematic"]
    run = subprocess.run(cmd, cwd=project, capture_output=True, text=True, timeout=600)
    log = f"{' '.join(cmd)} exited {run.returncode}\n{run.stdout}\n{run.stderr}"
    assert run.returncode in (0, 1), log
    try:
        return bench_figures(run.stdout, [f"gain_db_{TAG}", f"pm_deg_{TAG}"])
    except ValueError as e:
        pytest.fail(f"{e}\n{log}")


# HAND ESTIMATE
def cascode(top, source_g):
    """Output conductance of a cascode unit whose source node sees source_g."""
    return top["gds"] * source_g / (source_g + top["gm"] + top["gmb"] + top["gds"])


def hand_gain(units, op):
    """Loop gain from the op: gm(partner) over the two cascode branches at OS, times the second stage's
    gm over the conductance at SH."""
    groups = defaultdict(lambda: {"gm": 0.0, "gmb": 0.0, "gds": 0.0})
    nets = {}
    for name, (d, g, s, _) in units.items():
        nets.setdefault(group(name), set()).add((d, g, s))
        for figure in ("gm", "gmb", "gds"):
            groups[group(name)][figure] += op[name][figure]

    # WHERE THE MODEL ASSUMES THE NETS
    expected = {"XMAIN_B": ("DP", BREAK_NET, "CS"), "XFOLDC_A": ("OS", "PC", "FS"), "XLOAD_B": ("OS", "OP", "LO"),
                "XPBIAS_B": ("FS", "IBP", "VDD"), "XAUX_A": ("FS", "VB", "CA"), "XLOAD_E": ("LO", "LR", "VSS"),
                "XSTAGE2": ("SH", "OS", "VDD"), "XSINK_B": ("SH", "SK", "VSS")}
    for name, terminals in expected.items():
        assert nets.get(name) == {terminals}, f"{name} sits on {nets.get(name)}, not d g s {terminals}"
    at_os = {name for name, (d, _, _, _) in units.items() if d == "OS"}
    at_sh = {name for name, (d, _, _, _) in units.items() if d == "SH"}
    assert {group(name) for name in at_os} == {"XFOLDC_A", "XLOAD_B"}, at_os
    assert {group(name) for name in at_sh} == {"XSTAGE2", "XSINK_B"}, at_sh

    # FIRST STAGE
    # The sense cascode also drains into FS, but the input servo holds its source, so its share there
    # is that of a boosted cascode, well under the fold source's gds. The second stage's gate current
    # (a few pA) is left out because the op gives no conductance for it. Multiplied by that stage's
    # gain it adds about a third to the conductance at OS, so this figure reads about 3 dB high at tt.
    up = cascode(groups["XFOLDC_A"], groups["XPBIAS_B"]["gds"] + groups["XAUX_A"]["gds"])
    down = cascode(groups["XLOAD_B"], groups["XLOAD_E"]["gds"])
    first = groups["XMAIN_B"]["gm"] / (up + down)

    # SECOND STAGE
    second = groups["XSTAGE2"]["gm"] / (groups["XSTAGE2"]["gds"] + groups["XSINK_B"]["gds"])
    return first, second


# AGAINST THE BENCH
@pytest.mark.xfail(strict=True, reason=(
    "the loop bench reads L = T / (1 - T) from the closed loop, which is A_H / (1 + A_SH - A_H) and so "
    "counts the DDA's common-mode gain A_H - A_SH (-0.26 at VIN 0.6 V) as loop gain: it reads 104.67 dB "
    "where the loop broken at the partner's gate gives 106.67 dB"))
def test_dc_loop_gain_against_bench(open_loop, bench):
    figures, _, _ = open_loop
    assert abs(figures["open_gain_db"] - bench[f"gain_db_{TAG}"]) < GAIN_DB, (figures, bench)


def test_phase_margin_against_bench(open_loop, bench):
    figures, _, _ = open_loop
    assert abs(figures["open_pm_deg"] - bench[f"pm_deg_{TAG}"]) < PM_DEG, (figures, bench)


def test_bench_reads_closed_loop_error(open_loop, bench):
    # A_H and A_SH from the broken loop, put together as the bench's formula, give its figures.
    figures, _, _ = open_loop
    assert abs(figures["closed_gain_db"] - bench[f"gain_db_{TAG}"]) < 0.05, (figures, bench)
    assert abs(figures["closed_pm_deg"] - bench[f"pm_deg_{TAG}"]) < 0.1, (figures, bench)


# AGAINST THE OP
def test_dc_loop_gain_against_hand_estimate(open_loop):
    figures, units, op = open_loop
    first, second = hand_gain(units, op)
    hand_db = 20 * math.log10(first * second)
    assert abs(figures["open_gain_db"] - hand_db) < HAND_DB, (figures["open_gain_db"], hand_db)


# THE PARTS ABOVE ON MADE-UP INPUT
NETLIST = f"""* dda
{HEADER}
XMAIN_B1 DP SH CS CS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMAIN_A1 DS H CS CS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMAIN_D1 CS CS CS CS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMAIN_B2 DP SH CS CS sg13_lv_nmos w=0.5u l=0.5u ng=1
XSTAGE2 SH OS VDD VDD sg13_lv_pmos w=3.63u l=1u ng=1
.ends dda
"""


def test_open_netlist_moves_only_partner_gates():
    text, renamed = open_netlist(NETLIST)
    assert renamed == 2
    assert ".subckt dda_open H SH SHIN VB VN IBN IBP VDD VSS\n" in text and ".ends dda_open\n" in text
    assert "XMAIN_B1 DP SHIN CS CS sg13_lv_nmos w=0.5u l=0.5u ng=1\n" in text
    assert "XMAIN_B2 DP SHIN CS CS sg13_lv_nmos w=0.5u l=0.5u ng=1\n" in text
    assert "XSTAGE2 SH OS VDD VDD" in text and "XMAIN_A1 DS H CS CS" in text
    assert set(devices(text)) == {"XMAIN_B1", "XMAIN_A1", "XMAIN_B2", "XSTAGE2"}


@pytest.mark.parametrize("old, new, words", [
    ("XMAIN_B1 DP SH CS", "XMAIN_B1 DP H CS", "made_up.spice: the partner unit 'XMAIN_B1 DP H CS"),
    ("XMAIN_B", "XMAIN_C", "made_up.spice: no XMAIN_B unit"),
    (HEADER, ".subckt dda H SH VDD VSS", "made_up.spice: no single"),
    (".ends dda\n", "", "made_up.spice: no single"),
])
def test_open_netlist_refuses_other_netlists(old, new, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        open_netlist(NETLIST.replace(old, new), "made_up.spice")


RUN_LINE = ("loop tt vdd=1.2: f_unity=1.0094e+06..1.2153e+06, gain_db_vin035=74.308, gain_db_vin060=104.67, "
            "pm_deg_vin060=76.231, gain_db=74.308")


def test_bench_figures_read_once():
    stdout = f"{RUN_LINE}\nrow dda_gain, met on the schematic\n"
    assert bench_figures(stdout, ["gain_db_vin060", "pm_deg_vin060"]) == {"gain_db_vin060": 104.67,
                                                                         "pm_deg_vin060": 76.231}


@pytest.mark.parametrize("stdout, words", [
    (RUN_LINE.replace("pm_deg_vin060=76.231, ", ""), "pm_deg_vin060 is missing"),
    (RUN_LINE.replace("pm_deg_vin060=76.231", "pm_deg_vin060=75.0..76.2"), "pm_deg_vin060 is"),
    (RUN_LINE + ", pm_deg_vin060=70.1", "pm_deg_vin060 is"),
    ("loop tt vdd=1.2: void: run.log stops before the line 'end of bench'", "gain_db_vin060 is missing"),
    ("", "0 run lines"),
    (f"{RUN_LINE}\n{RUN_LINE}", "2 run lines"),
])
def test_bench_figures_refuse_garbled_output(stdout, words):
    with pytest.raises(ValueError, match=words):
        bench_figures(stdout, ["gain_db_vin060", "pm_deg_vin060"])


LOG = "open_gain_db = 106.671\nop XMAIN_B1 gm 7.4e-07\nop XMAIN_B1 gmb 1.1e-07\nop XMAIN_B1 gds 3.4e-08\nend of deck\n"


def test_read_log_takes_clean_figures():
    assert read_log(LOG, ["open_gain_db"]) == {"open_gain_db": 106.671}
    assert read_op(LOG, ["XMAIN_B1"])["XMAIN_B1"] == {"gm": 7.4e-07, "gmb": 1.1e-07, "gds": 3.4e-08}


@pytest.mark.parametrize("log, words", [
    ("Warning: singular matrix:  check node xdut.rz_a11\n" + LOG, "singular"),
    ("Error: argument out of range for divide\n" + LOG, "Error"),
    ("Note: Starting source stepping\nsource stepping failed\n" + LOG, "failed"),
    (LOG.replace("end of deck\n", ""), "stops before"),
    (LOG.replace("106.671", "nan"), "printed 0 times"),
    (LOG + "open_gain_db = 106.671\n", "printed 2 times"),
])
def test_read_log_refuses_troubled_logs(log, words):
    with pytest.raises(ValueError, match=words):
        read_log(log, ["open_gain_db"])


@pytest.mark.parametrize("log", [LOG.replace("gds 3.4e-08", "gds nan"), LOG.replace("op XMAIN_B1 gmb 1.1e-07\n", "")])
def test_read_op_refuses_missing_figures(log):
    with pytest.raises(ValueError, match="of XMAIN_B1"):
        read_op(log, ["XMAIN_B1"])


def test_cascode_by_hand():
    # 1 nS under a 1 uS + 0.1 uS cascode, 10 nS at its source: 1e-9 x 1e-8 / (1e-8 + 1.101e-6) = 9.0 pS.
    top = {"gm": 1e-6, "gmb": 1e-7, "gds": 1e-9}
    assert cascode(top, 1e-8) == pytest.approx(9.0009e-12, rel=1e-4)
    assert cascode(top, 1e3) == pytest.approx(1e-9, rel=1e-5)
