"""The supply bench's figure against a hand sum of the block's branches from VDD."""
import re
from pathlib import Path

import pytest

from sprygm import law, netlist, sizing, spice

from test_block import kit_devices

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "supply.sp"


def probe(path, model):
    return f"@m.xdut{path.lower()}.m{model}[id]"


def test_supply_is_the_sum_of_the_branches_from_vdd(tmp_path):
    # tt, full scale (Iin = 5, Io = 2.5 uA), where the grid's largest supply lies; every kit device with
    # a terminal on VDD (dummies, drain on source, carry nothing), plus the 1 uA of IBIAS
    rec = sizing.load()
    branches = [(p, m) for p, d, _, s, m, *_ in kit_devices(rec) if "VDD" in (d, s) and d != s]
    assert len(branches) > 40
    netlist.write_block(rec, tmp_path)
    prints = [f"print abs({probe(p, m)})" for p, m in branches]
    deck = law.deck(BENCH.read_text(), "tt").replace(".endc", "\n".join(prints) + "\n.endc")
    log = spice.run(deck, tmp_path, "supply")

    figure = spice.printed(log, ["idd_ua"])["idd_ua"]
    values = [float(v) for v in re.findall(rf"^abs\(@m[^)]*\) = ({spice.NUMBER})$", log, re.M)]
    assert len(values) == len(branches)
    hand = sum(values) * 1e6 + 1.0
    assert figure == pytest.approx(hand, rel=1e-4)
    assert 30 < figure < 40
