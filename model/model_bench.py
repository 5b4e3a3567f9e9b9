#!/usr/bin/env python3
# =============================================================================
# model_bench.py: model benches, block runs to figures
# =============================================================================
"""The command of the sign-off benches model, model_time and triangle:

    model_bench.py inl        model INL against the transistors at every code,
                              beside an ideal DAC's
    model_bench.py time       the model's step responses against bench/settle.sp
                              and its sampled noise beside bench/noise.sp, on
                              the transistors
    model_bench.py triangle   current injected into 30 nF by the default
                              triangle, the sawtooth and the single ramp, each
                              made by the sequencer

Each runs from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_CORNER set, make their own block runs at the corner,
fit the model's parameters from them and print figures as 'name = value'.
Any failed simulation, fit or check prints an error line and exits 1.
"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys

# one thread for numpy's linear algebra, set before it loads
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

import model_params  # noqa: E402
from model_params import FitError, LSB  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"

BLOCK_DECKS = ("ladder_parts.sp", "drivers_dc.sp", "drivers_noise.sp", "drivers_step.sp")

# transistor sweep checks, as in bench/dac_dc.sp
REPEAT_LIMIT = 0.1 * LSB
REST_LIMIT = 2e-6
# Without mismatch the two channels are one circuit twice; with it their hold
# drivers' offsets differ by about a millivolt.
CHANNEL_LIMIT = 10e-6

# triangle
LINE_FARAD = 30e-9
NOISE_RATE = 4096.0      # Hz, one sample each time a switch opens
FRAME_RATE = 2048.0      # Hz, samples of each hold capacitor
NOISE_SEED = 20250521
TRIANGLE_SECONDS = 100.0
BAND = (0.1, 10.0)       # Hz


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corner and run folders
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run under signoff")
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT not set")
    return {name: os.environ[name] for name in names}


def check_no_mismatch(header_path):
    """The kit's model sections that the header loads must be without mismatch."""
    with open(header_path) as stream:
        sections = [line.split()[2] for line in stream
                    if line.lower().startswith(".lib") and len(line.split()) >= 3]
    if not sections:
        raise BenchError(f"{header_path}: no .lib line, so the corner's models are unknown")
    varied = [section for section in sections if re.search(r"mismatch|stat", section, re.I)]
    if varied:
        raise BenchError(f"{header_path}: loads {', '.join(varied)}; the model is judged without mismatch")
    return sections


def reference_resistance(fixture_path):
    """The source resistance of both references in the fixture of the sweep."""
    values = {}
    with open(fixture_path) as stream:
        for line in stream:
            match = re.match(r"^\s*(Rref[hl])\s+\S+\s+\S+\s+([0-9.eE+-]+)\s*(\$.*)?$", line, re.I)
            if match:
                values[match[1].lower()] = float(match[2])
    if set(values) != {"rrefh", "rrefl"}:
        raise BenchError(f"{fixture_path}: no Rrefh and Rrefl of plain value")
    if values["rrefh"] != values["rrefl"]:
        raise BenchError(f"{fixture_path}: Rrefh and Rrefl differ, the model takes one value")
    return values["rrefh"]


def run_folder(env, name, includes):
    """An empty folder for one run, with the kit's device models and the includes."""
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    osdi = os.path.join(os.environ["PDK_ROOT"], OSDI)
    libraries = sorted(f for f in os.listdir(osdi) if f.endswith(".osdi")) if os.path.isdir(osdi) else []
    if not libraries:
        raise BenchError(f"{osdi}: no compiled device models")
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write("set num_threads=1\nset ng_nomodcheck\n")
        for library in libraries:
            stream.write(f"osdi {os.path.join(osdi, library)}\n")
    for file_name, lines in includes.items():
        with open(os.path.join(folder, file_name), "w") as stream:
            stream.write("".join(line + "\n" for line in lines))
    return folder


def without_includes(path):
    with open(path) as stream:
        return [line.rstrip("\n") for line in stream if not line.lower().startswith(".include")]


def blocks_include(env):
    return {"blocks.spice": [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]}


def top_includes(env):
    """blocks.spice, stdcell.spice, and top.spice with the analog top and its
    fixture without their own includes."""
    includes = blocks_include(env)
    includes["stdcell.spice"] = [f".include {os.path.join(os.environ['PDK_ROOT'], STDCELL)}"]
    includes["top.spice"] = (without_includes(os.path.join(ROOT, "spice", "nw_analog.spice"))
                             + without_includes(os.path.join(ROOT, "bench", "nw_fixture.spice")))
    return includes


def header_parameters(header_path):
    """The names of the parameters that the corner's header sets."""
    with open(header_path) as stream:
        return {match[1].lower() for line in stream
                for match in [re.match(r"^\.param\s+(\w+)\s*=", line, re.I)] if match}


def bench_deck(path, header, overrides):
    """A project bench's deck as signoff would run it: its .param lines that
    the corner sets dropped, and the values of overrides put in."""
    lines, given = [], set()
    with open(path) as stream:
        for line in stream:
            match = re.match(r"^\.param\s+(\w+)\s*=", line, re.I)
            if match and match[1].lower() in overrides:
                line = f".param {match[1]} = {overrides[match[1].lower()]}\n"
                given.add(match[1].lower())
            elif match and match[1].lower() in header:
                continue
            lines.append(line)
    missing = set(overrides) - given
    if missing:
        raise BenchError(f"{path}: no .param {', '.join(sorted(missing))}")
    return "".join(lines)


def logged_value(text, name, deck):
    """The last 'name = number' line of a run's log."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    try:
        value = float(found[-1])
    except (IndexError, ValueError):
        raise BenchError(f"{deck} printed no {name}") from None
    if not math.isfinite(value):
        raise BenchError(f"{deck}: {name} is not finite")
    return value


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

# A singular matrix that gmin stepping then gets past is only a warning; a
# run that does not recover says so in one of these.
LOG_ERROR = re.compile(r"^\s*error\b|aborted|doanalyses|timestep too small", re.I)


def ngspice(folder, deck, outputs, text=None):
    """Run one deck in its folder, model/DECK or else the text given; every
    named output must appear. Returns the log's text."""
    if text is None:
        shutil.copy(os.path.join(MODEL, deck), folder)
    else:
        with open(os.path.join(folder, deck), "w") as stream:
            stream.write(text)
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    with open(log) as stream:
        problems = [line.strip() for line in stream if LOG_ERROR.search(line)]
    if result.returncode != 0 or problems:
        first = problems[0] if problems else f"exit status {result.returncode}"
        raise BenchError(f"{deck} failed ({first}); see {log}")
    for output in outputs:
        if not os.path.isfile(os.path.join(folder, output)):
            raise BenchError(f"{deck} wrote no {output}; see {log}")
    with open(log) as stream:
        return stream.read()


def icarus(folder, name, sources, plusargs, compile=True, run=True):
    """Compile NAME from sources and run it with the plusargs, or only one of the two."""
    image = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as stream:
        if compile:
            compiled = subprocess.run(["iverilog", "-g2012", "-o", image] + sources, cwd=ROOT,
                                      stdout=stream, stderr=subprocess.STDOUT)
            if compiled.returncode != 0:
                raise BenchError(f"iverilog failed on {name}; see {log}")
        if not run:
            return
        result = subprocess.run(["vvp", "-n", image] + plusargs, cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    with open(log) as stream:
        text = stream.read()
    if result.returncode != 0 or re.search(r"FATAL|ERROR|error:", text):
        raise BenchError(f"{name} failed in Icarus; see {log}")


# The parts of the model that each bench fits, each from its block runs. The
# model asks for the drivers' steps only with +nw_time and for the noise
# sizes only with +nw_noise.
BENCH_PARTS = {"inl": ("ladder", "offsets"), "time": model_params.PARTS,
               "triangle": ("ladder", "offsets", "noise")}


def block_runs(env, parts):
    folder = run_folder(env, "blocks", blocks_include(env))
    if "ladder" in parts:
        probed, units, switches = model_params.probed_ladder(env["SIGNOFF_NETLIST"])
        model_params.write_wires(env["SIGNOFF_NETLIST"], os.path.join(folder, "ladder_wires.txt"))
        with open(os.path.join(folder, "ladder_probed.spice"), "w") as stream:
            stream.write(probed)
        ngspice(folder, "ladder_parts.sp", ["ladder_parts.raw"])
        model_params.ladder_table(os.path.join(folder, "ladder_parts.raw"), units, switches,
                                  os.path.join(folder, "ladder_parts.txt"))
        os.remove(os.path.join(folder, "ladder_parts.raw"))
    if "offsets" in parts:
        ngspice(folder, "drivers_dc.sp", ["drivers_dc.txt"])
    if "noise" in parts:
        ngspice(folder, "drivers_noise.sp", ["noise_main.txt", "noise_main_wide.txt",
                                             "noise_hold_a.txt", "noise_hold_b.txt"])
    if "steps" in parts:
        ngspice(folder, "drivers_step.sp", ["drivers_step.txt"])
    return folder


def fitted_parameters(env, parts):
    """Block runs, fit and parameter file: (parameters, report, path)."""
    folder = block_runs(env, parts)
    reference = reference_resistance(os.path.join(ROOT, "bench", "nw_fixture.spice"))
    parameters, report = model_params.fit_all(folder, reference, parts=parts)
    path = os.path.join(env["SIGNOFF_DIR"], "nw_params.txt")
    model_params.write(parameters, path, env["SIGNOFF_CORNER"])
    return parameters, report, path


def print_figure(name, value, digits=6):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}")


def print_parameters(parameters, report):
    """The fitted values that say what the block runs found."""
    print_ladder(parameters, report)
    if "noise_in_band" in report:
        print_noise(parameters, report)
    if "step_residual" in report:
        print_steps(parameters, report)


def print_ladder(parameters, report):
    print_figure("r_unit_kohm", parameters["r_unit"] / 1e3)
    print_figure("r_unit_long_kohm", parameters["r_unit_long"] / 1e3)
    print_figure("r_nmos8_ohm", parameters["r_nmos_8"])
    print_figure("r_pmos8_ohm", parameters["r_pmos_8"])
    print_figure("r_nmos4_ohm", parameters["r_nmos_4"])
    print_figure("r_pmos4_ohm", parameters["r_pmos_4"])
    for driver in ("main", "hold_a", "hold_b"):
        terms = [parameters[f"offset_{driver}_{order}"] for order in range(model_params.OFFSET_ORDER + 1)]
        at = lambda level: np.polyval(terms[::-1], level - model_params.LEVEL_MID)
        print_figure(f"offset_{driver}_low_uv", at(0.4) * 1e6)
        print_figure(f"offset_{driver}_high_uv", at(1.4) * 1e6)
        print_figure(f"offset_{driver}_fit_uv", report["offset_residual"][driver] * 1e6)


def print_noise(parameters, report):
    for driver in ("main", "hold_a", "hold_b"):
        print_figure(f"{driver}_white_nv", parameters[f"{driver}_white"] * 1e9)
        print_figure(f"{driver}_corner_hz", parameters[f"{driver}_corner"])
        print_figure(f"{driver}_band_uv", report["noise_in_band"][driver] * 1e6)
    print_figure("main_wide_uv", parameters["main_wide"] * 1e6)
    # what the noise sequences should give in sampled operation, for the
    # noise bench's vn_sampled_uv
    print_figure("v_sampled_uv", model_params.sampled_band_noise(
        parameters, "hold_a", BAND, FRAME_RATE, NOISE_RATE) * 1e6)
    print_figure("v_sampled_b_uv", model_params.sampled_band_noise(
        parameters, "hold_b", BAND, FRAME_RATE, NOISE_RATE) * 1e6)


def print_steps(parameters, report):
    for stage in ("main", "hold"):
        for way in ("up", "down"):
            print_figure(f"{stage}_omega_{way}_krad_s", parameters[f"{stage}_omega_{way}"] / 1e3)
            print_figure(f"{stage}_zeta_{way}", parameters[f"{stage}_zeta_{way}"])
            print_figure(f"{stage}_slew_{way}_v_ms", parameters[f"{stage}_slew_{way}"] / 1e3)
            print_figure(f"{stage}_limit_{way}_ua", parameters[f"{stage}_limit_{way}"] * 1e6)
        print_figure(f"{stage}_step_fit_pct", report["step_residual"][stage] * 100)


# ------------------------------------------------------------------------------
# INL against the transistors
# ------------------------------------------------------------------------------

def endpoint_inl(levels):
    """Endpoint INL in LSB of 512 levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (512,):
        raise BenchError(f"{levels.size} levels, 512 expected")
    step = (levels[511] - levels[0]) / 511
    if not step > 0:
        raise BenchError("the levels do not rise from code 0 to code 511")
    return (levels - levels[0]) / step - np.arange(512)


def endpoint_dnl(levels):
    levels = np.asarray(levels, dtype=float)
    step = (levels[511] - levels[0]) / 511
    return np.diff(levels) / step - 1


def read_sweep(path):
    """Both outputs at codes 0 to 511, after the checks of a sound run."""
    try:
        table = model_params.read_table(path)
        ends = [model_params.column(table, name, path) for name in ("end_a", "end_b")]
        middles = [model_params.column(table, name, path) for name in ("mid_a", "mid_b")]
        codes = model_params.column(table, "code", path)
    except FitError as problem:
        raise BenchError(str(problem)) from None
    if codes.size != 513 or not np.array_equal(codes, np.arange(513)):
        raise BenchError(f"{path}: {codes.size} codes, 0 to 512 expected")
    repeat = max(abs(end[512] - end[0]) for end in ends)
    rest = max(np.max(np.abs(end - middle)) for end, middle in zip(ends, middles))
    if repeat > REPEAT_LIMIT:
        raise BenchError(f"{path}: code 0 at the end is {repeat * 1e6:.1f} uV from the first")
    if rest > REST_LIMIT:
        raise BenchError(f"{path}: a code is {rest * 1e6:.2f} uV from rest at the end of its dwell")
    channels = np.max(np.abs(ends[0] - ends[1]))
    if channels > CHANNEL_LIMIT:
        raise BenchError(f"{path}: the channels differ by {channels * 1e6:.1f} uV, so the sweep carries mismatch")
    return [end[:512] for end in ends], repeat, rest, channels


def read_model_codes(path):
    try:
        table = model_params.read_table(path)
        codes = model_params.column(table, "code", path)
        outputs = [model_params.column(table, name, path) for name in ("we_a", "we_b")]
    except FitError as problem:
        raise BenchError(str(problem)) from None
    if not np.array_equal(codes, np.arange(512)):
        raise BenchError(f"{path}: codes 0 to 511 expected")
    return outputs


def compare_inl(model_outputs, transistor_outputs):
    """(worst difference in LSB, its code, model INL, model DNL, transistor INL, transistor DNL)."""
    worst, worst_code = -1.0, -1
    model_inl = model_dnl = transistor_inl = transistor_dnl = 0.0
    for model, transistor in zip(model_outputs, transistor_outputs):
        difference = np.abs(endpoint_inl(model) - endpoint_inl(transistor))
        if difference.max() > worst:
            worst, worst_code = difference.max(), int(np.argmax(difference))
        model_inl = max(model_inl, np.max(np.abs(endpoint_inl(model))))
        model_dnl = max(model_dnl, np.max(np.abs(endpoint_dnl(model))))
        transistor_inl = max(transistor_inl, np.max(np.abs(endpoint_inl(transistor))))
        transistor_dnl = max(transistor_dnl, np.max(np.abs(endpoint_dnl(transistor))))
    return worst, worst_code, model_inl, model_dnl, transistor_inl, transistor_dnl


def inl_bench(env):
    parameters, report, parameter_file = fitted_parameters(env, BENCH_PARTS["inl"])
    print_parameters(parameters, report)

    sweep = run_folder(env, "sweep", top_includes(env))
    ngspice(sweep, "inl_sweep.sp", ["inl_sweep.txt"])
    transistors, repeat, rest, channels = read_sweep(os.path.join(sweep, "inl_sweep.txt"))

    codes_file = os.path.join(env["SIGNOFF_DIR"], "model_codes.txt")
    icarus(env["SIGNOFF_DIR"], "codes",
           [os.path.join("model", "codes_tb.sv"), os.path.join("model", "nw_dac_model.sv")],
           [f"+nw_params={parameter_file}", f"+out={codes_file}"])
    model = read_model_codes(codes_file)

    worst, code, model_inl, model_dnl, transistor_inl, transistor_dnl = compare_inl(model, transistors)
    offset = max(abs(m[0] - t[0]) for m, t in zip(model, transistors))
    # An unparameterised ideal DAC, against which the model must do better
    ideal = 0.4 + np.arange(512) / 512
    ideal_worst, ideal_code, *_ = compare_inl([ideal, ideal], transistors)
    print_figure("sweep_repeat_uv", repeat * 1e6)
    print_figure("sweep_rest_uv", rest * 1e6)
    print_figure("sweep_channels_uv", channels * 1e6)
    print_figure("transistor_inl_lsb", transistor_inl)
    print_figure("transistor_dnl_lsb", transistor_dnl)
    print_figure("model_inl_lsb", model_inl)
    print_figure("model_dnl_lsb", model_dnl)
    print_figure("model_code0_err_uv", offset * 1e6)
    print_figure("inl_err_code", code)
    print_figure("inl_err_lsb", worst)
    print_figure("ideal_err_code", ideal_code)
    print_figure("ideal_err_lsb", ideal_worst)
    if not ideal_worst > 0:
        raise BenchError("the transistors match an ideal DAC exactly, so the ratio is unknown")
    print_figure("ideal_ratio", worst / ideal_worst)


def time_bench(env):
    """The model's step responses and sampled noise against the transistors',
    each with the CPU time it took."""
    parameters, report, parameter_file = fitted_parameters(env, BENCH_PARTS["time"])
    print_parameters(parameters, report)
    for name, compare in (("settle", lambda: settle_comparison(env, parameter_file)),
                          ("noise", lambda: noise_comparison(env, parameters))):
        before = cpu_seconds()
        compare()
        print_figure(f"{name}_cpu_s", cpu_seconds() - before, 4)


# ------------------------------------------------------------------------------
# Step response against the transistors
# ------------------------------------------------------------------------------

# bench/settle.sp, both switches closed and 30 nF of line on WE_A: the 16-LSB
# steps of the settle row, and the full range each way. (name, start code,
# step in LSB, end of the run in s); each step is at 20 us.
SETTLE_STEPS = (("up16", 256, 16, 420e-6), ("down16", 256, -16, 420e-6),
                ("up511", 0, 511, 800e-6), ("down511", 511, -511, 800e-6))
SETTLE_AT = 20e-6


def settle_time(time, level, t_step, t_end):
    """As bench/settle.sp: from the step to the last point more than 0.5 LSB
    from the mean of the last 20 us."""
    final = np.mean(level[(time >= t_end - 20e-6) & (time <= t_end)])
    outside = np.nonzero((np.abs(level - final) > LSB / 2) & (time >= t_step))[0]
    if outside.size == 0:
        raise BenchError("the output never left the band after the step")
    settle = time[outside[-1]] - t_step
    if settle > t_end - t_step - 50e-6:
        raise BenchError("the output had not settled 50 us before the end of the run")
    return settle


def settle_comparison(env, parameter_file):
    """The model's settling time against the transistors' in the same bench."""
    folder = run_folder(env, "settle", top_includes(env) | {"nw_fixture.spice": [
        ".include blocks.spice", ".include stdcell.spice", ".include top.spice"]})
    header = header_parameters(env["SIGNOFF_HEADER"])
    deck = os.path.join(ROOT, "bench", "settle.sp")
    icarus(folder, "step", [os.path.join("model", "step_tb.sv"), os.path.join("model", "nw_dac_model.sv")],
           ["+help"], run=False)
    worst = 0.0
    for name, start, step, t_end in SETTLE_STEPS:
        text = bench_deck(deck, header, {"start": start, "step": step, "tend": f"{t_end * 1e6:g}u",
                                         "tstep": f"{SETTLE_AT * 1e6:g}u"})
        log = ngspice(folder, f"settle_{name}.sp", [], text)
        transistor = logged_value(log, "settle_us", f"settle_{name}.sp") * 1e-6
        record = os.path.join(folder, f"model_{name}.txt")
        icarus(folder, "step", None, [f"+nw_params={parameter_file}", "+nw_time", f"+start={start}",
                                      f"+step={step}", f"+tstep={SETTLE_AT * 1e6:g}",
                                      f"+tend={t_end * 1e6:g}", f"+out={record}"], compile=False)
        try:
            table = model_params.read_table(record)
            model = settle_time(model_params.column(table, "time", record),
                                model_params.column(table, "we_a", record), SETTLE_AT, t_end)
        except FitError as problem:
            raise BenchError(str(problem)) from None
        print_figure(f"settle_{name}_us", transistor * 1e6)
        print_figure(f"model_settle_{name}_us", model * 1e6)
        worst = max(worst, abs(model / transistor - 1))
    print_figure("settle_err_pct", worst * 100)


def noise_comparison(env, parameters):
    """The model's sampled noise estimate beside the noise bench's, code 256."""
    folder = run_folder(env, "noise", top_includes(env) | {"nw_fixture.spice": [
        ".include blocks.spice", ".include stdcell.spice", ".include top.spice"]})
    text = bench_deck(os.path.join(ROOT, "bench", "noise.sp"), header_parameters(env["SIGNOFF_HEADER"]),
                      {"code": 256})
    log = ngspice(folder, "noise.sp", ["noise_contributors_wide.txt"], text)
    bench = logged_value(log, "vn_sampled_uv", "noise.sp")
    model = model_params.sampled_band_noise(parameters, "hold_a", BAND, FRAME_RATE, NOISE_RATE) * 1e6
    print_figure("noise_bench_sampled_uv", bench)
    print_figure("model_sampled_uv", model)
    print_figure("noise_err_pct", (model / bench - 1) * 100)


# ------------------------------------------------------------------------------
# Noise sequences
# ------------------------------------------------------------------------------

def pink(samples, rate, generator):
    """A sequence of one-sided density 1/f in 1/Hz, shaped in frequency.

    Below the lowest frequency of the record (rate / samples) the density is
    left out, which the band from 0.1 Hz does not reach."""
    frequency = np.fft.rfftfreq(samples, 1.0 / rate)
    scale = np.zeros_like(frequency)
    scale[1:] = np.sqrt(samples * rate / 4.0 / frequency[1:])
    spectrum = scale * (generator.standard_normal(frequency.size)
                        + 1j * generator.standard_normal(frequency.size))
    if samples % 2 == 0:
        spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return np.fft.irfft(spectrum, n=samples)


def noise_sequences(seconds, rate=NOISE_RATE, seed=NOISE_SEED):
    """The seven unit sequences that the model reads with +nw_noise.

    The model sizes them with the fitted floor and corner of each driver, so
    each holds density white^2 (1 + corner / f). The hold drivers' noise
    reaches WE continuously, and its sequences carry that density up to
    half the rate. The main driver's noise reaches a hold output only as the
    value that the capacitor keeps when its switch opens, once a frame for
    each channel: the fitted density below half the rate is one sequence
    that both channels sample at their own instants, 8 clocks apart, and the
    noise above half the rate (main_wide, from .noise at HOLD_A with kT/C
    of the hold capacitor in it) is a white sequence of that rms, which each
    sample folds evenly over 0 Hz to 1024 Hz. ngspice has no periodic noise
    analysis, so the sampled part is an estimate.

    Columns: main white, main flicker, main wideband, hold A white, hold A
    flicker, hold B white, hold B flicker."""
    samples = int(math.ceil(seconds * rate))
    length = 1 << int(math.ceil(math.log2(samples)))
    generator = np.random.default_rng(seed)
    columns = []
    for column in range(7):
        if column in (1, 4, 6):
            columns.append(pink(length, rate, generator)[:samples])
        else:
            columns.append(generator.standard_normal(samples))
    return np.column_stack(columns)


def write_noise(path, sequences, rate=NOISE_RATE):
    with open(path, "w") as stream:
        stream.write(f"rate_hz {rate:g} samples {sequences.shape[0]}\n")
        np.savetxt(stream, sequences, fmt="%.6e")


# ------------------------------------------------------------------------------
# Current into the line
# ------------------------------------------------------------------------------

def spectral_density(signal, rate):
    """(frequency, one-sided density per Hz) of evenly spaced samples, less their mean, Hann window."""
    signal = np.asarray(signal, dtype=float)
    window = np.hanning(signal.size)
    spectrum = np.fft.rfft((signal - signal.mean()) * window)
    density = 2.0 * np.abs(spectrum) ** 2 / (rate * np.sum(window ** 2))
    return np.fft.rfftfreq(signal.size, 1.0 / rate), density


def band_rms(frequency, density, band):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return math.sqrt(np.sum(density[inside]) * (frequency[1] - frequency[0]))


def current_spectrum(level, rate, capacitance=LINE_FARAD):
    """(frequency, one-sided density in A^2/Hz) of C dv/dt from evenly spaced levels."""
    current = capacitance * np.diff(np.asarray(level, dtype=float)) * rate
    if current.size < 16:
        raise BenchError("too few samples for a spectrum")
    return spectral_density(current, rate)


def band_current(level, rate, capacitance=LINE_FARAD, band=BAND):
    """rms of C dv/dt between the band's edges."""
    frequency, density = current_spectrum(level, rate, capacitance)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 2:
        raise BenchError("the record is too short for the band")
    return band_rms(frequency, density, band)


def band_voltage(level, rate, band=BAND):
    return band_rms(*spectral_density(level, rate), band)


def log_bins(frequency, density, low=0.01, high=100.0, per_decade=10):
    """Mean density in bins evenly spaced in log frequency: (centres, means)."""
    edges = np.logspace(math.log10(low), math.log10(high), int(round(per_decade * math.log10(high / low))) + 1)
    centres, means = [], []
    for left, right in zip(edges[:-1], edges[1:]):
        inside = (frequency >= left) & (frequency < right)
        if np.any(inside):
            centres.append(math.sqrt(left * right))
            means.append(float(np.mean(density[inside])))
    return np.array(centres), np.array(means)


def read_triangle(path):
    try:
        table = model_params.read_table(path)
        names = ("time", "ideal", "we_a", "we_b", "we_a_noisy", "we_b_noisy")
        columns = {name: model_params.column(table, name, path) for name in names}
    except FitError as problem:
        raise BenchError(str(problem)) from None
    spacing = np.diff(columns["time"])
    if spacing.size < 2 or np.max(np.abs(spacing * NOISE_RATE - 1)) > 1e-4:
        raise BenchError(f"{path}: the lines are not evenly spaced at {NOISE_RATE:g} Hz")
    return columns


# A move of more than this between records ends a leg: the sawtooth's step back.
LEG_BREAK = 4 * LSB
LEG_SECONDS = 1.0        # shortest leg that is measured


def leg_slopes(time, level):
    """The least-squares slope of each leg of a profile's output, in V/s: a
    leg is a run of code steps of one sign, each under LEG_BREAK, from its
    first step to its last."""
    steps = np.diff(level)
    moving = np.nonzero(np.abs(steps) > 0.5 * LSB)[0]
    legs, first = [], None
    for k, index in enumerate(moving):
        if first is None:
            first = index
        following = moving[k + 1] if k + 1 < moving.size else None
        if (abs(steps[index]) > LEG_BREAK or following is None or abs(steps[following]) > LEG_BREAK
                or np.sign(steps[following]) != np.sign(steps[index])):
            if abs(steps[index]) <= LEG_BREAK and time[index + 1] - time[first] >= LEG_SECONDS:
                inside = slice(first, index + 2)
                legs.append(np.polyfit(time[inside], level[inside], 1)[0])
            first = None
    if not legs:
        raise BenchError("the output has no leg of a second or more")
    return np.array(legs)


def triangle_figures(columns, rate=NOISE_RATE):
    """The injected current of the run, and the spectra for the plot. The ramp
    current is C times the mean slope of WE_A's legs; the accumulator's is
    kept beside it as a cross-check."""
    ideal = columns["ideal"]
    slopes = leg_slopes(columns["time"], columns["we_a"])
    steps = np.diff(columns["we_a"])
    steps = np.abs(steps[np.abs(steps) > 0.5 * LSB])
    if steps.size == 0:
        raise BenchError("channel A never stepped")
    # The staircase's current in the band is mostly the step train at
    # 10.24 Hz (0.85 nA rms) changing sign at each turn-round, which spreads
    # its line down into the band by about a tenth of it.
    staircase = columns["we_a"] - ideal
    noise_a = columns["we_a_noisy"] - columns["we_a"]
    noise_b = columns["we_b_noisy"] - columns["we_b"]
    figures = {
        "i_ramp_na": LINE_FARAD * np.mean(np.abs(slopes)) * 1e9,
        "ramp_legs": float(slopes.size),
        "i_ideal_na": LINE_FARAD * np.mean(np.abs(np.diff(ideal))) * rate * 1e9,
        "i_ideal_band_pa": band_current(ideal, rate) * 1e12,
        "i_stair_pa": band_current(staircase, rate) * 1e12,
        "i_noise_pa": band_current(noise_a, rate) * 1e12,
        "i_noise_b_pa": band_current(noise_b, rate) * 1e12,
        "v_noise_uv": band_voltage(noise_a, rate) * 1e6,
        "v_noise_b_uv": band_voltage(noise_b, rate) * 1e6,
        "q_step_pc": LINE_FARAD * np.mean(steps) * 1e12,
        "q_step_max_pc": LINE_FARAD * np.max(steps) * 1e12,
        "code_steps": float(steps.size),
    }
    spectra = {}
    for name, level in (("ideal", ideal), ("staircase", staircase), ("noise", noise_a)):
        frequency, density = current_spectrum(level, rate)
        centres, means = log_bins(frequency, density)
        spectra[name] = (centres, means)
    return figures, spectra


def write_current_plot(path, spectra, corner):
    centres = spectra["ideal"][0]
    with open(path, "w") as stream:
        stream.write(f"# Current into 30 nF from the default triangle at channel A, corner {corner}:\n")
        stream.write("# mean density in tenth-decade bins, pA/rtHz, of the ideal ramp, of the\n")
        stream.write("# staircase (model without noise minus the ideal ramp) and of the noise\n")
        stream.write("# (model with noise minus without). Written by model/model_bench.py triangle.\n")
        stream.write("frequency_hz ideal_pa staircase_pa noise_pa\n")
        for k, frequency in enumerate(centres):
            values = [math.sqrt(spectra[name][1][k]) * 1e12 for name in ("ideal", "staircase", "noise")]
            stream.write(f"{frequency:.5g} " + " ".join(f"{value:.5g}" for value in values) + "\n")


def triangle_bench(env):
    parameters, report, parameter_file = fitted_parameters(env, BENCH_PARTS["triangle"])
    print_parameters(parameters, report)

    folder = env["SIGNOFF_DIR"]
    noise_file = os.path.join(folder, "noise_sequences.txt")
    write_noise(noise_file, noise_sequences(TRIANGLE_SECONDS + 1.0))
    record = os.path.join(folder, "triangle.txt")
    icarus(folder, "triangle",
           [os.path.join("model", "triangle_tb.sv"), os.path.join("rtl", "nw_seq.sv"),
            os.path.join("model", "nw_dac_model.sv")],
           [f"+nw_params={parameter_file}", f"+nw_noise={noise_file}", f"+out={record}",
            f"+seconds={TRIANGLE_SECONDS:g}"])

    columns = read_triangle(record)
    write_profile_curve(os.path.join(folder, "profile_triangle.txt"), columns)
    figures, spectra = triangle_figures(columns)
    os.remove(record)
    write_current_plot(os.path.join(folder, "triangle_current.txt"), spectra, env["SIGNOFF_CORNER"])
    for name, value in figures.items():
        print_figure(name, value)

    # The sawtooth and the single ramp on A at the register map's reset slope
    # and limits, written into the sequencer's MODE, from the same noise
    # sequences, each printed with its prefix.
    for prefix, profile in (("saw", 1), ("single", 2)):
        record = os.path.join(folder, f"{prefix}.txt")
        icarus(folder, "triangle", None,
               [f"+nw_params={parameter_file}", f"+nw_noise={noise_file}", f"+out={record}",
                f"+seconds={TRIANGLE_SECONDS:g}", f"+profile={profile}"], compile=False)
        columns = read_triangle(record)
        write_profile_curve(os.path.join(folder, f"profile_{prefix}.txt"), columns)
        figures = profile_figures(columns)
        os.remove(record)
        for name, value in figures.items():
            print_figure(f"{prefix}_{name}", value)
    os.remove(noise_file)


def write_profile_curve(path, columns, every=64):
    """Every 64th line of a profile's record, without noise, for the
    datasheet's curve of the profile (64 Hz, 6,400 lines in 100 s)."""
    with open(path, "w") as stream:
        stream.write("time we_a we_b\n")
        for k in range(0, columns["time"].size, every):
            stream.write(f"{columns['time'][k]:.6f} {columns['we_a'][k]:.9f} {columns['we_b'][k]:.9f}\n")


def profile_figures(columns, rate=NOISE_RATE):
    """What a profile's noise injects into 30 nF, its ramp current from WE_A's
    legs, and its largest step, the sawtooth's step back."""
    noise_a = columns["we_a_noisy"] - columns["we_a"]
    noise_b = columns["we_b_noisy"] - columns["we_b"]
    slopes = leg_slopes(columns["time"], columns["we_a"])
    return {
        "i_ramp_na": LINE_FARAD * np.mean(np.abs(slopes)) * 1e9,
        "ramp_legs": float(slopes.size),
        "i_noise_pa": band_current(noise_a, rate) * 1e12,
        "i_noise_b_pa": band_current(noise_b, rate) * 1e12,
        "v_noise_uv": band_voltage(noise_a, rate) * 1e6,
        "step_max_lsb": float(np.max(np.abs(np.diff(columns["we_a"])))) / LSB,
    }


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv):
    benches = {"inl": inl_bench, "time": time_bench, "triangle": triangle_bench}
    if len(argv) != 2 or argv[1] not in benches:
        print("error: usage: model_bench.py inl|time|triangle")
        return 1
    try:
        env = environment()
        check_no_mismatch(env["SIGNOFF_HEADER"])
        benches[argv[1]](env)
    except (BenchError, FitError, OSError) as problem:
        print(f"error: {problem}")
        return 1
    print_figure("bench_cpu_s", cpu_seconds(), 4)
    return 0


def cpu_seconds():
    """CPU time of this process and the runs it has waited for."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    sys.exit(main(sys.argv))
