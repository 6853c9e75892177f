import argparse
import os
import klayout.db as db

# LAYERS: (GDS layer, datatype) of the kit's KLayout layer map; labels on each metal's label purpose
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# RULES AND CHOICES (nm; the kit's minimum in brackets)
SD = 290       # diffusion beyond the gate: licon 170 at 60 from the edge and 60 from the gate [40, 55]
ENDCAP = 130   # poly beyond the diffusion [130]
PAD_TOP = 250  # gate pad 250 below the diffusion: its licon 330 away from the diffusion [190]
PAD_W, PAD_H = 270, 330  # poly pad around the gate licon: 50 beside it, 80 above and below [50, 80]
PAD_STEP = 580  # the second gate of a chain has its pad this much lower: the pads' poly 250 apart [210]
CUT = 170      # licon and mcon
CUT_PITCH = 360  # licon and mcon columns: mcon spacing 190 [190]
STUB = 260     # met1 stub width: via 150 + 2 x 55 [55]
TRACK = 300    # met2 track height: via2 200 + 2 x 50 [40]
ROW = 460      # met2 track pitch: 160 apart [140]
M3W = 360      # met3 line width: via2 200 + 2 x 80 [65]
M4W = 400      # met4 match line: via3 200 + 2 x 100 [65]
GAP = 270      # diffusion to diffusion of the same type [270]
SLOT = 540     # a gap that holds a met1 riser, 140 from the stubs beside it [140]; also the n to p
               # well gap (340 + 180) [520]
TAP_GAP = 400  # tap to a diffusion of the other implant: the two implants apart [270]
EDGE = 150     # diffusion to the cell's edge: 300 to the next cell [270]
TAPW, TAPH = 290, 410  # tap: licon with 60 of tap beside it and 120 above and below [120 one way]
IMP = 125      # nsdm / psdm around their diffusion [125]
WELL = 180     # nwell around pdiff and ntap [180]; hvtp around its devices

# FLOORPLAN: met2 tracks run along x; below the devices the gate nets, above them the source and
# drain nets, nearest first. ML, VGND, VSS, VDD, VDDD, DWL and MWL cross the whole segment; the
# others are local to one cell (or to the mode switch). D, DB, M and MB are on both sides, joined
# by a met1 riser in a well gap. M0 carries cell 0's M to the all-care bypass at the far end.
# The match line runs on met4 above its row, reached from each N8 by a via stack on a short met2
# piece: on met2 beside the other tracks it carried 30 to 44 fF of wiring a segment.
TOP = ["ML", "MID", "X", "XB", "VGND", "VSS", "VDD", "VDDD", "D", "DB", "M", "MB", "BL", "BLB"]
BOT = ["DWL", "MWL", "SL", "SLB", "D", "DB", "M", "MB", "M0"]
GLOBAL = {"VGND", "VSS", "VDD", "VDDD", "DWL", "MWL"}
Y_TOP = {n: 1550 + ROW * i for i, n in enumerate(TOP) if n}
Y_BOT = {n: -1050 - ROW * i for i, n in enumerate(BOT)}
Y_MIN = Y_BOT[BOT[-1]] - TRACK // 2 - 120
Y_MAX = Y_TOP[TOP[-1]] + TRACK // 2 + 120

# One cell, left to right: (item, arguments), sizes as cells/tcam_cell.spice and
# cells/seg_mode.spice give them. A device is (names, type, W, terminals): one
# diffusion island, source or drain | (gate, L) | source or drain ..., so a chain of series devices
# shares its inner diffusion. Matched halves are drawn alike, with their like terminals on the same
# side (the two halves of each 6T are not mirrored).
CELL = [
    ("gap", EDGE), ("ptap", "VSS"), ("gap", TAP_GAP),
    ("dev", "DAX1", "n", 420, ["BL", ("DWL", 150), "D"]), ("gap", GAP),
    ("dev", "DPD1", "n", 650, ["VSS", ("DB", 150), "D"]), ("gap", GAP),
    ("dev", "DPD2", "n", 650, ["VSS", ("D", 150), "DB"]), ("gap", GAP),
    ("dev", "DAX2", "n", 420, ["BLB", ("DWL", 150), "DB"]), ("riser", "D"),
    ("ntap", "VDD"), ("riser", "DB"),
    ("dev", "DPU1", "p", 420, ["VDDD", ("DB", 150), "D"]), ("gap", GAP),
    ("dev", "DPU2", "p", 420, ["VDDD", ("D", 150), "DB"]), ("riser", "MB"),
    ("dev", "MPU1", "hvt", 1000, ["VDD", ("MB", 350), "M"]), ("gap", GAP),
    ("dev", "MPU2", "hvt", 1000, ["VDD", ("M", 350), "MB"]), ("riser", "M"),
    ("dev", "MAX1 MPD1", "n", 1000, ["BL", ("MWL", 200), "M", ("MB", 200), "VSS"]), ("gap", GAP),
    ("dev", "MAX2 MPD2", "n", 1000, ["BLB", ("MWL", 200), "MB", ("M", 200), "VSS"]), ("gap", GAP),
    ("dev", "N8", "n", 1000, ["ML", ("M", 150), "MID"]), ("gap", GAP),
    ("dev", "NDA NSA", "n", 1000, ["MID", ("DB", 150), "X", ("SL", 200), "VGND"]), ("gap", GAP),
    ("dev", "NDB NSB", "n", 1000, ["MID", ("D", 150), "XB", ("SLB", 200), "VGND"]),
    ("gap", EDGE),
]
# The mode switch after cell 7. Its gate nets take bottom rows that are free there:
# ((row, track net), L).
MODE = [
    ("gap", EDGE), ("ptap", "VSS"), ("gap", TAP_GAP),
    ("dev", "BLS", "n", 4000, ["VSS", (("M0", "M0"), 150), "VGND"]), ("gap", GAP),
    ("dev", "BPS", "n", 1000, ["VSS", (("SL", "BYP"), 150), "VGND"]), ("gap", GAP),
    ("dev", "BME", "n", 4000, ["VSS", (("SLB", "MODE_EN_N"), 150), "VGND"]), ("gap", GAP),
    ("dev", "DIO", "n", 420, ["VSS", (("D", "VGNDG"), 150), "VGND"]), ("riser", ("D", "VGNDG", "VGND")),
    ("ntap", "VDD"), ("gap", TAP_GAP),
    ("dev", "HDR", "hvt", 1000, ["VDD", (("MB", "MB7"), 350), "VDDD"]), ("gap", GAP),
    ("dev", "FRC", "hvt", 1000, ["VDD", (("DB", "MODE_EN"), 350), "VDDD"]), ("gap", EDGE),
]
# Bit and search lines: met3 over the cell, above the gate of the device named, joined to their
# track by via2.
M3 = {"BL": ("top", "BL", "DPD1"), "BLB": ("top", "BLB", "DPD2"),
      "SL": ("bot", "SL", "NDA"), "SLB": ("bot", "SLB", "NDB")}


class Seg:
    def __init__(self):
        self.r = {k: db.Region() for k in LAYERS}
        self.implant = {"n": db.Region(), "p": db.Region(), "hvt": db.Region(), "well": db.Region()}
        self.tracks = {}  # (side, row, net) -> x of its vias
        self.gates = {}  # (scope, device) -> x of its gate
        self.labels = []

    def rect(self, layer, x1, y1, x2, y2):
        self.r[layer].insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def track(self, side, row, net, x):
        """Extends the met2 track of net in a row over x; returns the row's y."""
        self.tracks.setdefault((side, row, net), []).append(x)
        return (Y_TOP if side == "top" else Y_BOT)[row]

    def via(self, side, row, net, x):
        """A via1 at x on the met2 track of net in a row."""
        y = self.track(side, row, net, x)
        self.rect("via", x - 75, y - 75, x + 75, y + 75)
        return y

    def stub(self, x, y_from, side, row, net):
        """A met1 stub from a contact at y_from straight to its track, with the via1 there."""
        y = self.via(side, row, net, x)
        end = y + 160 if side == "top" else y - 160
        self.rect("met1", x - STUB // 2, y_from, x + STUB // 2, end)

    def column(self, x, y1, y2):
        """licon, li1, mcon and met1 column on a diffusion or tap from y1 to y2; returns its
        lowest cut."""
        n = (y2 - y1 - CUT) // CUT_PITCH + 1
        y = y1 + (y2 - y1 - (n - 1) * CUT_PITCH - CUT) // 2
        for i in range(n):
            yc = y + i * CUT_PITCH
            self.rect("licon", x - 85, yc, x + 85, yc + CUT)
            self.rect("mcon", x - 85, yc, x + 85, yc + CUT)
        top = y + (n - 1) * CUT_PITCH + CUT
        self.rect("li1", x - 85, y - 80, x + 85, top + 80)
        self.rect("met1", x - STUB // 2, y - 60, x + STUB // 2, top + 60)
        return y

    def device(self, x, kind, w, names, terms, scope):
        """One diffusion island from y = 0 to w: terminal | gate | terminal ... left to right."""
        x2 = x + SD * (len(terms) + 1) // 2 + sum(l for _, l in terms[1::2])
        self.rect("diff", x, 0, x2, w)
        self.implant["p" if kind == "hvt" else kind].insert(db.Box(x, 0, x2, w))
        if kind != "n":
            self.implant["well"].insert(db.Box(x, 0, x2, w))
        if kind == "hvt":
            self.implant["hvt"].insert(db.Box(x, 0, x2, w))
        npc = db.Box()
        for i, n in enumerate(terms):
            if i % 2 == 0:  # source or drain: contact column, met1 stub up to its track
                y = self.column(x + 145, 60, w - 60)
                self.stub(x + 145, y - 60, "top", *net(n, scope))
                if n == "ML":
                    self.up_to_met4(x + 145, scope)
                x += SD
            else:
                gate, l = n
                npc += self.gate(x + l // 2, l, w, PAD_TOP + PAD_STEP * (i // 2 % 2), gate, scope)
                self.gates[(scope, names.split()[i // 2])] = x + l // 2
                x += l
        self.r["npc"].insert(npc)  # one npc box over the island's gate pads
        return x2

    def gate(self, gx, l, w, drop, gate, scope):
        """A vertical poly gate; its contact on a poly pad drop below the diffusion; the met1 stub
        goes down to the gate's track. Returns the npc box the contact needs."""
        self.rect("poly", gx - l // 2, -drop, gx + l - l // 2, w + ENDCAP)
        self.rect("poly", gx - PAD_W // 2, -drop - PAD_H, gx + PAD_W // 2, -drop)
        yc = -drop - 80 - CUT
        self.rect("licon", gx - 85, yc, gx + 85, yc + CUT)
        self.rect("mcon", gx - 85, yc, gx + 85, yc + CUT)
        self.rect("li1", gx - 85, -drop - PAD_H, gx + 85, -drop)
        self.stub(gx, yc + CUT + 60, "bot", *net(gate, scope))
        return db.Box(gx - 185, yc - 100, gx + 185, yc + CUT + 100)

    def up_to_met4(self, x, scope):
        """From the ML contact's met2 piece to the met4 match line: via2 and via3 stacked on a
        met3 pad, 400 beside the via1."""
        y = self.track("top", "ML", f"ML{scope}", x + 400)
        self.rect("via2", x + 300, y - 100, x + 500, y + 100)
        self.rect("met3", x + 120, y - 280, x + 680, y + 280)  # 0.31 um2 [0.24]
        self.rect("via3", x + 300, y - 100, x + 500, y + 100)

    def tap(self, x, kind, n, scope):
        """A substrate (p) or well (n) tap square, its contact and stub."""
        self.rect("tap", x, 0, x + TAPW, TAPH)
        self.implant["p" if kind == "ptap" else "n"].insert(db.Box(x, 0, x + TAPW, TAPH))
        if kind == "ntap":
            self.implant["well"].insert(db.Box(x, 0, x + TAPW, TAPH))
        y = self.column(x + TAPW // 2, 0, TAPH)
        self.stub(x + TAPW // 2, y - 60, "top", *net(n, scope))
        return x + TAPW

    def riser(self, x, bot, top, scope, extra=None):
        """met1 from a net's bottom track to its top track (and on to one more bottom row)."""
        yb = self.via("bot", *net(bot, scope), x)
        yt = self.via("top", *net(top, scope), x)
        if extra:
            yb = self.via("bot", extra, extra, x)
        self.rect("met1", x - STUB // 2, yb - 160, x + STUB // 2, yt + 160)

    def row(self, x, items, scope):
        for it in items:
            if it[0] == "gap":
                x += it[1]
            elif it[0] in ("ptap", "ntap"):
                x = self.tap(x, it[0], it[1], scope)
            elif it[0] == "riser":
                bot, top = (it[1], it[1]) if isinstance(it[1], str) else (it[1][:2], it[1][2])
                m0 = "M0" if (scope, it[1]) == (0, "M") else None  # cell 0's M on to the M0 row
                self.riser(x + SLOT // 2, bot, top, scope, m0)
                x += SLOT
            else:
                x = self.device(x, it[2], it[3], it[1], it[4], scope)
        return x


def net(n, scope):
    """(row, track net) of a terminal: global nets keep their name, a cell's own get its index."""
    if isinstance(n, tuple):
        return n
    return (n, n) if n in GLOBAL else (n, f"{n}{scope}")


def extent():
    """Cell pitch and width of the mode switch, nm."""
    return Seg().row(0, CELL, 0), Seg().row(0, MODE, "mode")


def size_um():
    """The drawn segment's figures, um, from the rows and tracks that build() draws: cell pitch,
    mode-switch width, the segment's width (8 cells, then the mode switch at the right end) and
    height (the outermost met2 tracks and their margin). tools/gen_tile.py sets the tile's wires
    from these."""
    pitch, mode = extent()
    return {"pitch": pitch / 1000, "mode": mode / 1000, "width": (8 * pitch + mode) / 1000,
            "height": (Y_MAX - Y_MIN) / 1000}


def build(out):
    seg = Seg()
    pitch = seg.row(0, CELL, 0)
    for k in range(1, 8):
        seg.row(k * pitch, CELL, k)
    width = seg.row(8 * pitch, MODE, "mode")
    for k in range(8):
        for port, (side, row, dev) in M3.items():
            xm = seg.gates[(k, dev)]
            seg.rect("met3", xm - M3W // 2, Y_MIN, xm + M3W // 2, Y_MAX)
            y = seg.track(side, row, net(port, k)[1], xm)
            seg.rect("via2", xm - 100, y - 100, xm + 100, y + 100)
            seg.labels.append(("met3", f"{port}{k}", xm, Y_MAX - 200))
    seg.rect("met4", 0, Y_TOP["ML"] - M4W // 2, width, Y_TOP["ML"] + M4W // 2)
    seg.labels.append(("met4", "ML", 300, Y_TOP["ML"]))
    # TRACKS: global ones across the whole segment, the others over their vias
    for (side, row, n), xs in seg.tracks.items():
        y = (Y_TOP if side == "top" else Y_BOT)[row]
        x1, x2 = (0, width) if n in GLOBAL else (min(xs) - 200, max(xs) + 200)
        seg.rect("met2", x1, y - TRACK // 2, x2, y + TRACK // 2)
        if n in GLOBAL or n in ("BYP", "MODE_EN", "MODE_EN_N"):
            seg.labels.append(("met2", n, x1 + 300 if n in GLOBAL else (x1 + x2) // 2, y))
    # IMPLANTS AND WELLS, merged where closer than their spacing
    def grown(r, d, space):
        """Each group of shapes closer than space, grown by d, as one rectangle."""
        groups = r.sized(d).sized(space // 2).sized(-(space // 2)).merged()
        return db.Region([p.bbox() for p in groups.each()]).merged()
    seg.r["nsdm"] = grown(seg.implant["n"], IMP, 380)
    seg.r["psdm"] = grown(seg.implant["p"], IMP, 380)
    seg.r["nwell"] = grown(seg.implant["well"], WELL, 1270)
    seg.r["hvtp"] = grown(seg.implant["hvt"], WELL, 380)
    seg.r["npc"] = seg.r["npc"].sized(135).sized(-135)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tcam_segment")
    for name, (ln, dt) in LAYERS.items():
        top.shapes(layout.layer(ln, dt)).insert(seg.r[name].merged())
    for layer, text, x, y in seg.labels:
        top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(db.Point(x, y))))
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    print(f"tcam_segment: cell pitch {pitch / 1000:.2f} um, {width / 1000:.2f} x "
          f"{(Y_MAX - Y_MIN) / 1000:.2f} um")


if __name__ == "__main__":
    p = argparse.ArgumentParser(description="Draw the 8-bit tcam_segment (cells/tcam_segment.spice) "
                                "into a GDS file, with klayout.db.")
    p.add_argument("-o", "--output", default="build/gds/tcam_segment.gds")
    build(p.parse_args().output)
