#!/usr/bin/env python3
# =============================================================================
# model_params.py: block runs to the model's parameter file
# =============================================================================
"""Fit the block runs of one corner and write the parameter file that
model/nw_dac_model.sv reads with +nw_params=FILE:

    model_params.py RUN_DIR PARAMETER_FILE [--reference-ohm R] [--corner NAME]

RUN_DIR holds what model/ladder_parts.sp, model/drivers_dc.sp and
model/drivers_noise.sp wrote. A missing, garbled or unphysical run, or a fit
that does not follow its run, raises FitError and exits 1.
"""

import argparse
import math
import os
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
SWITCH_SPAN = 50e-3      # V either way, past the largest drop across a switch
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
# Ladder parts
# ------------------------------------------------------------------------------

def fit_unit(voltage, current):
    """Resistance of a unit from its straight-line current."""
    slope, intercept = np.polyfit(voltage, current, 1)
    if not slope > 0:
        raise FitError("a unit has no positive resistance")
    spread = np.max(np.abs(current - (slope * voltage + intercept))) / np.max(np.abs(current))
    if spread > UNIT_SPREAD:
        raise FitError(f"a unit departs from a straight line by {spread:.2g} of its current")
    return 1.0 / slope


def fit_switch(voltage, current):
    """(r, a) of R(v) = r / (1 + a v), from a cubic in v through the current."""
    cubic = np.polyfit(voltage, current, 3)
    conductance, curvature = cubic[2], cubic[1]
    if not conductance > 0:
        raise FitError("a switch has no positive conductance")
    spread = np.max(np.abs(current - np.polyval(cubic, voltage))) / np.max(np.abs(current))
    if spread > SWITCH_SPREAD:
        raise FitError(f"a switch departs from its cubic by {spread:.2g} of its current")
    return 1.0 / conductance, curvature / conductance


def ladder_parameters(path):
    table = read_table(path)
    voltage = column(table, "v-sweep", path)
    if voltage.min() > -SWITCH_SPAN or voltage.max() < SWITCH_SPAN:
        raise FitError(f"{path}: the sweep does not span {SWITCH_SPAN * 1e3:g} mV either way")
    parameters = {
        "r_unit":      fit_unit(voltage, column(table, "i(vunit)", path)),
        "r_unit_long": fit_unit(voltage, column(table, "i(vlong)", path)),
    }
    for bit in range(BITS):
        r, a = fit_switch(voltage, column(table, f"i(vn{bit})", path))
        parameters[f"r_nmos_{bit}"], parameters[f"a_nmos_{bit}"] = r, a
        r, a = fit_switch(voltage, column(table, f"i(vp{bit})", path))
        parameters[f"r_pmos_{bit}"], parameters[f"a_pmos_{bit}"] = r, a
    r, a = fit_switch(voltage, column(table, "i(vnt)", path))
    parameters["r_nmos_term"], parameters["a_nmos_term"] = r, a
    return parameters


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

def fit_all(run_dir, reference_ohm, vrefh=1.4, vrefl=0.4):
    """(parameters, report) from the block runs in run_dir."""
    if not reference_ohm >= 0:
        raise FitError("the reference source resistance is negative")
    parameters = {"vrefh": vrefh, "vrefl": vrefl, "r_reference": reference_ohm}
    parameters.update(ladder_parameters(os.path.join(run_dir, "ladder_parts.txt")))
    offsets, residuals = offset_parameters(os.path.join(run_dir, "drivers_dc.txt"))
    parameters.update(offsets)
    noise, in_band = noise_parameters(run_dir)
    parameters.update(noise)
    return parameters, {"offset_residual": residuals, "noise_in_band": in_band}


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
