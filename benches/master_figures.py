#!/usr/bin/env python3
"""Figures of the tuning DAC and of the master oscillator, from the tables their decks write.

    python3 benches/master_figures.py dac [FOLDER]     post of bench dac (benches/dac.sp)

benches/master.py uses the same functions for bench master. FOLDER defaults to $SIGNOFF_DIR, else the
current folder. A missing, short or garbled table, or a check that fails, ends with a message on stderr
and exit status 1, and then no figure is printed.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from post import BenchError, column, largest_gate_voltages, read_table  # noqa: E402
from window import window_mean  # noqa: E402

# s(c) = (83 + 2 c) / 117, the code law of cells/tune_dac.spice
DAC_FIXED, DAC_STEP, DAC_UNITS = 83, 2, 117
CODES = 64
# the cutoff goes about as the reference current to this power (third review: the extracted filter
# at 0.8 and 1.2 times IREF, 583 and 749 kHz at tt)
FC_EXPONENT = 0.6


def dac_law(code):
    return (DAC_FIXED + DAC_STEP * code) / DAC_UNITS


# bench dac timing (benches/dac.sp): code c from DAC_T0 + c DAC_HOLD, then TEN low, then PD high
DAC_T0, DAC_HOLD = 14e-6, 2e-6
DAC_SETTLE = 1.2e-6          # the last 0.8 us of each code is its value
DAC_TEN_LOW = (146e-6, 150e-6)
DAC_PD = (152e-6, 156e-6)


def code_steps(ratios):
    """Largest relative step, worst DNL in LSB and the monotonic flag of s over the codes in order."""
    if len(ratios) < 2:
        raise BenchError("fewer than two codes")
    lsb = (ratios[-1] - ratios[0]) / (len(ratios) - 1)
    if lsb <= 0:
        raise BenchError("the last code's current is not above the first's")
    steps = [b - a for a, b in zip(ratios, ratios[1:])]
    largest = max(step / a for step, a in zip(steps, ratios))
    dnl = max((abs(step / lsb - 1) for step in steps))
    monotonic = 1 if all(step > 0 for step in steps) else 0
    return largest, dnl, monotonic


def dac_sweep(folder):
    """The dac bench's record, and at each code IREFT and IREFM over IREF and the DAC's own current."""
    table = read_table(folder, "dac_tran.txt")
    time = column(table, "time", "dac_tran.txt")
    if time[-1] < DAC_PD[1] - 1e-7:
        raise BenchError(f"the transient ends at {time[-1] * 1e6:.1f} us, before {DAC_PD[1] * 1e6:g} us")
    iin, ireft, irefm, idd = (column(table, key, "dac_tran.txt") for key in ("iin", "ireft", "irefm", "idd"))
    s_t, s_m, own = [], [], []
    for code in range(CODES):
        start = DAC_T0 + code * DAC_HOLD
        window = (start + DAC_SETTLE, start + DAC_HOLD)
        reference = window_mean(time, iin, *window)
        if not 0.5e-6 < reference < 1.5e-6:
            raise BenchError(f"code {code}: {reference * 1e6:.3g} uA into IREF, not a 1 uA reference")
        t = window_mean(time, ireft, *window)
        m = window_mean(time, irefm, *window)
        s_t.append(t / reference)
        s_m.append(m / reference)
        own.append(window_mean(time, idd, *window) - t - m)
    return (time, iin, ireft, irefm, idd), s_t, s_m, own


def dac(folder):
    (time, iin, ireft, irefm, idd), s_t, s_m, own = dac_sweep(folder)
    largest, dnl, monotonic = code_steps(s_t)
    track = max(abs(m / t - 1) for t, m in zip(s_t, s_m))
    irefm_off = window_mean(time, irefm, *DAC_TEN_LOW)
    # the sweep ends on code 63, which the off states keep
    ireft_ten_low = window_mean(time, ireft, *DAC_TEN_LOW) / window_mean(time, iin, *DAC_TEN_LOW)
    pd_idd = window_mean(time, idd, *DAC_PD)
    pd_iin = window_mean(time, iin, *DAC_PD)
    gate_source, gate_drain = largest_gate_voltages(folder, "dac_vgs.txt")
    return [
        ("s0", s_t[0]),
        ("s17", s_t[17]),
        ("s63", s_t[63]),
        ("s17_err_pct", 100 * abs(s_t[17] / dac_law(17) - 1)),
        ("law_err_pct", 100 * max(abs(s / dac_law(c) - 1) for c, s in enumerate(s_t))),
        ("step_pct", 100 * largest),
        ("fc_step_pct", 100 * ((1 + largest) ** FC_EXPONENT - 1)),
        ("dnl_lsb", dnl),
        ("monotonic", monotonic),
        ("irefm_track_pct", 100 * track),
        ("own_idd_ua", max(own) * 1e6),
        ("ten_low_irefm_na", irefm_off * 1e9),
        ("ten_low_ireft_pct", 100 * abs(ireft_ten_low / s_t[63] - 1)),
        ("pd_idd_ua", pd_idd * 1e6),
        ("pd_iref_ua", pd_iin * 1e6),
        ("vgs_max_v", gate_source),
        ("vgd_max_v", gate_drain),
    ]


# bench master: the master's periods, its comparator's delay and the filter's cutoffs

def crossings(time, values, level):
    """Times at which values cross level, interpolated, each with its direction (+1 up, -1 down)."""
    found = []
    for i in range(1, len(time)):
        a, b = values[i - 1] - level, values[i] - level
        if a < 0 <= b or a >= 0 > b:
            if b == a:
                continue
            t = time[i - 1] + (time[i] - time[i - 1]) * (-a) / (b - a)
            found.append((t, 1 if b > a else -1))
    return found


def settled_periods(rising, start, stop, settle):
    """Periods between consecutive rising edges that lie in [start + settle, stop]; at least one."""
    edges = [t for t in rising if start + settle <= t <= stop]
    periods = list(zip(edges, edges[1:]))
    if not periods:
        raise BenchError(f"no whole period between {(start + settle) * 1e6:g} and {stop * 1e6:g} us")
    return periods


def half_periods(edges, periods):
    """Mean time high and mean time low of OSC over the periods (rising edge to rising edge), each
    split at the one falling edge inside it. With a constant offset current I_os on the master's
    nodes the two halves go as 1 / (I_R + I_os) and 1 / (I_R - I_os): their frequencies' sum,
    P_hl = 4 / (1 / high + 1 / low), cancels the offset, where their sum, the period, grows with its
    square."""
    falling = [t for t, d in edges if d < 0]
    highs, lows = [], []
    for a, b in periods:
        inside = [t for t in falling if a < t < b]
        if len(inside) != 1:
            raise BenchError(f"{len(inside)} falling edges of OSC between {a * 1e6:.4g} and {b * 1e6:.4g} us, not one")
        highs.append(inside[0] - a)
        lows.append(b - inside[0])
    return sum(highs) / len(highs), sum(lows) / len(lows)


def ramp_slope(time, v, start, stop):
    """Least-squares slope of v over the middle half of (start, stop)."""
    a = start + 0.25 * (stop - start)
    b = start + 0.75 * (stop - start)
    points = [(t, x) for t, x in zip(time, v) if a <= t <= b]
    if len(points) < 3:
        raise BenchError(f"too few samples on the ramp between {a * 1e6:g} and {b * 1e6:g} us")
    mean_t = sum(p[0] for p in points) / len(points)
    mean_v = sum(p[1] for p in points) / len(points)
    spread = sum((p[0] - mean_t) ** 2 for p in points)
    return sum((p[0] - mean_t) * (p[1] - mean_v) for p in points) / spread


def value_at(time, values, when):
    for i in range(1, len(time)):
        if time[i - 1] <= when <= time[i]:
            if time[i] == time[i - 1]:
                return values[i]
            f = (when - time[i - 1]) / (time[i] - time[i - 1])
            return values[i - 1] + f * (values[i] - values[i - 1])
    raise BenchError(f"{when * 1e6:g} us lies outside the record")


def period_and_delay(time, osc, v, sensed, start, stop, settle):
    """The master's period P, its half-periods and its delay-free period P0 over the periods in
    [start + settle, stop].

    P is the mean of the periods between rising edges of OSC at half its swing; high and low are
    the mean times OSC spends above and below that level, and p_hl their frequency sum's period. The comparator's
    input currents balance where sensed crosses zero: up at the upper threshold +v_th, down at the
    lower one -v_th. With the ramp's slopes s_up and s_down taken mid-ramp, a comparator with no delay
    would give P0 = (v_up - v_down) (1 / s_up + 1 / |s_down|), and P = P0 + 4 t_d."""
    swing = max(osc)
    if swing <= 0.5:
        raise BenchError(f"OSC swings to {swing:.3g} V only")
    edges = crossings(time, osc, swing / 2)
    rising = [t for t, d in edges if d > 0]
    periods = settled_periods(rising, start, stop, settle)
    period = sum(b - a for a, b in periods) / len(periods)
    high, low = half_periods(edges, periods)
    # the balance before the first edge belongs to these periods too: OSC follows it by the delay
    first, last = periods[0][0] - period / 2, periods[-1][1]
    balance = [(t, d) for t, d in crossings(time, sensed, 0.0) if first <= t <= last]
    ups = [value_at(time, v, t) for t, d in balance if d > 0]
    downs = [value_at(time, v, t) for t, d in balance if d < 0]
    if not ups or not downs:
        raise BenchError("the comparator's input currents never balance in the settled periods")
    v_up, v_down = sum(ups) / len(ups), sum(downs) / len(downs)
    if v_up <= v_down:
        raise BenchError(f"the upper threshold ({v_up * 1e3:.3g} mV) is not above the lower ({v_down * 1e3:.3g} mV)")
    turns = [t for t, d in balance]
    rises, falls = [], []
    for a, b in zip(turns, turns[1:]):
        slope = ramp_slope(time, v, a, b)
        (rises if slope > 0 else falls).append(slope)
    if not rises or not falls:
        raise BenchError("no whole rising and falling ramp in the settled periods")
    s_up = sum(rises) / len(rises)
    s_down = sum(falls) / len(falls)
    period_0 = (v_up - v_down) * (1 / s_up + 1 / abs(s_down))
    return {"p": period, "p0": period_0, "vth": (v_up - v_down) / 2, "slope": (s_up - s_down) / 2,
            "high": high, "low": low, "p_hl": 4 / (1 / high + 1 / low)}


def worst_deviation(values, reference):
    """Largest |value / reference - 1| in %, with the value that gives it."""
    if reference == 0:
        raise BenchError("the reference value is zero")
    worst = max(values, key=lambda x: abs(x / reference - 1))
    return 100 * abs(worst / reference - 1), worst


BENCHES = {"dac": dac}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        sys.stderr.write(f"usage: master_figures.py {{{','.join(sorted(BENCHES))}}} [FOLDER]\n")
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except BenchError as error:
        sys.stderr.write(f"master_figures.py {argv[1]}: {error}\n")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
