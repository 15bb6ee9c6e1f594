"""Rows of the Release 2 study table for the paper's literal cell and the stacked loop, from the runs
that each results file names. Writes results/study35.json and prints the table in Markdown.

python studies/squarer/study35.py
"""
import math
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(HERE)]
import common  # noqa: E402
import report  # noqa: E402

CELLS = {
    "literal": {"dc": "study35_literal", "mc40": "study35_literal_mc40", "ac": "study35_literal_ac"},
    "stacked": {"dc": "study35_stacked", "mc40": "study35_stacked_mc40", "ac": "study35_stacked_ac"},
}
IO_POINTS = ("0", "1.25", "2.5")
MC_SAMPLES = 40


class Study35Error(RuntimeError):
    """A results file cannot give the figure asked of it."""


def least_band(points):
    """(first exit in Hz, Io key) of the lowest band exit over the row's Io points; ties keep the first."""
    if not isinstance(points, dict) or sorted(points, key=float) != sorted(IO_POINTS, key=float):
        raise Study35Error(f"band exits at Io = {sorted(points or {})}, the row needs {list(IO_POINTS)}")
    found = {}
    for io in IO_POINTS:
        value = points[io].get("first_exit_hz") if isinstance(points[io], dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise Study35Error(f"band exit at Io = {io} uA is {value!r}, not a positive frequency")
        found[io] = float(value)
    io = min(found, key=found.get)
    return found[io], io


def corner_row(fig, band, supply, c3_tt):
    """The table's figures of one corner: c3, fit, supply and least band exit, or the collapse.

    The block's coefficient is the law's 0.59264 /uA scaled by c3 against tt, since the mapping is set
    on the tt fit. The DC run and the probe must agree on whether the cell works there.
    """
    why = fig.get("collapsed")
    if why:
        if band.get("collapsed") != why:
            raise Study35Error(f"the DC run finds the cell collapsed ({why}) but the probe has {band.get('collapsed')!r}")
        return {"collapsed": why, "evidence": band.get("evidence"), "c3_over_tt": band.get("c3_over_tt")}
    if band.get("collapsed"):
        raise Study35Error(f"the probe finds the cell collapsed ({band['collapsed']}) where its DC run does not")
    for key, value in (("c3", fig.get("c3")), ("residual_pct_fs", fig.get("residual_pct_fs")), ("supply", supply),
                       ("tt c3", c3_tt)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise Study35Error(f"{key} is {value!r}, not a number")
    if c3_tt <= 0:
        raise Study35Error(f"tt c3 is {c3_tt!r}, so no mapping is set")
    hz, io = least_band(band.get("io_ua"))
    return {"collapsed": None, "c3_per_ua": fig["c3"], "coefficient_per_ua": common.K_PRODUCT * fig["c3"] / c3_tt,
            "fit_pct_fs": fig["residual_pct_fs"],
            "supply_ua": supply, "bandwidth_khz": hz / 1e3, "bandwidth_io_ua": float(io)}


def sigma40(sigma):
    """The 40-sample Monte Carlo output sigma at the sigma point, with its seeds."""
    value = sigma.get("mc_out_ua")
    if sigma.get("mc_samples") != MC_SAMPLES:
        raise Study35Error(f"the Monte Carlo holds {sigma.get('mc_samples')!r} samples, not {MC_SAMPLES}")
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise Study35Error(f"Monte Carlo sigma is {value!r}")
    if not sigma.get("mc_seeds"):
        raise Study35Error("the Monte Carlo names no seed")
    return {"mc40_out_ua": value, "seeds": list(sigma["mc_seeds"]), "samples": MC_SAMPLES,
            "pelgrom_out_ua": sigma["pelgrom_out_ua"]}


def commit():
    """Short HEAD and the study's scripts that differ from it in the work tree."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "studies/squarer"], cwd=ROOT,
                             capture_output=True, text=True)
    if head.returncode or changed.returncode:
        raise Study35Error(f"git cannot name the commit: {head.stderr or changed.stderr}")
    scripts = sorted(line[3:] for line in changed.stdout.splitlines() if line.endswith(".py") or line.endswith(".sh"))
    return head.stdout.strip(), scripts


def cell_rows(cell, names):
    dc, mc, ac = (report.load(names[k]) for k in ("dc", "mc40", "ac"))
    corners = {}
    for corner in common.CORNERS:
        block = report.block(dc, corner)
        supply = block[2] if block else None
        corners[corner] = corner_row(dc["corners"][corner], ac["corners"][corner], supply, dc["corners"]["tt"]["c3"])
    return {"runs": {"c3, fit and supply": dc["run"], "bandwidth": ac["run"], "40-sample sigma": mc["run"]},
            "results": names, "corners": corners, "sigma_tt": sigma40(mc["sigma"])}


def evidence(row):
    e = row["evidence"]
    if row["c3_over_tt"] is not None and abs(row["c3_over_tt"]) < 0.01:
        return f"c3 {row['c3_over_tt']:.4f} of tt, inputs at most {e['input_v_max']:.2f} V"
    return f"inputs up to {e['input_v_max']:.2f} V, above VDD, {e['margin_device']} out of saturation"


def markdown(cells):
    out = ["| cell | corner | c3 (1/uA) | coefficient (1/uA) | fit (% FS) | supply (uA) | bandwidth, least (kHz at Io uA) | "
           "sigma, 40 samples (uA) | collapse |", "|---|---|---|---|---|---|---|---|---|"]
    for cell, data in cells.items():
        for corner, row in data["corners"].items():
            sigma = f"{data['sigma_tt']['mc40_out_ua']:.3f}" if corner == "tt" else ""
            if row["collapsed"]:
                out.append(f"| {cell} | {corner} | collapsed | collapsed | collapsed | collapsed | collapsed | {sigma} | {evidence(row)} |")
                continue
            out.append(f"| {cell} | {corner} | {row['c3_per_ua']:.4f} | {row['coefficient_per_ua']:.4f} | {row['fit_pct_fs']:.2f} | "
                       f"{row['supply_ua']:.1f} | {row['bandwidth_khz']:.1f} at {row['bandwidth_io_ua']:g} | {sigma} | |")
    return "\n".join(out)


def main():
    head, changed = commit()
    cells = {cell: cell_rows(cell, names) for cell, names in CELLS.items()}
    out = {"name": "study35", "run": "python studies/squarer/study35.py",
           "commit": head, "scripts_changed_in_work_tree": changed,
           "rules": {"coefficient": "0.59264 /uA times c3 over its tt value (the mapping set on the tt fit)",
                     "fit": "bilinear residual through bo, % of 7.778 uA",
                     "supply": "block estimate at Iin = 5, Io = 2.5 uA, mapped from the bilinear fit (report.block)",
                     "bandwidth": "least first exit from -3 .. +3 dB over Io = 0, 1.25, 2.5 uA at Iin = 2.5 uA, from I1",
                     "sigma": "Monte Carlo at tt_mm, Iin = 0, Io = 1.25 uA, through bo, 40 samples"},
           "cells": cells}
    print(markdown(cells))
    print(f"wrote {common.write('study35', out)}")


if __name__ == "__main__":
    main()
