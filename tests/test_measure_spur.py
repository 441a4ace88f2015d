import numpy as np
import pytest

from measure import SPUR_PERIODS, reference_spur

F_REF = 50e6


def carrier(f0=600e6, periods=40, modulation=(), start=123.456e-9):
    # rising edges with a sinusoidal time error (multiple of F_REF, amplitude in s, phase)
    n = int(round(f0 / F_REF))
    ideal = start + np.arange(periods * n) / f0
    error = sum(amplitude * np.sin(2 * np.pi * m * F_REF * ideal + phase) for m, amplitude, phase in modulation)
    return ideal + error


def level(amplitude, f0=600e6):
    return 20 * np.log10(np.pi * f0 * amplitude)


def test_one_picosecond_at_reference():
    result = reference_spur(carrier(modulation=[(1, 1e-12, 0.3)]), F_REF)
    assert result.worst_dbc == pytest.approx(-54.494, abs=0.01)
    assert result.worst_dbc == pytest.approx(level(1e-12), abs=0.01)
    assert result.worst_multiple == 1
    assert result.carrier == pytest.approx(600e6, rel=1e-9)
    assert result.periods == 10
    assert [spur.multiple for spur in result.spurs] == [1, 2, 3, 4, 5, 6]
    assert [spur.frequency for spur in result.spurs] == pytest.approx([50e6, 100e6, 150e6, 200e6, 250e6, 300e6])
    assert result.spurs[0].amplitude == pytest.approx(1e-12, rel=1e-4)
    assert all(spur.dbc < -150 for spur in result.spurs[1:])


def test_one_picosecond_at_twice_reference():
    result = reference_spur(carrier(modulation=[(2, 1e-12, 1.1)]), F_REF)
    assert result.worst_multiple == 2
    assert result.worst_dbc == pytest.approx(level(1e-12), abs=0.01)
    assert result.spurs[0].dbc < -150


# an edge error of +-2 ps alternating from edge to edge, at 300 MHz from 600 MHz
@pytest.mark.parametrize("sign", [1, -1])
def test_alternating_error_at_half_the_carrier(sign):
    edges = carrier()
    edges[::2] += sign * 2e-12
    edges[1::2] -= sign * 2e-12
    result = reference_spur(edges, F_REF)
    assert result.worst_multiple == 6
    assert result.worst_dbc == pytest.approx(-48.47, abs=0.02)
    assert result.spurs[5].frequency == pytest.approx(300e6)
    assert result.spurs[5].amplitude == pytest.approx(2e-12, rel=1e-6)
    assert all(spur.dbc < -150 for spur in result.spurs[:5])


@pytest.mark.parametrize("first, second, worst", [(1e-12, 0.6e-12, 5), (0.6e-12, 1e-12, 6)])
def test_half_carrier_against_its_neighbour(first, second, worst):
    edges = carrier(modulation=[(5, first, 0.4)])
    edges[::2] += second
    edges[1::2] -= second
    result = reference_spur(edges, F_REF)
    assert result.worst_multiple == worst
    assert result.spurs[4].dbc == pytest.approx(level(first), abs=0.01)
    assert result.spurs[5].dbc == pytest.approx(level(second), abs=0.01)


@pytest.mark.parametrize("m", [3, 5])
def test_higher_multiples(m):
    result = reference_spur(carrier(modulation=[(m, 0.25e-12, 2.0)]), F_REF)
    assert result.worst_multiple == m
    assert result.worst_dbc == pytest.approx(level(0.25e-12), abs=0.01)


@pytest.mark.parametrize("first, second, worst", [(2e-12, 0.5e-12, 1), (0.5e-12, 2e-12, 2)])
def test_worst_of_unequal_spurs(first, second, worst):
    result = reference_spur(carrier(modulation=[(1, first, 0.0), (2, second, 0.7)]), F_REF)
    assert result.worst_multiple == worst
    assert result.worst_dbc == pytest.approx(level(max(first, second)), abs=0.01)
    assert result.spurs[0].dbc == pytest.approx(level(first), abs=0.01)
    assert result.spurs[1].dbc == pytest.approx(level(second), abs=0.01)


def test_clean_carrier():
    result = reference_spur(carrier(), F_REF)
    assert result.worst_dbc < -150
    assert np.isfinite(result.worst_dbc)


@pytest.mark.parametrize("f0, multiples", [(400e6, [1, 2, 3, 4]), (500e6, [1, 2, 3, 4, 5])])
def test_other_carriers(f0, multiples):
    result = reference_spur(carrier(f0, modulation=[(1, 1e-12, 0.0)]), F_REF)
    assert [spur.multiple for spur in result.spurs] == multiples
    assert result.worst_dbc == pytest.approx(level(1e-12, f0), abs=0.01)
    assert result.carrier == pytest.approx(f0, rel=1e-9)


def test_two_periods_only():
    result = reference_spur(carrier(periods=2, modulation=[(1, 1e-12, 0.3)]), F_REF, periods=2)
    assert result.periods == 2
    assert result.worst_dbc == pytest.approx(level(1e-12), abs=0.01)


def test_last_periods():
    settling = carrier(periods=20, modulation=[(1, 10e-12, 0.0)])
    settled = carrier(periods=20, modulation=[(1, 1e-12, 0.0)], start=123.456e-9 + 240 / 600e6)
    edges = np.concatenate([settling, settled])
    assert reference_spur(edges, F_REF, periods=20).worst_dbc == pytest.approx(level(1e-12), abs=0.01)
    assert reference_spur(edges, F_REF, periods=None).worst_dbc > level(4e-12)
    assert reference_spur(edges, F_REF, periods=None).periods == 40


# the window is ten periods: a spur held in the five before the last five counts
def test_default_window_is_ten_periods():
    assert SPUR_PERIODS == 10
    edges = carrier(periods=30)
    burst = np.arange(20 * 12, 25 * 12)
    edges[burst] += 2e-12 * np.sin(2 * np.pi * np.arange(len(burst)) / 12)
    result = reference_spur(edges, F_REF)
    assert result.periods == 10
    assert result.worst_multiple == 1
    assert result.worst_dbc == pytest.approx(level(1e-12), abs=0.5)
    assert reference_spur(edges, F_REF, periods=5).worst_dbc < -150


def test_fewer_periods_than_the_window():
    with pytest.raises(ValueError, match="10 reference periods asked for, the edges hold 9"):
        reference_spur(carrier(periods=9), F_REF)


def test_partial_period_at_start_dropped():
    edges = carrier(modulation=[(1, 1e-12, 0.3)])
    result = reference_spur(edges[5:], F_REF, periods=None)
    assert result.periods == 39
    assert result.worst_dbc == pytest.approx(level(1e-12), abs=0.01)


# the fitted carrier may sit 0.1% from n * f_ref at most
@pytest.mark.parametrize("f0", [599.7e6, 600.3e6])
def test_carrier_just_inside_tolerance(f0):
    assert reference_spur(carrier(f0), F_REF).carrier == pytest.approx(f0, rel=1e-9)


@pytest.mark.parametrize("f0", [598.8e6, 601.2e6])
def test_carrier_two_permille_off(f0):
    with pytest.raises(ValueError, match=f"fitted carrier {f0 * 1e-6:.6g} MHz is not 12 times the 50 MHz reference"):
        reference_spur(carrier(f0), F_REF)


def test_bad_inputs():
    edges = carrier(modulation=[(1, 1e-12, 0.3)])
    with pytest.raises(ValueError, match="edges must be a non-empty list of numbers"):
        reference_spur([], F_REF)
    with pytest.raises(ValueError, match="23 edges hold 1 reference period of 12 carrier cycles, at least 2 needed"):
        reference_spur(edges[:23], F_REF)
    with pytest.raises(ValueError, match="edges edge times must be strictly increasing"):
        reference_spur(edges[::-1], F_REF)
    with pytest.raises(ValueError, match="edges holds nan at sample 4"):
        reference_spur(np.where(np.arange(len(edges)) == 4, np.nan, edges), F_REF)
    with pytest.raises(ValueError, match="a missing or extra edge"):
        reference_spur(np.delete(edges, 100), F_REF)
    with pytest.raises(ValueError, match="reference frequency 0.0 must be positive"):
        reference_spur(edges, 0)
    with pytest.raises(ValueError, match=r"not a whole multiple \(3 or more\) of the 300 MHz reference"):
        reference_spur(edges, 300e6)
    with pytest.raises(ValueError, match="carrier near 625 MHz is not a whole multiple"):
        reference_spur(carrier(625e6), F_REF)
    with pytest.raises(ValueError, match="fitted carrier 610 MHz is not 12 times the 50 MHz reference"):
        reference_spur(carrier(610e6), F_REF)
    with pytest.raises(ValueError, match="41 reference periods asked for, the edges hold 40"):
        reference_spur(edges, F_REF, periods=41)
    with pytest.raises(ValueError, match="periods = 1 must be a whole number of at least 2"):
        reference_spur(edges, F_REF, periods=1)
