# =============================================================================
# test_model_params.py: tests of the model's parameter fit
# =============================================================================

import io
import math
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import model_params  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RUNS = CASES / "model_runs"


def fit(folder, reference=1.0):
    return model_params.fit_all(str(folder), reference)


class KnownRuns(unittest.TestCase):
    """tests/cases/model_runs holds runs made by model_runs_make.py from known values."""

    @classmethod
    def setUpClass(cls):
        cls.parameters, cls.report = fit(RUNS)

    def close(self, name, expected, relative=1e-3):
        self.assertAlmostEqual(self.parameters[name] / expected, 1.0, delta=relative, msg=name)

    def test_units(self):
        self.close("r_unit", 20000.0)
        self.close("r_unit_long", 20800.0)

    def test_switches_scale_by_bit(self):
        for bit in range(9):
            scale = 2 ** (8 - max(bit, 4))
            self.close(f"r_nmos_{bit}", 100.0 * scale)
            self.close(f"r_pmos_{bit}", 95.0 * scale)
        self.close("r_nmos_term", 1600.0)

    def test_switch_slopes_keep_their_sign(self):
        for bit in range(9):
            self.close(f"a_nmos_{bit}", -0.2, 1e-2)
            self.close(f"a_pmos_{bit}", 1.0, 1e-2)

    def test_steps(self):
        # tests/cases/model_runs_make.py: main 1 Mrad/s, 0.8, 300 V/ms into
        # 40 pF, 12 uA; hold 120 krad/s, 0.9, at most 40 V/ms into 32 nF
        for way in ("up", "down"):
            self.close(f"main_omega_{way}", 1.0e6, 1e-2)
            self.close(f"main_zeta_{way}", 0.8, 1e-2)
            self.close(f"hold_omega_{way}", 1.2e5, 1e-2)
            self.close(f"hold_zeta_{way}", 0.9, 1e-2)
            self.close(f"main_slew_{way}", 3.0e5, 1e-2)
            self.close(f"main_limit_{way}", 1.2e-5, 0.1)     # its slew lasts ten points of the record
        # The hold output is not slew-limited throughout, so its mean current
        # from 20 % to 80 % of the step is 32 nF times its mean slope, under
        # 1.28 mA; with it the model's full-scale step settles as the run's,
        # so the fit keeps it.
        table = model_params.read_table(str(RUNS / "drivers_step.txt"))
        slope, _ = model_params.slewing(table["time"], table["hold_out"], model_params.LARGE_UP)
        self.close("hold_limit_up", 32e-9 * slope, 0.05)     # a step of the fit's grid
        self.assertLess(self.parameters["hold_limit_up"], 1.28e-3)
        _, run, model = model_params.fit_limit(
            table["time"], table["hold_out"], model_params.LARGE_UP, self.parameters["hold_omega_up"],
            self.parameters["hold_zeta_up"], self.parameters["hold_slew_up"], 32e-9, 32e-9 * slope)
        self.assertAlmostEqual(model / run, 1.0, delta=0.05)
        self.assertLess(max(self.report["step_residual"].values()), 1e-3)

    def test_offsets_per_driver(self):
        self.close("offset_main_0", 10e-6)
        self.close("offset_main_1", 2e-6, 1e-2)
        self.close("offset_hold_a_0", 2.5e-3)
        self.close("offset_hold_a_2", -20e-6, 1e-2)
        self.close("offset_hold_b_0", -1.0e-3)
        self.close("offset_hold_b_1", -30e-6, 1e-2)

    def test_noise(self):
        self.close("main_white", 200e-9, 1e-2)
        self.close("main_corner", 50.0, 1e-2)
        self.close("hold_a_white", 400e-9, 1e-2)
        self.close("hold_a_corner", 20.0, 1e-2)
        self.close("hold_b_white", 300e-9, 1e-2)
        self.close("hold_b_corner", 30.0, 1e-2)
        self.close("main_wide", 120e-6)
        # 200 nV/rtHz with a 50 Hz corner: sqrt(9.9 + 50 ln 100) x 200 nV = 3.10 uV,
        # integrated here from ten points a decade
        self.assertAlmostEqual(self.report["noise_in_band"]["main"] * 1e6, 3.10, delta=0.08)

    def test_sampled_band_noise(self):
        parameters = {"main_white": 200e-9, "main_corner": 50.0, "main_wide": 120e-6,
                      "hold_a_white": 400e-9, "hold_a_corner": 20.0,
                      "hold_b_white": 300e-9, "hold_b_corner": 30.0}
        # main 200 nV x sqrt(2 x 9.9 + 50 ln 100) = 3.163 uV (its floor from two
        # images), wide 120 uV x sqrt(9.9 / 1024) = 11.799 uV, hold A
        # 400 nV x sqrt(9.9 + 20 ln 100) = 4.040 uV: 12.866 uV in power
        self.assertAlmostEqual(model_params.sampled_band_noise(parameters) * 1e6, 12.866, delta=0.002)
        # hold B 300 nV x sqrt(9.9 + 30 ln 100) = 3.650 uV: 12.749 uV
        self.assertAlmostEqual(model_params.sampled_band_noise(parameters, "hold_b") * 1e6, 12.749, delta=0.002)
        # sampled at the rate of the sequences, the floor has one image only
        self.assertAlmostEqual(model_params.sampled_band_noise(parameters, frame_hz=4096.0) * 1e6,
                               math.sqrt(3.100 ** 2 + (11.799 / math.sqrt(2)) ** 2 + 4.040 ** 2), delta=0.003)

    def test_reference_and_file(self):
        self.assertEqual(self.parameters["r_reference"], 1.0)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            model_params.write(self.parameters, str(path), "tt")
            lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
        # 78 of parts, drivers and noise, and 156 of the ladder's wires
        self.assertEqual(len(lines), 234)
        self.assertEqual(len({name for name, _ in lines}), 234)


class BadRuns(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        for path in RUNS.iterdir():
            shutil.copy(path, self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def fails(self, text):
        with self.assertRaises(model_params.FitError) as caught:
            fit(self.folder)
        self.assertIn(text, str(caught.exception))

    def test_missing_run(self):
        (self.folder / "drivers_dc.txt").unlink()
        self.fails("drivers_dc.txt: missing")

    def test_garbled_run(self):
        shutil.copy(CASES / "model_ladder_parts_garbled.txt", self.folder / "ladder_parts.txt")
        self.fails("ladder_parts.txt:3: 2 columns")

    def test_swapped_current_sign(self):
        path = self.folder / "ladder_parts.txt"
        lines = path.read_text().splitlines()
        header = lines[1].split()
        rows = [lines[1]] + [" ".join(str(-float(v)) if name.startswith("i_") else v
                                      for name, v in zip(header, line.split()))
                             for line in lines[2:]]
        path.write_text("\n".join(rows) + "\n")
        self.fails("no positive resistance")

    def test_step_that_no_two_pole_follows(self):
        # the main driver's output held 10 % short of the small step for 5 us
        path = self.folder / "drivers_step.txt"
        lines = path.read_text().splitlines()
        header = lines[1].split()
        column = header.index("main_out")
        for k in range(2, len(lines)):
            fields = lines[k].split()
            if 20e-6 < float(fields[0]) < 25e-6:
                fields[column] = str(0.9 + 0.9 / 32)
                lines[k] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
        self.fails("the two-pole step departs")

    def test_negative_noise_contributor(self):
        shutil.copy(CASES / "noise_negative.txt", self.folder / "noise_hold_b_contributors.txt")
        self.fails("negative or unknown")

    def test_noise_fit_that_misses_the_band(self):
        # a floor that rises 2.5 times above 10 Hz, which the fit's form cannot
        # follow: the fit reads 8 % high in 0.1 Hz to 10 Hz
        path = self.folder / "noise_main.txt"
        lines = path.read_text().splitlines()
        rows = []
        for line in lines:
            fields = line.split()
            if line.startswith("#") or fields[0] == "frequency" or float(fields[0]) <= 10.0:
                rows.append(line)
            else:
                rows.append(f"{fields[0]} {2.5 * float(fields[1]):.10e}")
        path.write_text("\n".join(rows) + "\n")
        self.fails("the noise fit gives")

    def test_offset_that_no_cubic_follows(self):
        path = self.folder / "drivers_dc.txt"
        lines = path.read_text().splitlines()
        fields = lines[13].split()
        fields[2] = str(float(fields[2]) + 1e-4)
        lines[13] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
        self.fails("departs from its polynomial")

    def test_command_exits_1(self):
        (self.folder / "noise_main_wide.txt").unlink()
        output = io.StringIO()
        with redirect_stdout(output):
            status = model_params.main(["model_params.py", str(self.folder), str(self.folder / "p.txt")])
        self.assertEqual(status, 1)
        self.assertIn("error: ", output.getvalue())
        self.assertFalse((self.folder / "p.txt").exists())



LADDER = Path(__file__).resolve().parent.parent / "spice" / "nw_ladder.spice"


class LadderInstance(unittest.TestCase):
    """The ladder's parts are read inside an instance of the netlist's nw_ladder."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_every_unit_probed_and_the_dummies_left(self):
        text, units, switches = model_params.probed_ladder(str(LADDER))
        self.assertEqual(len(units), 28)
        self.assertEqual(units["xrleg8a"], ("VDAC", "mid8"))
        self.assertIn("Vpr_XRleg8a VDAC pr_XRleg8a 0", text)
        self.assertIn("XRleg8a pr_XRleg8a mid8 VSS rppd", text)
        self.assertRegex(text, r"XRdummy1 +VSS +VSS +VSS rppd")
        self.assertTrue(text.startswith(".subckt nw_ladder_probed VREFH VREFL VSS VDDA BB8"))
        self.assertEqual(switches["xmp8"], ("leg8", "VREFH"))
        self.assertEqual(len(switches), 19)

    def test_an_edit_of_the_ladder_reaches_the_probe(self):
        # a leg written with one unit, as the planted fault leg_unit writes it
        edited = self.folder / "ladder.spice"
        text = LADDER.read_text().replace(
            "XRleg6a   tap6     mid6     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm\n"
            "XRleg6b   mid6     leg6     VSS rppd w=3.5u l=270u b=0 $ 20.0 kOhm\n",
            "XRleg6a   tap6     leg6     VSS rppd w=3.5u l=270u b=0 $ one unit\n")
        edited.write_text(text)
        _, units, _ = model_params.probed_ladder(str(edited))
        self.assertEqual(len(units), 27)
        self.assertEqual(units["xrleg6a"], ("tap6", "leg6"))

    def test_wrong_ports_and_missing_ladder(self):
        edited = self.folder / "ladder.spice"
        edited.write_text(LADDER.read_text().replace("VREFH VREFL VSS VDDA", "VREFL VREFH VSS VDDA", 1))
        with self.assertRaisesRegex(model_params.FitError, "has ports"):
            model_params.probed_ladder(str(edited))
        edited.write_text(LADDER.read_text().replace(".ends nw_ladder", ""))
        with self.assertRaisesRegex(model_params.FitError, "0 complete subcircuits"):
            model_params.probed_ladder(str(edited))

    def test_raw_to_table(self):
        # a two-unit leg 8 and its switch at two codes, in ngspice's ASCII raw form
        _, units, switches = model_params.probed_ladder(str(LADDER))
        names = ["v-sweep", "refh", "refl", "vdac", "xl.mid8", "xl.leg8"]
        values = {"v-sweep": [255, 256], "refh": [1.4, 1.4], "refl": [0.4, 0.4],
                  "vdac": [0.9, 0.91], "xl.mid8": [0.66, 1.15], "xl.leg8": [0.41, 1.39]}
        currents = {"xrleg8a": [1.2e-5, -1.2e-5], "xrleg8b": [1.2e-5, -1.2e-5]}
        for unit in units:
            a, b = units[unit]
            for node in (a, b):
                key = model_params.LADDER_NODES.get(node.upper(), f"xl.{node.lower()}")
                if key != "0" and key not in values:
                    names.append(key)
                    values[key] = [0.5, 0.5]
            names.append(f"v.xl.vpr_{unit}#branch")
            values[f"v.xl.vpr_{unit}#branch"] = currents.get(unit, [1e-6, 1e-6])
        lines = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
                 f"No. Variables: {len(names)}", "No. Points: 2", "Variables:"]
        lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
        lines += ["Values:"]
        for point in range(2):
            lines += [f"{point}\t{values[names[0]][point]}"] + [f"\t{values[name][point]}" for name in names[1:]]
        raw = self.folder / "ladder_parts.raw"
        raw.write_text("\n".join(lines) + "\n")
        table = self.folder / "ladder_parts.txt"
        model_params.ladder_table(str(raw), units, switches, str(table))
        columns = model_params.read_table(str(table))
        self.assertEqual(list(columns["code"]), [255, 256])
        self.assertAlmostEqual(columns["v_xrleg8a"][0], 0.9 - 0.66)
        # everything in leg 8 but its units: at code 255 from 0.41 V to VREFL,
        # at code 256 from 1.39 V to VREFH
        self.assertAlmostEqual(columns["vsw_8"][0], 0.01)
        self.assertAlmostEqual(columns["vsw_8"][1], -0.01)
        self.assertAlmostEqual(columns["isw_8"][1], -1.2e-5)
        raw.write_text("not a raw file\n")
        with self.assertRaisesRegex(model_params.FitError, "not an ngspice ASCII raw file"):
            model_params.ladder_table(str(raw), units, switches, str(table))


if __name__ == "__main__":
    unittest.main()
