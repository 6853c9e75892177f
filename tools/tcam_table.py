#!/usr/bin/env python3
"""Turns a case file (tests/cases/*.case) into the pattern's program memory and the tile's .ic lines."""
import argparse
import ipaddress
import pathlib
import sys

ENTRIES, BITS, SEG = 4, 32, 8
OP_SEARCH, OP_WRITE, OP_END = 0, 1, 15


class CaseError(ValueError):
    pass


def prefix_words(text):
    """'10.1.0.0/16' -> (data, mask): mask 1 = care, X bits stored as data 0."""
    try:
        net = ipaddress.IPv4Network(text, strict=True)
    except ValueError as err:
        raise CaseError(f"not an IPv4 prefix with its host bits zero: {text!r} ({err})") from None
    return int(net.network_address), int(net.netmask)


def key_word(text):
    try:
        return int(ipaddress.IPv4Address(text))
    except ValueError:
        raise CaseError(f"not a dotted IPv4 key: {text!r}") from None


def matches(key, entry):
    data, mask = entry
    return ((key ^ data) & mask) == 0


def segment_mode(mask, k):
    """Mode of segment k (bits 8k+7..8k) of a contiguous mask: 'care', 'boundary' or 'x'."""
    msb, lsb = (mask >> (SEG * k + SEG - 1)) & 1, (mask >> (SEG * k)) & 1
    if lsb:
        return "care"
    return "boundary" if msb else "x"


def parse_case(text):
    """Returns (initial, program): initial[e] = (data, mask); program = list of ops.

    An op is ('write', e, data, mask) or ('search', key, expected), expected = MATCH3..MATCH0 as an
    int. Every expected vector is checked against the table as it stands at that search."""
    initial, program = {}, []
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        word, args = line[0], line[1:]
        try:
            if word == "initial" and len(args) == 2:
                e = int(args[0])
                if e not in range(ENTRIES) or e in initial:
                    raise CaseError(f"entry {args[0]} out of range or given twice")
                if args[1] == "care":
                    initial[e] = (0, 0xFFFFFFFF)
                elif args[1] == "all-x":
                    initial[e] = (0, 0)
                else:
                    raise CaseError(f"initial state {args[1]!r} is neither care nor all-x")
            elif word == "write" and len(args) == 2:
                e = int(args[0])
                if e not in range(ENTRIES):
                    raise CaseError(f"entry {e} out of range")
                program.append(("write", e) + prefix_words(args[1]))
            elif word == "search" and len(args) == 2:
                vec = args[1]
                if len(vec) != ENTRIES or set(vec) - {"0", "1"}:
                    raise CaseError(f"match vector {vec!r} is not {ENTRIES} bits")
                program.append(("search", key_word(args[0]), int(vec, 2)))
            else:
                raise CaseError(f"unknown line {raw.strip()!r}")
        except (CaseError, ValueError) as err:
            raise CaseError(f"line {n}: {err}") from None
    if sorted(initial) != list(range(ENTRIES)):
        raise CaseError(f"the case gives no initial state for entries {sorted(set(range(ENTRIES)) - set(initial))}")
    if not any(op[0] == "search" for op in program):
        raise CaseError("the case has no search")
    table = dict(initial)
    for op in program:
        if op[0] == "write":
            table[op[1]] = (op[2], op[3])
        else:
            got = sum(matches(op[1], table[e]) << e for e in range(ENTRIES))
            if got != op[2]:
                raise CaseError(f"search {ipaddress.IPv4Address(op[1])}: the case expects {op[2]:04b}, "
                                f"the table gives {got:04b}")
    return initial, program


def final_table(initial, program):
    table = dict(initial)
    for op in program:
        if op[0] == "write":
            table[op[1]] = (op[2], op[3])
    return table


def mem_lines(program):
    """One hex word a line for $readmemh: op[75:72] entry[71:68] key[67:36] mask[35:4] expected[3:0]."""
    out = []
    for op in program:
        if op[0] == "write":
            out.append(f"{OP_WRITE:x}{op[1]:x}{op[2]:08x}{op[3]:08x}0")
        else:
            out.append(f"{OP_SEARCH:x}0{op[1]:08x}{0:08x}{op[2]:x}")
    out.append(f"{OP_END:x}0{0:08x}{0:08x}0")
    return out


def ic_lines(table, inst, mode_on=True):
    """.ic of every storage node and rail of tile instance `inst` holding `table`.

    Levels of the nodes that mode control lets float come from deck parameters: vddd_x (a gated
    data rail, all-X segment), vgnd_x and vgnd_b (the raised ground of an all-X and a boundary
    segment). With mode control held off every rail is at VDD or ground."""
    out = []
    for e in range(ENTRIES):
        data, mask = table[e]
        for k in range(BITS // SEG):
            seg = f"{inst}.xe{e}s{k}"
            mode = segment_mode(mask, k) if mode_on else "care"
            vddd = "{vddd_x}" if mode == "x" else "{vdd}"
            vgnd = {"care": "0", "boundary": "{vgnd_b}", "x": "{vgnd_x}"}[mode]
            nodes = [f"v({seg}.vddd)={vddd}", f"v({seg}.vgnd)={vgnd}"]
            for i in range(SEG):
                b = SEG * k + i
                m, d = (mask >> b) & 1, (data >> b) & 1
                nodes.append(f"v({seg}.m{i})={'{vdd}' if m else 0}")
                nodes.append(f"v({seg}.mb{i})={0 if m else '{vdd}'}")
                if mode == "x":
                    nodes += [f"v({seg}.d{i})=0", f"v({seg}.db{i})=0"]
                else:
                    nodes.append(f"v({seg}.d{i})={'{vdd}' if d else 0}")
                    nodes.append(f"v({seg}.db{i})={0 if d else '{vdd}'}")
            for j in range(0, len(nodes), 6):
                out.append(".ic " + " ".join(nodes[j:j + 6]))
        out.append(f".ic v({inst}.ml{e})={{vdd}}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("what", choices=["mem", "ic", "show"])
    ap.add_argument("--case", required=True, type=pathlib.Path)
    ap.add_argument("--inst", default="xt", help="tile instance name (ic)")
    ap.add_argument("--state", choices=["initial", "final"], default="final", help="table state (ic)")
    ap.add_argument("--mode", choices=["on", "off"], default="on", help="mode control (ic)")
    ap.add_argument("-o", "--out", type=pathlib.Path)
    a = ap.parse_args(argv)
    try:
        initial, program = parse_case(a.case.read_text())
    except (OSError, CaseError) as err:
        print(f"tcam_table: {a.case}: {err}", file=sys.stderr)
        return 1
    if a.what == "mem":
        lines = mem_lines(program)
    elif a.what == "ic":
        table = initial if a.state == "initial" else final_table(initial, program)
        lines = [f"* GENERATED by tools/tcam_table.py ic --case {a.case.as_posix()} --inst {a.inst} "
                 f"--state {a.state} --mode {a.mode}; do not edit by hand."]
        lines += ic_lines(table, a.inst, a.mode == "on")
    else:
        lines = []
        for op in program:
            if op[0] == "write":
                lines.append(f"write {op[1]} data {op[2]:08x} mask {op[3]:08x} modes "
                             + " ".join(segment_mode(op[3], k) for k in (3, 2, 1, 0)))
            else:
                lines.append(f"search {ipaddress.IPv4Address(op[1])} key {op[1]:08x} expect {op[2]:04b}")
    text = "\n".join(lines) + "\n"
    if a.out:
        a.out.parent.mkdir(parents=True, exist_ok=True)
        a.out.write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
