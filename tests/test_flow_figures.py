"""The sequencer flow bench's figures (flow/figures.py) on small report texts with known answers (tests/cases/flow)."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import figures as ff  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
THREE = {c: CASES / f"sta_{c}.log" for c in ("ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95")}


def figs(lines):
    out = {}
    for line in lines:
        name, sep, value = line.partition(" = ")
        if sep:
            out[name] = float(value)
    return out


def test_known_answer_of_a_clean_run():
    got = figs(ff.figures(CASES / "route_clean.log", CASES / "drc_empty.rpt", THREE))
    assert got["route_violations"] == 0
    assert got["setup_slack_ns"] == pytest.approx(0.6154, abs=1e-4)   # ss_n40C_1v60
    assert got["hold_slack_ns"] == pytest.approx(0.2175, abs=1e-4)    # ff_n40C_1v95
    assert got["setup_slack_ss_100C_1v60_ns"] == pytest.approx(1.1884, abs=1e-4)


def test_negative_slack_keeps_its_sign():
    sta = dict(THREE, ss_n40C_1v60=CASES / "sta_negative.log")
    got = figs(ff.figures(CASES / "route_clean.log", CASES / "drc_empty.rpt", sta))
    assert got["setup_slack_ns"] == pytest.approx(-1.23, abs=1e-4)
    assert got["hold_slack_ns"] == pytest.approx(-0.04, abs=1e-4)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_of_two_corners_in_both_orders(order):
    values = {"a": (0.5, 0.3), "b": (0.2, 0.4)}
    per = {c: values[c] for c in order}
    assert ff.worst_slacks(per) == (0.2, "b", 0.3, "a")


def test_route_count_is_the_last_and_agrees_with_the_report():
    assert ff.route_violations((CASES / "route_two.log").read_text(), (CASES / "drc_two.rpt").read_text()) == 2
    assert ff.route_violations((CASES / "route_clean.log").read_text(), "") == 0


@pytest.mark.parametrize("log,rpt", [
    ("route_clean.log", "drc_two.rpt"),     # log 0, report 2
    ("route_two.log", "drc_empty.rpt"),     # log 2, report 0
    ("route_nocount.log", "drc_empty.rpt"), # no count
    ("route_garbled.log", "drc_empty.rpt"), # count is no number
])
def test_route_report_that_disagrees_or_is_garbled_fails(log, rpt):
    with pytest.raises(ff.FigureError):
        ff.route_violations((CASES / log).read_text(), (CASES / rpt).read_text())


@pytest.mark.parametrize("name", ["sta_two_lines.log", "sta_garbled.log", "sta_noline.log"])
def test_garbled_sta_log_fails(name):
    with pytest.raises(ff.FigureError):
        ff.sta_slacks((CASES / name).read_text(), "ss_n40C_1v60")


def test_sta_log_of_another_corner_fails():
    with pytest.raises(ff.FigureError):
        ff.sta_slacks((CASES / "sta_ff_n40C_1v95.log").read_text(), "ss_n40C_1v60")


def test_missing_report_fails_and_prints_no_figure(capsys, tmp_path):
    args = ["--route-log", str(CASES / "route_clean.log"), "--drc-report", str(tmp_path / "absent.rpt")]
    for c, p in THREE.items():
        args += ["--sta", f"{c}={p}"]
    assert ff.main(args) == 1
    assert "slack" not in capsys.readouterr().out
    args[3] = str(CASES / "drc_empty.rpt")
    args[-1] = f"ff_n40C_1v95={tmp_path / 'absent.log'}"
    assert ff.main(args) == 1
    assert "route_violations" not in capsys.readouterr().out


def test_cli_prints_the_three_figures(capsys):
    args = ["--route-log", str(CASES / "route_clean.log"), "--drc-report", str(CASES / "drc_empty.rpt")]
    for c, p in THREE.items():
        args += ["--sta", f"{c}={p}"]
    assert ff.main(args) == 0
    got = figs(capsys.readouterr().out.splitlines())
    assert (got["route_violations"], got["setup_slack_ns"], got["hold_slack_ns"]) == (0, 0.6154, 0.2175)
