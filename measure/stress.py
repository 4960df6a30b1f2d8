"""Largest voltage across any two terminals of the kit devices under one instance of a run's
netlist, from the run's waves.

python3 -m measure.stress INSTANCE RAW [folder]   (the folder defaults to $SIGNOFF_DIR)

The netlist is read as ngspice ran it: the run's deck and the files that it includes from its own
folder (signoff writes the cells there, extracted where a layout exists). The kit's model files are
included by absolute path and are not read. Only X cards are taken: every one whose subcircuit is
not in the netlist is a kit device (a MOSFET or a MIM capacitor). Wire capacitors, sources and the
extraction's parasitic capacitors are not devices of the design and are left out.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .rawfile import RawError, read

GROUND = {"0", "gnd"}


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with '+' continuations joined, comments and inline '$' comments removed, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line with nothing before it")
            lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)
    return [line.lower() for line in lines]


def instance(line):
    """(name, nodes, subcircuit or model) of an X card."""
    words = line.split()
    names = []
    for word in words[1:]:
        if "=" in word:
            break
        names.append(word)
    if len(names) < 2:
        raise NetlistError(f"an instance with no nodes: {line}")
    return words[0], names[:-1], names[-1]


def parse(text, folder=None):
    """Subcircuits (name: (ports, instances)) and the top-level instances of a netlist. Includes
    given by a relative path are read from folder, and the control section is skipped."""
    subckts, top, current, control = {}, [], None, False
    for line in logical_lines(text):
        words = line.split()
        if words[0] in (".control", ".endc"):
            control = words[0] == ".control"
        elif control:
            continue
        elif words[0] == ".include" and folder is not None:
            path = words[1].strip("'\"")
            if not Path(path).is_absolute():
                try:
                    text = (Path(folder) / path).read_text()
                except OSError as error:
                    raise NetlistError(f"cannot read the included {path}: {error}") from None
                inner, inner_top = parse(text, folder)
                subckts.update(inner)
                top += inner_top
        elif words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} starts inside {current}")
            current = words[1]
            subckts[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            current = None
        elif words[0].startswith("x"):
            (subckts[current][1] if current is not None else top).append(instance(line))
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return subckts, top


def read_netlist(deck):
    deck = Path(deck)
    try:
        text = deck.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {deck}: {error}") from None
    return parse(text, deck.parent)


def devices(subckts, top, path):
    """Kit devices under the instance at path (such as xdut.xwl), each as (name, model, nets), with
    every net named as ngspice names it in the run's waves."""
    instances, nets, prefix = top, {}, ""
    for part in path.lower().split("."):
        found = [item for item in instances if item[0] == part]
        if not found:
            raise NetlistError(f"no instance {part} on the way to {path}")
        name, nodes, cell = found[0]
        if cell not in subckts:
            raise NetlistError(f"{path} is not a subcircuit of the netlist")
        ports, instances = subckts[cell]
        if len(ports) != len(nodes):
            raise NetlistError(f"{prefix}{name} gives {len(nodes)} nodes to the {len(ports)} ports of {cell}")
        outer = [resolve(node, nets, prefix) for node in nodes]
        prefix += name + "."
        nets = dict(zip(ports, outer))
    return list(flatten(subckts, instances, nets, prefix))


def resolve(node, nets, prefix):
    if node in GROUND:
        return "0"
    return nets.get(node, prefix + node)


def flatten(subckts, instances, nets, prefix):
    for name, nodes, cell in instances:
        outer = [resolve(node, nets, prefix) for node in nodes]
        if cell in subckts:
            ports, inner = subckts[cell]
            if len(ports) != len(nodes):
                raise NetlistError(f"{prefix}{name} gives {len(nodes)} nodes to the {len(ports)} ports of {cell}")
            yield from flatten(subckts, inner, dict(zip(ports, outer)), prefix + name + ".")
        else:
            yield prefix + name, cell, outer


def nets_of(found):
    """Every net that a terminal of the devices sits on, ground left out."""
    return sorted({net for _, _, terminals in found for net in terminals if net != "0"})


def stress(waves, found):
    """(volts, device, time) of the largest difference between two terminals of one device."""
    if not found:
        raise NetlistError("no device to measure")
    cache = {"0": np.zeros_like(waves.time)}
    worst = (-np.inf, None, None)
    for name, _, terminals in found:
        try:
            stack = np.vstack([cache[net] if net in cache else cache.setdefault(net, waves[net]) for net in terminals])
        except RawError as error:
            raise NetlistError(f"device {name}: {error}") from None
        spread = stack.max(axis=0) - stack.min(axis=0)
        index = int(np.argmax(spread))
        if spread[index] > worst[0]:
            worst = (float(spread[index]), name, float(waves.time[index]))
    return worst


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m measure.stress INSTANCE RAW [folder]", file=sys.stderr)
        return 2
    folder = Path(argv[3] if len(argv) > 3 else os.environ.get("SIGNOFF_DIR", ""))
    try:
        subckts, top = read_netlist(folder / "run.sp")
        found = devices(subckts, top, argv[1])
        volts, device, when = stress(read(folder / argv[2]), found)
    except (RawError, NetlistError) as error:
        print(f"measure.stress: {error}", file=sys.stderr)
        return 1
    print(f"measure.stress: {volts:.4f} V across {device} at {when * 1e9:.3f} ns", file=sys.stderr)
    print(f"vmax_v = {volts:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
