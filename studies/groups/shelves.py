"""A first look at the top cell's floorplan: the drawn groups' boxes packed into one nfet and one
pfet column by first-fit shelves (groups side by side on a shelf, tallest first), with no spacing,
no pins and no router, over every pair of column widths; the least box, stacked or side by side.
It is an estimate from the boxes alone, not a floorplan.

    build/venv/bin/python studies/groups/shelves.py [GDS folder]     (after make layout)
"""
import sys
from pathlib import Path

from sprygm.layout import checks

NFET = ("qsq_loop", "qsq_cin", "qsq_cio", "qsq_offn", "qsq_refn", "qsq_auxn")
PFET = ("qsq_bias", "qsq_read", "qsq_refp", "qsq_ssp", "qsq_flip", "qsq_out")


def boxes(folder: Path) -> dict:
    out = {}
    for name in NFET + PFET:
        ex = checks.read(folder / f"{name}.gds")
        out[name] = (ex.box.width() / 1000, ex.box.height() / 1000)
    return out


def shelf_height(dims: dict, names, width: float) -> float:
    shelves = []
    for name in sorted(names, key=lambda k: -dims[k][1]):
        w, h = dims[name]
        for s in shelves:
            if s[0] + w <= width:
                s[0] += w
                s[1] = max(s[1], h)
                break
        else:
            shelves.append([w, h])
    return sum(h for _, h in shelves)


def least(dims: dict) -> tuple:
    best = None
    lo_n = int(max(dims[k][0] for k in NFET)) + 1
    lo_p = int(max(dims[k][0] for k in PFET)) + 1
    for wn in range(lo_n, 400):
        hn = shelf_height(dims, NFET, wn)
        for wp in range(lo_p, 400):
            hp = shelf_height(dims, PFET, wp)
            for area, how in (((wn + wp) * max(hn, hp), "side by side"), (max(wn, wp) * (hn + hp), "stacked")):
                if best is None or area < best[0]:
                    best = (area, how, wn, hn, wp, hp)
    return best


def main(argv) -> int:
    folder = Path(argv[0]) if argv else Path("build/gds")
    dims = boxes(folder)
    area, how, wn, hn, wp, hp = least(dims)
    print(f"boxes sum to {sum(w * h for w, h in dims.values()):,.0f} um2")
    print(f"least two-column shelf packing, no spacing: {area:,.0f} um2, columns {how}: "
          f"nfet {wn} x {hn:.1f} um, pfet {wp} x {hp:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
