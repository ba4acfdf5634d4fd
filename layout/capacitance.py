# ------------------------------------------------------------------------------
# capacitance.py    extracted wiring load of the ring nodes
# ------------------------------------------------------------------------------

import re
import sys

NODES = [f"ph{k}" for k in range(8)]
BITS = 5
ESTIMATE = 15e-15                  # wire estimate the schematic carried
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", text.lower())
    if not match:
        raise ExtractError(f"capacitance {text!r} is not a number")
    try:
        number = float(match.group(1))
    except ValueError:
        raise ExtractError(f"capacitance {text!r} is not a number") from None
    farads = number * SUFFIX.get(match.group(2), 1.0)
    if not farads >= 0:
        raise ExtractError(f"capacitance {text!r} is negative")
    return farads


def capacitors(text):
    """Two-terminal capacitors of the ring subcircuit as (a, b, farads)."""
    found, inside = [], False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1] == "ring"
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(fields) < 4:
                raise ExtractError(f"line {number}: capacitor without a value: {line.strip()}")
            found.append((fields[1], fields[2], value(fields[3])))
    if not found:
        raise ExtractError("no capacitor in a subcircuit ring")
    return found


def node_loads(caps):
    """Each ring node's wiring capacitance by what lies on the far side."""
    loads = {node: {"other": 0.0, "phases": 0.0, "bank": 0.0} for node in NODES}
    for a, b, farads in caps:
        for near, far in ((a, b), (b, a)):
            if near not in loads or far == near:
                continue
            if far in NODES:
                loads[near]["phases"] += farads
            elif far.startswith(near + "b"):
                loads[near]["bank"] += farads
            else:
                loads[near]["other"] += farads
    for node, load in loads.items():
        load["total"] = load["other"] + load["phases"] + load["bank"]
        if load["total"] <= 0:
            raise ExtractError(f"{node} carries no wiring capacitance")
    return loads


def plate_loads(caps):
    """Each bank plate's wiring: to its own node, in parallel with its units,
    and to every other net."""
    plates = {(node, bit): {"own": 0.0, "other": 0.0} for node in NODES for bit in range(BITS)}
    for a, b, farads in caps:
        for near, far in ((a, b), (b, a)):
            match = re.fullmatch(r"(ph\d)b(\d)", near)
            if not match or far == near:
                continue
            key = (match.group(1), int(match.group(2)))
            if key in plates:
                plates[key]["own" if far == match.group(1) else "other"] += farads
    for (node, bit), load in plates.items():
        if load["own"] + load["other"] <= 0:
            raise ExtractError(f"bank plate {node}b{bit} carries no wiring capacitance")
    return plates


def spread(loads):
    """Largest minus smallest total over their mean, with the two nodes."""
    totals = {node: load["total"] for node, load in loads.items()}
    high = max(totals, key=totals.get)
    low = min(totals, key=totals.get)
    mean = sum(totals.values()) / len(totals)
    return (totals[high] - totals[low]) / mean, high, low


def report(loads, plates):
    rows = [f"{'node':6}{'other':>10}{'phases':>10}{'bank':>10}{'total':>10}{'/ 15 fF':>10}"]
    for node in NODES:
        load = loads[node]
        rows.append(f"{node:6}" + "".join(f"{load[key] * 1e15:10.2f}" for key in ("other", "phases", "bank", "total"))
                    + f"{load['total'] / ESTIMATE:10.2f}")
    share, high, low = spread(loads)
    mean = sum(load["total"] for load in loads.values()) / len(loads)
    rows.append(f"mean_total_ff = {mean * 1e15:.2f}")
    rows.append(f"spread_pct = {share * 100:.3f}   ({high} highest, {low} lowest)")

    # plates, mean over the nodes
    rows.append(f"{'plate':6}{'own':>10}{'other':>10}")
    for bit in range(BITS):
        own = sum(plates[node, bit]["own"] for node in NODES) / len(NODES)
        other = sum(plates[node, bit]["other"] for node in NODES) / len(NODES)
        rows.append(f"{'b' + str(bit):6}{own * 1e15:10.2f}{other * 1e15:10.2f}")
    return "\n".join(rows)


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/extracted/ring.spice"
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        print(f"capacitance: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        caps = capacitors(text)
        print(report(node_loads(caps), plate_loads(caps)))
    except ExtractError as error:
        print(f"capacitance: {path}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
