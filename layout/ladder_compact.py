# ------------------------------------------------------------------------------
# ladder_compact.py: compact wired netlist of the drawn ladder
# ------------------------------------------------------------------------------
# Usage: ladder_compact.py SCHEMATIC WIRES MAGIC OUT [NAME]
#
# Magic's extraction of the ladder with resistance has about 2,000 wire resistors
# down to milliohms and 1,200 coupling capacitors. In the whole-circuit benches it
# made every Newton iteration about fifteen times slower than the schematic, so
# those benches take this netlist instead: the schematic's devices, each net's wire
# as the few resistors between its ends that layout/nw_ladder.py reduces from the
# drawn shapes (the wire budget), and Magic's capacitance summed net by net. The
# units carry postsim=1 as in Magic's netlist: their contact bars are in the wire.
# The ladder's own configuration compares its INL with that of Magic's netlist.

import collections
import re
import sys

BITS = ["8", "7", "6", "5", "4", "3", "2", "1", "0", "term"]
PORTS = ("VDAC", "VREFH", "VREFL")


# ---------------------------------------------------------------- inputs

def read_wires(path):
    """{net: [(end, end, ohm)]} from the wire budget."""
    nets = collections.defaultdict(list)
    with open(path) as stream:
        for number, text in enumerate(stream, 1):
            fields = text.split()
            if not fields or text.startswith("#") or fields == ["net", "end", "end", "ohm"]:
                continue
            try:
                if len(fields) != 4:
                    raise ValueError
                ohm = float(fields[3])
                if not ohm > 0:
                    raise ValueError
            except ValueError:
                raise ValueError(f"{path}:{number}: not a line of the wire budget: {text.strip()}") from None
            nets[fields[0]].append((fields[1], fields[2], ohm))
    if not nets:
        raise ValueError(f"{path}: the wire budget is empty")
    missing = [net for net in PORTS if net not in nets]
    if missing:
        raise ValueError(f"{path}: the wire budget has no {', '.join(missing)}")
    return nets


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
    NET. A net that the schematic does not name counts as ground if it is a
    unit's body (no device terminal and no wire resistor on it), and is an error
    otherwise: its capacitance would go to the wrong node."""
    _, body = read_subckt(path, "nw_ladder")
    wired = set()
    for line in body:
        fields = line.split()
        if fields[0].upper().startswith("X"):
            wired.update(node.split("__")[0] for node in fields[1:] if "=" not in node)
        elif fields[0].upper().startswith("R") and not fields[0].startswith("Rfloat"):
            wired.update(node.split("__")[0] for node in fields[1:3])
    unknown = sorted(net for net in wired if net not in nets)
    if unknown:
        raise ValueError(f"{path}: Magic's netlist has nets that the schematic does not name: {', '.join(unknown)}")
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


def wire(header, body, budget):
    """The schematic's lines with each budget net split into its ends, the wire
    resistors between them, and the node that takes each net's capacitance."""
    body = [line.split("$")[0].split() for line in body]
    names = {fields[0] for fields in body}
    node = {}
    for net, resistors in budget.items():
        for a, b, _ in resistors:
            for end in (a, b):
                node[(net, end)] = net if end == "port" else f"{net}__{end}"

    # A leg written with one unit (its second unit shorted in the layout) gets
    # the mid net's wire at the unit's far end, joined to the switch side.
    moved, single = {}, set()
    for bit in BITS:
        a, b = leg_name(bit, "a"), leg_name(bit, "b")
        mid, leg = ("midterm", "legterm") if bit == "term" else (f"mid{bit}", f"leg{bit}")
        if a in names and b not in names and (mid, b) in node and (leg, b) in node:
            node[(mid, b)] = node[(leg, b)]
            moved[(a, leg)] = (mid, a)
            single |= {(mid, b), (leg, b)}

    lines, used = [], set()
    for fields in body:
        name = fields[0]
        terminals = [i for i, field in enumerate(fields[1:], 1) if "=" not in field][:-1]
        for i in terminals:
            net = fields[i]
            if net not in budget:
                continue
            if name.upper().startswith("XM") and i == 4 and net == fields[3].split("__")[0]:
                fields[i] = fields[3]     # a switch's body on its source
                continue
            key = moved.get((name, net), (net, name))
            if key not in node:
                raise ValueError(f"the wire budget has no end {name} on net {net}")
            fields[i] = node[key]
            used.add(key)
        if "rppd" in fields:
            fields.append("postsim=1")
        lines.append(" ".join(fields))

    unused = sorted(key for key in node if key[1] != "port" and key not in used and key not in single)
    if unused:
        raise ValueError("the schematic has no " + ", ".join(f"{end} on {net}" for net, end in unused))

    resistors = []
    for net in sorted(budget):
        for a, b, ohm in budget[net]:
            resistors.append(f"Rw{len(resistors)} {node[(net, a)]} {node[(net, b)]} {ohm:.6g}")
    # each net's capacitance on its port, or else on its first end
    anchor = {net: node[(net, "port")] if (net, "port") in node
              else node[(net, min(end for n, end in node if n == net))] for net in budget}
    return lines, resistors, anchor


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
        budget = read_wires(wires)
        lines, resistors, anchor = wire(header, body, budget)
        pairs = capacitance_by_net(magic, nets_of(body, header))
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
            stream.write(f"Cw{index} {anchor.get(a, a)} {anchor.get(b, b)} {farad:.4g}\n")
        stream.write(f".ends {name}\n")
    total = sum(pairs.values())
    print(f"{out}: {len(resistors)} wire resistors, {len(pairs)} capacitors, {total * 1e15:.0f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
