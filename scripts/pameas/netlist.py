"""Flattening of a SPICE netlist down to the kit's devices, with ngspice's node names."""

import pathlib
import re

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


class NetlistError(ValueError):
    pass


def _lines(path, roots, seen=None):
    seen = set() if seen is None else seen
    path = pathlib.Path(path)
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    joined = []
    for raw in path.read_text(errors="replace").splitlines():
        line = re.split(r"\s\$\s|\s\$$|;", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    out = []
    in_control = False
    for line in joined:
        lowered = line.strip().lower()
        if lowered.startswith(".control"):
            in_control = True
        if in_control:
            if lowered.startswith(".endc"):
                in_control = False
            continue
        if lowered.startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            target = None
            for base in [path.parent, *roots]:
                candidate = pathlib.Path(base) / name
                if candidate.exists():
                    target = candidate
                    break
            if target is None:
                raise NetlistError(f"cannot find included {name}")
            out += _lines(target, roots, seen)
        else:
            out.append(lowered)
    return out


def parse(path, roots=()):
    """(subcircuits, top-level instances) of a deck and what it includes."""
    subcircuits = {}
    top = []
    current = None
    for line in _lines(path, roots):
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
            continue
        if words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
            continue
        if words[0].startswith("x"):
            (current[2] if current else top).append(words)
    return subcircuits, top


def _net(net, prefix, mapping):
    if net in ("0", "gnd"):
        return "0"
    if net in mapping:
        return mapping[net]
    return prefix + net


def devices(subcircuits, instances, prefix="", mapping=None, within=()):
    """Yield (path, model, nets, enclosing subcircuit names) for every kit MOS below instances."""
    mapping = mapping or {}
    for words in instances:
        name = words[0]
        positional = [word for word in words[1:] if "=" not in word]
        if not positional:
            raise NetlistError(f"instance {name} has no model")
        model = positional[-1]
        nets = [_net(net, prefix, mapping) for net in positional[:-1]]
        if model in MOS:
            yield prefix + name, model, nets, within
        elif model in subcircuits:
            ports, body = subcircuits[model]
            if len(ports) != len(nets):
                raise NetlistError(f"{prefix}{name} gives {len(nets)} nets to {model} of {len(ports)} ports")
            inner = dict(zip(ports, nets))
            yield from devices(subcircuits, body, f"{prefix}{name}.", inner, within + (model,))
