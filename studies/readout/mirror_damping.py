"""The read-out mirror alone (sprygm.probe's mirror deck): its peak against the follower's sink
current, the follower's length, a capacitor on XR and the voltage its output is held at.

python studies/readout/mirror_damping.py [-j N]
Writes studies/readout/results/mirror_damping.json.
"""
import argparse
import copy
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sprygm import kit, measure, netlist, probe, sizing, spice  # noqa: E402

RUNS = ROOT / "build" / "readout" / "mirror_damping"
RESULTS = Path(__file__).resolve().parent / "results"
SINK_INDEX = [d[0] for d in __import__("sprygm.gaincell", fromlist=["SQUARERS"]).SQUARERS["ref"]].index("NFSR")


def variant(rec, sink_units, follower_l):
    r = copy.deepcopy(rec)
    r["gaincell"]["ref"]["counts"][SINK_INDEX] = sink_units
    r["gaincell"]["read_follower"]["l_um"] = follower_l
    return r


def peak(rec, corner, i, vom, folder, cap_pf=0.0):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "qsq_read.spice").write_text(netlist.cell_spice("qsq_read", rec))
    text = probe.mirror_deck(rec, corner, i, vom)
    if cap_pf:
        text = text.replace(".control", f"CXR xr 0 {cap_pf:g}p\n.control", 1)
    spice.run(text, folder, "mirror")
    return measure.peak_db(measure.read_response(folder / "h.txt")[1])


def main(argv=None):
    p = argparse.ArgumentParser()
    p.add_argument("-j", type=int)
    args = p.parse_args(argv)
    rec = sizing.load()
    low, high = probe.m_sums(rec)
    vom = probe.held_om(ROOT / "design" / "gaincell.fit.toml")
    cases = {}
    for units, length in ((1, 1.0), (2, 1.0), (2, 0.5), (3, 1.0), (3, 0.5), (4, 0.5)):
        cases[f"sink {units} x IBIAS/4, follower 4/{length:g}"] = (variant(rec, units, length), 0.0, None)
    for cap in (0.1, 1.0):
        cases[f"sink 3, follower 4/0.5, {cap:g} pF on XR"] = (variant(rec, 3, 0.5), cap, None)
    for v in (1.2, 1.3, 1.35, 1.4):
        cases[f"sink 3, follower 4/0.5, output at {v:g} V (fs_hot)"] = (variant(rec, 3, 0.5), 0.0, v)
    jobs = {}
    for name, (r, cap, v) in cases.items():
        corners = ("fs_hot",) if v is not None else tuple(kit.SIGNOFF_CORNERS)
        for c in corners:
            for k, i in (("low", low), ("high", high)):
                folder = RUNS / f"{len(jobs)}"
                jobs[(name, c, k)] = (lambda r=r, c=c, i=i, v=v, cap=cap, folder=folder:
                                      peak(r, c, i, v if v is not None else vom[c], folder, cap))
    got = spice.run_all(jobs, spice.workers(args.j))
    out = {"run": "python studies/readout/mirror_damping.py", "m_sums_ua": [low, high], "worst_peak_db": {}}
    for name in cases:
        worst = max((v, c, k) for (n, c, k), v in got.items() if n == name)
        out["worst_peak_db"][name] = {"peak_db": worst[0], "corner": worst[1], "m_sum": worst[2]}
        print(f"{name:52} {worst[0]:+6.2f} dB ({worst[1]}, {worst[2]} m sum)")
    RESULTS.mkdir(exist_ok=True)
    (RESULTS / "mirror_damping.json").write_text(json.dumps(out, indent=1) + "\n")


if __name__ == "__main__":
    main()
