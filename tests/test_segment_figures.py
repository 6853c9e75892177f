"""The segment bench's figures (benches/segment_figures.inc) on signals with known answers (tests/cases/segment_figures_known.sp)."""
import pathlib

import pytest

from known_deck import matches, run_known

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "segment_figures_known.sp"
KNOWN = {"errors": 4, "vddd_wake_v": 1.7, "vddd_care_min_v": 1.66, "vgnd_care_idle_mv": 1.75,
         "vgnd_idle_mv": -34.5, "vgnd_idle4_mv": -25.0, "vgnd_pre_mv": 2.6, "vddd_x_v": 1.75,
         "vddd_x_dev_mv": -50.0, "ml_fall_ns_care": 0.3, "ml_fall_ns_bnd": 0.5, "delay_ns_care": 0.6,
         "delay_ns_bnd": 1.0}
VDDD = "VVDDD xdut.vddd 0 PWL(0 0.1 4n 0.1 20n 1.6 30.05n 1.7 40n 1.8 90n 1.8 96n 1.66 100n 1.66 104n 1.8 110n 1.8 112n 1.70 116n 1.70 118n 1.8 150n 1.8 190n 1.75 208n 1.75)"
VGND = "VVGND xdut.vgnd 0 PWL(0 0 40n 0 41n 0.0005 61n 0.0025 70n 0 72n -0.04 100n -0.04 110n -0.03 121n -0.03 122n -0.02 123n 0.0002 123.9n 0.0002 124.4n 0.0102 126n 0.0102 134n 0 135n -0.02 208n -0.02)"
MATCH = "VMATCH match 0 PWL(0 0 41.0n 0 41.2n 1.8 56.7n 1.8 56.9n 0 109.0n 0 109.2n 1.8 116.0n 1.8 116.2n 0 117.0n 0 117.2n 1.8 125.1n 1.8 125.3n 0 181.95n 0 182.05n 1.8 203.0n 1.8 203.2n 0)"


def run(tmp_path, *swaps, inc_swaps=()):
    return run_known(tmp_path, "segment", swaps, inc_swaps)


def matches_known(got):
    return matches(got, KNOWN)


def no_figures(got, log):
    return not any(name in got for name in KNOWN) and "segment: a measure failed, no figures printed" in log


def test_known_answers(tmp_path):
    got, log = run(tmp_path)
    assert "Error" not in log, log
    for name, value in KNOWN.items():
        assert got[name] == pytest.approx(value, rel=1e-4), name
    assert "search 5 gave MATCH 0" in log


@pytest.mark.parametrize("at_dwl2,at_search3,wake,lowest", [
    ("1.66", "1.70", "1.7", 1.66),
    ("1.70", "1.66", "1.7", 1.66),
    ("1.70", "1.70", "1.65", 1.65),
], ids=["second_write", "search_3", "first_write"])
def test_the_lowest_care_vddd_wherever_it_is(tmp_path, at_dwl2, at_search3, wake, lowest):
    vddd = (VDDD.replace("96n 1.66 100n 1.66", f"96n {at_dwl2} 100n {at_dwl2}")
            .replace("112n 1.70 116n 1.70", f"112n {at_search3} 116n {at_search3}")
            .replace("30.05n 1.7 ", f"30.05n {wake} "))
    got, _ = run(tmp_path, (VDDD, vddd))
    assert got["vddd_care_min_v"] == pytest.approx(lowest, rel=1e-4)
    assert got["vddd_wake_v"] == pytest.approx(float(wake), rel=1e-4)
    assert got["errors"] == 4


def test_a_care_vddd_under_nine_tenths_of_vdd_is_an_error(tmp_path):
    got, log = run(tmp_path, (VDDD, VDDD.replace("112n 1.70 116n 1.70", "112n 1.5 116n 1.5")))
    assert got["vddd_care_min_v"] == pytest.approx(1.5, rel=1e-4) and got["errors"] == 5
    assert "VDDD fell to" in log


@pytest.mark.parametrize("level", ["0.003", "-0.003"])
def test_an_all_care_vgnd_off_vss_is_an_error_either_way(tmp_path, level):
    got, _ = run(tmp_path, (VGND, VGND.replace("41n 0.0005 61n 0.0025", f"41n {level} 61n {level}")))
    assert got["vgnd_care_idle_mv"] == pytest.approx(float(level) * 1e3, rel=1e-4) and got["errors"] == 5


@pytest.mark.parametrize("old,new", [
    ("100n -0.04 110n -0.03", "100n -0.0003 110n -0.0003"),
    ("100n -0.04 110n -0.03", "100n 0.0003 110n 0.0003"),
    ("121n -0.03 122n -0.02", "121n -0.0003 122n -0.0003"),
], ids=["search_3_below", "search_3_above", "search_4"])
def test_a_clamped_boundary_vgnd_is_an_error(tmp_path, old, new):
    got, _ = run(tmp_path, (VGND, VGND.replace(old, new)))
    assert got["errors"] == 5


@pytest.mark.parametrize("level", ["1.798", "1.802"])
def test_an_all_x_vddd_held_at_vdd_is_an_error(tmp_path, level):
    got, _ = run(tmp_path, (VDDD, VDDD.replace("190n 1.75 208n 1.75", f"190n {level} 208n {level}")))
    assert got["errors"] == 5


@pytest.mark.parametrize("old,new,search", [
    # search 1 expects 1: MATCH rises to 1.2 V only, and to 1.8 V after STB falls
    ("41.0n 0 41.2n 1.8 56.7n", "41.0n 0 41.2n 1.2 47n 1.2 47.2n 1.8 56.7n", 1),
    # search 2 expects 0: MATCH falls to 0.6 V only, and to 0 after STB falls
    ("56.7n 1.8 56.9n 0 109.0n", "56.7n 1.8 56.9n 0.6 63n 0.6 63.2n 0 109.0n", 2),
], ids=["above_the_threshold", "below_the_threshold"])
def test_a_match_between_levels_is_wrong_on_either_side_of_the_threshold(tmp_path, old, new, search):
    got, log = run(tmp_path, (MATCH, MATCH.replace(old, new)))
    assert got["errors"] == 5
    assert f"MATCH between levels at search {search}" in log


def test_a_right_search_5_leaves_the_crossings(tmp_path):
    got, _ = run(tmp_path, (MATCH, MATCH.replace("181.95n 0 182.05n 1.8", "177.0n 0 177.2n 1.8")))
    assert got["errors"] == 3


@pytest.mark.parametrize("old,new", [
    # the sixth strobe never comes
    ("192n 0 192.1n 1.8 198n 1.8 198.1n 0)", ")"),
    # the sixth strobe rises and never falls
    ("192n 0 192.1n 1.8 198n 1.8 198.1n 0)", "192n 0 192.1n 1.8)"),
    # the second data word line pulse never comes (the third one does)
    ("98n 0 98.1n 1.8 102n 1.8 102.1n 0 ", ""),
    # the first data word line pulse never comes (the second and third do)
    ("30n 0 30.1n 1.8 34n 1.8 34.1n 0 ", ""),
    # the match line never falls in search 4
    ("124.6n 1.8 124.8n 0 134.0n 0 134.2n 1.8", "124.6n 1.8"),
    # the match line stops between levels in search 4
    ("124.6n 1.8 124.8n 0 134.0n 0 134.2n 1.8", "124.6n 1.8 124.8n 1.2 134.0n 1.2 134.2n 1.8"),
    # MATCH never falls in search 4 (it falls at 203 ns)
    ("125.1n 1.8 125.3n 0 181.95n 0 182.05n 1.8", "125.1n 1.8"),
    # MATCH never falls in search 2 (it falls in search 4)
    ("56.7n 1.8 56.9n 0 109.0n 0 109.2n 1.8", "56.7n 1.8"),
    # the match line never falls in search 2 (it falls in search 4)
    ("56.4n 1.8 56.6n 0 66.0n 0 66.2n 1.8", "56.4n 1.8"),
    # SLB4 never rises in search 4
    ("124.1n 0 124.3n 1.8 132.0n 1.8 132.1n 0", "124.1n 0"),
    # SLB0 never rises in search 2
    ("56.1n 0 56.3n 1.8 64.0n 1.8 64.1n 0 176.1n", "176.1n"),
], ids=["strobe_6_missing", "strobe_6_never_falls", "dwl_2_missing", "dwl_1_missing", "ml_4_stays_high",
        "ml_4_between_levels", "match_4_stays_high", "match_2_stays_high", "ml_2_stays_high", "slb4_missing",
        "slb0_missing"])
def test_an_edge_that_never_comes_prints_no_figures(tmp_path, old, new):
    assert no_figures(*run(tmp_path, (old, new)))


@pytest.mark.parametrize("source", ["VDD", "VSTB", "VDWL", "VMATCH", "VML", "VSLB0", "VSLB4", "VVDDD", "VVGND"])
def test_a_source_left_out_prints_no_figures(tmp_path, source):
    line = next(line for line in DECK.read_text().split("\n") if line.startswith(source + " "))
    assert no_figures(*run(tmp_path, (line + "\n", "")))


# Deliberate test bugs, each applied to a copy of the include: the known answers must catch every one.
BUGS = {
    "strobe_rise_for_fall": ("v(stb)=$&vhalf fall=$k", "v(stb)=$&vhalf rise=$k"),
    "sample_after_the_fall": ("let ts = tsf[$k] - 100p\n  let mk", "let ts = tsf[$k] + 100p\n  let mk"),
    "crossings_to_the_end": ("(time gt tsf[$k]) and (time lt tend)", "(time gt tsf[$k])"),
    "dwl_fall_for_rise": ("v(dwl)=$&vhalf rise=1 td=$seg_w2", "v(dwl)=$&vhalf fall=1 td=$seg_w2"),
    "highest_for_lowest": ("if vd lt vddd_care_min_v\n    let vddd_care_min_v = vd\n  end\nend\nif",
                           "if vd gt vddd_care_min_v\n    let vddd_care_min_v = vd\n  end\nend\nif"),
    "idle_vgnd_wrong_time": ("let t_idle_b3 = $seg_s3 - 0.5n", "let t_idle_b3 = $seg_s3 + 0.5n"),
    "all_x_dev_sign": ("(vddd_x_v - vv)*1e3", "(vv - vddd_x_v)*1e3"),
    "ml_rise_for_fall": ("v(ml)=$&vhalf fall=1 td=$seg_s4", "v(ml)=$&vhalf rise=1 td=$seg_s4"),
    "slb4_without_td": ("v(slb4)=$&vhalf rise=1 td=$seg_s4", "v(slb4)=$&vhalf rise=1"),
    "care_delay_half": ("(t_m2 - t_sl2)*1e9", "(t_m2 - t_sl2)*0.5e9"),
    "pre_without_100p": ("t_pre = t_sl4a - 100p", "t_pre = t_sl4a"),
    "pre_at_half": ("v(slb4)=$&v10 rise=1", "v(slb4)=$&vhalf rise=1"),
}


@pytest.mark.parametrize("bug", BUGS)
def test_a_deliberate_bug_in_a_copy_is_caught(tmp_path, bug):
    got, _ = run(tmp_path, inc_swaps=[BUGS[bug]])
    assert not matches_known(got)


@pytest.mark.parametrize("name", ["seg_w2", "seg_s1", "seg_s2", "seg_s3", "seg_s4"])
def test_a_timing_variable_left_out_prints_no_figures(tmp_path, name):
    line = next(line for line in DECK.read_text().split("\n") if line.startswith(f"set {name} = "))
    got, log = run(tmp_path, (line + "\n", ""))
    assert not any(figure in got for figure in KNOWN), log
