#!/usr/bin/env python3
"""Size the ladder capacitors C1..C3 (cells/rebrin.spice, cells/int2.spice) for a Butterworth response.

The three floating capacitors are set by Newton iteration on the whole filter at one corner
(typical by default), so that the transistor circuit, with its node parasitics, the mixer's
200 kohm and 1 pF and the integrators' finite gain, shows the maximally flat magnitude
|H/H0|^2 = 1 / (1 + (f/fc)^6) at fc/2, fc and 2 fc. Each capacitor is a group of equal square
cap_cmim units (xc1a, xc1b, ...); the iteration moves the side of each group.

    python3 tools/ladder.py [--fc 670e3] [--write]

With --write the sides are written back into both cells; without it they are printed. The drawn
int2 reads its C2 side from cells/int2.spice, so `make layout` follows a new side. With
--extracted FOLDER (from `signoff extract signoff/int2.toml nrl_int int2`, build/extracted) the
integrators are the extracted nrl_int and int2, whose C2 units take the side being sized, so the
ladder is centred on the drawn cells' node capacitance.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "cells", "rebrin.spice")
INT2 = os.path.join(ROOT, "cells", "int2.spice")
EXTRACTED_CAP = re.compile(r"(cap_cmim\s+)l=[\d.]+u w=[\d.]+u")
CAP = re.compile(r"^(xc([123])[a-z]\s+\S+\s+\S+\s+cap_cmim\s+)w=([\d.]+)u l=([\d.]+)u[ \t]*$", re.M)

# the logic supply of the locked corners, by process
VDDD = {"tt": 1.2, "ss": 1.08, "ff": 1.32}

# the response's sweep starts this many octaves under fc, in the flat passband
OCTAVES = 10

# butterworth-3 magnitude, relative to dc, at fc/2, fc and 2 fc
TARGET_DB = [-10 * math.log10(1 + x ** 6) for x in (0.5, 1.0, 2.0)]


def sides(text):
    found = {}
    for match in CAP.finditer(text):
        found.setdefault(int(match.group(2)), float(match.group(3)))
    if sorted(found) != [1, 2, 3]:
        raise SystemExit("ladder: cells/rebrin.spice and cells/int2.spice hold no xc1*, xc2* and xc3* cap_cmim groups")
    return [found[1], found[2], found[3]]


def with_sides(text, new):
    def swap(match):
        side = new[int(match.group(2)) - 1]
        return f"{match.group(1)}w={side:.2f}u l={side:.2f}u"
    return CAP.sub(swap, text)


def header(corner):
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    process, temp, vdd = corner
    cap = {"tt": "cap_typ", "ss": "cap_wcs", "ff": "cap_bcs"}[process]
    res = {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs"}[process]
    return "\n".join([
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vddd={VDDD[process]}",
    ])


def response(text, fc, corner, extra, workdir):
    top = os.path.join(workdir, "top.spice")
    with open(top, "w") as handle:
        handle.write(with_sides(ROOT_TEXT, text))
    int2 = os.path.join(workdir, "int2.spice")
    with open(int2, "w") as handle:
        if EXTRACTED:
            handle.write(EXTRACTED_CAP.sub(lambda m: f"{m.group(1)}l={text[1]:.2f}u w={text[1]:.2f}u", EXTRACTED_INT2))
        else:
            handle.write(with_sides(INT2_TEXT, text))
    leaves = [os.path.join(ROOT, "cells", name + ".spice") for name in LEAVES]
    if EXTRACTED:
        leaves = [os.path.join(EXTRACTED, "nrl_int.spice")] + [path for path in leaves if not path.endswith("/nrl_int.spice")]
    leaves.append(os.path.join(ROOT, "benches", "logic_ties.spice"))
    includes = "\n".join(f".include {path}" for path in extra + leaves)
    # one sweep by octaves from fc / 2^OCTAVES (the passband reference) to 2 fc: one operating point
    # for all the points, where an ac command a frequency took one each
    points = (f"ac oct 1 {fc / 2 ** OCTAVES} {2.01 * fc}\nlet mag = db(i(vop)-i(von))\n"
              "wrdata ladder_points.txt mag")
    deck = f"""* ladder sizing
{header(corner)}
{includes}
.include {int2}
.include {top}
vdd VDD 0 {{vdd}}
iref VDD IREF 1u
riref IREF 0 100meg
ciref IREF 0 0.2p
vrange RANGE 0 0
iin INN INP dc 0 ac 1
rmix INP INN 200k
cmp INP 0 1p
cmn INN 0 1p
xrp VDD op 0 rppd w=1u l=38.65u
xrn VDD on 0 rppd w=1u l=38.65u
vop op OUTP 0
von on OUTN 0
xdut VDD 0 IREF RANGE INP INN OUTP OUTN vddd pd ten tosc t5 t4 t3 t2 t1 t0 rebrin
xlg vddd pd ten tosc t5 t4 t3 t2 t1 t0 logic_ties
.control
set num_threads=1
option method=gear reltol=1e-4
optran 0 0 0 0.05u 40u 0
{points}
.endc
.end
"""
    kit_init = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(kit_init, os.path.join(workdir, ".spiceinit"))
    path = os.path.join(workdir, "ladder.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=workdir, env=env, timeout=3600)
    table = os.path.join(workdir, "ladder_points.txt")
    values = []
    if os.path.isfile(table):
        with open(table) as handle:
            values = [float(line.split()[1]) for line in handle if line.strip()]
        os.remove(table)
    if run.returncode != 0 or len(values) != OCTAVES + 2:
        sys.stderr.write(run.stdout[-2000:] + run.stderr[-2000:])
        raise SystemExit("ladder: ngspice run failed")
    return [v - values[0] for v in values[-3:]]


def solve(start, fc, corner, extra, steps):
    x = list(start)
    with tempfile.TemporaryDirectory() as workdir:
        for step in range(steps):
            base = response(x, fc, corner, extra, workdir)
            error = [b - t for b, t in zip(base, TARGET_DB)]
            print(f"step {step}: sides {['%.2f' % s for s in x]} um, error {['%.3f' % e for e in error]} dB")
            if max(abs(e) for e in error) < 0.01:
                return x, base
            jac = []
            for k in range(3):
                moved = list(x)
                moved[k] *= 1.01
                shifted = response(moved, fc, corner, extra, workdir)
                jac.append([(s - b) / (0.01 * x[k]) for s, b in zip(shifted, base)])
            # columns of jac are d(response)/d(side k); solve J dx = -error
            matrix = [[jac[k][i] for k in range(3)] for i in range(3)]
            delta = gauss(matrix, [-e for e in error])
            x = [max(5.0, s + d) for s, d in zip(x, delta)]
        raise SystemExit("ladder: no convergence in %d steps" % steps)


def gauss(a, b):
    n = len(b)
    m = [row[:] + [b[i]] for i, row in enumerate(a)]
    for col in range(n):
        pivot = max(range(col, n), key=lambda r: abs(m[r][col]))
        m[col], m[pivot] = m[pivot], m[col]
        if abs(m[col][col]) < 1e-15:
            raise SystemExit("ladder: singular sensitivity matrix")
        for r in range(n):
            if r != col:
                f = m[r][col] / m[col][col]
                m[r] = [x - f * y for x, y in zip(m[r], m[col])]
    return [m[i][n] / m[i][i] for i in range(n)]


def main():
    global ROOT_TEXT, INT2_TEXT, LEAVES, EXTRACTED, EXTRACTED_INT2
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--fc", type=float, default=670e3, help="target low-range cutoff in Hz")
    parser.add_argument("--corner", default="tt,27,3.3", help="process,temp,vdd")
    parser.add_argument("--include", action="append", default=[], help="extra netlist to include first")
    parser.add_argument("--leaves", default="bias_tree,vc_gen,nrl_int,out_stage,tune_dac,vl_gen,vddd_det,lvl_up,lvl_dn,tune_osc", help="leaf cells to include")
    parser.add_argument("--extracted", default="", help="folder of the extracted nrl_int.spice and int2.spice")
    parser.add_argument("--steps", type=int, default=8)
    parser.add_argument("--write", action="store_true")
    args = parser.parse_args()
    process, temp, vdd = args.corner.split(",")
    ROOT_TEXT = open(TOP).read()
    INT2_TEXT = open(INT2).read()
    LEAVES = [name for name in args.leaves.split(",") if name]
    EXTRACTED = os.path.abspath(args.extracted) if args.extracted else ""
    EXTRACTED_INT2 = ""
    if EXTRACTED:
        EXTRACTED_INT2 = open(os.path.join(EXTRACTED, "int2.spice")).read()
        if len(EXTRACTED_CAP.findall(EXTRACTED_INT2)) != 4:
            raise SystemExit("ladder: the extracted int2 does not hold four cap_cmim units")
    found, shape = solve(sides(ROOT_TEXT + INT2_TEXT), args.fc, (process, float(temp), float(vdd)), args.include, args.steps)
    print("sides: " + " ".join(f"C{k + 1} {s:.2f} um" for k, s in enumerate(found)))
    print("shape at fc/2, fc, 2fc: " + " ".join(f"{v:.3f}" for v in shape) + " dB")
    if args.write:
        with open(TOP, "w") as handle:
            handle.write(with_sides(ROOT_TEXT, found))
        with open(INT2, "w") as handle:
            handle.write(with_sides(INT2_TEXT, found))


if __name__ == "__main__":
    main()
