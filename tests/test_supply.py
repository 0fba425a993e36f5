"""Tests of bench supply's figure: the worst of the reference frequencies, a missing or garbled
value failing, and the parameters it leaves unmeasured not reaching the ripple runs."""
import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import model as modelbench  # noqa: E402
import modelparams  # noqa: E402
import modelsim  # noqa: E402
import supply  # noqa: E402

PS = 1e-12
F = (225e6, 250e6, 275e6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_in_either_order(order):
    values = dict(zip(F[::order], (0.84 * PS, 0.83 * PS, 1.51 * PS)))
    assert supply.worst(values, F) == pytest.approx(1.51 * PS)


def test_worst_reads_each_frequency_not_the_first():
    assert supply.worst({225e6: 0.2 * PS, 250e6: 0.9 * PS, 275e6: 0.4 * PS}, F) == pytest.approx(0.9 * PS)


def test_worst_fails_on_a_missing_frequency():
    with pytest.raises(ValueError, match="275 MHz"):
        supply.worst({225e6: 0.8 * PS, 250e6: 0.8 * PS}, F)
    with pytest.raises(ValueError):
        supply.worst({}, F)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -0.1 * PS, "0.8e-12", None])
def test_worst_fails_on_a_garbled_value(bad):
    with pytest.raises(ValueError):
        supply.worst({225e6: 0.8 * PS, 250e6: bad, 275e6: 0.8 * PS}, F)


def test_shown_fails_on_a_block_figure_not_made():
    figs = [(name, 1.0) for name in supply.SHOWN]
    assert supply.shown(figs) == figs
    with pytest.raises(KeyError):
        supply.shown(figs[1:])


def test_unused_parameters_are_the_trim_cal_and_comparator_ones():
    assert set(modelbench.SUPPLY_UNUSED) <= set(modelparams.NAMES)
    assert all(n.startswith(("PFD_W", "PFD_ECAL", "CMP_")) for n in modelbench.SUPPLY_UNUSED)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")
def test_unmeasured_parameters_do_not_move_the_figure(tmp_path):
    from test_model_sv import params
    base = params(GI_DVDD=-24 * PS / 1.0, OC_DVREG=-69 * PS, HALF_SVREG=-1.5)
    zeroed = dict(base, **{name: 0.0 for name in modelbench.SUPPLY_UNUSED})
    got = []
    for name, p in (("a", base), ("b", zeroed)):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "model_params.svh").write_text(modelparams.svh_text(p, ["test set"]))
        got.append(modelsim.supply_pp(modelsim.Model(folder, folder), 250e6))
    assert got[0] > 0.1 * PS
    assert got[1] == got[0]
