"""Sprygm's own layout checks, read from a built cell's GDS (never from the generator's intent).

- guard ring: every transistor's diffusion island lies in the hole of a closed tap ring of the
  right kind (NMOS: p+ tap outside any n-well; PMOS: n+ tap inside the n-well), and its bulk
  reaches the supply through the tap;
- matching: the named devices of a common-centroid group (the pair, the squarer loops, their bias
  sources and the read-out mirror) share one gate-area centroid, or the mirror's named devices
  alternate along their row (interdigitated); in the groups of design/groups.toml, each copy of a
  ratioed mirror lies within offset_limit_nm of its reference's centroid, the devices known
  from the group's netlist cells/<group>.spice;
- dummies: each row of fingers ends at both ends in a finger with gate, source and drain on the
  supply (VSS for NMOS, VDD for PMOS);
- density: each cell's gate area (poly over diffusion, dummies included) in its bounding box; a
  group of the block with DENSITY_GATE_UM2 of gate or more holds DENSITY_MIN_PERCENT, and the
  block's groups' boxes sum to GROUP_BOXES_MAX_UM2 or less.

Devices come from KLayout's MOS4 extractor with the kit's connectivity, so a device is known by
the nets its terminals reach, and nets by the labels on met1 and met2.

    python -m sprygm.layout.checks [--gds DIR] [GDS ...]
"""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import area, groups, pending, sizing
from . import rules as R

# Centroid tolerance, nm. A symmetric drawing on the 5 nm grid puts both centroids on the same
# point up to half-grid rounding of gate centres; moving any one finger of an n-finger device by
# one slot shifts its centroid by pitch/n, and even the least pitch (1.32 um: a 0.72 um finger at
# L = 0.15 um plus the 0.6 um gap) over 64 fingers is 20 nm. 10 nm lies between the two.
CENTROID_TOL_NM = 10

# How each cell's named devices must be matched (plan 3.6): the squaring pair, the squarer loops,
# their bias sources and the read-out mirror are common centroid, the 1:1 mirror is interdigitated,
# and the groups of design/groups.toml hold each ratioed mirror's copies to their reference.
RECORD_MATCHING = {"qsq_pair": "centroid", "pmirror": "interdigitated", "qsq_loop": "centroid",
                   "qsq_bias": "centroid", "qsq_read": "centroid"}
NETLISTS = sizing.ROOT / "cells"

KIND = {"NMOS": "nfet", "PMOS": "pfet"}
SUPPLY = groups.SUPPLY
GDS_MAGIC = b"\x00\x06\x00\x02"      # the HEADER record every GDSII stream starts with
DENSITY_LAYERS = ("poly", "diff", "tap")


class CheckError(Exception):
    """The GDS cannot be checked: missing, not GDS, garbled, a cell placed but not defined, no single
    top cell, no devices."""


@dataclass
class Device:
    name: str
    kind: str           # 'nfet' or 'pfet'
    x: float            # gate centre, nm
    y: float
    w: float            # nm
    l: float            # nm
    nets: dict          # terminal ('s', 'g', 'd', 'b') -> net name ('$n' when unlabelled)
    rows: tuple         # (bottom, top) of the gate, nm: fingers sharing it form a row

    def sd(self):
        return {self.nets["s"], self.nets["d"]}

    def describe(self):
        n = self.nets
        return f"{self.name} at x={self.x / 1000:.3f} um (S={n['s']} G={n['g']} D={n['d']})"


@dataclass
class Extracted:
    path: Path
    name: str           # the top cell
    regions: dict       # layer name -> flat merged Region
    devices: list
    box: db.Box = None  # the top cell's bounding box, nm
    layers: frozenset = frozenset()     # names of the layers the GDS holds


def read(path) -> Extracted:
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with open(path, "rb") as f:
        if f.read(4) != GDS_MAGIC:
            raise CheckError(f"{path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        raise CheckError(f"{path}: unreadable GDS: {e}") from None
    if abs(layout.dbu - R.DBU_UM) > 1e-12:
        raise CheckError(f"{path}: database unit {layout.dbu} um, Sprygm's GDS is in {R.DBU_UM} um")
    ghosts = sorted(c.name for c in layout.each_cell() if c.is_ghost_cell())
    if ghosts:
        raise CheckError(f"{path}: {', '.join(ghosts)} placed but not defined in the GDS")
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, need exactly one")
    top = layout.cell(tops[0])
    box = top.bbox()
    idx = {n: layout.find_layer(*ld) for n, ld in R.LAYERS.items()}
    # The bulk of NMOS devices is the substrate: a layer of the cell's extent minus the n-well.
    sub_idx = layout.layer()
    top.shapes(sub_idx).insert(top.bbox().enlarged(1000, 1000))
    flat = {n: db.Region(db.RecursiveShapeIterator(layout, top, i)).merged() if i is not None else db.Region()
            for n, i in idx.items() if not n.endswith(("_label", "_pin"))}
    devices = _extract(layout, top, idx, sub_idx, flat)
    if not devices:
        raise CheckError(f"{path}: no transistors in {top.name}")
    return Extracted(path, top.name, flat, devices, box, frozenset(n for n, i in idx.items() if i is not None))


def _extract(layout, top, idx, sub_idx, flat) -> list:
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    spare = layout.layer()      # stands in for a layer the GDS lacks
    m = {n: l2n.make_layer(idx[n] if idx[n] is not None else spare, n)
         for n in ("nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "nsdm", "psdm")}
    texts = {n: l2n.make_text_layer(idx[n] if idx[n] is not None else spare, n) for n in ("met1_label", "met2_label")}
    sub = l2n.make_layer(sub_idx, "sub")
    nw = m["nwell"]
    ndiff = (m["diff"] & m["nsdm"]) - nw
    pdiff = m["diff"] & m["psdm"] & nw
    ngate, pgate = ndiff & m["poly"], pdiff & m["poly"]
    nsd, psd = ndiff - ngate, pdiff - pgate
    ptap, ntap = (m["tap"] & m["psdm"]) - nw, m["tap"] & m["nsdm"] & nw
    bulk = sub - nw
    for n, r in (("ngate", ngate), ("pgate", pgate), ("nsd", nsd), ("psd", psd),
                 ("ptap", ptap), ("ntap", ntap), ("bulk", bulk)):
        l2n.register(r, n)
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"), {"SD": nsd, "G": ngate, "P": m["poly"], "W": bulk})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"), {"SD": psd, "G": pgate, "P": m["poly"], "W": nw})
    stack = ("poly", "licon", "li", "mcon", "met1", "via", "met2")
    for a, b in zip(stack, stack[1:]):
        l2n.connect(m[a], m[b])
    for r in (nsd, psd, ptap, ntap):
        l2n.connect(r, m["licon"])
    l2n.connect(ptap, bulk)
    l2n.connect(ntap, nw)
    for r in [m[n] for n in stack] + [nsd, psd, ptap, ntap, bulk, nw]:
        l2n.connect(r)
    l2n.connect(m["met1"], texts["met1_label"])
    l2n.connect(m["met2"], texts["met2_label"])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        return []
    gates = flat["poly"] & flat["diff"]
    dbu = layout.dbu
    devices = []
    for d in circuit.each_device():
        nets = {}
        for t in d.device_class().terminal_definitions():
            net = d.net_for_terminal(t.id())
            nets[t.name.lower()] = net.expanded_name() if net else "(open)"
        # The extractor places a device at its gate's centre; the gate polygon gives the row.
        c = d.trans.disp
        x, y = c.x / dbu, c.y / dbu
        hit = gates.interacting(db.Region(db.Box(int(x) - 1, int(y) - 1, int(x) + 1, int(y) + 1)))
        gb = hit.bbox()
        devices.append(Device(d.expanded_name(), KIND[d.device_class().name], x, y,
                              d.parameter("W") * 1000, d.parameter("L") * 1000, nets, (gb.bottom, gb.top)))
    return devices


def guard_ring(ex: Extracted) -> list:
    """Each transistor's diffusion island in the hole of a closed ring of the right tap, its bulk on
the supply."""
    r = ex.regions
    gates = r["poly"] & r["diff"]
    ngate = (gates & r["nsdm"]) - r["nwell"]
    pgate = gates & r["psdm"] & r["nwell"]
    fails = []
    odd = gates - ngate - pgate
    if not odd.is_empty():
        fails.append(f"{odd.count()} gate(s) neither NMOS (nsdm, no nwell) nor PMOS (psdm in nwell)")
    prings = (r["tap"] & r["psdm"]).merged().not_interacting(r["nwell"])
    nrings = (r["tap"] & r["nsdm"]).merged().inside(r["nwell"])
    for kind, gate, rings, ring_name in (("NMOS", ngate, prings, "p+ tap ring outside nwell"),
                                         ("PMOS", pgate, nrings, "n+ tap ring inside nwell")):
        islands = r["diff"].interacting(gate)
        # A ring cut open has no hole, so nothing can be inside it.
        outside = islands.not_inside(rings.holes())
        for p in outside.each():
            b = p.bbox()
            fails.append(f"{kind} diffusion at ({b.left / 1000:.3f}, {b.bottom / 1000:.3f}) um "
                         f"is not inside a closed {ring_name}")
    # A ring that is drawn but not contacted leaves the bulk floating.
    for d in ex.devices:
        if d.nets["b"] != SUPPLY[d.kind]:
            fails.append(f"{d.describe()} has its bulk on {d.nets['b']}, not on {SUPPLY[d.kind]}")
    return fails


def _is(d: Device, net) -> bool:
    if isinstance(net, str):
        return net in d.sd()
    return d.nets["g"] == net["g"] and d.sd() == {net["s"], net["d"]}


@dataclass
class Series:
    """Devices drawn as units of `segments` fingers in series, joined by nets that are no port."""
    segments: int
    ports: frozenset


def units(ex: Extracted, series: Series) -> dict:
    """{id(device): (gate nets, end nets, segment count)} of the unit each finger belongs to: the
    fingers that share a source or drain net other than a port."""
    return unit_map(ex.devices, series.ports)


def unit_map(devices: list, ports) -> dict:
    """units() of any list of Devices, drawn or read from a netlist."""
    ports = frozenset(ports)
    parent = {id(d): id(d) for d in devices}

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    by_net = {}
    for d in devices:
        for n in d.sd():
            if n not in ports:
                by_net.setdefault(n, []).append(id(d))
    for ids in by_net.values():
        for i in ids[1:]:
            parent[root(i)] = root(ids[0])
    chains = {}
    for d in devices:
        chains.setdefault(root(id(d)), []).append(d)
    out = {}
    for members in chains.values():
        gates = frozenset(d.nets["g"] for d in members)
        ends = frozenset(n for d in members for n in d.sd() if n in ports)
        for d in members:
            out[id(d)] = (gates, ends, len(members) if _chain(members, ports) else 0)
    return out


def _chain(members: list, ports) -> bool:
    """The fingers form one path from end to end: each inner net joins exactly two of them, and
    each end net (a port) is reached once. A lone finger with both ends on ports is a chain of one,
    also where the two are one net (a gate capacitor's source and drain on the supply)."""
    if len(members) == 1 and all(n in ports for n in members[0].sd()):
        return True
    touches = {}
    for d in members:
        if len(d.sd()) != 2:
            return False
        for n in d.sd():
            touches[n] = touches.get(n, 0) + 1
    inner = [n for n in touches if n not in ports]
    ends = [n for n in touches if n in ports]
    return (len(inner) == len(members) - 1 and all(touches[n] == 2 for n in inner)
            and len(ends) == 2 and all(touches[n] == 1 for n in ends))


def _in_unit(d: Device, net: dict, unit: tuple, series: Series) -> bool:
    return unit == (frozenset([net["g"]]), frozenset([net["d"], net["s"]]), series.segments)


def _named(k, net) -> str:
    if isinstance(net, str):
        return f"device {k} (drain {net})"
    return f"device {k} (D={net['d']} G={net['g']} S={net['s']})"


def matched(ex: Extracted, drains: dict, series: Series = None) -> dict:
    """{device letter: [fingers]}. A device is known by the net on its drain (or source: the
    extractor does not tell them apart), or, where devices share drain nets, by all its nets
    given as {'d': net, 'g': net, 's': net}. With `series`, a finger belongs to a device when its
    whole unit does: that many fingers in a chain on the device's gate, ending on its drain and
    source."""
    if series is None:
        return {k: [d for d in ex.devices if _is(d, net)] for k, net in drains.items()}
    of = units(ex, series)
    return {k: [d for d in ex.devices if _in_unit(d, net, of[id(d)], series)] for k, net in drains.items()}


def centroids(ex: Extracted, drains: dict, series: Series = None) -> dict:
    """{device letter: (x, y) in nm}, the gate-area centroid of each named device."""
    out = {}
    for k, fingers in matched(ex, drains, series).items():
        a = sum(d.w * d.l for d in fingers)
        if a:
            out[k] = (sum(d.w * d.l * d.x for d in fingers) / a, sum(d.w * d.l * d.y for d in fingers) / a)
    return out


def centroid_offset(ex: Extracted, drains: dict, series: Series = None) -> float:
    """Largest distance (nm) between the centroids of any two named devices."""
    c = list(centroids(ex, drains, series).values())
    return max(((x1 - x2) ** 2 + (y1 - y2) ** 2) ** 0.5 for x1, y1 in c for x2, y2 in c)


def common_centroid(ex: Extracted, drains: dict, series: Series = None) -> list:
    """Every named device's centroid on one point, within CENTROID_TOL_NM of every other's."""
    fails = [f"no finger of {_named(k, drains[k])}" for k, f in matched(ex, drains, series).items() if not f]
    if fails:
        return fails
    off = centroid_offset(ex, drains, series)
    if off > CENTROID_TOL_NM:
        c = centroids(ex, drains, series)
        where = ", ".join(f"{k} at ({x / 1000:.3f}, {y / 1000:.3f})" for k, (x, y) in c.items())
        fails.append(f"centroids {off:.0f} nm apart (tolerance {CENTROID_TOL_NM} nm): {where} um")
    return fails


def interdigitated(ex: Extracted, drains: dict) -> list:
    """Along each row, no two neighbouring fingers of the named devices belong to one device."""
    m = matched(ex, drains)
    fails = [f"no finger of {_named(k, drains[k])}" for k, f in m.items() if not f]
    owner = {id(d): k for k, fingers in m.items() for d in fingers}
    for row in _rows(ex).values():
        seq = "".join(owner[id(d)] for d in row if id(d) in owner)
        for i in range(len(seq) - 1):
            if seq[i] == seq[i + 1]:
                fails.append(f"row order {seq}: two neighbouring fingers of {seq[i]}")
                break
    return fails


def _rows(ex: Extracted) -> dict:
    rows = {}
    for d in ex.devices:
        rows.setdefault((d.kind, d.rows), []).append(d)
    return {k: sorted(v, key=lambda d: d.x) for k, v in rows.items()}


def is_dummy(d: Device) -> bool:
    s = SUPPLY[d.kind]
    return d.nets["g"] == s and d.nets["s"] == s and d.nets["d"] == s


def dummies(ex: Extracted) -> list:
    fails = []
    for (kind, (y0, y1)), row in _rows(ex).items():
        for end, d in (("left", row[0]), ("right", row[-1])):
            if not is_dummy(d):
                fails.append(f"{kind} row y={y0 / 1000:.3f}..{y1 / 1000:.3f} um ends {end} in {d.describe()}, "
                             f"not a dummy on {SUPPLY[kind]}")
    return fails


def density(ex: Extracted) -> dict:
    """Gate area (poly over diffusion, tap excluded) and the bounding box of the top cell in um2, and
    the one in % of the other."""
    missing = [n for n in DENSITY_LAYERS if n not in ex.layers]
    if missing:
        raise CheckError(f"{ex.path}: no {', '.join(missing)} layer in the GDS")
    r = ex.regions
    gate = ((r["poly"] & r["diff"]) - r["tap"]).area() * R.DBU_UM ** 2
    box = ex.box.width() * ex.box.height() * R.DBU_UM ** 2 if ex.box is not None and not ex.box.empty() else 0.0
    if not (gate > 0 and box > 0):
        raise CheckError(f"{ex.path}: {ex.name} has {gate:g} um2 of gate in a {box:g} um2 box")
    return {"gate_um2": gate, "box_um2": box, "percent": 100 * gate / box}


def um2(value: float) -> str:
    return f"{value:,.0f}" if value >= 100 else f"{value:.3g}"


def density_line(ex: Extracted) -> str:
    d = density(ex)
    return f"{ex.name}: gate {um2(d['gate_um2'])} um2 in a {um2(d['box_um2'])} um2 box, {d['percent']:.1f} %"


def density_bar(d: dict) -> list:
    """A group of the block with DENSITY_GATE_UM2 of gate or more holds DENSITY_MIN_PERCENT gate in
    its box; d is density()'s."""
    if d["gate_um2"] >= R.DENSITY_GATE_UM2 and d["percent"] < R.DENSITY_MIN_PERCENT:
        return [f"{d['percent']:.2f} % gate in its box with {um2(d['gate_um2'])} um2 of gate, under "
                f"{R.DENSITY_MIN_PERCENT} % (the bar on groups of {R.DENSITY_GATE_UM2} um2 of gate or more)"]
    return []


def group_sum(densities: dict, names) -> tuple:
    """(summary line, failures) of the block's groups `names` from {cell: density()}: their gate and
    box areas summed, the boxes held to GROUP_BOXES_MAX_UM2. A group without its density fails."""
    if not densities:
        raise CheckError("no group of the block to sum")
    missing = [n for n in names if n not in densities]
    gate = sum(d["gate_um2"] for d in densities.values())
    boxes = sum(d["box_um2"] for d in densities.values())
    line = (f"block's groups ({len(densities)}): gate {um2(gate)} um2 in boxes summing to {um2(boxes)} um2, "
            f"{100 * gate / boxes:.1f} %")
    fails = [f"no density of {n}" for n in missing]
    if boxes > R.GROUP_BOXES_MAX_UM2:
        fails.append(f"boxes sum to {boxes:,.1f} um2, over {R.GROUP_BOXES_MAX_UM2:,} um2")
    return line, fails


def block_groups(specs: list) -> tuple:
    """The block's drawn groups: the record's and those of design/groups.toml."""
    return groups.RECORD_GROUPS + tuple(g.name for g in specs)


@dataclass
class GroupNetlist:
    """A group's netlist cells/<group>.spice: one Device per finger (a kit instance of mult k gives
    k), named by the label above it (the device's name in design/groups.toml)."""
    cell: str
    ports: frozenset
    devices: list
    path: Path

    def signatures(self) -> dict:
        """{label: its units' (gate nets, end nets, segment count)}, dummies left out."""
        of = unit_map(self.devices, self.ports)
        out = {}
        for d in self.devices:
            if not is_dummy(d):
                out.setdefault(d.name, set()).add(of[id(d)])
        for label, sigs in out.items():
            if len(sigs) != 1:
                raise CheckError(f"{self.path}: the units of {label} differ in their nets")
            if any(count == 0 for _, _, count in sigs):
                raise CheckError(f"{self.path}: {label}'s instances form no chain of series segments")
        return {label: sigs.pop() for label, sigs in out.items()}


def group_netlist(cell: str, folder=NETLISTS) -> GroupNetlist:
    path = Path(folder) / f"{cell}.spice"
    try:
        cells = area.parse_cells([path.read_text()], [str(path)])
    except (OSError, UnicodeDecodeError, area.AreaError) as e:
        raise CheckError(f"{path}: {e}") from None
    sub = cells.get(cell)
    if sub is None or sub["instances"] or not sub["devices"]:
        raise CheckError(f"{path}: no subcircuit {cell} of kit devices alone")
    devices = []
    for _, nets, kind, w, l, mult, label in sub["devices"]:
        d, g, s, b = (n.upper() for n in nets)
        for _ in range(mult):
            devices.append(Device(label, kind, 0, 0, w * 1000, l * 1000, {"d": d, "g": g, "s": s, "b": b}, (0, 0)))
    return GroupNetlist(cell, frozenset(p.upper() for p in sub["ports"]), devices, path)


def offset_limit_nm(kind: str, copy_um2: float, reference_um2: float) -> float:
    """The largest centroid offset (nm) of a copy from its reference: GRADIENT_SHARE of their random
    dVt sigma over the assumed gradient (rules.py)."""
    if copy_um2 <= 0 or reference_um2 <= 0:
        raise CheckError(f"gate areas {copy_um2} and {reference_um2} um2 give no mismatch sigma")
    sigma_uv = 1000 * R.AVT_MV_UM[kind] * (1 / copy_um2 + 1 / reference_um2) ** 0.5
    return 1000 * R.GRADIENT_SHARE * sigma_uv / R.GRADIENT_UV_PER_UM


def mirror_offsets(ex: Extracted, net: GroupNetlist, block: list) -> tuple:
    """({copy: distance in nm of its gate-area centroid from the reference's}, failures,
    {copy: its limit in nm}) of one mirror block, the reference first. A drawn finger belongs to a
    device when its unit has the device's gate and end nets and segment count."""
    sigs = net.signatures()
    fails = [f"no device {k} in {net.path}" for k in block if k not in sigs]
    if fails:
        return {}, fails, {}
    for i, a in enumerate(block):
        for b in block[i + 1:]:
            if sigs[a] == sigs[b]:
                fails.append(f"{a} and {b} have the same nets, so they cannot be told apart")
    drawn = unit_map(ex.devices, net.ports)
    where, gate, kinds = {}, {}, set()
    for k in block:
        fingers = [d for d in ex.devices if not is_dummy(d) and drawn[id(d)] == sigs[k]]
        a = sum(d.w * d.l for d in fingers)
        if not a:
            fails.append(f"no finger of {k} (gate {'/'.join(sorted(sigs[k][0]))}, "
                         f"ends {'/'.join(sorted(sigs[k][1]))})")
            continue
        kinds |= {d.kind for d in fingers}
        gate[k] = a * 1e-6
        where[k] = (sum(d.w * d.l * d.x for d in fingers) / a, sum(d.w * d.l * d.y for d in fingers) / a)
    if not fails and len(kinds) != 1:
        fails.append(f"the block's devices are of kinds {sorted(kinds)}")
    if fails:
        return {}, fails, {}
    kind = kinds.pop()
    ref = block[0]
    x0, y0 = where[ref]
    offsets = {k: ((x - x0) ** 2 + (y - y0) ** 2) ** 0.5 for k, (x, y) in where.items() if k != ref}
    limits = {k: offset_limit_nm(kind, gate[k], gate[ref]) for k in offsets}
    fails = [f"{k}'s centroid {v:,.0f} nm from {ref}'s, over its {limits[k]:,.0f} nm" for k, v in offsets.items()
             if v > limits[k]]
    return offsets, fails, limits


def mirror_checks(ex: Extracted, spec, netlists=NETLISTS) -> list:
    """[(check name, failures, note)] of each mirror block of a design/groups.toml group."""
    try:
        net = group_netlist(spec.name, netlists)
    except CheckError as e:
        return [("centroid_offset", [str(e)], "")]
    blocks = [b["devices"] for b in spec.blocks if b["mirror"]]
    if not blocks:
        return [("centroid_offset", [], "no ratioed mirror in the group")]
    out = []
    for block in blocks:
        try:
            offsets, fails, limits = mirror_offsets(ex, net, block)
        except CheckError as e:
            offsets, fails, limits = {}, [str(e)], {}
        note = ", ".join(f"{k} {v:,.0f} nm (limit {limits[k]:,.0f})" for k, v in offsets.items()) + f" from {block[0]}"
        out.append((f"centroid_offset {block[0]}", fails, note))
    return out


def series(cell: str, rec: dict):
    """The record's series units of a cell, or None where its devices are single fingers."""
    from .. import netlist
    g = rec[cell]
    return Series(g["segments"], frozenset(netlist.ports(cell, rec))) if "segments" in g else None


def check(ex: Extracted, rec: dict, specs: list = None, netlists=NETLISTS) -> list:
    """[(check name, failures, note)] for one cell, the matched devices named by the record or, for
    the groups of design/groups.toml (specs: groups.load()'s), by their netlists in `netlists`."""
    from .. import netlist
    out = [("guard_ring", guard_ring(ex), ""), ("dummies", dummies(ex), "")]
    if ex.name not in RECORD_MATCHING:
        spec = {g.name: g for g in (groups.load() if specs is None else specs)}.get(ex.name)
        if spec is None:
            out.append(("matching", [f"cell {ex.name} is neither a record cell with a matching style nor a group "
                                        "of design/groups.toml"], ""))
            return out
        return out + mirror_checks(ex, spec, netlists)
    style = RECORD_MATCHING[ex.name]
    if ex.name not in rec:
        out.append(("matching", [f"cell {ex.name} is not in the sizing record"], ""))
        return out
    nets = netlist.group_nets(ex.name, rec)
    if style == "centroid":
        out.append(("common_centroid", common_centroid(ex, nets, series(ex.name, rec)), ""))
    else:
        fails = interdigitated(ex, nets)
        note = "" if fails else f"centroid offset {centroid_offset(ex, nets):.0f} nm (information)"
        out.append(("interdigitated", fails, note))
    return out


# the pending row that lists the groups' box sum while it misses its bar
BOX_SUM_MISS = "layout_box_sum"


def report(name: str, fails: list, note: str = "") -> int:
    """Print one check's line; 1 where it failed."""
    if fails:
        print(f"FAIL {name}: {'; '.join(fails)}")
        return 1
    print(f"PASS {name}" + (f": {note}" if note else ""))
    return 0


def report_listed(name: str, fails: list, note: str, miss: str, path: Path = pending.PENDING) -> int:
    """As report, but a miss that stands in the pending list as miss:MISS is printed and does not fail."""
    if not fails:
        return report(name, fails, note)
    try:
        reason = pending.listed(miss, path)
    except pending.PendingError as e:
        return report(name, fails + [f"pending list: {e}"])
    if reason is None:
        return report(name, fails)
    print(f"MISS {name}: {'; '.join(fails)} (listed in signoff/pending as miss:{miss})")
    return 0


def main(argv) -> int:
    ap = argparse.ArgumentParser(prog="python -m sprygm.layout.checks")
    ap.add_argument("files", nargs="*", type=Path, metavar="GDS")
    ap.add_argument("--gds", type=Path, metavar="DIR", help="check <cell>.gds of every drawn cell in DIR")
    a = ap.parse_args(argv)
    if not a.files and a.gds is None:
        ap.error("no GDS given")
    try:
        rec = sizing.load()
    except sizing.SizingError as e:
        print(f"FAIL record: {e}")
        return 1
    try:
        specs = groups.load()
    except groups.GroupError as e:
        print(f"FAIL groups: {e}")
        return 1
    paths = list(a.files)
    if a.gds is not None:
        from .build import cells
        paths += [a.gds / f"{c}.gds" for c in cells()]
    block = block_groups(specs)
    bad, found = 0, {}
    for p in paths:
        try:
            ex = read(p)
        except CheckError as e:
            print(f"FAIL {p} read: {e}")
            bad += 1
            continue
        for name, fails, note in check(ex, rec, specs):
            bad += report(f"{ex.name} {name}", fails, note)
        try:
            d = density(ex)
        except CheckError as e:
            bad += report(f"{ex.name} density", [str(e)])
            continue
        line = density_line(ex)
        if ex.name not in block:
            print(line)
        elif ex.name in found:
            bad += report(f"{ex.name} density", [f"{ex.name} given twice ({p})"])
        elif d["gate_um2"] < R.DENSITY_GATE_UM2:
            found[ex.name] = d
            print(f"{line} (no bar under {R.DENSITY_GATE_UM2} um2 of gate)")
        else:
            found[ex.name] = d
            print(line)
            bad += report(f"{ex.name} density", density_bar(d), f"{R.DENSITY_MIN_PERCENT} % or more")
    if found:
        line, fails = group_sum(found, block)
        print(line)
        bad += report_listed("block's groups box_sum", fails, f"{R.GROUP_BOXES_MAX_UM2:,} um2 or less",
                             BOX_SUM_MISS)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
