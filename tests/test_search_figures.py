"""The search bench's figures (benches/search_figures.inc) on signals with known answers (tests/cases/search_figures_known.sp)."""
import pathlib

import pytest

from known_deck import matches, run_known

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "search_figures_known.sp"
FIGURES = ("delay_ns", "errors", "compare_gate_v", "data_gate_v", "vgnd_b_mv", "vgnd_b_pre_mv", "vgnd_b_idle_mv")
KNOWN = {"delay_ns": 0.35, "errors": 3, "compare_gate_v": 1.593, "data_gate_v": 1.75,
         "vgnd_b_mv": 29.0, "vgnd_b_pre_mv": 23.0, "vgnd_b_idle_mv": 200.0}


def run(tmp_path, *swaps, inc_swaps=()):
    return run_known(tmp_path, "search", swaps, inc_swaps)


def matches_known(got):
    return matches(got, KNOWN)


def test_known_answers(tmp_path):
    got, log = run(tmp_path)
    assert "Error" not in log, log
    for name, value in KNOWN.items():
        assert got[name] == pytest.approx(value, rel=1e-4), name


def test_a_match1_left_high_is_one_more_error(tmp_path):
    got, _ = run(tmp_path, ("VM1 match1 0 PWL(0 1.8 4.8n 1.8 5.0n 0)", "VM1 match1 0 1.8"))
    assert got["errors"] == 4


@pytest.mark.parametrize("level", ["0.6", "1.2"])
def test_a_match_between_levels_is_wrong_on_either_side_of_the_threshold(tmp_path, level):
    got, log = run(tmp_path, ("VM1 match1 0 PWL(0 1.8 4.8n 1.8 5.0n 0)", f"VM1 match1 0 {level}"))
    assert got["errors"] == 4
    assert "MATCH1 between levels" in log


def test_match2_never_falling_prints_no_delay_and_counts_an_error(tmp_path):
    got, log = run(tmp_path, ("VM2 match2 0 PWL(0 1.8 4.5n 1.8 4.7n 0)", "VM2 match2 0 1.8"))
    assert "delay_ns" not in got and got["errors"] == 4
    assert "MATCH2 never fell after the search-line edge" in log
    assert got["compare_gate_v"] == pytest.approx(1.593, rel=1e-4)


def test_match2_falling_only_before_the_edge_prints_no_delay(tmp_path):
    got, _ = run(tmp_path, ("VM2 match2 0 PWL(0 1.8 4.5n 1.8 4.7n 0)", "VM2 match2 0 PWL(0 1.8 3.0n 1.8 3.2n 0)"))
    assert "delay_ns" not in got and got["errors"] == 3


def test_a_match2_glitch_before_the_edge_does_not_hide_the_delay(tmp_path):
    got, _ = run(tmp_path, ("VM2 match2 0 PWL(0 1.8 4.5n 1.8 4.7n 0)",
                            "VM2 match2 0 PWL(0 1.8 3.0n 1.8 3.1n 0 3.4n 0 3.5n 1.8 4.5n 1.8 4.7n 0)"))
    assert got["delay_ns"] == pytest.approx(0.35, rel=1e-4)


def no_figures(got, log):
    return not any(name in got for name in FIGURES) and "search: a measure failed, no figures printed" in log


@pytest.mark.parametrize("old,new", [
    ("VSL xt.slb12_2 0 PWL(0 0 4.0n 0 4.4n 1.44 6.4n 1.8 12.0n 1.8 12.2n 0)", "VSL xt.slb12_2 0 0"),
    # a garbled edge: SLB12 passes 10 % of VDD and stops at 0.5 V
    ("VSL xt.slb12_2 0 PWL(0 0 4.0n 0 4.4n 1.44 6.4n 1.8 12.0n 1.8 12.2n 0)", "VSL xt.slb12_2 0 PWL(0 0 4.0n 0 4.4n 0.5)"),
    ("VSTB xt.stb_g 0 PWL(0 0 4.0n 0 4.1n 1.8 10.0n 1.8 10.2n 0)", "VSTB xt.stb_g 0 PWL(0 0 4.0n 0 4.1n 1.8)"),
], ids=["slb12_never_rises", "slb12_between_levels", "stb_never_falls"])
def test_an_edge_that_never_comes_prints_no_figures(tmp_path, old, new):
    assert no_figures(*run(tmp_path, (old, new)))


@pytest.mark.parametrize("source", ["VDD vdd", "VSL xt", "VSTB xt", "VD4 xt", "VVG xt", "VM0 match0", "VM3 match3"])
def test_a_source_left_out_prints_no_figures(tmp_path, source):
    line = next(line for line in DECK.read_text().split("\n") if line.startswith(source + " ") or line.startswith(source + "."))
    assert no_figures(*run(tmp_path, (line + "\n", "")))


# Deliberate test bugs, each applied to a copy of the include: the known answers must catch every one.
BUGS = {
    "edge_fall_for_rise": ("v(xt.slb12_2)=$&vhalf rise=1", "v(xt.slb12_2)=$&vhalf fall=1"),
    "match2_rise_for_fall": ("v(match2)=$&vhalf fall=1", "v(match2)=$&vhalf rise=1"),
    "stb_rise_for_fall": ("v(xt.stb_g)=$&vhalf fall=1", "v(xt.stb_g)=$&vhalf rise=1"),
    "delay_sign": ("(t_m2 - t_sl)*1e9", "(t_sl - t_m2)*1e9"),
    "compare_gate_2ns": ("t_sl + 1n", "t_sl + 2n"),
    "pre_without_100p": ("t_sl10 - 100p", "t_sl10"),
    "pre_at_half": ("at=$&t_pre", "at=$&t_sl"),
    "data_gate_wrong_node": ("find v(xt.xe2s1.d4)", "find v(xt.xe2s1.vgnd)"),
    "vgnd_half_scale": ("vgnd_edge_at*1e3", "vgnd_edge_at*0.5e3"),
    "crossings_before_stb": ("win = time gt t_stb", "win = time lt t_stb"),
    "match_sampled_at_fall": ("t_s = t_stb - 100p", "t_s = t_stb + 100p"),
    "expect_one": ("(mk gt vhalf)", "(mk lt vhalf)"),
}


@pytest.mark.parametrize("bug", BUGS)
def test_a_deliberate_bug_in_a_copy_is_caught(tmp_path, bug):
    got, _ = run(tmp_path, inc_swaps=[BUGS[bug]])
    assert not matches_known(got)
