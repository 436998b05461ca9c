import math
import re
from pathlib import Path

import numpy as np


class ModelError(Exception):
    pass


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE value such as 10meg, 2p or 1.5e-3."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError("not a SPICE number: %r" % text)
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


# WRDATA TABLES
def read_table(path, columns, least_rows=1):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ModelError("missing %s" % path)
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ModelError("empty %s" % path)
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise ModelError("%s has no column %s" % (path, ", ".join(missing)))
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise ModelError("%s line %d has %d values for %d columns" % (path, number, len(words), len(header)))
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ModelError("%s line %d is not numeric: %s" % (path, number, line.strip()))
        if not all(math.isfinite(value) for value in values):
            raise ModelError("%s line %d holds a value that is not finite" % (path, number))
        rows.append(values)
    if len(rows) < least_rows:
        raise ModelError("%s has %d rows, fewer than %d" % (path, len(rows), least_rows))
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in columns}


# NETLISTS
def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subckt(path, name):
    """Body lines of one subcircuit, the .subckt line first."""
    path = Path(path)
    if not path.is_file():
        raise ModelError("missing %s" % path)
    body = None
    for line in joined_lines(path.read_text()):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if body is None:
            if key == ".subckt" and len(words) > 1 and words[1].lower() == name:
                body = [line]
        else:
            body.append(line)
            if key == ".ends":
                return body
    raise ModelError("no complete subcircuit %s in %s" % (name, path))


def subckt_ports(body):
    return [port.upper() for port in body[0].split()[2:]]


def wiring_capacitance(body, node):
    """Sum of the plain capacitors that touch a net, each taken to AC ground at its far end."""
    node = node.upper()
    total = 0.0
    for line in body[1:]:
        words = line.split()
        if len(words) >= 4 and words[0][0].upper() == "C" and node in (words[1].upper(), words[2].upper()):
            if words[1].upper() != words[2].upper():
                total += spice_number(words[3])
    return total


def mim_instances(body, node):
    """MIM capacitor instance lines whose top plate is a net, the bottom plate on VSS."""
    found = []
    for line in body[1:]:
        words = line.split()
        if len(words) >= 4 and words[0][0].upper() == "X" and "cap_mim" in words[3].lower():
            if words[1].upper() == node.upper():
                if words[2].upper() not in ("VSS", "0"):
                    raise ModelError("MIM %s on %s has its bottom plate on %s, not VSS" % (words[0], node, words[2]))
                found.append(words)
    if not found:
        raise ModelError("no MIM capacitor on %s in subcircuit %s" % (node, body[0].split()[1]))
    return found


def element_value(path, name):
    """Value of a two-terminal element (RSOURCE 10meg), or of a .param (rmid=10k), in a deck."""
    path = Path(path)
    if not path.is_file():
        raise ModelError("missing %s" % path)
    for line in joined_lines(path.read_text()):
        words = line.split()
        if len(words) >= 4 and words[0].upper() == name.upper():
            return spice_number(words[3])
        if words and words[0].lower() == ".param":
            for assignment in re.findall(r"(\w+)\s*=\s*([^\s]+)", line):
                if assignment[0].lower() == name.lower():
                    return spice_number(assignment[1])
    raise ModelError("no element or parameter %s in %s" % (name, path))
