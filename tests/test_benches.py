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


def realigned(l_offset, arm_delay):
    """gi rises at 1 ns; a falls at L = T/2 + l_offset, then toggles every T/2 = 125 ps;
    fb follows a's rises (vdd level); arm rises arm_delay after fb's 7th rise."""
    th, vreg, vdd = 125e-12, 0.55, 0.7
    t = np.arange(0, 4e-9, 0.25e-12)
    g0 = 1e-9
    toggles = [g0 + th + l_offset + k * th for k in range(16)]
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
