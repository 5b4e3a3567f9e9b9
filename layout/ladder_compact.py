# ------------------------------------------------------------------------------
# ladder_compact.py: compact wired netlist of the drawn ladder
# ------------------------------------------------------------------------------
# Usage: ladder_compact.py SCHEMATIC WIRES MAGIC OUT [NAME]
#
# Magic's extraction of the ladder with resistance has about 2,000 wire resistors
# down to milliohms and 1,200 coupling capacitors. In the whole-circuit benches it
# made every Newton iteration about fifteen times slower than the schematic, so
# those benches take this netlist instead: the schematic's devices, one wire
# resistor for each stretch of the wire budget that layout/nw_ladder.py computes
# from the drawn geometry, and Magic's capacitance summed net by net. The ladder's
# own configuration compares its INL with that of Magic's netlist.

import collections
import re
import sys

BITS = ["8", "7", "6", "5", "4", "3", "2", "1", "0", "term"]


# ---------------------------------------------------------------- inputs

def read_wires(path):
    """Leg, series and rail resistances from the wire budget, in Ohm."""
    legs, series, rails = {}, {}, {}
    section = None
    with open(path) as stream:
        for number, text in enumerate(stream, 1):
            fields = text.split()
            if not fields or text.startswith("#"):
                continue
            if fields[0] in ("leg", "series", "rail"):
                section = fields[0]
                continue
            try:
                if section == "leg" and len(fields) == 5:
                    legs[fields[0]] = tuple(float(value) for value in fields[1:4])
                elif section == "series" and len(fields) == 2:
                    series[fields[0]] = float(fields[1])
                elif section == "rail" and len(fields) == 3:
                    rails[(fields[0], fields[1])] = float(fields[2])
                else:
                    raise ValueError
            except ValueError:
                raise ValueError(f"{path}:{number}: not a line of the wire budget: {text.strip()}") from None
    missing = [bit for bit in BITS if bit not in legs]
    missing += [f"series {k}" for k in "76543210" if k not in series]
    missing += [f"VREFH {bit}" for bit in BITS[:-1] if ("VREFH", bit) not in rails]
    missing += [f"VREFL {bit}" for bit in BITS if ("VREFL", bit) not in rails]
    if missing:
        raise ValueError(f"{path}: the wire budget has no {', '.join(missing)}")
    return legs, series, rails


def read_subckt(path, name):
    """(header line, body lines joined over continuations) of a subcircuit."""
    with open(path) as stream:
        text = stream.read()
    found = re.search(r"^\.subckt\s+%s\b(.*?)^\.ends" % re.escape(name), text, re.S | re.M | re.I)
    if not found:
        raise ValueError(f"{path}: no subcircuit {name}")
    lines = []
    for line in found.group(0).split("\n")[:-1]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines[0], [line for line in lines[1:] if line.strip() and not line.startswith("*")]


def capacitance_by_net(path, nets):
    """Magic's capacitors summed for each pair of nets. A piece NET__x counts to
    NET; a net that the schematic does not name (a unit's body) counts as ground."""
    _, body = read_subckt(path, "nw_ladder")
    pairs = collections.defaultdict(float)
    for line in body:
        fields = line.split()
        if not fields[0].upper().startswith("C"):
            continue
        ends = []
        for node in fields[1:3]:
            net = node.split("__")[0]
            ends.append(net if net in nets else "0")
        if ends[0] == ends[1]:
            continue
        pairs[tuple(sorted(ends))] += float(fields[3])
    if not pairs:
        raise ValueError(f"{path}: Magic's netlist has no capacitors")
    return pairs


# ---------------------------------------------------------------- wiring

def leg_name(bit, half):
    return f"XRterm{half}" if bit == "term" else f"XRleg{bit}{half}"


def wire(header, body, legs, series, rails):
    """The schematic's lines with its nodes split by the wire resistors."""
    lines, resistors = [], []

    def add(a, b, ohm):
        resistors.append(f"Rw{len(resistors)} {a} {b} {ohm:.4g}")

    def leg_of(name):
        found = re.match(r"XR(leg(\d)|term)([ab])$", name)
        return (found[2] or "term", found[3]) if found else (None, None)

    # A leg written with one unit gets its mid and switch-side wires at the
    # unit's far end.
    names = {line.split()[0] for line in body}
    single = {bit for bit in BITS if leg_name(bit, "a") in names and leg_name(bit, "b") not in names}

    for line in body:
        fields = line.split()
        name = fields[0]
        bit, half = leg_of(name)
        if bit is not None:
            tap_ohm, mid_ohm, switch_ohm = legs[bit]
            if bit in single:
                add(fields[1], f"top_{bit}", tap_ohm)
                add(f"bottom_{bit}", fields[2], mid_ohm + switch_ohm)
                fields[1:3] = [f"top_{bit}", f"bottom_{bit}"]
            elif half == "a":
                add(fields[1], f"top_{bit}", tap_ohm)
                add(f"{fields[2]}_a", f"{fields[2]}_b", mid_ohm)
                fields[1:3] = [f"top_{bit}", f"{fields[2]}_a"]
            else:
                add(f"bottom_{bit}", fields[2], switch_ohm)
                fields[1:3] = [f"{fields[1]}_b", f"bottom_{bit}"]
        elif re.match(r"XRseries\d$", name):
            k = name[-1]
            add(f"series_{k}", fields[2], series[k])
            fields[2] = f"series_{k}"
        elif re.match(r"XM[NP](\d|term)$", name):
            bit = name[3:]
            rail = "VREFL" if name[2] == "N" else "VREFH"
            node = f"{rail.lower()}_{bit}"
            add(rail, node, rails[(rail, bit)])
            fields = [node if field == rail else field for field in fields]
        lines.append(" ".join(fields))

    wired = {leg_name(bit, half) for bit in BITS for half in "ab" if not (bit in single and half == "b")}
    wired |= {f"XRseries{k}" for k in range(8)}
    wired |= {f"XM{kind}{bit}" for kind in "NP" for bit in BITS[:-1]} | {"XMNterm"}
    seen = {line.split()[0] for line in body}
    if wired - seen:
        raise ValueError(f"the schematic has no {', '.join(sorted(wired - seen))}")
    return lines, resistors


def nets_of(lines, header):
    nets = set(header.split()[2:])
    for line in lines:
        for field in line.split()[1:]:
            if "=" in field:
                break
            nets.add(field)
    return nets


# ---------------------------------------------------------------- main

def main(argv):
    if len(argv) not in (5, 6):
        print("error: usage: ladder_compact.py SCHEMATIC WIRES MAGIC OUT [NAME]")
        return 1
    schematic, wires, magic, out = argv[1:5]
    name = argv[5] if len(argv) == 6 else "nw_ladder"
    try:
        header, body = read_subckt(schematic, "nw_ladder")
        legs, series, rails = read_wires(wires)
        lines, resistors = wire(header, body, legs, series, rails)
        schematic_nets = nets_of(body, header)
        pairs = capacitance_by_net(magic, schematic_nets)
    except (OSError, ValueError) as problem:
        print(f"error: {problem}")
        return 1

    with open(out, "w") as stream:
        stream.write(f"* {name}: generated by layout/ladder_compact.py from {schematic},\n"
                     f"* the wire budget {wires} and Magic's extraction {magic}\n")
        stream.write(header.replace("nw_ladder", name, 1) + "\n")
        stream.write("\n".join(lines) + "\n")
        stream.write("\n".join(resistors) + "\n")
        for index, ((a, b), farad) in enumerate(sorted(pairs.items())):
            stream.write(f"Cw{index} {a} {b} {farad:.4g}\n")
        stream.write(f".ends {name}\n")
    total = sum(pairs.values())
    print(f"{out}: {len(resistors)} wire resistors, {len(pairs)} capacitors, {total * 1e15:.0f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
