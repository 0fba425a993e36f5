#!/usr/bin/env python3
"""Write tests/cases/model_{tt,ss,ff}.svh, the logic bench's parameter sets of the model, from
the model bench's run folders of the three corners (each holds the model_params.svh that the
bench wrote from its block runs on schematic transistors at that corner).

    python3 tests/cases/gen_model_params.py --stamp FILE        before the runs
    python3 tests/cases/gen_model_params.py --before FILE RUNS  after them

RUNS is the bench's folder of corner folders (make model-params: build/signoff/model3/spec/model).
Each set's header carries the sha256 of the sources it came from and each source's own digest;
tests/test_params_fresh.py fails when a committed set no longer matches the sources.
"""
import hashlib
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import modelparams  # noqa: E402

CORNERS = ("tt", "ss", "ff")
SELF = "tests/cases/gen_model_params.py"

# What makes the parameters: the cells as drawn (xschem netlists them; build/netlist is not
# hashed, since each netlist holds its clone's path), the composites the block runs include,
# the corners, and the scripts from benches/model.py's parameters() down to this copy.
SOURCE_GLOBS = ("cells/*/*.sch", "cells/*/*.sym", "spice/*.spice")
SOURCE_FILES = ("benches/model.py", "benches/blockruns.py", "benches/freerun.py", "benches/simrun.py",
                "benches/measure.py", "benches/modelparams.py", "benches/spe.py", "benches/mismatch.py",
                "signoff/clockmult.limits.toml", SELF)

_HASH = re.compile(r"^// sources sha256 ([0-9a-f]{64})$")
_SOURCE = re.compile(r"^// source ([0-9a-f]{64}) (\S+)$")


class StaleError(ValueError):
    pass


def sources(root=ROOT):
    """The inputs' repository-relative paths, sorted. FileNotFoundError when a glob finds
    nothing (a clone without cells would otherwise hash to a fresh-looking constant)."""
    root = Path(root)
    found = set(SOURCE_FILES)
    for pattern in SOURCE_GLOBS:
        matched = {p.relative_to(root).as_posix() for p in root.glob(pattern) if p.is_file()}
        if not matched and not pattern.endswith(".sym"):
            raise FileNotFoundError(f"{root}: no input matches {pattern}")
        found |= matched
    if not any(p.endswith(".sym") for p in found):
        raise FileNotFoundError(f"{root}: no device symbol under cells/")
    return sorted(found)


def digests(root=ROOT):
    """{path: sha256 hex of its bytes} over sources(root). FileNotFoundError for a missing one."""
    root = Path(root)
    out = {}
    for path in sources(root):
        f = root / path
        if not f.is_file():
            raise FileNotFoundError(f"{f}: an input of the parameter sets is missing")
        out[path] = hashlib.sha256(f.read_bytes()).hexdigest()
    return out


def source_hash(digs):
    """sha256 over `path NUL digest NL` in sorted path order, each digest the sha256 of the
    file's bytes."""
    h = hashlib.sha256()
    for path in sorted(digs):
        h.update(f"{path}\0{digs[path]}\n".encode())
    return h.hexdigest()


def header(digs):
    lines = [f"// sources sha256 {source_hash(digs)}"]
    lines += [f"// source {digs[p]} {p}" for p in sorted(digs)]
    return "\n".join(lines) + "\n"


def recorded(path):
    """(hash, {path: short digest}) from a set's header. ValueError when the set carries no
    hash, when its source lines do not hash to it, or when they are garbled."""
    total, digs = None, {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith("//"):
            break
        m = _HASH.match(line)
        if m:
            total = m.group(1)
        elif line.startswith("// source "):
            m = _SOURCE.match(line)
            if not m:
                raise ValueError(f"{path}: garbled source line {line!r}")
            digs[m.group(2)] = m.group(1)
    if total is None or not digs:
        raise ValueError(f"{path}: no sources hash in its header; regenerate it (tests/cases/README.md)")
    if source_hash(digs) != total:
        raise ValueError(f"{path}: its source lines do not hash to its recorded sha256 (edited by hand?)")
    return total, digs


def changed(old, new):
    """Paths whose digest differs, added or removed between two {path: digest} maps."""
    out = []
    for path in sorted(set(old) | set(new)):
        if path not in new:
            out.append(f"{path} (removed)")
        elif path not in old:
            out.append(f"{path} (added)")
        elif old[path] != new[path]:
            out.append(f"{path} (changed)")
    return out


def check(path, root=ROOT):
    """Raise StaleError naming the changed inputs when the set at `path` does not match the
    sources under `root`; ValueError / FileNotFoundError when the check cannot be made."""
    total, old = recorded(path)
    digs = digests(root)
    if source_hash(digs) != total:
        diff = changed(old, digs) or ["(none named; the hash differs)"]
        raise StaleError(f"{Path(path).name} is stale: " + ", ".join(diff))


def write_stamp(path, root=ROOT):
    """The inputs' digests before the runs, one `digest path` line each."""
    digs = digests(root)
    Path(path).write_text("".join(f"{d} {p}\n" for p, d in sorted(digs.items())))


def read_stamp(path):
    digs = {}
    for no, line in enumerate(Path(path).read_text().splitlines(), start=1):
        m = re.match(r"^([0-9a-f]{64}) (\S+)$", line)
        if not m:
            raise ValueError(f"{path}:{no}: not a `digest path` line")
        digs[m.group(2)] = m.group(1)
    if not digs:
        raise ValueError(f"{path}: empty stamp")
    return digs


def generate(runs, out_dir=HERE, before=None, root=ROOT):
    """Check each corner's model_params.svh (and that the bench ran to its end, its last
    figure wall_s in command.log) and copy it under lines that name its origin and its
    sources' hash. `before`: the stamp written ahead of the runs; a source the runs read that
    has changed since stops the set (this script itself may differ: the runs do not read it).
    A corner that is missing, or whose file lacks a parameter, stops the whole set: nothing is
    written unless all three are there."""
    digs = digests(root)
    if before is not None:
        moved = [p for p in changed(read_stamp(before), digs) if not p.startswith(SELF + " ")]
        if moved:
            raise StaleError("sources changed since the runs began: " + ", ".join(moved))
    texts = {}
    for corner in CORNERS:
        src = Path(runs) / corner / "model_params.svh"
        if not src.is_file():
            raise FileNotFoundError(f"{src}: no parameter set for corner {corner}; run the model bench there")
        log = Path(runs) / corner / "command.log"
        if not log.is_file() or not re.search(r"(?m)^wall_s = ", log.read_text()):
            raise ValueError(f"{log}: the model bench did not run to its end at corner {corner}")
        modelparams.read_svh(src)
        texts[corner] = src.read_text()
    written = []
    for corner, text in texts.items():
        dst = Path(out_dir) / f"model_{corner}.svh"
        dst.write_text(f"// generated by {SELF} from bench model's run at corner {corner}; do not edit\n"
                       + header(digs) + text)
        written.append(dst)
    return written


def main(argv):
    args = argv[1:]
    try:
        if len(args) == 2 and args[0] == "--stamp":
            write_stamp(args[1])
            print(f"wrote {args[1]}")
            return 0
        if len(args) != 3 or args[0] != "--before":
            print("usage: gen_model_params.py --stamp FILE | --before FILE RUNS", file=sys.stderr)
            return 2
        for path in generate(Path(args[2]), before=Path(args[1])):
            print(f"wrote {path}")
    except (OSError, ValueError) as err:
        print(f"gen_model_params: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
