#!/usr/bin/env python3
"""Hold noise margin of the mask cell from the two VTCs that benches/snm.sp writes.

VTC 1 (snm_vtc1.txt) is the inverter from MB to M, VTC 2 (snm_vtc2.txt) the one from M to MB; each
file has a header line and rows of sweep, input, output in volts. In the plane x = V(M), y = V(MB)
the first is the curve (out1, in1), the second (in2, out2). The largest square between the two
curves in a lobe has two opposite corners on them along a line of slope +1 (Seevinck, List and
Lohstroh, "Static-noise margin analysis of MOS SRAM cells", IEEE Journal of Solid-State Circuits,
1987), so its side is the largest difference in x between the curves along the lines y = x + c.
The lobe with MB high (c > 0 side) and the one with M high each give one square; the hold margin is
the smaller. Prints lobe_mb_high_mv, lobe_m_high_mv and hold_snm_mv; exits non-zero, with no
figure, on a missing, short or garbled file, a VTC that does not invert, or a sweep that does not
span 0 to VDD (SIGNOFF_VDD).
"""
import math
import os
import sys

MIN_ROWS = 50
SPAN_TOL_V = 0.005


class DataError(Exception):
    pass


def read_vtc(path, vdd):
    """Returns (inp, out) lists from one VTC file, checked."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise DataError(f"{path}: {e.strerror}")
    if len(lines) < MIN_ROWS + 1:
        raise DataError(f"{path}: {len(lines) - 1} rows, at least {MIN_ROWS} needed")
    header = lines[0].split()
    if len(header) != 3:
        raise DataError(f"{path}: header has {len(header)} names, 3 expected")
    try:
        [float(h) for h in header]
    except ValueError:
        pass
    else:
        raise DataError(f"{path}: first line is numbers, a header was expected")
    inp, out = [], []
    for n, ln in enumerate(lines[1:], start=2):
        cols = ln.split()
        if len(cols) != 3:
            raise DataError(f"{path}:{n}: {len(cols)} columns, 3 expected")
        try:
            vals = [float(c) for c in cols]
        except ValueError:
            raise DataError(f"{path}:{n}: not a number: {ln!r}")
        if not all(math.isfinite(v) for v in vals):
            raise DataError(f"{path}:{n}: not finite: {ln!r}")
        inp.append(vals[1])
        out.append(vals[2])
    for a, b in zip(inp, inp[1:]):
        if b <= a:
            raise DataError(f"{path}: input not rising ({a} then {b})")
    if inp[0] > SPAN_TOL_V or inp[-1] < vdd - SPAN_TOL_V:
        raise DataError(f"{path}: input spans {inp[0]:.4f} to {inp[-1]:.4f} V, not 0 to {vdd} V")
    if not out[0] - out[-1] > 0.5 * vdd:
        raise DataError(f"{path}: output {out[0]:.3f} to {out[-1]:.3f} V does not invert")
    return inp, out


def interp(x, xs, ys):
    """Linear interpolation in a rising table xs; None outside it."""
    if x < xs[0] or x > xs[-1]:
        return None
    lo, hi = 0, len(xs) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if xs[mid] <= x:
            lo = mid
        else:
            hi = mid
    if xs[hi] == xs[lo]:
        return ys[lo]
    return ys[lo] + (ys[hi] - ys[lo]) * (x - xs[lo]) / (xs[hi] - xs[lo])


def lobes(vtc1, vtc2):
    """Largest squares (V) of the lobe with MB high and of the lobe with M high."""
    in1, out1 = vtc1
    in2, out2 = vtc2
    # curve 1: points (x, y) = (out1, in1); along it c = y - x rises with the sweep
    c1 = [i - o for i, o in zip(in1, out1)]
    x1 = list(out1)
    # curve 2: points (x, y) = (in2, out2); c = y - x falls with the sweep, so reverse it
    c2 = [o - i for i, o in zip(in2, out2)][::-1]
    x2 = list(in2)[::-1]
    for name, cs in (("VTC 1", c1), ("VTC 2", c2)):
        for a, b in zip(cs, cs[1:]):
            if b < a:
                raise DataError(f"{name} rises somewhere: it is not an inverter's curve")
    lo = max(c1[0], c2[0])
    hi = min(c1[-1], c2[-1])
    if not hi > lo:
        raise DataError("the two curves share no diagonal")
    grid = sorted(set(c for c in c1 + c2 if lo <= c <= hi))
    best_mb_high = best_m_high = -math.inf
    for c in grid:
        xa = interp(c, c1, x1)
        xb = interp(c, c2, x2)
        if xa is None or xb is None:
            continue
        d = xb - xa
        best_mb_high = max(best_mb_high, d)
        best_m_high = max(best_m_high, -d)
    return max(best_mb_high, 0.0), max(best_m_high, 0.0)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm_post: no run folder (argument or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    vdd_s = os.environ.get("SIGNOFF_VDD")
    try:
        vdd = float(vdd_s)
    except (TypeError, ValueError):
        print(f"snm_post: SIGNOFF_VDD is {vdd_s!r}, not a voltage", file=sys.stderr)
        return 2
    try:
        vtc1 = read_vtc(os.path.join(folder, "snm_vtc1.txt"), vdd)
        vtc2 = read_vtc(os.path.join(folder, "snm_vtc2.txt"), vdd)
        mb_high, m_high = lobes(vtc1, vtc2)
    except DataError as e:
        print(f"snm_post: {e}", file=sys.stderr)
        return 1
    print(f"lobe_mb_high_mv = {mb_high * 1e3:.2f}")
    print(f"lobe_m_high_mv = {m_high * 1e3:.2f}")
    print(f"hold_snm_mv = {min(mb_high, m_high) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
