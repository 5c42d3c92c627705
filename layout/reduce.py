#!/usr/bin/env python3
# ==============================================================================
# reduce.py  parallel fingers and capacitors of an extraction merged
# ==============================================================================
# Magic writes every finger as its own transistor and every coupling as its own
# capacitor. Fingers that share drain, gate, source, bulk, model and length
# become one device, and drain and source are compared as a pair, because Magic
# names either end first. Parallel MIM squares of one size become one instance
# with m, and capacitors between the same two nodes one capacitor.
#
# With --nf a merged device takes the summed width, junction areas and
# perimeters and nf set to the finger count, as the schematic writes it. The
# default keeps one finger's mean size and multiplies it with m, which
# simulates as Magic's separate fingers do. The kit's models treat nf apart
# from m, and the ring ran about 1% faster with nf.
import argparse
import sys
from collections import OrderedDict

MOS = ("nfet", "pfet")
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def parameters(words, number):
    values = OrderedDict()
    for word in words:
        if "=" not in word:
            raise NetlistError(f"line {number}: expected name=value, found {word!r}")
        name, value = word.split("=", 1)
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"line {number}: unreadable value {word!r}") from None
    return values


def number_text(value):
    return f"{value:.6g}"


def reduce(lines, fingers="m"):
    header, footer = [], []
    transistors = OrderedDict()
    mims = OrderedDict()
    capacitors = OrderedDict()
    counts = {"transistors": 0, "mims": 0, "capacitors": 0}
    inside = False

    # joined lines
    joined = []
    for number, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))

    for number, line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            (footer if counts["transistors"] and not inside else header).append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
            header.append(line)
            continue
        if keyword == ".ends":
            inside = False
            footer.append(line)
            continue
        if not inside:
            raise NetlistError(f"line {number}: element outside a subcircuit: {line}")

        # coupling and ground capacitors
        if keyword.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"line {number}: a capacitor needs two nodes and a value: {line}")
            try:
                farads = float(words[3])
            except ValueError:
                raise NetlistError(f"line {number}: unreadable value {words[3]!r}") from None
            counts["capacitors"] += 1
            if words[1] == words[2]:
                continue
            key = tuple(sorted(words[1:3]))
            capacitors[key] = capacitors.get(key, 0.0) + farads
            continue
        if not keyword.startswith("x"):
            raise NetlistError(f"line {number}: unexpected element {words[0]}")

        # subcircuit devices, by model
        model_at = next((i for i, word in enumerate(words) if word.startswith("sky130_")), None)
        if model_at is None:
            raise NetlistError(f"line {number}: no kit model: {line}")
        model = words[model_at]
        nodes = words[1:model_at]
        values = parameters(words[model_at + 1:], number)
        if any(kind in model for kind in MOS):
            if len(nodes) != 4 or any(name not in values for name in SUMMED + ("l",)):
                raise NetlistError(f"line {number}: a transistor needs d g s b, w, l, ad, as, pd, ps: {line}")
            drain, gate, source, bulk = nodes
            if source < drain:
                drain, source = source, drain
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            key = (model, drain, gate, source, bulk, values["l"])
            entry = transistors.setdefault(key, {name: 0.0 for name in SUMMED} | {"nf": 0})
            for name in SUMMED:
                entry[name] += values[name]
            entry["nf"] += int(values.get("nf", 1))
            counts["transistors"] += 1
        elif "cap_mim" in model:
            if len(nodes) != 2 or "w" not in values or "l" not in values:
                raise NetlistError(f"line {number}: a MIM needs two plates, w and l: {line}")
            key = (model, nodes[0], nodes[1], values["w"], values["l"])
            mims[key] = mims.get(key, 0) + int(values.get("m", 1))
            counts["mims"] += 1
        else:
            raise NetlistError(f"line {number}: no rule to merge {model}")

    # reduced netlist
    out = list(header)
    for index, ((model, drain, gate, source, bulk, length), entry) in enumerate(transistors.items()):
        count = entry["nf"]
        share = 1 if fingers == "nf" else count
        sizes = " ".join(f"{name}={number_text(entry[name] / share)}" for name in ("ad", "pd", "as", "ps"))
        multiple = f"nf={count}" if fingers == "nf" else f"m={count}"
        out.append(f"X{index} {drain} {gate} {source} {bulk} {model} {sizes} "
                   f"w={number_text(entry['w'] / share)} l={number_text(length)} {multiple}")
    for index, ((model, top, bottom, width, length), count) in enumerate(mims.items()):
        multiple = f" m={count}" if count > 1 else ""
        out.append(f"XC{index} {top} {bottom} {model} l={number_text(length)} w={number_text(width)}{multiple}")
    for index, ((first, second), farads) in enumerate(capacitors.items()):
        out.append(f"Cw{index} {first} {second} {farads:.6g}")
    out += footer
    summary = (f"{counts['transistors']} fingers into {len(transistors)} transistors, "
               f"{counts['mims']} MIM squares into {len(mims)} instances, "
               f"{counts['capacitors']} capacitors into {len(capacitors)}")
    return out, summary


def main():
    parser = argparse.ArgumentParser(description="merges parallel fingers and capacitors of an extraction")
    parser.add_argument("magic")
    parser.add_argument("reduced")
    parser.add_argument("--nf", action="store_true", help="write merged fingers with nf instead of m")
    arguments = parser.parse_args()
    try:
        with open(arguments.magic) as netlist:
            out, summary = reduce(netlist, "nf" if arguments.nf else "m")
    except (OSError, NetlistError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    out.insert(1, f"* reduced by layout/reduce.py from {arguments.magic}")
    with open(arguments.reduced, "w") as netlist:
        netlist.write("\n".join(out) + "\n")
    print(f"reduce: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
