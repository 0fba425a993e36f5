"""Block runs on schematic transistors that give the model its parameters at one corner.

A run that fails raises simrun.SimError; a figure that can't be read from its run raises
ValueError. Units are SI throughout.
"""

import re
import time

import numpy as np

import freerun
import measure
import simrun
import spe

ILOAD = 0.1e-3          # regulator load: two halves, the combiner's NAND and the level-ups
FREQS = (1e4, 1e5, 1e6, 1e7, 1e8)
FREF = 250e6
N_MULT = 16
REF_RISE = 0.35e-9      # realigned decks: first reference rise, after the uic start settles
STEP_OSC = "2p"         # oscillator decks; halving to 1 ps moved T by 0.1 % (doc/model.md)
STEP_EDGE = "1p"        # detector deck: its figures are edge-time differences
# decks started with uic: a capacitor to a supply starts charged to that supply's voltage
# (under uic a node without .ic starts at 0, whatever source drives it)
UIC_SUPPLY = ".ic v(vdd)={vdd}"


CTOT = "{(452f + 0.6f*wire_k)*kc}"


def ctot(corner):
    """The loop capacitor node (CTOT in a deck): 450 fF and 2 fF of delay-line gates, and the
    node's wire load (4 units at the top level), scaled by kc."""
    return (452e-15 + 0.6e-15 * corner.wire_k) * corner.kc


# ---- measurement helpers ------------------------------------------------------------------

def settle_time(t, v, final, share, after):
    """Time (s) from `after` to the last sample outside final*(1 +- share); ValueError when
    the record ends outside the band."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    out = np.nonzero(np.abs(v - final) > share * abs(final))[0]
    if out.size and out[-1] == t.size - 1:
        raise ValueError("the record ends outside the settling band")
    last = t[out[-1]] if out.size else t[0]
    return max(0.0, last - after)


def slope(t, v, t0, t1):
    """Least-squares dv/dt (V/s) of the samples in [t0, t1]; ValueError with fewer than 5."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    m = (t >= t0) & (t <= t1)
    if m.sum() < 5:
        raise ValueError(f"{int(m.sum())} samples in [{t0:.3g}, {t1:.3g}] s: too few for a slope")
    return float(np.polyfit(t[m], v[m], 1)[0])


def run_figures(g_rise, gi_rise, a_fall, a_rise, ck_rise, ref_rise, n=8):
    """Figures of one restarted run of a half (all arguments edge times, s): the run starts
    at the first gi rise after the reference rise `ref_rise`. Returns dict: t_run (mean period
    over the run, (nth rise - first fall)/(n - 1/2)), dl (L - T/2), t_rg (ref to g), t_gi
    (g to gi), t_oc (a fall to ckout rise, mean over the run's falls after the first)."""
    def first_after(x, t):
        x = np.asarray(x, float)
        x = x[x > t]
        if x.size == 0:
            raise ValueError(f"no edge after {t:.4g} s")
        return x

    g0 = first_after(g_rise, ref_rise)[0]
    gi0 = first_after(gi_rise, g0)[0]
    falls = first_after(a_fall, gi0)
    rises = first_after(a_rise, gi0)
    if falls.size < n or rises.size < n:
        raise ValueError(f"the run holds {min(falls.size, rises.size)} periods, fewer than {n}")
    t_run = (rises[n - 1] - falls[0]) / (n - 0.5)
    delays = []
    for f in falls[1:n]:
        after = np.asarray(ck_rise, float)
        after = after[after > f]
        if after.size == 0:
            raise ValueError("a fall of a with no ckout rise after it")
        delays.append(after[0] - f)
    return {"t_run": float(t_run), "dl": float(falls[0] - gi0 - t_run / 2),
            "t_rg": float(g0 - ref_rise), "t_gi": float(gi0 - g0), "t_oc": float(np.mean(delays))}


def line_fit(x, y):
    """Least-squares y = k (x - x0): returns (k, x0). ValueError for fewer than two distinct
    x or a zero slope."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.size < 2 or np.ptp(x) == 0:
        raise ValueError("a line needs two distinct points")
    k, c = np.polyfit(x, y, 1)
    if k == 0:
        raise ValueError("zero slope: no crossing")
    return float(k), float(-c / k)


def threshold(e, flag):
    """Where a window flag turns on along e (s): the midpoint between the largest e (in the
    flag's direction) at which it is clear and the smallest at which it is set. flag is 1/0
    per e; e sorted so that the flag should rise with it. ValueError when it never sets, is
    set everywhere, or is not monotone."""
    e = np.asarray(e, float)
    f = np.asarray(flag, int)
    order = np.argsort(e)
    e, f = e[order], f[order]
    if not f.any() or f.all():
        raise ValueError("the flag does not change over the e points")
    first = int(np.argmax(f))
    if not f[first:].all():
        raise ValueError("the flag is not monotone in e")
    return float((e[first - 1] + e[first]) / 2)


def bands_for(fref_list, t_free_mid):
    """The band the search keeps for each reference frequency: nearest on a log scale of
    the free-running period at vmid to 1/(16 fref)."""
    return [freerun.nearest_band(t_free_mid, 1 / (N_MULT * f)) for f in fref_list]


def threshold_or_bound(e, flag):
    """threshold(), or, for a flag that never sets over the e points, the last e point as
    a bound: returns (value, found)."""
    f = np.asarray(flag, int)
    if not f.any():
        return float(np.max(e)), False
    return threshold(e, flag), True


# ---- the regulator --------------------------------------------------------------------------

def regulator(corner):
    """Start-up, levels, dc transfer and .ac transfer of the regulator; also the operating
    point's node voltages (for starting other decks' regulators)."""
    body = f"""Vdd vdd 0 dc {{vdd}} ac 1
Vdrv vdrv 0 {{vdd}}
* en from a kit inverter on its own supply: input falls at 1 ns (en rises); Venoff pulls the
* input low for the .op and .ac runs
Vens ens enx pwl(0 {{vdd}} 1n {{vdd}} 1.01n 0)
Venoff enx 0 dc 0
Xen 0 vdrv ens en INVx2_ASAP7_75t_L
Xdut en vreg vmid vlo vhi vdd 0 ldo
* load: two halves, the combiner's NAND and the level-ups' inputs, about {ILOAD * 1e3:.2g} mA,
* stepped on with en
Iload vreg 0 pwl(0 0 1n 0 1.01n {ILOAD:.4g})
Iacl vreg 0 dc 0
* taps: a preset switch and a comparator gate each
Cmid vmid 0 {{2f*kc}}
Clo vlo 0 {{2f*kc}}
Chi vhi 0 {{2f*kc}}
.control
tran 50p 250n 0 50p
wrdata su.txt v(vreg) v(en)
alter venoff dc = -{corner.vdd}
alter iacl dc = {ILOAD:.4g}
op
print all
let vreg0 = v(vreg)
let vmid0 = v(vmid)
let vlo0 = v(vlo)
let vhi0 = v(vhi)
print vreg0 vmid0 vlo0 vhi0
alter vdd dc = {corner.vdd * 1.01:.6f}
op
let vr = v(vreg)
set vrup = "$&vr"
alter vdd dc = {corner.vdd * 0.99:.6f}
op
let vr = v(vreg)
set vrdn = "$&vr"
let vreg_up = $vrup
let vreg_dn = $vrdn
print vreg_up vreg_dn
alter vdd dc = {corner.vdd:.6f}
ac dec 10 1e4 1e8
"""
    for k, f in enumerate(FREQS):
        body += f"meas ac hm{k} find vm(vreg) at={f:.4g}\nmeas ac hp{k} find vp(vreg) at={f:.4g}\n"
    body += ".endc\n"
    deck = simrun.write_deck(corner, "regulator", body)
    text, wall = simrun.run(deck, outputs=["su.txt"])
    names = ["vreg0", "vmid0", "vlo0", "vhi0", "vreg_up", "vreg_dn"]
    names += [f"h{x}{k}" for k in range(len(FREQS)) for x in "mp"]
    v = measure.meas_values(text, names)
    data = measure.read_wrdata(corner.dir / "su.txt", ["vreg", "en"])
    t, vr = data["vreg"]
    t_en = measure.crossings(*data["en"], corner.vdd / 2, "rise")
    if t_en.size == 0:
        raise ValueError("regulator: en never rose")
    final = float(np.mean(vr[t > t[-1] - 20e-9]))
    out = {"vreg0": v["vreg0"], "vmid0": v["vmid0"], "vlo0": v["vlo0"], "vhi0": v["vhi0"],
           "k": (v["vreg_up"] - v["vreg_dn"]) / (0.02 * corner.vdd),
           "tsu": settle_time(t, vr, final, 0.01, t_en[0]),
           "mag": [v[f"hm{k}"] for k in range(len(FREQS))],
           "ph": [v[f"hp{k}"] for k in range(len(FREQS))], "wall": wall}
    out["op"] = _op_values(text)
    return out


def _op_values(text):
    """Node voltages printed by `print all` after an op (node = value lines)."""
    found = {}
    for line in text.splitlines():
        m = re.match(r"\s*([\w.#()]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m and "#branch" not in m.group(1):
            node = m.group(1)
            node = node[2:-1] if node.lower().startswith("v(") else node
            found.setdefault(node.lower(), float(m.group(2)))
    return found


# ---- halves ---------------------------------------------------------------------------------

def _bits(band, k):
    return "\n".join(f"Vb{b}_{k} b{b}_{k} 0 " + ("{vdd}" if (band >> b) & 1 else "0") for b in (2, 1, 0))


def _vctrl_lines(k, vctrl, hold):
    """vctrl of half k: a source (hold = 'source'), or the loop capacitor started at vctrl
    and left floating as between pump pulses (hold = 'cap'), where the line's own kicks act."""
    if hold == "source":
        return [f"Vc{k} vc{k} 0 {vctrl:.6f}"]
    return [f"Cvc{k} vc{k} 0 {CTOT}", f".ic v(vc{k})={vctrl:.6f}"]


def _half_lines(k, band, vctrl, g, vreg, vdd_side, load="2f", hold="source"):
    """One half with its product loads, as at the top level: a and gi each carry a combiner
    input (a's other input at vreg: a stopped half), a 4-unit top wire and two cal muxes (one
    passing it to its level-up, one facing it with its off gate); the fb level-up into the
    arming counter (load '2f', an estimate of its clock gates, or 'edgecnt', the counter
    itself)."""
    lines = [f"Xh{k} {g} vc{k} b2_{k} b1_{k} b0_{k} a{k} gi{k} {vreg} 0 ghalf",
             *_vctrl_lines(k, vctrl, hold), _bits(band, k),
             f"Xmf{k} a{k} gi{k} 0 mf{k} {vreg} {vdd_side} 0 calmux",
             f"Xmr{k} gi{k} a{k} 0 mr{k} {vreg} {vdd_side} 0 calmux",
             f"Cwmf{k} mf{k} 0 {{0.6f*wire_k*kc}}", f"Cwmr{k} mr{k} 0 {{0.6f*wire_k*kc}}",
             f"Cwa{k} a{k} 0 {{0.6f*wire_k*kc}}", f"Cwgi{k} gi{k} 0 {{0.6f*wire_k*kc}}",
             f"Xlf{k} mf{k} fb{k} {vreg} {vdd_side} 0 lvlup",
             f"Xlr{k} mr{k} rf{k} {vreg} {vdd_side} 0 lvlup", f"Crf{k} rf{k} 0 {{2f*kc}}",
             f"Xoc{k} a{k} {vreg} ck{k} {vreg} {vdd_side} 0 ocomb",
             f"Cck{k} ck{k} 0 {{2f*kc}}",
             f"Xog{k} gi{k} {vreg} cg{k} {vreg} {vdd_side} 0 ocomb", f"Ccg{k} cg{k} 0 {{2f*kc}}"]
    if load == "edgecnt":
        lines += [f"Xec{k} fb{k} {g} 0 arm{k} clr{k} {vdd_side} 0 edgecnt", f"Carm{k} arm{k} 0 {{1f*kc}}"]
    else:
        lines += [f"Cfb{k} fb{k} 0 {{2f*kc}}"]
    return lines


def freerun_sweep(corner, reg, points, name):
    """Mean period (s) of free-running upper halves, one (band, vctrl) per point, each with its
    own regulator (started from its op); g held high by one reference gate (frun = 1)."""
    slowest = max(1 / (1.9e9 * 1.15 ** b) for b, _ in points)   # a slow-corner guess
    tstop = 0.5e-9 + 3.3 * slowest
    lines = ["Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Xrg 0 vdd g gl vdd 0 refgate", ".ic v(g)={vdd}", UIC_SUPPLY]
    vec = []
    for k, (band, vctrl) in enumerate(points):
        lines += [f"Xldo{k} en vreg{k} vmid{k} vlo{k} vhi{k} vdd 0 ldo", simrun.ic_lines(reg["op"], "xdut", f"xldo{k}"),
                  f".ic v(vreg{k})={reg['vreg0']:.6g} v(a{k})={reg['vreg0']:.6g}"]
        lines += _half_lines(k, band, vctrl, "g", f"vreg{k}", "vdd")
        vec.append(f"v(a{k}) v(vreg{k})")
    lines += [f".tran {STEP_OSC} {tstop:.4e} uic", ".control", "run", f"wrdata {name}.txt " + " ".join(vec), ".endc"]
    deck = simrun.write_deck(corner, name, "\n".join(lines), composites=["ghalf"])
    _, wall = simrun.run(deck, outputs=[f"{name}.txt"])
    names = [f"{x}{k}" for k in range(len(points)) for x in ("a", "vreg")]
    data = measure.read_wrdata(corner.dir / f"{name}.txt", names)
    out = []
    for k in range(len(points)):
        t, a = data[f"a{k}"]
        level = 0.5 * float(np.mean(data[f"vreg{k}"][1]))
        rises = measure.crossings(t, a, level, "rise")
        rises = rises[rises > 0.45e-9]
        if rises.size < 3:
            raise simrun.SimError(f"{name}: point {points[k]} gave {rises.size} rises after 0.45 ns")
        out.append(float(np.mean(np.diff(rises))))
    return out, wall


def realigned(corner, reg, instances):
    """One restarted run of a half per instance. instances: list of dicts with band, vctrl,
    and optional dvdd_side (V added to the vdd-side cells' supply), dvdd_ldo (V added to the
    regulator's supply), load ('2f' or 'edgecnt'). Returns a list of dicts (run_figures, plus
    vreg and, with the edgecnt load, arm_lat)."""
    longest = 0.0
    for inst in instances:
        longest = max(longest, inst["t_est"])
    t_fall = REF_RISE + 8.6 * longest
    tstop = t_fall + 0.05e-9
    ref = f"pwl(0 0 {REF_RISE - 5e-12:.4e} 0 {REF_RISE + 5e-12:.4e} {{vdd}} {t_fall - 5e-12:.4e} {{vdd}} {t_fall + 5e-12:.4e} 0)"
    lines = ["Vdd vdd 0 {vdd}", "Vrs vrs 0 {vdd}", "Ven en 0 {vdd}", f"Vrefs refs 0 {ref}", UIC_SUPPLY]
    vec = []
    for k, inst in enumerate(instances):
        side = f"vs{k}" if inst.get("dvdd_side") else "vdd"
        lsup = f"vl{k}" if inst.get("dvdd_ldo") else "vdd"
        if inst.get("dvdd_side"):
            lines += [f"V{side} {side} 0 {corner.vdd + inst['dvdd_side']:.6f}",
                      f".ic v({side})={corner.vdd + inst['dvdd_side']:.6f}"]
        if inst.get("dvdd_ldo"):
            lines += [f"V{lsup} {lsup} 0 {corner.vdd + inst['dvdd_ldo']:.6f}",
                      f".ic v({lsup})={corner.vdd + inst['dvdd_ldo']:.6f}"]
        vreg0 = reg["vreg0"] + reg["k"] * inst.get("dvdd_ldo", 0.0)
        lines += [f"Xrb{k} 0 vrs refs ref{k} BUFx4_ASAP7_75t_L",
                  f"Xldo{k} en vreg{k} vmid{k} vlo{k} vhi{k} {lsup} 0 ldo",
                  simrun.ic_lines(reg["op"], "xdut", f"xldo{k}"),
                  f".ic v(vreg{k})={vreg0:.6g} v(a{k})={vreg0:.6g}",
                  f"Xrg{k} ref{k} 0 g{k} gl{k} {side} 0 refgate",
                  f"Cgl{k} gl{k} 0 {{0.6f*wire_k*kc}}"]
        lines += _half_lines(k, inst["band"], inst["vctrl"], f"g{k}", f"vreg{k}", side, inst.get("load", "2f"),
                             inst.get("hold", "cap"))
        lines.append(f"Cwg{k} g{k} 0 {{0.6f*wire_k*kc}}")
        vec.append(f"v(ref{k}) v(g{k}) v(gi{k}) v(a{k}) v(ck{k}) v(vreg{k}) v(vc{k})")
        if inst.get("load") == "edgecnt":
            vec.append(f"v(fb{k}) v(arm{k})")
    lines += [f".tran {STEP_OSC} {tstop:.4e} uic", ".control", "run", "wrdata real.txt " + " ".join(vec), ".endc"]
    deck = simrun.write_deck(corner, "realigned", "\n".join(lines), composites=["ghalf", "edgecnt"])
    _, wall = simrun.run(deck, outputs=["real.txt"])
    names = []
    for k, inst in enumerate(instances):
        names += [f"{x}{k}" for x in ("ref", "g", "gi", "a", "ck", "vreg", "vc")]
        if inst.get("load") == "edgecnt":
            names += [f"fb{k}", f"arm{k}"]
    data = measure.read_wrdata(corner.dir / "real.txt", names)
    out = []
    for k, inst in enumerate(instances):
        vdd_side = corner.vdd + inst.get("dvdd_side", 0.0)
        t = data[f"a{k}"][0]
        vr = float(np.mean(data[f"vreg{k}"][1][t > REF_RISE]))
        r = lambda n, lv, e: measure.crossings(*data[f"{n}{k}"], lv, e)
        ref_r = r("ref", corner.vdd / 2, "rise")
        ref_r = ref_r[ref_r > REF_RISE - 0.1e-9]
        if ref_r.size == 0:
            raise ValueError(f"realigned instance {k}: no reference rise")
        fig = run_figures(r("g", vdd_side / 2, "rise"), r("gi", vr / 2, "rise"), r("a", vr / 2, "fall"),
                          r("a", vr / 2, "rise"), r("ck", vdd_side / 2, "rise"), ref_r[0])
        fig["vreg"] = vr
        tv, vc = data[f"vc{k}"]
        run = (tv >= ref_r[0]) & (tv <= ref_r[0] + 8 * fig["t_run"])
        fig["vctrl"] = float(np.mean(vc[run]))
        fig["vctrl_drift"] = float(vc[run][-1] - vc[run][0])
        if inst.get("load") == "edgecnt":
            fb = r("fb", vdd_side / 2, "rise")
            fb = fb[fb > ref_r[0]]
            arm = r("arm", vdd_side / 2, "rise")
            if fb.size < 8:
                raise ValueError("realigned: the level-up gave fewer than 8 rises")
            after = arm[(arm > fb[6]) & (arm < fb[7])]
            if after.size == 0:
                raise ValueError("realigned: arm did not rise between the 7th and 8th rise")
            fig["arm_lat"] = float(after[0] - fb[6])
        out.append(fig)
    return out, wall


# ---- pump -----------------------------------------------------------------------------------

def pump(corner, reg):
    """Up and down current (A) at vlo, vmid, vhi: one 300 ps pulse each on the loop capacitor,
    the pump started from its op with out at that level and left 1.5 ns to settle (the stacks'
    inner nodes start at zero); the slope over the pulse's middle."""
    levels = [("lo", reg["vlo0"]), ("mid", reg["vmid0"]), ("hi", reg["vhi0"])]
    # at 0.1 ns the up source still settled: up read 20.8 uA against 39.5 down at ff
    on, off = 1.60e-9, 1.90e-9
    pulse = f"pwl(0 {{vdd}} {on - 5e-12:.4e} {{vdd}} {on + 5e-12:.4e} 0 {off - 5e-12:.4e} 0 {off + 5e-12:.4e} {{vdd}})"
    pulse_b = f"pwl(0 0 {on - 5e-12:.4e} 0 {on + 5e-12:.4e} {{vdd}} {off - 5e-12:.4e} {{vdd}} {off + 5e-12:.4e} 0)"
    # each pump's bias: the reference's settled current at 250 MHz, measured on it at the corner
    ib = freerun.scref_state(corner)["ib"]
    lines = ["Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdd}", f"Vp1 p1 0 {pulse}", f"Vp0 p0 0 {pulse_b}",
             "Vzero zero 0 0", "Vone one 0 {vdd}", UIC_SUPPLY]
    vec, k = [], 0
    for name, v in levels:
        for d in ("up", "dn"):
            # up = INV(p1) pulses high; upb = INV(p0) pulses low; the idle pair held off
            up_in, upb_in = ("p1", "p0") if d == "up" else ("one", "zero")
            dn_in, dnb_in = ("p1", "p0") if d == "dn" else ("one", "zero")
            lines += [f"Xu{k} 0 vdrv {up_in} up{k} INVx2_ASAP7_75t_L", f"Xub{k} 0 vdrv {upb_in} upb{k} INVx2_ASAP7_75t_L",
                      f"Xd{k} 0 vdrv {dn_in} dn{k} INVx2_ASAP7_75t_L", f"Xdb{k} 0 vdrv {dnb_in} dnb{k} INVx2_ASAP7_75t_L",
                      f"Vvp{k} vp{k} 0 {reg['vmid0']:.6f}",
                      f"Xcp{k} up{k} dn{k} upb{k} dnb{k} vdd 0 vp{k} ib{k} out{k} vdd 0 cp",
                      f"Iib{k} ib{k} 0 {ib:.6e}",
                      f"Cl{k} out{k} 0 {CTOT}",
                      freerun.cp_start(corner, f"xcp{k}", v, reg["vmid0"], ib_net=f"ib{k}"),
                      f".ic v(out{k})={v:.6f}"]
            vec.append(f"v(out{k})")
            k += 1
    lines += [f".tran 1p {off + 0.03e-9:.4e} uic", ".control", "run", "wrdata pump.txt " + " ".join(vec), ".endc"]
    deck = simrun.write_deck(corner, "pump", "\n".join(lines))
    _, wall = simrun.run(deck, outputs=["pump.txt"])
    data = measure.read_wrdata(corner.dir / "pump.txt", [f"out{j}" for j in range(k)])
    out, j = {}, 0
    for name, _ in levels:
        for d in ("up", "dn"):
            s = slope(*data[f"out{j}"], on + 0.05e-9, off - 0.05e-9) * ctot(corner)
            out[f"i{d}_{name}"] = s if d == "up" else -s
            j += 1
    out["wall"] = wall
    return out


# ---- detector -------------------------------------------------------------------------------

SWEEP = tuple(x * 1e-12 for x in (-40, -20, -12, -10, -8, -6, -3, 3, 6, 8, 10, 12, 15, 20, 40))
TRIMS = (16, 0, 17, 18, 20, 24)
SLOT = 0.35e-9
FIRST = 0.5e-9
# a slot's window opens 0.1 ns before its gi edge; the flags settle up to 75 ps after the later
# output's rise at ss, so they are read 0.25 ns after the edge
# a pin held high 60 ps ended the later output before the reset did (at ss the transfer flattened
# to 0.3); the product's a stays high half a period
PIN_HIGH = 120e-12


def detector_plan():
    """The detector's instances, each a list of comparisons (e, trim code, cal) one slot
    apart: the e sweep at code 16 in one; then one instance per trim code and one in cal mode,
    each with its code and mode static from the start and one comparison at e = 0, the first
    after the reset. (Trim bits switched between comparisons left at ss a trace of the code
    before of up to 15 ps; and at ss code 24 and cal mode drift from one comparison to the
    next, by -12 and +10 ps in the second: the first is the one defined state.)"""
    plan = [("sweep", [(e, 16, 0) for e in SWEEP])]
    plan += [(f"code{code}", [(0.0, code, 0)]) for code in TRIMS]
    plan += [("cal", [(0.0, 16, 1)])]
    return plan


def _detector_lines(k, comps, reg, ib):
    """One detector instance (suffix k) with its pin drivers, level-ups, loads and pump."""
    # inverter inputs (high = pin low): each pin high PIN_HIGH from its edge, about a's high
    # phase, and low at least 150 ps before every compared edge (the detector's flops recharge
    # then; at ss 110 ps left a trace of the slot before of up to 2.5 ps)
    gi_pts, a_pts = ["0 {vdd}"], ["0 {vdd}"]
    for j, (e, _, _) in enumerate(comps):
        t = FIRST + j * SLOT
        for pts, te in ((gi_pts, t), (a_pts, t + e)):
            pts += [f"{te - 5e-12:.5e} {{vdd}}", f"{te + 5e-12:.5e} 0",
                    f"{te + PIN_HIGH - 5e-12:.5e} 0", f"{te + PIN_HIGH + 5e-12:.5e} {{vdd}}"]
    _, code, cal = comps[0]
    bits = " ".join("one" if (code >> i) & 1 else "zero" for i in (4, 3, 2, 1, 0))
    return [f"Vgis{k} gis{k} 0 pwl({' '.join(gi_pts)})", f"Vas{k} as{k} 0 pwl({' '.join(a_pts)})",
            f"Xdg{k} 0 vreg gis{k} gi{k} INVx2_ASAP7_75t_L", f"Xda{k} 0 vreg as{k} a{k} INVx2_ASAP7_75t_L",
            f"Xocr{k} gi{k} vreg ocr{k} vreg vdd 0 ocomb", f"Xoca{k} a{k} vreg oca{k} vreg vdd 0 ocomb",
            f"Cocr{k} ocr{k} 0 {{2f*kc}}", f"Coca{k} oca{k} 0 {{2f*kc}}",
            f"Cwgi{k} gi{k} 0 {{0.6f*wire_k*kc}}", f"Cwa{k} a{k} 0 {{0.6f*wire_k*kc}}",
            f"Xmf{k} a{k} gi{k} cal{k} mf{k} vreg vdd 0 calmux", f"Xmr{k} gi{k} a{k} 0 mr{k} vreg vdd 0 calmux",
            f"Cwmf{k} mf{k} 0 {{0.6f*wire_k*kc}}", f"Cwmr{k} mr{k} 0 {{0.6f*wire_k*kc}}",
            f"Xlr{k} mr{k} rf{k} vreg vdd 0 lvlup", f"Xlf{k} mf{k} fb{k} vreg vdd 0 lvlup",
            f"Cckf{k} fb{k} 0 {{1f*kc}}", f"Cckr{k} rf{k} 0 {{1f*kc}}",
            f"Cwrf{k} rf{k} 0 {{0.6f*wire_k*kc}}", f"Cwfb{k} fb{k} 0 {{0.6f*wire_k*kc}}",
            f"Xcal{k} 0 vdrv {'zero' if cal else 'one'} cal{k} INVx2_ASAP7_75t_L",
            f"Xpfd{k} rf{k} fb{k} arm rst cal{k} {bits} up{k} dn{k} upb{k} dnb{k} late{k} early{k} vdd 0 pfd",
            f"Clate{k} late{k} 0 {{0.5f*kc}}", f"Cearly{k} early{k} 0 {{0.5f*kc}}",
            *(f"Cw{n}{k} {n}{k} 0 {{0.6f*wire_k*kc}}" for n in ("up", "dn", "upb", "dnb", "late", "early")),
            f"Xcp{k} up{k} dn{k} upb{k} dnb{k} vdd 0 vp ib{k} out{k} vdd 0 cp", f"Cl{k} out{k} 0 {CTOT}",
            f"Iib{k} ib{k} 0 {ib:.6e}",
            f".ic v(out{k})={reg['vmid0']:.6f}"]


def detector(corner, reg, trims=True):
    """Charge per comparison (C) and up/dn widths (s) of the detector and pump, driven from
    the flip-flop pins (a and gi, vreg domain, kit inverters on the regulator) through the
    level-ups, for each comparison of detector_plan(); two decks: the sweep, and the
    instances of the trim codes and cal mode (left out with trims=False). Returns (slots,
    wall)."""
    plan = detector_plan()
    slots, wall = [], 0.0
    decks = [("detector", plan[:1])] + ([("trims", plan[1:])] if trims else [])
    for name, group in decks:
        tstop = FIRST + max(len(c) for _, c in group) * SLOT
        lines = ["Vdd vdd 0 {vdd}", "Vdrv vdrv 0 {vdd}", "Ven en 0 {vdd}", UIC_SUPPLY,
                 "Vzero zero 0 0", "Vone one 0 {vdd}",
                 "Xldo en vreg vmid vlo vhi vdd 0 ldo", simrun.ic_lines(reg["op"], "xdut", "xldo"),
                 f".ic v(vreg)={reg['vreg0']:.6g}", f"Vvp vp 0 {reg['vmid0']:.6f}",
                 "* arm held high (armed), rst pulsed at the start, through kit inverters; trim bits",
                 "* and cal static, as the logic holds them through a comparison",
                 "Xarm 0 vdrv zero arm INVx2_ASAP7_75t_L",
                 "Vrsts rsts 0 pwl(0 0 0.2n 0 0.21n {vdd})", "Xrst 0 vdrv rsts rst INVx2_ASAP7_75t_L"]
        vec = []
        for k, (_, comps) in enumerate(group):
            lines += _detector_lines(k, comps, reg, freerun.scref_state(corner)["ib"])
            lines.append(freerun.cp_start(corner, f"xcp{k}", reg["vmid0"], reg["vmid0"], ib_net=f"ib{k}"))
            vec.append(f"v(gi{k}) v(a{k}) v(up{k}) v(dn{k}) v(late{k}) v(early{k}) v(out{k})")
        lines += [f".tran {STEP_EDGE} {tstop:.4e} uic", ".control", "run",
                  f"wrdata {name}.txt v(vreg) " + " ".join(vec), ".endc"]
        deck = simrun.write_deck(corner, name, "\n".join(lines))
        _, w = simrun.run(deck, outputs=[f"{name}.txt"])
        wall += w
        names = ["vreg"] + [f"{x}{k}" for k in range(len(group)) for x in ("gi", "a", "up", "dn", "late", "early", "out")]
        data = measure.read_wrdata(corner.dir / f"{name}.txt", names)
        for k, (inst, comps) in enumerate(group):
            mine = {x: data[f"{x}{k}"] for x in ("gi", "a", "up", "dn", "late", "early", "out")}
            mine["vreg"] = data["vreg"]
            slots += [dict(x, inst=inst) for x in detector_slots(mine, comps, corner.vdd, ctot(corner))]
    return slots, wall


def detector_slots(data, plan, vdd, c):
    """Per slot of one detector instance: e at the pins (s), charge (C), up and dn widths
    (s), late and early (1/0) read at the slot's end."""
    t = data["out"][0]
    vreg = float(np.mean(data["vreg"][1][t > FIRST - 0.1e-9]))
    gi_f = measure.crossings(*data["gi"], vreg / 2, "rise")
    a_f = measure.crossings(*data["a"], vreg / 2, "rise")
    slots = []
    for k, (e_plan, code, cal) in enumerate(plan):
        t0 = FIRST + k * SLOT - 0.1e-9
        t1 = t0 + SLOT
        g = gi_f[(gi_f >= t0) & (gi_f < t1)]
        a = a_f[(a_f >= t0) & (a_f < t1)]
        if g.size != 1 or a.size != 1:
            raise ValueError(f"detector slot {k}: {g.size} gi and {a.size} a rises")
        wu = _integral(*data["up"], t0, t1) / vdd
        wd = _integral(*data["dn"], t0, t1) / vdd
        dv = float(np.interp(t1, *data["out"]) - np.interp(t0, *data["out"]))
        slots.append({"e": float(a[0] - g[0]), "code": code, "cal": cal, "q": dv * c, "w_up": wu, "w_dn": wd,
                      "late": int(np.interp(t1 - 5e-12, *data["late"]) > vdd / 2),
                      "early": int(np.interp(t1 - 5e-12, *data["early"]) > vdd / 2)})
    return slots


def _integral(t, v, t0, t1):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[m], [np.interp(t1, t, v)]))
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2)


def detector_params(slots, iup, idn, cal=None):
    """The detector's model parameters from its slots and the pump's currents at vmid:
    G, E0, T_RST, DZ, W0..W4, ECAL, WL, WE (see model/pfd.sv). All come from the up and dn
    widths: the charge read off the pump's output drifts by up to 0.06 fC a slot while the
    pump settles from its start (about 1.5 ps of e at ss), the widths do not. With `cal`
    (cal_search's result) the offset is the search deck's instead (with_search_offset)."""
    out = _width_params(slots, iup, idn)
    return out if cal is None else with_search_offset(out, cal, iup, idn)


def _width_params(slots, iup, idn):
    out = sweep_params(slots, iup, idn)
    g = out["PFD_G"]
    codes = {s["code"]: s for s in slots if s.get("inst", "").startswith("code")}
    for code in TRIMS:
        if code not in codes:
            raise ValueError(f"detector: no instance at trim code {code}")
    ref = codes[16]
    shift = {c: (s["e"] - ref["e"]) - ((s["w_up"] - s["w_dn"]) - (ref["w_up"] - ref["w_dn"])) / g
             for c, s in codes.items()}
    cals = [s for s in slots if s["cal"]]
    if not cals:
        raise ValueError("detector: no cal-mode comparison")
    cal = cals[-1]
    if cal["code"] != 16:
        raise ValueError("detector: the cal comparison is read at code 16")
    out.update({"PFD_W0": shift[17], "PFD_W1": shift[18], "PFD_W2": shift[20], "PFD_W3": shift[24],
                "PFD_W4": -shift[0], "PFD_ECAL": (cal["w_up"] - cal["w_dn"]) / g})
    return out


def sweep_params(slots, iup, idn):
    """The parameters that the e sweep at code 16 gives (G, E0, T_RST, DZ, WL, WE, and kq,
    e0, late_found, early_found as detector_params returns them): all that the loop needs
    while both trims are held at code 16 and cal is 0."""
    normal = [s for s in slots if s.get("inst") == "sweep"]
    if not normal:
        raise ValueError("detector: no comparison of the e sweep")
    big = [s for s in normal if 3.5e-12 < abs(s["e"]) <= 20.5e-12]   # the loop's range after a step
    g, e0w = line_fit([s["e"] for s in big], [s["w_up"] - s["w_dn"] for s in big])
    icp = (iup + idn) / 2
    t_rst = float(np.mean([min(s["w_up"], s["w_dn"]) for s in big]))
    small = [s for s in normal if abs(s["e"]) <= 5e-12]
    dz = max(0.0, float(np.mean([abs(s["e"] - e0w) - abs(s["w_up"] - s["w_dn"]) / abs(g) for s in small]))) if small else 0.0
    late, late_found = threshold_or_bound([s["e"] for s in normal], [s["late"] for s in normal])
    early, early_found = threshold_or_bound([-s["e"] for s in normal], [s["early"] for s in normal])
    early = -early
    # the model pumps (iup - idn) t_rst on top of G e_eff: its zero-charge e sits below E0
    e0q = e0w - (iup - idn) * t_rst / (iup * g)
    return {"PFD_G": g, "PFD_E0": e0w, "PFD_TRST": t_rst, "PFD_DZ": dz,
            "PFD_WL": late - e0w, "PFD_WE": e0w - early, "kq": icp * g, "e0": e0q,
            "late_found": late_found, "early_found": early_found}


# ---- the trim search on the detector's own path ---------------------------------------------

def cal_search(corner, tstep=spe.TSTEP):
    """The trim search in cal mode on each loop's path (bench spe's path deck: the upper half's,
    and the lower's with the halves' roles swapped), after the read-out's thresholds after a 0
    and after a 1, as the logic decides its bits. Returns {"u": half, "l": half, "thr", "thr1",
    "c_loop", "wall"} with half = {"code", "trials": [(code, dv per cycle), ...], "dv_final"}.
    At bench spe's step: at 2 ps the upper half's cycle at code 14 read +29 uV where 1 ps read
    -22 uV (tt), 0.6 of a code's step."""
    start = time.monotonic()
    nom = spe.Bench(corner, tstep=tstep)
    thr, _, _ = nom.readout(0)
    try:
        thr1, _, _ = nom.readout(1, steps=5, span=2e-3, center=thr)
    except spe.BenchError:
        # the latch's two thresholds lie more than 2 mV apart (bench spe, doubled wires at ss)
        thr1, _, _ = nom.readout(1, steps=7, span=8e-3, center=thr)
    out = {"thr": thr, "thr1": thr1, "c_loop": nom.c_loop}
    for half in ("u", "l"):
        code, trials, dv_final, _ = spe.Bench(corner, tstep=tstep, half=half).search(thr, spe.A_LAG_CAL, thr1)
        out[half] = {"code": code, "trials": trials, "dv_final": dv_final}
    out["wall"] = time.monotonic() - start
    return out


def charge_offset(p, code, q, iup, idn):
    """The cal-mode offset (s) under which the model's detector and pump (model/pfd.sv, cp.sv,
    currents at vmid) pump the charge q (C) in one comparison at trim `code`: e_eff inverted
    from q = Iup w_up - Idn w_dn, w_up,dn = T_RST + (G (|e_eff| - DZ))+, plus the code's shift
    (ECAL - s(code) = e_eff)."""
    g, t_rst, dz = p["PFD_G"], p["PFD_TRST"], p["PFD_DZ"]
    if not (g > 0 and iup > 0 and idn > 0):
        raise ValueError(f"no charge law with G {g}, up {iup} A, down {idn} A")
    extra = q - (iup - idn) * t_rst
    if extra > 0:
        e_eff = extra / (iup * g) + dz
    elif extra < 0:
        e_eff = extra / (idn * g) - dz
    else:
        e_eff = 0.0
    shift = sum(((code >> i) & 1) * p[f"PFD_W{i}"] for i in range(5)) - p["PFD_W4"]
    return e_eff + shift


def search_offsets(p, half, c_loop, iup, idn):
    """The offset (s) that each cycle of one half's search gives (charge_offset of its
    charge dv * c_loop at its code), and their mean. Returns (mean, [per cycle])."""
    pts = list(half["trials"])
    if half["code"] not in dict(pts):
        pts.append((half["code"], half["dv_final"]))
    if len(pts) < 2 or not all(np.isfinite(dv) for _, dv in pts):
        raise ValueError(f"search: {len(pts)} cycles, or a cycle with no charge")
    each = [charge_offset(p, code, dv * c_loop, iup, idn) for code, dv in pts]
    return float(np.mean(each)), each


def with_search_offset(p, cal, iup, idn):
    """The width-based parameters p with the detector's offset taken from the cal-mode search
    decks' charges (cal_search): ECAL the mean over both halves' cycles (the model has one
    detector offset; the halves' own are returned as ecal_u, ecal_l), E0 moved with it so that
    normal less cal mode stays the width runs', the window flags left where the width runs put
    them; q_read is the read-out's threshold as charge on the loop capacitor (the mean after a
    0 and after a 1; the comparator's offset less the preset's release step)."""
    out = dict(p)
    e_u, each_u = search_offsets(p, cal["u"], cal["c_loop"], iup, idn)
    e_l, each_l = search_offsets(p, cal["l"], cal["c_loop"], iup, idn)
    ecal = 0.5 * (e_u + e_l)
    d = ecal - p["PFD_ECAL"]
    # ECAL counts the other way from E0 (cal: e_eff = ECAL - s; normal: e_eff = e - E0 - s)
    out.update({"PFD_ECAL": ecal, "PFD_E0": p["PFD_E0"] - d, "e0": p["e0"] - d,
                "PFD_WL": p["PFD_WL"] + d, "PFD_WE": p["PFD_WE"] - d,
                "ecal_width": p["PFD_ECAL"], "ecal_u": e_u, "ecal_l": e_l,
                "ecal_spread": float(np.max(np.abs(np.r_[each_u, each_l] - ecal))),
                "q_read": 0.5 * (cal["thr"] + cal["thr1"]) * cal["c_loop"]})
    return out


# ---- comparator -----------------------------------------------------------------------------

def comparator(corner, reg):
    """Input offset (V, inp - inn at which out turns to 1) by 7 halvings over +-8 mV, each a
    2.3 ns run with one strobe at 1 ns (read 1.3 ns after it; the logic reads a
    reference cycle after); then the decision time (s) at +10 mV."""
    vmid = reg["vmid0"]
    body = f"""Vdd vdd 0 {{vdd}}
Vdrv vdrv 0 {{vdd}}
* strobe at 1 ns through a kit inverter; inp on the loop capacitor, preset until 0.7 ns
Vcks cks 0 pwl(0 {{vdd}} 0.995n {{vdd}} 1.005n 0)
Xck 0 vdrv cks clk INVx2_ASAP7_75t_L
Vp pre0 0 {vmid:.6f}
Vos pre pre0 dc 0
Vsw swc 0 pwl(0 1 0.7n 1 0.71n 0)
Spre pre inp swc 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=100 roff=1e13
Cp inp 0 {CTOT}
Vn inns 0 {vmid:.6f}
Rn inns inn {{100*kr}}
Xdut clk inp inn out vdd 0 cmp
Cl out 0 {{1f*kc}}
{UIC_SUPPLY}
.ic v(out)=0 v(xdut.outb)={{vdd}} v(inp)={vmid:.6f} v(inn)={vmid:.6f} v(clk)=0
+ v(xdut.xp)={{vdd}} v(xdut.xn)={{vdd}} v(xdut.ap)={{vdd}} v(xdut.an)={{vdd}} v(xdut.sc)=0.25
.control
let lo = -0.008
let hi = 0.008
let k = 0
while k lt 7
  let mid = (lo + hi)/2
  alter vos dc = $&mid
  tran 2p 2.3n uic
  let nn = length(v(out)) - 1
  let win = v(out)[nn] gt {corner.vdd / 2}
  set wv = "$&win"
  setplot const
  destroy all
  if $wv gt 0.5
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let cmp_off = (lo + hi)/2
print cmp_off
alter vos dc = 0.010
tran 2p 2.6n uic
meas tran tclk when v(clk)={corner.vdd / 2} rise=1
meas tran tout when v(out)={corner.vdd / 2} rise=1
let cmp_tdec = tout - tclk
print cmp_tdec
.endc
"""
    deck = simrun.write_deck(corner, "comparator", body)
    text, wall = simrun.run(deck)
    v = measure.meas_values(text, ["cmp_off", "cmp_tdec"])
    if abs(v["cmp_off"]) > 0.0079:
        raise ValueError(f"comparator: offset search ended at its bound ({v['cmp_off'] * 1e3:.2f} mV)")
    return {"CMP_OFF": v["cmp_off"], "CMP_TDEC": v["cmp_tdec"], "wall": wall}
