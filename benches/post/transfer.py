"""DC measurements: unity-gain points of a receiver and constant-current thresholds."""

from waves import MeasureError, Wave

THRESHOLD_CURRENT = 100e-9  # at W = 1 um, L = 0.13 um


def unity_gain_points(sweep, output):
    """VIL and VIH: the first and last inputs where the slope of an inverting curve passes -1."""
    if len(sweep) != len(output) or len(sweep) < 3:
        raise MeasureError("transfer curve: too few points")
    middles = []
    slopes = []
    for index in range(1, len(sweep)):
        step = sweep[index] - sweep[index - 1]
        if step <= 0:
            raise MeasureError("transfer curve: the sweep does not rise")
        middles.append((sweep[index] + sweep[index - 1]) / 2)
        slopes.append((output[index] - output[index - 1]) / step)
    slope = Wave(middles, slopes, "slope")
    falling = slope.crossings(-1.0, rising=False)
    rising = slope.crossings(-1.0, rising=True)
    if not falling or not rising or rising[-1] <= falling[0]:
        raise MeasureError("transfer curve: the slope never passes -1 and back")
    return falling[0], rising[-1]


def switching_point(sweep, output, vdd):
    """Trip point: the input where an inverting curve first falls through half the supply. A receiver of
    three inverting stages with A tied to Y would ring in a transient, so no bench ties them."""
    curve = Wave(sweep, output, "transfer curve")
    found = curve.crossings(vdd / 2, rising=False)
    if not found:
        raise MeasureError("transfer curve: the output never falls through half the supply")
    return found[0]


def threshold(sweep, current, name):
    """Gate-source voltage at which the drain current magnitude first reaches 100 nA."""
    magnitude = Wave(sweep, [abs(value) for value in current], name)
    found = magnitude.crossings(THRESHOLD_CURRENT, rising=True)
    if not found:
        raise MeasureError(f"{name}: the current never reaches {THRESHOLD_CURRENT:g} A")
    return found[0]
