# =============================================================================
# test_model.py: tests of the real-number model in Icarus
# =============================================================================

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np
from scipy.optimize import fsolve

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "model"))
import model_params  # noqa: E402

LSB = 1.0 / 512

# A ladder of unequal parts, with reference resistance and bent switches
KNOWN = {
    "vrefh": 1.4, "vrefl": 0.4, "r_reference": 5.0,
    "r_unit": 20000.0, "r_unit_long": 20900.0,
    "r_nmos_term": 1700.0, "a_nmos_term": -0.2,
}
for bit in range(9):
    KNOWN[f"r_nmos_{bit}"] = 100.0 * 2 ** (8 - max(bit, 4)) * (1 + 0.01 * bit)
    KNOWN[f"a_nmos_{bit}"] = -0.2
    KNOWN[f"r_pmos_{bit}"] = 90.0 * 2 ** (8 - max(bit, 4))
    KNOWN[f"a_pmos_{bit}"] = 1.0
for order, (main, hold_a, hold_b) in enumerate([(1e-5, 2.5e-3, -1e-3), (2e-6, 1e-5, -3e-5),
                                                (0.0, -2e-5, 0.0), (0.0, 0.0, 4e-5)]):
    KNOWN[f"offset_main_{order}"] = main
    KNOWN[f"offset_hold_a_{order}"] = hold_a
    KNOWN[f"offset_hold_b_{order}"] = hold_b
KNOWN.update({"main_white": 200e-9, "main_corner": 50.0, "main_wide": 100e-6,
              "hold_a_white": 400e-9, "hold_a_corner": 20.0,
              "hold_b_white": 300e-9, "hold_b_corner": 30.0})
# step responses each way: rad/s, damping, V/s, A
for way in ("up", "down"):
    KNOWN.update({f"main_omega_{way}": 1.0e6, f"main_zeta_{way}": 0.8, f"main_slew_{way}": 2.0e5,
                  f"main_limit_{way}": 1.0e-4, f"hold_omega_{way}": 1.0e5, f"hold_zeta_{way}": 0.9,
                  f"hold_slew_{way}": 1.0e5, f"hold_limit_{way}": 1.2e-3})
# Wires of a drawn ladder: about 10 Ohm between the ends of each tap, 6 Ohm
# between a leg's units and 4 to 7 Ohm to its switches, and rails that reach
# each switch's source from the port through 5 to 14 Ohm, with 2 kOhm
# across between two switches.
for tap in range(9):
    for pair, ohm in (("01", 9.0), ("02", 10.0), ("12", 11.0)):
        KNOWN[f"g_tap{tap}_{pair}"] = 1.0 / (ohm + 0.1 * tap)
for leg in [str(bit) for bit in range(9)] + ["term"]:
    KNOWN[f"r_mid_{leg}"] = 6.0
    if leg == "term":
        KNOWN["r_wire_term"] = 7.0
    else:
        KNOWN[f"r_wire_n_{leg}"], KNOWN[f"r_wire_p_{leg}"] = 7.0 - 0.3 * int(leg), 6.5 - 0.3 * int(leg)
for rail, ends in (("high", 10), ("low", 11)):
    for i in range(ends):
        for j in range(i + 1, ends):
            KNOWN[f"g_{rail}_{i}_{j}"] = 1.0 / (5.0 + i) if j == ends - 1 else 1.0 / 2000.0


def nodal(code, p):
    """VDAC from Kirchhoff's current law at every node of the drawn ladder,
    the ends of its taps and rails joined by their wires."""
    high = [(code >> k) & 1 for k in range(9)] + [0]
    series = [p["r_unit_long"]] * 4 + [p["r_unit"]] * 4
    # unknown nodes: tap k end e at 3 k + e, high rail ends 27 to 36, low 37 to 47
    wires = []
    for tap in range(9):
        for (i, j) in ((0, 1), (0, 2), (1, 2)):
            wires.append((3 * tap + i, 3 * tap + j, p[f"g_tap{tap}_{i}{j}"]))
    for k in range(8):
        wires.append((3 * k + 2, 3 * (k + 1) + 1, 1.0 / series[k]))
    for first, ends, rail in ((27, 10, "high"), (37, 11, "low")):
        for i in range(ends):
            for j in range(i + 1, ends):
                wires.append((first + i, first + j, p[f"g_{rail}_{i}_{j}"]))
    legs = []
    for k in range(10):
        name = "term" if k == 9 else k
        wire = p["r_wire_term"] if k == 9 else p[f"r_wire_{'p' if high[k] else 'n'}_{k}"]
        r, a = (p[f"r_pmos_{k}"], p[f"a_pmos_{k}"]) if high[k] else (p[f"r_nmos_{name}"], p[f"a_nmos_{name}"])
        legs.append((1 if k == 9 else 3 * k, (27 if high[k] else 37) + k, 2 * p["r_unit"] + p[f"r_mid_{name}"] + wire, r, a))

    def equations(x):
        v, drain = x[:48], x[48:]
        error = np.zeros(58)
        for a, b, g in wires:
            error[a] += g * (v[b] - v[a])
            error[b] += g * (v[a] - v[b])
        error[36] += (p["vrefh"] - v[36]) / p["r_reference"]
        error[47] += (p["vrefl"] - v[47]) / p["r_reference"]
        for k, (top, rail, resistance, r, a) in enumerate(legs):
            current = (v[top] - drain[k]) / resistance
            vds = drain[k] - v[rail]
            error[top] -= current
            error[rail] += current
            error[48 + k] = current - vds * (1 + a * vds) / r
        return error

    start = np.full(58, 0.4 + code / 512)
    start[27:37], start[37:48] = p["vrefh"], p["vrefl"]
    start[48:] = [p["vrefh"] if high[k] else p["vrefl"] for k in range(10)]
    solution = fsolve(equations, start, xtol=1e-13)
    residual = np.max(np.abs(equations(solution)))
    if residual > 1e-13:
        raise RuntimeError(f"no nodal solution at code {code}: {residual:.2g} A left")
    return solution[3 * 8 + 2]


def offset(p, driver, level):
    return sum(p[f"offset_{driver}_{order}"] * (level - 0.9) ** order for order in range(4))


class Model(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        if not shutil.which("iverilog"):
            raise RuntimeError("iverilog is not on the path")
        cls.folder = Path(tempfile.mkdtemp())
        for name, sources in (("codes", ["codes_tb.sv"]), ("step", ["step_tb.sv"]), ("noise", []),
                              ("unknown", [])):
            files = [str(ROOT / "model" / source) for source in sources]
            if name in ("noise", "unknown"):
                files = [str(CASES / f"model_{name}_tb.sv")]
            subprocess.run(["iverilog", "-g2012", "-o", str(cls.folder / f"{name}.vvp")] + files
                           + [str(ROOT / "model" / "nw_dac_model.sv")], check=True)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def parameters(self, values, name="params.txt"):
        path = self.folder / name
        model_params.write(values, str(path), "test")
        return path

    def codes(self, *plusargs):
        out = self.folder / "codes.txt"
        result = subprocess.run(["vvp", "-n", str(self.folder / "codes.vvp"), f"+out={out}"] + list(plusargs),
                                capture_output=True, text=True)
        if result.returncode != 0:
            return result, None
        self.assertNotIn("ERROR", result.stdout)
        return result, np.genfromtxt(out, names=True)

    def test_ideal_without_parameters(self):
        result, table = self.codes()
        self.assertEqual(result.returncode, 0, result.stdout)
        ideal = 0.4 + np.arange(512) / 512
        for name in ("vdac", "dac_out", "we_a", "we_b"):
            self.assertEqual(np.max(np.abs(table[name] - ideal)), 0.0, name)

    def test_ideal_parts_give_ideal_levels(self):
        # the wires as a schematic gives them: each tap's and each rail's
        # ends joined through model_params.JOINED, 1 mOhm, whose drop at the
        # ladder's tens of microamps is under 0.1 uV
        values = {name: model_params.JOINED if name.startswith("g_") else 0.0 for name in KNOWN}
        values.update({"vrefh": 1.4, "vrefl": 0.4, "r_unit": 20e3, "r_unit_long": 20e3})
        result, table = self.codes(f"+nw_params={self.parameters(values)}")
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertLess(np.max(np.abs(table["we_a"] - (0.4 + np.arange(512) / 512))), 1e-7)

    def test_ladder_against_nodal_solution(self):
        result, table = self.codes(f"+nw_params={self.parameters(KNOWN)}")
        self.assertEqual(result.returncode, 0, result.stdout)
        for code in (0, 1, 15, 16, 127, 255, 256, 257, 383, 510, 511):
            self.assertAlmostEqual(table["vdac"][code], nodal(code, KNOWN), delta=1e-9, msg=f"code {code}")

    def test_each_driver_its_own_offset(self):
        result, table = self.codes(f"+nw_params={self.parameters(KNOWN)}")
        self.assertEqual(result.returncode, 0, result.stdout)
        vdac = table["vdac"]
        dac_out = vdac + offset(KNOWN, "main", vdac)
        self.assertLess(np.max(np.abs(table["dac_out"] - dac_out)), 1e-12)
        self.assertLess(np.max(np.abs(table["we_a"] - dac_out - offset(KNOWN, "hold_a", dac_out))), 1e-12)
        self.assertLess(np.max(np.abs(table["we_b"] - dac_out - offset(KNOWN, "hold_b", dac_out))), 1e-12)

    def test_bad_parameter_files_stop_the_run(self):
        short = dict(KNOWN)
        del short["r_pmos_6"]
        result, _ = self.codes(f"+nw_params={self.parameters(short, 'short.txt')}")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no value for r_pmos_6", result.stdout)

        extra = self.parameters(KNOWN, "extra.txt")
        with open(extra, "a") as stream:
            stream.write("r_unit 1.0\nr_leg 1.0\n")
        result, _ = self.codes(f"+nw_params={extra}")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("r_unit given twice", result.stdout)

        result, _ = self.codes(f"+nw_params={self.folder / 'absent.txt'}")
        self.assertNotEqual(result.returncode, 0)

    def test_steps_and_noise_needed_only_when_used(self):
        static = {name: value for name, value in KNOWN.items()
                  if not name.startswith(("main_omega", "main_zeta", "main_slew", "main_limit", "hold_omega",
                                          "hold_zeta", "hold_slew", "hold_limit"))}
        path = self.parameters(static, "static.txt")
        result, table = self.codes(f"+nw_params={path}")
        self.assertEqual(result.returncode, 0, result.stdout)
        out = self.folder / "step.txt"
        result = subprocess.run(["vvp", "-n", str(self.folder / "step.vvp"), f"+out={out}", f"+nw_params={path}",
                                 "+nw_time", "+start=0", "+step=16", "+tstep=20", "+tend=40"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no value for main_omega_up", result.stdout)

    def test_unknown_code_gives_nan_and_an_error(self):
        result = subprocess.run(["vvp", "-n", str(self.folder / "unknown.vvp")], capture_output=True, text=True)
        lines = {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines()
                 if line.startswith(("known", "unknown"))}
        self.assertAlmostEqual(float(lines["known"][0]), 0.4 + 100 / 512, delta=1e-6)
        self.assertEqual(lines["unknown"], ["nan", "nan"])
        self.assertIn("ERROR", result.stdout)
        self.assertIn("code 00110z100 is unknown", result.stdout)

    def step(self, *plusargs, values=KNOWN):
        out = self.folder / "step.txt"
        result = subprocess.run(["vvp", "-n", str(self.folder / "step.vvp"), f"+out={out}",
                                 f"+nw_params={self.parameters(values, 'step_params.txt')}"] + list(plusargs),
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertNotIn("ERROR", result.stdout)
        table = np.genfromtxt(out, names=True)
        after = table["time"] > 1e-6         # the first line is written before the model's start
        return table["time"][after], table["we_a"][after]

    def test_step_slews_at_the_hold_drivers_limit(self):
        # KNOWN: 1.2 mA into 30 nF and the electrode's 2 nF is 37.5 V/ms, under
        # the hold driver's own 100 V/ms
        time, we_a = self.step("+nw_time", "+start=0", "+step=511", "+tstep=20", "+tend=200")
        slope = np.max(np.diff(we_a) / np.diff(time))
        self.assertAlmostEqual(slope / 37.5e3, 1.0, delta=1e-3)
        # with 500 pF of line the driver's own slew holds, once the driver is
        # fast enough to reach it
        fast = dict(KNOWN, hold_omega_up=1.0e6)
        time, we_a = self.step("+nw_time", "+nw_cline=500e-12", "+start=0", "+step=511", "+tstep=20", "+tend=200",
                               values=fast)
        self.assertAlmostEqual(np.max(np.diff(we_a) / np.diff(time)) / 100e3, 1.0, delta=1e-3)

    def test_step_settles_to_the_static_level(self):
        _, codes = self.codes(f"+nw_params={self.parameters(KNOWN)}")
        time, we_a = self.step("+nw_time", "+start=256", "+step=16", "+tstep=20", "+tend=300")
        self.assertAlmostEqual(we_a[-1], codes["we_a"][272], delta=1e-9)
        # a 16-LSB step moves less than a slew's worth in the first 0.1 us
        self.assertLess(abs(we_a[time < 20.05e-6][-1] - codes["we_a"][256]), 1e-9)
        # near the hold stage's two-pole response: 120 krad/s is too slow for
        # 95 % at 10 us and fast enough for 99 % at 80 us
        moved = (we_a - codes["we_a"][256]) / (codes["we_a"][272] - codes["we_a"][256])
        self.assertLess(moved[np.searchsorted(time, 30e-6)], 0.95)
        self.assertGreater(moved[np.searchsorted(time, 100e-6)], 0.99)
        # without +nw_time the output steps at once
        time, we_a = self.step("+start=256", "+step=16", "+tstep=20", "+tend=30")
        self.assertAlmostEqual(we_a[np.searchsorted(time, 20.05e-6)], codes["we_a"][272], delta=1e-12)

    def test_noise_scaling(self):
        # white columns 1, flicker columns 0, wideband column 2, so each sample
        # is white sqrt(rate / 2) and the sampled one adds 2 main_wide
        rate = 4096.0
        path = self.folder / "noise.txt"
        with open(path, "w") as stream:
            stream.write(f"rate_hz {rate:g} samples 4\n")
            for _ in range(4):
                stream.write("1 0 2 1 0 1 0\n")
        result = subprocess.run(["vvp", "-n", str(self.folder / "noise.vvp"),
                                 f"+nw_params={self.parameters(KNOWN)}", f"+nw_noise={path}"],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout)
        lines = {line.split()[0]: [float(v) for v in line.split()[1:]]
                 for line in result.stdout.splitlines() if line[:2] in ("a ", "b ")}
        root = np.sqrt(rate / 2)
        for channel, white in (("a", KNOWN["hold_a_white"]), ("b", KNOWN["hold_b_white"])):
            dac_out, hold, we = lines[channel]
            sampled = KNOWN["main_white"] * root + 2 * KNOWN["main_wide"]
            self.assertAlmostEqual(hold - dac_out, sampled, delta=1e-12)
            self.assertAlmostEqual(we - hold - offset(KNOWN, f"hold_{channel}", hold), white * root, delta=1e-12)

        result = subprocess.run(["vvp", "-n", str(self.folder / "noise.vvp"), f"+nw_noise={path}"],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
