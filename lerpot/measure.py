import math


class MeasureError(ValueError):
    pass


def _check(name, values):
    if len(values) == 0:
        raise MeasureError(f"{name} is empty")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError(f"{name} holds a value that is not a finite number")


def at(time, values, instant):
    """Value at an instant, interpolated between the two nearest points."""
    _check("time", time)
    _check("values", values)
    if len(time) != len(values):
        raise MeasureError(f"{len(time)} times against {len(values)} values")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError("time does not rise")
    end = time[-1] * (1 + 1e-9) + 1e-15      # a run's stop time, rounded
    if not time[0] <= instant <= end:
        raise MeasureError(f"{instant:g} s is outside the run, {time[0]:g} to {time[-1]:g} s")
    if instant >= time[-1]:
        return values[-1]
    index = next(i for i, t in enumerate(time) if t >= instant)
    if index == 0:
        return values[0]
    t0, t1 = time[index - 1], time[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (instant - t0) / (t1 - t0)


def mean_after(time, values, begin):
    """Time average from begin to the end of the run (trapezoids)."""
    _check("time", time)
    _check("values", values)
    points = [(t, v) for t, v in zip(time, values) if t >= begin]
    if len(points) < 2:
        raise MeasureError(f"fewer than two points after {begin:g} s")
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def largest_step(ohms, nominal, codes):
    """Largest step between neighbouring codes inside the given codes, as a share of nominal,
    and whether every step over the whole sweep rises."""
    _check("transimpedances", ohms)
    steps = [(later - earlier) / nominal for earlier, later in zip(ohms, ohms[1:])]
    inside = [steps[code] for code in codes if code + 1 in codes]
    if not inside:
        raise MeasureError("no step lies inside the codes")
    return max(inside), all(step > 0 for step in steps)


def _window(time, values, begin, end):
    """(time, value) points from begin to end, each end interpolated."""
    _check("time", time)
    _check("values", values)
    if end is None:
        end = time[-1]
    if end <= begin:
        raise MeasureError(f"the window ends at {end:g} s, not after its start at {begin:g} s")
    first, last = at(time, values, begin), at(time, values, end)
    inside = [(t, v) for t, v in zip(time, values) if begin < t < end]
    return [(begin, first)] + inside + [(end, last)]


def excursion(time, values, begin, end=None):
    """Largest departure from the value at begin, with its sign, from begin to end (or to the
    end of the run)."""
    points = _window(time, values, begin, end)
    start = points[0][1]
    return max((value - start for _, value in points), key=abs)


def settling_time(time, values, begin, band):
    """Time from begin until values stay within band of their last value."""
    if not band > 0:
        raise MeasureError(f"a band of {band:g} is not positive")
    points = _window(time, values, begin, None)
    final = points[-1][1]
    outside = [index for index, (_, value) in enumerate(points) if abs(value - final) > band]
    if not outside:
        return 0.0
    index = outside[-1]
    (t0, v0), (t1, v1) = points[index], points[index + 1]
    error0, error1 = v0 - final, v1 - final
    edge = math.copysign(band, error0)
    return t0 + (t1 - t0) * (error0 - edge) / (error0 - error1) - begin
