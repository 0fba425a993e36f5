"""One ngspice run of a command bench, and what it wrote."""
import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ngspice prints these when a run's results are worthless (ASAP7 may abort with exit code 0).
# "singular matrix" alone is a warning that gmin stepping resolves; a run that it stops
# ends with "timestep too small" or "could not be simulated", which are caught.
_FATAL = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal\b)|simulation\(s\) aborted|timestep too small|"
                    r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
                    r"could not be simulated")


# KLU has no absolute pivot tolerance: some operating points that the default solver finds,
# it does not (the regulator block run at tt), and it stops there.
KLU_LINE = ".options klu"
_NO_SOLUTION = re.compile(r"(?i)timestep too small|could not be simulated")


class SimError(RuntimeError):
    """A simulation that did not run to its end, or left no usable output."""


class Corner:
    """The corner that signoff hands to a command bench, from the environment."""

    def __init__(self, env=None):
        env = os.environ if env is None else env
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
                   if not env.get(key)]
        if missing:
            raise SimError("not started by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.dir = Path(env["SIGNOFF_DIR"])
        self.name = env["SIGNOFF_CORNER"]
        self.vdd = float(env.get("SIGNOFF_VDD", "0.7"))
        self.temp = float(env.get("SIGNOFF_TEMP", "25"))
        self.kc = float(env.get("SIGNOFF_KC", "1"))
        self.kr = float(env.get("SIGNOFF_KR", "1"))
        self.wire_k = float(env.get("SIGNOFF_WIRE_K", "1"))


def without_subckts(text, names):
    """A netlist's text less the .subckt ... .ends blocks of the given names."""
    names = {n.lower() for n in names}
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


def write_deck(corner, name, body, composites=(), first=(), replaced=()):
    """Write DIR/NAME.sp: title, header, `first` files (stand-ins), the cells less those that
    the stand-ins replace (`replaced`: cell names), the composites of spice/, then the body.
    Returns its path."""
    lines = [f"* {name} at {corner.name}", f'.include "{corner.header}"']
    lines += [f'.include "{ROOT / path}"' for path in first]
    cells = corner.netlist
    if replaced:
        cells = corner.dir / f"{name}_cells.spice"
        cells.write_text(without_subckts(corner.netlist.read_text(), replaced))
    lines += [f'.include "{cells}"']
    lines += [f'.include "{ROOT / "spice" / (part + ".spice")}"' for part in composites]
    if not re.search(r"(?im)^\s*\.(noise\b|options?\s.*\bsparse\b)", body):
        # KLU: the same system solved; the operating points run about twice as fast. Where it
        # finds no solution, run() repeats the deck on ngspice's default solver.
        lines.append(KLU_LINE)
    path = corner.dir / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n" + body.rstrip() + "\n.end\n")
    return path


def run(deck, outputs=(), minutes=60):
    """Run ngspice in batch on a deck; return (log text, wall seconds). Raises SimError on any
    error line, a non-zero exit, a time-out, or an expected output file that is missing or empty.
    A deck with KLU that stops with no solution is run once more on the default solver (its
    first log kept as NAME.klu.log); the wall time covers both."""
    deck = Path(deck)
    start = time.monotonic()
    try:
        return _run_once(deck, outputs, minutes, start)
    except SimError as error:
        text = deck.read_text()
        if KLU_LINE not in text.splitlines() or not _NO_SOLUTION.search(str(error)):
            raise
    log = deck.with_suffix(".log")
    log.rename(deck.with_suffix(".klu.log"))
    deck.write_text("\n".join("* KLU found no solution: the default solver" if line == KLU_LINE else line
                              for line in deck.read_text().splitlines()) + "\n")
    return _run_once(deck, outputs, minutes, start)


def _run_once(deck, outputs, minutes, start):
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimError(f"{deck.name}: ngspice had not finished after {minutes} minutes") from None
    wall = time.monotonic() - start
    # stdout is block-buffered and stderr not: read through one pipe, a note could land inside
    # a printed line
    text = done.stdout.decode(errors="replace") + done.stderr.decode(errors="replace")
    log.write_text(text)
    bad = [line.strip() for line in text.splitlines() if _FATAL.search(line)]
    if done.returncode != 0 or bad:
        raise SimError(f"{deck.name}: ngspice failed (exit {done.returncode}): "
                       + "; ".join(bad[:3]) + f"; see {log}")
    for name in outputs:
        out = deck.parent / name
        if not out.is_file() or out.stat().st_size == 0:
            raise SimError(f"{deck.name}: expected output {name} is missing or empty; see {log}")
    return text, wall


def pwl_clock(period, duty, edge, cycles, start, high, low=0.0):
    """PWL text of a clock: first rise at `start`, high for duty*period (mid-edge to mid-edge),
    linear edges of `edge` seconds, `cycles` whole periods."""
    points = [(0.0, low)]
    for k in range(cycles):
        rise = start + k * period
        fall = rise + duty * period
        points += [(rise - edge / 2, low), (rise + edge / 2, high), (fall - edge / 2, high), (fall + edge / 2, low)]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)



def operating_point(corner, name, body, composites=()):
    """Node voltages {node: volts} of a small deck's operating point (`op`, then every vector
    printed). Used to start a large deck whose own operating point does not converge: its
    blocks' internal nodes are given these values by .ic and the large deck runs with uic."""
    # more dc iterations than the default 100: the pump's operating point at ff needed them
    deck = write_deck(corner, name, body + "\n.option itl1=1000\n.control\nop\nprint all\n.endc",
                      composites=composites)
    text, _ = run(deck)
    found = {}
    for line in text.splitlines():
        m = re.match(r"\s*([\w.#()]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m and "#branch" not in m.group(1):
            node = m.group(1)
            node = node[2:-1] if node.lower().startswith("v(") else node
            found[node.lower()] = float(m.group(2))
    if not found:
        raise SimError(f"{name}: the operating point printed no node voltage; see {deck.with_suffix('.log')}")
    return found


def ic_lines(values, inside, under, per_line=8):
    """.ic lines giving the internal nodes of instance `inside` (as found in an operating point,
    'inside.node') to the same nodes of instance `under` in another deck."""
    pairs = [(f"{under}.{node[len(inside) + 1:]}", volts) for node, volts in sorted(values.items())
             if node.startswith(inside.lower() + ".")]
    lines = []
    for k in range(0, len(pairs), per_line):
        lines.append(".ic " + " ".join(f"v({node})={volts:.6g}" for node, volts in pairs[k:k + per_line]))
    return "\n".join(lines)
