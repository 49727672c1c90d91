"""Known answers, orders and bad inputs for the off bench's measurements (benches/off_measure.py)."""
import os
import struct
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import off_measure as off  # noqa: E402

CASES = os.path.join(HERE, "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def rawfile(names, rows):
    """An ngspice binary rawfile of a real transient with these variables and rows."""
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    for k, name in enumerate(names):
        header.append(f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}")
    body = b"".join(struct.pack("<" + "d" * len(row), *row) for row in rows)
    return ("\n".join(header) + "\nBinary:\n").encode() + body


class Flatten(unittest.TestCase):
    def test_known_netlist(self):
        circuits = off.read_subcircuits(read_case("off_flat.spice"))
        devices = off.flatten_mos(circuits, "top", ["vdd", "out", "0"], "xdut")
        self.assertEqual(sorted(devices), sorted([
            ("xdut.xp", "out", "vdd", "vdd"),
            ("xdut.xa.xm1", "out", "xdut.mid", "0"),
            ("xdut.xa.xm2", "xdut.mid", "out", "xdut.xa.inner"),
        ]))

    def test_unknown_cell_fails(self):
        circuits = off.read_subcircuits(read_case("off_unknown_cell.spice"))
        with self.assertRaises(off.OffError):
            off.flatten_mos(circuits, "top", ["vdd", "out", "0"], "xdut")

    def test_missing_ends_fails(self):
        with self.assertRaises(off.OffError):
            off.read_subcircuits(read_case("off_no_ends.spice"))

    def test_wrong_port_count_fails(self):
        circuits = off.read_subcircuits(read_case("off_flat.spice"))
        with self.assertRaises(off.OffError):
            off.flatten_mos(circuits, "top", ["vdd", "out"], "xdut")


class Raw(unittest.TestCase):
    NAMES = ["time", "v(a)", "v(b)", "vsense#branch"]
    ROWS = [(0.0, 1.0, 0.5, 1e-6), (1e-6, 2.0, -1.0, 2e-6), (2e-6, 3.0, 0.0, 3e-6)]

    def test_known_columns(self):
        names, columns = off.read_raw(rawfile(self.NAMES, self.ROWS))
        self.assertEqual(names, ["time", "v(a)", "v(b)", "i(vsense)"])
        self.assertEqual(list(columns["v(b)"]), [0.5, -1.0, 0.0])
        self.assertEqual(list(columns["i(vsense)"]), [1e-6, 2e-6, 3e-6])

    def test_truncated_fails(self):
        with self.assertRaises(off.OffError):
            off.read_raw(rawfile(self.NAMES, self.ROWS)[:-8])

    def test_no_binary_section_fails(self):
        with self.assertRaises(off.OffError):
            off.read_raw(b"Title: test\nNo. Variables: 2\nNo. Points: 1\n")

    def test_time_backwards_fails(self):
        with self.assertRaises(off.OffError):
            off.read_raw(rawfile(self.NAMES, [self.ROWS[1], self.ROWS[0]]))


class Stress(unittest.TestCase):
    # gate g over time, a source s and a drain d; vgs peaks at 3.1 with g below s, vgd at 2.0
    COLUMNS = {
        "v(g)": [0.0, 0.5, 0.2],
        "v(s)": [0.0, 3.6, 1.0],
        "v(d)": [2.0, 1.0, 0.0],
        "v(h)": [1.0, 1.0, 1.0],
    }

    def test_known_answer_and_sign(self):
        worst = off.gate_stress([("m1", "d", "g", "s")], self.COLUMNS)
        self.assertAlmostEqual(worst["vgs"][0], 3.1)
        self.assertAlmostEqual(worst["vgd"][0], 2.0)
        self.assertEqual((worst["vgs"][2], worst["vgd"][2]), (1, 0))

    def test_worst_in_either_order(self):
        small = ("m2", "h", "h", "0")      # vgs 1.0, vgd 0
        large = ("m1", "d", "g", "s")
        for devices in ([small, large], [large, small]):
            worst = off.gate_stress(devices, self.COLUMNS)
            self.assertAlmostEqual(worst["vgs"][0], 3.1)
            self.assertEqual(worst["vgs"][1], "m1")

    def test_ground_terminal(self):
        worst = off.gate_stress([("m3", "0", "s", "0")], self.COLUMNS)
        self.assertAlmostEqual(worst["vgs"][0], 3.6)
        self.assertAlmostEqual(worst["vgd"][0], 3.6)

    def test_missing_node_fails(self):
        with self.assertRaises(off.OffError):
            off.gate_stress([("m4", "d", "nowhere", "s")], self.COLUMNS)


class States(unittest.TestCase):
    def test_code_order(self):
        self.assertEqual(off.code_value([0, 1, 0, 0, 0, 1]), 17)
        self.assertEqual(off.code_value([1, 0, 0, 0, 1, 0]), 34)

    def test_levels(self):
        self.assertEqual(off.logic_level(2.3, 2.4, "x"), 1)
        self.assertEqual(off.logic_level(0.1, 2.4, "x"), 0)
        with self.assertRaises(off.OffError):
            off.logic_level(1.2, 2.4, "x")

    def test_balanced(self):
        self.assertTrue(off.balanced([0.01, -0.02, 0.0], 1e-6, 0.05, 5e-6))
        self.assertFalse(off.balanced([0.01, -0.2, 0.0], 1e-6, 0.05, 5e-6))
        self.assertFalse(off.balanced([0.01, 0.02, 0.0], -6e-6, 0.05, 5e-6))


class Crossing(unittest.TestCase):
    time = [k * 1e-9 for k in range(11)]

    def test_rising_known_answer(self):
        ramp = [0.2 * k for k in range(11)]
        self.assertAlmostEqual(off.crossing_time(self.time, ramp, 1.0, 0.0), 5e-9, delta=1e-12)

    def test_falling_and_the_start(self):
        fall = [2.0 - 0.2 * k for k in range(11)]
        self.assertAlmostEqual(off.crossing_time(self.time, fall, 0.5, 0.0), 7.5e-9, delta=1e-12)
        steps = [0, 2, 2, 0, 0, 2, 2, 2, 2, 2, 2]
        self.assertAlmostEqual(off.crossing_time(self.time, steps, 1.0, 3e-9), 4.5e-9, delta=1e-12)

    def test_no_crossing_fails(self):
        with self.assertRaises(off.OffError):
            off.crossing_time(self.time, [0.1] * 11, 1.0, 0.0)


class Command(unittest.TestCase):
    def run_bench(self, env):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder, **env)
            return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "off.py")], cwd=ROOT,
                                  capture_output=True, text=True, env=environment)

    def test_missing_inputs_fail(self):
        ran = self.run_bench({"SIGNOFF_HEADER": "/nonexistent/header.spice", "SIGNOFF_NETLIST": ""})
        self.assertNotEqual(ran.returncode, 0)
        self.assertEqual(ran.stdout.strip(), "")

    def test_garbled_netlist_fails(self):
        netlist = os.path.join(CASES, "off_no_ends.spice")
        ran = self.run_bench({"SIGNOFF_HEADER": netlist, "SIGNOFF_NETLIST": netlist})
        self.assertNotEqual(ran.returncode, 0)
        self.assertEqual(ran.stdout.strip(), "")


if __name__ == "__main__":
    unittest.main()
