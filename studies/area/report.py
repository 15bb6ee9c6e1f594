"""The tables of the document Area and matching, from the term tables and allocations.

python studies/area/report.py
Reads studies/area/results/terms_f0ab5a6.toml and allocation_f0ab5a6.toml (the block before the
re-size) and design/area.terms.toml and design/area.allocation.toml (the re-sized block), and prints
Markdown tables.
"""
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RESULTS = Path(__file__).resolve().parent / "results"
FILES = {"terms_before": RESULTS / "terms_f0ab5a6.toml", "allocation_before": RESULTS / "allocation_f0ab5a6.toml",
         "terms_now": ROOT / "design" / "area.terms.toml", "allocation_now": ROOT / "design" / "area.allocation.toml"}


def load(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"area report: FAIL: {path}: {error}")


def groups_table(d: dict) -> list:
    before, allocated, now = d["terms_before"], d["allocation_before"], d["terms_now"]
    worst = allocated["figure"]["sigma"]["binding"][0]
    lines = [f"| group | kind | status | k (uA² um2) | floor (um2) | area before (um2) | allocated (um2) | "
             f"drawn now (um2) | term before (uA) | allocated term (uA) | term now (uA) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, g in allocated["group"].items():
        # the request's fixed groups are held at their area
        status = "held" if g["status"] == "fixed" else g["status"]
        floor = f"{g['floor_um2']:,.1f}" if g["status"] != "fixed" else "held"
        drawn = now["group"].get(name)
        drawn_area = f"{drawn['area_um2']:,.1f}" if drawn else "none"
        drawn_term = f"{drawn['sigma'][worst]:.4f}" if drawn else "none"
        lines.append(f"| {name} | {g['kind']} | {status} | {g['sigma']['k']:.3g} | {floor} | "
                     f"{g['area_before_um2']:,.1f} | {g['area_um2']:,.1f} | {drawn_area} | "
                     f"{before['group'][name]['sigma'][worst]:.4f} | {g['sigma']['after'][worst]:.4f} | {drawn_term} |")
    for name, g in now["group"].items():
        if name not in allocated["group"]:
            lines.append(f"| {name} | {g['kind']} | new | | | | | {g['area_um2']:,.1f} | | | {g['sigma'][worst]:.4f} |")
    total_now = sum(g["area_um2"] for g in now["group"].values())
    lines.append(f"| total | | | | | {allocated['total_before_um2']:,.1f} | {allocated['total_after_um2']:,.1f} | "
                 f"{total_now:,.1f} | | | |")
    return [f"k at each group's own worst corner; terms at {worst}, where the allocation binds."] + [""] + lines


def corners_table(d: dict) -> list:
    before, allocated, now, again = d["terms_before"], d["allocation_before"], d["terms_now"], d["allocation_now"]
    lines = ["| corner | sigma before | allocated | sigma now | kit's own now | second allocation | "
             "dead band before | dead band now | step ratio now |", "|---|---|---|---|---|---|---|---|---|"]
    for c in now["corners"]:
        lines.append(f"| {c} | {before['figure']['sigma']['total'][c]:.4f} | {allocated['figure']['sigma']['after'][c]:.4f} | "
                     f"{now['figure']['sigma']['total'][c]:.4f} | {now['figure']['sigma']['kit_total'][c]:.4f} | "
                     f"{again['figure']['sigma']['after'][c]:.4f} | {before['figure']['deadband']['total'][c]:.4f} | "
                     f"{now['figure']['deadband']['total'][c]:.4f} | {now['figure']['deadband']['nominal'][c]:.3f} |")
    return lines


def main():
    d = {key: load(path) for key, path in FILES.items()}
    print("\n".join(groups_table(d)))
    print()
    print("\n".join(corners_table(d)))
    print()
    print(f"terms before: {d['terms_before']['run']} at {d['terms_before']['commit']}; "
          f"terms now: {d['terms_now']['run']} at {d['terms_now']['commit']}")


if __name__ == "__main__":
    main()
