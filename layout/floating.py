"""Drop the capacitors of nodes that no device touches from an extracted netlist.

Magic gives each rppd body and each floating poly dummy a node of its own,
which carries coupling capacitance but no device, so ngspice finds no
operating point. Such a node is neither a port nor a device terminal.
"""
import re
import sys


def parse_value_ff(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpn]?)", text)
    if not match:
        raise ValueError(f"capacitance '{text}' cannot be read")
    scale = {"f": 1.0, "p": 1e3, "n": 1e6, "": 1e15}[match.group(2)]
    return float(match.group(1)) * scale


def drop_floating(lines):
    ports = None
    terminals = set()
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            ports = set(fields[2:])
        elif fields[0][0] in "XxMmRrDdQq":
            terminals.update(f for f in fields[1:] if "=" not in f)
    if ports is None:
        raise ValueError("no .subckt line in the netlist")
    if not terminals:
        raise ValueError("no device in the netlist")
    grounded = ports | terminals | {"0"}

    kept = []
    dropped_ff = 0.0
    count = 0
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Cc":
            if len(fields) < 4:
                raise ValueError(f"capacitor line cannot be read: {line}")
            if fields[1] not in grounded or fields[2] not in grounded:
                dropped_ff += parse_value_ff(fields[3])
                count += 1
                continue
        kept.append(line)
    return kept, count, dropped_ff


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: floating.py IN.spice OUT.spice")
    with open(argv[1]) as handle:
        lines = handle.read().splitlines()
    kept, count, dropped_ff = drop_floating(lines)
    with open(argv[2], "w") as handle:
        handle.write("\n".join(kept) + "\n")
    print(f"floating: {count} capacitors, {dropped_ff:.2f} fF, on floating nodes dropped")


if __name__ == "__main__":
    main(sys.argv)
