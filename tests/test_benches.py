"""Tests of the range and loop benches' own measurements, on synthetic edges with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import range as rangebench  # noqa: E402


def square(t, edges, high, start_high):
    """A rail-to-rail square wave that toggles at the given times (linear 1 ps edges)."""
    v = np.full(t.shape, high if start_high else 0.0)
    level = start_high
    for e in edges:
        level = not level
        ramp = np.clip((t - e) / 1e-12 + 0.5, 0, 1)
        v = np.where(t >= e - 0.5e-12, (ramp if level else 1 - ramp) * high, v)
    return v


def realigned(l_offset, arm_delay, skew=0.0):
    """gi rises at 1 ns; a falls at L = H2 + l_offset, then stays low 125 ps - skew and high
    H2 = 125 ps + skew; fb follows a's rises (vdd level); arm rises arm_delay after fb's 7th rise."""
    th, vreg, vdd = 125e-12, 0.55, 0.7
    t = np.arange(0, 4e-9, 0.25e-12)
    g0 = 1e-9
    toggles = [g0 + th + skew + l_offset]
    for k in range(15):
        toggles.append(toggles[-1] + (th - skew if k % 2 == 0 else th + skew))
    a = square(t, toggles, vreg, True)
    gi = square(t, [g0], vreg, False)
    rises = toggles[1::2]
    fb = square(t, toggles, vdd, True)
    arm = square(t, [rises[6] + arm_delay, rises[7] + 10e-12], vdd, False)
    vr = np.full(t.shape, vreg)
    return {"gi": (t, gi), "a": (t, a), "fb": (t, fb), "arm": (t, arm), "vreg": (t, vr)}


@pytest.mark.parametrize("offset", [-3e-12, 2e-12])
def test_start_latency_gives_l_minus_half_with_its_sign(offset):
    got, arm = rangebench.start_latency(realigned(offset, 20e-12), 0.7)
    assert got == pytest.approx(offset, abs=0.05e-12)
    assert arm == pytest.approx(20e-12, abs=0.1e-12)


@pytest.mark.parametrize("skew", [-1e-12, 1.5e-12])
def test_start_latency_is_taken_against_the_high_phase(skew):
    # a's duty off 50 %: L - H2 is the offset, not L - T/2 (which would read offset + skew)
    got, _ = rangebench.start_latency(realigned(0.5e-12, 20e-12, skew), 0.7)
    assert got == pytest.approx(0.5e-12, abs=0.05e-12)


def test_start_latency_fails_without_a_whole_run():
    data = realigned(0, 20e-12)
    t, _ = data["a"]
    data["a"] = (t, np.full(t.shape, 0.55))   # a never toggles
    with pytest.raises(ValueError):
        rangebench.start_latency(data, 0.7)


def test_divides_by_counts_input_rises_per_output_period():
    ck = np.arange(1, 200) * 1.0
    assert rangebench.divides_by(ck, np.arange(0.5, 200, 16.0), 16) == 1
    assert rangebench.divides_by(ck, np.arange(0.5, 200, 15.0), 16) == 0   # a divide by 15
    assert rangebench.divides_by(ck, np.arange(0.5, 200, 32.0), 16) == 0   # a divide by 32
    assert rangebench.divides_by(ck, np.array([0.5, 16.5]), 16) == 0      # one period decides nothing


# ---- loop bench -------------------------------------------------------------------------

import freerun  # noqa: E402
import loop  # noqa: E402

TREF = 4e-9


def waves(edges, v0, high, t):
    """A waveform on the grid t that starts at v0 and toggles between 0 and high at each edge
    time (linear 1 ps edges)."""
    pts, level = [(t[0], v0)], v0
    for e in sorted(edges):
        pts += [(e - 0.5e-12, level), (e + 0.5e-12, high - level)]
        level = high - level
    pts.append((t[-1], level))
    x, y = zip(*pts)
    return np.interp(t, x, y)


def loop_record(e_u, e_l, stepped, step=20e-12, duty=0.5):
    """A run of len(e_u) reference cycles: rises every 4 ns from 1 ns, shifted by `step` from
    rise `stepped` on; gi 20 ps after its reference edge; each half's run of cycle k ends
    with a's 8th rise e_u[k] (e_l[k]) after the other half's next gi rise."""
    vdd, vreg, n = 0.7, 0.55, len(e_u)
    rise = [1e-9 + k * TREF + (step if k >= stepped else 0) for k in range(n + 1)]
    fall = [1e-9 + k * TREF + duty * TREF for k in range(n)]
    g_u = [r + 20e-12 for r in rise]
    g_l = [f + 20e-12 for f in fall]
    t = np.arange(0, rise[-1] + 1e-9, 0.5e-12)
    a = {"u": [], "l": []}
    for k in range(n):
        for half, start, end in (("u", g_u[k], g_l[k] + e_u[k]), ("l", g_l[k], g_u[k + 1] + e_l[k])):
            period = (end - start) / 8
            for m in range(8):
                a[half] += [start + period / 2 + m * period, start + (m + 1) * period]
    return {"ref": (t, waves(rise + fall, 0, vdd, t)),
            "gi_u": (t, waves(g_u + g_l[:n], 0, vreg, t)),
            "gi_l": (t, waves(g_l + g_u[1:], 0, vreg, t)),
            "a_u": (t, waves(a["u"], vreg, vreg, t)),
            "a_l": (t, waves(a["l"], vreg, vreg, t)),
            "vreg": (t, np.full(t.shape, vreg))}


def test_step_errors_reads_each_cycle_in_its_place():
    e_u = [(0.1 * k + 0.05) * 1e-12 for k in range(14)]
    e_l = [-(0.2 * k + 0.1) * 1e-12 for k in range(14)]
    n, su, sl = loop.step_errors(loop_record(e_u, e_l, stepped=4), 0.7, stepped=4)
    after = loop.STEP_AFTER
    assert list(n) == list(range(-2, after))
    assert su == pytest.approx(e_u[2:4 + after], abs=0.02e-12)
    assert sl == pytest.approx(e_l[2:4 + after], abs=0.02e-12)
    n, su, _ = loop.step_errors(loop_record(e_u, e_l, stepped=4), 0.7, stepped=4, after=8)
    assert list(n) == list(range(-2, 8))
    assert su == pytest.approx(e_u[2:12], abs=0.02e-12)


def test_step_errors_fails_on_a_short_record_or_a_stopped_half():
    data = loop_record([1e-12] * 8, [-1e-12] * 8, stepped=4)
    with pytest.raises(ValueError):
        loop.step_errors(data, 0.7, stepped=4, after=8)  # cycles 4 to 11 are not in the record
    data = loop_record([1e-12] * 14, [-1e-12] * 14, stepped=4)
    t, _ = data["a_l"]
    data["a_l"] = (t, np.full(t.shape, 0.55))
    with pytest.raises(ValueError):
        loop.step_errors(data, 0.7, stepped=4)


def test_write_step_e_columns(tmp_path):
    path = tmp_path / "step_e.txt"
    loop.write_step_e(path, np.array([-1, 0]), np.array([1e-12, 20.5e-12]), np.array([-20e-12, -3e-12]))
    assert path.read_text().splitlines() == ["cycle e_u_ps e_l_ps", "-1 1.0000 -20.0000", "0 20.5000 -3.0000"]


@pytest.mark.parametrize("delay", [0.0, 20e-12])
def test_ref_pwl_moves_the_rising_edges_only(delay):
    pts = np.array(loop.ref_pwl(4, 0.7, delay).split(), float).reshape(-1, 2)
    t, v = pts[:, 0], pts[:, 1]
    rises = measure_crossings(t, v, 0.35, "rise")
    falls = measure_crossings(t, v, 0.35, "fall")
    base = loop.T_START + TREF * np.arange(4)
    assert rises == pytest.approx(base + delay, abs=1e-15)
    assert falls == pytest.approx(base + loop.DUTY * TREF, abs=1e-15)


def measure_crossings(t, v, level, edge):
    import measure
    return measure.crossings(t, v, level, edge)


def test_presets_from_a_known_restart_law():
    volts = [0.32, 0.35, 0.38]
    t8 = [2e-9 * np.exp(-2.0 * (v - 0.35)) for v in volts]     # g = 2 /V, Tref/2 at 0.35 V
    g, v_lock, vu, vl = loop.presets(volts, t8)
    assert g == pytest.approx(2.0, rel=1e-6)
    assert v_lock == pytest.approx(0.35, abs=1e-6)
    # the upper half starts slow (lower vctrl), the lower fast
    assert vu == pytest.approx(0.35 - np.log(2032 / 2000) / 2, abs=1e-6)
    assert vl == pytest.approx(0.35 - np.log(1968 / 2000) / 2, abs=1e-6)
    with pytest.raises(ValueError):
        loop.presets(volts, t8[::-1])                             # slower at higher vctrl


@pytest.mark.parametrize("k, cycles", [(0.34, 9), (0.46, 7), (0.1, loop.SETTLE_MAX), (0.9, loop.SETTLE_MIN)])
def test_settle_cycles_from_the_loop_gain(k, cycles):
    assert loop.settle_cycles(k) == cycles


@pytest.mark.parametrize("k", [0.0, 1.0, float("nan")])
def test_settle_cycles_refuses_a_gain_that_does_not_settle(k):
    with pytest.raises(ValueError):
        loop.settle_cycles(k)


def restart_record(lat, h1, h2, amps=50e-6):
    """One restarted half: gi rises at 0.6 ns, a falls lat later, then stays low h1 and
    high h2 in turn; the regulator delivers amps."""
    t = np.arange(0, 3.1e-9, 0.25e-12)
    g0 = 0.6e-9
    edges, e = [], g0 + lat
    for m in range(8):
        edges += [e, e + h1]
        e += h1 + h2
    return {"gi0": (t, waves([g0], 0, 0.55, t)), "a0": (t, waves(edges, 0.55, 0.55, t)),
            "vreg0": (t, np.full(t.shape, 0.55)), "i0": (t, np.full(t.shape, amps))}


@pytest.mark.parametrize("lat", [124e-12, 126e-12])
def test_restart_times_known_law(lat):
    t8, i_run, _, _, lmh = freerun.restart_times(restart_record(lat, 124e-12, 125e-12), 1)
    assert t8[0] == pytest.approx(lat + 8 * 124e-12 + 7 * 125e-12, abs=0.05e-12)
    assert lmh[0] == pytest.approx(lat - 125e-12, abs=0.05e-12)     # against the high phase
    assert i_run[0] == pytest.approx(50e-6, rel=1e-6)


def test_restart_times_fails_without_eight_periods():
    data = restart_record(125e-12, 125e-12, 125e-12)
    t, _ = data["a0"]
    data["a0"] = (t, waves([0.7e-9, 0.8e-9], 0.55, 0.55, t))
    with pytest.raises(ValueError):
        freerun.restart_times(data, 1)


def test_settling_finds_one_exponential():
    n = np.arange(20)
    one = 1e-12 + 29e-12 * 0.65 ** n               # to a static error of +1 ps
    r_early, r_late, e_inf, resid = loop.settling(one)
    assert r_early == pytest.approx(0.65, abs=1e-3)
    assert r_late == pytest.approx(0.65, abs=1e-3)
    assert e_inf == pytest.approx(1e-12, abs=0.01e-12)
    assert resid < 0.01e-12
    r_early, r_late, e_inf, _ = loop.settling(-one)   # the sign of the start does not matter
    assert (r_early, r_late, e_inf) == pytest.approx((0.65, 0.65, -1e-12), abs=1e-3)


@pytest.mark.parametrize("tail", [2e-12, -2e-12])
def test_settling_parts_the_ratios_under_a_slow_tail(tail):
    n = np.arange(20)
    r_early, r_late, _, _ = loop.settling(1e-12 + 29e-12 * 0.65 ** n + tail * 0.87 ** n)
    assert abs(r_late - r_early) > 0.03


def test_settling_fails_on_too_few_cycles_or_a_gap():
    with pytest.raises(ValueError):
        loop.settling([30e-12, 20e-12, 15e-12, 12e-12])
    with pytest.raises(ValueError):
        loop.settling([30e-12, float("nan"), 10e-12, 5e-12, 2e-12, 1e-12])
    with pytest.raises(ValueError):
        loop.settling([30e-12, 20e-12, 25e-12, 10e-12, 5e-12, 2e-12])    # not monotonic


@pytest.mark.parametrize("lat", [123.5e-12, 126e-12])
def test_start_excess_against_the_high_phase(lat):
    data = restart_record(lat, 124e-12, 125e-12)
    t, gi = data["gi0"]
    _, a = data["a0"]
    g = measure_crossings(t, gi, 0.275, "rise")
    got = loop.start_excess(g, measure_crossings(t, a, 0.275, "rise"), measure_crossings(t, a, 0.275, "fall"), 0, 3e-9)
    assert got == pytest.approx([lat - 125e-12], abs=0.05e-12)
    with pytest.raises(ValueError):
        loop.start_excess(g, measure_crossings(t, a, 0.275, "rise")[:5], measure_crossings(t, a, 0.275, "fall"), 0, 3e-9)


class FakeCorner:
    kc = 1.2
    dir = None


def fake_run(text):
    def run(deck, outputs=(), minutes=60):
        return text, 0.0
    return run


def test_pump_current_reads_both_pulses(monkeypatch):
    monkeypatch.setattr(loop.simrun, "write_deck", lambda corner, name, body: "deck")
    monkeypatch.setattr(loop.freerun, "scref_ic", lambda corner, under, fref, **kw: "")
    monkeypatch.setattr(loop.freerun, "cp_start", lambda corner, under, vout, vmid, **kw: "")
    # up: +10 mV, then down: -8 mV, on 450 fF * 1.2 over 300 ps
    monkeypatch.setattr(loop.simrun, "run", fake_run("v0 = 0.30\nv1 = 0.31\nv2 = 0.302\n"))
    i_up, i_dn = loop.pump_current(FakeCorner(), 0.3, 0.35)
    assert i_up == pytest.approx(0.010 * 540e-15 / 300e-12, rel=1e-9)     # 18 uA
    assert i_dn == pytest.approx(0.008 * 540e-15 / 300e-12, rel=1e-9)     # 14.4 uA


def test_pump_current_fails_on_a_missing_measure(monkeypatch):
    monkeypatch.setattr(loop.simrun, "write_deck", lambda corner, name, body: "deck")
    monkeypatch.setattr(loop.freerun, "scref_ic", lambda corner, under, fref, **kw: "")
    monkeypatch.setattr(loop.freerun, "cp_start", lambda corner, under, vout, vmid, **kw: "")
    monkeypatch.setattr(loop.simrun, "run", fake_run("v0 = 0.30\nv1 = 0.31\n"))
    with pytest.raises(ValueError):
        loop.pump_current(FakeCorner(), 0.3, 0.35)


def step_record(k, e0, step, half):
    """Two runs before cycle 0, then eight: a half locked at e0 meets the step (upper in cycle
    0, lower in cycle -1) and decays by 1 - k a run."""
    first = 2 if half == "u" else 1
    e = [e0] * 10
    for i in range(first, 10):
        e[i] = e0 + step * (1 - k) ** (i - first)
    return np.array(e)


def test_step_agreement_ignores_a_static_offset():
    tu, tl = step_record(0.3, 1e-12, 20e-12, "u"), step_record(0.3, 0.5e-12, -20e-12, "l")
    mu, ml = step_record(0.3, -4e-12, 20e-12, "u"), step_record(0.3, -3e-12, -20e-12, "l")
    assert loop.step_agreement(mu, ml, tu, tl) == pytest.approx(0.0, abs=1e-9)


def test_step_agreement_sees_a_gain_error_on_either_half():
    tu, tl = step_record(0.3, 0.0, 20e-12, "u"), step_record(0.3, 0.0, -20e-12, "l")
    slow_u, slow_l = step_record(0.15, 0.0, 20e-12, "u"), step_record(0.15, 0.0, -20e-12, "l")
    # half the gain: the worst of the runs after the step (0.85^k - 0.7^k of it; at three
    # runs the third, 23.3 %)
    want = 100 * max(0.85 ** k - 0.7 ** k for k in range(loop.STEP_AFTER))
    assert want > 20
    assert loop.step_agreement(slow_u, tl, tu, tl) == pytest.approx(want, rel=1e-6)
    assert loop.step_agreement(tu, slow_l, tu, tl) == pytest.approx(want, rel=1e-6)


def test_step_agreement_sees_a_model_that_ignores_the_falling_edge():
    # the lower half's step is the same size, opposite sign: a model that misses it is off by 100 %
    tu, tl = step_record(0.3, 0.0, 20e-12, "u"), step_record(0.3, 0.0, -20e-12, "l")
    flat = np.zeros(10)
    assert loop.step_agreement(tu, flat, tu, tl) == pytest.approx(100.0)


def test_step_agreement_refuses_short_records():
    tu = step_record(0.3, 0.0, 20e-12, "u")
    with pytest.raises(ValueError):
        loop.step_agreement(tu[:1 + loop.STEP_AFTER], tu, tu, tu)


