import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import tcam_table as tt  # noqa: E402

CASE = ROOT / "tests" / "cases" / "lpm4.case"
HEAD = "initial 0 care\ninitial 1 care\ninitial 2 care\ninitial 3 all-x\n"


def test_prefix_words_known_answers():
    assert tt.prefix_words("10.1.0.0/16") == (0x0A010000, 0xFFFF0000)
    assert tt.prefix_words("172.16.16.0/20") == (0xAC101000, 0xFFFFF000)
    assert tt.prefix_words("192.168.1.0/24") == (0xC0A80100, 0xFFFFFF00)


def test_segment_modes_of_the_table():
    initial, program = tt.parse_case(CASE.read_text())
    table = tt.final_table(initial, program)
    modes = [tt.segment_mode(table[e][1], k) for e in range(4) for k in range(4)]
    assert (modes.count("x"), modes.count("boundary"), modes.count("care")) == (6, 1, 9)
    # the /20 (entry 2): segment 1 is the boundary, its last care bit is bit 12
    assert tt.segment_mode(table[2][1], 1) == "boundary"
    assert (table[2][1] >> 12) & 1 and not (table[2][1] >> 11) & 1


def test_case_has_sixteen_searches_and_a_mode_changing_write():
    initial, program = tt.parse_case(CASE.read_text())
    assert sum(op[0] == "search" for op in program) == 16
    w3 = [op for op in program if op[0] == "write" and op[1] == 3]
    assert initial[3] == (0, 0) and w3 and tt.segment_mode(w3[0][3], 3) == "care"


@pytest.mark.parametrize("vec", ["0001", "0000"])
def test_wrong_expected_vector_fails_in_both_directions(vec):
    # 10.1.2.3 matches entry 0 (/16) and entry 3 (all-X): the right vector is 1001
    text = HEAD + "write 0 10.1.0.0/16\nsearch 10.1.2.3 " + vec + "\n"
    with pytest.raises(tt.CaseError, match="expects"):
        tt.parse_case(text)
    assert tt.parse_case(HEAD + "write 0 10.1.0.0/16\nsearch 10.1.2.3 1001\n")


@pytest.mark.parametrize("bad", [
    HEAD + "write 0 10.1.0.1/16\nsearch 10.1.2.3 1001\n",      # host bits set
    HEAD + "search 10.1.2 1111\n",                             # garbled key
    HEAD + "search 10.1.2.3 111\n",                            # short vector
    HEAD + "serch 10.1.2.3 1111\n",                            # unknown line
    "initial 0 care\nsearch 10.1.2.3 0000\n",                  # entries without a state
    HEAD + "write 4 10.1.0.0/16\nsearch 10.1.2.3 1000\n",      # no such entry
    HEAD,                                                      # no search
])
def test_garbled_case_fails(bad):
    with pytest.raises(tt.CaseError):
        tt.parse_case(bad)


def test_mem_line_field_order():
    lines = tt.mem_lines([("write", 2, 0xAC101000, 0xFFFFF000), ("search", 0x0A01C807, 0b1001)])
    w = int(lines[0], 16)
    assert (w >> 72, (w >> 68) & 15, (w >> 36) & 0xFFFFFFFF, (w >> 4) & 0xFFFFFFFF, w & 15) == \
        (1, 2, 0xAC101000, 0xFFFFF000, 0)
    s = int(lines[1], 16)
    assert (s >> 72, (s >> 36) & 0xFFFFFFFF, s & 15) == (0, 0x0A01C807, 0b1001)
    assert lines[-1].startswith("f") and len({len(x) for x in lines}) == 1


def test_ic_levels_follow_the_modes():
    initial, program = tt.parse_case(CASE.read_text())
    text = "\n".join(tt.ic_lines(tt.final_table(initial, program), "xt"))
    assert "v(xt.xe2s1.vgnd)={vgnd_b}" in text and "v(xt.xe2s0.vddd)={vddd_x}" in text
    assert "v(xt.xe2s2.vgnd)=0" in text and "v(xt.xe0s1.vddd)={vddd_x}" in text
    # bit 12 of entry 2 (segment 1, cell 4) is care with data 1
    assert "v(xt.xe2s1.m4)={vdd}" in text and "v(xt.xe2s1.d4)={vdd}" in text
    off = "\n".join(tt.ic_lines(tt.final_table(initial, program), "xr", mode_on=False))
    assert "vddd_x" not in off and "vgnd_b" not in off and "v(xr.xe2s0.vddd)={vdd}" in off


def test_command_fails_on_a_missing_case(tmp_path):
    assert tt.main(["mem", "--case", str(tmp_path / "none.case")]) == 1
