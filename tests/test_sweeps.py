"""Tests of the margin and crossing tables (sweeps/margins.py, sweeps/crossings.py)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sweeps"))
import crossings  # noqa: E402
import margins  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
LIMITS = """
kind = "models"
kit = "asap7"
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[[spec]]
name = "dj"
figure = "loop.dj_pp_ps"
max = 10
unit = "ps"
[[spec]]
name = "fmax"
figure = "range.fmax_ghz"
min = 4.4
unit = "GHz"
[[spec]]
name = "fmax_wire2x"
figure = "range.fmax_ghz"
min = 4.4
unit = "GHz"
at = {wire_k = 2}
[[spec]]
name = "rj"
figure = "model.rj_ps"
max = 4
unit = "ps"
[[spec]]
name = "skew"
figure = "refgate.skew_ps"
min = -2
max = 2
unit = "ps"
[[spec]]
name = "area"
figure = "model.area_um2"
stretch = true
unit = "um2"
"""


def row(**kw):
    base = {"name": "r", "figure": "b.f", "bench": "b", "min": None, "max": None, "unit": "ps",
            "stretch": False, "about": "", "corners": ["tt"], "at": {}}
    base.update(kw)
    return base


@pytest.fixture
def rows(tmp_path):
    p = tmp_path / "limits.toml"
    p.write_text(LIMITS)
    return margins.load_rows(p)[1]


def known(rows):
    return {r["name"]: r for r in rows}


def write(tmp_path, text, name="values.csv"):
    p = tmp_path / name
    p.write_text(text)
    return p


# ---- margins ------------------------------------------------------------------------------

def test_max_row_margin_both_signs():
    r = row(max=10.0)
    assert margins.margin(r, 4.0) == pytest.approx((6.0, 60.0))
    assert margins.margin(r, 12.5) == pytest.approx((-2.5, -25.0))


def test_min_row_margin_both_signs():
    r = row(min=4.4)
    assert margins.margin(r, 5.5) == pytest.approx((1.1, 25.0))
    assert margins.margin(r, 4.158) == pytest.approx((-0.242, -5.5))


def test_negative_limit_share_keeps_the_sign_of_the_margin():
    # spur rows: at most -28 dBc; -31.7 passes by 3.7 dB, 13.2 % of the limit's size
    r = row(max=-28.0)
    assert margins.margin(r, -31.7) == pytest.approx((3.7, 3.7 / 28 * 100))
    assert margins.margin(r, -25.0) == pytest.approx((-3.0, -3.0 / 28 * 100))


def test_two_sided_row_takes_the_nearer_limit():
    r = row(min=-2.0, max=2.0)
    assert margins.margin(r, 1.5)[0] == pytest.approx(0.5)
    assert margins.margin(r, -1.5)[0] == pytest.approx(0.5)
    assert margins.margin(r, -2.6)[0] == pytest.approx(-0.6)


def test_zero_limit_has_no_share_and_no_limit_no_margin():
    m, share = margins.margin(row(max=0.0), 0.0)
    assert m == 0.0 and share is None
    assert margins.margin(row(stretch=True), 3.0) is None


@pytest.mark.parametrize("pairs", [
    [("tt", 3.0), ("ss", -1.0), ("ff", 2.0)],
    [("ff", 2.0), ("ss", -1.0), ("tt", 3.0)],
])
def test_worst_is_the_least_margin_in_either_order(pairs):
    assert margins.worst(pairs) == ("ss", -1.0)


@pytest.mark.parametrize("pairs", [[("tt", 0.5), ("ss", 0.2)], [("ss", 0.2), ("tt", 0.5)]])
def test_worst_of_two_unequal_margins(pairs):
    assert margins.worst(pairs) == ("ss", 0.2)


def test_worst_skips_not_run_and_says_so():
    pairs = [("tt", None), ("ss", 1.0)]
    assert margins.worst(pairs) == ("ss", 1.0)
    assert margins.worst_text(pairs) == "+1 at ss (1 not run)"
    assert margins.worst_text([("tt", None)]) == margins.NOT_RUN


# ---- values files -------------------------------------------------------------------------

def test_values_read_with_params(tmp_path, rows):
    p = write(tmp_path, HEADER + "fmax,ss,5.5466,GHz,schematic\n"
                                 "fmax_wire2x,ss wire_k=2,4.1587,GHz,schematic\n"
                                 "fmax,ss wire_k=2.0,4.1587,GHz,schematic\n")
    v = margins.read_values(p, known(rows))
    k = known(rows)
    assert margins.lookup(v, k["fmax"], "ss", 1)[0] == 5.5466
    assert margins.lookup(v, k["fmax"], "ss", 2)[0] == 4.1587
    assert margins.lookup(v, k["fmax_wire2x"], "ss", 2)[0] == 4.1587
    assert margins.lookup(v, k["fmax"], "tt", 1) is None


def test_missing_row_is_not_run(tmp_path, rows):
    p = write(tmp_path, HEADER + "dj,tt,4.8,ps,schematic\n")
    v = margins.read_values(p, known(rows))
    r = known(rows)["dj"]
    assert margins.lookup(v, r, "ss", 1) is None
    assert margins.margin_text(r, None) == "not run"
    assert margins.margin_text(r, margins.lookup(v, r, "tt", 1)) == "+5.2 (+52.0 %)"


@pytest.mark.parametrize("text", [
    "",                                                   # empty
    HEADER,                                               # header alone
    "row,where,value\n" + "dj,tt,4.8\n",                  # wrong header
    HEADER + "dj,tt,4.8,ps\n",                            # a field short
    HEADER + "dj,tt,abc,ps,schematic\n",                  # not a number
    HEADER + "dj,tt,nan,ps,schematic\n",                  # not finite
    HEADER + "dj,tt,4.8,ns,schematic\n",                  # wrong unit
    HEADER + "nosuchrow,tt,4.8,ps,schematic\n",           # unknown row
    HEADER + "dj,tt wire_k,4.8,ps,schematic\n",           # unreadable where
    HEADER + "dj,tt,4.8,ps,schematic\ndj,tt,4.9,ps,schematic\n",   # given twice
])
def test_garbled_values_fail(tmp_path, rows, text):
    p = write(tmp_path, text)
    with pytest.raises(margins.SweepError):
        margins.read_values(p, known(rows))


def test_missing_values_file_fails(tmp_path, rows):
    with pytest.raises(margins.SweepError):
        margins.read_values(tmp_path / "nothing.csv", known(rows))


# ---- the whole script -----------------------------------------------------------------------

def make_w2(tmp_path, values_text, name="range.ss"):
    w2 = tmp_path / "w2"
    (w2 / name / "spec").mkdir(parents=True)
    (w2 / "started").write_text("2026-01-01T10:00:00+00:00\n")
    (w2 / "ended").write_text("2026-01-01T11:30:00+00:00\n")
    (w2 / f"{name}.run").write_text(
        "start=2026-01-01T10:00:00+00:00\nend=2026-01-01T10:20:00+00:00\nrc=1\n")
    if values_text is not None:
        (w2 / name / "spec" / "values.csv").write_text(values_text)
    return w2


def run_margins(tmp_path, w1_text, w2, project=""):
    lim = write(tmp_path, LIMITS, "limits.toml")
    w1 = write(tmp_path, w1_text, "w1.csv")
    out = tmp_path / "margins.md"
    rc = margins.main(["--w1", str(w1), "--w2", str(w2), "--limits", str(lim),
                       "--project", project, "--out", str(out)])
    return rc, out


def test_project_rows_are_known_only_with_the_project_file(tmp_path):
    """A row of the project's own configuration (here drift at ss, min 6 %) is unknown to the
    limits alone, and with the project file gets its margin: 9.3 - 6 = +3.3 %."""
    w2 = make_w2(tmp_path, HEADER + "fmax,ss wire_k=2.0,4.1587,GHz,schematic\n")
    w1 = HEADER + "fmax,ss,5.5466,GHz,schematic\ndrift,ss,9.3,%,schematic\n"
    rc, _ = run_margins(tmp_path, w1, w2)
    assert rc == 1
    proj = write(tmp_path, '[[spec]]\nname = "drift"\nfigure = "range.drift_pct"\nmin = 6\n'
                           'unit = "%"\n', "project.toml")
    rc, out = run_margins(tmp_path, w1, w2, project=str(proj))
    assert rc == 0
    line = next(l for l in out.read_text().splitlines() if l.startswith("| drift |") and "| ss |" in l)
    assert "+3.3" in line


def test_script_writes_margins_and_moves(tmp_path):
    w2 = make_w2(tmp_path, HEADER + "fmax,ss wire_k=2.0,4.1587,GHz,schematic\n"
                                    "rj,ss wire_k=2.0,1.5,ps,schematic\n")
    rc, out = run_margins(tmp_path, HEADER + "fmax,ss,5.5466,GHz,schematic\n"
                                             "rj,ss,1.4,ps,schematic\n", w2)
    assert rc == 0
    text = out.read_text()
    line = next(s for s in text.splitlines() if s.startswith("| fmax | ") and "| ss |" in s)
    cells = [c.strip() for c in line.strip("|").split("|")]
    assert cells[4:10] == ["5.547", "+1.147 (+26.1 %)", "4.159", "-0.2413 (-5.5 %)",
                           "-1.388", "schematic"]
    rj = next(s for s in text.splitlines() if s.startswith("| rj | ") and "| ss |" in s)
    assert rj.rstrip().endswith("| model |")
    tt = next(s for s in text.splitlines() if s.startswith("| dj | ") and "| tt |" in s)
    assert tt.count("not run") == 4
    assert "| area (stretch) |" in text
    assert "90 minutes of wall time" in text
    assert "| range.ss | 1 | 20.0 min |" in text
    assert "| loop.tt | not run | - |" in text and "| range.tt | not run | - |" in text
    assert "| range.ss | not run" not in text


def test_script_fails_on_a_run_without_values(tmp_path):
    w2 = make_w2(tmp_path, None)
    rc, _ = run_margins(tmp_path, HEADER + "dj,tt,4.8,ps,schematic\n", w2)
    assert rc == 1


def test_script_fails_on_garbled_w1(tmp_path):
    w2 = make_w2(tmp_path, HEADER + "dj,tt wire_k=2,4.8,ps,schematic\n")
    rc, _ = run_margins(tmp_path, HEADER + "dj,tt,4.8\n", w2)
    assert rc == 1


def test_script_fails_on_a_w2_figure_at_wire_k_1(tmp_path):
    w2 = make_w2(tmp_path, HEADER + "dj,tt,4.8,ps,schematic\n")
    rc, _ = run_margins(tmp_path, HEADER + "dj,tt,4.8,ps,schematic\n", w2)
    assert rc == 1


def test_script_fails_without_the_time_stamps(tmp_path):
    w2 = make_w2(tmp_path, HEADER + "dj,tt wire_k=2,4.8,ps,schematic\n")
    (w2 / "ended").unlink()
    rc, _ = run_margins(tmp_path, HEADER + "dj,tt,4.8,ps,schematic\n", w2)
    assert rc == 1


# ---- crossings ------------------------------------------------------------------------------

def test_crossings_status():
    r = row(min=-2.0, max=2.0)
    assert crossings.status(r, (1.15, "ps", "schematic")) == "1.15 met"
    assert crossings.status(r, (-2.3, "ps", "schematic")) == "-2.3 missed"
    assert crossings.status(r, None) == "not run"
    assert crossings.status(row(), (3.0, "ps", "schematic")) == "3 reported"


def test_crossings_config_holds_the_four_crossings():
    corners, rows_ = margins.load_rows(crossings.CONFIG)
    assert corners == ["ss_cold", "ff_hot_lowv", "ss_rc_low", "ff_rc_high"]
    names = {r["name"] for r in rows_}
    assert {"fmin", "fmax", "band_overlap", "refgate_skew", "pfd_t_rst", "cp_leak",
            "cmp_offset_sigma", "ldo_psrr_10meg", "ocomb_edge", "counters_arm"} <= names
    spec = {r["name"]: r for r in margins.load_rows(margins.LIMITS)[1]}
    for r in rows_:
        if r["name"] in spec:
            assert (r["min"], r["max"], r["figure"]) == (
                spec[r["name"]]["min"], spec[r["name"]]["max"], spec[r["name"]]["figure"])


def test_crossings_script(tmp_path):
    run = tmp_path / "cr"
    (run / "run" / "spec").mkdir(parents=True)
    (run / "run.run").write_text(
        "start=2026-01-01T10:00:00+00:00\nend=2026-01-01T10:40:00+00:00\nrc=1\n")
    (run / "run" / "spec" / "values.csv").write_text(
        HEADER + "refgate_skew,ss_cold,1.14976,ps,schematic\n"
                 "refgate_skew,ff_hot_lowv,-2.5,ps,schematic\n")
    out = tmp_path / "crossings.md"
    assert crossings.main(["--run", str(run), "--out", str(out)]) == 0
    text = out.read_text()
    line = next(s for s in text.splitlines() if s.startswith("| refgate_skew |"))
    assert "| 1.15 met | -2.5 missed | not run | not run | -0.5 at ff_hot_lowv (2 not run) |" \
        in line
    assert "- refgate_skew at ff_hot_lowv: -2.5 ps (-2 to 2)" in text


def test_crossings_script_fails_on_a_missing_run(tmp_path):
    run = tmp_path / "cr"
    run.mkdir()
    (run / "run.run").write_text(
        "start=2026-01-01T10:00:00+00:00\nend=2026-01-01T10:40:00+00:00\nrc=2\n")
    assert crossings.main(["--run", str(run), "--out", str(tmp_path / "c.md")]) == 1


def test_crossings_script_fails_on_a_sign_off_corner(tmp_path):
    run = tmp_path / "cr"
    (run / "run" / "spec").mkdir(parents=True)
    (run / "run.run").write_text(
        "start=2026-01-01T10:00:00+00:00\nend=2026-01-01T10:40:00+00:00\nrc=0\n")
    (run / "run" / "spec" / "values.csv").write_text(
        HEADER + "refgate_skew,tt,1.1,ps,schematic\n")
    assert crossings.main(["--run", str(run), "--out", str(tmp_path / "c.md")]) == 1


def test_wire2x_figure_of_the_w1_run_fills_the_plain_row(tmp_path):
    # fmax at wire_k 2 is the range bench's figure that fmax_wire2x reads in the sign-off run
    w2 = make_w2(tmp_path, HEADER + "dj,tt wire_k=2.0,5.0,ps,schematic\n", name="loop.tt")
    rc, out = run_margins(tmp_path, HEADER + "fmax,ss,5.5466,GHz,schematic\n"
                                             "fmax_wire2x,ss wire_k=2,4.1587,GHz,schematic\n", w2)
    assert rc == 0
    text = out.read_text()
    line = next(s for s in text.splitlines() if s.startswith("| fmax | ") and "| ss |" in s)
    assert "| 4.159 † | -0.2413 (-5.5 %) | -1.388 |" in line
    assert "fmax from the wire_k 1 run's fmax_wire2x" in text
    dj = next(s for s in text.splitlines() if s.startswith("| dj | ") and "| tt |" in s)
    assert "| 5 | +5 (+50.0 %) |" in dj and "†" not in dj
