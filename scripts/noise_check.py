#!/usr/bin/env python3
# =============================================================================
# noise_check.py: checks the contributors of a .noise run
# =============================================================================
"""Read the integrated noise of each contributor that a .noise run printed
(`print all > FILE` in the plot of integrated noise) and print:

    noise_contributors = N      contributors read
    noise_negative = K          contributors with negative or unknown noise
    rppd_noise_uv = X           rppd resistors together, uV rms

    noise_check.py FILE [FILE ...]

The first file's figures carry these names. Each further file's names take
the end of its file name after "noise_contributors" (noise_contributors_wide.txt
gives noise_contributors_wide, noise_negative_wide and rppd_noise_wide_uv).

A negative contributor (the kit's fully-on switches can give one) makes the
total read low, and a silent resistor model makes it miss the ladder, so
either prints an error line and exits 1, as does a missing or unreadable file.
"""

import math
import os
import re
import sys

LINE = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")
CONTRIBUTOR = "onoise_total_"
# The rppd units' own noise terms. The device line above them (NAME.nr1) does
# not always agree with them, so it is not used.
RPPD = re.compile(r"\.nr1_")


def read(path):
    values = {}
    with open(path) as stream:
        for number, text in enumerate(stream, 1):
            if not text.strip():
                continue
            match = LINE.match(text)
            if not match:
                raise ValueError(f"{path}:{number}: not a 'name = value' line: {text.strip()[:80]}")
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise ValueError(f"{path}:{number}: {match[2]!r} is not a number") from None
    if "onoise_total" not in values:
        raise ValueError(f"{path}: no onoise_total, so this is not a plot of integrated noise")
    return values


def summary(values):
    """(contributors, negative names, rppd noise in V rms)."""
    contributors = {name: value for name, value in values.items() if name.startswith(CONTRIBUTOR)}
    negative = sorted(name for name, value in contributors.items() if not value >= 0)
    rppd = math.sqrt(sum(value ** 2 for name, value in contributors.items()
                         if RPPD.search(name) and value >= 0))
    return contributors, negative, rppd


def suffix(path, first):
    """'' for the first file, else what its name adds after noise_contributors."""
    if first:
        return ""
    stem = os.path.splitext(os.path.basename(path))[0]
    _, found, rest = stem.partition("noise_contributors")
    if not found or not rest.strip("_"):
        raise ValueError(f"{path}: a further file is named noise_contributors_SOMETHING")
    return "_" + rest.strip("_")


def check(path, first):
    """Print one file's figures; False if it fails a check."""
    try:
        end = suffix(path, first)
        contributors, negative, rppd = summary(read(path))
    except (OSError, ValueError) as problem:
        print(f"error: {problem}")
        return False

    print(f"noise_contributors{end} = {len(contributors)}")
    print(f"noise_negative{end} = {len(negative)}")
    print(f"rppd_noise{end}_uv = {rppd * 1e6:.6g}")

    passed = True
    if not contributors:
        print(f"error: the run printed no contributors in {path}")
        passed = False
    if negative:
        print(f"error: {len(negative)} contributors are negative or unknown in {path}, first {negative[0]}")
        passed = False
    if rppd <= 0:
        print(f"error: no rppd resistor makes noise in {path}")
        passed = False
    return passed


def main(argv):
    if len(argv) < 2:
        print("error: usage: noise_check.py CONTRIBUTORS_FILE [CONTRIBUTORS_FILE ...]")
        return 1
    results = [check(path, number == 1) for number, path in enumerate(argv[1:], 1)]
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
