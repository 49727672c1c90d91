#!/usr/bin/env python3
"""Figures of the op bench (benches/op.sp): plain operating points against the settled transients.

    python3 benches/op_measure.py [FOLDER]

FOLDER defaults to $SIGNOFF_DIR, else the current folder. It reads the deck's tables and its log
(run.log, ngspice's output). A missing, short or garbled table or log ends the script with a
message on stderr and exit status 1, and then no figure is printed.
"""
import math
import os
import sys


class OpError(Exception):
    pass


SETTLE_WINDOW_S = 10e-6    # the last part of each transient, over which no node may still move
SETTLE_V = 0.5e-3          # a transient whose nodes move more than this there has not settled
RANGE_LOW, RANGE_HIGH = 0.1, 0.9    # RANGE against VDD
STATE_COLUMNS = ("v(range)", "v(vdd)")
# the nodes that set the filter's response: its signal nodes and every bias line of the tree and
# vc_gen. The ac bench's transient operating point is judged on these (row op_transient); the logic
# rail VL, the shifters, the DAC and the master are printed apart (optran_all_mv)
FILTER_NODES = ("v(inp)", "v(inn)", "v(xf.x2p)", "v(xf.x2n)", "v(xf.x3p)", "v(xf.x3n)", "v(outp)", "v(outn)",
                "v(xf.vc)", "v(xf.vbp)", "v(xf.vbpc)", "v(xf.vbnc)", "v(xf.ivc)", "v(xf.rng)", "v(xf.rngb)",
                "v(xf.vh)", "v(xf.vddi)")

# the deck's echo lines around each analysis, in order
MARKS = ("op_bench: power-up", "op_bench: op low range", "op_bench: op low range done",
         "op_bench: range edge", "op_bench: op high range", "op_bench: op high range done",
         "op_bench: transient op high range", "op_bench: transient op low range", "op_bench: end")
FALLBACK = "Transient op started"


def read_table(folder, name):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise OpError(f"{name}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise OpError(f"{name}: no data rows")
    names = lines[0]
    if len(set(names)) != len(names):
        raise OpError(f"{name}: a column name repeats")
    columns = {key: [] for key in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise OpError(f"{name}: line {number} has {len(row)} fields, the header {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise OpError(f"{name}: line {number} is not numeric")
        if any(math.isnan(v) or math.isinf(v) for v in values):
            raise OpError(f"{name}: line {number} holds nan or inf")
        for key, value in zip(names, values):
            columns[key].append(value)
    return columns


def node_keys(table, name):
    keys = [key for key in list(table)[1:] if key not in STATE_COLUMNS]
    if not keys:
        raise OpError(f"{name}: no node columns")
    return keys


def range_is(table, name, row, high):
    """Whether RANGE sits at the level asked against VDD in one row of a table."""
    for key in STATE_COLUMNS:
        if key not in table:
            raise OpError(f"{name}: no column {key}")
    level, supply = table["v(range)"][row], table["v(vdd)"][row]
    if supply <= 0:
        raise OpError(f"{name}: no supply in row {row}")
    return level > RANGE_HIGH * supply if high else level < RANGE_LOW * supply


def settle_drift(tran, name, window=SETTLE_WINDOW_S):
    """Largest move of any node over the last window of a transient, in V."""
    time = tran[list(tran)[0]]
    if len(time) < 2 or time[-1] - time[0] < 2 * window:
        raise OpError(f"{name}: shorter than twice the {window * 1e6:g} us settling window")
    start = time[-1] - window * (1 + 1e-9)
    worst = 0.0
    for key in node_keys(tran, name):
        values = [v for t, v in zip(time, tran[key]) if t >= start]
        worst = max(worst, max(values) - min(values))
    return worst


def op_difference(tran, op, tran_name, op_name, nodes=None):
    """Largest node difference between an operating point and the last row of a transient, in V,
    over every node or over the nodes named, each of which both tables must hold."""
    keys = node_keys(tran, tran_name)
    missing = [key for key in keys if key not in op]
    if missing or len(op) != len(tran):
        raise OpError(f"{op_name}: its columns are not those of {tran_name}")
    if len(op[keys[0]]) != 1:
        raise OpError(f"{op_name}: {len(op[keys[0]])} rows, an operating point has one")
    if nodes is not None:
        absent = [key for key in nodes if key not in keys]
        if absent:
            raise OpError(f"{tran_name}: no column {absent[0]}")
        keys = nodes
    return max(abs(tran[key][-1] - op[key][0]) for key in keys)


def band(folder, name):
    """(plain op difference, transient op difference on the filter's nodes and on every node,
    settling drift) of one range, with its RANGE levels checked; the transient op is the ac bench's
    (op_optran_*.txt)."""
    tran_name = f"op_tran_{name}.txt"
    tran = read_table(folder, tran_name)
    high = name == "hi"
    if not range_is(tran, tran_name, -1, high):
        raise OpError(f"{name}: RANGE is not at the {name} range's level at the end of {tran_name}")
    if high and not range_is(tran, tran_name, 0, False):
        raise OpError(f"{tran_name}: RANGE is not low when the transient starts")
    ops = {}
    for op_name in (f"op_op_{name}.txt", f"op_optran_{name}.txt"):
        ops[op_name] = read_table(folder, op_name)
        if not range_is(ops[op_name], op_name, 0, high):
            raise OpError(f"{name}: RANGE is not at the {name} range's level in {op_name}")
    plain_op = op_difference(tran, ops[f"op_op_{name}.txt"], tran_name, f"op_op_{name}.txt")
    optran_name = f"op_optran_{name}.txt"
    optran_filter = op_difference(tran, ops[optran_name], tran_name, optran_name, FILTER_NODES)
    optran_all = op_difference(tran, ops[optran_name], tran_name, optran_name)
    return plain_op, optran_filter, optran_all, settle_drift(tran, tran_name)


def log_sections(text):
    """The log's text between the deck's marks, {mark: text up to the next mark}."""
    lines = text.splitlines()
    places = {}
    for number, line in enumerate(lines):
        stripped = line.strip()
        if stripped in MARKS:
            if stripped in places:
                raise OpError(f"run.log: '{stripped}' appears twice")
            places[stripped] = number
    missing = [mark for mark in MARKS if mark not in places]
    if missing:
        raise OpError(f"run.log: no line '{missing[0]}'; the deck stopped or is not benches/op.sp")
    order = [places[mark] for mark in MARKS]
    if order != sorted(order):
        raise OpError("run.log: the deck's marks are out of order")
    return {mark: "\n".join(lines[order[k] + 1:order[k + 1]]) for k, mark in enumerate(MARKS[:-1])}


def plain(section):
    """1 if the analysis of a section found its operating point without the transient fallback."""
    return 0 if FALLBACK in section else 1


def measure(folder):
    diff_lo, optran_lo, optran_all_lo, drift_lo = band(folder, "lo")
    diff_hi, optran_hi, optran_all_hi, drift_hi = band(folder, "hi")
    drift = max(drift_lo, drift_hi)
    if drift > SETTLE_V:
        raise OpError(f"a transient still moves {drift * 1e3:.2f} mV over its last "
                      f"{SETTLE_WINDOW_S * 1e6:g} us: it has not settled, so it checks no operating point")
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise OpError("run.log: missing")
    with open(path, errors="replace") as handle:
        sections = log_sections(handle.read())
    # the edge's transient begins with its own operating point, at RANGE low
    plain_lo = plain(sections["op_bench: op low range"])
    plain_edge = plain(sections["op_bench: range edge"])
    plain_hi = plain(sections["op_bench: op high range"])
    return [
        ("op_diff_mv", max(diff_lo, diff_hi) * 1e3),
        ("op_diff_lo_mv", diff_lo * 1e3),
        ("op_diff_hi_mv", diff_hi * 1e3),
        ("optran_diff_mv", max(optran_lo, optran_hi) * 1e3),
        ("optran_all_mv", max(optran_all_lo, optran_all_hi) * 1e3),
        ("op_plain", min(plain_lo, plain_edge, plain_hi)),
        ("op_plain_lo", plain_lo),
        ("op_plain_hi", plain_hi),
        ("tran_drift_mv", drift * 1e3),
    ]


def main(argv):
    if len(argv) > 2:
        sys.stderr.write("usage: op_measure.py [FOLDER]\n")
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder)
    except OpError as error:
        sys.stderr.write(f"op_measure.py: {error}\n")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
