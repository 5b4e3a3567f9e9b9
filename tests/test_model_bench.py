# =============================================================================
# test_model_bench.py: tests of the model benches' measurements
# =============================================================================

import io
import math
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import model_bench  # noqa: E402
import model_params  # noqa: E402

LSB = 1.0 / 512
RATE = model_bench.NOISE_RATE
C = model_bench.LINE_FARAD


class Folder(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return str(path)


class Corner(Folder):

    KIT = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"

    def test_header_without_mismatch(self):
        path = self.write("header.spice", f".lib {self.KIT}/cornerMOShv.lib mos_tt\n"
                                          f".lib {self.KIT}/cornerRES.lib res_typ\n.temp 27\n")
        self.assertEqual(model_bench.check_no_mismatch(path), ["mos_tt", "res_typ"])

    def test_header_with_mismatch_fails(self):
        path = self.write("header.spice", f".lib {self.KIT}/cornerMOShv.lib mos_tt_mismatch\n"
                                          f".lib {self.KIT}/cornerRES.lib res_typ\n")
        with self.assertRaisesRegex(model_bench.BenchError, "mos_tt_mismatch"):
            model_bench.check_no_mismatch(path)
        path = self.write("header.spice", f".lib {self.KIT}/cornerRES.lib res_typ_stat\n")
        with self.assertRaisesRegex(model_bench.BenchError, "res_typ_stat"):
            model_bench.check_no_mismatch(path)

    def test_header_without_models_fails(self):
        path = self.write("header.spice", "* nothing\n.temp 27\n")
        with self.assertRaisesRegex(model_bench.BenchError, "no .lib line"):
            model_bench.check_no_mismatch(path)

    def test_reference_resistance(self):
        self.assertEqual(model_bench.reference_resistance(str(ROOT / "bench" / "nw_fixture.spice")), 1.0)
        path = self.write("fixture.spice", "Rrefh REFH vrefh 1\nRrefl REFL vrefl 2\n")
        with self.assertRaisesRegex(model_bench.BenchError, "differ"):
            model_bench.reference_resistance(path)
        path = self.write("fixture.spice", "Rrefh REFH vrefh 1\n")
        with self.assertRaisesRegex(model_bench.BenchError, "no Rrefh and Rrefl"):
            model_bench.reference_resistance(path)


class Linearity(Folder):

    @staticmethod
    def bowed(height):
        codes = np.arange(512)
        return 0.4 + codes * LSB + height * LSB * np.sin(math.pi * codes / 511)

    def test_endpoint_inl_known_bow(self):
        inl = model_bench.endpoint_inl(self.bowed(0.5))
        self.assertAlmostEqual(np.max(np.abs(inl)), 0.5, delta=1e-3)
        self.assertAlmostEqual(inl[0], 0.0, delta=1e-12)
        self.assertAlmostEqual(inl[511], 0.0, delta=1e-12)
        # offset and gain leave the endpoint INL as it is
        self.assertLess(np.max(np.abs(model_bench.endpoint_inl(1.01 * self.bowed(0.5) + 3e-3) - inl)), 1e-9)

    def test_falling_levels_fail(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.endpoint_inl(self.bowed(0.0)[::-1])

    def test_worst_difference_in_either_output(self):
        straight = self.bowed(0.0)
        small, large = self.bowed(0.1), self.bowed(-0.2)
        for model, transistors in (([straight, straight], [small, large]), ([straight, straight], [large, small])):
            worst, code, *_ = model_bench.compare_inl(model, transistors)
            self.assertAlmostEqual(worst, 0.2, delta=1e-3)
            self.assertIn(code, (255, 256))

    def sweep(self, repeat=0.0, rest=0.0, channels=0.0, garble=False):
        codes = np.arange(513)
        levels = np.append(self.bowed(0.1), self.bowed(0.1)[0] + repeat)
        lines = ["code end_a end_b mid_a mid_b"]
        for code, level in zip(codes, levels):
            other = level + channels
            lines.append(f"{code} {level:.12e} {other:.12e} {level - rest:.12e} {other:.12e}")
        if garble:
            lines[200] = lines[200][:20]
        return self.write("inl_sweep.txt", "\n".join(lines) + "\n")

    def test_sweep_read(self):
        outputs, repeat, rest, channels = model_bench.read_sweep(self.sweep())
        self.assertEqual(len(outputs), 2)
        self.assertEqual(outputs[0].size, 512)
        self.assertAlmostEqual(np.max(np.abs(model_bench.endpoint_inl(outputs[1]))), 0.1, delta=1e-3)

    def test_sweep_checks(self):
        with self.assertRaisesRegex(model_bench.BenchError, "code 0 at the end"):
            model_bench.read_sweep(self.sweep(repeat=0.2 * LSB))
        with self.assertRaisesRegex(model_bench.BenchError, "from rest"):
            model_bench.read_sweep(self.sweep(rest=5e-6))
        with self.assertRaisesRegex(model_bench.BenchError, "carries mismatch"):
            model_bench.read_sweep(self.sweep(channels=1e-3))
        with self.assertRaisesRegex(model_bench.BenchError, "columns"):
            model_bench.read_sweep(self.sweep(garble=True))
        with self.assertRaisesRegex(model_bench.BenchError, "missing"):
            model_bench.read_sweep(str(self.folder / "absent.txt"))


class Current(Folder):

    time = np.arange(int(20 * RATE)) / RATE

    def test_sine_in_band(self):
        # C dv/dt of 1 mV at 1 Hz: 2 pi x 1 Hz x 30 nF x 1 mV / sqrt(2) = 133.3 pA rms
        level = 1e-3 * np.sin(2 * math.pi * 1.0 * self.time)
        self.assertAlmostEqual(model_bench.band_current(level, RATE) * 1e12, 133.3, delta=1.0)
        self.assertAlmostEqual(model_bench.band_voltage(level, RATE) * 1e6, 707.1, delta=5.0)

    def test_sine_out_of_band(self):
        level = 1e-3 * np.sin(2 * math.pi * 20.0 * self.time)
        self.assertLess(model_bench.band_current(level, RATE) * 1e12, 0.1)

    def test_ramp_has_no_band_current(self):
        self.assertLess(model_bench.band_current(0.4 + 0.02 * self.time, RATE) * 1e12, 1e-3)

    def test_pink_density(self):
        generator = np.random.default_rng(1)
        sequence = model_bench.pink(1 << 19, RATE, generator)
        # density 1/f: ln(10) V^2 between 1 Hz and 10 Hz
        self.assertAlmostEqual(model_bench.band_voltage(sequence, RATE, (1.0, 10.0)) ** 2, math.log(10), delta=0.15)
        self.assertAlmostEqual(model_bench.band_voltage(sequence, RATE, (100.0, 1000.0)) ** 2, math.log(10), delta=0.1)

    def test_noise_sequences_seeded(self):
        first = model_bench.noise_sequences(2.0)
        self.assertEqual(first.shape, (int(2 * RATE), 7))
        self.assertTrue(np.array_equal(first, model_bench.noise_sequences(2.0)))
        for column in (0, 2, 3, 5):
            self.assertAlmostEqual(np.std(first[:, column]), 1.0, delta=0.03)

    def triangle(self, noise):
        """A ramp of 20 mV/s, its staircase and the staircase with a 1 Hz sine."""
        ideal = 0.4 + 0.02 * self.time
        quiet = 0.4 + np.floor((ideal - 0.4) / LSB) * LSB
        lines = ["time ideal we_a we_b we_a_noisy we_b_noisy"]
        for t, i, q, n in zip(self.time, ideal, quiet, noise):
            lines.append(f"{t:.9f} {i:.12e} {q:.12e} 0.9 {q + n:.12e} {0.9 + n:.12e}")
        return self.write("triangle.txt", "\n".join(lines) + "\n")

    def test_triangle_figures(self):
        noise = 1e-3 * np.sin(2 * math.pi * 1.0 * self.time)
        figures, spectra = model_bench.triangle_figures(model_bench.read_triangle(self.triangle(noise)))
        self.assertAlmostEqual(figures["i_ideal_na"], 0.6, delta=1e-3)
        self.assertAlmostEqual(figures["i_ramp_na"], 0.6, delta=1e-3)
        self.assertEqual(figures["ramp_legs"], 1)
        self.assertAlmostEqual(figures["q_step_pc"], C * LSB * 1e12, delta=0.01)
        self.assertAlmostEqual(figures["i_noise_pa"], 133.3, delta=1.0)
        self.assertAlmostEqual(figures["i_noise_b_pa"], 133.3, delta=1.0)
        self.assertEqual(figures["code_steps"], 204)   # 0.4 V in 20 s
        self.assertEqual(set(spectra), {"ideal", "staircase", "noise"})

    def test_leg_slopes_of_a_triangle_and_a_sawtooth(self):
        # 20 mV/s up and 10 mV/s down, each as a staircase of LSB steps
        time = np.arange(0, 40.0, 1 / RATE)
        ideal = np.where(time < 20, 0.4 + 0.02 * time, 0.8 - 0.01 * (time - 20))
        stair = 0.4 + np.floor((ideal - 0.4) / LSB + 1e-9) * LSB
        slopes = model_bench.leg_slopes(time, stair)
        self.assertEqual(len(slopes), 2)
        self.assertAlmostEqual(slopes[0], 0.02, delta=2e-4)
        self.assertAlmostEqual(slopes[1], -0.01, delta=2e-4)
        # a sawtooth's step back ends a leg and is no leg itself
        saw = 0.4 + np.floor(((0.02 * time) % 0.3) / LSB) * LSB
        slopes = model_bench.leg_slopes(time, saw)
        self.assertEqual(len(slopes), 3)
        self.assertLess(np.max(np.abs(slopes / 0.02 - 1)), 0.02)
        with self.assertRaisesRegex(model_bench.BenchError, "no leg"):
            model_bench.leg_slopes(time, np.full(time.size, 0.9))

    def test_uneven_record_fails(self):
        path = self.triangle(np.zeros(self.time.size))
        lines = Path(path).read_text().splitlines()
        del lines[1000]
        Path(path).write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(model_bench.BenchError, "evenly spaced"):
            model_bench.read_triangle(path)


class Settle(unittest.TestCase):

    def test_settle_time_as_the_settle_bench(self):
        time = np.arange(0, 420e-6, 0.1e-6)
        level = 0.9 + 16 * LSB * (time > 20e-6) * (1 - np.exp(-(time - 20e-6) / 10e-6))
        # 16 LSB to 0.5 LSB: ln 32 time constants
        self.assertAlmostEqual(model_bench.settle_time(time, level, 20e-6, 420e-6) * 1e6,
                               10 * math.log(32), delta=0.2)
        with self.assertRaisesRegex(model_bench.BenchError, "had not settled"):
            model_bench.settle_time(time, level, 20e-6, 100e-6)

    def test_bench_deck_keeps_the_corner_parameters(self):
        deck = model_bench.bench_deck(str(ROOT / "bench" / "settle.sp"), {"vdd", "vddl"},
                                      {"start": 0, "step": 511, "tend": "800u"})
        self.assertNotIn(".param vddl", deck)
        self.assertIn(".param step = 511\n", deck)
        self.assertIn(".param tend = 800u\n", deck)
        self.assertIn(".param last  = {start + step}", deck)
        with self.assertRaisesRegex(model_bench.BenchError, "no .param width"):
            model_bench.bench_deck(str(ROOT / "bench" / "settle.sp"), set(), {"width": 1})


class Parameters(unittest.TestCase):

    def test_sampled_noise_printed_at_the_frame_rate(self):
        parameters, report = model_params.fit_all(str(ROOT / "tests" / "cases" / "model_runs"), 1.0)
        output = io.StringIO()
        with redirect_stdout(output):
            model_bench.print_parameters(parameters, report)
        figures = dict(line.split(" = ") for line in output.getvalue().splitlines())
        # each capacitor is sampled once a frame of 16 clocks of 32768 Hz, and
        # the noise sequences run at twice that rate
        self.assertEqual(model_bench.FRAME_RATE, 32768.0 / 16)
        self.assertEqual(model_bench.NOISE_RATE, 2 * model_bench.FRAME_RATE)
        # the known runs: 200 nV with a 50 Hz corner, 120 uV wide, hold A
        # 400 nV with 20 Hz, hold B 300 nV with 30 Hz (test_model_params)
        self.assertAlmostEqual(float(figures["v_sampled_uv"]), 12.866, delta=0.02)
        self.assertAlmostEqual(float(figures["v_sampled_b_uv"]), 12.749, delta=0.02)


if __name__ == "__main__":
    unittest.main()
