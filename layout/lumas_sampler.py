# ============================================================================
# lumas_sampler.py: drawn sampler, top-plate switches and VCM
# ============================================================================
# Run: $PYTHON_EXE layout/lumas_sampler.py OUT.gds  (exit 1, no GDS, if two nets come too close)
# Schematic: cells/lumas_sampler.spice.
#
# Floorplan, um; y = 0 is the P/N mirror axis, P above; x = 0 is the array
# edge, where lumas_cdac's bottom-plate and top-plate wires arrive:
#   switch columns at the edge: the TGs' NMOS (x 1.5 to 3.9), PMOS (n-well,
#     4.9 to 7.3), fingers along y, one slot a group: top-plate TGs at the
#     axis, then groups 4, 3, 2, 1, 0, dummy 5 outwards; BP strips out on
#     Metal2 to the ports at x = 0, VIN strips in to the VIN spine (x 9.4)
#   logic rows right of them across the axis, the four 10 fF delay loads
#     below; its gate drives cross the axis band to the columns on Metal4
#   divider row (a dummy segment each end) under the 1 pF VCM MIM
#   VSSA straps along the top and bottom edges (Metal1)
# Ports: BP and TOP at the array edge (Metal2); VINP, VDDA, VREF, TOPSW,
# TRACK at the top edge, VINN and VCM at the bottom edge, VSSA on the straps.
# Matching: P and N mirror about the axis (extracted, every BP, TOP and VIN
# pair within 0.01 fF); each group's slot is its TG, scaled with its plate's
# drawn capacitance (cells/lumas_sampler.spice).
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Sheet, pya  # noqa: E402

S = Sheet("lumas_sampler")
rect, label, via, stack, pcell = S.rect, S.label, S.via, S.stack, S.pcell


def raw(layer, x1, y1, x2, y2):
    """A box on a layer that draw.py does not name (the resistors' marking layers)."""
    S.top.shapes(S.ly.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))


def via12h(x, y, net):                    # on a horizontal Metal1 strip: endcaps along x
    via("v1", "m1", "m2", x, y, net, enc=(0.01, 0.05), enc_hi=(0.005, 0.05))


def via12v(x, y, net):                    # on a vertical Metal1 stub: endcap along y
    via("v1", "m1", "m2", x, y, net, enc=(0.05, 0.01))


def via23(x, y, net):                     # Metal2 track to a Metal3 spine
    via("v2", "m2", "m3", x, y, net, enc=(0.005, 0.05), enc_hi=(0.05, 0.005))


# ---- switch columns ------------------------------------------------------------
XN = 1.5                # NMOS actives' left edge (tr's gate heads to its left)
XPE = 7.3               # PMOS actives' right edge (trb's gate heads to its right)
XV = 9.4                # VIN spines (Metal3); VCM's spine between them, on the axis
PITCH_F = 0.51          # finger pitch at L = 0.13 um
YS = 19.6               # VSSA straps at +-YS (room for the widened small groups)


def tg(kind, ng, wf, x0, yb, heads_left):
    """One TG half, rotated: active x0..x0+wf, fingers along y from yb, gate
    heads on the left or right end; gives the strips' y and the gate line's x."""
    pcell(kind, x0 + wf, yb, rot=1, w="%gu" % (wf * ng), l="0.13u", ng=ng)
    edge, s = (x0, -1) if heads_left else (x0 + wf, 1)
    for k in range(ng):
        gy = yb + 0.15 + (k + 0.5) * PITCH_F
        rect("poly", edge, gy - 0.065, edge + s * 0.20, gy + 0.065)
        rect("poly", edge + s * 0.18, gy - 0.15, edge + s * 0.48, gy + 0.15)
        rect("cont", edge + s * 0.25, gy - 0.08, edge + s * 0.41, gy + 0.08)
    line_x = edge + s * 0.33               # the gate line's centre
    return [yb + 0.15 + k * PITCH_F for k in range(ng + 1)], line_x


# slots from the axis out: (name, ng, wf, strips from the axis outwards)
# TOP between VCM strips, the least junction on the top plate; BP likewise
# between VIN strips, less load on the reference drivers
# (widths as cells/lumas_sampler.spice: each group's plate with its drawn
# wiring; fingers of at most 2.4 um, the columns' room)
SLOTS = [("TOP", 2, 2.0, ["VCM", "TOP", "VCM"]),     # 4u + 4u
         ("4", 4, 2.4, ["VIN", "BP", "VIN", "BP", "VIN"]),
         ("3", 4, 1.35, ["VIN", "BP", "VIN", "BP", "VIN"]),
         ("2", 2, 1.4, ["VIN", "BP", "VIN"]),
         ("1", 1, 1.6, ["VIN", "BP"]),
         ("0", 1, 0.9, ["VIN", "BP"]),
         ("5", 1, 1.1, ["VIN", "BP"])]
D_SLOT = {"TOP": 2.2, "4": 4.72}           # TOP TGs clear of the axis band's feeds; 1.2 to group 4
GAP = 0.9                                  # slot to slot: 1.2 um between the nearest lines
ports = {}                                 # port -> (x, y) of its label
spans = {}                                 # net -> [y] on a spine
gate_span = {"tr": [], "trb": [], "ts": [], "tsb": []}

d = 0.0
for name, ng, wf, nets in SLOTS:
    d = D_SLOT.get(name, d + GAP)
    h = 0.30 + ng * PITCH_F
    for s, side in ((1, "P"), (-1, "N")):
        yb = d if s > 0 else -(d + h)
        order = nets if s > 0 else nets[::-1]        # N mirrors P about the axis
        top = name == "TOP"
        ys, lx_n = tg("nmos", ng, wf, XN, yb, heads_left=not top)      # ts, tsb heads inwards: tr's
        _, lx_p = tg("pmos", ng, wf, XPE - wf, yb, heads_left=top)      # and trb's lines pass outside
        gate_span["ts" if top else "tr"] += [yb + 0.1, yb + h - 0.1]
        gate_span["tsb" if top else "trb"] += [yb + 0.1, yb + h - 0.1]
        if top:
            gate_span.setdefault("ts_x", lx_n)
            gate_span.setdefault("tsb_x", lx_p)
        xn, xp = XN + wf / 2, XPE - wf / 2          # one via a strip, mid-strip, on each half
        side_net = ("TOP" + side) if top else ("BP_%s%s" % (side, name))
        inner = "VCM" if top else "VIN" + side
        edge_ys = []
        for net, y in zip(order, ys):
            n = side_net if net in ("TOP", "BP") else inner
            via12h(xn, y, n)
            via12h(xp, y, n)
            if n == side_net:                      # out to the array edge
                rect("m2", 0.0, y - 0.1, xp + 0.145, y + 0.1, n)
                edge_ys.append(y)
            else:                                  # in to the spine
                rect("m2", xn - 0.145, y - 0.1, XV + 0.145, y + 0.1, n)
                via23(XV, y, n)
                spans.setdefault(n, []).append(y)
        if len(edge_ys) > 1:                       # the group's strips joined at its port
            rect("m2", 0.0, min(edge_ys) - 0.1, 0.3, max(edge_ys) + 0.1, side_net)
        ports[side_net] = (0.15, (min(edge_ys) + max(edge_ys)) / 2)      # on the bar for group 4
    d += h

# gate lines (Metal1): tr and trb the columns' length, ts and tsb across the axis
X_TR, X_TRB = XN - 0.33, XPE + 0.33
X_TS, X_TSB = gate_span["ts_x"], gate_span["tsb_x"]
for net, x in (("tr", X_TR), ("trb", X_TRB), ("ts", X_TS), ("tsb", X_TSB)):
    ys = gate_span[net]
    rect("m1", x - 0.1, min(ys), x + 0.1, max(ys), net)

# spines: VIN a side, VCM across the axis between the top-plate TGs
# VINP out at the top edge, VINN at the bottom edge
YE = YS + 0.25                             # the cell's top and bottom edges
spans["VINP"].append(YE - 0.145)
spans["VINN"].append(-YE + 0.145)
for net in ("VINP", "VINN", "VCM"):
    ys = spans[net]
    rect("m3", XV - 0.1, min(ys) - 0.145, XV + 0.1, max(ys) + 0.145, net)
ports["VINP"] = (XV, YS)
ports["VINN"] = (XV, -YS)

# taps: a substrate column left of the NMOS, an n-well column right of the PMOS
Y_COL = d + 0.4                            # the columns' reach from the axis


def tap_column(kind, x1, x2, y1, y2, net):
    rect("activ", x1, y1, x2, y2)
    if kind == "ptap":
        rect("psd", x1 - 0.12, y1 - 0.12, x2 + 0.12, y2 + 0.12)
    cy = y1 + 0.1
    while cy + 0.26 <= y2:
        rect("cont", (x1 + x2) / 2 - 0.08, cy, (x1 + x2) / 2 + 0.08, cy + 0.16)
        cy += 0.36
    rect("m1", x1, y1, x2, y2, net)


tap_column("ptap", 0.3, 0.6, -Y_COL, Y_COL, "VSSA")
rect("m1", 0.3, -YS, 0.6, YS, "VSSA")                      # up and down to the straps
tap_column("ntap", 8.3, 8.6, -Y_COL, Y_COL, "VDDA")
rect("nwell", 4.4, -Y_COL - 0.4, 9.0, Y_COL + 0.4)         # 0.5 from the NMOS actives
rect("m3", XV + 0.9, -YE, XV + 1.1, YE, "VSSA")              # a VSSA shield beside the VIN and VCM
for sy in (1, -1):                                          # spines, to the straps
    stack(XV + 1.0, sy * YS, "VSSA", "m1", "m3")
via12v(8.45, Y_COL - 0.2, "VDDA")                          # VDDA out at the top edge
rect("m2", 8.35, Y_COL - 0.2, 8.55, YE, "VDDA")
ports["VDDA"] = (8.45, YS)

# ---- logic: TOPSW and TRACK chains ---------------------------------------------------
# A device is one PCell diffusion (fingers along x, gate heads up for the
# NMOS row, down for the PMOS row); gates and strips named left to right.
class Dev:
    def __init__(self, kind, wf, l, gates, strips):
        self.kind, self.wf, self.l, self.gates, self.strips = kind, wf, l, gates, strips
        self.pitch = l + (0.44 if wf < 0.3 else 0.38)      # under 0.3 um the PCell draws a dogbone
        self.h = max(wf, 0.3)

    @property
    def width(self):
        return 0.30 + len(self.gates) * self.pitch


def N(wf, gates, strips):
    return Dev("nmos", wf, 0.13, gates, strips)


def P(wf, gates, strips):
    return Dev("pmos", wf, 0.2, gates, strips)      # logic PMOS at L = 0.2 um (leakage)


# columns in chain order: (NMOS, PMOS)
COLS = [
    (N(0.15, ["TOPSW"], ["ts0", "VSSA"]), P(0.45, ["TOPSW"], ["ts0", "VDDA"])),
    (N(0.5, ["ts0"], ["ts", "VSSA"]), P(1.2, ["ts0"], ["ts", "VDDA"])),
    (N(0.5, ["ts"], ["tsb", "VSSA"]), P(1.2, ["ts"], ["tsb", "VDDA"])),
    (N(0.15, ["TRACK"], ["tr0", "VSSA"]), P(0.45, ["TRACK"], ["tr0", "VDDA"])),
    (N(0.15, ["tr0"], ["tr1", "VSSA"]), P(0.45, ["tr0"], ["tr1", "VDDA"])),
    (N(0.15, ["tr1"], ["tr2", "VSSA"]), P(0.45, ["tr1"], ["tr2", "VDDA"])),
    (N(0.15, ["tr2"], ["tr6", "VSSA"]), P(0.45, ["tr2"], ["tr6", "VDDA"])),
    (N(0.15, ["tr6"], ["tr2d", "VSSA"]), P(0.45, ["tr6"], ["tr2d", "VDDA"])),
    # NOR: NMOS in parallel about a shared VSSA strip, PMOS in series (tr3x between)
    # (the NMOS gates in the PMOS's order: each gate's stubs meet on one track)
    (N(0.3, ["tr2d", "tr2"], ["tr3", "VSSA", "tr3"]), P(1.8, ["tr2d", "tr2"], ["VDDA", "tr3x", "tr3"])),
    (N(1.0, ["tr3"], ["trb", "VSSA"]), P(2.4, ["tr3"], ["trb", "VDDA"])),
    (N(1.0, ["trb"], ["tr", "VSSA"]), P(2.4, ["trb"], ["tr", "VDDA"])),
]
OUT = ["ts0", "ts", "tsb", "tr0", "tr1", "tr2", "tr6", "tr2d", "tr3", "trb", "tr"]
XL = 11.0
COL_GAP = 1.3
col_x, x = [], XL
for n, p in COLS:
    col_x.append(x)
    x += max(n.width, p.width) + COL_GAP
X_LOGIC_END = x - COL_GAP
# spines right of each driver; the four loaded nets' spines over their MIMs
spine_x = {net: col_x[k] + max(COLS[k][0].width, COLS[k][1].width) + COL_GAP / 2 for k, net in enumerate(OUT)}
MIM_PITCH = 4.16                           # TopMetal1 plates 2.52 wide, 1.64 apart
LOADED = ["tr1", "tr2", "tr6", "tr2d"]
for k, net in enumerate(LOADED):
    spine_x[net] = spine_x["tr1"] + k * MIM_PITCH
# TOPSW and TRACK up to the top edge on Metal3: TOPSW from its gates, a
# VSSA shield between it and VINP (unshielded, 0.29 fF put 1.4 mV on BP_P at
# the sampling instant, extracted); TRACK between tr0's and tr1's spines,
# off tsb's (0.24 fF beside it, a kick on both top plates). Their tracks
# stay short: TOPSW's run 11 um along the gate channel had put 0.2 fF on ts.
spine_x["TOPSW"] = col_x[0] + 0.15 + COLS[0][0].pitch / 2
spine_x["TRACK"] = (spine_x["tr0"] + spine_x["tr1"]) / 2
xs_sorted = sorted(spine_x.values())
assert min(b - a for a, b in zip(xs_sorted, xs_sorted[1:])) >= 0.6, spine_x

pins = {}                                  # (channel, net) -> [(x, y)]


def p_shift(n, p):
    """The PMOS's offset in its column: its first gate over the NMOS's."""
    return (0.15 + n.pitch / 2) - (0.15 + p.pitch / 2) if len(n.gates) == 1 else 0.0


def dev_pins(dev, x0, ya, gate_up, gate_ch, sd_ch):
    """(channel, net, x, y) of each gate head and strip end; x does not depend on ya."""
    edge, s = (ya + dev.h, 1) if gate_up else (ya, -1)
    out = [(gate_ch, net, x0 + 0.15 + (k + 0.5) * dev.pitch, edge + s * 0.33) for k, net in enumerate(dev.gates)]
    out += [(sd_ch, net, x0 + 0.15 + k * dev.pitch, (ya + 0.1) if gate_up else (ya + dev.h - 0.1))
            for k, net in enumerate(dev.strips) if net != "tr3x"]      # the series node stays in the diffusion
    return out


def place(dev, x0, ya, gate_up, gate_ch, sd_ch):
    """dev with its active's lower left at (x0, ya); gate heads up or down."""
    ng, l, wf = len(dev.gates), dev.l, dev.wf
    pcell(dev.kind, x0, ya, w="%gu" % (wf * ng), l="%gu" % l, ng=ng)
    edge, s = (ya + dev.h, 1) if gate_up else (ya, -1)
    hw = max(l, 0.30) / 2
    for k, net in enumerate(dev.gates):
        gx = x0 + 0.15 + (k + 0.5) * dev.pitch
        rect("poly", gx - hw, edge + s * 0.18, gx + hw, edge + s * 0.48)
        rect("poly", gx - l / 2, edge, gx + l / 2, edge + s * 0.20)
        rect("cont", gx - 0.08, edge + s * 0.25, gx + 0.08, edge + s * 0.41)
        rect("m1", gx - 0.08, edge + s * 0.20, gx + 0.08, edge + s * 0.46, net)
    for ch, net, px, py in dev_pins(dev, x0, ya, gate_up, gate_ch, sd_ch):
        pins.setdefault((ch, net), []).append((px, py))


# rows, y up: VSSA rail, channel b (NMOS drains), NMOS row (gates up),
# channel c (gates), PMOS row (gates down), channel d (PMOS drains), VDDA rail
Y_VSS = -4.4
PITCH_T = 0.44


def tracks(ch):
    """One channel's tracks by x extent (pins and spine): nets that overlap
    take different tracks, in order of their left ends."""
    ext = {}
    for k, (n, p) in enumerate(COLS):
        for dev, up, dx in ((n, True, 0.0), (p, False, p_shift(n, p))):
            for c, net, px, _ in dev_pins(dev, col_x[k] + dx, 0.0, up, "c", "b" if up else "d"):
                if c == ch and net not in ("VSSA", "VDDA"):
                    ext.setdefault(net, [spine_x[net]] if net in spine_x else []).append(px)
    ends, at = [], {}
    for net in sorted(ext, key=lambda n: min(ext[n])):
        lo, hi = min(ext[net]), max(ext[net])
        k = next((i for i, e in enumerate(ends) if e + 1.2 < lo), len(ends))
        if k == len(ends):
            ends.append(hi)
        ends[k] = hi
        at[net] = k
    return at, len(ends)


T = {ch: tracks(ch) for ch in ("b", "c", "d")}
track_y = {}
yb_first = Y_VSS + 0.6
for net, k in T["b"][0].items():
    track_y[("b", net)] = yb_first + k * PITCH_T
Y_NROW = yb_first + (T["b"][1] - 1) * PITCH_T + 0.5
yc_first = Y_NROW + 1.0 + 0.55
for net, k in T["c"][0].items():
    track_y[("c", net)] = yc_first + k * 0.5
Y_PBOT = yc_first + (T["c"][1] - 1) * 0.5 + 0.55     # the tallest PMOS's bottom
Y_PTOP = Y_PBOT + 2.4
yd_first = Y_PTOP + 0.5
for net, k in T["d"][0].items():
    track_y[("d", net)] = yd_first + k * PITCH_T
Y_VDD = yd_first + (T["d"][1] - 1) * PITCH_T + 0.6

for k, (n, p) in enumerate(COLS):
    place(n, col_x[k], Y_NROW, True, "c", "b")
    place(p, col_x[k] + p_shift(n, p), Y_PTOP - p.h, False, "c", "d")

# rails (Metal1 on a tap strip)
X_RAIL_END = X_LOGIC_END + 1.2
rect("nwell", XL - 0.8, Y_PBOT - 0.31, X_RAIL_END + 0.4, Y_VDD + 0.5)
for kind, ry, x1 in (("ptap", Y_VSS, XL - 0.4), ("ntap", Y_VDD, XL - 0.4)):
    net = "VSSA" if kind == "ptap" else "VDDA"
    S.tap_rail(x1, X_RAIL_END, ry, net, psd=kind == "ptap", metal2=False)
# VDDA rail left to the switch columns' n-well tap; VSSA down to the bottom strap
rect("m1", 8.3, Y_VDD - 0.2, XL, Y_VDD + 0.2, "VDDA")
rect("m1", X_RAIL_END - 0.4, -YS, X_RAIL_END, Y_VSS, "VSSA")

# stubs to tracks and rails, tracks to spines
spine_y = {}
for (ch, net), where in sorted(pins.items()):
    if net in ("VSSA", "VDDA"):
        ry = Y_VSS if net == "VSSA" else Y_VDD
        for px, py in where:
            rect("m1", px - 0.08, min(py, ry), px + 0.08, max(py, ry), net)
        continue
    ty = track_y[(ch, net)]
    xs = []
    for px, py in where:
        rect("m1", px - 0.08, min(py, ty), px + 0.08, max(py, ty), net)
        if all(abs(px - q) > 0.25 for q in xs):    # the NOR's N and P gates 0.035 and 0.105 apart: one via
            via12v(px, ty, net)
        xs.append(px)
    if net in spine_x:
        xs.append(spine_x[net])
        via23(spine_x[net], ty, net)
        spine_y.setdefault(net, []).append(ty)
    x1, x2 = min(xs) - 0.145, max(xs) + 0.145
    if x2 - x1 < 0.8:                        # Metal2 minimum area
        x1, x2 = (x1 + x2) / 2 - 0.4, (x1 + x2) / 2 + 0.4
    rect("m2", x1, ty - 0.1, x2, ty + 0.1, net)
    if net in ("TOPSW", "TRACK"):              # their spines up to the top edge
        spine_y[net].append(YE - 0.145)
        ports[net] = (spine_x[net], YS)

# the four delay loads: 10 fF MIMs in a row below the VSSA rail, each top
# plate (TopMetal1) out on a tab to a TopVia1 island over its net's spine
UNIT = 2.53
Y_ISL = Y_VSS - 0.9                         # islands between the MIMs and the rail
Y_MIM = Y_ISL - 1.22 - UNIT                 # MIM's top edge 1.22 under the island's centre
for net in LOADED:
    cx = spine_x[net]
    pcell("cmim", cx - UNIT / 2, Y_MIM, w="2.53u", l="2.53u")
    rect("tm1", cx - 0.95, Y_MIM + UNIT - 0.1, cx + 0.95, Y_ISL + 0.95, net)
    rect("tv1", cx - 0.21, Y_ISL - 0.21, cx + 0.21, Y_ISL + 0.21)
    rect("m5", cx - 0.31, Y_ISL - 0.31, cx + 0.31, Y_ISL + 0.31, net)
    stack(cx, Y_ISL, net, "m3", "m5")
    spine_y[net].append(Y_ISL)
# lower plates: one Metal5 sheet on VSSA, down to Metal1 at its ends and to the rail
X_SH1, X_SH2 = spine_x["tr1"] - UNIT / 2 - 1.6, spine_x["tr2d"] + UNIT / 2 + 1.6
rect("m5", X_SH1, Y_MIM - 0.6, X_SH2, Y_MIM + UNIT + 0.6, "VSSA")
for sx in (X_SH1 + 0.5, X_SH2 - 0.5):
    stack(sx, Y_MIM + UNIT / 2, "VSSA", "m1", "m5")
    rect("m1", sx - 0.24, Y_MIM + UNIT / 2, sx + 0.24, Y_VSS, "VSSA")

# feeds to the switch columns' gate lines: Metal4 across the axis band
FEED = {"tr": 1.4, "trb": 0.7, "ts": -0.7, "tsb": -1.4}
X_LINE = {"tr": X_TR, "trb": X_TRB, "ts": X_TS, "tsb": X_TSB}
for net, fy in FEED.items():
    stack(X_LINE[net], fy, net, "m1", "m4")
    stack(spine_x[net], fy, net, "m3", "m4")
    spine_y[net].append(fy)
    rect("m4", X_LINE[net] - 0.24, fy - 0.15, spine_x[net] + 0.24, fy + 0.15, net)
for net, ys in spine_y.items():
    rect("m3", spine_x[net] - 0.1, min(ys) - 0.145, spine_x[net] + 0.1, max(ys) + 0.145, net)

# ---- VCM divider: 18 rhigh segments and a dummy each end, one row -------------
# Equal segments, one orientation, 1 um apart, so the 13/18 ratio is set by
# matching; the dummies give the end segments the same neighbours. Series
# in a serpentine (R1 at the left from VREF): a 1%/100 um gradient along the
# row moves VCM by 1.8e-4 of VREF (0.16 mV), as VCM is a common mode.
R_PITCH = 1.0                               # 0.5 um between the segments' poly
X_DIV = X_RAIL_END + 2.0
R_L = 16.8
Y_RB = -R_L / 2
Y_PAD_B, Y_PAD_T = Y_RB - 0.28, Y_RB + R_L + 0.28   # the PCell's contact pads' centres
for k in range(20):
    pcell("rhigh", X_DIV + k * R_PITCH, Y_RB, w="0.5u", l="16.8u")
# the segments' implant, EXTBlock and salicide-block layers as one region
# over the row (0.1 um gaps between the segments' own would break the rules)
xr2 = X_DIV + 19 * R_PITCH
for lay, dx, y1, y2 in (((14, 0), 0.18, -0.61, R_L + 0.61), ((7, 0), 0.18, -0.61, R_L + 0.61),
                        ((111, 0), 0.2, -0.61, R_L + 0.61), ((28, 0), 0.2, 0.0, R_L)):
    raw(lay, X_DIV - dx, Y_RB + y1, xr2 + 0.5 + dx, Y_RB + y2)


def r_pad(k, top):
    return X_DIV + k * R_PITCH + 0.25, Y_PAD_T if top else Y_PAD_B


def jumper(k, top, net):                    # Metal1 from segment k's pad to k + 1's
    x1, y = r_pad(k, top)
    x2, _ = r_pad(k + 1, top)
    rect("m1", x1 - 0.23, y - 0.13, x2 + 0.23, y + 0.13, net)


# the schematic's nodes, R1..R18 from VREF down; VCM after R5
NODES = ["VREF", "r17", "r16", "r15", "r14", "VCM"] + ["r%d" % n for n in range(12, 0, -1)] + ["VSSA"]
for k in range(1, 18):                      # R_k to R_k+1: bottom after odd k, top after even k
    jumper(k, k % 2 == 0, NODES[k])
# VREF at R1's top; VSSA at R18's top, joined to the right dummy, which like
# the left one has both ends on the straps
vx, vy = r_pad(1, True)
rect("m1", vx - 0.23, vy - 0.13, vx + 0.23, vy + 1.0, "VREF")
via12v(vx, vy + 0.8, "VREF")                # out at the top edge on Metal2, under the MIM
rect("m2", vx - 0.1, vy + 0.8, vx + 0.1, YE, "VREF")
ports["VREF"] = (vx, YS)
jumper(18, True, "VSSA")
for k in (0, 19):
    for top in (True, False):
        px, py = r_pad(k, top)
        rect("m1", px - 0.23, min(py, (YS if top else -YS)), px + 0.23, max(py, (YS if top else -YS)), "VSSA")
px, py = r_pad(18, True)
rect("m1", px - 0.23, py, px + 0.23, YS, "VSSA")

# ---- VCM decoupling, 1 pF, over the divider ------------------------------------------
# Its lower plate (Metal5, VSSA) shields the divider; up to the top strap.
# The top plate (VCM) down on a TopMetal1 tab below the plate's edge to a
# TopVia1 island on VCM's Metal5 run, VCM's port there.
C_W = 25.8
X_CAP = spine_x["tr2d"] + UNIT / 2 + 1.74 - 0.3   # TopMetal1 1.74 clear of the last delay load's
Y_CAP = -11.0
pcell("cmim", X_CAP, Y_CAP, w="25.8u", l="25.8u")
for sx in (X_CAP + 4.0, X_CAP + C_W / 2, X_CAP + C_W - 4.0):
    rect("m5", sx - 0.5, Y_CAP + C_W, sx + 0.5, YS, "VSSA")
    stack(sx, YS, "VSSA", "m1", "m5")
assert X_CAP < X_DIV and X_CAP + C_W > X_DIV + 19.7, "the MIM covers the divider"
X_END = X_CAP + C_W + 0.6

# VCM: from the switch columns' spine below the feeds, on Metal5 clear of
# the gate feeds (a Metal4 run beside them had put 3.3 fF between trb and
# VCM, extracted), under the delay loads to the divider's R5/R6 junction
# and the MIM's island
Y_V5 = -12.6                                # 0.7 under the plate's Metal5 (wide metal: 0.6)
X_V5 = XV + 0.9                             # off the VINN spine below
stack(XV, -2.6, "VCM", "m3", "m5")
rect("m5", XV - 0.24, -2.85, X_V5 + 0.25, -2.35, "VCM")
rect("m5", X_V5 - 0.25, Y_V5 - 0.25, X_V5 + 0.25, -2.35, "VCM")
jx = X_DIV + 5.5 * R_PITCH + 0.25
rect("m1", jx - 0.13, Y_V5, jx + 0.13, Y_PAD_B, "VCM")
stack(jx, Y_V5, "VCM", "m1", "m5")
X_ISL = jx + 3.0
rect("tm1", X_ISL - 0.95, Y_V5 - 0.95, X_ISL + 0.95, Y_CAP + 0.5, "VCM")
rect("tv1", X_ISL - 0.21, Y_V5 - 0.21, X_ISL + 0.21, Y_V5 + 0.21)
rect("m5", X_V5 - 0.25, Y_V5 - 0.31, X_ISL + 0.31, Y_V5 + 0.31, "VCM")
rect("m5", X_ISL - 0.25, -YE, X_ISL + 0.25, Y_V5, "VCM")   # out at the bottom edge
ports["VCM"] = (X_ISL, -YS)

# ---- VSSA straps -----------------------------------------------------------------------
for s in (1, -1):
    rect("m1", 0.3, s * YS - 0.25, X_END, s * YS + 0.25, "VSSA")
ports["VSSA"] = (0.45, -YS)

# ---- ports -----------------------------------------------------------------------------
LAYER = {"VINP": "m3", "VINN": "m3", "VCM": "m5", "TRACK": "m3", "TOPSW": "m3", "VSSA": "m1"}
for net, (px, py) in sorted(ports.items()):
    label(LAYER.get(net, "m2"), px, py, net)

if __name__ == "__main__":
    S.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/lumas_sampler.gds",
            layers=("m1", "m2", "m3", "m4", "m5"))
