#!/usr/bin/env python3
"""loop: the whole clock multiplier closed on transistors at one corner."""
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
# Run 2 starts where run 1 ended and settles until each half's |e| <= 1.5 ps and it moves
# under 0.3 ps a cycle (the rule judged from its second cycle on), at most RUN2_SETTLE_MAX
# cycles; the lock rule then judges the last SETTLE_FINE settling cycles with the measured ones.
# The run ends as soon as the step's cycles are done, so the bound costs only where it is
# reached; from run 1's end the rule held at cycle 7 at tt and ss (one run each), and 10 + 11
# cycles at 55 s a cycle (four runs on the machine) and about 8 minutes of fits, search and
# block runs keep the bench near 27 minutes a corner even there.
RUN2_E_MAX = 1.5e-12
RUN2_MOVE = 0.3e-12
RUN2_SETTLE_MAX = 10
RUN2_AGREE = 20e-15  # the deck's measures against the record's, s: a meas result in the deck
                     # carries seven digits, 10 fs at times under 100 ns
SETTLE_FINE = 2
FIT_DV = 0.03        # V either side of the restart fit's centre
SETTLE_MIN, SETTLE_MAX = 4, 20
RTL = sorted((simrun.ROOT / "rtl").glob("*.sv"))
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


def ref_pwl(cycles, vdd, rise_delay=0.0):
    """The reference: rises at T_START + k*Tref + rise_delay, falls at T_START + k*Tref +
    duty*Tref, 10 ps edges; `cycles` whole cycles."""
    tref = 1 / FREF
    points = [(0.0, 0.0)]
    for k in range(cycles):
        rise = T_START + k * tref + rise_delay
        fall = T_START + k * tref + DUTY * tref
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def hold_drop(stepped):
    """When the step's hold falls (s): a quarter cycle before reference rise `stepped`, while
    the reference and its delayed copy are both low."""
    return T_START + (stepped - 0.25) / FREF


def trim_lines(trims):
    """The trim registers' bits as dc levels, upper code then lower, msb first."""
    lines = []
    for half, code in zip("ul", trims):
        if not 0 <= code < 32:
            raise ValueError(f"trim code {code} out of range")
        lines += [f"Vt{half}{b} t{half}{b} 0 " + ("{vdd}" if (code >> b) & 1 else "0") for b in range(4, -1, -1)]
    return "\n".join(lines)


def loop_body(corner, band, vu, vl, cycles, start_ic, out="loop.txt", trims=(16, 16), step_from=None, control=None):
    """The closed-loop deck's body: stimulus, the top level, loads, run and saved vectors.
    The record ends a quarter cycle after the last reference rise. The rising reference
    edges step by STEP where hold falls: at rise step_from, or where `control` (the .control
    section, which then runs and writes the record) alters Vholds."""
    tref = 1 / FREF
    # frun holds both loops reset and is released while ref is high: the lower half's first
    # run starts whole at the first ref fall, the upper half's at the second ref rise
    frun_off = T_START + 0.5 * DUTY * tref
    bits = [(band >> b) & 1 for b in (2, 1, 0)]
    tstop = T_START + (cycles + 0.25) * tref
    hold = "{vdd}"
    if step_from is not None:
        t = hold_drop(step_from)
        hold = f"pwl(0 {{vdd}} {t - 5e-12:.4e} {{vdd}} {t + 5e-12:.4e} 0)"
    run = control or f".control\nrun\nwrdata {out} {VECTORS}\n.endc"
    return f"""
* IP supply (measured), the reference driver's and the clock driver's own supplies
Vdd vdd 0 {{vdd}}
Vdrv vdrv 0 {{vdd}}
Vrefsup vrefsup 0 {{vdd}}
* reference through the divide-by-two's driver; from the fall of hold on (while both are low)
* the source follows the copy whose rising edges come STEP later. Kit gates in place of the
* selector put their own rise and fall delays into the duty (3.1 ps of high time at tt).
Vrefa refa 0 pwl({ref_pwl(cycles + 1, corner.vdd)})
Vrefd refd 0 pwl({ref_pwl(cycles + 1, corner.vdd, STEP)})
Vholds hold 0 {hold}
Brefs refs 0 v = v(hold) > {corner.vdd / 2:.4g} ? v(refa) : v(refd)
Xrbuf 0 vrefsup refs ref BUFx4_ASAP7_75t_L
* band preset, trims at the codes found, pump on, no preset, no cal, regulator on
{''.join(f'Vb{b} band{b} 0 ' + ('{vdd}' if bit else '0') + chr(10) for b, bit in zip((2, 1, 0), bits))}{trim_lines(trims)}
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
{run}
"""


def start_lines(corner, vu, vl, load):
    """.ic lines of the loop deck's start: blocks at their own operating points, both halves
    stopped (ref and ckout low), each vctrl preset; and the regulator's levels."""
    start_ic = freerun.kit_start(corner, "BUFx4_ASAP7_75t_L", "xrbuf", 0) + "\n" + \
        freerun.kit_start(corner, "BUFx12f_ASAP7_75t_L", "xdrv", 0)
    ldo_ic, levels = freerun.ldo_start(corner, "xdut.xldo", load)
    start_ic += "\n" + ldo_ic + f"\n.ic v(xdut.a_u)={levels['vreg']:.6g} v(xdut.a_l)={levels['vreg']:.6g}"
    start_ic += "\n" + freerun.cp_start(corner, "xdut.xcpu", vu, levels["vmid"])
    start_ic += "\n" + freerun.cp_start(corner, "xdut.xcpl", vl, levels["vmid"])
    start_ic += "\n" + freerun.scref_ic(corner, "xdut.xsc")
    return start_ic, levels


def run_loop(corner, name, band, vu, vl, cycles, load=freerun.I_HALF, trims=(16, 16), step_from=None):
    """One closed-loop run; returns (wrdata dict, wall seconds). load: the regulator's dc load
    at its starting operating point, the running half's current."""
    start_ic, _ = start_lines(corner, vu, vl, load)
    body = loop_body(corner, band, vu, vl, cycles, start_ic, out=f"{name}.txt", trims=trims, step_from=step_from)
    deck = simrun.write_deck(corner, name, body, composites=("ghalf", "div16", "edgecnt", "clockmult"))
    _, wall = simrun.run(deck, outputs=[f"{name}.txt"], minutes=150)
    return settled_part(measure.read_wrdata(corner.dir / f"{name}.txt", NAMES)), wall


def run2_control(level, locked, out, n_max=RUN2_SETTLE_MAX, after=STEP_AFTER):
    """Run 2's .control section: after each reference cycle k (from 1) each half's e is
    measured at the flip-flop pins (a's 8th rise after its own gi rise, less the other gi's
    next rise, at `level`) and echoed; from cycle 2 on, when both halves meet the rule
    (|e| <= RUN2_E_MAX, moved under RUN2_MOVE since cycle k-1), `locked` measured cycles and
    one unstepped rise follow, hold falls before the next rise, and `after` stepped cycles
    end the run. When the rule has not held by cycle n_max, the run ends there. A measure
    that fails leaves its sentinel, an e of 1 s, so that cycle fails the rule."""
    tref = 1 / FREF
    lines = [".control", f"let hr = {level:.6g}", "let k = 1", "let ok = 0", "let eu0 = 1", "let el0 = 1",
             f"stop when time > {T_START + 2.25 * tref:.6e}", "let npts = 0", "run",
             # a start with no operating point ends here, not in a run of failed resumes
             "let npts = length(time)", "if npts lt 2", '  echo "run2_no_start = 1"', "  quit", "end",
             f"while k le {n_max}",
             f"  let ta = {T_START:.6e} + k*{tref:.6e}",
             f"  let tb = ta + {DUTY * tref:.6e}"]
    for name, sentinel in (("gu", 0), ("au", 1), ("ou", 0), ("gl", 0), ("al", 1), ("ol", 0)):
        lines.append(f"  let {name} = {sentinel}")
    lines += ["  meas tran gu when v(xdut.gi_u)=$&hr rise=1 from=$&ta",
              f"  meas tran au when v(xdut.a_u)=$&hr rise={measure.NTH_EDGE} from=$&gu",
              "  meas tran ou when v(xdut.gi_l)=$&hr rise=1 from=$&gu",
              "  meas tran gl when v(xdut.gi_l)=$&hr rise=1 from=$&tb",
              f"  meas tran al when v(xdut.a_l)=$&hr rise={measure.NTH_EDGE} from=$&gl",
              "  meas tran ol when v(xdut.gi_u)=$&hr rise=1 from=$&gl",
              "  let eu = au - ou",
              "  let el = al - ol",
              '  echo "run2_e_u_$&k = $&eu"',
              '  echo "run2_e_l_$&k = $&el"',
              "  if k gt 1",
              f"    if abs(eu) le {RUN2_E_MAX:.4e} and abs(el) le {RUN2_E_MAX:.4e} and "
              f"abs(eu - eu0) lt {RUN2_MOVE:.4e} and abs(el - el0) lt {RUN2_MOVE:.4e}",
              "      let ok = k",
              "      break",
              "    end",
              "  end",
              f"  if k ge {n_max}",
              "    break",
              "  end",
              "  let eu0 = eu",
              "  let el0 = el",
              "  let k = k + 1",
              "  delete all",
              f"  let ts = ta + {2.25 * tref:.6e}",
              "  stop when time > $&ts",
              "  resume",
              "end",
              'echo "run2_settled = $&ok"',
              "if ok gt 0",
              f"  let th = {T_START - 0.25 * tref:.6e} + (ok + {locked + 2})*{tref:.6e}",
              "  delete all",
              "  stop when time > $&th",
              "  resume",
              "  alter vholds dc = 0",
              f"  let te = {T_START + 0.25 * tref:.6e} + (ok + {locked + 2 + after})*{tref:.6e}",
              "  delete all",
              "  stop when time > $&te",
              "  resume",
              "end",
              f"wrdata {out} {VECTORS}",
              ".endc"]
    return "\n".join(lines)


def run2(corner, band, vu, vl, locked, load, trims):
    """Run 2 on transistors from vctrl vu, vl: it settles until run2_control's rule holds, then
    the measured cycles, one unstepped rise and the step. Returns (record, settled cycle k_s,
    e_u, e_l per cycle from 1 as the deck echoed them, wall seconds, the deck's edge level);
    k_s is 0 when the rule did not hold within RUN2_SETTLE_MAX cycles."""
    start_ic, levels = start_lines(corner, vu, vl, load)
    cycles = RUN2_SETTLE_MAX + locked + 2 + STEP_AFTER
    level = 0.5 * levels["vreg"]
    body = loop_body(corner, band, vu, vl, cycles, start_ic, out="loop.txt", trims=trims,
                     control=run2_control(level, locked, "loop.txt"))
    deck = simrun.write_deck(corner, "loop", body, composites=("ghalf", "div16", "edgecnt", "clockmult"))
    try:
        text, wall = simrun.run(deck, outputs=["loop.txt"], minutes=150)
    except simrun.SimError:
        # where it stood: the cycles that the deck measured before it failed
        log = deck.with_suffix(".log").read_text(errors="replace") if deck.with_suffix(".log").is_file() else ""
        for line in log.splitlines():
            if re.match(r"\s*run2_e_[ul]_\d+ = ", line):
                print(line.strip())
        raise
    k_s, e_u, e_l = run2_echoes(text)
    return settled_part(measure.read_wrdata(corner.dir / "loop.txt", NAMES)), k_s, e_u, e_l, wall, level


def run2_echoes(text):
    """From run 2's log: (settled cycle, e_u, e_l), each e an array over cycles 1, 2, ... (s)
    as the deck echoed them. ValueError for a missing or garbled line, or cycles that are not
    1, 2, ... for both halves alike."""
    found = {"u": {}, "l": {}}
    settled = None
    for line in text.splitlines():
        m = re.match(r"\s*run2_(e_([ul])_(\d+)|settled) = (\S*)\s*$", line)
        if not m:
            continue
        try:
            value = float(m.group(4))
        except ValueError:
            raise ValueError(f"run 2: garbled line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"run 2: garbled line {line.strip()!r}")
        if m.group(1) == "settled":
            if settled is not None or value != int(value) or value < 0:
                raise ValueError(f"run 2: a second or garbled settled line {line.strip()!r}")
            settled = int(value)
        else:
            found[m.group(2)][int(m.group(3))] = value
    if settled is None:
        raise ValueError("run 2: the log holds no settled line")
    n = len(found["u"])
    if n == 0 or sorted(found["u"]) != list(range(1, n + 1)) or sorted(found["l"]) != sorted(found["u"]):
        raise ValueError(f"run 2: cycles {sorted(found['u'])} and {sorted(found['l'])} are not 1, 2, ... alike")
    if settled and settled != n:
        raise ValueError(f"run 2: settled at cycle {settled}, but {n} cycles echoed")
    return settled, np.array([found["u"][k] for k in range(1, n + 1)]), np.array([found["l"][k] for k in range(1, n + 1)])


def first_settled(e_u, e_l, e_max=RUN2_E_MAX, move=RUN2_MOVE):
    """The first cycle (1, 2, ... with e_u[0] cycle 1) from cycle 2 on at which both halves
    hold |e| <= e_max and moved less than `move` since the cycle before; 0 where none does.
    A nan never meets the rule. ValueError for records of unequal or no length."""
    e_u, e_l = np.asarray(e_u, float), np.asarray(e_l, float)
    if e_u.size == 0 or e_u.shape != e_l.shape:
        raise ValueError(f"{e_u.size} and {e_l.size} cycles: no settling to judge")
    for k in range(1, e_u.size):
        pair = np.array([[e_u[k], e_u[k - 1]], [e_l[k], e_l[k - 1]]])
        if not np.all(np.isfinite(pair)):
            continue
        if np.all(np.abs(pair[:, 0]) <= e_max) and np.all(np.abs(pair[:, 0] - pair[:, 1]) < move):
            return k + 1
    return 0


def cycle_errors(data, level, cycles):
    """Each half's e (s) in cycles 1..cycles as run2_control measures it: the upper half's
    run starts at its first gi rise after nominal reference rise k, the lower half's after
    the nominal fall; edges at `level`. nan where a run has no 8th rise or no other gi rise."""
    r = {n: measure.crossings(*data[n], level, "rise") for n in ("gi_u", "gi_l", "a_u", "a_l")}
    tref = 1 / FREF
    out = {"u": [], "l": []}
    for k in range(1, cycles + 1):
        for half, other, t in (("u", "l", T_START + k * tref), ("l", "u", T_START + (k + DUTY) * tref)):
            g = r[f"gi_{half}"][r[f"gi_{half}"] > t]
            if g.size == 0:
                out[half].append(np.nan)
                continue
            a = r[f"a_{half}"][r[f"a_{half}"] > g[0]]
            o = r[f"gi_{other}"][r[f"gi_{other}"] > g[0]]
            out[half].append(a[measure.NTH_EDGE - 1] - o[0] if a.size >= measure.NTH_EDGE and o.size else np.nan)
    return np.array(out["u"]), np.array(out["l"])


def rise_step(ref_rises, stepped):
    """The step of the rising reference edges at rise `stepped` (s): its period less the
    period before it."""
    r = np.asarray(ref_rises, float)
    if not 2 <= stepped < r.size:
        raise ValueError(f"a step at rise {stepped} needs rises {stepped - 2} to {stepped}; the record holds {r.size}")
    return float((r[stepped] - r[stepped - 1]) - (r[stepped - 1] - r[stepped - 2]))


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


def print_figures(pairs, suffix="", prefix=""):
    for name, value in pairs:
        print(f"{prefix}{name}{suffix} = {value:.6g}")


def measure_run(corner, data, first, stepped, locked_cycles, run1_locked, model, band, trims):
    """The figures of a run on transistors whose measured cycles start at reference rise
    `first`, after settling cycles (the last SETTLE_FINE judged), and whose rising edges step
    from rise `stepped`: the loop's rows, e per half, the lock rule on the cycles before the
    step, each half's correction of the step, and the model's agreement and decay ratio on
    the same step at the same trim codes. locked: run 1 met the lock rule, the cycles before
    the step meet it, and both halves correct the step."""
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
    # the lock rule over every cycle before the step's first effect (the last settling
    # cycles and the measured ones)
    pre = SETTLE_FINE + locked_cycles
    p0, p1 = half_errors(data, corner.vdd, pre, first=first - SETTLE_FINE)[0]
    ref_r = measure.crossings(*data["ref"], corner.vdd / 2, "rise")
    out_r = measure.crossings(*data["ckout"], corner.vdd / 2, "rise")
    lock_pre = measure.locked(out_r, ref_r, _errors(data, "u"), _errors(data, "l"), p0, p1, pre)
    step = rise_step(ref_r, stepped)
    print_figures([("lock_rule_before_step", lock_pre), ("ref_step_ps", step * 1e12)])
    n, s_u, s_l = step_errors(data, corner.vdd, stepped)
    write_step_e(corner.dir / "step_e.txt", n, s_u, s_l)
    at0 = int(np.nonzero(n == 0)[0][0])
    assert at0 == STEP_BEFORE
    # the upper half meets the step in cycle 0 (later: +), the lower in cycle -1 (earlier: -)
    r_u = measure.step_response(s_u, at0, at0 - 1, STEP_AFTER)
    r_l = measure.step_response(s_l, at0 - 1, at0 - 2, STEP_AFTER)
    ok_u, ok_l = measure.step_corrected(r_u, step, +1), measure.step_corrected(r_l, step, -1)
    print_figures([("e_u_step_first_ps", r_u[0] * 1e12), ("e_l_step_first_ps", r_l[0] * 1e12),
                   ("step_corrected_u", int(ok_u)), ("step_corrected_l", int(ok_l))])
    figures["locked"] = int(run1_locked and lock_pre and ok_u and ok_l)
    print_figures(list(figures.items()))
    # the model from its lock at the same codes, stepped by the step that the record shows
    res = modelsim.step_response(model, FREF, DUTY, band, trims, step, cycles=STEP_AFTER)
    print_figures([("e_u_model_ps", res["runs_u"][0] * 1e12), ("e_l_model_ps", res["runs_l"][0] * 1e12)])
    ratios = []
    for half, m_runs, t_runs, at in (("u", res["runs_u"], s_u, 2), ("l", res["runs_l"], s_l, 1)):
        r_t = measure.step_response(t_runs, at, at - 1, STEP_AFTER)
        r_m = measure.step_response(m_runs, at, at - 1, STEP_AFTER)
        ratios.append(measure.decay_ratio(r_m, r_t))
        print_figures([(f"k_step_{half}", measure.decay_gain(r_t)), (f"k_step_model_{half}", measure.decay_gain(r_m)),
                       (f"decay_ratio_{half}", ratios[-1])])
    print_figures([("model_band", res["band"]), ("decay_ratio", measure.worst_ratio(ratios)),
                   ("agree_pct", step_agreement(res["runs_u"], res["runs_l"], s_u, s_l, step))])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--settle", type=int, default=0, help="--whole: reference cycles to settle (0: from the gain)")
    parser.add_argument("--locked", type=int, default=5, help="locked cycles measured")
    parser.add_argument("--whole", action="store_true",
                        help="one run on transistors from the +-30 ps start instead of the two-run path")
    parser.add_argument("--cycles-only", type=int, default=0, help="the deck's cost over this many cycles, at code 16")
    args = parser.parse_args(argv)
    import settle    # run 1's stand-ins and their fit (settle imports this module)
    corner = simrun.Corner()
    start = time.monotonic()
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
                   ("settle_cycles", n_settle), ("wall_fit_s", time.monotonic() - start)])

    if args.cycles_only:
        _, wall = run_loop(corner, "loop", band, vu, vl, args.cycles_only, load=i_load)
        print(f"wall_s = {wall:.1f}")
        print(f"cycles_run = {args.cycles_only}")
        return 0

    # the trim search in cal mode on each loop's own path, as the logic runs it: the codes
    # that both runs hold
    cal = blockruns.cal_search(corner)
    trims = (cal["u"]["code"], cal["l"]["code"])
    print_figures([("trim_u", trims[0]), ("trim_l", trims[1]), ("readout_threshold_mv", cal["thr"] * 1e3),
                   ("readout_threshold1_mv", cal["thr1"] * 1e3), ("wall_search_s", cal["wall"])])
    for half in ("u", "l"):
        print_figures([(f"search_{half}_code{code}_dv_uv", dv * 1e6) for code, dv in cal[half]["trials"]])

    # the model at this corner from its own block runs, its detector's offset from that
    # search's charges; the logic's trim search on it
    t_model = time.monotonic()
    folder, figs, _ = modelbench.parameters(corner, corner.dir / "model", cal=cal)
    model = modelsim.Model(folder, folder)
    m_u, m_l = modelsim.trim_search(model, FREF, RTL)
    figs = dict(figs)
    print_figures([("trim_u_model", m_u), ("trim_l_model", m_l),
                   ("trim_code_diff", max(abs(m_u - trims[0]), abs(m_l - trims[1]))),
                   ("pfd_cal_e_ps", figs["pfd_cal_e_ps"]), ("pfd_cal_e_width_ps", figs["pfd_cal_e_width_ps"]),
                   ("pfd_cal_e_spread_ps", figs["pfd_cal_e_spread_ps"]), ("wall_model_s", time.monotonic() - t_model)])

    if args.whole:
        # one run on transistors from the +-30 ps start: rise 0 starts the lower half's first
        # run at its fall, rise 1 the upper's; the lock rule over the last two settling cycles
        # and the measured ones; one unstepped rise closes them, then the step
        first = 1 + n_settle
        stepped = first + args.locked + 1
        print(f"whole_cycles = {stepped + STEP_AFTER}")
        data, wall = run_loop(corner, "loop", band, vu, vl, stepped + STEP_AFTER, load=i_load, trims=trims,
                              step_from=stepped)
        print(f"wall_s = {wall:.1f}")
        measure_run(corner, data, first, stepped, args.locked, 1, model, band, trims)
        return 0

    # Run 1, settling, in ngspice: the halves with their arming counters and the prescaler as
    # stand-ins fitted to the restart fit, every other block on transistors, from +-30 ps
    run1, figs = settle.run(corner, band, params, vu, vl, k_loop, trims=trims)
    print_figures([(f"{name}_run1", value) for name, value in figs])
    settle.write_e(corner.dir / "e_run1.txt", run1)
    print_figures([("locked_run1", run1["locked"]), ("vctrl_u_run1_end_v", run1["vctrl_u"]),
                   ("vctrl_l_run1_end_v", run1["vctrl_l"])])
    if not (np.isfinite(run1["vctrl_u"]) and np.isfinite(run1["vctrl_l"])):
        raise ValueError("run 1: a half's last run has no rise of a, so no vctrl to start run 2 from")

    # Run 2, transistors alone, from run 1's last vctrl, one transient: it settles until the
    # rule holds for both halves, then the measured cycles, one unstepped rise, then the step
    # and its cycles, all at the jitter rule's step
    print_figures([("vctrl_u_run2_v", run1["vctrl_u"]), ("vctrl_l_run2_v", run1["vctrl_l"])])
    data, k_s, d_u, d_l, wall, level = run2(corner, band, run1["vctrl_u"], run1["vctrl_l"], args.locked, i_load, trims)
    print(f"wall_s = {wall:.1f}")
    print_figures([(f"run2_e_{half}_cycle{k}_ps", e * 1e12) for half, es in (("u", d_u), ("l", d_l))
                   for k, e in enumerate(es, start=1)])
    if not k_s:
        # where it stood: the last measured-length window of the record, under names of their own
        try:
            vreg = float(np.mean(data["vreg"][1]))
            print_figures(measure.measure_loop(data, args.locked, corner.vdd, vreg, upper=("gi_u", "a_u"),
                                               lower=("gi_l", "a_l"), first=len(d_u) - args.locked + 1),
                          prefix="at_bound_")
        except ValueError as error:
            print(f"loop: no figures at the bound: {error}", file=sys.stderr)
        raise ValueError(f"run 2: the settling rule (|e| <= {RUN2_E_MAX * 1e12:g} ps, moving under "
                         f"{RUN2_MOVE * 1e12:g} ps a cycle) did not hold within {RUN2_SETTLE_MAX} cycles")
    # the deck's own measures against the record's
    r_u, r_l = cycle_errors(data, level, k_s)
    if not (np.allclose(r_u, d_u, rtol=0, atol=RUN2_AGREE) and np.allclose(r_l, d_l, rtol=0, atol=RUN2_AGREE)):
        raise ValueError("run 2: the deck's e per cycle and the record's differ by more than "
                         f"{RUN2_AGREE * 1e15:g} fs")
    if first_settled(r_u, r_l) != k_s:
        raise ValueError(f"run 2: the record settles at cycle {first_settled(r_u, r_l)}, the deck at {k_s}")
    first = k_s + 1
    stepped = first + args.locked + 1
    print_figures([("settle_cycles_run2", k_s), ("cycles_run2", stepped + STEP_AFTER), ("settled_run2", 1),
                   ("settle_move_ps", max(abs(r_u[-1] - r_u[-2]), abs(r_l[-1] - r_l[-2])) * 1e12),
                   ("settle_e_ps", max(abs(r_u[-1]), abs(r_l[-1])) * 1e12)])
    measure_run(corner, data, first, stepped, args.locked, run1["locked"], model, band, trims)
    print_figures([("wall_all_s", time.monotonic() - start)])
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
    except (simrun.SimError, modelbench.modelsim.ModelError, blockruns.spe.BenchError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
