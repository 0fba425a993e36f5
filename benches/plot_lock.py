#!/usr/bin/env python3
"""plot_lock: the loop run's e per half and vctrl against time (usage: plot_lock.py RUN_FOLDER OUT.png)."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

NAMES = ["ref", "ckout", "a_u", "a_l", "gi_u", "gi_l", "vctrl_u", "vctrl_l", "vdd", "ivdd", "vreg"]
FREF = 250e6
AGREE = 0.01e-12     # the plot's e against the bench's step_e.txt


def lock_series(data):
    """(t_u, e_u, t_l, e_l) in s: each half's e at the start of each of its runs."""
    _, vreg = data["vreg"]
    half = 0.5 * float(np.mean(vreg))
    rise = {name: measure.crossings(*data[name], half, "rise") for name in ("gi_u", "gi_l", "a_u", "a_l")}
    t_u, e_u = measure.phase_errors(rise["gi_u"], rise["a_u"], rise["gi_l"])
    t_l, e_l = measure.phase_errors(rise["gi_l"], rise["a_l"], rise["gi_u"])
    return t_u, e_u, t_l, e_l


def read_figures(path, names):
    """{name: value} of the `name = value` lines of a bench's command.log; ValueError for a
    missing file or name, or a value that is not a number."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no {path}")
    got = {}
    for line in path.read_text(errors="replace").splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        if m and m.group(1) in names:
            try:
                got[m.group(1)] = float(m.group(2))
            except ValueError:
                raise ValueError(f"{path}: {m.group(1)} = {m.group(2)} is not a number") from None
    lost = [n for n in names if n not in got]
    if lost:
        raise ValueError(f"{path} holds no {', '.join(lost)}")
    return got


def read_step_e(path):
    """step_e.txt of the loop bench: (n, e_u, e_l), cycles from the step and e in s.
    ValueError for a missing file, a wrong header, a short or unparsed row, or cycles that
    are not consecutive and through 0."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no {path}")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if not lines or lines[0] != ["cycle", "e_u_ps", "e_l_ps"]:
        raise ValueError(f"{path}: the header is not 'cycle e_u_ps e_l_ps'")
    rows = []
    for no, w in enumerate(lines[1:], 2):
        try:
            if len(w) != 3:
                raise ValueError
            rows.append((int(w[0]), float(w[1]), float(w[2])))
        except ValueError:
            raise ValueError(f"{path}:{no}: unparsed row '{' '.join(w)}'") from None
    if not rows:
        raise ValueError(f"{path}: no rows")
    n = np.array([r[0] for r in rows])
    e = np.array([r[1:] for r in rows]) * 1e-12
    if np.any(np.diff(n) != 1) or not n[0] <= 0 <= n[-1] or not np.all(np.isfinite(e)):
        raise ValueError(f"{path}: cycles {n.tolist()} are not consecutive through 0, or an e is not finite")
    return n, e[:, 0], e[:, 1]


def run2_plan(folder):
    """Run 2 of the loop bench's two-run path: (first, stepped, figures). first: the record's
    reference rise that starts the measured cycles; stepped: the first moved rise."""
    figs = read_figures(Path(folder) / "command.log", ("settle_cycles_run2", "cycles_run2", "e_u_ps", "e_l_ps",
                                                       "locked"))
    n, _, _ = read_step_e(Path(folder) / "step_e.txt")
    first = 1 + int(figs["settle_cycles_run2"])
    stepped = int(figs["cycles_run2"]) - int(np.sum(n >= 0))
    if stepped <= first:
        raise ValueError(f"{folder}: the step at rise {stepped} comes before the measured cycles at {first}")
    return first, stepped, figs


def step_points(data, n, stepped, t_u, e_u, t_l, e_l):
    """Each half's run of each step_e cycle, as in loop.step_errors: the upper half's run that
    starts after rise stepped+k, the lower half's after the fall in that cycle. Returns
    (tu, eu, tl, el) of those runs, in s."""
    vdd = float(np.max(data["ref"][1]))
    ref_r = measure.crossings(*data["ref"], vdd / 2, "rise")
    ref_f = measure.crossings(*data["ref"], vdd / 2, "fall")
    out = []
    for t_g, e, half in ((t_u, e_u, "u"), (t_l, e_l, "l")):
        tt, ee = [], []
        for k in n:
            i = stepped + k
            if i + 1 >= ref_r.size:
                raise ValueError(f"the record ends before reference rise {i + 1}")
            start = ref_r[i] if half == "u" else ref_f[(ref_f > ref_r[i]) & (ref_f < ref_r[i + 1])][0]
            runs = np.nonzero((t_g > start) & (t_g < start + 0.25 / FREF))[0]
            if runs.size != 1:
                raise ValueError(f"the {half} half has {runs.size} runs after reference edge {start:.4g} s")
            tt.append(t_g[runs[0]])
            ee.append(e[runs[0]])
        out += [np.array(tt), np.array(ee)]
    return tuple(out), ref_r


def plot_run2(folder, out, title=None):
    """Run 2 of the loop bench: e per half per run with the step's cycles from step_e.txt
    over them, and vctrl per half; the step and the measured cycles marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    first, stepped, figs = run2_plan(folder)
    n, s_u, s_l = read_step_e(folder / "step_e.txt")
    data = measure.read_wrdata(folder / "loop.txt", NAMES)
    t_u, e_u, t_l, e_l = lock_series(data)
    (tu, eu, tl, el), ref_r = step_points(data, n, stepped, t_u, e_u, t_l, e_l)
    for half, got, want in (("upper", eu, s_u), ("lower", el, s_l)):
        if np.any(~np.isfinite(got)) or np.max(np.abs(got - want)) > AGREE:
            raise ValueError(f"the {half} half's e from loop.txt ({np.round(got * 1e12, 3).tolist()} ps) is not "
                             f"step_e.txt's ({np.round(want * 1e12, 3).tolist()} ps)")
    t_step, t_meas = ref_r[stepped], (ref_r[first], ref_r[stepped - 1])
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    ku, kl = np.isfinite(e_u) & (t_u > 0.4e-9), np.isfinite(e_l) & (t_l > 0.4e-9)
    ax1.plot(t_u[ku] * 1e9, e_u[ku] * 1e12, "o-", ms=3, color="tab:blue", label="upper half, each run")
    ax1.plot(t_l[kl] * 1e9, e_l[kl] * 1e12, "s-", ms=3, color="tab:orange", label="lower half, each run")
    ax1.plot(tu * 1e9, eu * 1e12, "o", ms=7, mfc="none", color="k", label="step_e.txt, cycles "
             f"{n[0]} to {n[-1]}")
    ax1.plot(tl * 1e9, el * 1e12, "s", ms=7, mfc="none", color="k")
    ax1.axhline(0, color="0.6", lw=0.8)
    ax1.set_ylabel("e at the flip-flop pins (ps)")
    t, vu = data["vctrl_u"]
    _, vl = data["vctrl_l"]
    ax2.plot(t * 1e9, vu * 1e3, lw=0.8, color="tab:blue", label="vctrl_u")
    ax2.plot(t * 1e9, vl * 1e3, lw=0.8, color="tab:orange", label="vctrl_l")
    ax2.set_ylabel("vctrl (mV)")
    for ax in (ax1, ax2):
        ax.axvspan(t_meas[0] * 1e9, t_meas[1] * 1e9, color="0.92", lw=0)
        ax.axvline(t_step * 1e9, color="tab:red", lw=1.0, ls="--")
    ax1.text(t_step * 1e9 - 3, ax1.get_ylim()[1], "+20 ps step of\nthe rising edges", color="tab:red",
             fontsize=6, va="top", ha="right")
    ax1.text(t_meas[0] * 1e9, ax1.get_ylim()[0], f" measured cycles: e_u {figs['e_u_ps']:.2f} ps, "
             f"e_l {figs['e_l_ps']:.2f} ps", fontsize=6, va="bottom")
    ax1.legend(loc="upper left", fontsize=6)
    ax2.legend(loc="best", fontsize=6)
    ax1.set_title(title or f"Bench loop at {folder.name}, run 2, schematic transistors: from run 1's "
                           "last vctrl,\nthen a +20 ps step of the rising reference edges", fontsize=8)
    ax2.set_xlabel("time (ns)")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder")
    parser.add_argument("out")
    parser.add_argument("--title")
    parser.add_argument("--run2", action="store_true",
                        help="the two-run path's transistor run: loop.txt, step_e.txt and command.log")
    args = parser.parse_args(argv)
    if args.run2:
        plot_run2(args.folder, args.out, args.title)
        return 0
    title = args.title or "Bench loop at tt, schematic transistors: from the presets, +20 ps step of the rising " \
                          "reference edges"
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = [(name, label) for name, label in (("settle", "settling run, behavioural stand-ins"),
                                              ("loop", "whole loop on transistors"))
            if (Path(args.folder) / f"{name}.txt").is_file()]
    if not runs:
        raise ValueError(f"{args.folder} holds neither settle.txt nor loop.txt")
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    offset = 0.0
    for name, label in runs:
        data = measure.read_wrdata(Path(args.folder) / f"{name}.txt", NAMES)
        t_u, e_u, t_l, e_l = lock_series(data)
        keep_u, keep_l = t_u > 0.4e-9, t_l > 0.4e-9   # runs before the loops' release
        ax1.plot((t_u[keep_u] + offset) * 1e9, e_u[keep_u] * 1e12, "o-", ms=3, label=f"upper half, {label}")
        ax1.plot((t_l[keep_l] + offset) * 1e9, e_l[keep_l] * 1e12, "s-", ms=3, label=f"lower half, {label}")
        t, vu = data["vctrl_u"]
        _, vl = data["vctrl_l"]
        ax2.plot((t + offset) * 1e9, vu * 1e3, lw=0.8, label=f"vctrl_u, {name}")
        ax2.plot((t + offset) * 1e9, vl * 1e3, lw=0.8, label=f"vctrl_l, {name}")
        offset += t[-1]
    ax1.axhline(0, color="0.6", lw=0.8)
    ax1.set_ylabel("e at the flip-flop pins (ps)")
    ax1.legend(loc="best", fontsize=6)
    ax1.set_title(title, fontsize=8)
    ax2.set_xlabel("time (ns)" + ("; the transistor run is drawn after the settling run" if len(runs) > 1 else ""))
    ax2.set_ylabel("vctrl (mV)")
    ax2.legend(loc="best", fontsize=6)
    fig.tight_layout()
    fig.savefig(args.out, dpi=90)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        sys.exit(1)
