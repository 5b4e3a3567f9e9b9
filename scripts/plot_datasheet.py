#!/usr/bin/env python3
# =============================================================================
# plot_datasheet.py: datasheet curves from a sign-off run
# =============================================================================
"""Draw the datasheet's curves from the files that the benches wrote.

Usage: plot_datasheet.py SPEC_DIR OUT_DIR

SPEC_DIR is the spec folder of a whole `signoff run signoff/newsweep.toml`
(build/signoff/newsweep/spec): one folder a bench, in it one folder a
corner and row point, and values.csv. Each plot names in its footer the
folder that it was drawn from. A missing or short file stops the script.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# the model's bench and parameter reader are in model/
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import model_bench  # noqa: E402
import model_params  # noqa: E402

LSB = 1.0 / 512
CORNERS = ("tt", "slow", "fast")
NETLISTS = "config newsweep; ladder: compact netlist of the drawn ladder; hold channels and drivers: Magic's extraction (make pex); other blocks schematic"


# ---------------------------------------------------------------- reading

def columns(path, count):
    """wrdata writes scale and value pairs; return the scale and each value."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape} values, expected {2 * count} columns")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def frame_table(path):
    """The table that print writes: index, the plot's scale, then the code of
    A and the errors of A and B; only the last three are kept."""
    rows = []
    for line in open(path):
        words = line.split()
        if len(words) == 5 and words[0].isdigit():
            rows.append([float(word) for word in words[2:]])
    if not rows:
        raise ValueError(f"{path}: no frame rows")
    return np.array(rows)


def row_values(spec, row):
    """Figures of one row from values.csv, keyed by their 'where' text."""
    values = {}
    with open(spec / "values.csv") as table:
        for entry in csv.DictReader(table):
            if entry["row"] == row and entry["value"]:
                values[entry["where"]] = float(entry["value"])
    if not values:
        raise ValueError(f"{spec / 'values.csv'}: no figures of row {row}")
    return values


# ---------------------------------------------------------------- figures

class Plot:
    def __init__(self, spec, out, name, size=(7, 3.2)):
        self.spec = spec
        self.out = out
        self.name = name
        self.sources = []
        self.figure = plt.figure(figsize=size)

    def source(self, *parts):
        path = self.spec.joinpath(*parts)
        self.sources.append("/".join(parts[:2]) if len(parts) > 1 else parts[0])
        return path

    def save(self):
        text = (f"scripts/plot_datasheet.py from build/signoff/{self.spec.parent.name}/spec: "
                f"{', '.join(sorted(set(self.sources)))}\n"
                f"({NETLISTS})")
        self.figure.text(0.01, 0.01, text, fontsize=6.5, color="0.4")
        self.figure.tight_layout(rect=(0, 0.08, 1, 1))
        self.figure.savefig(self.out / self.name, dpi=90)
        plt.close(self.figure)


def tracking(spec, out):
    plot = Plot(spec, out, "system_tt.png", (7, 4.5))
    time, (we_a, we_b, code, strobe_a, strobe_b) = columns(plot.source("system", "tt", "system_waves.txt"), 5)
    top, bottom = plot.figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    milliseconds = time * 1e3
    top.plot(milliseconds, we_a, label="WE_A")
    top.plot(milliseconds, we_b, label="WE_B")
    top.plot(milliseconds, 0.4 + np.round(code) * LSB, color="0.5", linewidth=0.6, label="ideal level of the code on the bus")
    top.set_ylabel("V")
    top.legend(loc="center right", fontsize=8)
    top.set_title("Whole circuit at tt: A ramps 50 codes up and down, B 300 codes above")
    level = strobe_a.max() or 1.0
    bottom.plot(milliseconds, strobe_a / level, label="SMP_A")
    bottom.plot(milliseconds, strobe_b / level + 1.2, label="SMP_B")
    bottom.set_yticks([])
    bottom.set_xlabel("ms")
    bottom.legend(loc="center right", fontsize=8)
    plot.save()

    plot = Plot(spec, out, "tracking_tt.png")
    frames = frame_table(plot.source("system", "tt", "system_frames.txt"))
    code_a, error_a, error_b = frames[:, 0], frames[:, 1], frames[:, 2]
    axes = plot.figure.subplots()
    axes.plot(error_a - error_a.mean(), ".", label="A")
    axes.plot(error_b - error_b.mean(), ".", label="B")
    axes.set_xlabel("frame")
    axes.set_ylabel("error less mean offset, LSB")
    axes.legend(fontsize=8)
    axes.set_title(f"Tracking error at the end of each frame, tt (A codes {code_a.min():.0f} to {code_a.max():.0f})")
    plot.save()


def noise_density(spec, out):
    plot = Plot(spec, out, "noise_tt.png")
    axes = plot.figure.subplots()
    for code in (0, 256, 511):
        frequency, (density,) = columns(plot.source("noise", f"tt_code_{code}", "noise_density.txt"), 1)
        axes.loglog(frequency, density * 1e9, label=f"code {code}")
    axes.set_xlabel("Hz")
    axes.set_ylabel("nV/sqrt(Hz)")
    axes.set_title("Output noise density at WE_A in track mode, tt (.noise)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    plot.save()


def phase_margin(spec, out):
    plot = Plot(spec, out, "hold_pm.png")
    plot.sources.append("values.csv")
    values = row_values(spec, "hold_pm")
    loads = ("500p", "1.5n", "5n", "15n", "30n")
    farads = np.array([5e-10, 1.5e-9, 5e-9, 1.5e-8, 3e-8])
    axes = plot.figure.subplots()
    for corner in CORNERS:
        for level, style in ((0.4, "-"), (1.4, "--")):
            margin = [values[f"{corner} cload={load} level={level}"] for load in loads]
            axes.semilogx(farads * 1e9, margin, style, marker="o", markersize=3, label=f"{corner}, {level} V")
    axes.axhline(45, color="0.5", linewidth=0.8)
    axes.set_xlabel("line capacitance, nF")
    axes.set_ylabel("phase margin, deg")
    axes.set_title("Hold driver phase margin against line capacitance (bench hold_pm)")
    axes.legend(fontsize=7, ncol=3)
    plot.save()


def step(spec, out):
    plot = Plot(spec, out, "settle_tt.png")
    axes = plot.figure.subplots()
    for size in (16, -16):
        time, (we_a,) = columns(plot.source("settle", f"tt_step_{size}", "settle_wave.txt"), 1)
        start = we_a[0]
        axes.plot(time * 1e6, (we_a - start) / LSB, label=f"{size:+d} LSB")
    for band in (16.5, 15.5, -15.5, -16.5):
        axes.axhline(band, color="0.6", linewidth=0.5)
    axes.set_xlabel("us")
    axes.set_ylabel("WE_A change, LSB")
    axes.set_title("16-LSB step at WE_A into 30 nF, tt (step at 20 us)")
    axes.legend(fontsize=8)
    plot.save()


def startup(spec, out):
    plot = Plot(spec, out, "startup_tt.png")
    time, (we_a, we_b, vdda, reset) = columns(plot.source("startup", "tt_cline_30n_ramp_200u", "startup_wave.txt"), 4)
    axes = plot.figure.subplots()
    milliseconds = time * 1e3
    axes.plot(milliseconds, we_a, label="WE_A (code 0)")
    axes.plot(milliseconds, we_b, label="WE_B (code 511)")
    axes.plot(milliseconds, vdda, color="0.5", linewidth=0.8, label="VDDA")
    axes.plot(milliseconds, reset, color="0.7", linewidth=0.8, label="rst_n")
    axes.set_xlabel("ms")
    axes.set_ylabel("V")
    axes.set_title("Start-up, 200 us supply ramp, 30 nF of line, tt")
    axes.legend(fontsize=8)
    plot.save()


def sawtooth(spec, out):
    plot = Plot(spec, out, "sawtooth_tt.png", (7, 5))
    time, (we_a, we_b) = columns(plot.source("sawtooth", "tt_cline_30n", "sawtooth_wave.txt"), 2)
    whole, top = plot.figure.subplots(2, 1)
    milliseconds = time * 1e3
    whole.plot(milliseconds, we_a, label="WE_A (triangle, one code a frame)")
    whole.plot(milliseconds, we_b, label="WE_B (sawtooth 508 to 511, then LOW 0)")
    whole.set_ylabel("V")
    whole.set_title("B's sawtooth and its full-scale step back, 30 nF on B, tt")
    whole.legend(fontsize=8)
    # B's sawtooth itself, as a code: 0.4 V at code 0, one LSB a code
    code_b = (we_b - 0.4) / LSB
    shown = code_b > 500
    top.plot(milliseconds[shown], code_b[shown], color="C1")
    top.set_ylim(505, 513)
    top.set_xlabel("ms")
    top.set_ylabel("WE_B, codes")
    plot.save()


def before(time, level, t_step=20e-6):
    """The level just before the settle bench's step at 20 us."""
    return level[np.searchsorted(time, t_step - 0.5e-6) - 1]


def model_step(spec, out):
    plot = Plot(spec, out, "model_step_tt.png", (7, 5))
    small, large = plot.figure.subplots(2, 1)
    for size, name in ((16, "up16"), (-16, "down16")):
        time, (we_a,) = columns(plot.source("settle", f"tt_step_{size}", "settle_wave.txt"), 1)
        line, = small.plot(time * 1e6, (we_a - before(time, we_a)) / LSB, label=f"{size:+d} LSB, transistors")
        model = model_params.read_table(plot.source("model_time", "tt", "settle", f"model_{name}.txt"))
        t_model = model_params.column(model, "time", name)[1:]
        w_model = model_params.column(model, "we_a", name)[1:]
        small.plot(t_model * 1e6, (w_model - before(t_model, w_model)) / LSB, linestyle=":",
                   color=line.get_color(), label=f"{size:+d} LSB, model")
    small.set_ylabel("WE_A change, LSB")
    small.set_title("Steps at WE_A into 30 nF, transistors and the model's step response, tt")
    small.legend(fontsize=7)
    # the full-scale step down, the last run of model_time's settle comparison
    time, (we_a,) = columns(plot.source("model_time", "tt", "settle", "settle_wave.txt"), 1)
    large.plot(time * 1e6, we_a, label="511 to 0, transistors")
    model = model_params.read_table(plot.source("model_time", "tt", "settle", "model_down511.txt"))
    # the model's first line is its value before time starts
    large.plot(model_params.column(model, "time", "down511")[1:] * 1e6,
               model_params.column(model, "we_a", "down511")[1:], linestyle=":", label="511 to 0, model")
    large.set_xlabel("us")
    large.set_ylabel("WE_A, V")
    large.legend(fontsize=7)
    plot.save()


def profiles(spec, out):
    plot = Plot(spec, out, "profiles_tt.png", (7, 6))
    panels = plot.figure.subplots(3, 1, sharex=True)
    for axes, (name, title) in zip(panels, (("triangle", "triangle (profile 0)"),
                                            ("saw", "sawtooth (profile 1)"),
                                            ("single", "single ramp (profile 2)"))):
        table = model_params.read_table(plot.source("triangle", "tt", f"profile_{name}.txt"))
        time = model_params.column(table, "time", name)
        axes.plot(time, model_params.column(table, "we_a", name), label=f"WE_A, {title}")
        axes.set_ylabel("V")
        axes.legend(fontsize=7, loc="upper left")
    panels[0].set_title("A's profiles at the reset slope and limits through the model, tt")
    panels[-1].set_xlabel("s")
    plot.save()


def linearity(spec, out):
    plot = Plot(spec, out, "inl_dnl.png", (7, 5))
    top, bottom = plot.figure.subplots(2, 1, sharex=True)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        sweep = model_params.read_table(plot.source("model", corner, "sweep", "inl_sweep.txt"))
        model = model_params.read_table(plot.source("model", corner, "model_codes.txt"))
        inl = model_bench.endpoint_inl(sweep["end_a"][:512])
        dnl = model_bench.endpoint_dnl(sweep["end_a"][:512])
        model_inl = model_bench.endpoint_inl(model["we_a"])
        codes = np.arange(512)
        top.plot(codes, inl, colour, linewidth=0.9, label=f"{corner}, transistors")
        top.plot(codes, model_inl, colour, linewidth=0.9, linestyle=":", label=f"{corner}, model")
        bottom.plot(codes[1:], dnl, colour, linewidth=0.7, label=corner)
    top.set_ylabel("INL, LSB")
    top.set_title("Endpoint INL and DNL at WE_A without mismatch (bench model)")
    top.legend(fontsize=7, ncol=3)
    bottom.set_ylabel("DNL, LSB")
    bottom.set_xlabel("code")
    bottom.legend(fontsize=7, ncol=3)
    plot.save()


def triangle(spec, out):
    plot = Plot(spec, out, "triangle_tt.png")
    table = model_params.read_table(plot.source("triangle", "tt", "triangle_current.txt"))
    axes = plot.figure.subplots()
    for name, label in (("ideal_pa", "ideal triangle"), ("staircase_pa", "staircase"), ("noise_pa", "driver noise")):
        axes.loglog(table["frequency_hz"], table[name], label=label)
    axes.axvspan(0.1, 10.0, color="0.92")
    axes.set_xlabel("Hz")
    axes.set_ylabel("pA/sqrt(Hz)")
    axes.set_title("Current into 30 nF at WE_A over the 100 s default triangle, tt (model)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    plot.save()


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    spec, out = Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    for draw in (linearity, tracking, noise_density, phase_margin, step, model_step, startup, sawtooth, profiles, triangle):
        draw(spec, out)


if __name__ == "__main__":
    main(sys.argv)
