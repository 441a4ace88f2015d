"""Random jitter budget of the injection-locked ring at one corner.

Every figure here is an estimate. ngspice has no periodic noise analysis and its
devices are silent in transient, so the ring's sensitivity is measured with
charge kicks, the device noise is taken from .noise at bias points of the cycle,
and the two are joined through the impulse sensitivity function. The locked
output follows the linear model of the injection-locked PLL in the thesis on a
subharmonically injection-locked sub-sampling all-digital PLL with dual-edge
complementary switched injection (Chapter 3, noise analysis).
"""

import math
from dataclasses import dataclass, field

import numpy as np

ESTIMATE = ("random jitter estimate: ngspice has no periodic noise analysis and its devices are silent "
            "in transient, so sensitivities are simulated and device noise comes from .noise")

LOW_HZ = 10e3
HIGH_HZ = 25e6
REFERENCE_FLOOR_DBC = -150.0
SOURCES = ("reference", "front_end", "ring", "bias_dac", "quantisation", "sampler", "output_buffer")
ORIGINS = {
    "reference": ("a flat floor of -150 dBc/Hz at the reference, assumed", "no deck"),
    "front_end": ("dcc and s2d devices at the injection edge, kicked sensitivity and .noise across each transition",
                  "noise_front_end, noise_front_end_kicks, noise_front_end_bias"),
    "ring": ("ring core and band bank devices through the impulse sensitivity",
             "noise_ring_start, noise_ring_kicks, noise_ring_bias"),
    "bias_dac": ("bias cell and fine DAC current noise into vring", "noise_dac"),
    "quantisation": ("fine code rounding and the bang-bang decisions, from the fitted DCO gain", "no deck"),
    "sampler": ("sampler A's switch channels in track and its input pair at the decision, .noise referred to its "
                "input over the ring's crossing slope, as detector noise", "noise_sampler, noise_ring_kicks, noise_front_end"),
    "output_buffer": ("output buffer devices at clk_out, kicked sensitivity on two buffer copies and .noise across "
                      "each transition", "noise_ring_start, noise_ring_kicks, noise_outbuf_bias"),
}
SAMPLER_BAND_DB = 20.0
REGENERATION_SHARE = 1 / 3
POINTS_PER_DECADE = 40
FINE_FRACTION_BITS = 8


@dataclass
class Fits:
    """The loop's fitted figures at a corner, as budget() takes them.

    band, fine: the DCO code for N times the reference at this corner.
    beta: realignment factor of one injection edge (the slope of the phase-domain response).
    kdco_hz_per_code: DCO gain of the fine DAC at that code.
    n: multiplication ratio (even), ref_hz: reference frequency.
    ki_shift, kp_shift: loop filter gains as register shifts (a step of 2^-shift codes a
    decision, none above the accumulator's 8 fractional bits).
    lengthen, shorten: duty-corrector code of the front end.
    """
    band: int
    fine: int
    beta: float
    kdco_hz_per_code: float
    n: int = 12
    ref_hz: float = 50e6
    ki_shift: int = 3
    kp_shift: int = 15
    lengthen: int = 0
    shorten: int = 0

    @classmethod
    def take(cls, fits):
        """A Fits from a Fits, a mapping, or any object with the same attribute names."""
        if isinstance(fits, cls):
            values = {name: getattr(fits, name) for name in cls.__dataclass_fields__}
        else:
            def read(name):
                if isinstance(fits, dict):
                    return fits[name] if name in fits else None
                return getattr(fits, name, None)
            values = {name: read(name) for name in cls.__dataclass_fields__}
            missing = [name for name in ("band", "fine", "beta", "kdco_hz_per_code") if values[name] is None]
            if missing:
                raise ValueError(f"fits lack {', '.join(missing)}")
            values = {name: value for name, value in values.items() if value is not None}
        taken = cls(**values)
        taken.check()
        return taken

    def check(self):
        if not 0 < self.beta < 1:
            raise ValueError(f"beta {self.beta} lies outside 0 to 1")
        if not (math.isfinite(self.kdco_hz_per_code) and self.kdco_hz_per_code > 0):
            raise ValueError(f"kdco {self.kdco_hz_per_code} Hz a code is not a positive number")
        if self.n < 2 or self.n % 2:
            raise ValueError(f"N = {self.n} must be even, so each reference half-period holds whole ring cycles")
        if not self.ref_hz > 0:
            raise ValueError(f"reference {self.ref_hz} Hz is not positive")
        if not 0 <= self.band < 32 or not 0 <= self.fine < 1024:
            raise ValueError(f"code band {self.band}, fine {self.fine} is out of range")

    @property
    def carrier_hz(self):
        return self.n * self.ref_hz

    @property
    def injection_period(self):
        return 0.5 / self.ref_hz


# transfer functions

def _frequency(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size == 0 or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("offset frequencies must be finite and above zero")
    return frequency


def _sinc(x):
    return np.sinc(x / np.pi)


def upconversion(frequency, beta, injection_period):
    """Injection's low-pass from the injection edge to the ring, normalised to 1 at low offsets
    (the thesis's H_U divided by the injection ratio)."""
    frequency = _frequency(frequency)
    if not 0 < beta < 1:
        raise ValueError(f"beta {beta} lies outside 0 to 1")
    angle = 2 * np.pi * frequency * injection_period
    return beta * np.exp(-0.5j * angle) * _sinc(angle / 2) / (1 + (beta - 1) * np.exp(-1j * angle))


def realignment(frequency, beta, injection_period):
    """Injection's high-pass on the ring's own phase noise (the thesis's H_R)."""
    return 1 - upconversion(frequency, beta, injection_period)


def realignment_corner(beta, injection_period):
    """Corner of the first-order high-pass that realignment approaches at low offsets."""
    return beta / (np.pi * (2 - beta) * injection_period)


def detector_gain(sigma_rad):
    """Linear gain of a bang-bang detector (1/rad) for Gaussian phase error of sigma_rad rms."""
    if not sigma_rad > 0:
        raise ValueError(f"phase error {sigma_rad} rad rms must be above zero")
    return math.sqrt(2 / math.pi) / sigma_rad


def step_codes(shift):
    """Loop filter step of a register shift, in codes: none above the fractional bits."""
    return 2.0 ** -shift if shift <= FINE_FRACTION_BITS else 0.0


def open_loop(frequency, fits, gain):
    """Loop gain of the bang-bang PI loop through the injected ring: detector, filter at the
    reference rate with one cycle of latency, DCO, and realignment. The filter is taken in its
    continuous form, as in the thesis, because the sampled one has a pole at the reference rate
    that lies inside the offsets of the detector's error."""
    frequency = _frequency(frequency)
    omega = 2 * np.pi * frequency
    period = 1 / fits.ref_hz
    proportional = step_codes(fits.kp_shift)
    integral = step_codes(fits.ki_shift)
    loop_filter = proportional + integral / (1j * omega * period)
    oscillator = 2 * np.pi * fits.kdco_hz_per_code / (1j * omega)
    latency = np.exp(-1j * omega * period)
    return gain * loop_filter * latency * oscillator * realignment(frequency, fits.beta, fits.injection_period)


def oscillator_transfer(frequency, fits, gain):
    """From the ring's free-running phase to the output."""
    return realignment(frequency, fits.beta, fits.injection_period) / (1 + open_loop(frequency, fits, gain))


def reference_transfer(frequency, fits, gain):
    """From the injection edge's timing to the output's timing (1 at low offsets)."""
    loop = open_loop(frequency, fits, gain)
    return (loop + upconversion(frequency, fits.beta, fits.injection_period)) / (1 + loop)


def detector_transfer(frequency, fits, gain):
    """From the bang-bang detector's quantisation error to the output phase."""
    loop = open_loop(frequency, fits, gain)
    return loop / gain / (1 + loop)


# integration

def check_spectrum(frequency, psd, name="spectrum"):
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape:
        raise ValueError(f"{name}: {psd.shape} values for {frequency.shape} frequencies")
    if len(frequency) < 2:
        raise ValueError(f"{name}: fewer than 2 points")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(psd)):
        raise ValueError(f"{name}: a value is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{name}: frequencies must be above zero and rise")
    if np.any(psd < 0):
        raise ValueError(f"{name}: a density is negative")
    return frequency, psd


def resample(frequency, psd, grid, name="spectrum"):
    """Log-log interpolation of a density onto grid, which must lie inside its span."""
    frequency, psd = check_spectrum(frequency, psd, name)
    grid = _frequency(grid)
    if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"{name}: {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not span "
                         f"{grid[0]:.4g} to {grid[-1]:.4g} Hz")
    floor = np.finfo(float).tiny
    values = np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(psd, floor)))
    result = np.exp(values)
    result[result <= floor * 1.0001] = 0.0
    return result


def integrate(frequency, psd, low=LOW_HZ, high=HIGH_HZ):
    """Integral of a one-sided density from low to high, by log-log interpolation."""
    if not 0 < low < high:
        raise ValueError(f"band {low} to {high} Hz is empty")
    decades = math.log10(high / low)
    grid = np.logspace(math.log10(low), math.log10(high), max(int(decades * 400), 2) + 1)
    values = resample(frequency, psd, grid)
    return float(np.trapezoid(values, grid))


def jitter(frequency, phase_psd, carrier_hz, low=LOW_HZ, high=HIGH_HZ):
    """rms jitter in seconds of a one-sided phase density (rad^2/Hz) at carrier_hz."""
    if not carrier_hz > 0:
        raise ValueError(f"carrier {carrier_hz} Hz is not positive")
    return math.sqrt(integrate(frequency, phase_psd, low, high)) / (2 * math.pi * carrier_hz)


def ssb_dbc(phase_psd):
    """Single-sideband phase noise in dBc/Hz of a one-sided phase density."""
    return 10 * np.log10(np.maximum(np.asarray(phase_psd, dtype=float) / 2, 1e-300))


# impulse sensitivity and device noise

def fit_isf(phases, values, harmonics=3):
    """Periodic least-squares fit of sensitivity samples against phase in cycles; returns a function."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise ValueError(f"{values.shape} sensitivities for {phases.shape} phases")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(phases)):
        raise ValueError("a sensitivity or phase is not finite")
    harmonics = min(harmonics, (len(phases) - 1) // 2)
    if harmonics < 1:
        raise ValueError(f"{len(phases)} sensitivity samples cannot describe a cycle")

    def basis(x):
        columns = [np.ones_like(x)]
        for order in range(1, harmonics + 1):
            columns += [np.cos(2 * np.pi * order * x), np.sin(2 * np.pi * order * x)]
        return np.column_stack(columns)

    coefficients, *_ = np.linalg.lstsq(basis(phases), values, rcond=None)
    return lambda x: basis(np.atleast_1d(np.asarray(x, dtype=float)) % 1.0) @ coefficients


def kick_shifts(times, quiet_times, kick_times, settle):
    """Lasting shift of the crossings caused by each kick, from a kicked ring and a quiet copy that
    shares its time steps (so drift and numerical error cancel in their difference).

    times, quiet_times: matching crossing times of the two copies; kick_times: rising order;
    settle: time after a kick whose crossings are left out while the ring's amplitude recovers.
    Returns (shift of each kick in seconds, largest spread of the difference between two kicks).
    """
    times = np.asarray(times, dtype=float)
    quiet_times = np.asarray(quiet_times, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if times.ndim != 1 or times.shape != quiet_times.shape:
        raise ValueError(f"{times.shape} kicked crossings against {quiet_times.shape} quiet ones")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(quiet_times)):
        raise ValueError("a crossing time is not finite")
    if len(kick_times) == 0 or np.any(np.diff(kick_times) <= 0):
        raise ValueError("kick times must be given in rising order")
    if not settle >= 0:
        raise ValueError(f"settling time {settle} s is negative")
    delay = times - quiet_times
    segment = np.searchsorted(kick_times, quiet_times)
    keep = np.ones(len(times), dtype=bool)
    for kick in kick_times:
        keep &= ~((quiet_times > kick) & (quiet_times < kick + settle))
    means, spread = [], 0.0
    for index in range(len(kick_times) + 1):
        chosen = delay[keep & (segment == index)]
        if len(chosen) < 2:
            where = f"after kick {index - 1} at {kick_times[index - 1]:.4e} s" if index else "before the first kick"
            raise ValueError(f"fewer than 2 settled crossings {where}")
        means.append(np.mean(chosen))
        spread = max(spread, float(np.std(chosen)))
    return np.diff(means), spread


def device_spectra(frequency, psd, grid):
    """Noise densities [instant, frequency] moved onto grid: the white level (the top frequency) plus
    the excess over it, interpolated log-log, so that white plus flicker is kept between points."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.atleast_2d(np.asarray(psd, dtype=float))
    if psd.shape[1] != len(frequency):
        raise ValueError(f"noise of shape {psd.shape} for {len(frequency)} frequencies")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("a noise density is negative or not finite")
    white = psd[:, -1]
    excess = np.maximum(psd - white[:, None], 0.0)
    moved = np.array([resample(frequency, row, grid, "device noise") for row in excess])
    return white, white[:, None] + moved


def fractional_frequency_noise(frequency, sources, grid):
    """One-sided density of the ring's fractional frequency (1/Hz) on grid.

    sources: (sensitivity, density) pairs, one for each independent noise source (a device at a
    node): the sensitivity of its node in s/C at bias instants evenly spread over a cycle, and its
    noise current there in A^2/Hz, [instant, frequency]. Noise near each offset moves the ring
    through the mean of isf * sqrt(density); white noise folded down from the harmonics adds the
    rest of its mean square.
    """
    total = np.zeros(len(grid))
    sources = list(sources)
    if not sources:
        raise ValueError("no noise sources")
    for index, (sensitivity, psd) in enumerate(sources):
        sensitivity = np.asarray(sensitivity, dtype=float)
        if sensitivity.ndim != 1 or not np.all(np.isfinite(sensitivity)):
            raise ValueError(f"source {index}: the sensitivities are not a row of finite numbers")
        white, moved = device_spectra(frequency, psd, grid)
        if moved.shape[0] != len(sensitivity):
            raise ValueError(f"source {index}: noise at {moved.shape[0]} instants for {len(sensitivity)} sensitivities")
        baseband = np.mean(sensitivity[:, None] * np.sqrt(moved), axis=0) ** 2
        folded = np.mean(sensitivity ** 2 * white) - np.mean(sensitivity * np.sqrt(white)) ** 2
        total += baseband + max(folded, 0.0)
    return total


def transition_noise(frequency, times, sensitivity, psd, grid, label):
    """White variance integral(isf^2 * white / 2) and slow shift integral(isf * sqrt(excess)) on grid
    of one switching net, from its sensitivity (s/C) and noise [time, frequency] (A^2/Hz) over times."""
    times = np.asarray(times, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if len(times) < 2 or np.any(np.diff(times) <= 0) or sensitivity.shape != times.shape:
        raise ValueError(f"{label}: times must rise and match the sensitivities")
    white, moved = device_spectra(frequency, psd, grid)
    if moved.shape[0] != len(times):
        raise ValueError(f"{label}: noise at {moved.shape[0]} times for {len(times)} sensitivities")
    excess = np.sqrt(np.maximum(moved - white[:, None], 0.0))
    return np.trapezoid(sensitivity ** 2 * white / 2, times), np.trapezoid(sensitivity[:, None] * excess, times, axis=0)


def edge_timing_noise(frequency, edges, grid, injection_hz):
    """One-sided timing density (s^2/Hz) of the injection edges on grid.

    edges: {direction: [(times in s, sensitivity in s/C at each time, noise [time, frequency] in A^2/Hz)]},
    one entry for each net that switches in that edge. White noise makes each edge an independent sample
    of variance integral(isf^2 * white / 2); slower noise shifts an edge by integral(isf * sqrt(excess)).
    The rising and the falling edges are taken as independent, and at low offsets the injection follows
    their mean.
    """
    if set(edges) != {"rise", "fall"}:
        raise ValueError(f"edges {sorted(edges)} must be exactly rise and fall")
    variance, slow = [], []
    for direction in ("rise", "fall"):
        if not edges[direction]:
            raise ValueError(f"no switching net in the {direction} edge")
        total_variance, total_slow = 0.0, np.zeros(len(grid))
        for times, sensitivity, psd in edges[direction]:
            edge_variance, shift = transition_noise(frequency, times, sensitivity, psd, grid, f"{direction} edge")
            total_variance += edge_variance
            total_slow += shift ** 2
        variance.append(total_variance)
        slow.append(total_slow)
    return 2 * np.mean(variance) / injection_hz + (slow[0] + slow[1]) / 4


def held_variance(frequency, output_psd, gain, band_db=SAMPLER_BAND_DB):
    """Variance (V^2) at a sampler's input of the noise that its hold node carries in track.

    output_psd: one-sided density at the hold node (V^2/Hz); gain: magnitude of the transfer from
    the input to the hold node at the same frequencies. The density is integrated up to the
    frequency where the gain has fallen band_db below its lowest-frequency value and divided by
    that gain squared. Above that frequency the switch passes little of its input, and the
    transistor model's induced gate noise keeps growing, so the rest is left out; the share left
    out is returned with the variance.
    """
    frequency, output_psd = check_spectrum(frequency, output_psd, "hold node noise")
    gain = np.asarray(gain, dtype=float)
    if gain.shape != frequency.shape or not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise ValueError("hold node gain: not a positive finite value at every frequency")
    low = gain[0]
    fallen = np.nonzero(gain < low * 10 ** (-band_db / 20))[0]
    if len(fallen) == 0:
        raise ValueError(f"the hold node gain never falls {band_db:g} dB below {low:.4g} up to {frequency[-1]:.4g} Hz")
    stop = fallen[0]
    ratio = (low * 10 ** (-band_db / 20) - gain[stop - 1]) / (gain[stop] - gain[stop - 1])
    top = math.exp(math.log(frequency[stop - 1]) + ratio * (math.log(frequency[stop]) - math.log(frequency[stop - 1])))
    grid = np.logspace(math.log10(frequency[0]), math.log10(top), max(int(math.log10(top / frequency[0]) * 200), 2) + 1)
    kept = float(np.trapezoid(resample(frequency, output_psd, grid, "hold node noise"), grid))
    whole = float(np.trapezoid(output_psd, frequency))
    return kept / low ** 2, max(1 - kept / whole, 0.0) if whole > 0 else 0.0


def crossing_slopes(time, positive, negative):
    """Slopes (V/s) of positive - negative at its rising and its falling crossings, each the median
    over the crossings found, from the neighbouring samples of each crossing."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    if time.ndim != 1 or difference.shape != time.shape or len(time) < 3:
        raise ValueError(f"{difference.shape} differences for {time.shape} times")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(difference)) or np.any(np.diff(time) <= 0):
        raise ValueError("times must be finite and rise, and every voltage finite")
    slopes = {}
    for direction, sign in (("rise", 1), ("fall", -1)):
        where = np.nonzero((sign * difference[:-1] < 0) & (sign * difference[1:] >= 0))[0]
        if len(where) == 0:
            raise ValueError(f"no {direction} crossing of the difference")
        slopes[direction] = float(np.median(np.abs(difference[where + 1] - difference[where]) / (time[where + 1] - time[where])))
    return slopes


def integration_time(time, reset, positive, negative, vdd, share=REGENERATION_SHARE):
    """Time from the latch's reset falling through half the supply to its outputs' common mode
    rising through share of the supply, after which regeneration outruns the input pair."""
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in (reset, positive, negative)]
    if time.ndim != 1 or any(wave.shape != time.shape for wave in waves) or len(time) < 2:
        raise ValueError("latch waveforms do not match the time axis")
    if not all(np.all(np.isfinite(wave)) for wave in [time, *waves]) or np.any(np.diff(time) <= 0):
        raise ValueError("latch waveforms: times must rise and every value be finite")
    reset, positive, negative = waves
    falls = np.nonzero((reset[:-1] >= vdd / 2) & (reset[1:] < vdd / 2))[0]
    if len(falls) == 0:
        raise ValueError("the latch's reset never falls")
    index = falls[0]
    start = time[index] + (reset[index] - vdd / 2) / (reset[index] - reset[index + 1]) * (time[index + 1] - time[index])
    common = (positive + negative) / 2
    rises = np.nonzero((time[:-1] >= start) & (common[:-1] < share * vdd) & (common[1:] >= share * vdd))[0]
    if len(rises) == 0:
        raise ValueError(f"the latch's outputs never reach {share:.3g} of the supply after its reset falls")
    index = rises[0]
    stop = time[index] + (share * vdd - common[index]) / (common[index + 1] - common[index]) * (time[index + 1] - time[index])
    return float(stop - start)


def latch_noise(frequency, density, integration_s):
    """Input-referred noise of a latch's input pair (V^2/Hz at the sampler's input, one-sided) split
    into the variance of one decision from its white level (the top frequency's), integrated over
    integration_s, and the slower excess over that level, which moves the balance point as an offset.
    Returns (variance in V^2, excess density in V^2/Hz)."""
    frequency, density = check_spectrum(frequency, density, "latch input noise")
    if not integration_s > 0:
        raise ValueError(f"integration time {integration_s} s is not positive")
    white = density[-1]
    return white / (2 * integration_s), np.maximum(density - white, 0.0)


def decision_sigma(variance, slopes):
    """Timing error (s rms) of a decision from the voltage variance at the sampler's input (V^2),
    through the shallower of the crossing slopes (V/s)."""
    if not (math.isfinite(variance) and variance >= 0):
        raise ValueError(f"sampler variance {variance} V^2 is not a variance")
    if set(slopes) != {"rise", "fall"} or not all(math.isfinite(value) and value > 0 for value in slopes.values()):
        raise ValueError(f"crossing slopes {slopes} must be a positive rise and fall")
    return math.sqrt(variance) / min(slopes.values())


def detector_noise(frequency, sigma_s, decision_hz):
    """One-sided timing density (s^2/Hz) of independent decisions at decision_hz, each with sigma_s
    of timing error: white up to half the decision rate, where its variance is all used."""
    frequency = _frequency(frequency)
    if not (sigma_s >= 0 and math.isfinite(sigma_s)) or not decision_hz > 0:
        raise ValueError(f"sampler noise {sigma_s} s at {decision_hz} Hz is not a timing error at a rate")
    return np.where(frequency <= decision_hz / 2, 2 * sigma_s ** 2 / decision_hz, 0.0)


def clock_timing_noise(frequency, transitions, grid, clock_hz, slow=True):
    """One-sided timing density (s^2/Hz) on grid of a clock's mean edge, from noise at the nets
    that drive its edges.

    transitions: (net, device, edge direction, times in s, sensitivity of that edge in s/C at each
    time, noise [time, frequency] in A^2/Hz), one entry for each transition of a net and each device
    noisy there. White noise makes each edge an independent sample of variance
    integral(isf^2 * white / 2), two edges a cycle. Slower noise from one device into one net moves
    the rising and the falling edges together, so their shifts integral(isf * sqrt(excess)) add
    with their signs before the mean of the two edges is taken: an offset that moves the two edges
    apart changes the duty cycle, not the phase. With slow False only the white part is returned.
    """
    if not clock_hz > 0:
        raise ValueError(f"clock {clock_hz} Hz is not positive")
    variance = {"rise": 0.0, "fall": 0.0}
    shifts = {}
    for net, device, direction, times, sensitivity, psd in transitions:
        if direction not in variance:
            raise ValueError(f"{net}, {device}: edge direction {direction!r} is neither rise nor fall")
        edge_variance, shift = transition_noise(frequency, times, sensitivity, psd, grid, f"{net}, {device}")
        variance[direction] += edge_variance
        shifts[net, device] = shifts.get((net, device), 0.0) + shift
    if not shifts:
        raise ValueError("no noisy transition of the clock")
    white_part = 2 * (variance["rise"] + variance["fall"]) / 2 / (2 * clock_hz)
    density = np.full(len(grid), white_part)
    return density + sum((shift / 2) ** 2 for shift in shifts.values()) if slow else density


def frequency_to_phase(frequency, fractional_psd, carrier_hz):
    """Phase density (rad^2/Hz) at carrier_hz from a fractional frequency density."""
    frequency = _frequency(frequency)
    return carrier_hz ** 2 * np.asarray(fractional_psd, dtype=float) / frequency ** 2


def timing_to_phase(timing_psd, carrier_hz):
    """Phase density (rad^2/Hz) at carrier_hz from a timing density (s^2/Hz)."""
    return (2 * np.pi * carrier_hz) ** 2 * np.asarray(timing_psd, dtype=float)


def reference_timing(frequency, fits, floor_dbc=REFERENCE_FLOOR_DBC):
    """Timing density (s^2/Hz) of a reference with a flat phase noise floor."""
    frequency = _frequency(frequency)
    return np.full(frequency.shape, 2 * 10 ** (floor_dbc / 10) / (2 * np.pi * fits.ref_hz) ** 2)


def code_quantisation(frequency, fits):
    """Fractional frequency density (1/Hz) of the fine code's rounding, taken as white at the
    reference rate because the bang-bang loop dithers the code."""
    frequency = _frequency(frequency)
    step = fits.kdco_hz_per_code / fits.carrier_hz
    return np.full(frequency.shape, step ** 2 / 12 / (fits.ref_hz / 2)) * _sinc(np.pi * frequency / fits.ref_hz) ** 2


# budget

@dataclass
class Budget:
    """Integrated jitter by source (ps rms, LOW_HZ to HIGH_HZ at the carrier) and output phase
    density by source (rad^2/Hz, one-sided) against offset."""
    carrier_hz: float
    offset_hz: np.ndarray
    phase_psd: dict
    jitter_ps: dict
    total_ps: float
    detector_rms_ps: float
    details: dict = field(default_factory=dict)
    note: str = ESTIMATE

    def table(self):
        lines = [f"# {self.note}",
                 f"# integrated {LOW_HZ / 1e3:g} kHz to {HIGH_HZ / 1e6:g} MHz at {self.carrier_hz / 1e6:g} MHz",
                 "# line, source and the decks of this run that made it"]
        for source in SOURCES:
            origin, decks = ORIGINS[source]
            lines.append(f"#   jitter_{source}_ps: {origin} ({decks})")
        for source in SOURCES:
            lines.append(f"jitter_{source}_ps = {self.jitter_ps[source]:.4g}")
        lines.append(f"jitter_ps = {self.total_ps:.4g}")
        return "\n".join(lines)


def offsets(low=LOW_HZ, high=None, fits=None):
    """Offset grid for the budget: a decade below LOW_HZ to half the injection rate."""
    if high is None:
        high = 0.5 / fits.injection_period if fits else 2 * HIGH_HZ
    return np.logspace(math.log10(low / 10), math.log10(high), int(math.log10(high / low * 10) * POINTS_PER_DECADE) + 1)


def combine(fits, offset, oscillator_phase, edge_timing, detector_timing=None, output_timing=None, iterations=60):
    """Output phase density by source through the locked loop, and the detector's rms phase error.

    oscillator_phase: {source: free-running ring phase density, rad^2/Hz at the carrier}.
    edge_timing: {source: injection edge timing density, s^2/Hz}.
    detector_timing: {source: timing density at the detector's input, s^2/Hz}, which the loop
    follows as if the reference had moved but the injection never sees.
    output_timing: {source: timing density added after the ring, s^2/Hz}, outside the loop.
    The bang-bang detector's gain depends on the rms phase error that it sees, which depends on
    the gain, so the two are found together over the whole offset grid. The detector's own
    quantisation comes out as the source "detector".
    """
    carrier = fits.carrier_hz
    quantisation = 2 * (1 - 2 / np.pi) / fits.ref_hz
    edge_phase = {source: timing_to_phase(psd, carrier) for source, psd in edge_timing.items()}
    detector_phase = {source: timing_to_phase(psd, carrier) for source, psd in (detector_timing or {}).items()}

    def error(sigma):
        gain = detector_gain(sigma)
        loop = open_loop(offset, fits, gain)
        oscillator = np.abs(oscillator_transfer(offset, fits, gain)) ** 2
        residual = np.abs(reference_transfer(offset, fits, gain) - 1) ** 2
        detector = np.abs(detector_transfer(offset, fits, gain)) ** 2
        density = sum(oscillator * psd for psd in oscillator_phase.values()) + detector * quantisation
        density = density + sum(residual * psd for psd in edge_phase.values())
        density = density + sum(np.abs(1 / (1 + loop)) ** 2 * psd for psd in detector_phase.values())
        return math.sqrt(np.trapezoid(density, offset))

    sigma = 2 * np.pi * carrier * 1e-12
    for _ in range(iterations):
        updated = error(sigma)
        converged = abs(updated / sigma - 1) < 1e-4
        sigma = math.sqrt(sigma * updated)
        if converged:
            break

    gain = detector_gain(sigma)
    oscillator = np.abs(oscillator_transfer(offset, fits, gain)) ** 2
    reference = np.abs(reference_transfer(offset, fits, gain)) ** 2
    output = {source: oscillator * psd for source, psd in oscillator_phase.items()}
    output.update({source: reference * psd for source, psd in edge_phase.items()})
    loop = open_loop(offset, fits, gain)
    output.update({source: np.abs(loop / (1 + loop)) ** 2 * psd for source, psd in detector_phase.items()})
    output.update({source: timing_to_phase(psd, carrier) for source, psd in (output_timing or {}).items()})
    output["detector"] = np.abs(detector_transfer(offset, fits, gain)) ** 2 * quantisation
    return output, sigma


def assemble(fits, offset, oscillator_phase, edge_timing, details=None, detector_timing=None, output_timing=None):
    """A Budget from free-running ring sources, edge timing sources, detector input sources and
    sources after the ring, each named in SOURCES; the detector's quantisation is added to the
    quantisation line."""
    fits = Fits.take(fits)
    named = [*oscillator_phase, *edge_timing, *(detector_timing or {}), *(output_timing or {})]
    if len(named) != len(set(named)):
        raise ValueError(f"a source is given twice among {sorted(named)}")
    output, sigma = combine(fits, offset, oscillator_phase, edge_timing, detector_timing, output_timing)
    detector = output.pop("detector")
    output["quantisation"] = output.get("quantisation", 0 * offset) + detector
    unknown = set(output) - set(SOURCES)
    if unknown:
        raise ValueError(f"sources {sorted(unknown)} are none of {', '.join(SOURCES)}")
    for source in SOURCES:
        output.setdefault(source, np.zeros_like(offset))
    carrier = fits.carrier_hz
    lines = {source: 1e12 * jitter(offset, output[source], carrier) for source in SOURCES}
    total = math.sqrt(sum(value ** 2 for value in lines.values()))
    return Budget(carrier, offset, output, lines, total, 1e12 * sigma / (2 * np.pi * carrier), details or {})


def budget(fits):
    """Jitter budget at the corner that signoff gives (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
    SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP), from the loop's fitted figures.

    fits is a Fits, a mapping or an object with its attribute names (band, fine, beta,
    kdco_hz_per_code and optionally n, ref_hz, ki_shift, kp_shift, lengthen, shorten).
    Runs its own short decks (ring kicks and bias points, front end, bias and DAC) and returns a
    Budget. The result is an estimate, not a periodic noise analysis.
    """
    from model import noise_decks

    fits = Fits.take(fits)
    return noise_decks.measure_budget(fits)
