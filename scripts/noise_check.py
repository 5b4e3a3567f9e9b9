#!/usr/bin/env python3
# =============================================================================
# noise_check.py: checks the contributors of a .noise run
# =============================================================================
"""Read the integrated noise of each contributor that a .noise run printed
(`print all > FILE` in the noise2 plot) and print:

    noise_contributors = N      contributors read
    noise_negative = K          contributors with negative or unknown noise
    rppd_noise_uv = X           rppd resistors together, uV rms

A negative contributor (the kit's fully-on switches can give one) makes the
total read low, and a silent resistor model makes it miss the ladder, so
either prints an error line and exits 1, as does a missing or unreadable file.
"""

import math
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
        raise ValueError(f"{path}: no onoise_total, so this is not the noise2 plot")
    return values


def summary(values):
    """(contributors, negative names, rppd noise in V rms)."""
    contributors = {name: value for name, value in values.items() if name.startswith(CONTRIBUTOR)}
    negative = sorted(name for name, value in contributors.items() if not value >= 0)
    rppd = math.sqrt(sum(value ** 2 for name, value in contributors.items()
                         if RPPD.search(name) and value >= 0))
    return contributors, negative, rppd


def main(argv):
    if len(argv) != 2:
        print("error: usage: noise_check.py CONTRIBUTORS_FILE")
        return 1
    try:
        contributors, negative, rppd = summary(read(argv[1]))
    except (OSError, ValueError) as problem:
        print(f"error: {problem}")
        return 1

    print(f"noise_contributors = {len(contributors)}")
    print(f"noise_negative = {len(negative)}")
    print(f"rppd_noise_uv = {rppd * 1e6:.6g}")

    failed = False
    if not contributors:
        print("error: the run printed no contributors")
        failed = True
    if negative:
        print(f"error: {len(negative)} contributors are negative or unknown, first {negative[0]}")
        failed = True
    if rppd <= 0:
        print("error: no rppd resistor makes noise")
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
