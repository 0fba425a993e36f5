#!/usr/bin/env python3
"""loop: the whole clock multiplier closed on transistors at one corner.

Run by signoff as a command bench (signoff/clockmult.toml): bench `loop` is `--whole`, the whole
run on transistors; `make lock` runs it at tt. Bench `loop_two_run` (no option) is the
specification's two-run path, for a corner where the whole run would cost over 30 minutes.

1. Band and preset (free-running upper half with the regulator, no loop): each band's period at
   vmid, the band nearest 16x the reference kept (as the band search keeps the nearer), then
   three vctrl points in that band to fit ln T against vctrl; vctrl_lock is where T = Tref/16.
2. The loop: reference 250 MHz, duty 50.05 %, PWL through the kit's BUFx4 with 10 ps edges;
   ckout drives the kit's BUFx12f on its own supply into 20 fF; band and trims preset; frun
   holds both loops reset until just before the first reference rise; vctrl_u and vctrl_l start
   so that the upper half is about 30 ps slow and the lower about 30 ps fast. The run lasts
   --settle reference cycles, then --locked cycles that are measured.
3. Prints: locked, dj_pp_ps, spur_fref_dbc, spur_2fref_dbc, power_mw (the IP's supply only),
   e_u_ps and e_l_ps (mean e of each half over the measured cycles, at the flip-flop pins),
   e_u_worst_ps, e_l_worst_ps, edges_min/edges_max (output rising edges per reference cycle),
   fref_mhz, fout_ghz, band, g_per_v, k_loop, vctrl_lock_v and wall_s (the run's wall time).
   The two-run path prints the settling run's figures with _settle and the transistor run's
   without, and locked = 1 when the settling run locked and the transistor run holds 16 edges
   a cycle, |e| <= 20 ps, and corrects each half's e with the right sign every cycle.

Design options: --behav a,b (blocks replaced by their spice/behav stand-ins, for closing the
loop step by step), --cycles-only N (a short run of N cycles to measure the cost).
"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import freerun  # noqa: E402
import measure  # noqa: E402
import simrun  # noqa: E402

FREF = 250e6
DUTY = 0.5005
EDGE = 10e-12
N_MULT = 16
VMID = 0.35
VSPAN = (0.225, 0.475)
ICP = 50e-6
CLOOP = 600e-15
E_START = 30e-12  # starting phase error of each half, as the loop bench's stimulus states


def choose_band(corner, behav=()):
    """The band whose period at vmid is nearest Tref/16 (as the band search keeps the nearer),
    then three vctrl points in it fitted to ln T; vctrl_lock is where T = Tref/16."""
    target = 1 / (FREF * N_MULT)
    at_mid, _ = freerun.periods(corner, [(band, VMID) for band in range(8)], "bands", behav=behav)
    band = freerun.nearest_band(at_mid, target)
    volts = [VMID - 0.05, VMID, VMID + 0.05]
    tuned, _ = freerun.periods(corner, [(band, v) for v in volts], "tune", behav=behav)
    gline, a, b = freerun.fit_log_period(volts, tuned)
    v_lock = (math.log(target) - a) / b
    return band, at_mid, gline, v_lock


def loop_body(corner, band, vu, vl, cycles, start_ic, out="loop.txt"):
    """The closed-loop deck's body: stimulus, the top level, loads, run and saved vectors."""
    tref = 1 / FREF
    start = 0.5e-9
    ref = simrun.pwl_clock(tref, DUTY, EDGE, cycles + 1, start, corner.vdd)
    # frun holds both loops reset from the start and is released while ref is high, so that
    # the lower half's first run starts whole at the first ref fall and the upper half's at the
    # second ref rise (each arming block holds its pfd cleared until its own g rises). Released
    # while ref is low, the lower half would start mid-cycle: a 250 ps run compared as if whole
    # pumped its vctrl by about 130 mV (seen at tt).
    frun_off = start + 0.5 * DUTY * tref
    bits = [(band >> b) & 1 for b in (2, 1, 0)]
    trim = "Vtu4 tu4 0 {vdd}\nVtu3 tu3 0 0\nVtu2 tu2 0 0\nVtu1 tu1 0 0\nVtu0 tu0 0 0\n" \
           "Vtl4 tl4 0 {vdd}\nVtl3 tl3 0 0\nVtl2 tl2 0 0\nVtl1 tl1 0 0\nVtl0 tl0 0 0"
    tstop = start + (cycles + 0.25) * tref
    return f"""
* IP supply (measured), the reference driver's and the clock driver's own supplies
Vdd vdd 0 {{vdd}}
Vdrv vdrv 0 {{vdd}}
Vrefsup vrefsup 0 {{vdd}}
* reference: PWL, 10 ps edges, duty 50.05 %, through the kit's BUFx4 (the divide-by-two's driver)
Vrefs refs 0 pwl({ref})
Xrbuf 0 vrefsup refs ref BUFx4_ASAP7_75t_L
* controls: band preset, trims at code 16 (zero), pump on, no preset, no cal, regulator on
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
* the logic's inputs
Cpclk pclk 0 1f
* start: the regulator and the pumps from their own operating points, both halves stopped
* (a = 1), vctrl preset; the digital nodes settle under frun in the first reference cycle
{start_ic}
.ic v(xdut.vctrl_u)={vu:.6f} v(xdut.vctrl_l)={vl:.6f}
.tran 1.25p {tstop:.4e} uic
.control
run
wrdata {out} v(ref) v(ckout) v(xdut.a_u) v(xdut.a_l) v(xdut.gi_u) v(xdut.gi_l) v(xdut.vctrl_u) v(xdut.vctrl_l) v(vdd) i(vdd) v(xdut.vreg)
.endc
"""


def count_devices(path):
    """Transistors (N... instances) in the files that a deck includes."""
    text = Path(path).read_text()
    return sum(1 for line in text.splitlines() if re.match(r"(?i)^n\w*\s", line))


STAND_INS = ["ldo", "ghalf", "ocomb", "lvlup", "edgecnt", "pfd", "cp", "cmp", "div16"]
NAMES = ["ref", "ckout", "a_u", "a_l", "gi_u", "gi_l", "vctrl_u", "vctrl_l", "vdd", "ivdd", "vreg"]


def fitted_ghalf(corner, gline, v_lock):
    """The behavioural half with the transistor half's tuning law at this corner: T/2 = Tref/32
    at v_lock, |d ln T/d vctrl| = gline. Written into the run folder; returns its path."""
    text = (simrun.ROOT / "spice/behav/ghalf.spice").read_text()
    th0 = 1 / (2 * FREF * N_MULT)
    text = re.sub(r"th0=\S+ gline=\S+ v0=\S+", f"th0={th0:.6e} gline={gline:.6f} v0={v_lock:.6f}", text)
    path = corner.dir / "ghalf_fit.spice"
    path.write_text("* fitted at this corner by benches/loop.py from the free-running transistor half\n" + text)
    return path


def run_loop(corner, name, band, vu, vl, cycles, behav=(), first=()):
    """One closed-loop run; returns (wrdata dict, wall seconds)."""
    start_ic = ""
    if "ldo" not in behav:
        start_ic, levels = freerun.ldo_start(corner, "xdut.xldo")
        start_ic += f"\n.ic v(xdut.a_u)={levels['vreg']:.6g} v(xdut.a_l)={levels['vreg']:.6g}"
        if "cp" not in behav:
            start_ic += "\n" + freerun.cp_start(corner, "xdut.xcpu", vu, levels["vmid"])
            start_ic += "\n" + freerun.cp_start(corner, "xdut.xcpl", vl, levels["vmid"])
    body = loop_body(corner, band, vu, vl, cycles, start_ic, out=f"{name}.txt")
    files = list(first) + [f"spice/behav/{b}.spice" for b in behav if not (b == "ghalf" and first)]
    deck = simrun.write_deck(corner, name, body, first=files, replaced=behav,
                             composites=[c for c in ("ghalf", "div16", "edgecnt", "clockmult") if c not in behav])
    _, wall = simrun.run(deck, outputs=[f"{name}.txt"], minutes=150)
    return settled_part(measure.read_wrdata(corner.dir / f"{name}.txt", NAMES)), wall


T_SKIP = 0.3e-9  # the deck starts with uic: the drivers' first picoseconds are their start-up


def settled_part(data):
    """The record from T_SKIP on (before the first reference edge at 0.5 ns), so that the
    start-up glitches of the kit's buffers under uic are not taken for edges."""
    out = {}
    for name, (t, v) in data.items():
        keep = t >= T_SKIP
        if keep.sum() < 2:
            raise ValueError(f"{name}: the record ends before {T_SKIP:.3g} s")
        out[name] = (t[keep], v[keep])
    return out


def half_errors(data, vdd, cycles, first=None):
    """Window (t0, t1), the e of each half per run in it (s), and output edges per cycle."""
    vreg = float(np.mean(data["vreg"][1]))
    ref_r = measure.crossings(*data["ref"], vdd / 2, "rise")
    t0, t1 = measure.window(ref_r, cycles, first)
    e_u = measure.errors_in(*_errors(data, "u"), t0, t1)
    e_l = measure.errors_in(*_errors(data, "l"), t0, t1)
    counts = measure.edges_per_cycle(measure.crossings(*data["ckout"], vdd / 2, "rise"), ref_r, t0, t1)
    return (t0, t1), e_u, e_l, counts, vreg


def print_figures(pairs, suffix=""):
    for name, value in pairs:
        print(f"{name}{suffix} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--settle", type=int, default=10, help="reference cycles to settle")
    parser.add_argument("--check", type=int, default=3, help="settled cycles judged in the settling run")
    parser.add_argument("--locked", type=int, default=10, help="locked cycles measured")
    parser.add_argument("--whole", action="store_true",
                        help="one run on transistors from the +-30 ps start (settle + locked cycles)")
    parser.add_argument("--behav", default="", help="stand-ins for a whole run (design work)")
    parser.add_argument("--cycles-only", type=int, default=0)
    args = parser.parse_args(argv)
    corner = simrun.Corner()
    behav = [name for name in args.behav.split(",") if name]

    band, at_mid, gline, v_lock = choose_band(corner, behav)
    tref = 1 / FREF
    t_out = tref / N_MULT
    k_loop = 8 * gline * t_out * ICP / (CLOOP * corner.kc)
    dv = E_START / (8 * t_out * gline)  # e = 8 * T * gline * dv
    vu, vl = v_lock - dv, v_lock + dv   # upper slow (+e), lower fast (-e)
    print(f"band = {band}")
    for b, t in enumerate(at_mid):
        print(f"f_band{b}_vmid_ghz = {1e-9 / t:.4f}")
    print(f"g_per_v = {gline:.4f}")
    print(f"k_loop = {k_loop:.4f}")
    print(f"vctrl_lock_v = {v_lock:.5f}")

    if args.cycles_only:
        _, wall = run_loop(corner, "loop", band, vu, vl, args.cycles_only, behav)
        print(f"wall_s = {wall:.1f}")
        print(f"cycles_run = {args.cycles_only}")
        return 0

    if args.whole or behav:
        # The half restarted in the loop runs slower than the free-running half at the same
        # vctrl (about 2 % at tt), so the presets are set from a 2-cycle run of the loop itself:
        # the first whole run of each half gives its e, and vctrl moves by the fitted law.
        data, wall0 = run_loop(corner, "start", band, vu, vl, 2, behav)
        e_u0, e_l0 = first_errors(data, corner.vdd)
        vu += (e_u0 - E_START) / (8 * t_out * gline)
        vl += (e_l0 + E_START) / (8 * t_out * gline)
        print_figures([("e_u_preset1_ps", e_u0 * 1e12), ("e_l_preset1_ps", e_l0 * 1e12),
                       ("vctrl_u_start_v", vu), ("vctrl_l_start_v", vl), ("wall_start_s", wall0)])
        # one run from the +-30 ps start: the settling and the measured cycles together
        data, wall = run_loop(corner, "loop", band, vu, vl, args.settle + args.locked, behav)
        print(f"wall_s = {wall:.1f}")
        figures = measure.measure_loop(data, args.locked, corner.vdd, float(np.mean(data["vreg"][1])),
                                       upper=("gi_u", "a_u"), lower=("gi_l", "a_l"), supply=("vdd", "ivdd"))
        print_figures(figures)
        _, e_u, e_l, counts, _ = half_errors(data, corner.vdd, args.locked)
        print_figures([("e_u_ps", np.mean(e_u) * 1e12), ("e_l_ps", np.mean(e_l) * 1e12),
                       ("edges_min", counts.min()), ("edges_max", counts.max())])
        return 0

    # The two-run path, for a corner where the whole run would cost over 30 minutes.
    # Run 1, settling: behavioural stand-ins, the half fitted to the transistor half at this
    # corner; from the +-30 ps start, settle, then `check` cycles judged by the lock rule.
    fit = fitted_ghalf(corner, gline, v_lock)
    data, wall_a = run_loop(corner, "settle", band, vu, vl, args.settle + args.check, STAND_INS,
                            first=[fit])
    (t0, t1), e_u, e_l, counts, _ = half_errors(data, corner.vdd, args.check)
    ref_r = measure.crossings(*data["ref"], corner.vdd / 2, "rise")
    settled = measure.locked(measure.crossings(*data["ckout"], corner.vdd / 2, "rise"), ref_r,
                             _errors(data, "u"), _errors(data, "l"), t0, t1, args.check)
    t, v_u = data["vctrl_u"]
    _, v_l = data["vctrl_l"]
    vu1, vl1 = float(np.interp(t1, t, v_u)), float(np.interp(t1, t, v_l))
    print_figures([("locked_settle", settled), ("e_u_settle_ps", np.mean(e_u) * 1e12),
                   ("e_l_settle_ps", np.mean(e_l) * 1e12), ("vctrl_u_settled_v", vu1),
                   ("vctrl_l_settled_v", vl1), ("wall_settle_s", wall_a)])

    # Run 2, transistors alone, started in lock (vctrl from run 1): one reference cycle under
    # frun, then `locked` cycles measured: the count, the sign of the correction, DJ, spurs,
    # power and e at the flip-flop pins.
    data, wall_b = run_loop(corner, "loop", band, vu1, vl1, args.locked + 2)
    figures = dict(measure.measure_loop(data, args.locked, corner.vdd, float(np.mean(data["vreg"][1])),
                                        upper=("gi_u", "a_u"), lower=("gi_l", "a_l"),
                                        supply=("vdd", "ivdd"), first=1))
    _, e_u, e_l, counts, _ = half_errors(data, corner.vdd, args.locked, first=1)
    count_ok = int(counts.size == args.locked and np.all(counts == measure.EDGES_PER_CYCLE))
    sign_ok = int(measure.corrects(e_u) and measure.corrects(e_l))
    in_range = int(np.all(np.abs(np.concatenate([e_u, e_l])) <= measure.LOCK_E_MAX))
    figures.pop("locked", None)
    print_figures(figures.items())
    print_figures([("e_u_ps", np.mean(e_u) * 1e12), ("e_l_ps", np.mean(e_l) * 1e12),
                   ("e_u_first_ps", e_u[0] * 1e12), ("e_u_last_ps", e_u[-1] * 1e12),
                   ("e_l_first_ps", e_l[0] * 1e12), ("e_l_last_ps", e_l[-1] * 1e12),
                   ("edges_min", counts.min()), ("edges_max", counts.max()),
                   ("count_ok", count_ok), ("correction_ok", sign_ok), ("wall_s", wall_b),
                   ("wall_total_s", wall_a + wall_b)])
    print(f"locked = {int(settled and count_ok and sign_ok and in_range)}")
    return 0


def first_errors(data, vdd):
    """e (s) of each half's first whole run: the lower half's from the first reference fall,
    the upper half's from the second reference rise (frun is released while ref is high)."""
    ref_r = measure.crossings(*data["ref"], vdd / 2, "rise")
    ref_f = measure.crossings(*data["ref"], vdd / 2, "fall")
    if len(ref_r) < 2 or len(ref_f) < 1:
        raise ValueError("the start run holds too few reference edges")
    found = []
    for half, start in (("u", ref_r[1]), ("l", ref_f[0])):
        t_g, e = _errors(data, half)
        k = int(np.argmin(np.abs(t_g - start)))
        if abs(t_g[k] - start) > 0.1e-9 or not np.isfinite(e[k]):
            raise ValueError(f"the start run shows no whole first run of the {half} half")
        found.append(float(e[k]))
    return found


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
    except (simrun.SimError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
