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


def test_known_answers(tmp_path):
    got = run(tmp_path)
    assert got["energy_pj"] == pytest.approx(3.6, rel=1e-3)
    assert got["write_energy_pj"] == pytest.approx(7.2, rel=1e-3)
    assert (got["stim_errors"], got["c1_errors"], got["errors"]) == (5, 1, 6)
    assert (got["searches"], got["writes"], got["done"]) == (2, 1, 1)


def test_a_bit_between_levels_fails_every_figure(tmp_path):
    got = run(tmp_path, ("VE3 a_err3 0 0", "VE3 a_err3 0 0.5"))
    assert got["errors"] == got["energy_pj"] == got["searches"] == "failed"


def test_no_search_fails_the_energy(tmp_path):
    got = run(tmp_path, ("VN1 a_ns1 0 1", "VN1 a_ns1 0 0"))
    assert got["energy_pj"] == "failed" and got["searches"] == 0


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
