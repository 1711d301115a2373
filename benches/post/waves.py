"""Piecewise-linear waveforms and the few measurements that the benches take from them."""

import bisect
import math


class MeasureError(Exception):
    pass


class Wave:
    def __init__(self, scale, values, name="wave"):
        if len(scale) != len(values) or len(scale) < 2:
            raise MeasureError(f"{name}: {len(values)} values on a scale of {len(scale)}")
        for value in values:
            if not math.isfinite(value):
                raise MeasureError(f"{name}: a value that is not finite")
        self.scale = scale
        self.values = values
        self.name = name

    def at(self, point):
        if point < self.scale[0] or point > self.scale[-1]:
            raise MeasureError(f"{self.name}: {point:g} lies outside {self.scale[0]:g} to {self.scale[-1]:g}")
        index = bisect.bisect_right(self.scale, point)
        if index >= len(self.scale):
            return self.values[-1]
        left = index - 1
        span = self.scale[index] - self.scale[left]
        if span <= 0:
            return self.values[index]
        share = (point - self.scale[left]) / span
        return self.values[left] + share * (self.values[index] - self.values[left])

    def window(self, start, stop):
        """Values in [start, stop], the end points interpolated."""
        if stop <= start:
            raise MeasureError(f"{self.name}: empty window {start:g} to {stop:g}")
        first = bisect.bisect_right(self.scale, start)
        last = bisect.bisect_left(self.scale, stop)
        return [self.at(start)] + self.values[first:last] + [self.at(stop)]

    def least(self, start, stop):
        return min(self.window(start, stop))

    def greatest(self, start, stop):
        return max(self.window(start, stop))

    def crossings(self, level, rising, start=None, stop=None):
        """Times where the wave passes level in one direction, by linear interpolation."""
        start = self.scale[0] if start is None else start
        stop = self.scale[-1] if stop is None else stop
        found = []
        for index in range(1, len(self.scale)):
            before, after = self.values[index - 1], self.values[index]
            if rising and not (before < level <= after):
                continue
            if not rising and not (before > level >= after):
                continue
            left, right = self.scale[index - 1], self.scale[index]
            point = left + (level - before) / (after - before) * (right - left)
            if start <= point <= stop:
                found.append(point)
        return found

    def first_crossing(self, level, rising, start, stop):
        found = self.crossings(level, rising, start, stop)
        return found[0] if found else None


def integral(scale, values, start, stop, name="wave"):
    """Trapezoidal integral of a sampled quantity over [start, stop]."""
    wave = Wave(scale, values, name)
    first = bisect.bisect_right(scale, start)
    last = bisect.bisect_left(scale, stop)
    times = [start] + scale[first:last] + [stop]
    samples = [wave.at(start)] + values[first:last] + [wave.at(stop)]
    return sum((times[index] - times[index - 1]) * (samples[index] + samples[index - 1]) / 2
               for index in range(1, len(times)))


def vector(table, name, source):
    if name not in table:
        raise MeasureError(f"{source} has no vector {name}")
    return table[name]


def first_value(table, name, source):
    value = vector(table, name, source)[0]
    if not math.isfinite(value):
        raise MeasureError(f"{source}: {name} is not finite")
    return value
