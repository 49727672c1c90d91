"""Known answers, orders and bad inputs for the benches' window mean (benches/window.py)."""
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import window  # noqa: E402
from window import BenchError, window_mean  # noqa: E402


def square(periods, dense_high, period=2e-6, dense=10e-9, sparse=250e-9, edge=1e-12):
    """A 0/1 square wave of 50% duty, sampled every `dense` on one half and every `sparse` on the
    other, with edges of 1 ps: its mean over whole periods is 0.5."""
    time, values = [], []
    half = period / 2
    halves = ((1.0, dense), (0.0, sparse)) if dense_high else ((0.0, dense), (1.0, sparse))
    for k in range(periods):
        for part, (level, step) in enumerate(halves):
            start = k * period + part * half
            count = int(round(half / step))
            time += [start + n * step for n in range(count)] + [start + half - edge]
            values += [level] * (count + 1)
    time.append(periods * period)
    values.append(halves[0][0])
    return time, values


def plain_mean(time, values, start, stop):
    picked = [v for t, v in zip(time, values) if start <= t < stop]
    return sum(picked) / len(picked)


class KnownAnswer(unittest.TestCase):
    def test_square_wave_in_both_orders(self):
        for dense_high in (True, False):
            with self.subTest(dense_high=dense_high):
                time, values = square(5, dense_high)
                self.assertTrue(all(b > a for a, b in zip(time, time[1:])))
                self.assertAlmostEqual(window_mean(time, values, 0.0, 10e-6), 0.5, delta=1e-5)
                self.assertAlmostEqual(window_mean(time, values, 2e-6, 8e-6), 0.5, delta=1e-5)
                # the mean of the points counts the dense half about 25 times over
                crowded = plain_mean(time, values, 0.0, 10e-6)
                self.assertGreater(abs(crowded - 0.5), 0.4)

    def test_ramp_between_samples(self):
        time = [float(k) for k in range(11)]
        self.assertAlmostEqual(window_mean(time, [2 * t for t in time], 2.5, 7.25), 9.75, places=12)
        self.assertAlmostEqual(window_mean(time, [-t for t in time], 0.2, 0.6), -0.4, places=12)

    def test_step_inside_the_window(self):
        time = [0.0, 1.0, 2.0, 3.0]
        values = [0.0, 0.0, 4.0, 4.0]
        # 0 to 1: nothing; 1 to 2: the ramp, area 2; 2 to 2.75: area 3
        self.assertAlmostEqual(window_mean(time, values, 0.5, 2.75), 5 / 2.25, places=12)
        self.assertAlmostEqual(window_mean(time, values, 2.25, 3.0), 4.0, places=12)

    def test_window_on_the_samples(self):
        time = [0.0, 1.0, 2.0, 4.0]
        values = [1.0, 3.0, 1.0, 1.0]
        self.assertAlmostEqual(window_mean(time, values, 0.0, 4.0), (2 + 2 + 2) / 4, places=12)

    def test_rounding_at_the_record_end(self):
        # the intgain bench's last edge, 60 us + 4 x 60 us, lands one ulp past its 300 us record
        time = [k * 60e-6 for k in range(5)] + [3e-4]
        time = sorted(set(time))
        values = [1.0] * len(time)
        self.assertGreater(60e-6 + 4 * 60e-6, time[-1])
        self.assertAlmostEqual(window_mean(time, values, 295e-6, 60e-6 + 4 * 60e-6), 1.0, places=12)


class BadInput(unittest.TestCase):
    time = [0.0, 1e-6, 2e-6, 3e-6]
    values = [1.0, 2.0, 3.0, 4.0]

    def test_empty_reversed_and_outside_windows_fail(self):
        for start, stop in ((1e-6, 1e-6), (2e-6, 1e-6), (-1e-6, 2e-6), (1e-6, 3.5e-6), (4e-6, 5e-6)):
            with self.subTest(start=start, stop=stop), self.assertRaises(BenchError):
                window_mean(self.time, self.values, start, stop)

    def test_garbled_records_fail(self):
        for time, values in ((self.time, self.values[:3]), ([0.0, 2e-6, 1e-6, 3e-6], self.values),
                             ([0.0, 1e-6, 1e-6, 3e-6], self.values), ([0.0], [1.0]), ([], [])):
            with self.subTest(time=time), self.assertRaises(BenchError):
                window_mean(time, values, 0.0, 1e-6)


class OneMean(unittest.TestCase):
    def test_every_bench_uses_this_mean_and_error(self):
        import master  # noqa: E402
        import master_figures  # noqa: E402
        import off  # noqa: E402
        import off_measure  # noqa: E402
        import post  # noqa: E402
        for module in (post, master_figures, master, off):
            self.assertIs(module.window_mean, window.window_mean, module.__name__)
        self.assertIs(post.BenchError, BenchError)
        self.assertTrue(issubclass(off_measure.OffError, BenchError))
        self.assertFalse(hasattr(off_measure, "window_mean"))


if __name__ == "__main__":
    unittest.main()
