"""tools/ic_push.py: which .ic nodes it holds, the sign and release of each forcing source, bad input."""
import math
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import ic_push  # noqa: E402

SMALL = """* a header comment
.ic v(xt.xe0s2.vddd)={vdd} v(xt.xe0s2.vgnd)=0 v(xt.xe0s2.m0)={vdd} v(xt.xe0s2.mb0)=0
.ic v(xt.xe0s2.d0)=0 v(xt.xe0s2.db0)={vdd}
.ic v(xt.xe0s0.vddd)={vddd_x} v(xt.xe0s0.m0)=0 v(xt.xe0s0.mb0)={vdd} v(xt.xe0s0.d0)=0 v(xt.xe0s0.db0)=0
.ic v(xt.ml0)={vdd}
"""


def test_known_table():
    nodes = ic_push.stored_nodes(ic_push.read_ic(SMALL))
    assert nodes == [("xt.xe0s2.m0", "{vdd}"), ("xt.xe0s2.mb0", "0"), ("xt.xe0s2.d0", "0"),
                     ("xt.xe0s2.db0", "{vdd}"), ("xt.xe0s0.m0", "0"), ("xt.xe0s0.mb0", "{vdd}"),
                     ("xt.xe0s0.d0", "0")]


def current(line, v, time, vdd=1.8):
    """Evaluates one generated source's current (A, into its node) at node voltage v and time."""
    expr = line.split("I=", 1)[1].replace("{vdd}", str(vdd))
    expr = re.sub(r"v\([^)]+\)", str(v), expr)
    return eval(expr, {"max": max, "abs": abs, "time": time})


def test_sign_strength_and_release():
    text = ic_push.push_lines([("xt.a", "{vdd}"), ("xt.b", "0")], "x.spice")
    lines = [l for l in text.splitlines() if l.startswith("BPUSH")]
    assert len(lines) == 2 and all(l.split()[1] == "0" for l in lines)
    hi, lo = lines
    assert hi.split()[2] == "xt.a" and lo.split()[2] == "xt.b"
    # a node held high is pushed up when low, down when above the rail; 1 mS: 1.8 mA at 0 V
    assert math.isclose(current(hi, 0.0, 0.0), 1.8e-3, rel_tol=1e-9)
    assert current(hi, 2.0, 0.0) < 0
    assert math.isclose(current(lo, 1.8, 0.0), -1.8e-3, rel_tol=1e-9)
    # half strength half-way through the release, exactly zero from 1 ns on
    assert math.isclose(current(hi, 0.0, 0.5e-9), 0.9e-3, rel_tol=1e-9)
    assert current(hi, 0.0, 1e-9) == 0 and current(lo, 1.8, 5e-3) == 0


def test_state_check_counts_wrong_sides():
    text = ic_push.push_lines([("xt.a", "{vdd}"), ("xt.b", "0"), ("xr.c", "0")], "x.spice")
    chk = {l.split()[0]: l for l in text.splitlines() if l.startswith("BCHK")}
    assert sorted(l.split()[2] for l in chk.values()) == ["chk_xr", "chk_xt", "chk_xt"]
    assert "RCHK_XT chk_xt 0 1" in text and "RCHK_XR chk_xr 0 1" in text
    hi, lo = chk["BCHK_XT_0"], chk["BCHK_XT_1"]
    # 1 mA (1 mV on 1 ohm) only for a node past VDD/2 from its level, in both directions
    assert current(hi, 1.79, 1.0) == 0 and math.isclose(current(hi, 0.3, 1.0), 1e-3)
    assert current(lo, 0.01, 1.0) == 0 and math.isclose(current(lo, 1.5, 1.0), 1e-3)
    assert current(hi, 0.95, 1.0) == 0 and math.isclose(current(hi, 0.85, 1.0), 1e-3)


@pytest.mark.parametrize("text, words", [
    ("", "no .ic pair"),
    (".ic v(xt.xe0s2.m0)={vdd}\n.tran 1n 2n\n", "not an .ic line"),
    (".ic v(xt.xe0s2.m0)\n", "not a v(node)=level pair"),
    (".ic v(xt.xe0s2.m0)={vdd} v(xt.xe0s2.m0)=0\n", "given twice"),
    (".ic v(xt.xe0s2.m0)={vddd_x}\n", "neither 0 nor"),
    (".ic v(xt.xe0s2.d0)={vdd}\n", "has no mate"),
    (".ic v(xt.xe0s2.d0)={vdd} v(xt.xe0s2.db0)={vdd}\n", "both at"),
    (".ic v(xt.ml0)={vdd}\n", "no stored node"),
])
def test_bad_input_fails(text, words):
    with pytest.raises(ic_push.IcError, match=re.escape(words)):
        ic_push.stored_nodes(ic_push.read_ic(text))


def test_command_fails_on_bad_file(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".ic v(xt.xe0s2.m0)\n")
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "ic_push.py"), str(bad), "-o", str(tmp_path / "o")],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "not a v(node)=level pair" in r.stderr
    assert not (tmp_path / "o").exists()


def test_every_stored_node_of_the_table_is_held():
    for ic, push, cells in [("lpm4_final_on_xt.spice", "lpm4_final_push_xt.spice", 128 * 2 + 80 * 2 + 48),
                            ("lpm4_final_off_xt.spice", "lpm4_leak_check_xr.spice", 128 * 4)]:
        text = (ROOT / "build" / "ic" / push).read_text()
        assert len(re.findall(r"^BPUSH_", text, re.M)) == (0 if "check" in push else cells), push
        assert len(re.findall(r"^BCHK_", text, re.M)) == cells, push


def test_tag_and_check_only():
    nodes = [("xt.a", "{vdd}"), ("xt.b", "0")]
    text = ic_push.push_lines(nodes, "x.spice", tag="xr")
    push = [l for l in text.splitlines() if l.startswith("BPUSH")]
    chk = [l for l in text.splitlines() if l.startswith("BCHK")]
    # the tag names sources and check node; the nodes stay the instance's
    assert [l.split()[0] for l in push] == ["BPUSH_XR_0", "BPUSH_XR_1"] and push[0].split()[2] == "xt.a"
    assert "RCHK_XR chk_xr 0 1" in text and all(l.split()[2] == "chk_xr" for l in chk) and "chk_xt" not in text
    only = ic_push.push_lines(nodes, "x.spice", tag="xr", check_only=True)
    assert "BPUSH" not in only and [l for l in only.splitlines() if l.startswith("BCHK")] == chk
    assert math.isclose(current(chk[1], 1.5, 1.0), 1e-3) and current(chk[1], 0.2, 1.0) == 0


def test_a_bad_tag_fails(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "ic_push.py"), "build/ic/lpm4_final_on_xt.spice", "--tag", "X R",
                        "-o", str(tmp_path / "o")], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode != 0 and "not a net name" in r.stderr and not (tmp_path / "o").exists()
