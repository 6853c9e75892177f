"""The pattern bench's stimulus (benches/pattern_tb.sv) around an ideal tile in Icarus (tests/pattern_stub.sv)."""
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import tcam_table as tt  # noqa: E402

def run_stub(tmp_path, case="lpm4.case", mem=None, **params):
    """Compiles the stimulus with the stub and a program memory, runs it, returns (figures, log)."""
    if mem is None:
        mem = tmp_path / "program.mem"
        initial, program = tt.parse_case((ROOT / "tests" / "cases" / case).read_text())
        mem.write_text("\n".join(tt.mem_lines(program)) + "\n")
    vvp = tmp_path / "stub.vvp"
    cmd = ["iverilog", "-g2012", f'-DPROGRAM_MEM="{mem}"', "-o", str(vvp)]
    cmd += [f"-Ppattern_stub.{k}={v}" for k, v in params.items()]
    cmd += [str(ROOT / "tests" / "pattern_stub.sv"), str(ROOT / "benches" / "pattern_tb.sv"), str(ROOT / "rtl" / "tcam_seq.sv")]
    subprocess.run(cmd, check=True, capture_output=True, text=True)
    log = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True, timeout=120).stdout
    found = re.search(r"stub: errors (\d+) searches (\d+) writes (\d+) gap (\S+)", log)
    assert found, log
    return dict(errors=int(found[1]), searches=int(found[2]), writes=int(found[3]), gap=float(found[4])), log


def test_ideal_tile_gives_no_error(tmp_path):
    got, log = run_stub(tmp_path)
    assert (got["errors"], got["searches"], got["writes"]) == (0, 16, 4)
    assert len(re.findall(r"(?m)^search +\d+ key .* ok$", log)) == 16


def test_search_after_a_write_starts_20_ns_after_its_end(tmp_path):
    got, _ = run_stub(tmp_path)
    assert got["gap"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("search,bit", [(9, 3), (16, 0)])
def test_one_wrong_match_bit_counts_one(tmp_path, search, bit):
    got, log = run_stub(tmp_path, FLIP_SEARCH=search, FLIP_BIT=bit)
    assert got["errors"] == 1
    assert re.search(rf"(?m)^search +{search} key .* WRONG$", log)


def test_match_change_after_strobe_counts(tmp_path):
    got, log = run_stub(tmp_path, GLITCH_SEARCH=5)
    assert got["errors"] == 1 and "moved after STB fell" in log


def test_searches_never_strobed_count_as_missing(tmp_path):
    got, log = run_stub(tmp_path, STOP_SEARCH=15)
    assert (got["errors"], got["searches"]) == (2, 14)
    assert "2 searches missing" in log


def test_missing_program_memory_fails(tmp_path):
    got, log = run_stub(tmp_path, mem=tmp_path / "absent.mem")
    assert got["errors"] == 255 and "missing or garbled" in log


@pytest.mark.parametrize("bad", ["2" + "0" * 18, "10a010000ffff0000", "zz"])
def test_garbled_program_memory_fails(tmp_path, bad):
    initial, program = tt.parse_case((ROOT / "tests" / "cases" / "lpm4.case").read_text())
    lines = tt.mem_lines(program)
    lines[1] = bad
    mem = tmp_path / "bad.mem"
    mem.write_text("\n".join(lines) + "\n")
    got, log = run_stub(tmp_path, mem=mem)
    assert got["errors"] == 255 and "missing or garbled" in log


def test_program_without_end_fails(tmp_path):
    initial, program = tt.parse_case((ROOT / "tests" / "cases" / "lpm4.case").read_text())
    mem = tmp_path / "noend.mem"
    mem.write_text("\n".join(tt.mem_lines(program)[:-1]) + "\n")
    got, _ = run_stub(tmp_path, mem=mem)
    assert got["errors"] == 255


def test_short_case_runs_the_same_way(tmp_path):
    got, _ = run_stub(tmp_path, case="short2.case")
    assert (got["errors"], got["searches"], got["writes"]) == (0, 2, 2)
