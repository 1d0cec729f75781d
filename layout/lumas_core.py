# ============================================================================
# lumas_core.py: drawn core, comparator with the shaper
# ============================================================================
# Run: $PYTHON_EXE layout/lumas_core.py OUT.gds  (exit 1, no GDS, if two nets come too close)
# The kit's layers, PCells and drawing primitives: layout/draw.py.
# Schematic: cells/lumas_core.spice (lumas_shaper, lumas_comparator).
#
# Floorplan, um; y = 0 is the P/N mirror axis, P side above:
#   C_int (left): 11 x 10 cap_cmim units, 64 active; columns
#     P P N N | dummy | N N P P, a dummy ring; a column's upper plates joined on
#     TopMetal1, P columns up to the INTP bus, N down to INTN (TopMetal2);
#     lower plates one Metal5 sheet on VSSA; a 5 fF half unit a side in the
#     middle column's dummy rows, P at the top, N at the bottom
#   spines: Metal3 verticals TOPP INTP INTN TOPN with VSSA between each two
#     (and beyond each TOP spine)
#   pairs: three units alike stacked on the axis, main (TOP) about y = 0,
#     residue copies A (INT, P side) and B (N side) about y = +-D_UNIT; each
#     unit two rows about its own axis, its source on one track on that axis
#     between its fn/fp tracks, its tail on the axis left of the rows
#   latch block beside the pairs, mirrored; outer rows above and below: the
#     shaper's switches and inverters and the clock inverters
#   wiring: Metal1 stubs to Metal2 tracks in the channels between rows,
#     Metal3 spines between channels; P/N pairs of nets with equal lengths;
#     a Metal2 strip on every tap rail shields one channel from the next
# Symmetry, extracted netlist, benches/core.sp: the +1 mV and -1 mV decisions
# differ by 7 ps (tt), 6 ps (ss_cold), 12 ps (ff_hot) with the main tail's
# dummy ck pad (37, 94, 24 ps without it: 0.018 fF more ck on fp than on fn);
# the earlier core with one 8-finger residue row, 153 ps at tt (a 0.03 fF
# clock-to-FN excess had given 150 ps, about 0.5 mV of offset).
# Sources (signoff extract): sm, sra, srb 2.15 to 2.16 fF of wiring each,
# the same junctions, 0.734 fF each to fp and to fn; one shared source node
# had carried 15.8 fF against sm's 6.7 fF and g fell from 1.96 to 1.76.
# Matching: each pair row is one diffusion of 1u/0.5u fingers in P N N P order
# (each side's centroid at the row's centre, as many fingers with the source
# on the left as on the right), poly dummies at the ends; all six rows share
# the columns, each unit's two rows mirror about its axis, and A and B mirror
# about y = 0: the residue pair's centroid is the main pair's.
import sys

from draw import Sheet

sheet = Sheet("lumas_core")
ly, top, drawn = sheet.ly, sheet.top, sheet.drawn
rect, label, via, pcell = sheet.rect, sheet.label, sheet.via, sheet.pcell


def via12(x, y, net):
    via("v1", "m1", "m2", x, y, net, enc=(0.05, 0.01))    # M1 endcap along y (stubs)


def via23(x, y, net):
    via("v2", "m2", "m3", x, y, net, enc=(0.005, 0.05), enc_hi=(0.05, 0.005))


def stack(x, y, net, lo="m3", hi="m5"):
    sheet.stack(x, y, net, lo, hi)


# ---- C_int: common-centroid array with a dummy ring ------------------------
# 11 x 10 units: columns 0, 5, 10 and rows 0, 9 are dummies (both plates VSSA).
# Active columns P P N N | dummy | N N P P: both centroids on column 5, and
# each side has two columns beside a dummy (equal upper-plate load to VSSA,
# which an unbalanced pattern turned into 0.3 mV of comparator offset), with
# two P/N boundaries only (the INTP-INTN coupling counts twice in C_int).
# Columns 4.16 um apart (TopMetal1 plates 2.52 + 1.64 space between nets);
# a column's units 3.13 um apart (MIM space 0.6: one net, one plate strip,
# short), the dummy rows 4.17 um from them (TopMetal1 space again). Every
# column has the same rows, so an edge effect falls on P and N alike.
UNIT, PITCH, PITCH_Y, PITCH_END = 2.53, 4.16, 3.13, 4.17   # 10 fF unit
NX, NY = 11, 10
P_COLS, N_COLS = {1, 2, 8, 9}, {3, 4, 6, 7}
AX0 = 0.0                                 # array's left MIM edge
# The dither capacitors' twins (5 fF, 1.775 um, one a side) take the middle
# column's dummy-row places, P on the top row under the INTP bus, N on the
# bottom row under INTN, mirrored: every active unit keeps its neighbours and
# each twin sees what the other sees (twins in the middle of the column, next
# to N columns, put 2.3 fF more of C_int on P than on N, extracted). x on
# both centroids, y 0.23 um off each side's (5 fF x 15.1 um / 330 fF): a
# 1%/100 um gradient parts them by 5e-5 of C_int, under the twins' own
# random mismatch (8e-5). The middle column's dummies, with no dummy row left
# to tie them, reach VSSA by a TopMetal2 strap across the array at y = 0
# (over four P and four N columns alike) to the outer columns. Corners on the
# 5 nm grid: each twin 2.5 nm off its place's centre, P and N mirrored.
MID, HALF = 5, 1.775
# C_int's trim, two units a side in dummy-row places under their own buses:
# the drawn arrays' TOP load (TOPP-TOPN 21 fF, counted twice) took a from
# 0.484 to 0.511 at tt (share bench); 20 fF more of C_int a side bring it
# back to 0.50. P over P columns 2 and 8 on the top row, N under N columns 3
# and 7 on the bottom row: x on both centroids, each unit beside two dummies
# and over (under) a unit of its own net.
TRIM = {(2, NY - 1): "INTP", (8, NY - 1): "INTP", (3, 0): "INTN", (7, 0): "INTN"}


def unit_centre(i, j):
    y = (min(max(j, 1), NY - 2) - (NY - 1) / 2) * PITCH_Y
    y += PITCH_END if j == NY - 1 else -PITCH_END if j == 0 else 0
    return AX0 + UNIT / 2 + i * PITCH, y


def draw_array():
    half = UNIT / 2
    for i in range(NX):
        for j in range(NY):
            if i == MID and j in (0, NY - 1):
                continue
            cx, cy = unit_centre(i, j)
            pcell("cmim", cx - half, cy - half, w="2.53u", l="2.53u")
            if i in (0, NX - 1):                            # outer dummy column: a TopVia1 a unit on the VSSA sheet
                s = -1 if i == 0 else 1
                tx = cx + s * (half + 1.2)
                rect("tv1", tx - 0.21, cy - 0.21, tx + 0.21, cy + 0.21)
            elif (i, j) in TRIM:                            # trim unit: TopVia2 up to its bus overhead
                rect("tm1", cx - half + 0.005, cy - half + 0.005, cx + half - 0.005, cy + half - 0.005, TRIM[(i, j)])
                rect("tv2", cx - 0.45, cy - 0.45, cx + 0.45, cy + 0.45)
            elif j in (0, NY - 1):                          # dummy row: a TopMetal1 tab out to its TopVia1
                s = -1 if j == 0 else 1
                y1, y2 = cy + s * (half - 0.1), cy + s * (half + 2.0)
                rect("tm1", cx - 0.82, y1, cx + 0.82, y2, "VSSA")
                ty = cy + s * (half + 1.2)
                rect("tv1", cx - 0.21, ty - 0.21, cx + 0.21, ty + 0.21)
                rect("tm1", cx - half + 0.005, cy - half + 0.005, cx + half - 0.005, cy + half - 0.005, "VSSA")
    # upper plates of each column joined on TopMetal1: active columns over
    # their eight units, dummy columns over all ten (with a bar out to the
    # outer columns' TopVia1)
    for i in range(NX):
        net = "INTP" if i in P_COLS else "INTN" if i in N_COLS else "VSSA"
        j_lo, j_hi = (1, NY - 2) if net != "VSSA" else (0, NY - 1)
        if i == MID:                              # the twins have its dummy rows
            j_lo, j_hi = 1, NY - 2
        cx, y_lo = unit_centre(i, j_lo)
        _, y_hi = unit_centre(i, j_hi)
        rect("tm1", cx - 1.26, y_lo - 1.26, cx + 1.26, y_hi + 1.26, net)
        if i in (0, NX - 1):
            s = -1 if i == 0 else 1
            rect("tm1", cx + s * (half - 0.1), y_lo - 0.82, cx + s * (half + 2.0), y_hi + 0.82, "VSSA")
        if net == "VSSA":
            continue
        # to the bus on TopMetal2: P up from the top active unit, N down from the bottom one
        j = NY - 2 if net == "INTP" else 1
        _, cy = unit_centre(i, j)
        rect("tv2", cx - 0.45, cy - 0.45, cx + 0.45, cy + 0.45)
        _, by = unit_centre(i, NY - 1 if net == "INTP" else 0)
        rect("tm2", cx - 1.0, min(cy, by) - 1.0, cx + 1.0, max(cy, by) + 1.0, net)
    # the twins: a TopMetal1 plate wide enough for a TopVia2 (0.5 um around
    # it) up to its bus overhead
    cx, _ = unit_centre(MID, 0)
    for net, j in (("INTP", NY - 1), ("INTN", 0)):
        _, cy = unit_centre(MID, j)
        pcell("cmim", cx - 0.885, cy - (0.885 if j else 0.89), w="%gu" % HALF, l="%gu" % HALF)
        rect("tm1", cx - 0.95, cy - 0.95, cx + 0.95, cy + 0.95, net)
        rect("tv2", cx - 0.45, cy - 0.45, cx + 0.45, cy + 0.45)
    # the strap: the middle column's TopMetal1 to the outer columns'
    x_out, _ = unit_centre(NX - 1, 0)
    rect("tm2", AX0 + UNIT / 2 - 1.0, -1.0, x_out + 1.0, 1.0, "VSSA")
    for i in (0, MID, NX - 1):
        tx, _ = unit_centre(i, 0)
        rect("tv2", tx - 0.45, -0.45, tx + 0.45, 0.45)
    # lower plates: one Metal5 sheet on VSSA, wide enough for the dummies' TopVia1
    x0, y0 = unit_centre(0, 0)
    x1, y1 = unit_centre(NX - 1, NY - 1)
    rect("m5", x0 - half - 1.8, y0 - half - 1.8, x1 + half + 1.8, y1 + half + 1.8, "VSSA")
    return x1 + half + 1.8                    # right edge of the sheet


SHEET_X = draw_array()


# ---- transistors -------------------------------------------------------------
# A device is one PCell diffusion: ng fingers of width wf, with the net of
# each finger's gate and of each source/drain strip (left to right).
class Dev:
    def __init__(self, kind, wf, l, gates, strips):
        assert len(strips) == len(gates) + 1
        self.kind, self.wf, self.l, self.gates, self.strips = kind, wf, l, gates, strips

    @property
    def width(self):
        return 0.30 + len(self.gates) * (self.l + 0.38)


def N(wf, l, gates, strips):
    return Dev("nmos", wf, l, gates, strips)


def P(wf, l, gates, strips):
    return Dev("pmos", wf, l, gates, strips)


pins = []       # (channel, net, x, y where the Metal1 stub starts)


def place(dev, x0, ya, gate_up, gate_ch, sd_ch, dummies=False, route=True):
    """Draw dev with its active's lower left at (x0, ya); gate heads on one side.
    dummies: a poly stripe beyond each end (no active under it, 0.07 um clear of
    it, 0.03 um further than a finger), so that the end fingers see a gate on both sides.
    route: its pins go to the channels' tracks (else the caller wires it)."""
    ng, l, wf = len(dev.gates), dev.l, dev.wf
    pitch = l + 0.38
    pcell(dev.kind, x0, ya, w="%gu" % (wf * ng), l="%gu" % l, ng=ng)
    if dummies:
        for dx in (-0.07 - l, dev.width + 0.07):
            rect("poly", x0 + dx, ya - 0.18, x0 + dx + l, ya + wf + 0.18)
    edge, s = (ya + wf, 1) if gate_up else (ya, -1)
    hw = max(l, 0.30) / 2
    for k, net in enumerate(dev.gates):
        gx = x0 + 0.15 + (k + 0.5) * pitch
        rect("poly", gx - hw, edge + s * 0.18, gx + hw, edge + s * 0.48)
        rect("poly", gx - l / 2, edge, gx + l / 2, edge + s * 0.20)
        rect("cont", gx - 0.08, edge + s * 0.25, gx + 0.08, edge + s * 0.41)
        rect("m1", gx - 0.08, edge + s * 0.20, gx + 0.08, edge + s * 0.46, net)
        if route:
            pins.append((gate_ch, net, gx, edge + s * 0.33))
    for k, net in enumerate(dev.strips):
        sx = x0 + 0.15 + k * pitch
        rect("m1", sx - 0.08, ya, sx + 0.08, ya + wf, net)
        if route:
            pins.append((sd_ch, net, sx, (ya + 0.1) if gate_up else (ya + wf - 0.1)))


def place_row(devs, x_at, ya_at, gate_up, gate_ch, sd_ch):
    """A row of devices; x_at[k] is device k's left edge; ya_at(dev) its active bottom."""
    for dev, x0 in zip(devs, x_at):
        if dev is not None:
            place(dev, x0, ya_at(dev), gate_up, gate_ch, sd_ch)


# ---- placement: rows mirrored about y = 0, P and N swapped below ----------------
# d is the distance from the axis; s = +1 above (P side), -1 below (N side).
SWAP = {"TOPP": "TOPN", "TOPN": "TOPP", "INTP": "INTN", "INTN": "INTP", "fp": "fn", "fn": "fp",
        "lp": "ln", "ln": "lp", "bp": "bn", "bn": "bp", "OUTP": "OUTN", "OUTN": "OUTP"}
PITCH_T = 0.44                             # Metal2 tracks: 0.2 wide, 0.24 apart
# Metal3 spines left of the pair rows, in mirror order, VSSA between each two:
# INTP-INTN coupling counts twice in C_int's differential load, and TOP-INT
# coupling on one side lowers the residue weight g
SPINE_X = {net: SHEET_X + dx for net, dx in (("TOPP", 2.9), ("VSSA_L1", 3.7), ("INTP", 4.5), ("VSSA", 5.5),
                                             ("INTN", 6.5), ("VSSA_L2", 7.3), ("TOPN", 8.1))}
TAIL_W, TAIL_L = 1.0, 1.0                  # XMT1, XMT2A, XMT2B: 1 um2 for current matching (g)
TAIL_PITCH = TAIL_L + 0.38                 # VSSA strip to source strip
X_QUAD = SHEET_X + 9.72 + TAIL_PITCH       # room for the tails and their two spines


# pair units: three alike (main on TOP, copies A and B on INT), each two rows
# about its own axis, one diffusion a row, fingers 1u/0.5u, drains fp/fn
def pair_row(gp, gn, src):                 # P side row: XM*P outer, XM*N inner
    return N(1, 0.5, [gp, gn, gn, gp], ["fp", src, "fn", src, "fp"])


MAIN = pair_row("TOPP", "TOPN", "sm")      # XM1P, XM1N (half of each)
X_PAIR_END = X_QUAD + MAIN.width
# each tail left of its unit on the unit's axis: VSSA strip, gate, source strip
X_TAIL = X_QUAD - 0.8 - TAIL_PITCH         # tail's VSSA strip; its source strip 0.8 left of the rows
SPINE_X["VSSA_T"], SPINE_X["ck_T"] = X_TAIL, X_TAIL + TAIL_PITCH / 2
# VSSA_T lies 0.82 right of TOPN (0.37 fF); its mirror left of TOPP matches it
SPINE_X["VSSA_L0"] = SPINE_X["TOPP"] - (SPINE_X["VSSA_T"] - SPINE_X["TOPN"])
# fp and fn between two VSSA spines, 1 um from each: equal coupling to the
# rest, whatever moves in evaluation (sm, sra, srb)
for net, dx in (("VSSA_M1", 1.0), ("fp", 2.0), ("fn", 2.6), ("VSSA_M2", 3.6), ("VCM", 4.4)):
    SPINE_X[net] = X_PAIR_END + dx
X_LATCH = SPINE_X["VCM"] + 0.7

# latch block beside the pairs: (NMOS row near the axis, PMOS row outside), P side;
# XMTL's 2u split into two 1u halves, one a side
LATCH = [
    (N(1, 0.26, ["fp", "fp"], ["VSSA", "lp", "VSSA"]), P(0.5, 0.13, ["ck"], ["fp", "VDDA"])),  # XMRP, XMPP
    (N(1, 0.26, ["ln"], ["lp", "VSSA"]), P(2, 0.26, ["ln"], ["lp", "sl"])),                   # XML3, XML1
    (None, P(1, 0.13, ["ckb"], ["sl", "VDDA"])),                                               # half of XMTL
    (N(0.5, 0.13, ["lp"], ["bp", "VSSA"]), P(0.5, 0.13, ["lp"], ["bp", "VDDA"])),             # XMB1P*
    (N(0.5, 0.13, ["bp"], ["OUTP", "VSSA"]), P(1, 0.13, ["bp"], ["OUTP", "VDDA"])),           # XMB2P*
]
# outer rows: shaper switches and inverters, clock inverters; the CLEAR short
# (INT on both strips) beside inverters whose nets stand still while the
# comparator decides, not beside a clock inverter
OUTER_P = [
    (N(3, 0.13, ["sh"], ["TOPP", "INTP"]), P(3, 0.13, ["shb"], ["TOPP", "INTP"])),      # SHARE gate, 3u + 3u
    (N(1, 0.13, ["cl"], ["INTP", "VCM"]), P(1, 0.13, ["clb"], ["INTP", "VCM"])),        # CLEAR to VCM, 1u + 1u
    (N(1, 0.13, ["cl"], ["INTP", "INTN"]), P(1, 0.13, ["clb"], ["INTP", "INTN"])),      # CLEAR short: half of 2u + 2u
    (N(0.5, 0.13, ["SHARE"], ["VSSA", "shb"]), P(1, 0.13, ["SHARE"], ["VDDA", "shb"])), # XI1
    (N(1, 0.13, ["shb"], ["sh", "VSSA"]), P(2, 0.13, ["shb"], ["sh", "VDDA"])),         # XI2
    (N(0.5, 0.13, ["CLKC"], ["ckb", "VSSA"]), P(1, 0.13, ["CLKC"], ["ckb", "VDDA"])),   # XMC1
]
OUTER_N = [
    (N(3, 0.13, ["sh"], ["TOPN", "INTN"]), P(3, 0.13, ["shb"], ["TOPN", "INTN"])),
    (N(1, 0.13, ["cl"], ["INTN", "VCM"]), P(1, 0.13, ["clb"], ["INTN", "VCM"])),
    (N(1, 0.13, ["cl"], ["INTN", "INTP"]), P(1, 0.13, ["clb"], ["INTN", "INTP"])),
    (N(0.5, 0.13, ["CLEAR"], ["VSSA", "clb"]), P(1, 0.13, ["CLEAR"], ["VDDA", "clb"])), # XI3
    (N(0.5, 0.13, ["clb"], ["cl", "VSSA"]), P(1, 0.13, ["clb"], ["cl", "VDDA"])),       # XI4
    (N(1, 0.13, ["ckb"], ["ck", "VSSA"]), P(1, 0.13, ["ckb", "ckb"], ["VDDA", "ck", "VDDA"])),  # XMC2
]
# tracks of the outer channels, from the axis outwards: b (NMOS sources and
# drains), c (gates), d (PMOS sources and drains). Nets left of the columns'
# middle (TOP, INT) share tracks with nets right of it; where TOP and INT run,
# a free track stands between any two of them
OUTER_TRACKS = {
    "P": {"b": ["TOPP", "ckb", "INTP", "sh", ("INTN", "shb"), "VCM"],
          "c": ["sh", "cl", "", ("CLKC", "SHARE"), "shb", "clb"],
          "d": [("INTN", "shb"), "sh", ("INTP", "ckb"), "VCM", "TOPP"]},
    "N": {"b": ["TOPN", "ck", "INTN", "cl", ("INTP", "clb"), "VCM"],
          "c": ["sh", "cl", "CLEAR", "ckb", "clb", "shb"],
          "d": [("INTP", "clb"), "cl", ("INTN", "ck"), "VCM", "TOPN"]},
}


def columns(x, cols_a, cols_b, gaps=None):
    at = []
    for k, (col_a, col_b) in enumerate(zip(cols_a, cols_b)):
        at.append(x)
        x += max(d.width if d else 0 for d in col_a + col_b) + (gaps or {}).get(k, 1.0)
    return at, x


LATCH_X, X_LATCH_END = columns(X_LATCH, LATCH, LATCH, {1: 2.0})
OUTER_X, X_OUTER_END = columns(X_QUAD, OUTER_P, OUTER_N)
# latch nets' spines in the gaps of the latch block (sl between lp and ln), the
# rest on the right (the outputs either side of a VSSA spine)
SPINE_X["lp"], SPINE_X["sl"], SPINE_X["ln"] = (LATCH_X[2] - 1.6, LATCH_X[2] - 1.0, LATCH_X[2] - 0.4)
SPINE_X["bp"], SPINE_X["bn"] = LATCH_X[4] - 0.8, LATCH_X[4] - 0.2
X_RSPINE = max(X_LATCH_END, X_OUTER_END) + 0.3
for k, net in enumerate(["OUTP", "VSSA_R", "OUTN"]):
    SPINE_X[net] = X_RSPINE + 0.6 * k
for k, net in enumerate(["VDDA", "ck", "ckb", "sh", "shb", "cl", "clb"]):   # 1.2 um clear of OUTN
    SPINE_X[net] = X_RSPINE + 2.4 + 0.6 * k

track_y = {}                                # (channel, net) -> y
rails = []                                  # (kind, y, x1, x2, spines)
nwells = []                                 # (x1, y1, x2, y2)


def mirror(dev, sw):
    return dev and Dev(dev.kind, dev.wf, dev.l, [sw(g) for g in dev.gates], [sw(n) for n in dev.strips])


tails = []                                  # (unit's axis y, gate head y)


def tail(src, ch, y_axis, up):
    """A pair unit's tail (XMT1, XMT2A, XMT2B) on the unit's axis, left of its rows:
    VSSA strip down to the VSSA_T spine, gate up to ck_T, source strip on the
    unit's source track (channel ch) at the axis."""
    ya = y_axis - TAIL_W / 2
    place(N(TAIL_W, TAIL_L, ["ck"], ["VSSA", src]), X_TAIL - 0.15, ya, up, None, None, route=False)
    pins.append((ch, src, X_TAIL + TAIL_PITCH, y_axis - 0.2))
    tails.append((y_axis, (ya + TAIL_W + 0.33) if up else (ya - 0.33)))


# INT's gate tracks 1 um apart (TOP's 0.44): four channels at 0.44 had put
# 16.8 fF between INTP and INTN (10.8 before), which counts twice against
# C_int and lowered a by 0.004
PITCH_INT = 1.0
D_UNIT = 11.2       # copy A and B axes: near INT tracks 0.34 clear of the latch ck track (5.73)


def half(s):
    side = "P" if s > 0 else "N"
    sw = (lambda net: net) if s > 0 else (lambda net: SWAP.get(net, net))

    def y(d):
        return s * d

    def bottom(d_near, wf):                 # active bottom, given the active's edge nearer the axis
        return d_near if s > 0 else -(d_near + wf)

    def tracks(ch, d, nets, pitch=PITCH_T, named=sw):
        for k, entry in enumerate(nets):           # an entry: a net, or nets that share the track side by side
            for net in entry if isinstance(entry, tuple) else [entry] * bool(entry):
                track_y[(ch + side, named(net))] = y(d + k * pitch)
        return d + (len(nets) - 1) * pitch

    # main unit about y = 0, its P row here: source on the axis, fn and fp
    # beyond it, the row, its gates' channel; the tail at the axis (P half)
    track_y[("x" + side, "sm")] = 0.0                  # both halves' sources meet on the axis
    d = tracks("x", 0.44, ["fn", "fp"]) + 0.5
    place(mirror(MAIN, sw), X_QUAD, bottom(d, 1), s > 0, "g" + side, "x" + side, True)
    tracks("g", d + 1.55, ["TOPP", "TOPN"])
    if s > 0:
        tail("sm", "xP", 0.0, True)
    # residue copy (A here, B on the N side): the main unit moved to the axis
    # y = s D_UNIT, gates on INT; its far row as the main's P row, its near row
    # as the main's N row, and its tail likewise on its axis
    u, src = D_UNIT, ("sra" if s > 0 else "srb")
    far = pair_row("INTP", "INTN", src)
    near = mirror(far, lambda net: SWAP.get(net, net))
    for ch in ("af", "an"):
        track_y[(ch + side, src)] = y(u)
    tracks("af", u + 0.44, ["fn", "fp"])
    place(mirror(far, sw), X_QUAD, bottom(u + 1.38, 1), s > 0, "hf" + side, "af" + side, True)
    tracks("hf", u + 3.93, ["INTP", "INTN"], PITCH_INT)
    for net, dd in (("fp", 0.44), ("fn", 0.88)):
        track_y[("an" + side, sw(net))] = y(u - dd)
    place(mirror(near, sw), X_QUAD, bottom(u - 2.38, 1), s < 0, "hn" + side, "an" + side, True)
    for net, dd in (("INTN", 3.93), ("INTP", 3.93 + PITCH_INT)):
        track_y[("hn" + side, sw(net))] = y(u - dd)
    tail(src, "af" + side, y(u), s > 0)
    d_pairs = u + 3.93 + PITCH_INT

    # latch block: NMOS sources on the rail at the axis, PMOS outside
    track_y[("lx" + side, "VSSA")] = 0.0
    d = tracks("lx", 0.8, ["lp", "bp", "OUTP"]) + 0.5
    top_n = d + 1.0
    place_row([mirror(c[0], sw) for c in LATCH], LATCH_X, lambda dev: bottom(top_n - dev.wf, dev.wf),
              s > 0, "lg" + side, "lx" + side)
    d = tracks("lg", top_n + 0.55, ["fp", "ln", "lp", "bp", "ck", "ckb"], 0.5) + 0.55
    place_row([mirror(c[1], sw) for c in LATCH], LATCH_X, lambda dev: bottom(d, dev.wf), s < 0, "lg" + side, "lo" + side)
    well = d - 0.31
    d = tracks("lo", d + 2.0 + 0.5, ["fp", "lp", "sl", "bp", "OUTP"]) + 0.6
    track_y[("lo" + side, "VDDA")] = y(d)
    rails.append(("ntap", y(d), X_LATCH - 0.4, SPINE_X["VDDA"] + 0.3, ["VDDA"]))
    nwells.append((X_LATCH - 0.8, y(well), SPINE_X["VDDA"] + 0.7, y(d + 0.5)))

    # outer rows, beyond the latch block and the pair units
    d = max(d + 0.5 + 0.9, d_pairs + 1.0)
    track_y[("b" + side, "VSSA")] = y(d)
    rails.append(("ptap", y(d), SPINE_X["VSSA_L0"] - 0.3, SPINE_X["VSSA_R"] + 0.3,
                  ["VSSA_L0", "VSSA_L1", "VSSA", "VSSA_L2", "VSSA_T", "VSSA_M1", "VSSA_M2", "VSSA_R"]))
    d = tracks("b", d + 0.6, OUTER_TRACKS[side]["b"], named=str) + 0.5
    cols = OUTER_P if s > 0 else OUTER_N      # both rows aligned on their source/drain side: short INT stubs
    place_row([c[0] for c in cols], OUTER_X, lambda dev: bottom(d, dev.wf), s > 0, "c" + side, "b" + side)
    d = tracks("c", d + 3.0 + 0.55, OUTER_TRACKS[side]["c"], 0.5, str) + 0.55
    top_p = d + 3.0
    place_row([c[1] for c in cols], OUTER_X, lambda dev: bottom(top_p - dev.wf, dev.wf), s < 0, "c" + side, "d" + side)
    well = d - 0.31
    d = tracks("d", top_p + 0.5, OUTER_TRACKS[side]["d"], named=str) + 0.6
    track_y[("d" + side, "VDDA")] = y(d)
    rails.append(("ntap", y(d), X_QUAD - 0.4, SPINE_X["VDDA"] + 0.3, ["VDDA"]))
    nwells.append((X_QUAD - 0.8, y(well), SPINE_X["VDDA"] + 0.7, y(d + 0.5)))
    return d + 0.5


D_TOP = half(1)
D_BOT = half(-1)
rails.append(("ptap", 0.0, X_LATCH - 0.4, SPINE_X["VSSA_R"] + 0.3, ["VSSA_R"]))


# ---- wiring: Metal1 stubs to Metal2 tracks, Metal3 spines between channels ----
groups = {}
for ch, net, px, py in pins:
    groups.setdefault((ch, net), []).append((px, py))
channels_of = {}
for ch, net in groups:
    channels_of.setdefault(net, set()).add(ch)
spine_y = {}
SOURCES = ("sm", "sra", "srb")              # one track each (its halves overlap), no spine
for (ch, net), where in sorted(groups.items()):
    ty = track_y[(ch, net)]
    on_rail = net in ("VSSA", "VDDA")
    for px, py in where:
        rect("m1", px - 0.08, py, px + 0.08, ty, net)
        if not on_rail:
            via12(px, ty, net)
    if on_rail:
        continue
    xs = [px for px, _ in where]
    if (ch, net) in (("lgP", "ck"), ("lgN", "ck")):     # the latch's clock tracks reach the tails' spine,
        xs.append(SPINE_X["ck_T"])                    # mirrored: their pulls on TOP and INT cancel
        via23(SPINE_X["ck_T"], ty, net)
        spine_y.setdefault("ck_T", []).append(ty)
    if len(channels_of[net]) > 1 and net not in SOURCES:
        assert net in SPINE_X, net
        xs.append(SPINE_X[net])
        if net in SWAP:                     # a P/N pair: both tracks reach both spines, equal lengths
            xs.append(SPINE_X[SWAP[net]])
        via23(SPINE_X[net], ty, net)
        spine_y.setdefault(net, []).append(ty)
    x1, x2 = min(xs) - 0.145, max(xs) + 0.145
    if x2 - x1 < 0.8:                       # Metal2 minimum area
        x1, x2 = (x1 + x2) / 2 - 0.4, (x1 + x2) / 2 + 0.4
    rect("m2", x1, ty - 0.1, x2, ty + 0.1, net)

# tails: gate up to the ck_T spine, VSSA strip to the VSSA_T spine
for ya, gy in tails:
    gx, vx, o = SPINE_X["ck_T"], SPINE_X["VSSA_T"], (1 if gy > ya else -1)
    via12(gx, gy, "ck")
    via23(gx, gy, "ck")
    rect("m1", gx - 0.105, gy - o * 0.13, gx + 0.105, gy + o * 0.32, "ck")      # pads of minimum area,
    rect("m2", gx - 0.145, gy - o * 0.1, gx + 0.145, gy + o * 0.45, "ck")       # away from the tail
    spine_y["ck_T"].append(gy)
    if ya == 0.0:                           # the main tail's head is on the P side: a dummy
        via12(gx, -gy, "ck")                # ck pad mirrored below, so that ck sees fp and fn alike
        via23(gx, -gy, "ck")
        rect("m1", gx - 0.105, -gy + o * 0.13, gx + 0.105, -gy - o * 0.32, "ck")
        rect("m2", gx - 0.145, -gy + o * 0.1, gx + 0.145, -gy - o * 0.45, "ck")
        spine_y["ck_T"].append(-gy)
    via12(vx, ya, "VSSA")
    via23(vx, ya, "VSSA")
    rect("m2", vx - 0.5, ya - 0.12, vx + 0.145, ya + 0.12, "VSSA")
    spine_y.setdefault("VSSA_T", []).append(ya)

# rails: substrate ties (VSSA) and n-well ties (VDDA), each to its spines
for kind, ry, x1, x2, spines in rails:
    net = "VSSA" if kind == "ptap" else "VDDA"
    sheet.tap_rail(x1, x2, ry, net, psd=kind == "ptap", metal2=True)   # Metal2: a shield between the channels either side
    for key in spines:
        sx = SPINE_X[key]
        via12(sx, ry, net)
        via23(sx, ry, net)
        rect("m2", sx - 0.24, ry - 0.24, sx + 0.24, ry + 0.24, net)
        spine_y.setdefault(key, []).append(ry)
for x1, y1, x2, y2 in nwells:
    rect("nwell", x1, y1, x2, y2)

# C_int to the spines: TopMetal2 buses, stacked down to Metal3
for net, s in (("INTP", 1), ("INTN", -1)):
    _, by = unit_centre(0, NY - 1 if s > 0 else 0)
    x0, _ = unit_centre(1, 0)
    sx = SPINE_X[net]
    rect("tm2", x0 - 1.0, by - 1.0, sx + 1.0, by + 1.0, net)
    rect("tv2", sx - 0.45, by - 0.45, sx + 0.45, by + 0.45)
    rect("tm1", sx - 0.95, by - 0.95, sx + 0.95, by + 0.95, net)
    rect("tv1", sx - 0.21, by - 0.21, sx + 0.21, by + 0.21)
    rect("m5", sx - 0.31, by - 0.31, sx + 0.31, by + 0.31, net)
    stack(sx, by, net, "m3", "m5")
    spine_y.setdefault(net, []).append(by)
# the lower-plate sheet to the VSSA spine on Metal5 straps
for sy in (-8.0, 0.0, 8.0):
    rect("m5", SHEET_X - 0.5, sy - 0.5, SPINE_X["VSSA"] + 0.4, sy + 0.5, "VSSA")
    stack(SPINE_X["VSSA"], sy, "VSSA", "m3", "m5")
    spine_y["VSSA"].append(sy)

# the shields beside INT run as far as the INT spines
for key in ("VSSA_L1", "VSSA_L2"):
    spine_y[key] += spine_y["INTP"] + spine_y["INTN"]
for net, ys in spine_y.items():
    sx = SPINE_X[net]
    rect("m3", sx - 0.1, min(ys) - 0.145, sx + 0.1, max(ys) + 0.145, net.split("_")[0])

# ---- ports ---------------------------------------------------------------------
for net in ("TOPP", "TOPN", "INTP", "INTN", "VCM", "OUTP", "OUTN", "VDDA", "VSSA"):
    label("m3", SPINE_X[net], min(spine_y[net]), net)
for net in ("CLKC", "SHARE", "CLEAR"):
    (ch,) = channels_of[net]
    px = max(p for p, _ in groups[(ch, net)])
    label("m2", px, track_y[(ch, net)], net)


if __name__ == "__main__":
    sheet.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/lumas_core.gds")
