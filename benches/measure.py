#!/usr/bin/env python3
"""Measurements of the clock multiplier from ngspice's wrdata output."""
import argparse
import math
import re
import sys

import numpy as np

EDGES_PER_CYCLE = 16        # output rising edges per reference cycle (16x)
NTH_EDGE = 8                # a's rising edge that lands on the other half's g rise
SPUR_FLOOR_DBC = -200.0     # level reported for a spur below numerical noise
LOCK_E_MAX = 20e-12         # locked: |e| of each half within this (s)
LOCK_E_STEP = 0.5e-12       # locked: e moves less than this from cycle to cycle (s)


class WrdataError(ValueError):
    """A wrdata file that is missing, empty or garbled; the message names file and line."""


# ---- reading ----------------------------------------------------------------------------

def _bare(name):
    """A vector name in one form for comparison: a node voltage as its node ('V(ckout)' and
    'ckout' match), a source current as i(source) ('vsup#branch' and 'i(vsup)' match; it
    never matches the node of the same name)."""
    s = name.strip().lower()
    m = re.fullmatch(r"(.*)#branch", s) or re.fullmatch(r"i\((.*)\)", s)
    if m:
        return f"i({m.group(1)})"
    m = re.fullmatch(r"v\((.*)\)", s)
    return m.group(1) if m else s


def read_wrdata(path, names):
    """Read an ngspice wrdata file holding the vectors `names`, in the order of the wrdata
    command. Returns {name: (t, v)} with t in s and v in V or A, as float arrays.

    A single time column (wr_singlescale) is read only under a header (wr_vecnames) that
    shows it: without one, n+1 columns could be misread as (n+1)/2 pairs.

    Raises WrdataError (a ValueError) naming the file and line for a missing or empty file,
    a row with a column count other than 2*len(names) (1+len(names) under a single-scale
    header), an entry that is not a finite number, a header that does not name `names` in
    order, or a time that does not increase.
    """
    names = list(names)
    n = len(names)
    if n == 0:
        raise WrdataError(f"{path}: no vector names given")
    try:
        with open(path, encoding="ascii", errors="replace") as f:
            lines = f.read().splitlines()
    except OSError as err:
        raise WrdataError(f"{path}: cannot read the file ({err.strerror})") from None
    rows, lineno, ncol = [], [], None
    for no, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        if not rows and ncol is None and not _numeric(words[0]):
            _check_header(path, no, words, names)
            ncol = len(words)
            continue
        if ncol is None:
            ncol = 2 * n
        if len(words) != ncol:
            raise WrdataError(f"{path}:{no}: {len(words)} columns, expected {ncol}")
        try:
            row = [float(w) for w in words]
        except ValueError:
            bad = next(w for w in words if not _numeric(w))
            raise WrdataError(f"{path}:{no}: not a number: {bad!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise WrdataError(f"{path}:{no}: not a finite number in {line.strip()!r}")
        rows.append(row)
        lineno.append(no)
    if not rows:
        raise WrdataError(f"{path}: no data rows (empty file or header only)")
    data = np.array(rows)
    single = data.shape[1] == n + 1 and n > 1
    out = {}
    for k, name in enumerate(names):
        t = data[:, 0] if single else data[:, 2 * k]
        v = data[:, 1 + k] if single else data[:, 2 * k + 1]
        bad = np.nonzero(np.diff(t) <= 0)[0]
        if bad.size:
            j = bad[0] + 1
            raise WrdataError(f"{path}:{lineno[j]}: time {t[j]:.9g} s does not increase "
                              f"(previous {t[j - 1]:.9g} s) in the column of {name}")
        out[name] = (t.copy(), v.copy())
    return out


def _numeric(word):
    """True when `word` reads as a float."""
    try:
        float(word)
    except ValueError:
        return False
    return True


def _check_header(path, no, words, names):
    """Check a wr_vecnames header line against the expected vector names."""
    n = len(names)
    if len(words) == 2 * n:
        found = words[1::2]
    elif len(words) == n + 1:
        found = words[1:]
    else:
        raise WrdataError(f"{path}:{no}: header of {len(words)} columns for {n} vectors")
    for want, got in zip(names, found):
        if _bare(want) != _bare(got):
            raise WrdataError(f"{path}:{no}: header names {got!r} where {want!r} was expected")


# ---- edges and periods ------------------------------------------------------------------

def crossings(t, v, level, edge):
    """Times (s) where v crosses `level` (V), edge 'rise' or 'fall', linearly interpolated
    between the two samples that straddle it. A sample equal to the level counts as above
    it, so rises and falls alternate."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    above = v >= level
    if edge == "rise":
        i = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        i = np.nonzero(above[:-1] & ~above[1:])[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def periods(edges):
    """Periods (s): differences of consecutive rising-edge times."""
    return np.diff(np.asarray(edges, float))


def window(ref_rises, cycles, first=None):
    """(t0, t1) in s spanning `cycles` whole reference cycles: from reference rising edge
    `first` to edge first+cycles. With first=None the window ends at the second-to-last
    reference rise, so the record runs one whole cycle past it (the lower half's last run
    and the edge that closes the last period are then inside the record)."""
    ref_rises = np.asarray(ref_rises, float)
    if first is None:
        first = len(ref_rises) - 2 - cycles
    if cycles < 1 or first < 0 or first + cycles >= len(ref_rises):
        raise ValueError(f"{cycles} reference cycles from edge {first} need more than the "
                         f"{len(ref_rises)} reference rising edges found")
    return ref_rises[first], ref_rises[first + cycles]


def inside(edges, t0, t1):
    """The edge times (s) with t0 <= t < t1."""
    edges = np.asarray(edges, float)
    return edges[(edges >= t0) & (edges < t1)]


def window_periods(edges, t0, t1):
    """Output periods (s) of the window [t0, t1): for each rising edge in it, the time to
    the next rising edge (which may lie past t1). Over n whole reference cycles this is 16*n
    periods, the handover periods included once each."""
    edges = np.asarray(edges, float)
    idx = np.nonzero((edges >= t0) & (edges < t1))[0]
    if idx.size == 0 or idx[-1] + 1 >= edges.size:
        raise ValueError("the window holds no output edge, or its last edge has no successor")
    return edges[idx + 1] - edges[idx]


def dj_pp(edges, t0, t1):
    """Deterministic jitter (s): max - min of the output periods of the window [t0, t1)
    of whole reference cycles (window_periods)."""
    p = window_periods(edges, t0, t1)
    return float(p.max() - p.min())


def edges_per_cycle(edges, ref_rises, t0, t1):
    """Number of output rising edges in each reference cycle [r_i, r_i+1) of [t0, t1]."""
    ref = np.asarray(ref_rises, float)
    ref = ref[(ref >= t0) & (ref <= t1)]
    return np.array([inside(edges, a, b).size for a, b in zip(ref[:-1], ref[1:])], int)


# ---- spurs ------------------------------------------------------------------------------

def phase_error_rad(edges):
    """Phase error (rad) of each edge against the mean period: x_k = t_k - (t_0 + k*Tmean)
    with t_0 and Tmean fitted by least squares, phi_k = 2*pi*x_k/Tmean. Returns (phi, Tmean)."""
    t = np.asarray(edges, float)
    if t.size < 3:
        raise ValueError(f"{t.size} edges: too few for a phase error")
    k = np.arange(t.size) - (t.size - 1) / 2.0
    tc = t - t.mean()
    tmean = float(np.dot(k, tc) / np.dot(k, k))
    x = tc - tmean * k
    return 2 * np.pi * x / tmean, tmean


def spur_dbc(edges, f):
    """Spur (dBc) at offset f (Hz) from the phase error of the edges (phase_error_rad):
    Phi(f) = (2/N) * sum(phi_k * exp(-j*2*pi*f*t_k)) is the amplitude of a sinusoidal phase
    modulation at f, and each sideband sits at 20*log10(|Phi|/2). Pass edges over whole
    periods of f. Below SPUR_FLOOR_DBC the floor is returned (never -inf or nan).
    The least-squares fit takes the ramp part of a modulation with it: a tone at fref reads
    up to a share 6/(pi*n)**2 low over n reference cycles (0.05 dB over 10 cycles)."""
    t = np.asarray(edges, float)
    phi, _ = phase_error_rad(t)
    # t - t[0] only turns Phi's angle, keeping the product small next to 2*pi.
    amp = abs(2.0 / t.size * np.sum(phi * np.exp(-2j * np.pi * f * (t - t[0]))))
    return max(20 * math.log10(max(amp / 2, 1e-300)), SPUR_FLOOR_DBC)


def spurs(edges, t0, t1, cycles):
    """Spurs (dBc) at fref and 2*fref of the output rising edges in the window [t0, t1) of
    `cycles` whole reference cycles, fref = cycles/(t1 - t0). Raises ValueError unless the
    window holds exactly 16 edges per cycle (the index k of each edge must be its own)."""
    w = inside(edges, t0, t1)
    if w.size != EDGES_PER_CYCLE * cycles:
        raise ValueError(f"{w.size} output edges in {cycles} reference cycles, "
                         f"expected {EDGES_PER_CYCLE * cycles}: no spur measured")
    fref = cycles / (t1 - t0)
    return spur_dbc(w, fref), spur_dbc(w, 2 * fref)


# ---- phase error of a half, lock --------------------------------------------------------

def phase_errors(g_own, a_own, g_other, nth=NTH_EDGE):
    """Phase error e (s) of one half for each of its runs: the time of a's nth (8th) rising
    edge counted from the run's start at its own g rise, minus the time of the other half's
    first g rise after that start; all at the flip-flop pins. e > 0: the half is slow.
    Arguments are rising-edge times (s). Returns (t_g, e): the own g rise of each run and
    its e, nan where the run holds fewer than nth rises of a before the next own g rise or
    no other g rise follows."""
    g_own = np.asarray(g_own, float)
    a_own = np.asarray(a_own, float)
    g_other = np.asarray(g_other, float)
    e = np.full(g_own.size, np.nan)
    for i, start in enumerate(g_own):
        stop = g_own[i + 1] if i + 1 < g_own.size else np.inf
        run = a_own[(a_own > start) & (a_own < stop)]
        other = g_other[g_other > start]
        if run.size >= nth and other.size:
            e[i] = run[nth - 1] - other[0]
    return g_own, e


def errors_in(t_g, e, t0, t1):
    """The phase errors (s) of the runs that start in [t0, t1)."""
    t_g = np.asarray(t_g, float)
    return np.asarray(e, float)[(t_g >= t0) & (t_g < t1)]


def locked(edges, ref_rises, errs_u, errs_l, t0, t1, cycles):
    """1 when over the window [t0, t1) of `cycles` whole reference cycles every cycle holds
    16 output rising edges and each half has one e per cycle, every |e| <= 20 ps and
    |e_i+1 - e_i| < 0.5 ps; else 0. errs_u and errs_l are (t_g, e) from phase_errors."""
    counts = edges_per_cycle(edges, ref_rises, t0, t1)
    if counts.size != cycles or np.any(counts != EDGES_PER_CYCLE):
        return 0
    for t_g, e in (errs_u, errs_l):
        w = errors_in(t_g, e, t0, t1)
        if w.size != cycles or not np.all(np.isfinite(w)):
            return 0
        if np.any(np.abs(w) > LOCK_E_MAX) or np.any(np.abs(np.diff(w)) >= LOCK_E_STEP):
            return 0
    return 1


STEP_FIRST = (0.5, 1.5)     # the first response to a step, as a share of the step
STEP_STILL = 0.1e-12        # a cycle may stay this close to the last (s)
STEP_HALF_BY = 4            # at least half corrected by this cycle of the response


def step_corrected(r, step, sign):
    """True when a half's response to a reference step (e less its value before the step, s,
    one value a cycle from the first cycle that the step reaches) shows the loop correcting
    it: the first response is 0.5-1.5 times the step with the expected sign (sign = +1 or -1
    times the step), every cycle moves toward zero or stays within 0.1 ps of the last, and
    by the fourth cycle at most half of the first response is left. A lost step (flat), a
    wrong sign, a growing response, a dead pump and a response that rings past zero by 0.5 ps
    or more fail; nan fails."""
    r = np.asarray(r, float)
    if r.size < STEP_HALF_BY or not np.all(np.isfinite(r)) or sign not in (1, -1) or step == 0:
        return False
    first = r[0] / (sign * step)
    if not STEP_FIRST[0] <= first <= STEP_FIRST[1]:
        return False
    for a, b in zip(r[:-1], r[1:]):
        if abs(b) > abs(a) and abs(b - a) > STEP_STILL:
            return False
        if np.sign(b) == -np.sign(a) and abs(b) >= LOCK_E_STEP:
            return False    # rung past zero
    return abs(r[STEP_HALF_BY - 1]) <= 0.5 * abs(r[0])


def decay_gain(r, floor=0.2e-12):
    """The loop gain per reference cycle that a step response shows: r_n = r_0 (1 - k)^n
    fitted (least squares on ln|r|) over the cycles from the first while |r| stays above
    `floor` and keeps r_0's sign; returns k. Needs 3 such cycles."""
    r = np.asarray(r, float)
    if r.size < 3 or not np.all(np.isfinite(r)) or r[0] == 0:
        raise ValueError("decay_gain: fewer than 3 cycles, or a cycle with no e")
    keep = (np.abs(r) > floor) & (np.sign(r) == np.sign(r[0]))
    n = int(np.argmin(keep)) if not keep.all() else r.size
    if n < 3:
        raise ValueError(f"decay_gain: {n} cycles above {floor * 1e12:g} ps before the response ends")
    slope = np.polyfit(np.arange(n), np.log(np.abs(r[:n])), 1)[0]
    return float(1 - np.exp(slope))


def decay_ratio(r_model, r_tran):
    """The model's loop gain per cycle over the transistors', each from decay_gain on the
    same half's step response."""
    k_t = decay_gain(r_tran)
    if not k_t > 0:
        raise ValueError(f"the transistors' response does not decay (k = {k_t:.3g})")
    return decay_gain(r_model) / k_t


def worst_ratio(ratios):
    """Of ratios (all > 0), the one farthest from 1 in either direction (by |ln|)."""
    x = np.asarray(ratios, float)
    if x.size == 0 or not np.all(np.isfinite(x)) or np.any(x <= 0):
        raise ValueError(f"ratios {list(x)}: none, or not all finite and positive")
    return float(x[np.argmax(np.abs(np.log(x)))])


# ---- picking the worst ------------------------------------------------------------------

def worst_abs(values):
    """The value (with its sign) of largest magnitude, e.g. the worst e; the first of equal
    magnitudes. nan if any value is nan; ValueError when there are none."""
    v = np.asarray(values, float).ravel()
    if v.size == 0:
        raise ValueError("no values to pick the worst of")
    if np.any(np.isnan(v)):
        return float("nan")
    return float(v[np.argmax(np.abs(v))])


def least(values):
    """The smallest value, e.g. the least band overlap. nan if any value is nan;
    ValueError when there are none."""
    v = np.asarray(values, float).ravel()
    if v.size == 0:
        raise ValueError("no values to pick the least of")
    if np.any(np.isnan(v)):
        return float("nan")
    return float(v.min())


# ---- power, agreement, bands ------------------------------------------------------------

def power(t, v, i, t0, t1):
    """Mean power (W) drawn from a supply over [t0, t1]: the time average of -v*i, the
    trapezoidal integral over ngspice's uneven steps divided by t1 - t0 (ngspice's source
    current is negative when the source delivers, so drawn power is positive). Samples are
    interpolated linearly at t0 and t1; pass a window of whole reference cycles."""
    t = np.asarray(t, float)
    p = -np.asarray(v, float) * np.asarray(i, float)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"power window [{t0:.4g}, {t1:.4g}] s lies outside the record "
                         f"[{t[0]:.4g}, {t[-1]:.4g}] s")
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    pp = np.concatenate(([np.interp(t0, t, p)], p[m], [np.interp(t1, t, p)]))
    return float(np.sum((pp[1:] + pp[:-1]) * np.diff(tt)) / 2 / (t1 - t0))


def agreement_pct(e_model, e_tran, step):
    """Agreement (%) of the model with the transistors: max |e_model - e_tran| over the
    cycles after the step, as a percentage of the step's size (all in s)."""
    a = np.asarray(e_model, float)
    b = np.asarray(e_tran, float)
    if a.shape != b.shape or a.size == 0:
        raise ValueError(f"{a.size} model cycles against {b.size} transistor cycles")
    return float(100 * np.max(np.abs(a - b)) / abs(step))


def step_response(e_runs, first, base, count):
    """A half's response to a reference step: its e (s) in `count` runs from index `first`,
    less its e in run `base` (the last run that the step has not reached)."""
    e = np.asarray(e_runs, float)
    if not 0 <= base < first or first + count > e.size or count < 1:
        raise ValueError(f"runs {first} to {first + count - 1} after base {base}: the record holds {e.size}")
    if not np.all(np.isfinite(e[[base] + list(range(first, first + count))])):
        raise ValueError("a run of the step response has no e")
    return e[first:first + count] - e[base]


def band_overlaps_pct(bands):
    """Overlap (%) of each pair of adjacent band codes: bands is [(fmin, fmax), ...] in
    code order (Hz); the overlap of bands k and k+1 is the shared span as a share of the
    narrower band. Adjacent means adjacent codes, not adjacent frequencies: a pair whose
    higher code runs slower (its centre below the lower code's) is out of order and gives
    minus the distance between the centres, as a share of the narrower band, however much
    the two spans share."""
    out = []
    for (lo_a, hi_a), (lo_b, hi_b) in zip(bands[:-1], bands[1:]):
        width = min(hi_a - lo_a, hi_b - lo_b)
        if width <= 0:
            raise ValueError(f"a band of no width among {(lo_a, hi_a)}, {(lo_b, hi_b)}")
        centre_a, centre_b = 0.5 * (lo_a + hi_a), 0.5 * (lo_b + hi_b)
        if centre_b < centre_a:
            out.append(-100 * (centre_a - centre_b) / width)
        else:
            out.append(100 * (min(hi_a, hi_b) - max(lo_a, lo_b)) / width)
    return np.array(out)


# ---- ngspice's own measures -------------------------------------------------------------

def meas_values(text, names):
    """{name: value} of the lines `name = number ...` that ngspice's .meas prints in a log,
    for each of `names` (case-insensitive; the last printing wins). Raises ValueError naming
    every measure that is absent or failed, since a failed .meas prints no number."""
    found = {}
    for line in text.splitlines():
        m = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if m:
            try:
                found[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                continue
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ValueError("ngspice measures absent or failed: " + ", ".join(missing))
    return {name: found[name.lower()] for name in names}


# ---- command line -----------------------------------------------------------------------

def measure_loop(data, cycles, vdd, vreg, ref="ref", out="ckout", upper=("g_u", "a_u"),
                 lower=("g_l", "a_l"), supply=None, first=None):
    """The loop run's figures from read_wrdata's dict, in print units, as an ordered list of
    (name, value): fref_mhz fout_ghz locked e_u_worst_ps e_l_worst_ps dj_pp_ps
    spur_fref_dbc spur_2fref_dbc [power_mw]. Reference and output cross at vdd/2, g and a
    (flip-flop pins, vreg domain) at vreg/2. Raises ValueError where a figure can't be
    measured; the figures before it are in the exception's `figures` attribute."""
    def rises(name, level):
        return crossings(*data[name], level, "rise")

    figs = []
    try:
        ref_r = rises(ref, vdd / 2)
        out_r = rises(out, vdd / 2)
        t0, t1 = window(ref_r, cycles, first)
        gu, au = rises(upper[0], vreg / 2), rises(upper[1], vreg / 2)
        gl, al = rises(lower[0], vreg / 2), rises(lower[1], vreg / 2)
        errs_u = phase_errors(gu, au, gl)
        errs_l = phase_errors(gl, al, gu)
        fref = cycles / (t1 - t0)
        figs.append(("fref_mhz", fref / 1e6))
        n_out = inside(out_r, t0, t1).size
        figs.append(("fout_ghz", n_out / (t1 - t0) / 1e9))
        figs.append(("locked", locked(out_r, ref_r, errs_u, errs_l, t0, t1, cycles)))
        figs.append(("e_u_worst_ps", worst_abs(errors_in(*errs_u, t0, t1)) * 1e12))
        figs.append(("e_l_worst_ps", worst_abs(errors_in(*errs_l, t0, t1)) * 1e12))
        figs.append(("dj_pp_ps", dj_pp(out_r, t0, t1) * 1e12))
        s1, s2 = spurs(out_r, t0, t1, cycles)
        figs += [("spur_fref_dbc", s1), ("spur_2fref_dbc", s2)]
        if supply:
            t, v = data[supply[0]]
            ti, i = data[supply[1]]
            if ti.shape != t.shape or np.any(ti != t):
                raise ValueError(f"{supply[0]} and {supply[1]} are not on one time scale")
            figs.append(("power_mw", power(t, v, i, t0, t1) * 1e3))
    except ValueError as err:
        err.figures = figs
        raise
    return figs


def main(argv=None):
    """Command line: measure a loop run's wrdata file and print `name = number` lines."""
    ap = argparse.ArgumentParser(
        description="Loop-run figures from an ngspice wrdata file (name = number lines).")
    ap.add_argument("file", help="wrdata output file")
    ap.add_argument("names", nargs="+", help="vector names, in the wrdata command's order")
    ap.add_argument("--cycles", type=int, default=10, help="whole reference cycles measured")
    ap.add_argument("--first", type=int, default=None,
                    help="index of the window's first reference rise (default: the window "
                         "ends one reference cycle before the last reference rise)")
    ap.add_argument("--vdd", type=float, default=0.7, help="vdd of the run (V)")
    ap.add_argument("--vreg", type=float, default=0.55, help="vreg of the run (V)")
    ap.add_argument("--ref", default="ref", help="reference vector")
    ap.add_argument("--out", default="ckout", help="output clock vector")
    ap.add_argument("--upper", default="g_u,a_u", help="upper half: g,a at the flip-flop")
    ap.add_argument("--lower", default="g_l,a_l", help="lower half: g,a at the flip-flop")
    ap.add_argument("--supply", default=None, help="supply voltage,current vectors, "
                    "e.g. v(vdd),i(vsup); power_mw is printed when given")
    args = ap.parse_args(argv)
    try:
        data = read_wrdata(args.file, args.names)
        bare = {_bare(name): name for name in args.names}

        def find(role):
            """The vector named by a role option; 'ref' finds 'v(ref)' too."""
            if _bare(role) not in bare:
                raise ValueError(f"vector {role!r} is not among {args.names}")
            return bare[_bare(role)]

        upper = [find(x) for x in args.upper.split(",")]
        lower = [find(x) for x in args.lower.split(",")]
        supply = [find(x) for x in args.supply.split(",")] if args.supply else None
        figs = measure_loop(data, args.cycles, args.vdd, args.vreg, find(args.ref),
                            find(args.out), upper, lower, supply, args.first)
    except ValueError as err:
        for name, value in getattr(err, "figures", []):
            print(f"{name} = {value:.6g}")
        print(f"measure: {err}", file=sys.stderr)
        return 1
    for name, value in figs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
