"""sprygm.law: the target-law check's limits, its grid fit, and the flipped_y_sign fault."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sprygm import law

ROOT = Path(__file__).resolve().parent.parent
LAW = {"c0": 0.0, "c1": 0.074, "c2": 0.0, "c3": 0.59264}
ZERO = 0.02 * 7.778


def names_failing(c):
    return [r[0] for r in law.judge(c) if not r[4]]


def test_the_law_itself_passes():
    assert names_failing(LAW) == []


@pytest.mark.parametrize("key, edge", [("c3", 0.59264 * 1.15), ("c3", 0.59264 * 0.85),
                                       ("c1", 0.074 * 1.15), ("c1", 0.074 * 0.85),
                                       ("c0", ZERO), ("c0", -ZERO), ("c2", ZERO / 2.5), ("c2", -ZERO / 2.5)])
def test_a_case_just_inside_and_just_past_each_limit(key, edge):
    centre = LAW[key]
    inside = centre + (edge - centre) * (1 - 1e-6)
    past = centre + (edge - centre) * (1 + 1e-6)
    assert names_failing(dict(LAW, **{key: inside})) == []
    assert names_failing(dict(LAW, **{key: past})) == [{"c2": "c2 x 2.5 uA"}.get(key, key)]


@pytest.mark.parametrize("swap", [False, True])
def test_least_margin_is_found_in_either_order(swap):
    c = dict(LAW, c1=0.074 * 1.30, c0=ZERO * 1.05)       # c1 30 % against 15; c0 2.1 against 2
    rows = law.judge(c)
    if swap:
        rows = rows[::-1]
    assert law.worst(rows)[0] == "c1"
    passes, lines = law.verdict(c)
    assert not passes and lines[-1].startswith("check-law: FAIL (least margin: c1")


def test_grid_fit_against_a_hand_bilinear_grid():
    iin, io = law.grid()
    assert len(iin) == 121 and iin[1] == 0.5 and io[11] == 0.25
    iout = 0.01 + 0.07 * iin - 0.02 * io + 0.6 * iin * io
    c = law.fit_grid(iin, io, iout)
    assert (c["c0"], c["c1"], c["c2"], c["c3"]) == pytest.approx((0.01, 0.07, -0.02, 0.6), abs=1e-9)


@pytest.mark.parametrize("bad", ["nan", "short", "empty"])
def test_garbled_grid_fails(bad):
    iin, io = law.grid()
    iout = 0.6 * iin * io
    if bad == "nan":
        iout[7] = np.nan
    elif bad == "short":
        iout = iout[:-1]
    else:
        iin, io, iout = [], [], []
    with pytest.raises(law.LawError):
        law.fit_grid(iin, io, iout)


def test_missing_coefficient_fails():
    with pytest.raises(law.LawError):
        law.judge({"c0": 0.0, "c1": 0.074, "c3": 0.59264})
    with pytest.raises(law.LawError):
        law.judge(dict(LAW, c3=float("nan")))


PREDICT = """
import json, sys
from sprygm import law, mapping, sizing
rec = sizing.load()
result = mapping.solve(rec, mapping.read_fit(mapping.FIT))
print(json.dumps([r[0] for r in law.judge(result["corners"]["tt"]) if not r[4]]))
"""


def predicted_failures(tree: Path) -> list:
    env = dict(os.environ, PYTHONPATH=str(tree))
    done = subprocess.run([sys.executable, "-c", PREDICT], cwd=tree, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return eval(done.stdout.strip())


def test_flipped_y_sign_fails_the_law_through_the_solver(tmp_path):
    # the fault's patch on a copy of the solver: its own predicted block fails c1 (the simulated
    # check runs in signoff's fault copy and in make check-law)
    for name in ("sprygm", "design", "docs"):
        shutil.copytree(ROOT / name, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "build").symlink_to(ROOT / "build")
    assert predicted_failures(tmp_path) == []
    patch = ROOT / "tests" / "faults" / "flipped_y_sign.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    assert predicted_failures(tmp_path) == ["c1"]


def ideal_mapping_grid(rec, folder):
    """Ialpha6 over the DC grid at tt from the gain cell fed ideal I1 = b1 Iin + I01 and
    Ic = bc Io + I0c, with bo (Iom + Ik) - I0o - b11 Io formed from the simulated Iom."""
    from sprygm import fit, gaincell, mapping, spice
    m = mapping.solved(rec)
    r = {"i1": (m["i01"], m["i01"] + m["b1"] * 5.0), "ic": (m["i0c"], m["i0c"] + m["bc"] * 2.5)}
    fit.write_cells(rec, folder)
    spice.run(fit.deck("tt", r, 11, gaincell.check(rec)["ib_ua"], om=fit.load(rec)), folder, "ideal")
    iom = spice.wrdata(folder / "iom.txt", fit.VECTORS, 121)[:, 0] * 1e6
    iin, io = law.grid()
    return m["bo"] * (iom + m["ik"]) - m["i0o"] - m["b11"] * io


@pytest.fixture(scope="module")
def fits(tmp_path_factory):
    from sprygm import mapping, sizing
    rec = sizing.load()
    iin, io = law.grid()
    return {"predicted": mapping.solve(rec, mapping.read_fit(mapping.FIT))["corners"]["tt"],
            "ideal": law.fit_grid(iin, io, ideal_mapping_grid(rec, tmp_path_factory.mktemp("ideal"))),
            "block": law.simulate(rec, tmp_path_factory.mktemp("block"))}


def test_ideal_mappings_agree_with_the_solvers_prediction(fits):
    # the second computation of the solver's predicted coefficients: the gain cell in ngspice at tt
    # with the record's mapping as ideal sources, fitted over the DC grid
    simulated, predicted = fits["ideal"], fits["predicted"]
    assert simulated["c3"] == pytest.approx(predicted["c3"], rel=0.005)
    assert simulated["c1"] == pytest.approx(predicted["c1"], abs=0.002)
    assert simulated["c0"] == pytest.approx(predicted["c0"], abs=0.01)
    assert simulated["c2"] == pytest.approx(predicted["c2"], abs=0.004)


def test_block_agrees_with_its_ideal_mappings(fits):
    # the block's own mirrors against ideal ones. bc's copy drains into PC, up to 0.2 V away from its
    # converter; uncascoded it lifted c1 by 0.0044 at tt (3.8 nA more Ic at 38 units, 1.8 nA at 6),
    # cascoded the block's c1 lies 0.00015 from the ideal mappings'
    block, ideal = fits["block"], fits["ideal"]
    assert block["c3"] == pytest.approx(ideal["c3"], rel=0.01)
    assert block["c1"] == pytest.approx(ideal["c1"], abs=0.0015)
    assert block["c0"] == pytest.approx(ideal["c0"], abs=0.01)
    assert block["c2"] == pytest.approx(ideal["c2"], abs=0.004)


def test_bench_deck_gets_models_cells_and_supply():
    text = law.deck("* title\nVDD vdd 0 {vdd}\n.end\n", "ss_cold")
    lines = text.splitlines()
    assert lines[0] == "* title" and lines[1].endswith(" ss") and lines[2] == ".temp -40"
    assert ".include qsmult.spice" in lines and "VDD vdd 0 1.8" in lines and "{vdd}" not in text
    with pytest.raises(law.LawError):
        law.deck("VDD vdd 0 {vdd}\n", "tt")
