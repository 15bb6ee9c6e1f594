"""sky130 layout rule values used by Sprygm's generators, each named after the kit rule it serves.

Values are in nm (the database unit is 1 nm) and are the periphery rules of the SkyWater SKY130
design rule manual, as the kit's KLayout deck (sky130A_mr.drc) and Magic's full rule set check them.
Where a generator keeps more than the minimum, the margin is named separately below.
"""

DBU_UM = 0.001          # 1 database unit = 1 nm
GRID = 5                # manufacturing grid, nm

# GDS layer/datatype pairs of the kit.
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "boundary": (235, 4),
}

# nwell
NWELL_WIDTH = 840                 # nwell.1
NWELL_SPACE = 1270                # nwell.2a
NWELL_ENC_PDIFF = 180             # difftap.8: nwell enclosure of p+ diff
NWELL_ENC_NTAP = 180              # difftap.10: nwell enclosure of n+ tap
NWELL_SPACE_NDIFF = 340           # difftap.9: n+ diff to nwell
NWELL_SPACE_PTAP = 130            # difftap.11: p+ tap to nwell

# diffusion and tap
DIFF_WIDTH = 150                  # difftap.1
MOS_W_MIN = 420                   # difftap.2: least channel width
DIFFTAP_SPACE = 270               # difftap.3

# poly
POLY_WIDTH = 150                  # poly.1a
POLY_SPACE = 210                  # poly.2
POLY_DIFF_SPACE = 75              # poly.4: field poly to diff
POLY_DIFF_EXT = 250               # poly.7: diff extension past the gate
POLY_ENDCAP = 130                 # poly.8: gate poly extension past diff

# local interconnect contact (licon)
LICON = 170                       # licon.1: square size
LICON_SPACE = 170                 # licon.2
LICON_DIFF_ENC = 40               # licon.5a
LICON_DIFF_ENC1 = 60              # licon.5c: in one direction
LICON_TAP_ENC1 = 120              # licon.7: tap enclosure in one direction
LICON_POLY_ENC = 50               # licon.8
LICON_POLY_ENC1 = 80              # licon.8a: in one direction
LICON_GATE_SPACE = 55             # licon.11: diff licon to gate
LICON_POLY_DIFF_SPACE = 190       # licon.14: poly licon to diff
NPC_ENC_POLY_LICON = 100          # licon.15: npc enclosure of poly licon
NPC_WIDTH = 270                   # npc.1
NPC_SPACE = 270                   # npc.2
NPC_GATE_SPACE = 90               # npc.4: npc to gate

# implants
SDM_WIDTH = 380                   # nsd.1 / psd.1
SDM_SPACE = 380                   # nsd.2 / psd.2
SDM_ENC_DIFF = 125                # nsd.5a / psd.5a: implant enclosure of diff
SDM_ENC_TAP = 125                 # nsd.5b / psd.5b: implant enclosure of tap

# local interconnect (li1)
LI_WIDTH = 170                    # li.1
LI_SPACE = 170                    # li.3
LI_ENC_LICON1 = 80                # li.5: on one pair of opposite sides
LI_AREA_UM2 = 0.0561              # li.6

# mcon
MCON = 170                        # ct.1
MCON_SPACE = 190                  # ct.2
# met1
MET1_WIDTH = 140                  # m1.1
MET1_SPACE = 140                  # m1.2
MET1_ENC_MCON = 30                # m1.4
MET1_ENC_MCON1 = 60               # m1.5: on one pair of opposite sides
MET1_AREA_UM2 = 0.083             # m1.6
# via (met1-met2)
VIA = 150                         # via.1a
VIA_SPACE = 170                   # via.2
MET1_ENC_VIA = 55                 # via.4a
MET1_ENC_VIA1 = 85                # via.5a: on one pair of opposite sides
# met2
MET2_WIDTH = 140                  # m2.1
MET2_SPACE = 140                  # m2.2
MET2_ENC_VIA = 55                 # m2.4
MET2_ENC_VIA1 = 85                # m2.5: on one pair of opposite sides
MET2_AREA_UM2 = 0.0676            # m2.6

# Sprygm's own margins over the minimum (kept so that every generated pitch is legal by construction).
FINGER_GAP = 600                  # diff to diff between neighbouring fingers (>= DIFFTAP_SPACE)
GATE_CONTACT_RISE = 300           # diff top edge to the poly licon (>= LICON_POLY_DIFF_SPACE; keeps met1 apart)
STRAP = 260                       # met1 strap width: holds a via with MET1_ENC_VIA on both sides
TRACK = 260                       # met2 track width: holds a via with MET2_ENC_VIA on both sides
TRACK_PITCH = 560                 # met2 track pitch (TRACK + 300 space >= MET2_SPACE)
RING_WIDTH = 410                  # guard-ring tap width: licon plus LICON_TAP_ENC1 on both sides
RING_GAP = 600                    # tap ring to any device diff or channel metal (>= DIFFTAP_SPACE + implants)
RING_CLEAR = 300                  # dense groups: ring or bar tap to diff and row metal (> difftap.3, 270, and
                                  # the two implants' enclosures, 250; > m1.2)
LINK_CLEAR = 300                  # dense groups: diffusion end to a link's met1 (the end contact's met1 ends
                                  # 15 nm inside the diffusion, so m1.2 alone would take 125)
# Magic's latch-up rules LU.2 (n-diff to p-tap) and LU.3 (p-diff to n-tap) ask 15 um; 1 um is kept.
LATCHUP_REACH = 14000


# layout checks
# A copy's centroid may stand off its mirror's reference by a tenth of their random dVt sigma,
# A_VT sqrt(1/A_copy + 1/A_ref), over a threshold gradient of 10 uV/um. The kit's models carry no
# gradient term, so the gradient is an assumption, not a kit figure; the A_VT are the kit's
# per-device constants. A 2/20 um nfet unit against four such units gets 0.59 mV, so 5.9 um.
GRADIENT_UV_PER_UM = 10.0
GRADIENT_SHARE = 0.1
AVT_MV_UM = {"nfet": 3.356, "pfet": 5.856}
# Groups of 500 um2 of gate or more hold 35 % gate in their box, and the block's groups' boxes sum
# to 19,000 um2 at most, which leaves the top cell's floorplan and router room in 22,500 um2.
DENSITY_MIN_PERCENT = 35
DENSITY_GATE_UM2 = 500
GROUP_BOXES_MAX_UM2 = 19000


def snap(value_nm: float) -> int:
    """Round up to the manufacturing grid."""
    v = int(round(value_nm))
    return -(-v // GRID) * GRID
