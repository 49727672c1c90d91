"""Known answers, orders and bad inputs for benches/post.py."""
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import post  # noqa: E402

CASES = os.path.join(HERE, "cases")


def write_table(folder, name, columns):
    keys = list(columns)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(keys) + "\n")
        for row in zip(*(columns[k] for k in keys)):
            handle.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def butterworth_db(freq, fc, gain_db=5.0):
    return [gain_db - 10 * math.log10(1 + (f / fc) ** 6) for f in freq]


def log_sweep(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_cli(self, bench):
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), bench, self.folder],
                              capture_output=True, text=True)

    def figures(self, output):
        found = {}
        for line in output.splitlines():
            name, _, value = line.partition(" = ")
            found[name] = float(value)
        return found


def ac_sweep():
    """The ac bench's sweep: 20 points a decade from 10 kHz to 6.3 MHz."""
    return log_sweep(10e3, 6.31e6, 20)


def third_order_db(freq, fc, gain_db=5.0, spread=1.0, extra_pole=None):
    """An all-pole third-order low-pass, Butterworth at spread 1, with a real pole of its own
    (extra_pole, Hz) if given: its magnitude in dB."""
    response = []
    for f in freq:
        s = 1j * f / fc
        # butterworth: (s + 1)(s^2 + s + 1); spread moves the complex pair's damping
        h = 1 / ((s + 1) * (s * s + spread * s + 1))
        if extra_pole:
            h /= 1 + 1j * f / extra_pole
        response.append(gain_db + 20 * math.log10(abs(h)))
    return response


def half_power(fc, spread=1.0, extra_pole=None, start=10e3):
    """The -3 dB frequency of third_order_db against its value at start, by bisection on the
    response itself, and the loss at three times it: the known answers."""
    low, high = fc / 4, fc * 4
    reference = third_order_db([start], fc, 0.0, spread, extra_pole)[0]

    def relative(f):
        return third_order_db([f], fc, 0.0, spread, extra_pole)[0] - reference

    for _ in range(200):
        middle = math.sqrt(low * high)
        if relative(middle) > -10 * math.log10(2):
            low = middle
        else:
            high = middle
    return low, -relative(3 * low)


class Lowpass(unittest.TestCase):
    def test_butterworth_known_answer(self):
        freq = log_sweep(10e3, 30e6, 100)
        fc, attenuation = post.lowpass(freq, butterworth_db(freq, 670e3))
        self.assertAlmostEqual(fc / 670e3, 1.0, delta=1e-6)
        self.assertAlmostEqual(attenuation, 10 * math.log10(1 + 3 ** 6), delta=1e-4)

    def test_butterworth_at_twenty_points_a_decade(self):
        # both ranges at every corner: fc falls anywhere between two points of the sweep
        freq = ac_sweep()
        for fc_true in (532.6e3, 645.6e3, 669.9e3, 829.9e3, 1075.9e3, 1352.4e3, 1675.5e3):
            with self.subTest(fc=fc_true):
                fc, attenuation = post.lowpass(freq, butterworth_db(freq, fc_true))
                self.assertAlmostEqual(fc / fc_true, 1.0, delta=1e-6)
                self.assertAlmostEqual(attenuation, 10 * math.log10(1 + 3 ** 6), delta=1e-4)

    def test_other_shapes_at_twenty_points_a_decade(self):
        # a flatter and a peakier pair, and a fourth pole ten times above the cutoff
        freq = ac_sweep()
        for spread, extra_pole in ((0.8, None), (1.3, None), (1.0, 6.7e6)):
            with self.subTest(spread=spread, extra_pole=extra_pole):
                fc_true, attenuation_true = half_power(670e3, spread, extra_pole)
                fc, attenuation = post.lowpass(freq, third_order_db(freq, 670e3, 5.0, spread, extra_pole))
                self.assertAlmostEqual(fc / fc_true, 1.0, delta=1e-5)
                self.assertAlmostEqual(attenuation, attenuation_true, delta=1e-4)

    def test_cutoff_at_a_sweep_point(self):
        freq = ac_sweep()
        fc, _ = post.lowpass(freq, butterworth_db(freq, freq[30]))
        self.assertAlmostEqual(fc / freq[30], 1.0, delta=1e-6)

    def test_no_cutoff_fails(self):
        freq = log_sweep(10e3, 100e3, 100)
        with self.assertRaises(post.BenchError):
            post.lowpass(freq, [0.0] * len(freq))

    def test_three_times_the_cutoff_beyond_the_sweep_fails(self):
        freq = log_sweep(10e3, 3e6, 20)
        with self.assertRaises(post.BenchError):
            post.lowpass(freq, butterworth_db(freq, 1.2e6))

    def test_short_sweep_fails(self):
        freq = log_sweep(100e3, 1.2e6, 8)
        with self.assertRaises(post.BenchError):
            post.lowpass(freq, butterworth_db(freq, 670e3))

    def test_sweep_not_increasing_fails(self):
        freq = ac_sweep()
        for broken in (freq[:30] + [freq[29]] + freq[31:], list(reversed(freq))):
            with self.subTest(first=broken[0]), self.assertRaises(post.BenchError):
                post.lowpass(broken, butterworth_db(broken, 670e3))

    def test_magnitudes_of_another_length_fail(self):
        freq = ac_sweep()
        with self.assertRaises(post.BenchError):
            post.lowpass(freq, butterworth_db(freq, 670e3)[:-1])


STATE_NODES = ("v(inp)", "v(inn)", "v(xf.x2p)")


class Ac(Folder):
    def make(self, fc_lo, fc_hi, imbalance_lo=0.0, imbalance_hi=0.0, vgs_lo="show_vgs.txt", vgs_hi="show_vgs_high.txt",
             switched=True):
        freq = ac_sweep()
        write_table(self.folder, "ac_mag.txt", {"frequency": freq, "lo_db": butterworth_db(freq, fc_lo),
                                               "hi_db": butterworth_db(freq, fc_hi), "lo_deg": [0.0] * len(freq)})
        for band, imbalance in (("lo", imbalance_lo), ("hi", imbalance_hi)):
            nodes = {"v(inp)": [0.85], "v(inn)": [0.85], "v(xf.x2p)": [0.85 + imbalance], "v(xf.x2n)": [0.85],
                     "v(xf.x3p)": [0.85], "v(xf.x3n)": [0.85]}
            level = 3.3 if band == "hi" and switched else 0.0
            write_table(self.folder, f"ac_op_{band}.txt",
                        dict({"inp": [0.85]}, **nodes, **{"v(range)": [level], "v(vdd)": [3.3]}))
        shutil.copy(os.path.join(CASES, vgs_lo), os.path.join(self.folder, "ac_vgs_lo.txt"))
        shutil.copy(os.path.join(CASES, vgs_hi), os.path.join(self.folder, "ac_vgs_hi.txt"))
        write_table(self.folder, "ac_bias.txt", {"x": [0.0], "delta_lo": [0.55], "delta_hi": [0.54],
                                                 "idd_lo": [317e-6], "idd_hi": [502e-6]})

    def test_supply_currents_known_answer(self):
        self.make(670e3, 1340e3)
        figures = self.figures(self.run_cli("ac").stdout)
        self.assertAlmostEqual(figures["idd_lo_ua"], 317, delta=1e-6)
        self.assertAlmostEqual(figures["idd_hi_ua"], 502, delta=1e-6)

    def test_vc_deltas_not_swapped(self):
        self.make(670e3, 1340e3)
        figures = self.figures(self.run_cli("ac").stdout)
        self.assertAlmostEqual(figures["delta_lo_v"], 0.55, delta=1e-9)
        self.assertAlmostEqual(figures["delta_hi_v"], 0.54, delta=1e-9)

    def test_supply_current_of_the_wrong_sign_fails(self):
        self.make(670e3, 1340e3)
        write_table(self.folder, "ac_bias.txt", {"x": [0.0], "delta_lo": [0.55], "delta_hi": [0.54],
                                                 "idd_lo": [-317e-6], "idd_hi": [502e-6]})
        self.assertEqual(self.run_cli("ac").returncode, 1)

    def test_missing_supply_current_fails(self):
        self.make(670e3, 1340e3)
        write_table(self.folder, "ac_bias.txt", {"x": [0.0], "delta_lo": [0.55], "delta_hi": [0.54]})
        self.assertEqual(self.run_cli("ac").returncode, 1)

    def test_ratio_known_answer(self):
        self.make(670e3, 1340e3)
        result = self.run_cli("ac")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = self.figures(result.stdout)
        self.assertAlmostEqual(figures["fc_lo_khz"], 670, delta=2)
        self.assertAlmostEqual(figures["fc_ratio"], 2.0, delta=0.01)

    def test_largest_gate_voltages_over_both_ranges_in_both_orders(self):
        # show_vgs: vgs 2.75 V, vgd 3.15 V; show_vgs_high: vgs 3.05 V, vgd 0.9 - 2.8 = -1.9 V, 2.85 V
        for vgs_lo, vgs_hi in (("show_vgs.txt", "show_vgs_high.txt"), ("show_vgs_high.txt", "show_vgs.txt")):
            with self.subTest(low=vgs_lo):
                self.make(670e3, 1340e3, vgs_lo=vgs_lo, vgs_hi=vgs_hi)
                figures = self.figures(self.run_cli("ac").stdout)
                self.assertAlmostEqual(figures["vgs_max_v"], 3.05, delta=1e-9)
                self.assertAlmostEqual(figures["vgd_max_v"], 3.15, delta=1e-9)

    def test_largest_gate_source_of_either_sign(self):
        self.make(670e3, 1340e3, vgs_hi="show_vgs.txt")
        figures = self.figures(self.run_cli("ac").stdout)
        self.assertAlmostEqual(figures["vgs_max_v"], 2.75, delta=1e-9)

    def test_largest_gate_drain_paired_by_column(self):
        # x1: 0.85 - (-2.3) = 3.15 V, larger than x4's -1.2 - 1.9 = -3.1 V and x3's -2.25 V
        self.make(670e3, 1340e3, vgs_hi="show_vgs.txt")
        figures = self.figures(self.run_cli("ac").stdout)
        self.assertAlmostEqual(figures["vgd_max_v"], 3.15, delta=1e-9)

    def test_vgs_without_vds_fails(self):
        for band in ("lo", "hi"):
            with self.subTest(band=band):
                self.make(670e3, 1340e3)
                shutil.copy(os.path.join(CASES, "show_vgs_no_vds.txt"), os.path.join(self.folder, f"ac_vgs_{band}.txt"))
                result = self.run_cli("ac")
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")

    def test_ranges_not_swapped(self):
        self.make(700e3, 1300e3)
        figures = self.figures(self.run_cli("ac").stdout)
        self.assertAlmostEqual(figures["fc_hi_khz"], 1300, delta=4)
        self.assertLess(figures["fc_lo_khz"], figures["fc_hi_khz"])

    def test_balance_is_the_worse_range_in_both_orders(self):
        for low, high in ((1.0e-3, 1.5e-3), (1.5e-3, 1.0e-3), (-1.5e-3, 1.0e-3)):
            with self.subTest(low=low, high=high):
                self.make(670e3, 1340e3, imbalance_lo=low, imbalance_hi=high)
                result = self.run_cli("ac")
                self.assertEqual(result.returncode, 0, result.stderr)
                figures = self.figures(result.stdout)
                self.assertAlmostEqual(figures["balance_mv"], 1.5, delta=1e-6)
                self.assertNotIn("op_check_mv", figures)

    def test_latched_integrator_fails(self):
        for low, high in ((0.2, 0.0), (0.0, 0.2), (0.0, -0.2)):
            with self.subTest(low=low, high=high):
                self.make(670e3, 1340e3, imbalance_lo=low, imbalance_hi=high)
                result = self.run_cli("ac")
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")

    def test_transient_operating_point_is_allowed(self):
        # the ac bench takes its operating points by the transient op; only ac_plain_op refuses it
        self.make(670e3, 1340e3)
        with open(os.path.join(self.folder, "run.log"), "w") as handle:
            handle.write("Note: Transient op started\nNote: Transient op finished successfully\n")
        self.assertEqual(self.run_cli("ac").returncode, 0)

    def test_range_not_switched_fails(self):
        self.make(670e3, 1340e3, switched=False)
        result = self.run_cli("ac")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("RANGE", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_range_high_in_the_low_operating_point_fails(self):
        self.make(670e3, 1340e3)
        table = post.read_table(self.folder, "ac_op_lo.txt")
        table["v(range)"] = [3.3]
        write_table(self.folder, "ac_op_lo.txt", table)
        self.assertNotEqual(self.run_cli("ac").returncode, 0)

    def test_missing_files_fail(self):
        for name in ("ac_vgs_lo.txt", "ac_vgs_hi.txt", "ac_op_hi.txt", "ac_op_lo.txt", "ac_mag.txt"):
            with self.subTest(name=name):
                self.make(670e3, 1340e3)
                os.remove(os.path.join(self.folder, name))
                result = self.run_cli("ac")
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("missing", result.stderr)
                self.assertEqual(result.stdout, "")

    def test_missing_table_fails(self):
        result = self.run_cli("ac")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("missing", result.stderr)

    def test_garbled_table_fails(self):
        self.make(670e3, 1340e3)
        shutil.copy(os.path.join(CASES, "garbled_ac_mag.txt"), os.path.join(self.folder, "ac_mag.txt"))
        result = self.run_cli("ac")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


class AcPlainOp(Folder):
    """benches/ac_plain_op.sp: plain operating points, each checked for balance and RANGE."""

    def make(self, imbalance_lo=0.0, imbalance_hi=0.0, log="Note: No compatibility mode selected!\n"):
        freq = ac_sweep()
        write_table(self.folder, "ac_mag.txt", {"frequency": freq, "lo_db": butterworth_db(freq, 670e3),
                                               "hi_db": butterworth_db(freq, 1340e3), "lo_deg": [0.0] * len(freq)})
        for band, imbalance in (("lo", imbalance_lo), ("hi", imbalance_hi)):
            nodes = {"v(inp)": [0.85], "v(inn)": [0.85], "v(xf.x2p)": [0.85], "v(xf.x2n)": [0.85],
                     "v(xf.x3p)": [0.85 + imbalance], "v(xf.x3n)": [0.85]}
            write_table(self.folder, f"ac_op_{band}.txt",
                        dict({"inp": [0.85]}, **nodes, **{"v(range)": [3.3 if band == "hi" else 0.0], "v(vdd)": [3.3]}))
        shutil.copy(os.path.join(CASES, "show_vgs.txt"), os.path.join(self.folder, "ac_vgs_lo.txt"))
        shutil.copy(os.path.join(CASES, "show_vgs_high.txt"), os.path.join(self.folder, "ac_vgs_hi.txt"))
        write_table(self.folder, "ac_bias.txt", {"x": [0.0], "delta_lo": [0.55], "delta_hi": [0.54],
                                                 "idd_lo": [317e-6], "idd_hi": [502e-6]})
        if log is not None:
            with open(os.path.join(self.folder, "run.log"), "w") as handle:
                handle.write(log)

    def test_known_figures_and_the_worse_balance_in_both_orders(self):
        for low, high in ((-3e-3, 1e-3), (1e-3, 3e-3)):
            with self.subTest(low=low, high=high):
                self.make(imbalance_lo=low, imbalance_hi=high)
                result = self.run_cli("ac_plain_op")
                self.assertEqual(result.returncode, 0, result.stderr)
                figures = self.figures(result.stdout)
                self.assertAlmostEqual(figures["balance_mv"], 3.0, delta=1e-6)
                self.assertAlmostEqual(figures["fc_ratio"], 2.0, delta=1e-5)
                self.assertAlmostEqual(figures["delta_lo_v"], 0.55, delta=1e-9)
                self.assertAlmostEqual(figures["idd_hi_ua"], 502, delta=1e-6)
                self.assertNotIn("op_check_mv", figures)

    def test_latched_integrator_fails(self):
        for low, high in ((0.2, 0.0), (0.0, -0.2)):
            with self.subTest(low=low, high=high):
                self.make(imbalance_lo=low, imbalance_hi=high)
                result = self.run_cli("ac_plain_op")
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")

    def test_range_at_the_other_level_fails(self):
        self.make()
        table = post.read_table(self.folder, "ac_op_hi.txt")
        table["v(range)"] = [0.0]
        write_table(self.folder, "ac_op_hi.txt", table)
        self.assertNotEqual(self.run_cli("ac_plain_op").returncode, 0)

    def test_transient_operating_point_fails(self):
        self.make(log="Note: Transient op started\nNote: Transient op finished successfully\n")
        result = self.run_cli("ac_plain_op")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("transient op", result.stderr)

    def test_missing_log_fails(self):
        self.make(log=None)
        result = self.run_cli("ac_plain_op")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


def step_record(tau_a=0.5e-6, tau_b=0.5e-6, size=1.85e-6, idle_state=0.0, stuck=False, offset=0.0, step_size=20e-9):
    time = [k * step_size for k in range(int(round(post.STEP_END / step_size)) + 1)]

    def response(t, tau):
        if t < post.STEP_UP:
            return 0.0
        if t < post.STEP_DOWN:
            return size * (1 - math.exp(-(t - post.STEP_UP) / tau))
        if stuck:
            return size
        return size * math.exp(-(t - post.STEP_DOWN) / tau)

    step_in = [1e-6 if post.STEP_UP <= t < post.STEP_DOWN else 0.0 for t in time]
    columns = {"time": time, "idd_a": [300e-6] * len(time), "in_a": step_in, "in_b": list(step_in)}
    for unit, tau in (("a", tau_a), ("b", tau_b)):
        out = [offset + response(t, tau) for t in time]
        columns[f"out_{unit}"] = out
        columns[f"v1_{unit}"] = [idle_state + o / 140e-6 for o in out]
        columns[f"v2_{unit}"] = [o / 140e-6 for o in out]
        columns[f"v3_{unit}"] = [o / 140e-6 for o in out]
    return columns


def write_step(folder, record):
    """The two decks' records: step_a.txt with the supply current, step_b.txt without."""
    for unit in ("a", "b"):
        keys = ["time"] + [key for key in record if key.endswith("_" + unit)]
        write_table(folder, f"step_{unit}.txt", {key: record[key] for key in keys})


class Step(Folder):
    def run_step(self, **kwargs):
        write_step(self.folder, step_record(**kwargs))
        result = self.run_cli("step")
        self.assertEqual(result.returncode, 0, result.stderr)
        return self.figures(result.stdout)

    def test_first_order_settling_known_answer(self):
        figures = self.run_step(tau_a=0.5e-6, tau_b=0.5e-6)
        self.assertAlmostEqual(figures["settle_us"], 0.5 * math.log(100), delta=0.002)
        self.assertEqual(figures["latched"], 0)
        self.assertAlmostEqual(figures["idd_ua"], 300, delta=0.1)

    def test_worst_of_both_orders(self):
        slow = 0.8e-6 * math.log(100) * 1e6
        self.assertAlmostEqual(self.run_step(tau_a=0.5e-6, tau_b=0.8e-6)["settle_us"], slow, delta=0.05)
        self.assertAlmostEqual(self.run_step(tau_a=0.8e-6, tau_b=0.5e-6)["settle_us"], slow, delta=0.05)

    def test_idle_imbalance_is_a_latch(self):
        self.assertEqual(self.run_step(idle_state=0.3)["latched"], 1)

    def test_mismatch_offset_is_no_latch(self):
        figures = self.run_step(offset=1.2e-6)
        self.assertEqual(figures["latched"], 0)
        self.assertAlmostEqual(figures["idle_out_ua"], 1.2, delta=1e-3)

    def test_saturated_output_is_a_latch(self):
        self.assertEqual(self.run_step(offset=8e-6)["latched"], 1)

    def test_no_return_is_a_latch(self):
        self.assertEqual(self.run_step(stuck=True)["latched"], 1)

    def test_wrong_sign_is_a_latch(self):
        self.assertEqual(self.run_step(size=-1.85e-6)["latched"], 1)

    def test_half_size_step_is_a_latch(self):
        self.assertEqual(self.run_step(size=0.93e-6)["latched"], 1)

    def test_input_off_the_shared_timing_fails(self):
        record = step_record()
        for unit in ("a", "b"):
            shifted = dict(record)
            shifted[f"in_{unit}"] = [1e-6 if post.STEP_UP + 20e-6 <= t < post.STEP_DOWN + 20e-6 else 0.0
                                     for t in record["time"]]
            write_step(self.folder, shifted)
            result = self.run_cli("step")
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("timing", result.stderr)
            self.assertIn(f"step_{unit}.txt", result.stderr)

    def test_short_record_fails(self):
        record = step_record()
        cut = len(record["time"]) // 2
        write_table(self.folder, "step_a.txt", {k: v[:cut] for k, v in record.items() if not k.endswith("_b")})
        write_table(self.folder, "step_b.txt", {k: v for k, v in record.items() if not k.endswith("_a")})
        self.assertNotEqual(self.run_cli("step").returncode, 0)

    def test_missing_second_record_fails(self):
        record = step_record()
        write_table(self.folder, "step_a.txt", {k: v for k, v in record.items() if not k.endswith("_b")})
        result = self.run_cli("step")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("step_b.txt", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_records_on_their_own_time_axes(self):
        # filter b's record on a coarser axis than filter a's: each is read on its own
        record = step_record(tau_a=0.5e-6, tau_b=0.8e-6)
        write_table(self.folder, "step_a.txt", {k: v for k, v in record.items() if not k.endswith("_b")})
        coarse = step_record(tau_a=0.5e-6, tau_b=0.8e-6, step_size=40e-9)
        write_table(self.folder, "step_b.txt", {k: v for k, v in coarse.items() if not k.endswith("_a")})
        result = self.run_cli("step")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(self.figures(result.stdout)["settle_us"], 0.8 * math.log(100), delta=0.05)


class StepCommand(Folder):
    """benches/step.py: the decks it writes and a run with no corner."""

    def test_run_without_a_corner_fails(self):
        env = dict(os.environ, SIGNOFF_DIR=self.folder, SIGNOFF_HEADER="", SIGNOFF_NETLIST="")
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "step.py")],
                                capture_output=True, text=True, env=env)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_HEADER", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_each_deck_holds_one_filter_and_the_corner(self):
        import decks
        for unit, other in (("a", "b"), ("b", "a")):
            text = decks.deck_text(f"step_{unit}", "/corner/header.spice", "/corner/netlist.spice")
            lines = text.splitlines()
            self.assertEqual(lines[1:3], [".include /corner/header.spice", ".include /corner/netlist.spice"])
            self.assertIn(f".include {os.path.join(ROOT, 'cells', 'rebrin.spice')}", lines)
            self.assertIn(f".include {os.path.join(ROOT, 'benches', 'logic_ties.spice')}", lines)
            self.assertTrue(any(line.startswith(f"x{unit} ") for line in lines))
            self.assertFalse(any(line.startswith(f"x{other} ") for line in lines))
            self.assertIn(f"wrdata step_{unit}.txt", text)


class Settling(unittest.TestCase):
    """A band crossing read between samples 0.2 us apart, as the step bench's largest step."""

    def sampled(self, response, step_size=0.2e-6, stop=15e-6):
        time = [k * step_size for k in range(int(round(stop / step_size)) + 1)]
        return time, [response(t) for t in time]

    def test_first_order_rise_and_fall_known_answer(self):
        tau = 0.5e-6
        for sign in (1, -1):
            with self.subTest(sign=sign):
                time, values = self.sampled(lambda t: sign * (1 - math.exp(-t / tau)))
                settle = post.settling(time, values, 0.0, 15e-6, sign, 0.01)
                self.assertAlmostEqual(settle, tau * math.log(100), delta=15e-9)

    def test_ringing_response_against_dense_samples(self):
        # the last crossing of this one is from below the band
        def response(t):
            return 1 - math.exp(-t / 0.7e-6) * math.cos(2 * math.pi * 0.45e6 * t)

        dense = post.settling(*self.sampled(response, 1e-9), 0.0, 15e-6, 1.0, 0.01)
        coarse = post.settling(*self.sampled(response), 0.0, 15e-6, 1.0, 0.01)
        self.assertGreater(dense, 2e-6)
        self.assertAlmostEqual(coarse, dense, delta=10e-9)

    def test_settled_from_the_start_reads_zero(self):
        time, values = self.sampled(lambda t: 1.0)
        self.assertEqual(post.settling(time, values, 0.0, 15e-6, 1.0, 0.01), 0.0)

    def test_never_settled_reads_the_window(self):
        time, values = self.sampled(lambda t: 1 - math.exp(-t / 20e-6))
        self.assertAlmostEqual(post.settling(time, values, 0.0, 15e-6, 1.0, 0.01), 15e-6, delta=1e-12)

    def test_window_without_samples_fails(self):
        time, values = self.sampled(lambda t: 1.0)
        with self.assertRaises(post.BenchError):
            post.settling(time, values, 20e-6, 30e-6, 1.0, 0.01)


def sine_record(h2=0.0, h3=0.0, step_size=10e-9, periods=post.THD_PERIODS, peak=1.8e-6, start=post.THD_START):
    count = int(round(periods / (post.THD_FREQ * step_size)))
    time = [start + k * step_size for k in range(count + 1)]
    w = 2 * math.pi * post.THD_FREQ
    out = [peak * (math.sin(w * t) + h2 * math.cos(2 * w * t) + h3 * math.sin(3 * w * t + 0.3)) for t in time]
    return {"time": time, "out": out}


class Thd(Folder):
    def run_thd(self, **kwargs):
        write_table(self.folder, "thd_tran.txt", sine_record(**kwargs))
        result = self.run_cli("thd")
        self.assertEqual(result.returncode, 0, result.stderr)
        return self.figures(result.stdout)

    def test_one_percent_third_is_minus_40(self):
        figures = self.run_thd(h3=0.01)
        self.assertAlmostEqual(figures["thd_db"], -40.0, delta=0.05)
        self.assertAlmostEqual(figures["out_peak_ua"], 1.8, delta=0.005)

    def test_two_percent_is_six_db_worse(self):
        self.assertAlmostEqual(self.run_thd(h2=0.02)["thd_db"], -33.98, delta=0.05)

    def test_harmonics_add_in_power(self):
        self.assertAlmostEqual(self.run_thd(h2=0.01, h3=0.01)["thd_db"], -36.99, delta=0.05)

    def test_dead_filter_fails(self):
        write_table(self.folder, "thd_tran.txt", sine_record(h3=0.01, peak=0.2e-6))
        self.assertNotEqual(self.run_cli("thd").returncode, 0)

    def test_uneven_sampling_fails(self):
        record = sine_record(h3=0.01)
        record["time"][10] += 2e-9
        write_table(self.folder, "thd_tran.txt", record)
        self.assertNotEqual(self.run_cli("thd").returncode, 0)

    def test_record_off_the_shared_timing_fails(self):
        for kwargs in ({"start": post.THD_START - 5e-6}, {"periods": 1}):
            with self.subTest(**kwargs):
                write_table(self.folder, "thd_tran.txt", sine_record(h3=0.01, **kwargs))
                result = self.run_cli("thd")
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")


def intgain_record(gains, ac=None, stuck=(), flipped=(), shift=0.0, timing=None, step=0.2e-6):
    """gains: {key: (up gain, down gain)}; an input step of 2 nA and its output."""
    timing = timing or post.INTGAIN_EDGES
    time = [k * step for k in range(int(round(timing[-1] / step)) + 1)]
    edges = [edge + shift for edge in timing]
    columns = {"time": time, "offset_lo": [1e-3] * len(time), "offset_hi": [-2e-3] * len(time)}
    acs = {}
    for key, (up, down) in gains.items():
        level_in = []
        level_out = []
        for t in time:
            # as in the deck, a level holds to its edge and the next one follows within a step
            t -= step / 2
            if t < edges[0]:
                i, o = 0.0, 0.0
            elif t < edges[1]:
                i, o = 2e-9, 2e-9 * up
            elif t < edges[2]:
                i, o = 0.0, (2e-9 * up if key in stuck else 0.0)
            elif t < edges[3]:
                i, o = -2e-9, -2e-9 * down
            else:
                i, o = 0.0, (-2e-9 * down if key in stuck else 0.0)
            level_in.append(i)
            level_out.append(o)
        columns[f"in_{key}"] = level_in
        columns[f"out_{key}"] = level_out
        value = (ac or {}).get(key, up)
        acs[f"re_{key}"] = [-value if key in flipped else value]
        acs[f"im_{key}"] = [0.0]
    return columns, dict({"frequency": [1.0]}, **acs)


KEYS = ("on_lo", "on_hi", "off_lo", "off_hi")


class Intgain(Folder):
    def run_intgain(self, gains, **kwargs):
        tran, ac_table = intgain_record(gains, **kwargs)
        write_table(self.folder, "intgain_tran.txt", tran)
        write_table(self.folder, "intgain_ac.txt", ac_table)
        result = self.run_cli("intgain")
        self.assertEqual(result.returncode, 0, result.stderr)
        return self.figures(result.stdout), result.stderr

    def test_known_gain(self):
        figures, _ = self.run_intgain({k: (-200.0, -200.0) for k in KEYS})
        self.assertAlmostEqual(figures["gain_lo_db"], 20 * math.log10(200), delta=0.01)
        self.assertAlmostEqual(figures["gain_off_hi_db"], 20 * math.log10(200), delta=0.01)
        self.assertAlmostEqual(figures["node_offset_hi_mv"], -2.0, delta=1e-6)

    def test_cancellation_from_gains_with_and_without_nrl(self):
        # twice the gain with the nrl: half the residual cancelled; a swap would read -100%
        gains = {"on_lo": (-400.0, -400.0), "on_hi": (-300.0, -300.0), "off_lo": (-200.0, -200.0), "off_hi": (-200.0, -200.0)}
        figures, _ = self.run_intgain(gains)
        self.assertAlmostEqual(figures["cancel_lo_pct"], 50.0, delta=0.01)
        self.assertAlmostEqual(figures["cancel_hi_pct"], 100 / 3, delta=0.01)

    def test_no_cancellation_from_a_gain_that_did_not_count(self):
        figures, reasons = self.run_intgain({k: (-200.0, -200.0) for k in KEYS}, flipped=("on_hi",))
        self.assertNotIn("cancel_hi_pct", figures)
        self.assertIn("no cancellation share", reasons)

    def test_lowest_of_up_and_down_in_both_orders(self):
        figures, _ = self.run_intgain({k: (-200.0, -180.0) for k in KEYS}, ac={k: -190.0 for k in KEYS})
        self.assertAlmostEqual(figures["gain_lo_db"], 20 * math.log10(180), delta=0.01)
        figures, _ = self.run_intgain({k: (-180.0, -200.0) for k in KEYS}, ac={k: -190.0 for k in KEYS})
        self.assertAlmostEqual(figures["gain_lo_db"], 20 * math.log10(180), delta=0.01)

    def test_latched_integrator_reads_zero(self):
        # settled transient gains of the right sign, tall ac gain, but the output stays where the step left it
        figures, reasons = self.run_intgain({k: (-1000.0, -1000.0) for k in KEYS},
                                            ac={k: -316.0 for k in KEYS}, stuck=("on_lo",))
        self.assertEqual(figures["gain_lo_db"], 0.0)
        self.assertIn("return", reasons)

    def test_sign_disagreement_reads_zero(self):
        figures, _ = self.run_intgain({k: (-200.0, -200.0) for k in KEYS}, flipped=("on_hi",))
        self.assertEqual(figures["gain_hi_db"], 0.0)
        self.assertGreater(figures["gain_lo_db"], 40)

    def test_size_disagreement_reads_zero(self):
        figures, _ = self.run_intgain({k: (-200.0, -200.0) for k in KEYS}, ac={"off_lo": -400.0})
        self.assertEqual(figures["gain_off_lo_db"], 0.0)

    def test_integrator_off_the_filter_level_fails(self):
        tran, ac_table = intgain_record({k: (-200.0, -200.0) for k in KEYS})
        tran["offset_lo"] = [0.04] * len(tran["time"])
        write_table(self.folder, "intgain_tran.txt", tran)
        write_table(self.folder, "intgain_ac.txt", ac_table)
        result = self.run_cli("intgain")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("node level", result.stderr)

    def test_steps_off_the_shared_timing_fail(self):
        tran, ac_table = intgain_record({k: (-200.0, -200.0) for k in KEYS}, shift=-20e-6)
        write_table(self.folder, "intgain_tran.txt", tran)
        write_table(self.folder, "intgain_ac.txt", ac_table)
        result = self.run_cli("intgain")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("timing", result.stderr)

    def test_missing_ac_table_fails(self):
        tran, _ = intgain_record({k: (-200.0, -200.0) for k in KEYS})
        write_table(self.folder, "intgain_tran.txt", tran)
        self.assertNotEqual(self.run_cli("intgain").returncode, 0)


class Int2gain(Folder):
    def record(self, gain, shift=0.0):
        return intgain_record({"lo": (gain, gain)}, shift=shift, timing=post.INT2GAIN_EDGES, step=2e-6)

    def test_known_gain(self):
        tran, ac_table = self.record(-300.0)
        write_table(self.folder, "int2gain_tran.txt", tran)
        write_table(self.folder, "int2gain_ac.txt", ac_table)
        result = self.run_cli("int2gain")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = self.figures(result.stdout)
        self.assertAlmostEqual(figures["gain_lo_db"], 20 * math.log10(300), delta=0.01)
        self.assertAlmostEqual(figures["gain_lo_ac_db"], 20 * math.log10(300), delta=0.01)
        self.assertAlmostEqual(figures["node_offset_lo_mv"], 1.0, delta=1e-6)

    def test_missing_ac_table_fails(self):
        tran, _ = self.record(-300.0)
        write_table(self.folder, "int2gain_tran.txt", tran)
        result = self.run_cli("int2gain")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("missing", result.stderr)

    def test_steps_off_the_shared_timing_fail(self):
        tran, ac_table = self.record(-300.0, shift=-post.INT2GAIN_LEVEL / 2)
        write_table(self.folder, "int2gain_tran.txt", tran)
        write_table(self.folder, "int2gain_ac.txt", ac_table)
        result = self.run_cli("int2gain")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("timing", result.stderr)


class Cancellation(unittest.TestCase):
    def test_six_db_is_half(self):
        self.assertAlmostEqual(post.cancellation_pct(49.0, 43.0), 49.881, delta=1e-3)

    def test_twelve_db_is_three_quarters(self):
        self.assertAlmostEqual(post.cancellation_pct(55.04, 43.0), 75.0, delta=0.01)

    def test_weaker_with_nrl_is_negative(self):
        self.assertLess(post.cancellation_pct(41.0, 43.0), 0)


class Dr(unittest.TestCase):
    def test_interpolated_largest_input(self):
        peak, bound = post.largest_input([3e-6, 6e-6, 9e-6], [-50.0, -45.0, -35.0])
        self.assertFalse(bound)
        self.assertAlmostEqual(peak, math.exp(math.log(6e-6) + 0.5 * math.log(1.5)), delta=1e-9)

    def test_all_passing_is_a_bound(self):
        peak, bound = post.largest_input([3e-6, 6e-6, 9e-6], [-60.0, -55.0, -50.0])
        self.assertTrue(bound)
        self.assertEqual(peak, 9e-6)

    def test_failing_smallest_input_fails(self):
        with self.assertRaises(post.BenchError):
            post.largest_input([3e-6, 6e-6], [-30.0, -20.0])


class DrBench(Folder):
    """The dr bench's figures from its noise, its passband and three sine records."""

    def make(self, thirds=(0.001, 0.008, 0.03), **timing):
        write_table(self.folder, "dr_noise.txt", {"frequency": [1e3], "noise_a2": [(6.5e-9) ** 2]})
        write_table(self.folder, "dr_ac.txt", {"frequency": [1e3, 2e3], "mag_db": [0.0, 0.0]})
        for peak, third in zip(post.DR_PEAKS_UA, thirds):
            write_table(self.folder, f"dr_tran_{peak}.txt", sine_record(h3=third, peak=peak * 1e-6, **timing))

    def test_known_dynamic_range(self):
        # -40 dB of thd between 6 and 9 uA (-41.9 and -30.5 dB), interpolated in log amplitude
        self.make()
        result = self.run_cli("dr")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = self.figures(result.stdout)
        third_6, third_9 = 20 * math.log10(0.008), 20 * math.log10(0.03)
        share = (-40 - third_6) / (third_9 - third_6)
        peak = math.exp(math.log(6e-6) + share * math.log(1.5))
        self.assertAlmostEqual(figures["max_input_ua"], peak * 1e6, delta=1e-3)
        self.assertAlmostEqual(figures["dr_db"], 20 * math.log10(peak / math.sqrt(2) / 6.5e-9), delta=1e-3)
        self.assertAlmostEqual(figures["thd_3ua_db"], -60.0, delta=0.01)

    def test_records_off_the_shared_timing_fail(self):
        for timing in ({"start": post.THD_START - 5e-6}, {"periods": 1}):
            with self.subTest(**timing):
                self.make(**timing)
                result = self.run_cli("dr")
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")


def nrl_table(band, **changes):
    values = {"cross_ov": 1.76, "diode_ov": 0.98, "cross_sat": 1.26, "diode_sat": 0.98, "load": 1.0e-6,
              "node": 40e-6, "follower": 5.5e-6, "pullup": 7e-6, "delta": 0.79, "v1": 0.0, "v2": 0.0, "v3": 0.0}
    values.update(changes)
    # the power-up ramp first, the settled state last
    return dict({"time": [0.0, 1.2e-4]}, **{f"{key}_{band}": [0.0, value] for key, value in values.items()})


class Nrl(Folder):
    def run_nrl(self, low=None, high=None):
        write_table(self.folder, "nrl_lo.txt", nrl_table("lo", **(low or {})))
        write_table(self.folder, "nrl_hi.txt", nrl_table("hi", **(high or {})))
        return self.run_cli("nrl")

    def test_share_known_answer(self):
        # 1 uA of 40 uA is 2.5%; in high range 3 uA of 80 uA is 3.75%, the larger
        result = self.run_nrl(high={"load": 3e-6, "node": 80e-6})
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = self.figures(result.stdout)
        self.assertAlmostEqual(figures["load_share_pct"], 3.75, delta=1e-6)
        self.assertAlmostEqual(figures["follower_lo_ua"], 5.5, delta=1e-6)
        self.assertAlmostEqual(figures["delta_hi_v"], 0.79, delta=1e-9)

    def test_worst_of_both_ranges_in_both_orders(self):
        figures = self.figures(self.run_nrl(low={"diode_ov": 0.3, "load": 2e-6}, high={"cross_ov": 1.5}).stdout)
        self.assertAlmostEqual(figures["diode_ov_v"], 0.3, delta=1e-9)
        self.assertAlmostEqual(figures["cross_ov_v"], 1.5, delta=1e-9)
        self.assertAlmostEqual(figures["load_share_pct"], 5.0, delta=1e-6)
        figures = self.figures(self.run_nrl(low={"cross_ov": 1.5}, high={"diode_ov": 0.3, "diode_sat": -0.1}).stdout)
        self.assertAlmostEqual(figures["diode_ov_v"], 0.3, delta=1e-9)
        self.assertAlmostEqual(figures["cross_ov_v"], 1.5, delta=1e-9)
        self.assertAlmostEqual(figures["load_sat_v"], -0.1, delta=1e-9)

    def test_latched_integrator_fails(self):
        result = self.run_nrl(high={"v2": -0.4})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("latched", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_no_source_current_fails(self):
        self.assertNotEqual(self.run_nrl(low={"node": -40e-6}).returncode, 0)

    def test_missing_range_fails(self):
        write_table(self.folder, "nrl_lo.txt", nrl_table("lo"))
        result = self.run_cli("nrl")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("missing", result.stderr)

    def test_missing_column_fails(self):
        table = nrl_table("lo")
        del table["load_lo"]
        write_table(self.folder, "nrl_lo.txt", table)
        write_table(self.folder, "nrl_hi.txt", nrl_table("hi"))
        self.assertNotEqual(self.run_cli("nrl").returncode, 0)

    def test_failed_simulation_fails(self):
        # ngspice writes nan for device figures when the transient stops early
        result = self.run_nrl(low={"cross_ov": float("nan")})
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


class IrefOff(Folder):
    def make(self):
        write_table(self.folder, "iref_off_op.txt", {"sup": [3.6], "idd": [9.5e-6]})
        shutil.copy(os.path.join(CASES, "show_vgs.txt"), os.path.join(self.folder, "iref_off_vgs.txt"))

    def test_known_answer(self):
        self.make()
        result = self.run_cli("iref_off")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = self.figures(result.stdout)
        self.assertAlmostEqual(figures["idd_off_ua"], 9.5, delta=1e-9)
        self.assertAlmostEqual(figures["vgd_max_v"], 3.15, delta=1e-9)

    def test_missing_operating_point_fails(self):
        self.make()
        os.remove(os.path.join(self.folder, "iref_off_op.txt"))
        result = self.run_cli("iref_off")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


class IntgainSpread(Folder):
    def make(self, count=40, tipped=(), flipped=(), garbled=(), unbalanced=(), empty=()):
        for k in range(1, count + 1):
            sample = os.path.join(self.folder, f"tt_sample_{k}")
            os.mkdir(sample)
            gain = 50.0 + (1.0 if k % 2 else -1.0)
            lines = []
            if k in tipped:
                lines.append("post.py intgain: on_lo: the output does not return to idle after a step")
            for band in ("lo", "hi"):
                lines.append(f"gain_{band}_db = {0 if (k in tipped and band == 'lo') else gain}")
                lines.append(f"gain_on_{band}_ac_db = {gain}")
            if k in garbled:
                lines.append("gain_lo_db = 4x.2")
            if k in unbalanced:
                lines = ["post.py intgain: the integrator sits -129.7 mV off the filter's node level"]
            if k in empty:
                lines = []
            with open(os.path.join(sample, "post.log"), "w") as handle:
                handle.write("\n".join(lines) + "\n")
            sign = 1.0 if k in flipped else -1.0
            write_table(sample, "intgain_ac.txt", {"re_on_lo": [sign * 316.0], "im_on_lo": [0.0],
                                                   "re_on_hi": [-316.0], "im_on_hi": [0.0],
                                                   "re_off_lo": [-140.0], "im_off_lo": [0.0],
                                                   "re_off_hi": [-140.0], "im_off_hi": [0.0]})
        return self.run_cli("intgain_spread")

    def test_known_spread(self):
        # 49 and 51 dB alternate: mean 50, sigma 1
        result = self.make()
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = self.figures(result.stdout)
        self.assertEqual(figures["tipped_lo"], 0)
        self.assertAlmostEqual(figures["gain_lo_mean_db"], 50.0, delta=1e-9)
        self.assertAlmostEqual(figures["gain_hi_sigma_db"], 1.0, delta=1e-9)
        self.assertAlmostEqual(figures["gain_lo_min_db"], 49.0, delta=1e-9)

    def test_zero_gain_and_other_sign_tip(self):
        result = self.make(tipped=(3,), flipped=(7, 8))
        figures = self.figures(result.stdout)
        self.assertEqual(figures["tipped_lo"], 3)
        self.assertEqual(figures["tipped_hi"], 0)
        self.assertIn("tt_sample_3 lo", result.stderr)
        self.assertIn("other sign", result.stderr)

    def test_unbalanced_sample_counted_not_averaged(self):
        # samples 2 and 4 (both 49 dB) leave the spread: 20 at 51 dB and 18 at 49 dB remain
        result = self.make(unbalanced=(2, 4))
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = self.figures(result.stdout)
        self.assertEqual(figures["unbalanced"], 2)
        self.assertEqual(figures["tipped_lo"], 0)
        self.assertAlmostEqual(figures["gain_lo_mean_db"], (20 * 51 + 18 * 49) / 38, delta=1e-4)
        self.assertIn("tt_sample_2: unbalanced", result.stderr)

    def test_empty_log_fails(self):
        result = self.make(empty=(6,))
        self.assertNotEqual(result.returncode, 0)

    def test_missing_sample_fails(self):
        result = self.make(count=39)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_garbled_log_fails(self):
        result = self.make(garbled=(5,))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("unreadable", result.stderr)


class Usage(Folder):
    def test_unknown_bench_fails(self):
        self.assertNotEqual(self.run_cli("nosuchbench").returncode, 0)


if __name__ == "__main__":
    unittest.main()
