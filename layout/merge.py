# ------------------------------------------------------------------------------
# merge.py    extracted ring with parallel fingers merged
# ------------------------------------------------------------------------------

import sys
from collections import OrderedDict


class MergeError(ValueError):
    pass


def parameters(fields, line):
    found = {}
    for field in fields:
        name, sep, number = field.partition("=")
        if not sep:
            raise MergeError(f"parameter {field!r} without a value: {line}")
        try:
            found[name.lower()] = float(number)
        except ValueError:
            raise MergeError(f"parameter {field!r} is not a number: {line}") from None
    return found


def merge(text):
    """Magic's flat netlist with every group of parallel transistors (same
    nets, model, w and l) and of equal MIM units written as one instance
    with m, and mult equal to m for the kit's mismatch."""
    kept, groups, inside = [], OrderedDict(), False
    for line in text.splitlines():
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        if not (inside and head.startswith("x")):
            kept.append((line, None))
            continue
        model = next((f for f in fields if f.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise MergeError(f"instance without a kit model: {line}")
        at = fields.index(model)
        nets, values = fields[1:at], parameters(fields[at + 1:], line)
        if "fet" in model:
            if len(nets) != 4 or not {"w", "l", "ad", "as", "pd", "ps"} <= set(values):
                raise MergeError(f"transistor without four nets, w, l and junctions: {line}")
            drain, gate, source, body = nets
            if source < drain:
                drain, source = source, drain
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            nets = [drain, gate, source, body]
        elif "cap_mim" in model:
            if len(nets) != 2 or not {"w", "l"} <= set(values):
                raise MergeError(f"MIM capacitor without two nets, w and l: {line}")
        else:
            raise MergeError(f"device {model} is not merged: {line}")
        if values.get("m", 1) != 1:
            raise MergeError(f"instance already carries m: {line}")
        key = (tuple(nets), model, values["w"], values["l"])
        if key not in groups:
            groups[key] = []
            kept.append((None, key))
        groups[key].append(values)

    lines, count = [], 0
    for line, key in kept:
        if key is None:
            lines.append(line)
            continue
        nets, model, width, length = key
        members = groups[key]
        number = len(members)
        words = [f"X{count}", *nets, model]
        if "fet" in model:
            for name in ("ad", "as", "pd", "ps"):
                words.append(f"{name}={sum(v[name] for v in members) / number:.6g}")
        words += [f"w={width:g}", f"l={length:g}"]
        if "fet" in model:
            words.append(f"mult={number}")
        words.append(f"m={number}")
        lines.append(" ".join(words))
        count += 1
    if not count:
        raise MergeError("no transistor or MIM capacitor in the netlist")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m layout.merge EXTRACTED OUT", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        merged = merge(text)
    except OSError as error:
        print(f"merge: cannot read {argv[1]}: {error.strerror}", file=sys.stderr)
        return 1
    except MergeError as error:
        print(f"merge: {argv[1]}: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
