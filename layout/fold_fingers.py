# ------------------------------------------------------------------------------
# fold_fingers.py: parallel fingers of an extracted netlist joined
# ------------------------------------------------------------------------------
# Usage: fold_fingers.py IN.spice OUT.spice
#
# Magic writes each finger of a drawn transistor as a device of its own: the
# extracted hold driver has 104 transistors where its schematic has 52, and
# every one of them is evaluated at every Newton step of the whole-circuit
# benches. Fingers of one kind and length between the same gate, bulk and pair
# of source and drain nets are one transistor: they are joined into a device
# whose width and finger count are their sums, and whose junction areas and
# perimeters are the sums of theirs, each taken to the side that it lies on
# (a finger drawn the other way round gives its drain area to the source).
# The kit's model takes the width as the total of all fingers and uses the
# areas as given, so the joined device draws the same currents and holds the
# same charges as its fingers. A finger that Magic gives no source area (the
# kit then works its areas out from the width) keeps its own line, and so do
# capacitors and resistors.
#
# On the hold driver, 104 fingers become 37 devices. hold_offset at tt, 0.4 V:
# 68.297 uV on Magic's netlist, 68.299 uV joined. settle at tt, step -16:
# 86.755 us either way, 14.4 s of CPU against 9.5 s (with the operating point
# started from the bench's nodeset; see the note "Operating point of the
# whole circuit").

import sys

TRANSISTORS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")


def logical_lines(text):
    """The netlist's lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(text):
    """A SPICE number with its scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text[-1] in scales:
        return float(text[:-1]) * scales[text[-1]]
    return float(text)


def transistor(tokens):
    """Name, nets, model and parameters of a kit transistor line, or None."""
    words = [word for word in tokens[1:] if "=" not in word]
    if len(words) != 5 or words[4] not in TRANSISTORS:
        return None
    parameters = dict(word.split("=", 1) for word in tokens[1:] if "=" in word)
    return tokens[0], words[:4], words[4], parameters


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: fold_fingers.py IN.spice OUT.spice")
    source, target = sys.argv[1], sys.argv[2]
    with open(source) as stream:
        lines = logical_lines(stream.read())

    groups = {}
    order = []
    out = []
    for line in lines:
        tokens = line.split()
        device = transistor(tokens) if tokens and tokens[0][0].lower() == "x" else None
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source_net, bulk), model, parameters = device
        unknown = set(parameters) - set(SUMMED) - {"l", "pre_layout"}
        if unknown:
            sys.exit(f"fold_fingers.py: {source}: {name} has parameters not expected from Magic: "
                     f"{' '.join(sorted(unknown))}")
        if number(parameters.get("as", "0")) <= 1e-50:
            out.append(line)
            continue
        flipped = source_net < drain
        first, second = (source_net, drain) if flipped else (drain, source_net)
        key = (model, parameters["l"], parameters.get("pre_layout", "1"), gate, bulk, first, second)
        values = {p: number(parameters.get(p, "1" if p == "ng" else "0")) for p in SUMMED}
        if flipped:
            values["as"], values["ad"] = values["ad"], values["as"]
            values["ps"], values["pd"] = values["pd"], values["ps"]
        if key not in groups:
            groups[key] = {"name": name, "count": 0, **{p: 0.0 for p in SUMMED}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for p in SUMMED:
            group[p] += values[p]

    joined = 0
    with open(target, "w") as stream:
        body = []
        for item in out:
            if isinstance(item, tuple):
                model, length, pre_layout, gate, bulk, drain, source_net = item
                group = groups[item]
                joined += group["count"] - 1
                body.append(f"{group['name']} {drain} {gate} {source_net} {bulk} {model} "
                            f"ad={group['ad']:.6g} pd={group['pd']:.6g} as={group['as']:.6g} ps={group['ps']:.6g} "
                            f"w={group['w']:.6g} l={length} ng={int(round(group['ng']))} pre_layout={pre_layout}")
            else:
                body.append(item)
        fingers = sum(group["count"] for group in groups.values())
        stream.write(f"* Generated by layout/fold_fingers.py from {source}: {fingers} transistor fingers\n")
        stream.write(f"* joined into {len(groups)} devices.\n")
        stream.write("\n".join(body) + "\n")


if __name__ == "__main__":
    main()
