#!/usr/bin/env python3
# =============================================================================
# model_params.py: block runs to the model's parameter file
# =============================================================================
"""Fit the block runs of one corner and write the parameter file that
model/nw_dac_model.sv reads with +nw_params=FILE:

    model_params.py RUN_DIR PARAMETER_FILE [--reference-ohm R] [--corner NAME]

RUN_DIR holds what model/ladder_parts.sp, model/drivers_dc.sp,
model/drivers_noise.sp and model/drivers_step.sp wrote, and the ladder's
wires (ladder_wires.txt, from write_wires). A missing, garbled or unphysical run, or a fit
that does not follow its run, raises FitError and exits 1.
"""

import argparse
import math
import os
import re
import sys

import numpy as np
from scipy.optimize import least_squares

# noise_check, the noise bench's reader of contributor tables, is in scripts/
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import noise_check  # noqa: E402

LSB = 1.0 / 512
LEVEL_MID = 0.9          # the model's offset polynomials are in (level - LEVEL_MID)
OFFSET_ORDER = 3
BITS = 9

# fit limits
UNIT_SPREAD = 1e-4       # relative, largest departure of a unit from a straight line
SWITCH_SPREAD = 2e-3     # relative to the largest current of the sweep
OFFSET_RESIDUAL = 0.02   # LSB
NOISE_BAND_ERROR = 0.05  # relative, fitted against simulated noise in 0.1 Hz to 10 Hz
FIT_BAND = (0.1, 1e3)    # Hz, where the flicker corner and white floor are fitted


class FitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_table(path):
    """A wrdata table with one scale column and a header of vector names,
    after any '#' lines."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: missing")
    header, rows = [], []
    with open(path) as stream:
        for number, text in enumerate(stream, 1):
            if not text.strip() or text.startswith("#"):
                continue
            if not header:
                header = text.split()
                continue
            fields = text.split()
            if len(fields) != len(header):
                raise FitError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise FitError(f"{path}:{number}: not a number: {text.strip()[:60]}") from None
    if not header or not rows:
        raise FitError(f"{path}: empty")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def column(table, name, path):
    if name not in table:
        raise FitError(f"{path}: no column {name}")
    return table[name]


def read_value(path, name):
    """One 'name = value' line."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: missing")
    with open(path) as stream:
        for text in stream:
            left, _, right = text.partition("=")
            if left.strip() == name:
                try:
                    value = float(right)
                except ValueError:
                    raise FitError(f"{path}: {name} is not a number: {right.strip()!r}") from None
                if not math.isfinite(value):
                    raise FitError(f"{path}: {name} is not finite")
                return value
    raise FitError(f"{path}: no {name}")


# ------------------------------------------------------------------------------
# Ladder inside an nw_ladder instance
# ------------------------------------------------------------------------------

# The ladder's parts are measured inside an instance of nw_ladder as the
# sign-off netlist has it (the compact wired netlist of the drawn ladder, or
# the schematic), so that an edit of the ladder reaches the model. Each unit
# gets a 0 V source at its first terminal; model/ladder_parts.sp steps all 512
# codes through the instance and writes every node and source current.

LADDER_PORTS = ["VREFH", "VREFL", "VSS", "VDDA"] + [f"BB{bit}" for bit in range(BITS - 1, -1, -1)] + ["VDAC"]
LADDER_NODES = {"VREFH": "refh", "VREFL": "refl", "VSS": "0", "VDDA": "vdda", "VDAC": "vdac"}
LADDER_NODES.update({f"BB{bit}": f"bb{bit}" for bit in range(BITS)})
LEGS = [str(bit) for bit in range(BITS)] + ["term"]
CURRENT_FLOOR = 0.05     # of the largest current, below which a point is left out of a switch fit


def joined_lines(path):
    """The lines of a netlist with continuations joined and comments taken out."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: missing")
    lines = []
    with open(path) as stream:
        for text in stream:
            text = text.split("$")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:].strip()
            else:
                lines.append(text)
    return lines


def read_subckt(path, name):
    """(ports, device lines) of the one subcircuit NAME in a netlist."""
    definitions, current = [], None
    for line in joined_lines(path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            current = (fields[2:], [])
        elif keyword == ".ends" and current is not None:
            definitions.append(current)
            current = None
        elif current is not None:
            current[1].append(line)
    if len(definitions) != 1 or current is not None:
        raise FitError(f"{path}: {len(definitions)} complete subcircuits {name}, one expected")
    return definitions[0]


def device(line):
    """(name, terminals, model) of a device line; the model is the last field
    before the first parameter."""
    fields = line.split()
    plain = [field for field in fields[1:] if "=" not in field]
    return fields[0], plain[:-1], plain[-1].lower() if plain else ""


def probed_ladder(netlist, name="nw_ladder", probed="nw_ladder_probed"):
    """(subcircuit text, units, switches) of the netlist's ladder with a 0 V
    source at the first terminal of each resistor unit; units maps each
    unit's lower-case name to its two terminals, switches each switch's to its
    drain and source. The end dummies, with every terminal on VSS, carry no
    current and are left as they are."""
    ports, lines = read_subckt(netlist, name)
    if [port.upper() for port in ports] != LADDER_PORTS:
        raise FitError(f"{netlist}: {name} has ports {' '.join(ports)}, not {' '.join(LADDER_PORTS)}")
    out = [f".subckt {probed} " + " ".join(ports)]
    units, switches = {}, {}
    for line in lines:
        unit, terminals, model = device(line)
        if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            switches[unit.lower()] = (terminals[0], terminals[2])
        if model == "rppd" and any(node.upper() != "VSS" for node in terminals):
            fields = line.split()
            fields[1] = f"pr_{unit}"
            out.append(f"Vpr_{unit} {terminals[0]} pr_{unit} 0")
            out.append(" ".join(fields))
            units[unit.lower()] = (terminals[0], terminals[1])
        else:
            out.append(line)
    out.append(f".ends {probed}")
    legs = {leg: unit_names(units, "xrterm" if leg == "term" else f"xrleg{leg}") for leg in LEGS}
    series = {bit: unit_names(units, f"xrseries{bit}") for bit in range(BITS - 1)}
    for part, names in list(legs.items()) + list(series.items()):
        if not names:
            raise FitError(f"{netlist}: {name} has no unit of leg or series part {part}")
    wanted = [f"xm{kind}{bit}" for bit in range(BITS) for kind in "np"] + ["xmnterm"]
    missing = [switch for switch in wanted if switch not in switches]
    if missing:
        raise FitError(f"{netlist}: {name} has no switch {', '.join(missing)}")
    return "\n".join(out) + "\n", units, switches


def unit_names(units, prefix):
    return sorted(unit for unit in units if re.fullmatch(re.escape(prefix) + r"[a-z]?", unit))


def read_raw(path):
    """{vector: values} of an ngspice ASCII raw file of one real analysis.
    Node voltages are named by their node, source currents NAME#branch."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: missing")
    with open(path) as stream:
        lines = stream.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = []
        for line in lines[first:first + count]:
            vector = line.split()[1].lower()
            match = re.fullmatch(r"([vi])\((.*)\)", vector)
            if match:
                vector = match[2] if match[1] == "v" else match[2] + "#branch"
            names.append(vector)
        values = [float(field.split()[-1]) for field in lines[lines.index("Values:") + 1:] if field.strip()]
    except (StopIteration, ValueError, IndexError):
        raise FitError(f"{path}: not an ngspice ASCII raw file") from None
    if len(values) != count * points or points < 1:
        raise FitError(f"{path}: {len(values)} values for {count} vectors of {points} points")
    data = np.array(values).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    return {vector: data[:, k] for k, vector in enumerate(names)}


def ladder_table(raw_path, units, switches, table_path, instance="xl"):
    """The measurements that ladder_parameters fits, from the instance's run:
    each unit's voltage and current, and for each leg its current and the
    voltage of the switch that is on, from its drain to its source, against
    the code. The drawn ladder's wires are left out (see the model's note on
    the wires of the drawn ladder)."""
    vectors = read_raw(raw_path)

    def node(name):
        top = LADDER_NODES.get(name.upper())
        key = top if top is not None else f"{instance}.{name.lower()}"
        if key == "0":
            return 0.0
        if key not in vectors:
            raise FitError(f"{raw_path}: no vector {key}")
        return vectors[key]

    code = vectors.get("v-sweep", vectors.get("vcode-sweep"))
    if code is None:
        raise FitError(f"{raw_path}: no sweep vector")
    names, columns = ["code"], [np.round(code)]
    for unit, (a, b) in sorted(units.items()):
        branch = f"v.{instance}.vpr_{unit}#branch"
        if branch not in vectors:
            raise FitError(f"{raw_path}: no current {branch}")
        names += [f"v_{unit}", f"i_{unit}"]
        columns += [node(a) - node(b) + 0 * code, vectors[branch]]
    bits = np.round(code).astype(int)
    for leg in LEGS:
        parts = unit_names(units, "xrterm" if leg == "term" else f"xrleg{leg}")
        high = np.zeros(code.size, bool) if leg == "term" else ((bits >> int(leg)) & 1).astype(bool)
        on = [switches["xmnterm"]] * 2 if leg == "term" else [switches[f"xmn{leg}"], switches[f"xmp{leg}"]]
        drain = np.where(high, node(on[1][0]), node(on[0][0])) + 0 * code
        source = np.where(high, node(on[1][1]), node(on[0][1])) + 0 * code
        current = columns[names.index(f"i_{parts[0]}")]
        names += [f"vsw_{leg}", f"isw_{leg}"]
        columns += [drain - source, current]
    with open(table_path, "w") as stream:
        stream.write(f"# generated by model/model_params.py from {os.path.basename(raw_path)}\n")
        stream.write(" ".join(names) + "\n")
        for row in zip(*columns):
            stream.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def fit_unit(voltage, current):
    """Resistance of a unit from its voltage and current at every code."""
    if not np.sum(current ** 2) > 0:
        raise FitError("a unit carries no current")
    resistance = np.sum(voltage * current) / np.sum(current ** 2)
    if not resistance > 0:
        raise FitError("a unit has no positive resistance")
    spread = np.max(np.abs(voltage - resistance * current)) / np.max(np.abs(voltage))
    if spread > UNIT_SPREAD:
        raise FitError(f"a unit departs from a straight line by {spread:.2g} of its voltage")
    return resistance


def fit_switch(voltage, current):
    """(r, a) of R(v) = r / (1 + a v): i = v (1 + a v) / r through the origin,
    from the points of a switch where it is on."""
    keep = np.abs(current) >= CURRENT_FLOOR * np.max(np.abs(current))
    if np.count_nonzero(keep) < 8:
        raise FitError("fewer than eight points of a switch carry current")
    v, i = voltage[keep], current[keep]
    (conductance, curvature), *_ = np.linalg.lstsq(np.column_stack([v, v * v]), i, rcond=None)
    if not conductance > 0:
        raise FitError("a switch has no positive conductance")
    spread = np.max(np.abs(i - conductance * v - curvature * v * v)) / np.max(np.abs(i))
    if spread > SWITCH_SPREAD:
        raise FitError(f"a switch departs from its fit by {spread:.2g} of its current")
    return 1.0 / conductance, curvature / conductance


def ladder_parameters(path):
    """Units and switches from the table of ladder_table. The model holds every
    leg at two units and its switch, and the series units at the unit of the
    upper four and the longer unit of the lower four, and each switch from its
    drain to its source, as the switch alone. A leg drawn with other than two
    units shows as the model's error."""
    table = read_table(path)
    code = column(table, "code", path)
    if code.size != 512 or not np.array_equal(code, np.arange(512)):
        raise FitError(f"{path}: {code.size} codes, 0 to 511 expected")
    units = sorted(name[2:] for name in table if name.startswith("v_xr"))
    resistance = {}
    for unit in units:
        try:
            resistance[unit] = fit_unit(column(table, f"v_{unit}", path), column(table, f"i_{unit}", path))
        except FitError as problem:
            raise FitError(f"{path}: {unit}: {problem}") from None
    upper = [r for unit, r in resistance.items()
             if unit.startswith(("xrleg", "xrterm")) or re.fullmatch(r"xrseries[4-7]", unit)]
    lower = [r for unit, r in resistance.items() if re.fullmatch(r"xrseries[0-3]", unit)]
    if not upper or not lower:
        raise FitError(f"{path}: no leg or series unit")
    parameters = {"r_unit": float(np.mean(upper)), "r_unit_long": float(np.mean(lower))}
    bits = code.astype(int)
    for leg in LEGS:
        voltage, current = column(table, f"vsw_{leg}", path), column(table, f"isw_{leg}", path)
        try:
            if leg == "term":
                r, a = fit_switch(voltage, current)
                parameters["r_nmos_term"], parameters["a_nmos_term"] = r, a
                continue
            high = ((bits >> int(leg)) & 1).astype(bool)
            r, a = fit_switch(voltage[~high], current[~high])
            parameters[f"r_nmos_{leg}"], parameters[f"a_nmos_{leg}"] = r, a
            r, a = fit_switch(voltage[high], current[high])
            parameters[f"r_pmos_{leg}"], parameters[f"a_pmos_{leg}"] = r, a
        except FitError as problem:
            raise FitError(f"{path}: leg {leg}: {problem}") from None
    return parameters


# ------------------------------------------------------------------------------
# Wires of the ladder
# ------------------------------------------------------------------------------

# The model solves the ladder nodally with the wires of the sign-off
# netlist's nw_ladder between the ends of the parts it holds: at each tap the
# three ends of its leg and its two series units (at tap 0 the terminating
# leg in place of the lower series unit, at VDAC the port), along each leg the
# wire between its units and from its last unit to the drain of the switch
# that is on, and along each rail the wires between the switches' sources and
# the port. A net's wires, reduced to its ends, are a conductance between
# each two of them; ends that are one node (a schematic without wires) are
# joined by JOINED.
JOINED = 1.0e3           # S, 1 mOhm
RAIL_HIGH = [f"xmp{bit}" for bit in range(BITS)]
RAIL_LOW = [f"xmn{bit}" for bit in range(BITS)] + ["xmnterm"]


def wire_graph(lines):
    """{node: {node: conductance}} of the plain resistors of a subcircuit."""
    graph = {}
    for line in lines:
        fields = line.split()
        if fields[0][0].lower() != "r" or len(fields) < 4:
            continue
        try:
            ohm = float(fields[3])
        except ValueError:
            raise FitError(f"a wire is not of plain value: {line[:60]}") from None
        if not ohm > 0:
            raise FitError(f"a wire is not of positive resistance: {line[:60]}")
        a, b = fields[1].lower(), fields[2].lower()
        if a != b:
            for one, other in ((a, b), (b, a)):
                graph.setdefault(one, {})
                graph[one][other] = graph[one].get(other, 0.0) + 1.0 / ohm
    return graph


def reduced_wires(graph, ends):
    """Conductance between each two of the ends through the wires: the net's
    nodal matrix with every other node eliminated (Kron reduction)."""
    ends = [end.lower() for end in ends]
    unique = list(dict.fromkeys(ends))
    nodes, grown = set(unique), True
    while grown:
        reached = {other for node in nodes for other in graph.get(node, {})}
        grown = not reached <= nodes
        nodes |= reached
    order = unique + sorted(nodes - set(unique))
    index = {node: k for k, node in enumerate(order)}
    matrix = np.zeros((len(order), len(order)))
    for node in order:
        for other, conductance in graph.get(node, {}).items():
            matrix[index[node], index[other]] -= conductance
            matrix[index[node], index[node]] += conductance
    kept, inner = slice(0, len(unique)), slice(len(unique), len(order))
    reduced = matrix[kept, kept]
    if len(order) > len(unique):
        reduced = reduced - matrix[kept, inner] @ np.linalg.solve(matrix[inner, inner], matrix[inner, kept])
    conductance = np.zeros((len(ends), len(ends)))
    for i, one in enumerate(ends):
        for j, other in enumerate(ends):
            if i != j:
                conductance[i, j] = JOINED if one == other else max(-reduced[unique.index(one), unique.index(other)], 0.0)
    return conductance


def series_wire(graph, a, b):
    """Resistance of the wires from node a to node b, 0 if they are one node."""
    if a.lower() == b.lower():
        return 0.0
    conductance = reduced_wires(graph, [a, b])[0, 1]
    if not conductance > 0:
        raise FitError(f"no wire joins {a} and {b}")
    return 1.0 / conductance


def wire_parameters(netlist, name="nw_ladder"):
    """The model's wire parameters from the netlist's nw_ladder: g_tapK_IJ
    between ends I and J of tap K (0 leg, 1 down, 2 up), r_mid_K along leg K
    between its units, r_wire_n_K and r_wire_p_K from its last unit to each
    switch with the other open, g_high_I_J and g_low_I_J between the rails'
    ends (the switches in bit order, the terminating switch, then the port)."""
    ports, lines = read_subckt(netlist, name)
    graph = wire_graph(lines)
    terminals = {}
    for line in lines:
        part, nodes, model = device(line)
        if model == "rppd":
            terminals[part.lower()] = nodes[:2]
        elif model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            terminals[part.lower()] = (nodes[0], nodes[2])

    def part(part_name):
        if part_name not in terminals:
            raise FitError(f"{netlist}: {name} has no {part_name}")
        return terminals[part_name]

    parameters = {}
    for tap in range(BITS):
        leg = part(f"xrleg{tap}a")[0]
        down = part("xrterma")[0] if tap == 0 else part(f"xrseries{tap - 1}")[0]
        up = "VDAC" if tap == BITS - 1 else part(f"xrseries{tap}")[1]
        conductance = reduced_wires(graph, [leg, down, up])
        for i, j in ((0, 1), (0, 2), (1, 2)):
            parameters[f"g_tap{tap}_{i}{j}"] = conductance[i, j]
    for leg in LEGS:
        prefix = "xrterm" if leg == "term" else f"xrleg{leg}"
        units = [unit for unit in sorted(terminals) if re.fullmatch(re.escape(prefix) + r"[a-z]?", unit)]
        if not units:
            raise FitError(f"{netlist}: {name} has no unit of leg {leg}")
        parameters[f"r_mid_{leg}"] = sum(series_wire(graph, one[1], other[0]) for one, other in
                                          zip([part(u) for u in units[:-1]], [part(u) for u in units[1:]]))
        bottom = part(units[-1])[1]
        if leg == "term":
            parameters["r_wire_term"] = series_wire(graph, bottom, part("xmnterm")[0])
            continue
        nmos, pmos = part(f"xmn{leg}")[0], part(f"xmp{leg}")[0]
        conductance = reduced_wires(graph, [bottom, nmos, pmos])
        for kind, on, off in (("n", 1, 2), ("p", 2, 1)):
            if bottom.lower() == (nmos, pmos)[on - 1].lower():
                parameters[f"r_wire_{kind}_{leg}"] = 0.0
                continue
            through_other = (1.0 / (1.0 / conductance[0, off] + 1.0 / conductance[off, on])
                             if conductance[0, off] > 0 and conductance[off, on] > 0 else 0.0)
            total = conductance[0, on] + through_other
            if not total > 0:
                raise FitError(f"{netlist}: no wire joins leg {leg} to its switch")
            parameters[f"r_wire_{kind}_{leg}"] = 1.0 / total
    for rail, switches, port in (("high", RAIL_HIGH, "VREFH"), ("low", RAIL_LOW, "VREFL")):
        ends = [part(switch)[1] for switch in switches] + [port]
        conductance = reduced_wires(graph, ends)
        for i in range(len(ends)):
            for j in range(i + 1, len(ends)):
                parameters[f"g_{rail}_{i}_{j}"] = conductance[i, j]
    return parameters


def write_wires(netlist, path):
    """The wire parameters of the netlist's nw_ladder, one 'name value' a line."""
    with open(path, "w") as stream:
        stream.write(f"# generated by model/model_params.py from the nw_ladder of {os.path.basename(netlist)}\n")
        for name, value in wire_parameters(netlist).items():
            stream.write(f"{name} {value:.10e}\n")


def read_wires(path):
    """{name: value} of a file of write_wires, every wire the model holds in it once."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: missing")
    values = {}
    with open(path) as stream:
        for number, text in enumerate(stream, 1):
            if not text.strip() or text.startswith("#"):
                continue
            fields = text.split()
            try:
                name, value = fields[0], float(fields[1])
            except (IndexError, ValueError):
                raise FitError(f"{path}:{number}: not a 'name value' line") from None
            if len(fields) != 2 or not math.isfinite(value) or value < 0 or name in values:
                raise FitError(f"{path}:{number}: {text.strip()[:60]}")
            values[name] = value
    wanted = set(wire_names())
    if set(values) != wanted:
        missing, extra = sorted(wanted - set(values)), sorted(set(values) - wanted)
        raise FitError(f"{path}: wires missing {missing[:3]}, unknown {extra[:3]}")
    return values


def wire_names():
    names = [f"g_tap{tap}_{i}{j}" for tap in range(BITS) for i, j in ((0, 1), (0, 2), (1, 2))]
    for leg in LEGS:
        names += [f"r_mid_{leg}"] + (["r_wire_term"] if leg == "term" else [f"r_wire_n_{leg}", f"r_wire_p_{leg}"])
    for rail, count in (("high", len(RAIL_HIGH) + 1), ("low", len(RAIL_LOW) + 1)):
        names += [f"g_{rail}_{i}_{j}" for i in range(count) for j in range(i + 1, count)]
    return names


# ------------------------------------------------------------------------------
# Driver offsets
# ------------------------------------------------------------------------------

def fit_offset(level, offset):
    """Polynomial terms in (level - LEVEL_MID), lowest first, and the worst residual."""
    terms = np.polyfit(level - LEVEL_MID, offset, OFFSET_ORDER)[::-1]
    residual = np.max(np.abs(offset - np.polyval(terms[::-1], level - LEVEL_MID)))
    if residual > OFFSET_RESIDUAL * LSB:
        raise FitError(f"an offset departs from its polynomial by {residual / LSB:.3f} LSB")
    return terms, residual


def offset_parameters(path):
    table = read_table(path)
    level = column(table, "v-sweep", path)
    if level.min() > 0.4 or level.max() < 1.4:
        raise FitError(f"{path}: the sweep does not span 0.4 V to 1.4 V")
    parameters, residuals = {}, {}
    for driver, name in (("main", "offset_main"), ("hold_a", "offset_a"), ("hold_b", "offset_b")):
        terms, residuals[driver] = fit_offset(level, column(table, name, path))
        for order, term in enumerate(terms):
            parameters[f"offset_{driver}_{order}"] = term
    return parameters, residuals


# ------------------------------------------------------------------------------
# Driver steps
# ------------------------------------------------------------------------------

# The windows of model/drivers_step.sp, in s: the 16-LSB step up and back
# down, and the full range up and down.
SMALL_UP = (10e-6, 300e-6)
SMALL_DOWN = (300e-6, 600e-6)
LARGE_UP = (900e-6, 1200e-6)
LARGE_DOWN = (1200e-6, 1500e-6)
LINE_LOAD = 32e-9        # F, the line and the electrode model on the hold driver's run
MODEL_DT = 0.05e-6       # s, the model's step in time at most
STEP_RESIDUAL = 0.1      # of the step, largest departure of the two-pole fit where it is fitted
FIT_FROM = 0.3           # of the step, where the fit starts
SETTLE_BAND = 1.0 / 32   # 0.5 LSB of the 16-LSB step
SETTLE_FIT = 0.1         # relative, the fit's settling against the run's
SLEW_SPAN = (0.2, 0.8)   # of a large step, over which its slope is taken


def two_pole(t, omega, zeta):
    """Unit step response of omega^2 / (s^2 + 2 zeta omega s + omega^2)."""
    if abs(zeta - 1) < 1e-6:
        zeta = 1 + 1e-6
    root = np.sqrt(complex(zeta * zeta - 1))
    s1, s2 = omega * (-zeta + root), omega * (-zeta - root)
    return (1 - (s2 * np.exp(s1 * t) - s1 * np.exp(s2 * t)) / (s2 - s1)).real


def settling(t, response, band=SETTLE_BAND):
    """Time of the last point more than band from the final value."""
    outside = np.nonzero(np.abs(response - 1) > band)[0]
    return t[outside[-1]] if outside.size else 0.0


def fit_step(time, level, window):
    """(omega, zeta, worst residual in parts of the step) of a 16-LSB step.

    The drivers' responses start later than two poles do (their higher poles)
    and the model is judged on settling, so the fit takes the response from
    where it has covered 30 % of the step, and its time to settle within 0.5
    LSB of the step's 16 must be the run's within SETTLE_FIT."""
    start, end = window
    before = np.mean(level[(time > start - 5e-6) & (time <= start)])
    after = np.mean(level[(time > end - 20e-6) & (time <= end)])
    if not abs(after - before) > 0:
        raise FitError("the output did not move in the small step")
    inside = (time > start) & (time <= end)
    t, response = time[inside] - start, (level[inside] - before) / (after - before)
    crossed = t[response >= 1 - math.exp(-1)]
    if crossed.size == 0:
        raise FitError("the output never reached 63 % of the small step")
    fitted = t >= t[np.argmax(response >= FIT_FROM)]

    def error(x):
        return (two_pole(t, math.exp(x[0]), math.exp(x[1])) - response)[fitted]

    solution = least_squares(error, [math.log(2.15 / max(crossed[0], 1e-9)), math.log(0.9)])
    if not solution.success:
        raise FitError(f"the step fit did not converge: {solution.message}")
    omega, zeta = math.exp(solution.x[0]), math.exp(solution.x[1])
    residual = float(np.max(np.abs(error(solution.x))))
    if residual > STEP_RESIDUAL:
        raise FitError(f"the two-pole step departs from the run by {residual:.3f} of the step")
    run, fit = settling(t, response), settling(t, two_pole(t, omega, zeta))
    if not run > 0 or abs(fit / run - 1) > SETTLE_FIT:
        raise FitError(f"the two-pole step settles in {fit * 1e6:.1f} us, the run in {run * 1e6:.1f} us")
    return omega, zeta, residual


def slewing(time, level, window):
    """(mean slope, the interval) from 20 % to 80 % of a large step: the
    drivers slew at this rate once their first burst of current is over."""
    inside = (time >= window[0]) & (time < window[1])
    t, v = time[inside], level[inside]
    share = (v - v[0]) / (v[-1] - v[0])
    if not (np.any(share >= SLEW_SPAN[0]) and np.any(share >= SLEW_SPAN[1])):
        raise FitError("a large step does not reach 80 % of its span")
    first, last = t[np.argmax(share >= SLEW_SPAN[0])], t[np.argmax(share >= SLEW_SPAN[1])]
    if not last > first:
        raise FitError("a large step crosses 20 % and 80 % of its span at once")
    return abs(v[-1] - v[0]) * (SLEW_SPAN[1] - SLEW_SPAN[0]) / (last - first), (first, last)


def model_step(omega, zeta, slew, duration, dt=MODEL_DT):
    """(time, response) of the model's slew-limited two-pole step from 0 to
    1, as model/nw_dac_model.sv steps it: the rate w follows
    w' = omega^2 (1 - v) - 2 zeta omega w, clamped to the slew in parts of
    the step a second, and v' = w."""
    steps = int(math.ceil(duration / dt))
    v, w, out = 0.0, 0.0, np.empty(steps + 1)
    out[0] = 0.0
    for k in range(steps):
        w = min(max(w + (omega * omega * (1.0 - v) - 2.0 * zeta * omega * w) * dt, -slew), slew)
        v += w * dt
        out[k + 1] = v
    return np.arange(steps + 1) * dt, out


LIMIT_SPAN = 3.0         # the current is sought from a third to three times the mean while slewing
LIMIT_POINTS = 61
LIMIT_WEIGHT = 0.05      # settling error worth a factor e of current away from the mean


def fit_limit(time, level, window, omega, zeta, slew, load, mean_current):
    """The output current into load while slewing with which the model's
    full-scale step settles within 0.5 LSB when the run's does: the run's
    recovery from its full-scale step is slower than two poles after it, and
    the model takes the whole of it in its slewing. The settling time of a
    slew-limited two-pole step does not fall evenly with the current (its
    ringing crosses the band at steps), so the current is the one of a
    logarithmic grid around the mean current while slewing whose settling
    error, plus LIMIT_WEIGHT for each factor e away from the mean, is least.
    Returns (current, the run's settling time, the model's)."""
    inside = (time >= window[0]) & (time < window[1])
    t, v = time[inside] - window[0], level[inside]
    final = np.mean(v[t >= t[-1] - 20e-6])
    span = abs(final - v[0])
    if not span > 0:
        raise FitError("a large step does not move")
    response = (v - v[0]) / (final - v[0])
    band = LSB / 2 / span
    run = settling(t, response, band)
    if not 0 < run < t[-1] - 50e-6:
        raise FitError(f"a large step settles at {run * 1e6:.0f} us of its {t[-1] * 1e6:.0f} us")

    def settle(limit):
        rate = min(slew, limit / load) / span
        t_model, model = model_step(omega, zeta, rate, t[-1])
        return settling(t_model, model, band)

    best = None
    for factor in np.exp(np.linspace(-math.log(LIMIT_SPAN), math.log(LIMIT_SPAN), LIMIT_POINTS)):
        model = settle(mean_current * factor)
        cost = abs(model / run - 1) + LIMIT_WEIGHT * abs(math.log(factor))
        if best is None or cost < best[0]:
            best = (cost, mean_current * factor, model)
    return best[1], run, best[2]


def step_parameters(path):
    """Natural frequency and damping of each driver each way, from its
    16-LSB steps; its slew each way, from 20 % to 80 % of its full-scale
    steps; and the hold driver's output current each way, from its
    full-scale steps into the line. The main driver's current is its mean
    from 20 % to 80 % of the step, which the model does not use, as the main
    driver's load is in its run. The hold driver's slew is its own, into
    500 pF; with 30 nF its current holds it lower. Returns the parameters and
    each stage's worst residual of its small steps."""
    table = read_table(path)
    time = column(table, "time", path)
    if time[-1] < LARGE_DOWN[1] - 1e-6:
        raise FitError(f"{path}: the run ends at {time[-1] * 1e6:.0f} us")
    parameters, residuals = {}, {}
    for stage, out, slew_out, current in (("main", "main_out", "main_out", "main_i"),
                                          ("hold", "hold_out", "light_out", "hold_i")):
        level = column(table, out, path)
        residuals[stage] = 0.0
        for way, small, large in (("up", SMALL_UP, LARGE_UP), ("down", SMALL_DOWN, LARGE_DOWN)):
            try:
                omega, zeta, residual = fit_step(time, level, small)
                slew, _ = slewing(time, column(table, slew_out, path), large)
                _, (first, last) = slewing(time, level, large)
                during = (time >= first) & (time <= last)
                limit = float(np.mean(np.abs(column(table, current, path)[during])))
                if stage == "hold":
                    limit, _, _ = fit_limit(time, level, large, omega, zeta, slew, LINE_LOAD, limit)
            except FitError as problem:
                raise FitError(f"{path}: {stage} {way}: {problem}") from None
            if not (slew > 0 and limit > 0):
                raise FitError(f"{path}: {stage} {way}: the large steps give no slew or current")
            residuals[stage] = max(residuals[stage], residual)
            parameters.update({f"{stage}_omega_{way}": omega, f"{stage}_zeta_{way}": zeta,
                               f"{stage}_slew_{way}": slew, f"{stage}_limit_{way}": limit})
    return parameters, residuals


# ------------------------------------------------------------------------------
# Driver noise
# ------------------------------------------------------------------------------

def band_noise(frequency, density, low, high):
    """rms noise of an amplitude density between two frequencies (trapezoids in power)."""
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise FitError(f"the spectrum does not cover {low:g} Hz to {high:g} Hz")
    return math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside]))


def fitted_band_noise(white, corner, low, high):
    return white * math.sqrt((high - low) + corner * math.log(high / low))


def sampled_band_noise(parameters, driver="hold_a", band=(0.1, 10.0), frame_hz=2048.0, rate_hz=4096.0):
    """rms noise at a hold output in the band in sampled operation, as the
    model makes it: the hold driver's fitted density, and the main driver's
    noise taken once a frame. The main driver's fitted density runs up to half
    the rate of the noise sequences, so its floor reaches the band from
    rate_hz / frame_hz images; its wideband noise above that folds evenly over
    0 Hz to half the frame rate."""
    low, high = band
    folds = rate_hz / frame_hz
    main = parameters["main_white"] ** 2 * (folds * (high - low)
                                            + parameters["main_corner"] * math.log(high / low))
    wide = parameters["main_wide"] ** 2 * (high - low) / (frame_hz / 2)
    hold = fitted_band_noise(parameters[f"{driver}_white"], parameters[f"{driver}_corner"], low, high) ** 2
    return math.sqrt(main + wide + hold)


def fit_noise(frequency, density):
    """(white floor in V/rtHz, flicker corner in Hz) of density^2 = white^2 (1 + corner / f)."""
    inside = (frequency >= FIT_BAND[0] * (1 - 1e-9)) & (frequency <= FIT_BAND[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 10:
        raise FitError("fewer than ten points of the spectrum in the fit band")
    if not np.all(density[inside] > 0):
        raise FitError("the spectrum is not positive")
    f, log_density = frequency[inside], np.log(density[inside])

    def error(x):
        return 0.5 * (2 * x[0] + np.log1p(np.exp(x[1]) / f)) - log_density

    start = [log_density[-1], math.log(max(f[0], 1e-3))]
    solution = least_squares(error, start)
    if not solution.success:
        raise FitError(f"the noise fit did not converge: {solution.message}")
    white, corner = math.exp(solution.x[0]), math.exp(solution.x[1])

    simulated = band_noise(frequency, density, 0.1, 10.0)
    fitted = fitted_band_noise(white, corner, 0.1, 10.0)
    if abs(fitted / simulated - 1) > NOISE_BAND_ERROR:
        raise FitError(f"the noise fit gives {fitted * 1e6:.3g} uV in 0.1 Hz to 10 Hz "
                       f"against {simulated * 1e6:.3g} uV simulated")
    return white, corner, simulated


def check_contributors(path):
    try:
        contributors, negative, rppd = noise_check.summary(noise_check.read(path))
    except (OSError, ValueError) as problem:
        raise FitError(str(problem)) from None
    if not contributors:
        raise FitError(f"{path}: no contributors")
    if negative:
        raise FitError(f"{path}: {len(negative)} contributors negative or unknown, first {negative[0]}")
    if not rppd > 0:
        raise FitError(f"{path}: no rppd resistor makes noise")


def noise_parameters(run_dir):
    parameters, in_band = {}, {}
    for driver in ("main", "hold_a", "hold_b"):
        check_contributors(os.path.join(run_dir, f"noise_{driver}_contributors.txt"))
        path = os.path.join(run_dir, f"noise_{driver}.txt")
        table = read_table(path)
        white, corner, in_band[driver] = fit_noise(column(table, "frequency", path),
                                                   column(table, f"{driver}_spectrum", path))
        parameters[f"{driver}_white"], parameters[f"{driver}_corner"] = white, corner
    wide = read_value(os.path.join(run_dir, "noise_main_wide.txt"), "main_wide_v")
    if not wide > 0:
        raise FitError("the main driver's wideband noise is not positive")
    parameters["main_wide"] = wide
    return parameters, in_band


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

PARTS = ("ladder", "offsets", "noise", "steps")


def fit_all(run_dir, reference_ohm, vrefh=1.4, vrefl=0.4, parts=PARTS):
    """(parameters, report) from the block runs in run_dir: the ladder's parts
    and wires and the drivers' offsets, noise and steps, or those of parts."""
    if not reference_ohm >= 0:
        raise FitError("the reference source resistance is negative")
    parameters = {"vrefh": vrefh, "vrefl": vrefl, "r_reference": reference_ohm}
    report = {}
    if "ladder" in parts:
        parameters.update(ladder_parameters(os.path.join(run_dir, "ladder_parts.txt")))
        parameters.update(read_wires(os.path.join(run_dir, "ladder_wires.txt")))
    if "offsets" in parts:
        offsets, report["offset_residual"] = offset_parameters(os.path.join(run_dir, "drivers_dc.txt"))
        parameters.update(offsets)
    if "noise" in parts:
        noise, report["noise_in_band"] = noise_parameters(run_dir)
        parameters.update(noise)
    if "steps" in parts:
        steps, report["step_residual"] = step_parameters(os.path.join(run_dir, "drivers_step.txt"))
        parameters.update(steps)
    return parameters, report


def write(parameters, path, corner):
    with open(path, "w") as stream:
        stream.write(f"# nw_dac_model parameters at corner {corner}\n")
        stream.write("# generated by model/model_params.py from the block runs of the model bench\n")
        for name, value in parameters.items():
            stream.write(f"{name:<16} {value:.10e}\n")


def main(argv):
    parser = argparse.ArgumentParser(description="Block runs to the model's parameter file.")
    parser.add_argument("run_dir")
    parser.add_argument("parameter_file")
    parser.add_argument("--reference-ohm", type=float, default=0.0)
    parser.add_argument("--corner", default="unnamed")
    arguments = parser.parse_args(argv[1:])
    try:
        parameters, _ = fit_all(arguments.run_dir, arguments.reference_ohm)
    except FitError as problem:
        print(f"error: {problem}")
        return 1
    write(parameters, arguments.parameter_file, arguments.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
