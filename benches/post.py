#!/usr/bin/env python3
"""Figures of Rebrin's benches, from the tables that each deck writes with wrdata.

    python3 benches/post.py BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR, else the current folder. Each figure is printed as
"name = number". A missing, short or garbled table, or a check that fails, ends the script
with a message on stderr and exit status 1, and then no figure of that bench is printed.
"""
import cmath
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from window import BenchError, window_mean  # noqa: E402,F401


def read_table(folder, name):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise BenchError(f"{name}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{name}: no data rows")
    names = lines[0]
    columns = {key: [] for key in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise BenchError(f"{name}: line {number} has {len(row)} fields, the header {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise BenchError(f"{name}: line {number} is not numeric")
        if any(math.isnan(v) or math.isinf(v) for v in values):
            raise BenchError(f"{name}: line {number} holds nan or inf")
        for key, value in zip(names, values):
            columns[key].append(value)
    return columns


def column(table, key, name):
    if key not in table:
        raise BenchError(f"{name}: no column {key}")
    return table[key]


def interpolate(xs, ys, x):
    for i in range(1, len(xs)):
        if xs[i - 1] <= x <= xs[i]:
            t = (x - xs[i - 1]) / (xs[i] - xs[i - 1])
            return ys[i - 1] + t * (ys[i] - ys[i - 1])
    raise BenchError(f"{x:g} lies outside the swept range {xs[0]:g} to {xs[-1]:g}")


def crossing(xs, ys, level, log_x=False):
    """First x at which ys falls through level, interpolated (in log x if asked)."""
    for i in range(1, len(xs)):
        if ys[i - 1] > level >= ys[i]:
            t = (ys[i - 1] - level) / (ys[i - 1] - ys[i])
            if log_x:
                return math.exp(math.log(xs[i - 1]) + t * (math.log(xs[i]) - math.log(xs[i - 1])))
            return xs[i - 1] + t * (xs[i] - xs[i - 1])
    raise BenchError(f"the response never falls through {level:.3f}")


def loss_fit(freq, relative, f):
    """Power loss |H(first point) / H(f)|^2 at f, from the cubic in f^2 through the four sweep points
    nearest to f.

    An all-pole third-order low-pass has exactly such a loss, 1 + a f^2 + b f^4 + c f^6, so a sweep of
    20 points a decade gives its cutoff to a few ppm, where straight lines in log f cut the corner of
    the response short by 0.5% at that density."""
    if not freq[0] <= f <= freq[-1]:
        raise BenchError(f"{f:g} Hz lies outside the swept range {freq[0]:g} to {freq[-1]:g} Hz")
    upper = next(i for i in range(1, len(freq)) if f <= freq[i])
    first = min(max(upper - 2, 0), len(freq) - 4)
    points = range(first, first + 4)
    scale = freq[upper] ** 2
    x = f * f / scale
    loss = 0.0
    for i in points:
        weight = 10 ** (-relative[i] / 10)
        for j in points:
            if j != i:
                weight *= (x - freq[j] ** 2 / scale) / (freq[i] ** 2 / scale - freq[j] ** 2 / scale)
        loss += weight
    return loss


def cutoff(freq, mag_db):
    """-3 dB cutoff against the first point of the sweep, where the fitted loss reaches 2."""
    if len(freq) < 10 or len(mag_db) != len(freq) or any(b <= a for a, b in zip(freq, freq[1:])):
        raise BenchError("the frequency sweep is short or not increasing")
    if freq[0] <= 0:
        raise BenchError("the frequency sweep starts at or below 0 Hz")
    relative = [m - mag_db[0] for m in mag_db]
    level = -10 * math.log10(2)
    upper = next((i for i in range(1, len(freq)) if relative[i - 1] > level >= relative[i]), None)
    if upper is None:
        raise BenchError(f"the response never falls through {level:.3f} dB")
    # the fit passes through both ends of the interval, so it crosses half power inside it
    low, high = freq[upper - 1], freq[upper]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if loss_fit(freq, relative, middle) < 2:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def lowpass(freq, mag_db):
    """-3 dB cutoff and the attenuation at three times it, against the first point of the sweep."""
    fc = cutoff(freq, mag_db)
    relative = [m - mag_db[0] for m in mag_db]
    loss = loss_fit(freq, relative, 3 * fc)
    if loss <= 0:
        raise BenchError(f"no attenuation can be read at {3 * fc:g} Hz")
    return fc, 10 * math.log10(loss)


def largest_gate_voltages(folder, name):
    """Largest |vgs| and |vgd| of every mos in an ngspice 'show all : vgs vds' listing.

    The listing prints devices in blocks of columns, one row a parameter. Names are cut to the
    column width, so values are paired by column within a block, never by name."""
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise BenchError(f"{name}: missing")
    gate_source = []
    gate_drain = []

    def close(block):
        if "vgs" not in block:
            return
        if "vds" not in block or len(block["vds"]) != len(block["vgs"]):
            raise BenchError(f"{name}: a block has vgs without a vds for every device")
        for vgs, vds in zip(block["vgs"], block["vds"]):
            if (vgs is None) != (vds is None):
                raise BenchError(f"{name}: a device has only one of vgs and vds")
            if vgs is not None:
                gate_source.append(abs(vgs))
                gate_drain.append(abs(vgs - vds))

    block = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields[:1] == ["device"]:
                close(block)
                block = {}
            elif fields[:1] in (["vgs"], ["vds"]):
                values = []
                for field in fields[1:]:
                    if set(field) == {"?"}:
                        values.append(None)
                        continue
                    try:
                        values.append(float(field))
                    except ValueError:
                        raise BenchError(f"{name}: unreadable {fields[0]} value {field}")
                block[fields[0]] = values
    close(block)
    if not gate_source:
        raise BenchError(f"{name}: no device gate voltages")
    return max(gate_source), max(gate_drain)


def supply(bias, key):
    """A filter's supply current in uA, which must flow from VDD into it."""
    current = column(bias, key, "ac_bias.txt")[0]
    if current <= 0:
        raise BenchError(f"{key}: {current * 1e6:.3g} uA, no current from the supply")
    return current * 1e6


# the ac bench's operating points (benches/ac.sp): each range's RANGE level and the balance of its
# integrators; the op bench compares the same transient operating point with the power-up's state
RANGE_LOW, RANGE_HIGH = 0.1, 0.9    # RANGE against VDD


def range_is(table, name, row, high):
    """Whether RANGE sits at the level asked (high or low) against VDD in one row of a table."""
    level = column(table, "v(range)", name)[row]
    supply = column(table, "v(vdd)", name)[row]
    if supply <= 0:
        raise BenchError(f"{name}: no supply in row {row}")
    return level > RANGE_HIGH * supply if high else level < RANGE_LOW * supply


INTEGRATOR_PAIRS = (("v(inp)", "v(inn)"), ("v(xf.x2p)", "v(xf.x2n)"), ("v(xf.x3p)", "v(xf.x3n)"))
TRANSIENT_OP_NOTE = "Transient op started"


def op_imbalance(folder, band):
    """Largest integrator imbalance in a range's operating point, which must have RANGE at its level."""
    name = f"ac_op_{band}.txt"
    op = read_table(folder, name)
    if not range_is(op, name, 0, band == "hi"):
        raise BenchError(f"{band}: RANGE is not at the {band} range's level in {name}")
    return max(abs(column(op, plus, name)[0] - column(op, minus, name)[0]) for plus, minus in INTEGRATOR_PAIRS)


def plain_operating_points(folder):
    """Fails if ngspice's log in the folder is missing or shows that an operating point fell back
    on its transient op, whose end need not be a DC solution."""
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        raise BenchError("run.log: missing, so the operating points cannot be shown to be plain")
    with open(log) as handle:
        if any(TRANSIENT_OP_NOTE in line for line in handle):
            raise BenchError("an operating point fell back on ngspice's transient op")


def ac(folder, plain=False):
    """The ac bench's figures; plain for benches/ac_plain_op.sp, whose operating points must be plain.

    The ac analysis is only as good as its operating point: a latched integrator (one off balance by
    more than IDLE_STATE_V) fails the run, at every corner and sample. That the transient operating
    point is the state the filter reaches by itself, at power-up and after the RANGE edge, is the
    op bench's row op_transient, at the corners."""
    if plain:
        plain_operating_points(folder)
    worst = 0.0
    for band in ("lo", "hi"):
        imbalance = op_imbalance(folder, band)
        if imbalance > IDLE_STATE_V:
            raise BenchError(f"{band}: an integrator sits {imbalance * 1e3:.0f} mV off balance at the operating point")
        worst = max(worst, imbalance)
    check = ("balance_mv", worst * 1e3)
    mag = read_table(folder, "ac_mag.txt")
    bias = read_table(folder, "ac_bias.txt")
    gates = [largest_gate_voltages(folder, f"ac_vgs_{band}.txt") for band in ("lo", "hi")]
    freq = column(mag, "frequency", "ac_mag.txt")
    fc_lo, att_lo = lowpass(freq, column(mag, "lo_db", "ac_mag.txt"))
    fc_hi, att_hi = lowpass(freq, column(mag, "hi_db", "ac_mag.txt"))
    return [
        ("fc_lo_khz", fc_lo / 1e3),
        ("fc_hi_khz", fc_hi / 1e3),
        ("fc_ratio", fc_hi / fc_lo),
        ("att3_lo_db", att_lo),
        ("att3_hi_db", att_hi),
        ("passband_lo_db", column(mag, "lo_db", "ac_mag.txt")[0]),
        check,
        ("vgs_max_v", max(gate_source for gate_source, _ in gates)),
        ("vgd_max_v", max(gate_drain for _, gate_drain in gates)),
        ("delta_lo_v", column(bias, "delta_lo", "ac_bias.txt")[0]),
        ("delta_hi_v", column(bias, "delta_hi", "ac_bias.txt")[0]),
        ("idd_lo_ua", supply(bias, "idd_lo")),
        ("idd_hi_ua", supply(bias, "idd_hi")),
    ]


def settling(time, values, start, stop, final, band):
    """Time after start at which values last enter final +- band, interpolated between the last
    sample outside the band and the next one (the window's end if never inside)."""
    inside = [i for i, t in enumerate(time) if start <= t < stop]
    if len(inside) < 2:
        raise BenchError(f"fewer than two samples between {start * 1e6:g} and {stop * 1e6:g} us")
    last_out = None
    for i in inside:
        if abs(values[i] - final) > band:
            last_out = i
    if last_out is None:
        return 0.0
    if last_out == inside[-1]:
        return stop - start
    # the band's edge on the side of the last sample outside, crossed on the straight line to the next
    edge = final + band if values[last_out] > final else final - band
    fraction = (values[last_out] - edge) / (values[last_out] - values[last_out + 1])
    return time[last_out] + fraction * (time[last_out + 1] - time[last_out]) - start


# step bench timing (benches/step_a.sp and step_b.sp) and limits of a healthy filter
STEP_UP, STEP_DOWN, STEP_END = 60e-6, 75e-6, 90e-6
SETTLED = 5e-6          # the last 5 us of each step are its final value
IDLE_STATE_V = 0.05     # an integrator off balance by more than this at idle has latched
IDLE_OUT_A = 5e-6       # a quarter of the 20 uA output bias; mismatch offsets reach 1.1 uA (3 sigma)
STEP_OUT_A = (1.6e-6, 2.1e-6)   # 1 uA norton step: 2 uA into the pins, about 0.93 of it out


def step(folder):
    """Both filters' records, step_a.txt and step_b.txt, each on its own time axis."""
    records = {}
    for unit in ("a", "b"):
        name = f"step_{unit}.txt"
        table = read_table(folder, name)
        time = column(table, "time", name)
        if time[-1] < STEP_END - 1e-6:
            raise BenchError(f"{name}: the transient ends at {time[-1] * 1e6:.1f} us, before {STEP_END * 1e6:g} us")
        # the step's timing lives in the decks too: the input must be 0, 1 uA and 0 in the windows used here
        current_in = column(table, f"in_{unit}", name)
        for start, stop, level in ((STEP_UP - 10e-6, STEP_UP, 0.0), (STEP_UP + 0.1e-6, STEP_UP + 1e-6, 1e-6),
                                   (STEP_DOWN - SETTLED, STEP_DOWN, 1e-6), (STEP_DOWN + 0.1e-6, STEP_DOWN + 1e-6, 0.0),
                                   (STEP_END - SETTLED, STEP_END, 0.0)):
            if abs(window_mean(time, current_in, start, stop) - level) > 0.01e-6:
                raise BenchError(f"{name}: the input step does not follow the timing that the decks and post.py share")
        records[unit] = (name, table, time)
    latched = 0
    worst_settle = 0.0
    steps = []
    offsets = []
    for unit in ("a", "b"):
        name, table, time = records[unit]
        out = column(table, f"out_{unit}", name)
        states = [column(table, f"v{k}_{unit}", name) for k in (1, 2, 3)]
        idle = window_mean(time, out, STEP_UP - 10e-6, STEP_UP)
        offsets.append(idle)
        for state in states:
            if abs(window_mean(time, state, STEP_UP - 10e-6, STEP_UP)) > IDLE_STATE_V:
                latched = 1
        if abs(idle) > IDLE_OUT_A:
            latched = 1
        high = window_mean(time, out, STEP_DOWN - SETTLED, STEP_DOWN)
        back = window_mean(time, out, STEP_END - SETTLED, STEP_END)
        size = high - idle
        steps.append(size)
        if not STEP_OUT_A[0] <= size <= STEP_OUT_A[1]:
            latched = 1
        if abs(back - idle) > 0.01 * abs(size):
            latched = 1
        band = 0.01 * abs(size)
        worst_settle = max(worst_settle,
                           settling(time, out, STEP_UP, STEP_DOWN, high, band),
                           settling(time, out, STEP_DOWN, STEP_END, back, band))
    name, table, time = records["a"]
    idd = window_mean(time, column(table, "idd_a", name), STEP_UP - 10e-6, STEP_UP)
    return [
        ("settle_us", worst_settle * 1e6),
        ("latched", latched),
        ("idd_ua", idd * 1e6),
        ("step_out_ua", min(steps) * 1e6),
        ("idle_out_ua", max(offsets, key=abs) * 1e6),
    ]


def harmonics(time, values, f0, count=10):
    """Amplitudes of harmonics 1..count over the whole periods that the uniform record holds."""
    if len(time) < 64:
        raise BenchError("the record is too short for a spectrum")
    step_size = (time[-1] - time[0]) / (len(time) - 1)
    if any(abs((b - a) - step_size) > 1e-3 * step_size for a, b in zip(time, time[1:])):
        raise BenchError("the record is not uniformly sampled")
    per_period = 1 / (f0 * step_size)
    periods = int((len(time) - 1) / per_period + 1e-6)
    samples = int(round(periods * per_period))
    if periods < 1 or abs(samples - periods * per_period) > 1e-3 * per_period:
        raise BenchError("the sampling step does not divide the period")
    amplitudes = []
    for n in range(1, count + 1):
        total = sum(v * cmath.exp(-2j * math.pi * n * f0 * (t - time[0]))
                    for t, v in zip(time[:samples], values[:samples]))
        amplitudes.append(2 * abs(total) / samples)
    return amplitudes


def thd_db(amplitudes):
    if amplitudes[0] <= 0:
        raise BenchError("no fundamental")
    distortion = math.sqrt(sum(a * a for a in amplitudes[1:]))
    return 20 * math.log10(max(distortion, 1e-30) / amplitudes[0])


THD_FREQ = 200e3
THD_START, THD_PERIODS = 15e-6, 2     # thd.sp and dr.sp: three periods to settle, two analysed


def steady_harmonics(folder, name):
    """Harmonics of a sine record that must hold THD_PERIODS periods from THD_START on."""
    table = read_table(folder, name)
    time = column(table, "time", name)
    if time[0] < THD_START - 1e-9 or time[-1] - time[0] < THD_PERIODS / THD_FREQ - 1e-9:
        raise BenchError(f"{name}: the record runs from {time[0] * 1e6:g} to {time[-1] * 1e6:g} us, not "
                         f"{THD_PERIODS} periods from {THD_START * 1e6:g} us")
    return harmonics(time, column(table, "out", name), THD_FREQ)


def thd(folder):
    amplitudes = steady_harmonics(folder, "thd_tran.txt")
    # the 1 uA-peak norton input must come out as a passband filter would pass it at 200 kHz
    if not STEP_OUT_A[0] <= amplitudes[0] <= STEP_OUT_A[1]:
        raise BenchError(f"the fundamental is {amplitudes[0] * 1e6:.3f} uA peak, not that of a working filter")
    return [
        ("thd_db", thd_db(amplitudes)),
        ("out_peak_ua", amplitudes[0] * 1e6),
        ("hd2_db", 20 * math.log10(max(amplitudes[1], 1e-30) / amplitudes[0])),
        ("hd3_db", 20 * math.log10(max(amplitudes[2], 1e-30) / amplitudes[0])),
    ]


# intgain bench timing (benches/intgain.sp): idle, up, back, down, back; the last 5 us of each.
# a level lasts 3 tau of the strongest corner's integrator; change it here and in the deck together
INTGAIN_IDLE = 60e-6
INTGAIN_LEVEL = 60e-6
INTGAIN_EDGES = tuple(INTGAIN_IDLE + k * INTGAIN_LEVEL for k in range(5))
GAIN_AGREE_DB = 1.0      # transient and ac gains of a healthy integrator agree within this
RETURN_SHARE = 0.05      # back at idle within this share of the step's output
NODE_OFFSET_V = 5e-3     # about 4% of diode current: the integrator is biased as in the filter


def integrator_gain(time, current_in, current_out, ac_gain, edges):
    """DC gain in dB from the ac ratio and from steps of both signs, or a reason it is not one.

    The gain counts only if the output returns to idle after each step and both transient gains
    agree with the ac gain in sign and, within GAIN_AGREE_DB, in size: an integrator that latches
    can show a large settled transient gain of the right sign, and a tall ac gain, but not both
    returns. The lowest of the three magnitudes is the figure. edges are the ends of the idle, up,
    back, down and back levels."""
    levels_in = []
    levels_out = []
    for edge in edges:
        levels_in.append(window_mean(time, current_in, edge - SETTLED, edge))
        levels_out.append(window_mean(time, current_out, edge - SETTLED, edge))
    idle_in, idle_out = levels_in[0], levels_out[0]
    # the timing lives in the deck too: the input must be idle, up, idle, down, idle in these windows
    step_in = max(abs(levels_in[1] - idle_in), abs(levels_in[3] - idle_in))
    pattern = (levels_in[1] - idle_in, levels_in[2] - idle_in, levels_in[3] - idle_in, levels_in[4] - idle_in)
    if not (pattern[0] > 0.9 * step_in and pattern[2] < -0.9 * step_in
            and abs(pattern[1]) < 0.05 * step_in and abs(pattern[3]) < 0.05 * step_in):
        raise BenchError("the input steps do not follow the timing that the deck and post.py share")
    up = (levels_out[1] - idle_out) / (levels_in[1] - idle_in)
    down = (levels_out[3] - idle_out) / (levels_in[3] - idle_in)
    swing = max(abs(levels_out[1] - idle_out), abs(levels_out[3] - idle_out))
    if abs(ac_gain) == 0:
        return None, "no ac gain"
    for back in (levels_out[2], levels_out[4]):
        if abs(back - idle_out) > RETURN_SHARE * swing:
            return None, "the output does not return to idle after a step"
    reference = ac_gain.real
    for name, value in (("up", up), ("down", down)):
        if value * reference <= 0:
            return None, f"the {name} step's gain has the other sign than the ac gain"
        if abs(20 * math.log10(abs(value) / abs(ac_gain))) > GAIN_AGREE_DB:
            return None, f"the {name} step's gain differs from the ac gain by more than {GAIN_AGREE_DB} dB"
    lowest = min(abs(ac_gain), abs(up), abs(down))
    return 20 * math.log10(lowest), ""


def cancellation_pct(gain_on_db, gain_off_db):
    """Share of the residual conductance that the NRL cancels, from the gains with and without it."""
    return 100 * (1 - 10 ** (-(gain_on_db - gain_off_db) / 20))


def intgain(folder):
    tran = read_table(folder, "intgain_tran.txt")
    ac_table = read_table(folder, "intgain_ac.txt")
    time = column(tran, "time", "intgain_tran.txt")
    if time[-1] < INTGAIN_EDGES[-1] - 1e-6:
        raise BenchError(f"the transient ends at {time[-1] * 1e6:.1f} us")
    figures = []
    for nrl in ("on", "off"):
        for band in ("lo", "hi"):
            key = f"{nrl}_{band}"
            ac_gain = complex(column(ac_table, f"re_{key}", "intgain_ac.txt")[0],
                              column(ac_table, f"im_{key}", "intgain_ac.txt")[0])
            gain, reason = integrator_gain(time, column(tran, f"in_{key}", "intgain_tran.txt"),
                                           column(tran, f"out_{key}", "intgain_tran.txt"), ac_gain,
                                           INTGAIN_EDGES)
            if gain is None:
                sys.stderr.write(f"post.py intgain: {key}: {reason}\n")
                gain = 0.0
            name = f"gain_{band}_db" if nrl == "on" else f"gain_off_{band}_db"
            figures.append((name, gain))
            figures.append((f"gain_{key}_ac_db", 20 * math.log10(max(abs(ac_gain), 1e-30))))
    gains = dict(figures)
    for band in ("lo", "hi"):
        if gains[f"gain_{band}_db"] <= 0 or gains[f"gain_off_{band}_db"] <= 0:
            sys.stderr.write(f"post.py intgain: {band}: no cancellation share, a gain did not count\n")
        else:
            figures.append((f"cancel_{band}_pct", cancellation_pct(gains[f"gain_{band}_db"], gains[f"gain_off_{band}_db"])))
    for band in ("lo", "hi"):
        offset = node_offset(time, column(tran, f"offset_{band}", "intgain_tran.txt"), INTGAIN_EDGES)
        figures.append((f"node_offset_{band}_mv", offset * 1e3))
    return figures


def node_offset(time, offset, edges):
    """Common-mode offset of the integrator under test from its driver, settled at idle."""
    level = window_mean(time, offset, edges[0] - SETTLED, edges[0])
    if abs(level) > NODE_OFFSET_V:
        raise BenchError(f"the integrator sits {level * 1e3:.1f} mV off the filter's node level")
    return level


# int2gain bench timing (benches/int2gain.sp): as intgain's, with C2 on the integrator's nodes
INT2GAIN_IDLE = 1e-3
INT2GAIN_LEVEL = 1e-3
INT2GAIN_EDGES = tuple(INT2GAIN_IDLE + k * INT2GAIN_LEVEL for k in range(5))


def int2gain(folder):
    tran = read_table(folder, "int2gain_tran.txt")
    ac_table = read_table(folder, "int2gain_ac.txt")
    time = column(tran, "time", "int2gain_tran.txt")
    if time[-1] < INT2GAIN_EDGES[-1] - 1e-6:
        raise BenchError(f"the transient ends at {time[-1] * 1e6:.1f} us")
    ac_gain = complex(column(ac_table, "re_lo", "int2gain_ac.txt")[0],
                      column(ac_table, "im_lo", "int2gain_ac.txt")[0])
    gain, reason = integrator_gain(time, column(tran, "in_lo", "int2gain_tran.txt"),
                                   column(tran, "out_lo", "int2gain_tran.txt"), ac_gain, INT2GAIN_EDGES)
    if gain is None:
        sys.stderr.write(f"post.py int2gain: {reason}\n")
        gain = 0.0
    offset = node_offset(time, column(tran, "offset_lo", "int2gain_tran.txt"), INT2GAIN_EDGES)
    return [
        ("gain_lo_db", gain),
        ("gain_lo_ac_db", 20 * math.log10(max(abs(ac_gain), 1e-30))),
        ("node_offset_lo_mv", offset * 1e3),
    ]


DR_PEAKS_UA = (3, 6, 9)     # norton peak currents of benches/dr.sp
DR_THD_DB = -40.0


def largest_input(peaks, distortion):
    """Largest peak meeting DR_THD_DB, interpolated in log amplitude, and whether it is only a bound."""
    if distortion[0] > DR_THD_DB:
        raise BenchError(f"already {distortion[0]:.1f} dB of thd at the smallest input")
    for i in range(1, len(peaks)):
        if distortion[i] > DR_THD_DB:
            t = (DR_THD_DB - distortion[i - 1]) / (distortion[i] - distortion[i - 1])
            return math.exp(math.log(peaks[i - 1]) + t * (math.log(peaks[i]) - math.log(peaks[i - 1]))), False
    return peaks[-1], True


def dr(folder):
    noise = column(read_table(folder, "dr_noise.txt"), "noise_a2", "dr_noise.txt")[0]
    if noise <= 0:
        raise BenchError("no output noise")
    passband_db = column(read_table(folder, "dr_ac.txt"), "mag_db", "dr_ac.txt")[0]
    distortion = []
    for peak in DR_PEAKS_UA:
        distortion.append(thd_db(steady_harmonics(folder, f"dr_tran_{peak}.txt")))
    peak, bound = largest_input([p * 1e-6 for p in DR_PEAKS_UA], distortion)
    signal = peak / math.sqrt(2) * 10 ** (passband_db / 20)
    figures = [
        ("dr_db", 20 * math.log10(signal / math.sqrt(noise))),
        ("noise_na", math.sqrt(noise) * 1e9),
        ("max_input_ua", peak * 1e6),
        ("max_input_is_bound", 1 if bound else 0),
    ]
    figures += [(f"thd_{p}ua_db", d) for p, d in zip(DR_PEAKS_UA, distortion)]
    return figures


def nrl(folder):
    """Overdrive, saturation and current share of the NRL loads, and vc_gen's follower, both ranges."""
    tables = {band: read_table(folder, f"nrl_{band}.txt") for band in ("lo", "hi")}
    figures = {}
    for band, table in tables.items():
        name = f"nrl_{band}.txt"

        def value(key):
            return column(table, f"{key}_{band}", name)[-1]

        for k in (1, 2, 3):
            if abs(value(f"v{k}")) > IDLE_STATE_V:
                raise BenchError(f"{band}: integrator {k} is {value(f'v{k}') * 1e3:.0f} mV off balance, latched")
        if value("node") <= 0 or value("pullup") <= 0:
            raise BenchError(f"{band}: no current in the node's source or in vc_gen's pull-up")
        figures[band] = {
            "cross_ov": value("cross_ov"),
            "diode_ov": value("diode_ov"),
            "saturation": min(value("cross_sat"), value("diode_sat")),
            "share": value("load") / value("node"),
            "follower": value("follower"),
            "delta": value("delta"),
        }
    low, high = figures["lo"], figures["hi"]
    return [
        ("delta_lo_v", low["delta"]),
        ("delta_hi_v", high["delta"]),
        ("cross_ov_v", min(low["cross_ov"], high["cross_ov"])),
        ("diode_ov_v", min(low["diode_ov"], high["diode_ov"])),
        ("load_sat_v", min(low["saturation"], high["saturation"])),
        ("load_share_pct", 100 * max(low["share"], high["share"])),
        ("follower_lo_ua", low["follower"] * 1e6),
        ("follower_hi_ua", high["follower"] * 1e6),
    ]


def iref_off(folder):
    """Supply current and the largest gate voltages of the filter powered without its reference."""
    idd = column(read_table(folder, "iref_off_op.txt"), "idd", "iref_off_op.txt")[0]
    gate_source, gate_drain = largest_gate_voltages(folder, "iref_off_vgs.txt")
    return [("idd_off_ua", idd * 1e6), ("vgs_max_v", gate_source), ("vgd_max_v", gate_drain)]


SPREAD_SAMPLES = 40     # mismatch samples of make intgain-spread


def read_post_log(folder):
    """Figures and reasons that post.py intgain left in one run's post.log."""
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    figures = {}
    reasons = []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line:
                continue
            if line.startswith("post.py "):
                reasons.append(line)
                continue
            name, sign, value = line.partition(" = ")
            try:
                figures[name] = float(value)
            except ValueError:
                raise BenchError(f"{path}: unreadable line '{line}'")
            if not sign or math.isnan(figures[name]):
                raise BenchError(f"{path}: unreadable line '{line}'")
    return figures, reasons


def intgain_spread(folder):
    """A lone integrator's gain over the mismatch samples of one intgain run (folder: its bench folder).

    A sample tips when its gain did not count (0 dB, with a reason) or when its ac gain with the NRL
    has the other sign than the plain mirror's in the same sample. A sample whose intgain post gave
    no figure at all, only its reasons (the integrator did not hold the filter's node level, or its
    output ran off so far that the input pairs left their timing), held no balanced state alone:
    it is counted as unbalanced in both ranges and its reasons are printed."""
    samples = sorted(name for name in os.listdir(folder) if "_sample_" in name) if os.path.isdir(folder) else []
    if len(samples) != SPREAD_SAMPLES:
        raise BenchError(f"{folder}: {len(samples)} mismatch samples, not {SPREAD_SAMPLES}")
    unbalanced = []
    logs = {sample: read_post_log(os.path.join(folder, sample)) for sample in samples}
    for sample in samples:
        printed, reasons = logs[sample]
        if not printed:
            if not reasons:
                raise BenchError(f"{sample}: post.log holds neither figures nor reasons")
            unbalanced.append(sample)
            sys.stderr.write(f"post.py intgain_spread: {sample}: unbalanced ({'; '.join(reasons)})\n")
    figures = [("samples", len(samples)), ("unbalanced", len(unbalanced))]
    for band in ("lo", "hi"):
        gains = []
        tipped = 0
        for sample in samples:
            if sample in unbalanced:
                continue
            path = os.path.join(folder, sample)
            printed, reasons = logs[sample]
            ac_table = read_table(path, "intgain_ac.txt")
            with_nrl = column(ac_table, f"re_on_{band}", "intgain_ac.txt")[0]
            plain = column(ac_table, f"re_off_{band}", "intgain_ac.txt")[0]
            name = f"gain_{band}_db"
            if name not in printed:
                raise BenchError(f"{sample}: no {name} in post.log")
            if printed[name] <= 0 or with_nrl * plain <= 0:
                tipped += 1
                why = "; ".join(reasons) or "ac gain of the other sign"
                sys.stderr.write(f"post.py intgain_spread: {sample} {band}: tipped ({why})\n")
            else:
                gains.append(printed[name])
        figures.append((f"tipped_{band}", tipped))
        if gains:
            mean = sum(gains) / len(gains)
            sigma = math.sqrt(sum((g - mean) ** 2 for g in gains) / len(gains))
            figures += [(f"gain_{band}_min_db", min(gains)), (f"gain_{band}_mean_db", mean),
                        (f"gain_{band}_sigma_db", sigma), (f"gain_{band}_max_db", max(gains))]
    return figures


BENCHES = {"ac": ac, "ac_plain_op": lambda folder: ac(folder, plain=True), "step": step, "thd": thd, "intgain": intgain, "int2gain": int2gain, "dr": dr,
           "nrl": nrl, "intgain_spread": intgain_spread, "iref_off": iref_off}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        sys.stderr.write(f"usage: post.py {{{','.join(sorted(BENCHES))}}} [FOLDER]\n")
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except BenchError as error:
        sys.stderr.write(f"post.py {argv[1]}: {error}\n")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
