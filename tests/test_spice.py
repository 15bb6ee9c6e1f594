"""Batch ngspice: strict reading of printed values and wrdata files, and failed runs."""
import os

import pytest

from sprygm import spice
from sprygm.spice import SpiceError


def test_printed_reads_each_name_once():
    log = "Doing analysis\n@m.x0[id] = 1.5e-06\nv(out) = -2.5\n"
    assert spice.printed(log, ["@m.x0[id]", "v(out)"]) == {"@m.x0[id]": 1.5e-6, "v(out)": -2.5}


@pytest.mark.parametrize("log, match", [
    ("a = 1\n", "not printed: b"),
    ("a = 1\nb = 2\na = 3\n", "printed twice"),
    ("a = 1\nb = nan\n", "not a number"),
    ("a = 1\nb = 2,5\n", "not a number")])
def test_printed_refuses(log, match):
    with pytest.raises(SpiceError, match=match):
        spice.printed(log, ["a", "b"])


def write(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    return path


def test_wrdata_reads_values_beside_their_sweep(tmp_path):
    path = write(tmp_path, " 0 1e-6 0 5\n 0.1 2e-6 0.1 6\n")
    assert spice.wrdata(path, 2, 2).tolist() == [[1e-6, 5.0], [2e-6, 6.0]]


@pytest.mark.parametrize("text, match", [
    (" 0 1e-6 0 5\n", "1 points, not 2"),
    (" 0 1e-6 0 5\n 0.1 2e-6 0.1\n", "cannot be read"),
    (" 0 1e-6 0 5\n 0.1 2e-6 0.1 x\n", "cannot be read"),
    (" 0 1e-6 0 5\n 0.1 2e-6 0.1 1e999\n", "not finite")])
def test_wrdata_refuses(tmp_path, text, match):
    with pytest.raises(SpiceError, match=match):
        spice.wrdata(write(tmp_path, text), 2, 2)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="wrote no"):
        spice.wrdata(tmp_path / "none.txt", 1, 1)


def test_run_of_a_bad_deck_fails(tmp_path):
    deck = "* a deck with an unknown element\nR1 a 0 1k\nQ9 a b\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(SpiceError):
        spice.run(deck, tmp_path, "bad")
    assert (tmp_path / "bad.log").is_file() and "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_run_of_a_divider_prints_its_value(tmp_path):
    deck = "* divider\nV1 a 0 1.8\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert spice.printed(spice.run(deck, tmp_path), ["v(b)"])["v(b)"] == pytest.approx(0.9, rel=1e-6)


def test_run_all_raises_after_every_job_ends():
    ran = []

    def bad():
        raise SpiceError("broken")

    jobs = {"a": lambda: ran.append("a") or 1, "b": bad, "c": lambda: ran.append("c") or 3}
    with pytest.raises(SpiceError, match="1 of 3 runs failed, first b"):
        spice.run_all(jobs, 1)
    assert sorted(ran) == ["a", "c"]


def test_workers_follow_the_cores_allowed(monkeypatch):
    monkeypatch.delenv("SPRYGM_WORKERS", raising=False)
    assert spice.workers() == len(os.sched_getaffinity(0))
    assert spice.workers(3) == 3
    monkeypatch.setenv("SPRYGM_WORKERS", "2")
    assert spice.workers() == 2
