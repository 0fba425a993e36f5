#!/usr/bin/env python3
"""logic: the logic's self-checking bench around the model, and its reset test."""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
MODEL = "model/*.sv"
PARAMS = "tests/cases/model_{corner}.svh"
TIMEOUT_S = 600

ALL = CORNERS
TT = ("tt",)
# an 18 ps detector offset, once beyond the trim's reach at both ends (-16 / +12 ps);
# calibration sees it with the opposite sign to the loop's
TRIM_LOW = {"PFD_ECAL": -18e-12, "PFD_E0": 18e-12}
TRIM_HIGH = {"PFD_ECAL": 18e-12, "PFD_E0": -18e-12}
# the detector's window flags as specified (about 10 ps each way), for the w10_ cases: the
# committed sets' early window lies at or inside the locked phase error (doc/failures.md,
# model), so with them the flags never clear in lock
W10 = {"PFD_WL": 10e-12, "PFD_WE": 10e-12}
COMPARISONS = 32    # of each half, between the trim's release and its strobe


def set_values(text):
    """The `localparam real` values of a parameter set, by name."""
    pat = re.compile(r"^\s*localparam\s+real\s+(\w+)\s*=\s*([^;]+);", re.M)
    out = {}
    for name, value in pat.findall(text):
        try:
            out[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} in the parameter set is not a number: {value}")
    return out


def _get(p, *names):
    missing = [n for n in names if n not in p]
    if missing:
        raise BenchError("the parameter set holds no " + ", ".join(missing))
    return [p[n] for n in names]


def trim_reach(p):
    """The shift (s) of trim codes 0 and 31, the ends of the bank (model/pfd.sv)."""
    w0, w1, w2, w3, w4 = _get(p, "PFD_W0", "PFD_W1", "PFD_W2", "PFD_W3", "PFD_W4")
    return -w4, w0 + w1 + w2 + w3


def trim_margin(p):
    """How far past an end of the bank (s) a calibration offset must lie for the search to
    end on that code: the pump's mismatch through the reset width and the comparator's
    offset move the search's null, and two LSBs on top."""
    w0, t_rst, g, c, voff = _get(p, "PFD_W0", "PFD_TRST", "PFD_G", "CP_C", "CMP_OFF")
    iup, idn = _get(p, "CP_IUP_MID", "CP_IDN_MID")
    if min(iup, idn) <= 0 or g <= 0 or w0 <= 0:
        raise BenchError("the parameter set's pump, gain or trim LSB is not positive")
    pump = t_rst * abs(iup - idn) / (g * min(iup, idn))
    cmp_ = abs(voff) * c / (COMPARISONS * g * min(iup, idn))
    return pump + cmp_ + 2 * w0


def trim_past(end):
    """The detector's offsets past the bank's low (code 0) or high (code 31) end of the set
    it runs on; calibration sees the offset with the opposite sign to the loop's."""
    def values(p):
        lo, hi = trim_reach(p)
        ecal = lo - trim_margin(p) if end == 0 else hi + trim_margin(p)
        return {"PFD_ECAL": ecal, "PFD_E0": -ecal}
    return values


# name, plusargs, corner sets, parameters changed from the set's (a dict, or a function of
# the set's values that gives one)
CASES = [
    ("probe", "+case=probe", ALL, {}),
    ("cold_225", "+case=cold +fref_mhz=225", ALL, {}),
    ("cold_250", "+case=cold +fref_mhz=250", ALL, {}),
    ("cold_275", "+case=cold +fref_mhz=275", ALL, {}),
    ("sweep", "+case=sweep", ALL, {}),
    ("reach_ends", "+case=reach_ends", ALL, {}),
    ("out_of_band", "+case=out_of_band", ALL, {}),
    ("trim_0", "+case=trim +want_u=0 +want_l=0", TT, TRIM_LOW),
    ("trim_31", "+case=trim +want_u=31 +want_l=31", TT, TRIM_HIGH),
    ("trim_past_0", "+case=trim +want_u=0 +want_l=0", ALL, trim_past(0)),
    ("trim_past_31", "+case=trim +want_u=31 +want_l=31", ALL, trim_past(31)),
    ("stop_high", "+case=stop_high", TT, {}),
    ("stop_low", "+case=stop_low", TT, {}),
    ("short_half", "+case=short_half", TT, {}),
    ("lol_recal", "+case=lol_recal", TT, {}),
    ("lol_norecal", "+case=lol_norecal", TT, {}),
    ("regs", "+case=regs", TT, {}),
    ("acq_timeout", "+case=acq_timeout", TT, {}),
    ("w10_cold_225", "+case=cold +fref_mhz=225", ALL, W10),
    ("w10_cold_250", "+case=cold +fref_mhz=250", ALL, W10),
    ("w10_cold_275", "+case=cold +fref_mhz=275", ALL, W10),
    ("w10_reach_ends", "+case=reach_ends", ALL, W10),
    ("w10_trim_0", "+case=trim +want_u=0 +want_l=0", TT, {**TRIM_LOW, **W10}),
    ("w10_trim_31", "+case=trim +want_u=31 +want_l=31", TT, {**TRIM_HIGH, **W10}),
    ("w10_trim_past_0", "+case=trim +want_u=0 +want_l=0", ALL, lambda p: {**trim_past(0)(p), **W10}),
    ("w10_trim_past_31", "+case=trim +want_u=31 +want_l=31", ALL, lambda p: {**trim_past(31)(p), **W10}),
    ("w10_stop_high", "+case=stop_high", TT, W10),
    ("w10_stop_low", "+case=stop_low", TT, W10),
    ("w10_short_half", "+case=short_half", TT, W10),
    ("w10_lol_recal", "+case=lol_recal", TT, W10),
    ("w10_lol_norecal", "+case=lol_norecal", TT, W10),
    ("w10_regs", "+case=regs", TT, W10),
]

# Known misses, by case and corner: they run and print, and are counted apart from the
# failures; one that passes is reported. Their reasons are the bench's own findings.
LISTED = {
    ("trim_0", "tt"): "its 18 ps offset lies inside the 20 nm bank's reach, so the search "
                      "does not end at code 0; trim_past_0 takes the bank's end from the set",
    ("w10_trim_0", "tt"): "as trim_0",
}

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
RESULT = re.compile(r"^result (\S+) (pass|miss)$")
# $error and $fatal in Icarus, and vvp's own run-time errors; the model's assertions are
# counted by the bench itself, which excuses those during a disturbance it makes on purpose
ERROR = re.compile(r"^(ERROR|FATAL|VVP ERROR|Error)\b|%Error")


class BenchError(Exception):
    pass


def parse_run(text, case):
    """Figures, verdict and error lines of one run of tb/logic_tb.sv; a run that did not
    finish its case, or printed a figure that is not a number, is an error."""
    figures, errors, result = {}, [], None
    for n, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        m = RESULT.match(line)
        if m:
            if m.group(1) != case:
                raise BenchError(f"line {n}: result of case {m.group(1)}, expected {case}")
            result = m.group(2)
            continue
        if ERROR.search(line):
            errors.append(line)
            continue
        m = FIGURE.match(line)
        if m:
            try:
                value = float(m.group(2))
            except ValueError:
                raise BenchError(f"line {n}: {m.group(1)} is not a number: {m.group(2)}")
            figures.setdefault(m.group(1), []).append(value)
    if result is None:
        raise BenchError(f"case {case} printed no result line")
    if "checks_failed" not in figures:
        raise BenchError(f"case {case} printed no checks_failed")
    passed = result == "pass" and figures["checks_failed"] == [0.0] and not errors
    return {"passed": passed, "figures": figures, "errors": errors}


def override(text, values):
    """A parameter set's text with the named `localparam real` lines given new values; each
    name must stand on exactly one line."""
    for name, value in values.items():
        pat = re.compile(rf"^(\s*localparam\s+real\s+{name}\s*=\s*)[^;]+;", re.M)
        text, n = pat.subn(lambda m: f"{m.group(1)}{value:.9e};", text)
        if n != 1:
            raise BenchError(f"{name} is on {n} lines of the parameter set, not one")
    return text


def probe_args(figures):
    """The probe's bands as plusargs for the cases after it."""
    names = [f"fmid{b}" for b in range(8)] + ["fbot", "ftop"]
    missing = [n for n in names if len(figures.get(n, [])) != 1]
    if missing:
        raise BenchError("the probe printed no single " + ", ".join(missing))
    return [f"+{n}={figures[n][0]:.6g}" for n in names]


def parse_reset(text):
    """x_after_reset from tb/reset_tb.sv."""
    found = [FIGURE.match(line.strip()) for line in text.splitlines()]
    values = [m.group(2) for m in found if m and m.group(1) == "x_after_reset"]
    if len(values) != 1:
        raise BenchError("the reset test printed no single x_after_reset")
    try:
        return int(values[0])
    except ValueError:
        raise BenchError(f"x_after_reset is not a count: {values[0]}")


def summary(runs, x_after_reset, listed=None):
    """The bench's figures from every run: runs is a list of (name, corner, parsed); a run
    keyed in listed (name, corner) is a known miss and not a failure. A listed key that did
    not run is an error."""
    listed = listed or {}
    ran = {(name, corner) for name, corner, _ in runs}
    stale = sorted(k for k in listed if k not in ran)
    if stale:
        raise BenchError("listed misses that did not run: "
                         + ", ".join(f"{n} at {c}" for n, c in stale))
    out = {
        "failures": sum(1 for n, c, r in runs if not r["passed"] and (n, c) not in listed),
        "listed_misses": sum(1 for n, c, r in runs if not r["passed"] and (n, c) in listed),
        "listed_passes": sum(1 for n, c, r in runs if r["passed"] and (n, c) in listed),
        "cases": len(runs) + 1,
        "x_after_reset": x_after_reset,
    }
    if x_after_reset != 0:
        out["failures"] += 1
    oob = [r for name, _, r in runs if name == "out_of_band"]
    flags = [v for r in oob for v in r["figures"].get("calfail_flagged", [])]
    out["calfail_flagged"] = int(bool(oob) and len(flags) == len(oob) and all(v == 1 for v in flags))
    # lock from reset of each cold start that locked; the worst only when every one did
    for prefix in ("", "w10_"):
        colds = [(n, c, r) for n, c, r in runs if n.startswith(prefix + "cold_")]
        times = []
        for name, corner, r in colds:
            mhz = name.split("_")[-1]
            cycles = r["figures"].get("lock_cycles", [-1])[0]
            if cycles > 0 and "lock_us" in r["figures"]:
                out[f"{prefix}lock_cycles_{corner}_{mhz}"] = int(cycles)
                out[f"{prefix}lock_us_{corner}_{mhz}"] = r["figures"]["lock_us"][0]
                times.append(r["figures"]["lock_us"][0])
        if colds and len(times) == len(colds):
            out[f"{prefix}lock_us_worst"] = max(times)
    return out


def verdicts(runs, listed=None):
    """One line for each run that did not pass plainly: misses, listed misses with their
    reason, and listed misses that passed."""
    listed = listed or {}
    lines = []
    for name, corner, r in runs:
        key = (name, corner)
        if key in listed:
            what = "listed miss" if not r["passed"] else "listed miss now passes"
            lines.append(f"{what}: {name} at {corner} ({listed[key]})")
        elif not r["passed"]:
            lines.append(f"miss: {name} at {corner}")
    return lines


def run(cmd, cwd):
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"timed out: {' '.join(cmd)}")
    if p.returncode != 0:
        raise BenchError(f"exit {p.returncode}: {' '.join(cmd)}\n{p.stdout}{p.stderr}")
    return p.stdout + p.stderr


def main():
    t0 = time.time()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    rtl = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    model = sorted(str(p) for p in ROOT.glob(MODEL))
    if not rtl or not model:
        raise BenchError(f"no rtl/*.sv or no {MODEL}")

    reset_vvp = work / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(reset_vvp), str(ROOT / "tb/reset_tb.sv"), *rtl], work)
    text = run(["vvp", "-n", str(reset_vvp)], work)
    (work / "reset.log").write_text(text)
    x_after_reset = parse_reset(text)
    print(f"case reset_x: {'pass' if x_after_reset == 0 else 'miss'} ({x_after_reset} unknown output bits)")

    runs = []
    for corner in CORNERS:
        svh = ROOT / PARAMS.format(corner=corner)
        if not svh.is_file():
            raise BenchError(f"no model parameter set {svh}")
        base = svh.read_text()
        values = set_values(base)
        built = {}
        probed = []
        for name, args, corners, changed in CASES:
            if corner not in corners:
                continue
            if callable(changed):
                changed = changed(values)
            key = tuple(sorted(changed.items()))
            if key not in built:
                inc = work / f"params_{corner}_{len(built)}"
                inc.mkdir(exist_ok=True)
                (inc / "model_params.svh").write_text(override(base, changed))
                vvp = work / f"logic_tb_{corner}_{len(built)}.vvp"
                run(["iverilog", "-g2012", "-I", str(inc), "-o", str(vvp),
                     str(ROOT / "tb/logic_tb.sv"), *model, *rtl], work)
                built[key] = vvp
            text = run(["vvp", "-n", str(built[key]), *args.split(), *probed], work)
            (work / f"{name}_{corner}.log").write_text(text)
            case = args.split()[0].split("=", 1)[1]
            r = parse_run(text, case)
            runs.append((name, corner, r))
            fig = r["figures"]
            if name == "probe":
                probed = probe_args(fig)
            note = ", ".join(f"{k} {v[0]:g}" for k, v in fig.items()
                             if k in ("lock_cycles", "sweep_points", "relock_cycles", "lol_ns", "lol_cycles"))
            if "PFD_ECAL" in changed:
                note = ", ".join(x for x in (note, f"offset {changed['PFD_ECAL'] * 1e12:+.2f} ps") if x)
            listed = " (listed)" if (name, corner) in LISTED else ""
            print(f"case {name} at {corner}: {'pass' if r['passed'] else 'miss'}{listed}"
                  + (f" ({note})" if note else ""))
            for line in r["errors"][:3]:
                print(f"  {line}")

    for line in verdicts(runs, LISTED):
        print(line)
    for k, v in summary(runs, x_after_reset, LISTED).items():
        print(f"{k} = {v:.3f}" if isinstance(v, float) else f"{k} = {v}")
    print(f"wall_s = {time.time() - t0:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as e:
        print(f"logic bench: {e}", file=sys.stderr)
        sys.exit(1)
