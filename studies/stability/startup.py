"""Start-up of qsmult: VDD and the input currents ramp from zero in 1 us with no initial condition,
and Ialpha6 is held to its DC value over the last 100 us of 300 us.

    build/venv/bin/python studies/stability/startup.py [-j WORKERS]     (from the project's root)

Writes studies/stability/results/startup.json and prints a table.
"""
import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sprygm import kit, netlist, sizing, spice  # noqa: E402

OUT = ROOT / "studies" / "stability" / "results" / "startup.json"
RUNS = ROOT / "build" / "studies" / "startup"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
POINTS = ((2.5, 1.25), (0.0, 0.0), (5.0, 2.5))
RAMP_US, STOP_US, TAIL_US, STEP_NS = 1, 300, 100, 10
FULL_SCALE_UA = 7.778
HOLD_PCT_FS = 2.0

DECK = """\
* qsmult start-up, {corner}, Iin = {iin:g} uA, Io = {io:g} uA
{lib}
.temp {temp}
{includes}
XDUT vdd 0 iin io ibias iout qsmult
VDD vdd 0 dc 1.8 pwl(0 0 {ramp}u 1.8)
VSRC vsrc 0 dc 1.8 pwl(0 0 {ramp}u 1.8)
IIN vsrc iin dc {iin:g}u pwl(0 0 {ramp}u {iin:g}u)
IIO vsrc io dc {io:g}u pwl(0 0 {ramp}u {io:g}u)
IBIAS vsrc ibias dc 1u pwl(0 0 {ramp}u 1u)
VOUT iout 0 0.9
.control
* the DC operating point takes the sources' dc values; the transient starts every node at zero
op
let idc_ua = i(vout) * 1e6
print idc_ua
tran {step}n {stop}u 0 {step}n uic
let iout_ua = i(vout) * 1e6
meas tran tail_max max iout_ua from={tail_from}u to={stop}u
meas tran tail_min min iout_ua from={tail_from}u to={stop}u
print tail_max tail_min
wrdata iout.txt iout_ua
.endc
.end
"""


def deck(corner: str, iin: float, io: float) -> str:
    process, temp = kit.SIGNOFF_CORNERS[corner]
    includes = "\n".join(f".include {c}.spice" for c in sizing.LOOP_GROUPS + ("qsmult",))
    return DECK.format(corner=corner, iin=iin, io=io, lib=spice.lib_line(process), temp=temp, includes=includes,
                       ramp=RAMP_US, stop=STOP_US, step=STEP_NS, tail_from=STOP_US - TAIL_US)


def settle_us(folder: Path, idc: float) -> float:
    """The last time at which Ialpha6 lay more than 2 % FS from its DC value."""
    t, i = [], []
    for line in (folder / "iout.txt").read_text().split("\n"):
        if line.strip():
            a, b = line.split()
            t.append(float(a))
            i.append(float(b))
    outside = [tk for tk, ik in zip(t, i) if abs(ik - idc) > HOLD_PCT_FS / 100 * FULL_SCALE_UA]
    return (outside[-1] if outside else 0.0) * 1e6


def run(rec: dict, corner: str, iin: float, io: float) -> dict:
    folder = RUNS / f"{corner}_{iin:g}_{io:g}"
    netlist.write_block(rec, folder)
    log = spice.run(deck(corner, iin, io), folder, "startup")
    v = spice.printed(log, ["tail_max", "tail_min", "idc_ua"])
    dev = max(abs(v["tail_max"] - v["idc_ua"]), abs(v["tail_min"] - v["idc_ua"]))
    return {"idc_ua": v["idc_ua"], "tail_dev_pct_fs": 100 * dev / FULL_SCALE_UA,
            "settled_after_us": settle_us(folder, v["idc_ua"])}


def main(argv=None):
    p = argparse.ArgumentParser()
    p.add_argument("-j", type=int)
    args = p.parse_args(argv)
    rec = sizing.load()
    jobs = {(c, pt): (lambda c=c, pt=pt: run(rec, c, *pt)) for c in CORNERS for pt in POINTS}
    results = spice.run_all(jobs, spice.workers(args.j))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    rows = [{"corner": c, "iin_ua": pt[0], "io_ua": pt[1], **results[(c, pt)]} for c in CORNERS for pt in POINTS]
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text(json.dumps({"commit": commit, "run": "studies/stability/startup.py", "ramp_us": RAMP_US,
                               "stop_us": STOP_US, "tail_us": TAIL_US, "step_ns": STEP_NS, "rows": rows},
                              indent=1) + "\n")
    print(f"{'corner':8} {'Iin/Io':>9} {'DC (uA)':>9} {'last 100 us (% FS)':>19} {'within 2 % FS after (us)':>25}")
    for r in rows:
        print(f"{r['corner']:8} {r['iin_ua']:4g}/{r['io_ua']:<4g} {r['idc_ua']:9.4f} {r['tail_dev_pct_fs']:19.4f} "
              f"{r['settled_after_us']:25.1f}")
    worst = max(r["tail_dev_pct_fs"] for r in rows)
    print(f"startup: largest departure over the last {TAIL_US} us {worst:.4f} % FS (at most {HOLD_PCT_FS:g})")
    return 0 if worst <= HOLD_PCT_FS else 1


if __name__ == "__main__":
    sys.exit(main())
