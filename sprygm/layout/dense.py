"""Dense groups: rows of fingers on shared diffusion inside one ring of their tap, routed over the
devices on li1, met1 and met2 only, so that met3 and met4 stay free for the block router."""
from dataclasses import dataclass, field

import klayout.db as db

from . import rules as R
from .cells import label
from .devices import _down, _row, box, guard_ring, sd_extension
from .route import _via

# geometry, nm
VERT = R.STRAP                          # met1 vertical width: holds a via with MET1_ENC_VIA each side
VERT_SPACE = VERT + R.MET1_SPACE        # least centre distance of two verticals (m1.2)
TRACK = R.TRACK                         # met2 track height
LEVEL_PITCH = R.TRACK + R.MET2_SPACE    # met2 level pitch (m2.2)
TRACK_END = R.VIA // 2 + R.MET2_ENC_VIA1  # track end past the centre of its last via (m2.5)
# The lowest track's edge stands this far above its verticals' ends, so that the via keeps via.5a's
# enclosure along the vertical.
VIA_MARGIN = R.MET1_ENC_VIA1 - (R.TRACK - R.VIA) // 2 + 10
HEAD_RISE = R.GATE_CONTACT_RISE         # diffusion top edge to the poly licon (>= licon.14)
HEAD_PAD = R.MCON // 2 + R.MET1_ENC_MCON1   # half-width of the gate's met1 pad over its contact
HEAD_LEAST_L = R.LICON + 2 * R.LICON_POLY_ENC1  # the head's licon inside the gate (licon.8a)
HEAD_LI_OVER = 20                       # head li past its licon across the gate (li.5 asks none there)
ROW_GAP = R.POLY_SPACE                  # poly head of one row to the next row's end cap (poly.2)
BAR_CLEAR = R.RING_CLEAR                # tap bar to any device diffusion or row metal
LINK_GAP = R.LINK_CLEAR                 # row end to the first link
LATCHUP_NM = R.LATCHUP_REACH
# The widest row that the taps above and below it keep within reach: bars stand only between rows.
MAX_ROW_W = 2 * LATCHUP_NM - (R.POLY_ENDCAP + 2 * BAR_CLEAR + HEAD_RISE + R.LICON + R.MET1_ENC_MCON1)


@dataclass
class Row:
    """One row: finger width and length (nm; a length per finger where they differ) and each
    finger's nets ({'d', 'g', 's'}, None = dummy), with the letter each finger belongs to ('D' for a
    dummy)."""
    w: int
    l: object
    fingers: list
    letters: str

    def lengths(self) -> list:
        return list(self.l) if isinstance(self.l, (list, tuple)) else [self.l] * len(self.fingers)


@dataclass
class Placed:
    """What dense_group drew, for tests and reports: each finger's gate centre and the rows' zones."""
    gates: list = field(default_factory=list)       # (letter, x, y) per finger
    rows: list = field(default_factory=list)        # (diffusion bottom, zone bottom, zone top) per row
    bars: list = field(default_factory=list)        # centre heights of the tap bars
    tracks: int = 0                                  # met2 track levels drawn, all rows
    links: int = 0                                   # met1 links beside the rows


def contacted_gap(l: int) -> int:
    """Width of a contacted region between two gates: licon with licon.11 to both gates, and wide
    enough that its vertical keeps the met1 space from the gate pads on either side."""
    need = 2 * VERT_SPACE - l
    return R.snap(max(R.LICON + 2 * R.LICON_GATE_SPACE, need))


def end_region(l: int) -> int:
    """Width of a region at a diffusion's end: contact with its enclosure and licon.11, and wide
    enough that the contact's vertical keeps the met1 space from the gate's."""
    contact = R.LICON_DIFF_ENC1 + R.LICON // 2
    return R.snap(max(sd_extension(), VERT_SPACE + contact - l / 2))


def _orient(fingers: list, supply: str) -> list:
    """(left net, right net) of each finger: a finger turns so that its left net is its left
    neighbour's right net where it can, else so that its right net reaches its right neighbour."""
    def sd(f):
        return (supply, supply) if f is None else (f["s"], f["d"])
    out = []
    for i, f in enumerate(fingers):
        s, d = sd(f)
        prev = out[-1][1] if out else None
        nxt = set(sd(fingers[i + 1])) if i + 1 < len(fingers) else set()
        if prev == s:
            out.append((s, d))
        elif prev == d:
            out.append((d, s))
        elif s in nxt and d not in nxt:
            out.append((d, s))
        else:
            out.append((s, d))
    return out


def _terminal_count(rows: list, supply: str) -> dict:
    count = {}
    for row in rows:
        for f in row.fingers:
            nets = (supply,) * 3 if f is None else (f["s"], f["d"], f["g"])
            for n in nets:
                count[n] = count.get(n, 0) + 1
            if f is not None:
                count[f["g"]] = count.get(f["g"], 0) + 1     # a gate always needs its contact
    return count


def inner_gap(l: int) -> int:
    """Gate edge to gate edge across an uncontacted inner node: poly space, or more for short gates,
    whose heads' npc boxes would stand closer than npc.2."""
    npc = R.LICON + 2 * R.NPC_ENC_POLY_LICON
    return R.snap(max(R.POLY_SPACE, R.NPC_SPACE + npc - l))


def break_gap(l: int) -> int:
    """Gate edge to gate edge across a diffusion break: two end regions and the diff space."""
    return 2 * end_region(l) + R.DIFFTAP_SPACE


def _plan_row(row: Row, supply: str, count: dict, ports: set, uniform: bool = False) -> tuple:
    """(diffusion strips [(x0, x1)], contacts [(x centre, net, kind)], gates [(x0, x1, net, letter)])
    in row coordinates, the row starting at x = 0. With `uniform`, every gate stands at one pitch,
    L plus a break's width, so that centroids follow from the pattern's columns alone."""
    ends = _orient(row.fingers, supply)
    ls = row.lengths()
    if uniform and len(set(ls)) > 1:
        raise ValueError("a row of one pitch needs one gate length")
    contact = R.LICON_DIFF_ENC1 + R.LICON // 2      # an end contact's centre from its diffusion edge
    strips, contacts, gates = [], [], []
    start = 0
    contacts.append((contact, ends[0][0], "end"))
    x = end_region(ls[0])
    for i, (left, right) in enumerate(ends):
        f = row.fingers[i]
        g = supply if f is None else f["g"]
        if i:
            prev_right = ends[i - 1][1]
            lmin = min(ls[i - 1], ls[i])
            if prev_right == left:
                if left not in ports and left != supply and count.get(left, 0) == 2:
                    x += break_gap(lmin) if uniform else inner_gap(lmin)   # the inner node of series segments
                else:
                    gap = break_gap(lmin) if uniform else contacted_gap(lmin)
                    contacts.append((x + gap // 2 - (gap // 2) % R.GRID, left, "shared"))
                    x += gap
            else:
                x += end_region(ls[i - 1])               # break the diffusion
                contacts.append((x - contact, prev_right, "end"))
                strips.append((start, x))
                x += R.DIFFTAP_SPACE
                start = x
                contacts.append((x + contact, left, "end"))
                x += end_region(ls[i])
        gates.append((x, x + ls[i], g, row.letters[i]))
        x += ls[i]
    sd = end_region(ls[-1])
    x += sd
    contacts.append((x - contact, ends[-1][1], "end"))
    strips.append((start, x))
    return strips, contacts, gates


def _ceil(v: float) -> int:
    return -int(-v // R.GRID) * R.GRID


def _pack(intervals: list) -> dict:
    """Left-edge packing: {net: level} for [(x0, x1, net)], no two nets on one level closer than
    the met2 space."""
    levels, where = [], {}
    for x0, x1, net in sorted(intervals):
        for k, last in enumerate(levels):
            if last + R.MET2_SPACE <= x0:
                levels[k] = x1
                where[net] = k
                break
        else:
            where[net] = len(levels)
            levels.append(x1)
    return where


def dense_group(layout: db.Layout, name: str, kind: str, rows: list, supply: str, ports=None,
                uniform: bool = False) -> tuple:
    """Draw `rows` (bottom up, each a Row) as one group cell inside a ring of the kind's tap.

    ports: nets that get a met2 pin label (default: every net but the supply); the supply is
    labelled on the ring's met1. uniform: every gate at one pitch (see _plan_row). Returns
    (cell, Placed).
    """
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"unknown device kind {kind!r}")
    if not rows:
        raise ValueError(f"{name}: no rows")
    for r in rows:
        if len(r.fingers) != len(r.letters) or not r.letters:
            raise ValueError(f"{name}: a row's nets do not fit its letters {r.letters!r}")
        if r.letters[0] != "D" or r.letters[-1] != "D":
            raise ValueError(f"{name}: row {r.letters!r} must end in dummies at both ends")
        for l in r.lengths():
            if r.w < R.MOS_W_MIN or r.w % R.GRID or l % R.GRID or l < HEAD_LEAST_L:
                raise ValueError(f"{name}: finger W={r.w} nm, L={l} nm is not drawable here")
        if r.w > MAX_ROW_W:
            raise ValueError(f"{name}: a row of W={r.w} nm leaves its middle further than {LATCHUP_NM} nm "
                             f"from the taps above and below it")
    cell = layout.create_cell(name)
    placed = Placed()
    count = _terminal_count(rows, supply)
    all_nets = {n for r in rows for f in r.fingers if f for n in f.values()} | {supply}
    port_set = set(all_nets - {supply} if ports is None else ports)
    plans = [_plan_row(r, supply, count, port_set, uniform) for r in rows]
    right = max(p[0][-1][1] for p in plans)

    # every vertical of each row
    terms = []
    for (strips, contacts, gates) in plans:
        t = [(x, n) for x, n, _ in contacts] + [(_down((g0 + g1) / 2), n) for g0, g1, n, _ in gates]
        terms.append(sorted(t))
    rows_of = {}
    for r, t in enumerate(terms):
        for _, n in t:
            rows_of.setdefault(n, set()).add(r)
    multi = [n for n in sorted(rows_of, key=lambda n: min(x for t in terms for x, m in t if m == n))
             if n != supply and len(rows_of[n]) > 1]
    # links beside the rows, on the side the net's terminals lean to
    left_links, right_links = [], []
    for n in multi:
        xs = [x for t in terms for x, m in t if m == n]
        (left_links if sum(xs) / len(xs) < right / 2 else right_links).append(n)
    link_x = {}
    for k, n in enumerate(right_links):
        link_x[n] = R.snap(right + LINK_GAP + VERT // 2 + k * VERT_SPACE)
    for k, n in enumerate(left_links):
        link_x[n] = -R.snap(LINK_GAP + VERT // 2 + k * VERT_SPACE)
    left_edge = min([-LINK_GAP] + [x - VERT // 2 for x in link_x.values()])
    right_edge = max([right + LINK_GAP] + [x + VERT // 2 for x in link_x.values()])
    supply_x = left_edge - R.RING_CLEAR        # reaches the ring's met1 (its inner edge is there)

    # tracks per row, out to their link or the ring
    levels = []
    for r, t in enumerate(terms):
        spans = {}
        for x, n in t:
            lo, hi = spans.get(n, (x, x))
            spans[n] = (min(lo, x), max(hi, x))
        intervals = []
        for n, (lo, hi) in spans.items():
            if n == supply:
                lo = supply_x
            elif n in link_x:
                lo, hi = min(lo, link_x[n]), max(hi, link_x[n])
            intervals.append((lo - TRACK_END, hi + TRACK_END, n))
        levels.append((_pack(intervals), intervals))

    # rows bottom up, with tap bars where the latch-up reach asks
    y = 0
    last_tap = -R.POLY_ENDCAP - R.RING_CLEAR   # the ring's inner edge below the first row
    row_y, bars = [], []
    for r, row in enumerate(rows):
        n_levels = max(levels[r][0].values()) + 1
        natural = R.POLY_ENDCAP + row.w + HEAD_RISE + R.LICON + HEAD_PAD - R.MCON // 2
        zone = max(natural, 2 * VIA_MARGIN + TRACK + (n_levels - 1) * LEVEL_PITCH)
        # the tap above this row (a bar or the ring) stands at least BAR_CLEAR over its zone
        if r and (y - R.POLY_ENDCAP + zone + BAR_CLEAR) - last_tap > 2 * LATCHUP_NM:
            bar_y = y - R.POLY_ENDCAP - ROW_GAP + BAR_CLEAR + R.RING_WIDTH // 2
            bars.append(R.snap(bar_y))
            y = R.snap(bar_y + R.RING_WIDTH // 2 + BAR_CLEAR + R.POLY_ENDCAP)
            last_tap = bar_y + R.RING_WIDTH // 2
        z0 = y - R.POLY_ENDCAP
        row_y.append((y, z0, z0 + zone))
        y = R.snap(z0 + zone + ROW_GAP + R.POLY_ENDCAP)
    top = row_y[-1][2]

    tracks_drawn = 0
    for r, (row, (strips, contacts, gates)) in enumerate(zip(rows, plans)):
        y0, z0, z1 = row_y[r]
        w = row.w
        implant = "nsdm" if kind == "nfet" else "psdm"
        for sx0, sx1 in strips:
            box(cell, "diff", sx0, y0, sx1, y0 + w)
        box(cell, implant, strips[0][0] - R.SDM_ENC_DIFF, y0 - R.SDM_ENC_DIFF,
            strips[-1][1] + R.SDM_ENC_DIFF, y0 + w + R.SDM_ENC_DIFF)
        # source/drain contact columns
        ys = _row(y0 + R.LICON_DIFF_ENC1, y0 + w - R.LICON_DIFF_ENC1, R.LICON, R.LICON + R.LICON_SPACE)
        li_y0, li_y1 = ys[0] - R.LI_ENC_LICON1, ys[-1] + R.LICON + R.LI_ENC_LICON1
        ms = _row(li_y0, li_y1, R.MCON, R.MCON + R.MCON_SPACE)
        for cx, net, _ in contacts:
            cx0 = cx - R.LICON // 2
            for yy in ys:
                box(cell, "licon", cx0, yy, cx0 + R.LICON, yy + R.LICON)
            box(cell, "li", cx0, li_y0, cx0 + R.LICON, li_y1)
            for yy in ms:
                box(cell, "mcon", cx0, yy, cx0 + R.MCON, yy + R.MCON)
        # gates with their heads at the upper edge
        ly0 = y0 + w + HEAD_RISE
        for g0, g1, net, letter in gates:
            box(cell, "poly", g0, y0 - R.POLY_ENDCAP, g1, ly0 + R.LICON + R.LICON_POLY_ENC)
            gc = _down((g0 + g1) / 2)
            lx = gc - R.LICON // 2
            box(cell, "licon", lx, ly0, lx + R.LICON, ly0 + R.LICON)
            box(cell, "mcon", lx, ly0, lx + R.MCON, ly0 + R.MCON)
            box(cell, "npc", lx - R.NPC_ENC_POLY_LICON, ly0 - R.NPC_ENC_POLY_LICON,
                lx + R.LICON + R.NPC_ENC_POLY_LICON, ly0 + R.LICON + R.NPC_ENC_POLY_LICON)
            box(cell, "li", lx - R.LI_ENC_LICON1, ly0 - HEAD_LI_OVER, lx + R.LICON + R.LI_ENC_LICON1,
                ly0 + R.LICON + HEAD_LI_OVER)
            placed.gates.append((letter, (g0 + g1) / 2, y0 + w / 2))
        # verticals and their vias
        where, intervals = levels[r]
        level_y = {n: z0 + VIA_MARGIN + k * LEVEL_PITCH for n, k in where.items()}
        t = [(cx, n) for cx, n, _ in contacts] + [(_down((g0 + g1) / 2), n) for g0, g1, n, _ in gates]
        for x, n in t:
            box(cell, "met1", x - VERT // 2, z0, x + VERT // 2, z1)
            _via(cell, x, level_y[n] + TRACK // 2)
        for x0, x1, n in intervals:
            ty = level_y[n]
            box(cell, "met2", _down(x0), ty, _ceil(x1), ty + TRACK)
            if n in link_x:
                _via(cell, link_x[n], ty + TRACK // 2)
        tracks_drawn += len(set(where.values()))
        placed.rows.append((y0, z0, z1))

    # links beside the rows
    for n, x in link_x.items():
        heights = [row_y[r][1] + VIA_MARGIN + levels[r][0][n] * LEVEL_PITCH for r in sorted(rows_of[n])]
        box(cell, "met1", x - VERT // 2, min(heights) - VIA_MARGIN, x + VERT // 2, max(heights) + TRACK + VIA_MARGIN)

    # the ring, with its bars, around everything
    inner = db.Box(left_edge, row_y[0][1], right_edge, top)
    inner = inner.enlarged(R.RING_CLEAR, R.RING_CLEAR)
    ring = guard_ring(layout, f"{name}_ring", "ptap" if kind == "nfet" else "ntap", inner, bars)
    cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    # Each bar carries met1 over the rows' span too, so that its middle is not fed through li1 alone.
    for b in bars:
        y0 = R.snap(b - R.RING_WIDTH / 2) + (R.RING_WIDTH - R.MCON) // 2
        for x in _row(0, right, R.MCON, R.MCON + R.MCON_SPACE):
            box(cell, "mcon", x, y0, x + R.MCON, y0 + R.MCON)
        box(cell, "met1", 0, y0 - R.MET1_ENC_MCON1, right, y0 + R.MCON + R.MET1_ENC_MCON1)
    ring_x = inner.left - R.RING_WIDTH // 2
    for r in range(len(rows)):
        if supply in levels[r][0]:
            ty = row_y[r][1] + VIA_MARGIN + levels[r][0][supply] * LEVEL_PITCH
            box(cell, "met2", inner.left - R.RING_WIDTH, ty, inner.left, ty + TRACK)
            _via(cell, ring_x, ty + TRACK // 2)

    # pins
    done = set()
    for r in range(len(rows)):
        where, intervals = levels[r]
        for x0, x1, n in intervals:
            if n in done or n == supply or n not in port_set:
                continue
            done.add(n)
            ty = row_y[r][1] + VIA_MARGIN + where[n] * LEVEL_PITCH
            lx = _down(x0)
            label(cell, "met2", db.Box(lx, ty, lx + TRACK, ty + TRACK), n)
    _, rb = ring.ports["ring"]
    label(cell, "met1", db.Box(rb.left, rb.center().y - 200, rb.right, rb.center().y + 200), supply)
    placed.bars = bars
    placed.tracks = tracks_drawn
    placed.links = len(link_x)
    return cell, placed


