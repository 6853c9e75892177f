#!/usr/bin/env python3
"""Driver of the model_leakage command bench (benches/model_leakage.sh).

At the corner that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, SIGNOFF_VDD), it
writes four decks from benches/model/*.sp into $SIGNOFF_DIR, runs each in ngspice (one thread each,
two at a time), and reads what they print:
  leak_cells    tcam_cell as a care cell and an X cell over a sweep of VGND, as a gated X cell over a
                sweep of VDDD, and the mask cell alone (the model's cell parts);
  leak_switch   seg_mode in the boundary state over a sweep of VGND, in the all-X state over a sweep
                of VDDD, and at the all-care and held-off states (the header, force, footer diode
                and bypass parts);
  leak_periph   one of each periphery block at rest;
  leak_segments extracted tcam_segment instances of the test table, one of each mode and the same
                three held off (the transistors' side).
Every deck runs at gmin 1e-16 and abstol 1e-15 (pass 1), then again at gmin 1e-17 (pass 2, the
10 x lower floor of design review R1 and R21), each an idle transient from an operating point found
without uic, with the stored nodes held by .ic there and free after. Nothing is cached: every run
simulates every block.

Prints "name = number" lines (see FIGURES below) and exits non-zero when a simulation fails or a
figure is missing.

tr_ratio, the transistors' ratio, is a sum of segment runs: the extracted segments measured one by
one, times the test table's counts of each mode, plus the periphery blocks at rest. It is not the
whole-tile leakage bench (benches/leakage.sp), which simulates the whole tile in each state.
"""
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import onalt_model as om  # noqa: E402
import prefix_lengths  # noqa: E402
import tcam_table  # noqa: E402

CASE = ROOT / "tests" / "cases" / "lpm4.case"
GMIN = {1: 1e-16, 2: 1e-17}
TSTEP, TSTOP = 1e-3, 20e-3
# VGND sweep (V): the boundary ground settles at a few mV (leakage bench: 1.4 to 7.5 mV)
VGND_LEVELS = [0.0, 0.001, 0.002, 0.003, 0.004, 0.005, 0.006, 0.008, 0.010, 0.013, 0.016, 0.020,
               0.025, 0.032, 0.040, 0.050, 0.064]
# VDDD sweep (V), then fractions of VDD up to VDD: the gated rail settles at 13 to 370 mV
VDDD_LEVELS = [0.0, 0.005, 0.010, 0.020, 0.030, 0.050, 0.075, 0.100, 0.150, 0.200, 0.250, 0.300,
               0.350, 0.400, 0.500, 0.600, 0.800, 1.000, 1.200]
VDDD_FRACTIONS = [0.9, 0.95, 0.98, 1.0]
PERIPH_COUNTS = {"p_sl": 32, "p_wr": 32, "p_wl": 8, "p_sa": 4, "p_cb": 1}
STATE_TOL = 0.1  # a stored node must end within 10 % of VDD of its rail


class BenchError(RuntimeError):
    pass


def vddd_levels(vdd):
    lv = sorted(set([v for v in VDDD_LEVELS if v < vdd * VDDD_FRACTIONS[0]] + [round(f * vdd, 6) for f in VDDD_FRACTIONS]))
    return lv


# ---------------------------------------------------------------------------------------------
# DECKS
# ---------------------------------------------------------------------------------------------

def cell_instances(vdd):
    """Instance lines of leak_cells and the reads: {name: (source or node, kind)}."""
    L, reads = [], {}
    for kind, m, d in (("cc", 1, 1), ("cx", 0, 0)):
        for j, v in enumerate(VGND_LEVELS):
            n = f"{kind}{j}"
            L += [f"V{n}D {n}_vddd 0 {{vdd}}", f"V{n}V {n}_vdd 0 {{vdd}}", f"V{n}M {n}_ml 0 {{vdd}}",
                  f"V{n}G {n}_vgnd 0 {v!r}",
                  f"X{n} 0 0 0 0 0 0 {n}_ml {n}_vgnd {n}_vddd {n}_vdd 0 {n}_m {n}_mb {n}_d {n}_db tcam_cell",
                  f".ic v({n}_m)={'{vdd}' if m else 0} v({n}_mb)={0 if m else '{vdd}'} "
                  f"v({n}_d)={'{vdd}' if d else 0} v({n}_db)={0 if d else '{vdd}'}"]
            for s in "DVMG":
                reads[f"i_v{n}{s.lower()}"] = (f"v{n}{s.lower()}", "i")
            for node, level in (("m", m), ("mb", 1 - m), ("d", d), ("db", 1 - d)):
                reads[f"v_{n}_{node}"] = (f"{n}_{node}", "v", level)
    for j, u in enumerate(vddd_levels(vdd)):
        n = f"cg{j}"
        L += [f"V{n}D {n}_vddd 0 {u!r}", f"V{n}V {n}_vdd 0 {{vdd}}", f"V{n}M {n}_ml 0 {{vdd}}",
              f"X{n} 0 0 0 0 0 0 {n}_ml 0 {n}_vddd {n}_vdd 0 {n}_m {n}_mb {n}_d {n}_db tcam_cell",
              f".ic v({n}_m)=0 v({n}_mb)={{vdd}} v({n}_d)=0"]
        for s in "DVM":
            reads[f"i_v{n}{s.lower()}"] = (f"v{n}{s.lower()}", "i")
        reads[f"v_{n}_m"] = (f"{n}_m", "v", 0)
        reads[f"v_{n}_mb"] = (f"{n}_mb", "v", 1)
    for n in ("moc", "mox"):
        reads[f"i_v{n}"] = (f"v{n}", "i")
    reads["v_moc_m"] = ("moc_m", "v", 1)
    reads["v_mox_m"] = ("mox_m", "v", 0)
    return L, reads


def switch_instances(vdd):
    L, reads = [], {}
    for j, v in enumerate(VGND_LEVELS):
        n = f"sb{j}"
        L += [f"V{n}D {n}_vddd 0 {{vdd}}", f"V{n}V {n}_vdd 0 {{vdd}}", f"V{n}G {n}_vgnd 0 {v!r}",
              f"X{n} 0 0 0 vgh 0 {n}_vddd {n}_vgnd {n}_vdd 0 seg_mode"]
        for s in "DVG":
            reads[f"i_v{n}{s.lower()}"] = (f"v{n}{s.lower()}", "i")
    for j, u in enumerate(vddd_levels(vdd)):
        n = f"sx{j}"
        L += [f"V{n}D {n}_vddd 0 {u!r}", f"V{n}V {n}_vdd 0 {{vdd}}",
              f"X{n} vgh 0 0 vgh 0 {n}_vddd 0 {n}_vdd 0 seg_mode"]
        for s in "DV":
            reads[f"i_v{n}{s.lower()}"] = (f"v{n}{s.lower()}", "i")
    for n in ("sc", "soc", "sob", "sox"):
        for s in "dvg":
            reads[f"i_v{n}{s}"] = (f"v{n}{s}", "i")
    return L, reads


def periph_reads():
    return {f"i_v{n}": (f"v{n}", "i") for n in ("p_sl", "p_wr", "p_wl", "p_sa", "p_cb", "p_mt", "p_mr")} | \
        {"v_xpsa_l": ("xpsa.l", "v", 0)}


def table_segments():
    """The test table's segments: {(mode, care bits): count}, and one (data, mask) byte pair of each
    mode, the first in the table's order (entry 0 to 3, segment 3 to 0)."""
    initial, program = tcam_table.parse_case(CASE.read_text())
    table = tcam_table.final_table(initial, program)
    counts, first, masks = {}, {}, []
    for e in range(tcam_table.ENTRIES):
        data, mask = table[e]
        masks.append(mask)
        for k, (mode, n) in zip((3, 2, 1, 0), om.mask_segments(mask)):
            counts[(mode, n)] = counts.get((mode, n), 0) + 1
            first.setdefault(mode, ((data >> (8 * k)) & 0xFF, (mask >> (8 * k)) & 0xFF))
    return counts, first, masks


def segment_instances(first):
    """Extracted segments: one of each mode, mode control on, and the same three held off."""
    L, reads = [], {}
    for tag, mode, on in (("c", "care", 1), ("b", "bnd", 1), ("x", "allx", 1),
                          ("oc", "care", 0), ("ob", "bnd", 0), ("ox", "allx", 0)):
        data, mask = first[mode]
        n = f"xs{tag}"
        me, men = ("vgh", "0") if on else ("0", "vgh")
        L += [f"V{n}V {n}_vdd 0 {{vdd}}", f"V{n}M {n}_ml 0 {{vdd}}",
              f"{n} " + " ".join(["0"] * 34) + f" {n}_ml 0 {me} {men} {n}_vdd 0 tcam_segment"]
        gated = on and mode == "allx"
        ic = []
        for i in range(8):
            m, d = (mask >> i) & 1, (data >> i) & 1
            ic += [f"v({n}.m{i})={'{vdd}' if m else 0}", f"v({n}.mb{i})={0 if m else '{vdd}'}"]
            reads[f"v_{n}_m{i}"] = (f"{n}.m{i}", "v", m)
            reads[f"v_{n}_mb{i}"] = (f"{n}.mb{i}", "v", 1 - m)
            if gated:
                ic.append(f"v({n}.d{i})=0")
            else:
                ic += [f"v({n}.d{i})={'{vdd}' if d else 0}", f"v({n}.db{i})={0 if d else '{vdd}'}"]
                reads[f"v_{n}_d{i}"] = (f"{n}.d{i}", "v", d)
                reads[f"v_{n}_db{i}"] = (f"{n}.db{i}", "v", 1 - d)
        for j in range(0, len(ic), 6):
            L.append(".ic " + " ".join(ic[j:j + 6]))
        for s in "vm":
            reads[f"i_v{n}{s}"] = (f"v{n}{s}", "i")
        reads[f"l_{n}_vgnd"] = (f"{n}.vgnd", "l")
        reads[f"l_{n}_vddd"] = (f"{n}.vddd", "l")
    return L, reads


def control(reads):
    """The .control part: two passes, each printing every read at its transient's last point and
    its plot's name and end time."""
    L = [".control", "set num_threads=1",
         "* operating point: direct iteration, then ngspice's transient operating point (100 ns steps for",
         "* 10 us), skipping gmin and source stepping, which spend minutes failing at the cold corners",
         "optran 1 0 0 100n 10u 0"]
    for p, g in GMIN.items():
        L += [f"option gmin={g:g} abstol=1e-15", f"tran {TSTEP:g} {TSTOP:g}",
              f'echo "pass {p} plot $curplot"', f"let t{p}_end = time[length(time)-1]", f"print t{p}_end"]
        for name, r in reads.items():
            vec = f"-{r[0]}#branch" if r[1] == "i" else f"v({r[0]})"
            L += [f"let r{p}_{name} = {vec}[length(time)-1]", f"print r{p}_{name}"]
    L += [".endc", ".end"]
    return L


def write_deck(path, template, header, netlist, instances, reads):
    body = template.read_text().splitlines()
    title, rest = body[0], body[1:]
    out = [title, f'.include "{header}"', f'.include "{netlist}"',
           "* floor for leakage (design review R1): pass 1 at gmin 1e-16; the control part reruns at 1e-17",
           ".option gmin=1e-16 abstol=1e-15"]
    for line in rest:
        out.append(line)
        if line.startswith("* @INSTANCES@"):
            out += instances
    out += control(reads)
    path.write_text("\n".join(out) + "\n")


def run_deck(work, name):
    """ngspice on one deck: (exit code, its printed lines, its messages). The two streams go to files
    of their own, since a message written between the halves of a printed line garbles it."""
    log, err = work / f"{name}.log", work / f"{name}.err"
    with open(log, "w") as fo, open(err, "w") as fe:
        rc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=fo, stderr=fe,
                            timeout=1200).returncode
    return rc, log.read_text(errors="replace"), err.read_text(errors="replace")


FAIL_PATTERNS = re.compile(r"(^\s*error\b|doAnalyses:|timestep too small|simulation\(s\) aborted|"
                           r"no such vector|could not find a valid modelname|unknown subckt|singular matrix)",
                           re.I | re.M)


def parse_log(name, text, reads, vdd, messages=""):
    """{pass: {read: value}} from a deck's printed lines (and its messages, read for errors only);
    fails on an ngspice error, a pass that did not reach its end or made no new plot, a read missing
    or not a number, or a stored node off its rail."""
    bad = FAIL_PATTERNS.search(text) or FAIL_PATTERNS.search(messages)
    if bad:
        raise BenchError(f"{name}: ngspice reports '{bad.group(0).strip()}'")
    plots = re.findall(r"^pass (\d) plot (\S+)", text, re.M)
    if [p for p, _ in plots] != ["1", "2"] or plots[0][1] == plots[1][1]:
        raise BenchError(f"{name}: the two passes did not each make a plot of their own ({plots})")
    vals = {}
    for m in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            vals[m.group(1)] = float(m.group(2))
        except ValueError:
            raise BenchError(f"{name}: garbled value {m.group(0)!r}") from None
    out = {}
    for p in GMIN:
        t = vals.get(f"t{p}_end")
        if t is None or abs(t - TSTOP) > 1e-3 * TSTOP:
            raise BenchError(f"{name}: pass {p} stopped at {t} s, not at {TSTOP} s")
        out[p] = {}
        for rname, r in reads.items():
            key = f"r{p}_{rname}"
            if key not in vals or not math.isfinite(vals[key]):
                raise BenchError(f"{name}: pass {p}: {rname} missing")
            x = vals[key]
            if r[1] == "v" and abs(x - r[2] * vdd) > STATE_TOL * vdd:
                raise BenchError(f"{name}: pass {p}: stored node {r[0]} ends at {x:.4g} V, off its rail")
            out[p][rname] = x
    return out


# ---------------------------------------------------------------------------------------------
# FIT: block results -> the model's parts (pA)
# ---------------------------------------------------------------------------------------------

PA = 1e12


def blocks_from(res_cells, res_switch, res_periph, vdd):
    """The block results of one pass, in the form om.leak_parts reads."""
    c, s, q = res_cells, res_switch, res_periph
    b = {}
    for kind, key in (("cc", "care_cell"), ("cx", "x_cell")):
        b[key] = {v: {"vdd": c[f"i_v{kind}{j}v"] * PA, "ml": c[f"i_v{kind}{j}m"] * PA,
                      "vddd": c[f"i_v{kind}{j}d"] * PA, "vgnd": c[f"i_v{kind}{j}g"] * PA}
                  for j, v in enumerate(VGND_LEVELS)}
    b["gated_cell"] = {u: {"vdd": c[f"i_vcg{j}v"] * PA, "ml": c[f"i_vcg{j}m"] * PA, "vddd": c[f"i_vcg{j}d"] * PA}
                       for j, u in enumerate(vddd_levels(vdd))}
    b["mask_care"], b["mask_x"] = c["i_vmoc"] * PA, c["i_vmox"] * PA
    b["switch_bnd"] = {v: {"vdd": s[f"i_vsb{j}v"] * PA, "vddd": s[f"i_vsb{j}d"] * PA, "vgnd": s[f"i_vsb{j}g"] * PA}
                       for j, v in enumerate(VGND_LEVELS)}
    b["switch_allx"] = {u: {"vdd": s[f"i_vsx{j}v"] * PA, "vddd": s[f"i_vsx{j}d"] * PA}
                        for j, u in enumerate(vddd_levels(vdd))}
    for n, key in (("sc", "switch_care"), ("soc", "switch_off_care"), ("sob", "switch_off_bnd"),
                   ("sox", "switch_off_allx")):
        b[key] = {"vdd": s[f"i_v{n}v"] * PA, "vddd": s[f"i_v{n}d"] * PA}
    b.update(periphery(q))
    return b


def periphery(q):
    """One tile's periphery at rest (pA), mode control on and held off, from one block of each type."""
    base = sum(k * q[f"i_v{n}"] for n, k in PERIPH_COUNTS.items()) * PA
    for n in list(PERIPH_COUNTS) + ["p_mt", "p_mr"]:
        if q[f"i_v{n}"] <= 0:
            raise BenchError(f"leak_periph: block {n} draws no current ({q[f'i_v{n}']})")
    return {"periph_on": base + q["i_vp_mt"] * PA, "periph_off": base + q["i_vp_mr"] * PA}


def model_figures(parts, counts, masks):
    """The model's figures for the test table."""
    f = {}
    t = om.tile_leakage(parts, masks)
    f["ratio"] = t["ratio"]
    f["tile_on_pa"], f["tile_off_pa"] = t["on_pa"], t["off_pa"]
    n_bnd = [n for (mode, n) in counts if mode == "bnd"]
    if len(n_bnd) != 1:
        raise BenchError(f"the test table has {len(n_bnd)} kinds of boundary segment, not one")
    care, bnd, allx = (om.segment_leakage(parts, "care", 8), om.segment_leakage(parts, "bnd", n_bnd[0]),
                       om.segment_leakage(parts, "allx", 0))
    f["seg_care_pa"], f["seg_bnd_pa"], f["seg_allx_pa"] = care["pa"], bnd["pa"], allx["pa"]
    f["seg_off_pa"] = om.segment_leakage(parts, "off", 0)["pa"]
    f["seg_off_care_pa"] = om.segment_leakage(parts, "off", 8)["pa"]
    f["seg_off_bnd_pa"] = om.segment_leakage(parts, "off", n_bnd[0])["pa"]
    f["vgnd_b_mv"] = bnd["vgnd"] * 1e3
    f["vddd_x_mv"] = allx["vddd"] * 1e3
    f["periph_on_pa"], f["periph_off_pa"] = parts["periph_on"], parts["periph_off"]
    for part, x in allx["split"].items():
        f[f"allx_{part}_pa"] = x
    return f


def transistor_figures(seg, periph, counts):
    """The transistors' figures: each extracted segment's current (VDD and match line), and the
    test table's ratio as counts x measured segments plus the periphery blocks."""
    f = {}
    for tag, key in (("c", "tr_seg_care_pa"), ("b", "tr_seg_bnd_pa"), ("x", "tr_seg_allx_pa"),
                     ("ox", "tr_seg_off_pa"), ("oc", "tr_seg_off_care_pa"), ("ob", "tr_seg_off_bnd_pa")):
        i = (seg[f"i_vxs{tag}v"] + seg[f"i_vxs{tag}m"]) * PA
        if i <= 0:
            raise BenchError(f"leak_segments: segment {tag} draws no current ({i} pA)")
        f[key] = i
    on_key = {"care": "tr_seg_care_pa", "bnd": "tr_seg_bnd_pa", "allx": "tr_seg_allx_pa"}
    off_key = {"care": "tr_seg_off_care_pa", "bnd": "tr_seg_off_bnd_pa", "allx": "tr_seg_off_pa"}
    on = periph["periph_on"] + sum(k * f[on_key[m]] for (m, n), k in counts.items())
    off = periph["periph_off"] + sum(k * f[off_key[m]] for (m, n), k in counts.items())
    f["tr_ratio"] = on / off
    f["tr_vgnd_b_mv"] = seg["l_xsb_vgnd"] * 1e3
    f["tr_vddd_x_mv"] = seg["l_xsx_vddd"] * 1e3
    return f


def move_pct(a, b):
    """Largest relative move (%) of any figure common to two passes."""
    moves = []
    for k in a:
        if a[k] == 0:
            raise BenchError(f"figure {k} is zero in pass 1: its move is undefined")
        moves.append(abs(b[k] - a[k]) / abs(a[k]) * 100)
    if not moves:
        raise BenchError("no figures to compare between passes")
    return max(moves)


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    counts, first, masks = table_segments()
    decks = {"leak_cells": cell_instances(vdd), "leak_switch": switch_instances(vdd),
             "leak_periph": ([], periph_reads()), "leak_segments": segment_instances(first)}
    for name, (inst, reads) in decks.items():
        write_deck(work / f"{name}.sp", ROOT / "benches" / "model" / f"{name}.sp", header, netlist, inst, reads)
    # one ngspice at a time: signoff counts this command as one core
    done = {name: run_deck(work, name) for name in ("leak_segments", "leak_cells", "leak_switch", "leak_periph")}
    res = {}
    for name, (rc, text, messages) in done.items():
        if rc != 0:
            raise BenchError(f"{name}: ngspice exited {rc} (log {work / (name + '.log')}, {name}.err)")
        res[name] = parse_log(name, text, decks[name][1], vdd, messages)
    model, tr = {}, {}
    for p in GMIN:
        parts = om.leak_parts(blocks_from(res["leak_cells"][p], res["leak_switch"][p], res["leak_periph"][p], vdd))
        model[p] = model_figures(parts, counts, masks)
        tr[p] = transistor_figures(res["leak_segments"][p], periphery(res["leak_periph"][p]), counts)
        if p == 1:
            saving = prefix_lengths.model_saving(parts)
    fitted = [k for k in model[1] if k.startswith(("ratio", "seg_", "periph_", "vgnd_b", "tile_"))]
    out = dict(model[1])
    out.update(tr[1])
    out["gmin_move_pct"] = move_pct({k: model[1][k] for k in fitted}, {k: model[2][k] for k in fitted})
    out["vddd_x_gmin_move_pct"] = move_pct({"v": model[1]["vddd_x_mv"]}, {"v": model[2]["vddd_x_mv"]})
    tr_keys = [k for k in tr[1] if k.endswith("_pa") or k == "tr_ratio"]
    out["tr_gmin_move_pct"] = move_pct({k: tr[1][k] for k in tr_keys}, {k: tr[2][k] for k in tr_keys})
    out["ratio_vs_tr_pct"] = (model[1]["ratio"] - tr[1]["tr_ratio"]) / tr[1]["tr_ratio"] * 100
    out["model_only_saving_2000"] = saving["saving"]
    print(f"# model_leakage at {corner}: ratio and seg_*, vgnd_b_mv, vddd_x_mv are the model's (fitted from "
          "schematic blocks); tr_* are extracted tcam_segment runs; tr_ratio is a sum of segment runs "
          "times the table's counts, not the whole-tile leakage bench")
    print(f"# model only: model_only_saving_2000 is the model's saving over {saving['entries']} drawn prefixes "
          f"(seed {saving['seed']}), from no transistor run")
    order = ["ratio", "tr_ratio", "ratio_vs_tr_pct"]
    for m in ("care", "bnd", "allx", "off"):
        order += [f"seg_{m}_pa", f"tr_seg_{m}_pa"]
    order += ["seg_off_care_pa", "tr_seg_off_care_pa", "seg_off_bnd_pa", "tr_seg_off_bnd_pa",
              "vgnd_b_mv", "tr_vgnd_b_mv", "vddd_x_mv", "tr_vddd_x_mv", "periph_on_pa", "periph_off_pa",
              "tile_on_pa", "tile_off_pa", "allx_data_pa", "allx_mask_pa", "allx_well_pa", "allx_stack_pa",
              "allx_switch_pa", "gmin_move_pct", "vddd_x_gmin_move_pct", "tr_gmin_move_pct",
              "model_only_saving_2000"]
    for k in order:
        if k not in out or not math.isfinite(out[k]):
            raise BenchError(f"figure {k} missing")
        print(f"{k} = {out[k]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, om.LeakageModelError, KeyError, OSError, subprocess.TimeoutExpired) as err:
        print(f"model_leakage: {type(err).__name__}: {err}", file=sys.stderr)
        sys.exit(1)
