#!/usr/bin/env python3
"""Bench model: the real-number model's low-range cutoff against the transistor filter's, at one corner.

Run by signoff as a command bench (signoff/rebrin.toml, bench model): $SIGNOFF_HEADER and
$SIGNOFF_NETLIST hold the corner and the blocks (extracted nrl_int and int2), $SIGNOFF_DIR is the run
folder. Benches share no results, so this one makes every figure that it compares:

1. Block runs (one ngspice deck, low range). Each of the filter's three nodes is rebuilt around its
   own integrator in the gain rig of benches/gainrig.spice: the integrator fed by two unit pairs and
   loaded by the next stage, with the node's ladder capacitor and wire loads from cells/rebrin.spice,
   the mixer's 1 pF a pin on node 1 and the output stage on node 3. A 1 A Norton source across the
   node gives its admittance Y = G + jwC; the integrator's output pair gives g = i_o1 / v, and the
   output stage k_out = (I(OUTP) - I(OUTN)) / 2 / v. The DC gain is A = g / G.
2. The model (model/rebrin.sv in Icarus) with those parameters: its low-range response, and from it
   the cutoff.
3. The transistor filter's own low-range AC at the corner, and its cutoff.

It prints the parameters, fc_model_khz, fc_filter_khz and fc_err_pct = |model - filter| / filter,
and exits non-zero when a simulation fails or a figure cannot be read.

    python3 benches/model.py            (from the project's root, as signoff runs it)
"""
import cmath
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from post import BenchError, column, cutoff, lowpass, read_table  # noqa: E402
from decks import spice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "cells", "rebrin.spice")
MASTER = os.path.join(ROOT, "cells", "tune_osc.spice")
MODEL = [os.path.join(ROOT, "model", "tb_rebrin.sv"), os.path.join(ROOT, "model", "rebrin.sv")]

R_MIX = 200e3            # the mixer's resistance across the input pins (specification)
C_MIX = 1e-12            # and its capacitance from each pin to VSS
F_LOW = 1.0              # Hz: conductance, transconductances
F_CAP = 300e3            # Hz: capacitance, under the cutoff and far under the devices' poles
NODES = {1: ("INP", "INN"), 2: ("X2P", "X2N"), 3: ("X3P", "X3N")}
STEP_NS = 5.0            # the model's integration step


# the top's ladder capacitors and wire loads, by node

UNIT = re.compile(r"^(xc([123])[a-z])\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", re.I)
WIRE = re.compile(r"^(xw\S*)\s+(\S+)\s+(\S+)\s+cparasitic\s+c=(\S+)\s*$", re.I)


def top_loads(text):
    """Ladder units and wire loads of the rebrin subcircuit, as instance lines per node (1, 3 and 1..3).

    Returns {node: [(name, plus, minus, rest)]} for capacitors and wire loads on the node's two pins;
    C2 lives in int2 and must not be in the top."""
    body = re.search(r"^\.subckt\s+rebrin\b.*?^\.ends", text, re.I | re.M | re.S)
    if not body:
        raise BenchError("cells/rebrin.spice: no rebrin subcircuit")
    loads = {k: [] for k in NODES}
    pins = {pin.upper(): k for k, pair in NODES.items() for pin in pair}
    units = {1: 0, 3: 0}
    for line in body.group(0).splitlines():
        match = UNIT.match(line.strip())
        if match:
            name, group, plus, minus, rest = match.groups()
            k = int(group)
            if k == 2:
                raise BenchError(f"cells/rebrin.spice: {name} is a C2 unit, which belongs in int2")
            if {plus.upper(), minus.upper()} != set(NODES[k]):
                raise BenchError(f"cells/rebrin.spice: {name} is not across {NODES[k][0]} and {NODES[k][1]}")
            loads[k].append((name, plus.upper(), minus.upper(), "cap_cmim " + rest))
            units[k] += 1
            continue
        match = WIRE.match(line.strip())
        if match:
            name, plus, minus, value = match.groups()
            if plus.upper() in pins:
                loads[pins[plus.upper()]].append((name, plus.upper(), minus.upper(), f"cparasitic c={value}"))
    for k, count in units.items():
        if count == 0:
            raise BenchError(f"cells/rebrin.spice: no C{k} units (xc{k}a, xc{k}b, ...)")
    return loads


def rig(k, dut, loads):
    """Deck lines of node k's rig: bias, integrator under test, gain rig, its loads and test source."""
    p, n = f"xp_{k}", f"xn_{k}"
    rename = {NODES[k][0]: p, NODES[k][1]: n, "VSS": "0"}
    bias = ["VDD", "range"] + [f"{net}{b}_{k}" for b in (1, 2) for net in ("vbp", "vbpc", "vbnc", "rng", "rngb", "vh", "vc")]
    first = bias[2:9]
    second = bias[9:16]
    lines = [
        f"* node {k}",
        f"xb1_{k} VDD range {' '.join(first)} vddi1_{k} bias",
        f"xb2_{k} VDD range {' '.join(second)} vddi2_{k} bias",
        f"xdut_{k} vddi1_{k} 0 {p} {n} o1p_{k} o1n_{k} rx_{k} rx_{k} {first[6]} {' '.join(first[:6])} {dut}",
        f"xrig_{k} vddi1_{k} {first[6]} {' '.join(first[:6])} {second[6]} {' '.join(second[:6])} {p} {n} o1p_{k} o1n_{k} rx_{k} vddi2_{k} gainrig",
        f"itest_{k} {n} {p} dc 0 ac 1",
        f"rnull_{k} {p} nnull_{k} 1k",
        f"vnull_{k} nnull_{k} {n} 0",
        f"inull_{k} {p} {n} dc 0",
    ]
    for name, plus, minus, rest in loads:
        lines.append(f"{name}_{k} {rename.get(plus, plus)} {rename.get(minus, minus)} {rest}")
    if k == 1:
        lines += [f"cmixp_1 {p} 0 {C_MIX:g}", f"cmixn_1 {n} 0 {C_MIX:g}"]
    if k == 3:
        lines += [
            f"xout_3 VDD 0 {p} {n} {first[2]} {first[3]} {first[4]} outp_3 outn_3 out_stage",
            "xrp_3 VDD op_3 0 rppd w=1u l=38.65u",
            "xrn_3 VDD on_3 0 rppd w=1u l=38.65u",
            "vop_3 op_3 outp_3 0",
            "von_3 on_3 outn_3 0",
        ]
    return lines


# one thread, plain tables, the operating point by gear steps (as in the signoff benches); trtol=1:
# with the default 7 the filter's transient from rest stopped on a too small timestep at ff_cold
PREAMBLE = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option method=gear reltol=1e-4 trtol=1 klu", "optran 0 0 0 0.05u 20u 0"]


def blocks_deck(header, netlist, loads):
    lines = [
        "* rebrin model: block runs, low range",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'benches', 'gainrig.spice')}",
        ".param idle=1 level=1 edge=1u",
        "vsup VDD 0 {vdd}",
        "vrange src 0 0",
        "rrange src range 1k",
    ]
    for k, dut in ((1, "nrl_int"), (2, "int2"), (3, "nrl_int")):
        lines += rig(k, dut, loads[k])
    saves = []
    for k in NODES:
        saves += [f"v(xp_{k})", f"v(xn_{k})", f"i(v.xrig_{k}.vo1p)", f"i(v.xrig_{k}.vo1n)", f"i(vnull_{k})"]
    saves += ["i(vop_3)", "i(von_3)"]
    lines.append(".save " + " ".join(saves))
    control = [".control"] + PREAMBLE + [
        "* the rigs' own test sources only: the drivers' norton sources carry no ac",
    ]
    for k in NODES:
        control += [f"alter @i.xrig_{k}.xmd.iin[acmag] = 0", f"alter @i.xrig_{k}.xme.iin[acmag] = 0"]
    control += ["* offset null, as in intgain: the strap's current goes to a source and the strap is lifted", "op"]
    for k in NODES:
        control += [f"let null_{k} = i(vnull_{k})", f"alter rnull_{k} = 1e15", f"alter @inull_{k}[dc] = $&null_{k}"]
    control += ["* both frequencies in one sweep, so that the operating point is found once; ngspice's",
                "* linear sweep of two points gives only the first, so it takes three",
                f"ac lin 3 {F_LOW:g} {F_CAP:g}"] + measured(BLOCKS_TABLE) + [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


BLOCKS_TABLE = "model_blocks.txt"


def rows_at(table, name, frequencies):
    """One single-row table for each of these frequencies, each of which the sweep must hold once."""
    found = column(table, "frequency", name)
    rows = []
    for want in frequencies:
        matches = [row for row, f in enumerate(found) if abs(f - want) <= 1e-6 * want]
        if len(matches) != 1:
            raise BenchError(f"{name}: the sweep's frequencies {found} hold {want:g} Hz {len(matches)} times, not once")
        rows.append(matches[0])
    return [{key: [values[row]] for key, values in table.items()} for row in rows]


COLUMNS = [f"{part}_{what}{k}" for k in NODES for what in ("v", "o") for part in ("re", "im")] + ["re_out", "im_out"]


def measured(name):
    """Control lines that write each node's voltage, its output pair's current and the output stage's."""
    expressions = {}
    for k in NODES:
        expressions[f"v{k}"] = f"v(xp_{k}) - v(xn_{k})"
        expressions[f"o{k}"] = f"(i(v.xrig_{k}.vo1p) - i(v.xrig_{k}.vo1n)) / 2"
    expressions["out"] = "(i(vop_3) - i(von_3)) / 2"
    lines = []
    for key, expression in expressions.items():
        lines += [f"let re_{key} = real({expression})", f"let im_{key} = imag({expression})"]
    return lines + [f"wrdata {name} " + " ".join(COLUMNS)]


def filter_deck(header, netlist):
    return "\n".join([
        "* rebrin model: the transistor filter's low-range response",
        f".include {header}",
        f".include {netlist}",
        f".include {MASTER}",
        f".include {TOP}",
        f".include {os.path.join(ROOT, 'benches', 'logic_ties.spice')}",
        "vsup VDD 0 {vdd}",
        "iref VDD iref 1u",
        "riref iref 0 100meg",
        "ciref iref 0 0.2p",
        "vrng rng 0 0",
        "rrng rng range 1k",
        "iin inn inp dc 0 ac 1",
        f"rmix inp inn {R_MIX:g}",
        f"cmixp inp 0 {C_MIX:g}",
        f"cmixn inn 0 {C_MIX:g}",
        "xrp VDD op 0 rppd w=1u l=38.65u",
        "xrn VDD on 0 rppd w=1u l=38.65u",
        "vop op outp 0",
        "von on outn 0",
        "xf VDD 0 iref range inp inn outp outn vddd pd ten tosc t5 t4 t3 t2 t1 t0 rebrin",
        "xlg vddd pd ten tosc t5 t4 t3 t2 t1 t0 logic_ties",
        ".save i(vop) i(von)",
        ".control",
        *PREAMBLE,
        "ac dec 100 10k 30meg",
        "let lo_db = db(i(vop) - i(von))",
        "wrdata model_filter.txt lo_db",
        ".endc",
        ".end",
    ]) + "\n"


# figures of the block runs

def node_parameters(low, cap, f_cap=F_CAP):
    """Model parameters from the block runs' tables at F_LOW and at f_cap (1 A across each node).

    Y = 1 / v is the node's admittance: G = Re Y at F_LOW, C = Im Y / (2 pi f_cap). The output pair's
    current over v is g (the pair sinks more current on the P side when node P rises, so g > 0), the
    output stage's k_out likewise. Every one must be positive: a negative G is an integrator that
    has tipped."""
    def value(table, part, name):
        return complex(column(table, f"re_{part}", name)[0], column(table, f"im_{part}", name)[0])

    found = {"g": [], "G": [], "C": []}
    for k in NODES:
        v_low = value(low, f"v{k}", "model_low.txt")
        v_cap = value(cap, f"v{k}", "model_cap.txt")
        if v_low == 0 or v_cap == 0:
            raise BenchError(f"node {k}: no voltage across the node")
        y_low, y_cap = 1 / v_low, 1 / v_cap
        g = value(low, f"o{k}", "model_low.txt") / v_low
        if y_low.real <= 0:
            raise BenchError(f"node {k}: conductance {y_low.real * 1e9:.3g} nS is not positive, the integrator tips")
        if y_cap.imag <= 0:
            raise BenchError(f"node {k}: the admittance at {f_cap:g} Hz is not capacitive")
        if g.real <= 0 or abs(g.imag) > 0.01 * g.real:
            raise BenchError(f"node {k}: output pair transconductance {g.real * 1e6:.4g} uS is not a positive conductance")
        found["g"].append(g.real)
        found["G"].append(y_low.real)
        found["C"].append(y_cap.imag / (2 * math.pi * f_cap))
    k_out = value(low, "out", "model_low.txt") / value(low, "v3", "model_low.txt")
    if k_out.real <= 0 or abs(k_out.imag) > 0.01 * k_out.real:
        raise BenchError(f"output stage transconductance {k_out.real * 1e6:.4g} uS is not a positive conductance")
    g_unit = sum(found["g"]) / len(found["g"])
    return {
        "G_UNIT": g_unit,
        "C1": found["C"][0], "C2": found["C"][1], "C3": found["C"][2],
        "A1": found["g"][0] / found["G"][0], "A2": found["g"][1] / found["G"][1], "A3": found["g"][2] / found["G"][2],
        "G_MIX": 1 / R_MIX,
        "K_OUT": k_out.real,
    }


# the model

POINT = re.compile(r"^point f_hz=(\S+) mag_db=(\S+) phase_deg=(\S+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+")


def model_points(text):
    """(f, mag_db, phase_deg) of each 'point' line the model's sweep printed; anything else fails."""
    points = []
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        match = POINT.match(line)
        if not match:
            raise BenchError(f"model: unreadable line '{line}'")
        try:
            values = tuple(float(field) for field in match.groups())
        except ValueError:
            raise BenchError(f"model: unreadable line '{line}'")
        if any(math.isnan(v) or math.isinf(v) for v in values):
            raise BenchError(f"model: line '{line}' holds nan or inf")
        points.append(values)
    if len(points) < 10:
        raise BenchError(f"model: {len(points)} points printed, a sweep needs at least 10")
    return points


def model_cutoff(points):
    """-3 dB cutoff of the model's sweep, against its first point, as the transistor benches read it."""
    freq = [p[0] for p in points]
    if any(b <= a for a, b in zip(freq[1:], freq[2:])):
        raise BenchError("model: the sweep's frequencies do not increase")
    return cutoff(freq, [p[1] for p in points])


def run_model(params, folder, mode=0, range_hi=0, sweep=(10e3, 200e3, 2e6, 40)):
    """Compile and run model/tb_rebrin.sv with the parameters; returns vvp's output. Warnings fail."""
    binary = os.path.join(folder, "tb_rebrin.vvp")
    f_ref, f_min, f_max, ppd = sweep
    values = dict(params, STEP_NS=STEP_NS, MODE=mode, RANGE=range_hi, F_REF=f_ref, F_MIN=f_min, F_MAX=f_max, PPD=ppd)
    command = ["iverilog", "-g2012", "-Wall", "-o", binary]
    for key, value in values.items():
        command.append(f"-Ptb_rebrin.{key}={value!r}" if isinstance(value, float) else f"-Ptb_rebrin.{key}={value}")
    try:
        compiled = subprocess.run(command + MODEL, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("model: iverilog is not installed")
    if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
        raise BenchError("model: iverilog: " + (compiled.stderr.strip() or compiled.stdout.strip() or "failed").splitlines()[0])
    try:
        ran = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("model: vvp is not installed")
    if ran.returncode != 0 or ran.stderr.strip():
        raise BenchError("model: vvp: " + (ran.stderr.strip() or "failed").splitlines()[0])
    return ran.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    try:
        for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
            if not os.path.isfile(path):
                raise BenchError(f"{name} names no file ('{path}')")
        with open(TOP) as handle:
            loads = top_loads(handle.read())
        spice(folder, "blocks", blocks_deck(header, netlist, loads))
        low, cap = rows_at(read_table(folder, BLOCKS_TABLE), BLOCKS_TABLE, (F_LOW, F_CAP))
        params = node_parameters(low, cap)
        with open(os.path.join(folder, "model_params.txt"), "w") as handle:
            handle.write("# model parameters from the block runs of benches/model.py, low range, this corner\n")
            for key, value in params.items():
                handle.write(f"{key} = {value!r}\n")
        fc_model = model_cutoff(model_points(run_model(params, folder)))
        spice(folder, "filter", filter_deck(header, netlist))
        table = read_table(folder, "model_filter.txt")
        fc_filter = lowpass(column(table, "frequency", "model_filter.txt"), column(table, "lo_db", "model_filter.txt"))[0]
    except BenchError as error:
        sys.stderr.write(f"model.py: {error}\n")
        return 1
    figures = [
        ("g_us", params["G_UNIT"] * 1e6),
        ("c1_pf", params["C1"] * 1e12),
        ("c2_pf", params["C2"] * 1e12),
        ("c3_pf", params["C3"] * 1e12),
        ("a1_db", 20 * math.log10(params["A1"])),
        ("a2_db", 20 * math.log10(params["A2"])),
        ("a3_db", 20 * math.log10(params["A3"])),
        ("kout_us", params["K_OUT"] * 1e6),
        ("fc_model_khz", fc_model / 1e3),
        ("fc_filter_khz", fc_filter / 1e3),
        ("fc_err_pct", 100 * abs(fc_model - fc_filter) / fc_filter),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
