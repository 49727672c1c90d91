"""The benches' error type and the mean of a transient over a window of time."""
import bisect


class BenchError(Exception):
    pass


# the tables print time to 11 digits and a window's ends are sums of timings, so a window may leave
# the record by rounding alone: by up to this share of the record's length it is cut at the record's end
ROUNDING = 1e-9


def value_at(time, values, index, when):
    """values linearly interpolated at when, which lies between time[index - 1] and time[index]."""
    t0, t1 = time[index - 1], time[index]
    return values[index - 1] + (when - t0) / (t1 - t0) * (values[index] - values[index - 1])


def window_mean(time, values, start, stop):
    """Mean of values over the time from start to stop, by the trapezoid rule.

    The waveform is interpolated linearly at the window's two ends. A transient crowds its points
    at every edge, so the plain mean of the points in a window weighs the edges by their count of
    points, not by their time."""
    if len(time) != len(values):
        raise BenchError(f"{len(time)} times against {len(values)} values")
    if len(time) < 2:
        raise BenchError("fewer than two samples")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise BenchError("time does not increase at every sample")
    if not start < stop:
        raise BenchError(f"the window from {start * 1e6:g} to {stop * 1e6:g} us is empty or reversed")
    slack = ROUNDING * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise BenchError(f"the window from {start * 1e6:g} to {stop * 1e6:g} us leaves the record "
                         f"from {time[0] * 1e6:g} to {time[-1] * 1e6:g} us")
    start, stop = max(start, time[0]), min(stop, time[-1])
    if not start < stop:
        raise BenchError(f"the window from {start * 1e6:g} to {stop * 1e6:g} us holds no time of the record")
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    points = [(start, value_at(time, values, first, start))]
    points += [(time[k], values[k]) for k in range(first, last)]
    points.append((stop, value_at(time, values, last, stop)))
    area = sum((tb - ta) * (va + vb) for (ta, va), (tb, vb) in zip(points, points[1:])) / 2
    return area / (stop - start)
