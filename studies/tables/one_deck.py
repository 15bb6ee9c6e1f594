"""Every length of one device and corner in a single characterisation deck, and its wall time.

build/venv/bin/python studies/tables/one_deck.py [RUNDIR]   (default build/study-one-deck)
"""
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from sprygm import characterise, kit, spice  # noqa: E402

run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/study-one-deck")
model = kit.device("nfet")
probes = [f"@m.xm{i}.m{model}[{q}]" for i in range(len(characterise.LENGTHS_UM)) for q in characterise.SAVED]
lines = ["* every table length of nfet_01v8 in one deck, tt 27 C", spice.lib_line("tt"), ".temp 27"]
lines += [f"XM{i} d g 0 b {model} W={characterise.WIDTH_UM:g} L={l:g} nf=1"
          for i, l in enumerate(characterise.LENGTHS_UM)]
lines += ["Vd d 0 0", "Vg g 0 0", "Vb b 0 0", ".control", "save " + " ".join(probes)]
for k, vsb in enumerate(characterise.VSB):
    lines.append(f"alter vb dc = {-vsb:g}")
    for part, vds in (("low", characterise.VDS_LOW), ("high", characterise.VDS_HIGH)):
        lines.append(characterise.sweep(vds, 1))
        lines += [f"wrdata {part}{k}_{j}.txt " + " ".join(probes[j:j + 21]) for j in range(0, len(probes), 21)]
lines += [".endc", ".end"]

start = time.monotonic()
spice.run("\n".join(lines) + "\n", run, "one_deck")
print(f"one deck, {len(characterise.LENGTHS_UM)} lengths: {time.monotonic() - start:.1f} s")
