"""Tests of the model bench's measurement code (block runs, parameters, area), on synthetic
inputs with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import area  # noqa: E402
import blockruns  # noqa: E402
import modelparams  # noqa: E402
import modelsim  # noqa: E402

PS = 1e-12


# ---- block-run helpers --------------------------------------------------------------------

def test_settle_time_is_the_last_exit_from_the_band():
    t = np.linspace(0, 100e-9, 1001)
    v = 0.55 * (1 - np.exp(-t / 10e-9))
    got = blockruns.settle_time(t, v, 0.55, 0.01, 0.0)
    assert got == pytest.approx(10e-9 * math.log(100), abs=0.2e-9)   # 46 ns, not 23 or 92
    assert blockruns.settle_time(t, v, 0.55, 0.01, 5e-9) == pytest.approx(got - 5e-9)


def test_settle_time_fails_when_the_record_ends_outside():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        blockruns.settle_time(t, 0.55 * t / 10e-9 * 0.9, 0.55, 0.01, 0.0)


def test_slope_reads_a_ramp_with_its_sign_and_needs_samples():
    t = np.linspace(0, 1e-9, 101)
    assert blockruns.slope(t, 0.3 + 46e-6 / 600e-15 * t, 0.2e-9, 0.8e-9) == pytest.approx(46e-6 / 600e-15)
    assert blockruns.slope(t, 0.3 - 2e7 * t, 0.2e-9, 0.8e-9) == pytest.approx(-2e7)
    with pytest.raises(ValueError):
        blockruns.slope(t, t, 0.5e-9, 0.52e-9)


def run_edges(t_half=125 * PS, dl=-1 * PS, t_rg=12 * PS, t_gi=9 * PS, t_oc=27 * PS):
    ref = 0.35e-9
    g = ref + t_rg
    gi = g + t_gi
    tog = [gi + t_half + dl + k * t_half for k in range(16)]
    falls, rises = np.array(tog[0::2]), np.array(tog[1::2])
    return [np.array([0.05e-9, g]), np.array([gi]), falls, rises, falls + t_oc, ref]


def test_run_figures_known_run():
    f = blockruns.run_figures(*run_edges())
    assert f["t_run"] == pytest.approx(250 * PS)
    assert f["dl"] == pytest.approx(-1 * PS, abs=1e-15)
    assert f["t_rg"] == pytest.approx(12 * PS)
    assert f["t_gi"] == pytest.approx(9 * PS)
    assert f["t_oc"] == pytest.approx(27 * PS)


def test_run_figures_swapped_edges_do_not_pass_for_the_right_ones():
    g, gi, falls, rises, ck, ref = run_edges(dl=2 * PS)
    right = blockruns.run_figures(g, gi, falls, rises, ck, ref)
    assert right["dl"] == pytest.approx(2 * PS, abs=1e-15)
    ck_late = np.append(ck, ck[-1] + 250 * PS)
    swapped = blockruns.run_figures(g, gi, rises, np.append(falls[1:], falls[-1] + 250 * PS), ck_late, ref)
    assert abs(swapped["dl"] - right["dl"]) > 100 * PS


def test_run_figures_fails_on_a_short_run():
    g, gi, falls, rises, ck, ref = run_edges()
    with pytest.raises(ValueError):
        blockruns.run_figures(g, gi, falls[:7], rises[:7], ck, ref)
    with pytest.raises(ValueError):
        blockruns.run_figures(g, np.array([]), falls, rises, ck, ref)


@pytest.mark.parametrize("order", [1, -1])
def test_line_fit_slope_and_crossing_either_order(order):
    x = np.array([-25, -10, 10, 25])[::order] * PS
    k, x0 = blockruns.line_fit(x, 47e-6 * (x + 4.4 * PS))
    assert k == pytest.approx(47e-6)
    assert x0 == pytest.approx(-4.4 * PS)
    with pytest.raises(ValueError):
        blockruns.line_fit([1, 1], [1, 2])


def test_threshold_is_the_midpoint_in_any_order():
    e = [25, -3, 10, 3, 15, 20]
    late = [1, 0, 0, 0, 0, 1]
    assert blockruns.threshold(e, late) == pytest.approx(17.5)
    assert -blockruns.threshold([-x for x in [-25, -10, -5, -3, 3]], [1, 1, 1, 0, 0]) == pytest.approx(-4)


def test_threshold_fails_on_a_flag_that_never_changes_or_flickers():
    with pytest.raises(ValueError):
        blockruns.threshold([1, 2, 3], [0, 0, 0])
    with pytest.raises(ValueError):
        blockruns.threshold([1, 2, 3], [1, 1, 1])
    with pytest.raises(ValueError):
        blockruns.threshold([1, 2, 3, 4], [0, 1, 0, 1])


def synthetic_slots(kq=47e-6, e0=-4.4 * PS, w=(1.0, 1.4, 3.1, 6.5, 15.1), ecal=4.9 * PS, t_rst=26 * PS,
                    late=17 * PS, early=-5 * PS):
    """Slots as the detector deck gives them, from a detector whose charge is kq (e - e0 - s)
    and whose widths differ by e - e0 - s (the same zero), s(code) = sum of bit weights - w4."""
    def s(code):
        return sum(((code >> i) & 1) * w[i] for i in range(5)) * PS - w[4] * PS

    out = []
    for inst, comps in blockruns.detector_plan():
        for e, code, cal in comps:
            x = ecal - s(code) if cal else e - e0 - s(code)
            out.append({"e": e, "code": code, "cal": cal, "q": kq * x, "w_up": t_rst + max(x, 0),
                        "w_dn": t_rst + max(-x, 0), "late": int(e > late), "early": int(e < early),
                        "inst": inst})
    return out


def test_detector_params_recover_a_known_detector():
    p = blockruns.detector_params(synthetic_slots(), 46e-6, 46e-6)
    assert p["PFD_G"] == pytest.approx(1.0)
    assert p["kq"] == pytest.approx(46e-6)
    assert p["PFD_E0"] == pytest.approx(-4.4 * PS)
    assert p["PFD_TRST"] == pytest.approx(26 * PS)
    assert [p[f"PFD_W{i}"] / PS for i in range(5)] == pytest.approx([1.0, 1.4, 3.1, 6.5, 15.1])
    assert p["PFD_ECAL"] == pytest.approx(4.9 * PS)
    assert p["PFD_WL"] + p["PFD_E0"] == pytest.approx(17.5 * PS)        # between +15 and +20
    assert p["late_found"] and p["early_found"]
    assert p["PFD_E0"] - p["PFD_WE"] == pytest.approx(-4.5 * PS)        # between -6 and -3
    assert p["PFD_DZ"] == pytest.approx(0.0, abs=1e-15)


def test_detector_params_take_the_sweep_end_for_a_flag_that_never_sets():
    slots = synthetic_slots(late=60 * PS)
    p = blockruns.detector_params(slots, 46e-6, 46e-6)
    assert not p["late_found"] and p["early_found"]
    assert p["PFD_WL"] + p["PFD_E0"] == pytest.approx(40 * PS)


def test_detector_params_put_the_zero_charge_point_below_the_widths_zero_with_more_up_current():
    p = blockruns.detector_params(synthetic_slots(), 48e-6, 44e-6)
    assert p["PFD_E0"] == pytest.approx(-4.4 * PS)
    # 4 uA more up over the 26 ps both are on: the charge is zero 4/48 * 26 ps earlier
    assert p["e0"] == pytest.approx(-4.4 * PS - 4 / 48 * 26 * PS)
    p = blockruns.detector_params(synthetic_slots(), 44e-6, 48e-6)
    assert p["e0"] == pytest.approx(-4.4 * PS + 4 / 44 * 26 * PS)


def test_detector_params_ignore_a_drifting_charge():
    slots = synthetic_slots()
    for k, s in enumerate(slots):
        s["q"] += k * 0.06e-15
    p = blockruns.detector_params(slots, 46e-6, 46e-6)
    assert p["PFD_E0"] == pytest.approx(-4.4 * PS)
    assert p["PFD_ECAL"] == pytest.approx(4.9 * PS)


def test_detector_params_fail_without_a_trim_slot():
    slots = [s for s in synthetic_slots() if s["code"] != 24]
    with pytest.raises(ValueError):
        blockruns.detector_params(slots, 46e-6, 46e-6)


def test_bands_for_keeps_the_nearest_on_a_log_scale():
    t = [1 / (2.6e9 * 1.15 ** b) for b in range(8)]
    assert blockruns.bands_for([250e6], t) == [min(range(8), key=lambda b: abs(math.log(t[b] * 4e9)))]
    assert blockruns.bands_for([225e6, 275e6], t) == [2, 4]   # 3.44 GHz is nearer 3.6 than 3.95


# ---- parameters ---------------------------------------------------------------------------

def test_law_fit_recovers_the_law_and_its_sign():
    pts = [(v, 250 * PS * math.exp(-2.0 * (v - 0.35))) for v in (0.31, 0.34, 0.40)]
    t0, g, h, xl, xh = modelparams.law_fit(pts, 0.35)
    assert (xl, xh) == (pytest.approx(-0.04), pytest.approx(0.05))
    assert t0 == pytest.approx(250 * PS)
    assert g == pytest.approx(2.0)
    assert h == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        modelparams.law_fit(pts[:1], 0.35)
    with pytest.raises(ValueError):
        modelparams.law_fit([(0.35, 250 * PS), (0.35, 251 * PS)], 0.35)


@pytest.mark.parametrize("h", [4.0, -3.0])
def test_law_fit_recovers_the_curvature_and_the_local_gain(h):
    law = lambda v: 250 * PS * math.exp(-2.0 * (v - 0.35) - h * (v - 0.35) ** 2)
    pts = [(v, law(v)) for v in (0.27, 0.30, 0.37, 0.40)]
    t0, g, hf, xl, xh = modelparams.law_fit(pts, 0.35)
    assert (t0, g, hf) == (pytest.approx(250 * PS), pytest.approx(2.0), pytest.approx(h))
    p = {"VC0": 0.35, "TR_B2": t0, "GR_B2": g, "HR_B2": hf, "XL_B2": xl, "XH_B2": xh}
    # the local gain at 0.40 V: 2.4 with h = 4, 1.7 with h = -3, where one exponential fitted
    # over the same points would give a single slope
    assert modelparams.law_g(p, 2, 0.40) == pytest.approx(2.0 + 2 * h * 0.05)
    for v in (0.28, 0.35, 0.39):
        assert modelsim.vctrl_for(p, 2, law(v)) == pytest.approx(v, abs=1e-9)
    # beyond the points (0.27-0.40 V) the law goes on along its tangent at the end
    g_lo = 2.0 + 2 * h * (0.27 - 0.35)
    assert modelparams.law_g(p, 2, 0.20) == pytest.approx(g_lo)
    assert math.exp(modelparams.law_lnt(p, 2, 0.20)) * t0 == pytest.approx(law(0.27) * math.exp(g_lo * 0.07))
    assert modelsim.vctrl_for(p, 2, law(0.27) * math.exp(g_lo * 0.07)) == pytest.approx(0.20, abs=1e-9)
    # two points give no curvature
    assert modelparams.law_fit(pts[:2], 0.35)[2] == 0.0


def test_fit_bands_fills_unfitted_bands():
    t_free = [400 * PS / 1.15 ** b for b in range(8)]
    fits = {3: (t_free[3] * 1.01, 2.2, 3.0, -0.05, 0.04), 4: (t_free[4] * 1.03, 2.0, 0.0, -0.03, 0.03)}
    out = modelparams.fit_bands(fits, t_free, {0: 1.6, 7: 2.6})
    assert out["TR_B4"] == fits[4][0]
    assert out["TR_B6"] == pytest.approx(t_free[6] * 1.02)       # the mean ratio
    assert out["GR_B1"] == pytest.approx(1.6 + (2.2 - 1.6) / 3)  # between band 0 and band 3
    assert out["GR_B5"] == pytest.approx(2.0 + (2.6 - 2.0) / 3)
    assert out["GF_B7"] == 2.6 and out["TF_B2"] == t_free[2]
    assert out["HR_B3"] == 3.0 and out["HR_B4"] == 0.0 and out["HR_B6"] == 0.0
    assert (out["XL_B3"], out["XH_B3"], out["XL_B6"], out["XH_B6"]) == (-0.05, 0.04, 0.0, 0.0)
    # an end band's free-running law keeps the free-running halves' own g out to the span's end,
    # even where its restarted law was fitted (its local g at the lock points differs)
    out = modelparams.fit_bands({0: (t_free[0] * 0.99, 2.2, 3.0, -0.1, 0.03)}, t_free, {0: 1.6, 7: 2.6})
    assert out["GF_B0"] == 1.6 and out["GR_B0"] == 2.2


def full_params():
    p = {name: 1.0 for name in modelparams.NAMES}
    p["PFD_E0"] = -4.4e-12
    return p


def test_svh_round_trip(tmp_path):
    path = tmp_path / "model_params.svh"
    path.write_text(modelparams.svh_text(full_params(), ["generated for a test"]))
    text = path.read_text()
    assert text.startswith("// generated for a test\nlocalparam real VDD0 = ")
    assert modelparams.read_svh(path)["PFD_E0"] == pytest.approx(-4.4e-12)


def test_svh_refuses_a_missing_or_not_finite_value():
    p = full_params()
    del p["CMP_OFF"]
    with pytest.raises(KeyError):
        modelparams.svh_text(p, [])
    p = full_params()
    p["CMP_OFF"] = float("nan")
    with pytest.raises(ValueError):
        modelparams.svh_text(p, [])


def test_read_svh_fails_on_a_garbled_line_or_a_missing_name(tmp_path):
    path = tmp_path / "p.svh"
    text = modelparams.svh_text(full_params(), [])
    path.write_text(text.replace("localparam real VC0", "localparam rael VC0"))
    with pytest.raises(ValueError):
        modelparams.read_svh(path)
    path.write_text("\n".join(line for line in text.splitlines() if "PFD_WE" not in line))
    with pytest.raises(ValueError):
        modelparams.read_svh(path)
    with pytest.raises(OSError):
        modelparams.read_svh(tmp_path / "none.svh")


# ---- model-run helpers --------------------------------------------------------------------

def test_edge_deviation_pp_and_its_failures():
    b = np.arange(100) * 250 * PS
    a = b + 0.3 * PS * np.sin(np.arange(100) / 5)
    assert modelsim.edge_deviation_pp(a, b, 60 * PS) == pytest.approx(0.6 * PS, rel=0.01)
    with pytest.raises(ValueError):
        modelsim.edge_deviation_pp(a[1:], b, 60 * PS)       # an edge lost
    with pytest.raises(ValueError):
        modelsim.edge_deviation_pp(np.append(a[1:], a[-1] + 250 * PS), b, 60 * PS)   # shifted by one


def test_ripple_deviation_gives_its_floor_when_the_ripple_moves_an_edge_past_it():
    b = np.arange(100) * 250 * PS
    a = b + 0.3 * PS * np.sin(np.arange(100) / 5)
    assert modelsim.ripple_deviation(a, b, 60 * PS) == pytest.approx(0.6 * PS, rel=0.01)
    far = b + 80 * PS * np.sin(np.arange(100) / 5)
    assert modelsim.ripple_deviation(far, b, 60 * PS) == pytest.approx(60 * PS)
    assert modelsim.ripple_deviation(np.append(a[1:], a[-1] + 250 * PS), b, 60 * PS) == pytest.approx(60 * PS)
    assert modelsim.ripple_deviation(a[1:], b, 60 * PS) == pytest.approx(60 * PS)     # an edge lost
    assert modelsim.ripple_deviation(np.append(a, a[-1] + 250 * PS), b, 60 * PS) == pytest.approx(60 * PS)
    with pytest.raises(ValueError):
        modelsim.ripple_deviation(a[:1], b, 60 * PS)
    with pytest.raises(ValueError):
        modelsim.ripple_deviation(a, [], 60 * PS)


def test_parse_reads_the_testbench_and_refuses_garbage():
    out = modelsim.parse("E u 1000.0 -4.4\nE l 3000.0 -4.5\nC 1100.5\nMODEL ASSERT x: y at 1 ns\nF 1\n")
    assert out["e_u"][1][0] == pytest.approx(-4.4 * PS)
    assert out["e_l"][0][0] == pytest.approx(3e-9)
    assert out["ck"][0] == pytest.approx(1.1005e-9)
    assert out["failures"] == 1 and len(out["asserts"]) == 1
    with pytest.raises(modelsim.ModelError):
        modelsim.parse("E u 1000.0 -4.4\n")               # no failure count: the run ended early
    with pytest.raises(modelsim.ModelError):
        modelsim.parse("E u 1000.0 x\nF 0\n")


def lock_params():
    p = {f"PFD_W{i}": w * PS for i, w in enumerate((1, 2, 4, 8, 16))}
    p.update(PFD_E0=-4 * PS, PFD_TRST=26 * PS, PFD_G=1.0, CP_IUP_MID=46e-6, CP_IDN_MID=46e-6,
             HALF_DL=-1 * PS, VC0=0.35, TR_B4=250 * PS, GR_B4=2.0)
    return p


def test_trim_shift_is_zero_at_16_and_signed():
    p = lock_params()
    assert modelsim.trim_shift(p, 16) == 0
    assert modelsim.trim_shift(p, 0) == pytest.approx(-16 * PS)
    assert modelsim.trim_shift(p, 21) == pytest.approx(5 * PS)


def test_lock_point_fills_each_half_and_puts_the_slow_half_higher():
    p = lock_params()
    vu, vl = modelsim.lock_point(p, 4, 250e6, 0.51)
    tu = 250 * PS * math.exp(-2.0 * (vu - 0.35))
    assert 8 * tu + p["HALF_DL"] == pytest.approx(0.51 * 4e-9 + modelsim.e_lock(p, 16))
    assert vl > vu            # the lower half fills 49 %: it runs faster


# ---- area ---------------------------------------------------------------------------------

NET = """.param ck_load=1f
.subckt leaf a b vdd vss
N1 b a vdd vdd pmos_lvt nfin=3 l=20n
N2 b a vss vss nmos_lvt nfin=2 l=40n
C1 b vss {10p*kc}
C2 b vss {0.15f*wire_k*kc}
.ends
.subckt INVx1_ASAP7_75t_L VSS VDD A Y
NM0 VSS A Y VSS nmos_lvt l=2e-08 nfin=2
C9 Y VSS 1e-15
.ends
.subckt top a y vdd vss
X1 a m vdd vss leaf
X2 vss vdd m y INVx1_ASAP7_75t_L
Cl y vss {ck_load*kc}
.ends
"""


def test_area_counts_devices_and_capacitors_but_not_wires_or_kit_parasitics(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(NET)
    est = area.estimate([path], top="top")
    assert est["devices"] == 3 and est["fins"] == 7
    assert est["cap_f"] == pytest.approx(10e-12 + 1e-15)
    dev = 2 * 0.027 * (3 * 0.054 + 2 * 0.074 + 2 * 0.054)
    assert est["device_um2"] == pytest.approx(dev)
    assert est["cap_um2"] == pytest.approx((10e-12 + 1e-15) / 10e-15)


def test_devices_by_cell_counts_instances_through_the_hierarchy(tmp_path):
    text = NET + """.subckt pair a y vdd vss
X1 a m vdd vss leaf
X2 m y vdd vss leaf
N9 y a vss vss nmos_lvt nfin=1 l=20n
.ends
.subckt top2 a y vdd vss
X1 a m vdd vss pair
X2 m y vdd vss leaf
.ends
"""
    subs, params = area.read_subckts([text])
    got = area.devices_by_cell(subs, "top2")
    assert got == {"pair": (1, 1), "leaf": (3, 2)}
    devices, _ = area.tally(subs, params, "top2")
    assert sum(n * k for n, k in got.values()) == len(devices) == 7
    with pytest.raises(KeyError):
        area.devices_by_cell(subs, "nosuch")


def test_area_fails_on_a_missing_cell(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(NET.replace(".subckt leaf", ".subckt leaf2"))
    with pytest.raises(KeyError):
        area.estimate([path], top="top")


def test_spice_numbers():
    assert area.number("600f") == pytest.approx(600e-15)
    assert area.number("2e-08") == pytest.approx(20e-9)
    assert area.number("1meg") == pytest.approx(1e6)
    assert area.value("{0.25f*2*kc}", {}) == pytest.approx(0.5e-15)
    with pytest.raises(ValueError):
        area.number("abc")


# ---- the logic bench's parameter sets -----------------------------------------------------

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import gen_model_params  # noqa: E402


def test_gen_model_params_copies_three_checked_sets(tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "out"
    out.mkdir()
    for c in ("tt", "ss", "ff"):
        (runs / c).mkdir(parents=True)
        (runs / c / "model_params.svh").write_text(modelparams.svh_text(full_params(), [f"corner {c}"]))
        (runs / c / "command.log").write_text("vreg_v = 0.55\nwall_s = 150\n")
    written = gen_model_params.generate(runs, out)
    assert [p.name for p in written] == ["model_tt.svh", "model_ss.svh", "model_ff.svh"]
    text = (out / "model_ss.svh").read_text()
    assert text.startswith("// generated by tests/cases/gen_model_params.py") and "// corner ss" in text
    assert modelparams.read_svh(out / "model_ss.svh")["PFD_E0"] == pytest.approx(-4.4e-12)


def test_gen_model_params_writes_nothing_when_a_corner_is_missing_or_garbled(tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "out"
    out.mkdir()
    for c in ("tt", "ss"):
        (runs / c).mkdir(parents=True)
        (runs / c / "model_params.svh").write_text(modelparams.svh_text(full_params(), []))
        (runs / c / "command.log").write_text("wall_s = 150\n")
    with pytest.raises(FileNotFoundError):
        gen_model_params.generate(runs, out)
    (runs / "ff").mkdir()
    (runs / "ff" / "model_params.svh").write_text(modelparams.svh_text(full_params(), []))
    (runs / "ff" / "command.log").write_text("vreg_v = 0.55\n")     # the bench stopped early
    with pytest.raises(ValueError):
        gen_model_params.generate(runs, out)
    (runs / "ff" / "command.log").write_text("wall_s = 150\n")
    (runs / "ff" / "model_params.svh").write_text("localparam real VDD0 = ;\n")
    with pytest.raises(ValueError):
        gen_model_params.generate(runs, out)
    assert list(out.iterdir()) == []
