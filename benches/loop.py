#!/usr/bin/env python3
"""loop: the whole clock multiplier closed on transistors at one corner."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import freerun  # noqa: E402
import measure  # noqa: E402
import simrun  # noqa: E402
import model as modelbench  # noqa: E402
import modelsim  # noqa: E402

FREF = 250e6
DUTY = 0.5005
EDGE = 10e-12
N_MULT = 16
CLOOP = 450e-15
E_START = 30e-12     # starting phase error of each half
STEP = 20e-12        # reference phase step: rising edges only
# cycles of the step's response on transistors (the lower half meets the step one cycle
# before the upper: two cycles before cycle 0 are kept)
STEP_BEFORE, STEP_AFTER = 2, 4
T_START = 0.5e-9     # first reference rise
G_GUESS = 2.0        # 1/V: centres the restart fit before the fit gives g
# Run 2 starts where run 1 ended; the stand-ins' fit (t8 within 1 ps of the transistors') and
# run 1's own settling leave up to about 2 ps, settled in at least two cycles at the measured
# cycles' step.
E_RESIDUAL = 2e-12
SETTLE_FINE = 2
FIT_DV = 0.03        # V either side of the restart fit's centre
SETTLE_MIN, SETTLE_MAX = 4, 20
NAMES = ["ref", "ckout", "a_u", "a_l", "gi_u", "gi_l", "vctrl_u", "vctrl_l", "vdd", "ivdd", "vreg"]
VECTORS = ("v(ref) v(ckout) v(xdut.a_u) v(xdut.a_l) v(xdut.gi_u) v(xdut.gi_l) v(xdut.vctrl_u) "
           "v(xdut.vctrl_l) v(vdd) i(vdd) v(xdut.vreg)")


def choose_band(corner):
    """The band whose free-running period at vmid is nearest Tref/16, as the band search
    keeps the nearer; its period and regulator current there, and the regulator's levels."""
    _, levels = freerun.ldo_start(corner, "xldo")
    vmid = levels["vmid"]
    at_mid, _, amps = freerun.periods_currents(corner, [(band, vmid) for band in range(8)], "bands",
                                               tstop=1.8e-9)
    band = freerun.nearest_band(at_mid, 1 / (FREF * N_MULT))
    return band, at_mid, amps[band], vmid


def presets(volts, t8, duty=DUTY, e_start=E_START):
    """The restart law ln t8 = a + b*v fitted on restarted halves, and from it the vctrl of
    each half for its starting error: the upper half runs duty*Tref, slow by e_start; the
    lower (1-duty)*Tref, fast by e_start. Returns (g, v_lock, vu, vl)."""
    g, a, b = freerun.fit_log_period(volts, t8)
    if not b < 0:
        raise ValueError(f"restarted halves do not speed up with vctrl (d ln t8/dv = {b:.3g} /V)")
    tref = 1 / FREF

    def at(t):
        return (math.log(t) - a) / b
    return g, at(tref / 2), at(duty * tref + e_start), at((1 - duty) * tref - e_start)


def pump_current(corner, vout, vmid, width=300e-12, fref=FREF):
    """The pump's up and down currents (A) at out = vout into the loop capacitor: one pulse of
    each, `width` long, from the pump's operating point with out held at vout; its reference
    clocked at fref and started settled, the pulses after four reference cycles."""
    lead = 4 / fref
    t1, t2 = lead + 0.2e-9, lead + 0.9e-9
    on = [(t1, t1 + width), (t2, t2 + width)]

    def pulse(k, high, low):
        a, b = on[k]
        return f"pwl(0 {low} {a:.4e} {low} {a + 10e-12:.4e} {high} {b:.4e} {high} {b + 10e-12:.4e} {low})"
    ref = "\n".join(freerun.ref_clock(fref))
    body = f"""Vdd vdd 0 {{vdd}}
Vvp vp 0 {vmid:.6f}
{ref}
Xsc ref vdd ib ib2 vdd 0 scref
{freerun.scref_ic(corner, "xsc", fref)}
* the other pump's bias diode
{freerun.bias_diode("N2", "ib2")}
Vup up 0 {pulse(0, '{vdd}', 0)}
Vupb upb 0 {pulse(0, 0, '{vdd}')}
Vdn dn 0 {pulse(1, '{vdd}', 0)}
Vdnb dnb 0 {pulse(1, 0, '{vdd}')}
Xcp up dn upb dnb vdd 0 vp ib out vdd 0 cp
Cl out 0 {{450f*kc}}
.ic v(out)={vout:.6f}
* the pump's nodes held at its own operating point: left free, the operating point found with
* the reference sometimes starved both mirrors (range at tt, 275 MHz: up -3.1 uA, dn 7.6 uA)
{freerun.cp_start(corner, "xcp", vout, vmid, fref=fref)}
.tran 1p {lead + 1.4e-9:.5e} 0 5p
.meas tran v0 avg v(out) from={lead + 0.10e-9:.5e} to={lead + 0.18e-9:.5e}
.meas tran v1 avg v(out) from={lead + 0.70e-9:.5e} to={lead + 0.80e-9:.5e}
.meas tran v2 avg v(out) from={lead + 1.30e-9:.5e} to={lead + 1.40e-9:.5e}
"""
    text, _ = simrun.run(simrun.write_deck(corner, "pump", body))
    v = measure.meas_values(text, ["v0", "v1", "v2"])
    c = CLOOP * corner.kc
    return (v["v1"] - v["v0"]) * c / width, (v["v1"] - v["v2"]) * c / width


def settle_cycles(k_loop, e_start=E_START, least=SETTLE_MIN):
    """Reference cycles to settle before the measured ones: until the start error has fallen
    to 1.5 ps and its step per cycle to 0.3 ps at the loop's gain k_loop (per cycle)."""
    if not 0 < k_loop < 1:
        raise ValueError(f"loop gain {k_loop:.3g} a cycle: no monotonic settling to plan for")
    e_end = min(1.5e-12, 0.3e-12 / k_loop)
    n = math.ceil(math.log(e_end / e_start) / math.log(1 - k_loop))
    return min(max(n, least), SETTLE_MAX)


def ref_pwl(cycles, vdd, step_from=None, step=STEP):
    """The reference: rises at T_START + k*Tref (+ step from rise step_from on), falls at
    duty*Tref after each unstepped rise, 10 ps edges; `cycles` whole cycles."""
    tref = 1 / FREF
    points = [(0.0, 0.0)]
    for k in range(cycles):
        rise = T_START + k * tref + (step if step_from is not None and k >= step_from else 0.0)
        fall = T_START + k * tref + DUTY * tref
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def loop_body(corner, band, vu, vl, cycles, start_ic, out="loop.txt", step_from=None):
    """The closed-loop deck's body: stimulus, the top level, loads, run and saved vectors.
    The record ends a quarter cycle after the last reference rise."""
    tref = 1 / FREF
    # frun holds both loops reset and is released while ref is high: the lower half's first
    # run starts whole at the first ref fall, the upper half's at the second ref rise
    frun_off = T_START + 0.5 * DUTY * tref
    bits = [(band >> b) & 1 for b in (2, 1, 0)]
    trim = "Vtu4 tu4 0 {vdd}\nVtu3 tu3 0 0\nVtu2 tu2 0 0\nVtu1 tu1 0 0\nVtu0 tu0 0 0\n" \
           "Vtl4 tl4 0 {vdd}\nVtl3 tl3 0 0\nVtl2 tl2 0 0\nVtl1 tl1 0 0\nVtl0 tl0 0 0"
    tstop = T_START + (cycles + 0.25) * tref
    return f"""
* IP supply (measured), the reference driver's and the clock driver's own supplies
Vdd vdd 0 {{vdd}}
Vdrv vdrv 0 {{vdd}}
Vrefsup vrefsup 0 {{vdd}}
* reference through the divide-by-two's driver
Vrefs refs 0 pwl({ref_pwl(cycles + 1, corner.vdd, step_from)})
Xrbuf 0 vrefsup refs ref BUFx4_ASAP7_75t_L
* band preset, trims at code 16 (zero), pump on, no preset, no cal, regulator on
{''.join(f'Vb{b} band{b} 0 ' + ('{vdd}' if bit else '0') + chr(10) for b, bit in zip((2, 1, 0), bits))}{trim}
Vfrun frun 0 pwl(0 {{vdd}} {frun_off:.4e} {{vdd}} {frun_off + 10e-12:.4e} 0)
Vcpen cpen 0 {{vdd}}
Vpre preset 0 0
Vplo prelo 0 0
Vphi prehi 0 0
Vcal cal 0 0
Vcmpclk cmpclk 0 0
Vldo ldo_en 0 {{vdd}}
Xdut ref ckout frun cpen preset prelo prehi cal cmpclk band2 band1 band0 tu4 tu3 tu2 tu1 tu0 tl4 tl3 tl2 tl1 tl0
+ ldo_en pclk late_u early_u late_l early_l cmp_u cmp_l vdd 0 clockmult
* the link's clock driver, on its own supply, into 20 fF
Xdrv 0 vdrv ckout ckdrv BUFx12f_ASAP7_75t_L
Cdrv ckdrv 0 20f
Cpclk pclk 0 1f
* from the operating point, blocks held at their own, halves stopped, vctrl preset
{start_ic}
.ic v(xdut.vctrl_u)={vu:.6f} v(xdut.vctrl_l)={vl:.6f}
{freerun.OPTIONS}
.save {VECTORS}
.tran 1.25p {tstop:.4e}
.control
run
wrdata {out} {VECTORS}
.endc
"""


def run_loop(corner, name, band, vu, vl, cycles, load=freerun.I_HALF, step_from=None):
    """One closed-loop run; returns (wrdata dict, wall seconds). load: the regulator's dc load
    at its starting operating point, the running half's current."""
    # at t = 0 ref and ckout are low (both halves stopped)
    start_ic = freerun.kit_start(corner, "BUFx4_ASAP7_75t_L", "xrbuf", 0) + "\n" + \
        freerun.kit_start(corner, "BUFx12f_ASAP7_75t_L", "xdrv", 0)
    ldo_ic, levels = freerun.ldo_start(corner, "xdut.xldo", load)
    start_ic += "\n" + ldo_ic + f"\n.ic v(xdut.a_u)={levels['vreg']:.6g} v(xdut.a_l)={levels['vreg']:.6g}"
    start_ic += "\n" + freerun.cp_start(corner, "xdut.xcpu", vu, levels["vmid"])
    start_ic += "\n" + freerun.cp_start(corner, "xdut.xcpl", vl, levels["vmid"])
    start_ic += "\n" + freerun.scref_ic(corner, "xdut.xsc")
    body = loop_body(corner, band, vu, vl, cycles, start_ic, out=f"{name}.txt", step_from=step_from)
    deck = simrun.write_deck(corner, name, body, composites=("ghalf", "div16", "edgecnt", "clockmult"))
    _, wall = simrun.run(deck, outputs=[f"{name}.txt"], minutes=150)
    return settled_part(measure.read_wrdata(corner.dir / f"{name}.txt", NAMES)), wall


T_SKIP = 0.3e-9  # nothing before the first reference rise is measured


def settled_part(data):
    """The record from T_SKIP on."""
    out = {}
    for name, (t, v) in data.items():
        keep = t >= T_SKIP
        if keep.sum() < 2:
            raise ValueError(f"{name}: the record ends before {T_SKIP:.3g} s")
        out[name] = (t[keep], v[keep])
    return out


def half_errors(data, vdd, cycles, first=None):
    """Window (t0, t1), the e of each half per run in it (s), and output edges per cycle."""
    ref_r = measure.crossings(*data["ref"], vdd / 2, "rise")
    t0, t1 = measure.window(ref_r, cycles, first)
    e_u = measure.errors_in(*_errors(data, "u"), t0, t1)
    e_l = measure.errors_in(*_errors(data, "l"), t0, t1)
    counts = measure.edges_per_cycle(measure.crossings(*data["ckout"], vdd / 2, "rise"), ref_r, t0, t1)
    return (t0, t1), e_u, e_l, counts


def step_errors(data, vdd, stepped, before=STEP_BEFORE, after=STEP_AFTER):
    """Each half's e (s) in the reference cycles from `before` cycles ahead of the step to
    `after` cycles past it. Cycle 0 starts at the first stepped reference rise (index
    `stepped` among the record's rises); the upper half's run of cycle n starts at its rise,
    the lower half's at its fall, and that run ends at the next (stepped) rise, so the lower
    half meets the step in cycle -1. Returns (n, e_u, e_l)."""
    ref_r = measure.crossings(*data["ref"], vdd / 2, "rise")
    ref_f = measure.crossings(*data["ref"], vdd / 2, "fall")
    first, last = stepped - before, stepped + after
    if first < 0 or last >= len(ref_r):
        raise ValueError(f"cycles {-before} to {after - 1} around the step at reference rise "
                         f"{stepped} need rises {first} to {last}; the record holds {len(ref_r)}")
    n = np.arange(-before, after)
    e = {}
    for half in ("u", "l"):
        t_g, err = _errors(data, half)
        found = []
        for k in range(first, last):
            start = ref_r[k] if half == "u" else ref_f[(ref_f > ref_r[k]) & (ref_f < ref_r[k + 1])]
            start = np.atleast_1d(start)
            if start.size != 1:
                raise ValueError(f"reference cycle {k} holds {start.size} falls")
            runs = np.nonzero((t_g > start[0]) & (t_g < start[0] + 0.25 / FREF))[0]
            if runs.size != 1 or not np.isfinite(err[runs[0]]):
                raise ValueError(f"the {half} half has no whole run in reference cycle {k}")
            found.append(err[runs[0]])
        e[half] = np.array(found)
    return n, e["u"], e["l"]


def step_agreement(model_u, model_l, tran_u, tran_l, step=STEP, count=STEP_AFTER):
    """agree_pct: the worst of the two halves' agreement_pct between the model's and the
    transistors' step responses. Each record holds a half's e from two runs before cycle 0 on;
    the upper half meets the step in cycle 0 (index 2), the lower in cycle -1 (index 1), and
    each response is taken against the run just before it, so a static offset of the model
    is not counted as disagreement."""
    worst = 0.0
    for m_runs, t_runs, first in ((model_u, tran_u, 2), (model_l, tran_l, 1)):
        r_m = measure.step_response(m_runs, first, first - 1, count)
        r_t = measure.step_response(t_runs, first, first - 1, count)
        worst = max(worst, measure.agreement_pct(r_m, r_t, step))
    return worst


def start_excess(g_own, a_rise, a_fall, t0, t1, nth=measure.NTH_EDGE):
    """L - H2 (s) of each run of one half that starts in [t0, t1): the start latency (own g
    rise to a's first fall) less the mean high phase of a (rise to fall) in that run, all at
    the flip-flop pins. With e = 0 the handover period exceeds the others by L - H2."""
    g_own, a_rise, a_fall = (np.asarray(x, float) for x in (g_own, a_rise, a_fall))
    out = []
    for i, g in enumerate(g_own):
        if not t0 <= g < t1:
            continue
        stop = g_own[i + 1] if i + 1 < g_own.size else np.inf
        r = a_rise[(a_rise > g) & (a_rise < stop)]
        f = a_fall[(a_fall > g) & (a_fall < stop)]
        if r.size < nth or f.size < nth or not np.all(f[:nth] < r[:nth]):
            raise ValueError(f"the run from {g:.4g} s holds no {nth} whole periods of a")
        out.append(f[0] - g - np.mean(f[1:nth] - r[:nth - 1]))
    if not out:
        raise ValueError("no run starts in the window")
    return np.array(out)


def settling(e, floor=0.1e-12):
    """A half's e per cycle (s) from its first run, against one exponential settling to a
    static error, e_n = e_inf + A*r**n. The steps e_n+1 - e_n down to the first under `floor`
    give the ratio a cycle over their first half (r_early) and their second (r_late): equal
    for one time constant, apart when a slower state follows. Returns (r_early, r_late,
    e_inf, the largest departure of any cycle from the law with r_early). Needs 4 steps above
    the floor, all of one sign."""
    e = np.asarray(e, float)
    if e.size < 5 or not np.all(np.isfinite(e)):
        raise ValueError("settling: fewer than 5 cycles, or a cycle with no e")
    d = np.diff(e)
    below = np.nonzero(np.abs(d) < floor)[0]
    n_fit = below[0] if below.size else d.size
    if n_fit < 4 or np.any(np.sign(d[:n_fit]) != np.sign(d[0])):
        raise ValueError("settling: the start error does not decay monotonically")
    half = n_fit // 2

    def ratio(part, at):
        return float(np.exp(np.polyfit(at, np.log(np.abs(part)), 1)[0]))
    r_early = ratio(d[:half], np.arange(half))
    r_late = ratio(d[half:n_fit], np.arange(half, n_fit))
    basis = np.vstack([np.ones(e.size), r_early ** np.arange(e.size)]).T
    (e_inf, amp), *_ = np.linalg.lstsq(basis, e, rcond=None)
    return r_early, r_late, float(e_inf), float(np.max(np.abs(e - basis @ [e_inf, amp])))


def write_step_e(path, n, e_u, e_l):
    """step_e.txt: cycle, e_u_ps, e_l_ps, one cycle a line under a header of those names."""
    with open(path, "w") as f:
        f.write("cycle e_u_ps e_l_ps\n")
        for k, a, b in zip(n, e_u, e_l):
            f.write(f"{int(k)} {a * 1e12:.4f} {b * 1e12:.4f}\n")


def print_figures(pairs, suffix=""):
    for name, value in pairs:
        print(f"{name}{suffix} = {value:.6g}")


def measure_run(corner, data, first, stepped, locked_cycles, run1_locked, model, band):
    """The figures of a run on transistors whose measured cycles start at reference rise
    `first`, after settling cycles at the same step (the last SETTLE_FINE judged), and whose rising edges
    step from rise `stepped`: the loop's rows, e per half, the settling, the lock rule on
    the cycles before the step, each half's correction of the step, and the model's
    agreement and decay ratio on the same step. locked: run 1 met the lock rule, the cycles
    before the step meet it, and both halves correct the step."""
    vreg = float(np.mean(data["vreg"][1]))
    try:
        figures = dict(measure.measure_loop(data, locked_cycles, corner.vdd, vreg, upper=("gi_u", "a_u"),
                                            lower=("gi_l", "a_l"), supply=("vdd", "ivdd"), first=first))
    except ValueError as error:
        print_figures(getattr(error, "figures", []))   # locked = 0 and what was measured before
        raise
    (t0, t1), e_u, e_l, counts = half_errors(data, corner.vdd, locked_cycles, first=first)
    print_figures([("e_u_ps", np.mean(e_u) * 1e12), ("e_l_ps", np.mean(e_l) * 1e12),
                   ("edges_min", counts.min()), ("edges_max", counts.max())])
    for half in ("u", "l"):
        pins = [measure.crossings(*data[n], vreg / 2, edge) for n, edge in
                ((f"gi_{half}", "rise"), (f"a_{half}", "rise"), (f"a_{half}", "fall"))]
        print_figures([(f"l_minus_h2_{half}_ps", np.mean(start_excess(*pins, t0, t1)) * 1e12)])
    # the lock rule over every cycle before the step's first effect (the settling cycles at
    # the fine step and the measured ones)
    pre = SETTLE_FINE + locked_cycles
    (p0, p1), pe_u, pe_l, _ = half_errors(data, corner.vdd, pre, first=first - SETTLE_FINE)
    ref_r = measure.crossings(*data["ref"], corner.vdd / 2, "rise")
    out_r = measure.crossings(*data["ckout"], corner.vdd / 2, "rise")
    lock_pre = measure.locked(out_r, ref_r, _errors(data, "u"), _errors(data, "l"), p0, p1, pre)
    settle_step, settle_left = settled_by(pe_u[:SETTLE_FINE], e_u), settled_by(pe_l[:SETTLE_FINE], e_l)
    print_figures([("lock_rule_before_step", lock_pre),
                   ("settle_step_ps", max(settle_step[0], settle_left[0]) * 1e12),
                   ("settle_left_ps", max(settle_step[1], settle_left[1]) * 1e12),
                   ("settled_run2", int(max(settle_step[0], settle_left[0]) < SETTLE_STEP
                                        and max(settle_step[1], settle_left[1]) <= SETTLE_LEFT))])
    n, s_u, s_l = step_errors(data, corner.vdd, stepped)
    write_step_e(corner.dir / "step_e.txt", n, s_u, s_l)
    at0 = int(np.nonzero(n == 0)[0][0])
    assert at0 == STEP_BEFORE
    # the upper half meets the step in cycle 0 (later: +), the lower in cycle -1 (earlier: -)
    r_u = measure.step_response(s_u, at0, at0 - 1, STEP_AFTER)
    r_l = measure.step_response(s_l, at0 - 1, at0 - 2, STEP_AFTER)
    ok_u, ok_l = measure.step_corrected(r_u, STEP, +1), measure.step_corrected(r_l, STEP, -1)
    print_figures([("e_u_step_first_ps", r_u[0] * 1e12), ("e_l_step_first_ps", r_l[0] * 1e12),
                   ("step_corrected_u", int(ok_u)), ("step_corrected_l", int(ok_l))])
    figures["locked"] = int(run1_locked and lock_pre and ok_u and ok_l)
    print_figures(list(figures.items()))
    res = modelsim.step_response(model, FREF, DUTY, band, (16, 16), STEP, cycles=STEP_AFTER)
    ratios = []
    for half, m_runs, t_runs, at in (("u", res["runs_u"], s_u, 2), ("l", res["runs_l"], s_l, 1)):
        r_t = measure.step_response(t_runs, at, at - 1, STEP_AFTER)
        r_m = measure.step_response(m_runs, at, at - 1, STEP_AFTER)
        ratios.append(measure.decay_ratio(r_m, r_t))
        print_figures([(f"k_step_{half}", measure.decay_gain(r_t)), (f"k_step_model_{half}", measure.decay_gain(r_m)),
                       (f"decay_ratio_{half}", ratios[-1])])
    print_figures([("model_band", res["band"]), ("decay_ratio", measure.worst_ratio(ratios)),
                   ("agree_pct", step_agreement(res["runs_u"], res["runs_l"], s_u, s_l))])


SETTLE_STEP = 0.3e-12   # run 2's settling: e moves less than this a cycle at its end
SETTLE_LEFT = 1.5e-12   # and lies within this of its mean over the measured cycles


def settled_by(e_settle, e_measured):
    """(last move, distance left) of a half at the end of run 2's settling: |e| moved in its
    last settling cycle, and |e| of that cycle less the mean over the measured cycles (s)."""
    e_settle, e_measured = np.asarray(e_settle, float), np.asarray(e_measured, float)
    if e_settle.size < 2 or e_measured.size < 1 or not np.all(np.isfinite(np.r_[e_settle, e_measured])):
        raise ValueError("settled_by: fewer than 2 settling cycles or no measured one")
    return abs(e_settle[-1] - e_settle[-2]), abs(e_settle[-1] - np.mean(e_measured))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--settle", type=int, default=0, help="reference cycles to settle (0: from the gain)")
    parser.add_argument("--locked", type=int, default=5, help="locked cycles measured")
    parser.add_argument("--whole", action="store_true",
                        help="one run on transistors from the +-30 ps start instead of the two-run path")
    parser.add_argument("--cycles-only", type=int, default=0)
    args = parser.parse_args(argv)
    import settle    # run 1's stand-ins and their fit (settle imports this module)
    corner = simrun.Corner()
    band, at_mid, i_mid, vmid = choose_band(corner)
    tref = 1 / FREF
    t_out = tref / N_MULT
    print(f"band = {band}")
    for b, t in enumerate(at_mid):
        print(f"f_band{b}_vmid_ghz = {1e-9 / t:.4f}")
    # the restart law, fitted on restarted halves in that band around the expected lock point
    # (with their vreg sensitivity: run 1's stand-ins take the same fit)
    v0 = vmid + math.log(at_mid[band] / t_out) / G_GUESS
    volts = [v0 - FIT_DV, v0, v0 + FIT_DV]
    params, tran, stand = settle.fit_standins(corner, band, volts)
    print_figures(settle.fit_figures(params, tran, stand))
    gline, v_lock, vu, vl = presets(volts, tran["t8"][:3])
    i_load = params["h_irun"] + params["h_istop"]
    i_up, i_dn = pump_current(corner, v_lock, vmid)
    icp = 0.5 * (i_up + i_dn)
    print_figures([("icp_up_ua", i_up * 1e6), ("icp_dn_ua", i_dn * 1e6)])
    k_loop = 8 * gline * t_out * icp / (CLOOP * corner.kc)
    n_settle = args.settle or settle_cycles(k_loop)
    print_figures([("g_per_v", gline), ("k_loop", k_loop), ("vctrl_lock_v", v_lock),
                   ("vctrl_u_start_v", vu), ("vctrl_l_start_v", vl), ("ivreg_ma", i_load * 1e3),
                   ("settle_cycles", n_settle)])

    if args.cycles_only:
        _, wall = run_loop(corner, "loop", band, vu, vl, args.cycles_only, load=i_load)
        print(f"wall_s = {wall:.1f}")
        print(f"cycles_run = {args.cycles_only}")
        return 0

    # the model at this corner, from its own block runs at code 16, for the step's comparison
    folder, _, _ = modelbench.parameters(corner, corner.dir / "model", code16=True)
    model = modelsim.Model(folder, folder)

    if args.whole:
        # one run on transistors from the +-30 ps start: rise 0 starts the lower half's first
        # run at its fall, rise 1 the upper's; the lock rule over the last two settling cycles
        # and the measured ones; one unstepped rise closes them, then the step
        first = 1 + n_settle
        stepped = first + args.locked + 1
        print(f"whole_cycles = {stepped + STEP_AFTER}")
        data, wall = run_loop(corner, "loop", band, vu, vl, stepped + STEP_AFTER, load=i_load, step_from=stepped)
        print(f"wall_s = {wall:.1f}")
        measure_run(corner, data, first, stepped, args.locked, 1, model, band)
        return 0

    # Run 1, settling, in ngspice: the halves with their arming counters and the prescaler as
    # stand-ins fitted to the restart fit, every other block on transistors, from +-30 ps
    run1, figs = settle.run(corner, band, params, vu, vl, k_loop)
    print_figures([(f"{name}_run1", value) for name, value in figs])
    settle.write_e(corner.dir / "e_run1.txt", run1)
    print_figures([("locked_run1", run1["locked"]), ("vctrl_u_run1_end_v", run1["vctrl_u"]),
                   ("vctrl_l_run1_end_v", run1["vctrl_l"])])
    if not (np.isfinite(run1["vctrl_u"]) and np.isfinite(run1["vctrl_l"])):
        raise ValueError("run 1: a half's last run has no rise of a, so no vctrl to start run 2 from")

    # Run 2, transistors alone, from run 1's last vctrl: settling cycles, the measured ones,
    # one unstepped rise, then the step and its cycles, all at the jitter rule's step
    # one cycle more than the two judged: run 2's own start moved 0.505 ps in its first cycle at
    # ff (CI run 5's rerun), which the lock rule judges no more than run 1's start
    settle2 = settle_cycles(k_loop, E_RESIDUAL, SETTLE_FINE + 1)
    first = 1 + settle2
    stepped = first + args.locked + 1
    print_figures([("vctrl_u_run2_v", run1["vctrl_u"]), ("vctrl_l_run2_v", run1["vctrl_l"]),
                   ("settle_cycles_run2", settle2), ("cycles_run2", stepped + STEP_AFTER)])
    data, wall = run_loop(corner, "loop", band, run1["vctrl_u"], run1["vctrl_l"], stepped + STEP_AFTER, load=i_load,
                          step_from=stepped)
    print(f"wall_s = {wall:.1f}")
    measure_run(corner, data, first, stepped, args.locked, run1["locked"], model, band)
    return 0


def _errors(data, half):
    """(t_g, e) of one half over the whole record, from the flip-flop pins."""
    vreg = float(np.mean(data["vreg"][1]))
    r = {n: measure.crossings(*data[n], vreg / 2, "rise") for n in ("gi_u", "gi_l", "a_u", "a_l")}
    if half == "u":
        return measure.phase_errors(r["gi_u"], r["a_u"], r["gi_l"])
    return measure.phase_errors(r["gi_l"], r["a_l"], r["gi_u"])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simrun.SimError, modelbench.modelsim.ModelError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
