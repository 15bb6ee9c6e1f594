"""Sprygm's own channel router for a row of fingers.

Manhattan and legal by construction: each finger terminal gets a vertical met1 strap to a
horizontal met2 track (source/drain tracks below the row, gate tracks above), one via per
strap at the crossing; a net that has tracks on both sides is joined by a met1 link beside the
row; the supply tracks run onto the guard ring's met1 and drop a via there.
"""
from dataclasses import dataclass

import klayout.db as db

from . import rules as R
from .devices import box

BOTTOM_GAP = 700     # diff bottom edge to the top of the first source/drain track
TOP_GAP = 900        # diff top edge to the bottom of the first gate track (clears the gate contact head)
LINK_PITCH = 800     # link straps beside the row
END_MARGIN = 400     # track end past its last via (>= MET2_ENC_VIA1)


@dataclass
class Track:
    net: str
    box: db.Box


def _via(cell, x_center: int, y_center: int):
    h = R.VIA // 2
    box(cell, "via", x_center - h, y_center - h, x_center + h, y_center + h)


def plan_tracks(terminals, w: int):
    """terminals: list of (x_center, port box, net, side) with side 'bottom' or 'top'.

    Returns {('bottom'|'top', net): y0 of its track}, in order of first appearance.
    """
    ys, order = {}, {"bottom": 0, "top": 0}
    for _, _, net, side in terminals:
        key = (side, net)
        if key in ys:
            continue
        i = order[side]
        order[side] += 1
        if side == "bottom":
            ys[key] = -BOTTOM_GAP - R.TRACK - i * R.TRACK_PITCH
        else:
            ys[key] = w + TOP_GAP + i * R.TRACK_PITCH
    return ys


def route_row(cell: db.Cell, terminals, w: int, row_right: int):
    """Draw straps, tracks, vias and links for `terminals` (see plan_tracks) into `cell`.

    Returns {(side, net): Track}; each track spans its vias and links.
    """
    ys = plan_tracks(terminals, w)
    half = R.STRAP // 2
    xs = {}
    for x, port, net, side in terminals:
        y0 = ys[(side, net)]
        if side == "bottom":
            box(cell, "met1", x - half, y0 - 30, x + half, port.top)
        else:
            box(cell, "met1", x - half, port.bottom, x + half, y0 + R.TRACK + 30)
        _via(cell, x, y0 + R.TRACK // 2)
        xs.setdefault((side, net), []).append(x)
    # Links for nets on both sides.
    both = [net for (side, net) in ys if side == "bottom" and ("top", net) in ys]
    for k, net in enumerate(both):
        x = row_right + LINK_PITCH * (k + 1)
        yb, yt = ys[("bottom", net)], ys[("top", net)]
        box(cell, "met1", x - half, yb - 30, x + half, yt + R.TRACK + 30)
        _via(cell, x, yb + R.TRACK // 2)
        _via(cell, x, yt + R.TRACK // 2)
        xs[("bottom", net)].append(x)
        xs[("top", net)].append(x)
    tracks = {}
    for key, y0 in ys.items():
        lo, hi = min(xs[key]) - END_MARGIN, max(xs[key]) + END_MARGIN
        tracks[key] = Track(key[1], db.Box(lo, y0, hi, y0 + R.TRACK))
    return tracks


def draw_tracks(cell: db.Cell, tracks: dict, x_left: int = None, supply: str = None, ring_x: int = None):
    """Draw the met2 tracks; the supply's tracks are stretched left to `x_left` with a via at ring_x."""
    for (side, net), t in tracks.items():
        b = t.box
        if net == supply:
            b = db.Box(x_left, b.bottom, b.right, b.top)
            _via(cell, ring_x, (b.bottom + b.top) // 2)
        box(cell, "met2", b.left, b.bottom, b.right, b.top)
        t.box = b
