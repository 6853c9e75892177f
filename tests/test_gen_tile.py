"""The generated tile (cells/tcam_tile.spice) against the drawn segment's size: the committed file is
what tools/gen_tile.py writes now, and its wires follow from the layout script's figures
(layout/tcam_segment.py, size_um()), with known answers for the drawn 24.96 x 9.60 um segment at a
2.67 um cell pitch. Deliberate test bugs (a patch to a copy of the generator) show that a segment
width off by a factor of 2, or the plan of a 40 x 8 um segment, fails the known answers."""
import importlib.util
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
GEN = ROOT / "tools" / "gen_tile.py"
TILE = ROOT / "cells" / "tcam_tile.spice"
OHM_PER_UM = 0.9


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def resistors(text):
    """{name: ohms} of the tile's R elements."""
    return {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(R\S+) \S+ \S+ (\S+)", text)}


def line_um(r, names):
    """Length of a chain of wire sections, from their resistance."""
    return sum(r[n] for n in names) / OHM_PER_UM


def lengths(text):
    """The wire lengths the known answers check, um, read from a tile netlist."""
    r = resistors(text)
    return {
        "SEN": line_um(r, ["RWSEN_G3", "RWSEN_G2", "RWSEN_G1", "RWSEN_G0"]),
        "BYP": line_um(r, [f"RWBYP_T{k}" for k in (3, 2, 1, 0)] + [f"RWBYP_E{e}S0" for e in range(4)]),
        "PRE_N": line_um(r, ["RWPRE_N_G"]),
        "SL": line_um(r, [f"RSL12_{e}" for e in range(4)]),
        "DWL": line_um(r, [f"RDWL2S{k}" for k in (3, 2, 1, 0)]),
        "ML": line_um(r, ["RML1_3", "RML1_2", "RML1_1", "RML1SA"]),
    }


# KNOWN ANSWERS for the drawn segment, W = 24.96, H = 9.60, pitch P = 2.67 um, mode switch 3.00 um
# wide at 10.98 um (between cells 3 and 4), end margin 0.30 um, and the plan: rows and segments
# abut, 2 um to the side columns, driver row 16, word-line column 8, sense column 14 um. A joint of
# no length is a 0.1 ohm resistor, which reads as 0.1 / 0.9 = 0.111 um here.
#   SEN, from the control block (above the word-line column, x = 4) to bit 7 of segment 0:
#     8 + 2 + 3 W + 0.30 + 7.5 P + 3.00 - 4 = 104.205
#   BYP, along the driver row to segment 0's mode switch (10 + 3 W + 10.98 + 1.5 - 4 = 93.36), then
#     down to entry 0's top edge (16 / 2 = 8) and three joints: 101.693
#   PRE_N, down the sense column to entry 3: 16 + 3 H + H/2 - 8 = 41.6
#   SL, driver to entry 0 (16 / 2) and three joints: 8.333
#   DWL, driver to segment 3 (4 + 2) and three joints: 6.333
#   ML, three joints and segment 0 to its ml_sa (2 + 7): 9.333
KNOWN = {"SEN": 104.205, "BYP": 101.693, "PRE_N": 41.6, "SL": 8.333, "DWL": 6.333, "ML": 9.333}


def test_committed_tile_is_what_the_generator_writes(tmp_path):
    out = tmp_path / "tcam_tile.spice"
    load(GEN, "gen_tile_now").main(out)
    assert out.read_text() == TILE.read_text(), "cells/tcam_tile.spice is stale: run make tile and commit it"


def test_the_generator_reads_the_drawn_size():
    drawn = load(ROOT / "layout" / "tcam_segment.py", "tcam_segment_layout").size_um()
    assert {k: drawn[k] for k in ("pitch", "mode", "width", "height", "mode_x", "margin")} == pytest.approx(
        {"pitch": 2.67, "mode": 3.00, "width": 24.96, "height": 9.60, "mode_x": 10.98, "margin": 0.30})
    gen = load(GEN, "gen_tile_size")
    assert (gen.PITCH, gen.MODE_W, gen.SEG_W, gen.SEG_H) == (drawn["pitch"], drawn["mode"], drawn["width"], drawn["height"])
    assert "24.96 x 9.60 um, cell pitch 2.67 um" in TILE.read_text()


def test_wire_lengths_of_the_committed_tile():
    got = lengths(TILE.read_text())
    for name, um in KNOWN.items():
        assert got[name] == pytest.approx(um, abs=0.02), name


def test_wire_lengths_follow_the_layout_figures():
    """The same lengths as formulas of the layout script's own figures."""
    d = load(ROOT / "layout" / "tcam_segment.py", "tcam_segment_layout2").size_um()
    w, h, p, m, mx, e = d["width"], d["height"], d["pitch"], d["mode"], d["mode_x"], d["margin"]
    got = lengths(TILE.read_text())
    joint = 0.1 / OHM_PER_UM
    assert got["SEN"] == pytest.approx(6 + 3 * w + e + 7.5 * p + m, abs=0.02)
    assert got["BYP"] == pytest.approx(6 + 3 * w + mx + m / 2 + 8 + 3 * joint, abs=0.02)
    assert got["PRE_N"] == pytest.approx(8 + 3 * h + h / 2, abs=0.02)


def test_no_wire_where_the_extraction_carries_the_line():
    """Search and bit lines get only the joints between rows, word and match lines only those
    between segments, and the mode lines only the drop from the driver row to entry 0: the
    extracted segment carries each line across itself, and rows and segments abut (a 0.1 ohm
    joint)."""
    r = resistors(TILE.read_text())
    for b in range(32):
        for net in ("SL", "SLB", "BL", "BLB"):
            assert [r[f"R{net}{b}_{e}"] for e in (1, 2, 3)] == pytest.approx([0.1] * 3)
    for e in range(4):
        for wl in ("DWL", "MWL"):
            assert [r[f"R{wl}{e}S{k}"] for k in (2, 1, 0)] == pytest.approx([0.1] * 3)
        assert [r[f"RML{e}_{k}"] for k in (3, 2, 1)] == pytest.approx([0.1] * 3)
        for name in ("BYP", "MODE_EN", "MODE_EN_N"):
            assert [r[f"RW{name}_E{e}S{k}"] for k in range(4)] == pytest.approx(
                [8 * OHM_PER_UM if e == 0 else 0.1] * 4)


def test_every_block_type_is_fed_through_its_strap():
    """Each block type on its own supply node, so that the pattern bench can read its current;
    nothing but the straps touches the tile's VDD."""
    text = TILE.read_text()
    body = text[text.index(".subckt tcam_tile"):]
    on_vdd = [l.split()[0] for l in body.splitlines()[1:]
              if not l.startswith("*") and " VDD " in f" {l.split(' $')[0]} "]
    assert sorted(on_vdd) == ["RSUP_ARR", "RSUP_CB", "RSUP_SA", "RSUP_SL", "RSUP_WD"]
    for pat, node, count in [(r"^XSLD\d+ ", "VDD_SL", 32), (r"^XWRD\d+ ", "VDD_WD", 32), (r"^XWLD_", "VDD_WD", 8),
                             (r"^XSA\d ", "VDD_SA", 4), (r"^XB\w+ ", "VDD_CB", 6), (r"^XE\dS\d ", "VDD_ARR", 16)]:
        lines = [l for l in body.splitlines() if re.match(pat, l)]
        assert len(lines) == count and all(f" {node} VSS " in l for l in lines), pat


def patched_tile(tmp_path, old, new):
    """A tile from a copy of the generator with one deliberate change (a test bug, never the product)."""
    src = GEN.read_text()
    src = src.replace("ROOT = pathlib.Path(__file__).resolve().parent.parent", f"ROOT = pathlib.Path({str(ROOT)!r})")
    assert old in src, old
    copy = tmp_path / "gen_tile_patched.py"
    copy.write_text(src.replace(old, new))
    out = tmp_path / "tile.spice"
    subprocess.run([sys.executable, "-c", f"import runpy; runpy.run_path({str(copy)!r})['main']({str(out)!r})"], check=True)
    return out.read_text()


DRAWN = 'PITCH, MODE_W, SEG_W, SEG_H = _SEG["pitch"], _SEG["mode"], _SEG["width"], _SEG["height"]'


@pytest.mark.parametrize("new", [
    'PITCH, MODE_W, SEG_W, SEG_H = _SEG["pitch"], _SEG["mode"], 2 * _SEG["width"], _SEG["height"]',
    'PITCH, MODE_W, SEG_W, SEG_H = 5.0, 0.0, 40.0, 8.0',
], ids=["width_x2", "old_40x8_plan"])
def test_a_wrong_segment_size_fails_the_known_answers(tmp_path, new):
    got = lengths(patched_tile(tmp_path, DRAWN, new))
    assert got["SEN"] != pytest.approx(KNOWN["SEN"], abs=0.02)
    assert got["BYP"] != pytest.approx(KNOWN["BYP"], abs=0.02)
