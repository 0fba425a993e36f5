"""Free-running upper halves, as the band search sees them (frun = 1 holds g_u high).

Shared by the range and loop benches. Each point (band, vctrl) gets its own regulator,
reference gate and half, with a loaded as in the product: the fb-side level-up into the
arming counter's clock load, and the output combiner, whose other input is a stopped half's
a (held at vreg). vctrl is the pump's output, which the pump presets to its span's ends
(vlo, vhi) or holds; here it is a source at the point's voltage.
"""
import math

import numpy as np

import measure
import simrun

VMID = 0.35
TSTOP = 3.0e-9   # the regulator starts from its settled level (.ic); 0.9 ns of settling is skipped
TSKIP = 0.9e-9


def deck_body(points, tstop=TSTOP, step="1p"):
    """Body of a deck with one free-running half per (band, vctrl) point."""
    lines = ["Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Ven en 0 {vdd}"]
    for k, (band, vctrl) in enumerate(points):
        bits = [(band >> b) & 1 for b in (2, 1, 0)]
        lines += [
            f"Xldo{k} en vreg{k} vmid{k} vlo{k} vhi{k} vdd 0 ldo",
            f"Xrg{k} 0 hi g{k} gl{k} vdd 0 refgate",
            f"Xh{k} g{k} vc{k} b2_{k} b1_{k} b0_{k} a{k} gi{k} vreg{k} 0 ghalf",
            f"Vc{k} vc{k} 0 {vctrl:.6f}",
            *(f"Vb{b}_{k} b{b}_{k} 0 " + ("{vdd}" if bit else "0") for b, bit in zip((2, 1, 0), bits)),
            f"Xlf{k} a{k} fb{k} vreg{k} vdd 0 lvlup",
            f"Cfb{k} fb{k} 0 {{2f*kc}}",
            f"Xoc{k} a{k} vreg{k} ck{k} vreg{k} vdd 0 ocomb",
            f"Cck{k} ck{k} 0 {{2f*kc}}",
            # a held at 1 breaks the ring for the operating point (a running ring has no
            # stable one); released at t = 0, the half starts from its stopped state.
            f".ic v(vreg{k})=0.55 v(a{k})=0.55",
        ]
    vectors = " ".join(f"v(a{k}) v(vreg{k})" for k in range(len(points)))
    lines += [f".tran {step} {tstop:.4e}", ".control", "run",
              f"wrdata free.txt {vectors}", ".endc"]
    return "\n".join(lines)


def periods(corner, points, name, step="1p", behav=(), tstop=TSTOP, tskip=TSKIP):
    """Mean full period T (s) of a at each point, and the mean vreg seen there (V).
    behav: blocks replaced by their spice/behav stand-ins (design work only)."""
    deck = simrun.write_deck(corner, name, deck_body(points, tstop=tstop, step=step),
                             first=[f"spice/behav/{b}.spice" for b in behav], replaced=behav,
                             composites=[c for c in ["ghalf"] if c not in behav])
    simrun.run(deck, outputs=["free.txt"])
    names = [f"{kind}{k}" for k in range(len(points)) for kind in ("a", "vreg")]
    data = measure.read_wrdata(corner.dir / "free.txt", names)
    result, vregs = [], []
    for k in range(len(points)):
        t, v = data[f"a{k}"]
        _, vr = data[f"vreg{k}"]
        level = 0.5 * float(np.mean(vr[t > tskip]))
        rises = measure.crossings(t, v, level, "rise")
        rises = rises[rises > tskip]
        if len(rises) < 3:
            raise simrun.SimError(f"{name}: point {points[k]} gave {len(rises)} rising edges: the half does not run")
        result.append(float(np.mean(np.diff(rises))))
        vregs.append(2 * level)
    return result, vregs


def fit_log_period(volts, periods_s):
    """Least-squares ln T = a + b*v. Returns (g, a, b) with g = -b = |d ln T / d vctrl| (1/V)."""
    b, a = np.polyfit(volts, np.log(periods_s), 1)
    return -b, a, b


def nearest_band(periods_at_mid, target):
    """The band whose period at vmid is nearest the target, on a log scale (ties: lower code)."""
    errors = [abs(math.log(t / target)) for t in periods_at_mid]
    return int(np.argmin(errors))


# ---- starting a deck whose own operating point does not converge --------------------------
# The whole loop (and the realigned half with the kit's reference buffer) has no operating
# point that ngspice finds: each block alone converges, together gmin and source stepping
# fail. Such a deck runs with uic, its analog blocks started from their own operating points.

def ldo_start(corner, under, load=0.1e-3):
    """.ic lines for the regulator instance `under` (and its output nets, named under the
    instance's parent) from the regulator's own operating point with a dc load."""
    body = f"""Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Xldo en vreg vmid vlo vhi vdd 0 ldo
Iload vreg 0 {load:.4g}"""
    values = simrun.operating_point(corner, "ldo_op", body)
    parent = under.rsplit(".", 1)[0] + "." if "." in under else ""
    nets = " ".join(f"v({parent}{net})={values[net]:.6g}" for net in ("vreg", "vmid", "vlo", "vhi"))
    return simrun.ic_lines(values, "xldo", under) + f"\n.ic {nets}", values


def cp_start(corner, under, vout, vmid):
    """.ic lines for the pump instance `under` from its operating point with out held at
    vout, no pulse, pumping enabled (both currents in the dump branch)."""
    body = f"""Vdd vdd 0 {{vdd}}
Vout out 0 {vout:.6f}
Vvp vp 0 {vmid:.6f}
Xcp 0 0 vdd vdd vdd 0 vp out vdd 0 cp"""
    values = simrun.operating_point(corner, "cp_op", body)
    return simrun.ic_lines(values, "xcp", under)
