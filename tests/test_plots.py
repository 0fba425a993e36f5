"""Tests of the plot scripts' reading code: the model lock bench's trace, the loop bench's run-2
folder and the flow's GDS path, each on inputs with known answers."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import plot_layout  # noqa: E402
import plot_lock  # noqa: E402
import plot_model_lock  # noqa: E402

HEADER = " ".join(plot_model_lock.FIELDS)
PS = 1e-12


def trace(tmp_path, rows, header=HEADER):
    path = tmp_path / "trace.txt"
    path.write_text("\n".join([header] + rows) + "\n")
    return path


# ---- the model lock bench's trace ----------------------------------------------------------

ROWS = ["1000.000 0 0 4 16 16 0.000000 0.000000 0 0.0000 0 0.0000 0",
        "5000.000 1 1 4 16 16 0.349000 0.349000 3 -480.0000 2 -476.0000 0",
        "9000.000 1 3 2 8 12 0.351000 0.352000 3 -480.0000 3 -60.5000 0",
        "13000.000 1 5 2 15 14 0.336000 0.337000 4 -0.3500 4 0.2500 x",
        "17000.000 1 5 2 15 14 0.336000 0.337000 5 -0.3400 5 0.2400 1"]


def test_trace_reads_each_field_with_lock_x_as_unknown(tmp_path):
    tr = plot_model_lock.read_trace(trace(tmp_path, ROWS))
    assert tr["t_ps"].tolist() == [1000, 5000, 9000, 13000, 17000]
    assert tr["phase"].tolist() == [0, 1, 3, 5, 5]
    assert tr["band"][2] == 2 and tr["trim_u"][2] == 8 and tr["trim_l"][2] == 12
    assert tr["vctrl_l"][3] == pytest.approx(0.337)
    assert tr["e_u_ps"][3] == pytest.approx(-0.35) and tr["e_l_ps"][3] == pytest.approx(0.25)
    assert tr["lock"][2] == 0 and np.isnan(tr["lock"][3]) and tr["lock"][4] == 1


def test_from_release_starts_at_the_first_released_rise_and_keeps_only_new_e(tmp_path):
    r = plot_model_lock.from_release(plot_model_lock.read_trace(trace(tmp_path, ROWS)))
    assert r["n"].tolist() == [0, 1, 2, 3]
    assert r["t_ps"][0] == 5000
    # the upper half gave no e in the cycle to 9000 ps, the lower half one in each cycle
    assert np.isnan(r["e_u_new"][1]) and r["e_u_new"][2] == pytest.approx(-0.35)
    assert r["e_l_new"][1] == pytest.approx(-60.5) and r["e_l_new"][3] == pytest.approx(0.24)
    assert r["e_u_new"][0] == pytest.approx(-480.0)


@pytest.mark.parametrize("rows, header", [
    (ROWS[:2] + [ROWS[2].rsplit(" ", 1)[0]], HEADER),                 # a short row
    (ROWS[:2] + [ROWS[2].replace("0.351000", "0.35l000")], HEADER),   # an unparsed number
    (ROWS[:2] + [ROWS[2][:-1] + "2"], HEADER),                        # lock neither 0, 1 nor x
    (ROWS, HEADER.replace("e_u_ps", "e_l_ps", 1)),                    # a wrong header
    ([ROWS[0]], HEADER),                                              # never released
    ([ROWS[1], ROWS[0]], HEADER),                                     # time runs back
    ([], ""),                                                         # empty
])
def test_a_garbled_trace_fails(tmp_path, rows, header):
    with pytest.raises(ValueError):
        plot_model_lock.read_trace(trace(tmp_path, rows, header))


def test_a_missing_trace_fails(tmp_path):
    with pytest.raises(ValueError):
        plot_model_lock.read_trace(tmp_path / "none.txt")


def test_bench_lines_give_release_lock_and_failures():
    text = "R 14000.000\nL 1585000.000\nF 2\n"
    assert plot_model_lock.bench_lines(text) == (14000.0, 1585000.0, 2)
    for bad in ("R 14000.000\nF 0\n", "L 1585000.000\nF 0\n", "R 1.0\nL 2.0\n", "R 1.0\nL 2.0\nU 3.0\nF 0\n"):
        with pytest.raises(ValueError):
            plot_model_lock.bench_lines(bad)


def test_the_trace_is_off_by_default_and_leaves_the_output_unchanged(tmp_path):
    """The lock bench at tt, 250 MHz, with and without +trace: the same printout; the trace
    holds a line each reference rise up to the end, lock hold cycles after L."""
    import modelsim
    (tmp_path / "model_params.svh").write_text((ROOT / "tests/cases/model_tt.svh").read_text())
    vvp = modelsim.compile_tb(tmp_path, tmp_path, tb=modelsim.LOCK_TB, extra=sorted((ROOT / "rtl").glob("*.sv")),
                              name="model_lock_tb")
    args = {"fref": 250e6}
    plain = modelsim.run_vvp(vvp, args)
    traced = modelsim.run_vvp(vvp, dict(args, trace=tmp_path / "t.txt"))
    assert plain == traced
    _, t_lock, _ = plot_model_lock.bench_lines(plain)
    tr = plot_model_lock.read_trace(tmp_path / "t.txt")
    assert np.allclose(np.diff(tr["t_ps"]), 4000.0)
    assert tr["t_ps"][-1] == pytest.approx(t_lock + 32 * 4000.0, abs=4000.0)


# ---- the loop bench's run-2 folder ----------------------------------------------------------

STEP_E = "cycle e_u_ps e_l_ps\n-2 -3.3548 -3.2760\n-1 -3.3543 -23.3497\n0 16.6288 -16.5275\n" \
         "1 8.6246 -11.9514\n2 3.6625 -8.8425\n"
LOG = "band = 2\nsettle_cycles_run2 = 5\ncycles_run2 = 20\ne_u_ps = -3.28737\ne_l_ps = -3.21082\n" \
      "locked = 1\n"


def folder(tmp_path, step_e=STEP_E, log=LOG):
    (tmp_path / "step_e.txt").write_text(step_e)
    (tmp_path / "command.log").write_text(log)
    return tmp_path


def test_step_e_reads_cycles_and_both_halves_in_seconds(tmp_path):
    n, e_u, e_l = plot_lock.read_step_e(folder(tmp_path) / "step_e.txt")
    assert n.tolist() == [-2, -1, 0, 1, 2]
    assert e_u[2] == pytest.approx(16.6288 * PS) and e_l[1] == pytest.approx(-23.3497 * PS)


@pytest.mark.parametrize("text", [
    STEP_E.replace("e_u_ps e_l_ps", "e_l_ps e_u_ps"),      # halves swapped in the header
    STEP_E.replace("1 8.6246 -11.9514\n", ""),              # a cycle missing
    STEP_E.replace("8.6246", "8.6.246"),                    # unparsed
    STEP_E.replace("1 8.6246 -11.9514", "1 8.6246"),        # short row
    STEP_E.replace("0 16.6288", "0 nan"),                   # no e
    "cycle e_u_ps e_l_ps\n",                                # no rows
    "cycle e_u_ps e_l_ps\n1 1.0 1.0\n2 1.0 1.0\n",          # not through the step
])
def test_a_garbled_step_e_fails(tmp_path, text):
    with pytest.raises(ValueError):
        plot_lock.read_step_e(folder(tmp_path, step_e=text) / "step_e.txt")


def test_run2_plan_places_the_measured_cycles_and_the_step(tmp_path):
    # settle 5 after rise 0: measured from rise 6; 20 cycles less the 3 from the step on
    first, stepped, figs = plot_lock.run2_plan(folder(tmp_path))
    assert (first, stepped) == (6, 17)
    assert figs["e_l_ps"] == pytest.approx(-3.21082)
    first, stepped, _ = plot_lock.run2_plan(folder(tmp_path, log=LOG.replace("= 20", "= 24")))
    assert (first, stepped) == (6, 21)


@pytest.mark.parametrize("log", [LOG.replace("cycles_run2 = 20\n", ""), LOG.replace("= 20", "= twenty"),
                                 LOG.replace("= 20", "= 9")])
def test_run2_plan_fails_without_its_figures(tmp_path, log):
    with pytest.raises(ValueError):
        plot_lock.run2_plan(folder(tmp_path, log=log))


def test_run2_plan_fails_without_the_folder(tmp_path):
    with pytest.raises(ValueError):
        plot_lock.run2_plan(tmp_path / "none")


def test_step_points_take_the_upper_run_after_the_rise_and_the_lower_after_the_fall():
    tref = 4e-9
    t = np.arange(0, 10 * tref, 10e-12)
    ref = np.where(((t - 1e-9) % tref) < 0.5 * tref, 0.7, 0.0)
    data = {"ref": (t, ref)}
    rises = 1e-9 + np.arange(10) * tref
    t_u, e_u = rises + 30e-12, np.arange(10) * 1.0 * PS          # upper: e = k ps in cycle k
    t_l, e_l = rises + 0.5 * tref + 30e-12, -np.arange(10) * 1.0 * PS
    n = np.array([-1, 0, 1])
    (tu, eu, tl, el), _ = plot_lock.step_points(data, n, 5, t_u, e_u, t_l, e_l)
    assert eu / PS == pytest.approx([4, 5, 6]) and el / PS == pytest.approx([-4, -5, -6])
    assert np.all(tl - tu == pytest.approx(0.5 * tref))
    with pytest.raises(ValueError):
        plot_lock.step_points(data, np.array([3, 4, 5]), 5, t_u, e_u, t_l, e_l)   # past the record


# ---- the flow's GDS ------------------------------------------------------------------------

def test_check_gds_takes_a_gdsii_stream(tmp_path):
    good = tmp_path / "a.gds"
    good.write_bytes(plot_layout.GDS_HEADER + b"\x02\x58" + bytes(20))
    assert plot_layout.check_gds(good) == good


@pytest.mark.parametrize("name, data", [("a.gds", b"not a stream at all"), ("a.gds", b""),
                                        ("a.oas", plot_layout.GDS_HEADER + b"\x02\x58")])
def test_check_gds_fails_for_a_garbled_file_or_another_format(tmp_path, name, data):
    (tmp_path / name).write_bytes(data)
    with pytest.raises(ValueError):
        plot_layout.check_gds(tmp_path / name)


def test_check_gds_fails_for_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        plot_layout.check_gds(tmp_path / "6_final.gds")


def test_layer_properties_need_the_flow(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(ValueError):
        plot_layout.lyp_path()
    (tmp_path / "platforms" / "nokit" / "KLayout").mkdir(parents=True)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(ValueError):
        plot_layout.lyp_path()


def test_plot_layout_fails_for_a_missing_gds(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/plot_layout.py"), "--gds", str(tmp_path / "x.gds"),
                           "--out", str(tmp_path / "x.png")], capture_output=True, text=True)
    assert done.returncode == 1 and "no GDS file" in done.stderr
    assert not (tmp_path / "x.png").exists()
