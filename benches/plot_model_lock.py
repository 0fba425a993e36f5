#!/usr/bin/env python3
"""plot_model_lock: lock from reset of the logic around the real-number model, per reference cycle."""
import argparse
import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelsim  # noqa: E402

ROOT = modelsim.ROOT
FIELDS = ("t_ps", "rst_n", "phase", "band", "trim_u", "trim_l", "vctrl_u", "vctrl_l",
          "ne_u", "e_u_ps", "ne_l", "e_l_ps", "lock")
INTS = ("rst_n", "phase", "band", "trim_u", "trim_l", "ne_u", "ne_l")
# cmu_seq's ph_t
PHASES = ("reset", "ldo", "band search", "trim", "release", "loop", "fail", "again")
E_CLIP = 200.0       # ps; a run cut by a stop gives a meaningless e far outside


def read_trace(path):
    """The +trace file of benches/model_lock_tb.sv: {field: array}, one entry a reference
    rise. lock is 1.0, 0.0 or nan (x or z). ValueError on a missing file, a wrong header, a
    short or unparsed line, or no rise after the reset's release."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no trace file {path}")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != FIELDS:
        raise ValueError(f"{path}: the header is not '{' '.join(FIELDS)}'")
    cols = {name: [] for name in FIELDS}
    for n, line in enumerate(lines[1:], 2):
        w = line.split()
        if len(w) != len(FIELDS):
            raise ValueError(f"{path}:{n}: {len(w)} fields, not {len(FIELDS)}")
        try:
            for name, word in zip(FIELDS, w):
                if name == "lock":
                    if word not in ("0", "1", "x", "z"):
                        raise ValueError(word)
                    cols[name].append(float(word) if word in "01" else np.nan)
                elif name in INTS:
                    cols[name].append(int(word))
                else:
                    cols[name].append(float(word))
        except ValueError:
            raise ValueError(f"{path}:{n}: unparsed line '{line}'") from None
    out = {name: np.array(v, dtype=int if name in INTS else float) for name, v in cols.items()}
    if not np.any(out["rst_n"] == 1):
        raise ValueError(f"{path}: the reset is never released")
    if np.any(np.diff(out["t_ps"]) <= 0):
        raise ValueError(f"{path}: times do not rise")
    return out


def from_release(tr):
    """The trace from the first rise after the reset's release, with n (cycles from it) and,
    per half, e only in the cycles that gave a new one (nan elsewhere)."""
    first = int(np.argmax(tr["rst_n"] == 1))
    out = {name: v[first:] for name, v in tr.items()}
    out["n"] = np.arange(out["t_ps"].size)
    for half in ("u", "l"):
        ne, e = tr[f"ne_{half}"], tr[f"e_{half}_ps"]
        fresh = np.r_[False, np.diff(ne) > 0][first:]
        out[f"e_{half}_new"] = np.where(fresh, e[first:], np.nan)
    return out


def bench_lines(text):
    """R, L and F of the bench's printout: (t_release_ps, t_lock_ps, failures). ValueError when
    one is missing or lock fell again."""
    got = {}
    for line in text.splitlines():
        w = line.split()
        if len(w) == 2 and w[0] in ("R", "L", "U", "F"):
            got.setdefault(w[0], float(w[1]))
    for key, what in (("R", "no reset release"), ("L", "no lock"), ("F", "no end line")):
        if key not in got:
            raise ValueError(f"the lock bench printed {what}")
    if "U" in got:
        raise ValueError(f"lock fell again at {got['U']:.0f} ps")
    return got["R"], got["L"], int(got["F"])


def run(params, fref, work):
    """Compile and run the lock bench at fref (Hz) with the parameter include `params`;
    returns (trace dict, t_release_ps, t_lock_ps)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(params, work / "model_params.svh")
    vvp = modelsim.compile_tb(work, work, tb=modelsim.LOCK_TB, extra=sorted((ROOT / "rtl").glob("*.sv")),
                              name="model_lock_tb")
    trace = work / f"trace_{fref / 1e6:.0f}.txt"
    trace.unlink(missing_ok=True)
    text = modelsim.run_vvp(vvp, {"fref": fref, "trace": trace}, log=work / f"lock_{fref / 1e6:.0f}.log")
    t_rel, t_lock, failures = bench_lines(text)
    if failures:
        raise ValueError(f"{fref / 1e6:.0f} MHz: {failures} model assertions failed; see {work}")
    return read_trace(trace), t_rel, t_lock


def plot(runs, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(5, 1, figsize=(7.0, 9.0), sharex=True,
                             gridspec_kw={"height_ratios": [1.1, 0.8, 1.0, 1.2, 1.4]})
    ax_ph, ax_b, ax_t, ax_v, ax_e = axes
    colours = ("tab:blue", "tab:green", "tab:red")
    v_lo, v_hi = np.inf, -np.inf
    for (fref, tr, t_rel, t_lock), c in zip(runs, colours):
        r = from_release(tr)
        n = r["n"]
        tag = f"{fref / 1e6:.0f} MHz"
        n_lock = (t_lock - r["t_ps"][0]) * fref * 1e-12
        ax_ph.step(n, r["phase"], where="post", color=c, label=f"{tag}: lock at {(t_lock - t_rel) * 1e-6:.2f} us")
        unknown = np.isnan(r["lock"])
        ax_ph.step(n, np.where(unknown, np.nan, 6.6 + 0.6 * np.nan_to_num(r["lock"])), where="post",
                   color=c, lw=0.8)
        if unknown.any():
            ax_ph.plot(n[unknown], np.full(unknown.sum(), 7.8), "x", color=c, ms=2)
        ax_b.step(n, r["band"], where="post", color=c)
        ax_t.step(n, r["trim_u"], where="post", color=c, label=f"trim_u, {tag}")
        ax_t.step(n, r["trim_l"], where="post", color=c, ls="--", label=f"trim_l, {tag}")
        after = r["phase"] >= 2
        v_lo = min(v_lo, 1e3 * min(r["vctrl_u"][after].min(), r["vctrl_l"][after].min()))
        v_hi = max(v_hi, 1e3 * max(r["vctrl_u"][after].max(), r["vctrl_l"][after].max()))
        ax_v.plot(n, r["vctrl_u"] * 1e3, color=c, lw=1.0, label=f"vctrl_u, {tag}")
        ax_v.plot(n, r["vctrl_l"] * 1e3, color=c, lw=1.0, ls="--", label=f"vctrl_l, {tag}")
        for half, mk in (("u", "o"), ("l", "s")):
            e = np.clip(r[f"e_{half}_new"], -E_CLIP, E_CLIP)
            ax_e.plot(n, e, mk, color=c, ms=1.8, mfc="none" if half == "l" else c,
                      label=f"e_{half}, {tag}")
        for ax in axes:
            ax.axvline(n_lock, color=c, lw=0.6, ls=":")
    ax_ph.set_yticks(list(range(6)) + [6.6, 7.2, 7.8])
    ax_ph.set_yticklabels(list(PHASES[:6]) + ["lock 0", "lock 1", "lock x"], fontsize=6)
    ax_ph.set_ylim(-0.4, 8.2)
    ax_ph.legend(loc="lower right", fontsize=6)
    ax_ph.set_title(title, fontsize=8)
    ax_b.set_ylabel("band", fontsize=7)
    ax_b.set_yticks(range(0, 8))
    ax_b.set_ylim(-0.5, 7.5)
    ax_b.tick_params(labelsize=6)
    ax_t.set_ylabel("trim code", fontsize=7)
    ax_t.set_ylim(-1, 32)
    ax_t.legend(loc="upper right", fontsize=6, ncol=3)
    ax_v.set_ylim(v_lo - 5, v_hi + 5)
    ax_v.set_ylabel("vctrl (mV), from\nband search on", fontsize=7)
    ax_v.legend(loc="lower left", fontsize=6, ncol=3)
    ax_e.set_yscale("symlog", linthresh=1.0)
    ax_e.set_ylim(-1.2 * E_CLIP, 1.2 * E_CLIP)
    ax_e.axhline(0, color="0.6", lw=0.6)
    ax_e.set_ylabel(f"e (ps), clipped at +-{E_CLIP:.0f}", fontsize=7)
    ax_e.legend(loc="upper right", fontsize=6, ncol=3)
    ax_e.set_xlabel("reference cycles from the first rise after reset release; dotted: lock", fontsize=7)
    for ax in axes:
        ax.tick_params(labelsize=6)
        ax.grid(True, lw=0.3, color="0.85")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--params", default=str(ROOT / "tests/cases/model_tt.svh"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fref", default="225e6,250e6,275e6", help="reference frequencies (Hz), comma separated")
    parser.add_argument("--work", default=str(ROOT / "build/plots/model_lock"))
    parser.add_argument("--out", default=str(ROOT / "doc/lock_model_tt.png"))
    args = parser.parse_args(argv)
    if not Path(args.params).is_file():
        raise ValueError(f"no parameter set {args.params}")
    m = re.search(r"at corner (\w+)", Path(args.params).read_text())
    if not m or m.group(1) != args.corner:
        raise ValueError(f"{args.params} does not say it was generated at corner {args.corner}")
    runs = []
    for f in (float(x) for x in args.fref.split(",")):
        tr, t_rel, t_lock = run(args.params, f, Path(args.work) / args.corner)
        runs.append((f, tr, t_rel, t_lock))
        print(f"lock_{f / 1e6:.0f}mhz_us = {(t_lock - t_rel) * 1e-6:.4g}")
    title = (f"Bench model (model_lock_tb) at {args.corner}: the logic around the real-number model, "
             f"lock from reset\nparameters {Path(args.params).name}")
    plot(runs, args.out, title)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, modelsim.ModelError) as error:
        print(f"plot_model_lock: {error}", file=sys.stderr)
        sys.exit(1)
