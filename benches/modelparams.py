"""The model's parameters: from the block runs' figures to model_params.svh and back.

model_params.svh holds one `localparam real NAME = value;` line per parameter (SI units),
included inside each module of model/ (found by iverilog -I). `assemble` turns the block
runs' results into the parameter dict; `svh_text` writes it; `read_svh` reads one back.
"""
import math
import re

import numpy as np

NAMES = (
    ["VDD0", "VREG0", "LDO_K"] + [f"LDO_{x}{k}" for x in "FMP" for k in range(5)]
    + ["LDO_TSU", "LDO_RMID", "LDO_RLO", "LDO_RHI", "VC0"]
    + [f"{x}_B{b}" for x in ("TF", "GF", "TR", "GR", "HR", "XL", "XH") for b in range(8)]
    + ["HALF_SVREG", "HALF_DL", "GI_T0", "GI_DVREG", "GI_DVDD", "RG_T0", "RG_DVDD",
       "OC_T0", "OC_DVDD", "OC_DVREG", "ARM_LAT", "CP_C",
       "CP_IUP_LO", "CP_IUP_MID", "CP_IUP_HI", "CP_IDN_LO", "CP_IDN_MID", "CP_IDN_HI", "CP_FREF",
       "PFD_G", "PFD_E0", "PFD_TRST", "PFD_DZ", "PFD_W0", "PFD_W1", "PFD_W2", "PFD_W3", "PFD_W4",
       "PFD_ECAL", "PFD_WL", "PFD_WE", "CMP_OFF", "CMP_TDEC"])


def fit_bands(fits, t_free, g_ends):
    """The eight bands' laws. fits: {band: (T at vc0, g at vc0, h, x_lo, x_hi)} of the
    restarted halves (ln T = ln T0 - g x - h x^2, x = vctrl - vc0, inside the fitted points
    x_lo..x_hi, and along its tangent beyond them); t_free: the free-running period at vc0 of
    each band; g_ends: {0: g, 7: g} of the free-running halves between vc0 and the span's ends.
    Bands without a restarted fit take the mean restarted/free ratio of the fitted bands and no
    curvature; g is interpolated over the band code between the bands where it was measured
    (the fitted bands and the two ends). Returns {name: value} for TF_Bb, GF_Bb, TR_Bb, GR_Bb,
    HR_Bb, XL_Bb, XH_Bb."""
    if not fits:
        raise ValueError("no restarted half was fitted")
    ratio = sum(fits[b][0] / t_free[b] for b in fits) / len(fits)
    known = dict(g_ends)
    known.update({b: f[1] for b, f in fits.items()})
    codes = sorted(known)
    out = {}
    for b in range(8):
        g = float(_interp(b, codes, [known[c] for c in codes]))
        out[f"TF_B{b}"] = t_free[b]
        out[f"GF_B{b}"] = g_ends[b] if b in g_ends else g
        out[f"TR_B{b}"] = fits[b][0] if b in fits else t_free[b] * ratio
        out[f"GR_B{b}"] = fits[b][1] if b in fits else g
        out[f"HR_B{b}"] = fits[b][2] if b in fits else 0.0
        out[f"XL_B{b}"], out[f"XH_B{b}"] = fits[b][3:5] if b in fits else (0.0, 0.0)
    return out


def _interp(x, xs, ys):
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError("interpolation outside its table")


def law_fit(points, vc0):
    """Least-squares ln T = ln T0 - g x - h x^2, x = v - vc0, over [(v, T), ...]: returns
    (T0, g, h, x_lo, x_hi), h = 0 from two points, x_lo..x_hi the points' span. A band that
    holds two lock frequencies spans about 0.1 V, where one exponential's g misses the local
    slope at either end by 10-15 %; beyond the points the law goes on along its tangent, since
    the line's g falls again towards the span's ends (0.84 /V at vlo against 2.2 at vmid, ff)."""
    if len(points) < 2:
        raise ValueError("a period law needs two vctrl points")
    xs = np.array([v - vc0 for v, _ in points])
    ys = np.log([t for _, t in points])
    if np.ptp(xs) == 0:
        raise ValueError("the vctrl points of a law are all equal")
    deg = 2 if len(set(np.round(xs, 9))) >= 3 else 1
    c = np.polyfit(xs, ys, deg)
    h = -float(c[0]) if deg == 2 else 0.0
    return float(np.exp(c[-1])), -float(c[-2]), h, float(xs.min()), float(xs.max())


def law_lnt(p, band, vctrl):
    """ln(T / T0) of the restarted law of `band` at `vctrl`."""
    g, h = p[f"GR_B{band}"], p.get(f"HR_B{band}", 0.0)
    x = vctrl - p["VC0"]
    xc = min(max(x, p.get(f"XL_B{band}", x)), p.get(f"XH_B{band}", x))
    return -g * xc - h * xc * xc - (g + 2 * h * xc) * (x - xc)


def law_g(p, band, vctrl):
    """The restarted law's local gain -d ln T / dv (1/V) of `band` at `vctrl`."""
    x = vctrl - p["VC0"]
    xc = min(max(x, p.get(f"XL_B{band}", x)), p.get(f"XH_B{band}", x))
    return p[f"GR_B{band}"] + 2 * p.get(f"HR_B{band}", 0.0) * xc


def svh_text(params, head):
    """The file's text: `head` comment lines, then one localparam line per name in NAMES.
    KeyError for a missing name, ValueError for a value that is not finite."""
    lines = [f"// {line}" for line in head]
    for name in NAMES:
        value = float(params[name])
        if not math.isfinite(value):
            raise ValueError(f"{name} = {value}: not a finite number")
        lines.append(f"localparam real {name} = {value:.9e};")
    return "\n".join(lines) + "\n"


_LINE = re.compile(r"^\s*localparam\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*;\s*(//.*)?$")


def read_svh(path):
    """{name: value} of a model_params.svh. ValueError naming the line for one that is not a
    comment, blank or localparam real line, and for a file that lacks a name of NAMES."""
    found = {}
    with open(path) as f:
        for no, line in enumerate(f, start=1):
            if not line.strip() or line.strip().startswith("//"):
                continue
            m = _LINE.match(line)
            if not m:
                raise ValueError(f"{path}:{no}: not a localparam real line: {line.strip()!r}")
            found[m.group(1)] = float(m.group(2))
    missing = [n for n in NAMES if n not in found]
    if missing:
        raise ValueError(f"{path}: missing " + ", ".join(missing))
    return found
