"""Tests of benches/snm_post.py on VTCs with a known hold margin, and on bad input."""
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "snm_post.py"
VDD = 1.8
STEP = 0.001


def step_vtc(threshold, vdd=VDD, step=STEP):
    """An ideal inverter: out = VDD below the threshold, 0 above, swept from 0 to VDD."""
    n = int(round(vdd / step))
    rows = []
    for i in range(n + 1):
        v = i * step
        rows.append((v, v, vdd if v < threshold else 0.0))
    return rows


def linear_vtc(v_il, v_ih, vdd=VDD, step=STEP):
    """An inverter that falls linearly from VDD at v_il to 0 at v_ih."""
    n = int(round(vdd / step))
    rows = []
    for i in range(n + 1):
        v = i * step
        if v <= v_il:
            out = vdd
        elif v >= v_ih:
            out = 0.0
        else:
            out = vdd * (v_ih - v) / (v_ih - v_il)
        rows.append((v, v, out))
    return rows


def write(folder, name, rows, header=" v-sweep v(in) v(out)"):
    lines = [header] + [" ".join(f"{c:.7e}" for c in r) for r in rows]
    (folder / name).write_text("\n".join(lines) + "\n")


def run(folder, vdd=VDD):
    env = dict(os.environ, SIGNOFF_VDD=str(vdd))
    env.pop("SIGNOFF_DIR", None)
    p = subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True, env=env)
    figs = {}
    for ln in p.stdout.splitlines():
        name, _, val = ln.partition(" = ")
        figs[name.strip()] = float(val)
    return p.returncode, figs, p


def case(tmp_path, vtc1, vtc2):
    write(tmp_path, "snm_vtc1.txt", vtc1)
    write(tmp_path, "snm_vtc2.txt", vtc2)
    return run(tmp_path)


# Ideal steps: VTC 1 (MB -> M) switches at va, VTC 2 (M -> MB) at vb. In the plane x = V(M),
# y = V(MB) the lobe with MB high is the box [0, vb] x [va, VDD], the lobe with M high the box
# [vb, VDD] x [0, va]; each square is the shorter side of its box.
def expected_steps(va, vb):
    return min(vb, VDD - va), min(VDD - vb, va)


def test_known_answer_steps(tmp_path):
    rc, figs, p = case(tmp_path, step_vtc(0.6), step_vtc(0.9))
    assert rc == 0, p.stderr
    mb_high, m_high = expected_steps(0.6, 0.9)
    assert figs["lobe_mb_high_mv"] == pytest.approx(mb_high * 1e3, abs=3)
    assert figs["lobe_m_high_mv"] == pytest.approx(m_high * 1e3, abs=3)
    assert figs["hold_snm_mv"] == pytest.approx(600, abs=3)


# VTC 1 falls linearly from VDD at 0.5 V to 0 at 1.1 V, VTC 2 from VDD at 0.7 V to 0 at 1.5 V.
# Lobe with MB high: the box between the ramps' ends, [0, 0.7] x [1.1, 1.8], side 0.7 V.
# Lobe with M high: one corner P on VTC 2's ramp y = 2.25 (1.5 - x), the opposite corner on
# VTC 1's top x = 1.8 at its knee y = 0.5: x_P = 4.675 / 3.25, side 1.8 - x_P = 0.36154 V.
# Exchanging the two files mirrors the butterfly about y = x: the lobes trade places and the
# smaller one is still picked.
@pytest.mark.parametrize("first, second, mb_high, m_high", [
    ((0.5, 1.1), (0.7, 1.5), 700, 361.54),
    ((0.7, 1.5), (0.5, 1.1), 361.54, 700),
], ids=["in_order", "files_exchanged"])
def test_known_answer_linear(tmp_path, first, second, mb_high, m_high):
    rc, figs, p = case(tmp_path, linear_vtc(*first), linear_vtc(*second))
    assert rc == 0, p.stderr
    assert figs["lobe_mb_high_mv"] == pytest.approx(mb_high, abs=3)
    assert figs["lobe_m_high_mv"] == pytest.approx(m_high, abs=3)
    assert figs["hold_snm_mv"] == pytest.approx(361.54, abs=3)


def test_one_curve_with_axes_exchanged_reads_otherwise():
    # A reading that took VTC 1's input as x (its axes exchanged) sees one lobe closed and the
    # other changed; the known answers above would catch it.
    sys.path.insert(0, str(POST.parent))
    import snm_post
    v1 = linear_vtc(0.5, 1.1)
    v2 = linear_vtc(0.7, 1.5)
    right = snm_post.lobes(([r[1] for r in v1], [r[2] for r in v1]), ([r[1] for r in v2], [r[2] for r in v2]))
    assert min(right) == pytest.approx(0.36154, abs=0.003)
    wrong = snm_post.lobes(([r[2] for r in v1][::-1], [r[1] for r in v1][::-1]),
                           ([r[1] for r in v2], [r[2] for r in v2]))
    assert min(wrong) < 0.01
    assert abs(wrong[0] - right[0]) > 0.1


@pytest.mark.parametrize("va, vb", [(0.6, 0.9), (1.2, 0.9), (0.9, 0.5), (0.9, 1.4)])
def test_smaller_lobe_either_order(tmp_path, va, vb):
    rc, figs, p = case(tmp_path, step_vtc(va), step_vtc(vb))
    assert rc == 0, p.stderr
    mb_high, m_high = expected_steps(va, vb)
    assert mb_high != m_high
    assert figs["lobe_mb_high_mv"] == pytest.approx(mb_high * 1e3, abs=3)
    assert figs["lobe_m_high_mv"] == pytest.approx(m_high * 1e3, abs=3)
    assert figs["hold_snm_mv"] == pytest.approx(min(mb_high, m_high) * 1e3, abs=3)


def test_factor_two(tmp_path):
    # Halving the smaller lobe's threshold halves the margin; a reading off by 2 or sqrt 2 fails.
    rc, figs, _ = case(tmp_path, step_vtc(0.4), step_vtc(0.9))
    assert rc == 0
    assert figs["hold_snm_mv"] == pytest.approx(400, abs=3)
    rc, figs, _ = case(tmp_path, step_vtc(0.2), step_vtc(0.9))
    assert rc == 0
    assert figs["hold_snm_mv"] == pytest.approx(200, abs=3)


def test_no_gain_no_margin(tmp_path):
    # Two inverters of gain 1 (a straight line from VDD to 0): the curves coincide, no lobe.
    rc, figs, _ = case(tmp_path, linear_vtc(0.0, VDD), linear_vtc(0.0, VDD))
    assert rc == 0
    assert figs["hold_snm_mv"] <= 2


def test_missing_file_fails(tmp_path):
    write(tmp_path, "snm_vtc1.txt", step_vtc(0.9))
    rc, figs, p = run(tmp_path)
    assert rc != 0
    assert "hold_snm_mv" not in figs
    assert "snm_vtc2.txt" in p.stderr


def test_no_vdd_fails(tmp_path):
    write(tmp_path, "snm_vtc1.txt", step_vtc(0.9))
    write(tmp_path, "snm_vtc2.txt", step_vtc(0.9))
    env = dict(os.environ)
    env.pop("SIGNOFF_VDD", None)
    p = subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True, text=True, env=env)
    assert p.returncode != 0
    assert "hold_snm_mv" not in p.stdout


def garble_text(rows):
    lines = [" v-sweep v(in) v(out)"] + [" ".join(f"{c:.7e}" for c in r) for r in rows]
    lines[700] = lines[700].replace("e", "x", 1)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("bad", ["garbled", "nan", "short", "two_columns", "no_header", "empty",
                                 "half_sweep", "not_inverting", "truncated_row"])
def test_bad_input_fails(tmp_path, bad):
    good = step_vtc(0.9)
    write(tmp_path, "snm_vtc2.txt", good)
    f = tmp_path / "snm_vtc1.txt"
    if bad == "garbled":
        f.write_text(garble_text(good))
    elif bad == "nan":
        rows = list(good)
        rows[500] = (rows[500][0], rows[500][1], float("nan"))
        write(tmp_path, "snm_vtc1.txt", rows)
    elif bad == "short":
        write(tmp_path, "snm_vtc1.txt", good[:10])
    elif bad == "two_columns":
        f.write_text(" v-sweep v(out)\n" + "\n".join(f"{r[0]:.7e} {r[2]:.7e}" for r in good) + "\n")
    elif bad == "no_header":
        f.write_text("\n".join(" ".join(f"{c:.7e}" for c in r) for r in good) + "\n")
    elif bad == "empty":
        f.write_text("")
    elif bad == "half_sweep":
        write(tmp_path, "snm_vtc1.txt", [r for r in good if r[0] <= 0.9])
    elif bad == "not_inverting":
        write(tmp_path, "snm_vtc1.txt", [(a, b, VDD - c) for a, b, c in good])
    elif bad == "truncated_row":
        text = (tmp_path / "snm_vtc2.txt").read_text().splitlines()
        text[900] = text[900].rsplit(" ", 1)[0]
        f.write_text("\n".join(text) + "\n")
    rc, figs, p = run(tmp_path)
    assert rc != 0, p.stdout
    assert "hold_snm_mv" not in figs
    assert p.stderr.strip()
