import math
from dataclasses import dataclass

import numpy as np

from measure.edges import crossings


@dataclass(frozen=True)
class BandTable:
    f_min: float
    f_max: float
    slowest_band: int
    fastest_band: int
    fine_range_pct: tuple
    band_step_pct: tuple
    overlap_pct: tuple
    bank_ratio: float

    @property
    def overlap_min_pct(self):
        return min(self.overlap_pct)

    @property
    def fine_range_min_pct(self):
        return min(self.fine_range_pct)

    @property
    def band_step_max_pct(self):
        return max(self.band_step_pct)

    @property
    def fine_over_step(self):
        """Smallest fine range over the largest band step."""
        return self.fine_range_min_pct / self.band_step_max_pct


def band_table(low, high):
    """Coverage of a banked oscillator from its frequency at both ends of the fine range.

    low[k] and high[k] are band k's frequencies at the lowest and highest fine
    code, in band code order.  Neighbouring bands are compared in code order, so
    overlap_pct[k] is the share of the wider of bands k and k+1 that both cover,
    negative where a gap lies between them.
    """
    low = _frequencies(low, "low")
    high = _frequencies(high, "high")
    if len(low) != len(high):
        raise ValueError(f"{len(low)} bands at the low end of the fine range but {len(high)} at the high end")
    if len(low) < 2:
        raise ValueError(f"a band table needs at least two bands, got {len(low)}")
    inverted = np.flatnonzero(high <= low)
    if len(inverted):
        band = int(inverted[0])
        raise ValueError(f"band {band}: the fine code does not raise the frequency ({low[band]:.6g} to {high[band]:.6g})")

    width = high - low
    common = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    overlap = 100 * common / np.maximum(width[:-1], width[1:])
    step = 100 * np.abs(low[:-1] / low[1:] - 1)
    return BandTable(
        f_min=float(low.min()),
        f_max=float(high.max()),
        slowest_band=int(np.argmin(low)),
        fastest_band=int(np.argmax(high)),
        fine_range_pct=tuple(100 * (high / low - 1)),
        band_step_pct=tuple(step),
        overlap_pct=tuple(overlap),
        bank_ratio=float(low.max() / low.min()),
    )


@dataclass(frozen=True)
class Linearity:
    lsb: float
    dnl: np.ndarray
    worst_dnl: float
    worst_code: int
    min_step_lsb: float

    @property
    def monotonic(self):
        return self.min_step_lsb > 0


def linearity(values):
    """Differential nonlinearity of a converter from its output at codes 0, 1, 2 and so on.

    The LSB is the end-point slope, so a converter whose output falls with the
    code has a negative LSB and is still read step by step in its own direction.
    dnl[i] belongs to the step from code i to i + 1.  worst_dnl keeps its sign.
    """
    values = _samples(values, "converter output")
    if len(values) < 3:
        raise ValueError(f"linearity needs the output at three codes or more, got {len(values)}")
    lsb = (values[-1] - values[0]) / (len(values) - 1)
    if lsb == 0:
        raise ValueError("the output is the same at the first and last code, so there is no LSB")
    steps = np.diff(values) / lsb
    dnl = steps - 1
    worst = int(np.argmax(np.abs(dnl)))
    return Linearity(lsb=float(lsb), dnl=dnl, worst_dnl=float(dnl[worst]), worst_code=worst,
                     min_step_lsb=float(steps.min()))


def frequency(time, differential, start, stop, hysteresis=0.0):
    """Mean frequency of a differential signal from its rising zero crossings between start and stop."""
    time = _samples(time, "time")
    differential = _samples(differential, "signal")
    if not start < stop:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s does not lie inside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    edges = crossings(time, differential, 0.0, "rise", hysteresis)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} rising crossings between {start:.6g} and {stop:.6g} s, at least 3 needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def segment_frequencies(time, differential, bounds, settle_periods=1, periods=3, hysteresis=0.0):
    """Frequency in each segment [bounds[k], bounds[k+1]] of a run whose code changes at the bounds.

    The first settle_periods cycles of each segment are skipped and the next
    periods cycles are measured, so each segment must hold settle_periods +
    periods + 1 rising crossings.
    """
    time = _samples(time, "time")
    differential = _samples(differential, "signal")
    bounds = _samples(bounds, "segment bounds")
    if len(bounds) < 2 or np.any(np.diff(bounds) <= 0):
        raise ValueError("segment bounds must be two or more increasing times")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise ValueError(f"segments {bounds[0]:.6g} to {bounds[-1]:.6g} s do not lie inside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    edges = crossings(time, differential, 0.0, "rise", hysteresis)
    found = []
    for index, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
        inside = edges[(edges > start) & (edges <= stop)]
        if len(inside) < settle_periods + periods + 1:
            raise ValueError(f"segment {index} ({start:.6g} to {stop:.6g} s) holds {len(inside)} rising crossings, "
                             f"{settle_periods + periods + 1} needed")
        used = inside[settle_periods:settle_periods + periods + 1]
        found.append(periods / (used[-1] - used[0]))
    return np.array(found)


def settling_time(time, values, start, tolerance, final=None):
    """Time from start until values stay within tolerance of final (the last value unless given)."""
    time = _samples(time, "time")
    values = _samples(values, "values")
    if len(values) != len(time):
        raise ValueError(f"{len(values)} values for {len(time)} time points")
    if not tolerance > 0:
        raise ValueError(f"tolerance {tolerance} must be above zero")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:.6g} s does not lie inside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    final = values[-1] if final is None else float(final)
    after = time >= start
    outside = np.flatnonzero(after & (np.abs(values - final) > tolerance))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise ValueError(f"still {values[-1] - final:.6g} from the final value at the end of the run, outside {tolerance:.6g}")
    return float(time[last + 1] - start)


def sensitivity(frequency_low, frequency_high, current_low, current_high):
    """Relative frequency change over relative current change between two settings, d ln f / d ln I."""
    values = np.array([frequency_low, frequency_high, current_low, current_high], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"frequencies and currents must be finite and positive, got {values.tolist()}")
    if current_low == current_high:
        raise ValueError("the two currents are equal, so there is no sensitivity")
    return math.log(frequency_high / frequency_low) / math.log(current_high / current_low)


def _frequencies(values, what):
    values = _samples(values, what)
    bad = np.flatnonzero(values <= 0)
    if len(bad):
        raise ValueError(f"{what}: band {int(bad[0])} has frequency {values[bad[0]]:.6g}, not above zero")
    return values


def _samples(values, what):
    if values is None:
        raise ValueError(f"{what}: missing")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{what}: not a list of numbers") from None
    if values.ndim != 1:
        raise ValueError(f"{what}: expected a flat list, got shape {values.shape}")
    if len(values) == 0:
        raise ValueError(f"{what}: empty")
    bad = np.flatnonzero(~np.isfinite(values))
    if len(bad):
        raise ValueError(f"{what}: entry {int(bad[0])} is {values[bad[0]]}, not a finite number")
    return values
