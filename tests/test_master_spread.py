"""Known answers and bad inputs for tools/master_spread.py."""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import master_spread as ms  # noqa: E402
from window import BenchError  # noqa: E402


def log(product, product_p, high=1.75, low=1.75):
    """A command.log of benches/master.py with the same products at every code."""
    lines = []
    for code in ms.CODES:
        lines += [f"product{code} = {product}", f"product_p{code} = {product_p}"]
    lines += [f"high17_us = {high}", f"low17_us = {low}"]
    return "\n".join(lines) + "\n"


class Spread(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def sample(self, k, text):
        path = os.path.join(self.folder, f"tt_sample_{k}")
        os.makedirs(path)
        with open(os.path.join(path, "command.log"), "w") as handle:
            handle.write(text)

    def test_known_deviations_and_spread(self):
        tt = ms.PRODUCT_TT
        # half-period products 1% over and 1% under; whole-period products 2% and 10% over
        self.sample(1, log(tt * 1.01, tt * 1.02, 1.15, 3.64))
        self.sample(2, log(tt * 0.99, tt * 1.10))
        text = ms.document(ms.samples(self.folder), self.folder)
        self.assertIn("| 1 | +2.00 | +2.00 | +2.00 | +1.00 | +1.00 | +1.00 | 1.150 / 3.640 |", text)
        self.assertIn("| 2 | +10.00 | +10.00 | +10.00 | -1.00 | -1.00 | -1.00 | 1.750 / 1.750 |", text)
        # six pooled values +1 and -1: mean 0, sample standard deviation sqrt(6/5)
        self.assertIn("| P_hl fc, half-periods | +0.00 | 1.10 | 3.29 | +1.00 |", text)
        self.assertIn("| P fc, whole period | +6.00 | 4.38 | 13.15 | +10.00 |", text)

    def test_failed_sample_is_listed(self):
        self.sample(1, log(ms.PRODUCT_TT, ms.PRODUCT_TT))
        self.sample(2, log(ms.PRODUCT_TT, ms.PRODUCT_TT))
        self.sample(8, "master.py: no whole period between 37 and 48 us\n")
        text = ms.document(ms.samples(self.folder), self.folder)
        self.assertIn("| 8 | failed: master.py: no whole period between 37 and 48 us |", text)
        self.assertIn("2 of 3 samples ran", text)

    def test_missing_folder_fails(self):
        with self.assertRaises(BenchError):
            ms.samples(os.path.join(self.folder, "absent"))

    def test_folder_without_samples_fails(self):
        os.makedirs(os.path.join(self.folder, "tt"))
        with self.assertRaises(BenchError):
            ms.samples(self.folder)

    def test_missing_figure_fails(self):
        self.sample(1, log(ms.PRODUCT_TT, ms.PRODUCT_TT).replace("low17_us", "other"))
        with self.assertRaises(BenchError):
            ms.samples(self.folder)

    def test_garbled_figure_fails(self):
        self.sample(1, log(ms.PRODUCT_TT, ms.PRODUCT_TT) + "product17 = x2\n")
        with self.assertRaises(BenchError):
            ms.samples(self.folder)

    def test_log_of_something_else_fails(self):
        self.sample(1, "nothing here\n")
        with self.assertRaises(BenchError):
            ms.samples(self.folder)

    def test_command_line_writes_the_record(self):
        self.sample(1, log(ms.PRODUCT_TT, ms.PRODUCT_TT))
        doc = os.path.join(self.folder, "spread.md")
        ran = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "master_spread.py"), "--runs", self.folder,
                              "--doc", doc], capture_output=True, text=True)
        self.assertEqual(ran.returncode, 0, ran.stderr)
        with open(doc) as handle:
            self.assertIn("too few for a spread", handle.read())
        bad = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "master_spread.py"), "--runs",
                              os.path.join(self.folder, "absent"), "--doc", doc], capture_output=True, text=True)
        self.assertEqual(bad.returncode, 1)


if __name__ == "__main__":
    unittest.main()
