#!/usr/bin/env python3
"""range: the oscillator and regulator bench."""
import copy
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import freerun  # noqa: E402
import measure  # noqa: E402
import simrun  # noqa: E402
import loop  # noqa: E402

FREF = 250e6
N_MULT = 16
CLOOP = 450e-15
# loop gain per reference cycle in the band that locks, at each end of the reference's range
KREFS = (225e6, 250e6, 275e6)
DG = 0.025  # half-width of the centre difference for g, V
# 2 ps steps (1 ps moved the top band's frequency by 0.3 %), 1.8 ns measured
STEP, TSTOP, TSKIP = "2p", 2.2e-9, 0.4e-9
T_SETTLE = 0.3e-9  # the realigned deck's first reference rise is at 0.5 ns
# review case C2: the band kept at one end of the temperature range, at the other
DRIFT_TEMPS = (0.0, 105.0)
DRIFT_FREFS = (225e6, 275e6)
# prescaler: 1.2 x the top is the row; fmax bisected on a log scale up to 3 x
DIV16_CYCLES = 56   # the first output rise within 16 cycles still leaves two whole periods
DIV16_START = 0.1e-9  # first input rise; ck's own start-up toggle lies in its first 5 ps
DIV16_SPAN = (1.2, 3.0)
DIV16_STEPS = 5     # (3 / 1.2) ** (1 / 32): the edge within 2.9 %
BAND_COLUMNS = ["corner", "temp_c", "wire_k", "band", "vctrl_v", "f_ghz"]


def k_loop(g, fref, icp, kc):
    """Loop gain per reference cycle, K = 8 g T icp / (C kc) with T = 1 / (16 fref) the output
    period at lock: g in 1/V, fref in Hz, icp in A (the pump's current measured at fref)."""
    return 8 * g * (1 / (N_MULT * fref)) * icp / (CLOOP * kc)


def lock_point(volts, periods, target):
    """(vctrl, g) where one band's tuning curve reaches the target period: ln T through the
    band's points as a cubic in vctrl, its crossing of ln target (clipped to the points' span),
    and g = -d ln T / d vctrl there."""
    v = np.asarray(volts, float)
    ln_t = np.log(np.asarray(periods, float))
    coef = np.polyfit(v, ln_t, min(3, len(v) - 1))
    grid = np.linspace(v.min(), v.max(), 4001)
    v_lock = float(grid[np.argmin(np.abs(np.polyval(coef, grid) - math.log(target)))])
    return v_lock, float(-np.polyval(np.polyder(coef), v_lock))


def pump_at(corner, vout, vmid, fref):
    """The pump's up and down currents (A) at out = vout (loop.pump_current), its reference
    clocked at fref."""
    return loop.pump_current(corner, vout, vmid, fref=fref)


def k_figures(corner, volts, band_periods, centres, vmid, pump=None):
    """Per reference frequency of KREFS: the band nearest 16 fref at vmid (as the band search
    keeps it), its lock vctrl and g on its tuning curve, the pump's current measured at that
    vctrl and fref (pump_at), and K; then the least and greatest K.
    Returns [(name, value)]."""
    pump = pump or pump_at
    figs, ks = [], []
    for fref in KREFS:
        target = 1 / (N_MULT * fref)
        band = freerun.nearest_band(centres, target)
        v_lock, g = lock_point(volts, band_periods[band], target)
        i_up, i_dn = pump(corner, v_lock, vmid, fref=fref)
        icp = 0.5 * (i_up + i_dn)
        k = k_loop(g, fref, icp, corner.kc)
        ks.append(k)
        tag = f"{fref / 1e6:.0f}"
        figs += [(f"band_{tag}", band), (f"vlock_{tag}_v", v_lock), (f"g_{tag}_per_v", g),
                 (f"icp_up_{tag}_ua", i_up * 1e6), (f"icp_dn_{tag}_ua", i_dn * 1e6),
                 (f"icp_{tag}_ua", icp * 1e6), (f"k_loop_{tag}", k)]
    figs += [("k_min", min(ks)), ("k_max", max(ks))]
    return figs


def regulator_levels(corner):
    """vreg, vmid, vlo, vhi (V) that the regulator gives at this corner, from a short run."""
    body = """Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xldo en vreg vmid vlo vhi vdd 0 ldo
Iload vreg 0 0.3m
.ic v(vreg)=0.55
.tran 10p 20n
.meas tran vreg_v avg v(vreg) from=15n to=20n
.meas tran vmid_v avg v(vmid) from=15n to=20n
.meas tran vlo_v avg v(vlo) from=15n to=20n
.meas tran vhi_v avg v(vhi) from=15n to=20n
"""
    deck = simrun.write_deck(corner, "levels", body)
    text, _ = simrun.run(deck)
    values = measure.meas_values(text, ["vreg_v", "vmid_v", "vlo_v", "vhi_v"])
    return values


def realigned_body(corner, band, vctrl, start_ic, cycles=3):
    """Upper half restarted by a 250 MHz reference, a's level-up clocking the arming counter."""
    tref = 1 / FREF
    ref = simrun.pwl_clock(tref, 0.5, 10e-12, cycles, 0.5e-9, corner.vdd)
    bits = [(band >> b) & 1 for b in (2, 1, 0)]
    return f"""Vdd vdd 0 {{vdd}}
Vrs vrs 0 {{vdd}}
Ven en 0 {{vdd}}
Vrefs refs 0 pwl({ref})
Xrb 0 vrs refs ref BUFx4_ASAP7_75t_L
Xldo en vreg vmid vlo vhi vdd 0 ldo
Xrg ref 0 g_u g_l vdd 0 refgate
Xh g_u vc b2 b1 b0 a gi vreg 0 ghalf
Vc vc 0 {vctrl:.6f}
{chr(10).join(f'Vb{b} b{b} 0 ' + ('{vdd}' if bit else '0') for b, bit in zip((2, 1, 0), bits))}
* a and gi each through a cal mux to its level-up, the other mux's off gate facing it
Xmf a gi 0 mf vreg vdd 0 calmux
Xmr gi a 0 mr vreg vdd 0 calmux
Cwmf mf 0 {{0.6f*wire_k*kc}}
Cwmr mr 0 {{0.6f*wire_k*kc}}
Xlf mf fb vreg vdd 0 lvlup
Xec fb g_u 0 arm clr vdd 0 edgecnt
Carm arm 0 {{1f*kc}}
Xoc a vreg ck vreg vdd 0 ocomb
Cck ck 0 {{2f*kc}}
* gi loaded as the other half's detector side loads it in the top level
Xog gi vreg cg vreg vdd 0 ocomb
Xlg mr rf vreg vdd 0 lvlup
Crf rf 0 {{2f*kc}}
Cwg gi 0 {{0.6f*wire_k*kc}}
Cwa a 0 {{0.6f*wire_k*kc}}
* the deck with the kit's reference buffer has no operating point that ngspice finds:
* uic, the regulator started from its own operating point, the half stopped (a = 1)
{start_ic}
.ic v(a)={{0.55*vdd/0.7}}
.tran 1p {0.5e-9 + cycles * tref:.4e} uic
.control
run
wrdata real.txt v(gi) v(a) v(fb) v(arm) v(vreg)
.endc
"""


def start_latency(data, vdd):
    """Mean L - H2 (s), the start latency less a's high phase (what the handover period sees),
    and the arming latency (s), over the runs of the realigned deck."""
    t, gi = data["gi"]
    _, a = data["a"]
    _, fb = data["fb"]
    _, arm = data["arm"]
    _, vreg = data["vreg"]
    half = 0.5 * float(np.mean(vreg))
    # runs started by the reference only: the deck starts with uic, and gi's first
    # picoseconds are the start-up of its driver, not a restart
    starts = measure.crossings(t, gi, half, "rise")
    starts = starts[starts > T_SETTLE]
    a_fall = measure.crossings(t, a, half, "fall")
    a_rise = measure.crossings(t, a, half, "rise")
    fb_rise = measure.crossings(t, fb, vdd / 2, "rise")
    arm_rise = measure.crossings(t, arm, vdd / 2, "rise")
    offsets, arms = [], []
    for g0 in starts:
        falls = a_fall[a_fall > g0][:8]
        rises = a_rise[a_rise > g0][:8]
        if len(falls) < 8 or len(rises) < 8:
            continue
        offsets.append((falls[0] - g0) - float(np.mean(falls[1:8] - rises[:7])))
        seventh = fb_rise[fb_rise > g0][6]
        after = arm_rise[arm_rise > seventh]
        if len(after) and after[0] < fb_rise[fb_rise > g0][7]:
            arms.append(after[0] - seventh)
    if not offsets or not arms:
        raise ValueError("realigned run: no whole run of 8 periods with its arm")
    return float(np.mean(offsets)), float(max(arms))


def divides_by(ck_rises, out_rises, n):
    """1 when every whole period of the divided clock holds exactly n input rises (and there
    are at least two such periods), else 0."""
    ck_rises, out_rises = np.asarray(ck_rises, float), np.asarray(out_rises, float)
    if out_rises.size < 3:
        return 0
    counts = [np.sum((ck_rises > a) & (ck_rises <= b)) for a, b in zip(out_rises, out_rises[1:])]
    return int(all(c == n for c in counts))


def div16_body(corner, freq, out="div.txt", cycles=DIV16_CYCLES):
    """The prescaler driven by the kit's BUFx4 at freq."""
    period = 1 / freq
    clk = simrun.pwl_clock(period, 0.5, min(10e-12, period / 6), cycles, DIV16_START, corner.vdd)
    return f"""Vdd vdd 0 {{vdd}}
Vcs vcs 0 {{vdd}}
Vck cks 0 pwl({clk})
Xb 0 vcs cks ck BUFx4_ASAP7_75t_L
Xdiv ck 0 pclk vdd 0 div16
Cp pclk 0 {{1f*kc}}
.tran 0.5p {DIV16_START + cycles * period:.4e} uic
.control
run
wrdata {out} v(ck) v(pclk)
.endc
"""


def divides_at(corner, freq, name):
    """1 when the prescaler driven at freq divides by 16 over the run, else 0. A run whose
    driver did not hand every input rise to ck counts as a fail: the prescaler was not tested."""
    out = f"{name}.txt"
    deck = simrun.write_deck(corner, name, div16_body(corner, freq, out), composites=["div16"])
    simrun.run(deck, outputs=[out])
    data = measure.read_wrdata(corner.dir / out, ["ck", "pclk"])
    t, ck = data["ck"]
    _, pclk = data["pclk"]
    ck_rise = measure.crossings(t, ck, corner.vdd / 2, "rise")
    p_rise = measure.crossings(t, pclk, corner.vdd / 2, "rise")
    if np.sum(ck_rise > DIV16_START / 2) != DIV16_CYCLES:
        return 0
    return divides_by(ck_rise, p_rise, 16)


def fmax_search(passes, lo, hi, steps):
    """Highest frequency where passes(f) holds, by `steps` bisections on a log scale between
    lo and hi. Returns (f, kind): kind "edge" when lo passes and hi fails (f passes, the edge
    within (hi / lo) ** (1 / 2 ** steps) above it); "lower_bound" when hi passes (f = hi);
    "upper_bound" when lo fails (f = lo, which already fails)."""
    if not lo < hi or steps < 0:
        raise ValueError(f"fmax search: bracket {lo:g} .. {hi:g}, {steps} steps")
    if not passes(lo):
        return lo, "upper_bound"
    if passes(hi):
        return hi, "lower_bound"
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        if passes(mid):
            lo = mid
        else:
            hi = mid
    return lo, "edge"


def margin_pct(f_lo, f_hi, fref):
    """Margin (%) of the target 16 fref inside a band's span, f_lo at vlo and f_hi at vhi:
    the lesser of (16 fref - f_lo) and (f_hi - 16 fref) over 16 fref. Negative when the target
    is outside, and never positive for a span that runs backwards (f_lo > f_hi)."""
    target = 16 * fref
    return 100 * min(target - f_lo, f_hi - target) / target


def header_at(text, temp):
    """The header's text with its one .temp line set to temp (C); ValueError without one."""
    pattern = re.compile(r"(?im)^[ \t]*\.temp\b.*$")
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"corner header: {len(found)} .temp lines, expected one")
    return pattern.sub(f".temp {temp:g}", text)


def at_temp(corner, temp):
    """The corner at another temperature: its header copied into a folder of the run with the
    .temp line replaced; that folder holds the corner's decks at this temperature."""
    other = copy.copy(corner)
    other.dir = corner.dir / f"t{temp:g}"
    other.dir.mkdir(exist_ok=True)
    other.header = other.dir / "header.spice"
    other.header.write_text(header_at(corner.header.read_text(), temp))
    other.temp = temp
    other.name = f"{corner.name} at {temp:g} C"
    return other


def write_points(path, corner, points):
    """The swept points [(temp, band, vctrl, f in Hz)] of a corner, one a line, as csv."""
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(BAND_COLUMNS)
        for temp, band, vctrl, freq in points:
            out.writerow([corner.name, f"{temp:g}", f"{corner.wire_k:g}", band,
                          f"{vctrl:.5f}", f"{freq * 1e-9:.5f}"])


def band_drift(corner, own):
    """Review case C2 at this corner's process, supply and passives: for each reference and
    each direction between DRIFT_TEMPS, the band kept at the first temperature (nearest in
    ratio at vmid) and its margin at the second. own: the main sweep's {"mid": periods at
    vmid per band, "span": {band: (f at vlo, f at vhi)}}, used where the corner's own
    temperature is one of DRIFT_TEMPS. Returns [(name, value)] to print."""
    data, corners, points = {}, {}, []
    for temp in DRIFT_TEMPS:
        if abs(corner.temp - temp) < 1e-6:
            data[temp] = own
            continue
        tc = corners[temp] = at_temp(corner, temp)
        levels = regulator_levels(tc)
        vmid = levels["vmid_v"]
        per, _ = freerun.periods(tc, [(b, vmid) for b in range(8)], "drift_mid",
                                 step=STEP, tstop=TSTOP, tskip=TSKIP)
        data[temp] = {"levels": levels, "mid": per, "span": {}}
        points += [(temp, b, vmid, 1 / p) for b, p in enumerate(per)]
    cases = []
    for first, second in (DRIFT_TEMPS, DRIFT_TEMPS[::-1]):
        for fref in DRIFT_FREFS:
            cases.append((first, second, fref, freerun.nearest_band(data[first]["mid"], 1 / (16 * fref))))
    for temp, tc in corners.items():
        need = sorted({band for _, second, _, band in cases if second == temp})
        if not need:
            continue
        vlo, vhi = data[temp]["levels"]["vlo_v"], data[temp]["levels"]["vhi_v"]
        per, _ = freerun.periods(tc, [(b, v) for b in need for v in (vlo, vhi)], "drift_span",
                                 step=STEP, tstop=TSTOP, tskip=TSKIP)
        for k, band in enumerate(need):
            data[temp]["span"][band] = (1 / per[2 * k], 1 / per[2 * k + 1])
            points += [(temp, band, vlo, 1 / per[2 * k]), (temp, band, vhi, 1 / per[2 * k + 1])]
    figures = []
    for temp in corners:
        for name, value in data[temp]["levels"].items():
            figures.append((f"{name[:-2]}_t{temp:g}_v", value))
    margins = []
    for first, second, fref, band in cases:
        f_lo, f_hi = data[second]["span"][band]
        margin = margin_pct(f_lo, f_hi, fref)
        margins.append(margin)
        tag = f"drift_{fref * 1e-6:.0f}_{first:g}to{second:g}"
        figures += [(f"{tag}_band", band), (f"{tag}_lo_ghz", f_lo * 1e-9),
                    (f"{tag}_hi_ghz", f_hi * 1e-9), (f"{tag}_margin_pct", margin)]
    figures.append(("band_drift_margin_pct", measure.least(margins)))
    write_points(corner.dir / "drift.csv", corner, points)
    return figures


def main():
    corner = simrun.Corner()
    # With doubled wires the specification's rows are the bands' alone; the prescaler, the
    # realigned half and the band drift run there when make wires2x asks (RANGE_ALL=1).
    bands_only = corner.wire_k != 1 and os.environ.get("RANGE_ALL") != "1"
    levels = regulator_levels(corner)
    vlo, vhi, vmid = levels["vlo_v"], levels["vhi_v"], levels["vmid_v"]
    for name, value in levels.items():
        print(f"{name} = {value:.4f}")
    volts = [vlo, vmid - DG, vmid + DG, vhi]
    ranges, centres, per_mid, points, spans, band_periods = [], [], [], [], {}, []
    for band in range(8):
        per, _ = freerun.periods(corner, [(band, v) for v in volts], f"band{band}",
                                 step=STEP, tstop=TSTOP, tskip=TSKIP)
        points += [(corner.temp, band, v, 1 / p) for v, p in zip(volts, per)]
        f_lo, f_hi = 1e-9 / per[0], 1e-9 / per[3]
        spans[band] = (1 / per[0], 1 / per[3])
        g = -(np.log(per[2]) - np.log(per[1])) / (2 * DG)
        t_c = float(np.exp(np.mean(np.log(per[1:3]))))
        ranges.append((min(f_lo, f_hi), max(f_lo, f_hi)))
        centres.append(t_c)
        per_mid.append(per[1:3])
        band_periods.append(list(per))
        print(f"fb{band}_lo_ghz = {f_lo:.4f}")
        print(f"fb{band}_hi_ghz = {f_hi:.4f}")
        print(f"g{band}_per_v = {g:.4f}")
    write_points(corner.dir / "bands.csv", corner, points)
    print(f"fmin_ghz = {min(r[0] for r in ranges):.4f}")
    print(f"fmax_ghz = {max(r[1] for r in ranges):.4f}")
    # adjacent codes, as the band search steps them: a band out of order shows as a gap
    print(f"overlap_pct = {measure.least(measure.band_overlaps_pct(ranges)):.3f}")

    if bands_only:
        return 0

    # loop gain in the band that locks at 225, 250 and 275 MHz, the pump's current measured at
    # each lock point
    for name, value in k_figures(corner, volts, band_periods, centres, vmid):
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")

    target = 1 / (16 * FREF)
    band = freerun.nearest_band(centres, target)
    g_b = -(np.log(per_mid[band][1]) - np.log(per_mid[band][0])) / (2 * DG)
    v_4g = float(np.clip(vmid + np.log(centres[band] / target) / g_b, vlo, vhi))
    deck = simrun.write_deck(corner, "realigned", realigned_body(corner, band, v_4g, freerun.ldo_start(corner, "xldo")[0]),
                             composites=["ghalf", "edgecnt"])
    simrun.run(deck, outputs=["real.txt"])
    data = measure.read_wrdata(corner.dir / "real.txt", ["gi", "a", "fb", "arm", "vreg"])
    offset, arm = start_latency(data, corner.vdd)
    print(f"realigned_band = {band}")
    print(f"realigned_vctrl_v = {v_4g:.4f}")
    print(f"l_minus_h2_ps = {offset * 1e12:.3f}")
    print(f"arm_latency_ps = {arm * 1e12:.3f}")

    ftop = max(r[1] for r in ranges) * 1e9
    tried = {}

    def passes(freq):
        if freq not in tried:
            tried[freq] = divides_at(corner, freq, "div16" if not tried else f"div16_{len(tried)}")
        return tried[freq]

    ok = passes(DIV16_SPAN[0] * ftop)
    print(f"ftop_ghz = {ftop * 1e-9:.4f}")
    print(f"div16_test_ghz = {DIV16_SPAN[0] * ftop * 1e-9:.4f}")
    print(f"div16_ok = {ok}")
    if ok:
        fmax, kind = fmax_search(passes, DIV16_SPAN[0] * ftop, DIV16_SPAN[1] * ftop, DIV16_STEPS)
    else:
        # below the row: the edge between the top and 1.2 x the top
        fmax, kind = fmax_search(passes, ftop, DIV16_SPAN[0] * ftop, DIV16_STEPS)
    print(f"div16_fmax_ghz = {fmax * 1e-9:.4f}")
    print(f"div16_margin = {fmax / ftop:.4f}")
    bound = {"lower_bound": "a lower bound: the top of the search passed",
             "upper_bound": "an upper bound: the bottom of the search failed"}
    if kind in bound:
        print(f"div16_fmax_ghz is {bound[kind]}")

    # C2: at 0 and 105 C only what it needs (vmid of every band, the spans of the bands
    # kept); the main sweep stands for the corner's own temperature, its centre the mean of
    # vmid -+ DG in ln T
    own = {"levels": levels, "mid": centres, "span": spans}
    for name, value in band_drift(corner, own):
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simrun.SimError, ValueError) as error:
        print(f"range: {error}", file=sys.stderr)
        sys.exit(1)
