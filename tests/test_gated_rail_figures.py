"""The gated-rail bench's figures (benches/gated_rail_figures.inc) on signals with known answers (tests/cases/gated_rail_figures_known.sp)."""
import pathlib

import pytest

from known_deck import matches, run_known

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "gated_rail_figures_known.sp"
RUN1 = {"vddd_x_v": 0.09, "data_x_v": 0.02, "datab_x_v": 0.025, "vgnd_x_v": 0.0028, "vgnd_b_v": 0.0052,
        "mask_low_v": 0.01, "idle_pa": 0.96, "drift_mv": 0.5}
RUN2 = {"vddd_x_gmin12_v": 0.4, "data_x_gmin12_v": 0.19}
KNOWN = {**RUN1, **RUN2}
M7 = "VM7 xs.m7 0 PWL(0 0.01 10n 0.1)"


def run(tmp_path, *swaps, inc_swaps=()):
    return run_known(tmp_path, "gated_rail", swaps, inc_swaps)


def matches_known(got):
    return matches(got, KNOWN)


def no_figures(got, log):
    return not any(name in got for name in KNOWN) and "gated_rail: a measure failed, no figures printed" in log


def no_run2_figures(got, log):
    return (not any(name in got for name in RUN2)
            and "gated_rail: a measure failed, no figures of the run at gmin 1e-12 printed" in log)


def test_known_answers(tmp_path):
    got, log = run(tmp_path)
    assert "Error" not in log, log
    for name, value in KNOWN.items():
        assert got[name] == pytest.approx(value, rel=1e-4), name


def test_a_falling_vddd_drifts_negative(tmp_path):
    got, _ = run(tmp_path, ("VVD xs.vddd 0 PWL(0 0.09 10n 0.0905)", "VVD xs.vddd 0 PWL(0 0.09 10n 0.0893)"))
    assert got["drift_mv"] == pytest.approx(-0.7, rel=1e-4)


@pytest.mark.parametrize("new", [
    # the mask cell between its states (the first .op's fault at ss_cold), or high: X not held
    "VM7 xs.m7 0 0.62",
    "VM7 xs.m7 0 1.8",
], ids=["mask_between_levels", "mask_high"])
def test_a_mask_node_not_low_prints_no_figures(tmp_path, new):
    got, log = run(tmp_path, (M7, new))
    assert no_figures(got, log) and no_run2_figures(got, log)
    assert "XS's mask node M7 not low in run 1" in log


def test_a_mask_node_not_low_in_run_2_prints_no_run_2_figures(tmp_path):
    got, log = run(tmp_path, ("alter @vd0[pwl] = [ 0 0.19 10n 0.2 ]",
                              "alter @vd0[pwl] = [ 0 0.19 10n 0.2 ]\nalter @vm7[pwl] = [ 0 0.62 10n 0.62 ]"))
    assert no_run2_figures(got, log) and "XS's mask node M7 not low in run 2" in log
    for name, value in RUN1.items():
        assert got[name] == pytest.approx(value, rel=1e-4), name


def test_no_second_run_prints_no_run_2_figures(tmp_path):
    got, log = run(tmp_path, ("tran 1.0n 10n\n", ""))
    assert no_run2_figures(got, log) and "gated_rail: no new run at gmin 1e-12" in log
    for name, value in RUN1.items():
        assert got[name] == pytest.approx(value, rel=1e-4), name


@pytest.mark.parametrize("old,new", [
    ("IXS vdds 0 PWL", "IXS 0 vdds PWL"),
], ids=["supply_current_reversed"])
def test_a_current_of_the_wrong_sign_prints_no_figures(tmp_path, old, new):
    assert no_figures(*run(tmp_path, (old, new)))


@pytest.mark.parametrize("sources", [("VDD vdd",), ("VVD xs.vddd",), ("VD0 xs.d0",), ("VDB0 xs.db0",),
                                     ("VVGX xs.vgnd",), ("VVGB xb.vgnd",), ("VM7 xs.m7",),
                                     ("VXS vdds", "IXS vdds"), ("IXS vdds",)],
                         ids=lambda s: "+".join(x.split()[0] for x in s))
def test_a_source_left_out_prints_no_figures(tmp_path, sources):
    text = DECK.read_text()
    lines = text.split("\n")
    swaps = [(next(line for line in lines if line.startswith(s + " ")) + "\n", "") for s in sources]
    # the run-2 alters name VVD and VD0: a source left out leaves its alter out too
    for s in sources:
        name = s.split()[0].lower()
        swaps += [(line + "\n", "") for line in lines if line.startswith(f"alter @{name}[")]
    got, log = run(tmp_path, *swaps)
    assert no_figures(got, log)
    assert not any(name in got for name in RUN2)


# Deliberate test bugs, each applied to a copy of the include: the known answers must catch every one.
BUGS = {
    "vddd_at_the_end": ("let vddd_at = v(xs.vddd)[0]", "let vddd_at = v(xs.vddd)[length(time) - 1]"),
    "data_wrong_node": ("let d0_at = v(xs.d0)[0]", "let d0_at = v(xs.db0)[0]"),
    "vgnd_x_wrong_segment": ("let vgnd_x_at = v(xs.vgnd)[0]", "let vgnd_x_at = v(xb.vgnd)[0]"),
    "vgnd_b_wrong_segment": ("let vgnd_b_at = v(xb.vgnd)[0]", "let vgnd_b_at = v(xs.vgnd)[0]"),
    "mask_at_the_end": ("let m7_at = v(xs.m7)[0]", "let m7_at = v(xs.m7)[length(time) - 1]"),
    "idle_sign": ("let idle_pa = -isup_at*1e12", "let idle_pa = isup_at*1e12"),
    "idle_at_the_end": ("let isup_at = i(vxs)[0]", "let isup_at = i(vxs)[length(time) - 1]"),
    "drift_sign": ("(vddd_end - vddd_at)*1e3", "(vddd_at - vddd_end)*1e3"),
    "drift_in_volts": ("(vddd_end - vddd_at)*1e3", "(vddd_end - vddd_at)"),
    "drift_over_nothing": ("v(xs.vddd)[length(time) - 1]", "v(xs.vddd)[0]"),
    "run2_keeps_run1": ("let vddd_x_gmin12_v = vddd2_at", "let vddd_x_gmin12_v = vddd_at"),
    "run2_data_wrong_node": ("let d02_at = v(xs.d0)[0]", "let d02_at = v(xs.db0)[0]"),
}


@pytest.mark.parametrize("bug", BUGS)
def test_a_deliberate_bug_in_a_copy_is_caught(tmp_path, bug):
    got, _ = run(tmp_path, inc_swaps=[BUGS[bug]])
    assert not matches_known(got)
