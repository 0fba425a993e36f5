"""Tests of the real-number model (model/*.sv) in Icarus, with a parameter set of round
numbers whose answers are known: the period law, the locked phase error and DJ, the loop's
gain per cycle after a step, the supply ripple's scaling, and the assertions."""
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import modelparams  # noqa: E402
import modelsim  # noqa: E402

PS = 1e-12
pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")


def params(**changes):
    p = {"VDD0": 0.7, "VREG0": 0.55, "LDO_K": 0.786, "LDO_TSU": 40e-9, "LDO_RMID": 0.35 / 0.55,
         "LDO_RLO": 0.225 / 0.55, "LDO_RHI": 0.475 / 0.55, "VC0": 0.35,
         "HALF_SVREG": -1.6, "HALF_DL": -1 * PS, "GI_T0": 10 * PS, "GI_DVREG": 0.0, "GI_DVDD": 0.0,
         "RG_T0": 15 * PS, "RG_DVDD": 0.0, "OC_T0": 27 * PS, "OC_DVDD": 0.0, "OC_DVREG": 0.0,
         "ARM_LAT": 24 * PS, "CP_C": 602e-15, "CP_FREF": 250e6, "PFD_G": 1.0, "PFD_E0": -4 * PS, "PFD_TRST": 26 * PS,
         "PFD_DZ": 0.0, "PFD_ECAL": 4 * PS, "PFD_WL": 20 * PS, "PFD_WE": 6 * PS,
         "CMP_OFF": 0.0, "CMP_TDEC": 180 * PS}
    for k, f in enumerate((1e4, 1e5, 1e6, 1e7, 1e8)):
        p.update({f"LDO_F{k}": f, f"LDO_M{k}": 0.01, f"LDO_P{k}": 0.0})
    for lv in ("LO", "MID", "HI"):
        p[f"CP_IUP_{lv}"] = p[f"CP_IDN_{lv}"] = 46e-6
    for i, w in enumerate((1, 2, 4, 8, 16)):
        p[f"PFD_W{i}"] = w * PS
    for b in range(8):
        p[f"TF_B{b}"] = 250 * PS * 1.15 ** (4 - b)
        p[f"TR_B{b}"] = p[f"TF_B{b}"]
        p[f"GF_B{b}"] = p[f"GR_B{b}"] = 2.0
        p[f"HR_B{b}"] = p[f"XL_B{b}"] = p[f"XH_B{b}"] = 0.0
    p.update(changes)
    return p


def model(tmp_path, **changes):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "model_params.svh").write_text(modelparams.svh_text(params(**changes), ["test set"]))
    return modelsim.Model(tmp_path, tmp_path)


K = 8 * 2.0 * 250 * PS * 46e-6 / 602e-15      # 0.306 a cycle


def test_locked_e_and_dj(tmp_path):
    m = model(tmp_path)
    out = m.loop(250e6, duty=0.5, cycles=50, band=4, print_from=30e-9)
    assert out["failures"] == 0
    e_u, e_l = out["e_u"][1][-10:], out["e_l"][1][-10:]
    assert e_u == pytest.approx(-4 * PS, abs=0.05 * PS)       # the zero-charge e, with its sign
    assert e_l == pytest.approx(-4 * PS, abs=0.05 * PS)
    t0, t1 = out["ref"][38], out["ref"][48]
    # handover period T + |e| + (L - T/2) = T + 3 ps
    assert modelsim.measure.dj_pp(out["ck"], t0, t1) == pytest.approx(3 * PS, abs=0.1 * PS)


def test_step_response_decays_by_one_minus_k(tmp_path):
    m = model(tmp_path)
    st = modelsim.step_response(m, band=4)
    e_u = st["e_u"] + 4 * PS
    e_l = st["e_l"] + 4 * PS
    assert e_u[0] == pytest.approx(20 * PS, abs=0.3 * PS)           # the upper half: late by the step
    assert st["e_l_before"] + 4 * PS == pytest.approx(-20 * PS, abs=0.3 * PS)
    assert e_l[0] == pytest.approx(-20 * PS * (1 - K), abs=0.5 * PS)  # one correction already
    for e in (e_u, e_l):
        ratios = e[1:5] / e[:4]
        assert ratios == pytest.approx(1 - K, abs=0.03)


@pytest.mark.parametrize("fref, band", [(1 / (16 * 250 * PS * 1.15), 3), (1 / (16 * 250 * PS / 1.15), 5)])
def test_pump_current_follows_the_reference_frequency(tmp_path, fref, band):
    # Icp = C_ref V_ref fref: K = 8 g T Icp / C holds at any fref (fixed currents would give
    # K x 1.15 at the lower and / 1.15 at the higher)
    st = modelsim.step_response(model(tmp_path), fref=fref, band=band)
    for e in (st["e_u"] + 4 * PS, st["e_l"] + 4 * PS):
        assert e[1:5] / e[:4] == pytest.approx(1 - K, abs=0.02)


def test_free_running_half_follows_both_laws(tmp_path):
    m = model(tmp_path, TR_B4=1.05 * 250 * PS)
    out = m.loop(250e6, cycles=3, band=4, vctrl0=(0.40, 0.40), extra={"frun_hold": 1})
    per = np.diff(out["ck"])
    t_free = 250 * PS * math.exp(-2.0 * 0.05)
    # ckout = not a_u: a run's first eight periods at the restarted law, the rest free
    assert per[-5:] == pytest.approx(t_free, rel=1e-3)
    assert per[1:6] == pytest.approx(1.05 * t_free, rel=1e-3)


def test_supply_deviation_scales_with_the_ripple_path(tmp_path):
    base = modelsim.supply_pp(model(tmp_path / "a"), 250e6)
    double_s = modelsim.supply_pp(model(tmp_path / "b", HALF_SVREG=-3.2), 250e6)
    half_h = modelsim.supply_pp(model(tmp_path / "c", **{f"LDO_M{k}": 0.005 for k in range(5)}), 250e6)
    none = modelsim.supply_pp(model(tmp_path / "d", HALF_SVREG=0.0), 250e6)
    # 0.2 mV pk-pk on vreg at 1.6 /V: 0.032 % pk-pk over half a cycle, at most 0.64 ps
    assert 0.2 * PS < base < 0.65 * PS
    assert double_s == pytest.approx(2 * base, rel=0.05)
    assert half_h == pytest.approx(base / 2, rel=0.05)
    assert none < 0.01 * PS


def test_no_assertion_in_lock(tmp_path):
    out = model(tmp_path).loop(250e6, cycles=20, band=4, extra={"lock_seen": 1})
    assert out["failures"] == 0 and out["asserts"] == []


def test_assertions_fire_on_a_half_far_from_lock(tmp_path):
    m = model(tmp_path)
    vu, vl = modelsim.lock_point(m.p, 4, 250e6, 0.5005)
    # upper half 110 ps slow: its 8th rise nearly meets the lower half's first fall
    slow = vu - math.log((2e-9 + 110 * PS) / 2e-9) / 2.0
    out = m.loop(250e6, cycles=6, band=4, vctrl0=(slow, vl), extra={"lock_seen": 1})
    names = " ".join(out["asserts"])
    assert "lock_with_large_e" in names and "runt_in_lock" in names
    assert out["failures"] >= 2


def test_span_assertion_fires_outside_the_span(tmp_path):
    out = model(tmp_path).loop(250e6, cycles=4, band=4, vctrl0=(0.20, 0.35))
    assert any("vctrl_in_span" in line for line in out["asserts"])


def test_armed_edge_assertion(tmp_path):
    m = model(tmp_path)
    poke = tmp_path / "poke.sv"
    poke.write_text("`timescale 1ps/1fs\nmodule poke;\n  initial begin\n    #20000;\n"
                    "    model_tb.dut.u_pfu.n_armed = model_tb.dut.u_pfu.n_armed + 2;\n  end\nendmodule\n")
    vvp = modelsim.compile_tb(tmp_path, tmp_path, extra=[poke], name="poke")
    vu, vl = modelsim.lock_point(m.p, 4, 250e6, 0.5005)
    text = modelsim.run_vvp(vvp, {"band": 4, "vu0": vu, "vl0": vl, "tstop": 40e-9})
    assert "one_armed_edge" in text


def test_lock_assertion_fires_on_a_run_with_no_phase_error(tmp_path):
    m = model(tmp_path)
    _, vl = modelsim.lock_point(m.p, 4, 250e6, 0.5005)
    # vctrl_u at 0 V: the upper half makes fewer than 8 periods in its run
    out = m.loop(250e6, cycles=6, band=4, vctrl0=(0.0, vl), extra={"lock_seen": 1})
    assert any("upper half: no phase error" in line for line in out["asserts"])
