import math

import numpy as np
import pytest

from foycell_window import model, model_bench
from foycell_window.measure import MeasureError

# a 3.00 V threshold with 2 mV of offset and 10 mV of hysteresis at the comparator
KNOWN = {"ratio": 0.4, "vref": 1.2, "offset": 0.002, "hysteresis": 0.010, "lag": 0.5e-3,
         "t0": 10e-6, "tau": 20e-6, "white": 0.0, "flicker": 0.0}


def test_known_offset_and_hysteresis_give_known_trips():
    rising, falling = model.trips(KNOWN)
    assert rising == pytest.approx(1.207 / 0.4, abs=1e-12)
    assert falling == pytest.approx(1.197 / 0.4, abs=1e-12)
    assert model.centre(KNOWN) == pytest.approx(3.005, abs=1e-12)
    assert model.hysteresis(KNOWN) == pytest.approx(0.025, abs=1e-12)


def test_a_ramp_moves_each_trip_outwards_by_rate_times_lag():
    rising, falling = model.trips(KNOWN, rate=2.0)
    assert rising - model.trips(KNOWN)[0] == pytest.approx(1e-3, abs=1e-12)
    assert model.trips(KNOWN)[1] - falling == pytest.approx(1e-3, abs=1e-12)
    assert model.trips(KNOWN, rate=-2.0) == model.trips(KNOWN, rate=2.0)


def test_delay_of_a_step_follows_the_lag():
    rising, falling = model.trips(KNOWN)
    assert model.delay(KNOWN, 2.9, 3.1) == pytest.approx(10e-6 + 20e-6 * math.log(0.2 / (3.1 - rising)))
    assert model.delay(KNOWN, 3.1, 2.9) == pytest.approx(10e-6 + 20e-6 * math.log(0.2 / (falling - 2.9)))
    with pytest.raises(model.ModelError):
        model.delay(KNOWN, 2.9, 3.0)            # stops short of the rising trip


def test_lag_fit_recovers_a_known_lag():
    stops = np.array([3.02, 3.03, 3.05, 3.1])
    delays = 4e-6 + 30e-6 * np.log((stops - 2.9) / (stops - 3.0175))
    t0, tau = model.fit_lag(2.9, stops, 3.0175, delays)
    assert t0 == pytest.approx(4e-6, rel=1e-6)
    assert tau == pytest.approx(30e-6, rel=1e-6)


def test_lag_fit_refuses_steps_that_do_not_cross_and_missing_delays():
    with pytest.raises(model.ModelError):
        model.fit_lag(2.9, [3.0, 3.05, 3.1], 3.0175, [1e-5, 2e-5, 3e-5])
    with pytest.raises(model.ModelError):
        model.fit_lag(2.9, [3.03, 3.05, 3.1], 3.0175, [1e-5, float("nan"), 3e-5])


def test_noise_fit_recovers_white_and_flicker():
    frequency = np.logspace(0, 5, 101)
    density = np.sqrt(2e-13 + 5e-11 / frequency)
    white, flicker = model.fit_noise(frequency, density)
    assert white == pytest.approx(2e-13, rel=1e-6)
    assert flicker == pytest.approx(5e-11, rel=1e-6)
    assert model.noise_rms(dict(KNOWN, white=white, flicker=flicker)) == pytest.approx(
        math.sqrt(2e-13 * (1e5 - 1) + 5e-11 * math.log(1e5)), rel=1e-6)


def test_lagged_noise_rms_of_white_noise():
    p = dict(KNOWN, white=1e-12, flicker=0.0)
    assert model.lagged_noise_rms(p, 1e-3) == pytest.approx(math.sqrt(1e-12 / (4 * 20e-6)))


def test_a_noiseless_ramp_switches_exactly_once_each_way():
    assert model.transitions(KNOWN, 1, seed=1) == 1
    assert model.transitions(KNOWN, -1, seed=2) == 1


def test_noise_within_the_hysteresis_still_switches_once():
    # 0.1 mV rms against 25 mV of hysteresis at the pin
    p = dict(KNOWN, white=(0.1e-3) ** 2 / 100e3)
    assert model.transitions(p, 1, seed=3) == 1
    assert model.transitions(p, -1, seed=4) == 1


def test_noise_far_above_the_hysteresis_chatters():
    # 1.1 mV rms after the lag against 0.5 mV of hysteresis at the pin
    p = dict(KNOWN, hysteresis=0.0002, white=(3e-3) ** 2 / 100e3)
    assert model.transitions(p, 1, seed=5, rate=1e-3) > 1
    assert model.transitions(p, -1, seed=6, rate=1e-3) > 1


def test_the_hour_ramp_repeats_with_its_seed():
    p = dict(KNOWN, hysteresis=0.0, white=(1e-3) ** 2 / 100e3)
    assert model.transitions(p, 1, seed=7, rate=1e-3) == model.transitions(p, 1, seed=7, rate=1e-3)


@pytest.mark.parametrize("name", model.PARAMETERS)
def test_a_missing_parameter_fails(name):
    p = dict(KNOWN)
    del p[name]
    with pytest.raises(model.ModelError):
        model.trips(p)


@pytest.mark.parametrize("value", ["x", None, float("nan"), float("inf")])
def test_a_garbled_parameter_fails(value):
    with pytest.raises(model.ModelError):
        model.centre(dict(KNOWN, offset=value))


@pytest.mark.parametrize("name,value", [("ratio", 0.0), ("tau", 0.0), ("white", -1e-12), ("lag", -1e-6)])
def test_an_impossible_parameter_fails(name, value):
    with pytest.raises(model.ModelError):
        model.transitions(dict(KNOWN, **{name: value}), 1, seed=1)


# the bench's own measurements

def test_thevenin_of_a_known_r_parallel_c():
    frequency = np.logspace(-1, 5, 61)
    z = 6.2e6 / (1 + 2j * np.pi * frequency * 6.2e6 * 5.5e-12)
    r, c = model_bench.thevenin(frequency, z.real, z.imag)
    assert r == pytest.approx(6.2e6, rel=1e-3)
    assert c == pytest.approx(5.5e-12, rel=1e-3)


def test_thevenin_refuses_an_impedance_without_a_resistive_part():
    frequency = np.logspace(-1, 5, 61)
    with pytest.raises(MeasureError):
        model_bench.thevenin(frequency, np.zeros(61), -np.ones(61))


def _table(edges_at, turn_values, vdd=3.3):
    time = np.linspace(0, 10e-3, 10001)
    out = np.zeros_like(time)
    for start, stop in edges_at:
        out[(time >= start) & (time < stop)] = vdd
    u = np.interp(time, [0, 5e-3, 10e-3], turn_values)
    table = {"time": time, "v(vdd)": np.full_like(time, vdd)}
    for channel in model_bench.CHANNELS:
        table[f"v(a{channel})"] = out
        table[f"v(u{channel})"] = u
    return table


def test_ramp_trips_read_the_ramp_at_each_edge():
    table = _table([(3e-3, 8e-3)], [-0.03, 0.03, -0.03])
    rising, falling = model_bench.ramp_trips(table, "300", 5e-3)
    assert rising == pytest.approx(0.006, abs=1e-5)       # 3/5 of the way up from -30 mV
    assert falling == pytest.approx(-0.006, abs=1e-5)     # 3/5 of the way down from +30 mV


def test_ramp_trips_refuse_a_missing_or_swapped_edge():
    with pytest.raises(MeasureError):
        model_bench.ramp_trips(_table([(3e-3, 11e-3)], [-0.03, 0.03, -0.03]), "300", 5e-3)
    with pytest.raises(MeasureError):
        model_bench.ramp_trips(_table([(6e-3, 8e-3)], [-0.03, 0.03, -0.03]), "300", 5e-3)


def test_step_delays_take_the_first_rise_after_each_step():
    table = _table([(1.05e-3, 2e-3), (4.2e-3, 5e-3)], [0, 0, 0])
    delays = model_bench.step_delays(table, "425", [1e-3, 4e-3])
    assert delays == pytest.approx([50e-6, 200e-6], abs=2e-6)
    with pytest.raises(MeasureError):
        model_bench.step_delays(table, "425", [1e-3, 6e-3, 8e-3])


def test_step_delays_refuse_a_bounce():
    table = _table([(1.05e-3, 1.5e-3), (1.6e-3, 2e-3), (4.2e-3, 5e-3)], [0, 0, 0])
    with pytest.raises(MeasureError):
        model_bench.step_delays(table, "425", [1e-3, 4e-3])


def test_header_parameter_must_be_set_once():
    assert model_bench.header_parameter(".param vdd=3.3\n.param vref=1.2\n", "vref") == 1.2
    with pytest.raises(MeasureError):
        model_bench.header_parameter(".param vdd=3.3\n", "vref")
    with pytest.raises(MeasureError):
        model_bench.header_parameter(".param vref=1.2\n.param vref=1.3\n", "vref")


def test_standing_trips_from_two_rates():
    # a lag of 0.5 ms at 2 V/s puts each trip 1 mV out, and 0.5 mV out at half the rate
    up, down, lag = model_bench.standing_trips((0.016, -0.014), (0.0155, -0.0135), 2.0)
    assert lag == pytest.approx(0.5e-3)
    assert up == pytest.approx(0.015)
    assert down == pytest.approx(-0.013)


def test_standing_trips_refuse_trips_that_move_in_on_a_faster_ramp():
    with pytest.raises(MeasureError):
        model_bench.standing_trips((0.015, -0.013), (0.0155, -0.0135), 2.0)


def test_the_half_rate_ramp_passes_each_trip_slowly():
    points, turn = model_bench.half_rate_ramp(0.015, -0.015, 2.0)
    times, pins = zip(*points)
    assert all(b > a for a, b in zip(times, times[1:]))
    rates = {(round(a[1], 4), round(b[1], 4)): (b[1] - a[1]) / (b[0] - a[0]) for a, b in zip(points, points[1:])}
    assert rates[(0.01, 0.017)] == pytest.approx(1.0)
    assert rates[(-0.01, -0.017)] == pytest.approx(-1.0)
    assert points[-1][1] == -model_bench.SPAN and max(pins) == model_bench.SPAN
    assert times[pins.index(model_bench.SPAN)] == turn


def test_levels_hold_between_the_trips():
    seen = np.array([0.0, 2.0, 1.0, -2.0, 1.0, 3.0])
    assert list(model._levels(seen, 1.5, -1.5, 0)) == [0, 1, 1, 0, 0, 1]
    assert list(model._levels(seen, 1.5, -1.5, 1)) == [1, 1, 1, 0, 0, 1]
    assert list(model._levels(seen, 1.0, 1.0, 0)) == [0, 1, 1, 0, 1, 1]


def test_ramp_record_follows_the_ramp_and_ends_switched():
    record = model.ramp_record(KNOWN, 1, seed=1, keep=1000)
    assert np.all(np.diff(record["pin"]) > 0)
    assert record["state"][0] == 0 and record["state"][-1] == 1


def _trip_table(rise_at, fall_at):
    """The trip bench's cell and pin: slow ramps through 4.25 V and 4.40 V, every output alike."""
    time = np.linspace(0, 0.1, 20001)
    cell = np.interp(time, [0, 0.01, 0.03, 0.05, 0.06, 0.08, 0.1], [4.0, 4.2, 4.3, 4.2, 4.35, 4.45, 4.35])
    table = {"time": time, "v(cell)": cell, "v(vbat)": cell, "v(vdd)": np.full_like(time, 3.3)}
    for channel in model_bench.CHANNELS:
        table[f"v(a{channel})"] = np.where((time > rise_at) & (time < fall_at), 3.3, 0.0)
    return table


def test_slow_trips_read_the_pin_at_each_first_edge():
    # rises at 4.25 V on the first ramp up and falls at 4.23 V on the first ramp down
    found = model_bench.slow_trips(_trip_table(0.02, 0.044))
    assert found["425"][0] == pytest.approx(4.25, abs=1e-4)
    assert found["425"][1] == pytest.approx(4.23, abs=1e-4)


def test_slow_trips_follow_an_output_onto_another_threshold():
    # rises at 4.40 V on the ramp through 4.40 V and falls at 4.38 V on the way down
    found = model_bench.slow_trips(_trip_table(0.07, 0.094))
    assert found["425"] == pytest.approx((4.40, 4.38), abs=1e-4)


def test_slow_trips_refuse_an_output_that_never_switches():
    table = _trip_table(0.02, 0.044)
    table["v(a425)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        model_bench.slow_trips(table)
