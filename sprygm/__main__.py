"""python -m sprygm STEP: netlist | layout."""
import sys
from pathlib import Path

from . import netlist, sizing

ROOT = Path(__file__).resolve().parent.parent


def main(argv):
    if len(argv) != 1 or argv[0] not in ("netlist", "layout"):
        print("usage: python -m sprygm netlist|layout", file=sys.stderr)
        return 2
    rec = sizing.load()
    if argv[0] == "netlist":
        for p in netlist.write_all(rec, ROOT / "cells"):
            print(f"wrote {p.relative_to(ROOT)}")
    else:
        from .layout.build import build_all
        for p in build_all(rec, ROOT / "build" / "gds"):
            print(f"wrote {p.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
