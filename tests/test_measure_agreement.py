import numpy as np
import pytest

from measure import differential_crossings
from measure.agreement import (StepResponse, agreement, decay, joined_record, paired_response, read_edges,
                               step_response)

T_REF = 20e-9
STEP = 100e-12


def injected(beta_rise, beta_fall, lock_rise=-5e-12, lock_fall=3e-12, before=8, after=12, step=STEP):
    """Offsets of a ring realigned by beta at each injection edge, with a reference step at edge `before`."""
    times, offsets, kinds = [], [], []
    error = 0.0
    for index in range(before + after):
        kind = "rise" if index % 2 == 0 else "fall"
        if index == before:
            error -= step
        lock = lock_rise if kind == "rise" else lock_fall
        times.append(1e-9 + index * T_REF / 2 + (step if index >= before else 0.0))
        offsets.append(lock + error)
        error *= 1 - (beta_rise if kind == "rise" else beta_fall)
    return np.array(times), np.array(offsets), kinds_of(before + after)


def kinds_of(count):
    return tuple("rise" if index % 2 == 0 else "fall" for index in range(count))


def step_time(before=8):
    return 1e-9 + before * T_REF / 2 - 1e-9


# response

def test_response_of_a_known_ring():
    times, offsets, kinds = injected(0.5, 0.25)
    response = step_response(times, offsets, kinds, step_time(), settled=3, after=4)
    assert response.baseline == {"rise": pytest.approx(-5e-12), "fall": pytest.approx(3e-12)}
    assert response.kinds == ("rise", "fall", "rise", "fall")
    assert response.values == pytest.approx([-100e-12, -50e-12, -37.5e-12, -18.75e-12])


def test_response_starts_at_the_first_edge_after_the_step():
    times, offsets, kinds = injected(0.5, 0.5)
    response = step_response(times, offsets, kinds, step_time(), settled=2, after=3)
    assert response.times[0] == pytest.approx(times[8])
    assert response.values[0] == pytest.approx(-STEP)


def test_response_follows_the_sign_of_the_step():
    times, offsets, kinds = injected(0.5, 0.5, step=-STEP)
    response = step_response(times, offsets, kinds, step_time(), settled=2, after=2)
    assert response.values == pytest.approx([100e-12, 50e-12])


def test_baseline_is_taken_from_the_last_settled_edges_only():
    times, offsets, kinds = injected(0.5, 0.5)
    offsets = offsets.copy()
    offsets[0] += 40e-12
    response = step_response(times, offsets, kinds, step_time(), settled=3, after=2)
    assert response.baseline["rise"] == pytest.approx(-5e-12)
    wider = step_response(times, offsets, kinds, step_time(), settled=4, after=2)
    assert wider.baseline["rise"] == pytest.approx(5e-12)


def test_response_needs_enough_edges_either_side():
    times, offsets, kinds = injected(0.5, 0.5, before=4, after=3)
    with pytest.raises(ValueError, match="before the step"):
        step_response(times, offsets, kinds, step_time(4), settled=3, after=2)
    with pytest.raises(ValueError, match="after the step"):
        step_response(times, offsets, kinds, step_time(4), settled=2, after=4)


@pytest.mark.parametrize("change, message", [
    (lambda t, o, k: ([], [], ()), "non-empty"),
    (lambda t, o, k: (t, o[:-1], k), "offsets for"),
    (lambda t, o, k: (t, o, k[:-1]), "edge kinds for"),
    (lambda t, o, k: (t, o, ("up",) + k[1:]), "neither rise nor fall"),
    (lambda t, o, k: (t, np.where(np.arange(len(o)) == 3, np.nan, o), k), "offsets holds nan"),
    (lambda t, o, k: (t[::-1], o, k), "strictly increasing"),
])
def test_response_refuses_bad_input(change, message):
    times, offsets, kinds = change(*injected(0.5, 0.5))
    with pytest.raises(ValueError, match=message):
        step_response(times, offsets, kinds, step_time(), settled=2, after=2)


# paired runs

def drifting(step, drift=2e-12):
    """The ring of injected(0.5, 0.25) with a slow drift that both runs share."""
    times, offsets, kinds = injected(0.5, 0.25, step=step)
    return times, offsets + drift * np.arange(len(offsets)), kinds


def test_paired_response_cancels_a_shared_drift():
    response = paired_response(drifting(STEP), drifting(0.0), step_time(), 4, 1e-15)
    assert response.values == pytest.approx([-100e-12, -50e-12, -37.5e-12, -18.75e-12])
    assert response.kinds == ("rise", "fall", "rise", "fall")
    assert response.times[0] == pytest.approx(drifting(STEP)[0][8])
    # the single-run form reads six edges of drift past its baseline's middle as response
    single = step_response(*drifting(STEP), step_time(), settled=3, after=4)
    assert single.values[3] == pytest.approx(-18.75e-12 + 12e-12)


def test_paired_response_follows_the_sign_of_the_step():
    response = paired_response(drifting(-STEP), drifting(0.0), step_time(), 2, 1e-15)
    assert response.values == pytest.approx([100e-12, 50e-12])


def test_paired_response_baseline_is_the_unstepped_run():
    response = paired_response(drifting(STEP, 0.0), drifting(0.0, 0.0), step_time(), 4, 1e-15)
    assert response.baseline == {"rise": pytest.approx(-5e-12), "fall": pytest.approx(3e-12)}


def test_paired_runs_must_match_before_the_step():
    times, offsets, kinds = drifting(0.0)
    moved = offsets.copy()
    moved[5] += 2e-12
    with pytest.raises(ValueError, match="part"):
        paired_response(drifting(STEP), (times, moved, kinds), step_time(), 4, 1e-12)
    assert paired_response(drifting(STEP), (times, moved, kinds), step_time(), 4, 3e-12).values[0] == \
        pytest.approx(-100e-12)


@pytest.mark.parametrize("change, message", [
    (lambda t, o, k: (t[:10], o[:10], k[:10]), "unstepped run holds 2 edges"),
    (lambda t, o, k: (t, o, ("fall",) + k[1:]), "kinds differ"),
    (lambda t, o, k: (t, o[:-1], k), "offsets for"),
    (lambda t, o, k: (t, np.where(np.arange(len(o)) == 2, np.nan, o), k), "holds nan"),
    (lambda t, o, k: (t, o), r"\(times, offsets, kinds\)"),
])
def test_paired_response_refuses_bad_runs(change, message):
    with pytest.raises(ValueError, match=message):
        paired_response(drifting(STEP), change(*drifting(0.0)), step_time(), 4, 1e-12)


def test_paired_response_needs_an_edge_before_the_step():
    with pytest.raises(ValueError, match="no edge before"):
        paired_response(drifting(STEP), drifting(0.0), 0.0, 4, 1e-12)


# realignment factor of a response

@pytest.mark.parametrize("rise, fall", [(0.5, 0.25), (0.25, 0.5), (0.7, 0.4)])
def test_decay_gives_each_edge_its_own_factor(rise, fall):
    times, offsets, kinds = injected(rise, fall)
    found = decay(step_response(times, offsets, kinds, step_time(), 3, 10), 1e-12, 200e-12)
    assert found.beta_rise == pytest.approx(rise)
    assert found.beta_fall == pytest.approx(fall)
    assert fall < found.beta < rise or rise < found.beta < fall


def test_decay_of_one_factor_and_of_a_negative_step():
    times, offsets, kinds = injected(0.45, 0.45, step=-STEP)
    found = decay(step_response(times, offsets, kinds, step_time(), 3, 10), 10e-12, 200e-12)
    assert (found.beta_rise, found.beta_fall, found.beta) == pytest.approx((0.45, 0.45, 0.45))
    assert found.pairs == 4


def test_decay_keeps_pairs_between_floor_and_ceiling():
    # a limited first correction, then 0.5 at every edge, then a residue below the floor
    values = [-100, -80, -40, -20, -10, -5, -2.5, 1, -3]
    found = decay(response(values), 4e-12, 60e-12)
    assert found.pairs == 4
    assert (found.beta_rise, found.beta_fall) == pytest.approx((0.5, 0.5))
    assert decay(response(values), 4e-12, 120e-12).beta_rise == pytest.approx((0.2 + 0.5 + 0.5) / 3)
    assert decay(response(values), 0.5e-12, 60e-12).beta_rise != pytest.approx(0.5)


@pytest.mark.parametrize("values, floor, ceiling, message", [
    ([], 1e-12, 1e-10, "non-empty"),
    ([-100, 2, 1], 10e-12, 1e-9, "no fall edge"),
    ([-5, -2, -1], 10e-12, 1e-9, "no rise or fall edge"),
    ([-100, -50, -25], 1e-12, 20e-12, "no rise or fall edge"),
    ([-100, float("nan"), -25], 1e-12, 1e-9, "holds nan"),
    ([-100, -50, -25], 0.0, 1e-9, "must be positive"),
    ([-100, -50, -25], 10e-12, 5e-12, "above the floor"),
])
def test_decay_refuses_bad_input(values, floor, ceiling, message):
    with pytest.raises(ValueError, match=message):
        decay(response(values), floor, ceiling)
    with pytest.raises(ValueError, match="no step response"):
        decay(None, 1e-12, 1e-9)


# agreement

def response(values, kinds=None):
    values = np.array(values) * 1e-12
    return StepResponse({"rise": 0.0, "fall": 0.0}, kinds or kinds_of(len(values)), np.arange(len(values)), values)


def test_identical_responses_agree():
    times, offsets, kinds = injected(0.5, 0.5)
    one = step_response(times, offsets, kinds, step_time(), 3, 8)
    assert agreement(one, one, STEP).error_pct == 0.0


def test_agreement_of_two_realignment_factors():
    # 0.5 against 0.4 leaves 50 and 60 ps after the first edge, and 25 and 36 ps after the second
    first = step_response(*injected(0.5, 0.5), step_time(), 3, 8)
    second = step_response(*injected(0.4, 0.4), step_time(), 3, 8)
    result = agreement(first, second, STEP)
    assert result.error_pct == pytest.approx(11.0)
    assert result.worst_edge == 2
    assert result.differences[1] == pytest.approx(10e-12)


@pytest.mark.parametrize("first, second", [([-100, -40, -10, 2], [-100, -50, -30, 0]),
                                           ([-100, -50, -30, 0], [-100, -40, -10, 2])])
def test_worst_edge_in_both_orders(first, second):
    result = agreement(response(first), response(second), STEP)
    assert result.error_pct == pytest.approx(20.0)
    assert result.worst_edge == 2


def test_error_is_in_percent_of_the_step():
    result = agreement(response([-100, -50]), response([-100, -45]), 50e-12)
    assert result.error_pct == pytest.approx(10.0)
    assert agreement(response([-100, -50]), response([-100, -45]), -STEP).error_pct == pytest.approx(5.0)


def test_agreement_refuses_mismatched_or_empty_responses():
    with pytest.raises(ValueError, match="edges differ"):
        agreement(response([-100, -50]), response([-100, -50], ("fall", "rise")), STEP)
    with pytest.raises(ValueError, match="holds no edges"):
        agreement(response([]), response([]), STEP)
    with pytest.raises(ValueError, match="holds no edges"):
        agreement(None, response([-100]), STEP)
    with pytest.raises(ValueError, match="not zero"):
        agreement(response([-100]), response([-100]), 0.0)


# edge lines

def test_read_edges():
    text = "scenario phase_step\nedge 6621.000 rise 3.3371 598\nok   x\nedge 6631.000 fall -47.0174 599\n"
    times, offsets, kinds, fines = read_edges(text)
    assert times == pytest.approx([6621e-9, 6631e-9])
    assert offsets == pytest.approx([3.3371e-12, -47.0174e-12])
    assert kinds == ("rise", "fall")
    assert list(fines) == [598, 599]


@pytest.mark.parametrize("text, message", [
    ("", "no edge lines"),
    ("RESULT checks=1 failures=0\n", "no edge lines"),
    ("edge 6621.000 rise 3.3371\n", "not an edge line"),
    ("edge 6621.000 up 3.3371 598\n", "neither rise nor fall"),
    ("edge 6621.000 rise x3.3 598\n", "not a number"),
    ("edge 6621.000 rise nan 598\n", "not finite"),
])
def test_read_edges_refuses_garbled_lines(text, message):
    with pytest.raises(ValueError, match=message):
        read_edges(text)


# a run continued from its saved state

RING = 600e6
PHASE = 0.3


def ring_record(start, stop, count=400):
    time = np.linspace(start, stop, count)
    wave = 0.4 * np.sin(2 * np.pi * RING * time - PHASE)
    return {"time": time, "v(p1)": 0.4 + wave, "v(n1)": 0.4 - wave}


def continued(at=10e-9, stop=25e-9):
    earlier = ring_record(0.0, at)
    later = ring_record(at, stop)
    later["time"] = later["time"] - at
    return earlier, later


def test_joined_record_keeps_the_crossings_in_place():
    joined = joined_record(*continued(), 10e-9)
    rises = differential_crossings(joined["time"], joined["v(p1)"], joined["v(n1)"], "rise")
    assert rises == pytest.approx((np.arange(15) + PHASE / (2 * np.pi)) / RING, abs=1e-13)
    assert joined["time"][-1] == pytest.approx(25e-9)
    assert np.all(np.diff(joined["time"]) > 0)


def test_joined_record_drops_the_earlier_run_from_the_joint():
    earlier, later = continued()
    later = {name: values if name == "time" else values + 1.0 for name, values in later.items()}
    joined = joined_record(earlier, later, 10e-9)
    assert joined["v(p1)"][joined["time"] >= 10e-9] == pytest.approx(later["v(p1)"])
    assert joined["v(p1)"][joined["time"] < 10e-9] == pytest.approx(earlier["v(p1)"][:-1])


def test_joined_record_refuses_swapped_runs():
    earlier, later = continued()
    with pytest.raises(ValueError, match="ends at"):
        joined_record(later, earlier, 10e-9)


@pytest.mark.parametrize("change, at, message", [
    (lambda earlier, later: later.pop("v(n1)"), 10e-9, "in one record only"),
    (lambda earlier, later: earlier.pop("time"), 10e-9, "no time vector"),
    (lambda earlier, later: later.update(time=later["time"] + 1e-12), 10e-9, "not at 0"),
    (lambda earlier, later: later.update(time=later["time"][::-1]), 10e-9, "do not increase"),
    (lambda earlier, later: earlier.update({"v(p1)": earlier["v(p1)"][:-1]}), 10e-9, "differ in length"),
    (lambda earlier, later: None, 9e-9, "not at"),
    (lambda earlier, later: None, float("nan"), "finite and positive"),
])
def test_joined_record_refuses_bad_input(change, at, message):
    earlier, later = continued()
    change(earlier, later)
    with pytest.raises(ValueError, match=message):
        joined_record(earlier, later, at)
