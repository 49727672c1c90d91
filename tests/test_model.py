"""Known answers and bad inputs for benches/model.py: the top's loads, the block runs' parameters,
the model's sweep and its cutoff."""
import cmath
import math
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
from post import BenchError  # noqa: E402

sys.path.insert(0, HERE)
from test_post import write_table  # noqa: E402

CASES = os.path.join(HERE, "cases")

TOP = """.subckt rebrin VDD VSS IREF RANGE INP INN OUTP OUTN
xc1a INP INN cap_cmim w=53.36u l=53.36u
xc1b INN INP cap_cmim w=53.36u l=53.36u
xc3a X3P X3N cap_cmim w=46.58u l=46.58u
xc3b X3N X3P cap_cmim w=46.58u l=46.58u
xwi1p INP VSS cparasitic c=60f
xwi2n X2N VSS cparasitic c=60f
xwbp VBP VSS cparasitic c=100f
.ends rebrin
"""


def block_tables(folder, g, conductance, capacitance, k_out, f_cap):
    """Tables that the block runs would write for nodes with these parameters, 1 A across each."""
    for name, f in (("model_low.txt", model.F_LOW), ("model_cap.txt", f_cap)):
        columns = {"frequency": [f]}
        for k in model.NODES:
            v = 1 / complex(conductance[k - 1], 2 * math.pi * f * capacitance[k - 1])
            columns[f"re_v{k}"], columns[f"im_v{k}"] = [v.real], [v.imag]
            o = g * v
            columns[f"re_o{k}"], columns[f"im_o{k}"] = [o.real], [o.imag]
        out = k_out * (1 / complex(conductance[2], 2 * math.pi * f * capacitance[2]))
        columns["re_out"], columns["im_out"] = [out.real], [out.imag]
        write_table(folder, name, columns)
    return model.read_table(folder, "model_low.txt"), model.read_table(folder, "model_cap.txt")


def ladder_response(p, f):
    """|I(OUTP) - I(OUTN)| / i_in of the state equations in model/rebrin.sv, low range, by hand."""
    s = 2j * math.pi * f
    g = p["G_UNIT"]
    a = [[s * p["C1"] + g + p["G_MIX"] + g / p["A1"], g, 0],
         [-g, s * p["C2"] + g / p["A2"], g],
         [0, -g, s * p["C3"] + g + g / p["A3"]]]
    # Cramer's rule for v3 with the source on node 1
    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    b = [[a[0][0], a[0][1], 1], [a[1][0], a[1][1], 0], [a[2][0], a[2][1], 0]]
    return abs(2 * p["K_OUT"] * det(b) / det(a))


PARAMS = {"G_UNIT": 35e-6, "C1": 9.0e-12, "C2": 7.4e-12, "C3": 6.6e-12, "A1": 370.0, "A2": 370.0, "A3": 370.0,
          "G_MIX": 5e-6, "K_OUT": 69e-6}


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)


class TopLoads(unittest.TestCase):
    def test_units_and_wires_by_node(self):
        loads = model.top_loads(TOP)
        self.assertEqual([item[0] for item in loads[1]], ["xc1a", "xc1b", "xwi1p"])
        self.assertEqual([item[0] for item in loads[2]], ["xwi2n"])
        self.assertEqual([item[0] for item in loads[3]], ["xc3a", "xc3b"])
        self.assertEqual(loads[1][1][1:3], ("INN", "INP"))
        self.assertIn("w=53.36u", loads[1][0][3])

    def test_missing_c3_fails(self):
        text = "\n".join(line for line in TOP.splitlines() if not line.startswith("xc3"))
        with self.assertRaises(BenchError):
            model.top_loads(text)

    def test_c2_in_the_top_fails(self):
        with self.assertRaises(BenchError):
            model.top_loads(TOP.replace("xwbp", "xc2a X2P X2N cap_cmim w=49u l=49u\nxwbp"))

    def test_unit_on_the_wrong_node_fails(self):
        with self.assertRaises(BenchError):
            model.top_loads(TOP.replace("xc3b X3N X3P", "xc3b X3N X2P"))

    def test_no_subcircuit_fails(self):
        with self.assertRaises(BenchError):
            model.top_loads("xc1a INP INN cap_cmim w=1u l=1u\n")


class NodeParameters(Folder):
    def test_known_answer(self):
        g, conductance, capacitance = 35e-6, [0.10e-6, 0.11e-6, 0.12e-6], [9.0e-12, 7.4e-12, 6.6e-12]
        low, cap = block_tables(self.folder, g, conductance, capacitance, 69e-6, model.F_CAP)
        p = model.node_parameters(low, cap)
        self.assertAlmostEqual(p["G_UNIT"] / g, 1, places=6)
        for k in range(3):
            self.assertAlmostEqual(p[f"C{k + 1}"] / capacitance[k], 1, places=6)
            self.assertAlmostEqual(p[f"A{k + 1}"] / (g / conductance[k]), 1, places=6)
        self.assertAlmostEqual(p["K_OUT"] / 69e-6, 1, places=6)
        self.assertAlmostEqual(p["G_MIX"], 5e-6)

    def test_tipped_integrator_fails(self):
        low, cap = block_tables(self.folder, 35e-6, [0.1e-6, -0.05e-6, 0.1e-6], [9e-12, 7e-12, 6e-12], 69e-6, model.F_CAP)
        with self.assertRaises(BenchError):
            model.node_parameters(low, cap)

    def test_swapped_pair_fails(self):
        low, cap = block_tables(self.folder, -35e-6, [0.1e-6] * 3, [9e-12, 7e-12, 6e-12], 69e-6, model.F_CAP)
        with self.assertRaises(BenchError):
            model.node_parameters(low, cap)

    def test_swapped_output_stage_fails(self):
        low, cap = block_tables(self.folder, 35e-6, [0.1e-6] * 3, [9e-12, 7e-12, 6e-12], -69e-6, model.F_CAP)
        with self.assertRaises(BenchError):
            model.node_parameters(low, cap)

    def test_missing_column_fails(self):
        write_table(self.folder, "model_low.txt", {"frequency": [1.0], "re_v1": [1.0]})
        write_table(self.folder, "model_cap.txt", {"frequency": [3e5], "re_v1": [1.0]})
        with self.assertRaises(BenchError):
            model.node_parameters(model.read_table(self.folder, "model_low.txt"), model.read_table(self.folder, "model_cap.txt"))


class RowsAt(Folder):
    def sweep(self, frequencies):
        write_table(self.folder, "model_blocks.txt", {"frequency": frequencies, "re_v1": [2.0, -3.0][:len(frequencies)]})
        return model.read_table(self.folder, "model_blocks.txt")

    def test_rows_by_frequency(self):
        low, cap = model.rows_at(self.sweep([model.F_LOW, model.F_CAP]), "model_blocks.txt", (model.F_LOW, model.F_CAP))
        self.assertEqual(low["re_v1"], [2.0])
        self.assertEqual(cap["re_v1"], [-3.0])
        self.assertEqual(cap["frequency"], [model.F_CAP])

    def test_rows_by_frequency_in_either_order(self):
        low, cap = model.rows_at(self.sweep([model.F_CAP, model.F_LOW]), "model_blocks.txt", (model.F_LOW, model.F_CAP))
        self.assertEqual(low["re_v1"], [-3.0])
        self.assertEqual(cap["re_v1"], [2.0])

    def test_middle_row_skipped(self):
        write_table(self.folder, "model_blocks.txt", {"frequency": [model.F_LOW, model.F_CAP / 2, model.F_CAP],
                                                      "re_v1": [2.0, 5.0, -3.0]})
        low, cap = model.rows_at(model.read_table(self.folder, "model_blocks.txt"), "model_blocks.txt",
                                 (model.F_LOW, model.F_CAP))
        self.assertEqual((low["re_v1"], cap["re_v1"]), ([2.0], [-3.0]))

    def test_frequency_off_the_sweep_fails(self):
        with self.assertRaises(BenchError):
            model.rows_at(self.sweep([model.F_LOW, 1.01 * model.F_CAP]), "model_blocks.txt", (model.F_LOW, model.F_CAP))

    def test_missing_row_fails(self):
        with self.assertRaises(BenchError):
            model.rows_at(self.sweep([model.F_LOW]), "model_blocks.txt", (model.F_LOW, model.F_CAP))

    def test_missing_frequency_column_fails(self):
        write_table(self.folder, "model_blocks.txt", {"re_v1": [2.0, -3.0]})
        with self.assertRaises(BenchError):
            model.rows_at(model.read_table(self.folder, "model_blocks.txt"), "model_blocks.txt", (model.F_LOW, model.F_CAP))


class ModelPoints(unittest.TestCase):
    def lines(self, fc, count=30):
        out = []
        for k in range(count):
            f = 1e4 * 10 ** (k / 10)
            out.append(f"point f_hz={f:.9e} mag_db={-10 * math.log10(1 + (f / fc) ** 2):.9e} phase_deg=0.0")
        return "\n".join(out + ["model/tb_rebrin.sv:93: $finish called at 123000 (1ps)"])

    def test_first_order_known_cutoff(self):
        fc = model.model_cutoff(model.model_points(self.lines(500e3)))
        self.assertAlmostEqual(fc / 500e3, 1, delta=0.01)

    def test_garbled_line_fails(self):
        with self.assertRaises(BenchError):
            model.model_points(self.lines(500e3).replace("mag_db=", "mag="))

    def test_nan_fails(self):
        text = self.lines(500e3).replace("phase_deg=0.0", "phase_deg=nan", 1)
        with self.assertRaises(BenchError):
            model.model_points(text)

    def test_short_sweep_fails(self):
        with self.assertRaises(BenchError):
            model.model_points(self.lines(500e3, count=5))


class Model(Folder):
    def test_cutoff_against_the_equations(self):
        # the cutoff of model/rebrin.sv in Icarus against the same state equations solved by hand
        points = model.model_points(model.run_model(PARAMS, self.folder))
        fc = model.model_cutoff(points)
        dc = ladder_response(PARAMS, 1.0)
        low, high = 100e3, 3e6
        for _ in range(60):
            mid = math.sqrt(low * high)
            if ladder_response(PARAMS, mid) / dc > 1 / math.sqrt(2):
                low = mid
            else:
                high = mid
        self.assertAlmostEqual(fc / low, 1, delta=0.003)
        # the passband: 2 k_out / (2 g + g_mix), as the equations give at dc
        self.assertAlmostEqual(points[0][1], 20 * math.log10(dc), delta=0.01)

    def test_high_range_doubles_the_cutoff(self):
        low = model.model_cutoff(model.model_points(model.run_model(PARAMS, self.folder)))
        high = model.model_cutoff(model.model_points(model.run_model(PARAMS, self.folder, range_hi=1,
                                                                     sweep=(10e3, 400e3, 4e6, 40))))
        self.assertAlmostEqual(high / low, 2, delta=0.05)

    def test_missing_simulator_fails(self):
        path = os.environ["PATH"]
        os.environ["PATH"] = self.folder
        try:
            with self.assertRaises(BenchError):
                model.run_model(PARAMS, self.folder)
            with self.assertRaises(BenchError):
                model.spice(self.folder, "empty", "* nothing\n.end\n")
        finally:
            os.environ["PATH"] = path

    def test_spice_error_fails(self):
        with self.assertRaises(BenchError):
            model.spice(self.folder, "broken", "* broken deck\nr1 a 0 nosuchmodel\n.op\n.end\n")


if __name__ == "__main__":
    unittest.main()
