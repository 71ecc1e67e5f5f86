# Siklet

Siklet is a Python library of layout primitives for IHP SG13G2 1.2 V CMOS
(sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd).

- Each primitive is an array compiler: one YAML description gives a SPICE subcircuit and a GDS with the same pins.
- The first block is a shielded sample-and-hold (S/H) for slow sensor and biopotential front ends;
  a transmission-gate S/H from the same tiles is its reference.
- Cells built so far: `hold_cap` (the hold capacitor C_H, 1 pF of cap_cmim, top plate on H)
  and `hold_switch` (M1 and M2 between A and H, bodies on the shield net SH).

## Set-up and test

On a fresh machine, from the repository's root, two commands:

    make
    make test

- `make` builds every cell of cells/*.yaml into build/ (build/spice/CELL.spice, build/gds/CELL.gds).
- `make test` runs pytest on tests/cases, then `signoff run signoff/shielded_sh.toml`.
  It fails on a failing test, on pytest collecting no test, and on a sign-off that ends SIGNOFF FAIL or SIGNOFF ERROR.
- The first `make` makes build/venv over the system's Python (which carries klayout and PyYAML)
  and installs siklet and pytest into it from PyPI.
- `make clean` removes build/.
- CI runs `.ci/run`: it installs the Debian packages it calls where missing, calls `make test`, and prints signoff/pending.

## Tools the project needs

- `signoff`: the machine's sign-off command. Only a last line of SIGNOFF PASS is signed off;
  SIGNOFF OPEN means all that fails is on signoff/pending. `signoff lock` compares the project's copy
  of the locked limits and pending list with the lock.
- The kit ihp-sg13g2 under `$PDK_ROOT`: its PCells (SG13_dev), DRC and LVS decks and ngspice models.
- KLayout's Python module (`klayout.db`), with PyYAML: the tilers draw through it.
- Magic and netgen: used by signoff for extraction and LVS.
- ngspice: the benches' simulator, run by signoff.
- Python 3.11 or newer with venv; pytest (installed by make into build/venv).

## CI budget

Limits are by count (steps, samples), never by seconds; the times below are measured runs.

| run | time | conditions |
|---|---|---|
| .ci/run (make, make test) | 49 s on 8 cores | fresh clone, empty HOME, empty build/ (venv made and filled from PyPI), commit 9e85ce3: 119 tests in 33 s, then `signoff run` (lock, drc, lvs, pex, one fault; no bench yet) |
| .ci/run (make, make test) | 49 s on 2 cores | the same, pinned to two cores of this machine with taskset |

- Budget: under 60 minutes on 8 cores and under 120 on 2. No bench exists yet, so no corner or Monte Carlo run is in CI; it will run 40 samples, and the 500-sample run stays out of CI (`make mc`, not written yet).
- Not measured: a machine that has only 2 cores (the 2-core row is a pinned run on an 8-core machine).

## Layout of the repository

    siklet/           the library: spec, kit, units, arrays/, checks/, sizing/, rings, route, netlist, cli
    cells/            YAML: array descriptions and block recipes
    benches/          ngspice decks, one per figure family
    signoff/          shielded_sh.toml (the configuration); shielded_sh.limits.toml and pending from the lock
    tests/cases/      pytest: invariants, sizing, error paths, the repository's own checks
    tests/faults/     planted faults: patches applied to a copy, never switches in the product
    docs/             design review and studies
    Makefile, pyproject.toml, .ci/run
