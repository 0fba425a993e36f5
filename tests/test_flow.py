import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

CORNERS = """setup_slack_slow_ps = 468.37
setup_path_slow = a/QN -> b/D
hold_slack_slow_ps = 54.02
hold_path_slow = c/QN -> c/D
setup_slack_fast_ps = 722.33
setup_path_fast = a/QN -> b/D
hold_slack_fast_ps = -13.24
hold_path_fast = d/QN -> e/RESETN
derate_late = {late}
derate_early = {early}
"""


def corners(late="1.0500", early="0.9500"):
    return CORNERS.format(late=late, early=early)


def test_slacks_ps_to_ns_by_corner_and_kind():
    got = flow.read_corners(corners())
    assert got["setup_slack_slow_ns"] == pytest.approx(0.46837)
    assert got["hold_slack_slow_ns"] == pytest.approx(0.05402)
    assert got["setup_slack_fast_ns"] == pytest.approx(0.72233)
    # a negative slack keeps its sign
    assert got["hold_slack_fast_ns"] == pytest.approx(-0.01324)


def test_derate_pct_is_the_smaller_margin_in_both_orders():
    assert flow.read_corners(corners())["derate_pct"] == pytest.approx(5.0)
    assert flow.read_corners(corners("1.0300", "0.9500"))["derate_pct"] == pytest.approx(3.0)
    assert flow.read_corners(corners("1.0500", "0.9700"))["derate_pct"] == pytest.approx(3.0)


def test_no_derate_reads_zero():
    assert flow.read_corners(corners("1.0000", "1.0000"))["derate_pct"] == pytest.approx(0.0)


def test_a_late_factor_below_one_reads_negative():
    assert flow.read_corners(corners("0.9500", "0.9500"))["derate_pct"] == pytest.approx(-5.0)


@pytest.mark.parametrize("drop", ["hold_slack_fast_ps", "setup_slack_slow_ps", "derate_late",
                                  "derate_early"])
def test_a_missing_figure_fails(drop):
    text = "\n".join(line for line in corners().splitlines() if not line.startswith(drop))
    with pytest.raises(ValueError):
        flow.read_corners(text)


def test_a_garbled_line_fails():
    with pytest.raises(ValueError):
        flow.read_corners(corners() + "worst slack max 12\n")
    with pytest.raises(ValueError):
        flow.read_corners(corners().replace("= 54.02", "= fast"))


def test_empty_report_fails():
    with pytest.raises(ValueError):
        flow.read_corners("")


def test_route_violations():
    assert flow.read_route({"detailedroute__route__drc_errors": 3,
                            "detailedroute__route__drc_errors__iter:0": 248}) == 3
    with pytest.raises(ValueError):
        flow.read_route({"detailedroute__route__drc_errors__iter:0": 0})


def test_final_counts_leave_out_fill_and_tap():
    metrics = {"finish__design__instance__area__stdcell": 189.3,
               "finish__design__core__area": 400.3,
               "finish__design__die__area": 486.8,
               "finish__design__instance__count__class:fill_cell": 2038,
               "finish__design__instance__count__class:tap_cell": 148,
               "finish__design__instance__count__class:sequential_cell": 188,
               "finish__design__instance__count__class:inverter": 238}
    got = flow.read_final(metrics)
    assert got["instances"] == 426
    assert got["stdcell_area_um2"] == pytest.approx(189.3)
    del metrics["finish__design__core__area"]
    with pytest.raises(ValueError):
        flow.read_final(metrics)


def test_final_without_classes_fails():
    with pytest.raises(ValueError):
        flow.read_final({"finish__design__instance__area__stdcell": 1,
                         "finish__design__core__area": 1, "finish__design__die__area": 1})


def test_synth_cells():
    stat = "   Number of wires: 900\n     1178  161.036 cells\n       32    2.799   AND2x2\n"
    assert flow.read_synth(stat) == 1178
    with pytest.raises(ValueError):
        flow.read_synth("no count here\n")
