"""ONALT model: a segment's idle leakage per mode and the match line's search delay, with parameters
fitted from block simulations at the same corner (benches/model_leakage.sh, benches/model.sh).
Every figure it gives is the model's."""

import math
import pathlib
import re

# ---------------------------------------------------------------------------------------------
# MODE LEAKAGE (a segment's idle leakage per mode as the sum of its parts; the boundary VGND)
# ---------------------------------------------------------------------------------------------

# A segment's idle current is the sum of what its blocks draw from the rails at VDD (VDD, the match
# line, and VDDD while the header holds it at VDD), each block taken at the levels of the segment's
# two inner rails, VDDD and VGND. Where an on device pins a rail (VDDD at VDD through the header or
# the force device, VGND at ground through a bypass) the level is the rail's; where the mode lets it
# float, the level is solved: the current that the blocks draw from the rail sums to zero there.
#
#   care (LSB care):      VDDD = VDD, VGND = 0
#                         I = 8 (I_vdd + I_ml + I_vddd)care cell + (I_vdd + I_vddd)mode switch
#   boundary (MSB care):  VDDD = VDD; VGND = v_b where n I_vgnd,care(v) + (8 - n) I_vgnd,X(v)
#                         + I_vgnd,switch(v) = 0 (the stacks' leakage meets the diode and the off
#                         bypasses), n = the segment's care bits
#                         I = n (I_vdd + I_ml + I_vddd)care(v_b) + (8 - n) (...)X(v_b) + (I_vdd + I_vddd)switch(v_b)
#   all-X (MSB X):        VGND = 0 (every stack is cut by N8 and both data devices); VDDD = u_x where
#                         8 I_vddd,gated(u) + I_vddd,switch(u) = 0 (the header's and force device's
#                         off-current meets what the gated data cells draw)
#                         I = 8 (I_vdd + I_ml)gated(u_x) + I_vdd,switch(u_x)
#   held off (MODE_EN=0): VDDD = VDD, VGND = 0 whatever the mask; the cells as stored
#                         I = n (...)care + (8 - n) (...)X + (I_vdd + I_vddd)switch, off
#
#   tile = sum over its segments + periphery (mode on or held off); ratio = tile(on) / tile(off)
#
# I_vdd is a block's current from VDD (a cell: its mask cell and its data cell's n-well), I_ml from
# the match line (its stack), I_vddd from VDDD (a cell: its data cell; the mode switch: negative, the
# current that its header and force device deliver), I_vgnd from VGND (a cell: negative, its stack's
# current; the mode switch: its diode and off bypasses). Each is a part fitted from block runs
# (benches/model_leakage.sh): at one bias, or piecewise linear between the points of a sweep of the
# floating rail. Currents in pA, levels in V.

LEAK_MODES = ("care", "bnd", "allx", "off")
SEG_BITS = 8


class LeakageModelError(ValueError):
    """A block result that is missing, garbled or outside what the model can read."""


def leak_curve(points):
    """A part's current against a rail's level: (level, current) pairs, sorted, at least two, no level twice."""
    pts = sorted((float(v), float(i)) for v, i in points)
    if len(pts) < 2:
        raise LeakageModelError(f"a swept part needs two points or more, got {len(pts)}")
    for (v0, _), (v1, _) in zip(pts, pts[1:]):
        if v1 == v0:
            raise LeakageModelError(f"level {v0} given twice")
    for v, i in pts:
        if not (math.isfinite(v) and math.isfinite(i)):
            raise LeakageModelError(f"a point that is not a number: ({v}, {i})")
    return pts


def leak_at(curve, v):
    """The part's current at level v, linear between the two sweep points around it; v outside the sweep fails."""
    if not (curve[0][0] <= v <= curve[-1][0]):
        raise LeakageModelError(f"level {v} outside the sweep {curve[0][0]} to {curve[-1][0]}")
    for (v0, i0), (v1, i1) in zip(curve, curve[1:]):
        if v0 <= v <= v1:
            return i0 + (i1 - i0) * (v - v0) / (v1 - v0)
    raise LeakageModelError(f"level {v} not found in the sweep")


def leak_root(net, levels):
    """The level where net(v), the current drawn from a floating rail, crosses zero from below: the
    rail's settled level. net rises with v (more level, less current in, more out). Looked for on the
    sweep's own levels, then linear between the two around the crossing; no crossing fails."""
    lv = sorted(levels)
    vals = [net(v) for v in lv]
    for k in range(len(lv) - 1):
        a, b = vals[k], vals[k + 1]
        if a == 0:
            return lv[k]
        if a < 0 < b:
            return lv[k] + (lv[k + 1] - lv[k]) * (-a) / (b - a)
    if vals[-1] == 0:
        return lv[-1]
    raise LeakageModelError("no settled level inside the sweep: the rail's current does not change sign "
                            f"(from {vals[0]:.4g} to {vals[-1]:.4g} pA)")


def leak_parts(blocks):
    """The model's parts from the block results. blocks holds, in pA:
      care_cell, x_cell: {vgnd: {"vdd", "ml", "vddd", "vgnd"}} with VDDD at VDD (a care cell storing 1,
          an X cell storing 0);
      gated_cell: {vddd: {"vdd", "ml", "vddd"}} an X cell on a gated rail, VGND at ground;
      mask_care, mask_x: the mask cell alone (the split's mask part; the rest of I_vdd is the n-well);
      switch_bnd: {vgnd: {"vdd", "vddd", "vgnd"}} the mode switch of a boundary segment, VDDD at VDD;
      switch_allx: {vddd: {"vdd", "vddd"}} the mode switch of an all-X segment, VGND at ground;
      switch_care, switch_off_care, switch_off_bnd, switch_off_allx: {"vdd", "vddd"} at VDD and ground;
      periph_on, periph_off: the periphery of one tile at rest, in pA.
    Returns the fitted curves and values; anything missing or not a number fails."""
    def need(key):
        if key not in blocks:
            raise LeakageModelError(f"block result {key!r} missing")
        return blocks[key]

    def num(x, what):
        try:
            x = float(x)
        except (TypeError, ValueError):
            raise LeakageModelError(f"{what}: not a number: {x!r}") from None
        if not math.isfinite(x):
            raise LeakageModelError(f"{what}: not a finite number: {x!r}")
        return x

    def sweep(key, fields):
        data = need(key)
        if not isinstance(data, dict) or len(data) < 2:
            raise LeakageModelError(f"{key}: a sweep of two levels or more is needed")
        out = {}
        for f in fields:
            pts = []
            for v, rec in data.items():
                if not isinstance(rec, dict) or f not in rec:
                    raise LeakageModelError(f"{key} at {v}: current {f!r} missing")
                pts.append((num(v, f"{key} level"), num(rec[f], f"{key} at {v} {f}")))
            out[f] = leak_curve(pts)
        return out

    def point(key, fields):
        rec = need(key)
        if not isinstance(rec, dict):
            raise LeakageModelError(f"{key}: not a block result")
        for f in fields:
            if f not in rec:
                raise LeakageModelError(f"{key}: current {f!r} missing")
        return {f: num(rec[f], f"{key} {f}") for f in fields}

    p = {
        "care_cell": sweep("care_cell", ("vdd", "ml", "vddd", "vgnd")),
        "x_cell": sweep("x_cell", ("vdd", "ml", "vddd", "vgnd")),
        "gated_cell": sweep("gated_cell", ("vdd", "ml", "vddd")),
        "switch_bnd": sweep("switch_bnd", ("vdd", "vddd", "vgnd")),
        "switch_allx": sweep("switch_allx", ("vdd", "vddd")),
    }
    for key in ("switch_care", "switch_off_care", "switch_off_bnd", "switch_off_allx"):
        p[key] = point(key, ("vdd", "vddd"))
    for key in ("mask_care", "mask_x", "periph_on", "periph_off"):
        p[key] = num(need(key), key)
    for key in ("periph_on", "periph_off"):
        if p[key] < 0:
            raise LeakageModelError(f"{key}: the periphery delivers current ({p[key]} pA)")
    return p


def cell_draw(curves, v):
    """A cell's current from the rails at VDD (VDD, match line, VDDD held at VDD), at VGND = v."""
    return leak_at(curves["vdd"], v) + leak_at(curves["ml"], v) + leak_at(curves["vddd"], v)


def boundary_vgnd(p, n_care):
    """The boundary segment's raised ground: n care stacks and 8 - n X stacks feed VGND, the diode
    and the off bypasses drain it; the level where the current drawn from VGND sums to zero."""
    def net(v):
        return (n_care * leak_at(p["care_cell"]["vgnd"], v) + (SEG_BITS - n_care) * leak_at(p["x_cell"]["vgnd"], v)
                + leak_at(p["switch_bnd"]["vgnd"], v))
    return leak_root(net, [v for v, _ in p["switch_bnd"]["vgnd"]])


def allx_vddd(p):
    """An all-X segment's gated data rail: the header's and the force device's off-current (delivered,
    a negative draw) against the eight gated data cells' draw; the level where they cancel."""
    def net(u):
        return SEG_BITS * leak_at(p["gated_cell"]["vddd"], u) + leak_at(p["switch_allx"]["vddd"], u)
    return leak_root(net, [u for u, _ in p["switch_allx"]["vddd"]])


def segment_leakage(p, mode, n_care):
    """One segment's idle current (pA) in a mode, with its split and its rails' levels.
    mode: 'care', 'bnd', 'allx' (mode control on) or 'off' (held off); n_care: its care bits."""
    if mode not in LEAK_MODES:
        raise LeakageModelError(f"unknown mode {mode!r}")
    if not (0 <= n_care <= SEG_BITS):
        raise LeakageModelError(f"care bits {n_care} out of 0..{SEG_BITS}")
    if mode == "care" and n_care != SEG_BITS or mode == "allx" and n_care != 0 \
            or mode == "bnd" and not (0 < n_care < SEG_BITS):
        raise LeakageModelError(f"mode {mode} with {n_care} care bits is not a contiguous mask's segment")
    c, x, n = p["care_cell"], p["x_cell"], n_care
    if mode == "allx":
        u = allx_vddd(p)
        g, s = p["gated_cell"], p["switch_allx"]
        data = -leak_at(s["vddd"], u)
        split = {"data": data,
                 "mask_well": SEG_BITS * leak_at(g["vdd"], u),
                 "stack": SEG_BITS * leak_at(g["ml"], u),
                 "switch": leak_at(s["vdd"], u) - data}
        vddd, vgnd = u, 0.0
    else:
        if mode == "bnd":
            vgnd, s = boundary_vgnd(p, n), p["switch_bnd"]
            sw = leak_at(s["vdd"], vgnd) + leak_at(s["vddd"], vgnd)
        else:
            vgnd = 0.0
            if mode == "care":
                s = p["switch_care"]
            else:
                s = p["switch_off_care" if n == SEG_BITS else "switch_off_allx" if n == 0 else "switch_off_bnd"]
            sw = s["vdd"] + s["vddd"]
        split = {"data": n * leak_at(c["vddd"], vgnd) + (SEG_BITS - n) * leak_at(x["vddd"], vgnd),
                 "mask_well": n * leak_at(c["vdd"], vgnd) + (SEG_BITS - n) * leak_at(x["vdd"], vgnd),
                 "stack": n * leak_at(c["ml"], vgnd) + (SEG_BITS - n) * leak_at(x["ml"], vgnd),
                 "switch": sw}
        vddd = None
    split["mask"] = n * p["mask_care"] + (SEG_BITS - n) * p["mask_x"]
    split["well"] = split["mask_well"] - split["mask"]
    total = split["data"] + split["mask_well"] + split["stack"] + split["switch"]
    return {"pa": total, "split": split, "vddd": vddd, "vgnd": vgnd}


def mask_segments(mask):
    """(mode, care bits) of the four segments of a 32-bit mask, segment 3 (bits 31..24) first.
    Contiguous masks only (ones from bit 31 down): a segment's LSB care makes it all-care, its MSB
    care and LSB X a boundary, its MSB X all-X. Any other mask fails."""
    if not (0 <= mask <= 0xFFFFFFFF):
        raise LeakageModelError(f"mask {mask!r} is not a 32-bit word")
    ones = bin(mask).count("1")
    if mask != ((0xFFFFFFFF << (32 - ones)) & 0xFFFFFFFF):
        raise LeakageModelError(f"mask {mask:08x} is not contiguous from bit 31")
    out = []
    for k in (3, 2, 1, 0):
        seg = (mask >> (SEG_BITS * k)) & 0xFF
        n = bin(seg).count("1")
        out.append(("care" if seg & 1 else "bnd" if seg & 0x80 else "allx", n))
    return out


def prefix_mask(length):
    """The mask word of a prefix length 0..32."""
    if not (0 <= length <= 32):
        raise LeakageModelError(f"prefix length {length} out of 0..32")
    return (0xFFFFFFFF << (32 - length)) & 0xFFFFFFFF


def tile_leakage(p, masks):
    """Idle current (pA) of tiles holding the masks, mode control on and held off: segments counted
    by (mode, care bits), each with its model current, plus one periphery for each four entries
    (a tile of four). Returns on, off, the counts and ratio = on / off."""
    if not masks:
        raise LeakageModelError("no entries")
    counts = {}
    for m in masks:
        for seg in mask_segments(m):
            counts[seg] = counts.get(seg, 0) + 1
    tiles = -(-len(masks) // 4)
    on = tiles * p["periph_on"] + sum(k * segment_leakage(p, mode, n)["pa"] for (mode, n), k in counts.items())
    off = tiles * p["periph_off"] + sum(k * segment_leakage(p, "off", n)["pa"] for (mode, n), k in counts.items())
    if off <= 0:
        raise LeakageModelError(f"the held-off tile draws no current ({off} pA)")
    return {"on_pa": on, "off_pa": off, "ratio": on / off, "counts": counts, "tiles": tiles}


# ---------------------------------------------------------------------------------------------
# SEARCH DELAY (C_ML dV / (I_pd - I_REF) plus the search-line edge and the sense and latch delay)
# ---------------------------------------------------------------------------------------------

# The search bench's delay runs from the missing cell's SLB crossing VDD/2 (rising) to MATCH's fall
# through VDD/2. The model splits it at the match line's fall through the sense trip:
#
#     t_search = t_edge + t_ml + t_sense
#     t_ml     = C_ML * (VDD - V_trip) / I_net,           I_net = I_pd - I_REF
#     t_edge   = T_r * (1/2 - I_ramp / I_net) + C_ML * dV_sl / I_net
#
# t_ml:    the line's fall from VDD to the trip at the full miss current.
# t_edge:  the search-line edge, charge by charge. SLB is taken as a linear ramp of T_r (0 to VDD,
#          centred on its VDD/2 point); over it the stack draws I_ramp on average (its current at
#          each SLB level, less I_REF), not I_net, and the search lines' and PRE_N's edges lift the
#          line by dV_sl before it falls. So the line leaves VDD T_r/2 after the edge, less the
#          ramp's charge, plus the lift's.
# C_ML:    the tile's match line (four extracted segments, the tile's wires, ml_sa's input), fitted
#          from its slope under a known current; dV_sl its lift on a hit by all 32 search lines
#          rising (benches/model/delay_line.sp).
# I_pd:    the single miss's pull-down current through the boundary segment's search bypass (so the
#          boundary ground's rise is in it), I_REF: ml_sa's reference, both averaged over the swing
#          from VDD down to the trip; V_trip from the same ramp; I_ramp from a ramp of the same
#          segment's SLBs with the line at VDD (benches/model/delay_blocks.sp).
# T_r, t_sense: the missing cell's SLB, driven as in the tile's column (four segments on each
#          search line), and ml_sa's trip-to-MATCH delay, on a copy loaded with the fitted C_ML
#          (benches/model/delay_sense.sp).
# Units: fF, V, uA and ns (fF * V / uA = ns).


class BlockRunError(ValueError):
    """A block run's result is missing, garbled or out of its range."""


def read_table(path, names):
    """An ngspice wrdata table written with wr_singlescale and wr_vecnames: a header of vector names,
    then one row of numbers a point. Returns {name: [values]} for the names asked; raises
    BlockRunError on a missing file, a missing name, a row of the wrong width or a non-number."""
    p = pathlib.Path(path)
    if not p.is_file():
        raise BlockRunError(f"{path}: no such block result")
    lines = [ln.split() for ln in p.read_text().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise BlockRunError(f"{path}: fewer than two points")
    head = lines[0]
    cols = {}
    for name in names:
        if head.count(name) != 1:
            raise BlockRunError(f"{path}: vector {name} not in the header once")
        cols[name] = head.index(name)
    rows = []
    for k, row in enumerate(lines[1:], 2):
        if len(row) != len(head):
            raise BlockRunError(f"{path}: line {k} has {len(row)} columns, the header {len(head)}")
        try:
            rows.append([float(x) for x in row])
        except ValueError:
            raise BlockRunError(f"{path}: line {k} is not numbers") from None
    return {name: [r[c] for r in rows] for name, c in cols.items()}


def read_figures(text, names):
    """The last 'name = number' line of each name asked, from a run's output (ngspice's echo may
    print 'name=number'). Raises BlockRunError if one is missing or not a number."""
    got = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not found:
            raise BlockRunError(f"no line '{name} = number'")
        try:
            got[name] = float(found[-1])
        except ValueError:
            raise BlockRunError(f"'{name} = {found[-1]}' is not a number") from None
    return got


def crossing(x, y, level, edge, after=None):
    """The first x after 'after' where y crosses level going 'rise' or 'fall', interpolated
    linearly between points. Raises BlockRunError if it never does."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge {edge!r}: rise or fall")
    for k in range(1, len(x)):
        y0, y1 = y[k - 1], y[k]
        hit = (y0 < level <= y1) if edge == "rise" else (y0 > level >= y1)
        if hit:
            xc = x[k - 1] + (level - y0) * (x[k] - x[k - 1]) / (y1 - y0)
            if after is None or xc > after:
                return xc
    raise BlockRunError(f"no {edge} through {level:g}" + ("" if after is None else f" after {after:g}"))


def value_at(x, y, x0):
    """y at x0, interpolated linearly between the points (in either order)."""
    pts = sorted(zip(x, y))
    for k in range(1, len(pts)):
        (xa, ya), (xb, yb) = pts[k - 1], pts[k]
        if xa <= x0 <= xb:
            return ya if xb == xa else ya + (x0 - xa) * (yb - ya) / (xb - xa)
    raise BlockRunError(f"{x0:g} outside the points")


def mean_over(x, y, lo, hi):
    """The mean of y(x) over lo <= x <= hi (trapezoids on the points inside, ends interpolated)."""
    if not lo < hi:
        raise BlockRunError(f"empty span {lo:g} to {hi:g}")
    if not (min(x) <= lo and max(x) >= hi):
        raise BlockRunError(f"span {lo:g} to {hi:g} outside the points")
    pts = sorted(zip(x, y))
    xs = [p[0] for p in pts]
    ys = [p[1] for p in pts]

    def at(v):
        for k in range(1, len(xs)):
            if xs[k - 1] <= v <= xs[k]:
                if xs[k] == xs[k - 1]:
                    return ys[k]
                return ys[k - 1] + (v - xs[k - 1]) * (ys[k] - ys[k - 1]) / (xs[k] - xs[k - 1])
        raise BlockRunError(f"{v:g} outside the points")

    seg = [(lo, at(lo))] + [(a, b) for a, b in zip(xs, ys) if lo < a < hi] + [(hi, at(hi))]
    area = sum((seg[k][0] - seg[k - 1][0]) * (seg[k][1] + seg[k - 1][1]) / 2 for k in range(1, len(seg)))
    return area / (hi - lo)


def sense_trip_v(v_ml, v_so, vdd):
    """ml_sa's trip: the match line where the sense output falls through VDD/2 as the line rises
    (the sense bench's definition); the output must start above 0.9 VDD and end below 0.1 VDD."""
    if v_so[0] < 0.9 * vdd or v_so[-1] > 0.1 * vdd:
        raise BlockRunError("the sense output does not swing from high to low over the sweep")
    return crossing(v_ml, v_so, vdd / 2, "fall")


def fit_c_ml_ff(i_ua, t_hi_ns, t_lo_ns, v_hi, v_lo):
    """A line's capacitance from its slope under a known current: C = I dt / dV (fF)."""
    if not (i_ua > 0 and t_lo_ns > t_hi_ns and v_hi > v_lo):
        raise BlockRunError("a capacitance fit needs a current, a fall and a later lower level")
    return i_ua * (t_lo_ns - t_hi_ns) / (v_hi - v_lo)


def ml_fall_ns(c_ml_ff, dv_v, ipd_ua, iref_ua):
    """The match line's fall through dV: C_ML dV / (I_pd - I_REF)."""
    if not (c_ml_ff > 0 and dv_v > 0 and ipd_ua > 0 and iref_ua >= 0):
        raise BlockRunError("C_ML, dV and I_pd must be positive, I_REF not negative")
    if ipd_ua <= iref_ua:
        raise BlockRunError(f"I_pd {ipd_ua:g} uA does not beat I_REF {iref_ua:g} uA: the miss never trips")
    return c_ml_ff * dv_v / (ipd_ua - iref_ua)


def ramp_ns(t10_ns, t90_ns):
    """A linear ramp's full time from its 10 and 90 % points: (t90 - t10) / 0.8."""
    if not t90_ns > t10_ns:
        raise BlockRunError(f"90 % point {t90_ns:g} ns not after the 10 % point {t10_ns:g} ns")
    return (t90_ns - t10_ns) / 0.8


def edge_ns(t_ramp_ns, iramp_ua, inet_ua, c_ml_ff, dv_sl_v):
    """The search-line edge: T_r (1/2 - I_ramp / I_net) + C_ML dV_sl / I_net."""
    if not (t_ramp_ns > 0 and inet_ua > 0 and c_ml_ff > 0):
        raise BlockRunError("the edge needs a ramp time, a net current and a capacitance")
    if not 0 <= iramp_ua <= inet_ua:
        raise BlockRunError(f"the ramp's current {iramp_ua:g} uA outside 0 to I_net {inet_ua:g} uA")
    return t_ramp_ns * (0.5 - iramp_ua / inet_ua) + c_ml_ff * dv_sl_v / inet_ua


def search_delay_ns(c_ml_ff, vdd, trip_v, ipd_ua, iref_ua, t_sense_ns, t_edge_ns=0.0):
    """The search delay, SLB at VDD/2 to MATCH at VDD/2:
    t_edge + C_ML (VDD - V_trip) / (I_pd - I_REF) + t_sense."""
    if not 0 < trip_v < vdd:
        raise BlockRunError(f"trip {trip_v:g} V outside 0 to VDD {vdd:g} V")
    if not t_sense_ns > 0:
        raise BlockRunError("the sense and latch delay must be positive")
    return t_edge_ns + ml_fall_ns(c_ml_ff, vdd - trip_v, ipd_ua, iref_ua) + t_sense_ns


def delay_error_pct(model_ns, tr_ns):
    """100 |model - transistors| / transistors."""
    if not (model_ns > 0 and tr_ns > 0):
        raise BlockRunError("both delays must be positive")
    return 100 * abs(model_ns - tr_ns) / tr_ns
