"""Area estimate of the clock multiplier from its netlists: devices by fins and length, ideal
capacitors by value. Reported only; nothing analog is drawn on this kit.

A device of nfin fins and length l takes nfin fin pitches (27 nm) by l plus one gate spacing
(34 nm; 54 nm, the contacted gate pitch, at l = 20 nm), times 2 for diffusion breaks, wells
and local wiring. An ideal capacitor takes its value at 10 fF/um2 (a stacked MOM and MOS
capacitor). Wire loads (values written with wire_k) are wires, not capacitors, and resistors
are not counted. Values are nominal (kc = kr = 1).
"""
import re
from pathlib import Path

FIN_PITCH_UM = 0.027
GATE_SPACE_UM = 0.034
OVERHEAD = 2.0
CAP_DENSITY = 10e-15      # F per um2

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(word):
    """A SPICE number with an optional scale suffix ('600f', '2e-08', '1meg')."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {word!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def value(expr, params):
    """The value of a capacitor's field: a number, or {expr} with params (kc = kr = 1)."""
    expr = expr.strip()
    if not expr.startswith("{"):
        return number(expr)
    body = expr.strip("{}")
    names = dict(params, kc=1.0, kr=1.0)
    text = re.sub(r"\b([0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])\b",
                  lambda m: repr(number(m.group(0))), body, flags=re.I)
    return float(eval(text, {"__builtins__": {}}, names))


def read_subckts(texts):
    """{name: [lines]} of every .subckt in the texts (continuation lines joined), and the
    .param values found at file level."""
    subs, params, cur = {}, {}, None
    for text in texts:
        joined = []
        for line in text.splitlines():
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                cur = words[1].lower()
                subs[cur] = []
            elif key == ".ends":
                cur = None
            elif key == ".param" and cur is None:
                for name, val in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
                    params[name] = number(val)
            elif cur is not None:
                subs[cur].append(line)
    return subs, params


def tally(subs, params, top):
    """(devices [(nfin, l_um), ...], capacitors [F, ...]) of `top`, flattened. A cell whose
    definition is missing raises KeyError; kit cells (name ending _asap7_75t_l) count their
    transistors only (their capacitors are extracted wiring)."""
    devices, caps = [], []

    def walk(name, kit):
        if name not in subs:
            raise KeyError(f"no .subckt {name} in the netlists")
        for line in subs[name]:
            words = line.split()
            head = words[0][0].lower()
            if head == "n":
                nfin = number(re.search(r"nfin=(\S+)", line).group(1))
                length = number(re.search(r"\bl=(\S+)", line).group(1)) * 1e6
                devices.append((nfin, length))
            elif head == "c" and not kit and "wire_k" not in line:
                caps.append(value(words[3], params))
            elif head == "x":
                cell = [w for w in words[1:] if "=" not in w][-1].lower()
                walk(cell, kit or cell.endswith("_asap7_75t_l"))

    walk(top.lower(), False)
    return devices, caps


def devices_by_cell(subs, top):
    """{cell: (instances under top, devices of its own)} of every cell below `top` that holds
    devices itself (kit cells included), flattened: what each leaf costs a deck of top. A cell
    whose definition is missing raises KeyError."""
    count = {}

    def walk(name):
        if name not in subs:
            raise KeyError(f"no .subckt {name} in the netlists")
        for line in subs[name]:
            words = line.split()
            if words[0][0].lower() == "x":
                cell = [w for w in words[1:] if "=" not in w][-1].lower()
                count[cell] = count.get(cell, 0) + 1
                walk(cell)

    walk(top.lower())
    own = {c: sum(1 for line in subs[c] if line.split()[0][0].lower() == "n") for c in count}
    return {c: (n, own[c]) for c, n in count.items() if own[c]}


def area_um2(devices, caps):
    """(device area, capacitor area) in um2, by the rules above."""
    dev = sum(n * FIN_PITCH_UM * (max(length, 0.020) + GATE_SPACE_UM) for n, length in devices) * OVERHEAD
    return dev, sum(caps) / CAP_DENSITY


def estimate(paths, top="clockmult"):
    """Figures of the area estimate from netlist files: devices, fins, device and capacitor
    area (um2), capacitance (F)."""
    subs, params = read_subckts([Path(p).read_text() for p in paths])
    devices, caps = tally(subs, params, top)
    dev, cap = area_um2(devices, caps)
    return {"devices": len(devices), "fins": sum(n for n, _ in devices), "device_um2": dev,
            "cap_um2": cap, "cap_f": sum(caps), "area_um2": dev + cap}
