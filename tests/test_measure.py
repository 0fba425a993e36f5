"""Tests of benches/measure.py."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure as m  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
T = TREF / 16


def edges_pm(cycles, mods, t_start=3e-9):
    """Output rising edges over whole reference cycles with sinusoidal phase modulation:
    mods is [(amplitude rad, frequency Hz, phase rad)], phi(t) = A*sin(2*pi*f*t + p),
    t_k = t_start + k*T + phi(k*T)*T/(2*pi)."""
    k = np.arange(16 * cycles)
    ideal = k * T
    phi = sum(a * np.sin(2 * np.pi * f * ideal + p) for a, f, p in mods)
    return t_start + ideal + phi * T / (2 * np.pi)


# ---- spurs ------------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [0.0, 1.0, math.pi / 2])
def test_spur_sinusoid_at_fref(phase):
    """0.05 rad at fref: sidebands at 20*log10(0.05/2) = -32.04 dBc."""
    t = edges_pm(10, [(0.05, FREF, phase)])
    assert m.spur_dbc(t, FREF) == pytest.approx(20 * math.log10(0.025), abs=0.2)


def test_spurs_two_tones_each_in_its_own_bin():
    """0.05 rad at fref and 0.02 rad at 2*fref give -32.04 and -40.00 dBc, not swapped,
    not 6 dB off (a factor of 2 in the amplitude)."""
    t = edges_pm(10, [(0.05, FREF, 0.3), (0.02, 2 * FREF, 1.1)])
    t0, t1 = t[0] - T / 2, t[0] - T / 2 + 10 * TREF
    s1, s2 = m.spurs(t, t0, t1, 10)
    assert s1 == pytest.approx(20 * math.log10(0.025), abs=0.2)
    assert s2 == pytest.approx(20 * math.log10(0.01), abs=0.2)


def test_spur_floor_for_pure_period():
    """Equal periods: no modulation; the floor, never -inf or nan."""
    t = 3e-9 + np.arange(160) * T
    assert m.spur_dbc(t, FREF) == m.SPUR_FLOOR_DBC
    assert m.spur_dbc(t, 2 * FREF) == m.SPUR_FLOOR_DBC


def test_spur_pattern_without_those_frequencies_is_low():
    """A +-1 ps pattern repeating every 4 edges (1 GHz) has no component at fref or
    2*fref; the DFT taken at the edge times t_k leaves a second-order trace, about
    phi * 2*pi*f*x = 0.025 * 0.0016 rad (-90 dBc), bounded here at -80 dBc. At 1 GHz its
    fundamental, sqrt(2) ps, gives 20*log10(pi*sqrt(2)*1 ps/250 ps) = -33.0 dBc."""
    k = np.arange(160)
    t = 3e-9 + k * T + 1e-12 * np.array([1, 1, -1, -1])[k % 4]
    assert m.spur_dbc(t, FREF) < -80
    assert m.spur_dbc(t, 2 * FREF) < -80
    expect = 20 * math.log10(math.pi * math.sqrt(2) * 1e-12 / T)
    assert m.spur_dbc(t, 4 * FREF) == pytest.approx(expect, abs=0.2)


def test_spurs_refuse_a_missing_edge():
    t = edges_pm(10, [(0.05, FREF, 0.0)])
    t0 = t[0] - T / 2
    with pytest.raises(ValueError, match="159 output edges"):
        m.spurs(np.delete(t, 50), t0, t0 + 10 * TREF, 10)


# ---- crossings, periods, DJ -------------------------------------------------------------

def test_crossings_ramp_rise_and_fall():
    """Up-ramp 0 -> 0.7 V over 10..20 ps and down over 50..70 ps: 0.35 V is crossed
    rising at 15 ps and falling at 60 ps."""
    t = np.array([0, 10, 20, 50, 70, 80]) * 1e-12
    v = np.array([0, 0, 0.7, 0.7, 0, 0])
    assert m.crossings(t, v, 0.35, "rise") == pytest.approx([15e-12], abs=1e-18)
    assert m.crossings(t, v, 0.35, "fall") == pytest.approx([60e-12], abs=1e-18)
    assert m.crossings(t, v, 0.175, "rise") == pytest.approx([12.5e-12], abs=1e-18)
    assert m.crossings(t, v, 0.175, "fall") == pytest.approx([65e-12], abs=1e-18)


def test_crossings_sine():
    """sin(2*pi*f*t) crosses 0.5 rising at 1/12 and falling at 5/12 of each period."""
    f = 1e9
    t = np.linspace(0, 3e-9, 30001)
    v = np.sin(2 * np.pi * f * t)
    rise = m.crossings(t, v, 0.5, "rise")
    fall = m.crossings(t, v, 0.5, "fall")
    assert rise == pytest.approx((np.arange(3) + 1 / 12) / f, abs=1e-15)
    assert fall == pytest.approx((np.arange(3) + 5 / 12) / f, abs=1e-15)


def test_crossings_reject_unknown_edge():
    with pytest.raises(ValueError):
        m.crossings([0, 1], [0, 1], 0.5, "up")


def test_periods_and_dj_known_pattern():
    """Periods 250, 249, 251, 256, 247, 250 ps repeated: DJ 9 ps."""
    pattern = np.array([250, 249, 251, 256, 247, 250, 250, 250] * 2) * 1e-12
    per = np.tile(pattern, 3)
    edges = 1e-9 + np.concatenate(([0], np.cumsum(per)))
    assert m.periods(edges) == pytest.approx(per, abs=1e-18)
    t0, t1 = edges[0], edges[0] + 2 * 16 * 250e-12
    assert m.window_periods(edges, t0, t1).size == 32
    assert m.dj_pp(edges, t0, t1) == pytest.approx(9e-12, abs=1e-16)


def test_dj_includes_the_period_closing_the_window():
    """The period that starts at the window's last edge counts (the handover period)."""
    per = np.full(33, 250e-12)
    per[31] = 262e-12                       # starts at the 32nd edge, ends past t1
    edges = np.concatenate(([0], np.cumsum(per)))
    assert m.dj_pp(edges, 0.0, 32 * 250e-12 - 1e-13) == pytest.approx(12e-12, abs=1e-16)


def test_window_whole_cycles():
    ref = np.arange(14) * TREF
    assert m.window(ref, 10) == (ref[2], ref[12])
    assert m.window(ref, 3, first=1) == (ref[1], ref[4])
    with pytest.raises(ValueError):
        m.window(ref, 13)


# ---- phase error of a half, lock --------------------------------------------------------

def locked_run(cycles, e_u, e_l, t_start=2e-9, gdel=20e-12):
    """Rising edges of g and a of both halves and of the output, for per-cycle errors
    e_u[i], e_l[i] (s): each run holds 8 periods ending e after the other half's g rise."""
    ref = t_start + np.arange(cycles + 2) * TREF
    g_u = ref + gdel
    g_l = ref + TREF / 2 + gdel
    a_u, a_l, out = [], [], []
    for g, es, a in ((g_u, e_u, a_u), (g_l, e_l, a_l)):
        for i, start in enumerate(g):
            per = (TREF / 2 + es[min(i, len(es) - 1)]) / 8
            a += [start + (n + 1) * per for n in range(8)]
            out += [start + per / 2 + n * per for n in range(8)]
    return ref, g_u, np.array(a_u), g_l, np.array(a_l), np.sort(out)


def test_phase_error_signs_and_sizes():
    """Upper half 3 ps slow, lower 2 ps fast: e_u = +3 ps, e_l = -2 ps (not swapped)."""
    ref, g_u, a_u, g_l, a_l, _ = locked_run(6, [3e-12], [-2e-12])
    tg, e_u = m.phase_errors(g_u, a_u, g_l)
    _, e_l = m.phase_errors(g_l, a_l, g_u)
    assert tg == pytest.approx(g_u)
    assert e_u[:-1] == pytest.approx(np.full(7, 3e-12), abs=1e-16)
    assert e_l[:-1] == pytest.approx(np.full(7, -2e-12), abs=1e-16)
    assert np.isnan(e_l[-1])                # no g_u rise after the last lower run


def test_phase_error_counts_from_own_g_rise():
    """An a edge before the run's g rise is not counted; a run with 7 rises gives nan."""
    g_own = np.array([0.0, 4e-9])
    a_own = np.array([-0.1e-9] + [0.25e-9 * (n + 1) for n in range(8)] +
                     [4e-9 + 0.25e-9 * (n + 1) for n in range(7)])
    g_other = np.array([2.001e-9, 6e-9])
    _, e = m.phase_errors(g_own, a_own, g_other)
    assert e[0] == pytest.approx(-1e-12, abs=1e-16)
    assert np.isnan(e[1])


def lock_case(e_u, e_l, drop=None):
    """locked() on a run of 10 window cycles with per-cycle errors and an optional
    dropped output edge."""
    cycles = 10
    ref, g_u, a_u, g_l, a_l, out = locked_run(cycles, e_u, e_l)
    if drop is not None:
        out = np.delete(out, drop)
    t0, t1 = m.window(ref, cycles, first=0)
    return m.locked(out, ref, m.phase_errors(g_u, a_u, g_l), m.phase_errors(g_l, a_l, g_u),
                    t0, t1, cycles)


def test_locked_cases():
    flat = [1e-12] * 12
    assert lock_case(flat, [-1e-12] * 12) == 1
    assert lock_case([19.9e-12] * 12, [-19.9e-12] * 12) == 1
    assert lock_case([21e-12] * 12, flat) == 0                     # |e| > 20 ps
    assert lock_case(flat, [-21e-12] * 12) == 0                    # the other half
    drift = list(1e-12 + 0.6e-12 * np.arange(12))                  # moves 0.6 ps a cycle
    assert lock_case(drift, flat) == 0
    assert lock_case(flat, drift) == 0
    slow = list(1e-12 + 0.4e-12 * np.arange(12))                   # 0.4 ps a cycle
    assert lock_case(slow, flat) == 1
    assert lock_case(flat, flat, drop=40) == 0                     # 15 edges in a cycle


# ---- worst-pickers, agreement, band overlap ---------------------------------------------

@pytest.mark.parametrize("values,worst", [
    ([1e-12, -3e-12], -3e-12), ([-3e-12, 1e-12], -3e-12),
    ([3e-12, -1e-12], 3e-12), ([-1e-12, 3e-12], 3e-12),
    ([0.5e-12, 2e-12, -1e-12], 2e-12), ([-1e-12, 2e-12, 0.5e-12], 2e-12),
])
def test_worst_abs_both_orders(values, worst):
    assert m.worst_abs(values) == worst


@pytest.mark.parametrize("values,low", [([12.0, 15.0], 12.0), ([15.0, 12.0], 12.0),
                                        ([-3.0, 20.0, 11.0], -3.0), ([11.0, 20.0, -3.0], -3.0)])
def test_least_both_orders(values, low):
    assert m.least(values) == low


def test_pickers_refuse_empty_and_pass_nan():
    with pytest.raises(ValueError):
        m.worst_abs([])
    with pytest.raises(ValueError):
        m.least([])
    assert math.isnan(m.worst_abs([1.0, float("nan")]))
    assert math.isnan(m.least([float("nan"), 1.0]))


def test_band_overlap_share_of_narrower_band():
    """Bands 3.0-4.0 and 3.8-5.0 GHz share 0.2 GHz of the narrower's 1.0 GHz: 20 %;
    5.2-6.0 after 3.8-5.0 is a gap of 0.2 GHz of 0.8: -25 %."""
    bands = [(3.0e9, 4.0e9), (3.8e9, 5.0e9), (5.2e9, 6.0e9)]
    ov = m.band_overlaps_pct(bands)
    assert ov == pytest.approx([20.0, -25.0])
    assert m.least(ov) == pytest.approx(-25.0)
    assert m.least(ov[::-1]) == pytest.approx(-25.0)


def test_band_out_of_code_order_shows_as_a_gap():
    """Codes 0, 1, 2 with band 1 and 2 swapped in frequency: the code-adjacent pairs do
    not overlap, although the set covers the span."""
    ov = m.band_overlaps_pct([(3.0e9, 4.0e9), (4.6e9, 5.6e9), (3.8e9, 4.8e9)])
    assert m.least(ov) < 0


def test_band_out_of_order_but_sharing_its_span_is_negative():
    """Code 2 (3.4-4.4 GHz) runs slower than code 1 (3.8-4.8 GHz) yet shares 0.6 GHz of it:
    out of order, minus the 0.4 GHz between the centres over the narrower 1.0 GHz: -40 %.
    Listed descending, every pair is out of order."""
    ov = m.band_overlaps_pct([(3.0e9, 4.0e9), (3.8e9, 4.8e9), (3.4e9, 4.4e9)])
    assert ov == pytest.approx([20.0, -40.0])
    assert m.least(m.band_overlaps_pct([(3.8e9, 5.0e9), (3.0e9, 4.0e9)])) == pytest.approx(-90.0)


def test_agreement_pct():
    """Worst difference 3 ps against a 20 ps step: 15 %, whichever cycle holds it."""
    model = np.array([10, 8, 6, 4]) * 1e-12
    tran = np.array([11, 5, 6, 4]) * 1e-12
    assert m.agreement_pct(model, tran, 20e-12) == pytest.approx(15.0)
    assert m.agreement_pct(tran[::-1], model[::-1], -20e-12) == pytest.approx(15.0)
    with pytest.raises(ValueError):
        m.agreement_pct(model, tran[:3], 20e-12)


# ---- power ------------------------------------------------------------------------------

def test_power_sign_and_uneven_steps():
    """Supply current ramping linearly from 0 to -4 mA over 0..1 ns at 0.7 V, sampled
    densely near the start: drawn power averages 0.7 V * 2 mA = 1.4 mW (a plain mean of
    the samples would read low)."""
    t = np.concatenate((np.linspace(0, 0.1e-9, 101), np.linspace(0.2e-9, 1e-9, 5)))
    i = -4e-3 * t / 1e-9
    v = np.full(t.size, 0.7)
    assert m.power(t, v, i, 0.0, 1e-9) == pytest.approx(1.4e-3, rel=1e-9)
    assert -np.mean(v * i) < 1.0e-3
    # a window between samples: [0.25, 0.75] ns averages the current at 0.5 ns
    assert m.power(t, v, i, 0.25e-9, 0.75e-9) == pytest.approx(1.4e-3, rel=1e-9)
    with pytest.raises(ValueError):
        m.power(t, v, i, 0.5e-9, 2e-9)


# ---- reading wrdata files ---------------------------------------------------------------

def test_read_two_vectors():
    d = m.read_wrdata(CASES / "wrdata_two.txt", ["v(a)", "v(b)"])
    t, a = d["v(a)"]
    assert t == pytest.approx([0, 10e-12, 20e-12, 30e-12])
    assert a == pytest.approx([0, 0.35, 0.7, 0.7])
    assert d["v(b)"][1] == pytest.approx([0.7, 0.35, 0, 0])
    assert m.crossings(*d["v(a)"], 0.35, "rise") == pytest.approx([10e-12])
    assert m.crossings(*d["v(b)"], 0.175, "fall") == pytest.approx([15e-12])


def test_read_header_and_single_scale():
    d = m.read_wrdata(CASES / "wrdata_header.txt", ["a", "b"])
    assert d["b"][1] == pytest.approx([0.7, 0.35, 0])
    d = m.read_wrdata(CASES / "wrdata_single.txt", ["a", "b", "i(vsup)"])
    assert d["b"][0] == pytest.approx([0, 10e-12, 20e-12])
    assert d["i(vsup)"][1] == pytest.approx([-1e-3, -2e-3, -1e-3])


@pytest.mark.parametrize("case,names,message", [
    ("no_such_file.txt", ["a", "b"], r"no_such_file\.txt: cannot read"),
    ("wrdata_empty.txt", ["a", "b"], r"wrdata_empty\.txt: no data rows"),
    ("wrdata_header_only.txt", ["a", "b"], r"wrdata_header_only\.txt: no data rows"),
    ("wrdata_short_row.txt", ["a", "b"], r"wrdata_short_row\.txt:2: 3 columns, expected 4"),
    ("wrdata_text.txt", ["a", "b"], r"wrdata_text\.txt:2: not a number: '3\.5000O000e-01'"),
    ("wrdata_nan.txt", ["a", "b"], r"wrdata_nan\.txt:2: not a finite number"),
    ("wrdata_time.txt", ["a", "b"], r"wrdata_time\.txt:3: time 1e-11 s does not increase"),
    ("wrdata_header_swapped.txt", ["a", "b"], r"wrdata_header_swapped\.txt:1: header names"),
    ("wrdata_two.txt", ["a", "b", "c"], r"wrdata_two\.txt:1: 4 columns, expected 6"),
])
def test_read_bad_input_fails_clearly(case, names, message):
    with pytest.raises(m.WrdataError, match=message) as err:
        m.read_wrdata(CASES / case, names)
    assert isinstance(err.value, ValueError)


# ---- the command line on a generated locked run -----------------------------------------

def run_cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), *args],
                          capture_output=True, text=True)


def figures(text):
    return {k.strip(): float(v) for k, v in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_cli_locked_case():
    """tests/cases/loop_locked.txt (gen_loop_locked.py): e_u +3 ps, e_l -2 ps, DJ 5 ps,
    250 MHz, 4 GHz, 0.84 mW; spurs agree with a separate evaluation of the definition."""
    r = run_cli(str(CASES / "loop_locked.txt"), "ref", "ckout", "g_u", "a_u", "g_l", "a_l",
                "vdd", "i(vsup)", "--cycles", "2", "--supply", "vdd,i(vsup)")
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["locked"] == 1
    assert f["fref_mhz"] == pytest.approx(250, abs=1e-3)
    assert f["fout_ghz"] == pytest.approx(4, abs=1e-5)
    assert f["e_u_worst_ps"] == pytest.approx(3, abs=0.01)
    assert f["e_l_worst_ps"] == pytest.approx(-2, abs=0.01)
    assert f["dj_pp_ps"] == pytest.approx(5, abs=0.01)
    assert f["power_mw"] == pytest.approx(0.84, abs=1e-4)
    # the definition evaluated apart: edges of the ideal run, polyfit, one DFT bin
    k = np.arange(32)
    tu, tl = (2e-9 + 3e-12) / 8, (2e-9 - 2e-12) / 8
    half_u = np.array([tu / 2 + n * tu for n in range(8)])
    half_l = np.array([tl / 2 + n * tl for n in range(8)])
    one = np.concatenate((half_u, 2e-9 + half_l))
    t = np.concatenate((one, 4e-9 + one))
    fit = np.polyfit(k, t, 1)
    x, tm = t - np.polyval(fit, k), fit[0]
    for f0, name in ((FREF, "spur_fref_dbc"), (2 * FREF, "spur_2fref_dbc")):
        phi = 2 * np.pi * x / tm
        amp = abs(2 / 32 * np.sum(phi * np.exp(-2j * np.pi * f0 * t)))
        assert f[name] == pytest.approx(20 * math.log10(amp / 2), abs=0.01)


def test_cli_fails_on_garbled_file_and_missing_vector():
    r = run_cli(str(CASES / "wrdata_text.txt"), "ref", "ckout")
    assert r.returncode != 0 and "not a number" in r.stderr
    r = run_cli(str(CASES / "loop_locked.txt"), "ref", "ckout", "g_u", "a_u", "g_l", "a_l",
                "vdd", "i(vsup)", "--supply", "vdd,i(vdd)")
    assert r.returncode != 0 and "'i(vdd)' is not among" in r.stderr


def test_cli_finds_vectors_by_bare_name():
    """Vectors named v(ref) ... in the wrdata command are found by the roles' defaults,
    and give the same figures."""
    names = ["v(ref)", "v(ckout)", "v(g_u)", "v(a_u)", "v(g_l)", "v(a_l)", "v(vdd)", "i(vsup)"]
    r = run_cli(str(CASES / "loop_locked.txt"), *names, "--cycles", "2")
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["locked"] == 1 and f["dj_pp_ps"] == pytest.approx(5, abs=0.01)


def test_cli_too_few_cycles_fails():
    """Ten cycles asked of a record of four: a check that can't run fails."""
    r = run_cli(str(CASES / "loop_locked.txt"), "ref", "ckout", "g_u", "a_u", "g_l", "a_l",
                "vdd", "i(vsup)", "--cycles", "10")
    assert r.returncode != 0 and "reference rising edges" in r.stderr


# ---- ngspice .meas lines ----------------------------------------------------------------

def test_meas_values_reads_numbers_and_fails_on_a_missing_one():
    log = ("Measurements for Transient Analysis\n"
           "vreg_v              =  5.498000e-01 from=  1.500000e-08 to=  2.000000e-08\n"
           "vlo_v               =  2.250000e-01 from=  1.500000e-08 to=  2.000000e-08\n"
           "meas tran vhi_v avg v(vhi) failed!\n")
    got = m.meas_values(log, ["vreg_v", "VLO_V"])
    assert got == {"vreg_v": 0.5498, "VLO_V": 0.225}
    with pytest.raises(ValueError, match="vhi_v"):
        m.meas_values(log, ["vreg_v", "vhi_v"])


# ---- the two-run path's correction test ---------------------------------------------------

def _decay(r0, k, n=4):
    return r0 * (1 - k) ** np.arange(n)


def test_step_corrected_passes_a_correct_record_of_either_half():
    ps, step = 1e-12, 20e-12
    assert m.step_corrected(_decay(20.4 * ps, 0.4), step, +1)         # upper half: later
    assert m.step_corrected(_decay(-23.0 * ps, 0.4), step, -1)        # lower half: earlier
    # a fast loop's last small correction: from -0.95 ps to -0.20 ps is toward zero
    assert m.step_corrected(np.array([-20.0, -8.0, -0.95, -0.20]) * ps, step, -1)
    # settled near zero: a cycle within 0.1 ps of the last, either way
    assert m.step_corrected(np.array([20.0, 9.0, 4.0, 4.08]) * ps, step, +1)


def test_step_corrected_fails_a_lost_step_wrong_sign_growth_and_a_dead_pump():
    ps, step = 1e-12, 20e-12
    assert not m.step_corrected(np.zeros(4), step, +1)                              # lost step
    assert not m.step_corrected(np.array([-20.0, -13.0, -8.0, -5.0]) * ps, step, +1)  # wrong sign
    assert not m.step_corrected(_decay(20.0 * ps, 0.4), step, -1)                   # sign swapped
    assert not m.step_corrected(np.array([20.0, 24.0, 29.0, 35.0]) * ps, step, +1)  # growing
    assert not m.step_corrected(np.full(4, 20.0 * ps), step, +1)                    # dead pump
    assert not m.step_corrected(_decay(20.0 * ps, 0.15), step, +1)                  # 61 % left
    assert not m.step_corrected(_decay(9.0 * ps, 0.4), step, +1)                    # half the step
    assert not m.step_corrected(_decay(31.0 * ps, 0.4), step, +1)                   # 1.55 steps
    assert not m.step_corrected(np.array([20.0, -12.0, 7.0, -4.0]) * ps, step, +1)  # rings
    assert not m.step_corrected(np.array([20.0, 9.0, 5.0, 4.5, 4.7]) * ps, step, +1)  # 0.2 ps back


def test_step_corrected_refuses_short_or_missing_records():
    ps, step = 1e-12, 20e-12
    assert not m.step_corrected(_decay(20 * ps, 0.4, 3), step, +1)
    assert not m.step_corrected(np.array([20.0, np.nan, 7.0, 4.0]) * ps, step, +1)
    assert not m.step_corrected(_decay(20 * ps, 0.4), step, 0)


def test_decay_gain_finds_k_and_the_ratio_sees_a_factor_of_1_5():
    ps = 1e-12
    assert m.decay_gain(_decay(20 * ps, 0.34)) == pytest.approx(0.34)
    assert m.decay_gain(_decay(-23 * ps, 0.51)) == pytest.approx(0.51)
    # a response less its value before the step may end near zero: cycles under the floor are left out
    assert m.decay_gain(np.array([20.0, 8.0, 3.2, 0.1]) * ps) == pytest.approx(0.6)
    tran, model = _decay(20 * ps, 0.34), _decay(20 * ps, 0.51)
    assert m.decay_ratio(model, tran) == pytest.approx(1.5)
    assert m.decay_ratio(tran, model) == pytest.approx(1 / 1.5)
    assert m.decay_ratio(tran, tran) == pytest.approx(1.0)


def test_decay_gain_refuses_a_flat_short_or_missing_response():
    ps = 1e-12
    with pytest.raises(ValueError):
        m.decay_gain(np.zeros(4))
    with pytest.raises(ValueError):
        m.decay_gain(np.array([20.0, 0.05, 0.01, 0.0]) * ps)
    with pytest.raises(ValueError):
        m.decay_gain(np.array([20.0, np.nan, 7.0]) * ps)
    with pytest.raises(ValueError):
        m.decay_ratio(_decay(20 * ps, 0.4), np.full(4, 20 * ps))      # transistors do not decay


def test_worst_ratio_picks_the_farthest_from_one_in_either_order():
    assert m.worst_ratio([0.9, 1.3]) == pytest.approx(1.3)
    assert m.worst_ratio([1.3, 0.9]) == pytest.approx(1.3)
    assert m.worst_ratio([0.7, 1.2]) == pytest.approx(0.7)
    assert m.worst_ratio([1.2, 0.7]) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        m.worst_ratio([])
    with pytest.raises(ValueError):
        m.worst_ratio([1.0, -1.0])


def test_step_response_is_taken_from_the_last_run_before_the_step():
    e = np.array([-1.0, -1.1, 19.0, 13.0, 9.0, 6.0]) * 1e-12
    got = m.step_response(e, 2, 1, 4)
    assert got == pytest.approx(np.array([20.1, 14.1, 10.1, 7.1]) * 1e-12)
    # a step of the other sign keeps its sign
    assert m.step_response(-e, 2, 1, 4)[0] == pytest.approx(-20.1e-12)


def test_step_response_refuses_a_short_record_or_a_missing_run():
    e = np.array([0.0, 20.0, 14.0]) * 1e-12
    with pytest.raises(ValueError):
        m.step_response(e, 1, 0, 3)
    with pytest.raises(ValueError):
        m.step_response(e, 1, 1, 2)
    with pytest.raises(ValueError):
        m.step_response(np.array([0.0, np.nan, 1.0]), 1, 0, 2)
