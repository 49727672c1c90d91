#!/usr/bin/env python3
"""Records of the real-number model that CI cannot afford on transistors (make model-records).

For each locked corner it reads the parameters that the model bench of a sign-off run measured
there (FOLDER/CORNER/model_params.txt, written by benches/model.py), runs model/rebrin.sv in Icarus
over a dense grid in both ranges, and writes:

- OUT/CORNER_lo.txt and OUT/CORNER_hi.txt: f_hz mag_db phase_deg group_delay_ns, one line a point;
- OUT/step_tt_lo.txt: the 1 uA step response at tt, low range;
- DOC (doc/model_records.md): the cutoffs, passband gain, attenuation at 3 fc and group delay of
  each corner and range, generated, beside the transistors' extracted cutoffs where the same run
  holds them (FOLDER/../ac/CORNER/post.log).

The model has no high-range parameters of its own: RANGE = 1 doubles g, g/A_k and k_out, as the
twins do, so the high-range records also test that assumption against the transistors.

    python3 tools/model_records.py [--runs build/signoff/rebrin/spec/model] [--out build/model_records]
                                   [--doc doc/model_records.md]
"""
import argparse
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from model import model_points, run_model  # noqa: E402
from post import BenchError, crossing, interpolate  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
KEYS = ("G_UNIT", "C1", "C2", "C3", "A1", "A2", "A3", "G_MIX", "K_OUT")
SWEEP = {0: (10e3, 20e3, 5e6, 25), 1: (10e3, 40e3, 10e6, 25)}


def read_params(path):
    """KEY = value lines of a model_params.txt; every model parameter once, positive."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            key, sign, value = (part.strip() for part in line.partition("="))
            try:
                number_value = float(value)
            except ValueError:
                raise BenchError(f"{path}: line {number} is not KEY = number")
            if not sign or key not in KEYS or key in params:
                raise BenchError(f"{path}: line {number}: unknown or repeated key '{key}'")
            if not number_value > 0 or math.isinf(number_value):
                raise BenchError(f"{path}: {key} = {value} is not a positive number")
            params[key] = number_value
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return params


def group_delay(points):
    """-d(phase)/d(omega) in ns at each point, the phase unwrapped; central differences inside."""
    freq = [p[0] for p in points]
    phase = [math.radians(p[2]) for p in points]
    for i in range(1, len(phase)):
        while phase[i] - phase[i - 1] > math.pi:
            phase[i] -= 2 * math.pi
        while phase[i] - phase[i - 1] < -math.pi:
            phase[i] += 2 * math.pi
    delays = []
    for i in range(len(freq)):
        a, b = max(i - 1, 0), min(i + 1, len(freq) - 1)
        delays.append(-(phase[b] - phase[a]) / (2 * math.pi * (freq[b] - freq[a])) * 1e9)
    return delays


def summary(points):
    """Cutoff, passband gain, attenuation at 3 fc, group delay in the passband and its peak under fc."""
    freq = [p[0] for p in points]
    relative = [p[1] - points[0][1] for p in points]
    fc = crossing(freq, relative, -10 * math.log10(2), log_x=True)
    logs = [math.log(f) for f in freq]
    attenuation = -interpolate(logs, relative, math.log(3 * fc))
    delays = group_delay(points)
    under = [d for f, d in zip(freq, delays) if f <= fc]
    return {"fc": fc, "passband_db": points[0][1], "att3_db": attenuation, "gd_low_ns": delays[1],
            "gd_peak_ns": max(under)}


def step_settling(text, final_share=0.01):
    """1% settling of the model's step (lines 'step t_us=... out_ua=...'), from the 5 us edge."""
    time, out = [], []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("step "):
            fields = dict(part.split("=") for part in line.split()[1:])
            time.append(float(fields["t_us"]))
            out.append(float(fields["out_ua"]))
    if len(time) < 100:
        raise BenchError("model step: too few points")
    final = out[-1]
    settled = 5.0
    for t, value in zip(time, out):
        if abs(value - final) > final_share * abs(final):
            settled = t
    return time, out, settled - 5.0


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def transistor_figure(runs, corner, name):
    path = os.path.join(os.path.dirname(os.path.abspath(runs)), "ac", corner, "post.log")
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        for line in handle:
            key, sign, value = (part.strip() for part in line.partition("="))
            if key == name and sign:
                return float(value)
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default="build/signoff/rebrin/spec/model")
    parser.add_argument("--out", default="build/model_records")
    parser.add_argument("--doc", default="doc/model_records.md")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    rows = []
    try:
        for corner in CORNERS:
            params = read_params(os.path.join(args.runs, corner, "model_params.txt"))
            for range_hi, band in ((0, "lo"), (1, "hi")):
                points = model_points(run_model(params, args.out, range_hi=range_hi, sweep=SWEEP[range_hi]))
                delays = group_delay(points)
                with open(os.path.join(args.out, f"{corner}_{band}.txt"), "w") as handle:
                    handle.write("f_hz mag_db phase_deg group_delay_ns\n")
                    for (f, mag, phase), delay in zip(points, delays):
                        handle.write(f"{f:.6e} {mag:.6e} {phase:.6e} {delay:.6e}\n")
                figures = summary(points)
                figures["fc_transistor"] = transistor_figure(args.runs, corner, f"fc_{band}_khz")
                rows.append((corner, band, figures))
        params = read_params(os.path.join(args.runs, "tt", "model_params.txt"))
        time, out, settle = step_settling(run_model(params, args.out, mode=1))
        with open(os.path.join(args.out, "step_tt_lo.txt"), "w") as handle:
            handle.write("t_us out_ua\n")
            for t, value in zip(time, out):
                handle.write(f"{t:.6f} {value:.6e}\n")
    except BenchError as error:
        sys.stderr.write(f"model_records: {error}\n")
        return 1

    lines = [
        "<!-- generated by tools/model_records.py (make model-records); do not edit by hand -->",
        "# Model records",
        "",
        f"From the real-number model (model/rebrin.sv, Icarus), commit {commit()}, with the parameters",
        f"that the model bench measured at each corner in the sign-off run whose folder is {args.runs}",
        "(CORNER/model_params.txt: block runs on the extracted nrl_int and int2). Low range as measured;",
        "high range by the model's doubling of g, g/A_k and k_out. The transistor column is the extracted",
        "filter's ac bench in the same run. Group delay is -dphi/domega of the model's swept phase, at",
        "the first point above 10 kHz and at its peak under the cutoff.",
        "",
        "| corner | range | fc model (kHz) | fc transistors (kHz) | difference | passband (dB) | att. 3 fc (dB) | group delay, low f / peak (us) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, band, f in rows:
        transistor = f["fc_transistor"]
        if transistor is None:
            t_text, d_text = "not run", "-"
        else:
            t_text = f"{transistor:.1f}"
            d_text = f"{100 * (f['fc'] / 1e3 - transistor) / transistor:+.2f}%"
        lines.append(f"| {corner} | {'low' if band == 'lo' else 'high'} | {f['fc'] / 1e3:.1f} | {t_text} | {d_text} | "
                     f"{f['passband_db']:.3f} | {f['att3_db']:.2f} | {f['gd_low_ns'] / 1e3:.3f} / {f['gd_peak_ns'] / 1e3:.3f} |")
    ratios = {}
    for corner, band, f in rows:
        ratios.setdefault(corner, {})[band] = f["fc"]
    lines += ["", "Cutoff ratio high / low in the model: " + ", ".join(
        f"{corner} {r['hi'] / r['lo']:.4f}" for corner, r in ratios.items()) + ".", "",
        f"Step of 1 uA at tt, low range: 1% settling {settle:.2f} us (model).", ""]
    with open(args.doc, "w") as handle:
        handle.write("\n".join(lines))
    print(f"wrote {args.doc} and {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
