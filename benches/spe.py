#!/usr/bin/env python3
"""spe: static phase error of a loop's detector path at the flip-flop pins, before and after trim."""
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import freerun  # noqa: E402
import mismatch  # noqa: E402
import simrun  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
T_HALF = TREF / 32          # a's half period at 16x
N_EDGE = 8                  # a's rising edge that meets the other half's g
PUMP_CYCLES = 32            # the trim logic pumps this many cycles a bit
BITS = 5
CODE_ZERO = 16
C_LOOP = 450e-15            # the loop capacitor, times kc
EDGE = 10e-12               # source edges
TSTEP = "1p"
SEEDS = range(1, 21)
T_FAST = 100e-12            # a's half period before its 6th rise in normal runs
N_FAST = 11                 # those half periods; the last four (from the 6th rise) at T_HALF
A_LEAD = 160e-12            # a's first toggle after ref's rise in normal runs
T_SET = 5e-12               # cal and trim bits leave the shared start state (cal 1, code 16)
LEVELS = ("vlo", "vmid", "vhi")
# the counter's clear, the detector's feedback clock and its arm, as the normal runs save them
ARM_VECTORS = ("clr_u", "xpfu.ckf", "xpfu.armd")


class BenchError(RuntimeError):
    """A figure that the runs could not give."""


# ---- the trim search and the figures (pure functions, tested) ---------------------------

def sar(decide, bits=BITS):
    """The logic's successive approximation from the MSB: each trial sets the next bit and
    keeps it when decide(trial code) is true (the comparator reads vctrl above vmid: the ref
    side is still early, so the code must grow). Returns (code, [(trial, kept), ...])."""
    code, trials = 0, []
    for bit in range(bits - 1, -1, -1):
        trial = code | (1 << bit)
        kept = bool(decide(trial))
        trials.append((trial, kept))
        if kept:
            code = trial
    return code, trials


def boundary_search(decide, first, guess, bits=BITS, max_trials=8):
    """The code where a monotonic decision turns: the largest code decided true (0 where none
    is), which is where the logic's successive approximation ends on such a decision. Trials at
    `first`, then at `guess` (a code, or guess(lo, hi) of the largest code kept and the smallest
    dropped so far), each brought between the codes already decided, until a code decided true
    sits next to one decided false; with a fixed guess the trials after it step next to the
    boundary found. More than max_trials raise. Each trial lies between the codes already
    decided, so a decision that is not monotonic is not seen here: the bank's steps are (bench
    pfd). Returns (code, [(trial, kept), ...])."""
    lo, hi = -1, 2 ** bits          # largest code kept, smallest code dropped, so far
    trials = []
    nxt = first
    while hi > max(lo, 0) + 1:
        if len(trials) >= max_trials:
            raise BenchError(f"no boundary after {max_trials} trials: {trials}")
        nxt = min(max(nxt, lo + 1), hi - 1)
        kept = bool(decide(nxt))
        trials.append((nxt, kept))
        if kept:
            lo = nxt
        else:
            hi = nxt
        if callable(guess):
            nxt = guess(lo, hi)
        else:
            nxt = guess if len(trials) == 1 else (lo + 1 if kept else hi - 1)
    return max(lo, 0), trials


def turn_code(dv, lo, hi, level, step):
    """The largest code whose charge a cycle is predicted above `level` (V), from the charges
    measured ({code: dv}): the secant of lo's and hi's (the largest code kept and the smallest
    dropped) where both were run, else of the two runs nearest the turn on the one side run, or
    of one run and `step` (V a code, charge falling as the code grows)."""
    if lo in dv and hi in dv and hi > lo:
        a, b = lo, hi
    else:
        side = sorted((c for c in dv if c <= lo), reverse=True) if lo in dv else sorted(c for c in dv if c >= hi)
        if not side:
            raise BenchError("no charge measured to predict the code from")
        if len(side) < 2 or dv[side[0]] == dv[side[1]]:
            return math.ceil(side[0] + (dv[side[0]] - level) / step) - 1
        a, b = side[1], side[0]
    crossing = a + (dv[a] - level) * (b - a) / (dv[a] - dv[b])
    if not math.isfinite(crossing):
        raise BenchError(f"no code predicted from {dv}")
    return math.ceil(crossing) - 1


def keeps_bit(dv_cycle, threshold, cycles=PUMP_CYCLES):
    """The comparator's decision after `cycles` pumped cycles: vctrl moved by cycles*dv_cycle
    from its released level, against the read-out threshold (V, the comparator's offset less
    the preset's release step). True reads 1."""
    if not (math.isfinite(dv_cycle) and math.isfinite(threshold)):
        raise BenchError(f"no decision from dv_cycle={dv_cycle} threshold={threshold}")
    return cycles * dv_cycle > threshold


def cycle_dv(q_window, window, i_idle, c_loop, tref=TREF):
    """vctrl's move (V) over one reference cycle: the charge into the loop capacitor over the
    simulated window plus the idle current over the rest of the cycle, over the capacitor."""
    if not 0 < window < tref:
        raise BenchError(f"window {window:.3g} s is not inside one reference cycle")
    return (q_window + i_idle * (tref - window)) / c_loop


def zero_by_runs(run, e_guess, lag_guess, slope_guess, spread=2e-12, max_runs=4):
    """Skew (s) at zero net charge and the slope (V/s), from normal-mode runs placed around it.
    run(lag) gives (e, dv) for a's lag after ref's fall; lag_guess is the lag expected to
    give e_guess, and after each run the pins' own difference e - lag is taken from it.
    The first run at e_guess; the second at the zero that the first gives with slope_guess,
    or 2*spread from the first towards it where that zero is closer; then, while the line
    through the two runs of least charge puts its zero more than `spread` outside them, one
    more run at that zero; at most max_runs, else BenchError. Returns (e0, slope, runs)."""
    if not slope_guess > 0:
        raise BenchError(f"slope guess {slope_guess} is not positive")
    pts = []
    shift = [lag_guess, e_guess]

    def at(e_target):
        lag = shift[0] + (e_target - shift[1])
        e, dv = run(lag)
        shift[:] = [lag, e]
        pts.append((e, dv))

    at(e_guess)
    e1, dv1 = pts[0]
    z = e1 - dv1 / slope_guess
    side = 1.0 if z >= e1 else -1.0
    at(z if abs(z - e1) >= 2 * spread else e1 + side * 2 * spread)
    while True:
        near = sorted(pts, key=lambda p: abs(p[1]))[:2]
        e = np.array([p[0] for p in near])
        q = np.array([p[1] for p in near])
        if not np.all(np.isfinite(e)) or not np.all(np.isfinite(q)) or np.ptp(e) <= 0:
            raise BenchError(f"no slope from the runs {near}")
        slope, icpt = np.polyfit(e, q, 1)
        if not slope > 0:
            raise BenchError(f"charge falls as the feedback edge comes later (slope {slope:.3g} V/s)")
        e0 = -icpt / slope
        if e.min() - spread <= e0 <= e.max() + spread:
            return float(e0), float(slope), len(pts)
        if len(pts) >= max_runs:
            raise BenchError(f"no zero of charge near the skews run: {np.round(e * 1e12, 2).tolist()} ps")
        at(e0)


def zero_near(run, e_guess, lag_guess, slope, near, max_runs=3):
    """Skew (s) at zero net charge from a normal-mode run placed at e_guess (lag_guess the lag
    expected to give it), read with a known slope (V/s). While the zero so read lies more than
    `near` outside the runs (the last two), one more run there, read with the secant of the
    last two runs; at most max_runs, else BenchError. Returns (e0, number of runs)."""
    if not slope > 0:
        raise BenchError(f"slope {slope} is not positive")
    pts = []
    e1, dv1 = run(lag_guess)
    pts.append((e1, dv1))
    shift = lag_guess - e1
    e0 = e1 - dv1 / slope
    while not min(e for e, _ in pts[-2:]) - near <= e0 <= max(e for e, _ in pts[-2:]) + near:
        if len(pts) >= max_runs:
            raise BenchError(f"no run within {near * 1e12:.1f} ps of the zero: "
                             f"{[round(e * 1e12, 2) for e, _ in pts]} ps")
        e, dv = run(e0 + shift)
        shift = e0 + shift - e
        (ea, qa), (eb, qb) = pts[-1], (e, dv)
        pts.append((e, dv))
        if not (math.isfinite(e) and math.isfinite(dv)) or eb == ea or not (qb - qa) / (eb - ea) > 0:
            raise BenchError(f"no slope from the runs {pts}")
        e0 = eb - qb * (eb - ea) / (qb - qa)
    return float(e0), len(pts)


def code_offset(e_code, code, lsb, zero=CODE_ZERO):
    """Skew (s) before trim, from the normal-mode zero at the code found and the bank's steps
    from code 16 to it (lsb, s a code): the estimate that does not read a large offset's charge,
    which bends away from the zero, with the small-signal slope."""
    if not lsb > 0:
        raise BenchError(f"lsb {lsb} is not positive")
    return e_code + (zero - code) * lsb


def normal_skew(dv_cal, slope, normal_minus_cal, tg_shift=0.0):
    """Skew (s) at zero net charge in normal mode at a code, from vctrl's move per cycle in
    cal mode at that code (V), the slope (V/s), the normal-minus-cal difference measured at
    the corner without mismatch (s) and a seed's own shift of the feedback mux's normal path
    against its cal path (s)."""
    if not slope > 0:
        raise BenchError(f"slope {slope} is not positive")
    return -dv_cal / slope + normal_minus_cal + tg_shift


def sigma(values):
    """Sample standard deviation (ddof 1) of two or more finite values."""
    v = np.asarray(values, float)
    if v.size < 2 or not np.all(np.isfinite(v)):
        raise BenchError(f"no sigma from {v.size} values (all must be finite)")
    return float(np.std(v, ddof=1))


def worst_abs(values):
    """The largest magnitude of one or more finite values."""
    v = np.asarray(values, float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise BenchError("no worst of an empty or non-finite set")
    return float(np.max(np.abs(v)))


def span_worst(by_level):
    """The worst |e| over the span and its level, from {level: e} at vlo, vmid and vhi (all
    finite); any level missing raises."""
    missing = [lv for lv in LEVELS if lv not in by_level]
    if missing:
        raise BenchError("no figure at " + ", ".join(missing))
    e = [by_level[lv] for lv in LEVELS]
    worst = worst_abs(e)
    return worst, LEVELS[[abs(x) for x in e].index(worst)]


def least(values):
    """The smallest of one or more finite values."""
    v = np.asarray(values, float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise BenchError("no least of an empty or non-finite set")
    return float(np.min(v))


def trim_reach(code, bits=BITS):
    """Codes left to the nearer end of the trim bank."""
    if int(code) != code or not 0 <= code < 2 ** bits:
        raise BenchError(f"trim code {code} outside the bank")
    return int(min(code, 2 ** bits - 1 - code))


def crossings(t, v, level, rising):
    """Times (s, interpolated) at which v crosses `level` upwards (rising) or downwards."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    below = v < level
    k = np.nonzero(below[:-1] & ~below[1:])[0] if rising else np.nonzero(~below[:-1] & below[1:])[0]
    return [float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])) for i in k]


def arming_margins(t, clr, ck, arm, threshold):
    """(hold, setup) of the detector's arming (s): hold = arm's rise less the feedback clock's
    7th rise, setup = its 8th rise less arm's rise, the edges counted from clr's first fall
    (the counter's clear). No clear, a clear again before the 8th rise, fewer than 8 rises or
    no arm after the clear raise."""
    t = np.asarray(t, float)
    rows = [np.asarray(x, float) for x in (clr, ck, arm)]
    if t.ndim != 1 or t.size < 2 or any(x.shape != t.shape for x in rows):
        raise BenchError("the arming record's vectors are not one length")
    if not all(np.all(np.isfinite(x)) for x in [t] + rows) or np.any(np.diff(t) < 0):
        raise BenchError("the arming record is not a finite record in time")
    clr, ck, arm = rows
    falls = crossings(t, clr, threshold, rising=False)
    if not falls:
        raise BenchError("the counter's clear never falls in the record")
    t_clr = falls[0]
    rises = [x for x in crossings(t, ck, threshold, rising=True) if x > t_clr]
    if len(rises) < N_EDGE:
        raise BenchError(f"{len(rises)} feedback clock rises after the clear, not {N_EDGE}")
    if any(t_clr < x < rises[N_EDGE - 1] for x in crossings(t, clr, threshold, rising=True)):
        raise BenchError("the counter is cleared again before the 8th rise")
    armed = [x for x in crossings(t, arm, threshold, rising=True) if x > t_clr]
    if not armed:
        raise BenchError("the arm never rises after the clear")
    return armed[0] - rises[N_EDGE - 2], rises[N_EDGE - 1] - armed[0]


def read_vectors(path, names):
    """{name: array} and "time" from an ngspice wrdata file written with wr_singlescale and
    wr_vecnames; a missing file, a missing name or a row not of numbers raises."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no vector file {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path.name} holds no record")
    head = [h.lower() for h in lines[0]]
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError:
        raise BenchError(f"{path.name}: a row is not numbers") from None
    if any(len(row) != len(head) for row in lines[1:]) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: rows do not match its header {lines[0]}")
    out = {"time": data[:, 0]}
    for name in names:
        if name.lower() not in head[1:]:
            raise BenchError(f"{path.name} holds no {name}")
        out[name] = data[:, head.index(name.lower())]
    return out


def echoed(text, names):
    """{name: value} of the lines 'name = number' in an ngspice log, for each name; a name
    that is absent or printed without a number raises (a failed measure prints none)."""
    found = {}
    for line in text.splitlines():
        m = re.match(r"\s*([a-z_0-9]+)\s*=\s*(\S*)\s*$", line, re.I)
        if m:
            found[m.group(1).lower()] = m.group(2)
    out, bad = {}, []
    for name in names:
        try:
            value = float(found[name.lower()])
            if not math.isfinite(value):
                raise ValueError
            out[name] = value
        except (KeyError, ValueError):
            bad.append(name)
    if bad:
        raise BenchError("measures absent or failed: " + ", ".join(bad))
    return out


def op_values(text):
    """{node: volts} of the first operating point that an ngspice log prints (its 'Initial
    Transient Solution' table), branch currents left out; no table, or a garbled row, raises."""
    at = text.find("Initial Transient Solution")
    if at < 0:
        raise BenchError("the log prints no operating point")
    rows = text[at:].splitlines()[1:]
    values, started = {}, False
    for line in rows:
        words = line.split()
        if not words:
            if values:
                break
            continue
        if words[0] in ("Node", "Voltage") or set(words[0]) <= {"-"}:
            started = True
            continue
        if not started or len(words) != 2:
            raise BenchError(f"operating point row not understood: {line!r}")
        if "#" in words[0]:
            continue
        try:
            value = float(words[1])
        except ValueError:
            raise BenchError(f"operating point row not understood: {line!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"operating point row not understood: {line!r}")
        values[words[0].lower()] = value
    if not values:
        raise BenchError("the log's operating point lists no node")
    return values


def nodeset_lines(values, per_line=8):
    """.nodeset lines that start a deck's operating point from `values` ({node: volts})."""
    items = [f"v({node})={volts:.9g}" for node, volts in sorted(values.items())]
    return "\n".join(".nodeset " + " ".join(items[k:k + per_line]) for k in range(0, len(items), per_line))


def normal_toggles(t8, fast=T_FAST, n_fast=N_FAST, half=T_HALF):
    """a's 16 toggles in a normal run, the last its 8th rise at t8: the first n_fast half
    periods at `fast`, the rest at `half`, so that the counter's last edges keep their timing."""
    if not 0 <= n_fast <= 15 or not 0 < fast <= half:
        raise BenchError(f"no toggles with {n_fast} half periods of {fast:.3g} s")
    gaps = [fast] * n_fast + [half] * (15 - n_fast)
    times = [t8]
    for gap in reversed(gaps):
        times.insert(0, times[0] - gap)
    return times


def source(start, end, high="{vdd}", at=None, edge=EDGE):
    """A control source's value: `start` at the operating point (the state that every path
    deck shares), `end` from `at` on; levels 0 or 1."""
    lv = lambda b: high if b else "0"  # noqa: E731
    at = T_SET if at is None else at
    if bool(start) == bool(end):
        return lv(end)
    return f"pwl(0 {lv(start)} {at - edge / 2:.4e} {lv(start)} {at + edge / 2:.4e} {lv(end)})"


# ---- the decks ----------------------------------------------------------------------------

def pwl(points, per_line=6):
    """PWL text of (time, level) points, wrapped onto continuation lines."""
    items = [f"{t:.6e} {v}" for t, v in points]
    return "\n+ ".join(" ".join(items[i:i + per_line]) for i in range(0, len(items), per_line))


def wave(level0, times, high="{vdd}", edge=EDGE):
    """PWL points of a logic wave that starts at level0 (0 or 1) and toggles at `times`."""
    lv = lambda b: high if b else "0"  # noqa: E731
    pts, state = [(0.0, lv(level0))], level0
    for t in sorted(times):
        pts += [(t - edge / 2, lv(state)), (t + edge / 2, lv(1 - state))]
        state = 1 - state
    return pts


# the lower pump's bias diode, with no pump on it
BIAS_L = freerun.bias_diode("N1", "ibl")
PATH = """
Vdd vdd 0 {{vdd}}
Vrefsup vrefsup 0 {{vdd}}
* regulator and preset level; the oscillator domain's mean draw (two running lines)
Xldo vdd vreg vmid vlo vhi vdd 0 ldo
Il vreg 0 0.3m
Xvps vlo vmid vhi {prelo} {prehi} vp vdd 0 vpsel
* reference through the kit's BUFx4, the reference gate, both flip-flops (pins a_u, gi_l)
Vrefs refs 0 pwl({ref})
Xrbuf 0 vrefsup refs ref BUFx4_ASAP7_75t_L
Xrg ref 0 g_u g_l vdd 0 refgate
Xfu g_u d2_u a_u d_u gi_u vreg 0 lsff
Xfl g_l d2_l a_l d_l gi_l vreg 0 lsff
* a's timing from a source: a kit buffer on vreg stands in for the line up to its last stage,
* a real delay stage at the preset level in the fastest band: in the lock band its starved
* fall takes about 80 ps at tt against a 10 ps rise, and it drops the short cal pulses; the
* lower half stopped
Vd2 d2s 0 pwl({d2})
Xd2b 0 vreg d2s d3_u BUFx2_ASAP7_75t_L
Xs4u d3_u d2_u {vline} vdd vdd vdd vreg 0 dstage
Xd2l 0 vreg vdd d2_l INVx2_ASAP7_75t_L
* d feeds the line's first stage (18+12 fins of gate)
Cdu d_u 0 {{1.5f*kc}}
Cdl d_l 0 {{1.5f*kc}}
* combiner on a_u, its replica on gi_l; the clock driver's input (BUFx12f) as C
Xoc a_u a_l ckout vreg vdd 0 ocomb
Xocr gi_l vreg ocr vreg vdd 0 ocomb
Cck ckout 0 {{2.5f*kc}}
Cocr ocr 0 {{2.5f*kc}}
* preset and the counters' reset from the logic, released at the start
Vpre preset 0 pwl({pre})
Vrstp rstp 0 pwl({pre})
Vcal cal 0 {cal}
* trim register bits: 2 kohm and 5 fF, about 12 ps edges
{trim}
* the upper loop's detector path, as in spice/clockmult.spice
Xmfu a_u gi_l cal mf_u vreg vdd 0 calmux
Xmru gi_l a_u 0 mr_u vreg vdd 0 calmux
Xlfu mf_u fb_u vreg vdd 0 lvlup
Xlru mr_u rf_u vreg vdd 0 lvlup
Xecu fb_u g_u rstp arm_u clr_u vdd 0 edgecnt
Xpfu rf_u fb_u arm_u clr_u cal t4 t3 t2 t1 t0 up dn upb dnb late early vdd 0 pfd
Xcr rf_u vdd 0 ckrep
* the pumps' current reference on the reference; the lower pump's bias diode
Xsc ref vdd ibu ibl vdd 0 scref
{bias}
Xcpu up dn upb dnb vdd preset vp ibu vctrl vdd 0 cp
Vq vctrl vcap 0
Cu vcap 0 {{450f*kc}}
Xcmu 0 vctrl vmid cmpo vdd 0 cmp
* the logic's inputs: flag samplers, comparator output
Clate late 0 {{0.5f*kc}}
Cearly early 0 {{0.5f*kc}}
Ccmp cmpo 0 {{0.5f*kc}}
* wire loads: 4 units a net at the top, 2 inside the half
{wires}
"""

TOP_NETS = ("g_u g_l a_u a_l gi_u gi_l mf_u mr_u fb_u rf_u up dn upb dnb vctrl arm_u clr_u "
            "late early vmid vlo vhi vp vreg cmpo ckout ocr rstp").split()
HALF_NETS = "d_u d_l d2_u d2_l d3_u".split()

T_REL = 20e-12              # preset and reset released
T_F0 = 40e-12               # ref starts high (the op then converges) and falls once, cleared
T_R0 = 100e-12              # the first reference rise (g_u: the counter's and detector's clear)
# cal cycles at the reference's own period and duty: the switched-capacitor reference fills
# and empties once a reference edge pair, and at 590 ps cycles its current grew trial by trial
H_CAL = TREF / 2            # reference high in a cal cycle
AFTER_SS = 500e-12          # from a compare's reference fall to the end of its window (ss: pulses end near 330 ps)
AFTER = 400e-12             # the same at tt and ff (tt's first pulses end near 240 ps; at 220 ps they still ran)
AFTER_WIRE = 120e-12        # more a wire_k unit (doubled wires: tt's and ss's pulses still ran)
IDLE = 80e-12               # the window's tail that gives the idle current
SCREF_WARM = 120e-9         # from the nominal state: seed 1's ib within 0.01 % of 400 ns from its op, tt
T_PAST = 20e-12             # the run goes on past its last measure (a stop on it may not step)


def wire_lines():
    lines = [f"Cw_{n} {n} 0 {{0.6f*wire_k*kc}}" for n in TOP_NETS]
    lines += [f"Cw_{n} {n} 0 {{0.3f*wire_k*kc}}" for n in HALF_NETS]
    return "\n".join(lines)


def preset_pins(level):
    """The preset selector's pins for a level of the span (the pump preset there, the stand-in
    line stage's vctrl on the same tap)."""
    pins = {"vlo": ("vdd", "0"), "vmid": ("0", "0"), "vhi": ("0", "vdd")}
    if level not in pins:
        raise BenchError(f"no preset level {level!r}")
    prelo, prehi = pins[level]
    return {"prelo": prelo, "prehi": prehi, "vline": level}


def bits_of(code):
    if not 0 <= code < 2 ** BITS:
        raise BenchError(f"trim code {code} out of range")
    return [(code >> b) & 1 for b in range(BITS)]


def trim_lines(code, start=None):
    """The trim register's bits at `code`, each from `start`'s bit at the operating point when
    a start code is given."""
    begin = bits_of(code if start is None else start)
    return "\n".join(f"Vtb{b} tb{b} 0 " + source(begin[b], bit) + f"\nRtb{b} tb{b} t{b} 2k\n"
                      f"Ctb{b} t{b} 0 5f" for b, bit in enumerate(bits_of(code)))


# what the path decks' measures read; the rest is not kept
PATH_SAVE = ".save v(a_u) v(gi_l) v(up) v(dn) i(vq) v(vreg) v(vdd) v(xpfu.armd) v(xpfu.ckf)"

# The lower loop's path (pfd_l compares gi_u with a_l) is the upper's deck with the halves'
# names swapped and the reference inverted (inverted()), so that the lower half runs while ref
# is low; the lines below keep the product's own wiring (refgate's outputs, the combiner's
# inputs, the pumps' reference outputs). The lower loop compares at the reference's rise, as
# in the product, so the pumps' reference switches at its compare as it does there.
HALF_FIXED = ("Xrg", "Xoc", "Xsc")
HALF_NAMES = {"ibu": "ibl", "xfu": "xfl", "xmfu": "xmfl", "xmru": "xmrl", "xlfu": "xlfl", "xlru": "xlrl",
              "xecu": "xecl", "xpfu": "xpfl", "xcpu": "xcpl", "xcmu": "xcml", "xs4u": "xs4l", "xd2l": "xd2u",
              "cdu": "cdl"}


def _swap_word(m):
    word = m.group(0)
    low = word.lower()
    for a, b in HALF_NAMES.items():
        if low in (a, b):
            other = b if low == a else a
            return "".join(c.upper() if w.isupper() else c for c, w in zip(other, word))
    if word.endswith("_u"):
        return word[:-1] + "l"
    if word.endswith("_l"):
        return word[:-1] + "u"
    return word


def swap_halves(text):
    """The same deck with the two halves' roles swapped: every name ending _u or _l, and the
    path's instances, take the other half's name; HALF_FIXED lines keep theirs."""
    out = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0] in HALF_FIXED:
            out.append(line)
        else:
            out.append(re.sub(r"[A-Za-z][A-Za-z0-9_]*", _swap_word, line))
    return "\n".join(out)


def inverted(points, after=T_F0):
    """PWL points of a logic wave with each level after `after` swapped: the lower half's
    reference holds the upper's state at the operating point (ref high: ref low there did not
    converge at tt) and runs inverted from its first edge on."""
    return [(t, v if t < after else ("0" if v == "{vdd}" else "{vdd}")) for t, v in points]


class Bench:
    """One corner, and one seed or none: the decks, their runs and their figures."""

    def __init__(self, corner, seed=None, tstep=TSTEP, nodesets=None, half="u"):
        self.corner = corner
        if half not in ("u", "l"):
            raise BenchError(f"half {half!r}: 'u' or 'l'")
        self.half = half
        self.seed = seed
        self.tstep = tstep
        self.runs = 0
        self.wall = 0.0
        self.c_loop = C_LOOP * corner.kc
        slow = os.environ.get("SIGNOFF_PROCESS", corner.name) == "ss"
        self.after = (AFTER_SS if slow else AFTER) + AFTER_WIRE * max(0.0, corner.wire_k - 1)
        self.debug = ""
        self.arming = (math.nan, math.nan)
        self.margins = []
        self.last_offset = 0.0
        self.pin_offset = {}
        self.t_fast, self.n_fast, self.a_lead = T_FAST, N_FAST, A_LEAD
        self.subckts = None
        # operating points to start later decks from: "path" (every path deck starts in the
        # same state), "readout0", "readout1"; a seed starts from those without mismatch
        self.nodesets = dict(nodesets or {})
        if seed is not None:
            self.subckts = mismatch.parse_subckts(corner.netlist.read_text()
                                                  + (simrun.ROOT / "spice" / "edgecnt.spice").read_text()
                                                  + (simrun.ROOT / "spice" / "clockmult.spice").read_text())
            # the seed's reference settles from the nominal one's state
            freerun.scref_state(corner, transform=self.body, tag=seed, start=freerun.scref_state(corner),
                                settle=SCREF_WARM)

    def body(self, circuit):
        """The circuit text, each IP instance given its own mismatched copy under a seed."""
        if self.subckts is None:
            return circuit
        mm = mismatch.Mismatched(self.subckts, self.seed)
        text = mm.body(circuit)
        return mm.definitions() + text

    def _run(self, name, body, minutes=20, op=None, guess=None):
        """Run a deck; `op` names the operating point it shares with other decks: started from
        it when known (.nodeset: a first guess only, the point is solved again), else from the
        point `guess` names, and read from the log for the next."""
        self.runs += 1
        tag = f"{name}_s{self.seed}" if self.seed is not None else name
        start = self.nodesets.get(op) or self.nodesets.get(guess)
        if start:
            body = nodeset_lines(start) + "\n" + body
        deck = simrun.write_deck(self.corner, tag, body, composites=("edgecnt", "clockmult"))
        text, wall = simrun.run(deck, minutes=minutes)
        self.wall += wall
        if op is not None and op not in self.nodesets:
            self.nodesets[op] = op_values(text)
        return text

    def _path(self, ref, d2, cal, code, t_end, level="vmid"):
        """A path deck: every one starts in the search's state (cal 1, code 16) and sets its
        own cal and code under preset, so that all share one operating point (one a level).
        The lower half's (swap_halves) runs in cal mode only: the normal runs measure the
        upper's nets."""
        pre = pwl(wave(1, [T_REL]))
        if self.half == "l":
            if not cal:
                raise BenchError("the lower half's path deck runs in cal mode only")
            ref = inverted(ref)
        deck = PATH.format(ref=pwl(ref), d2=pwl(d2), pre=pre, cal=source(1, cal), bias=BIAS_L,
                           trim=trim_lines(code, CODE_ZERO), wires=wire_lines(),
                           **preset_pins(level)) + \
            "\n" + freerun.scref_ic(self.corner, "xsc", transform=self.body, tag=self.seed) + f"\n{PATH_SAVE}\n.tran {self.tstep} {t_end + T_PAST:.5e} 0 {self.tstep}\n"
        return swap_halves(deck) if self.half == "l" else deck

    # -- cal mode: the whole search in one run, stopped after each compare -----------------
    def search(self, threshold, a_lag, threshold1=None):
        """The trim search in cal mode, as the logic does it, one compared cycle a trial, all
        in one transient: after each compare the run stops, vctrl's move over the cycle is
        measured, the bit is decided (32 cycles of it against the threshold for the
        comparator's last output: `threshold` after a 0, `threshold1` after a 1; the first
        trial follows a 0), the register bits are set for the next trial and the run resumes;
        a sixth cycle runs at the code found if no trial ran it. Returns (code, [(trial code,
        dv), ...], dv at the code found, e of the cycles)."""
        thr1 = threshold if threshold1 is None else threshold1
        period = TREF
        t_r = [T_R0 + k * period for k in range(BITS + 1)]
        t_f = [t + H_CAL for t in t_r]
        stops = [t + self.after for t in t_f]
        ref = wave(1, sorted([T_F0] + t_r + t_f))
        d2 = wave(1, sorted([t + 50e-12 for t in t_r] + [t + a_lag for t in t_f]))
        vdd = f"{self.corner.vdd:.4g}"
        # one stop at a time: a stop 'when time >' holds for every later step until deleted
        lines = [f"stop when time > {stops[0]:.5e}"]
        lines += ["run", f"let thr0 = {threshold:.6e}", f"let thr1 = {thr1:.6e}", "let thr = thr0",
                  "let code = 16", "let hr = v(vreg)[0]/2"]
        for k in range(BITS + 1):
            t0, t1 = t_f[k] - 40e-12, stops[k]
            if k == BITS:
                # the sixth cycle runs only at a code that no trial ran (all bits rejected: 0)
                lines += ["if code eq 0", "resume"]
            lines += [
                f"meas tran qw{k} integ i(vq) from={t0:.5e} to={t1:.5e}",
                f"meas tran iw{k} avg i(vq) from={t1 - IDLE:.5e} to={t1:.5e}",
                f"meas tran pu{k} max v(up) from={t1 - IDLE:.5e} to={t1:.5e}",
                f"meas tran pd{k} max v(dn) from={t1 - IDLE:.5e} to={t1:.5e}",
                f"meas tran ta{k} when v(a_u)=$&hr rise=1 from={t_f[k] - 90e-12:.5e}",
                f"meas tran tg{k} when v(gi_l)=$&hr rise=1 from={t_f[k] - 40e-12:.5e}",
                f"let dv{k} = (qw{k} + iw{k}*({TREF:.6e} - {t1 - t0:.6e}))/{self.c_loop:.6e}",
                f"let e{k} = ta{k} - tg{k}",
                f"let busy{k} = (pu{k} gt v(vdd)[0]*0.05) or (pd{k} gt v(vdd)[0]*0.05)",
                f'echo "cycle_{k}_code = $&code"',
                f'echo "cycle_{k}_dv = $&dv{k}"',
                f'echo "cycle_{k}_e = $&e{k}"',
                f'echo "cycle_{k}_busy = $&busy{k}"',
            ]
            lines += ["delete all"]
            if k + 1 < BITS + 1:
                lines += [f"stop when time > {stops[k + 1]:.5e}"]
            if k < BITS:
                bit = BITS - 1 - k
                lines += [f"let keep{k} = ({PUMP_CYCLES}*dv{k}) gt thr",
                          f'echo "cycle_{k}_keep = $&keep{k}"',
                          f"let thr = thr0", f"if keep{k} eq 1", "  let thr = thr1", "end",
                          f"if keep{k} eq 0", f"  alter vtb{bit} dc = 0", f"  let code = code - {1 << bit}", "end"]
                if bit > 0:
                    lines += [f"alter vtb{bit - 1} dc = {vdd}", f"let code = code + {1 << (bit - 1)}"]
                    lines.append("resume")

        lines += ["end", self.debug]
        ctl = "\n.control\n" + "\n".join(lines) + "\n.endc\n"
        if self.half == "l":
            ctl = swap_halves(ctl)
        text = self._run("search" if self.half == "u" else "search_l",
                         self.body(self._path(ref, d2, True, CODE_ZERO, stops[-1])) + ctl, op="path")
        names = [f"cycle_{k}_{f}" for k in range(BITS) for f in ("code", "dv", "e", "busy", "keep")]
        v = echoed(text, names)
        for k in range(BITS):
            if v[f"cycle_{k}_busy"] != 0:
                raise BenchError(f"cal cycle {k}: the pump still switches at the end of its window")
        dv = {int(v[f"cycle_{k}_code"]): v[f"cycle_{k}_dv"] for k in range(BITS)}
        last = [0]

        def decide(c):
            kept = keeps_bit(dv[c], thr1 if last[0] else threshold)
            last[0] = kept
            return kept
        code, trials = sar(decide)
        for k, (trial, kept) in enumerate(trials):
            if int(v[f"cycle_{k}_code"]) != trial or bool(v[f"cycle_{k}_keep"]) != kept:
                raise BenchError(f"the run's search left the logic's at trial {k}: "
                                 f"{int(v[f'cycle_{k}_code'])} against {trial}")
        if code not in dv:
            last = echoed(text, [f"cycle_{BITS}_code", f"cycle_{BITS}_dv", f"cycle_{BITS}_busy"])
            if int(last[f"cycle_{BITS}_code"]) != code or last[f"cycle_{BITS}_busy"] != 0:
                raise BenchError(f"the extra cycle at code {code} did not run cleanly")
            dv[code] = last[f"cycle_{BITS}_dv"]
        es = [v[f"cycle_{k}_e"] for k in range(BITS)]
        return code, [(t, dv[t]) for t, _ in trials], dv[code], es

    # -- cal mode, one trial a run ---------------------------------------------------------------
    def cal_trial(self, code, a_lag, name):
        """One compare in cal mode at `code` from the shared operating point, timed as the
        search's first cycle. Returns (dv, e): vctrl's move over the reference cycle (V) and a's
        rise less gi_l's at the pins (s)."""
        t_r, t_f = T_R0, T_R0 + H_CAL
        t0, t1 = t_f - 40e-12, t_f + self.after
        ref = wave(1, [T_F0, t_r, t_f])
        d2 = wave(1, [t_r + 50e-12, t_f + a_lag])
        ctl = f"""
.control
run
let hr = v(vreg)[0]/2
meas tran qw integ i(vq) from={t0:.5e} to={t1:.5e}
meas tran iw avg i(vq) from={t1 - IDLE:.5e} to={t1:.5e}
meas tran pu max v(up) from={t1 - IDLE:.5e} to={t1:.5e}
meas tran pd max v(dn) from={t1 - IDLE:.5e} to={t1:.5e}
meas tran ta when v(a_u)=$&hr rise=1 from={t_f - 90e-12:.5e}
meas tran tg when v(gi_l)=$&hr rise=1 from={t_f - 40e-12:.5e}
let dv = (qw + iw*({TREF:.6e} - {t1 - t0:.6e}))/{self.c_loop:.6e}
let e_s = ta - tg
let busy = (pu gt v(vdd)[0]*0.05) or (pd gt v(vdd)[0]*0.05)
echo "dv_v = $&dv"
echo "e_s = $&e_s"
echo "busy = $&busy"
{self.debug}
.endc
"""
        deck = self._path(ref, d2, True, code, t1)
        v = echoed(self._run(name, self.body(deck) + ctl, op="path"), ["dv_v", "e_s", "busy"])
        if v["busy"] != 0:
            raise BenchError(f"{name}: the pump still switches at the end of its window")
        return v["dv_v"], v["e_s"]

    def boundary(self, threshold, a_lag, step):
        """The trim code by cal trials one a run (boundary_search): code 16, then where the
        charges measured so far put the turn (the secant of the nearest kept and dropped
        trials, or one of them and `step`, vctrl's move a cycle per code from a search), until
        the codes either side of it are run. Returns (code, {trial: dv}, dv at the code, e of
        the trials)."""
        if not step > 0:
            raise BenchError(f"no code predicted with a step of {step} V a code")
        dv, es = {}, []
        level = threshold / PUMP_CYCLES

        def decide(c):
            if c not in dv:
                dv[c], e = self.cal_trial(c, a_lag, f"cal{c}")
                es.append(e)
            return keeps_bit(dv[c], threshold)

        def guess(lo, hi):
            return turn_code(dv, lo, hi, level, step)
        code, _ = boundary_search(decide, CODE_ZERO, guess)
        decide(code)
        return code, dv, dv[code], es

    # -- normal mode: the half's whole run, a toggling 8 times ---------------------------------
    def normal(self, code, a_lag, name, level="vmid"):
        """One compare in normal mode: the upper half's whole run from ref's rise (the
        counter and detector cleared by g_u), a toggling 8 times, its 8th rise a_lag after
        ref's fall; its periods from the 6th rise on at 4 GHz, the earlier ones shortened
        (normal_toggles), with ref's high phase shortened alike; the pump preset to `level`
        and released. Returns (e, dv): a's 8th rise minus gi_l's rise at the pins (s) and
        vctrl's move over the reference cycle (V). The arming margins, counted from the
        counter's clear in the run's own vectors, go to self.margins."""
        t_r = T_R0
        # at vlo the stand-in stage, starved most, drops 100 ps half periods at ss
        fast = T_HALF if level == "vlo" else self.t_fast
        toggles = normal_toggles(0.0, fast, self.n_fast)
        toggles = [t + t_r + self.a_lead - toggles[0] for t in toggles]
        t8 = toggles[-1]
        t_f = t8 - a_lag
        t_end = t_f + self.after
        t0 = t_r - 20e-12
        tag = f"{name}_s{self.seed}" if self.seed is not None else name
        arm_file = f"{tag}_arm.txt"
        ctl = f"""
.save {" ".join(f"v({n})" for n in ARM_VECTORS if f"v({n})" not in PATH_SAVE)}
.control
run
let hr = v(vreg)[0]/2
meas tran ta when v(a_u)=$&hr rise=8 from={t_r:.5e}
meas tran tg when v(gi_l)=$&hr rise=1 from={t_r + 100e-12:.5e}
meas tran qw integ i(vq) from={t0:.5e} to={t_end:.5e}
meas tran iw avg i(vq) from={t_end - IDLE:.5e} to={t_end:.5e}
meas tran pu max v(up) from={t_end - IDLE:.5e} to={t_end:.5e}
meas tran pd max v(dn) from={t_end - IDLE:.5e} to={t_end:.5e}
let e_s = ta - tg
let dv = (qw + iw*({TREF:.6e} - {t_end - t0:.6e}))/{self.c_loop:.6e}
let busy = (pu gt v(vdd)[0]*0.05) or (pd gt v(vdd)[0]*0.05)
echo "e_s = $&e_s"
echo "dv_v = $&dv"
echo "busy = $&busy"
set wr_singlescale
set wr_vecnames
wrdata {arm_file} {" ".join(f"v({n})" for n in ARM_VECTORS)}
{self.debug}
.endc
"""
        deck = self._path(wave(1, [T_F0, t_r, t_f]), wave(1, toggles), False, code, t_end, level)
        op = "path" if level == "vmid" else f"path_{level}"
        v = echoed(self._run(name, self.body(deck) + ctl, op=op, guess="path"), ["e_s", "dv_v", "busy"])
        if v["busy"] != 0:
            raise BenchError(f"{name}: the pump still switches at the end of its window")
        rec = read_vectors(self.corner.dir / arm_file, [f"v({n})" for n in ARM_VECTORS])
        self.arming = arming_margins(rec["time"], *(rec[f"v({n})"] for n in ARM_VECTORS),
                                     threshold=self.corner.vdd / 2)
        self.margins.append(self.arming)
        self.last_offset = v["e_s"] - a_lag
        self.pin_offset[level] = self.last_offset
        return v["e_s"], v["dv_v"]

    # -- the read-out: preset released, comparator strobed ---------------------------------
    def readout(self, prior=0, steps=7, span=12e-3, center=0.0):
        """The read-out threshold (V): vctrl's move from its released preset level at which
        the comparator turns to 1, i.e. the comparator's offset less the preset's release
        step. The pump preset to vp and released, the loop capacitor's bottom plate stepped
        by d, the comparator strobed; d by bisection (steps runs) inside center +- span, which
        fails when every run reads the same (the threshold then lies outside the span).
        The comparator's output latch starts at `prior` (its last decision): the offset moves
        a little with it. Returns (threshold, release step, comparator offset), all in V."""
        circuit = """
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Xldo vdd vreg vmid vlo vhi vdd 0 ldo
Il vreg 0 0.3m
Xvps vlo vmid vhi 0 0 vp vdd 0 vpsel
* the pump idle (the detector's outputs at rest), preset released at 40 ps
Vpre preset 0 pwl(0 {vdd} 35p {vdd} 45p 0)
Vup up 0 0
Vdn dn 0 0
Vupb upb 0 {vdd}
Vdnb dnb 0 {vdd}
Xcpu up dn upb dnb vdd preset vp ib vctrl vdd 0 cp
Iib ib 0 {ib}
Vq vctrl vcap 0
Cu vcap bp {450f*kc}
Vbp bp 0 pwl(0 0 100p 0 120p 0)
* strobe at 200 ps through the kit buffer, read 1.29 ns later (the logic reads a reference cycle later)
Vcks cks 0 pwl(0 0 195p 0 205p {vdd})
Xbc 0 vdrv cks cmpclk BUFx2_ASAP7_75t_L
Xcmu cmpclk vctrl vmid cmpo vdd 0 cmp
Ccmp cmpo 0 {0.5f*kc}
""" + "\n".join(f"Cw_{n} {n} 0 {{0.6f*wire_k*kc}}" for n in ("vmid", "vlo", "vhi", "vp", "vreg", "vctrl",
                                                              "cmpo", "cmpclk", "preset"))
        circuit = circuit.replace("{ib}", f"{freerun.scref_state(self.corner, transform=self.body, tag=self.seed)['ib']:.6e}")
        vdd = self.corner.vdd
        state = f".ic v(cmpo)={vdd if prior else 0:.4g} v(xcmu.outb)={0 if prior else vdd:.4g}"
        ctl = f"""
* the output latch holds the last decision; without a start it settles half way at the op
{state}
.save v(cmpo) v(vctrl) v(vmid) v(vdd)
.tran {self.tstep} 1500p 0 {self.tstep}
.control
let lo = {center - span:.6e}
let hi = {center + span:.6e}
let vlo_d = 0
let vhi_d = 0
let rel = 0
let seen0 = 0
let seen1 = 0
let k = 0
while k lt {steps}
  let d = (lo + hi)/2
  alter @vbp[pwl] = [ 0 0 100p 0 120p $&d ]
  run
  meas tran vo find v(cmpo) at=1490p
  meas tran vc find v(vctrl) at=190p
  meas tran vm find v(vmid) at=190p
  meas tran vr1 find v(vctrl) at=95p
  meas tran vm1 find v(vmid) at=95p
  let o = vo gt v(vdd)[0]/2
  let x = vc - vm
  let r = vr1 - vm1
  set so = "$&o"
  set sx = "$&x"
  set sr = "$&r"
  setplot const
  destroy all
  if k eq 0
    let rel = $sr
  end
  if $so gt 0.5
    let hi = d
    let vhi_d = $sx
    let seen1 = 1
  else
    let lo = d
    let vlo_d = $sx
    let seen0 = 1
  end
  let k = k + 1
end
let ok = seen0 and seen1
let thr = (vhi_d + vlo_d)/2
echo "rel_v = $&rel"
echo "vos_v = $&thr"
echo "ends_ok = $&ok"
.endc
"""
        v = echoed(self._run(f"readout{prior}", self.body(circuit) + ctl, op=f"readout{prior}"),
                   ["rel_v", "vos_v", "ends_ok"])
        if v["ends_ok"] != 1:
            raise BenchError(f"the comparator's threshold lies outside {center * 1e3:+.1f} +- {span * 1e3:.1f} mV")
        return v["vos_v"] - v["rel_v"], v["rel_v"], v["vos_v"]


    # -- the literal search: the logic's own sequence, 32 pumped cycles a bit -----------------
    def literal(self, a_lag, preset_cycles=2):
        """The whole 5-bit search as the logic runs it, on transistors: cal = 1; per bit,
        preset vctrl to vmid for preset_cycles reference cycles, release, pump 32 cycles, strobe
        the comparator after the 32nd compare and set the next trial from its output. The halves
        run as in lock (a toggling 8 times while ref is high). Returns (code, [(trial, cmp,
        vctrl - vmid before the strobe), ...])."""
        per_bit = preset_cycles + PUMP_CYCLES + 1
        n_cyc = BITS * per_bit
        t0 = 100e-12
        ref_t, d2_t, pre_t, strobes = [], [], [], []
        for c in range(n_cyc):
            t_r = t0 + c * TREF
            t_f = t_r + TREF / 2
            ref_t += [t_r, t_f]
            t8 = t_f + a_lag
            d2_t += [t8 - (15 - k) * T_HALF for k in range(16)]
        for k in range(BITS):
            start = t0 + k * per_bit * TREF - 0.3 * TREF
            release = start + preset_cycles * TREF
            pre_t += [start, release] if k else [release]
            last = release + PUMP_CYCLES * TREF     # after the 32nd compare, ref low
            strobes.append(last + 0.1 * TREF)
        pre = wave(1, pre_t)
        ck = wave(0, sorted([t for s_ in strobes for t in (s_, s_ + 0.25 * TREF)]))
        t_end = strobes[-1] + 0.35 * TREF
        circuit = PATH.format(ref=pwl(wave(1, ref_t)), d2=pwl(wave(1, d2_t)), pre=pwl(pre), cal="{vdd}", bias=BIAS_L,
                              trim=trim_lines(CODE_ZERO), wires=wire_lines(), **preset_pins("vmid"))
        circuit = circuit.replace("Xcmu 0 vctrl vmid cmpo vdd 0 cmp",
                                  "Vcks cks 0 pwl(" + pwl(ck) + ")\nXbc 0 vdd cks cmpclk BUFx2_ASAP7_75t_L\n"
                                  "Cw_cmpclk cmpclk 0 {0.6f*wire_k*kc}\nXcmu cmpclk vctrl vmid cmpo vdd 0 cmp")
        circuit += "\n" + freerun.scref_ic(self.corner, "xsc", transform=self.body, tag=self.seed)
        vdd = f"{self.corner.vdd:.4g}"
        lines = [f"stop when time > {strobes[0] + 0.2 * TREF:.6e}", "run", "let code = 16"]
        for k in range(BITS):
            bit = BITS - 1 - k
            s_ = strobes[k]
            lines += [f"meas tran vo{k} find v(cmpo) at={s_ + 0.2 * TREF:.6e}",
                      f"meas tran vc{k} find v(vctrl) at={s_ - 20e-12:.6e}",
                      f"meas tran vm{k} find v(vmid) at={s_ - 20e-12:.6e}",
                      f"let o{k} = vo{k} gt v(vdd)[0]/2",
                      f"let dif{k} = vc{k} - vm{k}",
                      f'echo "bit_{k}_code = $&code"',
                      f'echo "bit_{k}_cmp = $&o{k}"',
                      f'echo "bit_{k}_vdiff = $&dif{k}"',
                      f"if o{k} eq 0", f"  alter vtb{bit} dc = 0", f"  let code = code - {1 << bit}", "end"]
            if bit > 0:
                lines += ["delete all", f"stop when time > {strobes[k + 1] + 0.2 * TREF:.6e}",
                          f"alter vtb{bit - 1} dc = {vdd}", f"let code = code + {1 << (bit - 1)}", "resume"]
        lines.append('echo "literal_code = $&code"')
        ctl = (f"\n.ic v(cmpo)=0 v(xcmu.outb)={self.corner.vdd:.4g}\n.tran {self.tstep} {t_end:.6e} 0 {self.tstep}\n"
               ".control\n" + "\n".join(lines) + "\n.endc\n")
        text = self._run("literal", self.body(circuit) + ctl, minutes=140)
        names = [f"bit_{k}_{f}" for k in range(BITS) for f in ("code", "cmp", "vdiff")] + ["literal_code"]
        v = echoed(text, names)
        bits = [(int(v[f"bit_{k}_code"]), int(v[f"bit_{k}_cmp"]), v[f"bit_{k}_vdiff"]) for k in range(BITS)]
        cmp = dict((c, o) for c, o, _ in bits)
        code, trials = sar(lambda c: cmp[c] == 1)
        if code != int(v["literal_code"]) or [t for t, _ in trials] != [c for c, _, _ in bits]:
            raise BenchError("the literal run's trials are not the logic's search")
        return code, bits


# ---- seeded block runs: the feedback mux's two paths, the combiner's two inputs -----------

def _wrapped(corner, seeds, model_lines, ports, name):
    """Per seed (None: no mismatch), a wrapper subcircuit NAME_k holding `model_lines` (the
    instances as the product names them, so each device keeps its draw) with the seed's
    mismatch. Returns (definitions text, [subcircuit names])."""
    subs = mismatch.parse_subckts(corner.netlist.read_text())
    defs, names = [], []
    for k, seed in enumerate(seeds):
        wname = f"{name}_{k}"
        if seed is None:
            body = model_lines
        else:
            mm = mismatch.Mismatched(subs, seed, tag=f"_{k}")
            body = mm.body(model_lines)
            defs.append(mm.definitions())
        defs.append(f".subckt {wname} {ports}\n{body}\n.ends {wname}")
        names.append(wname)
    return "\n".join(defs), names


def _run_small(corner, name, body, names):
    deck = simrun.write_deck(corner, name, body)
    text, wall = simrun.run(deck, minutes=20)
    return echoed(text, names), wall


def tg_shifts(corner, seeds, tstep="1p"):
    """The feedback mux's normal path (a through its x gate) minus its cal path (g through its
    y gate), pin to level-up output, rising edges (s), per seed; seed None runs no mismatch.
    Both inputs are driven alike (kit inverters on vreg); the level-up drives 2 fF."""
    lines = ("Xmfu x y sel mf vreg vdd 0 calmux\nXlfu mf fb vreg vdd 0 lvlup\n"
             "Cw1 mf 0 {0.6f*wire_k*kc}\nCw2 fb 0 {0.6f*wire_k*kc}\nCl fb 0 {2f*kc}")
    defs, names = _wrapped(corner, seeds, lines, "x y sel fb vreg vdd", "tgpair")
    inst = []
    for k, w in enumerate(names):
        inst += [f"Xdx{k} 0 vreg xs x{k} INVx2_ASAP7_75t_L", f"Xdy{k} 0 vreg ys y{k} INVx2_ASAP7_75t_L",
                 f"Cx{k} x{k} 0 {{0.6f*wire_k*kc}}", f"Cy{k} y{k} 0 {{0.6f*wire_k*kc}}",
                 f"X{k} x{k} y{k} sel fb{k} vreg vdd {w}"]
    meas = ["run", "let hr = v(vreg)[0]/2", "let hv = v(vdd)[0]/2"]
    for k in range(len(names)):
        meas += [f"meas tran ax{k} when v(x{k})=$&hr rise=1 from=50p",
                 f"meas tran bx{k} when v(fb{k})=$&hv rise=1 from=50p",
                 f"meas tran ay{k} when v(y{k})=$&hr rise=1 from=450p",
                 f"meas tran by{k} when v(fb{k})=$&hv rise=1 from=450p",
                 f"let d{k} = (bx{k} - ax{k}) - (by{k} - ay{k})", f'echo "tg_{k} = $&d{k}"']
    body = f"""Vdd vdd 0 {{vdd}}
Xldo vdd vreg vmid vlo vhi vdd 0 ldo
Il vreg 0 0.3m
* x rises with sel = 0 (normal), then y with sel = 1 (cal); sources inverted by the drivers
Vxs xs 0 pwl(0 {{vdd}} 95p {{vdd}} 105p 0 295p 0 305p {{vdd}})
Vys ys 0 pwl(0 {{vdd}} 495p {{vdd}} 505p 0 695p 0 705p {{vdd}})
Vsel sel 0 pwl(0 0 395p 0 405p {{vdd}})
{defs}
{chr(10).join(inst)}
.tran {tstep} 800p 0 {tstep}
.control
{chr(10).join(meas)}
.endc"""
    v, wall = _run_small(corner, "tgpairs", body, [f"tg_{k}" for k in range(len(names))])
    return [v[f"tg_{k}"] for k in range(len(names))], wall


def combiner_skews(corner, seeds, tstep="1p"):
    """The output combiner's input skew per seed (None: no mismatch): for each edge of ckout,
    the delay from a_l minus the delay from a_u (s), as (skew of ckout's rise (a falling),
    skew of ckout's fall (a rising)). Inputs from kit inverters on vreg, ckout into the clock
    driver's input (2.5 fF) and its wire."""
    lines = "Xoc a_u a_l ckout vreg vdd 0 ocomb\nCw ckout 0 {0.6f*wire_k*kc}\nCl ckout 0 {2.5f*kc}"
    defs, names = _wrapped(corner, seeds, lines, "a_u a_l ckout vreg vdd", "comb")
    inst = []
    for k, w in enumerate(names):
        inst += [f"Xdu{k} 0 vreg us au{k} INVx2_ASAP7_75t_L", f"Xdl{k} 0 vreg ls al{k} INVx2_ASAP7_75t_L",
                 f"Cu{k} au{k} 0 {{0.6f*wire_k*kc}}", f"Cl{k} al{k} 0 {{0.6f*wire_k*kc}}",
                 f"X{k} au{k} al{k} ck{k} vreg vdd {w}"]
    meas = ["run", "let hr = v(vreg)[0]/2", "let hv = v(vdd)[0]/2"]
    for k in range(len(names)):
        meas += [f"meas tran uf{k} when v(au{k})=$&hr fall=1 from=50p",
                 f"meas tran cr{k} when v(ck{k})=$&hv rise=1 from=50p",
                 f"meas tran ur{k} when v(au{k})=$&hr rise=1 from=50p",
                 f"meas tran cf{k} when v(ck{k})=$&hv fall=1 from=200p",
                 f"meas tran lf{k} when v(al{k})=$&hr fall=1 from=400p",
                 f"meas tran dr{k} when v(ck{k})=$&hv rise=1 from=400p",
                 f"meas tran lr{k} when v(al{k})=$&hr rise=1 from=400p",
                 f"meas tran df{k} when v(ck{k})=$&hv fall=1 from=550p",
                 f"let sr{k} = (dr{k} - lf{k}) - (cr{k} - uf{k})",
                 f"let sf{k} = (df{k} - lr{k}) - (cf{k} - ur{k})",
                 f'echo "rise_{k} = $&sr{k}"', f'echo "fall_{k} = $&sf{k}"']
    body = f"""Vdd vdd 0 {{vdd}}
Xldo vdd vreg vmid vlo vhi vdd 0 ldo
Il vreg 0 0.3m
* a_u falls and rises with a_l high, then a_l with a_u high (drivers invert the sources)
Vus us 0 pwl(0 0 95p 0 105p {{vdd}} 245p {{vdd}} 255p 0)
Vls ls 0 pwl(0 0 445p 0 455p {{vdd}} 595p {{vdd}} 605p 0)
{defs}
{chr(10).join(inst)}
.tran {tstep} 800p 0 {tstep}
.control
{chr(10).join(meas)}
.endc"""
    keys = [f"{e}_{k}" for k in range(len(names)) for e in ("rise", "fall")]
    v, wall = _run_small(corner, "combiner", body, keys)
    return [(v[f"rise_{k}"], v[f"fall_{k}"]) for k in range(len(names))], wall


def combiner_skew_sigma(corner, seeds=SEEDS):
    """sigma (s) over the seeds of the combiner's input skew at ckout's rising edge (the edge
    that the clock driver and the prescaler use; a falling), and at its falling edge, with the
    skews without mismatch. For the model bench: it adds the rising-edge sigma to DJ.
    Returns {"rise": sigma, "fall": sigma, "nominal": (rise, fall), "seeds": [...], "wall": s}."""
    seeds = list(seeds)
    skews, wall = combiner_skews(corner, [None] + seeds)
    per_seed = skews[1:]
    return {"rise": sigma([r for r, _ in per_seed]), "fall": sigma([f for _, f in per_seed]),
            "nominal": skews[0], "seeds": per_seed, "wall": wall}


# ---- the benches -----------------------------------------------------------------------------

A_LAG_CAL = 30e-12      # a's rise after ref's fall in cal cycles (its gate is off there)
LSB_GUESS = 1.08e-12    # trim lsb (s), only to place the first normal runs
NEAR = 1e-12            # a normal run at the code found this close to its zero is read alone
NEAR_MM = 1.5e-12       # the same for a seed (read with the slope without mismatch)


def pin_lag(es_cal):
    """a's lag after ref's fall that puts a's rise on gi_l's rise at the pins (s)."""
    return A_LAG_CAL - es_cal


def fig(name, value, scale=1.0, fmt=".4f"):
    print(f"{name} = {value * scale:{fmt}}")


def run_spe(corner, tstep=TSTEP):
    b = Bench(corner, tstep=tstep)
    t_start = time.monotonic()
    thr, rel, vos = b.readout(0)
    try:
        thr1, _, vos1 = b.readout(1, steps=5, span=2e-3, center=thr)
    except BenchError:
        # doubled wires at ss: the latch's two thresholds lie more than 2 mV apart
        thr1, _, vos1 = b.readout(1, steps=7, span=8e-3, center=thr)
    code, trials, dv_final, es = b.search(thr, A_LAG_CAL, thr1)
    dv16 = trials[0][1]
    step = (trials[0][1] - trials[1][1]) / 8 if trials[1][0] == 24 else (trials[1][1] - trials[0][1]) / 8
    slope_g = abs(step) / LSB_GUESS
    lag0 = pin_lag(float(np.mean(es)))
    e16 = -dv16 / slope_g
    count = iter(range(100))

    def at(c, level):
        tag = "" if level == "vmid" else f"_{level}"
        return lambda lag: b.normal(c, lag, f"normal{c}{tag}_{next(count)}", level)

    # code 16 at vmid gives the slope that reads every other run; the stand-in stage's delay
    # moves with the level, so a level's first run learns its pins' own offset
    offset, e_final = {}, {}
    offset["vmid"], slope, _ = zero_by_runs(at(CODE_ZERO, "vmid"), e16, lag0 + e16, slope_g)
    moved = (dv_final - dv16) / slope
    for level in ("vmid", "vlo", "vhi"):
        guess = offset["vmid"] - moved if level == "vmid" else e_final["vmid"]
        lag = guess - b.pin_offset.get(level, b.pin_offset["vmid"])
        e_final[level], _ = zero_near(at(code, level), guess, lag, slope, NEAR)
    for level in ("vlo", "vhi"):
        guess = e_final[level] + moved
        offset[level], _ = zero_near(at(CODE_ZERO, level), guess, guess - b.pin_offset[level], slope, NEAR)
    spe, worst_level = span_worst(e_final)
    off_worst, off_level = span_worst(offset)
    cal16 = -dv16 / slope
    calf = -dv_final / slope
    fig("spe_ps", spe, 1e12)
    fig("spe_signed_ps", e_final[worst_level], 1e12)
    for level in LEVELS:
        fig(f"spe_{level}_ps", e_final[level], 1e12)
    fig("offset_ps", offset["vmid"], 1e12)
    for level in LEVELS:
        fig(f"offset_{level}_ps", offset[level], 1e12)
    fig("offset_worst_ps", offset[off_level], 1e12)
    fig("trim_code", code, fmt=".0f")
    fig("trim_reach_codes", trim_reach(code), fmt=".0f")
    for k, (t, dv) in enumerate(trials):
        fig(f"trial{k}_code", t, fmt=".0f")
        fig(f"trial{k}_dv_uv", dv, 1e6, ".3f")
    fig("dq_per_ps_fc", slope * b.c_loop, 1e3, ".5f")
    fig("trim_lsb_cal_ps", abs(step) / slope, 1e12)
    fig("cal_offset_ps", cal16, 1e12)
    fig("normal_minus_cal_ps", offset["vmid"] - cal16, 1e12)
    fig("normal_minus_cal_final_ps", e_final["vmid"] - calf, 1e12)
    fig("readout_threshold_mv", (thr + thr1) / 2, 1e3)
    fig("readout_threshold_ps", (thr + thr1) / 2 / PUMP_CYCLES / slope, 1e12)
    fig("cmp_offset_mv", (vos + vos1) / 2, 1e3)
    fig("cmp_hysteresis_mv", vos - vos1, 1e3)
    fig("preset_release_mv", rel, 1e3)
    fig("arm_hold_margin_ps", least([h for h, _ in b.margins]), 1e12, ".2f")
    fig("arm_setup_margin_ps", least([st for _, st in b.margins]), 1e12, ".2f")
    fig("normal_runs", len(b.margins), fmt=".0f")
    fig("runs", b.runs, fmt=".0f")
    fig("sim_s", b.wall, fmt=".1f")
    fig("wall_s", time.monotonic() - t_start, fmt=".1f")


def run_spe_mm(corner, seeds, tstep="2p"):
    """Per seed: the read-out threshold, the trim code from cal trials one a run (Bench.boundary:
    the code where the logic's search ends, in three runs where the search takes five cycles of
    4 ns), then normal-mode runs at the code found, placed at the seed's own estimate and read
    with the slope found without mismatch (a second run where the first lands over 1.5 ps from
    its zero, read with the two runs' secant). The offset before trim is the cal-mode estimate (cal charge at code 16 plus the normal-minus-cal difference
    without mismatch and the seed's mux shift); normal_cal_spread_ps is how far that estimate
    misses the normal-mode zero at the code found."""
    t_start = time.monotonic()
    seeds = list(seeds)
    nom = Bench(corner, tstep=tstep)
    thr, _, _ = nom.readout(0)
    code, trials, dv_final, es = nom.search(thr, A_LAG_CAL)
    dv16 = trials[0][1]
    step = abs(trials[0][1] - trials[1][1]) / 8
    lag0 = pin_lag(float(np.mean(es)))
    e16 = -dv16 / (step / LSB_GUESS)
    count = iter(range(1000))
    offset, slope, _ = zero_by_runs(lambda lag: nom.normal(CODE_ZERO, lag, f"normal16_{next(count)}"),
                                    e16, lag0 + e16, step / LSB_GUESS)
    shift_nom, es_nom = nom.last_offset, float(np.mean(es))
    nmc = offset + dv16 / slope
    tg, _ = tg_shifts(corner, [None] + seeds)
    comb = combiner_skew_sigma(corner, seeds)
    offs, spes, miss, codes, vos_all, thr_all, nruns = [], [], [], [], [], [], []
    offs_code = []
    lsb = step / slope
    for k, seed in enumerate(seeds):
        b = Bench(corner, seed=seed, tstep=tstep, nodesets=nom.nodesets)
        thr_s, _, vos_s = b.readout(0)
        code_s, dv_s, dvf_s, es_s = b.boundary(thr_s, A_LAG_CAL, step)
        tg_k = tg[k + 1] - tg[0]
        offs.append(normal_skew(dv_s[CODE_ZERO], slope, nmc, tg_k))
        guess = normal_skew(dvf_s, slope, nmc, tg_k)
        shift = shift_nom + float(np.mean(es_s)) - es_nom
        names = iter("abc")
        e0, n = zero_near(lambda lag: b.normal(code_s, lag, f"normal{code_s}_{next(names)}"),
                          guess, guess - shift, slope, NEAR_MM)
        spes.append(e0)
        offs_code.append(code_offset(e0, code_s, lsb))
        miss.append(guess - e0)
        codes.append(code_s)
        vos_all.append(vos_s)
        thr_all.append(thr_s)
        nruns.append(n)
        print(f"seed{seed}_code = {code_s}")
        fig(f"seed{seed}_reach_codes", trim_reach(code_s), fmt=".0f")
        fig(f"seed{seed}_spe_ps", e0, 1e12)
        fig(f"seed{seed}_offset_cal_ps", offs[-1], 1e12)
        fig(f"seed{seed}_offset_code_ps", offs_code[-1], 1e12)
        fig(f"seed{seed}_estimate_miss_ps", miss[-1], 1e12)
        fig(f"seed{seed}_cmp_offset_mv", vos_s, 1e3)
        fig(f"seed{seed}_tg_shift_ps", tg_k, 1e12)
    fig("spe_worst_ps", worst_abs(spes), 1e12)
    fig("offset_sigma_ps", sigma(offs), 1e12)
    fig("offset_code_sigma_ps", sigma(offs_code), 1e12)
    fig("offset_code_mean_ps", float(np.mean(offs_code)), 1e12)
    fig("trim_lsb_cal_ps", lsb, 1e12)
    fig("offset_mean_ps", float(np.mean(offs)), 1e12)
    fig("spe_mean_ps", float(np.mean(spes)), 1e12)
    fig("spe_sigma_ps", sigma(spes), 1e12)
    fig("normal_cal_spread_ps", sigma(miss), 1e12)
    fig("code_min", min(codes), fmt=".0f")
    fig("code_max", max(codes), fmt=".0f")
    fig("trim_reach_codes", min(trim_reach(c) for c in codes), fmt=".0f")
    fig("cmp_offset_sigma_mv", sigma(vos_all), 1e3)
    fig("readout_sigma_ps", sigma(thr_all) / PUMP_CYCLES / slope, 1e12)
    fig("tg_shift_sigma_ps", sigma(np.array(tg[1:]) - tg[0]), 1e12)
    fig("normal_minus_cal_ps", nmc, 1e12)
    fig("dq_per_ps_fc", slope * nom.c_loop, 1e3, ".5f")
    fig("ocomb_skew_sigma_ps", comb["rise"], 1e12)
    fig("ocomb_skew_fall_sigma_ps", comb["fall"], 1e12)
    fig("ocomb_skew_nominal_ps", comb["nominal"][0], 1e12)
    fig("normal_runs", sum(nruns), fmt=".0f")
    fig("seeds", len(seeds), fmt=".0f")
    fig("wall_s", time.monotonic() - t_start, fmt=".1f")


def run_literal(corner, tstep="2p"):
    """The literal 5-bit search on transistors, and the bench's short search, at one corner."""
    b = Bench(corner, tstep=tstep)
    t0 = time.monotonic()
    thr, _, _ = b.readout(0)
    thr1, _, _ = b.readout(1)
    code, trials, _, es = b.search(thr, A_LAG_CAL, thr1)
    short_s = time.monotonic() - t0
    t1 = time.monotonic()
    lit, bits = b.literal(pin_lag(float(np.mean(es))))
    lit_s = time.monotonic() - t1
    fig("short_code", code, fmt=".0f")
    fig("literal_code", lit, fmt=".0f")
    fig("codes_agree", int(lit == code), fmt=".0f")
    for k, (c, o, vd) in enumerate(bits):
        dv = dict(trials).get(c, math.nan)
        fig(f"bit{k}_code", c, fmt=".0f")
        fig(f"bit{k}_cmp", o, fmt=".0f")
        fig(f"bit{k}_vdiff_mv", vd, 1e3)
        fig(f"bit{k}_short_pred_mv", PUMP_CYCLES * dv - (thr1 if k and bits[k - 1][1] else thr), 1e3)
    fig("short_wall_s", short_s, fmt=".1f")
    fig("literal_wall_s", lit_s, fmt=".1f")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--mismatch", action="store_true", help="bench spe_mm: the seeds at this corner")
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--tstep", default=None, help="time step, to show a figure converged")
    args = parser.parse_args(argv)
    corner = simrun.Corner()
    try:
        if float(os.environ.get("SIGNOFF_LITERAL", "0")) > 0:
            run_literal(corner, tstep=args.tstep or "2p")
        elif args.mismatch:
            run_spe_mm(corner, range(1, args.seeds + 1), tstep=args.tstep or "2p")
        else:
            run_spe(corner, tstep=args.tstep or TSTEP)
    except (BenchError, simrun.SimError, mismatch.MismatchError) as err:
        print(f"spe: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
