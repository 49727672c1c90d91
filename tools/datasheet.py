#!/usr/bin/env python3
"""Rebrin's datasheet (doc/datasheet.md) and its curves, from the runs that the build leaves.

    python3 tools/datasheet.py [--schematic build/schematic] [--schematic-int2 build/schematic_int2]
                               [--extracted build/signoff/rebrin] [--extracted-int2 build/signoff/int2]
                               [--records build/model_records] [--plots extracted|schematic] [--out doc]

The prose is tools/datasheet_template.md. Every row of signoff/rebrin.limits.toml and
signoff/int2.limits.toml is read from the bench logs of each run folder (post.log, or command.log
for a command bench) and checked against the run's spec/values.csv. A run or figure that is absent
is printed as such, never as a number. A garbled log, table or values.csv stops the script with a
message and exit status 1.
"""
import argparse
import contextlib
import csv
import hashlib
import io
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from post import SPREAD_SAMPLES, STEP_UP, BenchError, intgain_spread, read_table  # noqa: E402
from master_figures import CODES, dac_sweep  # noqa: E402

TEMPLATE = os.path.join(ROOT, "tools", "datasheet_template.md")
LIMITS = {"rebrin": os.path.join(ROOT, "signoff", "rebrin.limits.toml"),
          "int2": os.path.join(ROOT, "signoff", "int2.limits.toml")}
DESIGN_ROWS = {"rebrin": os.path.join(ROOT, "signoff", "rebrin.toml")}
TYPICAL = "tt"
DRAWN = ("nrl_int", "int2")
# benches whose netlist holds no drawn cell (the dac alone with its shifters and two bias trees): their
# runs are the same in either column
UNDRAWN_BENCHES = ("dac",)

NOT_RUN = "not run"
RUN_FAILED = "not measured (run failed)"
NOT_MEASURED = "not measured"


class DatasheetError(Exception):
    pass


# readers

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    """Entries of a spec/values.csv: {(row, where): (value, unit)}."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    entries = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, _ = fields
        # signoff names a mismatch sample "tt sample 3"; its run folder is tt_sample_3
        where = re.sub(r"^(\w+) sample (\d+)$", r"\1_sample_\2", where)
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: '{value}' is not a number")
        if math.isnan(number_value) or math.isinf(number_value) or not row or not where:
            raise DatasheetError(f"{path}: line {number} is garbled")
        if (row, where) in entries:
            raise DatasheetError(f"{path}: line {number} repeats {row} at {where}")
        entries[(row, where)] = (number_value, unit)
    return entries


FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)$")
REASON_PREFIXES = ("post.py ", "model.py: ", "off.py: ", "master.py: ", "step.py: ")
# the off bench's summary of what it read, beside its figures, is no reason
NOTE_LINE = re.compile(r"^off\.py: \d+ devices; ")


def read_figures(path):
    """Figures ("name = number") and the benches' reasons ("post.py ...") of one run's log."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    figures = {}
    reasons = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.strip()
            if not line or NOTE_LINE.match(line):
                continue
            if line.startswith(REASON_PREFIXES):
                reasons.append(line)
                continue
            match = FIGURE_LINE.match(line)
            if not match:
                raise DatasheetError(f"{path}: line {number} is neither a figure nor a reason: '{line}'")
            name, value = match.groups()
            try:
                figures[name] = float(value)
            except ValueError:
                raise DatasheetError(f"{path}: line {number}: '{value}' is not a number")
            if math.isnan(figures[name]):
                raise DatasheetError(f"{path}: line {number}: {name} is nan")
    return figures, reasons


RECORD_COLUMNS = ("f_hz", "mag_db", "phase_deg", "group_delay_ns")


def read_records(folder, corners):
    """Model records {(corner, range): columns} of the files CORNER_lo.txt and CORNER_hi.txt, or None
    when the folder is absent. A corner or range without its file is left out, and shows as not run."""
    if not os.path.isdir(folder):
        return None
    records = {}
    for corner in corners:
        for band in ("lo", "hi"):
            name = f"{corner}_{band}.txt"
            if not os.path.isfile(os.path.join(folder, name)):
                continue
            try:
                table = read_table(folder, name)
            except BenchError as error:
                raise DatasheetError(f"{folder}/{name}: {error}")
            for key in RECORD_COLUMNS:
                if key not in table:
                    raise DatasheetError(f"{folder}/{name}: no column {key}")
            records[(corner, band)] = table
    return records


def group_delay(table):
    """Group delay at the lowest frequency and its peak, in ns, with the peak's frequency in Hz."""
    freq, delay = table["f_hz"], table["group_delay_ns"]
    peak = max(range(len(delay)), key=lambda i: delay[i])
    return delay[0], delay[peak], freq[peak]


# one figure at one place

class Reading:
    """A figure's value, or the plain words that say why there is none."""

    def __init__(self, value=None, status=""):
        if (value is None) == (not status):
            raise ValueError("a reading holds either a value or a status")
        self.value = value
        self.status = status

    def __repr__(self):
        return f"Reading({self.value!r}, {self.status!r})"


class Source:
    """One run folder as signoff leaves it (FOLDER/spec/BENCH/WHERE/post.log), with its netlist kind."""

    def __init__(self, folder, netlist, key):
        self.folder = folder
        self.netlist = netlist      # "schematic" or "extracted"
        self.key = key              # the run's name in the datasheet's runs table
        self.spec = os.path.join(folder, "spec")
        self.run = os.path.isdir(self.spec)
        self.logs = {}
        self.stale = set()
        self.checked = set()

    def values(self):
        path = os.path.join(self.spec, "values.csv")
        if not os.path.isfile(path):
            raise DatasheetError(f"{path}: missing, so the run did not finish")
        return read_values(path)

    def log(self, bench, where):
        """(figures, reasons) of one run, or a status string."""
        key = (bench, where)
        if key not in self.logs:
            folder = os.path.join(self.spec, bench, where)
            if not os.path.isdir(folder):
                self.logs[key] = NOT_RUN
            else:
                self.check_netlist(folder, bench)
                for name in ("post.log", "command.log"):
                    if os.path.isfile(os.path.join(folder, name)):
                        self.logs[key] = read_figures(os.path.join(folder, name))
                        break
                else:
                    self.logs[key] = RUN_FAILED
        return self.logs[key]

    def reading(self, bench, name, where):
        if not self.run:
            return Reading(status=NOT_RUN)
        log = self.log(bench, where)
        if isinstance(log, str):
            return Reading(status=log)
        figures, reasons = log
        if name not in figures:
            return Reading(status=f"{NOT_MEASURED} ({reasons[0]})" if reasons else NOT_MEASURED)
        # post.py prints 0 for an integrator gain that did not count, with its reason
        if figures[name] == 0 and reasons:
            return Reading(status=f"did not count ({'; '.join(reasons)})")
        return Reading(figures[name])

    def check_netlist(self, folder, bench):
        """The run's drawn cells must be extracted or schematic as this source says; notes stale cells."""
        path = os.path.join(folder, "cells.spice")
        if not os.path.isfile(path):
            raise DatasheetError(f"{path}: missing, so the run's netlist is unknown")
        with open(path) as handle:
            text = handle.read()
        extracted = set(re.findall(r"^\* (\w+), extracted by Magic", text, re.M))
        drawn = [cell for cell in DRAWN if re.search(rf"^\.subckt {cell}\b", text, re.M | re.I)]
        if self.netlist == "extracted" and not drawn and bench not in UNDRAWN_BENCHES:
            raise DatasheetError(f"{path}: holds neither nrl_int nor int2")
        if drawn and bench in UNDRAWN_BENCHES:
            raise DatasheetError(f"{path}: holds {', '.join(drawn)}, which bench {bench} does not")
        for cell in drawn:
            if (cell in extracted) != (self.netlist == "extracted"):
                raise DatasheetError(f"{path}: {cell} is not {self.netlist}, as the run given for that column")
        deck = os.path.join(folder, "run.sp")
        if os.path.isfile(deck):
            with open(deck) as handle:
                text += "\n" + handle.read()
        self.stale |= stale_cells(text, extracted)
        self.checked.add(folder)


def subcircuits(text, skip=()):
    """Normalised lines of each subcircuit: no comments, blank lines or case, one space between fields."""
    cells = {}
    current = None
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.lower().split()
        if fields[0] == ".subckt":
            current = fields[1]
            cells[current] = []
        if current is None:
            continue
        cells[current].append(".ends" if fields[0] == ".ends" else " ".join(fields))
        if fields[0] == ".ends":
            current = None
    return {name: lines for name, lines in cells.items() if name not in skip}


def project_cells():
    cells = {}
    folder = os.path.join(ROOT, "cells")
    for name in sorted(os.listdir(folder)):
        if name.endswith(".spice"):
            with open(os.path.join(folder, name)) as handle:
                cells.update(subcircuits(handle.read()))
    return cells


_PROJECT_CELLS = None


def stale_cells(text, extracted):
    """Schematic subcircuits of a run that differ from cells/*.spice now."""
    global _PROJECT_CELLS
    if _PROJECT_CELLS is None:
        _PROJECT_CELLS = project_cells()
    found = subcircuits(text, skip={name.lower() for name in extracted})
    return {name for name, lines in found.items() if name in _PROJECT_CELLS and _PROJECT_CELLS[name] != lines}


def cross_check(source, rows, corners):
    """Every value that signoff tabulated must be the one in the bench's log."""
    if not source.run:
        return
    by_name = {row["name"]: row for row in rows}
    for (name, where), (value, unit) in source.values().items():
        if name not in by_name:
            raise DatasheetError(f"{source.spec}/values.csv: row {name} is in no limits file")
        row = by_name[name]
        if unit != row.get("unit", ""):
            raise DatasheetError(f"{source.spec}/values.csv: {name} in {unit or 'no unit'}, "
                                 f"the limits file says {row.get('unit') or 'no unit'}")
        bench, figure = row["figure"].split(".", 1)
        reading = source.reading(bench, figure, where)
        if reading.value is None:
            raise DatasheetError(f"{source.spec}/values.csv: {name} at {where} is {value:g}, "
                                 f"but {bench}/{where} gives {reading.status}")
        if abs(reading.value - value) > 1e-5 * abs(value) + 1e-12:
            raise DatasheetError(f"{source.spec}/values.csv: {name} at {where} is {value:g}, "
                                 f"{bench}/{where} printed {reading.value:g}")


# least, typical and greatest

class Summary:
    def __init__(self, readings, typical):
        """readings: {where: Reading} in the order wanted; typical: a Reading or None."""
        measured = [(where, r.value) for where, r in readings.items() if r.value is not None]
        self.count = len(measured)
        self.expected = len(readings)
        self.least = min(measured, key=lambda item: item[1]) if measured else None
        self.greatest = max(measured, key=lambda item: item[1]) if measured else None
        self.typical = typical
        self.gaps = {}
        for where, reading in readings.items():
            if reading.value is None:
                self.gaps.setdefault(reading.status, []).append(where)
        self.readings = readings

    def status_everywhere(self):
        """The one reason when nothing was measured for the same reason everywhere, else ''."""
        if self.count == 0 and len(self.gaps) == 1:
            return next(iter(self.gaps))
        return ""


def summarise(source, bench, figure, corners, samples=0):
    if samples:
        places = [f"{TYPICAL}_sample_{n}" for n in range(1, samples + 1)]
    else:
        places = list(corners)
    readings = {where: source.reading(bench, figure, where) for where in places}
    typical = source.reading(bench, figure, TYPICAL) if (samples or TYPICAL in corners) else None
    return Summary(readings, typical)


def fmt(value):
    if abs(value) >= 1000:
        return f"{value:.0f}"
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def place(where):
    match = re.match(r"^\w+_sample_(\d+)$", where)
    return f"sample {match.group(1)}" if match else where


def gap_text(gaps, places=()):
    """Places without a value, by reason; all of places at once are named as such."""
    parts = []
    for status, wheres in gaps.items():
        if len(places) > 1 and len(wheres) == len(places):
            names = f"all {len(wheres)} {'samples' if '_sample_' in wheres[0] else 'corners'}"
        else:
            names = ", ".join(place(w) for w in wheres)
        parts.append(f"{names}: {status}")
    return "; ".join(parts)


def cells(summary):
    """Min, Typ and Max columns of one summary."""
    everywhere = summary.status_everywhere()
    if everywhere and summary.typical is None:
        return everywhere, everywhere, everywhere
    if summary.typical is None:
        typ = "–"
    elif summary.typical.value is None:
        typ = summary.typical.status
    else:
        typ = fmt(summary.typical.value)
    if summary.expected == 1 and summary.typical is not None:
        return "–", typ, "–"
    if summary.count == 0:
        missing = summary.status_everywhere() or NOT_MEASURED
        return missing, typ, missing
    least = f"{fmt(summary.least[1])} ({place(summary.least[0])})"
    greatest = f"{fmt(summary.greatest[1])} ({place(summary.greatest[0])})"
    return least, typ, greatest


def verdict(summary, low=None, high=None, stretch=False):
    """met, missed (where), or what is missing, in words."""
    everywhere = summary.status_everywhere()
    if everywhere:
        return everywhere
    missed = [where for where, r in summary.readings.items() if r.value is not None
              and ((low is not None and r.value < low) or (high is not None and r.value > high))]
    words = []
    if missed:
        words.append("missed at " + ", ".join(place(w) for w in missed))
    elif summary.count and not summary.gaps:
        samples = "_sample_" in next(iter(summary.readings))
        words.append(f"met in all {summary.count} samples" if samples else "met")
    elif summary.count:
        words.append(f"met where measured ({summary.count} of {summary.expected})")
    if summary.gaps:
        words.append(gap_text(summary.gaps, list(summary.readings)))
    text = "; ".join(words)
    return text + " (stretch)" if stretch else text


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{fmt(low)} to {fmt(high)}"
    elif low is not None:
        text = f"≥ {fmt(low)}"
    else:
        text = f"≤ {fmt(high)}"
    return text + " (stretch)" if row.get("stretch") else text


# the datasheet's tables

def read_limits(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = [corner["name"] for corner in limits.get("corner", [])]
    rows = limits.get("spec", [])
    if TYPICAL not in corners or not rows:
        raise DatasheetError(f"{path}: no typical corner or no [[spec]] row")
    for row in rows:
        if "." not in row.get("figure", "") or ("min" not in row and "max" not in row):
            raise DatasheetError(f"{path}: row {row.get('name')} has no BENCH.FIGURE or no limit")
    return corners, rows


def read_design_rows(path):
    """The project's own [[spec]] rows of a configuration, beside the rows of the limits file it includes."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing")
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for row in rows:
        if "." not in row.get("figure", "") or ("min" not in row and "max" not in row) or "about" not in row:
            raise DatasheetError(f"{path}: row {row.get('name')} has no BENCH.FIGURE, no limit or no about")
    return rows


def table(lines):
    header = "| Parameter | Limit | Netlist | Min | Typ (tt) | Max | Unit | Run | Status |"
    return "\n".join([header, "|---|---|---|---|---|---|---|---|---|"] + lines)


def netlist_label(netlist, bench):
    """The Netlist column: a bench with no drawn cell runs the same schematics in either run."""
    return "no drawn cell" if bench in UNDRAWN_BENCHES else netlist


def table_line(parameter, limit, netlist, summary, unit, run, status):
    least, typ, greatest = cells(summary)
    return f"| {parameter} | {limit} | {netlist} | {least} | {typ} | {greatest} | {unit} | {run} | {status} |"


MODEL_COLUMN = {"ac.fc_lo_khz": "model.fc_model_khz"}

# integrator gain rows, judged without mismatch: the range of the same integrator alone over the
# mismatch samples of make intgain-spread (int2 holds the same nrl_int, and C2 plays no part at DC)
MISMATCH_SPREAD = {"intgain.gain_lo_db": "lo", "intgain.gain_hi_db": "hi", "int2gain.gain_lo_db": "lo"}
SPREAD_NOTE = ("; judged without mismatch, since a lone integrator's gain is set by mismatch: see the line "
               "below it")


def spec_lines(config, rows, corners, schematic, extracted, gaps, spread=None):
    lines = []
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        row_corners = row.get("corners", corners)
        samples = row.get("samples", 0)
        unit = row.get("unit", "")
        parameter = f"`{config}:{row['name']}` {row['about']}"
        if samples:
            parameter += f" (min and max over {samples} mismatch samples, typ without mismatch)"
        if row["figure"] in MISMATCH_SPREAD:
            parameter += SPREAD_NOTE
        columns = []
        if bench == "model":
            columns.append(("model against extracted", extracted))
        else:
            columns += [("schematic", schematic), ("extracted", extracted)]
        for netlist, source in columns:
            summary = summarise(source, bench, figure, row_corners, samples)
            status = verdict(summary, row.get("min"), row.get("max"), row.get("stretch", False))
            note_gaps(gaps, source, f"{config}:{row['name']}", summary)
            lines.append(table_line(parameter, limit_text(row), netlist_label(netlist, bench), summary, unit,
                                    source.key, status))
            parameter = ""
        if row["figure"] in MODEL_COLUMN and not samples:
            model_bench, model_figure = MODEL_COLUMN[row["figure"]].split(".", 1)
            summary = summarise(extracted, model_bench, model_figure, row_corners)
            status = summary.status_everywhere() or gap_text(summary.gaps, list(summary.readings))
            note_gaps(gaps, extracted, f"{config}:{row['name']} (model)", summary)
            lines.append(table_line("", "–", "model", summary, unit, extracted.key, status))
        if row["figure"] in MISMATCH_SPREAD and spread is not None:
            lines.append(spread_line(spread, MISMATCH_SPREAD[row["figure"]], unit, gaps, f"{config}:{row['name']}"))
    return lines


class Spread:
    """The figures of post.py intgain_spread over one make intgain-spread run, or why there are none."""

    BENCH = "intgain"

    def __init__(self, folder, key, samples):
        self.source = Source(folder, "extracted", key)
        self.key = key
        self.figures = None
        self.status = NOT_RUN
        if not self.source.run:
            return
        # each sample's cells must be the extracted nrl_int, as for any extracted run
        for n in range(1, samples + 1):
            self.source.log(self.BENCH, f"{TYPICAL}_sample_{n}")
        quiet = io.StringIO()
        try:
            with contextlib.redirect_stderr(quiet):
                self.figures = dict(intgain_spread(os.path.join(self.source.spec, self.BENCH)))
        except BenchError as error:
            raise DatasheetError(f"{self.source.spec}: {error}")
        self.status = ""


def spread_line(spread, band, unit, gaps, name):
    netlist = "extracted nrl_int alone, mismatch"
    if spread.figures is None:
        gaps.setdefault((netlist, spread.key), []).append(f"{name} (alone, mismatch): {spread.status}")
        return (f"|  | – | {netlist} | {spread.status} | {spread.status} | {spread.status} | {unit} | "
                f"{spread.key} | {spread.status} |")
    figures = spread.figures
    samples = int(figures["samples"])
    unbalanced = int(figures["unbalanced"])
    tipped = int(figures[f"tipped_{band}"])
    words = (f"not a limit: {unbalanced} of {samples} samples hold no balanced state alone and {tipped} more "
             f"tip; the others are Min to Max, mean in Typ")
    if f"gain_{band}_min_db" not in figures:
        return f"|  | – | {netlist} | – | – | – | {unit} | {spread.key} | {words} |"
    return (f"|  | – | {netlist} | {fmt(figures[f'gain_{band}_min_db'])} | {fmt(figures[f'gain_{band}_mean_db'])} | "
            f"{fmt(figures[f'gain_{band}_max_db'])} | {unit} | {spread.key} | {words} |")


# further figures: (parameter, BENCH.FIGURE, unit)
FURTHER = [
    ("High-range -3 dB cutoff", "ac.fc_hi_khz", "kHz"),
    ("Passband gain, low range: I(OUTP) - I(OUTN) over the Norton input current, at the lowest frequency of the ac "
     "sweep", "ac.passband_lo_db", "dB"),
    ("Output noise, low range: differential output current from 1 kHz to the cutoff (.noise)", "dr.noise_na", "nA rms"),
    ("Largest 200 kHz input meeting -40 dB THD, low range", "dr.max_input_ua", "uA peak"),
    ("Idle supply current, low range (step bench, after power-up)", "step.idd_ua", "uA"),
    ("Idle supply current, low range (ac bench)", "ac.idd_lo_ua", "uA"),
    ("Idle supply current, high range (ac bench)", "ac.idd_hi_ua", "uA"),
    ("Integrator DC gain with the NRL off, low range", "intgain.gain_off_lo_db", "dB"),
    ("Integrator DC gain with the NRL off, high range", "intgain.gain_off_hi_db", "dB"),
]


# the off state and the tuning blocks, a table each: the project's rows (a name in signoff/rebrin.toml)
# and the figures that the same benches print beside them (parameter, BENCH.FIGURE, unit)
BLOCK_TABLES = {
    "off_table": [
        "off_current",
        ("Supply current with IREF absent, PD low (VDD and VDDD pins)", "off.idd_iref_off_ua", "uA"),
        ("Output current with PD high (OUTP and OUTN together)", "off.out_off_ua", "uA"),
        ("Supply current running, before PD, high range (VDD and VDDD pins)", "off.idd_on_ua", "uA"),
        "off_gate_source",
        "off_gate_drain",
        "off_restart",
        "off_shifter_follow",
        "off_shifter_delay",
        "off_vddd_absent",
        ("Code the shifters hold with VDDD absent (T5..T0 at 46 before)", "off.default_code", ""),
        ("Always-on rail VL, running", "off.vl_v", "V"),
        ("Switched supply VDDI with PD high", "off.vddi_off_v", "V"),
    ],
    "dac_table": [
        "dac_monotonic",
        "dac_fc_step",
        ("Largest step of IREFT between neighbouring codes", "dac.step_pct", "%"),
        ("Worst DNL of IREFT", "dac.dnl_lsb", "LSB"),
        "dac_reset_code",
        ("s(0), IREFT over IREF at code 0 (law: 0.7094)", "dac.s0", ""),
        ("s(17), at the reset code (law: 1)", "dac.s17", ""),
        ("s(63) (law: 1.7863)", "dac.s63", ""),
        ("Largest departure of s(c) from the law (83 + 2 c) / 117", "dac.law_err_pct", "%"),
        ("IREFM against IREFT, largest over the codes", "dac.irefm_track_pct", "%"),
        ("The DAC's own supply current, largest over the codes", "dac.own_idd_ua", "uA"),
        ("Supply current with PD high (DAC, shifters and two bias trees)", "dac.pd_idd_ua", "uA"),
    ],
    "master_table": [
        "master_product",
        "master_delay",
        "master_delay_shift",
        "master_supply",
        "master_off",
        ("Period P at code 17", "master.p17_us", "us"),
        ("Period P at code 0", "master.p0_us", "us"),
        ("Period P at code 63", "master.p63_us", "us"),
        ("Filter's low-range cutoff at code 17, TEN low", "master.fc17_khz", "kHz"),
        ("Filter's low-range cutoff at code 0", "master.fc0_khz", "kHz"),
        ("Filter's low-range cutoff at code 63", "master.fc63_khz", "kHz"),
        ("Comparator delay t_d at code 17", "master.td_ns", "ns"),
        ("IREFM against IREFT while the master runs, largest over the three codes", "master.irefm_track_pct", "%"),
    ],
}


def block_tables(design_rows, corners, schematic, extracted, gaps):
    """{placeholder: lines} of BLOCK_TABLES, and the design rows that no block table holds."""
    by_name = {row["name"]: row for row in design_rows}
    claimed = set()
    tables = {}
    for key, items in BLOCK_TABLES.items():
        lines = []
        for item in items:
            if isinstance(item, str):
                if item not in by_name:
                    raise DatasheetError(f"table {key}: no row {item} in {DESIGN_ROWS['rebrin']}")
                if item in claimed:
                    raise DatasheetError(f"table {key}: row {item} is in another table too")
                claimed.add(item)
                lines += spec_lines("rebrin", [by_name[item]], corners, schematic, extracted, gaps)
            else:
                lines += further_lines([item], corners, schematic, extracted, gaps)
        tables[key] = lines
    return tables, [row for row in design_rows if row["name"] not in claimed]


def further_lines(figures, corners, schematic, extracted, gaps):
    lines = []
    for parameter, name, unit in figures:
        bench, figure = name.split(".", 1)
        text = parameter
        for netlist, source in (("schematic", schematic), ("extracted", extracted)):
            summary = summarise(source, bench, figure, corners)
            status = summary.status_everywhere() or gap_text(summary.gaps, list(summary.readings))
            if name == "dr.max_input_ua":
                bound = [w for w in corners if source.reading("dr", "max_input_is_bound", w).value == 1]
                if bound:
                    status = "; ".join(filter(None, [status, "a lower bound at " + ", ".join(bound)]))
            note_gaps(gaps, source, name, summary)
            lines.append(table_line(text, "–", netlist_label(netlist, bench), summary, unit, source.key, status))
            text = ""
    return lines


def record_lines(records, corners, gaps, key, folder):
    lines = []
    if records is None:
        gaps[("model", key)] = [f"every group delay: {NOT_RUN} ({os.path.relpath(folder, ROOT)} is absent)"]
    for band, words in (("lo", "low range"), ("hi", "high range")):
        for index, parameter in ((0, f"Group delay at the lowest recorded frequency, {words}"),
                                 (1, f"Peak group delay, {words}")):
            readings = {}
            for corner in corners:
                if records is None:
                    readings[corner] = Reading(status=NOT_RUN)
                elif (corner, band) not in records:
                    readings[corner] = Reading(status=NOT_RUN)
                else:
                    readings[corner] = Reading(group_delay(records[(corner, band)])[index])
            summary = Summary(readings, readings.get(TYPICAL))
            status = summary.status_everywhere() or gap_text(summary.gaps, list(summary.readings))
            if summary.gaps and records is not None:
                gaps.setdefault(("model", key), []).append(
                    f"{parameter.lower()}: {gap_text(summary.gaps, list(summary.readings))}")
            lines.append(table_line(parameter, "–", "model", summary, "ns", key, status))
    return lines


def area_lines(report, key, gaps):
    lines = []
    for cell in DRAWN:
        name = f"{cell}.area_um2"
        if report is None:
            reading = Reading(status=NOT_RUN)
        elif name not in report.get("figures", {}):
            reading = Reading(status=NOT_MEASURED)
        else:
            reading = Reading(float(report["figures"][name]))
        summary = Summary({TYPICAL: reading}, reading)
        if reading.value is None:
            gaps.setdefault(("layout", key), []).append(f"{name}: {reading.status}")
        status = reading.status or ", ".join(f"{check.upper()} {check_status(report, check, cell)}"
                                             for check in ("drc", "lvs"))
        lines.append(table_line(f"Area of the drawn {cell}", "–", "layout", summary, "um²", key, status))
    return lines


def check_status(report, check, cell):
    """A drawn cell's status in one check of a report.json (pass, fail, ...), or not run."""
    for item in report.get("checks", {}).get(check, {}).get("items", []):
        if item.get("name") == cell:
            return item.get("status", NOT_MEASURED)
    return NOT_RUN


def note_gaps(gaps, source, name, summary):
    if not summary.gaps:
        return
    if not source.run:
        gaps.setdefault((source.netlist, source.key), [])
        return
    gaps.setdefault((source.netlist, source.key), []).append(f"{name}: {gap_text(summary.gaps, list(summary.readings))}")


def gaps_text(gaps, sources):
    if not gaps:
        return "Every figure above was measured."
    lines = []
    for (netlist, key), items in gaps.items():
        source = sources.get(key)
        if source is not None and not source.run:
            lines.append(f"- Run {key} ({netlist}): no bench ran ({os.path.relpath(source.spec, ROOT)} is absent), "
                         "so every bench figure of it is missing.")
            continue
        lines.append(f"- Run {key} ({netlist}):")
        lines += [f"  - {item}" for item in items]
    return "\n".join(lines)


# runs

def git(*args):
    try:
        done = subprocess.run(["git", "-C", ROOT] + list(args), capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(args)}: {error}")
    return done.stdout.rstrip("\n")


def commit_text():
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "cells", "benches", "model", "signoff", "tools/layout.py",
                  "tools/ladder.py")
    paths = sorted({line[3:] for line in changed.splitlines() if line.strip()})
    if paths:
        return f"{commit}, with uncommitted changes in {', '.join(paths)}"
    return commit


def read_report(folder):
    path = os.path.join(folder, "report.json")
    if not os.path.isfile(path):
        return None
    try:
        with open(path) as handle:
            report = json.load(handle)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}")
    if "verdict" not in report or not isinstance(report.get("figures", {}), dict):
        raise DatasheetError(f"{path}: no verdict or no figures")
    return report


def stale_inputs(report):
    """Project sources whose content differs from what the report's run read (sha256).

    Built files are left out: a GDS written again holds a new date, so its hash changes with
    the same drawing."""
    stale = []
    for path, digest in (report or {}).get("inputs", {}).items():
        if path.startswith("build/"):
            continue
        full = os.path.join(ROOT, path)
        if not os.path.isfile(full):
            stale.append(f"{path} (absent now)")
            continue
        with open(full, "rb") as handle:
            if hashlib.sha256(handle.read()).hexdigest() != digest:
                stale.append(path)
    return stale


def runs_text(runs, commit):
    lines = ["| Run | Made by | Netlist | Folder | Verdict | Cells against this version |", "|---|---|---|---|---|---|"]
    for key, made_by, netlist, folders, report, sources in runs:
        present = [f for f in folders if os.path.isdir(f)]
        if not present:
            check = NOT_RUN
        elif not sources and not report:
            check = "–"
        else:
            stale = set()
            checked = 0
            for source in sources:
                stale |= source.stale
                checked += len(source.checked)
            stale_files = stale_inputs(report)
            if stale or stale_files:
                check = "differ: " + ", ".join(sorted(stale) + stale_files) + " (run before the change)"
            elif checked or report:
                check = "equal"
            else:
                check = "no run folder read"
        verdict_text = report["verdict"] if report else "–"
        shown = ", ".join(os.path.relpath(f, ROOT) for f in folders)
        lines.append(f"| {key} | {made_by} | {netlist} | {shown} | {verdict_text} | {check} |")
    return "\n".join(lines) + f"\n\nThe runs are cited at commit {commit}, from which this datasheet was generated."


# plots

COLORS = {"tt": "#000000", "ss_cold": "#1f5fbf", "ss_hot": "#c0392b", "ff_cold": "#138d75", "ff_hot": "#d68910"}
WIDTH, HEIGHT = 800, 500
LEFT, RIGHT, TOP, BOTTOM = 80, 190, 30, 95


def nice_step(span, count=6):
    raw = span / count
    power = 10 ** math.floor(math.log10(raw))
    for factor in (1, 2, 2.5, 5, 10):
        if factor * power >= raw:
            return factor * power
    return 10 * power


def clip(points, box):
    """Pieces of a polyline inside box = (x0, x1, y0, y1), cut at its edges (Liang-Barsky)."""
    x0, x1, y0, y1 = box
    pieces, current = [], []
    for (ax, ay), (bx, by) in zip(points, points[1:]):
        dx, dy = bx - ax, by - ay
        low, high = 0.0, 1.0
        inside = True
        for p, q in ((-dx, ax - x0), (dx, x1 - ax), (-dy, ay - y0), (dy, y1 - ay)):
            if p == 0:
                if q < 0:
                    inside = False
                    break
                continue
            t = q / p
            if p < 0:
                low = max(low, t)
            else:
                high = min(high, t)
        if not inside or low > high:
            if current:
                pieces.append(current)
                current = []
            continue
        start = (ax + low * dx, ay + low * dy)
        end = (ax + high * dx, ay + high * dy)
        if not current:
            current = [start]
        current.append(end)
        if high < 1.0:
            pieces.append(current)
            current = []
    if current:
        pieces.append(current)
    return pieces


def escape(text):
    return text.replace("&", "&amp;").replace("<", "&lt;").replace(">", "&gt;")


class Plot:
    """A line plot as SVG: linear or log x, linear y, grid, legend and a caption."""

    def __init__(self, title, xlabel, ylabel, xrange, yrange, log_x=False):
        self.title, self.xlabel, self.ylabel = title, xlabel, ylabel
        self.xrange, self.yrange, self.log_x = xrange, yrange, log_x
        self.series = []
        self.caption = []

    def add(self, label, xs, ys, color, dash="", marker=False):
        self.series.append((label, list(xs), list(ys), color, dash, marker))

    def tx(self, x):
        a, b = self.xrange
        if self.log_x:
            x, a, b = math.log10(x), math.log10(a), math.log10(b)
        return LEFT + (x - a) / (b - a) * (WIDTH - LEFT - RIGHT)

    def ty(self, y):
        a, b = self.yrange
        return HEIGHT - BOTTOM - (y - a) / (b - a) * (HEIGHT - TOP - BOTTOM)

    def xticks(self):
        a, b = self.xrange
        if not self.log_x:
            step = nice_step(b - a)
            first = math.ceil(a / step) * step
            return [(first + k * step, True) for k in range(int((b - first) / step + 1e-9) + 1)]
        ticks = []
        for decade in range(math.floor(math.log10(a)), math.ceil(math.log10(b)) + 1):
            for digit in range(1, 10):
                x = digit * 10 ** decade
                if a * (1 - 1e-9) <= x <= b * (1 + 1e-9):
                    ticks.append((x, digit == 1))
        return ticks

    def svg(self, xname=None):
        out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}">',
               "<!-- generated by tools/datasheet.py -->",
               f'<rect x="0" y="0" width="{WIDTH}" height="{HEIGHT}" fill="#ffffff" fill-opacity="1"/>']
        font = 'font-family="DejaVu Sans" fill="#000000" fill-opacity="1"'
        x_left, x_right = LEFT, WIDTH - RIGHT
        y_top, y_bottom = TOP, HEIGHT - BOTTOM

        def line(ax, ay, bx, by, color, width=1.0, dash=""):
            extra = f' stroke-dasharray="{dash}"' if dash else ""
            return (f'<path d="M{ax:.1f} {ay:.1f} L{bx:.1f} {by:.1f}" fill="none" stroke="{color}" '
                    f'stroke-opacity="1" stroke-width="{width}"{extra}/>')

        for x, major in self.xticks():
            px = self.tx(x)
            out.append(line(px, y_top, px, y_bottom, "#d0d0d0" if major else "#ececec"))
            if major:
                out.append(line(px, y_bottom, px, y_bottom + 5, "#000000"))
                out.append(f'<text x="{px:.1f}" y="{y_bottom + 20}" font-size="13" text-anchor="middle" {font}>'
                           f"{escape((xname or fmt)(x))}</text>")
        low, high = self.yrange
        step = nice_step(high - low)
        y = math.ceil(low / step) * step
        while y <= high + 1e-9 * step:
            py = self.ty(y)
            out.append(line(x_left, py, x_right, py, "#d0d0d0"))
            out.append(line(x_left - 5, py, x_left, py, "#000000"))
            out.append(f'<text x="{x_left - 8}" y="{py + 4:.1f}" font-size="13" text-anchor="end" {font}>{fmt(y)}</text>')
            y += step
        out.append(f'<rect x="{x_left}" y="{y_top}" width="{x_right - x_left}" height="{y_bottom - y_top}" '
                   f'fill="none" stroke="#000000" stroke-opacity="1" stroke-width="1"/>')
        box = (self.xrange[0], self.xrange[1], self.yrange[0], self.yrange[1])
        for label, xs, ys, color, dash, marker in self.series:
            points = [(x, y) for x, y in zip(xs, ys)]
            if self.log_x:
                box_points = [(math.log10(x), y) for x, y in points]
                lbox = (math.log10(box[0]), math.log10(box[1]), box[2], box[3])
                pieces = [[(10 ** x, y) for x, y in piece] for piece in clip(box_points, lbox)]
            else:
                pieces = clip(points, box)
            for piece in pieces:
                text = " ".join(f"{self.tx(x):.1f},{self.ty(y):.1f}" for x, y in piece)
                extra = f' stroke-dasharray="{dash}"' if dash else ""
                out.append(f'<polyline points="{text}" fill="none" stroke="{color}" stroke-opacity="1" '
                           f'stroke-width="1.6"{extra}/>')
            if marker:
                for x, y in points:
                    if box[0] <= x <= box[1] and box[2] <= y <= box[3]:
                        out.append(f'<circle cx="{self.tx(x):.1f}" cy="{self.ty(y):.1f}" r="3.5" fill="{color}" '
                                   f'fill-opacity="1" stroke="{color}" stroke-opacity="1"/>')
        legend_y = y_top + 10
        for label, _, _, color, dash, _ in self.series:
            if not label:
                continue
            out.append(line(x_right + 12, legend_y, x_right + 40, legend_y, color, 1.6, dash))
            out.append(f'<text x="{x_right + 46}" y="{legend_y + 4}" font-size="12" {font}>{escape(label)}</text>')
            legend_y += 20
        out.append(f'<text x="{(x_left + x_right) / 2:.0f}" y="{y_top - 10}" font-size="15" text-anchor="middle" '
                   f"{font}>{escape(self.title)}</text>")
        out.append(f'<text x="{(x_left + x_right) / 2:.0f}" y="{y_bottom + 42}" font-size="14" text-anchor="middle" '
                   f"{font}>{escape(self.xlabel)}</text>")
        middle = (y_top + y_bottom) / 2
        # imagemagick's own svg renderer drops text under rotate(angle cx cy)
        out.append(f'<text x="0" y="0" font-size="14" text-anchor="middle" '
                   f'transform="translate(22,{middle:.0f}) rotate(-90)" {font}>{escape(self.ylabel)}</text>')
        for k, text in enumerate(self.caption):
            y = HEIGHT - 10 - 15 * (len(self.caption) - 1 - k)
            out.append(f'<text x="10" y="{y}" font-size="11" {font}>{escape(text)}</text>')
        out.append("</svg>")
        return "\n".join(out) + "\n"


def hertz(x):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if x >= scale:
            return f"{fmt(x / scale)} {unit}"
    return f"{fmt(x)} Hz"


def placeholder(title, reason, caption):
    """A plot's frame with the reason that it holds no curve, so that no older curve stays in its place."""
    font = 'font-family="DejaVu Sans" fill-opacity="1"'
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}">',
           "<!-- generated by tools/datasheet.py -->",
           f'<rect x="0" y="0" width="{WIDTH}" height="{HEIGHT}" fill="#ffffff" fill-opacity="1"/>',
           f'<rect x="{LEFT}" y="{TOP}" width="{WIDTH - LEFT - RIGHT}" height="{HEIGHT - TOP - BOTTOM}" fill="none" '
           f'stroke="#000000" stroke-opacity="1" stroke-width="1"/>',
           f'<text x="{(WIDTH + LEFT - RIGHT) / 2:.0f}" y="{TOP - 10}" font-size="15" text-anchor="middle" '
           f'fill="#000000" {font}>{escape(title)}</text>',
           f'<text x="{(WIDTH + LEFT - RIGHT) / 2:.0f}" y="{HEIGHT / 2:.0f}" font-size="16" text-anchor="middle" '
           f'fill="#c0392b" {font}>{escape(reason)}</text>']
    for k, text in enumerate(caption):
        y = HEIGHT - 10 - 15 * (len(caption) - 1 - k)
        out.append(f'<text x="10" y="{y}" font-size="11" fill="#000000" {font}>{escape(text)}</text>')
    return "\n".join(out + ["</svg>"]) + "\n"


def good_runs(source, bench, corners):
    """Corners whose run printed its figures, and the others with the reason."""
    good, bad = [], {}
    for corner in corners:
        log = source.log(bench, corner) if source.run else NOT_RUN
        if isinstance(log, str):
            bad.setdefault(log, []).append(corner)
        elif log[1] or not log[0]:
            bad.setdefault(NOT_MEASURED, []).append(corner)
        else:
            good.append(corner)
    return good, bad


def caption(source, commit, bad):
    lines = [f"{source.netlist.capitalize()} netlist, run {source.key} ({os.path.relpath(source.spec, ROOT)}), "
             f"commit {commit.split(',')[0]}. Generated by tools/datasheet.py."]
    if bad:
        lines.append("Not drawn: " + gap_text(bad))
    return lines


def response_svg(source, corners, commit):
    good, bad = good_runs(source, "ac", corners)
    title = "Magnitude response, both ranges, five corners"
    if not good:
        return placeholder(title, f"no ac run in {os.path.relpath(source.spec, ROOT)}", caption(source, commit, bad))
    plot = Plot(title, "frequency", "I(OUTP) - I(OUTN) over input current (dB)", (1e4, 1e7), (-60, 10), log_x=True)
    for corner in good:
        try:
            mag = read_table(os.path.join(source.spec, "ac", corner), "ac_mag.txt")
        except BenchError as error:
            raise DatasheetError(f"{source.spec}/ac/{corner}: {error}")
        for key in ("frequency", "lo_db", "hi_db"):
            if key not in mag:
                raise DatasheetError(f"{source.spec}/ac/{corner}/ac_mag.txt: no column {key}")
        plot.add(f"{corner}, low", mag["frequency"], mag["lo_db"], COLORS.get(corner, "#555555"))
        plot.add(f"{corner}, high", mag["frequency"], mag["hi_db"], COLORS.get(corner, "#555555"), dash="7,4")
    plot.caption = caption(source, commit, bad)
    return plot.svg(xname=hertz)


# from 2 us before the step to 16 us after it, on the step bench's own timeline
STEP_WINDOW_US = (STEP_UP * 1e6 - 2, STEP_UP * 1e6 + 16)


def step_svg(source, corners, commit):
    good, bad = good_runs(source, "step", corners)
    title = f"Response to a 1 uA Norton step at {STEP_UP * 1e6:g} us, low range"
    if not good:
        return placeholder(title, f"no step run in {os.path.relpath(source.spec, ROOT)}", caption(source, commit, bad))
    curves = []
    for corner in good:
        try:
            tran = read_table(os.path.join(source.spec, "step", corner), "step_a.txt")
        except BenchError as error:
            raise DatasheetError(f"{source.spec}/step/{corner}: {error}")
        for key in ("time", "out_a"):
            if key not in tran:
                raise DatasheetError(f"{source.spec}/step/{corner}/step_a.txt: no column {key}")
        picked = [(t * 1e6, v * 1e6) for t, v in zip(tran["time"], tran["out_a"])
                  if STEP_WINDOW_US[0] <= t * 1e6 <= STEP_WINDOW_US[1]]
        if len(picked) < 10:
            raise DatasheetError(f"{source.spec}/step/{corner}/step_a.txt: no samples from "
                                 f"{STEP_WINDOW_US[0]:g} to {STEP_WINDOW_US[1]:g} us")
        curves.append((corner, picked))
    top = max(v for _, picked in curves for _, v in picked)
    bottom = min(v for _, picked in curves for _, v in picked)
    step = nice_step(top - bottom + 0.2, 5)
    plot = Plot(title, "time (us)", "I(OUTP) - I(OUTN), filter a (uA)", STEP_WINDOW_US,
                (math.floor((bottom - 0.1) / step) * step, math.ceil((top + 0.1) / step) * step))
    for corner, picked in curves:
        plot.add(corner, [t for t, _ in picked], [v for _, v in picked], COLORS.get(corner, "#555555"))
    plot.caption = caption(source, commit, bad)
    return plot.svg()


THD_POINTS = (("thd", "thd_db", 1.0), ("dr", "thd_3ua_db", 3.0), ("dr", "thd_6ua_db", 6.0), ("dr", "thd_9ua_db", 9.0))


def thd_svg(source, corners, commit):
    title = "THD against input amplitude, 200 kHz, low range"
    curves, bad = [], {}
    for corner in corners:
        points = []
        for bench, figure, peak in THD_POINTS:
            reading = source.reading(bench, figure, corner)
            if reading.value is None:
                bad.setdefault(f"{bench} {reading.status}", []).append(corner)
            else:
                points.append((peak, reading.value))
        if points:
            curves.append((corner, points))
    if not curves:
        return placeholder(title, f"no thd or dr run in {os.path.relpath(source.spec, ROOT)}",
                           caption(source, commit, bad))
    lowest = min(v for _, points in curves for _, v in points)
    plot = Plot(title, "input current (uA peak, Norton)", "THD of I(OUTP) - I(OUTN) (dB)", (0, 10),
                (math.floor((lowest - 5) / 10) * 10, -20))
    plot.add("-40 dB", [0, 10], [-40, -40], "#888888", dash="6,4")
    for corner, points in curves:
        plot.add(corner, [p for p, _ in points], [v for _, v in points], COLORS.get(corner, "#555555"), marker=True)
    plot.caption = caption(source, commit, bad)
    plot.caption.insert(1, "THD at 1 uA from the thd bench (five periods analysed), at 3, 6 and 9 uA from the dr bench")
    return plot.svg()


TUNING_CODES = (0, 17, 63)     # the master bench's codes


def tuning_curves(source, corners):
    """s(c) of the dac bench at each corner; the master bench's cutoff at code 17 and its cutoffs at
    TUNING_CODES over that one; the corners left out with the reason."""
    good, bad = good_runs(source, "dac", corners)
    ratios = []
    for corner in good:
        try:
            _, s_t, _, _ = dac_sweep(os.path.join(source.spec, "dac", corner))
        except BenchError as error:
            raise DatasheetError(f"{source.spec}/dac/{corner}: {error}")
        ratios.append((corner, s_t))
    cutoffs = []
    for corner in corners:
        readings = [source.reading("master", f"fc{code}_khz", corner) for code in TUNING_CODES]
        missing = [r.status for r in readings if r.value is None]
        if missing:
            bad.setdefault(f"master {missing[0]}", []).append(corner)
        elif min(r.value for r in readings) <= 0:
            raise DatasheetError(f"{source.spec}/master/{corner}: a cutoff of zero or less")
        else:
            reference = readings[TUNING_CODES.index(17)].value
            cutoffs.append((corner, reference, [r.value / reference for r in readings]))
    return ratios, cutoffs, bad


def tuning_svg(source, corners, commit):
    title = "Tuning: s(c) over the codes, and the cutoff at codes 0, 17 and 63"
    ratios, cutoffs, bad = tuning_curves(source, corners)
    if not ratios and not cutoffs:
        return placeholder(title, f"no dac or master run in {os.path.relpath(source.spec, ROOT)}",
                           caption(source, commit, bad))
    values = [v for _, s_t in ratios for v in s_t]
    values += [ratio for _, _, fcs in cutoffs for ratio in fcs]
    plot = Plot(title, "tuning code c", "s(c); fc(c) / fc(17)", (0, CODES - 1),
                (math.floor(min(values) * 10 - 0.5) / 10, math.ceil(max(values) * 10 + 0.5) / 10))
    for corner, s_t in ratios:
        plot.add(f"{corner}, s(c)", range(len(s_t)), s_t, COLORS.get(corner, "#555555"))
    for corner, _, fcs in cutoffs:
        plot.add(f"{corner}, fc / fc(17)", TUNING_CODES, fcs, COLORS.get(corner, "#555555"), dash="3,3", marker=True)
    plot.caption = caption(source, commit, bad)
    if cutoffs:
        plot.caption.insert(1, "s(c): IREFT over IREF, dac bench. fc(17), master bench: "
                            + ", ".join(f"{corner} {fmt(reference)}" for corner, reference, _ in cutoffs) + " kHz")
    return plot.svg()


def write_png(svg, path, comment):
    with tempfile.TemporaryDirectory() as folder:
        svg_path = os.path.join(folder, "plot.svg")
        with open(svg_path, "w") as handle:
            handle.write(svg)
        try:
            # -strip would drop the comment too; the date chunks are left out so that a PNG of the
            # same runs is the same file
            subprocess.run(["convert", svg_path, "+dither", "-colors", "64", "-set", "comment", comment,
                            "-define", "png:exclude-chunks=date,time", "PNG8:" + path],
                           check=True, capture_output=True, text=True)
        except (OSError, subprocess.CalledProcessError) as error:
            raise DatasheetError(f"convert {path}: {getattr(error, 'stderr', '') or error}")


# README parts and the template

def readme_parts(path):
    with open(path) as handle:
        text = handle.read()
    diagram = re.search(r"^```\n(.*?)^```\n", text, re.M | re.S)
    pins = re.search(r"^## Pins\n(.*?)(?=^## )", text, re.M | re.S)
    if not diagram or not pins:
        raise DatasheetError(f"{path}: no block diagram or no Pins section")
    pin_lines = [line for line in pins.group(1).splitlines() if line.startswith("|") or line.startswith("`.subckt")]
    if len(pin_lines) < 4:
        raise DatasheetError(f"{path}: no pin table under Pins")
    subckt = pin_lines[0]
    return "```\n" + diagram.group(1) + "```", subckt + "\n\n" + "\n".join(pin_lines[1:])


def fill(template, parts):
    names = set(re.findall(r"\{\{(\w+)\}\}", template))
    if names != set(parts):
        raise DatasheetError(f"template placeholders {sorted(names)} differ from {sorted(parts)}")
    for name, text in parts.items():
        template = template.replace("{{" + name + "}}", text)
    return template


# main

def main(argv):
    parser = argparse.ArgumentParser(description="Rebrin's datasheet and its curves")
    parser.add_argument("--schematic", default="build/schematic")
    parser.add_argument("--schematic-int2", default="build/schematic_int2")
    parser.add_argument("--extracted", default="build/signoff/rebrin")
    parser.add_argument("--extracted-int2", default="build/signoff/int2")
    parser.add_argument("--records", default="build/model_records")
    parser.add_argument("--spread", default="build/intgain_spread")
    parser.add_argument("--plots", choices=("extracted", "schematic"), default="extracted")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv[1:])

    def path(p):
        return p if os.path.isabs(p) else os.path.join(ROOT, p)

    try:
        corners, rebrin_rows = read_limits(LIMITS["rebrin"])
        int2_corners, int2_rows = read_limits(LIMITS["int2"])
        if int2_corners != corners:
            raise DatasheetError("the two limits files have different corners")
        design_rows = read_design_rows(DESIGN_ROWS["rebrin"])
        schematic = Source(path(args.schematic), "schematic", "S1")
        schematic_int2 = Source(path(args.schematic_int2), "schematic", "S2")
        extracted = Source(path(args.extracted), "extracted", "E1")
        extracted_int2 = Source(path(args.extracted_int2), "extracted", "E2")
        sources = {s.key: s for s in (schematic, schematic_int2, extracted, extracted_int2)}
        for source, rows in ((schematic, rebrin_rows + design_rows), (extracted, rebrin_rows + design_rows),
                             (schematic_int2, int2_rows), (extracted_int2, int2_rows)):
            cross_check(source, rows, corners)
        spread = Spread(path(args.spread), "X1", SPREAD_SAMPLES)
        records = read_records(path(args.records), corners)
        report = read_report(extracted.folder)
        report_int2 = read_report(extracted_int2.folder)
        commit = commit_text()

        gaps = {}
        spec = spec_lines("rebrin", rebrin_rows, corners, schematic, extracted, gaps, spread)
        spec += spec_lines("int2", int2_rows, corners, schematic_int2, extracted_int2, gaps, spread)
        blocks, other_rows = block_tables(design_rows, corners, schematic, extracted, gaps)
        design = spec_lines("rebrin", other_rows, corners, schematic, extracted, gaps)
        further = further_lines(FURTHER, corners, schematic, extracted, gaps)
        further += record_lines(records, corners, gaps, "M1", path(args.records))
        further += area_lines(report_int2, "E2", gaps)

        plot_source = extracted if args.plots == "extracted" else schematic
        out = path(args.out)
        plots = [("response.png", "Magnitude response", response_svg(plot_source, corners, commit)),
                 ("step.png", "Step response", step_svg(plot_source, corners, commit)),
                 ("thd.png", "THD against input amplitude", thd_svg(plot_source, corners, commit)),
                 ("tuning.png", "Tuning range", tuning_svg(plot_source, corners, commit))]

        described = {
            "S1": "`make schematic` (signoff sim of ac, intgain, step, thd, dr, model, dac and master, --schematic, "
                  "five corners, no mismatch)",
            "S2": "`make schematic` (signoff sim of int2gain, --schematic, five corners)",
            "E1": "`make test`, `signoff run signoff/rebrin.toml` (every row, corners and mismatch; the model bench "
                  "runs here)",
            "E2": "`make test`, `signoff run signoff/int2.toml` (DRC, LVS, extraction, int2_gain_lo)",
            "X1": "`make intgain-spread` (signoff sim of intgain alone at tt, 40 fixed-seed mismatch samples; "
                  "`post.py intgain_spread`)",
        }
        given = {"S1": "schematic", "S2": "schematic_int2", "E1": "extracted", "E2": "extracted_int2",
                 "X1": "spread"}
        for key, option in given.items():
            if getattr(args, option) != parser.get_default(option):
                described[key] = f"the run given as --{option.replace('_', '-')}"
        runs = [
            ("S1", described["S1"], "schematic", [schematic.folder], None, [schematic]),
            ("S2", described["S2"], "schematic", [schematic_int2.folder], None, [schematic_int2]),
            ("E1", described["E1"], "extracted nrl_int and int2; model", [extracted.folder], report, [extracted]),
            ("E2", described["E2"], "extracted int2; drawn", [extracted_int2.folder], report_int2, [extracted_int2]),
            ("M1", "`make model-records` (model/rebrin.sv with the parameters of run E1)", "model",
             [path(args.records)], None, []),
            ("X1", described["X1"], "extracted nrl_int alone, mismatch", [spread.source.folder], None, [spread.source]),
        ]
        diagram, pins = readme_parts(os.path.join(ROOT, "README.md"))
        with open(TEMPLATE) as handle:
            template = handle.read()
        plot_text = "\n\n".join(
            f"![{alt}]({name})\n\n*{alt}: {plot_source.netlist} netlist, run {plot_source.key}.*" for name, alt, _ in plots)
        text = fill(template, {
            "diagram": diagram,
            "pins": pins,
            "runs": runs_text(runs, commit),
            "spec_table": table(spec),
            "design_table": table(design),
            **{key: table(lines) for key, lines in blocks.items()},
            "figures_table": table(further),
            "plots": plot_text,
            "gaps": gaps_text(gaps, sources),
        })
        inputs = ("tools/datasheet_template.md, README.md, signoff/rebrin.limits.toml, signoff/int2.limits.toml, "
                  + ", ".join(os.path.relpath(p, ROOT) for p in (schematic.folder, schematic_int2.folder, extracted.folder,
                                                                  extracted_int2.folder, path(args.records),
                                                                  path(args.spread))))
        header = (f"<!-- Generated by tools/datasheet.py from {inputs} (commit {commit}). "
                  "Do not edit by hand: edit the template or the design and generate it again. -->\n")
        os.makedirs(out, exist_ok=True)
        for name, _, svg in plots:
            write_png(svg, os.path.join(out, name), f"Generated by tools/datasheet.py from run {plot_source.key}")
        with open(os.path.join(out, "datasheet.md"), "w") as handle:
            handle.write(header + text)
    except DatasheetError as error:
        sys.stderr.write(f"datasheet.py: {error}\n")
        return 1
    for (netlist, key), items in gaps.items():
        count = f"{len(items)} figures" if items else "every figure"
        sys.stderr.write(f"datasheet.py: run {key} ({netlist}): {count} with gaps\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
