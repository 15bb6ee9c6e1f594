"""The block's schematic from the sizing record."""
import copy
import re

import pytest

from sprygm import block, gaincell, margins, netlist, sizing, tables

from test_netlist import ROOT


@pytest.fixture(scope="module")
def rec():
    return sizing.load()


def subs(rec):
    texts = [block.spice(rec)] + [netlist.cell_spice(c, rec) for c in sizing.LOOP_GROUPS]
    return margins.subcircuits(texts)


def kit_devices(rec, cell="qsmult", path=""):
    """(path, drain, gate, source, model, W, L, mult) of every kit device under `cell`, nets at the top
    named as the top names them."""
    table = subs(rec)

    def walk(cell, path, nets):
        ports, lines = table[cell]
        out = []
        for w in lines:
            model = [t for t in w[1:] if "=" not in t][-1]
            name = lambda n: nets.get(n, f"{path}.{n}")
            if model.startswith("sky130_fd_pr"):
                size = dict(t.split("=") for t in w if "=" in t)
                out.append((f"{path}.{w[0]}", name(w[1]), name(w[2]), name(w[3]), model,
                            float(size["W"]), float(size["L"]), int(size.get("mult", 1))))
            else:
                inner = table[model][0]
                out += walk(model, f"{path}.{w[0]}", {p: name(n) for p, n in zip(inner, w[1:-1])})
        return out
    return walk(cell, path, {p: p for p in table[cell][0]})


def current_units(devices, drain, gate):
    """Units of the devices from `drain` with `gate` (a unit's fingers are its kit device's mult, and
    its series segments count once, by their drain end), and the units' W/L."""
    found = [d for d in devices if d[1] == drain and d[2] == gate]
    return len(found), {(d[5], d[6]) for d in found}


def test_committed_block_equals_generated(rec):
    assert (ROOT / "cells" / "qsmult.spice").read_text() == block.spice(rec)


def test_pins_and_no_m_on_our_subcircuits(rec):
    text = block.spice(rec)
    assert ".subckt qsmult VDD VSS IIN IO IBIAS IOUT" in text
    ours = [line for line in text.splitlines() if line.startswith("X") and "sky130_fd_pr" not in line]
    assert all(not re.search(r"\bm\s*=", line) for line in ours)
    assert {line.split()[-1] for line in ours} == {"converters", "sumsub", "squarers", "mirrors", "qsq_loop",
                                                  "qsq_bias", "qsq_read", "qsq_reg"}


def test_the_gain_cell_parts_are_the_cells(rec):
    text = block.spice(rec)
    assert gaincell.sumsub_spice(rec) in text and gaincell.squarers_spice(rec) in text


def test_unit_counts_follow_the_mapping(rec):
    # b1 = 1/4 with one-unit copies; bc = 1/2 and b11 = 1/6 on one converter of 6 units;
    # I01 = 1/16: IBIAS into 16 units and 4 (= 1/16 x 4) into IIN's converter
    n = block.counts(rec)
    assert rec["mapping"]["solved"]["b1"] == [1, 4] and rec["mapping"]["solved"]["b11"] == [1, 6]
    assert (n["iin"], n["io"], n["bc"], n["b11"]) == (4, 6, 3, 1)
    assert (n["i01_in"], n["i01_out"]) == (16, 4)
    assert (n["nb_ref"], n["vpb_ref"]) == (4, 4)
    assert (n["bo_in"], n["bo_out"]) == (1, 9)


def test_nets_of_the_mappings(rec):
    d = kit_devices(rec)
    assert current_units(d, "IIN", "IIN")[0] == 4
    assert current_units(d, ".XMR.R01", ".XMR.R01")[0] == 16
    assert current_units(d, "IIN", ".XMR.R01")[0] == 4
    # IO's converter and its copies: each unit a lower device under a cascode, both gates on IO
    assert current_units(d, ".XCV.IOD", "IO")[0] == 6 and current_units(d, "IO", "IO")[0] == 6
    assert current_units(d, ".XMR.BCD", "IO")[0] == 3 and current_units(d, ".PC", "IO")[0] == 3
    assert current_units(d, ".XMR.B11D", "IO")[0] == 1 and current_units(d, "IOUT", "IO")[0] == 1
    lower = {x[1] for x in d if x[2] == "IO" and x[6] == 20}
    assert lower == {".XCV.IOD", ".XMR.BCD", ".XMR.B11D"}
    assert {x[3] for x in d if x[2] == "IO" and x[1] not in lower} == lower
    # Ik and I0o on one diode of 17 units
    assert current_units(d, ".XMR.RK", ".XMR.RK")[0] == 17
    assert current_units(d, "IOUT", ".XMR.RK")[0] == 11
    # the output mirror: its input on OM (a net of qsmult, held by the regulator), 9 units into IOUT
    assert current_units(d, "IOUT", ".OG")[0] == 9 and current_units(d, ".OM", ".OG")[0] == 1
    assert current_units(d, ".OG", ".XMR.RK")[0] == 1


def test_every_bias_comes_from_ibias(rec):
    # no working device's gate is tied to a rail, and the pins are diodes; dummies have drain on source
    d = [x for x in kit_devices(rec) if x[1] != x[3]]
    gates = {x[2] for x in d}
    assert not {"VDD", "VSS"} & gates
    diodes = {x[1] for x in d if x[1] == x[2]}
    assert {"IIN", "IO", "IBIAS"} <= diodes


def test_every_device_has_a_tabled_finger_width(rec):
    d = kit_devices(rec)
    assert len(d) > 200
    kinds = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
    assert not [x for x in d if x[5] not in tables.WIDTHS_UM[kinds[x[4]]]]


@pytest.mark.parametrize("damage", ["b1_half_unit", "bo_against_mirror", "no_block", "no_io", "no_cascode",
                                    "cascode_without_length"])
def test_a_record_that_cannot_be_drawn_fails(rec, damage):
    r = copy.deepcopy(rec)
    if damage == "b1_half_unit":
        r["mapping"]["solved"]["b1"] = [2, 5]
    elif damage == "bo_against_mirror":
        r["mapping"]["solved"]["bo"] = [8, 1]
    elif damage == "no_block":
        del r["block"]
    elif damage == "no_cascode":
        del r["io_cascode"]
    elif damage == "cascode_without_length":
        del r["io_cascode"]["l_um"]
    else:
        del r["block"]["io"]
    with pytest.raises(sizing.SizingError):
        block.spice(r)


def test_separate_diodes_where_ik_and_i0o_differ(rec):
    r = copy.deepcopy(rec)
    r["mapping"]["solved"]["i0o"] = [11, 18]
    d = kit_devices(r)
    assert current_units(d, ".XMR.RO", ".XMR.RO")[0] == 18
    assert current_units(d, "IOUT", ".XMR.RO")[0] == 11
    assert current_units(d, "IOUT", ".XMR.RK")[0] == 0
