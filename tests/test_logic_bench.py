"""Tests of the logic bench's reading of its runs."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402

GOOD = """case cold at 225.0 MHz
probe_bot_ghz = 1.990
lock_cycles = 398
lock_us = 1.769
band = 2
checks_failed = 0
result cold pass
tb/logic_tb.sv:420: $finish called at 2700000000 (1fs)
"""


def test_run_figures_read_as_printed():
    r = logic.parse_run(GOOD, "cold")
    assert r["passed"]
    assert r["figures"]["lock_cycles"] == [398.0]
    assert r["figures"]["lock_us"] == [pytest.approx(1.769)]
    assert r["figures"]["band"] == [2.0]


def test_a_miss_or_a_model_error_fails_the_case():
    assert not logic.parse_run(GOOD.replace("pass", "miss"), "cold")["passed"]
    assert not logic.parse_run(GOOD.replace("checks_failed = 0", "checks_failed = 2"), "cold")["passed"]
    err = GOOD.replace("band = 2\n", "band = 2\nERROR: model.sv:90: vctrl outside the pump span\n")
    r = logic.parse_run(err, "cold")
    assert not r["passed"] and len(r["errors"]) == 1


def test_an_unfinished_or_garbled_run_is_an_error():
    with pytest.raises(logic.BenchError):
        logic.parse_run(GOOD.replace("result cold pass\n", ""), "cold")
    with pytest.raises(logic.BenchError):
        logic.parse_run(GOOD.replace("lock_cycles = 398", "lock_cycles = 39x"), "cold")
    with pytest.raises(logic.BenchError):
        logic.parse_run(GOOD, "sweep")
    with pytest.raises(logic.BenchError):
        logic.parse_run("", "cold")


def test_reset_count_read_and_checked():
    assert logic.parse_reset("in reset: 0 unknown output bits\nx_after_reset = 3\n") == 3
    with pytest.raises(logic.BenchError):
        logic.parse_reset("in reset: 0 unknown output bits\n")
    with pytest.raises(logic.BenchError):
        logic.parse_reset("x_after_reset = x\n")


def cold(us, cycles):
    return {"passed": True, "errors": [],
            "figures": {"lock_us": [us], "lock_cycles": [cycles], "checks_failed": [0.0]}}


def oob(flag, passed=True):
    return {"passed": passed, "errors": [],
            "figures": {"calfail_flagged": [flag], "checks_failed": [0.0]}}


@pytest.mark.parametrize("order", [(1.2, 1.8), (1.8, 1.2)])
def test_summary_keeps_the_slowest_lock_in_either_order(order):
    runs = [("cold_225", "tt", cold(order[0], 300)), ("cold_225", "ss", cold(order[1], 400))]
    s = logic.summary(runs, 0)
    assert s["lock_us_worst"] == pytest.approx(1.8)
    assert s["lock_cycles_tt_225"] == 300 and s["lock_cycles_ss_225"] == 400
    assert s["cases"] == 3 and s["failures"] == 0


def test_summary_leaves_out_a_start_that_never_locked():
    runs = [("cold_225", "tt", cold(1.7, 390)), ("cold_250", "tt", cold(-0.004, -1)),
            ("w10_cold_225", "tt", cold(1.6, 380))]
    s = logic.summary(runs, 0)
    assert s["lock_cycles_tt_225"] == 390 and "lock_us_tt_250" not in s
    assert "lock_us_worst" not in s
    assert s["w10_lock_us_worst"] == pytest.approx(1.6) and s["w10_lock_cycles_tt_225"] == 380


def test_summary_counts_misses_and_unflagged_out_of_band():
    runs = [("out_of_band", "tt", oob(1.0)), ("out_of_band", "ss", oob(0.0, passed=False))]
    s = logic.summary(runs, 2)
    assert s["failures"] == 2          # one missed case and the reset test
    assert s["calfail_flagged"] == 0
    assert logic.summary([("out_of_band", "tt", oob(1.0))], 0)["calfail_flagged"] == 1
    assert logic.summary([], 0)["calfail_flagged"] == 0


SET = """// tt
localparam real PFD_E0 = 1.2e-12;
localparam real PFD_ECAL = -3.000000000e-12;
localparam real PFD_ECAL2 = 5e-12;
"""


def test_override_changes_only_the_named_line():
    out = logic.override(SET, {"PFD_ECAL": 2e-11})
    assert "localparam real PFD_ECAL = 2.000000000e-11;" in out
    assert "PFD_ECAL2 = 5e-12;" in out and "PFD_E0 = 1.2e-12;" in out
    assert logic.override(SET, {}) == SET


def test_override_of_a_missing_or_repeated_name_fails():
    with pytest.raises(logic.BenchError):
        logic.override(SET, {"PFD_OFF": 1e-12})
    with pytest.raises(logic.BenchError):
        logic.override(SET + "localparam real PFD_E0 = 0.0;\n", {"PFD_E0": 1e-12})


def test_probe_becomes_plusargs_and_must_be_whole():
    fig = {f"fmid{b}": [2.0 + 0.5 * b] for b in range(8)}
    fig.update({"fbot": [1.7], "ftop": [7.9], "checks_failed": [0.0]})
    args = logic.probe_args(fig)
    assert args[0] == "+fmid0=2" and args[7] == "+fmid7=5.5" and args[-1] == "+ftop=7.9"
    del fig["fmid3"]
    with pytest.raises(logic.BenchError):
        logic.probe_args(fig)


TRIMSET = """localparam real PFD_W0 = 1.0e-12;
localparam real PFD_W1 = 2.0e-12;
localparam real PFD_W2 = 4.0e-12;
localparam real PFD_W3 = 8.0e-12;
localparam real PFD_W4 = 16.0e-12;
localparam real PFD_TRST = 30.0e-12;
localparam real PFD_G = 1.0;
localparam real CP_C = 500.0e-15;
localparam real CP_IUP_MID = 52.0e-6;
localparam real CP_IDN_MID = 50.0e-6;
localparam real CMP_OFF = -2.0e-3;
"""
# pump 30 ps x 2 uA / 50 uA = 1.2 ps; comparator 2 mV x 500 fF / (32 x 50 uA) = 0.625 ps;
# two LSBs 2 ps
MARGIN = 3.825e-12


def test_set_values_read_and_a_garbled_value_fails():
    p = logic.set_values(TRIMSET)
    assert p["PFD_W4"] == pytest.approx(16e-12) and p["CMP_OFF"] == pytest.approx(-2e-3)
    with pytest.raises(logic.BenchError):
        logic.set_values("localparam real PFD_W0 = 1.0e-1x2;\n")


def test_trim_reach_is_the_banks_ends():
    lo, hi = logic.trim_reach(logic.set_values(TRIMSET))
    assert lo == pytest.approx(-16e-12) and hi == pytest.approx(15e-12)


@pytest.mark.parametrize("iup,idn,voff", [(52e-6, 50e-6, -2e-3), (50e-6, 52e-6, 2e-3)])
def test_trim_margin_known_answer_either_way_round(iup, idn, voff):
    p = logic.set_values(TRIMSET)
    p.update({"CP_IUP_MID": iup, "CP_IDN_MID": idn, "CMP_OFF": voff})
    assert logic.trim_margin(p) == pytest.approx(MARGIN)


def test_trim_past_each_end_with_opposite_signs():
    p = logic.set_values(TRIMSET)
    low = logic.trim_past(0)(p)
    high = logic.trim_past(31)(p)
    assert low["PFD_ECAL"] == pytest.approx(-16e-12 - MARGIN)
    assert high["PFD_ECAL"] == pytest.approx(15e-12 + MARGIN)
    assert low["PFD_E0"] == pytest.approx(-low["PFD_ECAL"])
    assert high["PFD_E0"] == pytest.approx(-high["PFD_ECAL"])


def test_trim_figures_missing_or_not_positive_fail():
    p = logic.set_values(TRIMSET)
    del p["PFD_W3"]
    with pytest.raises(logic.BenchError):
        logic.trim_reach(p)
    p = logic.set_values(TRIMSET)
    p["PFD_G"] = 0.0
    with pytest.raises(logic.BenchError):
        logic.trim_margin(p)


def case(passed):
    return {"passed": passed, "errors": [], "figures": {"checks_failed": [0.0 if passed else 1.0]}}


KNOWN = {("trim_0", "tt"): "premise broken"}


def test_a_listed_miss_is_counted_apart_and_hides_no_other():
    runs = [("trim_0", "tt", case(False)), ("trim_0", "ss", case(False)),
            ("trim_31", "tt", case(False)), ("cold_250", "tt", case(True))]
    s = logic.summary(runs, 0, KNOWN)
    assert s["failures"] == 2 and s["listed_misses"] == 1 and s["listed_passes"] == 0
    lines = logic.verdicts(runs, KNOWN)
    assert lines == ["listed miss: trim_0 at tt (premise broken)", "miss: trim_0 at ss",
                     "miss: trim_31 at tt"]
    # without the list the same runs fail three times
    assert logic.summary(runs, 0)["failures"] == 3


def test_a_listed_miss_that_passes_is_reported():
    runs = [("trim_0", "tt", case(True))]
    s = logic.summary(runs, 0, KNOWN)
    assert s["failures"] == 0 and s["listed_misses"] == 0 and s["listed_passes"] == 1
    assert logic.verdicts(runs, KNOWN) == ["listed miss now passes: trim_0 at tt (premise broken)"]


def test_a_listed_case_that_did_not_run_fails():
    with pytest.raises(logic.BenchError):
        logic.summary([("cold_250", "tt", case(True))], 0, KNOWN)


def test_the_benchs_own_list_names_cases_it_runs():
    for name, corner in logic.LISTED:
        assert any(n == name and corner in corners for n, _, corners, _ in logic.CASES)
