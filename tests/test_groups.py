"""sprygm.groups: every device of the block in exactly one drawn group, the committed group netlists
as written now, point-symmetric placement, units and dense rows; broken groups files fail."""
import shutil
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from sprygm import area, groups, sizing
from sprygm.groups import Device, Group, GroupError
from sprygm.kit import KitError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
NAMES = [g.name for g in groups.load()]
# the record's groups are drawn from the block's own instances of them
RECORD = {"qsq_loop": "xsq.xloop.", "qsq_bias": "xsq.xbias.", "qsq_read": "xsq.xread."}


@pytest.fixture(scope="module")
def bound():
    return groups.bound()


def group(bound, name):
    return next(g for g in bound[0] if g.name == name)


def key(path, nets, kind, w, l, mult):
    return path.replace(".", "_").lower(), tuple(n.upper() for n in nets), kind, w, l, mult


def coverage(texts, block):
    """(missing, doubled, foreign) devices of the block against the group netlists `texts`."""
    cells = area.parse_cells(texts, list(NAMES))
    seen = Counter(key(name, nets, kind, w, l, mult) for cell in cells.values()
                   for name, nets, kind, w, l, mult, _ in cell["devices"] if len(set(nets)) > 1)
    live = [d for d in block if len(set(d.nets)) > 1]
    seen.update(key(d.path, d.nets, d.kind, d.w_um, d.l_um, d.mult) for d in live
                if d.path.startswith(tuple(RECORD.values())))
    want = [key(d.path, d.nets, d.kind, d.w_um, d.l_um, d.mult) for d in live]
    assert len(set(want)) == len(want)
    return (sorted(set(want) - set(seen)), sorted(k for k, n in seen.items() if n > 1),
            sorted(set(seen) - set(want)))


def slots(grid, i):
    return [(r, c) for r, row in enumerate(grid) for c, x in enumerate(row) if x == i]


def centre_of(grid):
    rows, cols = len(grid), len(grid[0])
    return grid[rows // 2][cols // 2] if rows % 2 and cols % 2 else "none"


# coverage

def test_every_device_of_the_block_is_in_exactly_one_drawn_group():
    block = groups.read_block()
    texts = [(CELLS / f"{name}.spice").read_text() for name in NAMES]
    assert coverage(texts, block) == ([], [], [])
    for prefix in RECORD.values():
        assert any(d.path.startswith(prefix) for d in block), prefix


def test_coverage_fails_on_a_device_dropped_or_drawn_twice():
    block = groups.read_block()
    texts = {name: (CELLS / f"{name}.spice").read_text() for name in NAMES}
    line = next(l for l in texts["qsq_cin"].splitlines() if l.startswith("XXSS_XMI1A "))
    dropped = dict(texts, qsq_cin=texts["qsq_cin"].replace(line + "\n", ""))
    twice = dict(texts, qsq_cio=texts["qsq_cio"].replace(".ends", line + "\n.ends"))
    missing, _, _ = coverage(list(dropped.values()), block)
    _, doubled, _ = coverage(list(twice.values()), block)
    assert [m[0] for m in missing] == ["xss_xmi1a"]
    assert [d[0] for d in doubled] == ["xss_xmi1a"]


# netlists and ports

def test_committed_group_netlists_are_what_the_module_writes(tmp_path):
    for path in area.NETLISTS:
        shutil.copy(path, tmp_path / path.name)
    written = groups.write_all(out=tmp_path)
    assert sorted(p.stem for p in written) == sorted(NAMES)
    for path in written:
        assert path.read_text() == (CELLS / path.name).read_text(), path.name


def test_signoff_ports_are_the_netlists_port_lines():
    config = tomllib.loads((ROOT / "signoff" / "qsmult.toml").read_text())
    ports = {cell["name"]: cell["ports"].split() for cell in config["cell"]}
    for name in NAMES:
        assert name in config["library"]["cells"]
        line = next(l for l in (CELLS / f"{name}.spice").read_text().splitlines() if l.startswith(".subckt "))
        assert ports[name] == line.split()[2:], name


# placement

@pytest.mark.parametrize("counts, rows, middle", [([4, 1], 1, (0, 2)), ([14, 1], 3, (1, 2)), ([8, 6, 1], 3, (1, 2))])
def test_one_odd_device_takes_the_centre(counts, rows, middle):
    grid = groups.place(counts, rows)
    assert slots(grid, len(counts) - 1) == [middle]
    assert (len(grid) - 1, len(grid[0]) - 1) == (2 * middle[0], 2 * middle[1])


def test_even_devices_are_point_symmetric(bound):
    cases = [([6, 4, 1], 3), ([4, 1, 1], 2), ([8, 6, 1], 3), ([2, 2], 1)]
    cases += [([len(groups.units(g, sel)) for sel in b["devices"]], b["rows"]) for g in bound[0] for b in g.blocks]
    for counts, rows in cases:
        grid = groups.place(counts, rows)
        last_row, last_col = len(grid) - 1, len(grid[0]) - 1
        for i, n in enumerate(counts):
            mine = slots(grid, i)
            assert len(mine) == n, (counts, rows, i)
            if n % 2 == 0:
                assert {(last_row - r, last_col - c) for r, c in mine} == set(mine), (counts, rows, i)
                assert (sum(2 * r for r, _ in mine), sum(2 * c for _, c in mine)) == (n * last_row, n * last_col)


def test_two_odd_devices_take_the_mirrored_slots_nearest_the_centre():
    grid = groups.place([4, 1, 1], 2)
    assert (slots(grid, 1), slots(grid, 2)) == ([(0, 1)], [(1, 1)])
    grid = groups.place([1, 4, 1], 1)
    assert (slots(grid, 0), slots(grid, 2)) == ([(0, 2)], [(0, 3)])


@pytest.mark.parametrize("counts, rows, centre", [([14, 1], 3, 1), ([1, 14], 3, 0), ([5, 3], 3, 1), ([3, 5], 3, 0),
                                                  ([3, 1], 5, 1), ([1, 3], 5, 0)])
def test_centre_goes_to_the_odd_device_with_fewest_units(counts, rows, centre):
    assert centre_of(groups.place(counts, rows)) == centre


@pytest.mark.parametrize("counts, rows", [([], 1), ([0, 0], 2), ([4], 0), ([4, -1], 2)])
def test_place_refuses_a_block_without_units_or_rows(counts, rows):
    with pytest.raises(GroupError, match="needs units and rows"):
        groups.place(counts, rows)


# loading and binding

def case(name, text, error, message):
    return pytest.param(text, error, message, id=name)


BLOCK = '[[group.block]]\ndevices = ["{}"]\n'
ONE = '[[group]]\nname = "{}"\nkind = "{}"\n' + BLOCK


@pytest.mark.parametrize("text, error, message", [
    case("garbled", '[[group]\nname = "a"\n', GroupError, "line 1"),
    case("no groups", "", GroupError, "no groups"),
    case("no block", '[[group]]\nname = "a"\nkind = "nfet"\n', GroupError, "a group without 'block'"),
    case("no name", '[[group]]\nkind = "nfet"\n' + BLOCK.format("xcv.xmci"), GroupError, "a group without 'name'"),
    case("zero rows", ONE.format("a", "nfet", "xcv.xmci") + "rows = 0\n", GroupError, "without devices or rows"),
    case("no such device", ONE.format("a", "nfet", "xcv.xmcx"), GroupError, "no device xcv.xmcx in the block"),
    case("device in two groups", ONE.format("a", "nfet", "xcv.xmci") + ONE.format("b", "nfet", "xcv.xmci"),
         GroupError, "xcv.xmci_0 is in both a and b"),
    case("nfet naming a pfet", ONE.format("a", "nfet", "xss.xmpc"), GroupError, "group a is nfet, but xss.xmpc"),
    case("unknown kind", ONE.format("a", "nokit", "xcv.xmci"), KitError, "unknown device kind 'nokit'"),
    case("record device in a group", ONE.format("a", "pfet", "xsq.xbias.xpb0"), GroupError,
         "xsq.xbias.xpb0_0 is in both qsq_bias and a"),
    case("one name twice", ONE.format("a", "nfet", "xcv.xmci") + ONE.format("a", "nfet", "xcv.xmco"),
         GroupError, "group a: the name is taken"),
    case("the block's name", ONE.format("qsmult", "nfet", "xcv.xmci"), GroupError, "group qsmult: the name is taken"),
])
def test_a_bad_groups_file_fails(tmp_path, text, error, message):
    path = tmp_path / "groups.toml"
    path.write_text(text)
    with pytest.raises(error, match=message):
        groups.bound(path)


# units

@pytest.mark.parametrize("name, device, count, drain, source",
                         [("qsq_offn", "xsq.xmr", 1, "VR", "VSS"), ("qsq_refp", "xmr.xprc", 4, "RC", "VDD")])
def test_series_chain_is_one_unit_from_the_drain_end(bound, name, device, count, drain, source):
    found = groups.units(group(bound, name), device)
    assert len(found) == count
    for unit in found:
        segments = unit.segments
        assert len(segments) == 3
        assert (segments[0]["d"], segments[-1]["s"]) == (drain, source)
        assert [s["s"] for s in segments[:-1]] == [s["d"] for s in segments[1:]]
        assert len({s["g"] for s in segments}) == 1


def test_mult_five_gives_five_units(bound):
    found = groups.units(group(bound, "qsq_ssp"), "xss.xmpc")
    assert len(found) == 5
    assert all(u.segments == [{"d": "PC", "g": "PC", "s": "VDD"}] and (u.w_um, u.l_um) == (1.5, 10.195)
               for u in found)


def test_two_parallel_copies_are_two_units():
    g = Group("pair", "nfet", [{"devices": ["xa"], "rows": 1, "mirror": False}])
    g.members = [Device(f"xa_{i}", ("X", "G", "VSS", "VSS"), "nfet", 2.0, 1.0, 1) for i in range(2)]
    assert [len(u.segments) for u in groups.units(g, "xa")] == [1, 1]


# rows

def test_rows_end_in_short_dummies_as_the_netlists_count(bound):
    end = sizing.nm(groups.END_DUMMY_L_UM)
    for g in bound[0]:
        rows, dummies = groups.rows(g)
        for row in rows:
            assert len(row.letters) == len(row.fingers), g.name
            assert (row.fingers[0], row.fingers[-1], row.letters[0], row.letters[-1]) == (None, None, "D", "D")
            assert max(row.lengths()[0], row.lengths()[-1]) <= end, g.name
        text = (CELLS / f"{g.name}.spice").read_text()
        drawn = sum(f is None for row in rows for f in row.fingers)
        assert drawn == len(dummies) == sum(l.startswith("XMDUM") for l in text.splitlines()), g.name
