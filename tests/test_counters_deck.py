"""Tests of bench counters' measures: each starts from a value it can't take, and ngspice leaves
that value when the measure fails (the deck's checks rely on it)."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "counters.sp"


def control_lines(text):
    body = text.split(".control", 1)[1].split(".endc", 1)[0]
    return [line.strip() for line in body.splitlines() if line.strip() and not line.strip().startswith("*")]


def unchecked(lines):
    """Measures not set to -1 (or 0) before they run, or whose first use after is not an if."""
    bad = []
    for k, line in enumerate(lines):
        m = re.match(r"meas\s+tran\s+(\S+)", line)
        if not m:
            continue
        name = m.group(1)
        if not any(re.fullmatch(rf"let\s+{re.escape(name)}\s*=\s*-?[01]", x) for x in lines[:k]):
            bad.append(name)
            continue
        uses = [x for x in lines[k + 1:] if name in x and not x.startswith("meas")]
        if not uses or not uses[0].startswith("if"):
            bad.append(name)
    return bad


def test_every_measure_is_set_before_it_runs_and_checked_first():
    lines = control_lines(DECK.read_text())
    assert len([x for x in lines if x.startswith("meas")]) == 8
    assert unchecked(lines) == []


def test_the_check_sees_a_measure_left_unset_or_used_unchecked():
    text = DECK.read_text()
    assert unchecked(control_lines(text.replace("let tc1 = -1\n", ""))) == ["tc1"]
    used = text.replace("if (tc1 gt 4.4n) and (tc2 gt tc1)", "let w = tc2 - tc1\nif (tc1 gt 4.4n) and (tc2 gt tc1)")
    assert unchecked(control_lines(used)) == ["tc1", "tc2"]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_a_failed_measure_leaves_its_start_value(tmp_path):
    deck = tmp_path / "m.sp"
    deck.write_text("""* measure start values
V1 a 0 pwl(0 0 1n 1 2n 0)
R1 a 0 1k
.tran 10p 2n
.control
run
let found = -1
meas tran found when v(a)=0.25 rise=1
let lost = -1
meas tran lost when v(a)=0.5 rise=2
echo "found_v = $&found"
echo "lost_v = $&lost"
.endc
.end
""")
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60).stdout
    got = {m.group(1): float(m.group(2)) for m in re.finditer(r"(?m)^(found_v|lost_v) = (\S+)", out)}
    assert got["found_v"] == pytest.approx(0.25e-9, rel=1e-3)
    assert got["lost_v"] == -1
