"""The model's search delay (model/onalt_model.py, SEARCH DELAY) and the model bench's readers
(benches/model_delay.py), on numbers and tables with known answers. No simulator runs here."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import model_delay as bench  # noqa: E402
import onalt_model as model  # noqa: E402

VDD = 1.8


def write_table(path, cols):
    names = list(cols)
    n = len(cols[names[0]])
    rows = [" ".join(f"{cols[c][k]:.12e}" for c in names) for k in range(n)]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


# --- the model's equations -------------------------------------------------------------------

def test_search_delay_known_answer():
    # 175 fF over 0.4 V at 140 - 5 uA: 0.51852 ns, plus 0.3 ns of sense and latch
    assert model.search_delay_ns(175, VDD, 1.4, 140, 5, 0.3) == pytest.approx(0.818519, rel=1e-5)
    # with an edge of 0.1 ns
    assert model.search_delay_ns(175, VDD, 1.4, 140, 5, 0.3, 0.1) == pytest.approx(0.918519, rel=1e-5)


def test_edge_known_answer():
    # a 0.4 ns ramp drawing 54 of 135 uA on average: 0.4 (0.5 - 0.4) = 0.04 ns; a lift of 27 mV on
    # 175 fF: 0.035 ns
    assert model.edge_ns(0.4, 54, 135, 175, 0.027) == pytest.approx(0.075, rel=1e-6)
    assert model.edge_ns(0.4, 54, 135, 175, -0.027) == pytest.approx(0.005, rel=1e-6)  # a lift's sign
    assert model.edge_ns(0.4, 0, 135, 175, 0.0) == pytest.approx(0.2)    # no current until the ramp ends
    assert model.edge_ns(0.4, 135, 135, 175, 0.0) == pytest.approx(-0.2)  # full current from its start
    with pytest.raises(model.BlockRunError):
        model.edge_ns(0.4, 150, 135, 175, 0.0)


def test_ramp_from_10_and_90_percent():
    assert model.ramp_ns(6.7, 7.02) == pytest.approx(0.4)
    with pytest.raises(model.BlockRunError):
        model.ramp_ns(7.02, 6.7)   # the points swapped


@pytest.mark.parametrize("args", [
    (350, VDD, 1.4, 140, 5, 0.3),    # C_ML doubled
    (175, VDD, 1.4, 70, 5, 0.3),     # I_pd halved
    (175, VDD, 1.4, 140, -5, 0.3),   # I_REF's sign
    (175, VDD, 1.4, 140, 5, 0.6),    # sense delay doubled
])
def test_search_delay_moves_with_each_term(args):
    if args[4] < 0:
        with pytest.raises(model.BlockRunError):
            model.search_delay_ns(*args)
    else:
        assert abs(model.search_delay_ns(*args) - 0.818519) > 0.1


def test_the_swing_is_vdd_less_the_trip_not_the_trip():
    # dV = VDD - V_trip = 0.4 V; the trip itself (1.4 V) would give 1.81 ns
    assert model.ml_fall_ns(175, VDD - 1.4, 140, 5) == pytest.approx(0.518519, rel=1e-5)
    with pytest.raises(model.BlockRunError):
        model.search_delay_ns(175, VDD, 1.9, 140, 5, 0.3)


def test_a_reference_at_or_above_the_pull_down_never_trips():
    for iref in (140, 150):
        with pytest.raises(model.BlockRunError):
            model.ml_fall_ns(175, 0.4, 140, iref)


def test_delay_error_is_over_the_transistors():
    assert model.delay_error_pct(0.8, 1.0) == pytest.approx(20.0)
    assert model.delay_error_pct(1.2, 1.0) == pytest.approx(20.0)
    assert model.delay_error_pct(1.0, 0.8) == pytest.approx(25.0)  # the arguments in the other order
    with pytest.raises(model.BlockRunError):
        model.delay_error_pct(0.8, 0.0)


def test_capacitance_from_a_slope():
    # 100 uA for 0.5 ns over 0.4 V: 125 fF
    assert model.fit_c_ml_ff(100, 2.0, 2.5, 1.75, 1.35) == pytest.approx(125.0)
    with pytest.raises(model.BlockRunError):
        model.fit_c_ml_ff(100, 2.5, 2.0, 1.75, 1.35)  # the times swapped


# --- crossings, means and the trip ---------------------------------------------------------------

def test_crossing_rise_fall_and_after():
    x = [0, 1, 2, 3, 4]
    y = [0, 1, 0, 1, 0]
    assert model.crossing(x, y, 0.25, "rise") == pytest.approx(0.25)
    assert model.crossing(x, y, 0.25, "fall") == pytest.approx(1.75)
    assert model.crossing(x, y, 0.25, "rise", after=1) == pytest.approx(2.25)
    assert model.crossing(x, y, 0.25, "fall", after=2) == pytest.approx(3.75)
    with pytest.raises(model.BlockRunError):
        model.crossing(x, y, 1.5, "rise")
    with pytest.raises(ValueError):
        model.crossing(x, y, 0.5, "up")


def test_mean_over_interpolates_its_ends():
    x = [0.0, 0.3, 1.0, 1.1, 2.0]
    y = [0.0, 0.3, 1.0, 1.1, 2.0]
    assert model.mean_over(x, y, 0.5, 1.5) == pytest.approx(1.0)
    assert model.mean_over(x[::-1], y[::-1], 0.5, 1.5) == pytest.approx(1.0)  # points in either order
    # a step: 1 below 1.0, 3 above, read from 0.5 to 1.5 (linear between 1.0 and 1.1)
    ys = [1, 1, 1, 3, 3]
    assert model.mean_over(x, ys, 0.5, 1.5) == pytest.approx((0.5 * 1 + 0.1 * 2 + 0.4 * 3) / 1.0)
    with pytest.raises(model.BlockRunError):
        model.mean_over(x, y, 1.5, 0.5)
    with pytest.raises(model.BlockRunError):
        model.mean_over(x, y, 0.5, 2.5)


def test_the_trip_is_where_the_sense_output_falls_through_half():
    v_ml = [k * 0.01 for k in range(181)]
    so = [VDD if v < 1.3 else max(0.0, VDD - (v - 1.3) * 9) for v in v_ml]   # VDD/2 at 1.4 V
    assert model.sense_trip_v(v_ml, so, VDD) == pytest.approx(1.4, abs=1e-9)
    with pytest.raises(model.BlockRunError):
        model.sense_trip_v(v_ml, [VDD - s for s in so], VDD)   # rising output: the edge swapped
    with pytest.raises(model.BlockRunError):
        model.sense_trip_v(v_ml, [0.5 * s + 0.2 for s in so], VDD)   # no full swing


# --- the readers ---------------------------------------------------------------------------------

def test_read_table_fails_on_a_missing_or_garbled_result(tmp_path):
    with pytest.raises(model.BlockRunError, match="no such block result"):
        model.read_table(tmp_path / "none.dat", ["v(ml)"])
    good = write_table(tmp_path / "a.dat", {"time": [0, 1, 2], "v(ml)": [1, 2, 3]})
    assert model.read_table(good, ["v(ml)"]) == {"v(ml)": [1.0, 2.0, 3.0]}
    with pytest.raises(model.BlockRunError, match="not in the header"):
        model.read_table(good, ["v(mlx)"])
    text = good.read_text().splitlines()
    (tmp_path / "b.dat").write_text("\n".join(text[:2] + [text[2].replace("e+00", "e+0x", 1)] + text[3:]))
    with pytest.raises(model.BlockRunError, match="not numbers"):
        model.read_table(tmp_path / "b.dat", ["v(ml)"])
    (tmp_path / "c.dat").write_text("\n".join(text[:2] + [text[2].rsplit(" ", 1)[0]] + text[3:]))
    with pytest.raises(model.BlockRunError, match="columns"):
        model.read_table(tmp_path / "c.dat", ["v(ml)"])
    (tmp_path / "d.dat").write_text(text[0] + "\n" + text[1] + "\n")
    with pytest.raises(model.BlockRunError, match="fewer than two"):
        model.read_table(tmp_path / "d.dat", ["v(ml)"])


def test_read_figures_takes_both_forms_and_fails_when_missing():
    text = "delay_ns = 0.9\nerrors=0\ndelay_ns = 1.036\n"
    assert model.read_figures(text, ["delay_ns", "errors"]) == {"delay_ns": 1.036, "errors": 0.0}
    with pytest.raises(model.BlockRunError):
        model.read_figures("errors = 0\n", ["delay_ns", "errors"])
    with pytest.raises(model.BlockRunError):
        model.read_figures("delay_ns = nanx\nerrors = 0\n", ["delay_ns", "errors"])


def test_read_tile_fails_on_a_wrong_vector():
    assert bench.read_tile("delay_ns = 1.036\nerrors = 0\n") == pytest.approx(1.036)
    with pytest.raises(bench.BenchError):
        bench.read_tile("delay_ns = 1.036\nerrors = 1\n")
    with pytest.raises(model.BlockRunError):
        bench.read_tile("search: a measure failed, no figures printed\n")


def blocks_table(path, d4=VDD, vdd=VDD):
    """A ramp of the match line 0 to 2 V: I_pd 100 + 20 V_ML uA, I_REF 10 - 2 V_ML uA, VGND
    50 V_ML mV, the sense output falling through VDD/2 at 1.4 V; the ramped copy's stack
    100 V_SLB uA (its SLBs ramped with the line)."""
    v = [k * 0.01 for k in range(201)]
    return write_table(path, {
        "time": [k * 1e-9 for k in range(201)], "v(ml)": v,
        "i(vipd)": [(100 + 20 * x) * 1e-6 for x in v], "i(viref)": [(10 - 2 * x) * 1e-6 for x in v],
        "v(xs.vgnd)": [0.05 * x for x in v],
        "v(xsa.so)": [VDD if x < 1.3 else max(0.0, VDD - (x - 1.3) * 9) for x in v],
        "v(xs.d4)": [d4] * 201, "v(xs.db4)": [VDD - d4] * 201, "v(xs.m4)": [VDD] * 201,
        "v(vdd)": [vdd] * 201, "v(slbr)": v, "i(vist)": [100 * x * 1e-6 for x in v],
        "v(xs2.d4)": [d4] * 201})


def test_fit_blocks_known_answer(tmp_path):
    trip, ipd, iref, vgnd, iramp = bench.fit_blocks(blocks_table(tmp_path / "b.dat"), VDD)
    mid = (VDD + 1.4) / 2   # each is linear, so its mean over 1.4 to 1.8 V is its value at 1.6 V
    assert trip == pytest.approx(1.4, abs=1e-9)
    assert ipd == pytest.approx(100 + 20 * mid)
    assert iref == pytest.approx(10 - 2 * mid)
    assert vgnd == pytest.approx(50 * mid)
    # the stack's mean over SLB 0 to VDD (90 uA) less I_REF at the line's VDD (6.4 uA)
    assert iramp == pytest.approx(100 * VDD / 2 - (10 - 2 * VDD))


def test_fit_blocks_fails_on_a_flipped_cell_or_another_supply(tmp_path):
    with pytest.raises(bench.BenchError, match="D = 1"):
        bench.fit_blocks(blocks_table(tmp_path / "b.dat", d4=0.0), VDD)
    with pytest.raises(bench.BenchError, match="VDD"):
        bench.fit_blocks(blocks_table(tmp_path / "c.dat", vdd=1.62), VDD)


def line_table(path, c_t=175.0, c_c=45.0, t_on=1.5, sl12=VDD):
    """Line T lifted 30 mV from 0.5 ns, line C at VDD; both falling from t_on under 100 uA (T) and
    40 uA (C) at a constant C. Bit 12's SL rises at 0.6 ns (to sl12), its SLB stays low."""
    t = [k * 0.01 for k in range(401)]
    return write_table(path, {
        "time": [x * 1e-9 for x in t],
        "v(mlt)": [VDD + (0.03 if x >= 0.5 else 0.0) - max(0.0, x - t_on) * 100 / c_t for x in t],
        "v(tsl12)": [sl12 if x >= 0.6 else 0.0 for x in t], "v(tslb12)": [0.0] * 401,
        "v(mlc)": [VDD - max(0.0, x - t_on) * 40 / c_c for x in t],
        "i(vitt)": [100e-6 if x >= t_on else 0.0 for x in t],
        "i(vitc)": [40e-6 if x >= t_on else 0.0 for x in t]})


def test_fit_line_known_answer(tmp_path):
    c_ml, c_copy, dv_sl = bench.fit_line(line_table(tmp_path / "l.dat"), VDD, 1.4, 1.5)
    assert c_ml == pytest.approx(175.0, rel=1e-3)
    assert c_copy == pytest.approx(45.0, rel=1e-3)
    assert dv_sl == pytest.approx(0.03, abs=1e-9)


def test_fit_line_fails_when_the_search_lines_did_not_rise(tmp_path):
    with pytest.raises(bench.BenchError, match="hit key"):
        bench.fit_line(line_table(tmp_path / "l.dat", sl12=0.9), VDD, 1.4, 1.5)


def test_fit_line_fails_when_the_copy_is_not_lighter(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.fit_line(line_table(tmp_path / "l.dat", c_t=40.0, c_c=45.0), VDD, 1.4, 1.5)


def sense_table(path, match_edge="fall"):
    """SLB4 rises through VDD/2 at 6.4 ns; the line falls from VDD at 6.5 ns at 1 V/ns (the trip,
    1.4 V, at 6.9 ns); MATCH falls (or rises) through VDD/2 at 7.4 ns."""
    t = [k * 0.01 for k in range(901)]

    def ramp(x, t0, t1, v0, v1):
        return v0 if x <= t0 else v1 if x >= t1 else v0 + (v1 - v0) * (x - t0) / (t1 - t0)
    match = [ramp(x, 7.3, 7.5, VDD, 0.0) for x in t]
    if match_edge == "rise":
        match = [VDD - m for m in match]
    return write_table(path, {
        "time": [x * 1e-9 for x in t], "v(slb4)": [ramp(x, 6.3, 6.5, 0.0, VDD) for x in t],
        "v(ml)": [ramp(x, 6.5, 8.3, VDD, 0.0) for x in t], "v(match)": match})


def test_fit_sense_known_answer(tmp_path):
    t_sense, t_ml_copy, t_ramp = bench.fit_sense(sense_table(tmp_path / "s.dat"), VDD, 1.4)
    assert t_sense == pytest.approx(0.5, abs=1e-6)
    assert t_ml_copy == pytest.approx(0.5, abs=1e-6)
    assert t_ramp == pytest.approx(0.2, abs=1e-6)   # SLB4 from 0 to VDD in 0.2 ns


def test_fit_sense_fails_on_a_rising_match(tmp_path):
    with pytest.raises(model.BlockRunError):
        bench.fit_sense(sense_table(tmp_path / "s.dat", match_edge="rise"), VDD, 1.4)


def test_the_missing_cell_holds_d_1_with_care_in_the_table():
    lines = bench.entry_state({"xe2s1": "xs"}, ".ic")
    assert lines.count("v(xs.") == 32
    for node, level in (("m4", "{vdd}"), ("mb4", "0"), ("d4", "{vdd}"), ("db4", "0")):
        assert f"v(xs.{node})={level}" in lines


def test_the_line_wires_are_entry_2s():
    text = bench.ml_wire_e2()
    assert text.startswith(".subckt ml_wire_e2 ML2S3 ML2S2 ML2S1 ML2S0 ML2 VSS")
    assert "RML2SA ML2S0 ML2" in text


# --- the metal part of C_ML (budget: at most 30 fF of the match line at tt) -----------------

SEG_NET = """* extracted
.subckt tcam_segment BL0 ML VDD VSS
X0 ML m0 mid0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 BL0 ML 1.5e-15
Cw1 ml VSS 2.5e-15
Cw2 BL0 VSS 9e-15
.ends tcam_segment
.subckt ml_sa ML PRE_N STB MATCH VDD VSS
C1 ML VSS 5e-15
.ends ml_sa
"""
WIRE = """.subckt ml_wire_e2 ML2S3 ML2S2 ML2S1 ML2S0 ML2 VSS
RML2_3 ML2S3 ML2S2 1.8
CML2_3a ML2S3 VSS 2e-16
CML2_3b ML2S2 VSS 2e-16
RML2SA ML2S0 ML2 6.3
CML2SAa ML2S0 VSS 7e-16
.ends ml_wire_e2
"""


def test_wiring_known_answer():
    # ML's two capacitors (either terminal, any case), not BL0's to VSS, nor ml_sa's
    assert bench.wiring_ff(SEG_NET, "tcam_segment", "ML") == pytest.approx(4.0)
    assert bench.wiring_ff(SEG_NET, "tcam_segment", "BL0") == pytest.approx(10.5)
    assert bench.wiring_ff(WIRE, "ml_wire_e2") == pytest.approx(1.1)
    # four segments and the wires: 4 x 4.0 + 1.1
    assert bench.ml_metal_ff(SEG_NET, WIRE) == (pytest.approx(4.0), pytest.approx(17.1))


def test_wiring_fails_on_a_missing_or_garbled_netlist():
    with pytest.raises(bench.BenchError):
        bench.wiring_ff(SEG_NET, "tcam_cell", "ML")
    with pytest.raises(bench.BenchError):
        bench.wiring_ff(SEG_NET, "tcam_segment", "SL0")
    with pytest.raises(bench.BenchError):
        bench.wiring_ff(SEG_NET.replace("2.5e-15", "2.5e-15x"), "tcam_segment", "ML")
    with pytest.raises(bench.BenchError):
        bench.wiring_ff(SEG_NET.replace("Cw1 ml VSS 2.5e-15", "Cw1 ml VSS"), "tcam_segment", "ML")
