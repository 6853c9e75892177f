"""The nodes that the tile benches force, set or read inside a segment (the .ic, forcing and check
files that make ic writes into build/ic/, as xt.xeEsK.NODE) against the drawn segment's extraction (design review R27):
every such node must be a net of the extracted tcam_segment, or a bench would force a node that
does not exist (ngspice drops an .ic on an unknown node without a word). The extraction is the one
signoff simulates: `make gds`, then `signoff extract signoff/tcam_segment.toml tcam_segment`, which
writes build/extracted/tcam_segment.spice. Known answers for both readers; a missing or garbled
input fails; a deliberate test bug (a list naming a node that the segment does not have) is
caught."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
IC_DIR = ROOT / "build" / "ic"  # make ic
EXTRACTED = ROOT / "build" / "extracted" / "tcam_segment.spice"
# a tile instance (xt, or xr in the held-off state's check), a segment instance, a node inside it
NODE = re.compile(r"\bx[a-z]+\.(xe\ds\d)\.([a-z_][a-z_0-9]*)\b", re.I)


def forced_nodes(text):
    """{node name inside the segment (lower case): count} of every xt.xeEsK.NODE in a file."""
    found = {}
    for _, node in NODE.findall(text):
        found[node.lower()] = found.get(node.lower(), 0) + 1
    if not found:
        raise ValueError("no segment node (xt.xeEsK.NODE) in the file")
    return found


def subckt_nets(text, name):
    """The nets (lower case) of subcircuit name: its ports and every node its elements touch."""
    m = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends\b", text)
    if not m:
        raise ValueError(f"no .subckt {name} ... .ends")
    nets = {p.lower() for p in m[1].split()}
    for line in m[2].splitlines():
        f = line.split()
        if not f or f[0][0] in "*+.":
            continue
        kind = f[0][0].upper()
        if kind == "X":  # a device or subcircuit: nodes up to the first name=value or the model
            nodes = [t for t in f[1:] if "=" not in t][:-1]
        elif kind in "RCLVI":
            nodes = f[1:3]
        else:
            raise ValueError(f"an element this reader does not know: {line}")
        nets.update(n.lower() for n in nodes)
    return nets


def missing(forced, nets):
    """The forced nodes that are not nets of the segment, sorted."""
    return sorted(n for n in forced if n not in nets)


# KNOWN ANSWERS
SMALL_IC = """* a header
.ic v(xt.xe0s2.vddd)={vdd} v(xt.xe0s2.M0)=0 v(xt.xe3s1.mb7)={vdd}
BPUSH_XT_0 0 xt.xe0s0.d0 I=0.001*(0-v(xt.xe0s0.d0))
BCHK_XR_1 0 chk_xr I=1e-3*(abs(v(xr.xe1s0.db5)-{vdd})>{vdd}/2)
.ic v(xt.ml0)={vdd}
"""
SMALL_NET = """* extracted
.subckt tcam_segment BL0 ML VDD VSS
X0 xc1_x db1 xc1_mid VSS sky130_fd_pr__nfet_01v8 ad=0.145 w=1 l=0.15
X1 VSS m2 mb2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2
Cw0 BL0 vgnd 1.95e-18
.ends
.subckt other A B
R1 A zz 10
.ends
"""


def test_forced_nodes_known():
    assert forced_nodes(SMALL_IC) == {"vddd": 1, "m0": 1, "mb7": 1, "d0": 2, "db5": 1}


def test_forced_nodes_garbled():
    with pytest.raises(ValueError):
        forced_nodes(".ic v(ml0)=0\n* nothing inside a segment\n")


def test_subckt_nets_known():
    assert subckt_nets(SMALL_NET, "tcam_segment") == {
        "bl0", "ml", "vdd", "vss", "xc1_x", "db1", "xc1_mid", "m2", "mb2", "vgnd"}
    assert "zz" not in subckt_nets(SMALL_NET, "tcam_segment")


def test_subckt_nets_missing_or_garbled():
    with pytest.raises(ValueError):
        subckt_nets(SMALL_NET, "tcam_cell")
    with pytest.raises(ValueError):
        subckt_nets(".subckt tcam_segment A\nQ1 a b c npn\n.ends\n", "tcam_segment")


def test_missing_both_orders():
    assert missing({"m0": 1, "zz": 2, "aa": 1}, {"m0"}) == ["aa", "zz"]
    assert missing({"aa": 1, "m0": 1}, {"m0", "aa"}) == []


@pytest.fixture(scope="module")
def extracted():
    """The drawn segment's extraction, built as signoff builds it."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed: the forced nodes cannot be held against the extraction")
    subprocess.run(["make", "-s", "gds"], cwd=ROOT, check=True, capture_output=True)
    EXTRACTED.unlink(missing_ok=True)
    subprocess.run(["signoff", "extract", "signoff/tcam_segment.toml", "tcam_segment"], cwd=ROOT,
                   check=True, capture_output=True)
    return subckt_nets(EXTRACTED.read_text(), "tcam_segment")


def ic_files():
    files = sorted(IC_DIR.glob("*.spice"))
    assert len(files) >= 5, f"{IC_DIR}: the table's .ic and forcing files are missing"
    return files


def test_every_forced_node_is_extracted(extracted):
    for f in ic_files():
        gone = missing(forced_nodes(f.read_text()), extracted)
        assert not gone, f"{f.name}: nodes not in the extracted tcam_segment: {gone[:8]}"


def test_planted_missing_node_is_caught(extracted):
    # Deliberate test bug: a forcing line on a node the drawn segment does not have (m8; bits are
    # 0 to 7), appended to a copy of the table's forcing file.
    text = (IC_DIR / "lpm4_final_push_xt.spice").read_text()
    text += "BPUSH_XT_BUG 0 xt.xe0s0.m8 I=0.001*(0-v(xt.xe0s0.m8))\n"
    assert missing(forced_nodes(text), extracted) == ["m8"]


def test_stored_nodes_of_every_bit(extracted):
    want = {f"{n}{i}" for n in ("m", "mb", "d", "db") for i in range(8)} | {"vgnd", "vddd"}
    assert not sorted(want - extracted), "the extraction lost a labelled stored node"
