#!/usr/bin/env python3
"""Writes cells/tcam_tile.spice, the 4 x 32 ONALT tile, from its leaf blocks and the floor plan of
doc/blocks.md (tcam_tile). The segment's size comes from the layout script that draws it
(layout/tcam_segment.py, size_um()); every estimated wire is set from the plan below, and none
where the extracted segment already carries the line."""
import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "cells" / "tcam_tile.spice"


def drawn_segment():
    """Cell pitch, mode-switch width, width and height (the row pitch) of the drawn segment, the
    mode switch's left edge and the end margin before cell 0, um."""
    spec = importlib.util.spec_from_file_location("tcam_segment_layout", ROOT / "layout" / "tcam_segment.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod.size_um()


ENTRIES, SEGS, BITS = 4, 4, 32
_SEG = drawn_segment()
PITCH, MODE_W, SEG_W, SEG_H = _SEG["pitch"], _SEG["mode"], _SEG["width"], _SEG["height"]
MODE_X, MARGIN = _SEG["mode_x"], _SEG["margin"]

# METAL: sheet resistance from the kit's Magic technology rules (extract section: met1 and met2
# 125, met4 47 milliohm per square). Signal wires at 0.14 um of met1 or met2: 0.9 ohm/um; 0.2 fF/um
# with fringe. Supply straps on met4, 4 um wide.
R_PER_UM, C_PER_UM = 0.9, 0.2e-15
R_STRAP_PER_UM = 0.047 / 4.0

# FLOOR PLAN (um): x to the right along the word lines, y down along the bit lines, from the tile's
# top-left corner. Driver row on top; below it entries 0 to 3, each a row of segments 3, 2, 1, 0
# (left to right) between the word-line drivers (left) and the sense amplifiers (right).
ROW_GAP = 0.0    # between rows: none, the rows are mirrored and share their edge rail and well
SEG_GAP = 0.0    # between segments of a row: none, they abut and their row lines meet at the edge
SIDE_GAP = 2.0   # from the array to the side columns: the word-line and match-line joints
WLD_W = 8.0      # word-line driver column, left of segment 3: an entry's two wl_driver in its row
SA_W = 14.0      # sense column, right of segment 0: one ml_sa a row (its 8 and 6 um sense devices
                 # and 3 um precharge in the 9.6 um row: an estimate until ml_sa is drawn)
DRV_H = 16.0     # driver row above entry 0: one sl_driver and one wr_driver a bit column at the
                 # 2.67 um cell pitch, their 24 devices in n and p strips across the column (an
                 # estimate until the column slice is drawn)


def seg_x(k):
    """Left edge of segment k."""
    return WLD_W + SIDE_GAP + (SEGS - 1 - k) * (SEG_W + SEG_GAP)


def col_x(k, i):
    """Centre of bit column i of segment k (bit 8k + i), the column of its driver pair: cells 0 to
    3, the mode switch, cells 4 to 7, after the segment's end margin."""
    return seg_x(k) + MARGIN + (i + 0.5) * PITCH + (MODE_W if i >= 4 else 0.0)


def mode_x(k):
    """Centre of segment k's mode switch, in the middle of the segment."""
    return seg_x(k) + MODE_X + MODE_W / 2


def row_y(e):
    """Top edge of entry e's row."""
    return DRV_H + ROW_GAP + e * (SEG_H + ROW_GAP)


ARRAY_W = seg_x(0) + SEG_W - seg_x(SEGS - 1)
SA_X = seg_x(0) + SEG_W + SIDE_GAP + SA_W / 2           # centre of the sense column
TILE_W = seg_x(0) + SEG_W + SIDE_GAP + SA_W
TILE_H = row_y(ENTRIES - 1) + SEG_H
# The control block: SEN, WE, BYP and MODE_EN buffers and the MODE_EN_N inverter, in the driver
# row's corner slot above the word-line driver column (no bit column there; 8 x 16 um for their
# 35 um of gate width): the lines run right from it along the driver row. PRE_N's and STB's
# buffers sit in the driver row above the sense column.
CB_X = WLD_W / 2
DRV_Y = DRV_H / 2                                       # the driver row's centre line

# WIRES the extraction does not carry, each a length from the plan
SL_FIRST = DRV_Y + ROW_GAP          # a driver pair to entry 0's top edge
SL_JOINT = ROW_GAP                  # row to row: the drawn segment carries the line across itself
WL_FIRST = WLD_W / 2 + SIDE_GAP     # a wl_driver to segment 3's left edge
WL_JOINT = SEG_GAP                  # segment to segment
ML_JOINT = SEG_GAP
ML_TO_SA = SIDE_GAP + SA_W / 2      # segment 0's right edge to its ml_sa
DROP_FIRST = DRV_Y + ROW_GAP        # driver row to entry 0's top edge: the drawn segment carries
DROP_ROW = ROW_GAP                  # BYP, MODE_EN and MODE_EN_N across its mode switch, edge to edge

# Routes: a list of taps, each (node, um from the previous node of its branch, that node). A line
# starts at its buffer's output, START[name]; its gates hang on the taps.
def _driver_row(name):
    """SEN, WE: along the driver row to the right from the control block; the drivers of segment k
    hang on <NAME>_G<k>, at that segment's bit column farthest from the block (bit 7, its right
    end)."""
    g = f"{name}_G"
    return [(f"{g}3", col_x(3, 7) - CB_X, g), (f"{g}2", col_x(2, 7) - col_x(3, 7), f"{g}3"),
            (f"{g}1", col_x(1, 7) - col_x(2, 7), f"{g}2"), (f"{g}0", col_x(0, 7) - col_x(1, 7), f"{g}1")]


def _mode_tree(name):
    """BYP, MODE_EN, MODE_EN_N: along the driver row to the right past the four mode-switch
    columns, then down each column through entries 0 to 3; segment (e, k) hangs on
    <NAME>_E<e>S<k>."""
    g = START[name]
    taps = [(f"{name}_T3", mode_x(3) - CB_X, g), (f"{name}_T2", mode_x(2) - mode_x(3), f"{name}_T3"),
            (f"{name}_T1", mode_x(1) - mode_x(2), f"{name}_T2"), (f"{name}_T0", mode_x(0) - mode_x(1), f"{name}_T1")]
    for k in (3, 2, 1, 0):
        prev = f"{name}_T{k}"
        for e in range(ENTRIES):
            node = f"{name}_E{e}S{k}"
            taps.append((node, DROP_FIRST if e == 0 else DROP_ROW, prev))
            prev = node
    return taps


def _sense_column(name):
    """PRE_N, STB: down the sense column from the driver row to entry 3's ml_sa; the four ml_sa
    hang on its far end <NAME>_G (lumped there: a slightly slow edge for entries 0 to 2)."""
    return [(f"{name}_G", row_y(ENTRIES - 1) + SEG_H / 2 - DRV_Y, f"{name}_B")]


START = {"PRE_N": "PRE_N_B", "STB": "STB_B", "SEN": "SEN_G", "WE": "WE_G", "BYP": "BYP_G",
         "MODE_EN": "MODE_EN_G", "MODE_EN_N": "MODE_EN_N"}
ROUTES = {"PRE_N": _sense_column("PRE_N"), "STB": _sense_column("STB"),
          "SEN": _driver_row("SEN"), "WE": _driver_row("WE"),
          "BYP": _mode_tree("BYP"), "MODE_EN": _mode_tree("MODE_EN"), "MODE_EN_N": _mode_tree("MODE_EN_N")}


def farthest(name):
    """Length of the line from its buffer to the farthest gate it drives, um."""
    dist = {START[name]: 0.0}
    for node, um, prev in ROUTES[name]:
        dist[node] = dist[prev] + um
    return max(dist.values())


def metal(name):
    """All the metal of the line, um."""
    return sum(um for _, um, _ in ROUTES[name])


# Global control lines and their fan-out buffers: name -> (ctrl_buf parameters, um to the farthest
# gate, reason). Sizes as before the drawn plan: the edges stay well inside a 2 ns step on the
# longer lines (doc/design_notes.md, "Periphery", ctrl_buf).
CTRL = {
    "PRE_N": ("wn1=0.42 wp1=0.84 wn2=1.0 wp2=2.0", farthest("PRE_N"), "4 ml_sa precharge gates and latch, down the sense column"),
    "BYP": ("wn1=0.42 wp1=0.84 wn2=0.42 wp2=2.0", farthest("BYP"), "16 segment bypass gates at 1 um, in the middle of each segment; the weak pull-down slows BYP's fall, off the delay path, which leaves less of the bypass's channel charge on a boundary VGND"),
    "SEN": ("wn1=0.84 wp1=1.68 wn2=3.0 wp2=6.0", farthest("SEN"), "32 sl_driver inputs along the driver row"),
    "STB": ("wn1=0.42 wp1=0.84 wn2=1.0 wp2=2.0", farthest("STB"), "4 ml_sa latch enables, down the sense column"),
    "WE": ("wn1=0.84 wp1=1.68 wn2=3.0 wp2=6.0", farthest("WE"), "32 wr_driver inputs along the driver row"),
    "MODE_EN": ("wn1=0.42 wp1=0.84 wn2=1.0 wp2=2.0", farthest("MODE_EN"), "16 force-pfet gates in the middle of each segment, and the MODE_EN_N inverter beside the buffer"),
}

# SUPPLY STRAPS: each block type's VDD comes from the tile's VDD through its own met4 strap, so that
# a bench reads each type's supply current in its resistor (benches/pattern.sp). Each is taken as
# the strap's resistance over half its span: name -> (node, span um, reason).
SUPPLY = {
    "SL": ("VDD_SL", ARRAY_W, "32 sl_driver, a strap along the driver row"),
    "WD": ("VDD_WD", ARRAY_W, "32 wr_driver along the driver row, and the 8 wl_driver in the left column at its end"),
    "SA": ("VDD_SA", TILE_H - DRV_H, "4 ml_sa, a strap down the sense column"),
    "CB": ("VDD_CB", SA_X - CB_X, "the control block's buffers and MODE_EN_N inverter, and on along the driver row to PRE_N's and STB's buffers"),
    "ARR": ("VDD_ARR", TILE_H - DRV_H, "16 segments, whose own VDD rails the extraction carries: the strap down the array to its rows"),
}


def strap_r(span):
    return max(span / 2 * R_STRAP_PER_UM, 0.05)


def wire(lines, name, a, b, um):
    """One pi section of estimated metal between nodes a and b (plain R and C elements)."""
    r = max(um * R_PER_UM, 0.1)
    c = um * C_PER_UM / 2
    lines.append(f"R{name} {a} {b} {r:.6g}")
    lines.append(f"C{name}a {a} VSS {c:.6g}")
    lines.append(f"C{name}b {b} VSS {c:.6g}")


def route(lines, name):
    for node, um, prev in ROUTES[name]:
        wire(lines, f"W{node}", prev, node, um)


def main(out=OUT):
    ports = ([f"S{b}" for b in range(BITS)] + [f"W{b}" for b in range(BITS)]
             + ["PRE_N", "BYP", "SEN", "STB", "WE"]
             + [f"DWL{e}" for e in range(ENTRIES)] + [f"MWL{e}" for e in range(ENTRIES)]
             + ["MODE_EN"] + [f"MATCH{e}" for e in range(ENTRIES)] + ["VDD", "VSS"])
    L = []
    L.append("* GENERATED by tools/gen_tile.py from the leaf cells and the floor plan (doc/blocks.md, tcam_tile):")
    L.append("* run it after a change there or in layout/tcam_segment.py, never edit by hand.")
    L.append(f"* Drawn segment (layout/tcam_segment.py): {SEG_W:.2f} x {SEG_H:.2f} um, cell pitch {PITCH:.2f} um,"
             f" mode switch {MODE_W:.2f} um wide at {MODE_X:.2f} um, between cells 3 and 4.")
    L.append(f"* Tile outline {TILE_W:.2f} x {TILE_H:.2f} um; rows and segments abut, {SIDE_GAP} um to the side columns.")
    L.append(".include tcam_segment.spice")
    L.append(".include sl_driver.spice")
    L.append(".include wr_driver.spice")
    L.append(".include ml_sa.spice")
    L.append(".include wl_driver.spice")
    L.append(".include ctrl_buf.spice")
    L.append("")
    L.append(".subckt tcam_tile " + " ".join(ports))
    L.append("")
    L.append("* --- supply straps: one for each block type, from the tile's VDD (met4, 4 um wide, half the span) ---")
    for key, (node, span, why) in SUPPLY.items():
        L.append(f"RSUP_{key} VDD {node} {strap_r(span):.4g} $ {span:.1f} um: {why}")
    L.append("")
    L.append("* --- global control lines: fan-out buffer, then the line's wire to each gate it drives ---")
    for name, (params, um, why) in CTRL.items():
        L.append(f"XB{name} {name} {START[name]} VDD_CB VSS ctrl_buf {params} $ {um:.1f} um to the farthest gate"
                 f" ({metal(name):.1f} um of metal): {why}")
        route(L, name)
    L.append("* MODE_EN_N made here from MODE_EN (design review R8); it rests low, so its pull-up is high-Vt.")
    L.append("XMEN_P MODE_EN_N MODE_EN_G VDD_CB VDD_CB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 16 bypass gates; switches only with MODE_EN, never in a search")
    L.append("XMEN_N MODE_EN_N MODE_EN_G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the line low in standby")
    L.append(f"* MODE_EN_N: {farthest('MODE_EN_N'):.1f} um to the farthest gate ({metal('MODE_EN_N'):.1f} um of metal), as MODE_EN's")
    route(L, "MODE_EN_N")
    L.append("")
    L.append(f"* --- search-line and write drivers, one pair a bit column in the driver row; each line runs "
             f"{SL_FIRST} um to entry 0, then {SL_JOINT} um between rows ---")
    for b in range(BITS):
        k = b // 8
        L.append(f"XSLD{b} S{b} SEN_G{k} SL{b}_D SLB{b}_D VDD_SL VSS sl_driver")
        L.append(f"XWRD{b} W{b} WE_G{k} BL{b}_D BLB{b}_D VDD_WD VSS wr_driver")
        for net in ("SL", "SLB", "BL", "BLB"):
            prev = f"{net}{b}_D"
            for e in range(ENTRIES):
                node = f"{net}{b}_{e}"
                wire(L, f"{net}{b}_{e}", prev, node, SL_FIRST if e == 0 else SL_JOINT)
                prev = node
    L.append("")
    L.append(f"* --- word-line drivers in the left column; each word line runs {WL_FIRST} um to segment 3, "
             f"then {WL_JOINT} um between segments ---")
    for e in range(ENTRIES):
        for wl in ("DWL", "MWL"):
            L.append(f"XWLD_{wl}{e} {wl}{e} {wl}{e}_D VDD_WD VSS wl_driver")
            prev = f"{wl}{e}_D"
            for k in (3, 2, 1, 0):
                node = f"{wl}{e}S{k}"
                wire(L, f"{wl}{e}S{k}", prev, node, WL_FIRST if k == 3 else WL_JOINT)
                prev = node
    L.append("")
    L.append(f"* --- array: entry e, segment k; the match line joins segments in {ML_JOINT} um and runs "
             f"{ML_TO_SA} um from segment 0 to the sense amplifier ---")
    for e in range(ENTRIES):
        for k in (3, 2, 1, 0):
            bl = " ".join(f"BL{8 * k + i}_{e}" for i in range(8))
            blb = " ".join(f"BLB{8 * k + i}_{e}" for i in range(8))
            sl = " ".join(f"SL{8 * k + i}_{e}" for i in range(8))
            slb = " ".join(f"SLB{8 * k + i}_{e}" for i in range(8))
            L.append(f"XE{e}S{k} {bl} {blb} {sl} {slb} DWL{e}S{k} MWL{e}S{k} ML{e}S{k} "
                     f"BYP_E{e}S{k} MODE_EN_E{e}S{k} MODE_EN_N_E{e}S{k} VDD_ARR VSS tcam_segment")
        for k in (3, 2, 1):
            wire(L, f"ML{e}_{k}", f"ML{e}S{k}", f"ML{e}S{k - 1}", ML_JOINT)
        wire(L, f"ML{e}SA", f"ML{e}S0", f"ML{e}", ML_TO_SA)
        L.append(f"XSA{e} ML{e} PRE_N_G STB_G MATCH{e} VDD_SA VSS ml_sa")
    L.append("")
    L.append(".ends tcam_tile")
    pathlib.Path(out).write_text("\n".join(L) + "\n")


if __name__ == "__main__":
    main()
