import argparse
import os
import klayout.db as db

# The 8-bit segment (cells/tcam_segment.spice), drawn with klayout.db: one bit cell (tcam_bit,
# cells/tcam_cell.spice) placed as mirrored instances, four on each side of the mode switch
# (seg_mode, cells/seg_mode.spice). All figures in nm; the kit's minimum in brackets.

# LAYERS: (GDS layer, datatype) of the kit's KLayout layer map; labels on each layer's label purpose
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# FLOOR PLAN of the bit cell, bottom to top (y, nm). Diffusion strips run along the row (x) with
# the poly gates across them; each 6T has its supply contact on the cell's axis and its two halves
# mirrored about it, so that the cross-coupled gate of a half runs straight on from the data
# latch into the search stack (DB and D) or from the mask latch into N8 (M). The p strips lie on
# the row's two edges, in wells that the mirrored rows above and below share.
#   mask p  (hvt, W 1.0)  200-1200   MPU1/MPU2, VDD on the axis; VDD rail on the bottom edge
#   band E                1200-2250  mask cross-couple (li1), the M0/MB7 track (met1, segment only)
#   mask n  (W 1.0)       2250-3250  MAX1 MPD1 | VSS | MPD2 MAX2
#   band D                3250-3900  MWL gate contacts; MWL and VSS rails
#   N8      (W 1.0)       3900-4900  MID | gate M | ML; the ML line (met3) above it
#   band C                4900-5450  SL and SLB gate contacts, to their met2 lines
#   search  (W 1.0)       5450-6450  VGND | SL | X | DB | MID | D | XB | SLB | VGND; VGND rail
#   band B                6450-7230  DWL gate contacts; VSS and DWL rails
#   data n  (0.65, 0.42)  7230-7880  DAX1 DPD1 | VSS | DPD2 DAX2 (access devices 0.42 high)
#   band A                7880-8930  data cross-couple (li1)
#   data p  (W 0.42)      8930-9350  DPU1/DPU2, VDDD on the axis; VDDD rail over it
# Bit and search lines run along the column on met2; word lines, rails and ML along the row.
P = 2670       # cell pitch: the mask n strip, 2 x (135 + 290 + 200 + 290 + 200 + 220) [270 gap]
C = P // 2     # the cell's axis
H = 9600       # row height
E = 300        # segment end margin: the VGND diffusion shared on a cell edge reaches 145 past it
W_MODE = 3000  # mode switch

# Left half of the cell, x from the axis; mirrored to the right half. (layer, x1, x2, y1, y2)
HALF = [
    # diffusion: data p, data n (pull-down 0.65 high to the jog, access 0.42), search (VGND
    # shared with the neighbour on the cell edge), mask n, mask p
    ("diff", -660, 0, 8975, 9395), ("diff", -630, 0, 7230, 7880), ("diff", -1150, -630, 7230, 7650),
    ("diff", -C - 145, 0, 5450, 6450), ("diff", -1200, 0, 2250, 3250), ("diff", -860, 0, 180, 1180),
    # poly: DB gate straight from data p through data n into the search stack; DWL, SL and MWL
    # gates with their pads; MB gate 0.35 in the p strip, 0.2 in the n strip
    ("poly", -370, -220, 5320, 9525),
    ("poly", -860, -710, 6790, 7780), ("poly", -920, -650, 6790, 7120),
    ("poly", -860, -660, 5010, 6580), ("poly", -895, -625, 5010, 5340),
    ("poly", -910, -710, 2120, 3690), ("poly", -945, -675, 3360, 3690),
    ("poly", -570, -220, 50, 1340), ("poly", -420, -220, 1340, 3380),
    # contacts (licon) and local interconnect (li1)
    ("licon", -600, -430, 9100, 9270), ("licon", -85, 85, 9100, 9270),      # data p: D, VDDD
    ("licon", -1090, -920, 7355, 7525), ("licon", -600, -430, 7380, 7550),  # data n: BL, D
    ("licon", -85, 85, 7290, 7460), ("licon", -870, -700, 6870, 7040),      # VSS, DWL pad
    ("licon", -C - 85, -C + 85, 5560, 5730), ("licon", -C - 85, -C + 85, 6060, 6230),  # VGND
    ("licon", -85, 85, 5865, 6035), ("licon", -845, -675, 5090, 5260),      # MID, SL pad
    ("licon", -1140, -970, 2665, 2835), ("licon", -650, -480, 2665, 2835),  # mask n: BL, M
    ("licon", -85, 85, 2950, 3120), ("licon", -895, -725, 3440, 3610),      # VSS, MWL pad
    ("licon", -800, -630, 595, 765), ("licon", -85, 85, 595, 765),          # mask p: M, VDD
    ("li1", -600, -430, 7300, 9350),                                        # D: n drain to p drain
    ("li1", -165, 165, 9100, 9270),
    ("li1", -1170, -840, 7355, 7525), ("li1", -165, 165, 7290, 7460), ("li1", -85, 85, 6500, 7460),
    ("li1", -870, -700, 6790, 7120),
    ("li1", -C - 85, -C + 85, 5480, 6310), ("li1", -845, -675, 5010, 5340),
    ("li1", -1140, -970, 2585, 2915), ("li1", -165, 165, 2950, 3120), ("li1", -85, 85, 2950, 3980),
    ("li1", -895, -725, 3360, 3690), ("li1", -165, 165, 595, 765),
    # mcon and met1: the rails across the cell, and pads where a line goes up to met2
    ("mcon", -1090, -920, 7355, 7525), ("mcon", -85, 85, 6500, 6670), ("mcon", -870, -700, 6870, 7040),
    ("mcon", -C - 85, -C + 85, 5560, 5730), ("mcon", -C - 85, -C + 85, 6060, 6230),
    ("mcon", -845, -675, 5090, 5260), ("mcon", -1140, -970, 2665, 2835),
    ("mcon", -895, -725, 3440, 3610), ("mcon", -85, 85, 3810, 3980), ("mcon", -85, 85, 595, 765),
    ("mcon", -85, 85, 9100, 9270),
    ("met1", -C, 0, 0, 825),          # VDD, shared with the mirrored row below
    ("met1", -C, 0, 3410, 3640),      # MWL
    ("met1", -C, 0, 3780, 4010),      # VSS (mask latch)
    ("met1", -C, 0, 5500, 6290),      # VGND
    ("met1", -C, 0, 6470, 6700),      # VSS (data latch)
    ("met1", -C, 0, 6840, 7070),      # DWL
    ("met1", -C, 0, 9040, 9330),      # VDDD
    ("met1", -1260, -890, 7280, 7600), ("met1", -1260, -940, 2590, 2910), ("met1", -920, -600, 5030, 5320),
    ("via", -1205, -1055, 7365, 7515), ("via", -1205, -1055, 2675, 2825), ("via", -835, -685, 5100, 5250),
    # met2: BL (and BLB on the right) and SL (SLB) along the column
    ("met2", -1200, -1060, 0, H), ("met2", -1260, -1000, 7280, 7600), ("met2", -1260, -1000, 2590, 2910),
    ("met2", -830, -690, 0, H), ("met2", -890, -630, 5015, 5335),
    ("met3", -C, 0, 4235, 4565),      # ML
    # wells and implants across the cell: p strips in n wells on the row's edges, hvt over the mask
    ("nwell", -C, 0, 8755, 9600), ("psdm", -C, 0, 8850, 9600),
    ("nwell", -C, 0, 0, 1360), ("psdm", -C, 0, 0, 1305), ("hvtp", -C, 0, 0, 1360),
    ("nsdm", -C, 0, 1305, 8850),
]
# Parts that are not mirrored: N8 and the ML contact (right of the axis, on M's gate line), and
# the two cross-couples, whose gate contacts sit at different heights.
ONE_SIDE = [
    ("diff", -70, 660, 3900, 4900),                                       # N8: MID | M | ML
    ("poly", 220, 370, 3380, 5030),                                       # M's gate on into N8
    ("licon", -10, 160, 4315, 4485), ("licon", 430, 600, 4315, 4485),
    ("li1", -85, 85, 4315, 6035), ("li1", -165, 165, 5865, 6035), ("li1", -90, 240, 4315, 4485),  # MID
    ("li1", 430, 600, 4235, 4565), ("mcon", 430, 600, 4315, 4485),      # ML up to met3
    ("met1", 70, 630, 4240, 4560), ("via", 125, 275, 4325, 4475),
    ("met2", 60, 340, 4215, 4585), ("via2", 100, 300, 4300, 4500),
    # data cross-couple: D to the D gate at 8155, DB to the DB gate at 8655
    ("poly", 10, 340, 8020, 8290), ("licon", 90, 260, 8070, 8240),
    ("li1", -600, 260, 8070, 8240), ("li1", 90, 260, 7990, 8320),
    ("poly", -340, -10, 8520, 8790), ("licon", -260, -90, 8570, 8740),
    ("li1", -260, 600, 8570, 8740), ("li1", -260, -90, 8490, 8820),
    # mask cross-couple: MB to the MB gate at 1975, M to the M gate at 1475
    ("poly", -360, -90, 1810, 2140), ("licon", -310, -140, 1890, 2060),
    ("li1", 480, 650, 1890, 2915), ("li1", -310, 800, 1890, 2060), ("li1", -310, -140, 1810, 2140),
    ("li1", 630, 800, 515, 2060),
    ("poly", 240, 510, 1335, 1665), ("licon", 290, 460, 1415, 1585),
    ("li1", -650, -480, 1415, 2915), ("li1", -800, 460, 1415, 1585), ("li1", 290, 460, 1335, 1665),
    ("li1", -800, -630, 515, 1585),
]
# Nodes that the benches force or read, labelled on li1 at the p drains (cell coordinates)
NODES = {"D": (C - 515, 9185), "DB": (C + 515, 9185), "M": (C - 715, 680), "MB": (C + 715, 680)}
# Where a line leaves the cell: met2 x of BL, BLB, SL, SLB; M and MB pick-ups for the M0/MB7 track
LINES = {"BL": C - 1130, "BLB": C + 1130, "SL": C - 760, "SLB": C + 760}
MX_Y = (1600, 1830)
PICKUP = {"M": (C - 650, C - 480), "MB": (C + 630, C + 800)}

# The mode switch, x from its left edge. Bottom well: FRC and HDR (hvt p, 1.0/0.35) share VDDD.
# Substrate: BLS and BME, each two 2.0 fingers, in one strip between the VSS rail (below) and the
# VGND rail (above); BPS and DIO above the data VSS rail. A substrate tap and a tap in each well
# serve the four cells on each side (15 um latch-up rule). BYP, MODE_EN, MODE_EN_N run along the
# column on met2; VDDD goes up on met2 to its rail, VDD to the top well's tap.
S1 = 475  # left end of the BLS/BME strip: VSS | M0 | VGND | M0 | VSS | MEN_N | VGND | MEN_N | VSS
S1_X = [S1 + i * 440 for i in range(5)]  # contact columns, 290 wide; gates 150 between them
MODE = [
    # FRC and HDR: VDD 450 | FRC 740-1090 | VDDD 1090-1480 | HDR 1480-1830 | VDD -2120
    ("diff", 450, 2120, 180, 1180),
    ("poly", 740, 1090, 50, 1340), ("poly", 780, 1050, 1335, 1665), ("licon", 830, 1000, 1415, 1585),
    ("poly", 1480, 1830, 50, 1340), ("poly", 1520, 1790, 1335, 1665), ("licon", 1570, 1740, 1415, 1585),
    ("licon", 510, 680, 595, 765), ("licon", 1200, 1370, 595, 765), ("licon", 1890, 2060, 595, 765),
    ("li1", 510, 680, 515, 845), ("li1", 1890, 2060, 515, 845), ("mcon", 510, 680, 595, 765),
    ("mcon", 1890, 2060, 595, 765),
    ("li1", 830, 1000, 1335, 2810), ("mcon", 830, 1000, 2560, 2730),           # MODE_EN
    ("met1", 755, 1075, 2500, 2790), ("via", 840, 990, 2570, 2720), ("met2", 785, 1045, 2485, 2805),
    ("li1", 1570, 1740, 1335, 1830), ("mcon", 1570, 1740, 1630, 1800),         # MB7
    ("li1", 1200, 1370, 515, 2350), ("mcon", 1200, 1370, 2100, 2270),          # VDDD
    ("met1", 1125, 1445, 2040, 2330), ("via", 1210, 1360, 2110, 2260),
    ("met2", 1155, 1415, 2025, 2345), ("met2", 1215, 1355, 2025, 9345), ("met2", 1155, 1415, 9025, 9345),
    ("via", 1210, 1360, 9110, 9260),
    # bottom well tap (VDD)
    ("tap", 2390, 2690, 300, 1100), ("licon", 2455, 2625, 595, 765), ("li1", 2455, 2625, 515, 845),
    ("mcon", 2455, 2625, 595, 765),
    # BLS and BME
    ("diff", S1, S1 + 2050, 3900, 5900),
    ("poly", S1 + 290, S1 + 440, 3620, 6030), ("poly", S1 + 730, S1 + 880, 3620, 6030),
    ("poly", S1 + 1170, S1 + 1320, 3620, 6030), ("poly", S1 + 1610, S1 + 1760, 3620, 6030),
    ("poly", 150, S1 + 880, 3620, 3770), ("poly", 150, 420, 3420, 3750),      # M0 bar and pad
    ("licon", 200, 370, 3500, 3670),
    ("li1", 200, 370, 1630, 3750), ("mcon", 200, 370, 1630, 1800),            # M0 from its track
    ("poly", S1 + 1170, S1 + 1760, 3620, 3770), ("poly", 1775, 2105, 3450, 3720),  # MODE_EN_N
    ("licon", 1855, 2025, 3500, 3670),
    ("li1", 1855, 2025, 2900, 3670), ("li1", 1775, 2105, 3500, 3670), ("mcon", 1855, 2025, 2960, 3130),
    ("met1", 1780, 2100, 2900, 3190), ("via", 1865, 2015, 2970, 3120), ("met2", 1810, 2070, 2885, 3205),
    # BPS and DIO: VSS 1500 | BYP 1790-1940 | VGND 1940-2340 | DIO 2340-2490 | VSS -2780
    ("diff", 1500, 2230, 7250, 8250), ("diff", 2230, 2780, 7250, 7670),
    ("poly", 1790, 1940, 7120, 8690), ("poly", 1730, 2000, 8360, 8690), ("licon", 1780, 1950, 8440, 8610),
    ("li1", 1780, 1950, 8360, 8690), ("mcon", 1780, 1950, 8440, 8610),          # BYP
    ("met1", 1720, 2450, 8380, 8670), ("via", 2215, 2365, 8450, 8600), ("met2", 2160, 2420, 8365, 8685),
    ("poly", 2340, 2490, 6810, 7800), ("poly", 2280, 2550, 6810, 7140), ("licon", 2330, 2500, 6890, 7060),
    ("licon", 1560, 1730, 7400, 7570), ("licon", 1560, 1730, 7800, 7970),
    ("licon", 2000, 2170, 7400, 7570), ("licon", 2000, 2170, 7800, 7970), ("licon", 2550, 2720, 7420, 7590),
    ("li1", 1560, 1730, 6500, 8050), ("mcon", 1560, 1730, 6500, 6670),        # VSS
    ("li1", 2000, 2170, 5960, 8050), ("mcon", 2000, 2170, 5960, 6130),        # VGND, DIO's gate
    ("li1", 2000, 2500, 6810, 7140),
    ("li1", 2550, 2840, 7340, 7670), ("li1", 2670, 2840, 6500, 7670), ("mcon", 2670, 2840, 6500, 6670),
    # substrate tap (VSS)
    ("tap", 600, 1000, 7300, 8200), ("licon", 715, 885, 7420, 7590), ("licon", 715, 885, 7910, 8080),
    ("li1", 715, 885, 6500, 8160), ("li1", S1 + 60, 885, 6500, 6670),
    # top well tap (VDD), down to the VDD line
    ("tap", 2575, 2875, 8975, 9420), ("licon", 2640, 2810, 9120, 9290), ("li1", 2640, 2835, 8440, 9370),
    ("mcon", 2665, 2835, 8440, 8610), ("met1", 2590, 2940, 8365, 8685), ("via", 2675, 2825, 8450, 8600),
    ("met2", 2620, 2880, 8365, 8685), ("met2", 2680, 2820, 315, 8685), ("met2", 2620, 2880, 315, 635),
    ("via", 2675, 2825, 400, 550),
    # port lines along the column
    ("met2", 845, 985, 0, H), ("met2", 1870, 2010, 0, H), ("met2", 2220, 2360, 0, H),
    # rails through the switch; the track's two halves end at M0's and MB7's pick-ups
    ("met1", 0, W_MODE, 0, 825), ("met1", 0, W_MODE, 3410, 3640), ("met1", 0, W_MODE, 3780, 4010),
    ("met1", 0, W_MODE, 5500, 6290), ("met1", 0, W_MODE, 6470, 6700), ("met1", 0, W_MODE, 6840, 7070),
    ("met1", 0, W_MODE, 9040, 9330), ("met1", 0, 450, *MX_Y), ("met1", 1480, W_MODE, *MX_Y),
    ("met3", 0, W_MODE, 4235, 4565),
    # wells and implants: the taps take the other implant, 125 round each tap (nsd.5a, psd.5a)
    ("nwell", 0, W_MODE, 8755, 9600), ("nwell", 0, W_MODE, 0, 1360), ("hvtp", 0, W_MODE, 0, 1360),
    ("psdm", 0, 2450, 8850, 9600), ("nsdm", 2450, W_MODE, 8850, 9600),
    ("psdm", 0, 2265, 0, 1305), ("nsdm", 2265, 2815, 175, 1305), ("psdm", 2815, W_MODE, 0, 1305),
    ("nsdm", 0, W_MODE, 1305, 8850),
]
for x in S1_X:  # BLS/BME contact columns: VSS (columns 0, 2, 4) down to its rail, VGND up to its
    lx = x + 60
    for y in (4000, 4380, 4760, 5140, 5520):
        MODE.append(("licon", lx, lx + 170, y, y + 170))
    vss = (x - S1) // 440 % 2 == 0
    MODE.append(("li1", lx, lx + 170, 3810 if vss else 3920, 5770))
    MODE.append(("mcon", lx, lx + 170, 3810, 3980) if vss else ("mcon", lx, lx + 170, 5600, 5770))
MODE += [("li1", S1 + 60, S1 + 230, 5770, 6670), ("mcon", S1 + 60, S1 + 230, 6500, 6670)]  # VSS to VSS
MODE_PSDM_HOLE = (475, 1125, 7175, 8325)  # the substrate tap's psdm, cut from the nsdm band
MODE_LABELS = [("met2", "MODE_EN", 915), ("met2", "MODE_EN_N", 1940), ("met2", "BYP", 2290)]


def shapes(items, mirror=False, dx=0):
    """{layer: Region} of (layer, x1, x2, y1, y2) items, shifted by dx (and mirrored about 0)."""
    out = {k: db.Region() for k in LAYERS}
    for layer, x1, x2, y1, y2 in items:
        out[layer].insert(db.Box(x1 + dx, y1, x2 + dx, y2))
        if mirror:
            out[layer].insert(db.Box(-x2 + dx, y1, -x1 + dx, y2))
    return out


def npc(r):
    """The poly contacts' npc: each group of licons on poly (closer than 270) in one box 100 round them."""
    boxes = [b.bbox().enlarged(100, 100) for b in (r["licon"] & r["poly"]).each()]
    merged = True
    while merged:
        merged = False
        for i in range(len(boxes)):
            for j in range(i + 1, len(boxes)):
                a, b = boxes[i], boxes[j]
                dx = max(0, a.left - b.right, b.left - a.right)
                dy = max(0, a.bottom - b.top, b.bottom - a.top)
                if dx * dx + dy * dy < 270 * 270:
                    boxes[i] = a + b
                    del boxes[j]
                    merged = True
                    break
            if merged:
                break
    return db.Region(boxes).merged()


def fill(layout, cell, regions):
    for name, r in regions.items():
        cell.shapes(layout.layer(*LAYERS[name])).insert(r.merged())


def bit_cell(layout):
    """The bit cell, one klayout.db cell, x from 0 to P: the mirrored half and the one-sided parts."""
    r = shapes(HALF, mirror=True, dx=C)
    for k, v in shapes(ONE_SIDE, dx=C).items():
        r[k] += v
    r["npc"] = npc(r)
    cell = layout.create_cell("tcam_bit")
    fill(layout, cell, r)
    return cell


def mode_switch(layout):
    r = shapes(MODE)
    x1, x2, y1, y2 = MODE_PSDM_HOLE
    hole = db.Region(db.Box(x1, y1, x2, y2))
    r["nsdm"] -= hole
    r["psdm"] += hole
    r["npc"] = npc(r)
    cell = layout.create_cell("seg_mode")
    fill(layout, cell, r)
    return cell


def cell_x(k):
    """Left edge of cell k: cells 0 to 3, the mode switch, cells 4 to 7."""
    return E + k * P + (W_MODE if k >= 4 else 0)


def extent():
    """Cell pitch and width of the mode switch, nm."""
    return P, W_MODE


def size_um():
    """The drawn segment's figures, um: cell pitch, mode-switch width, the segment's width (end
    margin, cells 0 to 3, the mode switch, cells 4 to 7, end margin) and height (the row pitch: the
    VDD rail on the bottom edge and the top well are shared with the mirrored rows); mode_x, the
    mode switch's left edge from the segment's left edge; the bit cell's outline; the end margin.
    tools/gen_tile.py sets the tile's wires from these."""
    w = 2 * E + 8 * P + W_MODE
    return {"pitch": P / 1000, "mode": W_MODE / 1000, "width": w / 1000, "height": H / 1000,
            "mode_x": (E + 4 * P) / 1000, "cell_w": P / 1000, "cell_h": H / 1000, "margin": E / 1000}


def build(out):
    layout = db.Layout()
    layout.dbu = 0.001
    bit = bit_cell(layout)
    mode = mode_switch(layout)
    top = layout.create_cell("tcam_segment")
    width = 2 * E + 8 * P + W_MODE
    mirror = db.Trans(db.Trans.M90, P, 0)  # x -> P - x
    labels = []
    for k in range(8):
        x0 = cell_x(k)
        flip = k % 2 == 1
        t = db.Trans(x0, 0) * (mirror if flip else db.Trans())
        top.insert(db.CellInstArray(bit.cell_index(), t))

        def at(x):
            return x0 + (P - x if flip else x)
        for name, x in LINES.items():
            labels.append(("met2", f"{name}{k}", at(x), H - 300))
        for name, (x, y) in NODES.items():
            labels.append(("li1", f"{name}{k}", at(x), y))
    mode_x = E + 4 * P
    top.insert(db.CellInstArray(mode.cell_index(), db.Trans(mode_x, 0)))
    for layer, name, x in MODE_LABELS:
        labels.append((layer, name, mode_x + x, H - 300))

    r = {k: db.Region() for k in LAYERS}
    # the M0 / MB7 track: cell 0's M and cell 7's MB to the mode switch, with their pick-ups
    for k, node, xa, xb in ((0, "M", None, mode_x), (7, "MB", mode_x + W_MODE, None)):
        x0 = cell_x(k)
        flip = k % 2 == 1
        p1, p2 = PICKUP[node]
        m1, m2 = (x0 + P - p2, x0 + P - p1) if flip else (x0 + p1, x0 + p2)
        r["mcon"].insert(db.Box(m1, MX_Y[0] + 30, m2, MX_Y[1] - 30))
        r["met1"].insert(db.Box(xa if xa is not None else m1 - 70, MX_Y[0],
                                xb if xb is not None else m2 + 70, MX_Y[1]))
    # end margins: the rails that cross to the next segment, the VGND rail over the shared
    # contact, wells and implants
    for x1, x2, xc in ((0, E, E), (width - E, width, width - E)):
        for y1, y2 in ((0, 825), (3410, 3640), (3780, 4010), (6470, 6700), (6840, 7070)):
            r["met1"].insert(db.Box(x1, y1, x2, y2))
        r["met1"].insert(db.Box(xc - 145, 5500, xc + 145, 6290))
        r["met3"].insert(db.Box(x1, 4235, x2, 4565))
        for layer, y1, y2 in (("nwell", 8755, H), ("psdm", 8850, H), ("nwell", 0, 1360),
                              ("psdm", 0, 1305), ("hvtp", 0, 1360), ("nsdm", 1305, 8850)):
            r[layer].insert(db.Box(x1, y1, x2, y2))
    fill(layout, top, r)
    labels += [("met1", "VDD", 150, 400), ("met1", "VSS", 150, 3895), ("met1", "VSS", 150, 6585),
               ("met1", "MWL", 150, 3525), ("met1", "DWL", 150, 6955), ("met3", "ML", 150, 4400),
               ("met1", "VGND", E + 300, 5895), ("met1", "VDDD", E + 300, 9185)]
    for layer, text, x, y in labels:
        top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(db.Point(x, y))))
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    print(f"bit cell: {P / 1000:.2f} x {H / 1000:.2f} um ({P * H / 1e6:.1f} um2)")
    area = width * H / 1e6
    print(f"tcam_segment: {width / 1000:.2f} x {H / 1000:.2f} um ({area:.1f} um2, {area / 8:.1f} um2 a bit)")


if __name__ == "__main__":
    p = argparse.ArgumentParser(description="Draw the 8-bit tcam_segment (cells/tcam_segment.spice) "
                                "into a GDS file, with klayout.db.")
    p.add_argument("-o", "--output", default="build/gds/tcam_segment.gds")
    build(p.parse_args().output)
