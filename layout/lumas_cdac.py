# ============================================================================
# lumas_cdac.py: the P and N arrays, one common centroid
# ============================================================================
# Run: $PYTHON_EXE layout/lumas_cdac.py OUT.gds  (exit 1, no GDS, if two nets come too close)
# Schematic: cells/lumas_cdac.spice. Origin at the array's centre; north faces
# the core (TOPP, TOPN), south is the array edge (BP and DB ports, the
# sampler and the drivers).
#
# Capacitors:
#   unit    10 fF cap_cmim 2.53 um square; its own 3.73 um Metal5 plate (MIM.c's
#           0.6) and 2.52 um TopMetal1 plate; pitch 4.45 um both ways: a
#           0.22 um VSSA Metal5 strip between every two plates, 0.25 clear
#           (Mn.e), which shields each plate's rim from its neighbours' TOP
#           (with 0.3 um gaps and no strip, a neighbour's TOP moved a unit's
#           coupling by 0.037 fF against 0.026 now; signoff extract of a
#           diagnostic copy with one net a plate, not kept)
#   grid    8 x 8 active units in a ring of dummy units (both plates on VSSA:
#           the sheet); every active unit has the same geometry around it
#   columns P N N P N P P N: each side's column positions sum to zero (its
#           centroid on the array's centre in x), and the mirror x -> -x turns
#           every P column into an N column: P's group k and N's group k are
#           mirror images, so an x gradient cancels in each differential weight
#   rows    groups 4, 3, 2: 4, 2 and 1 units in every P column, each centred
#           on the array's centre; of the 8 units on the rows next to the ring
#           (rows 1 and 8: one TOP neighbour less, -0.018 fF) 4 are group 4's,
#           2 group 3's, 1 group 2's, 1 the dummy unit's, as the weights go
#   small   a unit's TOP coupling, net of the other side's, follows its side
#           neighbours: +0.026 fF a same-side column, -0.026 an other-side
#           one, 0 the ring; group 0 in column 1 (ring, N: 0.243 fF, the
#           array's mean 0.245), group 1 in columns 4 and 6 (N N and N P:
#           0.486 for 0.490), the dummy unit in column 7 on row 1. Centroids,
#           pitches: group 1 (0.5, 0.5), group 0 (-3.5, 2.5), dummy unit
#           (2.5, -3.5); N mirrored, so an x gradient still cancels in the
#           differential weights and a y gradient adds on these three only
#   dither  5 fF a side in the ring's south corners, mirrored: no active unit
#           beside it (one under a unit had added 0.016 fF to that unit's TOP)
# Routing:
#   TOP     each unit's TopMetal1 plate up by one TopVia2 to a 2 um TopMetal2
#           bus over its column; buses run from the south dummy row to the
#           north, so every unit's plate rims lie under its own bus alike;
#           north of the ring TOPN's buses land on a TopMetal1 collector and
#           TOPP's cross it to a TopMetal2 collector
#   BP      Metal4 tracks under each row's plates (shielded from TOP by the
#           Metal5 plates and mesh; none under a row gap), P's to the west,
#           N's to the east, down by Via3 onto Metal3 channels outside the
#           ring, south to the ports; a group's P and N tracks are one pair in
#           the row (P, N), mirror images: equal lengths and like neighbours
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Sheet, L, nm, pya  # noqa: E402

s = Sheet("lumas_cdac")

UNIT, HALF_DT = 2.53, 1.775      # 10 fF unit, 5 fF dither capacitor
PLATE = 3.73                     # Metal5 lower plate: MIM.c's 0.6 around the MIM
GAP = 0.25                       # plate to the VSSA mesh (Mn.e, 0.24 beside wide metal)
PITCH = PLATE + 2 * GAP + 0.22   # 4.45: a 0.22 um VSSA strip between every two plates
TM1_U = 1.26                     # half of the unit's TopMetal1 plate (the PCell's)
NC, NR = 10, 10                  # columns and rows, ring included
COLS = "DPNNPNPPND"              # column sides; D: ring
# each active column's groups, rows 1 to 8 (5: the dummy unit, BP_x5); N's
# column 9 - c holds what P's column c holds
GROUPS = {1: "42344403", 2: "54324344", 3: "34421344", 4: "43441432",
          5: "43441432", 6: "34421344", 7: "54324344", 8: "42344403"}
DITHER = {"P": (0, 0), "N": (NC - 1, 0)}                   # the south corners of the ring
PORT_ORDER = ["5", "4", "3", "2", "1", "0", "DB"]        # south edge, west to east (N mirrored)


def xc(c):
    return (c - (NC - 1) / 2) * PITCH


def yc(r):
    return (r - (NR - 1) / 2) * PITCH


def group(c, r):
    """(side, group) of an active cell, side 'P' or 'N'."""
    return COLS[c], int(GROUPS[c][r - 1])


def bp_net(side, g):
    return "BP_%s%d" % (side, g)


def region_insert(layer, region, net):
    """A merged polygon set on one layer, with its net (draw.py's rect takes boxes only)."""
    shapes = s.top.shapes(s.ly.layer(*L[layer]))
    for poly in region.each_merged():
        shapes.insert(poly)
    s.drawn.setdefault((layer, net), pya.Region()).insert(region)


def box(x1, y1, x2, y2):
    return pya.Box(nm(x1), nm(y1), nm(x2), nm(y2))


def on_grid(v):
    return math.ceil(round(v / 0.005, 6)) * 0.005


def plate(x, y):
    return box(x - PLATE / 2, y - PLATE / 2, x + PLATE / 2, y + PLATE / 2)


# ---- capacitors -----------------------------------------------------------
holes = pya.Region()             # the plates that the VSSA sheet leaves out


def unit(x, y, top, bottom):
    """A 10 fF unit centred at (x, y); its own plates drawn with their nets."""
    h = UNIT / 2
    s.pcell("cmim", x - h, y - h, w="2.53u", l="2.53u")
    s.rect("tm1", x - TM1_U, y - TM1_U, x + TM1_U, y + TM1_U, top)
    if bottom != "VSSA":             # a ring unit's plate is the sheet
        s.rect("m5", x - PLATE / 2, y - PLATE / 2, x + PLATE / 2, y + PLATE / 2, bottom)
        holes.insert(plate(x, y))


tracks = {}          # (row, net) -> list of x where a unit's plate drops onto the row's track
for c in range(1, NC - 1):
    for r in range(1, NR - 1):
        side, g = group(c, r)
        net = bp_net(side, g)
        unit(xc(c), yc(r), "TOP" + side, net)
        s.rect("tv2", xc(c) - 0.45, yc(r) - 0.45, xc(c) + 0.45, yc(r) + 0.45)   # up to the column's bus
        tracks.setdefault((r, net), []).append(xc(c))

# dither capacitors: a 1.9 um TopMetal1 plate for the TopVia2 (0.5 around
# it), a unit's Metal5 plate (the same gaps), a TopMetal2 stub to the next
# column's bus (P's column 1, N's column 8)
for side, (c, r) in DITHER.items():
    x, y = xc(c), yc(r)
    h = HALF_DT / 2
    xp, y0 = on_grid(xc(DITHER["P"][0]) - h), on_grid(y - h)    # the 5 nm grid: 2.5 nm off the
    x0 = xp if side == "P" else -xp - HALF_DT                        # place's centre, P and N mirrored
    s.pcell("cmim", x0, y0, w="1.775u", l="1.775u")
    s.rect("tm1", x - 0.95, y - 0.95, x + 0.95, y + 0.95, "TOP" + side)
    s.rect("tv2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    s.rect("m5", x - PLATE / 2, y - PLATE / 2, x + PLATE / 2, y + PLATE / 2, "DB_" + side)
    holes.insert(plate(x, y))
    xb = xc(1) if side == "P" else xc(NC - 2)
    s.rect("tm2", min(x, xb) - 1.0, y - 1.0, max(x, xb) + 1.0, y + 1.0, "TOP" + side)
    tracks.setdefault((r, "DB_" + side), []).append(x)

# the ring: dummy units, upper plate out by a TopMetal1 tab to a TopVia1 on the
# sheet 1.2 um beyond its MIM (outward, away from the active plates)
ring = [(c, r) for c in range(NC) for r in range(NR) if c in (0, NC - 1) or r in (0, NR - 1)]
for c, r in ring:
    if (c, r) in DITHER.values():
        continue
    x, y = xc(c), yc(r)
    unit(x, y, "VSSA", "VSSA")
    h = UNIT / 2
    dx = -1 if c == 0 else 1 if c == NC - 1 else 0
    dy = 0 if dx else (-1 if r == 0 else 1)
    if dx:
        s.rect("tm1", x + dx * (h - 0.1), y - 0.82, x + dx * (h + 2.0), y + 0.82, "VSSA")
        tx, ty = x + dx * (h + 1.2), y
    else:
        s.rect("tm1", x - 0.82, y + dy * (h - 0.1), x + 0.82, y + dy * (h + 2.0), "VSSA")
        tx, ty = x, y + dy * (h + 1.2)
    s.rect("tv1", tx - 0.21, ty - 0.21, tx + 0.21, ty + 0.21)

# VSSA's Metal5: one sheet 1.8 um beyond the outer MIMs, a 0.22 um mesh
# between the plates (GAP clear of each)
ext = UNIT / 2 + 1.8
SX1, SY1, SX2, SY2 = xc(0) - ext, yc(0) - ext, xc(NC - 1) + ext, yc(NR - 1) + ext
sheet = pya.Region(box(SX1, SY1, SX2, SY2)) - holes.sized(nm(GAP))
region_insert("m5", sheet, "VSSA")
s.label("m5", 0.0, SY1 + 0.5, "VSSA")                     # on the array edge, between the sides

# ---- TOP: TopMetal2 buses over the columns, collectors to the north ----------
# TOPN's collector on TopMetal1 1.64 um north of the ring's tabs; TOPP's on
# TopMetal2 2 um north of TOPN's bus ends
TAB_N = yc(NR - 1) + UNIT / 2 + 2.0
YN = TAB_N + 1.64 + 1.0                  # TOPN collector's centre line
YP = YN + 1.0 + 2.0 + 1.0                # TOPP collector's centre line
for c in range(1, NC - 1):
    side = COLS[c]
    y_end = YP + 1.0 if side == "P" else YN + 1.0
    s.rect("tm2", xc(c) - 1.0, yc(0) - 1.0, xc(c) + 1.0, y_end, "TOP" + side)
    if side == "N":
        s.rect("tv2", xc(c) - 0.45, YN - 0.45, xc(c) + 0.45, YN + 0.45)
n_cols = [c for c in range(NC) if COLS[c] == "N"]
P_COLS = [c for c in range(NC) if COLS[c] == "P"]
s.rect("tm1", xc(min(n_cols)) - 1.0, YN - 1.0, xc(max(n_cols)) + 1.0, YN + 1.0, "TOPN")
s.rect("tm2", xc(min(P_COLS)) - 1.0, YP - 1.0, xc(max(P_COLS)) + 1.0, YP + 1.0, "TOPP")
s.label("tm1", xc(max(n_cols)), YN, "TOPN")
s.label("tm2", xc(min(P_COLS)), YP, "TOPP")

# ---- BP: Metal4 row tracks, Metal3 channels west (P) and east (N) ----------
TW = 0.22                                # track width (Via4's pad is 0.21 across)
T_PITCH = 0.5
CH_W, CH_PITCH = 0.3, 0.6                # Metal3 channel wires
CH_X0 = SX1 - 0.6                        # P's channel starts 0.6 west of the sheet
Y_PORT = SY1 - 1.0                       # the array edge


def chan_x(side, key):
    """Channel wire's x: P's nets west of the sheet in PORT_ORDER, N's mirrored."""
    k = len(PORT_ORDER) - 1 - PORT_ORDER.index(key)       # DB innermost
    x = CH_X0 - CH_W / 2 - k * CH_PITCH
    return x if side == "P" else -x


def net_key(net):
    return "DB" if net.startswith("DB") else net[-1]


# per row, each group present gets a track pair: P then N (mirror images)
chan_top = {}
for r in range(NR - 1):
    keys = sorted({net_key(net) for (rr, net) in tracks if rr == r}, key=PORT_ORDER.index)
    n_pairs = len(keys)
    for i, key in enumerate(keys):
        for j, side in enumerate("PN"):
            net = "DB_" + side if key == "DB" else "BP_%s%s" % (side, key)
            if (r, net) not in tracks:
                continue
            t = 2 * i + j
            ty = yc(r) + (t - (2 * n_pairs - 1) / 2) * T_PITCH
            xs = tracks[(r, net)]
            cx = chan_x(side, net_key(net))
            x1, x2 = min(xs + [cx]) - 0.15, max(xs + [cx]) + 0.15
            s.rect("m4", x1, ty - TW / 2, x2, ty + TW / 2, net)
            for x in xs:
                s.via("v4", "m4", "m5", x, ty, net)
            s.via("v3", "m3", "m4", cx, ty, net)
            chan_top[net] = max(chan_top.get(net, Y_PORT), ty + 0.15)

for net, y_top in chan_top.items():
    cx = chan_x(net.split("_")[1][0], net_key(net))
    s.rect("m3", cx - CH_W / 2, Y_PORT, cx + CH_W / 2, y_top, net)
    s.label("m3", cx, Y_PORT + 0.2, net)


if __name__ == "__main__":
    s.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/lumas_cdac.gds",
            layers=("m3", "m4", "m5", "tm1", "tm2"))
