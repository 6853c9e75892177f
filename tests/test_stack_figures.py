"""The stack bench's figures (benches/stack_figures.inc) on signals with known answers (tests/cases/stack_figures_known.sp)."""
import pathlib

import pytest

from known_deck import matches, run_known

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "stack_figures_known.sp"
KNOWN = {"compare_gate_v": 1.593, "ipd_ua": 148.0, "iref_ua": 7.6, "ml_fall_ns": 0.5, "need_ua": 33.075,
         "race_margin_ua": 107.325, "ipd_over_iref": 148 / 7.6, "stack_leak_pa": 0.054,
         "iref_over_leak32": 7.6e6 / (32 * 0.054)}
ML_A = "VMLA mla 0 PWL(0 1.8 1.2n 1.8 1.3n 0.9 1.4n 1.8 2.0n 1.8 2.4n 0.54 4.0n 0.54)"


def run(tmp_path, *swaps, inc_swaps=()):
    return run_known(tmp_path, "stack", swaps, inc_swaps)


def matches_known(got):
    return matches(got, KNOWN)


def no_figures(got, log):
    return not any(name in got for name in KNOWN) and "stack: a measure failed, no figures printed" in log


def test_known_answers(tmp_path):
    got, log = run(tmp_path)
    assert "Error" not in log, log
    for name, value in KNOWN.items():
        assert got[name] == pytest.approx(value, rel=1e-4), name


def test_the_fall_without_the_dip_before_the_edge(tmp_path):
    got, _ = run(tmp_path, (ML_A, "VMLA mla 0 PWL(0 1.8 2.0n 1.8 2.4n 0.54 4.0n 0.54)"))
    assert got["ml_fall_ns"] == pytest.approx(0.5, rel=1e-4)


@pytest.mark.parametrize("new", [
    "VMLA mla 0 1.8",
    # a garbled fall: the line stops at 1.3 V, above 0.65 VDD
    "VMLA mla 0 PWL(0 1.8 2.0n 1.8 2.4n 1.3)",
    # the line falls only before the search-line edge
    "VMLA mla 0 PWL(0 1.8 1.2n 1.8 1.3n 0.54)",
], ids=["ml_stays_high", "ml_stops_between_levels", "ml_falls_before_the_edge"])
def test_a_match_line_that_does_not_fall_after_the_edge_prints_no_fall_time(tmp_path, new):
    got, log = run(tmp_path, (ML_A, new))
    assert "ml_fall_ns" not in got
    assert "A's match line never fell through 0.65 VDD after the search-line edge" in log
    for name in ("compare_gate_v", "ipd_ua", "race_margin_ua", "iref_over_leak32"):
        assert got[name] == pytest.approx(KNOWN[name], rel=1e-4), name


@pytest.mark.parametrize("old,new", [
    ("VSLA slba 0 PWL(0 0 1.6n 0 1.8n 1.8)", "VSLA slba 0 0"),
    # a garbled edge: SLB at A stops at 0.5 V
    ("VSLA slba 0 PWL(0 0 1.6n 0 1.8n 1.8)", "VSLA slba 0 PWL(0 0 1.6n 0 1.8n 0.5)"),
    # SLB at A rises only before 1 ns, in precharge
    ("VSLA slba 0 PWL(0 0 1.6n 0 1.8n 1.8)", "VSLA slba 0 PWL(0 0 0.4n 0 0.6n 1.8)"),
    ("VSLB slbb 0 PWL(0 0 1.55n 0 1.95n 1.44 3.95n 1.8)", "VSLB slbb 0 0"),
], ids=["slba_never_rises", "slba_between_levels", "slba_rises_before_1ns", "slbb_never_rises"])
def test_an_edge_that_never_comes_prints_no_figures(tmp_path, old, new):
    assert no_figures(*run(tmp_path, (old, new)))


@pytest.mark.parametrize("old,new", [
    # the current sources reversed: each line's current the wrong way
    ("IB mlb 0 PWL", "IB 0 mlb PWL"),
    ("IC 0 mlc PWL", "IC mlc 0 PWL"),
    ("ID mld 0 PWL", "ID 0 mld PWL"),
], ids=["ipd_into_the_line", "iref_out_of_the_line", "leak_into_the_line"])
def test_a_current_of_the_wrong_sign_prints_no_figures(tmp_path, old, new):
    assert no_figures(*run(tmp_path, (old, new)))


@pytest.mark.parametrize("sources", [("VDD vdd",), ("VSLA slba",), ("VMLA mla",), ("VSLB slbb",),
                                     ("VMLB mlb", "IB mlb"), ("IB mlb",), ("VMLC mlc", "IC 0"), ("IC 0",),
                                     ("VMLD mld", "ID mld"), ("ID mld",)],
                         ids=lambda s: "+".join(x.split()[0] for x in s))
def test_a_source_left_out_prints_no_figures(tmp_path, sources):
    lines = DECK.read_text().split("\n")
    swaps = [(next(line for line in lines if line.startswith(s + " ")) + "\n", "") for s in sources]
    got, log = run(tmp_path, *swaps)
    if sources == ("VMLA mla",):
        # A's line alone missing: the race figure goes, the held copies' figures stand
        assert "ml_fall_ns" not in got and got["ipd_ua"] == pytest.approx(148.0, rel=1e-4)
    else:
        assert no_figures(got, log)


# Deliberate test bugs, each applied to a copy of the include: the known answers must catch every one.
BUGS = {
    "slb_fall_for_rise": ("v(slba)=$&vhalf rise=1", "v(slba)=$&vhalf fall=1"),
    "ml_rise_for_fall": ("v(mla)=$&vtrip fall=1", "v(mla)=$&vtrip rise=1"),
    "ml_at_vdd_half": ("let vtrip = 0.65*vv", "let vtrip = vhalf"),
    "ml_from_1ns": ("fall=1 td=$&t_sl", "fall=1 td=1n"),
    "fall_sign": ("(t_ml - t_sl)*1e9", "(t_sl - t_ml)*1e9"),
    "gate_after_a_edge": ("let t_gate = t_slb + 1n", "let t_gate = t_sl + 1n"),
    "gate_2ns": ("let t_gate = t_slb + 1n", "let t_gate = t_slb + 2n"),
    "gate_wrong_node": ("find v(slbb) at", "find v(slba) at"),
    "ipd_sign": ("let ipd_ua = -ipd_a*1e6", "let ipd_ua = ipd_a*1e6"),
    "ipd_wrong_node": ("find i(vmlb)", "find i(vmlc)"),
    "iref_wrong_node": ("find i(vmlc)", "find i(vmlb)"),
    "currents_at_4ns": ("find i(vmlb) at=4.9n", "find i(vmlb) at=4.8n"),
    "leak_half": ("let stack_leak_pa = -leak_a*1e12", "let stack_leak_pa = -leak_a*0.5e12"),
    "need_at_1ns": ("vv/2e-9*1e6", "vv/1e-9*1e6"),
    "need_full_swing": ("105e-15*0.35*vv", "105e-15*0.65*vv"),
    "margin_sign": ("ipd_ua - iref_ua - need_ua", "ipd_ua - iref_ua + need_ua"),
    "ratio_upside_down": ("let ipd_over_iref = ipd_ua/iref_ua", "let ipd_over_iref = iref_ua/ipd_ua"),
    "leak_of_16": ("(32*stack_leak_pa)", "(16*stack_leak_pa)"),
}


@pytest.mark.parametrize("bug", BUGS)
def test_a_deliberate_bug_in_a_copy_is_caught(tmp_path, bug):
    got, _ = run(tmp_path, inc_swaps=[BUGS[bug]])
    assert not matches_known(got)
