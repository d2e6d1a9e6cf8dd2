# ----------------------------------------------------------------------------
# extraction.py    Parallel devices of an extracted netlist merged
# ----------------------------------------------------------------------------
# Magic writes every finger and every MIM unit as a device of its own, which
# makes the whole-circuit transient six times slower than the schematic.
# Devices with the same model, the same nets and the same parameters are one
# device with m; a MOSFET is the same with drain and source exchanged along
# with their junctions. Devices whose terminals all sit on one net are
# dropped, as LVS drops them. Parasitic capacitors are kept as they are.

import re
import sys

TERMINALS = {"fet": 4, "cap_mim": 2, "res": 3}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class ExtractionError(ValueError):
    pass


def logical_lines(text):
    """Lines with '+' continuations joined, comments and blanks kept."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ExtractionError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def terminal_count(model):
    for key, count in TERMINALS.items():
        if key in model:
            return count
    raise ExtractionError(f"no terminal count known for model {model}")


def device_key(words):
    """(model, nets, parameters, m) of one subcircuit call, in canonical order."""
    models = [index for index, word in enumerate(words) if word.startswith("sky130_")]
    if len(models) != 1:
        raise ExtractionError(f"no single kit model in: {' '.join(words)}")
    index = models[0]
    model = words[index]
    nets = words[1:index]
    if len(nets) != terminal_count(model):
        raise ExtractionError(f"{words[0]}: {len(nets)} nets for {model}")
    parameters = {}
    for word in words[index + 1:]:
        if "=" not in word:
            raise ExtractionError(f"{words[0]}: unparsed parameter {word}")
        name, value = word.split("=", 1)
        parameters[name.lower()] = value
    multiplier = float(parameters.pop("m", "1"))
    if "fet" in model and nets[0] > nets[2]:
        nets = [nets[2], nets[1], nets[0], nets[3]]
        parameters = {SWAPPED.get(name, name): value for name, value in parameters.items()}
    return model, tuple(nets), tuple(sorted(parameters.items())), multiplier


def merge(text):
    """The netlist with identical parallel devices merged and shorted ones dropped."""
    out, inside, devices, order = [], False, {}, []
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if inside:
                raise ExtractionError("a subcircuit opens inside another")
            inside, devices, order = True, {}, []
            out.append(line)
        elif head == ".ends":
            if not inside:
                raise ExtractionError(".ends without .subckt")
            for key in order:
                model, nets, parameters, _ = key
                words = [f"X{len(out)}", *nets, model] + [f"{name}={value}" for name, value in parameters]
                count = devices[key]
                out.append(" ".join(words + ([f"m={count:g}"] if count != 1 else [])))
            out.append(line)
            inside = False
        elif inside and head.startswith("x"):
            model, nets, parameters, multiplier = device_key(words)
            if len(set(nets)) == 1:
                continue
            key = (model, nets, parameters, None)
            if key not in devices:
                order.append(key)
                devices[key] = 0
            devices[key] += multiplier
        else:
            out.append(line)
    if inside:
        raise ExtractionError("the netlist ends inside a subcircuit")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m becanto.extraction EXTRACTED MERGED")
    source, target = argv
    with open(source) as handle:
        text = handle.read()
    if not re.search(r"(?im)^\s*\.subckt\s", text):
        raise ExtractionError(f"{source} holds no subcircuit")
    merged = merge(text)
    with open(target, "w") as handle:
        handle.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
