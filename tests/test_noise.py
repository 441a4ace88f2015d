import math

import numpy as np
import pytest

from model import noise, noise_decks

CARRIER = 600e6
FITS = dict(band=3, fine=500, beta=0.6, kdco_hz_per_code=80e3)


def fits(**changes):
    return noise.Fits.take({**FITS, **changes})


# integration

def test_flat_phase_noise_integrates_to_known_jitter():
    frequency = np.logspace(3, 8, 11)
    density = np.full(frequency.shape, 1e-12)
    expected = math.sqrt(1e-12 * (25e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert noise.jitter(frequency, density, CARRIER) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(1.3262e-12, rel=1e-3)


def test_power_law_integrates_exactly_between_points():
    frequency = np.logspace(3, 8, 6)
    density = 1e-4 / frequency ** 2
    assert noise.integrate(frequency, density) == pytest.approx(1e-4 * (1 / 10e3 - 1 / 25e6), rel=1e-3)


def test_four_times_the_density_doubles_the_jitter():
    frequency = np.logspace(3, 8, 11)
    density = 1e-9 / frequency
    assert noise.jitter(frequency, 4 * density, CARRIER) == pytest.approx(2 * noise.jitter(frequency, density, CARRIER))


@pytest.mark.parametrize("frequency, density, message", [
    ([1e3, 1e8], [1e-12], "values for"),
    ([1e3, np.nan, 1e8], [1, 1, 1], "not finite"),
    ([1e3, 1e8], [1e-12, np.inf], "not finite"),
    ([1e8, 1e3], [1e-12, 1e-12], "rise"),
    ([1e3, 1e8], [1e-12, -1e-12], "negative"),
    ([1e5, 1e8], [1e-12, 1e-12], "does not span"),
    ([1e3, 1e6], [1e-12, 1e-12], "does not span"),
    ([1e3], [1e-12], "fewer than 2"),
])
def test_garbled_spectrum_fails(frequency, density, message):
    with pytest.raises(ValueError, match=message):
        noise.jitter(np.array(frequency), np.array(density), CARRIER)


def test_empty_band_and_carrier_fail():
    frequency = np.logspace(3, 8, 6)
    with pytest.raises(ValueError, match="empty"):
        noise.integrate(frequency, frequency * 0 + 1, 25e6, 10e3)
    with pytest.raises(ValueError, match="carrier"):
        noise.jitter(frequency, frequency * 0 + 1, 0)


# injection-locked transfer functions

def test_realignment_is_a_first_order_high_pass_at_its_corner():
    period = 10e-9
    corner = noise.realignment_corner(0.6, period)
    assert corner == pytest.approx(0.6 / (math.pi * 1.4 * period))
    low = np.array([corner / 100, corner / 30])
    assert np.abs(noise.realignment(low, 0.6, period)) == pytest.approx(low / corner, rel=0.01)


@pytest.mark.parametrize("beta, bandwidth", [(0.1, 0.017), (0.3, 0.056), (0.5, 0.102), (0.6, 0.129), (0.7, 0.157)])
def test_realignment_bandwidth_matches_the_thesis_table(beta, bandwidth):
    # normalised noise-filtering bandwidth against the realignment factor, thesis Chapter 2, Table 1
    period = 10e-9
    frequency = np.logspace(5, 8, 3001)
    gain = np.abs(noise.realignment(frequency, beta, period))
    half_power = frequency[np.argmin(np.abs(gain - 1 / math.sqrt(2)))]
    assert half_power * period == pytest.approx(bandwidth, rel=0.05)


def test_twice_beta_is_caught_by_the_corner():
    period = 10e-9
    frequency = np.array([1e5])
    ratio = np.abs(noise.realignment(frequency, 0.6, period)) / np.abs(noise.realignment(frequency, 0.3, period))
    assert ratio[0] == pytest.approx(noise.realignment_corner(0.3, period) / noise.realignment_corner(0.6, period), rel=0.01)
    assert ratio[0] < 0.5


def test_upconversion_passes_low_offsets_and_falls_past_the_corner():
    period = 10e-9
    gain = np.abs(noise.upconversion(np.array([1e3, 1e8 / 2]), 0.6, period))
    assert gain[0] == pytest.approx(1, abs=1e-6)
    assert gain[1] < 0.3


def test_injection_period_is_half_the_reference_period():
    assert fits().injection_period == pytest.approx(10e-9)
    assert fits(ref_hz=25e6).injection_period == pytest.approx(20e-9)


def test_reference_floor_is_raised_by_twenty_log_n():
    frequency = np.array([1e3, 1e4])
    for n in (8, 12):
        taken = fits(n=n, ki_shift=15)
        timing = noise.reference_timing(frequency, taken)
        phase = noise.timing_to_phase(timing * np.abs(noise.reference_transfer(frequency, taken, 1.0)) ** 2, taken.carrier_hz)
        assert noise.ssb_dbc(phase) == pytest.approx(-150 + 20 * math.log10(n), abs=0.01)


def test_loop_gain_of_the_integral_path_at_low_offsets():
    taken = fits(ki_shift=3)
    gain = 300.0
    frequency = np.array([2e3])
    omega = 2 * math.pi * frequency
    expected = gain * 2 ** -3 * 2 * math.pi * 80e3 * 10e-9 * (2 - 0.6) / (2 * 0.6) / (omega * 20e-9)
    assert np.abs(noise.open_loop(frequency, taken, gain)) == pytest.approx(expected, rel=0.01)


def test_loop_gain_steps():
    assert noise.step_codes(3) == 0.125
    assert noise.step_codes(8) == 2 ** -8
    assert noise.step_codes(9) == 0
    assert np.all(noise.open_loop(np.array([1e4, 1e6]), fits(ki_shift=15, kp_shift=15), 100.0) == 0)


def test_loop_suppresses_ring_noise_below_its_crossover():
    frequency = np.array([1e4])
    open_ring = np.abs(noise.oscillator_transfer(frequency, fits(ki_shift=15), 100.0))
    closed_ring = np.abs(noise.oscillator_transfer(frequency, fits(ki_shift=3), 100.0))
    assert closed_ring[0] < open_ring[0] / 5


def test_detector_gain():
    assert noise.detector_gain(0.01) == pytest.approx(math.sqrt(2 / math.pi) / 0.01)
    with pytest.raises(ValueError):
        noise.detector_gain(0.0)


# fits

def test_fits_from_mapping_and_object():
    class Found:
        band, fine, beta, kdco_hz_per_code, n = 4, 600, 0.5, 70e3, 10

    taken = noise.Fits.take(Found())
    assert (taken.band, taken.n, taken.ref_hz, taken.carrier_hz) == (4, 10, 50e6, 500e6)
    assert fits().carrier_hz == 600e6


@pytest.mark.parametrize("changes, message", [
    ({"beta": 1.2}, "beta"), ({"beta": 0.0}, "beta"), ({"kdco_hz_per_code": -1.0}, "kdco"),
    ({"kdco_hz_per_code": float("nan")}, "kdco"), ({"n": 11}, "even"), ({"fine": 1024}, "range"),
])
def test_fits_out_of_range_fail(changes, message):
    with pytest.raises(ValueError, match=message):
        fits(**changes)


def test_fits_without_beta_fail():
    with pytest.raises(ValueError, match="beta"):
        noise.Fits.take({"band": 1, "fine": 2, "kdco_hz_per_code": 1e5})


# kicks and sensitivity

def test_kick_shifts_recovered_from_a_drifting_ring():
    period = 1.7e-9
    count = np.arange(200)
    quiet = count * period / 2 + 30e-12 * (1 - np.exp(-count / 40)) + 4e-12 * (count % 2)
    kick_times = period * (10 + 4.625 * np.arange(12)) + 0.3e-9
    expected = np.linspace(-3e-12, 2e-12, 12)
    kicked = quiet.copy()
    for kick, shift in zip(kick_times, expected):
        after = quiet > kick
        kicked[after] += shift * (1 - 0.5 * np.exp(-(quiet[after] - kick) / 0.3e-9))
    shifts, spread = noise.kick_shifts(kicked, quiet, kick_times, 2.5 * period)
    assert shifts == pytest.approx(expected, abs=0.01e-12)
    assert spread < 0.01e-12


def test_kick_shifts_keep_their_sign_and_order():
    period = 1e-9
    quiet = np.arange(80) * period / 2
    kick_times = np.array([10.3, 20.3]) * period
    kicked = quiet + np.where(quiet > kick_times[0], 2e-12, 0) + np.where(quiet > kick_times[1], -5e-12, 0)
    shifts, _ = noise.kick_shifts(kicked, quiet, kick_times, 2 * period)
    assert shifts == pytest.approx([2e-12, -5e-12], abs=1e-16)


def test_kick_shifts_fail_on_garbled_input():
    quiet = np.arange(40) * 1e-9
    with pytest.raises(ValueError, match="quiet"):
        noise.kick_shifts(quiet[:-1], quiet, [5e-9], 1e-9)
    with pytest.raises(ValueError, match="rising order"):
        noise.kick_shifts(quiet, quiet, [9e-9, 5e-9], 1e-9)
    with pytest.raises(ValueError, match="fewer than 2"):
        noise.kick_shifts(quiet, quiet, [5.5e-9, 6.5e-9], 1.2e-9)
    with pytest.raises(ValueError, match="not finite"):
        noise.kick_shifts(np.where(quiet > 3e-9, np.nan, quiet), quiet, [5e-9], 1e-9)


def test_isf_fit_recovers_a_smooth_cycle_from_eight_samples():
    phases = np.arange(8) / 8 + 0.01
    shape = lambda x: -1.0 + 0.8 * np.cos(2 * np.pi * x) + 0.3 * np.sin(4 * np.pi * x)
    function = noise.fit_isf(phases, shape(phases))
    test = np.linspace(0, 1, 17)
    assert function(test) == pytest.approx(shape(test), abs=1e-9)


def test_isf_fit_fails_on_garbled_input():
    with pytest.raises(ValueError):
        noise.fit_isf([0.1, 0.2], [1.0])
    with pytest.raises(ValueError):
        noise.fit_isf([0.1, 0.2, 0.3], [1.0, np.nan, 2.0])
    with pytest.raises(ValueError, match="cannot describe"):
        noise.fit_isf([0.1, 0.2], [1.0, 2.0])


# device noise through the sensitivity

GRID = np.logspace(3, 7, 41)
NOISE_FREQUENCY = np.logspace(3, 9, 7)


def test_white_noise_with_a_flat_sensitivity():
    white = 1e-22
    psd = np.full((16, 7), white)
    result = noise.fractional_frequency_noise(NOISE_FREQUENCY, [(np.full(16, 2e3), psd)], GRID)
    assert result == pytest.approx(np.full(GRID.shape, 4e6 * white))


def test_white_noise_folds_through_the_whole_sensitivity():
    phases = np.arange(16) / 16
    sensitivity = 2e3 * np.sin(2 * np.pi * phases)
    psd = np.full((16, 7), 1e-22)
    result = noise.fractional_frequency_noise(NOISE_FREQUENCY, [(sensitivity, psd)], GRID)
    assert result == pytest.approx(np.full(GRID.shape, 4e6 * 1e-22 / 2))
    flipped = noise.fractional_frequency_noise(NOISE_FREQUENCY, [(-sensitivity, psd)], GRID)
    assert flipped == pytest.approx(result)


def test_flicker_reaches_the_ring_only_through_the_mean_sensitivity():
    phases = np.arange(16) / 16
    flicker = 1e-18 * 1e3 / NOISE_FREQUENCY
    psd = np.tile(1e-22 + flicker, (16, 1))
    balanced = noise.fractional_frequency_noise(NOISE_FREQUENCY, [(2e3 * np.sin(2 * np.pi * phases), psd)], GRID)
    offset = noise.fractional_frequency_noise(NOISE_FREQUENCY, [(np.full(16, 1e3), psd)], GRID)
    assert balanced == pytest.approx(np.full(GRID.shape, 2e-16), rel=1e-6)
    assert offset == pytest.approx(1e6 * (1e-22 + 1e-15 / GRID), rel=1e-6)


def test_devices_noisy_in_opposite_lobes_do_not_cancel():
    # a pull-up noisy while the sensitivity is negative and a pull-down noisy while it is positive
    phases = np.arange(16) / 16
    sensitivity = np.where(phases < 0.5, -1e3, 1e3)
    flicker = 1e-18 * 1e3 / NOISE_FREQUENCY
    pull_up = np.outer(phases < 0.5, flicker)
    pull_down = np.outer(phases >= 0.5, flicker)
    low = GRID <= 1e6
    apart = noise.fractional_frequency_noise(NOISE_FREQUENCY, [(sensitivity, pull_up), (sensitivity, pull_down)], GRID)
    assert apart[low] == pytest.approx(2 * (1e3 / 2) ** 2 * 1e-15 / GRID[low], rel=1e-3)
    lumped = noise.fractional_frequency_noise(NOISE_FREQUENCY, [(sensitivity, pull_up + pull_down)], GRID)
    assert np.all(lumped[low] < 0.01 * apart[low])


def test_two_sources_add_in_power():
    sources = [(np.full(4, 1e3), np.full((4, 7), 1e-22)), (np.full(4, 1e3), np.full((4, 7), 3e-22))]
    result = noise.fractional_frequency_noise(NOISE_FREQUENCY, sources, GRID)
    assert result == pytest.approx(np.full(GRID.shape, 4e-16))


def test_ring_noise_fails_on_garbled_input():
    with pytest.raises(ValueError, match="instants"):
        noise.fractional_frequency_noise(NOISE_FREQUENCY, [(np.ones(5), np.ones((4, 7)))], GRID)
    with pytest.raises(ValueError, match="negative"):
        noise.fractional_frequency_noise(NOISE_FREQUENCY, [(np.ones(4), -np.ones((4, 7)))], GRID)
    with pytest.raises(ValueError, match="finite"):
        noise.fractional_frequency_noise(NOISE_FREQUENCY, [(np.array([1.0, np.nan, 1.0, 1.0]), np.ones((4, 7)))], GRID)
    with pytest.raises(ValueError, match="no noise sources"):
        noise.fractional_frequency_noise(NOISE_FREQUENCY, [], GRID)
    with pytest.raises(ValueError, match="frequencies"):
        noise.fractional_frequency_noise(NOISE_FREQUENCY[:5], [(np.ones(4), np.ones((4, 7)))], GRID)


def _edge(sensitivity, white, flicker_at_1k=0.0, width=100e-12):
    times = np.linspace(0, width, 5)
    psd = np.tile(white + flicker_at_1k * 1e3 / NOISE_FREQUENCY, (5, 1))
    return times, np.full(5, sensitivity), psd


def test_edge_timing_of_white_noise():
    edges = {"rise": [_edge(1e4, 1e-22)], "fall": [_edge(2e4, 1e-22)]}
    result = noise.edge_timing_noise(NOISE_FREQUENCY, edges, GRID, 100e6)
    variance = (1e8 * 1e-22 / 2 * 100e-12 + 4e8 * 1e-22 / 2 * 100e-12) / 2
    assert result == pytest.approx(np.full(GRID.shape, 2 * variance / 100e6))


def test_edge_timing_of_flicker_follows_the_mean_of_both_edges():
    edges = {"rise": [_edge(1e4, 0.0, 1e-18)], "fall": [_edge(1e4, 0.0, 1e-18)]}
    edges["rise"][0][2][:, -1] = 0.0
    result = noise.edge_timing_noise(NOISE_FREQUENCY, edges, GRID, 100e6)
    single = (1e4 * 100e-12) ** 2 * 1e-18 * 1e3 / GRID
    assert result == pytest.approx(2 * single / 4, rel=1e-6)


def test_edge_timing_fails_on_garbled_input():
    with pytest.raises(ValueError, match="rise and fall"):
        noise.edge_timing_noise(NOISE_FREQUENCY, {"rise": [_edge(1.0, 1e-22)]}, GRID, 100e6)
    with pytest.raises(ValueError, match="no switching"):
        noise.edge_timing_noise(NOISE_FREQUENCY, {"rise": [], "fall": [_edge(1.0, 1e-22)]}, GRID, 100e6)
    times, sensitivity, psd = _edge(1.0, 1e-22)
    with pytest.raises(ValueError, match="rise"):
        noise.edge_timing_noise(NOISE_FREQUENCY, {"rise": [(times[::-1], sensitivity, psd)], "fall": [_edge(1.0, 1e-22)]}, GRID, 100e6)


# the whole budget on synthetic sources

def test_budget_lines_add_in_power_and_name_their_sources():
    taken = fits()
    grid = noise.offsets(fits=taken)
    timing = {"reference": noise.reference_timing(grid, taken), "front_end": np.full(grid.shape, 1e-32)}
    oscillator = {"ring": 6e8 / grid ** 3, "bias_dac": 1e2 / grid ** 2, "quantisation": 0 * grid}
    result = noise.assemble(taken, grid, oscillator, timing)
    assert set(result.jitter_ps) == set(noise.SOURCES)
    assert result.total_ps == pytest.approx(math.sqrt(sum(value ** 2 for value in result.jitter_ps.values())), rel=1e-6)
    assert 0 < result.jitter_ps["quantisation"]
    assert "estimate" in result.table()
    assert "jitter_ps = " in result.table()


def test_reference_line_at_low_offsets_follows_the_floor():
    taken = fits()
    grid = noise.offsets(fits=taken)
    timing = {"reference": noise.reference_timing(grid, taken)}
    result = noise.assemble(taken, grid, {"ring": 0 * grid}, timing)
    low = noise.ssb_dbc(result.phase_psd["reference"][:5])
    assert low == pytest.approx(np.full(5, -150 + 20 * math.log10(12)), abs=0.05)


def test_unknown_source_fails():
    taken = fits()
    grid = noise.offsets(fits=taken)
    with pytest.raises(ValueError, match="none of"):
        noise.assemble(taken, grid, {"mains": 1e-4 / grid ** 2}, {})


def test_bang_bang_gain_falls_as_ring_noise_grows():
    # four times the ring's density would give twice its jitter at a fixed gain; the detector's
    # gain falls as its error grows, so the loop suppresses less and the jitter more than doubles
    taken = fits()
    grid = noise.offsets(fits=taken)
    quiet = noise.assemble(taken, grid, {"ring": 6e8 / grid ** 3}, {})
    noisy = noise.assemble(taken, grid, {"ring": 2.4e9 / grid ** 3}, {})
    assert 0 < quiet.detector_rms_ps < noisy.detector_rms_ps
    assert 2.05 * quiet.jitter_ps["ring"] < noisy.jitter_ps["ring"] < 2.5 * quiet.jitter_ps["ring"]


# deck helpers


def test_kick_plan_fills_each_stage_in_eighths():
    period = 1.7e-9
    plan = noise_decks.kick_plan(period, 10e-9)
    assert len(plan) == 3 * noise_decks.KICKS_PER_STAGE
    for stage, (positive, negative) in zip(noise_decks.KICKED, noise_decks.STAGES):
        phases = sorted(((time - 10e-9) / period + (0.5 if node == negative else 0.0)) % 1.0
                        for copy, node, time in plan if copy == stage)
        assert phases == pytest.approx(np.arange(8) / 8, abs=1e-9)
        assert {node for copy, node, _ in plan if copy == stage} == {positive, negative}


def test_kick_sources_carry_the_kick_charge():
    lines = noise_decks._kick_sources([("p1", 1e-9), ("n1", 2e-9), ("p1", 3e-9)])
    assert len(lines) == 2
    source = next(line for line in lines if line.startswith("Ikick_p1 0 p1 "))
    values = [float(value) for value in source.split("PWL(")[1].rstrip(")").split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(currents, times) == pytest.approx(2 * noise_decks.KICK_CHARGE, rel=1e-6)


def test_ring_isf_refuses_kicks_that_leave_a_gap():
    phases = np.arange(32) / 32
    kicks = [("p1", phase, -1e3, 0.0) for phase in (0.0, 0.05, 0.1, 0.15, 0.2, 0.25)]
    kicks += [(node, phase, -1e3, 0.0) for node in ("p2", "p3") for phase in np.arange(8) / 8]
    with pytest.raises(noise_decks.NoiseRunError, match="unsampled"):
        noise_decks.ring_isf(kicks, phases)


def test_ring_isf_moves_n_kicks_half_a_cycle():
    phases = np.arange(32) / 32
    shape = lambda x: -1e3 + 8e2 * np.cos(2 * np.pi * x)
    kicks = []
    for positive, negative in noise_decks.STAGES:
        kicks += [(positive, phase, shape(phase), 0.0) for phase in np.arange(4) / 4]
        kicks += [(negative, phase, shape(phase - 0.5), 0.0) for phase in np.arange(4) / 4 + 0.125]
    isf, error = noise_decks.ring_isf(kicks, phases)
    assert error < 1e-9
    assert isf["p2"] == pytest.approx(shape(phases))
    assert isf["n2"] == pytest.approx(shape(phases - 0.5))


def test_subcircuit_nets(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(noise_decks.ROOT / "tests" / "cases" / "noise_cells.spice"))
    ports, inner = noise_decks.subcircuit_nets("inverter_pair")
    assert ports == ["vdd", "vss", "a", "y"]
    assert inner == ["mid"]
    with pytest.raises(noise_decks.NoiseRunError, match="no .subckt"):
        noise_decks.subcircuit_nets("nocell")


def test_element_totals_leave_out_the_parts():
    names = ["frequency", "frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise_n.xm1.nsg13_lv_nmos", "onoise_n.xm1.nsg13_lv_nmos_flicker", "onoise_n.xm1.nsg13_lv_nmos_flicker",
             "onoise_n.xm1.nsg13_lv_nmos_idid", "onoise_n.xm12.nsg13_lv_pmos", "onoise_n.xm12.nsg13_lv_pmos_idid",
             "onoise_r.xr1.rrppd"]
    assert noise_decks.element_totals(names) == ["onoise_n.xm1.nsg13_lv_nmos", "onoise_n.xm12.nsg13_lv_pmos",
                                                 "onoise_r.xr1.rrppd"]


def test_noise_table_joins_source_names_with_spaces():
    columns = noise_decks._noise_table(noise_decks.ROOT / "tests" / "cases" / "noise_elements.txt")
    assert "onoise_n.xm1.nr1_body 1/f noise" in columns
    assert columns["onoise_n.xm2.nsg13_lv_nmos"] == pytest.approx([4e-12, 4e-13])
    assert noise_decks.element_totals(list(columns)) == ["onoise_n.xm1.nr1", "onoise_n.xm2.nsg13_lv_nmos"]


def test_noise_table_fails_on_a_short_file(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 1e-12\n")
    with pytest.raises(noise_decks.NoiseRunError, match="no noise spectrum"):
        noise_decks._noise_table(path)


# sampler as detector noise

BOLTZMANN_T = 1.380649e-23 * 398.15


def _rc_hold(resistance=20e3, capacitance=1e-15, gain=1.0):
    frequency = np.logspace(3, 13, 401)
    pole = 1 / (2 * math.pi * resistance * capacitance)
    response = gain / np.sqrt(1 + (frequency / pole) ** 2)
    density = 4 * BOLTZMANN_T * resistance * (response / gain) ** 2
    return frequency, density, response


def test_held_variance_of_a_switch_is_kt_over_c_inside_its_band():
    frequency, density, response = _rc_hold()
    variance, left_out = noise.held_variance(frequency, density, response)
    share = 2 / math.pi * math.atan(math.sqrt(10 ** 2 - 1))
    assert variance == pytest.approx(share * BOLTZMANN_T / 1e-15, rel=0.01)
    assert left_out == pytest.approx(1 - share, abs=0.01)


def test_held_variance_is_referred_through_the_gain():
    frequency, density, response = _rc_hold(gain=2.0)
    referred, _ = noise.held_variance(frequency, density, response)
    direct, _ = noise.held_variance(*_rc_hold(gain=1.0))
    assert referred == pytest.approx(direct / 4, rel=1e-6)


def test_held_variance_fails_on_garbled_input():
    frequency, density, response = _rc_hold()
    with pytest.raises(ValueError, match="never falls"):
        noise.held_variance(frequency[:100], density[:100], response[:100])
    with pytest.raises(ValueError, match="gain"):
        noise.held_variance(frequency, density, response[:-1])
    with pytest.raises(ValueError, match="gain"):
        noise.held_variance(frequency, density, -response)
    with pytest.raises(ValueError, match="not finite"):
        noise.held_variance(frequency, np.where(frequency > 1e9, np.nan, density), response)


def _ring_difference(rise_slope, fall_slope, cycles=4):
    # a triangle between -0.4 and 0.4 V that rises and falls at the given rates
    rise_time, fall_time = 0.8 / rise_slope, 0.8 / fall_slope
    corners, levels, now = [0.0], [-0.4], 0.0
    for _ in range(cycles):
        now += rise_time
        corners.append(now)
        levels.append(0.4)
        now += fall_time
        corners.append(now)
        levels.append(-0.4)
    time = np.linspace(0, now, 4001)
    return time, np.interp(time, corners, levels)


def test_crossing_slopes_keep_rise_and_fall_apart():
    time, difference = _ring_difference(6e9, 3e9)
    slopes = noise.crossing_slopes(time, difference / 2 + 0.3, -difference / 2 + 0.3)
    assert slopes["rise"] == pytest.approx(6e9, rel=1e-6)
    assert slopes["fall"] == pytest.approx(3e9, rel=1e-6)


def test_sine_crossing_slope():
    time = np.linspace(0, 5e-9, 20001)
    amplitude, frequency = 0.8, 600e6
    difference = amplitude * np.sin(2 * math.pi * frequency * time)
    slopes = noise.crossing_slopes(time, difference, 0 * time)
    assert slopes["rise"] == pytest.approx(2 * math.pi * frequency * amplitude, rel=1e-3)
    assert slopes["fall"] == pytest.approx(2 * math.pi * frequency * amplitude, rel=1e-3)


@pytest.mark.parametrize("rise, fall", [(6e9, 3e9), (3e9, 6e9)])
def test_decision_sigma_takes_the_shallower_crossing(rise, fall):
    assert noise.decision_sigma(9e-6, {"rise": rise, "fall": fall}) == pytest.approx(3e-3 / 3e9)


def test_crossing_slopes_and_decision_sigma_fail_on_garbled_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="no rise crossing"):
        noise.crossing_slopes(time, 0 * time - 0.1, 0 * time)
    with pytest.raises(ValueError, match="differences"):
        noise.crossing_slopes(time, time[:-1], time[:-1])
    with pytest.raises(ValueError, match="finite"):
        noise.crossing_slopes(time, np.where(time > 5e-10, np.nan, time), 0 * time)
    with pytest.raises(ValueError, match="rise and fall"):
        noise.decision_sigma(1e-6, {"rise": 1e9})
    with pytest.raises(ValueError, match="variance"):
        noise.decision_sigma(float("nan"), {"rise": 1e9, "fall": 1e9})


def test_detector_noise_holds_each_decision_variance_below_half_the_rate():
    grid = np.logspace(3, math.log10(50e6), 2001)
    density = noise.detector_noise(grid, 1e-12, 50e6)
    below = grid <= 25e6
    assert np.trapezoid(density[below], grid[below]) == pytest.approx(1e-24, rel=0.01)
    assert np.all(density[~below] == 0)
    with pytest.raises(ValueError, match="rate"):
        noise.detector_noise(grid, -1e-12, 50e6)
    with pytest.raises(ValueError, match="rate"):
        noise.detector_noise(grid, 1e-12, 0)


def test_detector_noise_is_followed_inside_the_loop_and_the_buffer_passes_everywhere():
    taken = fits()
    grid = noise.offsets(fits=taken)
    timing = noise.detector_noise(grid, 1e-12, taken.ref_hz)
    flat = np.full(grid.shape, 1e-30)
    result = noise.assemble(taken, grid, {"ring": 6e8 / grid ** 3}, {}, detector_timing={"sampler": timing},
                            output_timing={"output_buffer": flat})
    phase = noise.timing_to_phase(timing, taken.carrier_hz)
    assert result.phase_psd["sampler"][0] == pytest.approx(phase[0], rel=0.02)
    assert result.phase_psd["sampler"][-20] < 0.05 * phase[-20]
    assert result.phase_psd["output_buffer"] == pytest.approx(noise.timing_to_phase(flat, taken.carrier_hz))
    expected = math.sqrt(1e-30 * (25e6 - 10e3))
    assert result.jitter_ps["output_buffer"] == pytest.approx(1e12 * expected, rel=0.01)


def test_sampler_noise_lowers_the_detector_gain():
    taken = fits()
    grid = noise.offsets(fits=taken)
    quiet = noise.assemble(taken, grid, {"ring": 6e8 / grid ** 3}, {})
    noisy = noise.assemble(taken, grid, {"ring": 6e8 / grid ** 3}, {},
                           detector_timing={"sampler": noise.detector_noise(grid, 2e-12, taken.ref_hz)})
    assert noisy.detector_rms_ps > quiet.detector_rms_ps
    assert noisy.jitter_ps["ring"] > quiet.jitter_ps["ring"]


def test_a_source_given_twice_fails():
    taken = fits()
    grid = noise.offsets(fits=taken)
    with pytest.raises(ValueError, match="twice"):
        noise.assemble(taken, grid, {"ring": 6e8 / grid ** 3}, {}, output_timing={"ring": 0 * grid})


def test_table_names_the_origin_of_every_line():
    taken = fits()
    grid = noise.offsets(fits=taken)
    table = noise.assemble(taken, grid, {"ring": 6e8 / grid ** 3}, {}).table()
    for source in noise.SOURCES:
        assert f"#   jitter_{source}_ps: " in table
        assert f"\njitter_{source}_ps = " in table


# output buffer path

BUFFER_CELL = """.subckt outbuf vdd vss inp inn clk_out clk_div
XMT tail vss vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMP1 mirror inp tail vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP2 follow inn tail vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMM1 mirror mirror vss vss sg13_lv_nmos w=1u l=0.26u ng=1 m=1
XMM2 follow mirror vss vss sg13_lv_nmos w=1u l=0.26u ng=1 m=1
XC follow sense cap_cmim w=3.2u l=3.2u m=1
XMF gain vdd sense vss sg13_lv_nmos w=0.15u l=6u ng=1 m=1
XMA gain sense vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMB clk_out gain vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN other inp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XME clk_div other vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""


def test_buffer_path_runs_back_from_clk_out_to_the_inputs(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(BUFFER_CELL)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    path = noise_decks.outbuf_path()
    assert path[0] == "clk_out"
    assert set(path) == {"clk_out", "gain", "sense", "follow", "mirror", "tail"}
    with pytest.raises(noise_decks.NoiseRunError, match="no port"):
        noise_decks.outbuf_path("clk_serial")
    netlist.write_text(BUFFER_CELL.replace("outbuf", "inbuf"))
    with pytest.raises(noise_decks.NoiseRunError):
        noise_decks.outbuf_path()


def _latch_waves(reset_fall=100e-12, rate=1.2e9, start_delay=20e-12):
    time = np.linspace(0, 1e-9, 2001)
    reset = np.clip(1.2 - (time - reset_fall + 10e-12) / 20e-12 * 1.2, 0, 1.2)
    common = np.clip((time - reset_fall - start_delay) * rate, 0, 1.2)
    return time, reset, common + 0.01, common - 0.01


def test_integration_time_runs_from_reset_to_a_third_of_the_supply():
    time, reset, positive, negative = _latch_waves()
    expected = 20e-12 + 0.4 / 1.2e9
    assert noise.integration_time(time, reset, positive, negative, 1.2) == pytest.approx(expected, rel=0.01)
    slower = noise.integration_time(*_latch_waves(rate=0.6e9), 1.2)
    assert slower == pytest.approx(20e-12 + 0.4 / 0.6e9, rel=0.01)


def test_integration_time_fails_without_reset_or_regeneration():
    time, reset, positive, negative = _latch_waves()
    with pytest.raises(ValueError, match="never falls"):
        noise.integration_time(time, 0 * reset + 1.2, positive, negative, 1.2)
    with pytest.raises(ValueError, match="never reach"):
        noise.integration_time(time, reset, 0 * positive, 0 * negative, 1.2)
    with pytest.raises(ValueError, match="match"):
        noise.integration_time(time, reset[:-1], positive, negative, 1.2)


def test_latch_white_noise_over_its_integration_and_the_flicker_kept_apart():
    frequency = np.logspace(3, 9, 7)
    white, flicker = 4e-16, 4e-8 / frequency
    variance, excess = noise.latch_noise(frequency, white + flicker, 200e-12)
    assert variance == pytest.approx((white + flicker[-1]) / 400e-12, rel=1e-6)
    assert excess[:-1] == pytest.approx(flicker[:-1] - flicker[-1], rel=1e-6)
    assert excess[-1] == 0
    with pytest.raises(ValueError, match="integration"):
        noise.latch_noise(frequency, white + flicker, 0.0)
    with pytest.raises(ValueError, match="negative"):
        noise.latch_noise(frequency, -flicker, 200e-12)


def test_buffer_kicks_are_spaced_and_centred_on_each_transition():
    transitions = [("clk_out", "rise", 0.2), ("drive", "fall", 0.1), ("gain_p", "rise", 0.9)]
    plan = noise_decks.outbuf_kick_plan(transitions, 1.6e-9, 10e-9)
    centres = [time + noise_decks.KICK_WIDTH / 2 for *_, time in plan]
    cycles = [(centre - 10e-9) / 1.6e-9 for centre in centres]
    spacing = noise_decks.OUTBUF_KICK_SPACING
    assert cycles == pytest.approx([2.2, 2.1, 2.9 + spacing])
    assert [copy for copy, *_ in plan] == [noise_decks.OUTBUFS[0], noise_decks.OUTBUFS[1], noise_decks.OUTBUFS[0]]
    assert [(net, direction) for _, net, direction, _, _ in plan] == [(net, direction) for net, direction, _ in transitions]


def _transition_entry(net, device, direction, sensitivity, white, flicker_at_1k=0.0):
    times, sensitivities, psd = _edge(sensitivity, white, flicker_at_1k)
    return net, device, direction, times, sensitivities, psd


def test_clock_timing_of_white_noise_two_edges_a_cycle():
    entries = [_transition_entry("drive", "m1", "rise", 1e4, 1e-22), _transition_entry("drive", "m2", "fall", 2e4, 1e-22)]
    result = noise.clock_timing_noise(NOISE_FREQUENCY, entries, GRID, 600e6)
    variances = [1e8 * 1e-22 / 2 * 100e-12, 4e8 * 1e-22 / 2 * 100e-12]
    assert result == pytest.approx(np.full(GRID.shape, 2 * np.mean(variances) / 1.2e9))


@pytest.mark.parametrize("fall_sign, expected", [(1, 1.0), (-1, 0.0)])
def test_clock_timing_of_flicker_keeps_the_sign_of_each_edge(fall_sign, expected):
    # an offset that moves both edges the same way moves the phase, one that moves them apart only the duty
    entries = [_transition_entry("sense", "m1", "rise", 1e4, 0.0, 1e-18),
               _transition_entry("sense", "m1", "fall", fall_sign * 1e4, 0.0, 1e-18)]
    for entry in entries:
        entry[5][:, -1] = 0.0
    result = noise.clock_timing_noise(NOISE_FREQUENCY, entries, GRID, 600e6)
    single = (1e4 * 100e-12) ** 2 * 1e-18 * 1e3 / GRID
    assert result == pytest.approx(expected * single, rel=1e-6, abs=1e-60)
    assert np.all(noise.clock_timing_noise(NOISE_FREQUENCY, entries, GRID, 600e6, slow=False) == 0)


def test_clock_timing_fails_on_garbled_input():
    with pytest.raises(ValueError, match="neither"):
        noise.clock_timing_noise(NOISE_FREQUENCY, [_transition_entry("a", "m", "both", 1.0, 1e-22)], GRID, 600e6)
    with pytest.raises(ValueError, match="no noisy"):
        noise.clock_timing_noise(NOISE_FREQUENCY, [], GRID, 600e6)
    net, device, direction, times, sensitivity, psd = _transition_entry("a", "m", "rise", 1.0, 1e-22)
    with pytest.raises(ValueError, match="times must rise"):
        noise.clock_timing_noise(NOISE_FREQUENCY, [(net, device, direction, times[::-1], sensitivity, psd)], GRID, 600e6)
    with pytest.raises(ValueError, match="clock"):
        noise.clock_timing_noise(NOISE_FREQUENCY, [_transition_entry("a", "m", "rise", 1.0, 1e-22)], GRID, 0.0)
