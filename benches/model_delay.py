"""The model bench's delay half (benches/model.sh): runs the block decks of benches/model/ and a copy
of the search bench at the corner that signoff gives, fits the model's parameters
(model/onalt_model.py, SEARCH DELAY) and prints the model's search delay beside the transistors'.

Both delays run from the missing cell's SLB (entry 2, bit 12) rising through VDD/2 to MATCH2's fall
through VDD/2, the points of benches/search_figures.inc. Every deck goes through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in $SIGNOFF_DIR, one ngspice at a time; nothing is read from another bench's runs.
Any failed simulation or missing figure raises, and the bench exits non-zero."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import onalt_model as model  # noqa: E402

DECKS = ROOT / "benches" / "model"
TABLE_IC = ROOT / "build" / "ic" / "lpm4_final_on_xt.spice"  # make ic
TILE = ROOT / "cells" / "tcam_tile.spice"
SEARCH = ROOT / "benches" / "search.sp"
STORED = ("m", "mb", "d", "db")
LINE_T_ON_NS = 3.5  # the known currents of benches/model/delay_line.sp start here


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"${name} is not set: run through signoff")
    return value


def with_corner(lines, header, netlist):
    """A deck's title line, then the corner's header and netlist, then the rest."""
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def run_ngspice(deck, work, minutes):
    """Runs one deck in batch mode, its output streamed to DECK.log; returns the output."""
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        try:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{deck.name}: ngspice took more than {minutes} min") from None
    text = log.read_text()
    if done.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exit {done.returncode} (see {log})")
    bad = re.findall(r"(?im)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*)$", text)
    if bad:
        raise BenchError(f"{deck.name}: {bad[0].strip()} (see {log})")
    return text


def entry_state(seg_names, keyword):
    """The table's stored nodes (M, MB, D, DB of each cell) of the tile segments named, from the
    search bench's table (build/ic/lpm4_final_on_xt.spice, written by make ic), as keyword lines (.ic or .nodeset)
    on the deck's instances: seg_names maps a tile segment (xe2s1) to the deck's instance (xs)."""
    found = re.findall(r"v\(xt\.(xe\ds\d)\.([a-z]+)(\d)\)=(\S+)", TABLE_IC.read_text())
    items = [f"v({seg_names[seg]}.{node}{bit})={val}" for seg, node, bit, val in found
             if seg in seg_names and node in STORED]
    if len(items) != 32 * len(seg_names):
        raise BenchError(f"{TABLE_IC.name}: {len(items)} stored nodes for {sorted(seg_names)}, not {32 * len(seg_names)}")
    return "".join(f"{keyword} " + " ".join(items[k:k + 6]) + "\n" for k in range(0, len(items), 6))


def ml_wire_e2():
    """Entry 2's match-line wires as the tile netlist has them (tools/gen_tile.py's floor plan)."""
    ports = ("ML2S3", "ML2S2", "ML2S1", "ML2S0", "ML2", "VSS")
    lines = [ln for ln in TILE.read_text().splitlines() if re.match(r"^[RC]ML2(_\d|SA)", ln)]
    for ln in lines:
        nodes = ln.split()[1:3]
        if any(n not in ports for n in nodes):
            raise BenchError(f"{TILE.name}: match-line wire {ln.split()[0]} reaches {nodes}")
    if sum(ln.startswith("R") for ln in lines) < 4:
        raise BenchError(f"{TILE.name}: fewer than four match-line wire sections on entry 2")
    return ".subckt ml_wire_e2 " + " ".join(ports) + "\n" + "\n".join(lines) + "\n.ends ml_wire_e2\n"


def wiring_ff(text, subckt, net=None):
    """The wiring capacitance (fF) in subcircuit subckt of a netlist: every capacitor with a
    terminal on net (any case), or every capacitor where net is None. Raises BenchError if the
    subcircuit is missing, a capacitor's value is not a number, or none is found."""
    m = re.search(rf"(?ims)^\.subckt\s+{subckt}\s[^\n]*\n(.*?)^\.ends\b", text)
    if not m:
        raise BenchError(f"no .subckt {subckt} in the netlist")
    total, found = 0.0, 0
    for line in m[1].splitlines():
        f = line.split()
        if not f or f[0][0].upper() != "C":
            continue
        if net is not None and net.lower() not in (f[1].lower(), f[2].lower()):
            continue
        try:
            total += float(f[3])
        except (IndexError, ValueError):
            raise BenchError(f"{subckt}: a capacitor this reader cannot read: {line.strip()}") from None
        found += 1
    if not found:
        raise BenchError(f"{subckt}: no wiring capacitor" + (f" on {net}" if net else ""))
    return 1e15 * total


def ml_metal_ff(netlist_text, wire_text):
    """The metal part of C_ML: the extracted segment's wiring on its match line, four segments an
    entry, and the tile's match-line wires between them and to ml_sa (entry 2's)."""
    seg_ff = wiring_ff(netlist_text, "tcam_segment", "ML")
    return seg_ff, 4 * seg_ff + wiring_ff(wire_text, "ml_wire_e2")


def tile_deck(work, header, netlist):
    """The search bench's deck, on the tile netlist without its leaves' .include lines, so that
    the extracted tcam_segment of $SIGNOFF_NETLIST (and the leaves listed with it) is what runs."""
    tile = TILE.read_text().splitlines()
    kept = [ln for ln in tile if not re.match(r"(?i)^\s*\.include\b", ln)]
    if len(kept) == len(tile) or not any(ln.lower().startswith(".subckt tcam_tile ") for ln in kept):
        raise BenchError(f"{TILE.name}: no leaf .include lines, or no tcam_tile")
    (work / "tile_noleaves.spice").write_text("\n".join(kept) + "\n")
    swaps = {".include cells/tcam_tile.spice": f".include {work / 'tile_noleaves.spice'}",
             ".include build/ic/lpm4_final_push_xt.spice": f".include {ROOT / 'build/ic/lpm4_final_push_xt.spice'}",
             ".include search_figures.inc": f".include {ROOT / 'benches/search_figures.inc'}"}
    lines = SEARCH.read_text().splitlines()
    for old in swaps:
        if sum(ln.strip() == old for ln in lines) != 1:
            raise BenchError(f"{SEARCH.name}: '{old}' not found once")
    lines = [swaps.get(ln.strip(), ln) for ln in lines]
    rest = [ln for ln in lines if re.match(r"(?i)^\s*\.include\b", ln) and ln not in swaps.values()]
    if rest:
        raise BenchError(f"{SEARCH.name}: an include the copy does not know: {rest[0]}")
    deck = work / "delay_tile.sp"
    deck.write_text(with_corner(lines, header, netlist))
    return deck


def block_deck(name, work, header, netlist):
    deck = work / name
    deck.write_text(with_corner((DECKS / name).read_text().splitlines(), header, netlist))
    return deck


def fit_blocks(dat, vdd):
    """delay_blocks.dat: the trip, then I_pd, I_REF (uA) and the boundary VGND (mV), each the mean
    over the swing from VDD down to the trip. The missing cell must hold D = 1 with care (M = 1)
    over that swing, and the run's VDD must be the corner's."""
    sw = model.read_table(dat, ["v(ml)", "i(vipd)", "i(viref)", "v(xs.vgnd)", "v(xsa.so)",
                                "v(xs.d4)", "v(xs.db4)", "v(xs.m4)", "v(vdd)", "v(slbr)", "i(vist)",
                                "v(xs2.d4)"])
    if abs(sw["v(vdd)"][0] - vdd) > 1e-6:
        raise BenchError(f"delay_blocks: VDD {sw['v(vdd)'][0]} V, the corner's {vdd} V")
    v_ml = sw["v(ml)"]
    trip_v = model.sense_trip_v(v_ml, sw["v(xsa.so)"], vdd)
    for k, v in enumerate(v_ml):
        if trip_v <= v <= vdd and not (sw["v(xs.d4)"][k] > 0.9 * vdd and sw["v(xs.db4)"][k] < 0.1 * vdd
                                       and sw["v(xs.m4)"][k] > 0.9 * vdd):
            raise BenchError(f"delay_blocks: the missing cell does not hold D = 1, care at ML = {v:.3f} V")
    ipd_ua = model.mean_over(v_ml, [1e6 * i for i in sw["i(vipd)"]], trip_v, vdd)
    iref_ua = model.mean_over(v_ml, [1e6 * i for i in sw["i(viref)"]], trip_v, vdd)
    vgnd_mv = model.mean_over(v_ml, [1e3 * v for v in sw["v(xs.vgnd)"]], trip_v, vdd)
    if min(sw["v(xs2.d4)"]) < 0.9 * vdd:
        raise BenchError("delay_blocks: the ramped copy's missing cell does not hold D = 1")
    # over the edge the line is at VDD, where the reference draws its value at VDD
    iref_vdd_ua = 1e6 * model.value_at(v_ml, sw["i(viref)"], vdd)
    iramp_ua = model.mean_over(sw["v(slbr)"], [1e6 * i for i in sw["i(vist)"]], 0.0, vdd) - iref_vdd_ua
    return trip_v, ipd_ua, iref_ua, vgnd_mv, iramp_ua


def fit_line(dat, vdd, trip_v, t_on_ns):
    """delay_line.dat: C_ML of the tile's line (T) and of the sense copy's own line (C), each from
    its fall from 0.97 VDD to the trip under the bench current that starts at t_on_ns; and line T's
    lift above VDD on the hit, its mean over the 80 ps before t_on_ns."""
    ln = model.read_table(dat, ["time", "v(mlt)", "v(mlc)", "i(vitt)", "i(vitc)", "v(tsl12)", "v(tslb12)"])
    t_ns = [1e9 * t for t in ln["time"]]
    if not (model.value_at(t_ns, ln["v(tsl12)"], t_on_ns - 0.05) > 0.9 * vdd
            and model.value_at(t_ns, ln["v(tslb12)"], t_on_ns - 0.05) < 0.1 * vdd):
        raise BenchError("delay_line: bit 12's search lines did not take the hit key before the test current")
    dv_sl_v = model.mean_over(t_ns, ln["v(mlt)"], t_on_ns - 0.1, t_on_ns - 0.02) - vdd
    v_hi = 0.97 * vdd
    caps = []
    for line, amm in (("v(mlt)", "i(vitt)"), ("v(mlc)", "i(vitc)")):
        t_hi = model.crossing(t_ns, ln[line], v_hi, "fall", after=t_on_ns)
        t_lo = model.crossing(t_ns, ln[line], trip_v, "fall", after=t_hi)
        i_ua = model.mean_over(t_ns, [1e6 * i for i in ln[amm]], t_hi, t_lo)
        caps.append(model.fit_c_ml_ff(i_ua, t_hi, t_lo, v_hi, trip_v))
    c_ml_ff, c_copy_ff = caps
    if c_ml_ff <= c_copy_ff:
        raise BenchError(f"the sense copy's own line ({c_copy_ff:.1f} fF) is not lighter than C_ML ({c_ml_ff:.1f} fF)")
    return c_ml_ff, c_copy_ff, dv_sl_v


def fit_sense(dat, vdd, trip_v):
    """delay_sense.dat: the sense and latch delay, from the copy's line falling through the trip to
    MATCH falling through VDD/2, both after the missing cell's SLB rises through VDD/2; the copy's
    own time from that SLB edge to the trip; and that SLB's ramp time T_r from its 10 and 90 %
    points."""
    se = model.read_table(dat, ["time", "v(slb4)", "v(ml)", "v(match)"])
    t_ns = [1e9 * t for t in se["time"]]
    t_sl = model.crossing(t_ns, se["v(slb4)"], vdd / 2, "rise")
    t_trip = model.crossing(t_ns, se["v(ml)"], trip_v, "fall", after=t_sl)
    t_match = model.crossing(t_ns, se["v(match)"], vdd / 2, "fall", after=t_sl)
    if t_match <= t_trip:
        raise BenchError(f"delay_sense: MATCH fell ({t_match:.3f} ns) before the line reached the trip ({t_trip:.3f} ns)")
    t10 = model.crossing(t_ns, se["v(slb4)"], 0.1 * vdd, "rise")
    t90 = model.crossing(t_ns, se["v(slb4)"], 0.9 * vdd, "rise", after=t10)
    if not t10 < t_sl < t90:
        raise BenchError("delay_sense: SLB4's VDD/2 point is not between its 10 and 90 % points")
    return t_match - t_trip, t_trip - t_sl, model.ramp_ns(t10, t90)


def read_tile(text):
    """The copy of the search bench: its delay_ns; the search must read its vector without errors."""
    tr = model.read_figures(text, ["delay_ns", "errors"])
    if tr["errors"] != 0:
        raise BenchError(f"the transistor search read {tr['errors']:g} wrong MATCH bits")
    return tr["delay_ns"]


def main():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    work = pathlib.Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    for old in work.glob("delay_*.dat"):
        old.unlink()

    # I_pd, VGND, I_REF and the trip: one ramp of the match line (benches/model/delay_blocks.sp)
    (work / "delay_state_ic.spice").write_text(entry_state({"xe2s1": "xs"}, ".ic") + entry_state({"xe2s1": "xs2"}, ".ic"))
    run_ngspice(block_deck("delay_blocks.sp", work, header, netlist), work, 5)
    trip_v, ipd_ua, iref_ua, vgnd_mv, iramp_ua = fit_blocks(work / "delay_blocks.dat", vdd)

    # C_ML: entry 2's line and the sense copy's own, each under a known current (delay_line.sp)
    (work / "delay_line_ic.spice").write_text(
        entry_state({"xe2s3": "xl3", "xe2s2": "xl2", "xe2s1": "xl1", "xe2s0": "xl0"}, ".ic")
        + entry_state({"xe2s1": "xc"}, ".ic"))
    wire = ml_wire_e2()
    (work / "delay_ml_wire.spice").write_text(wire)
    ml_seg_wire_ff, c_ml_metal_ff = ml_metal_ff(pathlib.Path(netlist).read_text(), wire)
    run_ngspice(block_deck("delay_line.sp", work, header, netlist), work, 5)
    c_ml_ff, c_copy_ff, dv_sl_v = fit_line(work / "delay_line.dat", vdd, trip_v, LINE_T_ON_NS)

    # the sense and latch delay on a copy loaded with the fitted C_ML (delay_sense.sp)
    (work / "delay_sense_ic.spice").write_text(entry_state({"xe2s1": "xc", "xe0s1": "xo0", "xe1s1": "xo1",
                                                            "xe3s1": "xo3"}, ".ic"))
    (work / "delay_cadd.spice").write_text(f".param c_add={c_ml_ff - c_copy_ff:.4f}f\n")
    run_ngspice(block_deck("delay_sense.sp", work, header, netlist), work, 5)
    t_sense_ns, t_ml_copy_ns, t_ramp_ns = fit_sense(work / "delay_sense.dat", vdd, trip_v)

    t_edge_ns = model.edge_ns(t_ramp_ns, iramp_ua, ipd_ua - iref_ua, c_ml_ff, dv_sl_v)
    delay_model_ns = model.search_delay_ns(c_ml_ff, vdd, trip_v, ipd_ua, iref_ua, t_sense_ns, t_edge_ns)
    t_ml_ns = model.ml_fall_ns(c_ml_ff, vdd - trip_v, ipd_ua, iref_ua)

    # the transistors: the search bench's deck at the same corner
    delay_tr_ns = read_tile(run_ngspice(tile_deck(work, header, netlist), work, 15))

    print("model: both delays run from the missing cell's SLB (entry 2, bit 12) rising through VDD/2"
          " to MATCH2 falling through VDD/2")
    figures = {"delay_model_ns": delay_model_ns, "delay_tr_ns": delay_tr_ns,
               "delay_error_pct": model.delay_error_pct(delay_model_ns, delay_tr_ns),
               "ipd_ua": ipd_ua, "vgnd_mv": vgnd_mv, "iref_ua": iref_ua, "trip_v": trip_v,
               "c_ml_ff": c_ml_ff, "c_ml_metal_ff": c_ml_metal_ff, "ml_seg_wire_ff": ml_seg_wire_ff,
               "t_sense_ns": t_sense_ns, "t_ml_ns": t_ml_ns, "t_edge_ns": t_edge_ns,
               "t_ramp_ns": t_ramp_ns, "iramp_ua": iramp_ua, "dv_sl_mv": 1e3 * dv_sl_v,
               "c_copy_ff": c_copy_ff, "t_ml_copy_ns": t_ml_copy_ns}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.BlockRunError, OSError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
