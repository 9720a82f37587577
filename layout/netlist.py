# Two repairs of Magic's extracted netlist before it is simulated.
#
# Magic gives each rppd body and each poly dummy a node of its own, which carries
# coupling capacitance but touches no device, so ngspice finds no operating point.
# The capacitors of any node that is neither a port nor a device terminal are dropped.
#
# With merged fingers Magic writes a transistor as one finger's w times M. The kit's
# model gives separate fingers about 30 % more gate capacitance than the same fingers
# in one diffusion, which the layout has, so each such device is written back as the
# whole width with ng fingers and the summed junction areas.
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def parse_number(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"number '{text}' cannot be read")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_value_ff(text):
    return parse_number(text) / 1e-15


def format_number(value, unit):
    return f"{value / SCALE[unit]:.6g}{unit}"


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


def fold_fingers(lines):
    folded = []
    count = 0
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Xx" or not any(m in fields for m in MOS_MODELS):
            folded.append(line)
            continue
        params = {}
        order = []
        for field in fields:
            if "=" in field:
                key, value = field.split("=", 1)
                params[key.lower()] = value
                order.append(key.lower())
        fingers = parse_number(params.get("m", "1"))
        if fingers < 2 or abs(fingers - round(fingers)) > 1e-9 or "ng" in params:
            folded.append(line)
            continue
        fingers = round(fingers)
        for key, unit in (("w", "u"), ("as", "p"), ("ad", "p"), ("ps", "u"), ("pd", "u")):
            if key not in params:
                raise ValueError(f"transistor without {key}: {line}")
            params[key] = format_number(parse_number(params[key]) * fingers, unit)
        params["ng"] = str(fingers)
        params["m"] = "1"
        head = [f for f in fields if "=" not in f]
        keys = [k for k in order if k not in ("m", "ng")] + ["ng", "m"]
        folded.append(" ".join(head + [f"{k}={params[k]}" for k in keys]))
        count += 1
    return folded, count


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: netlist.py IN.spice OUT.spice")
    with open(argv[1]) as handle:
        lines = handle.read().splitlines()
    kept, count, dropped_ff = drop_floating(lines)
    folded, devices = fold_fingers(kept)
    with open(argv[2], "w") as handle:
        handle.write("\n".join(folded) + "\n")
    print(f"netlist: {count} capacitors ({dropped_ff:.2f} fF) on floating nodes dropped, {devices} transistors folded")


if __name__ == "__main__":
    main(sys.argv)
