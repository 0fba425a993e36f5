"""Tests of the noise model's own arithmetic, on inputs with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import noise as nz  # noqa: E402

T = nz.T_OUT


def close(expected, rel=1e-6, abs=0.0):
    """pytest.approx with no absolute tolerance by default: its own 1e-12 would pass any
    figure in s, s^2 or C."""
    return pytest.approx(expected, rel=rel, abs=abs)


def quiet(**changes):
    """Measured quantities with every source silent but for the changes."""
    m = dict(k=0.3, osc_white=0.0, osc_flicker=0.0, s_reg=0.0, f_vreg=[1e3, 1e11], s_vreg=[1e-40, 1e-40],
             g=2.0, c_loop=600e-15, cp_white=0.0, cp_flicker=0.0, t_on=30e-12, comb_var=0.0,
             comb_flicker=0.0, lvl_var=0.0, lvl_flicker=0.0, gate_up=(0.0, 0.0), gate_low=(0.0, 0.0),
             ref_rms=0.0, f_scref=[1e3, 1e11], s_scref=[1e-60, 1e-60])
    m.update(changes)
    return m


# ---- ngspice's raw file ---------------------------------------------------------------------

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_n.x.n1\tvoltage
\t2\tonoise_n.x.n1_1overf\tvoltage
Values:
 0\t1.0e6
\t{a0}
\t{b0}
 1\t1.0e9
\t{a1}
\t{b1}
"""


def raw_text(white=4e-24, flick=1e-18):
    a0, b0 = math.sqrt(white + flick / 1e6), math.sqrt(flick / 1e6)
    a1, b1 = math.sqrt(white + flick / 1e9), math.sqrt(flick / 1e9)
    return RAW.format(a0=a0, b0=b0, a1=a1, b1=b1)


def test_raw_file_gives_each_device_white_and_flicker(tmp_path):
    path = tmp_path / "n.raw"
    path.write_text(raw_text(4e-24, 1e-18))
    got = nz.device_noise(nz.read_raw_ascii(path), 1e9, 1e6)
    white, flick = got["n.x.n1"]
    assert white == close(4e-24, rel=1e-6)
    assert flick == close(1e-18, rel=1e-6)


@pytest.mark.parametrize("spoil", [
    lambda s: s.replace("No. Points: 2", "No. Points: 3"),       # fewer values than promised
    lambda s: s.replace("\t1.0e9", "\t1.0e9x"),                  # not a number
    lambda s: s.replace("Values:", "Vals:"),                     # no value block
    lambda s: s.replace("\t1\tonoise_n.x.n1\t", "\t7\tonoise_n.x.n1\t"),   # garbled variable line
    lambda s: "",                                                # empty
])
def test_garbled_raw_file_fails(tmp_path, spoil):
    path = tmp_path / "n.raw"
    path.write_text(spoil(raw_text()))
    with pytest.raises(nz.NoiseError):
        nz.read_raw_ascii(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(nz.NoiseError):
        nz.read_raw_ascii(tmp_path / "none.raw")


def test_device_without_its_flicker_part_fails():
    raw = {"frequency": np.array([1e6, 1e9]), "onoise_n.x.n1": np.array([1e-12, 1e-12])}
    with pytest.raises(nz.NoiseError):
        nz.device_noise(raw, 1e9, 1e6)


def test_spectra_without_the_asked_frequency_fail():
    raw = {"frequency": np.array([1e6, 1e8]), "onoise_n.x.n1": np.ones(2), "onoise_n.x.n1_1overf": np.ones(2)}
    with pytest.raises(nz.NoiseError):
        nz.device_noise(raw, 1e9, 1e6)


# ---- which node a device's noise reaches ----------------------------------------------------

def test_devices_map_to_the_node_their_channel_reaches():
    # a starved inverter: N2's source reaches out through N1's stack node; N5 is a gate load
    devices = [("n1", "out", "in", "vreg"), ("n2", "out", "in", "ns"), ("n3", "ns", "vc", "vss"),
               ("n5", "b0", "out", "b0"), ("n6", "x", "in", "vss")]
    got = nz.node_of_devices(devices, {"out"}, {"vreg", "vss", "in", "vc", "b0"})
    assert got == {"n1": "out", "n2": "out", "n3": "out", "n5": "out", "n6": None}


# ---- the ISF from kicks ---------------------------------------------------------------------

def clock(t, edges_at, high=0.55):
    """A square wave toggling at the given times (1 ps linear edges), starting low."""
    v = np.zeros_like(t)
    level = False
    for e in edges_at:
        level = not level
        ramp = np.clip((t - e) / 1e-12 + 0.5, 0, 1)
        v = np.where(t >= e - 0.5e-12, ramp * high if level else (1 - ramp) * high, v)
    return v


def test_twin_shift_reads_a_known_delay_with_its_sign():
    t = np.arange(0, 3e-9, 0.25e-12)
    base = np.arange(0.1e-9, 2.9e-9, T / 2)
    late = base + np.where(base > 1.5e-9, 2e-12, 0.0)          # kicked copy 2 ps late after 1.5 ns
    times, shifts = nz.twin_shift([(t, clock(t, late))], [(t, clock(t, base))], 0.275)
    assert shifts[times < 1.4e-9] == close(0, abs=1e-15)
    assert shifts[times > 1.6e-9] == close(2e-12, abs=1e-15)


def test_twin_shift_fails_when_a_kick_drops_edges():
    t = np.arange(0, 3e-9, 0.25e-12)
    base = np.arange(0.1e-9, 2.9e-9, T / 2)
    with pytest.raises(nz.NoiseError):
        nz.twin_shift([(t, clock(t, base[:-10]))], [(t, clock(t, base))], 0.275)


def isf_true(phase):
    return 2e4 * np.sin(2 * np.pi * phase) + 5e3


def kicked_record(phases, q):
    """Edges every T/14 of a ring and the delay D after kicks of charge q (two kicks a
    period) at the given phases, each adding isf_true(phase)*q."""
    kick_t = 1e-9 + np.arange(len(phases)) * T / 2 + np.asarray(phases) * 0
    times = np.arange(0.5e-9, kick_t[-1] + T, T / 14)
    steps = isf_true(np.asarray(phases)) * q
    shifts = np.array([steps[kick_t < x].sum() for x in times])
    return times, shifts, kick_t


def test_kick_response_with_known_isf_gives_that_isf():
    phases = np.linspace(0, 1, 24, endpoint=False) + 0.01
    q = 0.1e-15
    times, shifts, kick_t = kicked_record(phases, q)
    h = nz.kick_shifts(times, shifts, kick_t, settle=20e-12) / q
    assert h == close(isf_true(phases), rel=1e-9)
    grid = np.linspace(0, 1, 100, endpoint=False)
    assert nz.periodic_interp(phases, h, grid) == close(isf_true(grid), abs=0.02 * 2e4)


def test_kicks_of_both_signs_give_the_same_isf():
    phases = np.array([0.1, 0.3, 0.6])
    times, shifts, kick_t = kicked_record(phases, 1e-16)
    h_pos = nz.kick_shifts(times, shifts, kick_t, settle=20e-12) / 1e-16
    times, shifts, kick_t = kicked_record(phases, -1e-16)
    h_neg = nz.kick_shifts(times, shifts, kick_t, settle=20e-12) / -1e-16
    assert h_pos == close(h_neg, rel=1e-9)


def test_kick_without_a_settled_edge_after_it_fails():
    times = np.arange(0, 2e-9, 20e-12)
    with pytest.raises(nz.NoiseError):
        nz.kick_shifts(times, np.zeros_like(times), [1e-9, 1.01e-9], settle=45e-12)


def test_phase_of_counts_from_the_last_crossing_before():
    assert nz.phase_of([1.25e-9], [0.5e-9, 1.0e-9, 1.5e-9], 1e-9)[0] == close(0.25)
    with pytest.raises(nz.NoiseError):
        nz.phase_of([0.1e-9], [0.5e-9], 1e-9)


def test_warp_puts_the_rising_edge_at_half():
    assert nz.warp([0.0, 0.2, 0.4, 0.7], 0.4) == close([0.0, 0.25, 0.5, 0.75])
    assert nz.warp([0.3], 0.6) == close([0.25])
    with pytest.raises(nz.NoiseError):
        nz.warp([0.3], 1.2)


def test_window_isf_is_zero_outside_its_samples():
    got = nz.window_interp([-4e-12, 0.0], [1e4, 2e4], np.array([-10e-12, -8e-12, -6e-12, -2e-12, 2e-12, 4e-12, 6e-12]))
    assert got == close([0, 0, 5e3, 1.5e4, 1e4, 0, 0])


@pytest.mark.parametrize("order", [1, -1])
def test_nonlinearity_picks_the_worst_half_kick(order):
    samples = {"n1": [(0.301, 1e4), (0.6, 2e4)][::order], "d2": [(0.3, 5e4)]}
    halves = [("n1", 0.3, 1.02e4), ("n1", 0.605, 1.9e4)][::order]
    assert nz.nonlinearity(halves, samples) == close(0.05)


def test_nonlinearity_takes_the_half_kicks_own_node_across_the_period_end():
    samples = {"n1": [(0.995, 1e4)], "d2": [(0.99, 3e4)]}
    assert nz.nonlinearity([("n1", 0.003, 1.1e4)], samples) == close(0.1)


def test_nonlinearity_fails_without_a_full_kick_beside_the_half():
    with pytest.raises(nz.NoiseError):
        nz.nonlinearity([("n1", 0.3, 1e4)], {"n1": [(0.35, 1e4)]})
    with pytest.raises(nz.NoiseError):
        nz.nonlinearity([("n1", 0.3, 1e4)], {"d2": [(0.3, 1e4)]})
    with pytest.raises(nz.NoiseError):
        nz.nonlinearity([], {"n1": [(0.3, 1e4)]})


# ---- device noise through the ISF -----------------------------------------------------------

def test_white_rate_is_the_mean_of_isf_squared_times_noise():
    n = 40
    h = np.where(np.arange(n) < n // 2, 2e4, 0.0)
    s = np.full(n, 3e-24)
    got, _ = nz.line_rates({"x": h}, {"x": s}, {"x": {}})
    assert got == close(0.5 * 4e8 * 3e-24)


def test_flicker_acts_through_the_isf_mean_only():
    n = 40
    a = np.full(n, 1e-18)
    flat = np.full(n, 2e4)
    odd = np.where(np.arange(n) < n // 2, 2e4, -2e4)
    _, c_flat = nz.line_rates({"x": flat}, {"x": np.zeros(n)}, {"x": {"m": a}})
    _, c_odd = nz.line_rates({"x": odd}, {"x": np.zeros(n)}, {"x": {"m": a}})
    assert c_flat[("x", "m")] == close(2e4 * 1e-9)
    assert c_odd[("x", "m")] == close(0, abs=1e-12)


def test_edge_jitter_integrates_over_the_edge():
    h = np.full(10, 1e4)
    var, a_x = nz.edge_jitter({"x": h}, {"x": np.full(10, 2e-24)}, {"x": {"m": np.full(10, 1e-18)}}, 1e-12)
    assert var == close(1e8 * 2e-24 * 10e-12 / 2)
    assert a_x == close((1e4 * 1e-9 * 10e-12) ** 2)


# ---- accumulation, the loop and the band ----------------------------------------------------

def test_white_line_noise_accumulates_over_the_half_cycle():
    # no loop to speak of: edge m carries S*tau_m/2, their mean over a half is 2 S T
    var, _, _ = nz.budget(quiet(k=1e-4, osc_white=1e-15))
    assert var["osc"] == close(1e-15 * 2 * T, rel=0.005)
    var2, _, _ = nz.budget(quiet(k=1e-4, osc_white=2e-15))
    assert var2["osc"] == close(2 * var["osc"], rel=1e-6)


def test_loop_feeds_each_run_error_into_the_next():
    # c_n+1 = c_n - K e_n / tau_e with e the run's own white error: edges gain
    # mean(tau_m^2) K S / (16 T (2 - K)) = 21.25 K S T / (16 (2 - K)) over 2 S T
    k = 0.3
    var, _, _ = nz.budget(quiet(k=k, osc_white=1e-15))
    want = 1e-15 * T * (2 + 21.25 * k / (16 * (2 - k)))
    assert var["osc"] == close(want, rel=0.005)


def test_pump_charge_is_shaped_by_the_loop():
    k, s, t_on, g, c = 0.3, 1e-23, 30e-12, 2.0, 600e-15
    var, hist, edges = nz.budget(quiet(k=k, cp_white=s, t_on=t_on, g=g, c_loop=c))
    sigma_u2 = (g / c) ** 2 * s * t_on / 2
    total = 21.25 * T ** 2 * sigma_u2 / (1 - (1 - k) ** 2)
    assert var["cp"] < total
    assert var["cp"] == close(total, rel=0.08)   # the part below 1 MHz is cut


def test_white_edge_noise_integrates_to_its_variance_over_the_band():
    var, _, _ = nz.budget(quiet(comb_var=1e-26))
    assert var["buf"] == close(1e-26 * (nz.F_HI - nz.F_LO) / nz.F_HI, rel=1e-9)


def test_flicker_edge_noise_integrates_to_its_log_span():
    var, _, _ = nz.budget(quiet(comb_flicker=1e-30))
    assert var["buf"] == close(1e-30 * math.log(nz.F_HI / nz.F_LO), rel=1e-9)


def test_reference_jitter_moves_every_edge_of_its_half():
    var, _, _ = nz.budget(quiet(k=1e-4, ref_rms=1e-12))
    assert math.sqrt(var["ref"]) == close(1e-12, rel=0.01)


@pytest.mark.parametrize("up, low", [(4e-26, 1e-26), (1e-26, 4e-26)])
def test_gate_path_jitter_moves_its_own_half(up, low):
    # with no loop to speak of, half the edges carry each restart's jitter
    var, _, _ = nz.budget(quiet(k=1e-4, gate_up=(up, 0.0), gate_low=(low, 0.0)))
    assert var["gate"] == close((up + low) / 2, rel=0.01)
    assert var["buf"] == close(var["gate"], rel=1e-9)


def test_slow_vreg_noise_is_tracked_and_fast_is_not():
    slow = quiet(s_reg=2.0, f_vreg=[1e3, 1e5, 2e5, 1e11], s_vreg=[1e-12, 1e-12, 1e-40, 1e-40])
    fast = quiet(s_reg=2.0, f_vreg=[1e3, 1e9, 2e9, 1e11], s_vreg=[1e-40, 1e-40, 1e-12, 1e-12])
    assert nz.budget(slow)[0]["ldo"] < 1e-3 * nz.budget(fast)[0]["ldo"]


def test_a_tone_read_at_every_edge_lands_at_its_own_frequency():
    loop = nz.Loop(0.3)
    edges = nz.bin_edges()
    for f0 in (10e6, 260e6):
        # the tone itself, read at each edge's time in the reference cycle
        up = np.exp(2j * np.pi * f0 * loop.tau)[None, :]
        low = np.exp(2j * np.pi * f0 * (loop.t_ref / 2 + loop.tau))[None, :]
        hist, below = nz.spread(loop, np.array([f0]), np.array([1.0]), np.array([1.0]), up, low, edges)
        k = np.searchsorted(edges, f0) - 1
        assert hist[k] == close(1.0, rel=1e-9)
    # held for a whole reference cycle instead, it spreads into the cycle's harmonics
    held = np.ones((1, 8), complex)
    hist, below = nz.spread(loop, np.array([10e6]), np.array([1.0]), np.array([1.0]), held, held, edges)
    assert hist.sum() + below == close(1.0, rel=1e-9)
    assert hist[np.searchsorted(edges, 10e6) - 1] < 0.999


def test_loop_out_of_its_range_fails():
    with pytest.raises(nz.NoiseError):
        nz.Loop(2.5)
    with pytest.raises(nz.NoiseError):
        nz.Loop(0.0)


def test_missing_vreg_spectrum_fails():
    with pytest.raises(nz.NoiseError):
        nz.budget(quiet(f_vreg=[], s_vreg=[]))


def test_figures_add_the_parts_in_power():
    var = {"osc": 9e-26, "ldo": 16e-26, "cp": 0.0, "scref": 0.0, "buf": 0.0, "comb": 0.0, "lvlup": 0.0, "gate": 0.0, "ref": 144e-26}
    got = nz.figures(var)
    assert got["rj_ps"] == close(0.5)
    assert got["rj_with_ref_ps"] == close(1.3)


# ---- the kick plan --------------------------------------------------------------------------

def test_line_kicks_keep_their_gap_and_phase():
    period = 250e-12
    last = {}
    for k, n in enumerate(nz.RING):
        net = nz.ring_net(n, "xhk", "ak")
        last[(net, "fall")] = 1e-9 + k * period / 7
        last[(net, "rise")] = last[(net, "fall")] + 0.45 * period
    # each node's charge its own: the stage outputs ten times the flip-flop's
    charge = lambda net, t: (1e-16 if net in ("xhk.n1", "xhk.d2") else 1e-17) * (1 + 0.1 * math.sin(t / period))
    plan = nz.plan_line_kicks(last, period, 1.1e-9, charge)
    times = np.array([p[0] for p in plan])
    assert len(plan) == len(nz.LINE_TARGETS)
    assert np.all(np.diff(times) >= nz.GAP_T * period - 1e-18)
    drift = 0.0
    for t, net, q, i in plan:
        node, edge, off, unit, factor = nz.LINE_TARGETS[i]
        base = last[(net, edge)] + (off * period if unit == "phase" else off)
        # each kick lands on its phase, moved by the drift the kicks before it are expected to
        # cause, and no kick lets that drift grow past one kick's shift
        miss = ((t - base) / period + 0.5) % 1 - 0.5
        assert abs(miss * period) <= 3.01e-12
        assert abs(q) == close(factor * charge(net, t), rel=1e-12)


def test_each_half_kick_lands_next_to_its_full_partner():
    period = 250e-12
    last = {}
    for k, n in enumerate(nz.RING):
        net = nz.ring_net(n, "xhk", "ak")
        last[(net, "fall")] = 1e-9 + k * period / 7
        last[(net, "rise")] = last[(net, "fall")] + 0.45 * period
    plan = nz.plan_line_kicks(last, period, 1.1e-9)
    order = [i for _, _, _, i in plan]
    assert len(nz.PAIRS) == 4
    for half, full in nz.PAIRS.items():
        assert nz.LINE_TARGETS[half][:4] == nz.LINE_TARGETS[full][:4]
        assert (nz.LINE_TARGETS[half][4], nz.LINE_TARGETS[full][4]) == (0.5, 1.0)
        j = order.index(half)
        assert order[j + 1] == full
        # a whole number of periods apart: the same phase
        gap = (plan[j + 1][0] - plan[j][0]) / period
        assert abs(gap - round(gap)) < 0.02


def test_a_kick_without_a_charge_fails():
    period = 250e-12
    last = {(nz.ring_net(n, "xhk", "ak"), e): 1e-9 for n in nz.RING for e in ("fall", "rise")}
    for n in nz.RING:
        last[(nz.ring_net(n, "xhk", "ak"), "rise")] += 0.4 * period
    with pytest.raises(nz.NoiseError):
        nz.plan_line_kicks(last, period, 1.1e-9, lambda net, t: 0.0)


def test_no_kicks_without_the_signoff_environment():
    with pytest.raises(Exception):
        nz.main([])


def test_edges_pair_by_time_not_by_count():
    clean = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-10
    kicked = np.array([0.2, 1.01, 2.01, 3.02, 4.02]) * 1e-10     # one extra early edge
    c, k = nz.pair_edges(kicked, clean, 5e-12)
    assert c == close(clean)
    assert k - c == close([1e-12, 1e-12, 2e-12, 2e-12])


def test_parts_and_spectrum_files_hold_what_the_budget_took(tmp_path):
    m = quiet(k=0.3, osc_white=1e-15, comb_var=1e-26, gate_up=(2e-26, 1e-31))
    nz.write_parts(tmp_path / "parts.txt", m)
    text = (tmp_path / "parts.txt").read_text()
    assert "osc_white = 1e-15" in text and "gate_up_white = 2e-26" in text and "k = 0.3" in text
    var, hist, edges = nz.budget(m)
    nz.write_spectrum(tmp_path / "spectrum.txt", hist, edges)
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import noise_plot
    f_lo, f_hi, psd = noise_plot.read_spectrum(tmp_path / "spectrum.txt")
    assert float(np.sum(psd["osc"] * (f_hi - f_lo))) == close(var["osc"], rel=1e-5)
    assert float(np.sum(psd["gate"] * (f_hi - f_lo))) == close(var["gate"], rel=1e-5)


def test_garbled_spectrum_file_fails(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import noise_plot
    path = tmp_path / "spectrum.txt"
    head = "# f_lo_hz f_hi_hz " + " ".join(f"{s}_s2_per_hz" for s in noise_plot.SOURCES) + "\n"
    for body in ("", "1 2 3\n", "1e6 2e6 " + " ".join(["x"] * len(noise_plot.SOURCES)) + "\n"):
        path.write_text(head + body)
        with pytest.raises(ValueError):
            noise_plot.read_spectrum(path)
    with pytest.raises(ValueError):
        noise_plot.read_spectrum(tmp_path / "none.txt")


# ---- the estimator on a ring worked by hand -------------------------------------------------
# Five ring nodes at T_OUT with known ISFs: the two stage outputs h = H0 (A + cos 2 pi u) on the
# warped scale u (fall at 0, rise at 1/2), the flip-flop's nodes a raised-cosine peak P (1 + cos
# pi (o - c) / W) / 2 over |o - c| < W about each fall (-k times that about each rise).
# Then <h> = A H0 and <h^2 S> = H0^2 S0 (A^2 + A + 1/2) for stage noise S = S0 (1 + cos 2 pi u);
# a flip node's <h> = W P (1 - k) / T and <h^2> = 3 W P^2 (1 + k^2) / (4 T).

H0, A_ISF = 1.2e4, 0.3
PEAK = {"a": 2.0e4, "nd": 0.9e4, "d": 1.4e4}
RISE_SHARE = 0.5
DUTY = {"d": 0.40, "n1": 0.28, "d2": 0.57, "a": 0.42, "nd": 0.58}
S0, A_FLICK = 2e-24, 1e-17
PW, PC = 14e-12, -6e-12


def peak_isf(node, offset):
    """A flip node's ISF at an offset (s) from its fall."""
    x = (np.asarray(offset, float) - PC) / PW
    return np.where(abs(x) < 1, PEAK[node] * (1 + np.cos(np.pi * x)) / 2, 0.0)


def true_isf(node, phase):
    phase = np.asarray(phase, float) % 1.0
    if node in nz.STAGES:
        return H0 * (A_ISF + np.cos(2 * np.pi * nz.warp(phase, DUTY[node])))
    o_f = ((phase + 0.5) % 1.0 - 0.5) * T
    o_r = ((phase - DUTY[node] + 0.5) % 1.0 - 0.5) * T
    return peak_isf(node, o_f) - RISE_SHARE * peak_isf(node, o_r)


def true_white(node, phase):
    if node in nz.STAGES:
        return S0 * (1 + np.cos(2 * np.pi * nz.warp(np.asarray(phase, float) % 1.0, DUTY[node])))
    return np.full(np.shape(phase), S0)


def hand_rates():
    """S_white = sum <h^2 S> and each node's flicker coefficient <h> sqrt(A), worked by hand."""
    s = 2 * H0 ** 2 * S0 * (A_ISF ** 2 + A_ISF + 0.5)
    c = {n: A_ISF * H0 * math.sqrt(A_FLICK) for n in nz.STAGES}
    for n, p in PEAK.items():
        s += S0 * 3 * PW * p * p * (1 + RISE_SHARE ** 2) / (4 * T)
        c[n] = PW * p * (1 - RISE_SHARE) / T * math.sqrt(A_FLICK)
    return s, c


def edge_wave(t, rises, falls, high=0.55):
    """A clock with 1 ps linear edges at the given rise and fall times (each sorted)."""
    pts = sorted([(x, 0) for x in falls] + [(x, 1) for x in rises])
    tt, vv = [0.0], [high if pts[0][1] == 0 else 0.0]
    for x, up in pts:
        tt += [x - 0.5e-12, x + 0.5e-12]
        vv += [0.0, high] if up else [high, 0.0]
    return np.interp(t, tt, vv)


def pwl_charge(line, lo, hi):
    """The charge (C) of a kick source's PWL current between two times."""
    words = line.split("pwl(")[1].rstrip(")").split()
    tt, ii = np.array(words[0::2], float), np.array(words[1::2], float)
    grid = np.linspace(lo, hi, 2001)
    return float(np.trapezoid(np.interp(grid, tt, ii), grid))


def hand_ring_record(charge_scale=1.0):
    """The twin record of the ring above: clean edges every period, the kicked copy's edges
    late by every earlier kick's h q, h read at the kick's phase on the kicked copy; the
    charge that moves the ring is the kick source's own PWL (charge_scale: a source slip)."""
    f0 = {n: 0.2e-9 + k * T / 5 for k, n in enumerate(nz.RING)}
    n_per = int(60e-9 / T)
    falls = {n: f0[n] + np.arange(n_per) * T for n in nz.RING}
    rises = {n: falls[n] + DUTY[n] * T for n in nz.RING}
    last = {}
    for n in nz.RING:
        net = nz.ring_net(n, "xhk", "ak")
        last[(net, "fall")] = falls[n][falls[n] < nz.T_PRE][-1]
        last[(net, "rise")] = rises[n][rises[n] < nz.T_PRE][-1]
    charge = lambda net, t: 1e-16 if net in ("xhk.n1", "xhk.d2") else 1e-17
    plan = nz.plan_line_kicks(last, T, nz.T_PRE + 0.05e-9, charge)
    node_of = {nz.ring_net(n, "xhk", "ak"): n for n in nz.RING}
    steps, lag = [], 0.0
    for t, net, q, i in plan:
        line = nz.kick_source("Ik", net, [(t, q)])
        applied = charge_scale * pwl_charge(line, t - 2 * nz.KICK_BASE, t + 2 * nz.KICK_BASE)
        n = node_of[net]
        phase = ((t - lag - falls[n][falls[n] <= t - lag][-1]) / T) % 1.0
        step = float(true_isf(n, phase)) * applied
        steps.append((t, step))
        lag += step
    tk = np.array([s[0] for s in steps])
    dk = np.cumsum([s[1] for s in steps])
    t = np.arange(0.0, plan[-1][0] + 5 * T, 0.25e-12)
    data = {}
    for n in nz.RING:
        late = lambda e: e + np.concatenate(([0.0], dk))[np.searchsorted(tk, e)]
        data[nz.ring_net(n, "xhc", "ac")] = (t, edge_wave(t, rises[n], falls[n]))
        data[nz.ring_net(n, "xhk", "ak")] = (t, edge_wave(t, late(rises[n]), late(falls[n])))
    return data, plan, falls, rises


def hand_ring_rates(charge_scale=1.0):
    """The estimator's chain on the ring's record: ISF from the kicks, on the bias grid, with
    the ring's noise at the grid's points; (S_white, flicker coefficients, isf, half kicks,
    samples)."""
    data, plan, falls, rises = hand_ring_record(charge_scale)
    stop = plan[-1][0] + 2 * T
    samples, halves, _ = nz.line_isf(data, plan, plan[0][0] - 1.5 * T, stop, T, 0.275)
    t0 = falls["a"][-20]
    tp = t0 + np.arange(nz.N_PHASES) * T / nz.N_PHASES
    isf, _, _ = nz.line_isf_grid(samples, falls, rises, tp, T)
    white, flicker = {}, {}
    for n in nz.RING:
        ph = nz.phase_of(tp, falls[n], T)
        white[n] = true_white(n, ph)
        flicker[n] = {f"m.{n}": np.full(tp.size, A_FLICK)}
    s_white, coeffs = nz.line_rates(isf, white, flicker)
    return s_white, {n: c for (n, _), c in coeffs.items()}, isf, halves, samples, tp, falls


@pytest.fixture(scope="module")
def hand_ring():
    return hand_ring_rates()


def test_hand_ring_white_rate_and_jitter(hand_ring):
    s_white, _, _, _, _, _, _ = hand_ring
    want, _ = hand_rates()
    assert s_white == close(want, rel=0.03)
    # one free-running period's jitter, and the IP's own with no loop to speak of
    var, _, _ = nz.budget(quiet(k=1e-4, osc_white=s_white))
    assert math.sqrt(var["osc"]) == close(math.sqrt(2 * want * T), rel=0.02)


def test_hand_ring_flicker_acts_through_each_isf_mean(hand_ring):
    _, coeffs, _, _, _, _, _ = hand_ring
    _, want = hand_rates()
    for n in nz.RING:
        assert coeffs[n] == close(want[n], rel=0.05, abs=1e-3 * abs(want["n1"])), n


def test_hand_ring_isf_has_its_sign(hand_ring):
    # a positive charge on a node that is falling delays the ring; one that is rising, advances it
    _, _, isf, _, samples, tp, falls = hand_ring
    for n in nz.RING:
        ph = nz.phase_of(tp, falls[n], T)
        want = true_isf(n, ph)
        big = abs(want) > 0.5 * abs(want).max()
        assert np.all(np.sign(isf[n][big]) == np.sign(want[big])), n
        for p, h in samples[n]:
            assert h == close(float(true_isf(n, p)), rel=0.02, abs=50.0), (n, p)


def test_hand_ring_half_kicks_are_linear(hand_ring):
    _, _, _, halves, samples, _, _ = hand_ring
    assert len(halves) == 4
    assert nz.nonlinearity(halves, samples) < 0.02


def test_hand_ring_reads_a_kick_source_of_twice_its_charge():
    # a source that puts out twice the planned charge reads as twice the ISF: four times the rate
    s2, _, _, _, _, _, _ = hand_ring_rates(charge_scale=2.0)
    want, _ = hand_rates()
    assert s2 == close(4 * want, rel=0.03)


# ---- the pumps' reference, the kicks' charges, the settled period ---------------------------

def test_reference_noise_acts_as_a_charge_each_cycle():
    # a white current S at the pump's output while up and dn are on: a charge t_on x that
    # current a cycle, variance (g/C)^2 t_on^2 S fref/2, shaped by the loop like the pump's own
    k, s, t_on, g, c = 0.3, 1e-22, 30e-12, 2.0, 600e-15
    var, _, _ = nz.budget(quiet(k=k, t_on=t_on, g=g, c_loop=c, f_scref=[1e3, 1e11], s_scref=[s, s]))
    sigma_u2 = (g / c) ** 2 * t_on ** 2 * s / T_REF / 2
    total = 21.25 * T ** 2 * sigma_u2 / (1 - (1 - k) ** 2)
    assert var["scref"] == close(total, rel=0.08)
    assert var["scref"] < total
    got = nz.figures({**{n: 0.0 for n in var}, "cp": 9e-26, "scref": 16e-26})
    assert got["rj_cp_ps"] == close(0.5) and got["rj_scref_ps"] == close(0.4) and got["rj_ps"] == close(0.5)


T_REF = nz.T_REF


@pytest.mark.parametrize("f, s", [([], []), ([1e3], [1e-22]), ([1e3, 1e2], [1e-22, 1e-22]),
                                  ([1e3, 1e11], [1e-22, 0.0]), ([1e7, 1e11], [1e-22, 1e-22])])
def test_missing_or_short_reference_spectrum_fails(f, s):
    with pytest.raises(nz.NoiseError):
        nz.budget(quiet(f_scref=f, s_scref=s))


class _Corner:
    kc = 1.2


def test_reference_capacitor_read_from_its_node():
    text = ".subckt scref ref en ib_u ib_l vdd vss\nC1 ct vss {65.5f*kc} m=1\nC2 x vss {1p*kc} m=1\n.ends"
    assert nz.scref_cap(text, _Corner()) == close(65.5e-15 * 1.2)
    with pytest.raises(nz.NoiseError):
        nz.scref_cap(text.replace("C1 ct", "C1 cq"), _Corner())
    with pytest.raises(nz.NoiseError):
        nz.scref_cap(text + "\nC9 ct vss {2f*kc}", _Corner())


def test_pump_gain_deck_drives_its_bias_and_not_its_output():
    noise = nz.cp_body(0.7, 0.35, 0.35, 0.3, 5e-6)
    gain = nz.cp_body(0.7, 0.35, 0.35, 0.3, 5e-6, gain=True)
    assert "Iib ib 0 dc 5.000000e-06 ac 1" in gain and "Vh out 0 dc 0.350000 ac 0" in gain
    assert "noise v(s) Vh" in noise and "Vh out 0 dc 0.350000 ac 1" in noise and " ac 1" not in noise.split("Iib")[1].split("\n")[0]
    assert gain.count("print gain") == len(nz.CP_GAIN_FREQS)


def test_caps_deck_drives_each_held_node_in_turn():
    volts = {n: 0.1 * k for k, n in enumerate(nz.RING)}
    body, count = nz.caps_body(nz.held_line_body(volts, 0.55, 0.35, 3))
    assert count == len(nz.RING)
    assert "noise" not in body and "Hs" not in body and "sparse" not in body and "Vc vc 0 dc 0.350000\n" in body
    for k, n in enumerate(nz.RING):
        net = "xff.nd" if n == "nd" else n
        assert f"Vh{k} {net} 0 dc {volts[n]:.6f} ac 0" in body
        on = body.index(f"alter vh{k} acmag = 1")
        assert body.index(f"print cap{k}") > on and body.index(f"alter vh{k} acmag = 0") > on
    with pytest.raises(nz.NoiseError):
        nz.caps_body("Vreg vreg 0 0.55\n.control\nnoise v(s) Vc lin 2 1e6 1e9 1\n.endc")


def test_caps_are_read_in_order_and_a_missing_one_fails():
    text = "cap0 = 2.5e-15\ncap1 = 3.0e-14\n"
    assert nz.read_caps(text, 2) == [close(2.5e-15), close(3.0e-14)]
    for bad in ("cap0 = 2.5e-15\n", "cap0 = 2.5e-15\ncap1 = -1e-15\n", "cap0 = 2.5e-15\ncap1 = x\n",
                "cap0 = 2.5e-15\ncap0 = 2.5e-15\ncap1 = 1e-15\n"):
        with pytest.raises(nz.NoiseError):
            nz.read_caps(bad, 2)


def test_settled_period_leaves_out_the_release():
    falls = np.array([0.004, 0.301, 0.552, 0.803, 1.054]) * 1e-9
    assert nz.settled_period(falls) == close(251e-12)
    with pytest.raises(nz.NoiseError):
        nz.settled_period(falls[:3])                       # two settled falls
    with pytest.raises(nz.NoiseError):
        nz.settled_period(np.array([0.004, 0.40, 0.60, 0.85, 1.06]) * 1e-9)    # still moving




class _Where:
    def __init__(self, folder):
        self.dir = folder


@pytest.mark.parametrize("errors, want", [
    (["Timestep too small; time = 1.37e-08"], [1.0, 0.9]),      # once: rerun at 0.9 ps
    ([], [1.0]),                                                 # no error: one run
])
def test_twin_run_steps_down_once_on_a_time_step_too_small(tmp_path, monkeypatch, errors, want):
    tried, errors = [], list(errors)

    def write_deck(corner, name, body, composites=()):
        tried.append(float(body.split(".tran ")[1].split("p")[0]))
        path = tmp_path / f"{name}.sp"
        path.write_text(body)
        path.with_suffix(".log").write_text("log")
        return path

    def run(deck, outputs=()):
        if errors:
            raise nz.simrun.SimError(errors.pop(0))
        return "", 0.0

    monkeypatch.setattr(nz.simrun, "write_deck", write_deck)
    monkeypatch.setattr(nz.simrun, "run", run)
    monkeypatch.setattr(nz.measure, "read_wrdata", lambda path, names: {})
    used = []
    nz.run_twin(_Where(tmp_path), "twin", 3, 0.35, 1e-9, [], "", "1p", used)
    assert tried == close(want) and used == close([want[-1]])


@pytest.mark.parametrize("errors", [["Timestep too small", "Timestep too small"], ["unknown subckt: xk"]])
def test_twin_run_fails_on_a_second_stop_or_another_error(tmp_path, monkeypatch, errors):
    errors = list(errors)

    def write_deck(corner, name, body, composites=()):
        path = tmp_path / f"{name}.sp"
        path.with_suffix(".log").write_text("log")
        return path

    def run(deck, outputs=()):
        raise nz.simrun.SimError(errors.pop(0))

    monkeypatch.setattr(nz.simrun, "write_deck", write_deck)
    monkeypatch.setattr(nz.simrun, "run", run)
    with pytest.raises(nz.simrun.SimError):
        nz.run_twin(_Where(tmp_path), "twin", 3, 0.35, 1e-9, [], "", "1p", [])
