#!/usr/bin/env python3
# ==============================================================================
# hops.py  wiring capacitance of the ring hop nodes
# ==============================================================================
# Every hop node carries the same devices, one stage's outputs and the next
# stage's inputs, so only the wiring is summed. A coupling capacitor counts fully
# on both of its nodes, as if the other node were held.
import os
import sys

HOPS = 18
CELL = "stage_array"


class NetlistError(Exception):
    pass


def node_capacitance(lines, cell=CELL):
    """Returns farads per lower-case node name inside the named subcircuit."""
    total = {}
    inside = found = False
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(words) != 4:
            raise NetlistError(f"line {number}: a capacitor needs two nodes and a value: {line}")
        try:
            farads = float(words[3])
        except ValueError:
            raise NetlistError(f"line {number}: unreadable value {words[3]!r}") from None
        if not farads >= 0:
            raise NetlistError(f"line {number}: negative or undefined value {words[3]!r}")
        for node in words[1:3]:
            total[node.lower()] = total.get(node.lower(), 0.0) + farads
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    return total


def hop_values(total, polarity):
    """Returns the capacitance of N0 to N17 of one polarity, in order."""
    names = [f"n{k}{polarity}" for k in range(HOPS)]
    missing = [name for name in names if name not in total]
    if missing:
        raise NetlistError("no capacitance on " + ", ".join(missing))
    return [total[name] for name in names]


def spread(values):
    return max(values) - min(values)


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("hops: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        with open(path) as netlist:
            total = node_capacitance(netlist)
        values = {polarity: hop_values(total, polarity) for polarity in "pn"}
    except (OSError, NetlistError) as error:
        print(f"hops: {error}", file=sys.stderr)
        return 1
    for polarity in "pn":
        for k, farads in enumerate(values[polarity]):
            print(f"hop N{k}{polarity.upper()} {farads * 1e15:.3f} fF")
    spreads = {polarity: spread(values[polarity]) * 1e15 for polarity in "pn"}
    print(f"hop_p_ff = {max(values['p']) * 1e15:.3f}")
    print(f"hop_n_ff = {max(values['n']) * 1e15:.3f}")
    print(f"spread_p_ff = {spreads['p']:.3f}")
    print(f"spread_n_ff = {spreads['n']:.3f}")
    print(f"spread_ff = {max(spreads.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
