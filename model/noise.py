#!/usr/bin/env python3
"""Random jitter of the clock multiplier by source, at one corner: an estimate.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
here is an estimate from simulated sensitivities (charge kicks in a transient) and device noise
(.noise at bias points) on schematic transistors. The kit's model cards carry an empty noise
section: BSIM-CMG's default flicker and thermal parameters apply to every figure.
"""
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import freerun  # noqa: E402
import measure  # noqa: E402
import simrun  # noqa: E402

FREF = 250e6
N_MULT = 16
T_REF = 1 / FREF
T_OUT = T_REF / N_MULT
F_LO, F_HI = 1e6, 2e9            # integration band of the output's phase noise
CLOOP = 450e-15                  # each half's loop capacitor, times kc
T_ON = 30e-12                    # pump on-time at lock: the pfd's reset width (plan: 20-30 ps)
REF_RJ = 1e-12                   # assumed reference jitter, rms, white per reference edge
KICK_SHARE = 0.005               # a kick's charge: this share of C*V at its node and bias point
KICK_BASE = 2e-12                # triangular kick, this wide at its base
SETTLE_T = 1.0                   # a kick's shift read from this many periods after it: the band
                                 # capacitors behind their switches hold part of a kick for most of one
GAP_T = 1.5                      # least spacing of the line's kicks, in periods
N_CAP = 24                       # bias points a period for the line's node capacitances
N_PHASES = 96                    # bias points per oscillator period for .noise: 2.6 ps, a third of
                                 # the flip-flop's narrowest ISF peak
N_BUF_PHASES = 20                # bias points over a buffer's edge
DV_CTRL = 0.02                   # half-steps of the sensitivity runs (V)
DV_REG = 0.01
CAP_FREQ = 1e9                   # a node's capacitance read at the ring's own frequency
CP_GAIN_FREQS = (1e6, 50.5e6, 1e8)   # the pump's response to its bias: over the loop's inputs
F_SCREF = (1e5, 1e9)             # the reference's noise runs, 10 points a decade

# the line's ring nodes (five inversions)
RING = ("d", "n1", "d2", "a", "nd")
STAGES = ("n1", "d2")                      # dstage outputs, one ISF shape pooled over them
FLIP = ("a", "nd", "d")                    # the flip-flop's nodes, each its own ISF
# buffers on the edges that matter: ckout rises when a falls; the pfd compares fb's rise
OCOMB = ("nd", "nh", "ny", "nz", "ckout")
LVLUP = ("inb", "out")


class NoiseError(ValueError):
    """An input that can't give a noise figure: missing, garbled or out of range."""


# ---- reading ngspice's output -----------------------------------------------------------

def read_raw_ascii(path):
    """An ngspice ASCII raw file (`set filetype=ascii`, `write`): {name: values array}.
    A name given twice keeps its first vector (ngspice repeats some per-device noise names).
    Raises NoiseError for a missing file, a bad header, a short or non-numeric value block."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as err:
        raise NoiseError(f"{path}: cannot read ({err.strerror})") from None
    head = {}
    for k, line in enumerate(lines):
        if line.startswith(("No. Variables:", "No. Points:", "Variables:", "Values:")):
            head[line.split(":")[0]] = k
    for key in ("No. Variables", "No. Points", "Variables", "Values"):
        if key not in head:
            raise NoiseError(f"{path}: no '{key}:' line")
    try:
        nvar = int(lines[head["No. Variables"]].split(":")[1])
        npts = int(lines[head["No. Points"]].split(":")[1])
    except ValueError:
        raise NoiseError(f"{path}: unreadable variable or point count") from None
    names = []
    for k in range(nvar):
        words = lines[head["Variables"] + 1 + k].split() if head["Variables"] + 1 + k < len(lines) else []
        if len(words) < 2 or words[0] != str(k):
            raise NoiseError(f"{path}: variable line {k} garbled")
        names.append(words[1])
    words = " ".join(lines[head["Values"] + 1:]).split()
    if len(words) != npts * (nvar + 1):
        raise NoiseError(f"{path}: {len(words)} values, expected {npts * (nvar + 1)}")
    try:
        values = np.array([float(w) for w in words]).reshape(npts, nvar + 1)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: a value is not finite")
    if np.any(values[:, 0] != np.arange(npts)):
        raise NoiseError(f"{path}: point indices out of order")
    out = {}
    for k, name in enumerate(names):
        name = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        out.setdefault(name, values[:, k + 1])
    return out


def device_noise(raw, f_white, f_flicker):
    """Each device's noise at its own node from a .noise run's spectra (onoise_<dev> and
    onoise_<dev>_1overf, densities in A/sqrt(Hz) through a unit transresistance):
    {dev: (white A^2/Hz, flicker coefficient A^2)}, the white part at f_white, the flicker
    coefficient S(f)*f at f_flicker."""
    if "frequency" not in raw:
        raise NoiseError("noise spectra without a frequency vector")
    freq = raw["frequency"]
    iw = int(np.argmin(abs(freq - f_white)))
    ifl = int(np.argmin(abs(freq - f_flicker)))
    if abs(freq[iw] / f_white - 1) > 1e-6 or abs(freq[ifl] / f_flicker - 1) > 1e-6:
        raise NoiseError(f"noise spectra lack {f_white:g} Hz or {f_flicker:g} Hz")
    out = {}
    for name, dens in raw.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum" or "_" in name[7:].split(".")[-1]:
            continue
        dev = name[7:]
        flick = raw.get(f"{name}_1overf")
        if flick is None:
            raise NoiseError(f"device {dev}: no flicker part in the spectra")
        white = max(dens[iw] ** 2 - flick[iw] ** 2, 0.0)
        out[dev] = (white, flick[ifl] ** 2 * freq[ifl])
    if not out:
        raise NoiseError("noise spectra hold no device contribution")
    return out


# ---- the netlist: which node each device's noise current reaches ----------------------------

def subckt(text, name):
    """Ports and devices [(name, drain, gate, source)] of one .subckt in a netlist's text."""
    ports, devices, inside = None, [], False
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() == name.lower():
            ports, inside = [x.lower() for x in w[2:]], True
            continue
        if inside and w[0].lower() == ".ends":
            return ports, devices
        if inside and w[0][0] in "Nn" and len(w) >= 5:
            devices.append((w[0].lower(), w[1].lower(), w[2].lower(), w[3].lower()))
    raise NoiseError(f"subcircuit {name} not found in the netlist")


def node_of_devices(devices, nodes, fixed):
    """{device: node} for the nodes of interest: the node its channel current reaches (through
    other channels, never through a fixed net: a supply, a held input), else its gate's node
    when that is one (a gate-capacitor load), else None (a device that feeds none of them)."""
    on_net = {}
    for dev, d, _, s in devices:
        for net in (d, s):
            on_net.setdefault(net, []).append(dev)
    chan = {dev: (d, s) for dev, d, _, s in devices}
    gate = {dev: g for dev, _, g, _ in devices}
    out = {}
    for dev in chan:
        seen, todo, hit = {dev}, [dev], None
        while todo and hit is None:
            for net in chan[todo.pop(0)]:
                if net in nodes:
                    hit = net
                    break
                if net in fixed:
                    continue
                for other in on_net.get(net, []):
                    if other not in seen:
                        seen.add(other)
                        todo.append(other)
        # a device with its drain on its source is a gate capacitor: its noise is its gate's
        cap = chan[dev][0] == chan[dev][1]
        out[dev] = hit if hit is not None else (gate[dev] if cap and gate[dev] in nodes else None)
    return out


# ---- the ISF from charge kicks -------------------------------------------------------------

def pair_edges(kicked, clean, max_shift):
    """Pairs (clean, kicked) of edge times (s): each clean edge with the kicked edge nearest
    it, where that lies within max_shift (less than half the spacing of the edges)."""
    kicked, clean = np.asarray(kicked, float), np.asarray(clean, float)
    if kicked.size == 0 or clean.size == 0:
        return np.zeros(0), np.zeros(0)
    j = np.searchsorted(kicked, clean)
    lo, hi = np.clip(j - 1, 0, kicked.size - 1), np.clip(j, 0, kicked.size - 1)
    j = np.where(abs(kicked[lo] - clean) <= abs(kicked[hi] - clean), lo, hi)
    ok = abs(kicked[j] - clean) < max_shift
    return clean[ok], kicked[j[ok]]


def twin_shift(kicked, clean, level, max_shift=50e-12):
    """Edge times (s) of the kicked copy and its delay against the clean one, D = t_kicked -
    t_clean, over both edges of every node given: kicked and clean are lists of (t, v) of the
    same nodes in the same order; each clean edge is paired with the kicked edge nearest it.
    Raises NoiseError when a node's edges pair up short by more than two (a kick that stopped
    or doubled an edge, or a drift past max_shift)."""
    times, shifts = [], []
    for (tk, vk), (tc, vc) in zip(kicked, clean):
        for edge in ("rise", "fall"):
            ek = measure.crossings(tk, vk, level, edge)
            ec = measure.crossings(tc, vc, level, edge)
            c, k = pair_edges(ek, ec, max_shift)
            if ec.size - c.size > 2 or c.size == 0:
                raise NoiseError(f"{c.size} of {ec.size} clean {edge} edges pair with a kicked one")
            times.append(k)
            shifts.append(k - c)
    if not times:
        raise NoiseError("no nodes to compare")
    t = np.concatenate(times)
    order = np.argsort(t)
    return t[order], np.concatenate(shifts)[order]


def kick_shifts(times, shifts, kick_times, settle, before=False):
    """The shift (s) that each kick adds: the median of D over the edges between settle after
    the kick and the next kick, less the median between settle after the previous kick and
    this one (with before, also that earlier median: the kicked copy's lag at the kick).
    Raises NoiseError where either window holds no edge."""
    kick_times = np.asarray(kick_times, float)
    if kick_times.size == 0 or np.any(np.diff(kick_times) <= 0):
        raise NoiseError("kick times must be given in increasing order")
    bounds = np.concatenate(([-np.inf], kick_times, [np.inf]))
    medians = []
    for lo, hi in zip(bounds[:-1], bounds[1:]):
        sel = (times > lo + settle) & (times < hi)
        if not np.any(sel):
            raise NoiseError(f"no settled edge between {lo:.4g} s and {hi:.4g} s")
        medians.append(float(np.median(shifts[sel])))
    return (np.diff(medians), np.array(medians[:-1])) if before else np.diff(medians)


def phase_of(t, crossings, period):
    """Phase (fraction of a period, 0-1) of each time after the latest crossing before it."""
    crossings = np.asarray(crossings, float)
    out = []
    for x in np.atleast_1d(t):
        before = crossings[crossings <= x]
        if before.size == 0:
            raise NoiseError(f"no reference crossing before {x:.4g} s")
        out.append(((x - before[-1]) / period) % 1.0)
    return np.array(out)


def periodic_interp(phases, values, grid):
    """Linear interpolation of samples at phases (0-1) of a periodic function, on grid."""
    phases = np.asarray(phases, float) % 1.0
    order = np.argsort(phases)
    p, v = phases[order], np.asarray(values, float)[order]
    if p.size < 2:
        raise NoiseError("a periodic function needs two samples or more")
    return np.interp(np.asarray(grid, float) % 1.0, np.concatenate(([p[-1] - 1], p, [p[0] + 1])),
                     np.concatenate(([v[-1]], v, [v[0]])))


def warp(phase, rise):
    """A node's phase (0-1 from its falling edge) on a common scale where its rising edge, at
    phase `rise`, falls at 0.5: the dstage outputs alternate in duty, so their ISFs line up
    edge by edge only on this scale."""
    if not 0 < rise < 1:
        raise NoiseError(f"rising edge at phase {rise:.3g} of the falling one: not a clock")
    p = np.asarray(phase, float) % 1.0
    return np.where(p < rise, 0.5 * p / rise, 0.5 + 0.5 * (p - rise) / (1 - rise))


def window_interp(offsets, values, grid):
    """Linear interpolation of an ISF sampled at offsets (s) over one edge, taken to zero one
    sample spacing beyond its outer samples (a buffer's node is held before and after)."""
    offsets = np.asarray(offsets, float)
    order = np.argsort(offsets)
    o, v = offsets[order], np.asarray(values, float)[order]
    if o.size < 2:
        raise NoiseError("an edge's ISF needs two samples or more")
    lo, hi = o[0] - (o[1] - o[0]), o[-1] + (o[-1] - o[-2])
    return np.interp(grid, np.concatenate(([lo], o, [hi])), np.concatenate(([0.0], v, [0.0])),
                     left=0.0, right=0.0)


# ---- device noise through the ISF --------------------------------------------------------

def line_rates(isf, white, flicker):
    """The line's fractional-frequency noise from its ISF and device noise over one period, on
    a common phase grid: isf {node: h (s/C)}, white {node: S (A^2/Hz)}, flicker {node: {device:
    A (A^2)}} with the device noise S = A/f. Returns (S_white, {(node, device): c}) where the
    one-sided spectrum of dx/dt is S_white + sum(c^2)/f: S_white = <sum h^2 S>, and for each
    device c = <h sqrt(A)> (its flicker is slow, so only the ISF's mean over the cycle acts)."""
    s_white = float(sum(np.mean(isf[n] ** 2 * white[n]) for n in isf))
    coeffs = {}
    for n in isf:
        for dev, a in flicker[n].items():
            coeffs[(n, dev)] = float(np.mean(isf[n] * np.sqrt(np.maximum(a, 0.0))))
    return s_white, coeffs


def edge_jitter(isf, white, flicker, dt):
    """One edge's jitter through a chain of buffers, from the ISF of each node over the edge
    (s/C) and its device noise, on a grid of spacing dt: (white variance s^2, flicker coefficient
    A_x s^2 of the edge's slow delay wander S_x = A_x/f). Each edge's white noise is its own."""
    var = float(sum(np.sum(isf[n] ** 2 * white[n]) * dt / 2 for n in isf))
    a_x = 0.0
    for n in isf:
        for dev, a in flicker[n].items():
            a_x += float(np.sum(isf[n] * np.sqrt(np.maximum(a, 0.0))) * dt) ** 2
    return var, a_x


# ---- accumulation over a half reference cycle, and the loop -------------------------------
# Each half restarts at its own reference edge with no phase error, so its noise accumulates
# from zero over its run: edge m of the run (ckout's rise at tau_m = (m + 1/2) T after the
# restart) carries X_m = integral of dx/dt over [0, tau_m]. Its loop compares the 8th rise
# (tau_e = 8 T) and corrects the next run's period: c_n+1 = c_n - (K/tau_e) e_n, each edge
# then moves by tau_m c_n. A tone z^n (z = exp(j 2 pi f Tref)) at the input gives edge m of
# run n the response z^n B_m(f).

class Loop:
    """A half's timing at lock: output period t_out, loop gain k a reference cycle."""

    def __init__(self, k, t_out=T_OUT, t_ref=T_REF):
        if not 0 < k < 2:
            raise NoiseError(f"loop gain {k:.3g} a cycle: the sampled loop is unstable or open")
        self.k, self.t_out, self.t_ref = k, t_out, t_ref
        self.tau = (np.arange(8) + 0.5) * t_out
        self.tau_e = 8 * t_out
        self.slots = np.concatenate((self.tau, t_ref / 2 + self.tau))

    def z(self, f):
        return np.exp(2j * np.pi * np.asarray(f, float) * self.t_ref)

    def c_per_e(self, f):
        """The period correction's response to an error of the compared edge (per second)."""
        return -(self.k / self.tau_e) / (self.z(f) - 1 + self.k)


def integral_window(tau, f):
    """W(tau, f) = integral of exp(j 2 pi f t) over [0, tau] (s); tau at f = 0."""
    f = np.asarray(f, float)[..., None]
    tau = np.asarray(tau, float)
    w = 2j * np.pi * f
    with np.errstate(invalid="ignore", divide="ignore"):
        out = (np.exp(w * tau) - 1) / w
    return np.where(f == 0, tau + 0j, out)


def response_y(loop, f):
    """Edges' response B_m (s per unit) to a fractional-frequency tone exp(j 2 pi f t) of the
    line, for a half that restarts at t = 0: its own accumulation and the loop's correction."""
    c = loop.c_per_e(f)[:, None] * integral_window(loop.tau_e, f)
    return loop.tau * c + integral_window(loop.tau, f)


def response_c(loop, f):
    """Edges' response to a per-cycle step of the period correction (the pump's charge)."""
    return loop.tau * (1 / (loop.z(f) - 1 + loop.k))[:, None]


def response_e(loop, f):
    """Edges' response to a per-cycle error in the compared edge (a level-up's jitter)."""
    return loop.tau * loop.c_per_e(f)[:, None]


def response_restart(loop, f):
    """Responses (upper, lower) of both halves to a per-cycle jitter of the upper half's
    restart edge (the reference's rise and the gate path after it): the upper half's edges all
    move with it, its own compared error does, and the lower half's next compared error moves
    the other way (that edge is the lower half's reference, one cycle later)."""
    c = loop.c_per_e(f)[:, None]
    upper = 1 + loop.tau * c
    lower = -loop.z(f)[:, None] * loop.tau * c
    return upper, lower


def bin_edges(n=100, f_log=5e6, step=0.25e6):
    """Output frequency bins over the integration band: uniform up to f_log (a log bin there
    would be narrower than the input grid), log-spaced above."""
    return np.concatenate((np.arange(F_LO, f_log, step), np.geomspace(f_log, F_HI, n + 1)))


def spread(loop, f, df, s_in, b_upper, b_lower, edges, chunk=20000):
    """Output phase-noise power (s^2) of an input spectrum s_in (one-sided, at frequencies f
    with widths df) whose responses at the upper and lower halves' edges are b_upper and
    b_lower (len(f) x 8; b_lower None: the halves' inputs are independent and alike). Each
    input tone lands at f + p fref (p = 0..15), folded into 0..fout/2. Returns (power in each
    bin of edges, power below the band)."""
    fout, fref = 1 / loop.t_out, 1 / loop.t_ref
    f, df, s_in = np.asarray(f, float), np.asarray(df, float), np.broadcast_to(np.asarray(s_in, float), np.shape(f))
    hist, below = np.zeros(len(edges) - 1), 0.0
    for a in range(0, f.size, chunk):
        sl = slice(a, a + chunk)
        up = b_upper[sl]
        if b_lower is None:
            full, mult = np.concatenate((up, np.zeros_like(up)), axis=1), 2.0
        else:
            full, mult = np.concatenate((up, b_lower[sl]), axis=1), 1.0
        d = np.fft.fft(full * np.exp(-2j * np.pi * f[sl, None] * loop.slots), axis=1) / 16
        power = mult * np.abs(d) ** 2 * (s_in[sl] * df[sl])[:, None]
        out_f = (f[sl, None] + np.arange(16) * fref) % fout
        out_f = np.minimum(out_f, fout - out_f)
        hist += np.histogram(out_f.ravel(), bins=edges, weights=power.ravel())[0]
        below += float(power[out_f < edges[0]].sum())
    return hist, below


def grid(f_max, step):
    """Midpoints and widths of a uniform grid over (0, f_max]."""
    n = int(round(f_max / step))
    return (np.arange(n) + 0.5) * step, np.full(n, step)


def grid_y(fine=0.1e6, f_split=16e9, coarse=20e6, f_max=2e12):
    """Frequency grid for continuous inputs: fine up to f_split (the loop's features near each
    multiple of fref), coarse above."""
    f1, d1 = grid(f_split, fine)
    f2, d2 = grid(f_max - f_split, coarse)
    return np.concatenate((f1, f_split + f2)), np.concatenate((d1, d2))


# ---- decks ---------------------------------------------------------------------------------

def band_lines(band, suffix=""):
    bits = [(band >> b) & 1 for b in (2, 1, 0)]
    return [f"Vb{b}{suffix} b{b}{suffix} 0 " + ("{vdd}" if bit else "0") for b, bit in zip((2, 1, 0), bits)]


def ring_net(node, inst, a_net):
    """The net of a ring node in a ghalf instance whose a port is a_net."""
    return {"a": a_net, "nd": f"{inst}.xff.nd"}.get(node, f"{inst}.{node}")


def held_line_body(volts, vreg, vctrl, band):
    """The line (lsff and two dstages, as in ghalf) with every ring node held at its voltage
    at one bias point of the cycle, and one noise analysis whose output is the sum of the
    holding sources' currents (a unit transresistance each): each device's contribution is its
    noise current into the node it drives."""
    lines = [f"Vreg vreg 0 {vreg:.6f}", "Vg g 0 {vdd}", f"Vc vc 0 dc {vctrl:.6f} ac 1", *band_lines(band),
             "Xff g d2 a d gi vreg 0 lsff",
             "Xs1 d n1 vc b2 b1 b0 vreg 0 dstage", "Xs2 n1 d2 vc b2 b1 b0 vreg 0 dstage"]
    prev = "0"
    for k, node in enumerate(RING):
        net = "xff.nd" if node == "nd" else node
        lines += [f"Vh{k} {net} 0 {volts[node]:.6f}", f"Hs{k} s{k} {prev} Vh{k} 1"]
        prev = f"s{k}"
    # the switched-off band capacitors' gates float: a 10 Gohm shunt, as in the twin deck (the
    # operating point had needed ngspice's transient start at some points, 3-4 s each)
    lines += [f".nodeset v(xff.gi)={vreg:.4f} v(xff.gb)=0", ".options sparse", ".option rshunt=1e10",
              ".control", "set filetype=ascii",
              f"noise v({prev}) Vc lin 2 1e6 1e9 1", "setplot noise1", "write noise.raw", ".endc"]
    return "\n".join(lines)


def caps_body(held):
    """A held deck (held_line_body, held_buffer_body, held_gate_body) turned into one that
    reads each held node's capacitance at its bias point: each holding source driven in turn
    (ac 1 V), the imaginary part of its current over 2 pi f at CAP_FREQ (to ground and to the
    other held nodes); the noise analysis and its summing chain dropped."""
    lines, count, inside = [], 0, False
    for line in held.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".control":
            inside = True
        if inside:
            inside = w[0].lower() != ".endc"
            continue
        if re.fullmatch(r"Vh\d+", w[0]):
            if len(w) != 4:
                raise NoiseError(f"held deck: holding source '{line}' is not 'Vh<k> net 0 volts'")
            lines.append(f"{w[0]} {w[1]} 0 dc {w[3]} ac 0")
            count += 1
        elif re.fullmatch(r"Hs\d+", w[0]) or line.strip().lower() == ".options sparse":
            # KLU solves the ac runs twenty times faster than Sparse, with the same answer
            continue
        else:
            lines.append(re.sub(r"\s+ac\s+1\s*$", "", line))
    if count == 0:
        raise NoiseError("held deck: no holding sources")
    lines.append(".control")
    for k in range(count):
        lines += [f"alter vh{k} acmag = 1", f"ac lin 1 {CAP_FREQ:g} {CAP_FREQ:g}",
                  f"let cap{k} = -imag(i(vh{k})) / (2 * pi * {CAP_FREQ:g})", f"print cap{k}",
                  f"alter vh{k} acmag = 0"]
    lines.append(".endc")
    return "\n".join(lines), count


def run_caps(corner, name, held):
    """Each held node's capacitance (F) at the bias point of a held deck, in the deck's order."""
    body, count = caps_body(held)
    text, _ = simrun.run(simrun.write_deck(corner, name, body))
    return read_caps(text, count)


def read_caps(text, count):
    """The capacitances cap0..cap<count-1> (F) that a capacitance deck printed, in order.
    Raises NoiseError for one missing, printed twice, or not positive."""
    out = []
    for k in range(count):
        found = re.findall(rf"(?im)^\s*cap{k}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise NoiseError(f"capacitance deck: cap{k} printed {len(found)} times")
        try:
            c = float(found[0])
        except ValueError:
            raise NoiseError(f"capacitance deck: cap{k} = {found[0]} is not a number") from None
        if not c > 0:
            raise NoiseError(f"capacitance deck: cap{k} = {c:g} F is not positive")
        out.append(c)
    return out


def line_device_nodes(netlist_text):
    """{device name as .noise prints it (n.xs1.n2): ring node} for the held line deck."""
    out = {}
    ports, devs = subckt(netlist_text, "lsff")
    fixed = {"vreg", "vss", "g", "d2"}
    for dev, node in node_of_devices(devs, {"a", "nd", "d"}, fixed).items():
        if node:
            out[f"n.xff.{dev}"] = node
    ports, devs = subckt(netlist_text, "dstage")
    fixed = {"vreg", "vss", "in", "vctrl", "b2", "b1", "b0"}
    for dev, node in node_of_devices(devs, {"out"}, fixed).items():
        if node:
            for k, stage in enumerate(STAGES, start=1):
                out[f"n.xs{k}.{dev}"] = stage
    return out


def buffer_net(block, node, suffix):
    """The net of a buffer node in the twin deck: the combiner xoc<s>, the level-up xlf<s>."""
    if block == "ocomb":
        return f"ck{suffix}" if node == "ckout" else f"xoc{suffix}.{node}"
    return f"fb{suffix}" if node == "out" else f"xlf{suffix}.{node}"


def twin_nodes(suffix):
    """The recorded nets of one copy in the twin deck: ring, combiner, level-up and its input
    (mf, a through its cal mux)."""
    inst = f"xh{suffix}"
    return ([ring_net(n, inst, f"a{suffix}") for n in RING]
            + [buffer_net("ocomb", n, suffix) for n in OCOMB]
            + [buffer_net("lvlup", n, suffix) for n in LVLUP] + [f"mf{suffix}"])


def kick_source(name, net, kicks):
    """A current source of triangular kicks (time of the peak, charge) into a net."""
    points = ["0 0"]
    for t, q in sorted(kicks):
        peak = 2 * q / KICK_BASE
        points += [f"{t - KICK_BASE / 2:.6e} 0", f"{t:.6e} {peak:.6e}", f"{t + KICK_BASE / 2:.6e} 0"]
    return f"{name} 0 {net} pwl({' '.join(points)})"


def half_loads(s, vreg):
    """A running half's loads as at the top level (blockruns._half_lines): a and gi each on a
    4-unit wire and two cal muxes, a's passing it to the fb-side level-up and the arming
    counter's clock (2 fF), a into the combiner. gi is static here (g held high), so its own
    level-up and combiner replica are left off: they would load a node that does not move."""
    return [f"Xmf{s} a{s} gi{s} 0 mf{s} {vreg} vdd 0 calmux", f"Xmr{s} gi{s} a{s} 0 mr{s} {vreg} vdd 0 calmux",
            f"Cwmf{s} mf{s} 0 {{0.6f*wire_k*kc}}", f"Cwmr{s} mr{s} 0 {{0.6f*wire_k*kc}}",
            f"Cwa{s} a{s} 0 {{0.6f*wire_k*kc}}", f"Cwgi{s} gi{s} 0 {{0.6f*wire_k*kc}}",
            f"Xlf{s} mf{s} fb{s} {vreg} vdd 0 lvlup", f"Cfb{s} fb{s} 0 {{2f*kc}}",
            f"Xoc{s} a{s} {vreg} ck{s} {vreg} vdd 0 ocomb", f"Cck{s} ck{s} 0 {{2f*kc}}"]


def twin_body(band, vctrl, tstop, kicks, out, start_ic, step="1p"):
    """Two copies of the free-running upper half on one regulator, with the reference gate
    (frun high: g held high), the fb-side level-up and the output combiner as in the range
    bench: copy k takes the kicks [(time, net, charge)], copy c is the clean reference."""
    lines = ["Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Ven en 0 {vdd}",
             "Xldo en vreg vmid vlo vhi vdd 0 ldo",
             "* g is static here: one reference gate serves both copies",
             "Xrg 0 hi g gl vdd 0 refgate", f"Vc vc 0 {vctrl:.6f}", *band_lines(band)]
    for s in ("k", "c"):
        lines += [f"Xh{s} g vc b2 b1 b0 a{s} gi{s} vreg 0 ghalf", *half_loads(s, "vreg")]
    by_net = {}
    for t, net, q in kicks:
        by_net.setdefault(net, []).append((t, q))
    for k, (net, ks) in enumerate(sorted(by_net.items())):
        lines.append(kick_source(f"Ik{k}", net, ks))
    # the regulator starts loaded as it will be; a held at 1 for the operating point (a
    # running ring has none), released at t = 0
    lines += [start_ic, f".ic v(ak)={{0.55*vdd/0.7}} v(ac)={{0.55*vdd/0.7}}"]
    vectors = " ".join(f"v({n})" for n in twin_nodes("k") + twin_nodes("c"))
    # the switched-off band capacitors' gates float: a 10 Gohm shunt, as in free_body
    lines += [".option rshunt=1e10", f".tran {step} {tstop:.5e}", ".control", "run", "set numdgt=16", f"wrdata {out} {vectors} v(vreg)", ".endc"]
    return "\n".join(lines)


def run_twin(corner, name, band, vctrl, tstop, kicks, start_ic, step="1p", steps_used=None):
    """Run the twin deck; returns {net: (t, v)} of both copies' nodes and vreg. A run that
    stops on a time step too small is run once more at 0.9 times the step (1 ps stopped at tt,
    band 3, 13.7 ns into 44 ns, in the band sources' branches; 0.9 ps ran through); the step
    used is appended to steps_used."""
    for k, st in enumerate((step, f"{0.9 * float(step.rstrip('p')):.3g}p")):
        deck = simrun.write_deck(corner, name, twin_body(band, vctrl, tstop, kicks, f"{name}.txt", start_ic, st),
                                 composites=["ghalf"])
        try:
            simrun.run(deck, outputs=[f"{name}.txt"])
            break
        except simrun.SimError as err:
            if k == 1 or not re.search(r"(?i)timestep too small", str(err)):
                raise
            deck.with_suffix(".log").rename(deck.with_suffix(".step1.log"))
    if steps_used is not None:
        steps_used.append(float(st.rstrip("p")))
    names = twin_nodes("k") + twin_nodes("c") + ["vreg"]
    return measure.read_wrdata(corner.dir / f"{name}.txt", names)


def held_buffer_body(block, volts, vreg, a_net_volts):
    """A buffer held at one bias point of its edge (input a and every node of interest held),
    one noise analysis whose output sums the holding sources' currents."""
    if block == "ocomb":
        nodes, inst = OCOMB, "Xb a vreg ckout vreg vdd 0 ocomb"
        nets = {n: (n if n == "ckout" else f"xb.{n}") for n in nodes}
    else:
        nodes, inst = LVLUP, "Xb a out vreg vdd 0 lvlup"
        nets = {n: (n if n == "out" else f"xb.{n}") for n in nodes}
    lines = ["Vdd vdd 0 {vdd}", f"Vreg vreg 0 {vreg:.6f}", f"Va a 0 dc {a_net_volts:.6f} ac 1", inst]
    prev = "0"
    for k, node in enumerate(nodes):
        lines += [f"Vh{k} {nets[node]} 0 {volts[node]:.6f}", f"Hs{k} s{k} {prev} Vh{k} 1"]
        prev = f"s{k}"
    lines += [".options sparse", ".control", "set filetype=ascii",
              f"noise v({prev}) Va lin 2 1e6 1e9 1", "setplot noise1", "write noise.raw", ".endc"]
    return "\n".join(lines)


def buffer_device_nodes(netlist_text, block):
    """{device as .noise prints it (n.xb.n3): node} for a held buffer deck."""
    if block == "ocomb":
        _, devs = subckt(netlist_text, "ocomb")
        mapping = node_of_devices(devs, set(OCOMB), {"vreg", "vdd", "vss", "a_u", "a_l"})
    else:
        _, devs = subckt(netlist_text, "lvlup")
        mapping = node_of_devices(devs, set(LVLUP), {"vreg", "vdd", "vss", "in"})
    return {f"n.xb.{dev}": node for dev, node in mapping.items() if node}


def free_body(points, tstop, out, loads=True):
    """Free-running upper halves on ideal vreg sources, one per point (band, vctrl, vreg), each
    with its level-up and combiner loads (unless loads is False: a band's choice only); g held
    high by one reference gate."""
    lines = ["Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Xrg 0 hi g gl vdd 0 refgate"]
    for k, (band, vctrl, vreg) in enumerate(points):
        lines += [f"Vreg{k} vreg{k} 0 {vreg:.6f}", f"Vc{k} vc{k} 0 {vctrl:.6f}",
                  *band_lines(band, f"_{k}"),
                  f"Xh{k} g vc{k} b2_{k} b1_{k} b0_{k} a{k} gi{k} vreg{k} 0 ghalf",
                  f".ic v(a{k})={vreg:.6f}"]
        if loads:
            lines += half_loads(k, f"vreg{k}")
    vectors = " ".join(f"v(a{k}) i(vreg{k})" for k in range(len(points)))
    # a band load switched off leaves its capacitor's gate floating: a 10 Gohm shunt (55 pA at
    # vreg) lets the operating point converge
    lines += [".option rshunt=1e10", f".tran 1p {tstop:.4e}", ".control", "run", "set numdgt=16", f"wrdata {out} {vectors}", ".endc"]
    return "\n".join(lines)


def free_periods(corner, name, points, tstop=1.3e-9, skip=0.3e-9, loads=True):
    """Mean period (s) and mean vreg current (A) of each free-running point."""
    deck = simrun.write_deck(corner, name, free_body(points, tstop, f"{name}.txt", loads), composites=["ghalf"])
    simrun.run(deck, outputs=[f"{name}.txt"])
    names = [x for k in range(len(points)) for x in (f"a{k}", f"i{k}")]
    data = measure.read_wrdata(corner.dir / f"{name}.txt", names)
    periods, currents = [], []
    for k, (_, _, vreg) in enumerate(points):
        t, v = data[f"a{k}"]
        rises = measure.crossings(t, v, vreg / 2, "rise")
        rises = rises[rises > skip]
        if rises.size < 3:
            raise NoiseError(f"{name}: point {points[k]} gave {rises.size} rising edges: the half does not run")
        periods.append(float(np.mean(np.diff(rises))))
        ti, i = data[f"i{k}"]
        w = (ti >= rises[0]) & (ti <= rises[-1])
        tw, iw = ti[w], i[w]
        currents.append(float(-np.sum((iw[1:] + iw[:-1]) * np.diff(tw)) / 2 / (tw[-1] - tw[0])))
    return periods, currents


def gate_net(block, node, suffix):
    """The net of a gate-path node in the gate deck."""
    if block == "refgate":
        return {"g_u": f"gu{suffix}", "g_l": f"gl{suffix}"}.get(node, f"xrg{suffix}.{node}")
    return {"gi": f"gi{suffix}"}.get(node, f"xff{suffix}.{node}")


def gate_nodes(suffix):
    return [gate_net(b, n, suffix) for b, n, _ in GATE_UP + GATE_LOW]


def gate_body(vreg, vdd, tstop, kicks, out, step="1p"):
    """Two copies of the gate path (the reference gate, the upper flip-flop stopped with its
    line drained, gi loaded by the other half's detector level-up and the combiner replica as
    at the top level, g_l by the lower flip-flop's g input) from one reference with 10 ps
    edges: copy k takes the kicks, copy c is the clean reference."""
    n = int(tstop / GATE_PERIOD) + 1
    ref = simrun.pwl_clock(GATE_PERIOD, 0.5, 10e-12, n, 0.2e-9, vdd)
    lines = ["Vdd vdd 0 {vdd}", f"Vreg vreg 0 {vreg:.6f}", f"Vref ref 0 pwl({ref})"]
    for s in ("k", "c"):
        lines += [f"Xrg{s} ref 0 gu{s} gl{s} vdd 0 refgate", f"Cgl{s} gl{s} 0 {{0.8f*kc}}",
                  f"Cgu{s} gu{s} 0 {{0.6f*wire_k*kc}}",
                  f"Xff{s} gu{s} 0 af{s} df{s} gi{s} vreg 0 lsff", f"Cgi{s} gi{s} 0 {{0.6f*wire_k*kc}}",
                  f"Xlr{s} gi{s} rf{s} vreg vdd 0 lvlup", f"Crf{s} rf{s} 0 {{1.6f*kc}}",
                  f"Xocr{s} gi{s} vreg ocr{s} vreg vdd 0 ocomb", f"Cocr{s} ocr{s} 0 {{0.6f*wire_k*kc}}"]
    by_net = {}
    for t, net, q in kicks:
        by_net.setdefault(net, []).append((t, q))
    for k, (net, ks) in enumerate(sorted(by_net.items())):
        lines.append(kick_source(f"Ik{k}", net, ks))
    vectors = " ".join(f"v({x})" for x in gate_nodes("k") + gate_nodes("c")) + " v(ref)"
    lines += [f".tran {step} {tstop:.5e}", ".control", "run", "set numdgt=16", f"wrdata {out} {vectors}", ".endc"]
    return "\n".join(lines)


def held_gate_body(volts, vreg, ref_volts):
    """The gate path held at one bias point of an edge: ref and every node held, one noise
    analysis whose output sums the holding sources' currents."""
    lines = ["Vdd vdd 0 {vdd}", f"Vreg vreg 0 {vreg:.6f}", f"Vref ref 0 dc {ref_volts:.6f} ac 1",
             "Xrg ref 0 g_u g_l vdd 0 refgate", "Xff g_u 0 af df gi vreg 0 lsff"]
    prev = "0"
    for k, (block, node, _) in enumerate(GATE_UP + GATE_LOW):
        net = node if node in ("g_u", "g_l", "gi") else f"{'xrg' if block == 'refgate' else 'xff'}.{node}"
        lines += [f"Vh{k} {net} 0 {volts[(block, node)]:.6f}", f"Hs{k} s{k} {prev} Vh{k} 1"]
        prev = f"s{k}"
    lines += [".options sparse", ".control", "set filetype=ascii",
              f"noise v({prev}) Vref lin 2 1e6 1e9 1", "setplot noise1", "write noise.raw", ".endc"]
    return "\n".join(lines)


def gate_device_nodes(netlist_text):
    """{device as .noise prints it: (block, node)} for the held gate deck."""
    out = {}
    _, devs = subckt(netlist_text, "refgate")
    for dev, node in node_of_devices(devs, {"y", "g_u", "rb", "z", "g_l"}, {"vdd", "vss", "ref", "frun"}).items():
        if node:
            out[f"n.xrg.{dev}"] = ("refgate", node)
    _, devs = subckt(netlist_text, "lsff")
    for dev, node in node_of_devices(devs, {"gb", "gi"}, {"vreg", "vss", "g", "d2"}).items():
        if node:
            out[f"n.xff.{dev}"] = ("lsff", node)
    return out


def gate_jitter(corner, vreg, step="1p"):
    """The gate path's white jitter (s^2) and delay-wander coefficient (s^2) on the upper
    half's restart edge (ref rise to gi) and on the lower's (ref fall to g_l, then the lower
    flip-flop's g buffer, the same cell as the upper's), from kicks and .noise at the bias
    points of each edge."""
    vdd = corner.vdd
    kicks, plan = [], []
    targets = [(tg, "rise") for tg in GATE_UP] + [(tg, "fall") for tg in GATE_LOW]
    pre = run_gate(corner, "noise_gate_pre", vreg, 1.1e-9, [], step)
    ref_r = measure.crossings(*pre["ref"], vdd / 2, "rise")[-1]
    ref_f = measure.crossings(*pre["ref"], vdd / 2, "fall")[-1]
    k_up, k_low = 0, 0
    order = GATE_UP + GATE_LOW
    for (block, node, edge), ref_edge in targets:
        lev = vdd / 2 if block == "refgate" else vreg / 2
        c = measure.crossings(*pre[gate_net(block, node, "c")], lev, edge)
        ref0 = ref_r if ref_edge == "rise" else ref_f
        delay = c[c > ref0 - 5e-12][0] - ref0
        # the kicks' charge from the node's capacitance at its own crossing in the clean run
        t_pre = ref0 + delay
        volts = {(b, n): float(np.interp(t_pre, *pre[gate_net(b, n, "c")])) for b, n, _ in order}
        caps = run_caps(corner, "noise_gate_caps", held_gate_body(volts, vreg, float(np.interp(t_pre, *pre["ref"]))))
        q = KICK_SHARE * caps[order.index((block, node, edge))] * (vdd if block == "refgate" else vreg)
        for off in EDGE_OFFSETS:
            if ref_edge == "rise":
                k_up += 1
                r = ref_r + k_up * GATE_PERIOD
            else:
                k_low += 1
                r = ref_f + k_low * GATE_PERIOD
            t = r + delay + off
            kicks.append((t, gate_net(block, node, "k"), q))
            plan.append((t, block, node, edge, ref_edge, r, q))
    tstop = max(p[0] for p in plan) + GATE_PERIOD
    data = run_gate(corner, "noise_gate", vreg, tstop, sorted(kicks), step)
    samples = {}
    for t, block, node, edge, ref_edge, r, q in plan:
        out_net, out_lev = ("gik", vreg / 2) if ref_edge == "rise" else ("glk", vdd / 2)
        ok = measure.crossings(*data[out_net], out_lev, "rise")
        oc = measure.crossings(*data[out_net[:-1] + "c"], out_lev, "rise")
        ok, oc = ok[ok > r - 5e-12], oc[oc > r - 5e-12]
        if not ok.size or not oc.size or ok[0] - r > GATE_PERIOD / 2:
            raise NoiseError(f"gate kick at {t:.4g} s: no output edge after its reference edge")
        lev = vdd / 2 if block == "refgate" else vreg / 2
        cross = measure.crossings(*data[gate_net(block, node, "c")], lev, edge)
        offset = t - cross[int(np.argmin(abs(cross - t)))]
        samples.setdefault((block, node), []).append((offset, (ok[0] - oc[0]) / q))
    dmap = gate_device_nodes(corner.netlist.read_text())
    parts = {}
    for name, group, ref_edge in (("up", GATE_UP, "rise"), ("low", GATE_LOW, "fall")):
        r = measure.crossings(*data["ref"], vdd / 2, ref_edge)[-2]
        out_net, out_lev = ("gic", vreg / 2) if ref_edge == "rise" else ("glc", vdd / 2)
        o = measure.crossings(*data[out_net], out_lev, "rise")
        tp = np.linspace(r - 15e-12, o[o > r][0] + 15e-12, N_BUF_PHASES)
        isf, white, flicker = {}, {}, {}
        for block, node, edge in group:
            lev = vdd / 2 if block == "refgate" else vreg / 2
            cross = measure.crossings(*data[gate_net(block, node, "c")], lev, edge)
            c = cross[int(np.argmin(abs(cross - r - 10e-12)))]
            o_, h = np.array(samples[(block, node)]).T
            isf[(block, node)] = window_interp(o_, h, tp - c)
            white[(block, node)], flicker[(block, node)] = np.zeros(tp.size), {}
        for k, t in enumerate(tp):
            volts = {(b, n): float(np.interp(t, *data[gate_net(b, n, "c")])) for b, n, _ in GATE_UP + GATE_LOW}
            raw, _ = run_noise_deck(corner, "noise_gate_held", held_gate_body(volts, vreg, float(np.interp(t, *data["ref"]))))
            for dev, (w, a) in device_noise(raw, 1e9, 1e6).items():
                node = dmap.get(dev)
                if node in isf:
                    white[node][k] += w
                    flicker[node].setdefault(dev, np.zeros(tp.size))[k] += a
        parts[name] = edge_jitter(isf, white, flicker, tp[1] - tp[0])
        parts[name + "_lsff"] = edge_jitter({n: v for n, v in isf.items() if n[0] == "lsff"},
                                            white, flicker, tp[1] - tp[0]) if name == "up" else (0.0, 0.0)
    # the lower half's flip-flop buffers its g as the upper one does
    up, low, ff = parts["up"], parts["low"], parts["up_lsff"]
    return up, (low[0] + ff[0], low[1] + ff[1])


def run_gate(corner, name, vreg, tstop, kicks, step):
    deck = simrun.write_deck(corner, name, gate_body(vreg, corner.vdd, tstop, kicks, f"{name}.txt", step))
    simrun.run(deck, outputs=[f"{name}.txt"])
    return measure.read_wrdata(corner.dir / f"{name}.txt", gate_nodes("k") + gate_nodes("c") + ["ref"])


def cp_bias_body(vdd, vout, vmid, ib):
    """The pump at the lock point: both currents in the dump branch (its servo sets ng as
    between pulses), then up alone into out held at vout (the pump's current)."""
    return f"""Vdd vdd 0 {{vdd}}
Vup up 0 0
Vupb upb 0 {vdd:.4f}
Vdn dn 0 0
Vdnb dnb 0 {vdd:.4f}
Ven en 0 {{vdd}}
Vpre preset 0 0
Vvp vp 0 {vmid:.6f}
Vh out 0 {vout:.6f}
Xcp up dn upb dnb en preset vp ib out vdd 0 cp
Iib ib 0 {ib:.6e}
.control
op
print v(xcp.ng)
alter vup dc = {vdd:.4f}
alter vupb dc = 0
op
print i(vh)
.endc"""


def cp_body(vdd, vout, vmid, vng, ib, gain=False):
    """The pump with up and dn both on, as for the pfd's reset width at lock, out held at the
    lock point and ng held where the servo left it between pulses (its 1 pF holds it through
    a pulse): the noise of the output current, or (gain) the output current's response to its
    bias current at CP_GAIN_FREQS, as gain0.. (A/A)."""
    if gain:
        lines = [f"ac lin {len(CP_GAIN_FREQS)} {CP_GAIN_FREQS[0]:g} {CP_GAIN_FREQS[-1]:g}"]
        lines += [f"let gain{k} = mag(i(vh))[{k}]\nprint gain{k}" for k in range(len(CP_GAIN_FREQS))]
        control, ib_line = "\n".join(lines), f"Iib ib 0 dc {ib:.6e} ac 1"
    else:
        control = "set filetype=ascii\nnoise v(s) Vh lin 2 1e6 1e9 1\nsetplot noise1\nwrite noise.raw"
        ib_line = f"Iib ib 0 {ib:.6e}"
    return f"""Vdd vdd 0 {{vdd}}
Vup up 0 {vdd:.4f}
Vupb upb 0 0
Vdn dn 0 {vdd:.4f}
Vdnb dnb 0 0
Ven en 0 {{vdd}}
Vpre preset 0 0
Vvp vp 0 {vmid:.6f}
Vh out 0 dc {vout:.6f} ac {0 if gain else 1}
Vng xcp.ng 0 {vng:.6f}
Hs s 0 Vh 1
Xcp up dn upb dnb en preset vp ib out vdd 0 cp
{ib_line}
.options sparse
.control
{control}
.endc"""


def scref_body(vdd, state, analysis):
    """The pumps' current reference at its settled state with its switches still (ref low),
    x held at its mean (the switched capacitor's node, ac 1 V: the input) and mb at its mean,
    each output on a pump's bias diode: one noise analysis of the current into mb (the servo's
    noise referred to x) or of the upper output's current (the output stage's own noise)."""
    out = {"servo": "s1", "output": "s2"}[analysis]
    return f"""Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vref ref 0 0
Xsc ref en ibu ibl vdd 0 scref
Vmu ibu du 0
{freerun.bias_diode("Nu", "du")}
{freerun.bias_diode("Nl", "ibl")}
Vx xsc.x 0 dc {state["xsc.x"]:.6f} ac 1
Vmb xsc.mb 0 dc {state["xsc.mb"]:.6f}
Hs1 s1 0 Vmb 1
Hs2 s2 0 Vmu 1
.options sparse
.control
set filetype=ascii
noise v({out}) Vx dec 10 {F_SCREF[0]:g} {F_SCREF[1]:g}
setplot noise1
write noise.raw
.endc"""


def scref_cap(netlist_text, corner):
    """The reference's switched capacitor (F): the capacitor on its node ct, at the corner's kc."""
    found = re.findall(r"(?im)^\s*c\w*\s+ct\s+vss\s+\{\s*([\d.]+)f\s*\*\s*kc\s*\}", netlist_text)
    if len(found) != 1:
        raise NoiseError(f"scref: {len(found)} capacitors found on ct, expected one")
    return float(found[0]) * 1e-15 * corner.kc


def ldo_body(load):
    """The regulator with its line's load (a noiseless dc current): noise of vreg."""
    return f"""Vdd vdd 0 dc {{vdd}} ac 1
Ven en 0 {{vdd}}
Xldo en vreg vmid vlo vhi vdd 0 ldo
Iload vreg 0 {load:.6e}
.options sparse
.control
set filetype=ascii
noise v(vreg) Vdd dec 10 1e3 1e11
setplot noise1
write noise.raw
.endc"""


# ---- the kick plan -------------------------------------------------------------------------
G_GUESS = 2.0                    # |d ln T/d vctrl| (1/V) to aim the first sensitivity run
FLIP_OFFSETS = (-24e-12, -16e-12, -10e-12, -5e-12, -1e-12, 3e-12, 7e-12, 12e-12)
LINE_TARGETS = (
    # one ISF shape pooled over the dstage outputs, 32 phases of its own falling edge
    [(STAGES[j % len(STAGES)], "fall", (j + 0.5) / 32, "phase", 1.0) for j in range(32)]
    # the flip-flop's nodes, each its own: a coarse scan of the period (d's plateau while high)
    # and the peak about each edge, which spans -25 to +12 ps of a's edges at tt
    + [(n, "fall", (j + 0.5) / 6, "phase", 1.0) for n in FLIP for j in range(6)]
    + [(n, edge, off, "s", 1.0) for n in FLIP for edge in ("fall", "rise") for off in FLIP_OFFSETS]
    # the linearity check: half kicks late in the cycle, where the shifts are largest, each
    # planned next to a full kick at its own node and phase
    + [(n, "fall", ph, "phase", f) for n, ph in zip(STAGES + STAGES, (0.85, 0.88, 0.91, 0.94))
       for f in (0.5, 1.0)])
# each half kick's full partner: the next target (the same node, edge and phase)
PAIRS = {i: i + 1 for i, tg in enumerate(LINE_TARGETS) if tg[4] == 0.5}
EDGE_OFFSETS = (-12e-12, -6e-12, 0.0, 6e-12, 12e-12)   # kicks about a buffer node's own edge
BUFFER_TARGETS = ([("ocomb", n, off) for n in OCOMB[:-1] for off in EDGE_OFFSETS]
                  + [("ocomb", "ckout", off) for off in (-4e-12, 0.0)]
                  + [("lvlup", n, off) for n in LVLUP for off in EDGE_OFFSETS])
# the edge of each buffer node that leads to the edge that matters (ckout's rise, fb's rise)
BUFFER_EDGE = {("ocomb", "nd"): "rise", ("ocomb", "nh"): "fall", ("ocomb", "ny"): "rise",
               ("ocomb", "nz"): "fall", ("ocomb", "ckout"): "rise",
               ("lvlup", "inb"): "fall", ("lvlup", "out"): "rise"}
# the gate path: reference gate and the flip-flop's g buffer, on each reference edge
GATE_UP = (("refgate", "y", "fall"), ("refgate", "g_u", "rise"), ("lsff", "gb", "fall"), ("lsff", "gi", "rise"))
GATE_LOW = (("refgate", "rb", "rise"), ("refgate", "z", "fall"), ("refgate", "g_l", "rise"))
GATE_PERIOD = 500e-12            # the gate deck's reference: the path settles well within it
VDD_DOMAIN = {("ocomb", "nh"), ("ocomb", "ny"), ("ocomb", "nz"), ("ocomb", "ckout"),
              ("lvlup", "inb"), ("lvlup", "out")}


def last_crossings(data, nets, level, t_max=np.inf):
    """{(net, edge): the last crossing before t_max} of each net."""
    out = {}
    for net, lev in nets:
        for edge in ("rise", "fall"):
            c = measure.crossings(*data[net], level if lev is None else lev, edge)
            c = c[c < t_max]
            if c.size == 0:
                raise NoiseError(f"{net} has no {edge} edge: the half does not run")
            out[(net, edge)] = float(c[-1])
    return out


def expected_isf(phase, rise, flip):
    """A rough ISF (s/C) by phase from a node's falling edge, for planning alone: the dstage
    outputs' plateau over their starved fall and dip at each rise, the flip-flop's peaks at
    both (as the kicks read at tt and ff)."""
    near = lambda p, c, w: abs((p - c + 0.5) % 1.0 - 0.5) < w
    if flip:
        return 1.5e4 if near(phase, 0.0, 0.06) else (-1e4 if near(phase, rise, 0.06) else 0.0)
    if phase > 0.65 or phase < 0.06:
        return 1.2e4
    return -0.8e4 if near(phase, rise, 0.1) else 0.0


def plan_line_kicks(last, period, t_start, charge=None, inst="xhk", a_net="ak"):
    """Kick times, nets and charges for LINE_TARGETS from the last edges of a clean run: each
    target at its phase in the earliest period that keeps GAP_T periods from the kick before
    (greedy, the soonest target first; the flip-flop's nodes before the stages', while the
    drift is small, since their ISF is read from two kicks an edge; a half kick's full partner
    next after it). charge(net,
    t) is the full kick's charge at that node and time (KICK_SHARE of its C*V there). The
    kicked copy drifts by each kick's shift: a rough ISF predicts the drift, each kick's sign
    is chosen to pull it back toward zero, and each kick's time follows the drift, so the
    kicks land near their phases. Returns [(time, net, charge, target index)]."""
    remaining = list(range(len(LINE_TARGETS)))
    gap = GAP_T * period
    t_prev, plan, drift, forced = t_start - gap, [], 0.0, None
    while remaining:
        best = None
        flips = [i for i in remaining if LINE_TARGETS[i][0] in FLIP]
        for i in ([forced] if forced is not None else flips or remaining):
            node, edge, off, unit, _ = LINE_TARGETS[i]
            base = last[(ring_net(node, inst, a_net), edge)] + drift + (off * period if unit == "phase" else off)
            t = base + math.ceil((t_prev + gap - base) / period) * period
            if best is None or t < best[0]:
                best = (t, i)
        t, i = best
        remaining.remove(i)
        forced = PAIRS.get(i) if PAIRS.get(i) in remaining else None
        node, edge, off, unit, factor = LINE_TARGETS[i]
        net = ring_net(node, inst, a_net)
        fall = last[(net, "fall")] + drift
        rise = ((last[(net, "rise")] - last[(net, "fall")]) / period) % 1.0
        h = expected_isf(((t - fall) / period) % 1.0, rise, node in FLIP)
        sign = -1.0 if (drift * h > 0 or (h == 0 and len(plan) % 2)) else 1.0
        full = charge(net, t) if charge is not None else 0.1e-15
        if not full > 0:
            raise NoiseError(f"kick on {net} at {t:.4g} s: charge {full:g} C is not positive")
        q = sign * factor * full
        plan.append((t, net, q, i))
        drift += h * q
        t_prev = t
    return plan


def plan_buffer_kicks(last, period, t_start, charge=None):
    """Buffer kicks after the line's: one combiner kick on a's fall and one level-up kick on
    a's rise in each period, each at its offset from its node's own edge; charge(block, node,
    t) is the kick's charge there (KICK_SHARE of its C*V). Returns [(time, net, charge, target
    index, time of the driving edge of a)]."""
    oc = [i for i, tg in enumerate(BUFFER_TARGETS) if tg[0] == "ocomb"]
    lv = [i for i, tg in enumerate(BUFFER_TARGETS) if tg[0] == "lvlup"]
    plan = []
    a_fall, a_rise = last[("ak", "fall")], last[("ak", "rise")]
    k0 = math.ceil((t_start - a_fall) / period) + 1
    for j in range(max(len(oc), len(lv))):
        for group, a_last in ((oc, a_fall), (lv, a_rise)):
            if j >= len(group):
                continue
            i = group[j]
            block, node, off = BUFFER_TARGETS[i]
            net = buffer_net(block, node, "k")
            delay = (last[(net, BUFFER_EDGE[(block, node)])] - a_last) % period
            a_edge = a_last + (k0 + j) * period
            t = a_edge + delay + off
            q = charge(block, node, t) if charge is not None else 0.1e-15
            if not q > 0:
                raise NoiseError(f"kick on {net} at {t:.4g} s: charge {q:g} C is not positive")
            plan.append((t, net, q, i, a_edge))
    return sorted(plan)


# ---- the budget from the measured quantities ------------------------------------------------

def budget(m, edges=None):
    """Jitter by source (s^2 in the band) and the output spectrum of each (s^2 in each bin),
    from the measured quantities m:
      k                loop gain a reference cycle
      osc_white, osc_flicker   the line's dx/dt spectrum S = osc_white + osc_flicker/f
      s_reg, f_vreg, s_vreg    |d ln T/d vreg| (1/V) and vreg's noise spectrum (V^2/Hz at Hz)
      g, c_loop, cp_white, cp_flicker   |d ln T/d vctrl| (1/V), the loop capacitor (F), and the
                       pump's output noise with up and dn on, S = cp_white + cp_flicker/f (A^2/Hz)
      t_on             the pump's on-time a cycle at lock (s)
      f_scref, s_scref the pumps' reference's noise as the pump's output sees it with up and
                       dn on (A^2/Hz at Hz; slow: it acts as a charge t_on x its current)
      comb_var, comb_flicker   the combiner's white jitter an edge (s^2) and its delay wander
                       coefficient (s^2; S = comb_flicker/f)
      lvl_var, lvl_flicker     the same for one level-up (the pfd has two a half)
      gate_up, gate_low        (white s^2, delay wander s^2) of the gate path to each half's
                       restart: the reference gate and the flip-flop's g buffer
      ref_rms          the reference's jitter a reference edge (s rms)
    Returns ({source: variance in F_LO..F_HI}, {source: power per bin}, bin edges)."""
    loop = Loop(m["k"])
    edges = bin_edges() if edges is None else edges
    fout, fref = 1 / loop.t_out, 1 / loop.t_ref
    hist, var = {}, {}

    f, df = grid_y()
    by = response_y(loop, f)
    s_osc = m["osc_white"] + m["osc_flicker"] / f
    h_osc, _ = spread(loop, f, df, s_osc, by, None, edges)
    # white dx/dt above the grid: each edge's share S/(2 pi^2 f_max), spread evenly over 0..fout/2
    tail = m["osc_white"] / (2 * np.pi ** 2 * (f[-1] + df[-1] / 2))
    h_osc += tail * np.diff(edges) / (fout / 2)
    hist["osc"] = h_osc

    f_v, s_v = np.asarray(m["f_vreg"], float), np.asarray(m["s_vreg"], float)
    if f_v.size < 2 or np.any(np.diff(f_v) <= 0) or np.any(s_v <= 0):
        raise NoiseError("vreg noise spectrum missing or garbled")
    slope = np.log(s_v[-1] / s_v[-2]) / np.log(f_v[-1] / f_v[-2])
    log_s = np.interp(np.log(f), np.log(f_v), np.log(s_v))
    log_s = np.where(f > f_v[-1], np.log(s_v[-1]) + slope * np.log(f / f_v[-1]), log_s)
    s_ldo = m["s_reg"] ** 2 * np.exp(log_s)
    hist["ldo"], _ = spread(loop, f, df, s_ldo, by, by * np.exp(1j * np.pi * f * loop.t_ref)[:, None], edges)

    fc, dfc = grid(fref / 2, 0.25e6)
    gain = m["g"] / m["c_loop"]
    s_cp = gain ** 2 * (m["cp_white"] * m["t_on"] / fref + m["t_on"] ** 2 * m["cp_flicker"] / fc)
    hist["cp"], _ = spread(loop, fc, dfc, s_cp, response_c(loop, fc), None, edges)
    f_r, s_r = np.asarray(m["f_scref"], float), np.asarray(m["s_scref"], float)
    if f_r.size < 2 or np.any(np.diff(f_r) <= 0) or np.any(s_r <= 0) or f_r[0] > fc[0] or f_r[-1] < fc[-1]:
        raise NoiseError("the pumps' reference's noise spectrum missing, garbled or short of the band")
    s_sc = gain ** 2 * m["t_on"] ** 2 * np.exp(np.interp(np.log(fc), np.log(f_r), np.log(s_r)))
    hist["scref"], _ = spread(loop, fc, dfc, s_sc, response_c(loop, fc), None, edges)

    s_lvl = 2 * (2 * m["lvl_var"] / fref + m["lvl_flicker"] / fc)
    h_lvl, _ = spread(loop, fc, dfc, s_lvl, response_e(loop, fc), None, edges)
    h_comb = m["comb_var"] * 2 / fout * np.diff(edges) + m["comb_flicker"] * np.log(edges[1:] / edges[:-1])
    hist["buf"] = h_lvl + h_comb
    hist["lvlup"], hist["comb"] = h_lvl, h_comb

    def restarts(s_up, s_low):
        """Both halves' restart edges jittered: each half's own edges move with its restart,
        and the other half's compared error moves the other way (its reference edge)."""
        up, low = response_restart(loop, fc)
        h_u, _ = spread(loop, fc, dfc, s_up, up, low, edges)
        c = loop.c_per_e(fc)[:, None]
        h_l, _ = spread(loop, fc, dfc, s_low, -loop.tau * c, 1 + loop.tau * c, edges)
        return h_u + h_l

    hist["gate"] = restarts(2 * m["gate_up"][0] / fref + m["gate_up"][1] / fc,
                            2 * m["gate_low"][0] / fref + m["gate_low"][1] / fc)
    hist["buf"] = hist["buf"] + hist["gate"]
    s_ref = 2 * m["ref_rms"] ** 2 / fref * np.ones_like(fc)
    hist["ref"] = restarts(s_ref, s_ref)

    for name, h in hist.items():
        var[name] = float(h.sum())
    return var, hist, edges


def figures(var):
    """The printed figures (ps rms) from the variances by source."""
    own = var["osc"] + var["ldo"] + var["cp"] + var["scref"] + var["buf"]
    return {"rj_ps": math.sqrt(own) * 1e12,
            "rj_osc_ps": math.sqrt(var["osc"]) * 1e12,
            "rj_ldo_ps": math.sqrt(var["ldo"]) * 1e12,
            "rj_cp_ps": math.sqrt(var["cp"] + var["scref"]) * 1e12,
            "rj_cp_pump_ps": math.sqrt(var["cp"]) * 1e12,
            "rj_scref_ps": math.sqrt(var["scref"]) * 1e12,
            "rj_buf_ps": math.sqrt(var["buf"]) * 1e12,
            "rj_comb_ps": math.sqrt(var["comb"]) * 1e12,
            "rj_lvlup_ps": math.sqrt(var["lvlup"]) * 1e12,
            "rj_gate_ps": math.sqrt(var["gate"]) * 1e12,
            "rj_ref_ps": math.sqrt(var["ref"]) * 1e12,
            "rj_with_ref_ps": math.sqrt(own + var["ref"]) * 1e12}


# ---- the runs -----------------------------------------------------------------------------

def run_noise_deck(corner, name, body):
    """Run a .noise deck (one analysis writing noise.raw) and read its spectra back."""
    deck = simrun.write_deck(corner, name, body)
    text, _ = simrun.run(deck, outputs=["noise.raw"])
    return read_raw_ascii(corner.dir / "noise.raw"), text


def regulator_levels(corner, load):
    body = f"Vdd vdd 0 {{vdd}}\nVen en 0 {{vdd}}\nXldo en vreg vmid vlo vhi vdd 0 ldo\nIload vreg 0 {load:.6e}"
    values = simrun.operating_point(corner, "noise_levels", body)
    try:
        return {k: values[k] for k in ("vreg", "vmid", "vlo", "vhi")}
    except KeyError as err:
        raise NoiseError(f"the regulator's operating point lacks {err}") from None


def operating_point(corner, band, vctrl, lv):
    """Band, lock vctrl, the line's sensitivities and its current, from free-running halves on
    ideal vreg (the regulator's level): the band nearest Tref/16 at vmid unless given, then
    +-DV_CTRL and +-DV_REG about the lock point."""
    out, given = {}, vctrl is not None
    if band is None:
        per, _ = free_periods(corner, "noise_bands", [(b, lv["vmid"], lv["vreg"]) for b in range(8)],
                              tstop=2.0e-9, skip=0.2e-9)
        band = freerun.nearest_band(per, T_OUT)
        out["bands_ps"] = [t * 1e12 for t in per]
        vctrl = lv["vmid"] + math.log(per[band] / T_OUT) / G_GUESS if vctrl is None else vctrl
    vctrl = lv["vmid"] if vctrl is None else vctrl
    vctrl = min(max(vctrl, lv["vlo"]), lv["vhi"])
    pts = [(band, vctrl - DV_CTRL, lv["vreg"]), (band, vctrl + DV_CTRL, lv["vreg"]),
           (band, vctrl, lv["vreg"] - DV_REG), (band, vctrl, lv["vreg"] + DV_REG), (band, vctrl, lv["vreg"])]
    per, cur = free_periods(corner, "noise_sens", pts)
    g = -(math.log(per[1]) - math.log(per[0])) / (2 * DV_CTRL)
    s_reg = -(math.log(per[3]) - math.log(per[2])) / (2 * DV_REG)
    if g <= 0 or s_reg <= 0:
        raise NoiseError(f"the line's period does not fall with vctrl or vreg (g {g:.3g}, s_reg {s_reg:.3g} 1/V)")
    v_lock = vctrl if given else min(max(vctrl + math.log(per[4] / T_OUT) / g, lv["vlo"]), lv["vhi"])
    if not given:
        # one more step from the first estimate: the line's law is not straight over 0.1 V
        (t_lock,), _ = free_periods(corner, "noise_lock", [(band, v_lock, lv["vreg"])])
        v_lock = min(max(v_lock + math.log(t_lock / T_OUT) / g, lv["vlo"]), lv["vhi"])
    out.update(band=band, vctrl=vctrl, v_lock=v_lock, g=g, s_reg=s_reg, t_free=per[4], i_half=cur[4])
    return out


def pump(corner, v_lock, vmid):
    """The pump's output noise with up and dn on (white A^2/Hz, flicker A^2), its current, and
    the largest response of its output current to its bias current over CP_GAIN_FREQS (A/A;
    up and dn follow ib alike, so this is their difference). Its bias is the reference's
    settled current at 250 MHz as a noiseless source here; scref_noise adds the reference's."""
    ib = freerun.scref_state(corner)["ib"]
    deck = simrun.write_deck(corner, "noise_cp_bias", cp_bias_body(corner.vdd, v_lock, vmid, ib))
    text, _ = simrun.run(deck)
    ng = re.findall(r"(?im)^\s*v\(xcp\.ng\)\s*=\s*(\S+)", text)
    icp = re.findall(r"(?im)^\s*i\(vh\)\s*=\s*(\S+)", text)
    if len(ng) != 1 or len(icp) != 1:
        raise NoiseError("the pump's bias run printed no ng or no up current")
    raw, _ = run_noise_deck(corner, "noise_cp", cp_body(corner.vdd, v_lock, vmid, float(ng[0]), ib))
    parts = device_noise(raw, 1e9, 1e6).values()
    deck = simrun.write_deck(corner, "noise_cp_gain", cp_body(corner.vdd, v_lock, vmid, float(ng[0]), ib, gain=True))
    text, _ = simrun.run(deck)
    gains = []
    for k in range(len(CP_GAIN_FREQS)):
        found = re.findall(rf"(?im)^\s*gain{k}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise NoiseError(f"the pump's gain run printed gain{k} {len(found)} times")
        gains.append(float(found[0]))
    return sum(w for w, _ in parts), sum(a for _, a in parts), abs(float(icp[0])), max(gains)


def scref_noise(corner, gain):
    """The pumps' reference's current noise as the pump's output sees it while up and dn are
    on (A^2/Hz at F grid): gain^2 (S_out + (ib/(vdd - vx))^2 (S_x + 4 k T / (C_ref fref))), with
    S_out the output stage's own noise (mb held), S_x the servo's noise referred to x (the
    divider, the amplifier, the compensation), and 4 k T / (C_ref fref) the switched
    capacitor's own (its equivalent resistor's), through the loop that sets ib = ratio C_ref
    (vdd - vx) fref. The loop's part is taken at every frequency up to fref/2: an upper bound
    above the reference's own loop bandwidth."""
    state = freerun.scref_state(corner)
    raw_s, _ = run_noise_deck(corner, "noise_scref_servo", scref_body(corner.vdd, state, "servo"))
    raw_o, _ = run_noise_deck(corner, "noise_scref_out", scref_body(corner.vdd, state, "output"))
    for raw, key in ((raw_s, "inoise_spectrum"), (raw_o, "onoise_spectrum")):
        if key not in raw or "frequency" not in raw:
            raise NoiseError(f"the reference's noise run wrote no {key}")
    f = raw_o["frequency"]
    if f.size != raw_s["frequency"].size or np.any(abs(raw_s["frequency"] / f - 1) > 1e-9):
        raise NoiseError("the reference's two noise runs differ in frequency")
    c_ref = scref_cap(corner.netlist.read_text(), corner)
    transfer = state["ib"] / (corner.vdd - state["xsc.x"])
    kt = 1.380649e-23 * (corner.temp + 273.15)
    s_x = raw_s["inoise_spectrum"] ** 2 + 4 * kt / (c_ref * FREF)
    s_ib = raw_o["onoise_spectrum"] ** 2 + transfer ** 2 * s_x
    return f, gain ** 2 * s_ib, {"scref_ib_ua": state["ib"] * 1e6, "scref_transfer_us": transfer * 1e6,
                                 "scref_cref_ff": c_ref * 1e15, "cp_ib_gain": gain,
                                 "scref_ib_1mhz_pa": math.sqrt(float(np.interp(1e6, f, s_ib))) * 1e12}


def regulator_noise(corner, load):
    raw, _ = run_noise_deck(corner, "noise_ldo", ldo_body(load))
    if "onoise_spectrum" not in raw or "frequency" not in raw:
        raise NoiseError("the regulator's noise run wrote no output spectrum")
    return raw["frequency"], raw["onoise_spectrum"] ** 2


def line_isf(data, plan, start, stop, period, level):
    """ISF samples of the line's nodes from the twin run, its kicks between start and stop:
    {node: (phases of its own falling edge, h s/C)} for full kicks, the half kicks as (node,
    phase, h), and a record of every kick (time, node, phase, factor, charge, shift, the
    kicked copy's lag before it)."""
    kicked = [data[ring_net(n, "xhk", "ak")] for n in RING]
    clean = [data[ring_net(n, "xhc", "ac")] for n in RING]
    times, shifts = twin_shift(kicked, clean, level)
    kick_t = [start] + [k[0] for k in plan] + [stop]
    steps, lag = kick_shifts(times, shifts, kick_t, settle=SETTLE_T * period, before=True)
    samples, halves, records = {}, [], []
    for (t, net, q, i), step, d in zip(plan, steps[1:-1], lag[1:-1]):
        node, _, _, _, factor = LINE_TARGETS[i]
        # the phase from the clean copy's edges, moved by the kicked copy's lag: a kick at an
        # edge can make the kicked node cross again
        clean_net = ring_net(node, "xhc", "ac")
        phase = float(phase_of(t - d, measure.crossings(*data[clean_net], level, "fall"), period)[0])
        if factor == 1.0:
            samples.setdefault(node, []).append((phase, step / q))
        else:
            halves.append((node, phase, step / q))
        records.append((t, node, phase, factor, q, step, d))
    return samples, halves, records


def buffer_isf(data, plan, level, vdd):
    """ISF samples of the buffers' nodes: {(block, node): [(offset from its own edge s, h)]},
    each kick's shift being the change of the buffer's delay from a's edge to its output's
    edge in the kicked copy against the clean one."""
    out = {}
    for t, net, q, i, a_plan in plan:
        block, node, _ = BUFFER_TARGETS[i]
        a_edge = "fall" if block == "ocomb" else "rise"
        out_net = "ck" if block == "ocomb" else "fb"
        delays, a_edges = [], []
        for s in ("k", "c"):
            a = measure.crossings(*data["a" + s], level, a_edge)
            a = a[int(np.argmin(abs(a - a_plan)))]
            o = measure.crossings(*data[out_net + s], vdd / 2, "rise")
            o = o[o > a]
            if abs(a - a_plan) > 50e-12 or not o.size:
                raise NoiseError(f"buffer kick at {t:.4g} s: no edge of a near its plan, or no output edge after it")
            delays.append(o[0] - a)
            a_edges.append(a)
        lev = vdd / 2 if (block, node) in VDD_DOMAIN else level
        clean_net = buffer_net(block, node, "c")
        cross = measure.crossings(*data[clean_net], lev, BUFFER_EDGE[(block, node)]) + a_edges[0] - a_edges[1]
        offset = t - cross[int(np.argmin(abs(cross - t)))]
        out.setdefault((block, node), []).append((offset, (delays[0] - delays[1]) / q))
    return out


def nonlinearity(halves, samples, near=0.01):
    """The worst departure (a share) of a half kick's ISF from that of the full kick at its
    own node nearest its phase: halves [(node, phase, h)], samples {node: [(phase, h)]} of the
    full kicks. A half kick with no full kick within `near` of a period fails."""
    if not halves:
        raise NoiseError("no half kicks: linearity not checked")
    worst = 0.0
    for n, ph, hh in halves:
        full = [(abs((p - ph + 0.5) % 1.0 - 0.5), h) for p, h in samples.get(n, [])]
        if not full or min(full)[0] > near:
            raise NoiseError(f"half kick on {n} at phase {ph:.3f}: no full kick beside it")
        worst = max(worst, abs(hh / min(full)[1] - 1))
    return worst


def line_charges(corner, pre, band, vctrl, period, level):
    """charge(net, t) for plan_line_kicks: KICK_SHARE of C*vreg at the kicked node, C its
    capacitance at that point of the period (N_CAP held bias points of the clean copy in the
    run `pre`, interpolated), and the table {node: C at each point} with the points' phases."""
    vreg = 2 * level
    t0 = measure.crossings(*pre["ac"], level, "fall")[-2]
    tp = t0 + np.arange(N_CAP) * period / N_CAP
    if tp[-1] > pre["ac"][0][-1]:
        raise NoiseError("the clean run ends before one period after its last fall but one")
    table = {n: np.zeros(N_CAP) for n in RING}
    for k, t in enumerate(tp):
        volts = {n: float(np.interp(t, *pre[ring_net(n, "xhc", "ac")])) for n in RING}
        for n, c in zip(RING, run_caps(corner, "noise_line_caps", held_line_body(volts, vreg, vctrl, band))):
            table[n][k] = c
    node_of = {ring_net(n, "xhk", "ak"): n for n in RING}
    phases = np.arange(N_CAP) / N_CAP

    def charge(net, t):
        return KICK_SHARE * vreg * float(periodic_interp(phases, table[node_of[net]], [(t - t0) / period])[0])
    return charge, table


def buffer_charges(corner, pre, period, level, vdd):
    """charge(block, node, t) for plan_buffer_kicks: KICK_SHARE of C*V at the kicked node, V
    its own swing (vdd or vreg), C its capacitance at the same point of a period of the clean
    copy in the run `pre` (the buffer held there, a held deck a kick)."""
    vreg = 2 * level
    t_end = pre["ac"][0][-1]

    def charge(block, node, t):
        t_pre = t - math.ceil((t - t_end) / period) * period
        nodes = OCOMB if block == "ocomb" else LVLUP
        volts = {n: float(np.interp(t_pre, *pre[buffer_net(block, n, "c")])) for n in nodes}
        a_v = float(np.interp(t_pre, *pre["ac" if block == "ocomb" else "mfc"]))
        caps = run_caps(corner, f"noise_{block}_caps", held_buffer_body(block, volts, vreg, a_v))
        return KICK_SHARE * caps[nodes.index(node)] * (vdd if (block, node) in VDD_DOMAIN else vreg)
    return charge


def line_isf_grid(samples, falls, rises, tp, period):
    """The ISF (s/C) of each ring node at the times tp, from its kicks: samples {node: [(phase
    of its own fall, h)]}, the clean copy's falls and rises {node: times}. The dstage outputs
    share one shape pooled on the warped scale; each flip-flop node has its own. Returns (isf,
    pool, duty)."""
    duty = {n: ((rises[n][rises[n] > falls[n][-3]][0] - falls[n][-3]) / period) % 1.0 for n in RING}
    pool = [(float(warp(p, duty[n])), h) for n in STAGES for p, h in samples.get(n, [])]
    if len(pool) < 8:
        raise NoiseError(f"{len(pool)} kicks on the dstage nodes: too few for their ISF")
    isf = {}
    for n in RING:
        phase = phase_of(tp, falls[n], period)
        if n in STAGES:
            p, h = np.array(pool).T
            phase = warp(phase, duty[n])
        else:
            if len(samples.get(n, [])) < 8:
                raise NoiseError(f"node {n}: {len(samples.get(n, []))} kicks, too few for its ISF")
            p, h = np.array(samples[n]).T
        isf[n] = periodic_interp(p, h, phase)
    return isf, pool, duty


def line_noise(corner, data, band, vctrl, period, level, samples):
    """ISF and device noise of the line's nodes over one period of the clean copy, at
    N_PHASES bias points: (isf, white, flicker) as line_rates takes them."""
    falls = {n: measure.crossings(*data[ring_net(n, "xhc", "ac")], level, "fall") for n in RING}
    rises = {n: measure.crossings(*data[ring_net(n, "xhc", "ac")], level, "rise") for n in RING}
    t0 = falls["a"][-2]
    tp = t0 + np.arange(N_PHASES) * period / N_PHASES
    vreg = float(np.mean(data["vreg"][1]))
    isf, pool, duty = line_isf_grid(samples, falls, rises, tp, period)
    dmap = line_device_nodes(corner.netlist.read_text())
    white = {n: np.zeros(N_PHASES) for n in RING}
    flicker = {n: {} for n in RING}
    for k, t in enumerate(tp):
        volts = {n: float(np.interp(t, *data[ring_net(n, "xhc", "ac")])) for n in RING}
        raw, _ = run_noise_deck(corner, "noise_line", held_line_body(volts, vreg, vctrl, band))
        for dev, (w, a) in device_noise(raw, 1e9, 1e6).items():
            node = dmap.get(dev)
            if node is not None:
                white[node][k] += w
                flicker[node].setdefault(dev, np.zeros(N_PHASES))[k] += a
    return isf, white, flicker, pool, duty


def buffer_noise(corner, data, block, samples, level, vdd):
    """White variance (s^2) and delay-wander coefficient (s^2) of one buffer's edge."""
    nodes = OCOMB if block == "ocomb" else LVLUP
    a_edge = "fall" if block == "ocomb" else "rise"
    out_net = "ckc" if block == "ocomb" else "fbc"
    a_t = measure.crossings(*data["ac"], level, a_edge)[-2]
    o_t = measure.crossings(*data[out_net], vdd / 2, "rise")
    o_t = o_t[o_t > a_t][0]
    tp = np.linspace(a_t - 15e-12, o_t + 15e-12, N_BUF_PHASES)
    dt = tp[1] - tp[0]
    vreg = float(np.mean(data["vreg"][1]))
    dmap = buffer_device_nodes(corner.netlist.read_text(), block)
    isf, white, flicker = {}, {}, {}
    for n in nodes:
        net = buffer_net(block, n, "c")
        lev = vdd / 2 if (block, n) in VDD_DOMAIN else level
        cross = measure.crossings(*data[net], lev, BUFFER_EDGE[(block, n)])
        c = cross[int(np.argmin(abs(cross - a_t - 15e-12)))]
        if len(samples.get((block, n), [])) < 2:
            raise NoiseError(f"{block} node {n}: too few kicks for its ISF")
        o, h = np.array(samples[(block, n)]).T
        isf[n] = window_interp(o, h, tp - c)
        white[n], flicker[n] = np.zeros(N_BUF_PHASES), {}
    for k, t in enumerate(tp):
        volts = {n: float(np.interp(t, *data[buffer_net(block, n, "c")])) for n in nodes}
        a_v = float(np.interp(t, *data["ac" if block == "ocomb" else "mfc"]))
        raw, _ = run_noise_deck(corner, f"noise_{block}", held_buffer_body(block, volts, vreg, a_v))
        for dev, (w, a) in device_noise(raw, 1e9, 1e6).items():
            node = dmap.get(dev)
            if node is not None:
                white[node][k] += w
                flicker[node].setdefault(dev, np.zeros(N_BUF_PHASES))[k] += a
    return edge_jitter(isf, white, flicker, dt)


T_PRE = 1.2e-9                   # clean start of the twin deck
TWIN_STEP = "0.9p"               # 1 ps stopped at tt (band 3, 13.7 ns in) on a time step too small
T_SETTLE = 0.35e-9               # a's first fall is its release at t = 0: periods counted after it


def settled_period(falls, t_settle=T_SETTLE, spread=0.01):
    """The period (s) from the falls after t_settle; at least three, their periods within
    `spread` of their mean, else NoiseError (the release's slow first period taken in)."""
    falls = np.asarray(falls, float)
    falls = falls[falls > t_settle]
    if falls.size < 3:
        raise NoiseError(f"{falls.size} settled falls of a in the clean run: too few for its period")
    periods = np.diff(falls)
    mean = float(np.mean(periods))
    if np.max(abs(periods / mean - 1)) > spread:
        raise NoiseError(f"the clean run's periods spread {100 * np.max(abs(periods / mean - 1)):.2f} %: not settled")
    return mean


def rj_budget(corner, band=None, vctrl=None, step=TWIN_STEP, spectrum="noise_spectrum.txt"):
    """Random jitter of the IP by source at the corner (benches/simrun.Corner; runs in
    corner.dir): an estimate from the ISF by charge kicks and .noise at the bias points, with
    the kit's empty noise cards (BSIM-CMG defaults). band and vctrl: the lock point, when the
    caller knows it (else found here). Returns {figure: value}; writes the spectra by source."""
    start = time.monotonic()
    lv = regulator_levels(corner, 50e-6)
    op = operating_point(corner, band, vctrl, lv)
    cp_white, cp_flicker, icp, cp_gain = pump(corner, op["v_lock"], lv["vmid"])
    f_scref, s_scref, scref_figs = scref_noise(corner, cp_gain)
    k = 8 * op["g"] * T_OUT * icp / (CLOOP * corner.kc)
    f_vreg, s_vreg = regulator_noise(corner, op["i_half"])

    start_ic, _ = freerun.ldo_start(corner, "xldo", load=2 * op["i_half"])
    steps_used = []
    pre = run_twin(corner, "noise_pre", op["band"], op["v_lock"], T_PRE, [], start_ic, step, steps_used)
    level = float(np.mean(pre["vreg"][1])) / 2
    period = settled_period(measure.crossings(*pre["ac"], level, "fall"))
    nets = ([(ring_net(n, "xhk", "ak"), None) for n in RING]
            + [(buffer_net(b, n, "k"), corner.vdd / 2 if (b, n) in VDD_DOMAIN else None)
               for b, n in BUFFER_EDGE])
    last = last_crossings(pre, nets, level)
    line_q, caps = line_charges(corner, pre, op["band"], op["v_lock"], period, level)
    # the buffers' kicks first, on edges that no line kick has moved yet
    buf_plan = plan_buffer_kicks(last, period, T_PRE + 0.05e-9, buffer_charges(corner, pre, period, level, corner.vdd))
    t_line = buf_plan[-1][0] + (SETTLE_T + 0.5) * period
    ring_plan = plan_line_kicks(last, period, t_line, line_q)
    t_stop = ring_plan[-1][0] + (SETTLE_T + 0.5) * period
    kicks = [(t, net, q) for t, net, q, _ in ring_plan] + [(t, net, q) for t, net, q, _, _ in buf_plan]
    data = run_twin(corner, "noise_kicks", op["band"], op["v_lock"], t_stop + (SETTLE_T + 0.5) * period, kicks,
                    start_ic, step, steps_used)
    level = float(np.mean(data["vreg"][1])) / 2

    samples, halves, records = line_isf(data, ring_plan, buf_plan[-1][0], t_stop, period, level)
    write_kicks(corner.dir / "noise_kicks_isf.txt", records, caps)
    isf, white, flicker, pool, duty = line_noise(corner, data, op["band"], op["v_lock"], period, level, samples)
    osc_white, coeffs = line_rates(isf, white, flicker)
    nonlin = nonlinearity(halves, samples)
    bsamples = buffer_isf(data, buf_plan, level, corner.vdd)
    comb_var, comb_flicker = buffer_noise(corner, data, "ocomb", bsamples, level, corner.vdd)
    lvl_var, lvl_flicker = buffer_noise(corner, data, "lvlup", bsamples, level, corner.vdd)
    gate_up, gate_low = gate_jitter(corner, 2 * level, step)

    m = dict(k=k, osc_white=osc_white, osc_flicker=sum(c ** 2 for c in coeffs.values()),
             s_reg=op["s_reg"], f_vreg=f_vreg, s_vreg=s_vreg, g=op["g"], c_loop=CLOOP * corner.kc,
             cp_white=cp_white, cp_flicker=cp_flicker, t_on=T_ON, f_scref=f_scref, s_scref=s_scref,
             comb_var=comb_var,
             comb_flicker=comb_flicker, lvl_var=lvl_var, lvl_flicker=lvl_flicker, gate_up=gate_up,
             gate_low=gate_low, ref_rms=REF_RJ)
    var, hist, edges = budget(m)
    write_spectrum(corner.dir / spectrum, hist, edges)
    write_parts(corner.dir / "noise_parts.txt", m)
    out = figures(var)
    out.update(ref_assumed_ps=REF_RJ * 1e12, band=op["band"], vctrl_v=op["v_lock"], g_per_v=op["g"],
               sreg_per_v=op["s_reg"], k_loop=k, icp_ua=icp * 1e6, period_free_ps=op["t_free"] * 1e12,
               period_twin_ps=period * 1e12, i_half_ua=op["i_half"] * 1e6,
               period_jitter_fs=math.sqrt(osc_white * period / 2) * 1e15,
               osc_flicker_corner_hz=m["osc_flicker"] / osc_white, line_kicks=len(ring_plan),
               buffer_kicks=len(buf_plan), kick_nonlin_pct=100 * nonlin,
               comb_edge_fs=math.sqrt(comb_var) * 1e15, lvlup_edge_fs=math.sqrt(lvl_var) * 1e15,
               gate_up_edge_fs=math.sqrt(gate_up[0]) * 1e15, gate_low_edge_fs=math.sqrt(gate_low[0]) * 1e15,
               twin_step_ps=steps_used[-1], line_q_min_fc=min(abs(k[2]) for k in ring_plan) * 1e15,
               line_q_max_fc=max(abs(k[2]) for k in ring_plan) * 1e15, **scref_figs,
               wall_s=time.monotonic() - start)
    if nonlin > 0.1:
        raise NoiseError(f"a half kick's shift is {100 * nonlin:.1f} % off half the full kick's: not linear")
    return out


def write_kicks(path, records, caps):
    """The line's kicks as read (time, node, phase of its own fall, factor, charge, shift, h),
    and its nodes' capacitances over a period, for review."""
    rows = [f"{t:.6e} {n} {ph:.4f} {f:.2f} {q:.4e} {st:.4e} {st / q:.5g}" for t, n, ph, f, q, st, _ in records]
    cap_rows = [f"# C {n}: " + " ".join(f"{c * 1e15:.2f}" for c in cs) + " fF" for n, cs in caps.items()]
    Path(path).write_text("# time_s node phase factor charge_c shift_s isf_s_per_c\n"
                          + "\n".join(cap_rows + rows) + "\n")


def write_parts(path, m):
    """The measured quantities that the budget took, as `name = value` lines (SI units); the
    vreg spectrum and the reference's as their levels at 1 MHz."""
    parts = {k: v for k, v in m.items() if np.isscalar(v)}
    for k in ("gate_up", "gate_low"):
        parts[f"{k}_white"], parts[f"{k}_flicker"] = m[k]
    parts["s_vreg_1mhz"] = float(np.exp(np.interp(np.log(1e6), np.log(m["f_vreg"]), np.log(m["s_vreg"]))))
    parts["s_scref_1mhz"] = float(np.exp(np.interp(np.log(1e6), np.log(m["f_scref"]), np.log(m["s_scref"]))))
    Path(path).write_text("".join(f"{k} = {v:.6g}\n" for k, v in parts.items()))


def write_spectrum(path, hist, edges):
    """The output's timing-noise spectrum by source (s^2/Hz in each bin), for the plot."""
    names = ["osc", "ldo", "cp", "scref", "comb", "lvlup", "gate", "ref"]
    width = np.diff(edges)
    rows = [f"{lo:.6e} {hi:.6e} " + " ".join(f"{hist[n][k] / width[k]:.6e}" for n in names)
            for k, (lo, hi) in enumerate(zip(edges[:-1], edges[1:]))]
    Path(path).write_text("# f_lo_hz f_hi_hz " + " ".join(f"{n}_s2_per_hz" for n in names) + "\n"
                          + "\n".join(rows) + "\n")


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="Random jitter by source at the corner (an estimate).")
    ap.add_argument("--band", type=int, default=None, help="band code at lock (found when omitted)")
    ap.add_argument("--vctrl", type=float, default=None, help="vctrl at lock (V; found when omitted)")
    ap.add_argument("--step", default=TWIN_STEP, help=f"the twin run's step limit ({TWIN_STEP}; half that to check)")
    args = ap.parse_args(argv)
    corner = simrun.Corner()
    out = rj_budget(corner, args.band, args.vctrl, args.step)
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (simrun.SimError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
