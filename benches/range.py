#!/usr/bin/env python3
"""range: the oscillator and regulator bench."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import freerun  # noqa: E402
import measure  # noqa: E402
import simrun  # noqa: E402

FREF = 250e6
ICP = 50e-6
CLOOP = 600e-15
DG = 0.025  # half-width of the centre difference for g, V
# 2 ps steps (1 ps moved the top band's frequency by 0.3 %), 1.8 ns measured
STEP, TSTOP, TSKIP = "2p", 2.2e-9, 0.4e-9
T_SETTLE = 0.3e-9  # the realigned deck's first reference rise is at 0.5 ns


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


def div16_body(corner, freq, cycles=40):
    """The prescaler driven by the kit's BUFx4 at freq."""
    period = 1 / freq
    clk = simrun.pwl_clock(period, 0.5, min(10e-12, period / 6), cycles, 0.1e-9, corner.vdd)
    return f"""Vdd vdd 0 {{vdd}}
Vcs vcs 0 {{vdd}}
Vck cks 0 pwl({clk})
Xb 0 vcs cks ck BUFx4_ASAP7_75t_L
Xdiv ck 0 pclk vdd 0 div16
Cp pclk 0 {{1f*kc}}
.tran 0.5p {0.1e-9 + cycles * period:.4e} uic
.control
run
wrdata div.txt v(ck) v(pclk)
.endc
"""


def main():
    corner = simrun.Corner()
    levels = regulator_levels(corner)
    vlo, vhi, vmid = levels["vlo_v"], levels["vhi_v"], levels["vmid_v"]
    for name, value in levels.items():
        print(f"{name} = {value:.4f}")
    volts = [vlo, vmid - DG, vmid + DG, vhi]
    ranges, centres, per_mid = [], [], []
    for band in range(8):
        per, _ = freerun.periods(corner, [(band, v) for v in volts], f"band{band}",
                                 step=STEP, tstop=TSTOP, tskip=TSKIP)
        f_lo, f_hi = 1e-9 / per[0], 1e-9 / per[3]
        g = -(np.log(per[2]) - np.log(per[1])) / (2 * DG)
        t_c = float(np.exp(np.mean(np.log(per[1:3]))))
        k = 8 * g * t_c * ICP / (CLOOP * corner.kc)
        ranges.append((min(f_lo, f_hi), max(f_lo, f_hi)))
        centres.append(t_c)
        per_mid.append(per[1:3])
        print(f"fb{band}_lo_ghz = {f_lo:.4f}")
        print(f"fb{band}_hi_ghz = {f_hi:.4f}")
        print(f"g{band}_per_v = {g:.4f}")
        print(f"k{band} = {k:.4f}")
    print(f"fmin_ghz = {min(r[0] for r in ranges):.4f}")
    print(f"fmax_ghz = {max(r[1] for r in ranges):.4f}")
    # adjacent codes, as the band search steps them: a band out of order shows as a gap
    print(f"overlap_pct = {measure.least(measure.band_overlaps_pct(ranges)):.3f}")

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
    ftest = 1.2 * ftop
    deck = simrun.write_deck(corner, "div16", div16_body(corner, ftest), composites=["div16"])
    simrun.run(deck, outputs=["div.txt"])
    data = measure.read_wrdata(corner.dir / "div.txt", ["ck", "pclk"])
    t, ck = data["ck"]
    _, pclk = data["pclk"]
    ck_rise = measure.crossings(t, ck, corner.vdd / 2, "rise")
    p_rise = measure.crossings(t, pclk, corner.vdd / 2, "rise")
    ok = divides_by(ck_rise, p_rise, 16)
    print(f"ftop_ghz = {ftop * 1e-9:.4f}")
    print(f"div16_test_ghz = {ftest * 1e-9:.4f}")
    print(f"div16_ok = {ok}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simrun.SimError, ValueError) as error:
        print(f"range: {error}", file=sys.stderr)
        sys.exit(1)
