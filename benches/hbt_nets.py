#!/usr/bin/env python3
# ==========================================================================
# hbt_nets.py  collector and emitter nets of every npn13G2
# ==========================================================================
"""Flattens circuits/*.sp from the trilna subcircuit down and lists, for
every npn13G2, its collector and emitter as ngspice node names under the
bench instance xdut. `python3 benches/hbt_nets.py --write` renews
benches/vce_save.inc, which the wake, p1db and powerup benches include."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measurement.spice import logical_lines  # noqa: E402

CIRCUITS = ROOT / "circuits"
SAVE     = ROOT / "benches" / "vce_save.inc"
DEVICE   = "npn13g2"
GROUNDS  = {"0", "vss"}

# drawn blocks, simulated from their flat extracted netlists, where a net
# x1/n is named x1_n
DRAWN    = {"lna_core"}


def parse(folder=CIRCUITS):
    """Subcircuit name -> (ports, [(instance, nodes, master)])."""
    subcircuits = {}
    for path in sorted(Path(folder).glob("*.sp")):
        current = None
        for line in logical_lines(path.read_text()):
            tokens = line.split()
            head = tokens[0].lower()
            if head == ".subckt":
                ports = [token.lower() for token in tokens[2:] if "=" not in token]
                current = (tokens[1].lower(), ports, [])
            elif head == ".ends":
                if current is None:
                    raise ValueError(f"{path}: .ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and head.startswith("x"):
                positional = [token.lower() for token in tokens[1:] if "=" not in token]
                if len(positional) < 2:
                    raise ValueError(f"{path}: instance {tokens[0]} has no master")
                current[2].append((head, positional[:-1], positional[-1]))
        if current is not None:
            raise ValueError(f"{path}: .subckt {current[0]} has no .ends")
    return subcircuits


def flatten(subcircuits, master, prefix, mapping, inside=None):
    """Yield (collector, emitter) ngspice names of every npn13G2 below master.

    Below a drawn block, inside is the list of instance names from the block
    down, and a net is named by joining them and the net with underscores.
    """
    ports, instances = subcircuits[master]

    def name(node):
        if node in mapping:
            return mapping[node]
        if node in GROUNDS:
            return node
        if inside:
            return f"{prefix}.{'_'.join(inside + [node])}"
        return f"{prefix}.{node}"

    for instance, nodes, child in instances:
        resolved = [name(node) for node in nodes]
        if child == DEVICE:
            yield resolved[0], resolved[2]
        elif child in subcircuits:
            child_ports = subcircuits[child][0]
            if len(child_ports) != len(resolved):
                raise ValueError(f"{prefix}.{instance}: {len(resolved)} nodes for {len(child_ports)} ports of {child}")
            if inside is not None:
                below = (prefix, inside + [instance])
            elif child in DRAWN:
                below = (f"{prefix}.{instance}", [])
            else:
                below = (f"{prefix}.{instance}", None)
            yield from flatten(subcircuits, child, below[0], dict(zip(child_ports, resolved)), below[1])


def pairs(top="trilna", instance="xdut", top_nodes=None, folder=CIRCUITS):
    """Unique (collector, emitter) pairs; top_nodes maps the top's ports to bench nets."""
    subcircuits = parse(folder)
    if top not in subcircuits:
        raise ValueError(f"no subcircuit {top}")
    ports = subcircuits[top][0]
    mapping = {port: (top_nodes or {}).get(port, port) for port in ports}
    found = []
    for pair in flatten(subcircuits, top, instance, mapping):
        if pair not in found:
            found.append(pair)
    if not found:
        raise ValueError(f"no {DEVICE} below {top}")
    return found


def column(net):
    return "vss" if net in GROUNDS else net


def largest_vce(table, found):
    """Largest collector-emitter voltage over a run, and its (collector, emitter) pair."""
    if not found:
        raise ValueError("no HBT to judge")
    length = len(table["time"])
    zero = [0.0] * length
    worst, worst_pair = None, None
    for collector, emitter in found:
        high = zero if collector in GROUNDS else table[collector]
        low = zero if emitter in GROUNDS else table[emitter]
        if len(high) != length or len(low) != length:
            raise ValueError(f"columns of {collector} or {emitter} do not match the time axis")
        vce = [h - l for h, l in zip(high, low)]
        if any(value != value for value in vce):
            raise ValueError(f"Vce of {collector}, {emitter} is not a number")
        peak = max(vce)
        if worst is None or peak > worst:
            worst, worst_pair = float(peak), (collector, emitter)
    return worst, worst_pair


def largest_vce_over(tables, found):
    """Largest collector-emitter voltage over several runs, and its pair."""
    if not tables:
        raise ValueError("no run to judge")
    return max((largest_vce(table, found) for table in tables), key=lambda result: result[0])


def print_figures(figures):
    """Prints the figures that figures($SIGNOFF_DIR) returns, then the device with the largest Vce."""
    result, pair = figures(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    print(f"vce_max device: collector {pair[0]}, emitter {pair[1]}")
    return 0


def node(name):
    return "0" if name in GROUNDS else name


def save_text(found):
    nets = []
    for collector, emitter in found:
        for net in (collector, emitter):
            if node(net) != "0" and net not in nets:
                nets.append(net)
    lines = ["* generated by benches/hbt_nets.py --write from circuits/*.sp; do not edit",
             "* collector and emitter nets of every npn13G2 below xdut"]
    lines += [f".save v({net})" for net in nets]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", action="store_true")
    args = parser.parse_args()
    text = save_text(pairs())
    if args.write:
        SAVE.write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
