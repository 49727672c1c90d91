#!/usr/bin/env python3
"""Bench master: the master oscillator's period P and the filter's cutoff fc at codes 17, 0 and 63.

Run by signoff as a command bench (signoff/rebrin.toml, bench master) at each corner, one sample:
$SIGNOFF_HEADER and $SIGNOFF_NETLIST hold the corner and the blocks (nrl_int extracted), $SIGNOFF_DIR
is the run folder. Two decks run in turn, both on these blocks:

1. benches/master_osc.sp: tune_dac and tune_osc, TEN raised at 0.5 us, the code stepped 17, 0, 63.
   Per code: P, the comparator's delay t_d from P and the delay-free period P0 (master_figures), the
   DAC's s from its output currents over its input current, the master's supply current, and
   its current in power-down before TEN rises.
2. benches/master_ac.sp: the whole top, TEN low, the filter's low-range response at the same codes,
   each from a new operating point by a transient from rest.

The loop counts clock cycles over the master's half-periods H and L, so P_hl fc must not move with
code or corner, where P_hl = 4 / (1 / H + 1 / L) is the period that their frequencies' sum gives (it
cancels a constant offset current on the master's nodes, which lengthens the whole period P). The
figure judged is product_dev_pct, the largest deviation of P_hl fc over the three codes from
PRODUCT_TT, the value at tt and code 17; product_p_dev_pct is the same for the whole period.
td_share_pct is 4 t_d / P at code 17, td_shift_pct its departure from TD_SHARE_TT.
Exits non-zero when a simulation fails or a figure cannot be read.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from post import BenchError, column, lowpass, read_table  # noqa: E402
import master_figures as mf  # noqa: E402
from window import window_mean  # noqa: E402
from decks import command  # noqa: E402

DECKS = ("master_osc", "master_ac")

# P_hl fc and 4 t_d / P (in %) at tt and code 17: `signoff sim signoff/rebrin.toml master --corner tt
# --samples 0`, extracted nrl_int, on the cells of the commit that set these values, the cutoff read
# by post.cutoff, 1 ns steps; a change of the master, the dac, the filter or the deck calls for that run again
PRODUCT_TT = 2.3437
TD_SHARE_TT = 0.71208

# master_osc.sp timing: (start, stop, settling) of each code's window, in s
WINDOWS = {17: (0.5e-6, 26e-6, 16.5e-6), 0: (26e-6, 48e-6, 11e-6), 63: (48e-6, 60e-6, 6e-6)}


def oscillator(folder):
    """P, P0, the threshold, s, IREFM over IREFT and the master's supply current at each code."""
    table = read_table(folder, "master_osc.txt")
    name = "master_osc.txt"
    time = column(table, "time", name)
    if time[-1] < WINDOWS[63][1] - 1e-8:
        raise BenchError(f"the transient ends at {time[-1] * 1e6:.2f} us")
    osc, v, sensed = (column(table, key, name) for key in ("v(OSC)", "v", "sensed"))
    iin, ireft, irefm, iramp, ithr, idd = (column(table, key, name) for key in
                                           ("iin", "ireft", "irefm", "iramp", "ithr", "idd_osc"))
    found = {}
    # before TEN rises the master is in power-down, from the operating point on
    idd_off = window_mean(time, idd, 0.0, WINDOWS[17][0] - 0.1e-6)
    for code, (start, stop, settle) in WINDOWS.items():
        found[code] = mf.period_and_delay(time, osc, v, sensed, start, stop, settle)
        window = (start + settle, stop)
        reference = window_mean(time, iin, *window)
        t = window_mean(time, ireft, *window)
        m = window_mean(time, irefm, *window)
        ramp = window_mean(time, iramp, *window)
        threshold = window_mean(time, ithr, *window)
        found[code].update({"s": t / reference, "track": m / t - 1, "idd": window_mean(time, idd, *window),
                            "m": threshold / ramp, "cm": ramp / found[code]["slope"],
                            "g": threshold / found[code]["vth"]})
    found[17]["idd_off"] = idd_off
    return found


def cutoffs(folder):
    found = {}
    for code in WINDOWS:
        name = f"master_ac_{code}.txt"
        table = read_table(folder, name)
        found[code] = lowpass(column(table, "frequency", name), column(table, "mag", name))[0]
    return found


def figures(osc, fc, product_tt, td_share_tt):
    out = []
    products = {}
    periods = {}
    for code in (17, 0, 63):
        # the product judged is the half-periods' (p_hl): the whole period grows with any offset
        # current on the master's nodes, as its square, where p_hl does not (master_figures)
        products[code] = osc[code]["p_hl"] * fc[code]
        periods[code] = osc[code]["p"] * fc[code]
        out += [(f"p{code}_us", osc[code]["p"] * 1e6), (f"fc{code}_khz", fc[code] / 1e3),
                (f"high{code}_us", osc[code]["high"] * 1e6), (f"low{code}_us", osc[code]["low"] * 1e6),
                (f"p_hl{code}_us", osc[code]["p_hl"] * 1e6),
                (f"product{code}", products[code]), (f"product_p{code}", periods[code]), (f"s{code}", osc[code]["s"])]
    td = (osc[17]["p"] - osc[17]["p0"]) / 4
    share = 100 * 4 * td / osc[17]["p"]
    out += [
        ("td_ns", td * 1e9),
        ("td_share_pct", share),
        ("vth_mv", osc[17]["vth"] * 1e3),
        ("m_ratio", osc[17]["m"]),
        ("cm_pf", osc[17]["cm"] * 1e12),
        ("g_us", osc[17]["g"] * 1e6),
        ("idd_master_ua", osc[17]["idd"] * 1e6),
        ("idd_master_off_ua", osc[17]["idd_off"] * 1e6),
        ("irefm_track_pct", 100 * max(abs(osc[c]["track"]) for c in osc)),
    ]
    if product_tt is not None:
        out.append(("product_dev_pct", mf.worst_deviation(list(products.values()), product_tt)[0]))
        out.append(("product_p_dev_pct", mf.worst_deviation(list(periods.values()), product_tt)[0]))
    if td_share_tt is not None:
        out.append(("td_shift_pct", abs(share - td_share_tt)))
    return out


def main():
    return command("master.py", DECKS,
                   lambda folder: figures(oscillator(folder), cutoffs(folder), PRODUCT_TT, TD_SHARE_TT))


if __name__ == "__main__":
    sys.exit(main())
