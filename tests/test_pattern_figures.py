"""The pattern bench's figures (benches/pattern_figures.inc) on signals with known answers (tests/cases/pattern_figures_known.sp)."""
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "pattern_figures_known.sp"


def run(tmp_path, *swaps):
    """Runs the known-answer deck with (old, new) line swaps; returns {name: value or 'failed'}."""
    text = DECK.read_text().replace("../../benches/pattern_figures.inc", str(ROOT / "benches" / "pattern_figures.inc"))
    for old, new in swaps:
        assert old in text, old
        text = text.replace(old, new)
    deck = tmp_path / "known.sp"
    deck.write_text(text)
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path).stdout
    assert "Error" not in out, out
    return {m[1]: (m[2] if m[2] == "failed" else float(m[2])) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", out)}


SPLIT = {"energy_sl_pj": 1.8, "energy_sa_pj": 0.9, "energy_cb_pj": 0.45, "energy_array_pj": 3.6,
         "energy_rest_pj": 0.225, "split_sum_ratio": 6.975 / 10.575}


def test_known_answers(tmp_path):
    got = run(tmp_path)
    assert got["energy_pj"] == pytest.approx(10.575, rel=1e-3)
    assert got["write_energy_pj"] == pytest.approx(9.0, rel=1e-3)
    for name, value in SPLIT.items():
        assert got[name] == pytest.approx(value, rel=1e-3), name
    assert (got["stim_errors"], got["c1_errors"], got["errors"]) == (5, 1, 6)
    assert (got["searches"], got["writes"], got["done"]) == (2, 1, 1)


def test_a_bit_between_levels_fails_every_figure(tmp_path):
    got = run(tmp_path, ("VE3 a_err3 0 0", "VE3 a_err3 0 0.5"))
    assert got["errors"] == got["energy_pj"] == got["searches"] == "failed"
    assert all(got[name] == "failed" for name in SPLIT)


def test_no_search_fails_the_energy(tmp_path):
    got = run(tmp_path, ("VN1 a_ns1 0 1", "VN1 a_ns1 0 0"))
    assert got["energy_pj"] == "failed" and got["searches"] == 0
    assert all(got[name] == "failed" for name in SPLIT)


SAVES = "save all @r.xt.rsup_sl[i] @r.xt.rsup_sa[i] @r.xt.rsup_cb[i] @r.xt.rsup_arr[i] @r.xt.rsup_wd[i]"


@pytest.mark.parametrize("q", ["sl", "sa", "cb", "arr", "wd"])
def test_a_strap_current_not_saved_fails_the_split(tmp_path, q):
    got = run(tmp_path, (SAVES, SAVES.replace(f" @r.xt.rsup_{q}[i]", "")))
    assert all(got[name] == "failed" for name in SPLIT)
    assert got["energy_pj"] == pytest.approx(10.575, rel=1e-3)


def test_a_strap_missing_from_the_tile_fails_the_split(tmp_path):
    got = run(tmp_path, ("RSUP_CB vdd n_cb 1", "RCB vdd n_cb 1"), (SAVES, SAVES.replace(" @r.xt.rsup_cb[i]", "")))
    assert all(got[name] == "failed" for name in SPLIT)


def test_a_block_that_returns_charge_reads_negative(tmp_path):
    # the sense amplifiers' current reversed: their energy changes sign, and the sum with it
    got = run(tmp_path, ("ISA n_sa 0 PWL", "ISA 0 n_sa PWL"))
    assert got["energy_sa_pj"] == pytest.approx(-0.9, rel=1e-3)
    assert got["energy_pj"] == pytest.approx(10.575 - 1.8, rel=1e-3)
    assert got["split_sum_ratio"] == pytest.approx((6.975 - 1.8) / (10.575 - 1.8), rel=1e-3)


def test_strap_current_outside_the_search_windows_is_left_out(tmp_path):
    # the sense amplifiers' pulses moved from 10 and 30 ns to 20 ns (between windows) and 45 ns (a write)
    got = run(tmp_path, ("ISA n_sa 0 PWL(0 0 10n 0 10.01n 0.5m 11n 0.5m 11.01n 0 30n 0 30.01n 0.5m 31n 0.5m 31.01n 0)",
                         "ISA n_sa 0 PWL(0 0 20n 0 20.01n 0.5m 21n 0.5m 21.01n 0 45n 0 45.01n 0.5m 46n 0.5m 46.01n 0)"))
    assert got["energy_sa_pj"] == pytest.approx(0, abs=1e-6)
    assert got["energy_sl_pj"] == pytest.approx(1.8, rel=1e-3)


def test_rails_collapsed_before_the_write_give_no_c1_error(tmp_path):
    got = run(tmp_path, ("VR1 r1 0 PWL(0 0.15 30n 0.15 31n 0.8)", "VR1 r1 0 0.15"))
    assert (got["c1_errors"], got["errors"]) == (0, 5)


def test_rail_up_after_the_write_started_is_no_c1_error(tmp_path):
    # the rail rises at 43 ns, after the write's start (42 ns): the wake of the write itself
    got = run(tmp_path, ("VR1 r1 0 PWL(0 0.15 30n 0.15 31n 0.8)", "VR1 r1 0 PWL(0 0.15 43n 0.15 43.5n 0.8)"))
    assert got["c1_errors"] == 0


def test_missing_mode_changing_write_counts_three(tmp_path):
    got = run(tmp_path, ("VM3 mwl3_t 0 PWL(0 0 44n 0 44.1n 1.8 46n 1.8 46.1n 0)", "VM3 mwl3_t 0 0"))
    assert (got["c1_errors"], got["errors"]) == (3, 8)


def test_entry_3_not_starting_all_x_is_not_checked(tmp_path):
    got = run(tmp_path, ("VR3 r3 0 0.15", "VR3 r3 0 1.8"))
    assert (got["c1_checked"], got["c1_errors"], got["errors"]) == (0, 0, 5)
