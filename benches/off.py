#!/usr/bin/env python3
"""Bench off: the filter through power-down, a lost logic supply and a lost reference, at one corner.

Run by signoff as a command bench (signoff/rebrin.toml, bench off) from the project's root, with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR. One transient of one filter:

    0 to 10 us      VDD ramps up, IREF present, RANGE at VDD; VDDD still absent
    25 to 35 us     VDDD ramps up late, the 1.2 V pins with it: PD and TEN low, code 17 on T5..T0
    60 us           PD rises; held to 160 us
    160 us          PD falls; the filter restarts
    240 us          RANGE falls to low range
    245 us          code 46 on T5..T0, every bit the other way; read back at 250 to 260 us
    260 to 270 us   VDDD ramps to 0; the shifters' outputs are read at the end of its absence
    320 to 330 us   VDDD ramps back
    350 to 351 us   IREF falls to 0; absent to 450 us, back over 5 us

Every MOS is found by flattening $SIGNOFF_NETLIST, cells/tune_osc.spice and cells/rebrin.spice (the drawn cells' devices
are renumbered), and its gate-source and gate-drain voltages are read from node voltages over the
whole transient. Prints vgs_max_v, vgd_max_v, idd_off_ua (VDD and VDDD pins, last 20 us of PD),
idd_iref_off_ua (the same with IREF absent), latched, default_code, absent_errors and levels.
Exits non-zero, printing no figure, when a simulation or a check fails.
"""
import os
import sys
import time as clock

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from off_measure import (OffError, balanced, code_value, crossing_time, flatten_mos, gate_stress,  # noqa: E402
                         logic_level, read_raw, read_subcircuits)
from window import BenchError, window_mean  # noqa: E402
from post import IDLE_OUT_A, IDLE_STATE_V  # noqa: E402
from decks import spice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "cells", "rebrin.spice")
MASTER = os.path.join(ROOT, "cells", "tune_osc.spice")
DUT = "xdut"
PINS = ["vddp", "0", "iref", "range", "inp", "inn", "outp", "outn", "vdddp", "pd", "ten", "tosc",
        "t5", "t4", "t3", "t2", "t1", "t0"]

# timing, us
PD_UP, PD_DOWN = 60, 160
RANGE_DOWN = 240
CODE_SWITCH = 245
VDDD_DOWN, VDDD_UP, VDDD_RAMP = 260, 320, 10
VDDD_LATE = 25      # at power-up VDDD arrives this long after VDD starts
IREF_DOWN, IREF_UP = 350, 450
STOP = 530
IDLE_WINDOWS = ((45, 60), (225, 240), (510, 530))   # normal, after PD, after IREF
PD_WINDOW = (PD_DOWN - 20, PD_DOWN)
ABSENT_WINDOW = (VDDD_UP - 10, VDDD_UP)
LATE_WINDOW = (VDDD_LATE - 10, VDDD_LATE)
FOLLOW_WINDOW = (VDDD_DOWN - 10, VDDD_DOWN)
IREF_WINDOW = (IREF_UP - 20, IREF_UP)

# shifter outputs inside the top, most significant first, and their defaults
CODE_NETS = ["t5l", "t4l", "t3l", "t2l", "t1l", "t0l"]
DEFAULT_CODE = 17
# the code on T5..T0 before VDDD goes away: every bit the other way, so the defaults have work to do
OTHER_CODE = 46
CODE_PINS = ["t5", "t4", "t3", "t2", "t1", "t0"]


def bits_of(code):
    return [int(c) for c in f"{code:06b}"]


def code_source(pin, reset, other):
    """A T pin as the controller drives it: the reset bit from power-up, the other code from
    CODE_SWITCH, both at VDDD's level, so falling and rising with VDDD itself."""
    us = "u"
    high = "{vddd}"
    points = ["0 0", f"{VDDD_LATE}{us} 0", f"{VDDD_LATE + VDDD_RAMP}{us} {high if reset else 0}",
              f"{CODE_SWITCH}{us} {high if reset else 0}",
              f"{CODE_SWITCH}.01{us} {high if other else 0}", f"{VDDD_DOWN}{us} {high if other else 0}",
              f"{VDDD_DOWN + VDDD_RAMP}{us} 0", f"{VDDD_UP}{us} 0", f"{VDDD_UP + VDDD_RAMP}{us} {high if reset else 0}"]
    return [f"v{pin} s{pin} 0 pwl({' '.join(points)})", f"r{pin} s{pin} {pin} 1k"]


def deck(header, netlist, devices):
    nodes = sorted({n for _, d, g, s in devices for n in (d, g, s) if n != "0"})
    us = "u"
    lines = [
        "* rebrin off: power-down, logic supply and reference lost and back",
        f".include {header}",
        f".include {netlist}",
        f".include {MASTER}",
        f".include {TOP}",
        f"vsup sup 0 pwl(0 0 10{us} {{vdd}})",
        "rsup sup vdd 1",
        "vsense vdd vddp 0",
        f"vddd ssd 0 pwl(0 0 {VDDD_LATE}{us} 0 {VDDD_LATE + VDDD_RAMP}{us} {{vddd}} {VDDD_DOWN}{us} {{vddd}}"
        f" {VDDD_DOWN + VDDD_RAMP}{us} 0"
        f" {VDDD_UP}{us} 0 {VDDD_UP + VDDD_RAMP}{us} {{vddd}})",
        "rddd ssd vddd 1",
        "vsensed vddd vdddp 0",
        f"iref vdd iref pwl(0 1u {IREF_DOWN}{us} 1u {IREF_DOWN + 1}{us} 0 {IREF_UP}{us} 0 {IREF_UP + 5}{us} 1u)",
        "riref iref 0 100meg",
        "ciref iref 0 0.2p",
        f"vrange srange 0 pwl(0 0 10{us} {{vdd}} {RANGE_DOWN}{us} {{vdd}} {RANGE_DOWN}.01{us} 0)",
        "rrange srange range 1k",
        f"vpd spd 0 pwl(0 0 {PD_UP}{us} 0 {PD_UP}.01{us} {{vddd}} {PD_DOWN}{us} {{vddd}} {PD_DOWN}.01{us} 0)",
        "rpd spd pd 1k",
        "rten ten 0 1k",
    ]
    for pin, reset, other in zip(CODE_PINS, bits_of(DEFAULT_CODE), bits_of(OTHER_CODE)):
        lines += code_source(pin, reset, other)
    lines += [
        "xtosc tosc 0 cparasitic c=10f",
        "rmix inp inn 200k",
        "cmixp inp 0 1p",
        "cmixn inn 0 1p",
        "xrp vdd op 0 rppd w=1u l=38.65u",
        "xrn vdd on 0 rppd w=1u l=38.65u",
        "vop op outp 0",
        "von on outn 0",
        f"{DUT} {' '.join(PINS)} rebrin",
        ".save time i(vsense) i(vsensed) i(vop) i(von) v(vdd) v(vddd)",
    ]
    for start in range(0, len(nodes), 8):
        lines.append(".save " + " ".join(f"v({n})" for n in nodes[start:start + 8]))
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "* trtol=1: with the default 7 the steps taken across the bias tree's PD edges grew too large",
        "* and the transient stopped on a too small timestep just after them",
        "option method=gear reltol=1e-4 trtol=1 klu",
        "* 1 pS from every node to ground, as in the other benches",
        "option rshunt=1e12",
        f"tran 50n {STOP}u 0 0.2u",
        "write off.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def figures(devices, columns):
    time = columns["time"]
    if time[-1] < (STOP - 1) * 1e-6:
        raise OffError(f"the transient ends at {time[-1] * 1e6:.1f} us")

    def mean(key, window):
        if key not in columns:
            raise OffError(f"rawfile: no {key}")
        return window_mean(time, columns[key], window[0] * 1e-6, window[1] * 1e-6)

    def node(name):
        return f"v({DUT}.{name})"

    def supply(window):
        # the sense sources carry current from the bench into the pins
        return mean("i(vsense)", window) + mean("i(vsensed)", window)

    stress = gate_stress(devices, columns)

    latched = 0
    for window in IDLE_WINDOWS:
        states = [mean("v(inp)", window) - mean("v(inn)", window),
                  mean(node("x2p"), window) - mean(node("x2n"), window),
                  mean(node("x3p"), window) - mean(node("x3n"), window)]
        output = mean("i(vop)", window) - mean("i(von)", window)
        if not balanced(states, output, IDLE_STATE_V, IDLE_OUT_A):
            latched = 1

    follow_rail = mean(node("vl"), FOLLOW_WINDOW)
    followed = [logic_level(mean(node(net), FOLLOW_WINDOW), follow_rail, net) for net in CODE_NETS]
    follow_errors = sum(a != b for a, b in zip(followed, bits_of(OTHER_CODE)))
    delay = 0.0
    start = (CODE_SWITCH - 1) * 1e-6
    vddd_level = mean("v(vddd)", (CODE_SWITCH - 5, CODE_SWITCH))
    for pin, net in zip(CODE_PINS, CODE_NETS):
        edge_in = crossing_time(time, columns[f"v({pin})"], vddd_level / 2, start)
        edge_out = crossing_time(time, columns[node(net)], follow_rail / 2, start)
        delay = max(delay, edge_out - edge_in)

    # the defaults, with VDDD late at power-up and with VDDD lost
    errors = 0
    for window in (LATE_WINDOW, ABSENT_WINDOW):
        rail = mean(node("vl"), window)
        bits = [logic_level(mean(node(net), window), rail, net) for net in CODE_NETS]
        ten = logic_level(mean(node("tenl"), window), rail, "tenl")
        pd = logic_level(mean(node("pdl"), window), rail, "pdl")
        errors += sum(a != b for a, b in zip(bits, bits_of(DEFAULT_CODE))) + ten + pd
    code = code_value(bits)

    return [
        ("vgs_max_v", stress["vgs"][0]),
        ("vgd_max_v", stress["vgd"][0]),
        ("idd_off_ua", supply(PD_WINDOW) * 1e6),
        ("out_off_ua", (mean("i(vop)", PD_WINDOW) + mean("i(von)", PD_WINDOW)) * 1e6),
        ("idd_iref_off_ua", supply(IREF_WINDOW) * 1e6),
        ("idd_on_ua", supply(IDLE_WINDOWS[0]) * 1e6),
        ("latched", latched),
        ("default_code", code),
        ("follow_code", code_value(followed)),
        ("follow_errors", follow_errors),
        ("shift_delay_ns", delay * 1e9),
        ("ten_absent", ten),
        ("pd_absent", pd),
        ("absent_errors", errors),
        ("vl_v", mean(node("vl"), IDLE_WINDOWS[0])),
        ("vddi_off_v", mean(node("vddi"), PD_WINDOW)),
        ("vddi_drop_mv", (mean("v(vdd)", IDLE_WINDOWS[0]) - mean(node("vddi"), IDLE_WINDOWS[0])) * 1e3),
    ], stress


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    started = clock.time()
    try:
        for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
            if not os.path.isfile(path):
                raise OffError(f"{name} names no file ('{path}')")
        with open(netlist) as handle:
            text = handle.read()
        for path in (MASTER, TOP):
            with open(path) as handle:
                text += "\n" + handle.read()
        devices = flatten_mos(read_subcircuits(text), "rebrin", PINS, DUT)
        if not devices:
            raise OffError("the filter holds no MOS")
        spice(folder, "off", deck(header, netlist, devices))
        raw = os.path.join(folder, "off.raw")
        if not os.path.isfile(raw):
            raise OffError("ngspice wrote no rawfile")
        with open(raw, "rb") as handle:
            _, columns = read_raw(handle.read())
        os.remove(raw)
        results, stress = figures(devices, columns)
    except BenchError as error:
        sys.stderr.write(f"off.py: {error}\n")
        return 1
    at = {kind: columns["time"][stress[kind][2]] * 1e6 for kind in ("vgs", "vgd")}
    sys.stderr.write(f"off.py: {len(devices)} devices; largest vgs on {stress['vgs'][1]} at {at['vgs']:.2f} us, "
                     f"vgd on {stress['vgd'][1]} at {at['vgd']:.2f} us; {clock.time() - started:.0f} s\n")
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
