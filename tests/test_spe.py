"""Tests of the static-phase-error bench's search, its figures and the mismatch copies."""
import math
import sys
import zlib
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mismatch  # noqa: E402
import spe  # noqa: E402


# ---- the search ------------------------------------------------------------------------

@pytest.mark.parametrize("null", [0.3, 5.0, 16.2, 19.99, 20.0, 30.7])
def test_sar_finds_the_largest_code_still_early(null):
    # the ref side is early (decide true) below the null: the search ends at floor(null)
    code, trials = spe.sar(lambda c: c < null)
    assert code == min(31, math.ceil(null) - 1 if null == int(null) else int(null))
    assert [t for t, _ in trials][0] == 16
    assert len(trials) == 5


def test_sar_trials_follow_the_decisions():
    code, trials = spe.sar(lambda c: c < 21)      # null between 20 and 21
    assert trials == [(16, True), (24, False), (20, True), (22, False), (21, False)]
    assert code == 20


def test_sar_ends_at_the_ends():
    assert spe.sar(lambda c: True)[0] == 31
    assert spe.sar(lambda c: False)[0] == 0


def test_keeps_bit_compares_32_cycles_with_the_threshold():
    assert spe.keeps_bit(2e-6, 50e-6)          # 64 uV > 50 uV
    assert not spe.keeps_bit(1.5e-6, 50e-6)    # 48 uV < 50 uV: a factor of 2 decides
    assert not spe.keeps_bit(-2e-6, -50e-6)    # -64 uV < -50 uV: sign matters
    with pytest.raises(spe.BenchError):
        spe.keeps_bit(math.nan, 0.0)


def test_cycle_dv_adds_the_idle_current_over_the_rest_of_the_cycle():
    # 60 aC in a 0.4 ns window, 1 nA for the other 3.6 ns: 63.6 aC on 600 fF
    assert spe.cycle_dv(60e-18, 0.4e-9, 1e-9, 600e-15) == pytest.approx(63.6e-18 / 600e-15, rel=1e-9)
    with pytest.raises(spe.BenchError):
        spe.cycle_dv(60e-18, 5e-9, 1e-9, 600e-15)     # a window longer than the cycle


# ---- the skews -------------------------------------------------------------------------

def test_normal_skew_from_cal_adds_the_differences_with_their_signs():
    # cal charge +0.35 mV a cycle at 0.07 mV/ps is -5 ps; normal minus cal +1.5 ps; mux +0.2 ps
    got = spe.normal_skew(0.35e-3, 0.07e9, 1.5e-12, 0.2e-12)
    assert got == pytest.approx(-3.3e-12, abs=1e-18)
    with pytest.raises(spe.BenchError):
        spe.normal_skew(0.35e-3, 0.0, 0.0)


def test_worst_and_sigma_in_both_orders():
    assert spe.worst_abs([1e-12, -3e-12, 2e-12]) == pytest.approx(3e-12)
    assert spe.worst_abs([-3e-12, 2e-12, 1e-12]) == pytest.approx(3e-12)
    assert spe.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    assert spe.sigma([3.0, 1.0]) == pytest.approx(math.sqrt(2))
    for bad in ([], [1.0], [1.0, math.nan]):
        with pytest.raises(spe.BenchError):
            spe.sigma(bad)
    with pytest.raises(spe.BenchError):
        spe.worst_abs([])


def test_echoed_reads_numbers_and_fails_on_missing_or_garbled():
    log = "e_s = -5.53E-12\ndv_v = 3.9e-05\nbusy = 0\nthr_v = \nbad = 1.2.3\n"
    v = spe.echoed(log, ["e_s", "dv_v", "busy"])
    assert v == {"e_s": -5.53e-12, "dv_v": 3.9e-05, "busy": 0.0}
    for name in ("thr_v", "bad", "absent"):
        with pytest.raises(spe.BenchError):
            spe.echoed(log, [name])


def test_pin_lag_moves_a_by_the_measured_skew():
    # a rose 8.4 ps before gi_l with a lag of 30 ps: 38.4 ps puts it on gi_l
    assert spe.pin_lag(-8.4e-12) == pytest.approx(38.4e-12)


def test_wave_toggles_at_its_times():
    pts = spe.wave(1, [2e-10, 1e-10], high="H", edge=1e-11)
    assert [v for _, v in pts] == ["H", "H", "0", "0", "H"]
    assert [t for t, _ in pts] == pytest.approx([0.0, 0.95e-10, 1.05e-10, 1.95e-10, 2.05e-10], abs=1e-18)


def test_trim_lines_set_offset_binary_bits():
    text = spe.trim_lines(20)          # 10100
    assert "Vtb4 tb4 0 {vdd}" in text and "Vtb2 tb2 0 {vdd}" in text
    assert "Vtb3 tb3 0 0" in text and "Vtb1 tb1 0 0" in text and "Vtb0 tb0 0 0" in text
    with pytest.raises(spe.BenchError):
        spe.trim_lines(32)


# ---- mismatch copies ---------------------------------------------------------------------

CELL = """.subckt inv a y vdd vss
N1 y a vdd vdd pmos_lvt nfin=2 l=20n
N2 y a vss vss nmos_lvt nfin=4 l=40n
.ends
.subckt buf a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
C1 m vss {0.15f*wire_k*kc}
.ends
"""


def test_sigma_vth_follows_the_stated_law():
    assert mismatch.sigma_vth(4, 20e-9) == pytest.approx(18e-3 * math.sqrt(60 / 80))     # 15.6 mV
    assert mismatch.sigma_vth(24, 500e-9) == pytest.approx(1.2728e-3, rel=1e-4)
    with pytest.raises(mismatch.MismatchError):
        mismatch.sigma_vth(0, 20e-9)


def test_draws_are_keyed_by_seed_and_path():
    assert mismatch.draw(3, "xpfu.n12") == mismatch.draw(3, "XPFU.N12")
    assert mismatch.draw(3, "xpfu.n12") != mismatch.draw(4, "xpfu.n12")
    assert mismatch.draw(3, "xpfu.n12") != mismatch.draw(3, "xpfu.n13")
    seq = np.random.SeedSequence([3, zlib.crc32(b"xpfu.n12")])
    assert mismatch.draw(3, "xpfu.n12") == np.random.default_rng(seq).standard_normal()


def test_copies_give_each_instance_its_own_devices():
    subs = mismatch.parse_subckts(CELL)
    mm = mismatch.Mismatched(subs, seed=7)
    body = mm.body("Xb in out vdd 0 buf\nXk a b vdd 0 INVx2_ASAP7_75t_L")
    assert "Xb in out vdd 0 buf__Xb" in body
    assert "INVx2_ASAP7_75t_L" in body                    # kit cells stay as they are
    defs = mm.definitions()
    assert ".subckt inv__Xb_X1 " in defs and ".subckt inv__Xb_X2 " in defs
    assert set(mm.sigmas) == {"xb.x1.n1", "xb.x1.n2", "xb.x2.n1", "xb.x2.n2"}
    assert mm.sigmas["xb.x1.n2"] == pytest.approx(18e-3 * math.sqrt(60 / 160))
    assert mm.draws["xb.x2.n1"] == pytest.approx(mm.sigmas["xb.x2.n1"] * mismatch.draw(7, "xb.x2.n1"))
    assert defs.count("delvtrand=") == 4
    # the same device under the same path draws the same in another deck
    again = mismatch.Mismatched(subs, seed=7)
    again.body("Xb p q vdd 0 buf")
    assert again.draws == mm.draws


def test_copies_refuse_garbled_netlists():
    with pytest.raises(mismatch.MismatchError):
        mismatch.parse_subckts(".subckt a x\nN1 x x x x nmos_lvt nfin=1 l=20n\n")      # no .ends
    with pytest.raises(mismatch.MismatchError):
        mismatch.device_with_mismatch("N1 y a vss vss nmos_lvt nfin=2", 1.0)          # no l
    with pytest.raises(mismatch.MismatchError):
        mismatch.device_with_mismatch("N1 y a vss vss nmos_lvt nfin=2 l={lu}", 1.0)   # not a number
    with pytest.raises(mismatch.MismatchError):
        mismatch.device_with_mismatch("N1 y a vss vss nmos_lvt nfin=2 l=20n delvtrand=0.01", 1.0)
    subs = mismatch.parse_subckts(CELL)
    with pytest.raises(mismatch.MismatchError):
        mismatch.Mismatched(subs, seed=1).body("Xq a b vdd 0 nosuchcell")


@pytest.mark.parametrize("pins, guess", [(9e-12, -4e-12), (-7e-12, 3e-12), (0.0, -3.5e-12)])
def test_zero_by_runs_finds_the_zero_whatever_the_pins_add(pins, guess):
    # a's lag gives e = lag + pins; charge = slope * (e - e0); the first guess can be far off
    e0, slope = -3.5e-12, 0.07e9
    calls = []

    def run(lag):
        calls.append(lag)
        e = lag + pins
        return e, slope * (e - e0)
    # the slope guess is 30 % low: the second run lands beyond the zero, and two runs do
    got, s, n = spe.zero_by_runs(run, guess, guess, 0.05e9)
    assert got == pytest.approx(e0, abs=1e-15)
    assert s == pytest.approx(slope, rel=1e-6)
    assert n == len(calls) == 2
    ea, eb = [lag + pins for lag in calls]
    assert min(ea, eb) <= e0 <= max(ea, eb) and abs(eb - ea) >= 4e-12 - 1e-18


def test_zero_by_runs_places_its_second_run_at_the_first_runs_zero():
    calls = []

    def run(lag):
        calls.append(lag)
        return lag, 0.07e9 * (lag + 3.5e-12)
    spe.zero_by_runs(run, 6e-12, 6e-12, 0.07e9)
    assert calls[1] == pytest.approx(-3.5e-12, abs=1e-18)     # 9.5 ps away: at the zero itself


def test_zero_by_runs_keeps_its_runs_apart_when_the_first_lands_on_the_zero():
    calls = []

    def run(lag):
        calls.append(lag)
        return lag, 0.07e9 * (lag + 3.5e-12)
    got, s, n = spe.zero_by_runs(run, -3.4e-12, -3.4e-12, 0.07e9)
    assert n == 2 and abs(calls[1] - calls[0]) == pytest.approx(4e-12, abs=1e-18)
    assert got == pytest.approx(-3.5e-12, abs=1e-16) and s == pytest.approx(0.07e9)


def test_zero_by_runs_gives_up_on_a_flat_or_falling_charge():
    with pytest.raises(spe.BenchError):
        spe.zero_by_runs(lambda lag: (lag, -0.07e9 * lag), 0.0, 0.0, 0.07e9)
    with pytest.raises(spe.BenchError):
        spe.zero_by_runs(lambda lag: (0.0, 1e-4), 0.0, 0.0, 0.07e9)
    with pytest.raises(spe.BenchError):
        spe.zero_by_runs(lambda lag: (lag, 0.07e9 * lag), 0.0, 0.0, 0.0)


# ---- shared operating point, normal-run timing, the one-run zero ---------------------------

OP_LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
xldo.enb                           9.69095e-07
vctrl                                 0.350002
vdd#branch                        -0.000565154


No. of Data Rows : 2528
"""


def test_op_values_reads_the_first_table_and_drops_currents():
    v = spe.op_values(OP_LOG + OP_LOG.replace("0.350002", "0.9"))
    assert v == {"vdd": 0.7, "xldo.enb": 9.69095e-07, "vctrl": 0.350002}


def test_op_values_fails_on_a_missing_or_garbled_table():
    with pytest.raises(spe.BenchError):
        spe.op_values("No. of Data Rows : 2528\n")
    with pytest.raises(spe.BenchError):
        spe.op_values(OP_LOG.replace("0.350002", "0.35x"))
    with pytest.raises(spe.BenchError):
        spe.op_values(OP_LOG.replace("xldo.enb                           9.69095e-07", "xldo.enb"))
    with pytest.raises(spe.BenchError):
        spe.op_values("Initial Transient Solution\n---\n\nNode Voltage\n---- ----\n\n")


def test_nodeset_lines_carry_every_node_once():
    text = spe.nodeset_lines({f"n{k}": k * 0.1 for k in range(10)}, per_line=4)
    lines = text.splitlines()
    assert len(lines) == 3 and all(line.startswith(".nodeset ") for line in lines)
    assert text.count("v(") == 10 and "v(n3)=0.3" in text.split()


def test_normal_toggles_shorten_only_the_early_half_periods():
    t = spe.normal_toggles(2e-9)
    assert len(t) == 16 and t[-1] == pytest.approx(2e-9, abs=1e-18)
    gaps = np.diff(t)
    assert gaps[-4:] == pytest.approx([spe.T_HALF] * 4, abs=1e-18)      # 6th rise to 8th at 4 GHz
    assert gaps[:11] == pytest.approx([spe.T_FAST] * 11, abs=1e-18)
    assert t[-1] - t[0] == pytest.approx(11 * spe.T_FAST + 4 * spe.T_HALF, abs=1e-18)
    # the rises (odd toggles, a starts high) fall one period apart from the 6th on
    assert t[15] - t[13] == pytest.approx(2 * spe.T_HALF, abs=1e-18)
    assert t[13] - t[11] == pytest.approx(2 * spe.T_HALF, abs=1e-18)
    assert spe.normal_toggles(2e-9, n_fast=0) == pytest.approx([2e-9 - (15 - k) * spe.T_HALF for k in range(16)])
    with pytest.raises(spe.BenchError):
        spe.normal_toggles(2e-9, fast=2 * spe.T_HALF)


def test_sources_start_in_the_shared_state():
    assert spe.source(1, 1) == "{vdd}" and spe.source(0, 0) == "0"
    pwl = spe.source(1, 0, at=5e-12, edge=10e-12)
    assert pwl.startswith("pwl(0 {vdd} ") and pwl.endswith(" 0)")
    assert spe.source(0, 1).endswith(" {vdd})")
    text = spe.trim_lines(20, start=16)        # 10100 from 10000: bit 2 moves, the rest stay
    assert "Vtb4 tb4 0 {vdd}\n" in text and "Vtb3 tb3 0 0\n" in text
    assert "Vtb2 tb2 0 pwl(0 0 " in text and text.count("pwl(") == 1
    assert spe.trim_lines(16, start=16) == spe.trim_lines(16)


def _line(e0, slope, pins):
    calls = []

    def run(lag):
        calls.append(lag)
        e = lag + pins
        return e, slope * (e - e0)
    return run, calls


def test_zero_near_reads_one_close_run_with_the_slope():
    run, calls = _line(-3.5e-12, 0.07e9, 2e-12)
    got, n = spe.zero_near(run, -3.0e-12, -5.0e-12, 0.07e9, 1e-12)
    assert n == 1 and len(calls) == 1 and got == pytest.approx(-3.5e-12, abs=1e-16)
    # a slope wrong by 2 reads a close run by half the distance wrong, not more
    run, _ = _line(-3.5e-12, 0.07e9, 2e-12)
    got, n = spe.zero_near(run, -3.0e-12, -5.0e-12, 0.14e9, 1e-12)
    assert n == 1 and got == pytest.approx(-3.25e-12, abs=1e-16)


@pytest.mark.parametrize("guess", [4e-12, -9e-12])
def test_zero_near_runs_again_when_far_and_takes_the_secant(guess):
    # the slope handed in is off by 30 %: the secant of the two runs corrects it
    run, calls = _line(-3.5e-12, 0.07e9, 2e-12)
    got, n = spe.zero_near(run, guess, guess - 2e-12, 0.05e9, 1e-12)
    assert n == 2 and len(calls) == 2
    assert got == pytest.approx(-3.5e-12, abs=1e-16)


def test_zero_near_gives_up_on_a_falling_charge_or_too_many_runs():
    run, _ = _line(-3.5e-12, -0.07e9, 0.0)
    with pytest.raises(spe.BenchError):
        spe.zero_near(run, 5e-12, 5e-12, 0.07e9, 1e-12)
    with pytest.raises(spe.BenchError):
        spe.zero_near(lambda lag: (lag, 1e-3), 0.0, 0.0, 0.07e9, 1e-12)
    with pytest.raises(spe.BenchError):
        spe.zero_near(lambda lag: (lag, 1e-3), 0.0, 0.0, 0.0, 1e-12)


# ---- the span, the trim's reach, the arming margins ------------------------------------------

def test_span_worst_takes_the_largest_magnitude_in_either_order():
    assert spe.span_worst({"vlo": 1e-12, "vmid": -3e-12, "vhi": 2e-12}) == (pytest.approx(3e-12), "vmid")
    assert spe.span_worst({"vhi": -3e-12, "vmid": 2e-12, "vlo": 1e-12}) == (pytest.approx(3e-12), "vhi")
    assert spe.span_worst({"vlo": -4e-12, "vmid": 2e-12, "vhi": 3e-12}) == (pytest.approx(4e-12), "vlo")


def test_span_worst_fails_on_a_missing_or_non_finite_level():
    with pytest.raises(spe.BenchError):
        spe.span_worst({"vlo": 1e-12, "vmid": 2e-12})
    with pytest.raises(spe.BenchError):
        spe.span_worst({"vlo": 1e-12, "vmid": math.nan, "vhi": 2e-12})
    with pytest.raises(spe.BenchError):
        spe.worst_abs([1e-12, math.inf])


def test_least_in_both_orders_and_refuses_non_finite():
    assert spe.least([3e-12, -1e-12, 2e-12]) == pytest.approx(-1e-12)
    assert spe.least([-1e-12, 2e-12, 3e-12]) == pytest.approx(-1e-12)
    for bad in ([], [1.0, math.nan]):
        with pytest.raises(spe.BenchError):
            spe.least(bad)


@pytest.mark.parametrize("code, reach", [(0, 0), (31, 0), (16, 15), (15, 15), (25, 6), (3, 3)])
def test_trim_reach_counts_codes_to_the_nearer_end(code, reach):
    assert spe.trim_reach(code) == reach


def test_trim_reach_refuses_codes_outside_the_bank():
    for bad in (-1, 32, 2.5):
        with pytest.raises(spe.BenchError):
            spe.trim_reach(bad)


def test_crossings_interpolate_and_keep_the_direction():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 1.0, 1.0, 0.0, 1.0]
    assert spe.crossings(t, v, 0.25, rising=True) == pytest.approx([0.25, 3.25])
    assert spe.crossings(t, v, 0.25, rising=False) == pytest.approx([2.75])


def _arm_record(rises, arm_at, clr_fall=100e-12, clr_rise_again=None, dt=1e-12, t_end=2.4e-9):
    """A record on a 1 ps grid: clr high from 0 to clr_fall, the clock a 20 ps pulse at each
    rise, arm rising at arm_at; levels 0 / 0.7 V with 2 ps edges."""
    t = np.arange(0.0, t_end, dt)

    def edge(t0, up):
        x = np.clip((t - t0) / 2e-12 + 0.5, 0.0, 1.0)
        return x if up else 1.0 - x
    clr = 0.7 * edge(clr_fall, False)
    if clr_rise_again is not None:
        clr = clr + 0.7 * (edge(clr_rise_again, True) - edge(clr_rise_again + 30e-12, True))
    ck = sum(0.7 * (edge(r, True) - edge(r + 20e-12, True)) for r in rises)
    arm = 0.7 * edge(arm_at, True)
    return t, clr, ck, arm


def test_arming_margins_count_from_the_clear_not_from_an_earlier_edge():
    # a spurious clock edge at 60 ps, before the clear falls at 100 ps, must not count
    rises = [60e-12] + [300e-12 + k * 250e-12 for k in range(8)]
    arm_at = rises[7] + 40e-12                 # 40 ps after the 7th rise, 210 ps before the 8th
    t, clr, ck, arm = _arm_record(rises, arm_at)
    hold, setup = spe.arming_margins(t, clr, ck, arm, 0.35)
    assert hold == pytest.approx(40e-12, abs=0.1e-12)
    assert setup == pytest.approx(210e-12, abs=0.1e-12)


def test_arming_margins_read_a_late_arm_as_a_negative_setup():
    rises = [300e-12 + k * 250e-12 for k in range(8)]
    t, clr, ck, arm = _arm_record(rises, rises[7] + 15e-12)      # arm after the 8th rise
    hold, setup = spe.arming_margins(t, clr, ck, arm, 0.35)
    assert hold == pytest.approx(265e-12, abs=0.1e-12) and setup == pytest.approx(-15e-12, abs=0.1e-12)
    t, clr, ck, arm = _arm_record(rises, rises[6] - 10e-12)      # arm before the 7th rise
    hold, setup = spe.arming_margins(t, clr, ck, arm, 0.35)
    assert hold == pytest.approx(-10e-12, abs=0.1e-12) and setup == pytest.approx(260e-12, abs=0.1e-12)


def test_arming_margins_fail_without_a_clear_or_eight_rises():
    rises = [300e-12 + k * 250e-12 for k in range(8)]
    t, clr, ck, arm = _arm_record(rises, rises[6] + 40e-12)
    with pytest.raises(spe.BenchError):
        spe.arming_margins(t, np.zeros_like(t), ck, arm, 0.35)              # no clear fall
    with pytest.raises(spe.BenchError):
        spe.arming_margins(t, np.full_like(t, 0.7), ck, arm, 0.35)          # clear held
    t7, clr7, ck7, arm7 = _arm_record(rises[:7], rises[6] + 40e-12)
    with pytest.raises(spe.BenchError):
        spe.arming_margins(t7, clr7, ck7, arm7, 0.35)                     # seven rises
    t, clr, ck, arm = _arm_record(rises, rises[6] + 40e-12, clr_rise_again=1e-9)
    with pytest.raises(spe.BenchError):
        spe.arming_margins(t, clr, ck, arm, 0.35)                         # cleared mid-count
    with pytest.raises(spe.BenchError):
        spe.arming_margins(t, clr, ck, np.zeros_like(t), 0.35)            # never armed
    bad = ck.copy()
    bad[500] = math.nan
    with pytest.raises(spe.BenchError):
        spe.arming_margins(t, clr, bad, arm, 0.35)
    with pytest.raises(spe.BenchError):
        spe.arming_margins(t[:-1], clr, ck, arm, 0.35)


def test_read_vectors_reads_wrdata_and_fails_on_missing_or_garbled(tmp_path):
    text = (" time v(clr_u) v(xpfu.ckf) \n 0.000000e+00  7.0e-01  0.0e+00 \n"
            " 1.000000e-12  6.9e-01  1.0e-03 \n 2.000000e-12  1.0e-02  2.0e-03 \n")
    path = tmp_path / "arm.txt"
    path.write_text(text)
    rec = spe.read_vectors(path, ["v(clr_u)", "v(xpfu.ckf)"])
    assert rec["time"] == pytest.approx([0.0, 1e-12, 2e-12])
    assert rec["v(xpfu.ckf)"] == pytest.approx([0.0, 1e-3, 2e-3])
    assert rec["v(clr_u)"][2] == pytest.approx(0.01)
    with pytest.raises(spe.BenchError):
        spe.read_vectors(path, ["v(xpfu.armd)"])
    with pytest.raises(spe.BenchError):
        spe.read_vectors(tmp_path / "none.txt", ["v(clr_u)"])
    path.write_text(text.replace("6.9e-01", "6.9e-0x"))
    with pytest.raises(spe.BenchError):
        spe.read_vectors(path, ["v(clr_u)"])
    path.write_text(text.replace(" 2.0e-03 ", ""))
    with pytest.raises(spe.BenchError):
        spe.read_vectors(path, ["v(clr_u)"])


def test_preset_pins_select_each_level_and_refuse_others():
    assert spe.preset_pins("vmid") == {"prelo": "0", "prehi": "0", "vline": "vmid"}
    assert spe.preset_pins("vlo") == {"prelo": "vdd", "prehi": "0", "vline": "vlo"}
    assert spe.preset_pins("vhi") == {"prelo": "0", "prehi": "vdd", "vline": "vhi"}
    with pytest.raises(spe.BenchError):
        spe.preset_pins("vmax")


@pytest.mark.parametrize("level", ["vlo", "vmid", "vhi"])
def test_the_selector_pins_are_nets_of_the_deck(level):
    # a parameter in braces on a subcircuit's pin is a floating node of that name, not vdd
    deck = spe.PATH.format(ref="0", d2="0", pre="0", cal="0", bias=spe.BIAS_L, trim="",
                           wires="", **spe.preset_pins(level))
    line = next(l for l in deck.splitlines() if l.startswith("Xvps"))
    pins = line.split()[4:6]
    assert pins == {"vlo": ["vdd", "0"], "vmid": ["0", "0"], "vhi": ["0", "vdd"]}[level]
    assert not any("{" in p for p in line.split())


class _FakeBench:
    """The path as straight lines: cal charge a cycle -S (cal_off + (c - 16) lsb); a normal run
    at a level reads e = lag + pins[level] and charge S (e - off[level] - (c - 16) lsb)."""
    S, LSB, CAL = 0.13e9, 1.2e-12, -9.6e-12

    def __init__(self, off, pins):
        self.off, self.pins = off, pins
        self.margins, self.pin_offset, self.last_offset = [], {}, 0.0
        self.c_loop, self.runs, self.wall, self.levels = 450e-15, 0, 0.0, []

    def readout(self, prior=0, steps=7, span=12e-3, center=0.0):
        return 0.0, 0.0, 0.0

    def search(self, threshold, a_lag, threshold1=None):
        dv = lambda c: -self.S * (self.CAL + (c - 16) * self.LSB)    # noqa: E731
        code, trials = spe.sar(lambda c: spe.keeps_bit(dv(c), threshold))
        return code, [(t, dv(t)) for t, _ in trials], dv(code), [-8e-12] * 5

    def normal(self, code, a_lag, name, level="vmid"):
        e = a_lag + self.pins[level]
        self.levels.append(level)
        self.margins.append((40e-12 - len(self.margins) * 1e-12, 210e-12))
        self.pin_offset[level] = self.last_offset = e - a_lag
        return e, self.S * (e - self.off[level] - (code - 16) * self.LSB)


def _figures(text):
    return {m[0]: float(m[1]) for m in (line.split(" = ") for line in text.splitlines() if " = " in line)}


@pytest.mark.parametrize("off, worst", [({"vlo": -10.6e-12, "vmid": -9.9e-12, "vhi": -7.5e-12}, "vlo"),
                                        ({"vlo": -9.0e-12, "vmid": -9.9e-12, "vhi": -12.5e-12}, "vhi")])
def test_run_spe_reads_every_level_at_the_code_found(monkeypatch, capsys, off, worst):
    # pins at vmid as pin_lag puts them (a's lag 38 ps lands on gi_l); the others 10 ps apart
    fake = _FakeBench(off, {"vlo": -28e-12, "vmid": -38e-12, "vhi": -48e-12})
    monkeypatch.setattr(spe, "Bench", lambda corner, tstep=None: fake)
    spe.run_spe(None)
    got = _figures(capsys.readouterr().out)
    code = int(got["trim_code"])
    assert code == 23                           # cal null at 16 + 9.6 / 1.2 = 24, still early below it
    zero = {lv: off[lv] + (code - 16) * fake.LSB for lv in spe.LEVELS}
    for lv in spe.LEVELS:
        assert got[f"spe_{lv}_ps"] == pytest.approx(zero[lv] * 1e12, abs=2e-4)
        assert got[f"offset_{lv}_ps"] == pytest.approx(off[lv] * 1e12, abs=2e-4)
    assert got["spe_ps"] == pytest.approx(abs(zero[worst]) * 1e12, abs=2e-4)
    assert got["spe_signed_ps"] == pytest.approx(zero[worst] * 1e12, abs=2e-4)
    assert got["offset_ps"] == pytest.approx(off["vmid"] * 1e12, abs=2e-4)
    assert got["offset_worst_ps"] == pytest.approx(min(off.values()) * 1e12, abs=2e-4)
    assert got["trim_reach_codes"] == 8
    assert set(fake.levels) == set(spe.LEVELS) and got["normal_runs"] == len(fake.levels) <= 9
    # the least margin over the runs, not the last run's
    assert got["arm_hold_margin_ps"] == pytest.approx(40 - (len(fake.levels) - 1), abs=0.01)
    assert got["arm_setup_margin_ps"] == pytest.approx(210, abs=0.01)


@pytest.mark.parametrize("null", [0.4, 1.0, 5.5, 13.2, 16.0, 16.7, 24.9, 30.5, 31.6])
@pytest.mark.parametrize("miss", [-3, -1, 0, 1, 4])
def test_boundary_search_ends_where_the_logics_search_ends(null, miss):
    decide = lambda c: c < null     # noqa: E731
    want, _ = spe.sar(decide)
    code, trials = spe.boundary_search(decide, 16, want + miss)
    assert code == want
    assert trials[0][0] == 16
    if miss == 0:
        assert len(trials) <= 3


def test_boundary_search_stops_after_its_trials_when_the_guess_is_far():
    # null at 25.5, guess 12: one code a trial from 13 up would take 13 trials
    with pytest.raises(spe.BenchError):
        spe.boundary_search(lambda c: c < 25.5, 16, 12, max_trials=6)
    assert spe.boundary_search(lambda c: c < 25.5, 16, 12, max_trials=12)[0] == 25


def test_scref_deck_starts_from_a_state_only_when_given():
    import freerun
    cold = freerun.scref_deck(250e6, 400e-9)
    assert ".ic" not in cold and ".tran 1p 4.00000e-07 0 5p" in cold
    assert "from=3.96000e-07 to=4.00000e-07" in cold
    warm = freerun.scref_deck(250e6, 120e-9, {"xsc.x": 0.342, "xsc.mb": 0.241, "ib": 9.5e-6})
    assert ".tran 1p 1.20000e-07 0 5p" in warm and "from=1.16000e-07 to=1.20000e-07" in warm
    assert "v(xsc.x)=0.342" in warm and "v(xsc.mb)=0.241" in warm and "ib" not in warm.split(".ic")[1]


@pytest.mark.parametrize("null, step_err", [(14.6, 1.0), (14.6, 1.3), (9.2, 0.8), (16.4, 1.0)])
def test_bench_boundary_predicts_from_code_16_and_ends_where_the_search_does(null, step_err):
    b = spe.Bench.__new__(spe.Bench)
    step = 110e-6
    runs = []

    def trial(code, a_lag, name):
        runs.append(code)
        return step * (null - code), -8e-12
    b.cal_trial = trial
    code, dv, dv_code, es = b.boundary(-0.3e-3, 30e-12, step * step_err)
    want, _ = spe.sar(lambda c: spe.keeps_bit(step * (null - c), -0.3e-3))
    assert code == want and dv_code == pytest.approx(step * (null - code))
    assert runs[0] == 16 and len(runs) == len(set(runs)) and len(es) == len(runs)
    assert dv[16] == pytest.approx(step * (null - 16))
    if step_err == 1.0:
        assert len(runs) <= 3


def test_turn_code_reads_the_secant_or_one_side_and_the_step():
    dv = {16: -200e-6, 8: 700e-6}
    # secant: 700 uV at 8, -200 uV at 16: 0 V at 8 + 700/900*8 = 14.2, so 14 is the last above
    assert spe.turn_code(dv, 8, 16, 0.0, 110e-6) == 14
    assert spe.turn_code(dv, 8, 16, 300e-6, 110e-6) == 11          # 300 uV at 11.6
    assert spe.turn_code({16: -200e-6}, -1, 16, 0.0, 100e-6) == 13   # 16 - 2 = 14: 13 last above
    assert spe.turn_code({16: 250e-6}, 16, 32, 0.0, 100e-6) == 18    # 0 V at 18.5
    with pytest.raises(spe.BenchError):
        spe.turn_code({}, -1, 32, 0.0, 100e-6)


@pytest.mark.parametrize("null", [1.3, 5.5, 9.7, 14.6, 16.4, 22.2, 29.8])
def test_bench_boundary_finds_far_codes_in_few_runs_on_a_bending_charge(null):
    # the charge saturates away from the null: the nominal step misjudges far codes by 2x or more
    b = spe.Bench.__new__(spe.Bench)
    runs = []

    def charge(c):
        return 600e-6 * math.tanh((null - c) / 5.0)

    def trial(code, a_lag, name):
        runs.append(code)
        return charge(code), -8e-12
    b.cal_trial = trial
    code, dv, dv_code, es = b.boundary(0.0, 30e-12, 120e-6)
    want, _ = spe.sar(lambda c: spe.keeps_bit(charge(c), 0.0))
    assert code == want and len(runs) == len(set(runs)) <= 6


def test_code_offset_adds_the_banks_steps_with_their_sign():
    # zero at -2.1 ps at code 1: fifteen 1.08 ps steps below 16 moved it down from +14.1 ps
    assert spe.code_offset(-2.1e-12, 1, 1.08e-12) == pytest.approx(14.1e-12, abs=1e-18)
    assert spe.code_offset(0.9e-12, 22, 1.08e-12) == pytest.approx(-5.58e-12, abs=1e-18)
    with pytest.raises(spe.BenchError):
        spe.code_offset(0.0, 16, 0.0)
