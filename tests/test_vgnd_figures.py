"""The boundary-ground bench's figures (benches/vgnd_figures.inc) on signals with known answers (tests/cases/vgnd_figures_known.sp)."""
import pathlib

import pytest

from known_deck import matches, run_known

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "vgnd_figures_known.sp"
KNOWN = {"vgnd_set_mv": 5.0, "vgnd_under_mv": -13.0, "vgnd_under2_mv": -15.0, "vgnd_30ns_mv": -11.0,
         "t_rec_s": 8.5e-3, "vgnd_end_mv": 4.7, "drift_mv": 7.0, "match_v": 1.695, "i_set_pa": 115.0,
         "i_under_pa": 133.0, "i_ml_set_pa": 15.0, "i_ml_under_pa": 33.0, "i_cost": 133 / 115,
         "vgnd_1us_mv": -12.0, "vgnd_10us_mv": -10.0, "vgnd_100us_mv": -6.0, "vgnd_1ms_mv": -1.0,
         "vgnd_10ms_mv": 5.0, "vgnd_100ms_mv": 4.9, "vgnd_1s_mv": 4.8}
AFTER_FALL = "14.0n 0.0001 14.3n -0.013 16n -0.008 18n -0.010 44.05n"


def run(tmp_path, *swaps, inc_swaps=()):
    return run_known(tmp_path, "vgnd", swaps, inc_swaps)


def matches_known(got):
    return matches(got, KNOWN)


def no_figures(got, log):
    return not any(name in got for name in KNOWN) and "vgnd_recovery: a measure failed, no figures printed" in log


def test_known_answers(tmp_path):
    got, log = run(tmp_path)
    assert "Error" not in log, log
    for name, value in KNOWN.items():
        assert got[name] == pytest.approx(value, rel=1e-4), name


def test_the_lowest_after_the_fall_in_either_order(tmp_path):
    got, _ = run(tmp_path, (AFTER_FALL, "14.0n 0.0001 14.3n -0.010 16n -0.008 18n -0.013 44.05n"))
    assert got["vgnd_under_mv"] == pytest.approx(-13.0, rel=1e-4)
    assert got["i_under_pa"] == pytest.approx(133.0, rel=1e-4)


def deck_line(source):
    """The source's line in the known-answer deck with its continuation lines and its newline."""
    text = DECK.read_text()
    start = text.index("\n" + source + " ") + 1
    end = text.index("\n", start)
    while text.startswith("\n+", end):
        end = text.index("\n", end + 1)
    return text[start:end + 1]


def test_a_vgnd_that_never_goes_a_millivolt_under_its_level_needs_no_recovery(tmp_path):
    got, _ = run(tmp_path, (deck_line("VVGND"), "VVGND xdut.vgnd 0 0.005\n"))
    assert got["t_rec_s"] == 0 and got["vgnd_under2_mv"] == pytest.approx(5.0, rel=1e-4)


def test_a_vgnd_not_back_by_the_end_prints_no_figures(tmp_path):
    got, log = run(tmp_path, ("10.00001405m 0.005 100.00001405m 0.0049 1.00000001405 0.0048 2 0.0047",
                              "10.00001405m 0.003 100.00001405m 0.0035 1.00000001405 0.0038 2 0.0039"))
    assert no_figures(got, log) and "VGND not back within 1 mV" in log


@pytest.mark.parametrize("old,new,drift", [
    ("VM0 xdut.m0 0 PWL(0 0 1 0 2 0.002)", "VM0 xdut.m0 0 PWL(0 0 1 0 2 0.009)", 9.0),
    ("VM0 xdut.m0 0 PWL(0 0 1 0 2 0.002)", "VM0 xdut.m0 0 PWL(0 0 1 0 2 -0.009)", 9.0),
    ("VDB0 xdut.db0 0 1.8", "VDB0 xdut.db0 0 PWL(0 1.8 1 1.8 2 1.791)", 9.0),
    ("VDB0 xdut.db0 0 1.8", "VDB0 xdut.db0 0 PWL(0 1.8 1 1.8 2 1.809)", 9.0),
], ids=["first_node_up", "first_node_down", "last_node_down", "last_node_up"])
def test_the_largest_drift_wherever_it_is_and_either_way(tmp_path, old, new, drift):
    got, _ = run(tmp_path, (old, new))
    assert got["drift_mv"] == pytest.approx(drift, rel=1e-4)


@pytest.mark.parametrize("old,new", [
    # BYP never falls
    ("VBYP byp 0 PWL(0 0 2.0n 0 2.1n 1.8 14.0n 1.8 14.1n 0)", "VBYP byp 0 PWL(0 0 2.0n 0 2.1n 1.8)"),
    # BYP stops between levels
    ("VBYP byp 0 PWL(0 0 2.0n 0 2.1n 1.8 14.0n 1.8 14.1n 0)", "VBYP byp 0 PWL(0 0 2.0n 0 2.1n 1.8 14.0n 1.8 14.1n 1.2)"),
    # STB never falls
    ("VSTB stb 0 PWL(0 0 4.0n 0 4.1n 1.8 10.0n 1.8 10.1n 0)", "VSTB stb 0 PWL(0 0 4.0n 0 4.1n 1.8)"),
    # the hit search gives MATCH = 0
    ("VMATCH match 0 PWL(0 0 5n 0 5.2n 1.6 9n 1.6 11n 1.8)", "VMATCH match 0 0"),
    # MATCH between levels, above VDD/2
    ("VMATCH match 0 PWL(0 0 5n 0 5.2n 1.6 9n 1.6 11n 1.8)", "VMATCH match 0 PWL(0 0 5n 0 5.2n 1.2)"),
    # a copy's supply source delivers no current (reversed load)
    ("IS vdds 0 100p", "IS 0 vdds 100p"),
    ("IU vddu 0 100p", "IU 0 vddu 100p"),
], ids=["byp_never_falls", "byp_between_levels", "stb_never_falls", "miss", "match_between_levels",
        "set_copy_current_reversed", "under_copy_current_reversed"])
def test_a_garbled_signal_prints_no_figures(tmp_path, old, new):
    assert no_figures(*run(tmp_path, (old, new)))


@pytest.mark.parametrize("source", ["VDD", "VBYP", "VSTB", "VMATCH", "VVGND", "VM0", "VD2", "VDB0", "VDDS", "VMLS",
                                    "VDDUU", "VMLU"])
def test_a_source_left_out_prints_no_figures(tmp_path, source):
    swaps = [(deck_line(source), "")]
    # the copies' loads go with their sources
    swaps += {"VDDS": [("IS vdds 0 100p\n", "")], "VMLS": [("GMS mls 0 vref xfs.vgnd 1n\n", "")],
              "VDDUU": [("IU vddu 0 100p\n", "")], "VMLU": [("GMU mlu 0 vref xfu.vgnd 1n\n", "")]}.get(source, [])
    assert no_figures(*run(tmp_path, *swaps))


# Deliberate test bugs, each applied to a copy of the include: the known answers must catch every one.
BUGS = {
    "byp_rise_for_fall": ("v(byp)=$&vhalf fall=1\n  if tbf < 0", "v(byp)=$&vhalf rise=1\n  if tbf < 0"),
    "lowest_before_the_fall": ("let after = time ge tbf", "let after = time le tbf"),
    "at_15ns": ("let t30 = tbf + 30n", "let t30 = tbf + 15n"),
    "match_after_the_fall": ("let ts = tstbf - 100p", "let ts = tstbf + 100p"),
    "copies_swapped": ("alter vgs dc = $&vset\n  alter vgu dc = $&vmin", "alter vgs dc = $&vmin\n  alter vgu dc = $&vset"),
    "recovery_fall_for_rise": ("=$&vtarget rise=1", "=$&vtarget fall=1"),
    "recovery_from_the_start": ("=$&vtarget rise=1 td=$&tbf2", "=$&vtarget rise=1"),
    "recovery_over_the_level": ("let vtarget = vset - 1e-3", "let vtarget = vset + 1e-3"),
    "decades_from_the_start": ("let td = tbf2 + tdec[$kds]", "let td = tdec[$kds]"),
    "d2_taken_at_vss": ("foreach nd m0 mb4 d0 db2", "foreach nd m0 mb4 d0 db2 d2"),
    "drift_at_the_start": ("let dn = abs(vv - v(xdut.$nd)[nend])", "let dn = abs(vv - v(xdut.$nd)[0])"),
    "cost_inverted": ("let i_cost = i_under_pa/i_set_pa", "let i_cost = i_set_pa/i_under_pa"),
    "ml_share_sign": ("let i_ml_set_pa = -i(vmls)[nend]*1e12", "let i_ml_set_pa = i(vmls)[nend]*1e12"),
    "end_at_the_start": ("let vgnd_end_mv = v(xdut.vgnd)[nend]*1e3", "let vgnd_end_mv = v(xdut.vgnd)[0]*1e3"),
}


@pytest.mark.parametrize("bug", BUGS)
def test_a_deliberate_bug_in_a_copy_is_caught(tmp_path, bug):
    got, _ = run(tmp_path, inc_swaps=[BUGS[bug]])
    assert not matches_known(got)
