"""Tests of the noise model's own arithmetic, on inputs with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import noise as nz  # noqa: E402

T = nz.T_OUT


def quiet(**changes):
    """Measured quantities with every source silent but for the changes."""
    m = dict(k=0.3, osc_white=0.0, osc_flicker=0.0, s_reg=0.0, f_vreg=[1e3, 1e11], s_vreg=[1e-40, 1e-40],
             g=2.0, c_loop=600e-15, cp_white=0.0, cp_flicker=0.0, t_on=30e-12, comb_var=0.0,
             comb_flicker=0.0, lvl_var=0.0, lvl_flicker=0.0, gate_up=(0.0, 0.0), gate_low=(0.0, 0.0),
             ref_rms=0.0)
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
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flick == pytest.approx(1e-18, rel=1e-6)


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
    assert shifts[times < 1.4e-9] == pytest.approx(0, abs=1e-15)
    assert shifts[times > 1.6e-9] == pytest.approx(2e-12, abs=1e-15)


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
    assert h == pytest.approx(isf_true(phases), rel=1e-9)
    grid = np.linspace(0, 1, 100, endpoint=False)
    assert nz.periodic_interp(phases, h, grid) == pytest.approx(isf_true(grid), abs=0.02 * 2e4)


def test_kicks_of_both_signs_give_the_same_isf():
    phases = np.array([0.1, 0.3, 0.6])
    times, shifts, kick_t = kicked_record(phases, 1e-16)
    h_pos = nz.kick_shifts(times, shifts, kick_t, settle=20e-12) / 1e-16
    times, shifts, kick_t = kicked_record(phases, -1e-16)
    h_neg = nz.kick_shifts(times, shifts, kick_t, settle=20e-12) / -1e-16
    assert h_pos == pytest.approx(h_neg, rel=1e-9)


def test_kick_without_a_settled_edge_after_it_fails():
    times = np.arange(0, 2e-9, 20e-12)
    with pytest.raises(nz.NoiseError):
        nz.kick_shifts(times, np.zeros_like(times), [1e-9, 1.01e-9], settle=45e-12)


def test_phase_of_counts_from_the_last_crossing_before():
    assert nz.phase_of([1.25e-9], [0.5e-9, 1.0e-9, 1.5e-9], 1e-9)[0] == pytest.approx(0.25)
    with pytest.raises(nz.NoiseError):
        nz.phase_of([0.1e-9], [0.5e-9], 1e-9)


def test_warp_puts_the_rising_edge_at_half():
    assert nz.warp([0.0, 0.2, 0.4, 0.7], 0.4) == pytest.approx([0.0, 0.25, 0.5, 0.75])
    assert nz.warp([0.3], 0.6) == pytest.approx([0.25])
    with pytest.raises(nz.NoiseError):
        nz.warp([0.3], 1.2)


def test_window_isf_is_zero_outside_its_samples():
    got = nz.window_interp([-4e-12, 0.0], [1e4, 2e4], np.array([-10e-12, -8e-12, -6e-12, -2e-12, 2e-12, 4e-12, 6e-12]))
    assert got == pytest.approx([0, 0, 5e3, 1.5e4, 1e4, 0, 0])


@pytest.mark.parametrize("order", [1, -1])
def test_nonlinearity_picks_the_worst_half_kick(order):
    samples = {"n1": [(0.301, 1e4), (0.6, 2e4)][::order], "d2": [(0.3, 5e4)]}
    halves = [("n1", 0.3, 1.02e4), ("n1", 0.605, 1.9e4)][::order]
    assert nz.nonlinearity(halves, samples) == pytest.approx(0.05)


def test_nonlinearity_takes_the_half_kicks_own_node_across_the_period_end():
    samples = {"n1": [(0.995, 1e4)], "d2": [(0.99, 3e4)]}
    assert nz.nonlinearity([("n1", 0.003, 1.1e4)], samples) == pytest.approx(0.1)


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
    assert got == pytest.approx(0.5 * 4e8 * 3e-24)


def test_flicker_acts_through_the_isf_mean_only():
    n = 40
    a = np.full(n, 1e-18)
    flat = np.full(n, 2e4)
    odd = np.where(np.arange(n) < n // 2, 2e4, -2e4)
    _, c_flat = nz.line_rates({"x": flat}, {"x": np.zeros(n)}, {"x": {"m": a}})
    _, c_odd = nz.line_rates({"x": odd}, {"x": np.zeros(n)}, {"x": {"m": a}})
    assert c_flat[("x", "m")] == pytest.approx(2e4 * 1e-9)
    assert c_odd[("x", "m")] == pytest.approx(0, abs=1e-12)


def test_edge_jitter_integrates_over_the_edge():
    h = np.full(10, 1e4)
    var, a_x = nz.edge_jitter({"x": h}, {"x": np.full(10, 2e-24)}, {"x": {"m": np.full(10, 1e-18)}}, 1e-12)
    assert var == pytest.approx(1e8 * 2e-24 * 10e-12 / 2)
    assert a_x == pytest.approx((1e4 * 1e-9 * 10e-12) ** 2)


# ---- accumulation, the loop and the band ----------------------------------------------------

def test_white_line_noise_accumulates_over_the_half_cycle():
    # no loop to speak of: edge m carries S*tau_m/2, their mean over a half is 2 S T
    var, _, _ = nz.budget(quiet(k=1e-4, osc_white=1e-15))
    assert var["osc"] == pytest.approx(1e-15 * 2 * T, rel=0.005)
    var2, _, _ = nz.budget(quiet(k=1e-4, osc_white=2e-15))
    assert var2["osc"] == pytest.approx(2 * var["osc"], rel=1e-6)


def test_loop_feeds_each_run_error_into_the_next():
    # c_n+1 = c_n - K e_n / tau_e with e the run's own white error: edges gain
    # mean(tau_m^2) K S / (16 T (2 - K)) = 21.25 K S T / (16 (2 - K)) over 2 S T
    k = 0.3
    var, _, _ = nz.budget(quiet(k=k, osc_white=1e-15))
    want = 1e-15 * T * (2 + 21.25 * k / (16 * (2 - k)))
    assert var["osc"] == pytest.approx(want, rel=0.005)


def test_pump_charge_is_shaped_by_the_loop():
    k, s, t_on, g, c = 0.3, 1e-23, 30e-12, 2.0, 600e-15
    var, hist, edges = nz.budget(quiet(k=k, cp_white=s, t_on=t_on, g=g, c_loop=c))
    sigma_u2 = (g / c) ** 2 * s * t_on / 2
    total = 21.25 * T ** 2 * sigma_u2 / (1 - (1 - k) ** 2)
    assert var["cp"] < total
    assert var["cp"] == pytest.approx(total, rel=0.08)   # the part below 1 MHz is cut


def test_white_edge_noise_integrates_to_its_variance_over_the_band():
    var, _, _ = nz.budget(quiet(comb_var=1e-26))
    assert var["buf"] == pytest.approx(1e-26 * (nz.F_HI - nz.F_LO) / nz.F_HI, rel=1e-9)


def test_flicker_edge_noise_integrates_to_its_log_span():
    var, _, _ = nz.budget(quiet(comb_flicker=1e-30))
    assert var["buf"] == pytest.approx(1e-30 * math.log(nz.F_HI / nz.F_LO), rel=1e-9)


def test_reference_jitter_moves_every_edge_of_its_half():
    var, _, _ = nz.budget(quiet(k=1e-4, ref_rms=1e-12))
    assert math.sqrt(var["ref"]) == pytest.approx(1e-12, rel=0.01)


@pytest.mark.parametrize("up, low", [(4e-26, 1e-26), (1e-26, 4e-26)])
def test_gate_path_jitter_moves_its_own_half(up, low):
    # with no loop to speak of, half the edges carry each restart's jitter
    var, _, _ = nz.budget(quiet(k=1e-4, gate_up=(up, 0.0), gate_low=(low, 0.0)))
    assert var["gate"] == pytest.approx((up + low) / 2, rel=0.01)
    assert var["buf"] == pytest.approx(var["gate"], rel=1e-9)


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
        assert hist[k] == pytest.approx(1.0, rel=1e-9)
    # held for a whole reference cycle instead, it spreads into the cycle's harmonics
    held = np.ones((1, 8), complex)
    hist, below = nz.spread(loop, np.array([10e6]), np.array([1.0]), np.array([1.0]), held, held, edges)
    assert hist.sum() + below == pytest.approx(1.0, rel=1e-9)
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
    var = {"osc": 9e-26, "ldo": 16e-26, "cp": 0.0, "buf": 0.0, "comb": 0.0, "lvlup": 0.0, "gate": 0.0, "ref": 144e-26}
    got = nz.figures(var)
    assert got["rj_ps"] == pytest.approx(0.5)
    assert got["rj_with_ref_ps"] == pytest.approx(1.3)


# ---- the kick plan --------------------------------------------------------------------------

def test_line_kicks_keep_their_gap_and_phase():
    period = 250e-12
    last = {}
    for k, n in enumerate(nz.RING):
        net = nz.ring_net(n, "xhk", "ak")
        last[(net, "fall")] = 1e-9 + k * period / 7
        last[(net, "rise")] = last[(net, "fall")] + 0.45 * period
    plan = nz.plan_line_kicks(last, period, 1.1e-9)
    times = np.array([p[0] for p in plan])
    assert len(plan) == len(nz.LINE_TARGETS)
    assert np.all(np.diff(times) >= nz.GAP - 1e-18)
    drift = 0.0
    for t, net, q, i in plan:
        node, edge, off, unit, factor = nz.LINE_TARGETS[i]
        base = last[(net, edge)] + (off * period if unit == "phase" else off)
        # each kick lands on its phase, moved by the drift the kicks before it are expected to
        # cause, and no kick lets that drift grow past one kick's shift
        miss = ((t - base) / period + 0.5) % 1 - 0.5
        assert abs(miss * period) <= 3.01e-12
        assert abs(q) == pytest.approx(factor * nz.Q_KICK)



def test_no_kicks_without_the_signoff_environment():
    with pytest.raises(Exception):
        nz.main([])


def test_edges_pair_by_time_not_by_count():
    clean = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-10
    kicked = np.array([0.2, 1.01, 2.01, 3.02, 4.02]) * 1e-10     # one extra early edge
    c, k = nz.pair_edges(kicked, clean, 5e-12)
    assert c == pytest.approx(clean)
    assert k - c == pytest.approx([1e-12, 1e-12, 2e-12, 2e-12])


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
    assert float(np.sum(psd["osc"] * (f_hi - f_lo))) == pytest.approx(var["osc"], rel=1e-5)
    assert float(np.sum(psd["gate"] * (f_hi - f_lo))) == pytest.approx(var["gate"], rel=1e-5)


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
