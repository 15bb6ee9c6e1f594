"""gm/ID against ID/W and against Vdsat at every tabled corner, a figure per device, width and length.

python -m sprygm.plots [--tables build/tables] [--out build/plots]
"""
import argparse
import sys
from pathlib import Path

from matplotlib.figure import Figure

from . import kit, tables
from .characterise import BIN_EDGES_UM, CORNERS, LENGTHS_UM

ROOT = Path(__file__).resolve().parent.parent
VDS = 0.9
VSB = 0.0
STYLES = {"tt": "-", "ss": "--", "ff": ":", "sf": "-.", "fs": (0, (1, 3))}
COLOURS = {-40: "tab:blue", 27: "tab:green", 85: "tab:red"}


def plotted_lengths():
    """The table's lengths less those that only close a bin just under its edge."""
    return [l for l in LENGTHS_UM if not any(0 < e - l < 1e-3 for e in BIN_EDGES_UM)]


def figure(kind, l_um, corner_tables, path: Path) -> Path:
    fig = Figure(figsize=(10, 4))
    left, right = fig.subplots(1, 2, sharey=True)
    for t in corner_tables:
        vgs = t.axes["vgs"][t.axes["vgs"] > 0]
        id_w = t.lookup("id_w", l_um, vgs, VDS, VSB)
        keep = id_w >= tables.ID_W_FLOOR
        gm_id = t.lookup("gm_id", l_um, vgs, VDS, VSB)[keep]
        label = f"{t.process} {t.temp} C"
        style = dict(linestyle=STYLES[t.process], color=COLOURS[t.temp], label=label)
        left.semilogx(1e6 * id_w[keep], gm_id, **style)
        right.plot(t.lookup("vdsat", l_um, vgs, VDS, VSB)[keep], gm_id, **style)
    left.set_xlabel("ID/W (uA/um)")
    right.set_xlabel("Vdsat (V)")
    left.set_ylabel("gm/ID (1/V)")
    for ax in (left, right):
        ax.grid(True, which="both", alpha=0.3)
    right.legend(fontsize=7, ncol=3)
    drain, body = ("VSD", "VBS") if kind == "pfet" else ("VDS", "VSB")
    fig.suptitle(f"{kit.device(kind)}, W = {corner_tables[0].width_um:g} um, L = {l_um:g} um, "
                 f"{drain} = {VDS:g} V, {body} = {VSB:g} V")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sprygm.plots")
    parser.add_argument("--tables", default=str(tables.FOLDER))
    parser.add_argument("--out", default=str(ROOT / "build" / "plots"))
    args = parser.parse_args(argv)
    try:
        for kind in kit.DEVICES:
            for w_um in tables.widths(kind):
                corner_tables = [tables.load(kind, p, t, w_um, args.tables) for p, t in CORNERS]
                for l_um in plotted_lengths():
                    path = figure(kind, l_um, corner_tables, Path(args.out) / f"{kind}_W{w_um:g}_L{l_um:g}.png")
                    print(f"wrote {path}")
    except tables.TableError as error:
        print(f"plots: FAIL: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
