"""Implant enclosure of diffusion and tap in a drawn cell: the kit's rules nsd.5a and psd.5a (SKY130
periphery rules, N+ and P+ implant: diffusion and tap enclosed by their implant by 0.125 um, except
on a butting edge, where diffusion meets tap). The sign-off's two decks, the kit's KLayout deck and
Magic's, do not report this rule on the drawn segment; this is the project's own check of it.

Each diffusion or tap shape that overlaps an implant (nsdm or psdm) is held to that implant: every
edge closer than 0.125 um to the implant's edge (Euclidean, as KLayout measures), and every part
outside it, is a violation, unless the edge butts the other layer (diffusion against tap). A
diffusion or tap shape that overlaps neither implant is a violation too.

    python tools/implant_enclosure.py build/gds/tcam_segment.gds [--cell tcam_segment]

prints one line a violation, 'RULE: CELL (X, Y) D um' at the middle of the pair (X, Y in um, D
the enclosure found; 'outside' where a part lies outside the implant), then 'violations: N', and
exits 1 if N > 0, 2 if the file or the cell can't be read."""
import argparse
import sys

import klayout.db as db

LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}
RULES = {"nsdm": "nsd.5a", "psdm": "psd.5a"}
ENCLOSURE_NM = 125


def regions(path, cell=None):
    """{layer name: merged flat Region} of a GDS's cell (its only top cell if cell is None)."""
    layout = db.Layout()
    layout.read(path)  # raises on a missing or unreadable file
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path}: {len(tops)} top cells; name one")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise ValueError(f"{path}: no cell {cell}")
    out = {"cell": top.name, "dbu": layout.dbu}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        out[name] = region.merged()
    return out


def violations(r):
    """[(rule, x, y, enclosure or None)] in database units, sorted; None is a part outside."""
    found = []
    butting = r["diff"].edges() & r["tap"].edges()  # diffusion against tap: the rule's exception
    for implant, rule in RULES.items():
        outer = r[implant]
        for layer in ("diff", "tap"):
            inner = r[layer].overlapping(outer)
            for pair in outer.enclosing_check(inner, ENCLOSURE_NM).each():
                if (db.Edges([pair.second]) - butting).is_empty():
                    continue
                c = pair.bbox().center()
                found.append((rule, c.x, c.y, pair.distance()))
            for part in (inner - outer).each():
                c = part.bbox().center()
                found.append((rule, c.x, c.y, None))
    implants = r["nsdm"] + r["psdm"]
    for layer in ("diff", "tap"):
        for shape in r[layer].not_overlapping(implants).each():
            c = shape.bbox().center()
            found.append(("nsd.5a/psd.5a", c.x, c.y, None))
    return sorted(found)


def report(r, found):
    """The printed lines: one a violation, then the count."""
    um = r["dbu"]
    lines = []
    for rule, x, y, d in found:
        what = "outside" if d is None else f"{d * um:.3f} um"
        lines.append(f"{rule}: {r['cell']} ({x * um:.3f}, {y * um:.3f}) {what}")
    lines.append(f"violations: {len(found)}")
    return lines


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    p.add_argument("gds")
    p.add_argument("--cell", default=None)
    a = p.parse_args(argv)
    try:
        r = regions(a.gds, a.cell)
    except (RuntimeError, ValueError, OSError) as e:
        print(f"implant_enclosure: {e}", file=sys.stderr)
        return 2
    found = violations(r)
    print("\n".join(report(r, found)))
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
