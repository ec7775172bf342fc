"""Wake-up timing from a bench waveform: READY against settled integrators."""

import numpy as np


def crossing_time(times, values, level, after=0.0):
    """First time after `after` at which `values` rises through `level`."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    rising = np.nonzero(~above[:-1] & above[1:] & (times[1:] > after))[0]
    if rising.size == 0:
        raise ValueError(f"no rising crossing of {level} after {after}")
    index = rising[0]
    t0, t1 = times[index], times[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def settled_time(sample_times, samples, band):
    """Earliest sample time from which every later sample stays within `band` of the final value.

    The final value is the mean of the last three samples, so the record must end well settled.
    """
    sample_times = np.asarray(sample_times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if samples.size < 4:
        raise ValueError("too few samples to judge settling")
    final = samples[-3:].mean()
    outside = np.nonzero(np.abs(samples - final) > band)[0]
    if outside.size == 0:
        return sample_times[0]
    if outside[-1] >= samples.size - 3:
        raise ValueError("the record ends before the signal settles")
    return sample_times[outside[-1] + 1]


def wake_times(columns, clock_first_rise, period, cm_band=0.01, tail_band=0.001):
    """ENABLE to READY and ENABLE to settled, in seconds.

    `columns` maps enable, ready, x1p, x1n, x2p, x2n, vg1p, vg1n, vbp and vdda to arrays that
    share `columns["time"]`. Settling is judged at the end of each phase 2 (20 ns before CLK
    rises): both OTA output common modes and the first virtual-ground common mode within
    `cm_band`, and the first OTA's tail gate drive within `tail_band`.
    """
    times = columns["time"]
    supply = float(np.median(columns["vdda"]))
    t_enable = crossing_time(times, columns["enable"], supply / 2)
    t_ready = crossing_time(times, columns["ready"], supply / 2, after=t_enable)

    first = int(np.ceil((t_enable - clock_first_rise) / period))
    count = int(np.floor((times[-1] - clock_first_rise) / period)) - first
    sample_times = clock_first_rise + (first + np.arange(count)) * period - 20e-9

    def sampled(name):
        return np.interp(sample_times, times, columns[name])

    signals = [
        ((sampled("x1p") + sampled("x1n")) / 2, cm_band),
        ((sampled("x2p") + sampled("x2n")) / 2, cm_band),
        ((sampled("vg1p") + sampled("vg1n")) / 2, cm_band),
        (sampled("vdda") - sampled("vbp"), tail_band),
    ]
    t_settled = max(settled_time(sample_times, values, band) for values, band in signals)
    return t_ready - t_enable, t_settled - t_enable
