#!/usr/bin/env python3
# =============================================================================
# gmid.py: device sizes from the gm/ID table
# =============================================================================
"""Look up a width from the gm/ID table.

Usage: gmid.py DEVICE --l L_UM --gmid GM_ID --id AMPS [--table data/gmid_sg13_hv.csv]
"""

import argparse
import csv
from pathlib import Path

import numpy as np

TABLE = Path(__file__).resolve().parent.parent / "data" / "gmid_sg13_hv.csv"


def load(path=TABLE):
    with open(path) as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


def point(device, length_um, gm_id, rows=None):
    """(vgs, ID/W in A/um, gm/gds) at one length and gm/ID, interpolated along gm/ID."""
    chosen = [row for row in rows or load() if row["device"] == device and float(row["l_um"]) == length_um]
    if not chosen:
        raise ValueError(f"no {device} rows at L = {length_um} um")
    x = np.array([float(row["gm_id"]) for row in chosen])
    if not x.min() <= gm_id <= x.max():
        raise ValueError(f"gm/ID {gm_id} is outside {x.min():g} to {x.max():g} for {device} at L = {length_um} um")
    column = lambda name: float(np.interp(gm_id, x, [float(row[name]) for row in chosen]))
    return column("vgs_v"), column("id_per_w_a_um"), column("gm_gds")


def size(device, length_um, gm_id, current):
    """(width in um, vgs, gm in S, gm/gds) for a drain current in A."""
    vgs, density, gain = point(device, length_um, gm_id)
    return current / density, vgs, gm_id * current, gain


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("device", choices=["nmos", "pmos"])
    parser.add_argument("--l", type=float, required=True, help="channel length in um")
    parser.add_argument("--gmid", type=float, required=True, help="gm/ID in 1/V")
    parser.add_argument("--id", type=float, required=True, help="drain current in A")
    args = parser.parse_args()
    width, vgs, gm, gain = size(args.device, args.l, args.gmid, args.id)
    print(f"W = {width:.3f} um  VGS = {vgs:.3f} V  gm = {gm * 1e6:.2f} uS  gm/gds = {gain:.0f}")


if __name__ == "__main__":
    main()
