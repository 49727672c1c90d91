"""Known answers and bad inputs for tools/model_records.py."""
import math
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_records  # noqa: E402
from post import BenchError  # noqa: E402

PARAMS = """# model parameters
G_UNIT = 3.4e-05
C1 = 9.9e-12
C2 = 1.5e-11
C3 = 7.8e-12
A1 = 348.0
A2 = 349.0
A3 = 348.0
G_MIX = 5e-06
K_OUT = 6.9e-05
"""


def first_order(fc, count=80):
    points = []
    for k in range(count):
        f = 1e4 * 10 ** (k / 25)
        points.append((f, -10 * math.log10(1 + (f / fc) ** 2), -math.degrees(math.atan(f / fc))))
    return points


class Params(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "model_params.txt")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, text):
        with open(self.path, "w") as handle:
            handle.write(text)

    def test_known_values(self):
        self.write(PARAMS)
        params = model_records.read_params(self.path)
        self.assertEqual(params["C2"], 1.5e-11)
        self.assertEqual(params["A1"], 348.0)
        self.assertEqual(len(params), 9)

    def test_missing_key_fails(self):
        self.write(PARAMS.replace("K_OUT = 6.9e-05\n", ""))
        with self.assertRaises(BenchError):
            model_records.read_params(self.path)

    def test_garbled_value_fails(self):
        self.write(PARAMS.replace("C3 = 7.8e-12", "C3 = 7.8pF"))
        with self.assertRaises(BenchError):
            model_records.read_params(self.path)

    def test_negative_value_fails(self):
        self.write(PARAMS.replace("A2 = 349.0", "A2 = -349.0"))
        with self.assertRaises(BenchError):
            model_records.read_params(self.path)

    def test_missing_file_fails(self):
        with self.assertRaises(BenchError):
            model_records.read_params(self.path)


class Figures(unittest.TestCase):
    def test_first_order_group_delay_and_cutoff(self):
        # a first-order low-pass at 500 kHz: 1/(2 pi fc) = 318.3 ns at low frequency
        figures = model_records.summary(first_order(500e3))
        self.assertAlmostEqual(figures["fc"] / 500e3, 1, delta=0.01)
        self.assertAlmostEqual(figures["gd_low_ns"], 318.3, delta=2)
        self.assertAlmostEqual(figures["att3_db"], 10 * math.log10(10), delta=0.1)

    def test_phase_wrap_is_unwrapped(self):
        points = [(f, m, ((p - 170) + 180) % 360 - 180) for f, m, p in first_order(500e3)]
        delays = model_records.group_delay(points)
        self.assertTrue(all(d > 0 for d in delays))

    def test_step_settling_known_answer(self):
        # a first-order step with tau = 0.5 us settles to 1% in 0.5 x ln(100) = 2.30 us
        lines = [f"step t_us={5 + k * 0.01:.6f} out_ua={1.8 * (1 - math.exp(-k * 0.01 / 0.5)):.9e}" for k in range(2000)]
        _, _, settle = model_records.step_settling("\n".join(lines))
        self.assertAlmostEqual(settle, 2.30, delta=0.02)

    def test_short_step_fails(self):
        with self.assertRaises(BenchError):
            model_records.step_settling("step t_us=5.0 out_ua=0.0\n")


if __name__ == "__main__":
    unittest.main()
