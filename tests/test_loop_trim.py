"""Tests of the loop bench at its trimmed codes: the lower half's path deck, the model's
offset from the search's charges, the model's trim search, and run 2's settling rule."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
sys.path.insert(0, str(HERE))
import blockruns  # noqa: E402
import freerun  # noqa: E402
import loop  # noqa: E402
import modelsim  # noqa: E402
import spe  # noqa: E402
from test_benches import loop_record  # noqa: E402

PS = 1e-12


# ---- the lower half's path deck ------------------------------------------------------------

class FakeCorner:
    name, vdd, kc, kr, wire_k, dir, netlist = "tt", 0.7, 1.0, 1.0, 1.0, None, None


@pytest.fixture
def decks(monkeypatch):
    """The search's deck and control text of each half, captured where it would run."""
    monkeypatch.setattr(freerun, "scref_ic", lambda corner, under, **kw: ".ic v(xsc.x)=0.1")
    got = {}

    def capture(self, name, body, minutes=20, op=None):
        got[(self.half, name)] = body
        raise spe.BenchError("captured")
    monkeypatch.setattr(spe.Bench, "_run", capture)
    for half in (None, "u", "l"):
        bench = spe.Bench(FakeCorner()) if half is None else spe.Bench(FakeCorner(), half=half)
        with pytest.raises(spe.BenchError, match="captured"):
            bench.search(-0.4e-3, spe.A_LAG_CAL, -0.9e-3)
    return got


def _upper_path(ref, d2, t_end):
    """The upper half's path deck as the template gives it, for the search's state."""
    return spe.PATH.format(ref=spe.pwl(ref), d2=spe.pwl(d2), pre=spe.pwl(spe.wave(1, [spe.T_REL])),
                           cal=spe.source(1, True), bias=spe.BIAS_L, trim=spe.trim_lines(16, 16),
                           wires=spe.wire_lines(), **spe.preset_pins("vmid")) + \
        f"\n.ic v(xsc.x)=0.1\n{spe.PATH_SAVE}\n.tran 1p {t_end + spe.T_PAST:.5e} 0 1p\n"


def test_the_upper_half_deck_is_the_template_unchanged(decks, monkeypatch):
    default, upper = decks[("u", "search")], decks[("u", "search")]
    assert default == upper
    monkeypatch.setattr(freerun, "scref_ic", lambda corner, under, **kw: ".ic v(xsc.x)=0.1")
    b = spe.Bench(FakeCorner())
    ref, d2 = spe.wave(1, [spe.T_F0, 1e-10, 3e-10]), spe.wave(1, [1.5e-10])
    assert b._path(ref, d2, True, 16, 1e-9) == _upper_path(ref, d2, 1e-9)
    assert spe.Bench(FakeCorner(), half="u")._path(ref, d2, True, 16, 1e-9) == _upper_path(ref, d2, 1e-9)


def test_the_lower_half_deck_is_the_upper_with_the_halves_swapped(decks):
    upper, lower = decks[("u", "search")], decks[("l", "search_l")]
    assert upper != lower
    up_lines, low_lines = upper.splitlines(), lower.splitlines()
    assert len(up_lines) == len(low_lines)
    for a, b in zip(up_lines, low_lines):
        if a.startswith("Vrefs ") or a.startswith("+ ") and "{vdd}" in a and a != b:
            continue        # the reference, inverted
        assert spe.swap_halves(b) == a
    # the lower loop's path as the top level wires it; the product's fixed wiring kept
    for line in ("Xmfl a_l gi_u cal mf_l vreg vdd 0 calmux", "Xmrl gi_u a_l 0 mr_l vreg vdd 0 calmux",
                 "Xecl fb_l g_l rstp arm_l clr_l vdd 0 edgecnt", "Xrg ref 0 g_u g_l vdd 0 refgate",
                 "Xoc a_u a_l ckout vreg vdd 0 ocomb", "Xsc ref vdd ibu ibl vdd 0 scref",
                 "Xocr gi_u vreg ocr vreg vdd 0 ocomb", "Xd2u 0 vreg vdd d2_u INVx2_ASAP7_75t_L",
                 "Xfl g_l d2_l a_l d_l gi_l vreg 0 lsff"):
        assert line in low_lines
    assert any(ln.startswith("Xcpl ") and " ibl vctrl " in ln for ln in low_lines)
    assert "v(a_l)" in lower and "v(gi_u)" in lower and "v(a_u)" not in lower.split(".control")[1]
    assert "xpfl.armd" in lower and "xpfu" not in lower


def test_swap_halves_swaps_names_and_keeps_kit_cells():
    assert spe.swap_halves("Xmfu a_u gi_l cal mf_u vreg vdd 0 calmux") == "Xmfl a_l gi_u cal mf_l vreg vdd 0 calmux"
    assert spe.swap_halves("Xd2b 0 vreg d2s d3_u BUFx2_ASAP7_75t_L") == "Xd2b 0 vreg d2s d3_l BUFx2_ASAP7_75t_L"
    assert spe.swap_halves(".save v(xpfu.armd) i(vq)") == ".save v(xpfl.armd) i(vq)"
    assert spe.swap_halves("Xsc ref vdd ibu ibl vdd 0 scref") == "Xsc ref vdd ibu ibl vdd 0 scref"
    text = "Cw_gi_l gi_l 0 {0.6f*wire_k*kc}\nXcmu 0 vctrl vmid cmpo vdd 0 cmp"
    assert spe.swap_halves(spe.swap_halves(text)) == text


def test_inverted_keeps_the_operating_point_and_swaps_every_later_level():
    pts = spe.wave(1, [spe.T_F0, 1e-10, 3e-10])
    inv = spe.inverted(pts)
    assert inv[0] == pts[0] == (0.0, "{vdd}")
    late = [(t, v) for t, v in inv if t > spe.T_F0]
    assert late and all(v != dict(pts)[t] for t, v in late)
    # high at the start and after the first edge: the first fall is gone
    assert all(v == "{vdd}" for t, v in inv if t < 1e-10 - spe.EDGE)


def test_the_lower_half_runs_in_cal_mode_only(monkeypatch):
    monkeypatch.setattr(freerun, "scref_ic", lambda corner, under, **kw: "")
    with pytest.raises(spe.BenchError):
        spe.Bench(FakeCorner(), half="l")._path(spe.wave(1, [spe.T_F0]), spe.wave(1, [1e-10]), False, 16, 1e-9)
    with pytest.raises(spe.BenchError):
        spe.Bench(FakeCorner(), half="x")


# ---- the model's detector offset from the search's charges ----------------------------------

def detector(dz=0.0):
    return {"PFD_G": 1.0, "PFD_TRST": 26 * PS, "PFD_DZ": dz, "PFD_W0": 1.1 * PS, "PFD_W1": 2.2 * PS,
            "PFD_W2": 4.3 * PS, "PFD_W3": 8.8 * PS, "PFD_W4": 17.0 * PS, "PFD_E0": 1.0 * PS, "PFD_ECAL": -2.0 * PS,
            "PFD_WL": 15 * PS, "PFD_WE": 9 * PS, "e0": 0.8 * PS}


def model_charge(p, ecal, code, iup, idn):
    """One cal-mode comparison's charge as model/pfd.sv and cp.sv make it."""
    e = ecal - (sum(((code >> i) & 1) * p[f"PFD_W{i}"] for i in range(5)) - p["PFD_W4"])
    w = p["PFD_G"] * (e - p["PFD_DZ"]) if e > p["PFD_DZ"] else p["PFD_G"] * (e + p["PFD_DZ"]) if e < -p["PFD_DZ"] else 0
    return iup * (p["PFD_TRST"] + max(w, 0)) - idn * (p["PFD_TRST"] + max(-w, 0))


@pytest.mark.parametrize("iup, idn", [(48e-6, 44e-6), (44e-6, 48e-6)])
@pytest.mark.parametrize("ecal, code", [(9.3 * PS, 16), (9.3 * PS, 25), (-6.1 * PS, 24), (0.4 * PS, 16)])
@pytest.mark.parametrize("dz", [0.0, 0.3 * PS])
def test_charge_offset_inverts_the_models_charge_law(iup, idn, ecal, code, dz):
    p = detector(dz)
    q = model_charge(p, ecal, code, iup, idn)
    if abs(ecal - (sum(((code >> i) & 1) * p[f"PFD_W{i}"] for i in range(5)) - p["PFD_W4"])) > dz:
        assert blockruns.charge_offset(p, code, q, iup, idn) == pytest.approx(ecal, abs=1e-16)
    # twice the charge is not the same offset
    if abs(q - (iup - idn) * p["PFD_TRST"]) > 1e-18:
        assert blockruns.charge_offset(p, code, 2 * q, iup, idn) != pytest.approx(ecal, abs=0.05 * PS)


def test_charge_offset_refuses_a_dead_law():
    with pytest.raises(ValueError):
        blockruns.charge_offset(dict(detector(), PFD_G=0.0), 16, 1e-15, 46e-6, 46e-6)
    with pytest.raises(ValueError):
        blockruns.charge_offset(detector(), 16, 1e-15, 0.0, 46e-6)


def search_of(p, ecal, trials, c_loop, iup, idn, noise=()):
    out = [(c, model_charge(p, ecal, c, iup, idn) / c_loop) for c in trials]
    for k, dv in enumerate(noise):
        out[k] = (out[k][0], out[k][1] + dv)
    return {"code": trials[-1], "trials": out, "dv_final": out[-1][1]}


def test_with_search_offset_moves_both_modes_and_keeps_the_windows():
    p, c = detector(), 450e-15
    cal = {"u": search_of(p, 9.0 * PS, [16, 24, 28, 26, 25], c, 46e-6, 45e-6),
           "l": search_of(p, 9.4 * PS, [16, 24, 28, 26, 25], c, 46e-6, 45e-6),
           "thr": 0.2e-3, "thr1": -1.0e-3, "c_loop": c}
    out = blockruns.with_search_offset(p, cal, 46e-6, 45e-6)
    assert out["ecal_u"] == pytest.approx(9.0 * PS) and out["ecal_l"] == pytest.approx(9.4 * PS)
    assert out["PFD_ECAL"] == pytest.approx(9.2 * PS)
    # normal mode moves with cal mode: a loop trimmed to null cal mode locks where it did
    assert out["PFD_E0"] + out["PFD_ECAL"] == pytest.approx(p["PFD_E0"] + p["PFD_ECAL"])
    assert out["e0"] - p["e0"] == pytest.approx(-11.2 * PS)
    # the window flags stay at their own e
    assert out["PFD_E0"] + out["PFD_WL"] == pytest.approx(p["PFD_E0"] + p["PFD_WL"])
    assert out["PFD_E0"] - out["PFD_WE"] == pytest.approx(p["PFD_E0"] - p["PFD_WE"])
    assert out["ecal_spread"] == pytest.approx(0.2 * PS)
    assert out["q_read"] == pytest.approx(-0.4e-3 * c)
    assert out["ecal_width"] == p["PFD_ECAL"] and p["PFD_ECAL"] == -2.0 * PS    # the input is left as it was


def test_search_offsets_take_the_extra_cycle_and_refuse_a_missing_charge():
    p, c = detector(), 450e-15
    half = search_of(p, 3.0 * PS, [16, 24, 20, 18, 19], c, 46e-6, 46e-6)
    half["code"], half["dv_final"] = 0, model_charge(p, 3.0 * PS, 0, 46e-6, 46e-6) / c
    mean, each = blockruns.search_offsets(p, half, c, 46e-6, 46e-6)
    assert len(each) == 6 and mean == pytest.approx(3.0 * PS)
    half["trials"][2] = (20, float("nan"))
    with pytest.raises(ValueError):
        blockruns.search_offsets(p, half, c, 46e-6, 46e-6)


# ---- the model's trim search ------------------------------------------------------------------

TRACE = ("t_ps rst_n phase band trim_u trim_l vctrl_u vctrl_l ne_u e_u_ps ne_l e_l_ps lock\n"
         "1000.000 0 0 4 16 16 0.0 0.0 0 0.0 0 0.0 0\n"
         "5000.000 1 2 3 16 16 0.35 0.35 0 0.0 0 0.0 0\n"
         "9000.000 1 3 3 24 8 0.35 0.35 0 0.0 0 0.0 0\n"
         "13000.000 1 3 3 25 9 0.35 0.35 0 0.0 0 0.0 0\n"
         "17000.000 1 4 3 25 9 0.35 0.35 0 0.0 0 0.0 0\n"
         "21000.000 1 5 3 25 9 0.35 0.35 0 0.0 0 0.0 0\n")


def test_trace_codes_reads_the_codes_at_the_end_of_the_trim():
    assert modelsim.trace_codes(TRACE) == (25, 9)
    # the halves in their own columns, whatever their order
    swapped = TRACE.replace("trim_u trim_l", "trim_l trim_u")
    assert modelsim.trace_codes(swapped) == (9, 25)


@pytest.mark.parametrize("text", [
    "",
    TRACE.replace("trim_l", "trim_x"),                                       # a column missing
    TRACE.replace("13000.000 1 3 3 25 9", "13000.000 1 3 3 2x5 9"),          # garbled
    TRACE.replace("17000.000 1 4 3 25 9 0.35", "17000.000 1 4 3 25 9"),      # short line
    TRACE.replace(" 1 4 3 25 9", " 1 6 3 25 9").replace(" 1 5 3 25 9", " 1 6 3 25 9"),   # failed, no lock
    "\n".join(TRACE.splitlines()[:3]) + "\n",                                 # the trim never ran
])
def test_trace_codes_fails_on_a_garbled_trace_or_no_trim(text):
    with pytest.raises(modelsim.ModelError):
        modelsim.trace_codes(text)


# ---- run 2's settling rule ----------------------------------------------------------------------

@pytest.mark.parametrize("e_u, e_l, k", [
    ([3.0, 1.4, 1.3], [2.0, 1.0, 0.9], 3),          # settles at cycle 3, both halves
    ([3.0, 1.4, 1.3], [2.0, 0.9, 1.0], 3),
    ([1.0, 1.1, 1.2], [1.0, 1.1, 1.2], 2),          # the first cycle can't settle alone
    ([1.0, 1.2, 1.6], [0.0, 0.1, 0.2], 2),
    ([1.0, 1.6, 1.7], [0.0, 0.1, 0.2], 0),          # the upper half over 1.5 ps
    ([0.0, 0.1, 0.2], [1.0, 1.6, 1.7], 0),          # the same, the halves swapped
    ([0.0, 0.35, 0.0], [0.0, 0.0, 0.35], 0),        # each half moved 0.35 ps in turn
    ([-1.4, -1.2, -1.0], [0.5, 0.3, 0.1], 2),       # sign of e is no matter
    ([-1.6, -1.2, -1.0], [0.5, 0.3, 0.1], 3),       # moved 0.4 ps into cycle 2
    ([-1.6, -1.4, -1.2], [0.5, 0.3, 0.1], 2),       # the cycle before may lie over 1.5 ps
    ([1.0, float("nan"), 1.0, 1.0], [1.0, 1.0, 1.0, 1.0], 4),   # no e: that cycle and the next fail
])
def test_first_settled_finds_the_first_cycle_of_the_rule(e_u, e_l, k):
    assert loop.first_settled(np.array(e_u) * PS, np.array(e_l) * PS) == k


def test_first_settled_refuses_unequal_or_empty_records():
    with pytest.raises(ValueError):
        loop.first_settled([1e-12, 1e-12], [1e-12])
    with pytest.raises(ValueError):
        loop.first_settled([], [])


LOG = ("run2_e_u_1 = -2.50000E-12\nrun2_e_l_1 = 1.20000E-12\n"
       "noise\nrun2_e_u_2 = -1.00000E-12\nrun2_e_l_2 = 1.10000E-12\nrun2_settled = 2\n")


def test_run2_echoes_reads_the_decks_cycles():
    k, e_u, e_l = loop.run2_echoes(LOG)
    assert k == 2
    assert e_u == pytest.approx([-2.5 * PS, -1.0 * PS]) and e_l == pytest.approx([1.2 * PS, 1.1 * PS])
    k, _, _ = loop.run2_echoes(LOG.replace("run2_settled = 2", "run2_settled = 0"))
    assert k == 0


@pytest.mark.parametrize("text", [
    LOG.replace("run2_settled = 2\n", ""),                        # no verdict
    LOG.replace("-1.00000E-12", "-1.0O000E-12"),                  # garbled number
    LOG.replace("run2_e_l_2 = 1.10000E-12\n", ""),                # a half's cycle missing
    LOG.replace("run2_e_u_1", "run2_e_u_3").replace("run2_e_l_1", "run2_e_l_3"),   # not 1, 2, ...
    LOG.replace("run2_settled = 2", "run2_settled = 3"),          # settled past the echoed cycles
    LOG + "run2_settled = 2\n",                                   # two verdicts
    LOG.replace("1.20000E-12", "nan"),
])
def test_run2_echoes_fails_on_a_garbled_log(text):
    with pytest.raises(ValueError):
        loop.run2_echoes(text)


def test_cycle_errors_read_each_half_in_its_cycle():
    # the record's rises at 1 ns + k Tref: cycle k of the deck's rule starts at rise k
    e_u = [(0.3 * k - 2.0) * PS for k in range(6)]
    e_l = [(1.5 - 0.2 * k) * PS for k in range(6)]
    data = loop_record(e_u, e_l, stepped=99)
    got_u, got_l = loop.cycle_errors(data, 0.275, 4)
    assert got_u == pytest.approx(e_u[1:5], abs=0.01 * PS)
    assert got_l == pytest.approx(e_l[1:5], abs=0.01 * PS)


def test_cycle_errors_leave_nan_where_a_half_has_no_eighth_rise():
    data = loop_record([1 * PS] * 4, [1 * PS] * 4, stepped=99)
    t, a = data["a_l"]
    data["a_l"] = (t, np.where(t > 1e-9 + 2 * 4e-9, 0.55, a))     # the lower half stops in cycle 2
    got_u, got_l = loop.cycle_errors(data, 0.275, 3)
    assert np.all(np.isfinite(got_u)) and np.isfinite(got_l[0]) and np.isnan(got_l[1])


@pytest.mark.parametrize("step", [20e-12, -7e-12])
def test_rise_step_reads_the_step_with_its_sign(step):
    r = 1e-9 + 4e-9 * np.arange(8)
    r[5:] += step
    assert loop.rise_step(r, 5) == pytest.approx(step, abs=1e-18)
    assert loop.rise_step(r, 4) == pytest.approx(0.0, abs=1e-18)
    assert loop.rise_step(r, 6) == pytest.approx(-step, abs=1e-18)


def test_rise_step_refuses_a_short_record():
    with pytest.raises(ValueError):
        loop.rise_step(np.arange(5) * 4e-9, 5)
    with pytest.raises(ValueError):
        loop.rise_step(np.arange(5) * 4e-9, 1)


def test_run2_control_drops_hold_before_the_stepped_rise():
    text = loop.run2_control(0.275, 5, "loop.txt")
    tref = 1 / loop.FREF
    # the deck's hold falls where hold_drop puts it for the same stepped rise
    base = next(ln for ln in text.splitlines() if ln.strip().startswith("let th = "))
    t0 = float(base.split("=")[1].split("+")[0])
    k = int(base.split("(ok + ")[1].split(")")[0])
    assert k == 5 + 2
    assert t0 + (3 + k) * tref == pytest.approx(loop.hold_drop(3 + 5 + 2), abs=1e-18)
    assert "alter vholds dc = 0" in text and f"while k le {loop.RUN2_SETTLE_MAX}" in text
    assert f"le {loop.RUN2_E_MAX:.4e}" in text and f"lt {loop.RUN2_MOVE:.4e}" in text
    assert text.rstrip().endswith(".endc") and "wrdata loop.txt" in text


def test_trim_lines_set_each_halfs_bits():
    text = loop.trim_lines((25, 6))
    assert "Vtu4 tu4 0 {vdd}" in text and "Vtu1 tu1 0 0" in text and "Vtu0 tu0 0 {vdd}" in text
    assert "Vtl4 tl4 0 0" in text and "Vtl2 tl2 0 {vdd}" in text and "Vtl0 tl0 0 0" in text
    with pytest.raises(ValueError):
        loop.trim_lines((32, 16))


def test_loop_body_steps_the_reference_where_hold_falls():
    body = loop.loop_body(FakeCorner(), 3, 0.3, 0.4, 6, "", trims=(25, 24), step_from=4)
    assert "Brefs refs 0 v = v(hold) > 0.35 ? v(refa) : v(refd)" in body
    assert "Xrbuf 0 vrefsup refs ref BUFx4_ASAP7_75t_L" in body
    hold = next(ln for ln in body.splitlines() if ln.startswith("Vholds "))
    assert f"{loop.hold_drop(4) + 5e-12:.4e} 0)" in hold
    assert "Vtl3 tl3 0 {vdd}" in body and ".control\nrun\nwrdata loop.txt" in body
    steady = loop.loop_body(FakeCorner(), 3, 0.3, 0.4, 6, "")
    assert "Vholds hold 0 {vdd}" in steady and "Vtu4 tu4 0 {vdd}" in steady and "Vtu3 tu3 0 0" in steady
    assert math.isclose(loop.hold_drop(4), loop.T_START + 3.75 / loop.FREF)
