"""Free-running and restarted upper halves at one corner, for the range and loop benches."""
import math

import numpy as np

import measure
import simrun

VMID = 0.35
TSTOP = 3.0e-9
TSKIP = 0.5e-9
T_FRUN = 0.2e-9      # the halves start stopped (a = 1) and frun starts them
# regulator load at the start: a running half's vreg current, 46 uA in the 4 GHz band at tt
I_HALF = 0.05e-3
T_RESTART = 0.5e-9   # the restarted deck's reference rise
T_HIGH = 2.7e-9      # long enough for 8 periods 30 % slower than the target


def half_lines(k, g, band, vctrl, vdd_net="vdd"):
    """A regulator (with an ammeter on its output), the half and its product loads for point
    k, as at the top level: a and gi each carry a combiner input, a 4-unit top wire and two cal
    muxes (one passing it to its level-up, one facing it with its off gate); the level-up's
    output the arming counter's clock load."""
    bits = [(band >> b) & 1 for b in (2, 1, 0)]
    return [
        f"Xldo{k} en vr{k} vmid{k} vlo{k} vhi{k} {vdd_net} 0 ldo",
        f"Vim{k} vr{k} vreg{k} 0",
        f"Xh{k} {g} vc{k} b2_{k} b1_{k} b0_{k} a{k} gi{k} vreg{k} 0 ghalf",
        f"Vc{k} vc{k} 0 {vctrl:.6f}",
        *(f"Vb{b}_{k} b{b}_{k} 0 " + ("{vdd}" if bit else "0") for b, bit in zip((2, 1, 0), bits)),
        f"Xmf{k} a{k} gi{k} 0 mf{k} vreg{k} vdd 0 calmux",
        f"Xmr{k} gi{k} a{k} 0 mr{k} vreg{k} vdd 0 calmux",
        f"Cwmf{k} mf{k} 0 {{0.6f*wire_k*kc}}",
        f"Cwmr{k} mr{k} 0 {{0.6f*wire_k*kc}}",
        f"Xlf{k} mf{k} fb{k} vreg{k} vdd 0 lvlup",
        f"Cfb{k} fb{k} 0 {{2f*kc}}",
        f"Xoc{k} a{k} vreg{k} ck{k} vreg{k} vdd 0 ocomb",
        f"Cck{k} ck{k} 0 {{2f*kc}}",
        f"Cwa{k} a{k} 0 {{0.6f*wire_k*kc}}",
        f"Xlg{k} mr{k} rf{k} vreg{k} vdd 0 lvlup",
        f"Crf{k} rf{k} 0 {{2f*kc}}",
        f"Xog{k} gi{k} vreg{k} cg{k} vreg{k} vdd 0 ocomb",
        f"Cwg{k} gi{k} 0 {{0.6f*wire_k*kc}}",
        f"Cwgg{k} {g} 0 {{0.6f*wire_k*kc}}",
    ]


def deck_body(points, start_ic, tstop=TSTOP, step="1p"):
    """Free-running halves, one per (band, vctrl) point, from their regulators' loaded
    operating point (start_ic); frun rises at T_FRUN and holds g high."""
    lines = ["Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
             f"Vfr fr 0 pwl(0 0 {T_FRUN:.4e} 0 {T_FRUN + 10e-12:.4e} {{vdd}})"]
    for k, (band, vctrl) in enumerate(points):
        lines += [f"Xrg{k} 0 fr g{k} gl{k} vdd 0 refgate", *half_lines(k, f"g{k}", band, vctrl)]
    vectors = " ".join(f"v(a{k}) v(vreg{k}) i(vim{k})" for k in range(len(points)))
    lines += [start_ic, OPTIONS, f".tran {step} {tstop:.4e}", ".control", f"save {vectors}", "run",
              f"wrdata free.txt {vectors}", ".endc"]
    return "\n".join(lines)


def start_all(corner, n, load=I_HALF):
    """.ic lines holding n regulators (xldo0.., output vr0..) at their operating point with a
    dc load and each half stopped (a = 1); and the regulator's levels."""
    _, levels = ldo_start(corner, "xldo", load)
    lines = []
    for k in range(n):
        lines.append(simrun.ic_lines(levels, "xldo", f"xldo{k}"))
        lines.append(f".ic v(vr{k})={levels['vreg']:.6g} v(vreg{k})={levels['vreg']:.6g} "
                     f"v(vmid{k})={levels['vmid']:.6g} v(vlo{k})={levels['vlo']:.6g} "
                     f"v(vhi{k})={levels['vhi']:.6g} v(a{k})={levels['vreg']:.6g}")
    return "\n".join(lines), levels


def periods(corner, points, name, step="1p", load=I_HALF, tstop=TSTOP, tskip=TSKIP):
    """Mean full period T (s) of a at each point, and the mean vreg seen there (V)."""
    result, vregs, _ = periods_currents(corner, points, name, step, load, tstop, tskip)
    return result, vregs


def periods_currents(corner, points, name, step="1p", load=I_HALF, tstop=TSTOP, tskip=TSKIP):
    """periods(), and each point's mean regulator output current (A)."""
    start_ic, _ = start_all(corner, len(points), load)
    deck = simrun.write_deck(corner, name, deck_body(points, start_ic, tstop=tstop, step=step),
                             composites=["ghalf"])
    simrun.run(deck, outputs=["free.txt"])
    names = [f"{kind}{k}" for k in range(len(points)) for kind in ("a", "vreg", "i")]
    data = measure.read_wrdata(corner.dir / "free.txt", names)
    result, vregs, amps = [], [], []
    for k in range(len(points)):
        t, v = data[f"a{k}"]
        _, vr = data[f"vreg{k}"]
        _, i = data[f"i{k}"]
        level = 0.5 * float(np.mean(vr[t > tskip]))
        rises = measure.crossings(t, v, level, "rise")
        rises = rises[rises > tskip]
        if len(rises) < 2:
            raise simrun.SimError(f"{name}: point {points[k]} gave {len(rises)} rising edges: the half does not run")
        result.append(float(np.mean(np.diff(rises))))
        vregs.append(2 * level)
        amps.append(measure.power(t, np.ones_like(t), -i, rises[0], rises[-1]))
    return result, vregs, amps


def restart_body(corner, band, volts, start_ic, vdd):
    """Upper halves restarted once by a reference rise through the kit's buffer and the
    reference gate, one per vctrl point, each on its own regulator."""
    ref = (f"0 0 {T_RESTART - 5e-12:.4e} 0 {T_RESTART + 5e-12:.4e} {vdd:.4g} "
           f"{T_RESTART + T_HIGH:.4e} {vdd:.4g}")
    lines = ["Vdd vdd 0 {vdd}", "Vrs vrs 0 {vdd}", "Ven en 0 {vdd}", f"Vrefs refs 0 pwl({ref})"]
    for k, v in enumerate(volts):
        lines += [f"Xrb{k} 0 vrs refs ref{k} BUFx4_ASAP7_75t_L",
                  f"Xrg{k} ref{k} 0 g{k} gl{k} vdd 0 refgate",
                  *half_lines(k, f"g{k}", band, v)]
    vectors = " ".join(f"v(gi{k}) v(a{k}) v(vreg{k}) i(vim{k})" for k in range(len(volts)))
    lines += [start_ic, OPTIONS, f".tran 1p {T_RESTART + T_HIGH - 0.1e-9:.4e}", ".control",
              f"save {vectors}", "run", f"wrdata restart.txt {vectors}", ".endc"]
    return "\n".join(lines)


def restarted(corner, band, volts, load=I_HALF):
    """Restarted halves in one band: for each vctrl, the time from gi's rise to a's 8th rise
    t8 (s), the mean regulator current while running and while stopped (A), and vreg (V)."""
    start_ic, _ = start_all(corner, len(volts), load)
    kit = kit_start(corner, "BUFx4_ASAP7_75t_L", "xrb0", 0)
    start_ic += "".join("\n" + kit.replace("xrb0.", f"xrb{k}.") for k in range(len(volts)))
    deck = simrun.write_deck(corner, "restart", restart_body(corner, band, volts, start_ic, corner.vdd),
                             composites=["ghalf"])
    simrun.run(deck, outputs=["restart.txt"])
    names = [f"{kind}{k}" for k in range(len(volts)) for kind in ("gi", "a", "vreg", "i")]
    return restart_times(measure.read_wrdata(corner.dir / "restart.txt", names), len(volts))


def restart_times(data, n, nth=measure.NTH_EDGE):
    """t8, running and stopped regulator current, vreg and the start latency against a's high
    phase L - H2 of each restarted point k < n from the restart deck's record (vectors gi<k>,
    a<k>, vreg<k>, i<k>)."""
    t8, i_run, i_stop, vregs, lmh = [], [], [], [], []
    for k in range(n):
        t, vr = data[f"vreg{k}"]
        level = 0.5 * float(np.mean(vr))
        gi = measure.crossings(*data[f"gi{k}"], level, "rise")
        gi = gi[gi > 0.5 * T_RESTART]
        rises = measure.crossings(*data[f"a{k}"], level, "rise")
        falls = measure.crossings(*data[f"a{k}"], level, "fall")
        if gi.size != 1:
            raise ValueError(f"restart point {k}: {gi.size} rises of gi, expected 1")
        rises = rises[rises > gi[0]]
        falls = falls[falls > gi[0]]
        if rises.size < nth or falls.size < nth:
            raise ValueError(f"restart point {k}: {rises.size} rises of a after the restart, expected {nth}")
        _, i = data[f"i{k}"]
        t8.append(float(rises[nth - 1] - gi[0]))
        i_run.append(measure.power(t, np.ones_like(t), -i, gi[0], rises[nth - 1]))
        i_stop.append(measure.power(t, np.ones_like(t), -i, 0.6 * gi[0], 0.9 * gi[0]))
        vregs.append(2 * level)
        # the start replaces a high phase of a (rise to fall): L - H2 lands on the handover
        high = falls[1:nth] - rises[:nth - 1]
        lmh.append(float(falls[0] - gi[0] - np.mean(high)))
    return np.array(t8), np.array(i_run), np.array(i_stop), np.array(vregs), np.array(lmh)


def fit_log_period(volts, periods_s):
    """Least-squares ln T = a + b*v. Returns (g, a, b) with g = -b = |d ln T / d vctrl| (1/V)."""
    b, a = np.polyfit(volts, np.log(periods_s), 1)
    return -b, a, b


def nearest_band(periods_at_mid, target):
    """The band whose period at vmid is nearest the target, on a log scale (ties: lower code)."""
    errors = [abs(math.log(t / target)) for t in periods_at_mid]
    return int(np.argmin(errors))


# ---- starting a deck from its operating point ------------------------------------------
# Each deck starts from its operating point with the analog blocks held (.ic) at their own
# loaded operating points and the halves stopped. Under uic instead, the devices' internal
# nodes start at 0 V and kick the regulator's pass gate by 0.6 V, the pumps' dump nodes by
# 30 mV and vctrl by 3 mV, which take 30-100 ns to settle. The operating point converges
# with the kit buffers held too and a 1 Gohm shunt on every node (1e12 leaves the dynamic
# nodes floating and fails at ff); the shunt draws under 0.7 nA a node.
OPTIONS = ".options rshunt=1e9"


def kit_start(corner, cell, under, level):
    """.ic lines holding the kit cell instance `under` (pins VSS VDD A Y) at its own operating
    point with its input at `level` (V)."""
    body = f"Vdd vdd 0 {{vdd}}\nVin in 0 {level:.6g}\nXk 0 vdd in out {cell}\nCout out 0 1f"
    values = simrun.operating_point(corner, f"op_{under.replace('.', '_')}", body)
    return simrun.ic_lines(values, "xk", under)


def ldo_start(corner, under, load=I_HALF):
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


# The pumps' current reference (scref) is switched once a reference cycle and has no operating
# point of its own: a deck starts it from its state at the end of a settled run at the same
# corner and fref (the slow nodes' mean over the last cycle).
FREF = 250e6
SCREF_SETTLE = 400e-9
SCREF_NODES = ("x", "mb", "nz", "mf", "nb", "vc", "vh", "ma", "at", "te", "sr", "su", "sl")
_scref_states = {}


def bias_diode(name, net):
    """A pump's bias diode (cp's N3: two 20 nm gates, junctions as drawn) as the load of a
    reference output with no pump on it."""
    inner = f"{name.lower()}_m"
    return (f"{name}a {net} {net} {inner} vdd pmos_lvt nfin=10 l=20n"
            " asej=0e-18 adej=2380e-18 psej=0e-9 pdej=820e-9\n"
            f"{name}b {inner} {net} vdd vdd pmos_lvt nfin=10 l=20n"
            " asej=2380e-18 adej=2380e-18 psej=820e-9 pdej=820e-9")


def ref_clock(fref, net="ref", drive="vdd"):
    """A reference clock `net` at fref: a pulse through two kit inverters on `drive`."""
    half = 0.5 / fref - 10e-12
    return [f"Vrc_{net} {net}_s 0 pulse(0 {{vdd}} 0.1n 10p 10p {half:.5e} {1 / fref:.5e})",
            f"Xrci_{net} 0 {drive} {net}_s {net}_b INVx2_ASAP7_75t_L",
            f"Xrcb_{net} 0 {drive} {net}_b {net} INVx2_ASAP7_75t_L"]


def scref_deck(fref=FREF, settle=SCREF_SETTLE, start=None):
    """The settling run's body: the reference at fref on its two bias diodes for `settle`,
    its slow nodes' and its upper output's means over the last cycle measured; from `start`
    ({node: volts} under xsc, a settled state of the same cell) where given, else from its
    operating point."""
    t_from = settle - 1 / fref
    meas = "\n".join(f".meas tran m_{n} avg v(xsc.{n}) from={t_from:.5e} to={settle:.5e}" for n in SCREF_NODES)
    lines = ["Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", *ref_clock(fref),
             "Xsc ref en ibu ibl vdd 0 scref",
             "Vmu ibu du 0", bias_diode("Nu", "du"), bias_diode("Nl", "ibl"),
             f".tran 1p {settle:.5e} 0 5p",
             f".meas tran m_ib avg i(vmu) from={t_from:.5e} to={settle:.5e}"]
    if start is not None:
        lines.append(simrun.ic_lines({k: v for k, v in start.items() if k.startswith("xsc.")}, "xsc", "xsc"))
    return "\n".join(lines) + "\n" + meas


def scref_state(corner, fref=FREF, transform=None, tag=None, start=None, settle=SCREF_SETTLE):
    """The reference's settled state at fref: {node: volts} of its slow nodes (mean over the
    last cycle, named under the instance xsc) and 'ib', the mean current of each output (A),
    each output on a pump's bias diode. `transform` (tagged `tag`) rewrites the deck's body as
    the caller's deck is rewritten, e.g. a mismatch seed's draws. With `start` (a settled state
    of the cell without the transform) the run starts there and settles for `settle`."""
    key = (corner.name, str(corner.dir), round(fref), tag)
    if key in _scref_states:
        return _scref_states[key]
    body = scref_deck(fref, settle, start)
    if transform is not None:
        body = transform(body)
    name = f"scref_{fref / 1e6:.0f}" + (f"_{tag}" if tag is not None else "")
    text, _ = simrun.run(simrun.write_deck(corner, name, body))
    names = [f"m_{n}" for n in SCREF_NODES] + ["m_ib"]
    v = measure.meas_values(text, names)
    state = {f"xsc.{n}": v[f"m_{n}"] for n in SCREF_NODES}
    state["ib"] = -v["m_ib"]
    _scref_states[key] = state
    return state


def scref_ic(corner, under, fref=FREF, transform=None, tag=None):
    """.ic lines starting the reference instance `under` settled at fref."""
    values = {k: v for k, v in scref_state(corner, fref, transform, tag).items() if k.startswith("xsc.")}
    return simrun.ic_lines(values, "xsc", under)


def cp_start(corner, under, vout, vmid, fref=FREF, ib_net=None):
    """.ic lines for the pump instance `under` from its operating point with out held at
    vout, no pulse, pumping enabled (both currents in the dump branch), its bias diode fed
    the reference's settled current at fref; with ib_net, that net's level too."""
    ib = scref_state(corner, fref)["ib"]
    body = f"""Vdd vdd 0 {{vdd}}
Vout out 0 {vout:.6f}
Vvp vp 0 {vmid:.6f}
Iib ib 0 {ib:.6e}
Xcp 0 0 vdd vdd vdd 0 vp ib out vdd 0 cp"""
    values = simrun.operating_point(corner, "cp_op", body)
    lines = simrun.ic_lines(values, "xcp", under)
    return lines + (f"\n.ic v({ib_net})={values['ib']:.6g}" if ib_net else "")
