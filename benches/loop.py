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
ICP = 50e-6
CLOOP = 600e-15
E_START = 30e-12     # starting phase error of each half
STEP = 20e-12        # reference phase step: rising edges only
# --whole runs whole up to this many reference cycles (about 2.3 minutes each on one thread)
WHOLE_MAX = 40
# cycles of the step's response on transistors: at ss (K about 0.17) three cycles hold less
# than half of the decay, and a model with half the gain would still agree within 20 % there
STEP_BEFORE, STEP_AFTER = 2, 8
T_START = 0.5e-9     # first reference rise
G_GUESS = 2.0        # 1/V: centres the restart fit before the fit gives g
# two-run path. Run 1, the model: cycles to settle from the +-30 ps start, then cycles judged.
MODEL_SETTLE, MODEL_CHECK = 40, 10
# Run 2 starts at the restart fit's lock point (e = 0): in the whole runs the fit put the
# first e within 5 ps of its aim and the loop locks at e of -1.6 to -3.4 ps, so up to 6 ps
# is left to settle on transistors before the measured cycles.
E_RESIDUAL = 6e-12
SETTLE_MIN_RUN2 = 2
FIT_DV = 0.03        # V either side of the restart fit's centre
SETTLE_MIN, SETTLE_MAX = 4, 20
NAMES = ["ref", "ckout", "a_u", "a_l", "gi_u", "gi_l", "vctrl_u", "vctrl_l", "vdd", "ivdd", "vreg"]
VECTORS = ("v(ref) v(ckout) v(xdut.a_u) v(xdut.a_l) v(xdut.gi_u) v(xdut.gi_l) v(xdut.vctrl_u) "
           "v(xdut.vctrl_l) v(vdd) i(vdd) v(xdut.vreg)")


def choose_band(corner, behav=()):
    """The band whose free-running period at vmid is nearest Tref/16, as the band search
    keeps the nearer; its period and regulator current there, and the regulator's levels."""
    _, levels = (None, None) if "ldo" in behav else freerun.ldo_start(corner, "xldo")
    vmid = levels["vmid"] if levels else 0.35
    at_mid, _, amps = freerun.periods_currents(corner, [(band, vmid) for band in range(8)], "bands",
                                               behav=behav, tstop=1.8e-9)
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


def pump_current(corner, vout, vmid, width=300e-12):
    """The pump's up and down currents (A) at out = vout into the loop capacitor: one pulse of
    each, `width` long, from the pump's operating point with out held at vout."""
    t1, t2 = 0.2e-9, 0.9e-9
    on = [(t1, t1 + width), (t2, t2 + width)]

    def pulse(k, high, low):
        a, b = on[k]
        return f"pwl(0 {low} {a:.4e} {low} {a + 10e-12:.4e} {high} {b:.4e} {high} {b + 10e-12:.4e} {low})"
    body = f"""Vdd vdd 0 {{vdd}}
Vvp vp 0 {vmid:.6f}
Vup up 0 {pulse(0, '{vdd}', 0)}
Vupb upb 0 {pulse(0, 0, '{vdd}')}
Vdn dn 0 {pulse(1, '{vdd}', 0)}
Vdnb dnb 0 {pulse(1, 0, '{vdd}')}
Xcp up dn upb dnb vdd 0 vp out vdd 0 cp
Cl out 0 {{600f*kc}}
.ic v(out)={vout:.6f}
.tran 1p 1.4n
.meas tran v0 avg v(out) from=0.10n to=0.18n
.meas tran v1 avg v(out) from=0.70n to=0.80n
.meas tran v2 avg v(out) from=1.30n to=1.40n
"""
    text, _ = simrun.run(simrun.write_deck(corner, "pump", body))
    v = measure.meas_values(text, ["v0", "v1", "v2"])
    c = 600e-15 * corner.kc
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


def run_loop(corner, name, band, vu, vl, cycles, behav=(), first=(), load=freerun.I_HALF, step_from=None):
    """One closed-loop run; returns (wrdata dict, wall seconds). load: the regulator's dc load
    at its starting operating point, the running half's current."""
    # at t = 0 ref and ckout are low (both halves stopped)
    start_ic = freerun.kit_start(corner, "BUFx4_ASAP7_75t_L", "xrbuf", 0) + "\n" + \
        freerun.kit_start(corner, "BUFx12f_ASAP7_75t_L", "xdrv", 0)
    if "ldo" not in behav:
        ldo_ic, levels = freerun.ldo_start(corner, "xdut.xldo", load)
        start_ic += "\n" + ldo_ic + f"\n.ic v(xdut.a_u)={levels['vreg']:.6g} v(xdut.a_l)={levels['vreg']:.6g}"
        if "cp" not in behav:
            start_ic += "\n" + freerun.cp_start(corner, "xdut.xcpu", vu, levels["vmid"])
            start_ic += "\n" + freerun.cp_start(corner, "xdut.xcpl", vl, levels["vmid"])
    body = loop_body(corner, band, vu, vl, cycles, start_ic, out=f"{name}.txt", step_from=step_from)
    files = list(first) + [f"spice/behav/{b}.spice" for b in behav if not (b == "ghalf" and first)]
    deck = simrun.write_deck(corner, name, body, first=files, replaced=behav,
                             composites=[c for c in ("ghalf", "div16", "edgecnt", "clockmult") if c not in behav])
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


def measure_run(corner, data, band, first, stepped, locked_cycles, settled=1, whole=True, model=None):
    """The figures of a run on transistors whose measured cycles start at reference rise
    `first` and whose rising edges step from rise `stepped`: the loop's rows, e per half, the
    settling (a whole run only: the two-run path's transistor run starts in lock), the step's
    e, and the model's agreement on the same step. `settled`: the lock rule over the settling
    run of the two-run path (1 for a whole run). locked also needs each half's step response
    corrected with the right sign in every cycle after the step."""
    vreg = float(np.mean(data["vreg"][1]))
    try:
        figures = dict(measure.measure_loop(data, locked_cycles, corner.vdd, vreg, upper=("gi_u", "a_u"),
                                            lower=("gi_l", "a_l"), supply=("vdd", "ivdd"), first=first))
    except ValueError as error:
        print_figures(getattr(error, "figures", []))   # locked = 0 and what was measured before
        raise
    locked_run = figures["locked"]
    (t0, t1), e_u, e_l, counts = half_errors(data, corner.vdd, locked_cycles, first=first)
    print_figures([("e_u_ps", np.mean(e_u) * 1e12), ("e_l_ps", np.mean(e_l) * 1e12),
                   ("edges_min", counts.min()), ("edges_max", counts.max())])
    for half in ("u", "l"):
        pins = [measure.crossings(*data[n], vreg / 2, edge) for n, edge in
                ((f"gi_{half}", "rise"), (f"a_{half}", "rise"), (f"a_{half}", "fall"))]
        print_figures([(f"l_minus_h2_{half}_ps", np.mean(start_excess(*pins, t0, t1)) * 1e12)])
    # the settling from the start to the end of the measured cycles, against one exponential
    for half in ("u", "l") if whole else ():
        t_g, e = _errors(data, half)
        r_early, r_late, e_inf, resid = settling(e[(t_g > T_START) & (t_g < t1)])
        print_figures([(f"settle_ratio_early_{half}", r_early), (f"settle_ratio_late_{half}", r_late),
                       (f"settle_e_inf_{half}_ps", e_inf * 1e12), (f"settle_resid_{half}_ps", resid * 1e12)])
    n, s_u, s_l = step_errors(data, corner.vdd, stepped)
    write_step_e(corner.dir / "step_e.txt", n, s_u, s_l)
    at0 = int(np.nonzero(n == 0)[0][0])
    print_figures([("e_u_step_first_ps", s_u[at0] * 1e12), ("e_l_step_first_ps", s_l[at0 - 1] * 1e12)])
    # the upper half meets the step in cycle 0 (index at0), the lower in cycle -1
    corrected = int(measure.corrects(measure.step_response(s_u, at0, at0 - 1, STEP_AFTER)) and
                    measure.corrects(measure.step_response(s_l, at0 - 1, at0 - 2, STEP_AFTER)))
    figures["locked"] = int(locked_run and settled and corrected)
    print_figures([("locked_run", locked_run), ("step_corrected", corrected)] + list(figures.items()))
    # the model at this corner, from its own block runs, under the same step
    if model is None:
        res = modelbench.step_comparison(corner, band=band, cycles=STEP_AFTER)
    else:
        res = modelsim.step_response(model, FREF, DUTY, band, (16, 16), STEP, cycles=STEP_AFTER)
    print_figures([("model_band", res["band"]), ("agree_pct", step_agreement(res["runs_u"], res["runs_l"], s_u, s_l))])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--settle", type=int, default=0, help="reference cycles to settle (0: from the gain)")
    parser.add_argument("--locked", type=int, default=10, help="locked cycles measured")
    parser.add_argument("--whole", action="store_true",
                        help="one run on transistors (the two-run path beyond WHOLE_MAX cycles)")
    parser.add_argument("--behav", default="", help="stand-ins for a whole run (design work)")
    parser.add_argument("--cycles-only", type=int, default=0)
    args = parser.parse_args(argv)
    corner = simrun.Corner()
    behav = [name for name in args.behav.split(",") if name]

    band, at_mid, i_mid, vmid = choose_band(corner, behav)
    tref = 1 / FREF
    t_out = tref / N_MULT
    print(f"band = {band}")
    for b, t in enumerate(at_mid):
        print(f"f_band{b}_vmid_ghz = {1e-9 / t:.4f}")
    # the restart law, fitted on restarted halves in that band around the expected lock point
    v0 = vmid + math.log(at_mid[band] / t_out) / G_GUESS
    volts = [v0 - FIT_DV, v0, v0 + FIT_DV]
    if "ghalf" in behav:
        t_free, _ = freerun.periods(corner, [(band, v) for v in volts], "tune", behav=behav)
        t8, i_run = 8 * np.array(t_free), np.full(3, i_mid)
    else:
        t8, i_run, _, _, lmh = freerun.restarted(corner, band, volts, load=i_mid)
        print(f"l_minus_h2_fit_ps = {lmh[1] * 1e12:.4g}")
    gline, v_lock, vu, vl = presets(volts, t8)
    i_load = float(np.interp(v_lock, volts, i_run))
    icp = ICP
    if "cp" not in behav:
        i_up, i_dn = pump_current(corner, v_lock, vmid)
        icp = 0.5 * (i_up + i_dn)
        print_figures([("icp_up_ua", i_up * 1e6), ("icp_dn_ua", i_dn * 1e6)])
    k_loop = 8 * gline * t_out * icp / (CLOOP * corner.kc)
    settle = args.settle or settle_cycles(k_loop)
    print_figures([("g_per_v", gline), ("k_loop", k_loop), ("vctrl_lock_v", v_lock),
                   ("vctrl_u_start_v", vu), ("vctrl_l_start_v", vl), ("ivreg_ma", i_load * 1e3),
                   ("settle_cycles", settle)])

    if args.cycles_only:
        _, wall = run_loop(corner, "loop", band, vu, vl, args.cycles_only, behav, load=i_load)
        print(f"wall_s = {wall:.1f}")
        print(f"cycles_run = {args.cycles_only}")
        return 0

    whole_cycles = 1 + settle + args.locked + 1 + STEP_AFTER
    print(f"whole_cycles = {whole_cycles}")
    if behav or (args.whole and whole_cycles <= WHOLE_MAX):
        # rise 0 starts the lower half's first run at its fall, rise 1 the upper's; measured
        # cycles from rise 1 + settle; one unstepped rise closes them, then the step
        first = 1 + settle
        stepped = first + args.locked + 1
        cycles = stepped + STEP_AFTER
        data, wall = run_loop(corner, "loop", band, vu, vl, cycles, behav, load=i_load, step_from=stepped)
        print(f"wall_s = {wall:.1f}")
        measure_run(corner, data, band, first, stepped, args.locked)
        return 0

    # The two-run path, for a corner where the whole run would cost over 30 minutes.
    # Run 1, settling: the model at this corner (its halves, prescaler, detector and pumps
    # fitted to block runs on transistors at the corner), from the +-30 ps start.
    folder, _, _ = modelbench.parameters(corner, corner.dir / "model")
    model = modelsim.Model(folder, folder)
    settled, figures = model_settling(model, band)
    print_figures(figures)

    # Run 2, transistors alone, from the restart fit's lock point: `settle` cycles, `locked`
    # cycles measured, one unstepped rise, then the step and its cycles.
    _, _, vu2, vl2 = presets(volts, t8, e_start=0.0)
    settle2 = settle_cycles(k_loop, E_RESIDUAL, SETTLE_MIN_RUN2)
    first = 1 + settle2
    stepped = first + args.locked + 1
    print_figures([("vctrl_u_run2_v", vu2), ("vctrl_l_run2_v", vl2), ("settle_cycles_run2", settle2),
                   ("cycles_run2", stepped + STEP_AFTER)])
    data, wall = run_loop(corner, "loop", band, vu2, vl2, stepped + STEP_AFTER, load=i_load, step_from=stepped)
    print(f"wall_s = {wall:.1f}")
    measure_run(corner, data, band, first, stepped, args.locked, settled=int(settled), whole=False, model=model)
    return 0


def model_start(p, band, duty=DUTY, e_start=E_START):
    """The model's vctrl of each half for the +-e_start start, as presets() sets the
    transistors': the upper half slow by e_start, the lower fast."""
    tref = 1 / FREF
    tu = (duty * tref + modelsim.e_lock(p, 16) - p["HALF_DL"] + e_start) / 8
    tl = ((1 - duty) * tref + modelsim.e_lock(p, 16) - p["HALF_DL"] - e_start) / 8
    return modelsim.vctrl_for(p, band, tu), modelsim.vctrl_for(p, band, tl)


def model_settling(model, band, settle=MODEL_SETTLE, check=MODEL_CHECK):
    """Run 1 of the two-run path: the model from the +-30 ps start for `settle` cycles, then
    `check` cycles judged by the lock rule. Returns (locked 0/1, [(name, value)])."""
    start = model_start(model.p, band)
    out = model.loop(FREF, DUTY, cycles=1 + settle + check + 1, band=band, name="settle", vctrl0=start)
    t0, t1 = measure.window(out["ref"], check, 1 + settle)
    locked = measure.locked(out["ck"], out["ref"], out["e_u"], out["e_l"], t0, t1, check)
    e_u = measure.errors_in(*out["e_u"], t0, t1)
    e_l = measure.errors_in(*out["e_l"], t0, t1)
    first_u = out["e_u"][1][out["e_u"][0] > out["ref"][0]][:1]
    first_l = out["e_l"][1][out["e_l"][0] > out["ref"][0]][:1]
    return locked, [("locked_settle", locked), ("vctrl_u_settle_start_v", start[0]),
                    ("vctrl_l_settle_start_v", start[1]),
                    ("e_u_settle_first_ps", float(np.mean(first_u)) * 1e12 if first_u.size else float("nan")),
                    ("e_l_settle_first_ps", float(np.mean(first_l)) * 1e12 if first_l.size else float("nan")),
                    ("e_u_settle_ps", np.mean(e_u) * 1e12), ("e_l_settle_ps", np.mean(e_l) * 1e12),
                    ("settle_cycles_model", settle)]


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
