# Sprygm

Sprygm sizes, draws and signs off `qsmult`, a microwatt quarter-square current multiplier on
SKY130 (sky130A, `nfet_01v8` and `pfet_01v8`, 1.8 V) that makes

    Ialpha6 = (0.59264 Io + 0.074) Iin        Io, Iin in uA; Iin 0..5 uA, Io 0..2.5 uA

for a load-cell compensation filter. It is a Python package (numpy, scipy, klayout.db, matplotlib,
pytest) that writes every view of the block from one sizing record, `design/qsmult.sizing.toml`.

## Set-up and use

On a fresh machine two commands do all the set-up:

    make          # creates the venv in build/, installs numpy, scipy, matplotlib, pytest and klayout
                  # from PyPI, and runs the main job: netlists, layouts, layout checks, signoff
    make test     # pytest, then `signoff run signoff/qsmult.toml`, whole

Other targets: `make lock` (copies the locked specification from the shared lock; the pending list
is the project's own), `make netlist` (writes `cells/*.spice`), `make layout` (builds
`build/gds/*.gds`), `make check-layout` (the project's guard-ring, centroid and dummy checks and the
device read-back against the sizing record), `make pending` (prints `signoff/pending`).
CI runs `.ci/run`, which checks the tools, prints the pending list and calls `make test`.

## Tools the project needs

On PATH: `ngspice`, `magic`, `netgen`, `klayout` and **`signoff`**, with `PDK_ROOT` holding
`sky130A`. `signoff` is the project's sign-off: `signoff run signoff/qsmult.toml` runs DRC (the
kit's KLayout deck and Magic's full rules), LVS, extraction and every specification row at nine
corners on the extracted netlists, the lock and the faults. Its last line is the verdict: only
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the single list of what is unmet or not built yet.

## What is built

| part | where | state |
|---|---|---|
| device primitives (multi-finger nfet/pfet on diffusion islands, taps, guard rings) | `sprygm/layout/devices.py`, rule values in `sprygm/layout/rules.py` | drawn |
| channel router (met1 straps, met2 tracks, links, supply onto the ring) | `sprygm/layout/route.py` | drawn |
| `qsq_pair`: matched NMOS squaring pair, DABBAD common centroid, p+ guard ring | `sprygm/layout/cells.py`, `cells/qsq_pair.spice` | DRC, LVS, PEX pass in `signoff run` |
| `pmirror`: 1:1 PMOS mirror, interdigitated DABABD, n-well guard ring | same | DRC, LVS, PEX pass in `signoff run` |
| layout checks and device read-back | `sprygm/layout/checks.py`, `sprygm/layout/readback.py` | in `make check-layout` and pytest |
| everything else of the brief | `signoff/pending` | not built yet |

The sizes are a first hand calculation (stated in the sizing record's header); the device tables
of Release 1 replace them.

## Time

Measured on 2026-12-22 on a clean clone of main (commit "Test: the mirror's reported centroid offset
against a hand calculation of the finger pitch")
(empty HOME, venv installed from PyPI in the run):

| what | this machine, 8 cores | pinned to 2 cores (`taskset -c 0,1`) |
|---|---|---|
| `.ci/run`, whole | 32 s | 34 s |
| `signoff run signoff/qsmult.toml` (DRC, LVS, PEX of two cells; no bench yet) | 4 s | 4 s |

CI's budget is 60 minutes on 2 cores, and a step that would push `.ci/run` past 45 minutes on
2 cores is redesigned (plan section 5). In those runs pytest took 4 s and signoff 4 s; the rest
is mostly the venv install from PyPI. The estimates in the plan for the later steps (characterisation about 12 min, table proof 2 min,
signoff with nine corners, 40 samples and three faults about 20 min, on 2 cores) are estimates,
not measurements, until those steps exist.
