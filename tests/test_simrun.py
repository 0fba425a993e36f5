import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import simrun  # noqa: E402

# a stand-in ngspice: a deck holding "garbled" fails; one holding "hard_always" finds no
# operating point, and one holding "hard_op" none while it selects KLU; otherwise it writes
# out.txt. It counts its runs in runs.txt.
FAKE = """#!/bin/sh
echo run >> runs.txt
if grep -q 'garbled' "$2"; then echo 'Error: unknown subckt'; exit 1; fi
if grep -q 'noisy' "$2"; then printf 'vlo0 = 0.2' ; echo 'Note: Starting dynamic gmin stepping' >&2; echo '3'; exit 0; fi
if grep -q 'stderr_error' "$2"; then echo 'Error: no such vector' >&2; exit 0; fi
if grep -q 'hard_always' "$2"; then echo 'doAnalyses: OP:  Timestep too small'; exit 0; fi
if grep -qx '.options klu' "$2" && grep -q 'hard_op' "$2"; then
  echo 'doAnalyses: OP:  Timestep too small'; exit 0; fi
echo 1 > out.txt
echo 'v0 = 0.3'
"""


class FakeCorner:
    def __init__(self, folder):
        self.name = "tt"
        self.dir = folder
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.header.write_text("* header\n")
        self.netlist.write_text("* cells\n")


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "ngspice"
    exe.write_text(FAKE)
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    return FakeCorner(folder)


def test_write_deck_selects_klu_except_for_noise_and_sparse_decks(fake_ngspice):
    corner = fake_ngspice
    tran = simrun.write_deck(corner, "a", ".tran 1p 1n").read_text().splitlines()
    assert simrun.KLU_LINE in tran
    noise = simrun.write_deck(corner, "b", ".noise v(out) vin dec 10 1 1g").read_text().splitlines()
    assert simrun.KLU_LINE not in noise
    sparse = simrun.write_deck(corner, "c", ".options sparse\n.tran 1p 1n").read_text().splitlines()
    assert simrun.KLU_LINE not in sparse


def test_a_klu_deck_with_no_solution_runs_again_on_the_default_solver(fake_ngspice):
    corner = fake_ngspice
    deck = simrun.write_deck(corner, "a", "* hard_op\n.tran 1p 1n")
    text, _ = simrun.run(deck, outputs=["out.txt"])
    assert "v0 = 0.3" in text
    assert (corner.dir / "runs.txt").read_text().count("run") == 2
    assert "Timestep too small" in (corner.dir / "a.klu.log").read_text()
    assert simrun.KLU_LINE not in deck.read_text().splitlines()


@pytest.mark.parametrize("body, klu", [
    (".options sparse\n* hard_always", False),   # no solution, but the default solver already
    ("garbled", True),                           # KLU, but a failure of another kind
])
def test_other_failures_are_not_run_again(fake_ngspice, body, klu):
    corner = fake_ngspice
    deck = simrun.write_deck(corner, "a", body)
    assert (simrun.KLU_LINE in deck.read_text().splitlines()) == klu
    with pytest.raises(simrun.SimError):
        simrun.run(deck, outputs=["out.txt"])
    assert (corner.dir / "runs.txt").read_text().count("run") == 1


def test_a_klu_deck_that_solves_runs_once(fake_ngspice):
    corner = fake_ngspice
    deck = simrun.write_deck(corner, "a", ".tran 1p 1n")
    simrun.run(deck, outputs=["out.txt"])
    assert (corner.dir / "runs.txt").read_text().count("run") == 1
    assert not (corner.dir / "a.klu.log").exists()


def test_notes_on_stderr_never_split_a_printed_line(fake_ngspice):
    corner = fake_ngspice
    deck = simrun.write_deck(corner, "noisy", "* noisy")
    text, _ = simrun.run(deck)
    assert "vlo0 = 0.23" in text.splitlines()
    assert "Starting dynamic gmin stepping" in text


def test_an_error_on_stderr_still_fails(fake_ngspice):
    corner = fake_ngspice
    deck = simrun.write_deck(corner, "bad", "* stderr_error")
    with pytest.raises(simrun.SimError):
        simrun.run(deck)
