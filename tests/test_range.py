"""Tests of the range bench's band-drift check, prescaler search and tuning-curve plot."""
import math
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import plot_range  # noqa: E402
import range as rangebench  # noqa: E402

HEADER = """* tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1 rshunt=1e12 abstol=1e-10
.temp 25
.param vdd=0.7
.param wire_k=1
"""


# ---- margin and least-of ------------------------------------------------------------------

def test_margin_inside_is_the_nearer_end():
    # 16 x 250 MHz = 4 GHz in 3.8-4.4 GHz: 0.2 GHz to the low end
    assert rangebench.margin_pct(3.8e9, 4.4e9, 250e6) == pytest.approx(5.0)
    assert rangebench.margin_pct(3.6e9, 4.2e9, 250e6) == pytest.approx(5.0)
    assert rangebench.margin_pct(3.6e9, 4.4e9, 250e6) == pytest.approx(10.0)


def test_margin_outside_is_negative():
    assert rangebench.margin_pct(4.2e9, 4.8e9, 250e6) == pytest.approx(-5.0)   # target below
    assert rangebench.margin_pct(3.0e9, 3.8e9, 250e6) == pytest.approx(-5.0)   # target above


def test_margin_of_a_swapped_span_is_never_positive():
    assert rangebench.margin_pct(4.4e9, 3.6e9, 250e6) == pytest.approx(-10.0)
    assert rangebench.margin_pct(4.1e9, 3.9e9, 250e6) <= 0


@pytest.mark.parametrize("values", [[3.5, -1.25, 7.0], [7.0, -1.25, 3.5]])
def test_least_in_both_orders(values):
    assert rangebench.measure.least(values) == -1.25


# ---- the drift check on a fake half -----------------------------------------------------------

def fake_freq(band, vctrl, temp):
    """f (Hz) of a made-up half: 3 GHz + 0.5 GHz a band at vmid 0.35 V, +-25 % from vlo to
    vhi, 5 % faster at 0 C and 5 % slower at 105 C than at 52.5 C."""
    return (3.0 + 0.5 * band) * 1e9 * (1 + 2 * (vctrl - 0.35)) * (1 + 0.05 * (52.5 - temp) / 52.5)


@pytest.fixture
def fake_half(monkeypatch, tmp_path):
    runs = []

    def periods(corner, points, name, **_):
        runs.append((corner.temp, name, list(points)))
        return [1 / fake_freq(b, v, corner.temp) for b, v in points], [0.55] * len(points)

    def levels(corner):
        return {"vreg_v": 0.55, "vmid_v": 0.35, "vlo_v": 0.225, "vhi_v": 0.475}

    monkeypatch.setattr(rangebench.freerun, "periods", periods)
    monkeypatch.setattr(rangebench, "regulator_levels", levels)
    header = tmp_path / "header.spice"
    header.write_text(HEADER)

    def corner(temp):
        return types.SimpleNamespace(header=header, dir=tmp_path, name="tt", temp=temp, wire_k=1.0)

    return corner, runs


def own_sweep(temp):
    """What the main sweep hands over at its own temperature, from the same fake half."""
    return {"levels": None, "mid": [1 / fake_freq(b, 0.35, temp) for b in range(8)],
            "span": {b: (fake_freq(b, 0.225, temp), fake_freq(b, 0.475, temp)) for b in range(8)}}


# worked by hand from fake_freq: at 0 C the vmid frequencies are 3.15, 3.675, 4.2, 4.725 GHz
# (bands 0-3), at 105 C 2.85, 3.325, 3.8, 4.275, 4.75 GHz; 3.6 GHz keeps band 1 at 0 C and
# band 2 at 105 C, 4.4 GHz band 2 at 0 C and band 3 at 105 C. Spans are 0.75-1.25 x vmid.
EXPECTED = {
    "drift_225_0to105": (1, (4.15625 - 3.6) / 3.6),         # band 1 at 105 C: 2.494-4.156 GHz
    "drift_275_0to105": (2, (4.75 - 4.4) / 4.4),            # band 2 at 105 C: 2.85-4.75 GHz
    "drift_225_105to0": (2, (3.6 - 3.15) / 3.6),            # band 2 at 0 C: 3.15-5.25 GHz
    "drift_275_105to0": (3, (4.4 - 3.54375) / 4.4),         # band 3 at 0 C: 3.544-5.906 GHz
}


def check_figures(figures):
    got = dict(figures)
    for tag, (band, share) in EXPECTED.items():
        assert got[f"{tag}_band"] == band, tag
        assert got[f"{tag}_margin_pct"] == pytest.approx(100 * share, abs=1e-6), tag
    assert got["band_drift_margin_pct"] == pytest.approx(100 * (4.75 - 4.4) / 4.4)
    return got


def test_drift_at_25c_runs_both_temperatures(fake_half):
    corner, runs = fake_half
    got = check_figures(rangebench.band_drift(corner(25.0), own=None))
    assert [(t, name) for t, name, _ in runs] == [(0.0, "drift_mid"), (105.0, "drift_mid"),
                                                  (0.0, "drift_span"), (105.0, "drift_span")]
    # the spans only of the bands kept at the other temperature
    assert runs[2][2] == [(2, 0.225), (2, 0.475), (3, 0.225), (3, 0.475)]
    assert runs[3][2] == [(1, 0.225), (1, 0.475), (2, 0.225), (2, 0.475)]
    assert got["vmid_t105_v"] == 0.35


@pytest.mark.parametrize("own_temp", [0.0, 105.0])
def test_drift_reuses_the_corners_own_temperature(fake_half, own_temp):
    corner, runs = fake_half
    check_figures(rangebench.band_drift(corner(own_temp), own=own_sweep(own_temp)))
    assert {t for t, _, _ in runs} == {105.0 - own_temp}
    assert [name for _, name, _ in runs] == ["drift_mid", "drift_span"]


def test_drift_writes_its_points(fake_half, tmp_path):
    corner, _ = fake_half
    rangebench.band_drift(corner(105.0), own=own_sweep(105.0))
    lines = (tmp_path / "drift.csv").read_text().splitlines()
    assert lines[0] == ",".join(rangebench.BAND_COLUMNS)
    assert len(lines) == 1 + 8 + 4       # vmid of every band, vlo and vhi of bands 2 and 3 at 0 C


# ---- the header at another temperature ------------------------------------------------------

def test_header_at_replaces_the_temperature_only():
    text = rangebench.header_at(HEADER, 105.0)
    assert ".temp 105\n" in text and ".temp 25" not in text
    assert text.replace(".temp 105", ".temp 25") == HEADER


@pytest.mark.parametrize("text", [HEADER.replace(".temp 25\n", ""), HEADER + ".temp 0\n", ""])
def test_header_without_one_temp_line_fails(text):
    with pytest.raises(ValueError):
        rangebench.header_at(text, 0.0)


def test_at_temp_writes_its_own_header(fake_half, tmp_path):
    corner, _ = fake_half
    hot = rangebench.at_temp(corner(25.0), 105.0)
    assert hot.dir == tmp_path / "t105" and hot.temp == 105.0
    assert ".temp 105" in hot.header.read_text()
    assert (tmp_path / "header.spice").read_text() == HEADER


# ---- the prescaler's highest frequency --------------------------------------------------------

def counted(edge):
    calls = []

    def passes(f):
        calls.append(f)
        return f <= edge
    return passes, calls


@pytest.mark.parametrize("edge", [7.3e9, 13.9e9])
def test_fmax_search_finds_a_known_edge(edge):
    passes, calls = counted(edge)
    f, kind = rangebench.fmax_search(passes, 6e9, 15e9, 5)
    assert kind == "edge"
    assert edge / (15 / 6) ** (1 / 32) <= f <= edge
    assert len(calls) == 2 + 5


def test_fmax_search_bounds():
    assert rangebench.fmax_search(counted(20e9)[0], 6e9, 15e9, 5) == (15e9, "lower_bound")
    assert rangebench.fmax_search(counted(5e9)[0], 6e9, 15e9, 5) == (6e9, "upper_bound")
    with pytest.raises(ValueError):
        rangebench.fmax_search(counted(7e9)[0], 15e9, 6e9, 5)


def test_divides_at_fails_a_run_whose_driver_dropped_edges(monkeypatch, tmp_path):
    period = 100e-12
    t = np.arange(0, (rangebench.DIV16_CYCLES + 1) * period, 1e-12)
    ck = 0.7 * ((np.mod(t, period) < period / 2) & (t >= period))    # rises at 100 ps, 200 ps ..
    ck[(t > 1e-12) & (t < 5e-12)] = 0.7     # the driver's start-up toggle, not an input rise
    pclk = 0.7 * (np.mod(t + period / 4, 16 * period) < 8 * period)
    corner = types.SimpleNamespace(dir=tmp_path, vdd=0.7)
    monkeypatch.setattr(rangebench.simrun, "write_deck", lambda *a, **k: tmp_path / "x.sp")
    monkeypatch.setattr(rangebench.simrun, "run", lambda *a, **k: ("", 0))
    wave = {"ck": (t, ck), "pclk": (t, pclk)}
    monkeypatch.setattr(rangebench.measure, "read_wrdata", lambda *a, **k: wave)
    assert measure_rises(t, ck) == rangebench.DIV16_CYCLES + 1
    assert rangebench.divides_at(corner, 1 / period, "d") == 1
    wave["ck"] = (t, np.where(t > 20 * period, ck, 0.7))     # the first 20 input rises lost
    assert rangebench.divides_at(corner, 1 / period, "d") == 0
    wave["ck"] = (t, np.where(t < 55.5 * period, ck, 0.7))    # the last input rise lost
    assert rangebench.divides_at(corner, 1 / period, "d") == 0


def measure_rises(t, v):
    return rangebench.measure.crossings(t, v, 0.35, "rise").size


# ---- bands.csv and the plot -------------------------------------------------------------------

def write_sweep(folder, corner="tt", temp=25.0):
    c = types.SimpleNamespace(name=corner, wire_k=1.0)
    points = [(temp, b, v, fake_freq(b, v, temp)) for b in range(8) for v in (0.475, 0.225, 0.35)]
    rangebench.write_points(folder / "bands.csv", c, points)


def test_bands_round_trip(tmp_path):
    write_sweep(tmp_path)
    label, curves = plot_range.read_bands(tmp_path / "bands.csv")
    assert label == "tt, 25 C"
    assert sorted(curves) == list(range(8))
    v, f = zip(*curves[3])
    assert v == (0.225, 0.35, 0.475)
    assert f[2] == pytest.approx(fake_freq(3, 0.475, 25.0) * 1e-9, rel=1e-5)


@pytest.mark.parametrize("damage", [
    lambda s: s.replace("f_ghz", "f_hz"),                 # other columns
    lambda s: s.replace(",0.350", ",0.3.5", 1),           # garbled number
    lambda s: s.replace("\n", "\n,,\n", 1),               # short line
    lambda s: "\n".join(l for l in s.splitlines() if ",5," not in l) + "\n",   # band 5 missing
    lambda s: s.replace("tt,25,1,7", "ss,105,1,7"),      # two corners in one file
    lambda s: s.replace("tt,25,1,2,", "tt,25,1,9,", 1),    # band outside 0-7
    lambda s: "",
])
def test_garbled_bands_file_fails(tmp_path, damage):
    write_sweep(tmp_path)
    path = tmp_path / "bands.csv"
    path.write_text(damage(path.read_text()))
    with pytest.raises(ValueError):
        plot_range.read_bands(path)


def test_missing_bands_file_fails(tmp_path):
    with pytest.raises(OSError):
        plot_range.read_bands(tmp_path / "bands.csv")


def test_plot_script_exits_nonzero_without_its_files(tmp_path):
    good = tmp_path / "tt"
    good.mkdir()
    write_sweep(good)
    out = tmp_path / "bands.png"
    done = subprocess.run([sys.executable, str(BENCHES / "plot_range.py"), str(out), str(good),
                           str(tmp_path / "ss")], capture_output=True, text=True)
    assert done.returncode != 0 and "bands.csv" in done.stderr
    assert not out.exists()


def test_plot_script_draws_three_panels(tmp_path):
    folders = []
    for name, temp in (("tt", 25.0), ("ss", 105.0), ("ff", 0.0)):
        folder = tmp_path / name
        folder.mkdir()
        write_sweep(folder, name, temp)
        folders.append(str(folder))
    out = tmp_path / "bands.png"
    done = subprocess.run([sys.executable, str(BENCHES / "plot_range.py"), str(out), *folders],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert 5e3 < out.stat().st_size < 200e3


# ---- loop gain in the locked band -----------------------------------------------------------

def test_k_loop_known_answers():
    # 8 g T icp / (C kc), T = 1 / (16 fref): 8 * 2 * 0.25 ns * 45 uA / 450 fF = 0.4
    assert rangebench.k_loop(2.0, 250e6, 45e-6, 1.0) == pytest.approx(0.4, rel=1e-12)
    # 225 MHz at ss's kc: 8 * 2 * (1 / 3.6 GHz) * 40.5 uA / 540 fF = 1 / 3
    assert rangebench.k_loop(2.0, 225e6, 40.5e-6, 1.2) == pytest.approx(1 / 3, rel=1e-12)
    # 275 MHz at ff's kc: 8 * 1.5 * (1 / 4.4 GHz) * 33 uA / 360 fF = 0.25
    assert rangebench.k_loop(1.5, 275e6, 33e-6, 0.8) == pytest.approx(0.25, rel=1e-12)


@pytest.mark.parametrize("args", [(2.0, 250e6, 90e-6, 1.0),    # twice the current
                                  (2.0, 225e6, 45e-6, 1.0),     # 225 MHz for 250
                                  (2.0, 250e6, 45e-6, 1.2)])    # another corner's kc
def test_k_loop_is_not_the_known_answer_for_other_inputs(args):
    assert rangebench.k_loop(*args) != pytest.approx(0.4, rel=1e-3)


def test_lock_point_on_an_exponential_curve():
    # T = 250 ps * exp(-1.8 (v - 0.35)): the target 4 GHz (250 ps) at 0.35 V, g 1.8
    volts = [0.225, 0.325, 0.375, 0.475]
    per = [250e-12 * math.exp(-1.8 * (v - 0.35)) for v in volts]
    v, g = rangebench.lock_point(volts, per, 250e-12)
    assert v == pytest.approx(0.35, abs=1e-4)
    assert g == pytest.approx(1.8, rel=1e-6)
    # a target out of reach is clipped to the end of the span
    v, _ = rangebench.lock_point(volts, per, 100e-12)
    assert v == pytest.approx(0.475)


def fake_pump(icp_per_hz):
    """A pump whose current is icp_per_hz * fref (both sides), recording its calls."""
    calls = []

    def pump(corner, vout, vmid, fref):
        calls.append((vout, vmid, fref))
        return icp_per_hz * fref, icp_per_hz * fref
    return pump, calls


def test_k_figures_per_reference_frequency():
    corner = types.SimpleNamespace(kc=1.0)
    volts = [0.225, 0.325, 0.375, 0.475]
    # two bands, g 2.0 each; band 0 centred on 3.6 GHz, band 1 on 4.4 GHz
    band_periods, centres = [], []
    for f_c in (3.6e9, 4.4e9):
        per = [math.exp(-2.0 * (v - 0.35)) / f_c for v in volts]
        band_periods.append(per)
        centres.append(1 / f_c)
    pump, calls = fake_pump(0.18e-12)      # 45 uA at 250 MHz
    figs = dict(rangebench.k_figures(corner, volts, band_periods, centres, 0.35, pump=pump))
    assert [c[2] for c in calls] == list(rangebench.KREFS)
    assert figs["band_225"] == 0 and figs["band_275"] == 1
    assert figs["vlock_225_v"] == pytest.approx(0.35, abs=1e-4)
    assert figs["icp_250_ua"] == pytest.approx(45.0)
    # K = g icp / (2 fref C) = 2 * 0.18 pC / 0.9 pF = 0.4 at every fref: the law the reference keeps
    for tag in ("225", "250", "275"):
        assert figs[f"g_{tag}_per_v"] == pytest.approx(2.0, rel=1e-4)
        assert figs[f"k_loop_{tag}"] == pytest.approx(0.4, rel=1e-3)
    assert figs["k_min"] == pytest.approx(0.4, rel=1e-3)
    assert figs["k_max"] == pytest.approx(0.4, rel=1e-3)


def test_k_figures_catch_a_fixed_current():
    # a pump whose current does not follow fref: K falls as 1/fref, 0.4 * 250/275 at 275 MHz
    corner = types.SimpleNamespace(kc=1.0)
    volts = [0.225, 0.325, 0.375, 0.475]
    per = [math.exp(-2.0 * (v - 0.35)) / 4e9 for v in volts]

    def pump(corner, vout, vmid, fref):
        return 45e-6, 45e-6
    figs = dict(rangebench.k_figures(corner, volts, [per], [0.25e-9], 0.35, pump=pump))
    assert figs["k_loop_275"] == pytest.approx(0.4 * 250 / 275, rel=1e-3)
    assert figs["k_min"] == pytest.approx(0.4 * 250 / 275, rel=1e-3)
    assert figs["k_max"] == pytest.approx(0.4 * 250 / 225, rel=1e-3)
