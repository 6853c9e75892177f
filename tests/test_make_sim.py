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
