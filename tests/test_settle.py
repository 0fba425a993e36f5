"""Tests of run 1's measurements (benches/settle.py) on recorded arrays with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import settle  # noqa: E402

VDD, VREG, TREF, DUTY, T0 = 0.7, 0.55, 4e-9, 0.5005, 0.5e-9
GI, LAT = 25e-12, 125e-12


def square(t, edges, high, start_high):
    """A square wave toggling at the given times, linear 1 ps edges."""
    v = np.full(t.shape, high if start_high else 0.0)
    level = start_high
    for e in edges:
        level = not level
        ramp = np.clip((t - e) / 1e-12 + 0.5, 0, 1)
        v = np.where(t >= e - 0.5e-12, (ramp if level else 1 - ramp) * high, v)
    return v


def record(e_u, e_l, cycles, drop=None, extra=None, vctrl_end=(0.33, 0.34)):
    """Run 1's record for `cycles` cycles: the upper half's run k (from reference rise k + 1)
    rises e_u[k] after the lower's gi rise, the lower's run k (from fall k) e_l[k] after the
    upper's next gi rise. drop: (half, run) without its rise; extra: (half, run) with a second
    rise 50 ps after it. Each vctrl steps 1 mV at each comparison and ends at vctrl_end."""
    t = np.arange(0.3e-9, T0 + (cycles + 0.25) * TREF, 0.25e-12)
    rises = T0 + TREF * np.arange(cycles + 1)
    falls = rises + DUTY * TREF
    gu_r, gl_r = rises[1:] + GI, falls[:cycles] + GI
    gi_u = square(t, sorted([falls[0] + GI] + [x for r in rises[1:] for x in (r + GI, r + DUTY * TREF + GI)]), VREG, True)
    gi_l = square(t, sorted(x for f in falls[:cycles] for x in (f + GI, f + (1 - DUTY) * TREF + GI)), VREG, False)
    a = {"u": [0.4e-9, 2.4e-9], "l": []}     # the upper half's free run under frun, before rise 1
    cmp_t = {"u": [], "l": []}
    for half, starts, other, errs in (("u", gu_r, gl_r, e_u), ("l", gl_r, gu_r, e_l)):
        for k, e in enumerate(errs):
            target = other[other > starts[k]][0] + e
            if drop == (half, k):
                a[half] += [starts[k] + LAT]
                continue
            a[half] += [starts[k] + LAT, target]
            if extra == (half, k):
                a[half] += [target + 50e-12, target + 100e-12]
            cmp_t[half].append(target)
    data = {"ref": (t, square(t, sorted(np.concatenate([rises, falls[falls < t[-1]]])), VDD, False)),
            "gi_u": (t, gi_u), "gi_l": (t, gi_l), "vreg": (t, np.full(t.shape, VREG))}
    for half, end in zip(("u", "l"), vctrl_end):
        data[f"a_{half}"] = (t, square(t, sorted(a[half]), VREG, True))
        steps = np.array(cmp_t[half])
        data[f"vctrl_{half}"] = (t, end - 1e-3 * (steps.size - np.searchsorted(steps, t)))
    return data


def decay(start, n, ratio=0.6):
    return start * ratio ** np.arange(n)


def test_a_settled_record_locks_and_reads_each_run():
    cycles = 12
    e_u, e_l = decay(30e-12, cycles - 1), decay(-30e-12, cycles)
    res = settle.judge(record(e_u, e_l, cycles), VDD, cycles)
    assert res["locked"] == 1
    assert res["e_u"] == pytest.approx(e_u, abs=0.02e-12)     # upper slow: positive
    assert res["e_l"] == pytest.approx(e_l, abs=0.02e-12)
    assert list(res["n_u"]) == [1] * (cycles - 1) and list(res["n_l"]) == [1] * cycles
    assert res["vctrl_u"] == pytest.approx(0.33, abs=1e-6)
    assert res["vctrl_l"] == pytest.approx(0.34, abs=1e-6)


def test_a_record_still_moving_fails_in_either_half():
    cycles = 12
    moving = 3e-12 - 0.6e-12 * np.arange(cycles)
    assert settle.judge(record(moving[:-1], decay(-30e-12, cycles), cycles), VDD, cycles)["locked"] == 0
    assert settle.judge(record(decay(30e-12, cycles - 1), -moving, cycles), VDD, cycles)["locked"] == 0
    # 0.4 ps a run passes
    slow = 2e-12 - 0.4e-12 * np.arange(cycles)
    assert settle.judge(record(slow[:-1], slow, cycles), VDD, cycles)["locked"] == 1


def test_a_missing_or_doubled_rise_fails():
    cycles = 8
    e_u, e_l = np.full(cycles - 1, 0.5e-12), np.full(cycles, -0.5e-12)
    assert settle.judge(record(e_u, e_l, cycles), VDD, cycles)["locked"] == 1
    missing = settle.judge(record(e_u, e_l, cycles, drop=("u", cycles - 3)), VDD, cycles)
    assert missing["locked"] == 0 and np.isnan(missing["e_u"][cycles - 3]) and missing["n_u"][cycles - 3] == 0
    doubled = settle.judge(record(e_u, e_l, cycles, extra=("l", cycles - 2)), VDD, cycles)
    assert doubled["locked"] == 0 and doubled["n_l"][cycles - 2] == 2


def test_a_missing_last_rise_leaves_no_final_vctrl():
    cycles = 8
    res = settle.judge(record(np.zeros(cycles - 1), np.zeros(cycles), cycles, drop=("l", cycles - 1)), VDD, cycles)
    assert res["locked"] == 0 and np.isnan(res["vctrl_l"]) and res["vctrl_u"] == pytest.approx(0.33, abs=1e-6)


def test_a_short_record_fails():
    cycles = 8
    data = record(np.zeros(cycles - 1), np.zeros(cycles), cycles)
    with pytest.raises(ValueError):
        settle.judge(data, VDD, cycles + 1)


@pytest.mark.parametrize("e", [21e-12, -21e-12])
def test_lock_rule_refuses_an_error_over_20_ps(e):
    ok = np.zeros(6)
    n = np.ones(6, int)
    assert settle.lock_rule(ok, ok, n, n) == 1
    assert settle.lock_rule(np.full(6, e), ok, n, n) == 0
    assert settle.lock_rule(ok, np.full(6, e), n, n) == 0
    # the move into the first judged run counts; earlier runs do not
    assert settle.lock_rule(np.array([9, 9, 0.6, 0, 0, 0]) * 1e-12, ok, n, n) == 0
    assert settle.lock_rule(np.array([9, 0.6, 0, 0, 0, 0]) * 1e-12, ok, n, n) == 1
    assert settle.lock_rule(ok[:3], ok[:3], n[:3], n[:3]) == 0          # too few runs


@pytest.mark.parametrize("k, runs", [(0.5, 6), (0.34, 9), (0.17, 19), (0.7, 4)])
def test_settle_runs_from_the_loop_gain(k, runs):
    assert settle.settle_runs(k) == runs


@pytest.mark.parametrize("k", [0.0, 1.0, float("nan"), 0.05])
def test_settle_runs_refuses_a_gain_that_does_not_settle_in_time(k):
    with pytest.raises(ValueError):
        settle.settle_runs(k)


def test_settled_at_counts_against_the_static_error():
    assert settle.settled_at(np.array([5, 0.5, 2, 0.9, -0.3]) * 1e-12) == 4
    assert settle.settled_at(np.array([-9, -4, -2.5, -2.2, -2.1]) * 1e-12) == 2
    assert settle.settled_at(np.array([5, 2]) * 1e-12) == 1
    assert settle.settled_at(np.array([0.5, np.nan, 3, 2.5]) * 1e-12) == 2
    assert settle.settled_at(np.array([0.5, 3, -0.2, np.nan]) * 1e-12) == 4     # a lost run
    assert settle.settled_at(np.full(3, np.nan)) == 3


def fit_record(a=-19.3, b=-2.0, s=-0.85, s2=3.0, vh0=0.55, dv=0.0165):
    volts = [0.30, 0.33, 0.36]
    vh = np.array([vh0, vh0, vh0, vh0 - dv, vh0 + dv])
    v = np.array(volts + [0.33, 0.33])
    x = np.log(vh / vh0)
    t8 = np.exp(a + b * v + s * x + s2 * x * x)
    n = len(v)
    return volts, {"t8": t8, "vh": vh, "lat": t8 / 16, "tgi": np.full(n, 25e-12),
                   "irun": np.full(n, 70e-6), "istop": np.full(n, 1e-9)}


def test_fit_law_recovers_a_known_law():
    volts, tran = fit_record()
    p = settle.fit_law(volts, tran)
    assert p["h_b"] == pytest.approx(-2.0, rel=1e-6) and p["h_lna"] == pytest.approx(-19.3, rel=1e-9)
    assert p["h_s"] == pytest.approx(-0.85, rel=1e-6) and p["h_s2"] == pytest.approx(3.0, rel=1e-4)
    assert p["h_fl"] == pytest.approx(1 / 16) and p["h_tau"] == pytest.approx(25e-12 / np.log(2))
    assert settle.law(p, [0.33, 0.33], tran["vh"][3:]) == pytest.approx(tran["t8"][3:], rel=1e-9)


@pytest.mark.parametrize("kw", [{"b": 2.0}, {"s": 0.85}])
def test_fit_law_refuses_a_law_of_the_wrong_sign(kw):
    volts, tran = fit_record(**kw)
    with pytest.raises(ValueError):
        settle.fit_law(volts, tran)


def restart_record(nrises):
    """One restarted point: g rises at 0.7 ns, gi 25 ps later, a falls 125 ps after gi, then
    nrises periods of 250 ps; the half draws 70 uA from vh (ammeter current -70 uA)."""
    t = np.arange(0, 3.0e-9, 0.25e-12)
    g0 = 0.7e-9
    edges = []
    for k in range(nrises):
        edges += [g0 + GI + LAT + 250e-12 * k, g0 + GI + LAT + 125e-12 + 250e-12 * k]
    return {"g0": (t, square(t, [g0], VDD, False)), "gi0": (t, square(t, [g0 + GI], VREG, False)),
            "a0": (t, square(t, edges, VREG, True)), "vh0": (t, np.full(t.shape, VREG)),
            "i0": (t, np.full(t.shape, -70e-6))}


def test_restart_edges_known_times():
    r = settle.restart_edges(restart_record(8), 1, 8)
    assert r["t8"][0] == pytest.approx(LAT + 125e-12 + 7 * 250e-12, abs=0.05e-12)
    assert r["lat"][0] == pytest.approx(LAT, abs=0.05e-12)
    # g crosses vh/2, 0.39 of its 1 ps edge, 0.11 ps before its middle
    assert r["tgi"][0] == pytest.approx(GI + (0.5 - VREG / 2 / VDD) * 1e-12, abs=0.01e-12)
    assert r["irun"][0] == pytest.approx(70e-6, rel=1e-6)
    one = settle.restart_edges(restart_record(1), 1, 1)
    assert one["t8"][0] == pytest.approx(LAT + 125e-12, abs=0.05e-12)


def test_restart_edges_fails_on_too_few_or_too_many_rises():
    with pytest.raises(ValueError):
        settle.restart_edges(restart_record(7), 1, 8)
    with pytest.raises(ValueError):
        settle.restart_edges(restart_record(2), 1, 1)
