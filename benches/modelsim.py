"""Icarus runs of the real-number model (model/*.sv) with a corner's model_params.svh.

The model's own loop run (benches/model_tb.sv) starts from the lock point that the
parameters give, as the loop bench starts its transistors from presets; the lock run
(benches/model_lock_tb.sv) closes the logic (rtl/cmu_ctrl.sv) around the model from reset.
A run that does not compile, stops early, or prints a line it should not raises ModelError.
Times in the testbenches are ps; in this module's arguments and results, s.
"""
import math
import re
import subprocess
from pathlib import Path

import numpy as np

import measure
import modelparams

ROOT = Path(__file__).resolve().parent.parent
MODEL = sorted((ROOT / "model").glob("*.sv"))
TB = ROOT / "benches" / "model_tb.sv"
LOCK_TB = ROOT / "benches" / "model_lock_tb.sv"
T0 = 1.0e-9            # the testbench's first reference rise
N_MULT = 16


class ModelError(RuntimeError):
    """A model run that did not compile or did not run to its end."""


def compile_tb(workdir, params_dir, tb=TB, extra=(), defines=None, name="model_tb"):
    """iverilog -g2012 the model and a testbench into workdir/NAME.vvp; returns its path.
    defines: {parameter: value} of the testbench's top (-P)."""
    workdir = Path(workdir)
    out = workdir / f"{name}.vvp"
    top = Path(tb).stem
    cmd = ["iverilog", "-g2012", "-I", str(params_dir), "-o", str(out)]
    for key, value in (defines or {}).items():
        cmd.append(f"-P{top}.{key}={value}")
    cmd += [str(p) for p in MODEL] + [str(p) for p in extra] + [str(tb)]
    try:
        done = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise ModelError("iverilog is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"iverilog of {name} did not finish in 120 s") from None
    if done.returncode != 0 or not out.is_file():
        raise ModelError(f"iverilog of {name} failed: " + (done.stderr or done.stdout).strip()[:800])
    return out


def run_vvp(vvp, plusargs, log=None, minutes=5):
    """vvp -n with +key=value arguments; returns stdout. ModelError on a non-zero exit, a
    time-out, a VVP error line, or no final 'F' line (the testbench's end)."""
    cmd = ["vvp", "-n", str(vvp)] + [f"+{k}={v}" for k, v in plusargs.items()]
    try:
        done = subprocess.run(cmd, capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise ModelError("vvp is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{Path(vvp).name} did not finish in {minutes} minutes") from None
    text = done.stdout + done.stderr
    if log:
        Path(log).write_text(" ".join(cmd) + "\n" + text)
    bad = [ln for ln in text.splitlines() if re.match(r"\s*(VVP ERROR|ERROR|%load|internal error)", ln)]
    if done.returncode != 0 or bad or not re.search(r"(?m)^F \d+$", text):
        raise ModelError(f"{Path(vvp).name} failed (exit {done.returncode}): " + "; ".join(bad[:3])
                         + (f"; see {log}" if log else ""))
    return text


def parse(text):
    """A testbench's printout: {'e_u': (t_start, e), 'e_l': (...), 'ck': rises, 'asserts':
    [lines], 'failures': n} with times in s."""
    e = {"u": ([], []), "l": ([], [])}
    ck, asserts, failures = [], [], None
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        try:
            if w[0] == "E" and len(w) == 4 and w[1] in e:
                e[w[1]][0].append(float(w[2]) * 1e-12)
                e[w[1]][1].append(float(w[3]) * 1e-12)
            elif w[0] == "C" and len(w) == 2:
                ck.append(float(w[1]) * 1e-12)
            elif w[0] == "F" and len(w) == 2:
                failures = int(w[1])
        except ValueError:
            raise ModelError(f"garbled testbench line: {line!r}") from None
        if line.startswith("MODEL ASSERT"):
            asserts.append(line.strip())
    if failures is None:
        raise ModelError("the testbench printed no failure count")
    return {"e_u": tuple(np.array(x) for x in e["u"]), "e_l": tuple(np.array(x) for x in e["l"]),
            "ck": np.array(ck), "asserts": asserts, "failures": failures}


# ---- the lock point that the parameters give --------------------------------------------

def trim_shift(p, code):
    """Ref-side delay (s) of a trim code, as model/pfd.sv: sum of bit weights, 0 at 16."""
    return sum(((code >> i) & 1) * p[f"PFD_W{i}"] for i in range(5)) - p["PFD_W4"]


def e_lock(p, code):
    """e (s) at which a half's comparison pumps no net charge, at vmid's currents."""
    iup, idn = p["CP_IUP_MID"], p["CP_IDN_MID"]
    return p["PFD_E0"] + trim_shift(p, code) - (iup - idn) * p["PFD_TRST"] / (iup * p["PFD_G"])


def vctrl_for(p, band, period):
    """vctrl (V) at which a restarted half of `band` runs at `period` (s), at vreg0."""
    y = math.log(period / p[f"TR_B{band}"])
    lo, hi = p["VC0"] - 1.0, p["VC0"] + 1.0
    if not modelparams.law_lnt(p, band, hi) <= y <= modelparams.law_lnt(p, band, lo):
        raise ValueError(f"band {band}'s law does not reach {period * 1e12:.1f} ps")
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if modelparams.law_lnt(p, band, mid) > y:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def lock_point(p, band, fref, duty, trim_u=16, trim_l=16):
    """(vctrl_u, vctrl_l) of the locked loop: each half's 8 periods and its start latency
    fill its part of the reference cycle plus its locked e: 8 T + dL = duty Tref + e."""
    tref = 1 / fref
    tu = (duty * tref + e_lock(p, trim_u) - p["HALF_DL"]) / 8
    tl = ((1 - duty) * tref + e_lock(p, trim_l) - p["HALF_DL"]) / 8
    return vctrl_for(p, band, tu), vctrl_for(p, band, tl)


def choose_band(p, fref):
    """The band the search keeps: free-running period at vc0 nearest 1/(16 fref), log scale."""
    target = 1 / (N_MULT * fref)
    errs = [abs(math.log(p[f"TF_B{b}"] / target)) for b in range(8)]
    return int(np.argmin(errs))


# ---- runs of the model's loop -----------------------------------------------------------

class Model:
    """One corner's model: its parameter folder and a work folder for the runs."""

    def __init__(self, params_dir, workdir):
        self.params_dir = Path(params_dir)
        self.workdir = Path(workdir)
        self.p = modelparams.read_svh(self.params_dir / "model_params.svh")
        self._vvp = {}
        self.failures = 0          # the model's assertions over every run
        self.assert_lines = []

    def collect(self, out, name):
        self.failures += out["failures"]
        self.assert_lines += [f"{name}: {line}" for line in out["asserts"]]

    def vvp(self, rip_pp=0.0, rip_f=10e6):
        key = (rip_pp, rip_f)
        if key not in self._vvp:
            name = f"model_tb_{len(self._vvp)}"
            self._vvp[key] = compile_tb(self.workdir, self.params_dir, defines={"RIP_PP": rip_pp, "RIP_F": rip_f},
                                        name=name)
        return self._vvp[key]

    def loop(self, fref, duty=0.5005, cycles=60, band=None, trims=(16, 16), step_at=None, step=0.0,
             print_from=0.0, rip_pp=0.0, rip_f=10e6, name="loop", vctrl0=None, extra=None):
        """The loop from its lock point (or from vctrl0) for `cycles` reference cycles; rising
        reference edges from cycle `step_at` on move by `step`; extra: more plusargs. Returns
        parse()'s dict plus band, tref and the reference rise times (s)."""
        band = choose_band(self.p, fref) if band is None else band
        vu, vl = lock_point(self.p, band, fref, duty, *trims) if vctrl0 is None else vctrl0
        tref = 1 / fref
        args = {"fref": fref, "duty": duty, "tstop": T0 + (cycles + 0.5) * tref, "band": band,
                "trim_u": trims[0], "trim_l": trims[1], "vu0": f"{vu:.6f}", "vl0": f"{vl:.6f}",
                "print_t": print_from}
        if step_at is not None:
            args.update(step_t=T0 + (step_at - 0.5) * tref, step=step)
        args.update(extra or {})
        text = run_vvp(self.vvp(rip_pp, rip_f), args, log=self.workdir / f"{name}.log")
        out = parse(text)
        self.collect(out, name)
        out.update(band=band, tref=tref, vctrl0=(vu, vl))
        rises = T0 + np.arange(cycles + 1) * tref
        if step_at is not None:
            rises[step_at:] += step
        out["ref"] = rises
        return out


def step_response(model, fref=250e6, duty=0.5005, band=None, trims=(16, 16), step=20e-12,
                  settle=30, cycles=8):
    """Each half's e (s) for `cycles` runs after a step of the rising reference edges by
    `step` (falling edges stay), from the model's lock after `settle` cycles. Cycle 0 of a
    half is its first run that starts at or after the first moved rising edge: the upper
    half's run started by it, the lower half's run started by the falling edge after it.
    Returns {'e_u': array, 'e_l': array, 'e_u_before': e, 'e_l_before': e, 'band': band}:
    the *_before values are each half's last run before cycle 0 (the lower half's, compared
    with the first moved edge, carries the step); runs_u, runs_l: e from two runs before cycle 0
    to the last, as bench loop's step_e.txt holds them."""
    out = model.loop(fref, duty, settle + cycles + 2, band, trims, step_at=settle, step=step, name="step")
    t_step = out["ref"][settle]
    res = {"band": out["band"]}
    for half in ("u", "l"):
        ts, e = out[f"e_{half}"]
        after = np.nonzero(ts >= t_step - 1e-12)[0]
        if after.size < cycles or after[0] < 2:
            raise ModelError(f"step response: {after.size} runs of half {half} after the step")
        res[f"e_{half}"] = e[after[:cycles]]
        res[f"e_{half}_before"] = float(e[after[0] - 1])
        res[f"runs_{half}"] = e[after[0] - 2:after[0] + cycles]
    return res


def edge_deviation_pp(t_a, t_b, limit):
    """Peak-to-peak (s) of t_a - t_b, two records of the same edges; ValueError when their
    counts differ or any pair is further apart than `limit` (an edge gained or lost)."""
    a = np.asarray(t_a, float)
    b = np.asarray(t_b, float)
    if a.size != b.size or a.size < 2:
        raise ValueError(f"{a.size} edges against {b.size}: not the same edges")
    d = a - b
    if np.any(np.abs(d) > limit):
        raise ValueError(f"edges {np.max(np.abs(d)) * 1e12:.1f} ps apart: not the same edges")
    return float(d.max() - d.min())


def supply_pp(model, fref, rip_pp=0.020, rip_f=10e6, settle_ns=60, ripple_cycles=2):
    """Peak-to-peak deviation (s) of the output's rising edges under a vdd ripple of rip_pp
    (V pk-pk) at rip_f, against the same run without it, over `ripple_cycles` ripple periods
    after `settle_ns`; the loop runs from lock throughout."""
    cycles = int(math.ceil((settle_ns * 1e-9 + ripple_cycles / rip_f) * fref)) + 1
    start = T0 + settle_ns * 1e-9
    quiet = model.loop(fref, cycles=cycles, print_from=start, name=f"quiet_{fref / 1e6:.0f}")
    noisy = model.loop(fref, cycles=cycles, print_from=start, rip_pp=rip_pp, rip_f=rip_f,
                       name=f"ripple_{fref / 1e6:.0f}")
    stop = T0 + (cycles - 1) / fref
    a = noisy["ck"][noisy["ck"] < stop]
    b = quiet["ck"][quiet["ck"] < stop]
    return ripple_deviation(a, b, 0.25 / (N_MULT * fref))


def ripple_deviation(t_noisy, t_quiet, limit):
    """edge_deviation_pp() of the rippled run against the quiet one. Where some pair lies
    further apart than `limit` (a quarter output period), or the rippled run gained or lost
    edges in the window (the loop slipped a period), the ripple moved the output at least that
    far, and `limit` is returned as the figure's floor. A record of fewer than two edges still
    raises ValueError."""
    if np.asarray(t_noisy).size < 2 or np.asarray(t_quiet).size < 2:
        raise ValueError("a ripple record holds fewer than two output edges")
    try:
        return edge_deviation_pp(t_noisy, t_quiet, limit)
    except ValueError:
        return float(limit)


def dj(model, fref, duty, settle=40, measured=10):
    """DJ (s): max - min output period over `measured` reference cycles after `settle`."""
    out = model.loop(fref, duty=duty, cycles=settle + measured + 2, print_from=T0 + (settle - 1) / fref,
                     name=f"dj_{duty:.4f}")
    t0, t1 = out["ref"][settle], out["ref"][settle + measured]
    per = measure.edges_per_cycle(out["ck"], out["ref"], t0, t1)
    if per.size != measured or np.any(per != N_MULT):
        raise ModelError(f"DJ run at duty {duty}: output edges per cycle {per.tolist()}")
    return measure.dj_pp(out["ck"], t0, t1)


P_TRIM, P_LOCK = 3, 4    # the sequencer's phases (rtl/cmu_seq.sv): the trim search, and lock after it


def trim_search(model, fref, rtl, tstop=4e-6):
    """The logic's trim search on the model: the lock testbench from reset with its trace,
    and the codes that trim_u and trim_l hold when the sequencer leaves the trim phase for
    lock. rtl: the logic's source files. Returns (code_u, code_l)."""
    vvp = compile_tb(model.workdir, model.params_dir, tb=LOCK_TB, extra=rtl, name="model_lock_tb")
    name = f"trim_{fref / 1e6:.0f}"
    trace = model.workdir / f"{name}_trace.txt"
    text = run_vvp(vvp, {"fref": fref, "tstop": tstop, "hold": 1, "trace": trace}, log=model.workdir / f"{name}.log")
    failures = re.findall(r"(?m)^F (\d+)$", text)
    model.collect({"failures": int(failures[-1]), "asserts": [ln.strip() for ln in text.splitlines()
                                                                if ln.startswith("MODEL ASSERT")]}, name)
    try:
        return trace_codes(trace.read_text())
    except FileNotFoundError:
        raise ModelError(f"{name}: the testbench wrote no trace") from None


def trace_codes(text):
    """(trim_u, trim_l) from the lock testbench's trace (one line a reference rise under a
    header of names): the codes of the first line in phase P_LOCK after a line in P_TRIM.
    ModelError for a missing column, a garbled line, or no trim phase ended by lock."""
    lines = [ln.split() for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise ModelError("the trace is empty")
    head = lines[0]
    try:
        col = {name: head.index(name) for name in ("phase", "trim_u", "trim_l")}
    except ValueError:
        raise ModelError(f"the trace's header {' '.join(head)!r} lacks phase, trim_u or trim_l") from None
    trimmed = False
    for no, words in enumerate(lines[1:], start=2):
        try:
            if len(words) != len(head):
                raise ValueError
            phase, tu, tl = (int(words[col[n]]) for n in ("phase", "trim_u", "trim_l"))
        except ValueError:
            raise ModelError(f"trace line {no} not understood: {' '.join(words)!r}") from None
        if phase == P_TRIM:
            trimmed = True
        elif trimmed and phase == P_LOCK:
            return tu, tl
        elif trimmed:
            raise ModelError(f"trace line {no}: the trim phase ended in phase {phase}, not lock")
    raise ModelError("the trace holds no trim phase ended by lock")


def lock_time(model, fref, rtl, tstop=6e-6, hold=32):
    """Lock from reset (s) with the logic around the model: the time from rst_n's release
    (a quarter reference cycle after a reference rise) to lock's rise, which must then hold
    for `hold` reference cycles. rtl: the logic's source files. Returns t (s)."""
    vvp = compile_tb(model.workdir, model.params_dir, tb=LOCK_TB, extra=rtl, name="model_lock_tb")
    name = f"lock_{fref / 1e6:.0f}"
    text = run_vvp(vvp, {"fref": fref, "tstop": tstop, "hold": hold}, log=model.workdir / f"{name}.log")
    got = {}
    for line in text.splitlines():
        w = line.split()
        if len(w) == 2 and w[0] in ("R", "L", "U", "X", "K"):
            got.setdefault(w[0], float(w[1]) * 1e-12)
    failures = re.findall(r"(?m)^F (\d+)$", text)
    model.collect({"failures": int(failures[-1]), "asserts": [ln.strip() for ln in text.splitlines()
                                                                if ln.startswith("MODEL ASSERT")]}, name)
    if "R" not in got:
        raise ModelError(f"{name}: the reset was never released")
    if "L" not in got:
        raise ModelError(f"{name}: no lock within {tstop * 1e6:.1f} us"
                         + (" (cal_fail raised)" if "K" in got else "") + f"; see {model.workdir / name}.log")
    if "U" in got:
        raise ModelError(f"{name}: lock fell at {got['U'] * 1e6:.3f} us after rising")
    return got["L"] - got["R"]
