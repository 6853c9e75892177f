"""Runs a bench's figures include (benches/NAME_figures.inc) on its known-answer deck
(tests/cases/NAME_figures_known.sp), with (old, new) line swaps in the deck and in a copy of the include."""
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_known(tmp_path, name, swaps=(), inc_swaps=()):
    """Returns ({figure: last value printed, or the word 'failed'}, log). Measures print too, so no
    figure may share a measure's name. ngspice's echo prints some lines as name=value."""
    inc = (ROOT / "benches" / f"{name}_figures.inc").read_text()
    for old, new in inc_swaps:
        assert old in inc, old
        inc = inc.replace(old, new)
    (tmp_path / "figures.inc").write_text(inc)
    text = (ROOT / "tests" / "cases" / f"{name}_figures_known.sp").read_text()
    text = text.replace(f"../../benches/{name}_figures.inc", str(tmp_path / "figures.inc"))
    for old, new in swaps:
        assert old in text, old
        text = text.replace(old, new)
    deck = tmp_path / "known.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    got = {}
    for m in re.finditer(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", done.stdout):
        got[m[1]] = m[2] if m[2] == "failed" else float(m[2])
    return got, done.stdout + done.stderr


def matches(got, known):
    """Every known figure printed, each within 1e-4 of its known answer."""
    return all(name in got and got[name] == pytest.approx(value, rel=1e-4) for name, value in known.items())
