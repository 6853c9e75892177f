"""tools/implant_enclosure.py: the implant enclosure of diffusion and tap (nsd.5a, psd.5a) on small
layouts written here with known answers, on the drawn segment (make gds), and on a deliberate test
bug applied to a copy of the layout script. A missing or garbled input fails."""
import importlib.util
import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("implant_enclosure", ROOT / "tools" / "implant_enclosure.py")
ie = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ie)

KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or sys.executable


def write_gds(path, shapes, cell="top"):
    """A GDS of one cell from (layer name, x1, y1, x2, y2) boxes in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*ie.LAYERS[name])).insert(db.Box(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def check(tmp_path, shapes):
    return ie.violations(ie.regions(str(write_gds(tmp_path / "t.gds", shapes))))


TAP = ("tap", 1000, 1000, 1300, 1445)


def test_tap_enclosed_by_125_passes(tmp_path):
    assert check(tmp_path, [TAP, ("nsdm", 875, 875, 1425, 1570)]) == []


def test_short_right_edge(tmp_path):
    # 100 nm on the right: one pair, between the tap's right edge (1300) and the nsdm's (1400)
    assert check(tmp_path, [TAP, ("nsdm", 875, 875, 1400, 1570)]) == [("nsd.5a", 1350, 1222, 100)]


def test_short_left_edge(tmp_path):
    # the same on the left: the place moves to the left edge, the enclosure read is the same
    assert check(tmp_path, [TAP, ("nsdm", 900, 875, 1425, 1570)]) == [("nsd.5a", 950, 1222, 100)]


def test_limit_is_125_nm(tmp_path):
    assert check(tmp_path, [TAP, ("nsdm", 876, 876, 1424, 1569)]) == [
        ("nsd.5a", 938, 1222, 124), ("nsd.5a", 1150, 938, 124),
        ("nsd.5a", 1150, 1507, 124), ("nsd.5a", 1362, 1222, 124)]
    found = check(tmp_path, [TAP, ("nsdm", 938, 875, 1425, 1570)])
    assert [(r, x, d) for r, x, _, d in found] == [("nsd.5a", 969, 62)]


def test_psdm_is_named_psd(tmp_path):
    assert check(tmp_path, [("diff", 0, 0, 500, 420), ("psdm", -125, -125, 625, 520)]) == [
        ("psd.5a", 250, 470, 100)]


def test_butting_edge_is_exempt(tmp_path):
    butted = [("diff", 0, 0, 500, 500), ("tap", 500, 0, 800, 500),
              ("nsdm", -125, -125, 500, 625), ("psdm", 500, -125, 925, 625)]
    assert check(tmp_path, butted) == []
    # the nsdm stopped 20 nm short of the butting edge: the diffusion's last 20 nm are outside it
    short = butted[:2] + [("nsdm", -125, -125, 480, 625), ("psdm", 480, -125, 925, 625)]
    assert ("nsd.5a", 490, 250, None) in check(tmp_path, short)


def test_no_implant(tmp_path):
    assert check(tmp_path, [("tap", 0, 0, 300, 300)]) == [("nsd.5a/psd.5a", 150, 150, None)]


def test_report_lines(tmp_path):
    r = ie.regions(str(write_gds(tmp_path / "t.gds", [TAP, ("nsdm", 875, 875, 1400, 1570)], "seg")))
    assert ie.report(r, ie.violations(r)) == ["nsd.5a: seg (1.350, 1.222) 0.100 um", "violations: 1"]


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    assert ie.main([str(tmp_path / "none.gds")]) == 2
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    assert ie.main([str(tmp_path / "garbled.gds")]) == 2
    write_gds(tmp_path / "t.gds", [TAP])
    assert ie.main([str(tmp_path / "t.gds"), "--cell", "other"]) == 2


def test_drawn_segment():
    subprocess.run(["make", "-s", "gds"], cwd=ROOT, check=True, capture_output=True)
    r = ie.regions(str(ROOT / "build" / "gds" / "tcam_segment.gds"), "tcam_segment")
    assert not r["tap"].is_empty() and not r["diff"].is_empty()
    assert ie.report(r, ie.violations(r)) == ["violations: 0"]


def test_planted_tap_is_caught(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patch = ROOT / "tests" / "cases" / "layout" / "tap_nsdm_short.patch"
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True)
    gds = tmp_path / "tcam_segment.gds"
    subprocess.run([KLAYOUT_PYTHON, str(tmp_path / "layout" / "tcam_segment.py"), "-o", str(gds)],
                   check=True, capture_output=True)
    assert ie.violations(ie.regions(str(gds), "tcam_segment")) == [("nsd.5a", 13930, 9197, 100)]
