"""The sense bench's figures (benches/sense_figures.inc) on signals with known answers (tests/cases/sense_figures_known.sp)."""
import pathlib

import pytest

from known_deck import matches, run_known

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "sense_figures_known.sp"
KNOWN = {"trip_v": 1.2, "trip_frac": 1.2 / 1.8, "iref_ua": 7.0, "delay_ns": 0.4, "errors": 2, "after_stb": 3,
         "standby_pa": 1.7}
SO = "BSO xsb.so 0 V = pwl(v(mlb), 0, 1.8, 1.0, 1.8, 1.4, 0, 2.0, 0)"
STB = "VSTB stb 0 PWL(0 0 4.0n 0 4.1n 1.8 10.1n 1.8 10.2n 0 20.0n 0 20.1n 1.8 26.1n 1.8 26.2n 0 36.0n 0 36.1n 1.8 42.1n 1.8 42.2n 0)"
ML = "VMLA mla 0 PWL(0 1.8 7.9n 1.8 8.0n 1.0 8.1n 1.8 21.0n 1.8 21.6n 0 30.1n 0 30.2n 1.8)"
MATCH = "VMATCH matcha 0 PWL(0 0 10.05n 0 10.15n 1.8 12.05n 1.8 12.15n 0 13.05n 0 13.15n 1.8 21.55n 1.8 21.65n 0 38.05n 0 38.15n 1.2 50.05n 1.2 50.15n 0)"
IC1 = "IC1 vddc1 0 PWL(0 5p 47n 5p 48n 1.2p 56n 2.2p)"
IC0 = "IC0 vddc0 0 0.5p"


def run(tmp_path, *swaps, inc_swaps=()):
    return run_known(tmp_path, "sense", swaps, inc_swaps)


def matches_known(got):
    return matches(got, KNOWN)


def no_figures(got, log):
    return not any(name in got for name in KNOWN) and "sense: a measure failed, no figures printed" in log


def test_known_answers(tmp_path):
    got, log = run(tmp_path)
    assert "Error" not in log, log
    for name, value in KNOWN.items():
        assert got[name] == pytest.approx(value, rel=1e-4), name


@pytest.mark.parametrize("c1,c0", [(IC1, IC0), ("IC1 vddc1 0 0.5p", "IC0 vddc0 0 PWL(0 5p 47n 5p 48n 1.2p 56n 2.2p)")],
                         ids=["c1_larger", "c0_larger"])
def test_standby_is_the_larger_idle_copy_in_either_order(tmp_path, c1, c0):
    got, _ = run(tmp_path, (IC1, c1), (IC0, c0))
    assert got["standby_pa"] == pytest.approx(1.7, rel=1e-4)


def match(search2="21.55n 1.8 21.65n 0", search3="38.05n 0 38.15n 1.2 50.05n 1.2 50.15n 0"):
    return ("VMATCH matcha 0 PWL(0 0 10.05n 0 10.15n 1.8 12.05n 1.8 12.15n 0 13.05n 0 13.15n 1.8 "
            + search2 + " " + search3 + ")")


def test_the_match_source_is_the_decks():
    assert match() == MATCH


@pytest.mark.parametrize("search2,search3,errors,after_stb", [
    # search 3 right (1.8 V at its sample): search 1's late rise alone
    ("21.55n 1.8 21.65n 0", "38.05n 0 38.15n 1.8 50.05n 1.8 50.15n 0", 1, 3),
    # search 3 left low: wrong by its side of VDD/2
    ("21.55n 1.8 21.65n 0", "38.05n 0", 2, 2),
    # MATCH falls on the miss and rises again at 25 ns, before STB falls: search 2 wrong
    ("21.55n 1.8 21.65n 0 25.0n 0 25.1n 1.8", "38.05n 1.8 50.05n 1.8 50.15n 0", 2, 3),
    # search 2 between levels below VDD/2 (right by its side), then above (wrong either way, counted once)
    ("21.55n 1.8 21.65n 0 24.0n 0 24.1n 0.6", "38.05n 0.6 38.15n 1.8 50.05n 1.8 50.15n 0", 2, 3),
    ("21.55n 1.8 21.65n 0 24.0n 0 24.1n 1.2", "38.05n 1.2 38.15n 1.8 50.05n 1.8 50.15n 0", 2, 3),
    # search 3 between levels below VDD/2 (wrong by its side too, counted once)
    ("21.55n 1.8 21.65n 0", "38.05n 0 38.15n 0.6 50.05n 0.6 50.15n 0", 2, 2),
], ids=["search3_right", "search3_low", "search2_high", "search2_at_0v6", "search2_at_1v2", "search3_at_0v6"])
def test_errors_by_side_and_between_levels(tmp_path, search2, search3, errors, after_stb):
    got, _ = run(tmp_path, (MATCH, match(search2, search3)))
    assert got["errors"] == errors and got["after_stb"] == after_stb
    assert got["delay_ns"] == pytest.approx(0.4, rel=1e-4)


@pytest.mark.parametrize("old,new", [
    (ML, "VMLA mla 0 1.8"),
    # a garbled fall: the line stops at 1.3 V, above the trip
    (ML, "VMLA mla 0 PWL(0 1.8 21.0n 1.8 21.2n 1.3)"),
    # the line falls only in search 3, after the miss's STB fall
    (ML, "VMLA mla 0 PWL(0 1.8 37.0n 1.8 37.6n 0)"),
    # MATCH falls only in search 3
    (MATCH, "VMATCH matcha 0 PWL(0 0 10.05n 0 10.15n 1.8 37.05n 1.8 37.15n 0)"),
    (MATCH, "VMATCH matcha 0 1.8"),
    # STB falls twice only, or its second fall outside search 2, or never
    (STB, "VSTB stb 0 PWL(0 0 4.0n 0 4.1n 1.8 10.1n 1.8 10.2n 0 20.0n 0 20.1n 1.8 26.1n 1.8 26.2n 0)"),
    (STB, "VSTB stb 0 PWL(0 0 4.0n 0 4.1n 1.8 10.1n 1.8 10.2n 0 36.0n 0 36.1n 1.8 42.1n 1.8 42.2n 0 48n 0 48.1n 1.8 50n 1.8 50.1n 0)"),
    (STB, "VSTB stb 0 PWL(0 0 4.0n 0 4.1n 1.8)"),
    # the sense output never falls, stops between levels, or starts between levels
    (SO, "BSO xsb.so 0 V = 1.8"),
    (SO, "BSO xsb.so 0 V = pwl(v(mlb), 0, 1.8, 1.0, 1.8, 1.4, 0.7, 2.0, 0.7)"),
    (SO, "BSO xsb.so 0 V = pwl(v(mlb), 0, 1.2, 1.0, 1.2, 1.4, 0, 2.0, 0)"),
    # I_REF out of the line
    ("RREF top mlb 200k", "RREF 0 mlb 200k"),
    # an idle copy that gives current back to its supply
    (IC1, "IC1 0 vddc1 0.5p"),
], ids=["ml_stays_high", "ml_stops_above_the_trip", "ml_falls_in_search_3", "match_falls_in_search_3",
        "match_stays_high", "stb_falls_twice", "stb_fall_2_outside_search_2", "stb_never_falls",
        "so_never_falls", "so_stops_between_levels", "so_starts_between_levels", "iref_out_of_the_line",
        "idle_copy_gives_current"])
def test_a_missing_or_garbled_signal_prints_no_figures(tmp_path, old, new):
    assert no_figures(*run(tmp_path, (old, new)))


@pytest.mark.parametrize("sources", [("VDD vdd",), ("RREF top",), ("BSO xsb.so",), ("VSTB stb",), ("VMLA mla",),
                                     ("VMATCH matcha",), ("VDDC1 vddc1", "IC1 vddc1"), ("IC1 vddc1",),
                                     ("VDDC0 vddc0", "IC0 vddc0"), ("IC0 vddc0",)],
                         ids=lambda s: "+".join(x.split()[0] for x in s))
def test_a_source_left_out_prints_no_figures(tmp_path, sources):
    lines = DECK.read_text().split("\n")
    swaps = [(next(line for line in lines if line.startswith(s + " ")) + "\n", "") for s in sources]
    assert no_figures(*run(tmp_path, *swaps))


# Deliberate test bugs, each applied to a copy of the include: the known answers must catch every one.
BUGS = {
    "so_rise_for_fall": ("v(xsb.so)=$&vhalf fall=1", "v(xsb.so)=$&vhalf rise=1"),
    "trip_at_0v65": ("find v(mlb) when v(xsb.so)=$&vhalf", "find v(mlb) when v(xsb.so)=$&vtrip65"),
    "iref_at_vdd_half": ("find i(vmlb) at=$&trip_at", "find i(vmlb) at=$&vhalf"),
    "iref_sign": ("let iref_ua = iref_at*1e6", "let iref_ua = -iref_at*1e6"),
    "trip_frac_upside_down": ("let trip_frac = trip_at/vv", "let trip_frac = vv/trip_at"),
    "ml_rise_for_fall": ("v(mla)=$&vtrip fall=1", "v(mla)=$&vtrip rise=1"),
    "ml_at_vdd_half": ("v(mla)=$&vtrip fall=1", "v(mla)=$&vhalf fall=1"),
    "ml_from_2ns": ("v(mla)=$&vtrip fall=1 td=$sense_s2", "v(mla)=$&vtrip fall=1 td=2n"),
    "match_rise_for_fall": ("v(matcha)=$&vhalf fall=1", "v(matcha)=$&vhalf rise=1"),
    "delay_sign": ("(t_match - t_ml)*1e9", "(t_ml - t_match)*1e9"),
    "stb_rise_for_fall": ("v(stb)=$&vhalf fall=1", "v(stb)=$&vhalf rise=1"),
    "sample_after_stb": ("let ts1 = t_stb1 - 100p", "let ts1 = t_stb1 + 100p"),
    "sample_wrong_search": ("find v(matcha) at=$&ts2", "find v(matcha) at=$&ts3"),
    "expect_match_in_the_miss": ("and (m2 gt vhalf))", "and (m2 lt vhalf))"),
    "expect_a_miss_in_search_1": ("and (m1 lt vhalf))", "and (m1 gt vhalf))"),
    "between_levels_not_counted": (" + (abs(m3 - vhalf) lt mid)", ""),
    "crossings_before_stb": ("((time gt t_stb1) and (time lt $sense_s2))", "((time lt t_stb1) and (time gt 2n))"),
    "last_window_to_the_end_missed": ("or (time gt t_stb3)", "or (time lt 0)"),
    "standby_the_smaller": ("if -isb0*1e12 > standby_pa", "if -isb0*1e12 < standby_pa"),
    "standby_at_the_end": ("avg i(vddc1) from=$sense_idle_from to=$sense_idle_to", "find i(vddc1) at=56n"),
    "standby_from_40ns": ("avg i(vddc1) from=$sense_idle_from to=$sense_idle_to", "avg i(vddc1) from=40n to=56n"),
    "standby_sign": ("let standby_pa = -isb1*1e12", "let standby_pa = isb1*1e12"),
}


@pytest.mark.parametrize("bug", BUGS)
def test_a_deliberate_bug_in_a_copy_is_caught(tmp_path, bug):
    inc_swaps = [BUGS[bug]]
    if bug == "trip_at_0v65":
        inc_swaps.append(("  let vhalf = vv/2\n  let so_first", "  let vhalf = vv/2\n  let vtrip65 = 0.65*vv\n  let so_first"))
    got, _ = run(tmp_path, inc_swaps=inc_swaps)
    assert not matches_known(got)


@pytest.mark.parametrize("name", ["sense_s2", "sense_s3", "sense_idle_from", "sense_idle_to"])
def test_a_timing_variable_left_out_prints_no_figures(tmp_path, name):
    line = next(line for line in DECK.read_text().split("\n") if line.startswith(f"set {name} = "))
    got, log = run(tmp_path, (line + "\n", ""))
    assert not any(figure in got for figure in KNOWN), log
