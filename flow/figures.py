"""Figures of the sequencer's flow run (flow/run.sh), read from its reports.

route_violations: the detailed router's last count (its log's last "Number of violations = N"),
    which must agree with the number of violations in its DRC report (one "violation type:" each).
setup_slack_ns, hold_slack_ns: the worst over the corners that flow/sta.tcl timed, one line each,
    "onalt_sta corner=NAME setup_slack_ns=X hold_slack_ns=Y"; every corner asked for must be there
    exactly once.

A missing file, a missing or repeated line, or a value that is no number raises FigureError: the
bench prints no figure and fails.

    python3 flow/figures.py --route-log L --drc-report R --sta CORNER=LOG [--sta CORNER=LOG ...]
"""
import argparse
import math
import pathlib
import re
import sys


class FigureError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\S+?)\.?\s*$", re.M)
STA_LINE = re.compile(r"^onalt_sta\b.*$", re.M)
STA_FIELDS = re.compile(rf"^onalt_sta corner=(\S+) setup_slack_ns=({NUMBER}) hold_slack_ns=({NUMBER})\s*$")


def read(path):
    p = pathlib.Path(path)
    if not p.is_file():
        raise FigureError(f"missing report {path}")
    return p.read_text(errors="replace")


def route_violations(route_log_text, drc_report_text):
    """The router's last violation count, checked against its DRC report."""
    counts = DRT_COUNT.findall(route_log_text)
    if not counts:
        raise FigureError("no 'Number of violations' line in the detailed router's log")
    last = counts[-1]
    if not re.fullmatch(r"\d+", last):
        raise FigureError(f"violation count {last!r} is no whole number")
    n = int(last)
    listed = len(re.findall(r"violation type:", drc_report_text))
    if listed != n:
        raise FigureError(f"the router's log counts {n} violations, its DRC report lists {listed}")
    return n


def sta_slacks(text, corner):
    """(setup_ns, hold_ns) from one corner's log."""
    lines = STA_LINE.findall(text)
    if len(lines) != 1:
        raise FigureError(f"{corner}: {len(lines)} onalt_sta lines (one needed)")
    m = STA_FIELDS.match(lines[0].strip())
    if not m:
        raise FigureError(f"{corner}: garbled line {lines[0]!r}")
    if m[1] != corner:
        raise FigureError(f"{corner}: the log times corner {m[1]}")
    setup, hold = float(m[2]), float(m[3])
    if not (math.isfinite(setup) and math.isfinite(hold)):
        raise FigureError(f"{corner}: slack is not finite")
    return setup, hold


def worst_slacks(per_corner):
    """per_corner: {corner: (setup, hold)} -> (worst setup, its corner, worst hold, its corner)."""
    if not per_corner:
        raise FigureError("no corner timed")
    s_corner = min(per_corner, key=lambda c: per_corner[c][0])
    h_corner = min(per_corner, key=lambda c: per_corner[c][1])
    return per_corner[s_corner][0], s_corner, per_corner[h_corner][1], h_corner


def figures(route_log, drc_report, sta_logs):
    """sta_logs: {corner: path}. Returns the lines the bench prints."""
    n = route_violations(read(route_log), read(drc_report))
    per = {c: sta_slacks(read(p), c) for c, p in sta_logs.items()}
    setup, s_c, hold, h_c = worst_slacks(per)
    out = []
    for c, (s, h) in per.items():
        out.append(f"setup_slack_{c}_ns = {s:.4f}")
        out.append(f"hold_slack_{c}_ns = {h:.4f}")
    out.append(f"sequencer_flow: worst setup at {s_c}, worst hold at {h_c}")
    out.append(f"route_violations = {n}")
    out.append(f"setup_slack_ns = {setup:.4f}")
    out.append(f"hold_slack_ns = {hold:.4f}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--route-log", required=True)
    ap.add_argument("--drc-report", required=True)
    ap.add_argument("--sta", action="append", required=True, metavar="CORNER=LOG")
    a = ap.parse_args(argv)
    sta = {}
    try:
        for item in a.sta:
            corner, sep, path = item.partition("=")
            if not sep or not corner or corner in sta:
                raise FigureError(f"bad --sta {item!r}")
            sta[corner] = path
        lines = figures(a.route_log, a.drc_report, sta)
    except FigureError as e:
        print(f"sequencer_flow: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
