"""Structure of the hand-written cells and the generated tile: the rules the benches do not see."""
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# Port orders as the architecture gives them (Blocks table).
PORTS = {
    "tcam_cell": "BL BLB DWL MWL SL SLB ML VGND VDDD VDD VSS M MB D DB",
    "seg_mode": "MB_MSB M_LSB BYP MODE_EN MODE_EN_N VDDD VGND VDD VSS",
    "tcam_segment": " ".join([f"BL{i}" for i in range(8)] + [f"BLB{i}" for i in range(8)]
                             + [f"SL{i}" for i in range(8)] + [f"SLB{i}" for i in range(8)]
                             + ["DWL", "MWL", "ML", "BYP", "MODE_EN", "MODE_EN_N", "VDD", "VSS"]),
    "sl_driver": "S SEN SL SLB VDD VSS",
    "wr_driver": "W WE BL BLB VDD VSS",
    "ml_sa": "ML PRE_N STB MATCH VDD VSS",
    "wl_driver": "IN WL VDD VSS",
    "ctrl_buf": "IN OUT VDD VSS",
    "tcam_tile": " ".join([f"S{b}" for b in range(32)] + [f"W{b}" for b in range(32)]
                          + ["PRE_N", "BYP", "SEN", "STB", "WE"] + [f"DWL{e}" for e in range(4)]
                          + [f"MWL{e}" for e in range(4)] + ["MODE_EN"]
                          + [f"MATCH{e}" for e in range(4)] + ["VDD", "VSS"]),
}


def subckt_ports(name):
    text = (CELLS / f"{name}.spice").read_text()
    m = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    assert m, f"no .subckt {name} in cells/{name}.spice"
    return [p for p in m.group(1).split() if "=" not in p]


@pytest.mark.parametrize("name", sorted(PORTS))
def test_port_order(name):
    assert subckt_ports(name) == PORTS[name].split()


def device_lines():
    for f in sorted(CELLS.glob("*.spice")):
        for n, line in enumerate(f.read_text().splitlines(), 1):
            if line.startswith("X") and "sky130_fd_pr__" in line:
                yield f.name, n, line


def test_every_device_has_junctions():
    seen = 0
    for fname, n, line in device_lines():
        seen += 1
        for key in ("ad=", "as=", "pd=", "ps="):
            assert key in line.split("$")[0], f"{fname}:{n} has no {key}"
    assert seen > 50, "too few devices found: the cells were not read"


def test_no_multiplier_on_project_subcircuits():
    own = set(PORTS)
    for f in sorted(CELLS.glob("*.spice")):
        for n, line in enumerate(f.read_text().splitlines(), 1):
            body = line.split("$")[0].split()
            if line.startswith("X") and any(t in own for t in body):
                assert not any(t.lower().startswith("m=") for t in body), f"{f.name}:{n} has m="


def test_generated_tile_is_current(tmp_path):
    committed = (CELLS / "tcam_tile.spice").read_text()
    subprocess.run([sys.executable, str(ROOT / "tools" / "gen_tile.py")], check=True)
    assert (CELLS / "tcam_tile.spice").read_text() == committed, \
        "cells/tcam_tile.spice differs from tools/gen_tile.py's output: regenerate and commit"


def test_tile_has_every_segment_and_periphery():
    text = (CELLS / "tcam_tile.spice").read_text()
    for e in range(4):
        for k in range(4):
            assert re.search(rf"^XE{e}S{k} .* tcam_segment$", text, re.M), f"segment E{e}S{k} missing"
        assert re.search(rf"^XSA{e} ML{e} PRE_N_G STB_G MATCH{e} VDD_SA VSS ml_sa$", text, re.M)
    assert len(re.findall(r"^XSLD\d+ ", text, re.M)) == 32
    assert len(re.findall(r"^XWRD\d+ ", text, re.M)) == 32
    assert len(re.findall(r"^XWLD_", text, re.M)) == 8
    # MODE_EN_N is made inside the tile by an inverter (design review R8)
    assert re.search(r"^XMEN_P MODE_EN_N MODE_EN_G VDD_CB VDD_CB ", text, re.M)
    assert re.search(r"^XMEN_N MODE_EN_N MODE_EN_G VSS VSS ", text, re.M)
