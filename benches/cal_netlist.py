import os
from pathlib import Path

import numpy as np

SIGMA = 0.010  # one-sigma delvtrand of every instance, V


class NetlistError(ValueError):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist text."""
    found, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current[0]} is not closed before {words[1]}")
            current = (words[1].lower(), words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no open subcircuit")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} is never closed")
    return found


def _split_comment(line):
    body, _, comment = line.partition("$")
    return body.split(), comment.strip()


def _expand(name, library, prefix, mapping, out, path=()):
    """Device lines of subcircuit name with its nets renamed, nested instances expanded."""
    if name in path:
        raise NetlistError(f"subcircuit {name} contains itself")
    if name not in library:
        raise NetlistError(f"no subcircuit {name}")
    ports, body = library[name]

    def net(node):
        if node in mapping:
            return mapping[node]
        if node == "0":
            return node
        return f"{prefix}{node}"

    for line in body:
        words, _ = _split_comment(line)
        if not words or words[0].startswith("*"):
            continue
        element = words[0]
        kind = element[0].upper()
        if kind == "X":
            child = words[-1].lower()
            if "=" in child:
                raise NetlistError(f"{element}: instance parameters are not handled")
            child_ports = library.get(child, (None,))[0]
            if child_ports is None:
                raise NetlistError(f"{element} calls the unknown subcircuit {child}")
            nodes = words[1:-1]
            if len(nodes) != len(child_ports):
                raise NetlistError(f"{element} has {len(nodes)} nodes for {len(child_ports)} ports of {child}")
            _expand(child, library, f"{prefix}{element}_", dict(zip(child_ports, map(net, nodes))),
                    out, path + (name,))
        elif kind == "N":
            if len(words) < 6:
                raise NetlistError(f"{element} is not a four-terminal transistor")
            out.append(("N", f"{element[0]}{prefix}{element[1:]}", [net(node) for node in words[1:5]], words[5:]))
        elif kind in "RC":
            out.append((kind, f"{element[0]}{prefix}{element[1:]}", [net(node) for node in words[1:3]], words[3:]))
        else:
            raise NetlistError(f"{element}: element kind {kind} is not handled")


def flat_cell(text, cell, seed=None, sigma=SIGMA):
    """One subcircuit, flattened, with delvtrand drawn from seed on every transistor; nominal if seed is None."""
    library = subcircuits(text)
    if cell not in library:
        raise NetlistError(f"no subcircuit {cell}")
    ports = library[cell][0]
    devices = []
    _expand(cell, library, "", {port: port for port in ports}, devices)
    count = sum(1 for kind, *_ in devices if kind == "N")
    if count == 0:
        raise NetlistError(f"{cell} holds no transistor")
    offsets = np.zeros(count) if seed is None else np.random.default_rng(seed).normal(0.0, sigma, count)
    lines = [f".subckt {cell} " + " ".join(ports)]
    index = 0
    for kind, element, nodes, rest in devices:
        extra = ""
        if kind == "N":
            if any(word.lower().startswith("delvtrand=") for word in rest):
                raise NetlistError(f"{element} already carries delvtrand")
            extra = f" delvtrand={offsets[index]:.6g}"
            index += 1
        lines.append(" ".join([element, *nodes, *rest]) + extra)
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n", offsets


def leaf_text(cells):
    """The netlist text of the leaf blocks, as the benches include it."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        return Path(netlist).read_text()
    root = Path(__file__).resolve().parent.parent
    return "".join((root / "spice" / f"{cell}.sp").read_text() + "\n" for cell in cells)
