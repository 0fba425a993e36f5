#!/usr/bin/env python3
"""settle: run 1 of the sign-off loop, the top on transistors around behavioural halves."""
import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockruns  # noqa: E402
import freerun  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import simrun  # noqa: E402

# each half with its arming counter, and the prescaler; every other block on transistors
STANDINS = ["spice/behav/ghalf_run1.spice", "spice/behav/edgecnt_run1.spice", "spice/behav/div16_run1.spice"]
# largest steps, tried in turn: the step floats under them, set by the transistor blocks' edges
# (10 and 20 ps stall at the first stand-in event, and 5 ps at some: doc/failures.md, loop)
TMAX = (5e-12, 2.5e-12)
DVREG = 0.03        # vreg either side of the regulator's, for the period's vreg sensitivity
E_END = 1e-12       # settling: the cycles that K needs to bring the +-30 ps start to this
JUDGED = 3          # runs of each half judged by the lock rule after the settling
CYCLES_MAX = 40
QUIET = 0.3e-9      # vctrl is averaged from this long after its half's last comparison
FIT_TOL = 1e-12     # the stand-in's t8 against the restarted halves on transistors
RC_50 = math.log(2)


# ---- the stand-ins' fit ------------------------------------------------------------------

def restart_body(band, points, vdd, start_ic, name):
    """Restarted upper halves as freerun.restart_body sets them (kit buffer, reference gate,
    the top level's loads, a regulator each), one per (vctrl, dv) point; each half's own supply
    vh<k> is dv above its regulator's output, through an ammeter."""
    t0, t1 = freerun.T_RESTART, freerun.T_RESTART + freerun.T_HIGH
    ref = f"0 0 {t0 - 5e-12:.4e} 0 {t0 + 5e-12:.4e} {vdd:.4g} {t1:.4e} {vdd:.4g}"
    lines = ["Vdd vdd 0 {vdd}", "Vrs vrs 0 {vdd}", "Ven en 0 {vdd}", f"Vrefs refs 0 pwl({ref})"]
    for k, (v, dv) in enumerate(points):
        half = freerun.half_lines(k, f"g{k}", band, v)
        own = [i for i, line in enumerate(half) if line.startswith(f"Xh{k} ") and line.endswith(f" vreg{k} 0 ghalf")]
        if len(own) != 1:
            raise ValueError(f"freerun.half_lines: no single half instance for point {k}")
        half[own[0]] = half[own[0]].replace(f" vreg{k} 0 ghalf", f" vh{k} 0 ghalf")
        lines += [f"Xrb{k} 0 vrs refs ref{k} BUFx4_ASAP7_75t_L", f"Xrg{k} ref{k} 0 g{k} gl{k} vdd 0 refgate",
                  *half, f"Vih{k} vh{k} vreg{k} {dv:.6g}"]
    vectors = " ".join(f"v(g{k}) v(gi{k}) v(a{k}) v(vh{k}) i(vih{k})" for k in range(len(points)))
    lines += [start_ic, freerun.OPTIONS, f".tran 1p {t1 - 0.1e-9:.4e}", ".control", f"save {vectors}",
              "run", f"wrdata {name}.txt {vectors}", ".endc"]
    return "\n".join(lines)


def restart_edges(data, n, nth):
    """Of each restarted point k < n: t8 (gi's rise to a's nth rise), the start latency (gi's
    rise to a's first fall), gi's delay from g, the half's own supply current running and
    stopped, and its supply vh. Edges at vh/2; g's at vh/2 too, the stand-in's threshold.
    The stand-in (nth = 1) must rise exactly once."""
    out = {key: [] for key in ("t8", "lat", "tgi", "irun", "istop", "vh")}
    for k in range(n):
        t, vh = data[f"vh{k}"]
        level = 0.5 * float(np.mean(vh))
        g, gi = (measure.crossings(*data[f"{s}{k}"], level, "rise") for s in ("g", "gi"))
        g, gi = g[g > 0.5 * freerun.T_RESTART], gi[gi > 0.5 * freerun.T_RESTART]
        if g.size != 1 or gi.size != 1:
            raise ValueError(f"restart point {k}: {g.size} rises of g and {gi.size} of gi, expected 1 each")
        rises, falls = (x[x > gi[0]] for x in (measure.crossings(*data[f"a{k}"], level, e) for e in ("rise", "fall")))
        if rises.size < nth or falls.size < 1 or (nth == 1 and rises.size != 1):
            raise ValueError(f"restart point {k}: {rises.size} rises of a after gi, expected {nth}")
        _, i = data[f"i{k}"]
        out["t8"].append(rises[nth - 1] - gi[0])
        out["lat"].append(falls[0] - gi[0])
        out["tgi"].append(gi[0] - g[0])
        out["irun"].append(measure.power(t, np.ones_like(t), i, gi[0], rises[nth - 1]))
        out["istop"].append(measure.power(t, np.ones_like(t), i, 0.6 * gi[0], 0.9 * gi[0]))
        out["vh"].append(2 * level)
    return {key: np.array(v) for key, v in out.items()}


def restart_run(corner, band, points, name, params=None):
    """restart_edges of the restarted halves on transistors, or on the stand-in with params."""
    start_ic, _ = freerun.start_all(corner, len(points))
    kit = freerun.kit_start(corner, "BUFx4_ASAP7_75t_L", "xrb0", 0)
    start_ic += "".join("\n" + kit.replace("xrb0.", f"xrb{k}.") for k in range(len(points)))
    body = restart_body(band, points, corner.vdd, start_ic, name)
    if params:
        body = param_line(params) + "\n" + body
    deck = simrun.write_deck(corner, name, body, composites=[] if params else ["ghalf"],
                             first=STANDINS[:1] if params else ())
    simrun.run(deck, outputs=[f"{name}.txt"])
    names = [f"{s}{k}" for k in range(len(points)) for s in ("g", "gi", "a", "vh", "i")]
    return restart_edges(measure.read_wrdata(corner.dir / f"{name}.txt", names), len(points), 1 if params else 8)


def param_line(params):
    return ".param " + " ".join(f"{key}={value:.9g}" for key, value in params.items())


def law(params, v, vh):
    """t8 (s) of the stand-in's law at vctrl v and supply vh."""
    x = np.log(np.asarray(vh) / params["h_vr0"])
    v = np.asarray(v)
    return np.exp(params["h_lna"] + (params["h_b"] + params["h_b2"] * v) * v + (params["h_s"] + params["h_s2"] * x) * x)


def fit_law(volts, tran):
    """The stand-in's law from the restarted halves on transistors: ln t8 = a + b*vctrl + b2*vctrl**2
    through the points at the regulator's own vreg (the first len(volts); the line's law bends
    enough at ff to leave 5.9 ps at the centre of a straight fit), and its vreg sensitivity,
    d ln t8 = s*x + s2*x**2 with x = d ln vh, through the centre point and the last two (the
    centre vctrl, the half's supply moved by -+DVREG)."""
    n = len(volts)
    b2, b, a = np.polyfit(volts, np.log(tran["t8"][:n]), 2)
    idx = [n // 2, n, n + 1]
    x = np.log(tran["vh"][idx[1:]] / tran["vh"][idx[0]])
    y = np.log(tran["t8"][idx[1:]] / tran["t8"][idx[0]])
    s, s2 = np.linalg.solve(np.vstack([x, x * x]).T, y)
    slopes = b + 2 * b2 * np.asarray([volts[0], volts[-1]])
    if not (np.all(slopes < 0) and s < 0):
        raise ValueError(f"restarted halves: d ln t8/dv = {slopes[0]:.3g} to {slopes[1]:.3g} /V, d ln t8/d ln vreg = "
                         f"{s:.3g}; all must be < 0")
    vr0 = float(tran["vh"][n // 2])
    return {"h_lna": float(a), "h_b": float(b), "h_b2": float(b2), "h_vr0": vr0, "h_s": float(s), "h_s2": float(s2), "h_dt": 0.0,
            "h_fl": float(np.mean(tran["lat"][:n] / tran["t8"][:n])), "h_tau": float(np.mean(tran["tgi"][:n])) / RC_50,
            "h_irun": float(np.mean(tran["irun"][:n])), "h_istop": float(np.mean(tran["istop"][:n]))}


def corrected(params, volts_all, stand):
    """The stand-in's timing offsets taken out, from one run of it: its t8 against its own law
    at the vh it ran on, its gi delay and its start latency against the transistors'."""
    p = dict(params)
    p["h_dt"] += float(np.mean(stand["t8"] - law(params, volts_all, stand["vh"])))
    return p


def fit_standins(corner, band, volts):
    """The ghalf stand-in's parameters at this corner, fitted on restarted halves on transistors
    (vreg sensitivity from halves whose own supply is moved -+DVREG), and its residual against
    them: (params, transistor record, stand-in record)."""
    _, levels = freerun.ldo_start(corner, "xldo")
    dv = DVREG * levels["vreg"]
    points = [(v, 0.0) for v in volts] + [(volts[len(volts) // 2], -dv), (volts[len(volts) // 2], dv)]
    v_all = np.array([p[0] for p in points])
    tran = restart_run(corner, band, points, "fit_tran")
    params = fit_law(volts, tran)
    stand = restart_run(corner, band, points, "fit_stand", params)
    params = corrected(params, v_all, stand)
    params["h_tau"] += float(np.mean(tran["tgi"] - stand["tgi"])) / RC_50
    params["h_fl"] += float(np.mean((tran["lat"] - stand["lat"]) / tran["t8"]))
    stand = restart_run(corner, band, points, "fit_check", params)
    resid = float(np.max(np.abs(stand["t8"] - tran["t8"])))
    if resid > FIT_TOL:
        raise ValueError(f"the stand-in's t8 is {resid * 1e12:.3g} ps off the restarted halves "
                         f"(limit {FIT_TOL * 1e12:.3g} ps)")
    return params, tran, stand


def clr_timing(corner):
    """The arming counter on transistors: clr's delay from g's rise (both at vdd/2) and its width,
    at the second rise of g, its pfd reset input and wire as load."""
    body = """Vdd vdd 0 {vdd}
Vg g 0 pwl(0 0 0.3n 0 0.31n {vdd} 0.8n {vdd} 0.81n 0 1.3n 0 1.31n {vdd})
Vr rst 0 pwl(0 {vdd} 0.1n {vdd} 0.11n 0)
Vck ck 0 {vdd}
Xe ck g rst arm clr vdd 0 edgecnt
Cclr clr 0 {0.3f + 0.6f*wire_k*kc}
Carm arm 0 {0.6f*wire_k*kc}
.tran 0.5p 1.8n
.control
run
wrdata clr.txt v(g) v(clr)
.endc"""
    simrun.run(simrun.write_deck(corner, "clr", body, composites=["edgecnt"]), outputs=["clr.txt"])
    data = measure.read_wrdata(corner.dir / "clr.txt", ["g", "clr"])
    g = measure.crossings(*data["g"], corner.vdd / 2, "rise")
    up, down = (measure.crossings(*data["clr"], corner.vdd / 2, e) for e in ("rise", "fall"))
    if g.size != 2:
        raise ValueError(f"clr deck: {g.size} rises of g, expected 2")
    up, down = up[up > g[1]], down[down > g[1]]
    if up.size != 1 or down.size != 1 or not down[0] > up[0]:
        raise ValueError("clr deck: no single clr pulse at g's second rise")
    return {"e_d0": float(up[0] - g[1]), "e_w": float(down[0] - up[0])}


# ---- run 1 -------------------------------------------------------------------------------

def settle_runs(k_loop, e_start=loop.E_START, e_end=E_END):
    """Runs of each half for the loop gain k_loop (a cycle) to bring e_start to e_end, and to
    under half the lock rule's step over k_loop, so that the move into the first judged run
    keeps within the rule (at ff, K 0.70: 1 ps alone left a 0.77 ps move, CI run 5)."""
    if not 0 < k_loop < 1:
        raise ValueError(f"loop gain {k_loop:.3g} a cycle: no monotonic settling to plan for")
    e_end = min(e_end, 0.5 * measure.LOCK_E_STEP / k_loop)
    n = math.ceil(math.log(e_end / e_start) / math.log(1 - k_loop))
    if n + JUDGED + 1 > CYCLES_MAX:
        raise ValueError(f"loop gain {k_loop:.3g}: {n} settling cycles, over {CYCLES_MAX - JUDGED - 1}")
    return n


def run1_deck(corner, band, vu, vl, cycles, params, load, name, tmax=TMAX[0], trims=(16, 16)):
    """The loop's deck (loop.loop_body, started as loop.run_loop starts it) around the stand-ins,
    its .tran with a step floating under tmax."""
    ic, _ = loop.start_lines(corner, vu, vl, load)
    body = loop.loop_body(corner, band, vu, vl, cycles, ic, out=f"{name}.txt", trims=trims)
    body, n = re.subn(r"(?m)^\.tran 1\.25p (\S+)$", rf".tran {tmax:.3g} \1 0 {tmax:.3g}", body)
    if n != 1:
        raise ValueError("loop.loop_body: its .tran line was not found")
    return simrun.write_deck(corner, name, param_line(params) + "\n" + body, composites=["clockmult"],
                             first=STANDINS)


def mean_over(t, v, t0, t1):
    """Time average of v over [t0, t1] (trapezoid, ends interpolated)."""
    return measure.power(t, -np.ones_like(t), v, t0, t1)


def half_runs(g_own, a_own, g_other, starts, within):
    """Per start time in `starts`, the run of one half whose own gi rise lies within `within`
    after it: its e (its a rise less the other half's first gi rise after its start, as
    measure.phase_errors with one rise a run) and its count of a rises up to its next own
    start. nan and 0 where no run starts there."""
    t_g, e = measure.phase_errors(g_own, a_own, g_other, nth=1)
    a_own = np.asarray(a_own, float)
    stops = np.append(t_g[1:], np.inf)
    errs, counts = [], []
    for s in starts:
        k = np.nonzero((t_g >= s) & (t_g < s + within))[0]
        if k.size != 1:
            errs.append(np.nan)
            counts.append(0)
            continue
        errs.append(e[k[0]])
        counts.append(int(np.count_nonzero((a_own > t_g[k[0]]) & (a_own < stops[k[0]]))))
    return np.array(errs), np.array(counts)


def judge(data, vdd, cycles, judged=JUDGED):
    """Run 1's record (loop.NAMES, from loop.loop_body with `cycles` cycles): each half's e per
    compared run (the upper's from reference rise 1 to rise cycles-1, the lower's from fall 0 to
    fall cycles-1), its count of a rises, the lock rule over the last `judged` runs (lock_rule),
    and each vctrl averaged over the quiet part after its half's last comparison (nan where
    that run has no rise)."""
    vreg = float(np.mean(data["vreg"][1]))
    ref_r, ref_f = (measure.crossings(*data["ref"], vdd / 2, e) for e in ("rise", "fall"))
    if ref_r.size < cycles + 1 or ref_f.size < cycles:
        raise ValueError(f"{ref_r.size} reference rises and {ref_f.size} falls for {cycles} cycles")
    tref = float(np.mean(np.diff(ref_r)))
    r = {n: measure.crossings(*data[n], vreg / 2, "rise") for n in ("gi_u", "gi_l", "a_u", "a_l")}
    e_u, n_u = half_runs(r["gi_u"], r["a_u"], r["gi_l"], ref_r[1:cycles], tref / 4)
    e_l, n_l = half_runs(r["gi_l"], r["a_l"], r["gi_u"], ref_f[:cycles], tref / 4)
    out = {"e_u": e_u, "e_l": e_l, "n_u": n_u, "n_l": n_l, "locked": lock_rule(e_u, e_l, n_u, n_l, judged)}
    for half, e in (("u", e_u), ("l", e_l)):
        t, v = data[f"vctrl_{half}"]
        out[f"vctrl_{half}"] = float("nan")     # the last run has no rise of a: no final vctrl
        if not np.isfinite(e[-1]):
            continue
        last = r[f"a_{half}"][-1]
        if t[-1] - (last + QUIET) < QUIET:
            raise ValueError(f"the record ends {(t[-1] - last) * 1e12:.0f} ps after the {half} half's last comparison")
        out[f"vctrl_{half}"] = mean_over(t, v, last + QUIET, t[-1])
    return out


def lock_rule(e_u, e_l, n_u, n_l, judged=JUDGED):
    """measure.locked's rule on run 1: in each half's last `judged` runs one rise of a (the
    stand-ins emit one rise a run, so 16 edges a cycle can't be counted), |e| <= 20 ps, and e
    moving less than 0.5 ps a run, the move into the first judged run included. 1 or 0."""
    for e, n in ((e_u, n_u), (e_l, n_l)):
        e, n = np.asarray(e, float), np.asarray(n)
        if e.size < judged + 1 or n.size != e.size:
            return 0
        e, n = e[-judged - 1:], n[-judged:]
        if np.any(n != 1) or not np.all(np.isfinite(e)):
            return 0
        if np.any(np.abs(e[1:]) > measure.LOCK_E_MAX) or np.any(np.abs(np.diff(e)) >= measure.LOCK_E_STEP):
            return 0
    return 1


def settled_at(e, within=E_END):
    """The index of the first run from which e stays within `within` of the last finite e (the
    loop's static error, which the detector's offset sets); len(e) if none."""
    e = np.asarray(e, float)
    last = e[np.isfinite(e)]
    if last.size == 0:
        return e.size
    e = np.abs(e - last[-1])
    out = e.size
    for k in range(e.size - 1, -1, -1):
        if not e[k] <= within:
            break
        out = k
    return out


def run1(corner, cycles=0, trims=None):
    """Run 1 at this corner from the loop's +-30 ps presets, as bench loop sets them: for the
    cycles that K needs to reach 1 ps, then JUDGED more (or `cycles` cycles), at the trim codes
    (None: those that the cal-mode search finds, as bench loop runs it). Returns (judge's dict,
    [(name, value)])."""
    if trims is None:
        cal = blockruns.cal_search(corner)
        trims = (cal["u"]["code"], cal["l"]["code"])
    band, at_mid, i_mid, vmid = loop.choose_band(corner)
    t_out = 1 / (loop.FREF * loop.N_MULT)
    v0 = vmid + math.log(at_mid[band] / t_out) / loop.G_GUESS
    volts = [v0 - loop.FIT_DV, v0, v0 + loop.FIT_DV]
    params, tran, stand = fit_standins(corner, band, volts)
    g, v_lock, vu, vl = loop.presets(volts, tran["t8"][:3])
    i_up, i_dn = loop.pump_current(corner, v_lock, vmid)
    k_loop = 8 * g * t_out * 0.5 * (i_up + i_dn) / (loop.CLOOP * corner.kc)
    res, figs = run(corner, band, params, vu, vl, k_loop, cycles, trims)
    return res, [("band", band), ("trim_u", trims[0]), ("trim_l", trims[1]), ("g_per_v", g), ("icp_ua", 0.5 * (i_up + i_dn) * 1e6), ("k_loop", k_loop),
                 ("vctrl_lock_v", v_lock), ("vctrl_u_start_v", vu), ("vctrl_l_start_v", vl)] + \
        fit_figures(params, tran, stand) + figs


def fit_figures(params, tran, stand):
    """The stand-ins' fit, as (name, value) pairs."""
    return [("vreg_sens", params["h_s"]), ("vreg_fit_v", params["h_vr0"]),
            ("start_latency_ps", params["h_fl"] * tran["t8"][1] * 1e12), ("gi_delay_ps", np.mean(tran["tgi"]) * 1e12),
            ("irun_ua", params["h_irun"] * 1e6), ("istop_ua", params["h_istop"] * 1e6),
            ("fit_resid_ps", np.max(np.abs(stand["t8"] - tran["t8"])) * 1e12),
            ("gi_resid_ps", np.max(np.abs(stand["tgi"] - tran["tgi"])) * 1e12)]


def run(corner, band, params, vu, vl, k_loop, cycles=0, trims=(16, 16)):
    """Run 1 from vctrl presets vu, vl with the stand-ins' fitted `params` at the trim codes:
    the cycles that K needs to reach 1 ps, then JUDGED more (or `cycles` cycles). Returns
    (judge's dict, [(name, value)])."""
    params = dict(params, **clr_timing(corner))
    settle = settle_runs(k_loop)
    cycles = cycles or settle + JUDGED + 1
    figs = [("clr_delay_ps", params["e_d0"] * 1e12), ("clr_width_ps", params["e_w"] * 1e12),
            ("settle_cycles", settle), ("cycles", cycles)]
    start = time.monotonic()
    for tmax in TMAX:
        deck = run1_deck(corner, band, vu, vl, cycles, params, params["h_irun"] + params["h_istop"], "run1", tmax,
                         trims)
        try:
            _, wall = simrun.run(deck, outputs=["run1.txt"], minutes=150)
            break
        except simrun.SimError as error:
            if "too small" not in str(error) or tmax == TMAX[-1]:
                raise
            deck.with_suffix(".log").rename(deck.with_suffix(f".{tmax * 1e12:g}ps.log"))
            print(f"settle: run 1 stalled under a {tmax * 1e12:g} ps step; run again", file=sys.stderr)
    figs.append(("wall_all_s", time.monotonic() - start))
    figs.append(("tmax_ps", tmax * 1e12))
    raw = measure.read_wrdata(corner.dir / "run1.txt", loop.NAMES)
    points = raw["ref"][0].size
    figs += [("wall_s", wall), ("wall_per_cycle_s", wall / cycles), ("points", points),
             ("points_per_cycle", points / cycles)]
    return judge(loop.settled_part(raw), corner.vdd, cycles), figs


def write_e(path, res):
    """e_run1.txt: run, e_u_ps, e_l_ps (the lower half's run k starts at fall k, the upper's at
    rise k + 1: the lower half has one run more)."""
    with open(path, "w") as f:
        f.write("run e_u_ps e_l_ps\n")
        for k in range(res["e_l"].size):
            eu = res["e_u"][k] * 1e12 if k < res["e_u"].size else float("nan")
            f.write(f"{k} {eu:.4f} {res['e_l'][k] * 1e12:.4f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--cycles", type=int, default=0, help="reference cycles (0: from the loop gain)")
    parser.add_argument("--code16", action="store_true", help="both trims at code 16, no search")
    args = parser.parse_args(argv)
    corner = simrun.Corner()
    res, figs = run1(corner, args.cycles, (16, 16) if args.code16 else None)
    loop.print_figures(figs)
    write_e(corner.dir / "e_run1.txt", res)
    for half in ("u", "l"):
        for k, e in enumerate(res[f"e_{half}"]):
            print(f"e_{half}_run{k}_ps = {e * 1e12:.4f}")
        print(f"settled_run_{half} = {settled_at(res[f'e_{half}'])}")
    loop.print_figures([("vctrl_u_final_v", res["vctrl_u"]), ("vctrl_l_final_v", res["vctrl_l"]),
                        ("locked_run1", res["locked"])])
    if not (np.isfinite(res["vctrl_u"]) and np.isfinite(res["vctrl_l"])):
        raise ValueError("a half's last run has no rise of a: no final vctrl to start run 2 from")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simrun.SimError, blockruns.spe.BenchError, ValueError) as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
