"""The rewritten copy of a cell's subckt: zero-volt sources in series with each transistor's gate,
drain and bulk.

The copy is the kit's subckt as shipped (kit.read_subckt) with, for each transistor instance XP7,
three sources VG_XP7, VD_XP7, VB_XP7 between the net of that terminal and an inner node XP7_g, XP7_d,
XP7_b, and the instance wired to the inner nodes. Nothing else changes: the ports, the order of the
devices, the model and every parameter are as shipped (test_netlist.py holds the `.op` of every
state through the copy to the `.op` through the kit's subckt). ngspice reports a source's current
flowing into its + terminal, here the net, so I(VG_XP7) is the current into the gate of XP7. The
source terminal has no source: its current is minus the sum of the other three (Kirchhoff).
"""
from __future__ import annotations

from . import kit as kitmod

TERMINALS = ("d", "g", "s", "b")     # the order of a transistor's nets on its instance line
PROBED = ("g", "d", "b")             # the terminals that get a zero-volt source


class NetlistError(Exception):
    """A subckt that cannot be rewritten: a name of the copy would meet a net of the cell."""


def source_name(inst: str, terminal: str) -> str:
    """The zero-volt source of a terminal, named after the instance: VG_XP7."""
    return f"V{terminal.upper()}_{inst}"


def inner_node(inst: str, terminal: str) -> str:
    """The node between a zero-volt source and the transistor's terminal: XP7_g."""
    return f"{inst}_{terminal}"


def probed_copy(sub: kitmod.Subckt) -> str:
    """The text of the rewritten copy of the subckt, under the kit's name."""
    nets = {n.lower() for n in sub.ports} | {n.lower() for d in sub.devices for n in d.nets}
    names = [d.name.lower() for d in sub.devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{sub.name}: two devices share a name")
    lines = [f"* {sub.name}: the kit's subckt with zero-volt sources VG_, VD_, VB_ in series with each "
             f"transistor's gate, drain and bulk",
             f".subckt {sub.name} {' '.join(sub.ports)}"]
    for d in sub.devices:
        wired = dict(zip(TERMINALS, d.nets))
        for t in PROBED:
            node = inner_node(d.name, t)
            if node.lower() in nets:
                raise NetlistError(f"{sub.name}: inner node {node} of {d.name} is a net of the cell")
            lines.append(f"{source_name(d.name, t)} {wired[t]} {node} 0")
            wired[t] = node
        params = " ".join(f"{k}={v}" for k, v in d.params.items())
        lines.append(f"{d.name} {' '.join(wired[t] for t in TERMINALS)} {d.model} {params}".rstrip())
    lines.append(f".ends {sub.name}")
    return "\n".join(lines) + "\n"
