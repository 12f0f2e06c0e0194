"""Flattening of the project's SPICE netlists, to name every device's nets."""

import re


class NetlistError(ValueError):
    pass


LOW_VOLTAGE_DEVICE = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")


def logical_lines(text):
    """Lines with continuations joined and comments removed, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def parse(text):
    """Return (subcircuits, top-level instance lines).

    subcircuits maps a name to (ports, body lines). Instance lines keep only
    nodes and the subcircuit or model name (parameters are dropped).
    """
    subcircuits = {}
    top = []
    current = None
    in_control = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0]
        if keyword == ".control":
            in_control = True
            continue
        if keyword == ".endc":
            in_control = False
            continue
        if in_control:
            continue
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            ports = [w for w in words[2:] if "=" not in w and w != "params:"]
            current = (words[1], ports, [])
            continue
        if keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
            continue
        if keyword.startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            (current[2] if current else top).append((keyword, nodes[:-1], nodes[-1]))
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return subcircuits, top


def devices(text, root, predicate=LOW_VOLTAGE_DEVICE.match):
    """Kit devices under instance root, as (path, model, [full node names]).

    Node names are those of ngspice's vectors: top-level nets as they are,
    inner nets as path.net. A subcircuit that is neither defined nor a kit
    device stops the walk with an error.
    """
    subcircuits, top = parse(text)
    found = []

    def walk(prefix, lines, mapping):
        for name, nodes, model in lines:
            full = ["0" if node in ("0", "gnd") else
                    mapping.get(node, f"{prefix}{node}") for node in nodes]
            if model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(nodes):
                    raise NetlistError(f"{prefix}{name}: {len(nodes)} nodes for {len(ports)} "
                                       f"ports of {model}")
                walk(f"{prefix}{name}.", body, dict(zip(ports, full)))
            elif model.startswith("sky130_"):
                if predicate(model):
                    found.append((f"{prefix}{name}", model, full))
            else:
                raise NetlistError(f"{prefix}{name}: subcircuit {model} is not defined")

    chosen = [entry for entry in top if entry[0] == root.lower()]
    if not chosen:
        raise NetlistError(f"no top-level instance {root}")
    walk("", chosen, {})
    return found
