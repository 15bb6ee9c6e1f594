"""The gain cell's current from VDD branch by branch at full scale (Iin = 5, Io = 2.5 uA through the
record's mapping), OM on the output mirror's input device, at tt and at the corner of the cell's
largest supply in the committed fit.

python studies/readout/supply.py
Writes studies/readout/results/supply.json.
"""
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sprygm import fit, gaincell, kit, mapping, margins, netlist, sizing, spice  # noqa: E402

RUNS = ROOT / "build" / "readout" / "supply"
RESULTS = Path(__file__).resolve().parent / "results"


def vdd_devices(rec):
    """(path, model, group) of every kit device with its drain or source on the cell's VDD, at any depth."""
    texts = [gaincell.spice(rec)] + [netlist.cell_spice(c, rec) for c in sizing.LOOP_GROUPS]
    subs = margins.subcircuits(texts)

    def walk(cell, path, nets):
        out = []
        for w in subs[cell][1]:
            model = [t for t in w[1:] if "=" not in t][-1]
            if model.startswith("sky130_fd_pr__"):
                if w[1] != w[3] and "VDD" in (nets.get(w[1]), nets.get(w[3])):
                    out.append((f"{path}.{w[0].lower()}", model, re.sub(r"(_\d+)+$", "", w[0][1:])))
                continue
            inner = {port: nets.get(net) for port, net in zip(subs[model][0], w[1:-1])}
            out += walk(model, f"{path}.{w[0].lower()}", inner)
        return out

    return walk("gaincell", ".xg", {"VDD": "VDD"})


def main():
    rec = sizing.load()
    m = mapping.solved(rec)
    om = fit.load(rec)
    data = mapping.read_fit(mapping.FIT)
    corners = ["tt", max(kit.SIGNOFF_CORNERS, key=lambda c: data[c]["idd_max"])]
    found = vdd_devices(rec)
    out = {"run": "python studies/readout/supply.py", "iin_ua": 5.0, "io_ua": 2.5, "corners": {}}
    for corner in corners:
        process, temp = kit.SIGNOFF_CORNERS[corner]
        i1, ic = m["i01"] + m["b1"] * 5.0, m["i0c"] + m["bc"] * 2.5
        text = fit.deck(corner, {"i1": (i1, i1 + 1e-3), "ic": (ic, ic + 1e-3)}, 2, gaincell.check(rec)["ib_ua"], om=om)
        text = re.sub(r"\.control.*\.endc", "", text, flags=re.S)
        lines = [".control", "op", "print -i(vdd)"] + [f"print @m{p}.m{mod}[id]" for p, mod, _ in found] + [".endc"]
        text = text.replace(".end\n", "\n".join(lines) + "\n.end\n")
        folder = RUNS / corner
        fit.write_cells(rec, folder)
        log = spice.run(text, folder, "supply")
        values = [float(v) for v in re.findall(r"^\S+ = (\S+)$", log, re.M)]
        if len(values) != 1 + len(found):
            raise SystemExit(f"{corner}: read {len(values)} values, not {1 + len(found)}")
        groups = defaultdict(float)
        for (p, mod, name), v in zip(found, values[1:]):
            groups[name] += abs(v) * 1e6
        out["corners"][corner] = {"idd_ua": values[0] * 1e6, "branches_ua": dict(sorted(groups.items(), key=lambda kv: -kv[1]))}
        print(f"{corner}: {values[0] * 1e6:.3f} uA from VDD, branches add to {sum(groups.values()):.3f} uA")
        for name, v in out["corners"][corner]["branches_ua"].items():
            print(f"  {name:6} {v:7.3f}")
    RESULTS.mkdir(exist_ok=True)
    (RESULTS / "supply.json").write_text(json.dumps(out, indent=1) + "\n")


if __name__ == "__main__":
    main()
