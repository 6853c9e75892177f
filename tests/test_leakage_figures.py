"""The leakage bench's figures (benches/leakage_figures.inc) on signals with known answers (tests/cases/leakage_figures_known.sp)."""
import pathlib
import re

import pytest

from known_deck import matches, run_known

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "leakage_figures_known.sp"
INC = ROOT / "benches" / "leakage_figures.inc"
BENCH = ROOT / "benches" / "leakage.sp"
PASS1 = {"ratio": 1240 / 2400, "standby_nw": 1.984, "xt_pa": 1240, "xr_pa": 2400,
         "xt_data_pa": 924, "xt_mask_pa": 20.4, "xt_stack_pa": 2.86, "xt_periph_pa": 40.5,
         "xt_sum_ratio": 987.76 / 1240, "xr_data_pa": 2108, "xr_well_pa": 308, "xr_mask_pa": 20.4,
         "xr_stack_pa": 2.488, "xr_periph_pa": 38.6, "xr_sum_ratio": 2169.488 / 2400,
         "data_share": 2108 / 2400, "p_sl_pa": 16, "p_wr_pa": 12.8, "p_wl_pa": 1.6, "p_sa_pa": 1.8,
         "p_cb_pa": 5.1, "p_mode_on_pa": 3.2, "p_mode_off_pa": 1.3, "vddd_x_mv": 85, "vgnd_x_mv": 2,
         "vgnd_b_mv": 3.7, "drift_mv": 0.3, "drift_span_ms": 10, "rail_dev_mv": 1.2}
PASS2 = {"state_errors": 15, "ratio_lowgmin": 1250 / 2390,
         "gmin_move_pct": abs((1250 / 2390) / (1240 / 2400) - 1) * 100}
KNOWN = {**PASS1, **PASS2}
NO_PASS1 = "leakage: a measure failed, no figures of pass 1 printed"
NO_PASS2 = "leakage: a measure failed, no figures of pass 2 printed"


def run(tmp_path, *swaps, inc_swaps=()):
    return run_known(tmp_path, "leakage", swaps, inc_swaps)


def source_line(name):
    return next(line for line in DECK.read_text().split("\n") if line.startswith(name + " ")) + "\n"


def matches(got, known):
    return all(name in got and got[name] == pytest.approx(value, rel=1e-4) for name, value in known.items())


def no_figures(got, log):
    return not any(name in got for name in KNOWN) and NO_PASS1 in log and NO_PASS2 in log


def pass1_only(got, log):
    return matches(got, PASS1) and not any(name in got for name in PASS2) and NO_PASS2 in log


def test_known_answers(tmp_path):
    got, log = run(tmp_path)
    assert "leakage:" not in log, log
    for name, value in KNOWN.items():
        assert got[name] == pytest.approx(value, rel=1e-4), name


# THE LARGEST PICKS, in more than one order and sign. The rails are taken gated VDDD, VGND of
# xt.xe0s0, xt.xe1s0, xt.xe3s0, then the boundary's; the stored nodes mask (m, mb) of xt.xe0s0,
# xt.xe2s1, xr.xe3s3, then data (d, db) of xt.xe2s1, xr.xe3s3, cells 0 then 5.
@pytest.mark.parametrize("old,new,value", [
    # the first rail, rising 0.5 mV over the last ten steps
    ("VG0V xt.xe0s0.vddd 0 PWL(0 0.08 20m 0.08 30m 0.0801)", "VG0V xt.xe0s0.vddd 0 PWL(0 0.08 20m 0.08 30m 0.0805)", 0.5),
    # the boundary's VDDD, falling 0.6 mV
    ("VBV xt.xe2s1.vddd 0 1.6", "VBV xt.xe2s1.vddd 0 PWL(0 1.6 20m 1.6 30m 1.5994)", 0.6),
    # the last rail, falling 0.7 mV, and rising 0.7 mV
    ("VBG xt.xe2s1.vgnd 0 PWL(0 0.0005 10m 0.0037 30m 0.0037)", "VBG xt.xe2s1.vgnd 0 PWL(0 0.0005 10m 0.0037 20m 0.0037 30m 0.003)", 0.7),
    ("VBG xt.xe2s1.vgnd 0 PWL(0 0.0005 10m 0.0037 30m 0.0037)", "VBG xt.xe2s1.vgnd 0 PWL(0 0.0005 10m 0.0037 20m 0.0037 30m 0.0044)", 0.7),
], ids=["first_rising", "boundary_vddd_falling", "last_falling", "last_rising"])
def test_drift_is_the_largest_move_in_any_order(tmp_path, old, new, value):
    got, _ = run(tmp_path, (old, new))
    assert got["drift_mv"] == pytest.approx(value, rel=1e-4)


@pytest.mark.parametrize("old,new,value", [
    # the first node, 2 mV above VSS, and 2 mV below it
    ("VS1 xt.xe0s0.m0 0 PWL(0 0 30m 0.0002)", "VS1 xt.xe0s0.m0 0 PWL(0 0 30m 0.002)", 2.0),
    ("VS1 xt.xe0s0.m0 0 PWL(0 0 30m 0.0002)", "VS1 xt.xe0s0.m0 0 PWL(0 0 30m -0.002)", 2.0),
    # a mask node MB between, 3 mV above VSS
    ("VS8 xt.xe2s1.mb5 0 PWL(0 0 30m 0.0003)", "VS8 xt.xe2s1.mb5 0 PWL(0 0 30m 0.003)", 3.0),
    # the last node, 2.5 mV under VDD, and 2.1 mV above it
    ("alter @vs20[pwl] = [ 0 1.6 30m 1.5988 ]", "alter @vs20[pwl] = [ 0 1.6 30m 1.5975 ]", 2.5),
    ("alter @vs20[pwl] = [ 0 1.6 30m 1.5988 ]", "alter @vs20[pwl] = [ 0 1.6 30m 1.6021 ]", 2.1),
    # a data node between its levels: its distance from the nearer rail (the row's limit is 100 mV)
    ("VS15 xt.xe2s1.d5 0 1.6", "VS15 xt.xe2s1.d5 0 0.7", 700),
], ids=["first_above_vss", "first_below_vss", "mask_b_between", "last_under_vdd", "last_above_vdd",
        "data_between_levels"])
def test_rail_dev_is_the_largest_distance_in_any_order(tmp_path, old, new, value):
    got, _ = run(tmp_path, (old, new))
    assert got["rail_dev_mv"] == pytest.approx(value, rel=1e-4)


# THE RATIO'S MOVE: the other way, and so small that pass 1's ratio must be carried at full precision
# (its printed 0.516667 would give 1.61e-5 %)
RUN2_XT = "alter @idt[pwl] = [ 0 700p 29m 1250p 30m 1175p ]"
RUN4_XR = "alter @idt[pwl] = [ 0 1000p 29m 2390p 30m 2246.6p ]"


@pytest.mark.parametrize("run2,run4,value", [
    ("alter @idt[pwl] = [ 0 700p 29m 1230p 30m 1156.2p ]", "alter @idt[pwl] = [ 0 1000p 29m 2400p 30m 2256p ]",
     (1 - 1230 / 1240) * 100),
    ("alter @idt[pwl] = [ 0 700p 29m 1240.001p 30m 1165.6p ]", "alter @idt[pwl] = [ 0 1000p 29m 2400p 30m 2256p ]",
     0.001 / 1240 * 100),
], ids=["ratio_lower", "move_below_printed_digits"])
def test_gmin_move(tmp_path, run2, run4, value):
    got, _ = run(tmp_path, (RUN2_XT, run2), (RUN4_XR, run4))
    assert got["gmin_move_pct"] == pytest.approx(value, rel=1e-4)


# FAILURES: a source or node left out, a current of the wrong sign, a state check that is no count,
# a pass that stopped early or made no new plot
SUPPLIES = ["DT", "CC_D", "CC_V", "CC_M", "CX_D", "CX_V", "CX_M", "MO1", "MO0", "SA_V", "SA_M",
            "SB_V", "SB_M", "P_SL", "P_WR", "P_WL", "P_SA", "P_CB", "P_MT", "P_MR"]
NODES = ["VCHKT", "VCHKR", "VG0V", "VG0G", "VG1V", "VG1G", "VG3V", "VG3G", "VBV", "VBG"] + [f"VS{k}" for k in range(1, 21)]


@pytest.mark.parametrize("name", [f"V{s}" for s in SUPPLIES] + NODES)
def test_a_source_left_out_prints_no_figures(tmp_path, name):
    text = DECK.read_text()
    lines = [source_line(name)]
    if name.startswith("V") and name[1:] in SUPPLIES:
        lines.append(source_line("I" + name[1:]))
    lines += [line + "\n" for line in text.split("\n") if line.startswith(f"alter @{name.lower()}[")
              or (name[1:] in SUPPLIES and line.startswith(f"alter @i{name[1:].lower()}["))]
    got, log = run(tmp_path, *[(line, "") for line in lines])
    assert no_figures(got, log)


@pytest.mark.parametrize("old,new", [
    ("IDT vdd_t 0 PWL", "IDT 0 vdd_t PWL"),
    ("alter @idt[pwl] = [ 0 900p 29m 2400p 30m 2256p ]", "alter @idt[pwl] = [ 0 -900p 29m -2400p 30m -2256p ]"),
    ("IMO1 mo1_vdd 0 PWL", "IMO1 0 mo1_vdd PWL"),
    ("IP_WL p_wl 0 PWL", "IP_WL 0 p_wl PWL"),
    ("IP_MR p_mr 0 PWL", "IP_MR 0 p_mr PWL"),
], ids=["xt", "xr", "mask_care", "wl_driver", "mode_off"])
def test_a_supply_of_the_wrong_sign_prints_no_figures(tmp_path, old, new):
    got, log = run(tmp_path, (old, new))
    assert not any(name in got for name in KNOWN) and NO_PASS1 in log


@pytest.mark.parametrize("old,new", [
    ("VCHKT chk_xt 0 PWL(0 0 30m 0.001)", "VCHKT chk_xt 0 PWL(0 0 30m 0.0005)"),
    ("alter @vchkr[pwl] = [ 0 0 30m 0.002 ]", "alter @vchkr[pwl] = [ 0 0 30m -0.001 ]"),
], ids=["half_a_node", "negative"])
def test_a_state_check_that_is_no_count_prints_no_figures(tmp_path, old, new):
    assert no_figures(*run(tmp_path, (old, new)))


def test_a_state_check_that_is_no_count_in_pass_2_prints_no_pass_2_figures(tmp_path):
    got, log = run(tmp_path, ("alter @vchkt[pwl] = [ 0 0 30m 0.004 ]", "alter @vchkt[pwl] = [ 0 0 30m 0.0045 ]"))
    assert pass1_only(got, log) and "the state check of run 2 is missing or no count" in log


def test_a_state_check_that_is_no_count_in_run_4_prints_no_pass_2_figures(tmp_path):
    got, log = run(tmp_path, ("alter @vchkr[pwl] = [ 0 0 30m 0.008 ]", "alter @vchkr[pwl] = [ 0 0 30m 0.0085 ]"))
    assert pass1_only(got, log) and "the state check of run 4 is missing or no count" in log


@pytest.mark.parametrize("old,new", [
    (RUN2_XT, "alter @idt[pwl] = [ 0 -700p 29m -1250p 30m -1175p ]"),
    (RUN4_XR, "alter @idt[pwl] = [ 0 -1000p 29m -2390p 30m -2246.6p ]"),
], ids=["run_2", "run_4"])
def test_a_supply_of_the_wrong_sign_in_pass_2_prints_no_pass_2_figures(tmp_path, old, new):
    got, log = run(tmp_path, (old, new))
    assert pass1_only(got, log)


def tran(k):
    return f"tran 1m 30m 0 1m\nset lk_run = {k}"


# A run left out (the include then sees the run before's plot) or stopped at 20 ms: a run of pass 1
# (1 or 3) leaves no figures at all, a run of pass 2 (2 or 4) only pass 1's.
@pytest.mark.parametrize("k,new,words", [
    (1, "", None), (3, "", "run 3 made no new plot"), (2, "", "run 2 made no new plot"), (4, "", "run 4 made no new plot"),
    (1, "tran 1m 20m 0 1m\n", "run 1 stopped before"), (3, "tran 1m 20m 0 1m\n", "run 3 stopped before"),
    (2, "tran 1m 20m 0 1m\n", "run 2 stopped before"), (4, "tran 1m 20m 0 1m\n", "run 4 stopped before"),
], ids=["no_run_1", "no_run_3", "no_run_2", "no_run_4", "run_1_short", "run_3_short", "run_2_short", "run_4_short"])
def test_a_run_left_out_or_stopped_early(tmp_path, k, new, words):
    got, log = run(tmp_path, (tran(k), f"{new}set lk_run = {k}"))
    assert (no_figures if k in (1, 3) else pass1_only)(got, log)
    assert words is None or words in log


def test_pass_1_without_run_1s_figures_prints_none(tmp_path):
    got, log = run(tmp_path, ("set lk_run = 1\n", "set lk_run = 0\n"))
    assert not any(name in got for name in KNOWN) and "run 1's figures were not taken" in log


# Deliberate test bugs, each applied to a copy of the include: the known answers (of the deck as it
# is, or with the swap named beside the bug) must catch every one.
FIRST_BELOW_VSS = ("VS1 xt.xe0s0.m0 0 PWL(0 0 30m 0.0002)", "VS1 xt.xe0s0.m0 0 PWL(0 0 30m -0.002)")
LAST_ABOVE_VDD = ("alter @vs20[pwl] = [ 0 1.6 30m 1.5988 ]", "alter @vs20[pwl] = [ 0 1.6 30m 1.6021 ]")
MB_BETWEEN = ("VS8 xt.xe2s1.mb5 0 PWL(0 0 30m 0.0003)", "VS8 xt.xe2s1.mb5 0 PWL(0 0 30m 0.003)")
FIRST_RAIL = ("VG0V xt.xe0s0.vddd 0 PWL(0 0.08 20m 0.08 30m 0.0801)", "VG0V xt.xe0s0.vddd 0 PWL(0 0.08 20m 0.08 30m 0.0805)")
LAST_RAIL = ("VBG xt.xe2s1.vgnd 0 PWL(0 0.0005 10m 0.0037 30m 0.0037)",
             "VBG xt.xe2s1.vgnd 0 PWL(0 0.0005 10m 0.0037 20m 0.0037 30m 0.003)")
SMALL_MOVE = [(RUN2_XT, "alter @idt[pwl] = [ 0 700p 29m 1240.001p 30m 1165.6p ]"),
              (RUN4_XR, "alter @idt[pwl] = [ 0 1000p 29m 2400p 30m 2256p ]")]
BUGS = {
    "ratio_upside_down": (("let ratio = xt_pa/xr_pa", "let ratio = xr_pa/xt_pa"), None),
    "standby_of_xr": (("let standby_nw = xt_pa*vd*1e-3", "let standby_nw = xr_pa*vd*1e-3"), None),
    "standby_in_uw": (("let standby_nw = xt_pa*vd*1e-3", "let standby_nw = xt_pa*vd*1e-6"), None),
    "supply_at_the_first_point": (("-v{$q}#branch[n-2]*1e12", "-v{$q}#branch[0]*1e12"), None),
    "supply_at_the_last_point": (("-v{$q}#branch[n-2]*1e12", "-v{$q}#branch[n-1]*1e12"), None),
    "supply_two_steps_early": (("-v{$q}#branch[n-2]*1e12", "-v{$q}#branch[n-3]*1e12"), None),
    "tile_at_the_first_point": (("let i_tile = -vdt#branch[n-2]*1e12", "let i_tile = -vdt#branch[0]*1e12"), None),
    "tile_at_the_last_point": (("let i_tile = -vdt#branch[n-2]*1e12", "let i_tile = -vdt#branch[n-1]*1e12"), None),
    "tile_two_steps_early": (("let i_tile = -vdt#branch[n-2]*1e12", "let i_tile = -vdt#branch[n-3]*1e12"), None),
    "xt_for_xr": (("let xr_pa = i_tile", "let xr_pa = xt_pa"), None),
    "xr_split_over_xt": (("let xr_sum_ratio = xr_parts_pa/xr_pa", "let xr_sum_ratio = xr_parts_pa/xt_pa"), None),
    "sl_count_of_wl": (("let p_sl_pa = 32*i_p_sl", "let p_sl_pa = 8*i_p_sl"), None),
    "wl_count_of_sl": (("let p_wl_pa = 8*i_p_wl", "let p_wl_pa = 32*i_p_wl"), None),
    "sa_counted_once": (("let p_sa_pa = 4*i_p_sa", "let p_sa_pa = i_p_sa"), None),
    "xt_with_mode_off": (("p_sa_pa + p_cb_pa + p_mt_pa", "p_sa_pa + p_cb_pa + p_mr_pa"), None),
    "mask_counts_swapped": (("76*i_mo1 + 52*i_mo0", "76*i_mo0 + 52*i_mo1"), None),
    "data_with_mask": (("72*(i_cc_d + i_cc_v - i_mo1)", "72*(i_cc_d + i_cc_v)"), None),
    "all_x_mask_once": (("6*(i_sa_v - 8*i_mo0)", "6*(i_sa_v - i_mo0)"), None),
    "boundary_halves_swapped": (("(i_sb_v - 4*i_mo1 - 4*i_mo0)", "(i_sb_v - 8*i_mo0)"), None),
    "well_with_mask": (("76*(i_cc_v - i_mo1) + 52*(i_cx_v - i_mo0)", "76*i_cc_v + 52*i_cx_v"), None),
    "xr_stack_of_care": (("76*i_cc_m + 52*i_cx_m", "128*i_cc_m"), None),
    "sum_without_stack": (("(xt_data_pa + xt_mask_pa + xt_stack_pa + xt_periph_pa)/xt_pa",
                           "(xt_data_pa + xt_mask_pa + xt_periph_pa)/xt_pa"), None),
    "data_share_of_xt": (("let data_share = xr_data_pa/xr_pa", "let data_share = xt_data_pa/xt_pa"), None),
    "mean_over_six": (("let vddd_x_mv = lv_vx/k_g*1e3", "let vddd_x_mv = lv_vx/6*1e3"), None),
    "vgnd_reads_vddd": (("let y = v({$s}.vgnd)[n-1]", "let y = v({$s}.vddd)[n-1]"), None),
    "rails_at_the_first_point": (("let x = v({$s}.vddd)[n-1]", "let x = v({$s}.vddd)[0]"), None),
    "boundary_vddd": (("let lv_gb = v({$lk_bnd}.vgnd)[n-1]", "let lv_gb = v({$lk_bnd}.vddd)[n-1]"), None),
    "boundary_first_point": (("let lv_gb = v({$lk_bnd}.vgnd)[n-1]", "let lv_gb = v({$lk_bnd}.vgnd)[0]"), None),
    "drift_over_eleven_steps": (("let n9 = n - 11", "let n9 = n - 12"), None),
    "drift_over_nine_steps": (("let n9 = n - 11", "let n9 = n - 10"), None),
    "drift_in_volts": (("let drift_mv = drift*1e3", "let drift_mv = drift"), None),
    "drift_the_last_not_the_largest": (("      if x > drift\n        let drift = x\n      end\n",
                                         "      let drift = x\n"), FIRST_RAIL),
    "drift_without_the_boundary": (("foreach s $lk_gated $lk_bnd", "foreach s $lk_gated"), LAST_RAIL),
    "span_in_seconds": (("let drift_span_ms = (time[n-1] - time[n9])*1e3", "let drift_span_ms = (time[n-1] - time[n9])"), None),
    "dev_below_vss_ignored": (("          let a = abs(y)\n", "          let a = y\n"), FIRST_BELOW_VSS),
    "dev_above_vdd_ignored": (("          let b = abs(vd - y)\n", "          let b = vd - y\n"), LAST_ABOVE_VDD),
    "dev_the_last_not_the_largest": (("          if x > dev\n            let dev = x\n          end\n",
                                      "          let dev = x\n"), MB_BETWEEN),
    "dev_without_mb": (("      foreach nd m mb\n", "      foreach nd m\n"), MB_BETWEEN),
    "dev_data_of_gated_segments": (("  foreach s $lk_on\n", "  foreach s $lk_segs\n"), None),
    "dev_at_the_first_point": (("        let y = v({$s}.{$nd}{$i})[n-1]\n", "        let y = v({$s}.{$nd}{$i})[0]\n"), None),
    "dev_of_xt_only": (("let rail_dev_mv = 0.5*(dev_xt + dev + abs(dev_xt - dev))*1e3", "let rail_dev_mv = dev_xt*1e3"), None),
    "dev_of_xr_only": (("let rail_dev_mv = 0.5*(dev_xt + dev + abs(dev_xt - dev))*1e3", "let rail_dev_mv = dev*1e3"),
                       FIRST_BELOW_VSS),
    "xr_lists_in_run_1": (("  set lk_segs = ( $lk_segs_t )\n  set lk_on = ( $lk_on_t )",
                           "  set lk_segs = ( $lk_segs_r )\n  set lk_on = ( $lk_on_r )"), FIRST_BELOW_VSS),
    "xt_lists_in_run_3": (("  set lk_segs = ( $lk_segs_r )\n  set lk_on = ( $lk_on_r )",
                           "  set lk_segs = ( $lk_segs_t )\n  set lk_on = ( $lk_on_t )"), None),
    "state_xt_in_xr_runs": (("  let chk = v(chk_xr)[n-1]*1e3", "  let chk = v(chk_xt)[n-1]*1e3"), None),
    "state_of_run_3_twice": (("let errs1 = chk_xt1 + chk", "let errs1 = 2*chk"), None),
    "state_without_pass_1": (("let state_errors = errs1_p1 + chk_xt2 + chk", "let state_errors = chk_xt2 + chk"), None),
    "state_without_run_2": (("let state_errors = errs1_p1 + chk_xt2 + chk", "let state_errors = errs1_p1 + 2*chk"), None),
    "ratio_2_upside_down": (("let ratio_lowgmin = i2_dt/i_tile", "let ratio_lowgmin = i_tile/i2_dt"), None),
    "pass_2_reads_pass_1": (("let i2_dt = {$lk_plot2}.i_tile", "let i2_dt = {$lk_plot1}.i_tile"), None),
    "move_not_relative": (("abs(ratio_lowgmin/ratio1 - 1)*100", "abs(ratio_lowgmin - ratio1)*100"), None),
    "move_as_a_fraction": (("abs(ratio_lowgmin/ratio1 - 1)*100", "abs(ratio_lowgmin/ratio1 - 1)"), None),
    "move_from_the_printed_ratio": (("let ratio1 = {$lk_plot3}.ratio", "let ratio1 = 0.516667"), SMALL_MOVE),
}


@pytest.mark.parametrize("bug", BUGS)
def test_a_deliberate_bug_in_a_copy_is_caught(tmp_path, bug):
    inc_swap, deck_swap = BUGS[bug]
    if deck_swap is None:
        got, _ = run(tmp_path, inc_swaps=[inc_swap])
        assert not matches(got, KNOWN)
    else:
        swaps = deck_swap if isinstance(deck_swap, list) else [deck_swap]
        clean, _ = run(tmp_path, *swaps)
        got, _ = run(tmp_path, *swaps, inc_swaps=[inc_swap])
        assert clean and not matches(got, clean)


# THE BENCH'S LISTS: whole, and the table's (build/ic/lpm4_final_push_xt.spice)
def bench_list(name):
    text = BENCH.read_text().replace("\n+", " ")
    m = re.search(rf"^set {name} = (.*)$", text, re.M)
    assert m, name
    out = []
    for word in m[1].replace("(", " ").replace(")", " ").split():
        out += bench_list(word[1:]) if word.startswith("$") else [word]  # a list named in a list
    return out


def test_the_benchs_lists_are_whole_and_the_tables():
    held = {}
    for line in (ROOT / "build" / "ic" / "lpm4_final_push_xt.spice").read_text().splitlines():
        m = re.match(r"BPUSH_XT_\d+ 0 (xt\.xe\ds\d)\.m(\d) I=\S+\*\((\S+?)-v", line)
        if m:
            held.setdefault(m[1], []).append(m[3] != "0")
    assert len(held) == 16 and all(len(v) == 8 for v in held.values())
    all_x = sorted(s for s, care in held.items() if not any(care))
    boundary = sorted(s for s, care in held.items() if any(care) and not all(care))
    segs = [f"xt.xe{e}s{k}" for e in range(4) for k in range(4)]
    assert sorted(bench_list("lk_gated")) == all_x and len(all_x) == 6
    assert bench_list("lk_bnd") == boundary and len(boundary) == 1
    assert sorted(bench_list("lk_segs_t")) == sorted(segs) == sorted(bench_list("lk_segs_r"))
    assert sorted(bench_list("lk_on_t")) == sorted(s for s in segs if s not in all_x)
    assert sorted(bench_list("lk_on_r")) == sorted(segs)
    assert bench_list("lk_cells") == [str(i) for i in range(8)]


def test_the_bench_runs_each_state_twice_and_reads_the_include_after_each_run():
    text = BENCH.read_text()
    body = text[text.index(".control"):text.index(".endc")]
    steps = re.findall(r"^(tran .*|set lk_run = \d|\.include leakage_figures\.inc|set lk_tstop = .*|option gmin=.*|"
                       r"alter @v\w+\[dc\] = .*)$", body, re.M)
    assert steps == ["set lk_tstop = 5",
                     "tran 10m 5 0 10m", "set lk_run = 1", ".include leakage_figures.inc",
                     "option gmin=1e-17", "tran 10m 5 0 10m", "set lk_run = 2", ".include leakage_figures.inc",
                     "alter @vme[dc] = 0",
                     "option gmin=1e-16", "tran 10m 5 0 10m", "set lk_run = 3", ".include leakage_figures.inc",
                     "option gmin=1e-17", "tran 10m 5 0 10m", "set lk_run = 4", ".include leakage_figures.inc"]
    assert re.search(r"^\.option gmin=1e-16 ", text, re.M)
    assert not re.search(r"^\s*(let|meas|echo) ", body, re.M), "a measure left in the bench"
    saved = set(" ".join(re.findall(r"^save (.*)$", body, re.M)).split())
    for q in re.search(r"foreach q (.*)", INC.read_text())[1].split():
        assert f"v{q}#branch" in saved, q
    assert {"vdt#branch", "vdd_t", "chk_xt", "chk_xr"} <= saved


def test_one_forcing_serves_both_states_and_each_has_its_check():
    """The mode-on forcing holds every node that the held-off state holds but the gated cells' DB,
    which the held-off state sets to VDD (D = 0): the held-off .ic differs from the mode-on one only
    there and in the rails. The held-off check counts every stored node of its state, and MODE_EN
    comes from the source that runs 3 and 4 alter."""
    text = BENCH.read_text()
    assert re.search(r"^VME me_in 0 \{vdd\}$", text, re.M) and re.search(r"^XBMT me_in ", text, re.M)
    assert ".include build/ic/lpm4_final_push_xt.spice" in text and ".include build/ic/lpm4_leak_check_xr.spice" in text
    pair = re.compile(r"v\(xt\.(xe\ds\d\.(?:m|mb|d|db)\d)\)=(\S+)")
    on = dict(pair.findall((ROOT / "build" / "ic" / "lpm4_final_on_xt.spice").read_text()))
    off = dict(pair.findall((ROOT / "build" / "ic" / "lpm4_final_off_xt.spice").read_text()))
    assert len(off) == 512
    differ = {n for n in off if on.get(n) != off[n]}
    assert differ and all(n.split(".")[1].startswith("db") and off[n] == "{vdd}" for n in differ)
    assert all(off[n.replace(".db", ".d")] == "0" for n in differ)
    held = dict(re.findall(r"^BPUSH_XT_\d+ 0 xt\.(\S+) I=\S+?\*\((\S+?)-v", (ROOT / "build" / "ic" / "lpm4_final_push_xt.spice").read_text(), re.M))
    assert {n: off[n] for n in off if n not in differ} == held
    chk = (ROOT / "build" / "ic" / "lpm4_leak_check_xr.spice").read_text()
    assert not re.search(r"^BPUSH", chk, re.M) and len(re.findall(r"^BCHK_XR_\d+ 0 chk_xr ", chk, re.M)) == 512
