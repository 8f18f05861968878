# ------------------------------------------------------------------------------
# test_phase.py            interpolator measurements on synthetic clocks
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from wickfin import phase  # noqa: E402
from wickfin.phase import PhaseError  # noqa: E402

VDD       = 0.7
LEVEL     = VDD / 2
PERIOD    = 160e-12
PERIOD_PS = 160.0
LSB_PS    = PERIOD_PS / 128
RAMP      = 15e-12
GRID      = 1e-12
HOLD      = 2 * PERIOD


def wave(time, edges, first_high=False, ramp=RAMP):
    """Trapezoid wave that toggles at each of edges, the middle of each ramp."""
    level = VDD if first_high else 0.0
    points, levels = [time[0]], [level]
    for edge in edges:
        points += [edge - ramp / 2, edge + ramp / 2]
        levels += [level, VDD - level]
        level = VDD - level
    points.append(time[-1])
    levels.append(level)
    assert np.all(np.diff(points) > 0)
    return np.interp(time, points, levels)


def clock(time, rises, period=PERIOD):
    """Clock with rising edges at rises and falling edges half a period later."""
    return wave(time, np.sort(np.concatenate((rises, np.asarray(rises) + period / 2))))


def turn(delays_ps, codes=None):
    """Reference on a 160 ps grid, and a clock that holds each code for two periods at its delay."""
    codes = list(range(len(delays_ps))) if codes is None else codes
    time = np.arange(0, (len(codes) + 1) * HOLD + PERIOD, GRID)
    reference = clock(time, PERIOD * np.arange(1, 2 * len(codes) + 2))
    starts = PERIOD + HOLD * np.arange(len(codes))
    rises = [start + delay * 1e-12 + n * PERIOD for start, delay in zip(starts, delays_ps) for n in range(2)]
    windows = [(code, start, start + HOLD) for code, start in zip(codes, starts)]
    return time, reference, clock(time, np.array(rises)), windows


def phases_from_steps(steps_ps, start_ps=0.5):
    """Phases modulo the period of codes 0 to 127, whose step k runs from code k to k + 1."""
    return (start_ps + np.concatenate(([0.0], np.cumsum(steps_ps[:-1])))) % PERIOD_PS


def linear_steps():
    return np.full(128, LSB_PS)


# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------

def test_crossings_interpolated_on_a_trapezoid():
    time = np.arange(0, 60e-12, 1e-12)
    trapezoid = np.interp(time, [0, 10e-12, 25e-12, 40e-12, 44e-12], [0, 0, VDD, VDD, 0])
    assert phase.crossings(time, trapezoid, LEVEL, +1) == pytest.approx([17.5e-12], abs=1e-18)
    assert phase.crossings(time, trapezoid, LEVEL, -1) == pytest.approx([42e-12], abs=1e-18)
    assert phase.crossings(time, trapezoid, VDD / 4, +1) == pytest.approx([13.75e-12], abs=1e-18)
    assert phase.crossings(time, trapezoid, VDD / 4, -1) == pytest.approx([43e-12], abs=1e-18)


def test_crossings_of_a_clock_in_order():
    time = np.arange(0, 1e-9, GRID)
    rises = np.array([100e-12, 260e-12, 420e-12])
    ck = clock(time, rises)
    assert phase.crossings(time, ck, LEVEL, +1) == pytest.approx(rises, abs=1e-18)
    assert phase.crossings(time, ck, LEVEL, -1) == pytest.approx(rises + PERIOD / 2, abs=1e-18)
    assert phase.crossings(time, VDD - ck, LEVEL, +1) == pytest.approx(rises + PERIOD / 2, abs=1e-18)


def test_crossings_on_an_uneven_grid():
    # Steps of 0.2 to 2 ps, as a simulator takes them, still land every
    # crossing exactly, because both neighbours of a crossing lie on its ramp.
    time = np.cumsum(np.random.default_rng(3).uniform(0.2e-12, 2e-12, 800))
    rises = np.array([100e-12, 260e-12, 420e-12, 580e-12])
    ck = clock(time, rises)
    assert phase.crossings(time, ck, LEVEL, +1) == pytest.approx(rises, abs=1e-18)
    assert phase.crossings(time, ck, LEVEL, -1) == pytest.approx(rises + PERIOD / 2, abs=1e-18)


def test_crossings_refuse():
    time = np.arange(0, 1e-9, GRID)
    ck = clock(time, np.array([100e-12, 260e-12]))
    backwards = np.where(time > 5e-10, time[0], time)
    repeated = np.where(time == time[9], time[10], time)
    bad = [(time, ck[:-1], LEVEL, 1), (time[:1], ck[:1], LEVEL, 1), (time[::-1], ck, LEVEL, 1),
           (backwards, ck, LEVEL, 1), (repeated, ck, LEVEL, 1), (time, np.where(time > 3e-10, np.nan, ck), LEVEL, 1),
           (time, np.where(time > 3e-10, np.inf, ck), LEVEL, 1), (time, ck, 0.8, 1), (time, ck, -0.1, 1),
           (time, np.zeros_like(time), LEVEL, 1), (time, ck, math.nan, 1), (time, ck, LEVEL, 0),
           (time, ck, LEVEL, 2), (time, ck, LEVEL, True), (time, ck, LEVEL, "rise"), ([], [], LEVEL, 1),
           (None, ck, LEVEL, 1), (time, "ck", LEVEL, 1), (time, np.stack((ck, ck)), LEVEL, 1)]
    for arguments in bad:
        with pytest.raises(PhaseError):
            phase.crossings(*arguments)
    assert issubclass(PhaseError, ValueError)


# ------------------------------------------------------------------------------
# code_phases
# ------------------------------------------------------------------------------

def test_code_phases_of_a_linear_turn():
    delays = phases_from_steps(linear_steps())
    codes, phases = phase.code_phases(*turn(delays)[:3], LEVEL, turn(delays)[3], PERIOD)
    assert list(codes) == list(range(128))
    assert phases == pytest.approx(0.5 + LSB_PS * np.arange(128), abs=1e-6)


def test_code_phases_keep_window_order():
    codes = [5, 2, 7]
    time, reference, ck, windows = turn([30.0, 11.0, 152.5], codes)
    found, phases = phase.code_phases(time, reference, ck, LEVEL, windows, PERIOD)
    assert list(found) == codes
    assert phases == pytest.approx([30.0, 11.0, 152.5], abs=1e-6)


def test_code_phases_inverted_clock_is_half_a_period_away():
    delays = [20.0, 21.25, 22.5, 23.75]
    time, reference, ck, windows = turn(delays)
    _, right = phase.code_phases(time, reference, ck, LEVEL, windows, PERIOD)
    _, swapped = phase.code_phases(time, reference, VDD - ck, LEVEL, windows, PERIOD)
    assert right == pytest.approx(delays, abs=1e-6)
    assert swapped == pytest.approx(np.add(delays, PERIOD_PS / 2), abs=1e-6)

    # The inverted reference first rises half a period late, so code 0 is left out
    _, swapped = phase.code_phases(time, VDD - reference, ck, LEVEL, windows[1:], PERIOD)
    assert swapped == pytest.approx(np.add(delays[1:], PERIOD_PS / 2), abs=1e-6)


@pytest.mark.parametrize("first_ps, second_ps, expected", [(-0.2, 0.2, 0.0), (0.1, -0.3, 159.9), (-0.3, 0.1, 159.9)])
def test_code_phases_average_across_the_reference_edge(first_ps, second_ps, expected):
    # Edges either side of the reference edge average next to it, never half a period away
    time = np.arange(0, 6 * PERIOD, GRID)
    reference = clock(time, PERIOD * np.arange(1, 6))
    ck = clock(time, np.array([2 * PERIOD + first_ps * 1e-12, 3 * PERIOD + second_ps * 1e-12]))
    _, phases = phase.code_phases(time, reference, ck, LEVEL, [(0, 1.5 * PERIOD, 3.5 * PERIOD)], PERIOD)
    assert 0 <= phases[0] < PERIOD_PS
    assert min(abs(phases[0] - expected), PERIOD_PS - abs(phases[0] - expected)) < 1e-6


@pytest.mark.parametrize("shift_ps, settled", [(0.4, True), (-0.4, True), (0.6, False), (-0.6, False)])
def test_code_phases_refuse_a_code_that_has_not_settled(shift_ps, settled):
    time, reference, _, windows = turn([40.0, 50.0])
    rises = np.array([PERIOD + 40e-12, 2 * PERIOD + 40e-12 + shift_ps * 1e-12,
                      3 * PERIOD + 50e-12, 4 * PERIOD + 50e-12])
    ck = clock(time, rises)
    if settled:
        _, phases = phase.code_phases(time, reference, ck, LEVEL, windows, PERIOD)
        assert phases == pytest.approx([40.0 + shift_ps / 2, 50.0], abs=1e-6)
    else:
        with pytest.raises(PhaseError, match="settled"):
            phase.code_phases(time, reference, ck, LEVEL, windows, PERIOD)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_code_phases_catch_a_period_off_by_two(factor):
    time, reference, ck, windows = turn([40.0, 50.0])
    with pytest.raises(PhaseError, match="apart"):
        phase.code_phases(time, reference, ck, LEVEL, windows, factor * PERIOD)


def test_code_phases_refuse():
    time, reference, ck, windows = turn([40.0, 50.0])
    late = [(0, time[-1] - 10e-12, time[-1])]
    stopped = np.where(time > 2 * PERIOD, 0.0, reference)
    bad = [(time, reference, ck, LEVEL, [], PERIOD), (time, reference, ck, LEVEL, None, PERIOD),
           (time, reference, ck, LEVEL, late, PERIOD), (time, reference, ck, LEVEL, [(0, 2e-10, 1e-10)], PERIOD),
           (time, reference, ck, LEVEL, [(0, -1e-10, 2e-10)], PERIOD),
           (time, reference, ck, LEVEL, [(0.0, 1e-10, 2e-10)], PERIOD),
           (time, reference, ck, LEVEL, [(True, 1e-10, 2e-10)], PERIOD),
           (time, reference, ck, LEVEL, [(0, 1e-10)], PERIOD), (time, reference, ck, LEVEL, "windows", PERIOD),
           (time, reference, ck, LEVEL, windows, 0.0), (time, reference, ck, LEVEL, windows, math.inf),
           (time, reference, ck[:-1], LEVEL, windows, PERIOD), (time, reference, ck, 1.0, windows, PERIOD),
           (time, np.zeros_like(time), ck, LEVEL, windows, PERIOD), (time, stopped, ck, LEVEL, windows, PERIOD),
           (time, reference, np.where(time > 3e-10, np.nan, ck), LEVEL, windows, PERIOD)]
    for arguments in bad:
        with pytest.raises(PhaseError):
            phase.code_phases(*arguments)


def test_code_phases_refuse_an_edge_before_the_reference():
    time = np.arange(0, 4 * PERIOD, GRID)
    reference = clock(time, np.array([PERIOD, 2 * PERIOD]))
    ck = clock(time, np.array([0.5 * PERIOD]))
    with pytest.raises(PhaseError, match="first edge"):
        phase.code_phases(time, reference, ck, LEVEL, [(0, 0.2 * PERIOD, 0.8 * PERIOD)], PERIOD)


# ------------------------------------------------------------------------------
# transfer
# ------------------------------------------------------------------------------

def test_transfer_linear_turn():
    result = phase.transfer(np.arange(128), phases_from_steps(linear_steps()), PERIOD_PS)
    assert result["step_min_ps"] == pytest.approx(LSB_PS, abs=1e-9)
    assert result["step_max_ps"] == pytest.approx(LSB_PS, abs=1e-9)
    assert result["inl_ps"] == pytest.approx(0.0, abs=1e-9)
    assert result["phases_ps"] == pytest.approx(0.5 + LSB_PS * np.arange(128), abs=1e-9)


def test_transfer_staircase():
    # Every fourth step 2.5 ps, the others 80/96 ps, so the phase falls behind
    # the line by one LSB at each code just before a long step.
    steps = np.where(np.arange(128) % 4 == 3, 2.5, 80 / 96)
    result = phase.transfer(np.arange(128), phases_from_steps(steps), PERIOD_PS)
    assert result["step_max_ps"] == pytest.approx(2.5, abs=1e-9)
    assert result["step_max_code"] % 4 == 3
    assert result["step_min_ps"] == pytest.approx(80 / 96, abs=1e-9)
    assert result["step_min_code"] % 4 != 3
    assert result["inl_ps"] == pytest.approx(LSB_PS, abs=1e-9)
    assert result["inl_code"] % 4 == 3
    assert result["steps_ps"] == pytest.approx(steps, abs=1e-9)


def test_transfer_from_waveforms():
    # The staircase with 0.3 ps moved from step 66 to step 67, so each figure
    # has one worst code. Code 67 lies 0.8333 + 0.3 + 0.4167 ps behind the line.
    steps = np.where(np.arange(128) % 4 == 3, 2.5, 80 / 96)
    steps[[66, 67]] += [-0.3, 0.3]
    time, reference, ck, windows = turn(phases_from_steps(steps))
    codes, phases = phase.code_phases(time, reference, ck, LEVEL, windows, PERIOD)
    result = phase.transfer(codes, phases, PERIOD_PS)
    assert (result["step_max_ps"], result["step_max_code"]) == (pytest.approx(2.8, abs=1e-6), 67)
    assert (result["step_min_ps"], result["step_min_code"]) == (pytest.approx(80 / 96 - 0.3, abs=1e-6), 66)
    assert (result["inl_ps"], result["inl_code"]) == (pytest.approx(1.55, abs=1e-6), 67)


def test_transfer_takes_codes_in_any_order_and_phases_modulo_the_period():
    steps = np.where(np.arange(128) % 4 == 3, 2.5, 80 / 96)
    phases = phases_from_steps(steps, start_ps=150.0)
    order = np.random.default_rng(5).permutation(128)
    shifted = phases[order] + PERIOD_PS * np.random.default_rng(6).integers(-2, 3, 128)
    result = phase.transfer(order, shifted, PERIOD_PS)
    expected = phase.transfer(np.arange(128), phases, PERIOD_PS)
    for key in ("step_min_ps", "step_max_ps", "inl_ps"):
        assert result[key] == pytest.approx(expected[key], abs=1e-9)
    for key in ("step_min_code", "step_max_code", "inl_code"):
        assert result[key] == expected[key]
    assert result["phases_ps"][0] == pytest.approx(150.0, abs=1e-9)
    assert result["phases_ps"][-1] == pytest.approx(150.0 + PERIOD_PS - 2.5, abs=1e-9)


@pytest.mark.parametrize("short, long", [(10, 100), (100, 10)])
def test_transfer_step_extremes_in_either_order(short, long):
    steps = linear_steps()
    steps[[short, short + 1]] = [0.4, 2.1]
    steps[[long, long + 1]] = [0.6, 1.9]
    result = phase.transfer(np.arange(128), phases_from_steps(steps), PERIOD_PS)
    assert (result["step_min_ps"], result["step_min_code"]) == (pytest.approx(0.4, abs=1e-9), short)
    assert (result["step_max_ps"], result["step_max_code"]) == (pytest.approx(2.1, abs=1e-9), short + 1)


def test_transfer_wrap_counts_as_a_step():
    steps = linear_steps()
    steps[[0, 127]] = [0.35, 2.15]
    result = phase.transfer(np.arange(128), phases_from_steps(steps), PERIOD_PS)
    assert (result["step_max_ps"], result["step_max_code"]) == (pytest.approx(2.15, abs=1e-9), 127)
    assert (result["step_min_ps"], result["step_min_code"]) == (pytest.approx(0.35, abs=1e-9), 0)


@pytest.mark.parametrize("height", [3.0, -3.0])
def test_transfer_bow(height):
    codes = np.arange(128)
    phases = (7.0 + LSB_PS * codes + height * np.sin(np.pi * codes / 128)) % PERIOD_PS
    result = phase.transfer(codes, phases, PERIOD_PS)
    assert result["inl_ps"] == pytest.approx(3.0, abs=1e-9)
    assert result["inl_code"] == 64


@pytest.mark.parametrize("first, second", [(2.0, -3.0), (-3.0, 2.0), (3.0, -2.0), (-2.0, 3.0)])
def test_transfer_inl_in_either_order(first, second):
    codes = np.arange(128)
    phases = 7.0 + LSB_PS * codes
    phases[20] += first
    phases[90] += second
    result = phase.transfer(codes, phases, PERIOD_PS)
    assert result["inl_ps"] == pytest.approx(3.0, abs=1e-9)
    assert result["inl_code"] == (20 if abs(first) > abs(second) else 90)


def test_transfer_non_monotonic_step_is_negative():
    steps = linear_steps()
    steps[[50, 51]] = [-0.5, 3.0]
    steps[[10, 11]] = [0.3, 2.2]
    result = phase.transfer(np.arange(128), phases_from_steps(steps), PERIOD_PS)
    assert (result["step_min_ps"], result["step_min_code"]) == (pytest.approx(-0.5, abs=1e-9), 50)
    assert (result["step_max_ps"], result["step_max_code"]) == (pytest.approx(3.0, abs=1e-9), 51)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_transfer_catches_a_period_off_by_two(factor):
    phases = phases_from_steps(linear_steps())
    with pytest.raises(PhaseError, match="turns"):
        phase.transfer(np.arange(128), phases % (factor * PERIOD_PS), factor * PERIOD_PS)


@pytest.mark.parametrize("step_ps", [0.0, 2 * LSB_PS])
def test_transfer_refuses_zero_or_two_turns(step_ps):
    with pytest.raises(PhaseError, match="turns"):
        phase.transfer(np.arange(128), phases_from_steps(np.full(128, step_ps)), PERIOD_PS)


def test_transfer_refuses_a_broken_turn():
    phases = phases_from_steps(linear_steps())
    codes = np.arange(128)
    repeated = codes.copy()
    repeated[40] = 41
    for arguments, message in [((codes[:-1], phases[:-1], PERIOD_PS), "missing"),
                               ((repeated, phases, PERIOD_PS), "repeated"),
                               ((np.append(codes, 128), np.append(phases, 0.0), PERIOD_PS), "outside"),
                               ((codes - 1, phases, PERIOD_PS), "outside")]:
        with pytest.raises(PhaseError, match=message):
            phase.transfer(*arguments)
    for arguments in [(codes, phases[:-1], PERIOD_PS), (codes, np.where(codes == 9, np.nan, phases), PERIOD_PS),
                      (codes, phases, 0.0), (codes, phases, -PERIOD_PS), (codes, phases, math.nan),
                      (codes.astype(float), phases, PERIOD_PS), (codes.astype(bool), phases, PERIOD_PS),
                      ([], [], PERIOD_PS), (None, phases, PERIOD_PS), (codes, None, PERIOD_PS),
                      (codes, "phases", PERIOD_PS), (codes.reshape(2, 64), phases, PERIOD_PS)]:
        with pytest.raises(PhaseError):
            phase.transfer(*arguments)


# ------------------------------------------------------------------------------
# half_period_error
# ------------------------------------------------------------------------------

def clock_pair(errors_ps):
    """ck0 at 20 ps plus 1.25 ps a code, and ck180 half a period after it plus errors_ps[code]."""
    delays = [20.0 + LSB_PS * code for code in range(len(errors_ps))]
    time, _, ck0, windows = turn(delays)
    _, _, ck180, _ = turn([delay + PERIOD_PS / 2 + error for delay, error in zip(delays, errors_ps)])
    return time, ck0, ck180, windows


@pytest.mark.parametrize("errors, worst, code", [([0.3, 1.0, -1.8, 0.0], -1.8, 2),
                                                 ([0.3, -1.8, 1.0, 0.0], -1.8, 1),
                                                 ([0.3, -1.0, 1.8, 0.0], 1.8, 2),
                                                 ([0.0, 1.8, -1.0, 0.3], 1.8, 1)])
def test_half_period_error_worst_code_in_either_order(errors, worst, code):
    time, ck0, ck180, windows = clock_pair(errors)
    found, found_code = phase.half_period_error(time, ck0, ck180, LEVEL, windows, PERIOD)
    assert found == pytest.approx(worst, abs=1e-6)
    assert found_code == code


@pytest.mark.parametrize("first_ps, second_ps", [(0.4, -0.7), (-0.7, 0.4)])
def test_half_period_error_worst_edge_within_a_window(first_ps, second_ps):
    time, ck0, _, windows = clock_pair([0.0, 0.0])
    rises = np.array([PERIOD + 100e-12 + first_ps * 1e-12, 2 * PERIOD + 100e-12 + second_ps * 1e-12,
                      3 * PERIOD + 101.25e-12, 4 * PERIOD + 101.75e-12])
    ck180 = clock(time, rises)
    assert phase.half_period_error(time, ck0, ck180, LEVEL, windows, PERIOD) == (pytest.approx(-0.7, abs=1e-6), 0)


def test_half_period_error_of_ck0_against_itself_is_half_a_period():
    time, ck0, _, windows = clock_pair([0.0, 0.0])
    found, _ = phase.half_period_error(time, ck0, ck0, LEVEL, windows, PERIOD)
    assert abs(found) == pytest.approx(PERIOD_PS / 2, abs=1e-6)


@pytest.mark.parametrize("factor, error, code", [(2.0, -PERIOD_PS / 2, 0), (0.5, PERIOD_PS / 4 + 0.5, 1)])
def test_half_period_error_period_off_by_two(factor, error, code):
    time, ck0, ck180, windows = clock_pair([0.0, 0.5])
    found = phase.half_period_error(time, ck0, ck180, LEVEL, windows, factor * PERIOD)
    assert found == (pytest.approx(error, abs=1e-6), code)


def test_half_period_error_refuses():
    time, ck0, ck180, windows = clock_pair([0.0, 0.5])
    dead = np.where(time > 2 * PERIOD, 0.0, ck0)
    empty = [(0, PERIOD + 110e-12, PERIOD + 150e-12)]
    for arguments in [(time, ck0, ck180, LEVEL, empty, PERIOD), (time, ck0, ck180, LEVEL, [], PERIOD),
                      (time, dead, ck180, LEVEL, windows, PERIOD), (time, ck0, ck180[:-1], LEVEL, windows, PERIOD),
                      (time, ck0, ck180, 0.9, windows, PERIOD), (time, ck0, ck180, LEVEL, windows, 0.0),
                      (time, ck0, np.full_like(time, LEVEL / 2), LEVEL, windows, PERIOD),
                      (time, np.where(time > 1e-9, np.inf, ck0), ck180, LEVEL, windows, PERIOD)]:
        with pytest.raises(PhaseError):
            phase.half_period_error(*arguments)


# ------------------------------------------------------------------------------
# min_pulse
# ------------------------------------------------------------------------------

def pulses(time, widths_ps):
    """Twelve pulses from 100 ps, high at even and low at odd places, 80 ps wide unless widths_ps
    gives another width for a place."""
    widths = [widths_ps.get(place, 80.0) for place in range(12)]
    return wave(time, 1e-12 * (100 + np.cumsum([0.0] + widths)))


@pytest.mark.parametrize("first, second, expected", [({4: 65}, {7: 70}, (65, "a high")),
                                                     ({7: 70}, {4: 65}, (65, "b high")),
                                                     ({3: 64}, {4: 65}, (64, "a low")),
                                                     ({4: 66}, {7: 63}, (63, "b low"))])
def test_min_pulse_over_waves_in_either_order(first, second, expected):
    time = np.arange(0, 1.2e-9, GRID)
    waves = {"a": pulses(time, first), "b": pulses(time, second)}
    width, name = phase.min_pulse(time, waves, LEVEL, 50e-12, 1.1e-9)
    assert (width, name) == (pytest.approx(expected[0], abs=1e-6), expected[1])


@pytest.mark.parametrize("widths, expected", [({4: 65, 7: 62}, "ckp low"), ({4: 62, 7: 65}, "ckp high"),
                                              ({3: 62, 6: 65}, "ckp low"), ({3: 65, 6: 62}, "ckp high")])
def test_min_pulse_within_a_wave_in_either_order(widths, expected):
    time = np.arange(0, 1.2e-9, GRID)
    width, name = phase.min_pulse(time, {"ckp": pulses(time, widths)}, LEVEL, 50e-12, 1.1e-9)
    assert (width, name) == (pytest.approx(62, abs=1e-6), expected)


def test_min_pulse_counts_only_pulses_inside_the_window():
    # A 45 ps high pulse from 420 ps, then 70 ps low pulses, so a window that
    # starts at 440 ps cuts the high pulse and leaves the lows.
    time = np.arange(0, 1.2e-9, GRID)
    edges = 1e-12 * np.array([100, 180, 260, 340, 420, 465, 580, 670, 740, 830, 900, 990])
    waves = {"ckp": wave(time, edges)}
    assert phase.min_pulse(time, waves, LEVEL, 50e-12, 1.1e-9) == (pytest.approx(45, abs=1e-6), "ckp high")
    assert phase.min_pulse(time, waves, LEVEL, 440e-12, 1.1e-9) == (pytest.approx(70, abs=1e-6), "ckp low")
    assert phase.min_pulse(time, {"ckn": VDD - waves["ckp"]}, LEVEL, 50e-12, 1.1e-9) == \
        (pytest.approx(45, abs=1e-6), "ckn low")


def test_min_pulse_refuses():
    time = np.arange(0, 1.2e-9, GRID)
    ck = pulses(time, {4: 70})
    for arguments in [(time, {}, LEVEL, 50e-12, 1e-9), (time, [ck], LEVEL, 50e-12, 1e-9),
                      (time, None, LEVEL, 50e-12, 1e-9), (time, {"a": ck, "b": ck[:-1]}, LEVEL, 50e-12, 1e-9),
                      (time, {"a": ck, "b": np.zeros_like(ck)}, LEVEL, 50e-12, 1e-9),
                      (time, {"a": ck}, LEVEL, 150e-12, 200e-12), (time, {"a": ck}, LEVEL, 1e-9, 50e-12),
                      (time, {"a": ck}, LEVEL, 50e-12, 2e-9), (time, {"a": ck}, 1.2, 50e-12, 1e-9),
                      (time, {"a": np.where(time > 5e-10, np.nan, ck)}, LEVEL, 50e-12, 1e-9),
                      (time[::-1], {"a": ck}, LEVEL, 50e-12, 1e-9)]:
        with pytest.raises(PhaseError):
            phase.min_pulse(*arguments)
