"""The generated tile (cells/tcam_tile.spice) against the drawn segment's size: the committed file is
what tools/gen_tile.py writes now, and its wires follow from the layout script's figures
(layout/tcam_segment.py, size_um()), with known answers for the drawn 150.64 x 12.80 um segment at a
17.82 um cell pitch. Deliberate test bugs (a patch to a copy of the generator) show that a segment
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
        "SEN": max(line_um(r, ["RWSEN_G2", "RWSEN_G3"]), line_um(r, ["RWSEN_G1", "RWSEN_G0"])),
        "BYP": line_um(r, ["RWBYP_T1", "RWBYP_T0"] + [f"RWBYP_E{e}S0" for e in range(4)]),
        "PRE_N": line_um(r, ["RWPRE_N_G"]),
        "SL": line_um(r, [f"RSL12_{e}" for e in range(4)]),
        "DWL": line_um(r, [f"RDWL2S{k}" for k in (3, 2, 1, 0)]),
        "ML": line_um(r, ["RML1_3", "RML1_2", "RML1_1", "RML1SA"]),
    }


# KNOWN ANSWERS for the drawn segment, W = 150.64, H = 12.80, pitch P = 17.82 um, and the plan's
# gaps (rows 0.5, segments 2, driver row 10, word-line column 8, sense column 10 um):
#   SEN, from the control block (above segment 2's mode switch) to bit 7 of segment 0:
#     1.5 W + 1.5 x 2 + 3.5 P = 291.33
#   BYP, along the driver row to segment 0's mode switch (2 W + 1.5 x 2 = 304.28), then down to
#     entry 3 (10/2 + 0.5 + H/2 + 3 (H + 0.5) = 51.8): 356.08
#   PRE_N, down the sense column to entry 3: 0.5 + 3 (H + 0.5) + H/2 = 46.8 below the driver row,
#     from its centre line: 51.8
#   SL, driver to entry 0 (5 + 0.5) and three 0.5 um joints: 7.0
#   DWL, driver to segment 3 (4 + 2) and three 2 um joints: 12.0
#   ML, three 2 um joints and segment 0 to its ml_sa (2 + 5): 13.0
KNOWN = {"SEN": 291.33, "BYP": 356.08, "PRE_N": 51.8, "SL": 7.0, "DWL": 12.0, "ML": 13.0}


def test_committed_tile_is_what_the_generator_writes(tmp_path):
    out = tmp_path / "tcam_tile.spice"
    load(GEN, "gen_tile_now").main(out)
    assert out.read_text() == TILE.read_text(), "cells/tcam_tile.spice is stale: run make tile and commit it"


def test_the_generator_reads_the_drawn_size():
    drawn = load(ROOT / "layout" / "tcam_segment.py", "tcam_segment_layout").size_um()
    assert drawn == pytest.approx({"pitch": 17.82, "mode": 8.08, "width": 150.64, "height": 12.80})
    gen = load(GEN, "gen_tile_size")
    assert (gen.PITCH, gen.MODE_W, gen.SEG_W, gen.SEG_H) == (drawn["pitch"], drawn["mode"], drawn["width"], drawn["height"])
    assert "150.64 x 12.80 um, cell pitch 17.82 um" in TILE.read_text()


def test_wire_lengths_of_the_committed_tile():
    got = lengths(TILE.read_text())
    for name, um in KNOWN.items():
        assert got[name] == pytest.approx(um, abs=0.02), name


def test_wire_lengths_follow_the_layout_figures():
    """The same lengths as formulas of the layout script's own figures."""
    d = load(ROOT / "layout" / "tcam_segment.py", "tcam_segment_layout2").size_um()
    w, h, p = d["width"], d["height"], d["pitch"]
    got = lengths(TILE.read_text())
    assert got["SEN"] == pytest.approx(1.5 * w + 3 + 3.5 * p, abs=0.02)
    assert got["BYP"] == pytest.approx(2 * w + 3 + 5.5 + h / 2 + 3 * (h + 0.5), abs=0.02)
    assert got["PRE_N"] == pytest.approx(5.5 + 3 * (h + 0.5) + h / 2, abs=0.02)


def test_no_wire_where_the_extraction_carries_the_line():
    """Search and bit lines get only the joints between rows, word and match lines only those
    between segments: the extracted segment carries each line across itself."""
    r = resistors(TILE.read_text())
    for b in range(32):
        for net in ("SL", "SLB", "BL", "BLB"):
            assert [r[f"R{net}{b}_{e}"] for e in (1, 2, 3)] == pytest.approx([0.5 * OHM_PER_UM] * 3)
    for e in range(4):
        for wl in ("DWL", "MWL"):
            assert [r[f"R{wl}{e}S{k}"] for k in (2, 1, 0)] == pytest.approx([2 * OHM_PER_UM] * 3)
        assert [r[f"RML{e}_{k}"] for k in (3, 2, 1)] == pytest.approx([2 * OHM_PER_UM] * 3)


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
