# ----------------------------------------------------------------------------
# steady_measure.py    Level of a run started settled
# ----------------------------------------------------------------------------

from waveform import WaveformError, bursts, crossings, first_crossing, window

PERIOD    = 20e-9
TARGET    = -1.000
BAND      = 0.100
SETTLE    = 0.2e-6
LENGTH    = 2.0e-6
LEAST_BURSTS = 3


def steady(time, vbb, gclk, enable, vdd, settle=SETTLE, length=LENGTH):
    """Figures of VBB over a window that starts settle after EN rises.

    The window's two halves are measured apart as well, so a start that is
    not settled shows as a drift of the level between them.
    """
    enabled = first_crossing(time, enable, vdd / 2, rising=True)
    if enabled is None:
        raise WaveformError("EN never rises")

    start, stop = enabled + settle, enabled + settle + length
    middle = (start + stop) / 2
    level = window(time, vbb, start, stop)
    first = max(window(time, vbb, start, middle))
    second = max(window(time, vbb, middle, stop))
    edges = [edge for edge in crossings(time, gclk, vdd / 2, rising=True) if start <= edge <= stop]
    groups = bursts(edges, PERIOD)

    within = all(abs(value - TARGET) <= BAND for value in level)
    return {
        "level_v":        max(level),
        "first_level_v":  first,
        "second_level_v": second,
        "drift_mv":       1e3 * (second - first),
        "ripple_mv":      1e3 * (max(level) - min(level)),
        "bursts":         len(groups),
        "burst_periods":  max((len(group) for group in groups), default=0),
        "regulating":     int(within and len(groups) >= LEAST_BURSTS),
    }
