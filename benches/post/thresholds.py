"""Figures of the threshold bench (benches/thresholds.sp) from the raw file that it writes."""

import math
import sys

import script
import transfer
from waves import MeasureError, first_value, vector

DC_FILE = "thresholds_dc.raw"
NMOS_CURRENT = "i(vnmos_drain)"
PMOS_CURRENT = "i(vpmos_drain)"
# At equal size and full gate drive the NMOS carries 2 to 3 times the PMOS current at every process
# corner from -40 to 125 C, so a smaller ratio means that the devices or their currents are swapped.
LEAST_CURRENT_RATIO = 1.5


def extrapolated_threshold(gate, current, drain):
    """Maximum-transconductance linear extrapolation: the tangent of |Id| against |Vgs| at the
    highest transconductance, taken to zero current, less half of |Vds|."""
    if len(gate) != len(current) or len(gate) < 3:
        raise MeasureError("transconductance: too few points")
    if not all(math.isfinite(value) for value in gate + current):
        raise MeasureError("transconductance: a value that is not finite")
    magnitude = [abs(value) for value in current]
    best, steepest = None, 0.0
    for index in range(1, len(gate) - 1):
        span = gate[index + 1] - gate[index - 1]
        if gate[index] <= gate[index - 1] or gate[index + 1] <= gate[index]:
            raise MeasureError("transconductance: the gate sweep does not rise")
        slope = (magnitude[index + 1] - magnitude[index - 1]) / span
        if slope > steepest:
            best, steepest = index, slope
    if best is None:
        raise MeasureError("transconductance: the current never rises")
    # A peak at an end of the sweep is no maximum: the sweep stops before the mobility falls.
    if best in (1, len(gate) - 2):
        raise MeasureError(f"transconductance: highest at the end of the sweep, {gate[best]:g} V")
    return gate[best] - magnitude[best] / steepest - drain / 2


def on_current(current, name, sign):
    """Drain current at full gate drive, as a magnitude, after a check of its direction."""
    if sign * current[-1] <= 0:
        raise MeasureError(f"{name}: {current[-1]:g} A at full gate drive flows the wrong way for its device")
    return abs(current[-1])


# FIGURES

def threshold_figures(gate, nmos, pmos, drain, vdd):
    if abs(gate[-1] - vdd) > 1e-6:
        raise MeasureError(f"{DC_FILE}: the sweep ends at {gate[-1]:g} V, not at {vdd:g} V")
    if not 0 < drain < vdd:
        raise MeasureError(f"{DC_FILE}: |Vds| of {drain:g} V lies outside the supply")

    # DEVICE CHECKS
    # The source at an NMOS drain sinks its current, so ngspice gives it a negative sign.
    nmos_on = on_current(nmos, NMOS_CURRENT, -1)
    pmos_on = on_current(pmos, PMOS_CURRENT, 1)
    if nmos_on < LEAST_CURRENT_RATIO * pmos_on:
        raise MeasureError(f"the NMOS carries {nmos_on:g} A and the PMOS {pmos_on:g} A at full gate drive: "
                           f"less than {LEAST_CURRENT_RATIO:g} times, so the devices seem swapped")

    # THRESHOLDS
    return {
        "vtn_v": transfer.threshold(gate, nmos, NMOS_CURRENT),
        "vtp_v": transfer.threshold(gate, pmos, PMOS_CURRENT),
        "vtn_gm_v": extrapolated_threshold(gate, nmos, drain),
        "vtp_gm_v": extrapolated_threshold(gate, pmos, drain),
    }


def figures_of(dc):
    return threshold_figures(vector(dc, "v(sweep)", DC_FILE), vector(dc, NMOS_CURRENT, DC_FILE),
                             vector(dc, PMOS_CURRENT, DC_FILE), first_value(dc, "v(p_vds)", DC_FILE),
                             first_value(dc, "v(vdd)", DC_FILE))


if __name__ == "__main__":
    sys.exit(script.run("thresholds.py", [DC_FILE], figures_of))
