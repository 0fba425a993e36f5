#!/usr/bin/env python3
"""Margins of the specification's rows at wire_k 1 and 2 (doc/margins.md)."""
import argparse
import csv
import datetime
import json
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/clockmult.limits.toml"
PROJECT = ROOT / "signoff/clockmult.toml"
HEADER = ["row", "where", "value", "unit", "netlist"]
# benches whose figures come from the real-number model, not from transistors
MODEL_BENCHES = {"model": "model", "logic": "model"}
NOT_RUN = "not run"


class SweepError(Exception):
    pass


def read_toml(path):
    path = Path(path)
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SweepError(f"{path}: {e}") from e


def spec_rows(conf, corners):
    """The [[spec]] entries of a configuration, each with the corners it holds at."""
    rows = []
    for s in conf.get("spec", []):
        bench = s["figure"].split(".")[0]
        rows.append({
            "name": s["name"], "figure": s["figure"], "bench": bench,
            "min": s.get("min"), "max": s.get("max"), "unit": s.get("unit", ""),
            "stretch": bool(s.get("stretch", False)), "about": s.get("about", ""),
            "corners": list(s.get("corners", corners)),
            "at": {k: float(v) for k, v in s.get("at", {}).items()},
        })
    return rows


def load_rows(path):
    """Rows of a configuration (its own [[spec]] entries and [[corner]] names)."""
    conf = read_toml(path)
    corners = [c["name"] for c in conf.get("corner", [])]
    if not corners:
        raise SweepError(f"{path}: no [[corner]]")
    rows = spec_rows(conf, corners)
    if not rows:
        raise SweepError(f"{path}: no [[spec]] rows")
    return corners, rows


def parse_where(text):
    """'tt wire_k=2.0' -> ('tt', {'wire_k': 2.0})"""
    parts = text.split()
    if not parts:
        raise SweepError(f"empty where: {text!r}")
    params = {}
    for p in parts[1:]:
        key, sep, val = p.partition("=")
        if not sep or not key:
            raise SweepError(f"unreadable where: {text!r}")
        try:
            params[key] = float(val)
        except ValueError as e:
            raise SweepError(f"unreadable where: {text!r}") from e
    return parts[0], params


def read_values(path, known=None):
    """values.csv of a signoff run -> {(row, corner, params): (value, unit, netlist)}.
    A missing, empty or garbled file, an unknown row or a repeated entry fails."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no values file")
    out = {}
    with open(path, newline="") as f:
        lines = list(csv.reader(f))
    if not lines or lines[0] != HEADER:
        raise SweepError(f"{path}: header is not {','.join(HEADER)}")
    for n, rec in enumerate(lines[1:], start=2):
        if len(rec) != len(HEADER):
            raise SweepError(f"{path}:{n}: {len(rec)} fields, not {len(HEADER)}")
        row, where, value, unit, netlist = rec
        if known is not None and row not in known:
            raise SweepError(f"{path}:{n}: unknown row {row!r}")
        try:
            v = float(value)
        except ValueError as e:
            raise SweepError(f"{path}:{n}: value {value!r} is not a number") from e
        if not math.isfinite(v):
            raise SweepError(f"{path}:{n}: value {value!r} is not finite")
        if known is not None and unit != known[row]["unit"]:
            raise SweepError(f"{path}:{n}: unit {unit!r}, row {row} is in {known[row]['unit']!r}")
        corner, params = parse_where(where)
        key = (row, corner, tuple(sorted(params.items())))
        if key in out:
            raise SweepError(f"{path}:{n}: {row} at {where} given twice")
        out[key] = (v, unit, netlist)
    if not out:
        raise SweepError(f"{path}: no figures")
    return out


def merge(tables, where):
    out = {}
    for t in tables:
        for k, v in t.items():
            if k in out:
                raise SweepError(f"{where}: {k[0]} at {k[1]} given by two runs")
            out[k] = v
    return out


def lookup(values, row, corner, wire_k):
    """The row's figure at the corner, with the row's own params and this wire_k."""
    want = dict(row["at"])
    want["wire_k"] = float(wire_k)
    for (name, c, params), rec in values.items():
        if name != row["name"] or c != corner:
            continue
        got = dict(params)
        got.setdefault("wire_k", 1.0)
        if got == want:
            return rec
    return None


def lookup_figure(values, rows_by_name, row, corner, wire_k):
    """The same bench figure at the corner and wire_k under another row's name (the
    *_wire2x rows read the range bench at wire_k 2): (record, that row's name) or None."""
    want = {k: v for k, v in row["at"].items() if k != "wire_k"}
    want["wire_k"] = float(wire_k)
    for (name, c, params), rec in values.items():
        other = rows_by_name.get(name)
        if other is None or other["figure"] != row["figure"] or c != corner:
            continue
        got = dict(params)
        got.setdefault("wire_k", 1.0)
        if got == want:
            return rec, name
    return None


def margin(row, value):
    """(margin in the row's unit, as % of the limit or None); None with no limit.
    Positive on the passing side; with both limits, the nearer one."""
    sides = []
    if row["max"] is not None:
        sides.append((row["max"] - value, row["max"]))
    if row["min"] is not None:
        sides.append((value - row["min"], row["min"]))
    if not sides:
        return None
    m, lim = min(sides, key=lambda s: s[0])
    share = m / abs(lim) * 100 if lim != 0 else None
    return m, share


def worst(pairs):
    """(corner, margin) pairs -> the pair of least margin; None margins are skipped."""
    pairs = list(pairs)
    best = None
    for corner, m in pairs:
        if m is None:
            continue
        if best is None or m < best[1]:
            best = (corner, m)
    return best


def worst_text(pairs):
    """The least margin and where, saying how many corners gave no figure."""
    pairs = list(pairs)
    w = worst(pairs)
    missing = sum(1 for _, m in pairs if m is None)
    if w is None:
        return NOT_RUN
    return f"{w[1]:+.4g} at {w[0]}" + (f" ({missing} not run)" if missing else "")


def source(row, rec):
    if rec is None:
        return None
    if row["bench"] in MODEL_BENCHES:
        return MODEL_BENCHES[row["bench"]]
    return rec[2]


def limit_text(row):
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}"
    if row["max"] is not None:
        return f"at most {row['max']:g}"
    if row["min"] is not None:
        return f"at least {row['min']:g}"
    return "no limit"


def fig(v):
    return f"{v:.4g}"


def margin_text(row, rec):
    if rec is None:
        return NOT_RUN
    m = margin(row, rec[0])
    if m is None:
        return "no limit"
    val, share = m
    s = f"{val:+.4g}"
    s += f" ({share:+.1f} %)" if share is not None else " (limit 0)"
    return s


def read_stamps(folder):
    """build/wires2x/started and ended: ISO times written by the make target."""
    folder = Path(folder)
    stamps = []
    for name in ("started", "ended"):
        p = folder / name
        if not p.is_file():
            raise SweepError(f"{p}: missing (the make target writes it)")
        try:
            stamps.append(datetime.datetime.fromisoformat(p.read_text().strip()))
        except ValueError as e:
            raise SweepError(f"{p}: unreadable time") from e
    if stamps[1] < stamps[0]:
        raise SweepError(f"{folder}: ended before it started")
    return stamps


def read_runs(folder):
    """Each run's record NAME.run (start=, end=, rc=) and its values file NAME/spec/values.csv."""
    folder = Path(folder)
    runs = []
    for rec in sorted(folder.glob("*.run")):
        fields = {}
        for line in rec.read_text().splitlines():
            k, sep, v = line.partition("=")
            if sep:
                fields[k.strip()] = v.strip()
        if not {"start", "end", "rc"} <= fields.keys():
            raise SweepError(f"{rec}: needs start=, end= and rc=")
        try:
            t0 = datetime.datetime.fromisoformat(fields["start"])
            t1 = datetime.datetime.fromisoformat(fields["end"])
            rc = int(fields["rc"])
        except ValueError as e:
            raise SweepError(f"{rec}: unreadable record") from e
        runs.append({**fields, "name": rec.stem, "start": t0, "end": t1, "minutes": (t1 - t0).total_seconds() / 60, "rc": rc,
                     "values": folder / rec.stem / "spec" / "values.csv"})
    if not runs:
        raise SweepError(f"{folder}: no run records (*.run)")
    return runs


def expected_runs(rows):
    """bench.corner for every bench that a row reads, at the corners its rows hold."""
    out = []
    for row in rows:
        for c in row["corners"]:
            name = f"{row['bench']}.{c}"
            if name not in out:
                out.append(name)
    return out


def w1_values_path(arg):
    p = Path(arg)
    if p.is_dir():
        p = p / "values.csv" if (p / "values.csv").exists() else p / "spec" / "values.csv"
    return p


def shown(path):
    """A path as the project names it: from its root, or from its build/ folder."""
    p = Path(path).resolve()
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        parts = p.parts
        return str(Path(*parts[parts.index("build"):])) if "build" in parts else p.name


def run_name(values_path):
    """The sign-off run that wrote a values file: its report.json's verdict, if it is there."""
    report = Path(values_path).resolve().parent.parent / "report.json"
    if report.is_file():
        try:
            verdict = json.loads(report.read_text()).get("verdict")
        except (OSError, ValueError):
            verdict = None
        if verdict:
            return f"a whole `signoff run`, verdict {verdict} in its report.json"
    return "a `signoff sim` run"


def write_margins(rows, w1_path, w1, w2_dir, w2, stamps, runs, out):
    when = datetime.datetime.fromtimestamp(Path(w1_path).stat().st_mtime, datetime.timezone.utc)
    t0, t1 = stamps
    lines = [
        "# Margins with every wire load doubled",
        "",
        f"Written by sweeps/margins.py from two runs. wire_k 1: `{shown(w1_path)}` of "
        f"{run_name(w1_path)}, written {when:%Y-%m-%d %H:%M} UTC. wire_k 2: the runs in "
        f"`{shown(w2_dir)}`, started {t0:%Y-%m-%d %H:%M}, ended {t1:%Y-%m-%d %H:%M} "
        f"({(t1 - t0).total_seconds() / 60:.0f} minutes of wall time).",
        "",
        "Margin: distance to the limit on the passing side, in the row's unit and as a share of the "
        "limit; negative when missed. Move: margin at wire_k 2 less margin at wire_k 1. From: "
        "schematic = schematic transistors; model = the real-number model (bench model: parameters "
        "from block runs on schematic transistors at that corner and wire_k; bench logic: the "
        "committed parameter sets in tests/cases, which wire_k does not reach). Rows defined at "
        "wire_k 2 (`*_wire2x`) read wire_k 2 in both columns. A figure that a run did not give is "
        "\"not run\". A 0/1 row that holds shows a margin of 0.",
        "",
        "| row | limit | unit | corner | wire_k 1 | margin | wire_k 2 | margin | move | from |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    summary = []
    by_name = {r["name"]: r for r in rows}
    borrowed = set()
    for row in rows:
        k1 = 2.0 if row["at"].get("wire_k") == 2.0 else 1.0
        name = row["name"] + (" (stretch)" if row["stretch"] else "")
        p1, p2 = [], []
        for c in row["corners"]:
            r1 = lookup(w1, row, c, k1)
            r2 = lookup(w2, row, c, 2)
            mark = ""
            if r2 is None:
                for values, run in ((w2, "wire_k 2 runs'"), (w1, "wire_k 1 run's")):
                    found = lookup_figure(values, by_name, row, c, 2)
                    if found:
                        r2, other = found
                        mark = " †"
                        borrowed.add(f"{row['name']} from the {run} {other}")
                        break
            m1 = margin(row, r1[0]) if r1 else None
            m2 = margin(row, r2[0]) if r2 else None
            p1.append((c, m1[0] if m1 else None))
            p2.append((c, m2[0] if m2 else None))
            if m1 and m2:
                move = f"{m2[0] - m1[0]:+.4g}"
            elif row["min"] is None and row["max"] is None:
                move = "no limit"
            else:
                move = "-"
            srcs = {s for s in (source(row, r1), source(row, r2)) if s}
            lines.append(
                f"| {name} | {limit_text(row)} | {row['unit']} | {c} | "
                f"{fig(r1[0]) if r1 else NOT_RUN} | {margin_text(row, r1)} | "
                f"{fig(r2[0]) + mark if r2 else NOT_RUN} | {margin_text(row, r2)} | {move} | "
                f"{' / '.join(sorted(srcs)) if srcs else '-'} |")
        if row["min"] is not None or row["max"] is not None:
            w_1, w_2 = worst(p1), worst(p2)
            summary.append(
                f"| {name} | {worst_text(p1)} | {worst_text(p2)} | "
                f"{f'{w_2[1] - w_1[1]:+.4g}' if w_1 and w_2 else '-'} |")
    if borrowed:
        lines += ["", "† the same bench figure at wire_k 2, given under another row or by the "
                  "wire_k 1 run: " + "; ".join(sorted(borrowed)) + "."]
    lines += ["", "## Least margin of each row over its corners", "",
              "| row | wire_k 1 | wire_k 2 | move |", "|---|---|---|---|", *summary]
    lines += ["", "## The wire_k 2 runs", "",
              "signoff sim exits 1 when a row is unmet, so exit status 1 is not by itself a failed "
              "simulation; a figure missing from a run is \"not run\" above.", "",
              "| run (bench.corner) | exit status | wall time |", "|---|---|---|"]
    for r in runs:
        lines.append(f"| {r['name']} | {r['rc']} | {r['minutes']:.1f} min |")
    have = {r["name"] for r in runs}
    for name in expected_runs(rows):
        if name not in have:
            lines.append(f"| {name} | {NOT_RUN} | - |")
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--w1", default=str(ROOT / "build/signoff/clockmult/spec/values.csv"),
                    help="the wire_k 1 run: its values.csv or its spec folder")
    ap.add_argument("--w2", default=str(ROOT / "build/wires2x"), help="make wires2x's folder")
    ap.add_argument("--limits", default=str(LIMITS))
    ap.add_argument("--project", default=str(PROJECT),
                    help="the configuration that adds the project's own rows ('' for none)")
    ap.add_argument("--out", default=str(ROOT / "doc/margins.md"))
    a = ap.parse_args(argv)
    try:
        corners, rows = load_rows(a.limits)
        if a.project:
            rows += spec_rows(read_toml(a.project), corners)
        known = {r["name"]: r for r in rows}
        w1_path = w1_values_path(a.w1)
        w1 = read_values(w1_path, known)
        stamps = read_stamps(a.w2)
        runs = read_runs(a.w2)
        w2 = merge([read_values(r["values"], known) for r in runs], a.w2)
        for (name, c, params) in w2:
            if dict(params).get("wire_k") != 2.0:
                raise SweepError(f"{a.w2}: {name} at {c} is not at wire_k 2")
        write_margins(rows, w1_path, w1, a.w2, w2, stamps, runs, a.out)
    except SweepError as e:
        print(f"margins: {e}", file=sys.stderr)
        return 1
    print(f"margins: wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
