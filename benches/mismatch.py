"""Threshold mismatch for the seeded runs: delvtrand on every transistor of the IP."""
import math
import re
import zlib

import numpy as np

SIGMA_REF = 18e-3       # V, at nfin * L = 60 nm
AREA_REF = 60e-9        # m (fins times length)

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MismatchError(ValueError):
    """A netlist that the mismatch copy can't read."""


def sigma_vth(nfin, l):
    """sigma(dVth) in V of a device with nfin fins and length l (m)."""
    if nfin <= 0 or l <= 0:
        raise MismatchError(f"device size nfin={nfin} l={l} is not positive")
    return SIGMA_REF * math.sqrt(AREA_REF / (nfin * l))


def draw(seed, key):
    """The standard normal of device path `key` (e.g. xpfu.n12) under `seed`: numpy's PCG64
    seeded with (seed, CRC-32 of the path), so a device keeps its draw in every deck that holds
    it under the same path."""
    seq = np.random.SeedSequence([int(seed), zlib.crc32(key.lower().encode())])
    return float(np.random.default_rng(seq).standard_normal())


def si_value(word):
    """A number with an optional SI suffix: '20n' -> 2e-08."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", word.strip().lower())
    if not m:
        raise MismatchError(f"not a plain number: {word!r}")
    return float(m.group(1)) * _SI[m.group(2)]


def joined_lines(text):
    """The lines of a SPICE text with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not lines:
                raise MismatchError("a continuation line with nothing before it")
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s)
    return lines


def parse_subckts(text):
    """{name (lower case): (name, ports, body lines)} of every .subckt in a SPICE text."""
    found, current = {}, None
    for line in joined_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise MismatchError(f".subckt {words[1]} inside .subckt {current[0]}")
            current = (words[1], words[2:], [])
        elif key == ".ends":
            if current is None:
                raise MismatchError(".ends with no .subckt")
            found[current[0].lower()] = current
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise MismatchError(f".subckt {current[0]} has no .ends")
    return found


def _params(words):
    """Split an instance line's words into (positional words, {key: value})."""
    pos, kv = [], {}
    for w in words:
        if "=" in w:
            k, v = w.split("=", 1)
            kv[k.lower()] = v
        else:
            pos.append(w)
    return pos, kv


def device_with_mismatch(line, z):
    """A transistor line (N... d g s b model nfin= l=) with delvtrand = sigma * z added.
    Returns (line, sigma)."""
    pos, kv = _params(line.split())
    if len(pos) != 6 or not re.fullmatch(r"[np]mos_lvt", pos[5].lower()):
        raise MismatchError(f"not a transistor line: {line}")
    if "delvtrand" in kv:
        raise MismatchError(f"already has a delvtrand: {line}")
    try:
        nfin = float(kv["nfin"])
        length = si_value(kv["l"])
    except KeyError:
        raise MismatchError(f"no nfin or l: {line}") from None
    except ValueError:
        raise MismatchError(f"nfin or l not a plain number: {line}") from None
    sigma = sigma_vth(nfin, length)
    return f"{line} delvtrand={sigma * z:.6e}", sigma


class Mismatched:
    """Per-instance copies (name__path) of the subcircuits that a body uses, recursively, with
    delvtrand = sigma * draw on each transistor; kit cells (*_ASAP7_75t_L), the benches' drivers
    and loads, stay as they are."""

    def __init__(self, subckts, seed, keep=lambda name: name.lower().endswith("_asap7_75t_l"), tag=""):
        self.subckts = subckts
        self.seed = int(seed)
        self.tag = tag
        self.keep = keep
        self.defs = []
        self.sigmas = {}          # device path -> sigma (V)
        self.draws = {}           # device path -> delvtrand (V)

    def _copy(self, model, path):
        name, ports, body = self.subckts[model.lower()]
        new = f"{name}__{path}{self.tag}".replace(".", "_")
        lines = [f".subckt {new} {' '.join(ports)}"]
        lines += [self._line(line, path) for line in body]
        lines.append(f".ends {new}")
        self.defs.append("\n".join(lines))
        return new

    def _line(self, line, path):
        first = line.split()[0]
        c = first[0].lower()
        if c == "n":
            key = f"{path}.{first}".lower()
            z = draw(self.seed, key)
            out, sigma = device_with_mismatch(line, z)
            self.sigmas[key] = sigma
            self.draws[key] = sigma * z
            return out
        if c == "x":
            pos, _ = _params(line.split())
            model = pos[-1]
            if model.lower() in self.subckts and not self.keep(model):
                sub = f"{path}.{first}" if path else first
                new = self._copy(model, sub)
                words = line.split()
                at = max(i for i, w in enumerate(words) if "=" not in w)
                words[at] = new
                return " ".join(words)
            if model.lower() not in self.subckts and not self.keep(model):
                raise MismatchError(f"{first}: no subcircuit {model}")
        return line

    def body(self, text):
        """The body with each IP instance renamed to its own mismatched copy."""
        return "\n".join(self._line(line, "") if line.split()[0][0].lower() in "xn" else line
                         for line in joined_lines(text))

    def definitions(self):
        return "\n".join(self.defs) + "\n"
