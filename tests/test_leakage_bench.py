"""benches/leakage.sp: its companions are copies of the product's blocks and must stay so."""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = (ROOT / "benches" / "leakage.sp").read_text()
sys.path.insert(0, str(ROOT / "tools"))
import gen_tile  # noqa: E402


def body(line):
    return line.split(" $")[0].split()


def test_mask_only_copies_the_cells_mask_devices():
    cell = [body(l) for l in (ROOT / "cells" / "tcam_cell.spice").read_text().splitlines() if l.startswith("XM")]
    m = re.search(r"^\.subckt mask_only .*?\n(.*?)^\.ends mask_only", DECK, re.M | re.S)
    assert m, "no mask_only subcircuit in the deck"
    copy = [body(l) for l in m.group(1).splitlines() if l.startswith("X")]
    assert len(cell) == 6 and copy == cell


def test_control_buffers_copy_the_tiles_sizes():
    params = [p for _, (p, _, _) in gen_tile.CTRL.items()]
    names = list(gen_tile.CTRL)
    rest_low = [params[names.index(n)] for n in ("PRE_N", "BYP", "SEN", "STB", "WE")]
    got = [" ".join(body(l)[6:]) for l in DECK.splitlines() if re.match(r"XPCB\d ", l)]
    assert got == rest_low
    mode = params[names.index("MODE_EN")]
    for inst in ("XPMT", "XPMR"):
        line = next(l for l in DECK.splitlines() if l.startswith(inst + " "))
        assert " ".join(body(line)[6:]) == mode


def test_mode_inverter_copies_the_tiles_devices():
    src = (ROOT / "tools" / "gen_tile.py").read_text()
    tile = {k: re.search(rf"{k} MODE_EN_N MODE_EN_G \S+ \S+ (\S+ .*?) \$", src).group(1) for k in ("XMEN_P", "XMEN_N")}
    for inst, key in (("XPMTP", "XMEN_P"), ("XPMTN", "XMEN_N"), ("XPMRP", "XMEN_P"), ("XPMRN", "XMEN_N")):
        line = next(l for l in DECK.splitlines() if l.startswith(inst + " "))
        assert " ".join(body(line)[5:]) == tile[key], inst
