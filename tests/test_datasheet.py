"""Known answers, orders and bad inputs for tools/datasheet.py."""
import os
import re
import shutil
import sys
import tempfile
import tomllib
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import datasheet  # noqa: E402
import master_figures as mf  # noqa: E402
from datasheet import DatasheetError, Reading, Source, Summary  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SCHEMATIC_CELLS = "* nrl_int\n.subckt nrl_int a b\nr1 a b 1k\n.ends nrl_int\n"
EXTRACTED_CELLS = "* nrl_int, extracted by Magic\n.subckt nrl_int a b\nr1 a b 1k\n.ends\n"
DAC_CELLS = "* tune_dac\n.subckt tune_dac a b\nr1 a b 1k\n.ends tune_dac\n"


def dac_table(scale=1.0):
    """A dac bench record whose IREFT over IREF follows scale times the code law."""
    lines = ["time iin ireft irefm idd"]
    for k in range(int(round(mf.DAC_PD[1] / 1e-7)) + 2):
        t = k * 1e-7
        code = min(max(int((t - mf.DAC_T0) / mf.DAC_HOLD - 1e-9), 0), mf.CODES - 1)
        out = 1e-6 * scale * mf.dac_law(code)
        lines.append(f"{t:.12e} 1e-06 {out:.12e} {out:.12e} {3 * out:.12e}")
    return "\n".join(lines) + "\n"


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_folder(self, bench, where, log=None, cells=SCHEMATIC_CELLS, name="post.log"):
        folder = os.path.join(self.folder, "spec", bench, where)
        write(os.path.join(folder, "cells.spice"), cells)
        if log is not None:
            write(os.path.join(folder, name), log)
        return folder

    def source(self, netlist="schematic"):
        return Source(self.folder, netlist, "S1")


class Values(Folder):
    def path(self, text):
        path = os.path.join(self.folder, "values.csv")
        write(path, text)
        return path

    def test_known_answer(self):
        entries = datasheet.read_values(self.path(
            "row,where,value,unit,netlist\ncutoff_lo,tt,675.409,kHz,schematic\ncutoff_ratio,ss_hot,2.02734,,schematic\n"))
        self.assertEqual(entries[("cutoff_lo", "tt")], (675.409, "kHz"))
        self.assertEqual(entries[("cutoff_ratio", "ss_hot")], (2.02734, ""))
        self.assertEqual(len(entries), 2)

    def test_mismatch_sample_named_as_its_run_folder(self):
        entries = datasheet.read_values(self.path(
            "row,where,value,unit,netlist\ncutoff_ratio_mc,tt sample 12,2.0173,,schematic\n"))
        self.assertEqual(entries[("cutoff_ratio_mc", "tt_sample_12")], (2.0173, ""))

    def test_failed_step_command_is_a_reason(self):
        # the step bench is a command bench: its failure is a line of benches/step.py
        path = os.path.join(self.folder, "command.log")
        write(path, "step.py: step_b: ngspice: timestep too small; see step_b.log\n")
        figures, reasons = datasheet.read_figures(path)
        self.assertEqual((figures, len(reasons)), ({}, 1))

    def test_missing_file_fails(self):
        with self.assertRaises(DatasheetError):
            datasheet.read_values(os.path.join(self.folder, "values.csv"))

    def test_garbled_inputs_fail(self):
        for text in ("row,where,value\ncutoff_lo,tt,675\n",
                     "row,where,value,unit,netlist\ncutoff_lo,tt,six hundred,kHz,schematic\n",
                     "row,where,value,unit,netlist\ncutoff_lo,tt,675,kHz\n",
                     "row,where,value,unit,netlist\ncutoff_lo,tt,nan,kHz,schematic\n",
                     "row,where,value,unit,netlist\ncutoff_lo,tt,1,kHz,schematic\ncutoff_lo,tt,2,kHz,schematic\n"):
            with self.subTest(text=text), self.assertRaises(DatasheetError):
                datasheet.read_values(self.path(text))


class Figures(Folder):
    def test_known_answer_and_reasons(self):
        path = os.path.join(self.folder, "post.log")
        write(path, "gain_lo_db = 51.4155\n\npost.py intgain: on_hi: the output does not return to idle after a step\n"
                    "gain_hi_db = 0\nnode_offset_lo_mv = -0.022\n")
        figures, reasons = datasheet.read_figures(path)
        self.assertEqual(figures, {"gain_lo_db": 51.4155, "gain_hi_db": 0.0, "node_offset_lo_mv": -0.022})
        self.assertEqual(len(reasons), 1)

    def test_missing_file_fails(self):
        with self.assertRaises(DatasheetError):
            datasheet.read_figures(os.path.join(self.folder, "post.log"))

    def test_garbled_lines_fail(self):
        path = os.path.join(self.folder, "post.log")
        for text in ("fc_lo_khz 675.4\n", "fc_lo_khz = six\n", "fc_lo_khz = nan\n", "Traceback (most recent call last):\n"):
            write(path, text)
            with self.subTest(text=text), self.assertRaises(DatasheetError):
                datasheet.read_figures(path)


class Extremes(unittest.TestCase):
    def summary(self, values):
        readings = {where: Reading(value) for where, value in zip(CORNERS, values)}
        return Summary(readings, readings["tt"])

    def test_least_typical_greatest_in_both_orders(self):
        for values in ([675.4, 651.3, 536.8, 837.3, 683.5], [675.4, 837.3, 683.5, 651.3, 536.8]):
            with self.subTest(values=values):
                least, typ, greatest = datasheet.cells(self.summary(values))
                where_least = CORNERS[values.index(536.8)]
                where_greatest = CORNERS[values.index(837.3)]
                self.assertEqual(least, f"536.8 ({where_least})")
                self.assertEqual(typ, "675.4")
                self.assertEqual(greatest, f"837.3 ({where_greatest})")

    def test_negative_values_keep_their_sign(self):
        least, _, greatest = datasheet.cells(self.summary([-74.4, -76.5, -73.5, -75.0, -74.0]))
        self.assertEqual(least, "-76.5 (ss_cold)")
        self.assertEqual(greatest, "-73.5 (ss_hot)")

    def test_verdict_against_either_bound(self):
        self.assertEqual(datasheet.verdict(self.summary([675, 651, 536, 837, 683]), 490, 910), "met")
        self.assertEqual(datasheet.verdict(self.summary([675, 651, 480, 920, 683]), 490, 910),
                         "missed at ss_hot, ff_cold")
        # a THD of -30 dB against a -40 dB maximum is a miss, whatever its sign suggests
        self.assertEqual(datasheet.verdict(self.summary([-74, -30, -73, -75, -74]), None, -40), "missed at ss_cold")

    def test_limit_text(self):
        self.assertEqual(datasheet.limit_text({"min": 490, "max": 910}), "490 to 910")
        self.assertEqual(datasheet.limit_text({"min": 24}), "≥ 24")
        self.assertEqual(datasheet.limit_text({"max": -40}), "≤ -40")
        self.assertEqual(datasheet.limit_text({"min": 50, "stretch": True}), "≥ 50 (stretch)")


class Gaps(Folder):
    def test_reasons_for_a_missing_figure(self):
        self.run_folder("step", "tt")
        self.run_folder("step", "ss_hot", "settle_us = 2.789\nlatched = 0\n")
        self.run_folder("intgain", "tt", "post.py intgain: on_lo: no ac gain\ngain_lo_db = 0\ngain_hi_db = 51.4\n")
        source = self.source()
        self.assertEqual(source.reading("step", "settle_us", "tt").status, datasheet.RUN_FAILED)
        self.assertEqual(source.reading("step", "settle_us", "ff_cold").status, datasheet.NOT_RUN)
        self.assertEqual(source.reading("step", "idd_ua", "ss_hot").status, datasheet.NOT_MEASURED)
        self.assertEqual(source.reading("step", "latched", "ss_hot").value, 0.0)
        self.assertTrue(source.reading("intgain", "gain_lo_db", "tt").status.startswith("did not count"))
        self.assertEqual(source.reading("intgain", "gain_hi_db", "tt").value, 51.4)

    def test_missing_figures_never_print_as_zero(self):
        self.run_folder("step", "tt")
        self.run_folder("step", "ss_hot", "settle_us = 2.789\n")
        source = self.source()
        for figure in ("settle_us", "idd_ua"):
            summary = datasheet.summarise(source, "step", figure, CORNERS)
            shown = datasheet.cells(summary)
            self.assertNotIn("0", [text.split()[0] for text in shown])
            status = datasheet.verdict(summary, None, 5)
            self.assertIn("not", status)
            self.assertIn(shown[1], (datasheet.RUN_FAILED,))
        least, typ, greatest = datasheet.cells(datasheet.summarise(source, "step", "idd_ua", CORNERS))
        self.assertEqual((least, greatest), (datasheet.NOT_MEASURED, datasheet.NOT_MEASURED))

    def test_a_source_that_did_not_run(self):
        source = Source(os.path.join(self.folder, "absent"), "extracted", "E1")
        summary = datasheet.summarise(source, "ac", "fc_lo_khz", CORNERS)
        self.assertEqual(datasheet.cells(summary), (datasheet.NOT_RUN,) * 3)
        self.assertEqual(datasheet.verdict(summary, 490, 910), datasheet.NOT_RUN)

    def test_mismatch_samples(self):
        self.run_folder("ac", "tt", "fc_ratio = 2.027\n")
        for n, value in ((1, 2.031), (2, 1.992), (3, 2.048)):
            self.run_folder("ac", f"tt_sample_{n}", f"fc_ratio = {value}\n")
        summary = datasheet.summarise(self.source(), "ac", "fc_ratio", ["tt"], samples=4)
        self.assertEqual(datasheet.cells(summary), ("1.992 (sample 2)", "2.027", "2.048 (sample 3)"))
        self.assertIn("sample 4: not run", datasheet.verdict(summary, 1.9, 2.1))

    def test_command_bench_log(self):
        self.run_folder("model", "tt", "model.py: vvp: failed\n", cells=EXTRACTED_CELLS, name="command.log")
        reading = self.source("extracted").reading("model", "fc_err_pct", "tt")
        self.assertIsNone(reading.value)
        self.assertIn("model.py: vvp: failed", reading.status)

    def test_command_bench_note_beside_its_figures(self):
        self.run_folder("off", "tt", "off.py: 905 devices; largest vgs on xdut.xi1.x22 at 457.88 us\nvgs_max_v = 3.143\nlatched = 0\n",
                        cells=EXTRACTED_CELLS, name="command.log")
        self.assertAlmostEqual(self.source("extracted").reading("off", "vgs_max_v", "tt").value, 3.143)
        self.assertEqual(self.source("extracted").reading("off", "latched", "tt").value, 0)


class CrossCheck(Folder):
    ROWS = [{"name": "cutoff_lo", "figure": "ac.fc_lo_khz", "min": 490, "max": 910, "unit": "kHz"}]

    def check(self, values, log):
        self.run_folder("ac", "tt", log)
        write(os.path.join(self.folder, "spec", "values.csv"), "row,where,value,unit,netlist\n" + values)
        datasheet.cross_check(self.source(), self.ROWS, CORNERS)

    def test_equal_values_pass(self):
        self.check("cutoff_lo,tt,675.409,kHz,schematic\n", "fc_lo_khz = 675.409\n")

    def test_a_factor_of_two_fails(self):
        with self.assertRaises(DatasheetError):
            self.check("cutoff_lo,tt,1350.82,kHz,schematic\n", "fc_lo_khz = 675.409\n")

    def test_another_unit_fails(self):
        with self.assertRaises(DatasheetError):
            self.check("cutoff_lo,tt,0.675409,MHz,schematic\n", "fc_lo_khz = 675.409\n")

    def test_a_value_without_its_figure_fails(self):
        with self.assertRaises(DatasheetError):
            self.check("cutoff_lo,tt,675.409,kHz,schematic\n", "fc_hi_khz = 1369\n")

    def test_a_row_in_no_limits_file_fails(self):
        with self.assertRaises(DatasheetError):
            self.check("cutoff_hi,tt,1369,kHz,schematic\n", "fc_lo_khz = 675.409\n")

    def test_a_run_without_values_fails(self):
        self.run_folder("ac", "tt", "fc_lo_khz = 675.409\n")
        with self.assertRaises(DatasheetError):
            datasheet.cross_check(self.source(), self.ROWS, CORNERS)


class Netlist(Folder):
    def test_extracted_column_refuses_a_schematic_run(self):
        self.run_folder("ac", "tt", "fc_lo_khz = 675\n", cells=SCHEMATIC_CELLS)
        with self.assertRaises(DatasheetError):
            self.source("extracted").reading("ac", "fc_lo_khz", "tt")

    def test_schematic_column_refuses_an_extracted_run(self):
        self.run_folder("ac", "tt", "fc_lo_khz = 675\n", cells=EXTRACTED_CELLS)
        with self.assertRaises(DatasheetError):
            self.source("schematic").reading("ac", "fc_lo_khz", "tt")

    def test_a_run_without_its_cells_fails(self):
        write(os.path.join(self.folder, "spec", "ac", "tt", "post.log"), "fc_lo_khz = 675\n")
        with self.assertRaises(DatasheetError):
            self.source().reading("ac", "fc_lo_khz", "tt")

    def test_a_bench_without_a_drawn_cell_reads_in_either_column(self):
        self.run_folder("dac", "tt", "s17 = 0.9994\n", cells=DAC_CELLS)
        for netlist in ("schematic", "extracted"):
            self.assertAlmostEqual(self.source(netlist).reading("dac", "s17", "tt").value, 0.9994)

    def test_a_filter_bench_without_a_drawn_cell_fails(self):
        self.run_folder("ac", "tt", "fc_lo_khz = 675\n", cells=DAC_CELLS)
        with self.assertRaises(DatasheetError):
            self.source("extracted").reading("ac", "fc_lo_khz", "tt")

    def test_a_dac_run_holding_a_drawn_cell_fails(self):
        self.run_folder("dac", "tt", "s17 = 0.9994\n", cells=EXTRACTED_CELLS + DAC_CELLS)
        with self.assertRaises(DatasheetError):
            self.source("extracted").reading("dac", "s17", "tt")

    def test_stale_cells(self):
        with open(os.path.join(ROOT, "cells", "int2.spice")) as handle:
            cell = handle.read()
        self.assertEqual(datasheet.stale_cells("* int2\n" + cell, set()), set())
        changed = re.sub(r"w=\S+", "w=1u", cell, count=1)
        self.assertNotEqual(changed, cell)
        self.assertEqual(datasheet.stale_cells("* int2\n" + changed, set()), {"int2"})


class Records(Folder):
    HEADER = "f_hz mag_db phase_deg group_delay_ns\n"

    def test_absent_folder_is_not_run(self):
        records = datasheet.read_records(os.path.join(self.folder, "absent"), CORNERS)
        self.assertIsNone(records)
        gaps = {}
        lines = datasheet.record_lines(records, CORNERS, gaps, "M1", self.folder)
        self.assertTrue(all("| not run | not run | not run |" in line for line in lines))

    def test_group_delay_known_answer(self):
        write(os.path.join(self.folder, "tt_lo.txt"),
              self.HEADER + "1e4 5.39 -1.7 230.0\n3e5 5.2 -60 310.5\n6e5 2 -150 402.25\n1e6 -10 -230 250.0\n")
        write(os.path.join(self.folder, "ss_hot_lo.txt"),
              self.HEADER + "1e4 5.3 -2 290.0\n3e5 4.9 -80 510.0\n6e5 -1 -190 380.0\n")
        records = datasheet.read_records(self.folder, CORNERS)
        self.assertEqual(datasheet.group_delay(records[("tt", "lo")]), (230.0, 402.25, 6e5))
        gaps = {}
        lines = datasheet.record_lines(records, CORNERS, gaps, "M1", self.folder)
        self.assertIn("| 402.2 (tt) | 402.2 | 510 (ss_hot) |", lines[1])
        self.assertIn("ss_cold, ff_cold, ff_hot: not run", lines[1])
        self.assertIn("| not run | not run | not run |", lines[2])

    def test_garbled_records_fail(self):
        write(os.path.join(self.folder, "tt_lo.txt"), self.HEADER + "1e4 5.39 -1.7\n")
        with self.assertRaises(DatasheetError):
            datasheet.read_records(self.folder, CORNERS)

    def test_record_without_group_delay_fails(self):
        write(os.path.join(self.folder, "tt_lo.txt"), "f_hz mag_db phase_deg\n1e4 5.39 -1.7\n")
        with self.assertRaises(DatasheetError):
            datasheet.read_records(self.folder, CORNERS)

    def test_other_records_are_not_read_as_responses(self):
        write(os.path.join(self.folder, "step_tt_lo.txt"), "t_us out_ua\n0 0\n1 1.8\n")
        write(os.path.join(self.folder, "tt_lo.txt"), self.HEADER + "1e4 5.39 -1.7 230\n")
        self.assertEqual(list(datasheet.read_records(self.folder, CORNERS)), [("tt", "lo")])


class DesignRows(Folder):
    def test_rows_of_the_configuration(self):
        rows = datasheet.read_design_rows(datasheet.DESIGN_ROWS["rebrin"])
        limits = {row["figure"]: (row.get("min"), row.get("max")) for row in rows}
        self.assertEqual(limits["intgain.cancel_lo_pct"], (50, 75))
        self.assertEqual(limits["ac.delta_hi_v"], (0.6, 0.95))
        self.assertEqual(limits["ac.vgd_max_v"], (None, 3.3))

    def test_a_design_row_passes_the_cross_check_only_when_read(self):
        rows = datasheet.read_design_rows(datasheet.DESIGN_ROWS["rebrin"])
        self.run_folder("ac", "tt", "vgd_max_v = 2.6674\n")
        write(os.path.join(self.folder, "spec", "values.csv"),
              "row,where,value,unit,netlist\ngate_drain,tt,2.6674,V,schematic\n")
        datasheet.cross_check(self.source(), CrossCheck.ROWS + rows, CORNERS)
        with self.assertRaises(DatasheetError):
            datasheet.cross_check(self.source(), CrossCheck.ROWS, CORNERS)

    def test_garbled_rows_fail(self):
        path = os.path.join(self.folder, "config.toml")
        for text in ('[[spec]]\nname = "a"\nfigure = "ac.delta_lo_v"\nmin = 0.6\n',
                     '[[spec]]\nname = "a"\nfigure = "delta_lo_v"\nmin = 0.6\nabout = "x"\n',
                     '[[spec]]\nname = "a"\nfigure = "ac.delta_lo_v"\nabout = "x"\n'):
            write(path, text)
            with self.subTest(text=text), self.assertRaises(DatasheetError):
                datasheet.read_design_rows(path)
        with self.assertRaises(DatasheetError):
            datasheet.read_design_rows(os.path.join(self.folder, "absent.toml"))


class Spread(Folder):
    """The lone integrator's spread under the integrator gain rows (make intgain-spread)."""

    def make(self, count=40, unbalanced=(), tipped=()):
        for k in range(1, count + 1):
            if k in unbalanced:
                log = "post.py intgain: the integrator sits -129.7 mV off the filter's node level\n"
            else:
                low = 0 if k in tipped else (38.0 if k == 5 else 56.0 if k == 9 else 45.0)
                log = ("post.py intgain: on_lo: the output does not return to idle after a step\n" if k in tipped
                       else "") + f"gain_lo_db = {low}\ngain_hi_db = 50\n"
            folder = self.run_folder("intgain", f"tt_sample_{k}", log, cells=EXTRACTED_CELLS)
            write(os.path.join(folder, "intgain_ac.txt"),
                  "re_on_lo im_on_lo re_on_hi im_on_hi re_off_lo im_off_lo re_off_hi im_off_hi\n"
                  "-316 0 -316 0 -140 0 -140 0\n")
        return datasheet.Spread(self.folder, "X1", 40)

    def test_known_spread_beside_the_row(self):
        spread = self.make(unbalanced=(1, 2, 3), tipped=(4,))
        line = datasheet.spread_line(spread, "lo", "dB", {}, "rebrin:int_gain_lo")
        fields = [field.strip() for field in line.split("|")]
        self.assertEqual(fields[4:7], ["38", "45.11", "56"])
        self.assertIn("3 of 40 samples hold no balanced state alone and 1 more tip", fields[9])
        self.assertEqual(fields[8], "X1")

    def test_absent_run_is_not_run_and_a_gap(self):
        spread = datasheet.Spread(os.path.join(self.folder, "absent"), "X1", 40)
        gaps = {}
        line = datasheet.spread_line(spread, "hi", "dB", gaps, "rebrin:int_gain_hi")
        self.assertEqual(line.count(datasheet.NOT_RUN), 4)
        self.assertTrue(gaps)

    def test_short_run_fails(self):
        with self.assertRaises(DatasheetError):
            self.make(count=39)

    def test_schematic_samples_fail(self):
        self.make()
        write(os.path.join(self.folder, "spec", "intgain", "tt_sample_7", "cells.spice"), SCHEMATIC_CELLS)
        with self.assertRaises(DatasheetError):
            datasheet.Spread(self.folder, "X1", 40)


class Blocks(Folder):
    """The off state, the DAC and the master as tables of the project's rows and the figures beside them."""

    def rows(self):
        return datasheet.read_design_rows(datasheet.DESIGN_ROWS["rebrin"])

    def test_every_design_row_in_one_table(self):
        rows = self.rows()
        _, others = datasheet.block_tables(rows, CORNERS, self.source(), self.source("extracted"), {})
        claimed = [item for items in datasheet.BLOCK_TABLES.values() for item in items if isinstance(item, str)]
        self.assertEqual(len(claimed), len(set(claimed)))
        self.assertEqual(sorted(claimed + [row["name"] for row in others]), sorted(row["name"] for row in rows))
        self.assertIn("master_supply", claimed)
        self.assertIn("gate_drain", [row["name"] for row in others])

    def test_unknown_or_repeated_row_fails(self):
        saved = datasheet.BLOCK_TABLES
        try:
            for tables in ({"off_table": ["off_sleep"]}, {"off_table": ["off_current"], "dac_table": ["off_current"]}):
                datasheet.BLOCK_TABLES = tables
                with self.subTest(tables=tables), self.assertRaises(DatasheetError):
                    datasheet.block_tables(self.rows(), CORNERS, self.source(), self.source("extracted"), {})
        finally:
            datasheet.BLOCK_TABLES = saved

    def test_row_and_figure_from_command_and_post_logs(self):
        for corner, supply, period in (("tt", 146.2, 3.498), ("ff_cold", 149.7, 2.861), ("ss_hot", 142.0, 4.335)):
            self.run_folder("master", corner, f"p17_us = {period}\nidd_master_ua = {supply}\n", cells=EXTRACTED_CELLS,
                            name="command.log")
        self.run_folder("dac", "tt", "s0 = 0.7097\n", cells=DAC_CELLS)
        tables, _ = datasheet.block_tables(self.rows(), CORNERS, Source(os.path.join(self.folder, "absent"),
                                                                        "schematic", "S1"),
                                           self.source("extracted"), {})
        master = "\n".join(tables["master_table"])
        self.assertIn("| ≤ 150 | extracted | 142 (ss_hot) | 146.2 | 149.7 (ff_cold) | uA | S1 |", master)
        self.assertIn("| – | extracted | 2.861 (ff_cold) | 3.498 | 4.335 (ss_hot) | us | S1 |", master)
        supply = [line for line in tables["master_table"] if "| ≤ 150 | extracted |" in line][0]
        self.assertIn("met where measured (3 of 5)", supply)
        dac = [line for line in tables["dac_table"] if "| 0.7097 |" in line][0]
        self.assertIn("| no drawn cell |", dac)

    def test_tuning_curves_known_answer(self):
        self.run_folder("dac", "tt", "s17 = 1\n", cells=DAC_CELLS)
        write(os.path.join(self.folder, "spec", "dac", "tt", "dac_tran.txt"), dac_table())
        self.run_folder("dac", "ss_hot", "s17 = 1.01\n", cells=DAC_CELLS)
        write(os.path.join(self.folder, "spec", "dac", "ss_hot", "dac_tran.txt"), dac_table(1.01))
        self.run_folder("master", "tt", "fc0_khz = 540\nfc17_khz = 670\nfc63_khz = 950\n", cells=EXTRACTED_CELLS,
                        name="command.log")
        self.run_folder("master", "ff_cold", "fc17_khz = 830\n", cells=EXTRACTED_CELLS, name="command.log")
        ratios, cutoffs, bad = datasheet.tuning_curves(self.source("extracted"), CORNERS)
        self.assertEqual([corner for corner, _ in ratios], ["tt", "ss_hot"])
        self.assertEqual(len(ratios[0][1]), 64)
        self.assertAlmostEqual(ratios[0][1][0], 83 / 117, places=6)
        self.assertAlmostEqual(ratios[0][1][63], 209 / 117, places=6)
        self.assertAlmostEqual(ratios[1][1][17], 1.01, places=6)
        self.assertEqual([(corner, reference) for corner, reference, _ in cutoffs], [("tt", 670.0)])
        for found, expected in zip(cutoffs[0][2], (540 / 670, 1.0, 950 / 670)):
            self.assertAlmostEqual(found, expected, places=12)
        self.assertIn("ff_cold", [corner for corners in bad.values() for corner in corners])
        svg = datasheet.tuning_svg(self.source("extracted"), CORNERS, "abc1234")
        self.assertIn("tt, fc / fc(17)", svg)
        self.assertIn("ss_hot, s(c)", svg)
        self.assertNotIn("ff_cold, s(c)", svg)
        self.assertIn("tt 670 kHz", svg)

    def test_no_tuning_run_is_a_placeholder(self):
        svg = datasheet.tuning_svg(Source(os.path.join(self.folder, "absent"), "extracted", "E1"), CORNERS, "abc1234")
        self.assertIn("no dac or master run", svg)

    def test_garbled_dac_table_fails(self):
        self.run_folder("dac", "tt", "s17 = 1\n", cells=DAC_CELLS)
        write(os.path.join(self.folder, "spec", "dac", "tt", "dac_tran.txt"),
              "time iin ireft irefm idd\n0 1e-6 x 1 1\n")
        with self.assertRaises(DatasheetError):
            datasheet.tuning_curves(self.source("extracted"), CORNERS)


class Area(unittest.TestCase):
    def test_area_or_its_absence(self):
        gaps = {}
        absent = datasheet.area_lines(None, "E2", gaps)
        self.assertTrue(all("| not run |" in line for line in absent))
        report = {"verdict": "PARTIAL", "figures": {"int2.area_um2": 30156.3},
                  "checks": {"drc": {"items": [{"name": "int2", "status": "pass"}]},
                             "lvs": {"items": [{"name": "int2", "status": "fail"}]}}}
        partial = datasheet.area_lines(report, "E2", gaps)
        self.assertIn("| not measured |", partial[0])
        self.assertIn("| 30156 |", partial[1])
        self.assertIn("DRC pass, LVS fail", partial[1])


class Template(unittest.TestCase):
    def test_placeholders_must_match(self):
        self.assertEqual(datasheet.fill("a {{x}} b", {"x": "1"}), "a 1 b")
        with self.assertRaises(DatasheetError):
            datasheet.fill("a {{x}} {{y}}", {"x": "1"})
        with self.assertRaises(DatasheetError):
            datasheet.fill("a {{x}}", {"x": "1", "y": "2"})


class Clip(unittest.TestCase):
    def test_a_line_leaving_the_box(self):
        pieces = datasheet.clip([(0, 0), (2, 2), (4, 0)], (0, 4, 0, 1))
        self.assertEqual(pieces, [[(0, 0), (1.0, 1.0)], [(3.0, 1.0), (4, 0)]])


class Generated(unittest.TestCase):
    """The whole generator with no run present: every row is listed, and nothing reads as a number."""

    def test_every_row_without_runs(self):
        folder = tempfile.mkdtemp()
        try:
            absent = os.path.join(folder, "absent")
            status = datasheet.main(["datasheet.py", "--schematic", absent, "--schematic-int2", absent,
                                     "--extracted", absent, "--extracted-int2", absent, "--records", absent,
                                     "--spread", absent, "--out", folder])
            self.assertEqual(status, 0)
            with open(os.path.join(folder, "datasheet.md")) as handle:
                text = handle.read()
            self.assertTrue(text.startswith("<!-- Generated by tools/datasheet.py"))
            for config in ("rebrin", "int2"):
                with open(os.path.join(ROOT, "signoff", f"{config}.limits.toml"), "rb") as handle:
                    for row in tomllib.load(handle)["spec"]:
                        self.assertIn(f"`{config}:{row['name']}`", text)
            for row in datasheet.read_design_rows(datasheet.DESIGN_ROWS["rebrin"]):
                self.assertIn(f"`rebrin:{row['name']}`", text[text.index("## Design rows"):])
            for name in ("int_gain_lo", "int_gain_hi", "int2_gain_lo"):
                row = text[text.index(f"`{name.startswith('int2') and 'int2' or 'rebrin'}:{name}`"):]
                self.assertIn("judged without mismatch", row.splitlines()[0])
                self.assertIn("extracted nrl_int alone, mismatch", row.splitlines()[2])
            table = text[text.index("## Specification"):text.index("## Further figures")]
            for line in table.splitlines():
                if line.startswith("| `"):
                    fields = [field.strip() for field in line.split("|")]
                    self.assertEqual(fields[5], "not run", line)
                    self.assertIn(fields[4], ("not run", "–"), line)
                    self.assertIn(fields[6], ("not run", "–"), line)
            for section, table in (("## Off state", "off_table"), ("## Tuning DAC", "dac_table"),
                                   ("## Master oscillator", "master_table")):
                part = text[text.index(section):]
                part = part[:part.index("\n## ", 1)]
                for item in datasheet.BLOCK_TABLES[table]:
                    self.assertIn(f"`rebrin:{item}`" if isinstance(item, str) else item[0], part)
            for name in ("response.png", "step.png", "thd.png", "tuning.png"):
                self.assertGreater(os.path.getsize(os.path.join(folder, name)), 1000)
        finally:
            shutil.rmtree(folder)


if __name__ == "__main__":
    unittest.main()
