"""Known answers, orders and bad inputs for the op bench's measurements (benches/op_measure.py)."""
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import op_measure as opm  # noqa: E402

VDD = 3.3
# two nodes that the cases move (a signal node and a bias line); the filter's other nodes sit at
# 1.5 V, and the logic rail VL, which only optran_all_mv judges, at 2.5 V unless a case moves it
MOVED = ("v(xf.x2p)", "v(xf.vc)")


def node_values(values, vl=2.5):
    nodes = {key: 1.5 for key in opm.FILTER_NODES}
    nodes.update(zip(MOVED, values))
    nodes["v(xf.vl)"] = vl
    return nodes


def write_table(folder, name, columns):
    keys = list(columns)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(keys) + "\n")
        for row in zip(*(columns[k] for k in keys)):
            handle.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def transient(end_values, range_start, range_end, stop=40e-6, step=1e-6, tail=None):
    """A transient whose nodes sit at their end values over the last half (or follow tail)."""
    times = [k * step for k in range(int(round(stop / step)) + 1)]
    columns = {"time": times}
    columns["v(range)"] = [range_start if t < stop / 2 else range_end for t in times]
    columns["v(vdd)"] = [VDD] * len(times)
    for key, value in node_values(end_values).items():
        columns[key] = [0.0 if t < stop / 2 else value for t in times]
    if tail:
        key, slope = tail
        columns[key] = [v + slope * (t - stop) for t, v in zip(times, columns[key])]
    return columns


def operating_point(values, range_level, vl=2.5):
    columns = {"time": [0.0], "v(range)": [range_level], "v(vdd)": [VDD]}
    columns.update({key: [value] for key, value in node_values(values, vl).items()})
    return columns


def log_text(fallback_in=()):
    lines = ["Note: No compatibility mode selected!"]
    for mark in opm.MARKS:
        lines.append(mark)
        if mark in fallback_in:
            lines += ["Warning: Dynamic gmin stepping failed", "Note: Transient op started",
                      "Note: Transient op finished successfully"]
        else:
            lines.append("Note: Dynamic gmin stepping completed")
    return "\n".join(lines) + "\n"


class Bench(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, lo_op=(1.0015, 2.5), hi_op=(1.2, 2.4992), log=None, lo_optran=(1.0, 2.5001), hi_optran=(1.2003, 2.5)):
        write_table(self.folder, "op_tran_lo.txt", transient((1.0, 2.5), 0.0, 0.0))
        write_table(self.folder, "op_op_lo.txt", operating_point(lo_op, 0.0))
        write_table(self.folder, "op_optran_lo.txt", operating_point(lo_optran, 0.0))
        write_table(self.folder, "op_tran_hi.txt", transient((1.2, 2.5), 0.0, VDD))
        write_table(self.folder, "op_op_hi.txt", operating_point(hi_op, VDD))
        write_table(self.folder, "op_optran_hi.txt", operating_point(hi_optran, VDD))
        with open(os.path.join(self.folder, "run.log"), "w") as handle:
            handle.write(log if log is not None else log_text())

    def figures(self):
        return dict(opm.measure(self.folder))

    def test_known_answer(self):
        self.write()
        figures = self.figures()
        self.assertAlmostEqual(figures["op_diff_lo_mv"], 1.5, places=6)
        self.assertAlmostEqual(figures["op_diff_hi_mv"], 0.8, places=6)
        self.assertAlmostEqual(figures["op_diff_mv"], 1.5, places=6)
        self.assertEqual(figures["op_plain"], 1)
        self.assertAlmostEqual(figures["tran_drift_mv"], 0.0, places=9)
        self.assertAlmostEqual(figures["optran_diff_mv"], 0.3, places=6)

    def test_transient_op_worst_of_both_ranges_in_either_order(self):
        self.write(lo_optran=(1.0, 2.5012), hi_optran=(1.2003, 2.5))
        self.assertAlmostEqual(self.figures()["optran_diff_mv"], 1.2, places=6)
        self.write(lo_optran=(1.0003, 2.5), hi_optran=(1.2, 2.4988))
        self.assertAlmostEqual(self.figures()["optran_diff_mv"], 1.2, places=6)
        # the plain op's difference is not the transient op's
        self.assertAlmostEqual(self.figures()["op_diff_mv"], 1.5, places=6)

    def test_logic_rail_counts_only_in_the_figure_of_every_node(self):
        self.write()
        write_table(self.folder, "op_optran_hi.txt", operating_point((1.2003, 2.5), VDD, vl=2.503))
        figures = self.figures()
        self.assertAlmostEqual(figures["optran_diff_mv"], 0.3, places=6)
        self.assertAlmostEqual(figures["optran_all_mv"], 3.0, places=6)

    def test_filter_node_missing_from_the_tables_fails(self):
        self.write()
        for name in ("op_tran_lo.txt", "op_op_lo.txt", "op_optran_lo.txt"):
            table = opm.read_table(self.folder, name)
            del table["v(xf.vbnc)"]
            write_table(self.folder, name, table)
        with self.assertRaises(opm.OpError):
            self.figures()

    def test_missing_transient_op_fails(self):
        for band in ("lo", "hi"):
            self.write()
            os.remove(os.path.join(self.folder, f"op_optran_{band}.txt"))
            with self.assertRaises(opm.OpError):
                self.figures()

    def test_transient_op_at_the_wrong_range_fails(self):
        self.write()
        write_table(self.folder, "op_optran_lo.txt", operating_point((1.0, 2.5), VDD))
        with self.assertRaises(opm.OpError):
            self.figures()

    def test_worst_of_both_ranges_in_either_order(self):
        self.write(lo_op=(1.0, 2.5004), hi_op=(1.2019, 2.5))
        self.assertAlmostEqual(self.figures()["op_diff_mv"], 1.9, places=6)
        self.write(lo_op=(1.0019, 2.5), hi_op=(1.2, 2.5004))
        self.assertAlmostEqual(self.figures()["op_diff_mv"], 1.9, places=6)

    def test_difference_has_no_sign(self):
        self.write(lo_op=(0.9985, 2.5))
        self.assertAlmostEqual(self.figures()["op_diff_lo_mv"], 1.5, places=6)

    def test_fallback_of_each_op_gives_zero(self):
        for mark in ("op_bench: op low range", "op_bench: range edge", "op_bench: op high range"):
            self.write(log=log_text(fallback_in=(mark,)))
            figures = self.figures()
            self.assertEqual(figures["op_plain"], 0, mark)
        self.write(log=log_text(fallback_in=("op_bench: op low range",)))
        figures = self.figures()
        self.assertEqual((figures["op_plain_lo"], figures["op_plain_hi"]), (0, 1))
        self.write(log=log_text(fallback_in=("op_bench: op high range",)))
        figures = self.figures()
        self.assertEqual((figures["op_plain_lo"], figures["op_plain_hi"]), (1, 0))

    def test_power_up_fallback_does_not_count(self):
        self.write(log=log_text(fallback_in=("op_bench: power-up",)))
        self.assertEqual(self.figures()["op_plain"], 1)

    def test_missing_log_fails(self):
        self.write()
        os.remove(os.path.join(self.folder, "run.log"))
        with self.assertRaises(opm.OpError):
            self.figures()

    def test_log_without_marks_fails(self):
        self.write(log="Note: Dynamic gmin stepping completed\n")
        with self.assertRaises(opm.OpError):
            self.figures()

    def test_log_cut_short_fails(self):
        self.write(log=log_text().split("op_bench: op high range done")[0])
        with self.assertRaises(opm.OpError):
            self.figures()

    def test_missing_table_fails(self):
        self.write()
        os.remove(os.path.join(self.folder, "op_op_hi.txt"))
        with self.assertRaises(opm.OpError):
            self.figures()

    def test_garbled_table_fails(self):
        self.write()
        with open(os.path.join(self.folder, "op_op_lo.txt"), "a") as handle:
            handle.write("0 0 nan\n")
        with self.assertRaises(opm.OpError):
            self.figures()

    def test_column_mismatch_fails(self):
        self.write()
        columns = operating_point((1.0, 2.5), 0.0)
        del columns["v(xf.vc)"]
        write_table(self.folder, "op_op_lo.txt", columns)
        with self.assertRaises(opm.OpError):
            self.figures()

    def test_range_at_wrong_level_fails(self):
        self.write(hi_op=(1.2, 2.5))
        write_table(self.folder, "op_op_hi.txt", operating_point((1.2, 2.5), 0.0))
        with self.assertRaises(opm.OpError):
            self.figures()

    def test_unsettled_transient_fails(self):
        self.write()
        # 0.1 V per ms: 1 mV over the last 10 us, twice what the settling check allows
        write_table(self.folder, "op_tran_lo.txt",
                    transient((1.0, 2.5), 0.0, 0.0, tail=("v(xf.vc)", 100.0)))
        with self.assertRaises(opm.OpError):
            self.figures()

    def test_settled_drift_is_read(self):
        self.write()
        write_table(self.folder, "op_tran_lo.txt",
                    transient((1.0, 2.5), 0.0, 0.0, tail=("v(xf.vc)", 20.0)))
        self.assertAlmostEqual(self.figures()["tran_drift_mv"], 0.2, places=6)

    def test_script_prints_figures_and_fails_on_bad_input(self):
        self.write()
        script = os.path.join(ROOT, "benches", "op_measure.py")
        done = subprocess.run([sys.executable, script, self.folder], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("op_plain = 1", done.stdout)
        os.remove(os.path.join(self.folder, "op_tran_lo.txt"))
        done = subprocess.run([sys.executable, script, self.folder], capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
