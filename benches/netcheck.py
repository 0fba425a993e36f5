#!/usr/bin/env python3
"""Check a leaf netlist that xschem wrote, or the devices of a hand-written composite."""
import re
import sys
from pathlib import Path

# The kit's design rules (ASAP7 design rule manual): one gate length, 20 nm (GATE.W.1).
# Junctions per fin and terminal: 7 nm fin (FIN.W.1) by 54 - 20 = 34 nm of diffusion
# (GATE.S.1), perimeter 2 x (7 + 34) = 82 nm. A terminal carries a share k of that:
# 1, or 0 for the inner node of a stack that the device beside it carries.
LENGTH = "20n"
AREA_PER_FIN = 7e-9 * 34e-9
PERIMETER_PER_FIN = 82e-9
SHARES = (0.0, 1.0)
JUNCTIONS = ("asej", "adej", "psej", "pdej")


def _number(word):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", word)
    if not m:
        raise ValueError(word)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    suffix = m.group(2).lower()
    if suffix not in scale:
        raise ValueError(word)
    return float(m.group(1)) * scale[suffix]


def _share(value, per_fin, nfin):
    """The share k with value = nfin * k * per_fin, or None."""
    for k in SHARES:
        if abs(value - nfin * k * per_fin) <= 1e-6 * nfin * per_fin:
            return k
    return None


def device_problems(line):
    """Complaints about one transistor line, and its terminals' shares {(net, 'd'|'s'): k}."""
    words = line.split()
    name = words[0]
    pos = [w for w in words[1:] if "=" not in w]
    kv = {}
    for w in words[1:]:
        if "=" in w:
            k, v = w.split("=", 1)
            kv[k.lower()] = v
    problems, shares = [], {}
    if len(pos) != 5 or not re.fullmatch(r"[np]mos_lvt", pos[4].lower()):
        return [f"{name} is not an nmos_lvt/pmos_lvt device (d g s b model)"], shares
    if "nfin" not in kv or "l" not in kv:
        return [f"{name} has no nfin or l"], shares
    if kv["l"] != LENGTH:
        problems.append(f"{name} has l={kv['l']}: every gate is {LENGTH} (a longer channel is a stack)")
    try:
        nfin = int(kv["nfin"])
    except ValueError:
        return problems + [f"{name} has nfin={kv['nfin']}, not a whole number"], shares
    if nfin < 1:
        return problems + [f"{name} has nfin={nfin}"], shares
    missing = [j for j in JUNCTIONS if j not in kv]
    if missing:
        return problems + [f"{name} has no {', '.join(missing)} (junctions from nfin)"], shares
    try:
        values = {j: _number(kv[j]) for j in JUNCTIONS}
    except ValueError as err:
        return problems + [f"{name} has a junction that is not a plain number: {err}"], shares
    for term, area, perim, net in (("s", "asej", "psej", pos[2]), ("d", "adej", "pdej", pos[0])):
        ka = _share(values[area], AREA_PER_FIN, nfin)
        kp = _share(values[perim], PERIMETER_PER_FIN, nfin)
        if ka is None or kp is None or ka != kp:
            problems.append(f"{name} {area}={kv[area]} {perim}={kv[perim]} do not follow "
                            f"nfin x (0 or 1) x (238e-18 m2, 82e-9 m)")
        else:
            shares[(net, term)] = (ka, pos[4].lower())
    return problems, shares


def check(text, composite=False):
    """Return a list of complaints about one leaf's netlist text (a composite: any .subckt count)."""
    problems = []
    subckts = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    if not composite and len(subckts) != 1:
        problems.append(f"expected one .subckt, found {len(subckts)}")
    if not re.search(r"(?im)^\.ends", text):
        problems.append("no .ends")
    devices = 0
    block = []
    blocks = [([], block, {})]
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() in (".subckt", ".ends"):
            block, gates = [], {}
            blocks.append((words[2:] if words[0].lower() == ".subckt" else [], block, gates))
            continue
        if words[0][0] not in "*.+nNcC":
            for net in words[1:]:
                if "=" in net:
                    break
                blocks[-1][2][net] = True
        if words[0][0] in "*.+":
            continue
        name = words[0]
        for net in words[1:]:
            if "=" in net:
                break
            if re.fullmatch(r"net\d+", net):
                problems.append(f"{name} has an unnamed net {net}")
        if name[0] in "nN":
            devices += 1
            found, shares = device_problems(line)
            problems += found
            block.append((name, shares))
            if len(words) > 2:
                blocks[-1][2][words[2]] = True
        elif name[0] in "cCrR" and not composite:
            if not re.search(r"\*\s*k[cr]\b", line):
                problems.append(f"{name} is not scaled by kc or kr")
    for ports, block, others in blocks:
        carried, touching = {}, {}
        for name, shares in block:
            for (net, _), (k, model) in shares.items():
                carried[(net, model)] = carried.get((net, model), 0) + k
                touching.setdefault(net, []).append((name, model))
        for name, shares in block:
            for (net, term), (k, model) in shares.items():
                if k == 0 and carried[(net, model)] == 0:
                    problems.append(f"{name}'s {term} at {net} has no junction, and no device "
                                    f"of its kind carries one there")
        # a stack's inner node: two devices of one kind in series and nothing else on it
        for net, devs in touching.items():
            kinds = {m for _, m in devs}
            if (len(devs) == 2 and len(kinds) == 1 and devs[0][0] != devs[1][0]
                    and net not in ports and net not in others):
                total = carried[(net, devs[0][1])]
                if total != 1:
                    problems.append(f"inner node {net} of {devs[0][0]} and {devs[1][0]} carries "
                                    f"{total:g} junctions, not one (shared diffusion)")
    if devices == 0 and not composite:
        problems.append("no transistor")
    return problems


def main(argv):
    args = argv[1:]
    composite = "--composite" in args
    args = [a for a in args if a != "--composite"]
    if len(args) != 1:
        sys.exit("usage: netcheck.py [--composite] NETLIST")
    path = Path(args[0])
    if not path.is_file() or path.stat().st_size == 0:
        sys.exit(f"netcheck: {path} is missing or empty")
    problems = check(path.read_text(), composite)
    if problems:
        sys.exit(f"netcheck: {path}:\n  " + "\n  ".join(problems))


if __name__ == "__main__":
    main(sys.argv)
