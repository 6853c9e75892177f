"""`make sim` in a clean copy of the tree builds all that the pattern bench reads (design review R16)."""
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def clean_copy(tmp_path):
    """The tracked tree as a fresh clone has it: no build/ folder, no GDS, no compiled stimulus."""
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, check=True, capture_output=True,
                           text=True).stdout.split()
    dest = tmp_path / "tree"
    for name in files:
        src = ROOT / name
        if src.is_file():
            (dest / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dest / name)
    assert not (dest / "build").exists()
    return dest


def dry_run(tree, target):
    done = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_make_sim_builds_the_layout_first(tmp_path):
    steps = dry_run(clean_copy(tmp_path), "sim").splitlines()
    layout = [i for i, s in enumerate(steps) if "layout/tcam_segment.py" in s]
    run = [i for i, s in enumerate(steps) if "signoff sim" in s]
    assert layout, "make sim does not run the layout script in a clean tree:\n" + "\n".join(steps)
    assert run, "make sim does not run the pattern bench:\n" + "\n".join(steps)
    assert layout[0] < run[0], "the GDS must be written before the bench that extracts it"


def test_make_sim_builds_the_stimulus_and_program(tmp_path):
    steps = dry_run(clean_copy(tmp_path), "sim")
    assert "iverilog" in steps and "pattern_tb.sv" in steps
    assert "tcam_table.py mem" in steps and "tcam_table.py ic" in steps


def test_dry_run_of_a_missing_target_fails(tmp_path):
    done = subprocess.run(["make", "-n", "nokit_target"], cwd=clean_copy(tmp_path),
                          capture_output=True, text=True)
    assert done.returncode != 0


IC_FILES = ["lpm4_final_on_xt", "lpm4_final_off_xt", "lpm4_initial_on_xt", "lpm4_final_push_xt",
            "lpm4_leak_check_xr"]


def test_make_ic_writes_the_tables_files_into_build(tmp_path):
    steps = dry_run(clean_copy(tmp_path), "ic")
    for name in IC_FILES:
        assert f"-o build/ic/{name}.spice" in steps, name
    assert "tcam_table.py ic" in steps and "ic_push.py" in steps


@pytest.mark.parametrize("target, reader", [("signoff", "signoff run"), ("pytest", "-m pytest"),
                                            ("crossings", "signoff sim")])
def test_the_targets_that_read_the_table_write_it_first(tmp_path, target, reader):
    # make's own "Entering directory" lines (under a make of make test) name the tree's path
    steps = [s for s in dry_run(clean_copy(tmp_path), target).splitlines() if not s.startswith("make[")]
    write = [i for i, s in enumerate(steps) if "-o build/ic/lpm4_final_push_xt.spice" in s]
    read = [i for i, s in enumerate(steps) if reader in s]
    assert write and read and write[0] < read[0], "\n".join(steps)
