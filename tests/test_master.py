"""Known answers, orders and bad inputs for benches/master_figures.py and benches/master.py."""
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
import master  # noqa: E402
import master_figures as mf  # noqa: E402
from post import BenchError  # noqa: E402

CASES = os.path.join(HERE, "cases")


def write_table(folder, name, columns):
    keys = list(columns)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(keys) + "\n")
        for row in zip(*(columns[k] for k in keys)):
            handle.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def relaxation(stop, v_th=0.05, slope=30e3, delay=6e-9, g=70e-6, swing=2.2, step=1e-9):
    """A master's waveforms with a known threshold, ramp and delay.

    v ramps at +-slope and turns `delay` after it passes +-v_th; sensed is g v less the threshold
    current on the way up and plus it on the way down, so it crosses zero at +-v_th. OSC rises at
    each turn at the top."""
    v_peak = v_th + slope * delay
    half = 2 * v_peak / slope
    time, osc, v, sensed = [], [], [], []
    t = 0.0
    while t <= stop:
        phase = t % (2 * half)
        rising = phase < half
        level = -v_peak + slope * phase if rising else v_peak - slope * (phase - half)
        current = g * v_th
        time.append(t)
        v.append(level)
        sensed.append(g * level - current if rising else g * level + current)
        osc.append(0.0 if rising else swing)
        t += step
    return time, osc, v, sensed, 2 * half, 4 * v_th / slope


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_cli(self, *args):
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "master_figures.py"), *args, self.folder],
                              capture_output=True, text=True)


class Period(unittest.TestCase):
    def test_known_period_and_delay(self):
        time, osc, v, sensed, period, period_0 = relaxation(20e-6)
        found = mf.period_and_delay(time, osc, v, sensed, 2e-6, 20e-6, 1e-6)
        self.assertAlmostEqual(found["p"] / period, 1.0, delta=1e-4)
        self.assertAlmostEqual(found["p0"] / period_0, 1.0, delta=1e-3)
        self.assertAlmostEqual((found["p"] - found["p0"]) / 4 / 6e-9, 1.0, delta=0.05)
        self.assertAlmostEqual(found["vth"] / 0.05, 1.0, delta=1e-3)
        self.assertAlmostEqual(found["slope"] / 30e3, 1.0, delta=1e-3)

    def test_twice_the_delay_shows(self):
        time, osc, v, sensed, _, _ = relaxation(20e-6, delay=12e-9)
        found = mf.period_and_delay(time, osc, v, sensed, 2e-6, 20e-6, 1e-6)
        self.assertAlmostEqual((found["p"] - found["p0"]) / 4 / 12e-9, 1.0, delta=0.05)

    def test_settling_drops_the_early_edges(self):
        rising = [1e-6, 4e-6, 7e-6, 10e-6]
        self.assertEqual(mf.settled_periods(rising, 0.0, 10e-6, 2e-6), [(4e-6, 7e-6), (7e-6, 10e-6)])

    def test_window_without_a_whole_period_fails(self):
        with self.assertRaises(BenchError):
            mf.settled_periods([1e-6, 4e-6], 0.0, 10e-6, 2e-6)

    def test_dead_oscillator_fails(self):
        time = [k * 1e-9 for k in range(20000)]
        flat = [0.0] * len(time)
        with self.assertRaises(BenchError):
            mf.period_and_delay(time, flat, flat, flat, 0.0, 20e-6, 1e-6)

    def test_thresholds_of_the_wrong_order_fail(self):
        time, osc, v, sensed, _, _ = relaxation(20e-6)
        with self.assertRaises(BenchError):
            mf.period_and_delay(time, osc, [-x for x in v], sensed, 2e-6, 20e-6, 1e-6)


def square(high, low, stop, step=1e-9, swing=2.2):
    """OSC high for `high`, then low for `low`, from t = 0."""
    time, osc = [], []
    t = 0.0
    while t <= stop:
        time.append(t)
        osc.append(swing if t % (high + low) < high else 0.0)
        t += step
    return time, osc


class HalfPeriods(unittest.TestCase):
    def halves(self, high, low):
        time, osc = square(high, low, 20e-6)
        edges = mf.crossings(time, osc, 1.1)
        periods = mf.settled_periods([t for t, d in edges if d > 0], 2e-6, 20e-6, 1e-6)
        return mf.half_periods(edges, periods)

    def test_unequal_halves_in_both_orders(self):
        for high, low in ((1.15e-6, 3.64e-6), (3.64e-6, 1.15e-6)):
            with self.subTest(high=high):
                found_high, found_low = self.halves(high, low)
                self.assertAlmostEqual(found_high / high, 1.0, delta=2e-3)
                self.assertAlmostEqual(found_low / low, 1.0, delta=2e-3)

    def test_frequency_sum_cancels_an_offset(self):
        # half-periods as 1 / (I_R + I_os) and 1 / (I_R - I_os): the period grows, P_hl does not
        ramp, offset, charge = 1e-6, 0.4e-6, 1.75e-12
        high, low = charge / (ramp + offset), charge / (ramp - offset)
        period = high + low
        p_hl = 4 / (1 / high + 1 / low)
        self.assertAlmostEqual(period / (2 * charge / ramp), 1 / (1 - 0.16), places=9)
        self.assertAlmostEqual(p_hl / (2 * charge / ramp), 1.0, places=9)
        found_high, found_low = self.halves(high, low)
        self.assertAlmostEqual(4 / (1 / found_high + 1 / found_low) / p_hl, 1.0, delta=2e-3)

    def test_relaxation_gives_equal_halves(self):
        time, osc, v, sensed, period, _ = relaxation(20e-6)
        found = mf.period_and_delay(time, osc, v, sensed, 2e-6, 20e-6, 1e-6)
        self.assertAlmostEqual(found["high"] / (period / 2), 1.0, delta=1e-3)
        self.assertAlmostEqual(found["p_hl"] / found["p"], 1.0, delta=1e-4)

    def test_period_without_a_falling_edge_fails(self):
        with self.assertRaises(BenchError):
            mf.half_periods([(1e-6, 1), (4e-6, 1)], [(1e-6, 4e-6)])

    def test_period_with_two_falling_edges_fails(self):
        with self.assertRaises(BenchError):
            mf.half_periods([(1e-6, 1), (2e-6, -1), (2.5e-6, 1), (3e-6, -1), (4e-6, 1)], [(1e-6, 4e-6)])


class Product(unittest.TestCase):
    def test_worst_deviation_in_both_orders(self):
        self.assertAlmostEqual(mf.worst_deviation([1.01, 0.97], 1.0)[0], 3.0, places=9)
        self.assertAlmostEqual(mf.worst_deviation([0.97, 1.01], 1.0)[0], 3.0, places=9)
        self.assertAlmostEqual(mf.worst_deviation([1.03, 0.99], 1.0)[0], 3.0, places=9)

    def test_figures_known_answer(self):
        found = {code: {"p": p, "p0": p * 0.99, "vth": 0.05, "s": mf.dac_law(code), "track": 0.0, "idd": 140e-6,
                        "m": 4.0, "cm": 15e-12, "g": 70e-6, "slope": 1.0, "high": p / 2, "low": p / 2, "p_hl": p}
                 for code, p in ((17, 3.5e-6), (0, 4.3e-6), (63, 2.5e-6))}
        found[17]["idd_off"] = 0.02e-6
        fc = {17: 667e3, 0: 540e3, 63: 950e3}
        figures = dict(master.figures(found, fc, 3.5e-6 * 667e3, 1.0))
        self.assertAlmostEqual(figures["product17"], 3.5e-6 * 667e3, places=9)
        worst = max(abs(found[c]["p"] * fc[c] / (3.5e-6 * 667e3) - 1) for c in fc) * 100
        self.assertAlmostEqual(figures["product_dev_pct"], worst, places=9)
        self.assertAlmostEqual(figures["product_p_dev_pct"], worst, places=9)
        self.assertAlmostEqual(figures["td_share_pct"], 1.0, places=9)
        self.assertAlmostEqual(figures["td_shift_pct"], 0.0, places=9)
        self.assertAlmostEqual(figures["td_ns"], 3.5e-6 * 0.01 / 4 * 1e9, places=6)
        self.assertAlmostEqual(figures["idd_master_off_ua"], 0.02, places=9)

    def test_product_judged_from_the_half_periods(self):
        # code 0 with halves 1.5 and 2.8 us (an offset): P 4.3 us, P_hl 4 x 1.5 x 2.8 / 4.3 = 3.907 us
        found = {code: {"p": p, "p0": p * 0.99, "vth": 0.05, "s": mf.dac_law(code), "track": 0.0, "idd": 140e-6,
                        "m": 4.0, "cm": 15e-12, "g": 70e-6, "slope": 1.0, "high": p / 2, "low": p / 2, "p_hl": p}
                 for code, p in ((17, 3.5e-6), (0, 4.3e-6), (63, 2.5e-6))}
        found[0].update({"high": 1.5e-6, "low": 2.8e-6, "p_hl": 4 / (1 / 1.5e-6 + 1 / 2.8e-6)})
        found[17]["idd_off"] = 0.02e-6
        fc = {17: 1 / 3.5e-6, 0: 1 / 4.3e-6, 63: 1 / 2.5e-6}
        figures = dict(master.figures(found, fc, 1.0, 1.0))
        self.assertAlmostEqual(figures["product_p_dev_pct"], 0.0, places=6)
        self.assertAlmostEqual(figures["product_dev_pct"], 100 * (1 - 4 * 1.5 * 2.8 / 4.3 ** 2), places=6)
        self.assertAlmostEqual(figures["high0_us"], 1.5, places=9)
        self.assertAlmostEqual(figures["low0_us"], 2.8, places=9)


class Dac(Folder):
    def write_sweep(self, law=mf.dac_law, irefm_scale=1.0):
        time, iin, ireft, irefm, idd = [], [], [], [], []
        for k in range(int(round((mf.DAC_PD[1] + 1e-7) / 1e-7)) + 1):
            t = k * 1e-7
            code = min(max(int((t - mf.DAC_T0) / mf.DAC_HOLD - 1e-9), 0), 63)
            s = law(code)
            ten_low = mf.DAC_TEN_LOW[0] - 1e-6 <= t < mf.DAC_PD[0] - 1e-6
            pd = t >= mf.DAC_PD[0] - 1e-6
            out = 0.0 if pd else 1e-6 * law(63 if t > mf.DAC_T0 + 64 * mf.DAC_HOLD else code)
            time.append(t)
            iin.append(1e-6)
            ireft.append(out)
            irefm.append(0.0 if (pd or ten_low) else out * irefm_scale)
            idd.append(0.1e-6 if pd else 2 * out + 1.5 * out)
        write_table(self.folder, "dac_tran.txt", {"time": time, "iin": iin, "ireft": ireft, "irefm": irefm, "idd": idd})
        shutil.copy(os.path.join(CASES, "show_vgs.txt"), os.path.join(self.folder, "dac_vgs.txt"))

    def test_known_law(self):
        self.write_sweep()
        figures = dict(mf.dac(self.folder))
        self.assertAlmostEqual(figures["s17"], 1.0, places=9)
        self.assertAlmostEqual(figures["s0"], 83 / 117, places=9)
        self.assertAlmostEqual(figures["step_pct"], 100 * 2 / 83, places=6)
        self.assertAlmostEqual(figures["fc_step_pct"], 100 * ((1 + 2 / 83) ** 0.6 - 1), places=6)
        self.assertAlmostEqual(figures["dnl_lsb"], 0.0, places=6)
        self.assertEqual(figures["monotonic"], 1)
        self.assertAlmostEqual(figures["irefm_track_pct"], 0.0, places=9)
        self.assertAlmostEqual(figures["pd_idd_ua"], 0.1, places=6)

    def test_irefm_off_by_a_percent(self):
        self.write_sweep(irefm_scale=1.01)
        self.assertAlmostEqual(dict(mf.dac(self.folder))["irefm_track_pct"], 1.0, places=6)

    def test_dip_is_not_monotonic(self):
        def law(code):
            return mf.dac_law(code) - (0.03 if code == 32 else 0.0)
        self.write_sweep(law)
        figures = dict(mf.dac(self.folder))
        self.assertEqual(figures["monotonic"], 0)
        self.assertGreater(figures["dnl_lsb"], 1.0)

    def test_largest_step_early_or_late(self):
        base = [mf.dac_law(c) for c in range(64)]
        early = base[:]
        early[1] += 0.01
        late = base[:]
        late[63] += 0.03
        self.assertAlmostEqual(mf.code_steps(early)[0], (early[1] - early[0]) / early[0], places=12)
        self.assertAlmostEqual(mf.code_steps(late)[0], (late[63] - late[62]) / late[62], places=12)

    def test_missing_table_fails(self):
        result = self.run_cli("dac")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_garbled_table_fails(self):
        with open(os.path.join(self.folder, "dac_tran.txt"), "w") as handle:
            handle.write("time iin ireft irefm idd\n0 1e-6 oops 1e-6 2e-6\n")
        result = self.run_cli("dac")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_short_sweep_fails(self):
        write_table(self.folder, "dac_tran.txt", {"time": [0, 1e-6], "iin": [1e-6] * 2, "ireft": [1e-6] * 2,
                                                  "irefm": [1e-6] * 2, "idd": [3e-6] * 2})
        result = self.run_cli("dac")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


class Bench(Folder):
    def test_oscillator_known_answer(self):
        time, osc, v, sensed, period, _ = relaxation(master.WINDOWS[63][1] + 1e-7, slope=60e3, step=2e-9)
        n = len(time)
        write_table(self.folder, "master_osc.txt", {
            "time": time, "v(OSC)": osc, "v": v, "sensed": sensed, "iin": [1e-6] * n, "ireft": [1e-6] * n,
            "irefm": [1e-6] * n, "iramp": [1e-6] * n, "ithr": [4e-6] * n,
            "idd_osc": [30e-9 if t < master.WINDOWS[17][0] else 140e-6 for t in time],
            "idd_dac": [3e-6] * n})
        found = master.oscillator(self.folder)
        self.assertAlmostEqual(found[17]["idd_off"], 30e-9, places=15)
        self.assertAlmostEqual(found[17]["idd"], 140e-6, places=12)
        for code in (17, 0, 63):
            self.assertAlmostEqual(found[code]["p"] / period, 1.0, delta=5e-4)
            self.assertAlmostEqual(found[code]["m"], 4.0, places=9)
            self.assertAlmostEqual(found[code]["cm"] / (1e-6 / 60e3), 1.0, delta=1e-3)

    def test_cutoff_from_each_code(self):
        freq = [1e4 * 10 ** (k / 50) for k in range(136)]
        for code, fc in ((17, 667e3), (0, 540e3), (63, 950e3)):
            write_table(self.folder, f"master_ac_{code}.txt",
                        {"frequency": freq, "mag": [5 - 10 * math.log10(1 + (f / fc) ** 6) for f in freq]})
        found = master.cutoffs(self.folder)
        self.assertAlmostEqual(found[0] / 540e3, 1.0, delta=0.003)
        self.assertAlmostEqual(found[63] / 950e3, 1.0, delta=0.003)

    def test_missing_cutoff_table_fails(self):
        with self.assertRaises(BenchError):
            master.cutoffs(self.folder)

    def test_run_without_a_corner_fails(self):
        env = dict(os.environ, SIGNOFF_DIR=self.folder, SIGNOFF_HEADER="", SIGNOFF_NETLIST="")
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "master.py")],
                                capture_output=True, text=True, env=env)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
