# ============================================================================
# lumas_refdrv.py: drawn reference drivers and VREF decoupling
# ============================================================================
# Run: $PYTHON_EXE layout/lumas_refdrv.py OUT.gds  (exit 1, no GDS, if two nets come too close)
# Schematic: cells/lumas_refdrv.spice.
#
# Floorplan, um; x = 0 is the P/N mirror axis (P left), y = 0 the array edge:
#   slots from the axis out: 5 (dummy), dither, 4, 3, 2, 1, 0; each port on
#     the edge above its own switches, N the mirror image of P
#   bank 1 (at the edge): the switches, PMOS in one n-well on VREF, NMOS
#     below; the VREF rail at the edge under a TopMetal1 bus, the VSSA rail
#     under a Metal4 bus, both stacked down in every slot
#   bank 2: each leg's D buffer, NAND and NOR behind its own switches; the
#     dummy short TG on the axis between the two dummy legs
#   bank 3: EN delay, dither latch, DSH logic; the enables and the dither
#     legs' gates (pin, nin) rise to banks 2 and 1 beside the axis
#   the 2 pF MIM over banks 2 and 3 on the axis, 2 um behind the switch bank;
#     the delay MIMs below bank 3 at the sides
# Matching: a P leg and its N twin are mirror images (devices, tracks and
#   spines), so a group's P and N plates see the same wiring; every slot has
#   the same logic, only the switches' fingers differ (1.2 um PMOS and 0.6 um
#   NMOS fingers, centred on the slot's BP spine).
# Wiring: Metal1 stubs to Metal2 tracks in the channels beside each row,
#   Metal3 spines across channels, Metal4 from the logic inputs to the
#   bottom edge; BP and DB leave on Metal3 at the array edge.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import L, Sheet, pya  # noqa: E402

S = Sheet("lumas_refdrv")
rect, label, stack = S.rect, S.label, S.stack
PROBE = pya.Layout()


def via12(x, y, net):
    S.via("v1", "m1", "m2", x, y, net, enc=(0.05, 0.01))          # M1 endcap along y (stubs)


def via23(x, y, net):
    S.via("v2", "m2", "m3", x, y, net, enc=(0.005, 0.05), enc_hi=(0.05, 0.005))


def via34(x, y, net):
    S.via("v3", "m3", "m4", x, y, net, enc=(0.05, 0.005), enc_hi=(0.05, 0.005))


# ---- devices: one PCell diffusion, a net for each gate and each strip ----------
GEO = {}


def geo(kind, wf, l, ng):
    """Strip and gate x, Metal1 strips, active size of the kit's PCell."""
    key = (kind, wf, l, ng)
    if key not in GEO:
        c = PROBE.create_cell(kind, "SG13_dev", {"w": "%gu" % (wf * ng), "l": "%gu" % l, "ng": ng})
        c = PROBE.cell(PROBE.convert_cell_to_static(c.cell_index()))
        m1 = sorted({(b.left, b.bottom, b.right, b.top) for b in
                     (s.box for s in c.shapes(PROBE.layer(*L["m1"])).each() if s.is_box())})
        act = pya.Region(c.shapes(PROBE.layer(*L["activ"]))).bbox()
        poly = sorted({(b.left + b.right) // 2 for b in
                       (s.box for s in c.shapes(PROBE.layer(*L["poly"])).each() if s.is_box())})
        GEO[key] = dict(strips=[(a + c_) / 2000 for a, _, c_, _ in m1], m1=[tuple(v / 1000 for v in b) for b in m1],
                        gates=[p / 1000 for p in poly], w=act.width() / 1000, h=act.height() / 1000)
    return GEO[key]


class Dev:
    def __init__(self, kind, wf, l, gates, strips):
        assert len(strips) == len(gates) + 1
        self.kind, self.wf, self.l, self.gates, self.strips = kind, wf, l, gates, strips
        self.g = geo(kind, wf, l, len(gates))

    def flipped(self):
        return Dev(self.kind, self.wf, self.l, self.gates[::-1], self.strips[::-1])


def N(wf, gates, strips, l=0.13):
    return Dev("nmos", wf, l, gates, strips)


def P(wf, gates, strips, l=0.2):
    return Dev("pmos", wf, l, gates, strips)


# ---- banks: two rows, gates facing the middle channel, S/D channels outside ----
RAIL_NETS = {"VSSA", "VDDA", "VREF"}
pins = {}            # channel -> [(net, x)]
drawn_devs = []      # (bank, row 'top'/'bot', x0, dev)


class Bank:
    def __init__(self, name, top_rail, bot_rail):
        self.name, self.rails = name, (top_rail, bot_rail)
        self.cols = []                         # (x0, top dev, bottom dev)

    def add(self, row, x0, dev):
        if dev is not None:
            self.cols.append((row, x0, dev))
            rail = self.rails[0] if row == "t" else self.rails[1]
            for k, net in enumerate(dev.gates):
                pins.setdefault(self.name + ".g", []).append((net, x0 + dev.g["gates"][k]))
            for k, net in enumerate(dev.strips):
                if net != rail:
                    pins.setdefault(self.name + "." + row, []).append((net, x0 + dev.g["strips"][k]))

    def h(self, row):
        return max([d.g["h"] for r, _, d in self.cols if r == row] + [0.3])


# ---- floorplan -----------------------------------------------------------------
UC = 2.4           # half of the axis column: the dummy short TG and the enables' spines
W = 6.2            # a leg's slot: three logic columns of up to 1.46 um, 0.6 um apart
SLOTS = ["5", "D", "4", "3", "2", "1", "0"]     # dummy legs at the axis (their short), dither legs beside
SW = {"4": (4.8, 2.4), "3": (2.4, 1.2), "2": (1.2, 0.6), "1": (0.6, 0.3), "0": (0.3, 0.15),
      "5": (0.9, 0.45), "D": (0.3, 0.15)}          # switch widths PMOS, NMOS (the schematic's)
U_BP = 3.5         # BP's spine in the slot, the switches centred on it
U_STACK = 1.0      # VREF and VSSA bus stacks in the slot, clear of every spine
U_INV, U_NAND, U_NOR = 0.3, 2.36, 4.42
X_END = UC + len(SLOTS) * W + 0.9      # rails' and the block's half width

B1 = Bank("sw", "VREF", "VSSA")
B2 = Bank("lg", "VSSA", "VDDA")
B3 = Bank("ct", "VDDA", "VSSA")
spine_x = {}       # net -> x of its one Metal3 spine
port_drop = {}     # net -> x where it leaves on Metal4 to the bottom edge


def fingers(w, wmax):
    ng = max(1, int(round(w / wmax + 0.499)))
    return w / ng, ng


def at(side, u0, ul, dev):
    """Slot coordinates (u from the slot's inner edge, away from the axis) to x0;
    P side mirrored: the device flipped, its nets reversed."""
    if side == "N":
        return u0 + ul, dev
    return -(u0 + ul + dev.g["w"]), dev.flipped()


def switch(kind, wf, ng, gate, rail, bp):
    strips = [rail if k % 2 == 0 else bp for k in range(ng + 1)]
    return Dev(kind, wf, 0.13, [gate] * ng, strips)


for side in ("P", "N"):
    s = -1 if side == "P" else 1
    for k, slot in enumerate(SLOTS):
        u0 = UC + k * W
        if slot == "D":
            bp, gp, gn = "DB_" + side, ("pin" if side == "P" else "nin"), ("pin" if side == "P" else "nin")
        else:
            bp, gp, gn = "BP_%s%s" % (side, slot), "%s%s.gp" % (side, slot), "%s%s.gn" % (side, slot)
        wp, wn = SW[slot]
        fp, np_ = fingers(wp, 1.2)
        fn, nn = fingers(wn, 0.6)
        dp = switch("pmos", fp, np_, gp, "VREF", bp)            # XMSP: n-well on VREF, its source
        dn = switch("nmos", fn, nn, gn, "VSSA", bp)             # XMSN
        B1.add("t", *at(side, u0, U_BP - dp.g["w"] / 2, dp))
        B1.add("b", *at(side, u0, U_BP - dn.g["w"] / 2, dn))
        spine_x[bp] = s * (u0 + U_BP)
        if slot == "D":
            spine_x[gp] = s * (u0 + 0.1)      # the slot's inner edge, clear of its BP spine and stacks
            continue
        # the leg's logic: D buffer, NAND(ENE, dd) -> gp, NOR(ENEB, dd) -> gn
        ene, eneb = ("ene5", "eneb5") if slot == "5" else ("ene", "eneb")
        D, db, dd, gpx, gn1 = "D%s%s" % (side, slot), gp[:-2] + "db", gp[:-2] + "dd", gp + "x", gn + "1"
        cols = [(U_INV, N(0.15, [D, db], [db, "VSSA", dd]), P(0.45, [D, db], [db, "VDDA", dd])),
                (U_NAND, N(0.3, [ene, dd], [gp, gpx, "VSSA"]), P(0.45, [ene, dd], [gp, "VDDA", gp])),
                (U_NOR, N(0.15, [eneb, dd], [gn, "VSSA", gn]), P(0.9, [eneb, dd], ["VDDA", gn1, gn]))]
        for ul, dn_, dp_ in cols:
            B2.add("t", *at(side, u0, ul, dn_))
            B2.add("b", *at(side, u0, ul, dp_))
        for net, ul, dev in ((db, U_INV, cols[0][1]), (dd, U_INV, cols[0][1]),
                             (gp, U_NAND, cols[1][1]), (gn, U_NOR, cols[2][1])):
            kk = 0 if net != dd else 2
            spine_x[net] = s * (u0 + ul + dev.g["strips"][kk])
        port_drop[D] = s * (u0 + (U_NAND + 1.46 + U_NOR) / 2)   # gap between NAND and NOR

# dummy short TG on the axis, 0.5 um + 0.5 um (XMDSN, XMDSP)
tgn = N(0.5, ["sh"], ["BP_P5", "BP_N5"])
tgp = P(0.5, ["shb"], ["BP_P5", "BP_N5"], l=0.13)
B2.add("t", -tgn.g["w"] / 2, tgn)
B2.add("b", -tgp.g["w"] / 2, tgp)
for net, x in (("ene", -2.0), ("eneb", -1.5), ("sh", -1.0), ("shb", 1.0), ("ene5", 1.5), ("eneb5", 2.0)):
    spine_x[net] = x

# ---- bank 3: EN delay, dither latch, DSH logic; P row on top (VDDA) ------------
# columns (P, N), each pair's gates in the same order; a TG or keeper whose two
# halves have different gates gets a column each
# left, from the far end to the axis: EN delay, then the dither latch with its
# outputs (pin, nin) at the axis; right, from the axis out: the DSH logic with
# its outputs (sh, shb, ene5, eneb5) at the axis, then DTH's delay beside its
# MIMs
CT_LEFT = [
    (P(0.9, ["EN"], ["enb", "VDDA"]), N(0.3, ["EN"], ["enb", "VSSA"])),                              # XME0
    (P(0.45, ["enb"], ["VDDA", "e1"]), N(0.15, ["enb"], ["VSSA", "e1"])),                            # XME1
    (P(0.45, ["e1", "e2"], ["e2", "VDDA", "e3"]), N(0.15, ["e1", "e2"], ["e2", "VSSA", "e3"])),       # XME2, XME3
    (P(0.45, ["e3"], ["enbd", "VDDA"]), N(0.15, ["e3"], ["enbd", "VSSA"])),                           # XME4
    (P(1.8, ["enb", "enbd"], ["ene", "ene1", "VDDA"]), N(0.9, ["enb", "enbd"], ["ene", "VSSA", "ene"])),  # ene NOR
    (P(1.2, ["ene"] * 3, ["eneb", "VDDA", "eneb", "VDDA"]), N(0.5, ["ene"] * 3, ["eneb", "VSSA", "eneb", "VSSA"])),  # XMEB
    (P(0.45, ["EN", "lb"], ["lb", "VDDA", "le"]), N(0.15, ["EN", "lb"], ["lb", "VSSA", "le"])),       # XMLE0, XMLE1
    (P(0.45, ["ene"], ["ldb", "VDDA"]), N(0.15, ["ene"], ["ldb", "VSSA"])),                           # XMLD
    (P(0.45, ["le", "ldb"], ["tlo", "VDDA", "tlo"]), N(0.3, ["le", "ldb"], ["tlo", "tl1", "VSSA"])),  # tlo NAND
    (P(0.45, ["tlo"], ["tl", "VDDA"]), N(0.15, ["tlo"], ["tl", "VSSA"])),                             # XMLI
    (None, N(0.3, ["tlo"], ["t3", "x"])),                                                            # XMXN
    (P(0.3, ["tl"], ["t3", "x"], l=0.13), None),                                                     # XMXP
    (P(0.9, ["x"], ["y", "VDDA"]), N(0.3, ["x"], ["y", "VSSA"])),                                    # XMY
    (P(0.15, ["tlo", "y"], ["x", "k1", "VDDA"]), None),                                              # keeper P
    (None, N(0.15, ["tl", "y"], ["x", "k2", "VSSA"])),                                               # keeper N
    (None, N(0.3, ["VDDA"], ["y", "pin"])),                                                          # XMPIN
    (P(0.3, ["VSSA"], ["y", "pin"], l=0.13), None),                                                  # XMPIP
    (P(0.45, ["y"], ["nin", "VDDA"]), N(0.15, ["y"], ["nin", "VSSA"])),                              # XMNI
]
CT_RIGHT = [
    (P(0.45, ["shb"], ["sh", "VDDA"]), N(0.15, ["shb"], ["sh", "VSSA"])),                            # XMSI
    (P(0.45, ["h1", "hd", "eneb5"], ["shb", "VDDA", "shb", "VDDA"]),
     N(0.45, ["h1", "hd", "eneb5"], ["shb", "sh1", "sh2", "VSSA"])),                                 # shb NAND3
    (P(1.2, ["ene5"] * 2, ["eneb5", "VDDA", "eneb5"]), N(0.5, ["ene5"] * 2, ["eneb5", "VSSA", "eneb5"])),  # XM5B
    (P(1.8, ["eneb", "hx"], ["ene5", "ene51", "VDDA"]), N(0.9, ["eneb", "hx"], ["ene5", "VSSA", "ene5"])),  # ene5 NOR
    (P(0.45, ["hxb"], ["hx", "VDDA"]), N(0.15, ["hxb"], ["hx", "VSSA"])),                            # XMHI
    (P(0.9, ["h1", "hd"], ["hxb", "hx1", "VDDA"]), N(0.15, ["h1", "hd"], ["hxb", "VSSA", "hxb"])),   # hxb NOR
    (P(0.45, ["h1", "h2"], ["h2", "VDDA", "hd"]), N(0.15, ["h1", "h2"], ["h2", "VSSA", "hd"])),      # XMH2, XMH3
    (P(0.45, ["DSH", "hb"], ["hb", "VDDA", "h1"]), N(0.15, ["DSH", "hb"], ["hb", "VSSA", "h1"])),    # XMH0, XMH1
    (P(0.45, ["t1", "t2"], ["t2", "VDDA", "t3"]), N(0.15, ["t1", "t2"], ["t2", "VSSA", "t3"])),       # XMT2, XMT3
    (P(0.45, ["DTH", "tb"], ["tb", "VDDA", "t1"]), N(0.15, ["DTH", "tb"], ["tb", "VSSA", "t1"])),     # XMT0, XMT1
]
GAP = 0.6
XC_LEFT = -UC - 0.4           # bank 3 keeps clear of the axis column's spines


def width(col):
    return max(d.g["w"] for d in col if d)


ct_cols = []                  # (x, column)
x = XC_LEFT - sum(width(c) + GAP for c in CT_LEFT) + GAP
for col in CT_LEFT:
    ct_cols.append((x, col))
    x += width(col) + GAP
x = UC + 0.4
for col in CT_RIGHT:
    ct_cols.append((x, col))
    x += width(col) + GAP
for x, (top, bot) in ct_cols:
    B3.add("t", x, top)
    B3.add("b", x, bot)

# first N strip (else P strip, else gate) of every bank-3 net
for ch in ("ct.b", "ct.t", "ct.g"):
    for net, px in pins.get(ch, []):
        if net not in spine_x and net not in RAIL_NETS:
            spine_x[net] = px
for net in ("EN", "DTH", "DSH"):             # logic inputs: gate tracks only, out on Metal4
    spine_x.pop(net, None)


def gap_after(k):
    x, col = ct_cols[k]
    return x + width(col) + GAP / 2


# the inputs leave bank 3 in the gap after their first column
port_drop["EN"], port_drop["DSH"], port_drop["DTH"] = gap_after(0), gap_after(len(CT_LEFT) + 7), gap_after(len(CT_LEFT) + 9)

# ---- the delay MIMs: under bank 3 at the two sides, the 2 pF MIM on the axis ----
MIM_L = [("e1", 3.6), ("e2", 3.6), ("e3", 3.6), ("enbd", 3.6)]                       # XCE1..4, 20 fF
MIM_R = [("t1", 2.53), ("t2", 2.53), ("t3", 2.53), ("h2", 2.53), ("hd", 2.53)]       # XCT1..3, XCH2, XCH3
D_LINES = sorted(port_drop.values())
CAP = 36.5                    # the 2 pF MIM's side
mims = []                     # (net, size, lower-left x, tab x)
CT_SPINES = [spine_x[n] for n in {n for ch in ("ct.t", "ct.g", "ct.b") for n, _ in pins[ch]} if n in spine_x]


def tab_place(x0, size):
    """The tab's x over the MIM, its stack clear of the inputs' Metal4 lines and
    of the Metal3 spines; None if there is none."""
    for dx in (0, 0.3, -0.3, 0.5, -0.5, 0.7, -0.7, 0.9, -0.9):
        tab = x0 + size / 2 + dx
        if all(abs(tab - d) > 0.65 for d in D_LINES) and all(abs(tab - v) > 0.45 for v in CT_SPINES):
            return tab
    return None


for group, s in ((MIM_L, 1), (MIM_R, -1)):
    x = -s * (X_END - 0.3)
    for net, size in group:
        x0 = x if s > 0 else x - size
        tab = tab_place(x0, size)
        while tab is None:                       # the MIM moves inwards, 0.5 um at a time
            x += s * 0.5
            x0 = x if s > 0 else x - size
            tab = tab_place(x0, size)
        mims.append((net, size, x0, tab))
        x += s * (size + 2.5)                    # TopMetal1 plates 3.6 apart: a tab may move 0.9 um
        port_drop.setdefault("mim:" + net, tab)
    assert abs(x - s * 2.5) > CAP / 2 + 1.0, "the delay MIMs reach the 2 pF MIM"

# ---- tracks: each channel's nets packed on Metal2 tracks, 0.44 apart --------------
chans = ["sw.t", "sw.g", "sw.b", "lg.t", "lg.g", "lg.b", "ct.t", "ct.g", "ct.b"]
chan_nets = {}
for ch in chans:
    for net, x in pins.get(ch, []):
        chan_nets.setdefault(ch, {}).setdefault(net, []).append(x)
channels_of = {}
for ch, nets in chan_nets.items():
    for net in nets:
        channels_of.setdefault(net, []).append(ch)
for ch, nets in chan_nets.items():
    for net, xs in nets.items():
        if net in spine_x:
            xs.append(spine_x[net])
        if net in port_drop and ch.endswith(".g"):
            xs.append(port_drop[net])
        if "mim:" + net in port_drop and ch == "ct.b":
            xs.append(port_drop["mim:" + net])
        if net in RAIL_NETS:                     # a gate on a supply: its own spine to the rail
            spine_x[net + "@" + ch] = xs[0]
track_of = {}                 # (channel, net) -> track index
n_tracks = {}
for ch in chans:
    if ch == "lg.g":          # ene and eneb, 80 um across the legs and moving apart, a track
        for k, net in enumerate(("ene", "ene5", "eneb", "eneb5", "sh", "", "shb")):     # between them;
            if net:                           # the TG's two gates meet at x = 0: a free track between
                track_of[(ch, net)] = k
    if ch == "sw.g":          # the switches' gates: PMOS on the upper track, NMOS on the lower, one
        for net in chan_nets[ch]:       # free between (the two stubs meet at one x)
            track_of[(ch, net)] = 1 if net in ("pin", "nin") else 0 if net.endswith(".gp") else 2
        n_tracks[ch] = 3
        continue
    if ch.startswith("ct.") and ("ene" in chan_nets[ch] or "eneb" in chan_nets[ch]):
        for net, k in (("ene", 0), ("eneb", 2)):          # bank 3's ene and eneb a track apart too
            if net in chan_nets[ch]:
                track_of[(ch, net)] = k
    ends = [99.0] * (7 if ch == "lg.g" else 0)
    if ch.startswith("ct."):
        ends = [99.0 if (ch, "ene") in track_of else -99.0, -99.0, 99.0 if (ch, "eneb") in track_of else -99.0]
    for net, xs in sorted(chan_nets.get(ch, {}).items(), key=lambda kv: min(kv[1])):
        if (ch, net) in track_of:
            continue
        lo, hi = min(xs) - 0.5, max(xs) + 0.5       # 0.8 um at least (Metal2 area), 0.21 apart
        for k, end in enumerate(ends):
            if end < lo:
                ends[k] = hi
                track_of[(ch, net)] = k
                break
        else:
            ends.append(hi)
            track_of[(ch, net)] = len(ends) - 1
    n_tracks[ch] = len(ends)

# ---- heights: rails, channels and rows from the array edge down ---------------------
PT = 0.44
track_y, rail_y, row_edge = {}, {}, {}


def bank_y(bank, y_rail):
    """Rows and channels of a bank below its top rail; returns its bottom rail's y."""
    n = bank.name
    rail_y[(n, "t")] = y_rail
    for (ch, net), k in track_of.items():
        if ch == n + ".t":
            track_y[(ch, net)] = y_rail - 0.7 - k * PT
    y = y_rail - 0.7 - max(n_tracks[n + ".t"] - 1, 0) * PT - 0.5
    y_gt = y - bank.h("t")                        # top row: gate edge below
    row_edge[(n, "t")] = y_gt
    for (ch, net), k in track_of.items():
        if ch == n + ".g":
            track_y[(ch, net)] = y_gt - 0.95 - k * PT
    y_gb = y_gt - 0.95 - max(n_tracks[n + ".g"] - 1, 0) * PT - 0.95
    row_edge[(n, "b")] = y_gb
    y = y_gb - bank.h("b") - 0.5
    for (ch, net), k in track_of.items():
        if ch == n + ".b":
            track_y[(ch, net)] = y - k * PT
    y_bot = y - max(n_tracks[n + ".b"] - 1, 0) * PT - 0.7
    rail_y[(n, "b")] = y_bot
    return y_bot


Y_VREF = -1.8                  # under the TopMetal1 bus at the edge
y = bank_y(B1, Y_VREF)
y = bank_y(B2, y)
y = bank_y(B3, y)
Y_TV = y - 1.3                 # the MIMs' TopVia1 row
Y_MIM = Y_TV - 1.3             # top of every MIM
Y_CAP = rail_y[(B1.name, "b")] - 2.0       # the 2 pF MIM's top edge: over bank 2 and bank 3
Y_BOT = min(Y_CAP - CAP, Y_MIM - 3.6) - 1.0

# ---- devices, stubs and tracks ---------------------------------------------------------
vias = {}


def pin_via(ch, net, x, ty):
    """A stub's Via1 on its track; a second stub of the net within 0.4 um (an N and
    a P gate of one net, 10 to 20 nm apart) joins the first one's on Metal1."""
    for vx in vias.get((ch, net), []):
        if abs(vx - x) < 0.4:
            rect("m1", min(vx, x) - 0.08, ty - 0.2, max(vx, x) + 0.08, ty + 0.2, net)   # the stubs' overlap, no notch
            return
    vias.setdefault((ch, net), []).append(x)
    via12(x, ty, net)


def snap(v):
    return round(v / 0.005) * 0.005


psd_rows = {}
for bank in (B1, B2, B3):
    n = bank.name
    for row, x0, dev in bank.cols:
        g = dev.g
        h = g["h"]
        top = row == "t"
        ya = row_edge[(n, "t")] if top else row_edge[(n, "b")] - h
        S.pcell(dev.kind, x0, ya, w="%gu" % (dev.wf * len(dev.gates)), l="%gu" % dev.l, ng=len(dev.gates))
        if dev.kind == "pmos":
            psd_rows.setdefault((n, row), []).append((x0, ya, x0 + g["w"], ya + h))
        rail = bank.rails[0] if top else bank.rails[1]
        edge, s = (ya, -1) if top else (ya + h, 1)
        hw = max(dev.l, 0.30) / 2
        for k, net in enumerate(dev.gates):
            gx = x0 + g["gates"][k]
            rect("poly", gx - dev.l / 2, edge, gx + dev.l / 2, edge + s * 0.20)
            rect("poly", gx - hw, edge + s * 0.18, gx + hw, edge + s * 0.48)
            rect("cont", gx - 0.08, edge + s * 0.25, gx + 0.08, edge + s * 0.41)
            rect("m1", gx - 0.08, edge + s * 0.20, gx + 0.08, edge + s * 0.46, net)
            ty = track_y[(n + ".g", net)]
            rect("m1", gx - 0.08, edge + s * 0.33, gx + 0.08, ty + s * 0.2, net)    # 0.2 past: Metal1 area
            pin_via(n + ".g", net, gx, ty)
        for k, net in enumerate(dev.strips):
            bx1, by1, bx2, by2 = g["m1"][k]
            rect("m1", x0 + bx1, ya + by1, x0 + bx2, ya + by2, net)
            sx = x0 + g["strips"][k]
            y0 = ya + h - 0.1 if top else ya + 0.1
            if net == rail:
                rect("m1", sx - 0.08, y0, sx + 0.08, rail_y[(n, row)], net)
                continue
            ch = n + "." + row
            ty = track_y[(ch, net)]
            if (ch, net) not in track_of:
                continue
            if len(chan_nets[ch][net]) == 1 and net not in spine_x:
                rect("m1", sx - 0.08, y0, sx + 0.08, y0 + (0.45 if top else -0.45), net)   # series node: Metal1 area
                continue
            rect("m1", sx - 0.08, y0, sx + 0.08, ty, net)
            pin_via(ch, net, sx, ty)

# one pSD over each PMOS row: the PCells' own, 0.24 apart across a 0.6 um gap, would
# leave notches under 0.31 um
for boxes in psd_rows.values():
    rect("psd", min(b[0] for b in boxes) - 0.18, min(b[1] for b in boxes) - 0.31,
         max(b[2] for b in boxes) + 0.18, max(b[3] for b in boxes) + 0.31)

for (ch, net), ty in track_y.items():
    xs = chan_nets[ch][net]
    if len(xs) < 2 and net not in spine_x and net + "@" + ch not in spine_x:
        continue
    x1, x2 = min(xs) - 0.145, max(xs) + 0.145
    if x2 - x1 < 0.8:
        x1, x2 = (x1 + x2) / 2 - 0.4, (x1 + x2) / 2 + 0.4
    rect("m2", snap(x1 - 0.0025), ty - 0.1, snap(x2 + 0.0025), ty + 0.1, net)

# ---- spines: one Metal3 line a net through its channels -------------------------------
BANK_OF = {"sw": B1, "lg": B2, "ct": B3}
for key, sx in spine_x.items():
    if "@" in key:                                # a gate tied to a supply: track to rail
        net, ch = key.split("@")
        bank = BANK_OF[ch.split(".")[0]]
        ys = [track_y[(ch, net)], rail_y[(bank.name, "t" if bank.rails[0] == net else "b")]]
        for yv in ys:
            via23(sx, yv, net)
        rect("m3", sx - 0.1, min(ys) - 0.145, sx + 0.1, max(ys) + 0.145, net)
        continue
    net = key
    ys = [track_y[(ch, net)] for ch in channels_of.get(net, [])]
    if len(ys) > 1 or net[:3] in ("BP_", "DB_"):
        for yv in ys:
            via23(sx, yv, net)
    if net.startswith("BP_") or net.startswith("DB_"):
        ys.append(0.0)                            # out at the array edge
        label("m3", sx, -0.1, net)
    if len(ys) > 1:
        rect("m3", sx - 0.1, min(ys) - 0.145, sx + 0.1, max(ys) + 0.145, net)

# the logic inputs: Metal4 from their gate tracks to the bottom edge
for key, dx in port_drop.items():
    if key.startswith("mim:"):
        continue
    ch = [c for c in channels_of[key] if c.endswith(".g")][0]
    ty = track_y[(ch, key)]
    via23(dx, ty, key)
    via34(dx, ty, key)
    rect("m3", dx - 0.1, ty - 0.4, dx + 0.1, ty + 0.4, key)          # Metal3 area
    rect("m4", dx - 0.1, Y_BOT, dx + 0.1, ty + 0.145, key)
    label("m4", dx, Y_BOT + 0.1, key)

STACK_X = [s * (UC + k * W + U_STACK) for s in (-1, 1) for k in range(len(SLOTS))] + [-X_END + 0.3, X_END - 0.3]

# ---- rails: substrate ties on VSSA, n-well ties on VDDA and VREF ------------------------
rails = {(B1.name, "t"): "VREF", (B1.name, "b"): "VSSA", (B2.name, "b"): "VDDA", (B3.name, "b"): "VSSA"}
for key, net in rails.items():
    ry = rail_y[key]
    x1, x2 = -X_END, X_END
    S.tap_rail(x1, x2, ry, net, psd=net == "VSSA", metal2=True)
    vx = x1 + 0.5
    while vx < x2 - 0.4:                         # Metal1 and Metal2 of a rail joined every 2 um
        if all(abs(vx - sx) > 0.6 for sx in STACK_X):
            rect("v1", vx - 0.095, ry - 0.095, vx + 0.095, ry + 0.095)
        vx += 2.0
    if key != (B3.name, "b"):                    # one port label a supply
        label("m2", x1 + 1.5, ry, net)
# n-wells: VREF over the switch PMOS row, VDDA over bank 2's and bank 3's PMOS rows
rect("nwell", -X_END - 0.5, Y_VREF + 0.7, X_END + 0.5, row_edge[(B1.name, "t")] - 0.8)
rect("nwell", -X_END - 0.5, row_edge[(B2.name, "b")] + 0.8, X_END + 0.5, row_edge[(B3.name, "t")] - 0.8)

# ---- VREF: TopMetal1 bus over the edge rail, down at every slot ------------------------
rect("tm1", -X_END, Y_VREF - 1.5, X_END, Y_VREF + 1.5, "VREF")
stack_x = STACK_X[:-2]
for sx in stack_x:
    stack(sx, Y_VREF, "VREF", "m1", "m5")
    rect("m5", sx - 0.31, Y_VREF - 0.31, sx + 0.31, Y_VREF + 0.31, "VREF")
    rect("tv1", sx - 0.21, Y_VREF - 0.21, sx + 0.21, Y_VREF + 0.21)
# VSSA: a Metal4 bus over the switches' and logic's shared rail
Y_VSS = rail_y[(B1.name, "b")]
rect("m4", -X_END, Y_VSS - 1.0, X_END, Y_VSS + 1.0, "VSSA")
for sx in stack_x:
    stack(sx, Y_VSS, "VSSA", "m1", "m4")

# ---- MIMs -----------------------------------------------------------------------------
for net, size, x0, tab in mims:
    S.pcell("cmim", x0, Y_MIM - size, w="%gu" % size, l="%gu" % size)
    rect("tm1", tab - 0.95, Y_MIM - 0.54 - 1.0, tab + 0.95, Y_TV + 0.95, net)
    rect("tv1", tab - 0.21, Y_TV - 0.21, tab + 0.21, Y_TV + 0.21)
    rect("m5", tab - 0.31, Y_TV - 0.31, tab + 0.31, Y_TV + 0.31, net)
    stack(tab, Y_TV, net, "m3", "m5")
    ty = track_y[("ct.b", net)]
    via23(tab, ty, net)
    rect("m3", tab - 0.1, Y_TV, tab + 0.1, ty + 0.145, net)
# the 2 pF MIM on the axis, over the legs' logic and bank 3 (no MIM rule bars
# devices under it; its Metal5 plate on VSSA shields them): its edge 2 um
# behind the switch bank, its TopMetal1 plate joined to the VREF bus by a
# 6 um strap over the axis column, 8 um long (0.03 ohm)
S.pcell("cmim", -CAP / 2, Y_CAP - CAP, w="%gu" % CAP, l="%gu" % CAP)
rect("tm1", -3.0, Y_CAP - 2.0, 3.0, Y_VREF, "VREF")
# lower plates: one Metal5 strip under the delay MIMs' row, into the big plate
Y_M5 = Y_MIM - 3.6 - 0.6
rect("m5", -X_END, Y_M5 - 1.0, X_END, Y_M5 + 0.6, "VSSA")
for net, size, x0, tab in mims:
    rect("m5", x0 - 0.6, Y_M5, x0 + size + 0.6, Y_MIM - size, "VSSA")
# VSSA straps at both ends: the rails, the Metal4 bus and the plates
for s in (-1, 1):
    sx = s * (X_END - 0.3)
    ys = [Y_VSS, rail_y[(B3.name, "b")]]
    for yv in ys:
        via23(sx, yv, "VSSA")
    stack(sx, Y_M5, "VSSA", "m3", "m5")
    stack(sx, Y_VSS, "VSSA", "m3", "m4")
    rect("m3", sx - 0.1, Y_M5, sx + 0.1, Y_VSS + 0.145, "VSSA")

if __name__ == "__main__":
    S.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/lumas_refdrv.gds",
            layers=("m1", "m2", "m3", "m4", "m5"))
