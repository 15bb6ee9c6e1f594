"""sprygm.layout.readback: the drawn devices are the record's; a wrong W, L or finger count, and
unreadable inputs, fail."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sprygm.layout.build import CELLS
from sprygm import groups
from sprygm.layout.checks import RECORD_MATCHING
from sprygm.layout.readback import readback

ROOT = Path(__file__).resolve().parent.parent


def cli(*args, **kw):
    return subprocess.run([sys.executable, "-m", "sprygm.layout.readback", *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT, **kw)


@pytest.mark.parametrize("cell", CELLS)
def test_clean_cell_reads_back_as_the_record(gds, rec, cell):
    assert readback(gds[cell], cell, rec) == []


def test_cli_passes_clean_cells(gds):
    r = cli("--gds", gds["qsq_pair"].parent)
    assert r.returncode == 0 and r.stdout.count("PASS") == len(CELLS), r.stdout


def test_every_drawn_cell_has_a_matching_style():
    assert set(RECORD_MATCHING) | {g.name for g in groups.load()} == set(CELLS)


def test_planted_wrong_finger_w_fails(tmp_path):
    """tests/faults/wrong_finger_w.patch draws the diffusion taller than W; the record is unchanged."""
    for d in ("sprygm", "design", "cells"):
        shutil.copytree(ROOT / d, tmp_path / d, ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "wrong_finger_w.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    env = {**os.environ, "PYTHONPATH": str(tmp_path)}
    subprocess.run([sys.executable, "-m", "sprygm", "layout"], cwd=tmp_path, env=env, check=True, capture_output=True)
    r = cli("--gds", tmp_path / "build" / "gds", "--record", ROOT / "design" / "qsmult.sizing.toml")
    assert r.returncode != 0
    lines = r.stdout.splitlines()
    assert len(lines) == len(CELLS) and all(l.startswith("FAIL") and " W = " in l and " L = " not in l for l in lines)


@pytest.mark.parametrize("key,what", [("w_finger_um", "W"), ("l_um", "L")])
def test_size_one_grid_step_off_fails_on_grid_passes(build, rec, key, what):
    off = rec["qsq_pair"][key] + 0.005
    p = build("qsq_pair", **{key: off})
    fails = readback(p, "qsq_pair", rec)
    assert len(fails) == 6 and all(f" {what} = " in f for f in fails)
    assert readback(p, "qsq_pair", {**rec, "qsq_pair": {**rec["qsq_pair"], key: off}}) == []


@pytest.mark.parametrize("pattern,msg", [("DABBD", "1 fingers of A drawn"), ("DDABBADD", "4 dummies drawn")])
def test_wrong_finger_or_dummy_count_fails(build, rec, pattern, msg):
    fails = readback(build("qsq_pair", pattern=pattern), "qsq_pair", rec)
    assert len(fails) == 1 and msg in fails[0]


def test_wrong_kind_fails(build, rec):
    p = build("qsq_pair", kind="pfet")
    assert any("is pfet, record says nfet" in f for f in readback(p, "qsq_pair", rec))


def test_missing_gds_fails(tmp_path):
    r = cli("--gds", tmp_path)
    assert r.returncode != 0 and r.stdout.count("no such file") == len(CELLS)


def test_garbled_gds_fails(gds, tmp_path, rec):
    (tmp_path / "qsq_pair.gds").write_text("not a layout\n")
    shutil.copy(gds["pmirror"], tmp_path / "pmirror.gds")
    assert readback(tmp_path / "qsq_pair.gds", "qsq_pair", rec) != []
    r = cli("--gds", tmp_path)
    assert r.returncode != 0 and "PASS pmirror" in r.stdout and "FAIL qsq_pair" in r.stdout


def test_garbled_record_fails(gds, tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text("[qsq_pair\nkind = ")
    r = cli("--gds", gds["qsq_pair"].parent, "--record", bad)
    assert r.returncode != 0 and "FAIL record" in r.stdout


def test_pair_with_a_shared_gate_reads_back_and_passes_the_checks(build, rec):
    # The squarer topology is open (plan 1.2): the record may ask for a pair that shares its gate.
    import copy
    from sprygm.layout import checks
    r = copy.deepcopy(rec)
    r["qsq_pair"]["share"] = "gate"
    p = build("qsq_pair", share="gate")
    assert readback(p, "qsq_pair", r) == []
    ex = checks.read(p)
    assert {d.nets["g"] for d in ex.devices if not checks.is_dummy(d)} == {"G"}
    assert [f for _, f, _ in checks.check(ex, r) if f] == []
