#!/usr/bin/env python3
"""Check a leaf netlist that xschem wrote."""
import re
import sys
from pathlib import Path


def check(text):
    """Return a list of complaints about one leaf's netlist text."""
    problems = []
    subckts = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    if len(subckts) != 1:
        problems.append(f"expected one .subckt, found {len(subckts)}")
    if not re.search(r"(?im)^\.ends", text):
        problems.append("no .ends")
    devices = 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        name = words[0]
        for net in words[1:]:
            if "=" in net:
                break
            if re.fullmatch(r"net\d+", net):
                problems.append(f"{name} has an unnamed net {net}")
        if name[0] in "nN":
            devices += 1
            if not re.search(r"\b[np]mos_lvt\b", line):
                problems.append(f"{name} is not an nmos_lvt/pmos_lvt device")
            if not re.search(r"\bnfin=\d+", line) or not re.search(r"\bl=\d+n\b", line):
                problems.append(f"{name} has no nfin or l")
        elif name[0] in "cCrR":
            if not re.search(r"\*\s*k[cr]\b", line):
                problems.append(f"{name} is not scaled by kc or kr")
    if devices == 0:
        problems.append("no transistor")
    return problems


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: netcheck.py NETLIST")
    path = Path(argv[1])
    if not path.is_file() or path.stat().st_size == 0:
        sys.exit(f"netcheck: {path} is missing or empty")
    problems = check(path.read_text())
    if problems:
        sys.exit(f"netcheck: {path}:\n  " + "\n  ".join(problems))


if __name__ == "__main__":
    main(sys.argv)
