"""Batch ngspice: strict reading of printed values and wrdata files, and failed runs."""
import os

import numpy as np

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


def raw_file(tmp_path, names=("v(v-sweep)", "i(@m.x0[id])", "v(g)"), values=((0, 1e-6, 0.5), (0.1, 2e-6, 0.6)),
             flags="real", points=None, cut=0):
    head = ["Title: * raw", "Plotname: DC transfer characteristic", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(values) if points is None else points}",
            "Variables:"] + [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]
    body = np.asarray(values, "<f8").tobytes()
    path = tmp_path / "sweep.raw"
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


def test_raw_reads_the_named_vectors_without_the_scale(tmp_path):
    values = spice.raw(raw_file(tmp_path), ["@m.x0[id]", "v(g)"], 2)
    assert values.tolist() == [[1e-6, 0.5], [2e-6, 0.6]]


@pytest.mark.parametrize("changes, names, match", [
    ({}, ["@m.x0[gm]", "v(g)"], "where '@m.x0\\[gm\\]' was written"),
    ({}, ["v(g)"], "not the scale and 1"),
    ({"points": 3}, ["@m.x0[id]", "v(g)"], "holds 3 points, not 2"),
    ({"cut": 8}, ["@m.x0[id]", "v(g)"], "bytes of values"),
    ({"flags": "complex"}, ["@m.x0[id]", "v(g)"], "only real"),
    ({"values": ((0, 1e-6, 0.5), (0.1, float("nan"), 0.6))}, ["@m.x0[id]", "v(g)"], "not finite")])
def test_raw_refuses(tmp_path, changes, names, match):
    with pytest.raises(SpiceError, match=match):
        spice.raw(raw_file(tmp_path, **changes), names, 2)


def test_raw_refuses_a_text_file_and_a_missing_one(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("Title: x\nValues:\n 0 1\n")
    with pytest.raises(SpiceError, match="not a binary raw file"):
        spice.raw(path, ["a"], 1)
    with pytest.raises(SpiceError, match="wrote no"):
        spice.raw(tmp_path / "none.raw", ["a"], 1)


def test_raw_of_a_real_sweep_against_its_print(tmp_path):
    deck = "\n".join(["* divider swept", "V1 a 0 0", "R1 a b 1k", "R2 b 0 3k", ".control", "set filetype=binary",
                      "dc v1 0 1 0.5", "write sweep.raw v(b) i(v1)", "print v(b)", ".endc", ".end"]) + "\n"
    spice.run(deck, tmp_path)
    values = spice.raw(tmp_path / "sweep.raw", ["v(b)", "i(v1)"], 3)
    assert values[:, 0] == pytest.approx([0, 0.375, 0.75])
    assert values[:, 1] == pytest.approx([0, -0.125e-3, -0.25e-3])
