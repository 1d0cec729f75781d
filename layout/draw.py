# ============================================================================
# draw.py: SG13G2 layers and drawing primitives
# ============================================================================
# KLayout's Python module with the kit's PCell library (SG13_dev), loaded from
# $PDK_ROOT as the kit's autorun macro does; no klayout application needed.
# Boxes, labels, vias and PCells in one cell, each box with its net, and a
# spacing check between nets on the routing metals. Placement and wiring are
# each block's own script.
import os
import shutil
import sys
import tempfile

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT, os.path.join(KLAYOUT, "pycell4klayout-api/source/python")]
import pya  # noqa: E402

# The kit's library writes each preprocessed PCell module to one fixed name in
# the temporary folder, loads it and deletes it: two scripts at once (a fault's
# build beside another) delete each other's file. Each script gets its own.
_PCELL_TMP = tempfile.mkdtemp(prefix="lumas-pcell-")
tempfile.tempdir = _PCELL_TMP
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)
finally:
    tempfile.tempdir = None
    shutil.rmtree(_PCELL_TMP, ignore_errors=True)

L = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
     "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
     "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
     "tv2": (133, 0), "tm2": (134, 0), "sub": (40, 0)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25),
        "tm1": (126, 25), "tm2": (134, 25)}
# least spacing between two nets on each routing metal (the kit's rules)
SPACE = {"m1": 0.18, "m2": 0.21, "m3": 0.21, "m4": 0.21, "m5": 0.21, "tm1": 1.64, "tm2": 2.0}
CUTS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4"}


def nm(v):
    return int(round(v * 1000))


class Sheet:
    """One top cell; drawn[(layer, net)] keeps every box given a net."""

    def __init__(self, name):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(name)
        self.name = name
        self.drawn = {}

    def rect(self, layer, x1, y1, x2, y2, net=None):
        box = pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.top.shapes(self.ly.layer(*L[layer])).insert(box)
        if net is not None:
            self.drawn.setdefault((layer, net), pya.Region()).insert(box)

    def label(self, layer, x, y, text):
        self.top.shapes(self.ly.layer(*TEXT[layer])).insert(pya.Text(text, nm(x), nm(y)))

    def via(self, cut, lo, hi, x, y, net, size=0.19, enc=(0.01, 0.05), enc_hi=(0.005, 0.05)):
        """One via with its landing pads (endcaps along x on both metals)."""
        h = size / 2
        self.rect(cut, x - h, y - h, x + h, y + h)
        self.rect(lo, x - h - enc[1], y - h - enc[0], x + h + enc[1], y + h + enc[0], net)
        self.rect(hi, x - h - enc_hi[1], y - h - enc_hi[0], x + h + enc_hi[1], y + h + enc_hi[0], net)

    def stack(self, x, y, net, lo="m1", hi="m5"):
        """Via stack from lo up to hi (Metal1..Metal5), pads of 0.48 um (min area)."""
        order = ["m1", "m2", "m3", "m4", "m5"]
        for a, b in zip(order[order.index(lo):order.index(hi)], order[order.index(lo) + 1:order.index(hi) + 1]):
            self.rect(CUTS[a], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            self.rect(a, x - 0.24, y - 0.24, x + 0.24, y + 0.24, net)
            self.rect(b, x - 0.24, y - 0.24, x + 0.24, y + 0.24, net)

    def tap_rail(self, x1, x2, y, net, psd, metal2):
        """A 0.4 um tap rail (ptap with its pSD where psd, else an n-well tap),
        contacts every 0.36 um, Metal1 over it and Metal2 too where metal2."""
        self.rect("activ", x1, y - 0.2, x2, y + 0.2)
        if psd:
            self.rect("psd", x1 - 0.12, y - 0.32, x2 + 0.12, y + 0.32)
        cx = x1 + 0.12
        while cx + 0.28 <= x2:
            self.rect("cont", cx, y - 0.08, cx + 0.16, y + 0.08)
            cx += 0.36
        self.rect("m1", x1, y - 0.2, x2, y + 0.2, net)
        if metal2:
            self.rect("m2", x1, y - 0.2, x2, y + 0.2, net)

    def pcell(self, name, x, y, rot=0, **params):
        """A kit PCell, made static, its origin at (x, y); params as strings ('2u')."""
        cell = self.ly.create_cell(name, "SG13_dev", params)
        index = self.ly.convert_cell_to_static(cell.cell_index())
        static = self.ly.cell(index)
        static.shapes(self.ly.layer(*L["sub"])).clear()    # Magic reads 40/0 as a substrate cut
        self.top.insert(pya.CellInstArray(index, pya.Trans(rot, False, nm(x), nm(y))))
        return static

    def too_close(self, layers=("m1", "m2", "m3")):
        """Pairs of nets closer than SPACE on the given metals."""
        bad = []
        for layer in layers:
            nets = {net: region.merged() for (lay, net), region in self.drawn.items() if lay == layer}
            names = sorted(nets)
            for a in range(len(names)):
                grown = nets[names[a]].sized(nm(SPACE[layer]) - 1)
                for b in range(a + 1, len(names)):
                    hit = grown & nets[names[b]]
                    if not hit.is_empty():
                        c = hit.bbox().center()
                        bad.append("%s: %s and %s near (%.2f, %.2f)" % (layer, names[a], names[b],
                                   c.x / 1000, c.y / 1000))
        return bad

    def write(self, out, layers=("m1", "m2", "m3")):
        """Exit 1 with no GDS if two nets come too close; else write and print the size."""
        problems = self.too_close(layers)
        for line in problems:
            print("too close:", line)
        if problems:
            sys.exit(1)
        os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
        bbox = self.top.dbbox()
        self.ly.write(out)
        print("%s: %.1f x %.1f um, %.0f um2 -> %s" % (self.name, bbox.width(), bbox.height(),
                                                      bbox.width() * bbox.height(), out))
