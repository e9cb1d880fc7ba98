import re

import numpy as np
import pytest

from foycell_window import measure, post

VDD = 3.3


def logic(time, rises, falls):
    """0/VDD signal with edges of 10 ns at the given times."""
    signal = np.zeros_like(time)
    for instant in rises:
        signal += np.clip((time - instant) / 10e-9 + 0.5, 0, 1)
    for instant in falls:
        signal -= np.clip((time - instant) / 10e-9 + 0.5, 0, 1)
    return VDD * signal


def table_for(time, vbat, outputs):
    table = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(vbat)": vbat}
    for tag in post.OUTPUTS:
        table[post.output(tag)] = outputs.get(tag, np.zeros_like(time))
    return table


TRIP_COLUMNS = ["time", "v(vdd)", "v(cell)", "v(vbat)"] + [post.output(tag) for tag in post.OUTPUTS]


def write_table(folder, name, table, names):
    data = np.column_stack([table[column] for column in names])
    np.savetxt(folder / name, data, header=" ".join(names), comments="")


def printed_figures(out):
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def trip_table(trips, bounces=None, lag=0.5e-3, rates=(6.0, 12.0)):
    """Slow ramps through each threshold, up and down, then up at the second rate.

    trips maps tag to standing (rising, falling); each trip lies beyond it by the rate times
    lag. bounces maps a tag to a number of extra edges, 0.2 ms apart, after its last rise.
    """
    fast = 100.0
    points = [(0.0, 2.85)]
    edges_at = {tag: ([], []) for tag in post.OUTPUTS}

    def go(volts, speed):
        last_time, last_volts = points[-1]
        points.append((last_time + abs(volts - last_volts) / speed, volts))

    for tag, target in post.TARGETS.items():
        rising, falling = trips[tag]
        go(target - 0.05, fast)
        go(target + 0.05, rates[0])
        edges_at[tag][0].append(points[-2][0] + (rising + rates[0] * lag - (target - 0.05)) / rates[0])
        go(target - 0.05, rates[0])
        edges_at[tag][1].append(points[-2][0] + ((target + 0.05) - (falling - rates[0] * lag)) / rates[0])
        go(target + 0.05, rates[1])
        edges_at[tag][0].append(points[-2][0] + (rising + rates[1] * lag - (target - 0.05)) / rates[1])
    knots_t, knots_v = zip(*points)
    time = np.linspace(0.0, knots_t[-1], 40001)
    vbat = np.interp(time, knots_t, knots_v)
    outputs = {}
    for tag in post.OUTPUTS:
        rises, falls = edges_at[tag]
        extra = [rises[-1] + 0.2e-3 * (count + 1) for count in range((bounces or {}).get(tag, 0))]
        outputs[tag] = logic(time, rises + extra[1::2], falls + extra[0::2])
    table = table_for(time, vbat, outputs)
    table["v(cell)"] = vbat.copy()
    # the pin dips 1 mV at each output edge, as the ladder's load moves it
    for tag in post.OUTPUTS:
        table["v(vbat)"] = table["v(vbat)"] - 1e-3 * (np.abs(np.gradient(outputs[tag])) > 0)
    return table


def test_trips_give_standing_centre_and_hysteresis():
    wanted = {"300": (3.012, 2.990), "425": (4.270, 4.232), "440": (4.421, 4.383)}
    found = post.trips(trip_table(wanted), [])
    for tag, (rising, falling) in wanted.items():
        assert found[(tag, 1)] == pytest.approx(rising, abs=1.1e-3)
        assert found[(tag, -1)] == pytest.approx(falling, abs=1.1e-3)


@pytest.mark.parametrize("rates", [(6.0, 12.0), (3.5, 7.0), (4.0, 12.0)])
def test_ramp_lag_is_the_slower_ramp_share(rates):
    # 0.5 ms of lag moves the trip 3 mV at 6 mV/ms, whichever the second rate
    passes = sorted((rate, 4.400 + rate * 0.5e-3) for rate in rates)
    assert post.ramp_lag(passes) == pytest.approx(rates[0] * 0.5e-3, rel=1e-6)


def test_ramp_lag_needs_two_distinct_rates():
    with pytest.raises(measure.MeasureError):
        post.ramp_lag([(6.0, 4.403)])
    with pytest.raises(measure.MeasureError):
        post.ramp_lag([(6.0, 4.403), (6.1, 4.406)])
    with pytest.raises(measure.MeasureError):
        post.ramp_lag([(6.0, 4.403), (12.0, 4.406), (24.0, 4.412)])


def test_ramp_lag_does_not_reach_the_hysteresis(tmp_path, capsys):
    # 1 ms of lag adds 12 mV on the slower ramp's hysteresis; the standing 22 mV must come out
    wanted = {"300": (3.012, 2.990), "425": (4.270, 4.232), "440": (4.421, 4.383)}
    write_table(tmp_path, "trip.txt", trip_table(wanted, lag=1e-3), TRIP_COLUMNS)
    post.trip(tmp_path)
    printed = printed_figures(capsys.readouterr().out)
    assert float(printed["hysteresis_300"]) == pytest.approx(22.0, abs=0.3)
    assert float(printed["centre_425"]) == pytest.approx(4.251, abs=1.1e-3)


def test_a_negative_lag_widens_the_hysteresis(tmp_path, capsys):
    # a faster ramp that trips earlier gives a lag below zero, which widens the hysteresis
    wanted = {"300": (3.012, 2.990), "425": (4.270, 4.232), "440": (4.421, 4.383)}
    write_table(tmp_path, "trip.txt", trip_table(wanted, lag=-0.2e-3), TRIP_COLUMNS)
    post.trip(tmp_path)
    printed = printed_figures(capsys.readouterr().out)
    assert float(printed["hysteresis_440"]) == pytest.approx(38.0, abs=0.3)


def test_trip_prints_signed_hysteresis(tmp_path, capsys):
    # the 4.25 V output rises below where it falls: the hysteresis must come out negative
    wanted = {"300": (3.012, 2.990), "425": (4.240, 4.262), "440": (4.421, 4.383)}
    write_table(tmp_path, "trip.txt", trip_table(wanted, lag=0.0), TRIP_COLUMNS)
    post.trip(tmp_path)
    printed = printed_figures(capsys.readouterr().out)
    assert float(printed["hysteresis_300"]) == pytest.approx(22.0, abs=0.3)
    assert float(printed["hysteresis_425"]) == pytest.approx(-22.0, abs=0.3)
    assert float(printed["centre_440"]) == pytest.approx(4.402, abs=1.1e-3)


def test_trip_needs_the_cell_column(tmp_path):
    table = trip_table({"300": (3.012, 2.990), "425": (4.270, 4.232), "440": (4.421, 4.383)})
    write_table(tmp_path, "trip.txt", table, [name for name in TRIP_COLUMNS if name != "v(cell)"])
    with pytest.raises(measure.MeasureError):
        post.trip(tmp_path)


def test_trips_fail_without_an_edge():
    table = trip_table({"300": (3.012, 2.990), "425": (4.270, 4.232), "440": (4.421, 4.383)})
    table["v(a440)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        post.trips(table, [])


def test_clean_crossings_make_one_edge_each():
    table = trip_table({"300": (3.012, 2.990), "425": (4.270, 4.232), "440": (4.421, 4.383)})
    assert post.crossing_edges(table) == 1


@pytest.mark.parametrize("bounces, most", [({"300": 1}, 2), ({"300": 2, "440": 1}, 3), ({"300": 1, "440": 2}, 3)])
def test_crossing_edges_take_the_most_on_one_ramp(bounces, most):
    table = trip_table({"300": (3.012, 2.990), "425": (4.270, 4.232), "440": (4.421, 4.383)}, bounces)
    assert post.crossing_edges(table) == most


def test_crossing_edges_need_a_slow_ramp():
    table = trip_table({"300": (3.012, 2.990), "425": (4.270, 4.232), "440": (4.421, 4.383)})
    table["v(cell)"] = np.full_like(table["time"], 3.0)
    with pytest.raises(measure.MeasureError):
        post.crossing_edges(table)


def test_trip_with_a_bounce_keeps_its_first_edge(tmp_path, capsys):
    table = trip_table({"300": (3.012, 2.990), "425": (4.270, 4.232), "440": (4.421, 4.383)}, {"425": 1})
    write_table(tmp_path, "trip.txt", table, TRIP_COLUMNS)
    post.trip(tmp_path)
    printed = printed_figures(capsys.readouterr().out)
    assert printed["edges_per_crossing"] == "2"
    assert float(printed["hysteresis_425"]) == pytest.approx(38.0, abs=0.3)
    assert float(printed["centre_425"]) == pytest.approx(4.251, abs=1.1e-3)


def test_trip_fails_on_a_missing_output(tmp_path):
    table = trip_table({"300": (3.012, 2.990), "425": (4.270, 4.232), "440": (4.421, 4.383)})
    write_table(tmp_path, "trip.txt", table, [name for name in TRIP_COLUMNS if name != "v(a425)"])
    assert post.main(["post.py", "trip", str(tmp_path)]) == 1


def step_table(centre, rise_delay, fall_delay):
    time = np.linspace(0.0, 1e-3, 100001)
    up_at, down_at = 0.2e-3, 0.6e-3
    vbat = np.where((time >= up_at) & (time < down_at), centre + 0.1, centre - 0.1)
    return time, table_for(time, vbat, {})


@pytest.mark.parametrize("rise_delay, fall_delay", [(10e-6, 30e-6), (30e-6, 10e-6)])
def test_step_delays_in_both_orders(rise_delay, fall_delay):
    time, table = step_table(4.40, rise_delay, fall_delay)
    table["v(a440)"] = logic(time, [0.2e-3 + rise_delay], [0.6e-3 + fall_delay])
    delays = post.step_delays(table, "440")
    assert delays[0] == pytest.approx(rise_delay, abs=0.1e-6)
    assert delays[1] == pytest.approx(fall_delay, abs=0.1e-6)


def test_step_delays_fail_when_the_output_does_not_follow():
    time, table = step_table(3.00, 0.0, 0.0)
    table["v(a300)"] = logic(time, [0.25e-3], [])
    with pytest.raises(measure.MeasureError):
        post.step_delays(table, "300")


def test_step_edges_count_each_step_alone():
    time, table = step_table(3.00, 0.0, 0.0)
    table["v(a300)"] = logic(time, [0.21e-3], [0.61e-3])
    assert post.step_edges(table, "300") == [1, 1]
    table["v(a300)"] = logic(time, [0.21e-3, 0.65e-3], [0.61e-3])
    assert post.step_edges(table, "300") == [1, 2]
    table["v(a300)"] = logic(time, [0.21e-3, 0.3e-3], [0.25e-3, 0.61e-3])
    assert post.step_edges(table, "300") == [3, 1]


def write_steps(folder, delays, bounce=None):
    """A step file for every output, one slot a mode; delays maps a slot to its (rising, falling) delay."""
    slot = 1e-3
    time = np.linspace(0.0, 3 * slot, 60001)
    for tag in post.OUTPUTS:
        centre = post.TARGETS[tag]
        up = (time % slot >= 0.2e-3) & (time % slot < 0.6e-3)
        table = table_for(time, np.where(up, centre + 0.1, centre - 0.1), {})
        rises, falls = [], []
        for index, (rising, falling) in sorted(delays.items()):
            rises.append(index * slot + 0.2e-3 + rising)
            falls.append(index * slot + 0.6e-3 + falling)
            if (index, tag) == bounce:
                falls.append(index * slot + 0.3e-3)
                rises.append(index * slot + 0.35e-3)
        table[post.output(tag)] = logic(time, rises, falls)
        write_table(folder, f"step_{tag}.txt", table, ["time", "v(vdd)", "v(vbat)"]
                    + [post.output(other) for other in post.OUTPUTS])


@pytest.mark.parametrize("fast, switched", [((3e-6, 5e-6), (8e-6, 4e-6)), ((8e-6, 4e-6), (3e-6, 5e-6))])
def test_step_takes_the_worst_fast_delay_with_the_mode_change(tmp_path, capsys, fast, switched):
    write_steps(tmp_path, {0: (30e-6, 20e-6), 1: switched, 2: fast})
    post.step(tmp_path)
    out = capsys.readouterr().out
    printed = printed_figures(out)
    assert float(printed["delay_slow_us"]) == pytest.approx(30.0, abs=0.1)
    assert float(printed["delay_fast_us"]) == pytest.approx(8.0, abs=0.1)
    assert printed["edges_per_step"] == "1"
    noted = re.search(r"note: fast mode 5 us after SPEED rises, a440: ([0-9.]+) us rising", out)
    assert noted and float(noted[1]) == pytest.approx(1e6 * switched[0], abs=0.1)


def test_step_counts_a_bounce_after_the_mode_change(tmp_path, capsys):
    write_steps(tmp_path, {0: (30e-6, 20e-6), 1: (8e-6, 4e-6), 2: (3e-6, 5e-6)}, bounce=(1, "425"))
    post.step(tmp_path)
    printed = printed_figures(capsys.readouterr().out)
    assert printed["edges_per_step"] == "3"
    assert float(printed["delay_fast_us"]) == pytest.approx(8.0, abs=0.1)


def test_step_fails_on_a_missing_run_or_output(tmp_path):
    write_steps(tmp_path, {0: (30e-6, 20e-6), 1: (3e-6, 5e-6), 2: (8e-6, 4e-6)})
    (tmp_path / "step_440.txt").unlink()
    assert post.main(["post.py", "step", str(tmp_path)]) == 1
    write_steps(tmp_path, {0: (30e-6, 20e-6), 1: (3e-6, 5e-6), 2: (8e-6, 4e-6)})
    time, table = step_table(4.25, 0.0, 0.0)
    write_table(tmp_path, "step_425.txt", table, ["time", "v(vdd)", "v(vbat)", "v(a300)", "v(a440)"])
    assert post.main(["post.py", "step", str(tmp_path)]) == 1


def test_step_fails_on_a_missing_slot(tmp_path):
    # a run that ended after two of its three slots gives no figure
    write_steps(tmp_path, {0: (30e-6, 20e-6), 1: (8e-6, 4e-6)})
    assert post.main(["post.py", "step", str(tmp_path)]) == 1


def startup_table(delay, tau, outputs_at):
    time = np.linspace(0.0, 1.2e-3, 120001)
    supply = np.clip((time - 10e-6) / 1e-6, 0, 1) * VDD
    reference = np.where(time > 10e-6 + delay, 0.056 * (1 - np.exp(-(time - 10e-6 - delay) / tau)), 0.0)
    table = table_for(time, np.full_like(time, 4.3), {
        "300": logic(time, [outputs_at], []),
        "425": logic(time, [outputs_at], []),
    })
    table["v(sup)"] = supply
    table["v(xdut.xbias.nres)"] = reference
    return table


def test_startup_time_counts_from_3_volts():
    # supply crosses 3.0 V at 10 us + 3.0/3.3 us; reference within 10 % at delay + tau ln 10
    table = startup_table(20e-6, 10e-6, 15e-6)
    expected = 10e-6 + 20e-6 + 10e-6 * np.log(10) - (10e-6 + 3.0 / 3.3 * 1e-6)
    assert post.startup_time(table, "v(sup)", [], "test") == pytest.approx(expected, abs=0.1e-6)


def test_startup_time_waits_for_the_last_output():
    table = startup_table(20e-6, 10e-6, 300e-6)
    start = 10e-6 + 3.0 / 3.3 * 1e-6
    assert post.startup_time(table, "v(sup)", [], "test") == pytest.approx(300e-6 - start, abs=0.1e-6)


def test_startup_that_never_runs_gives_the_whole_run():
    table = startup_table(20e-6, 10e-6, 15e-6)
    table["v(xdut.xbias.nres)"] = np.zeros_like(table["time"])
    misses = []
    elapsed = post.startup_time(table, "v(sup)", misses, "test")
    assert misses and elapsed == pytest.approx(1.2e-3 - (10e-6 + 3.0 / 3.3 * 1e-6), abs=0.1e-6)


def test_startup_with_a_wrong_output_is_a_miss():
    table = startup_table(20e-6, 10e-6, 15e-6)
    table["v(a440)"] = np.full_like(table["time"], VDD)
    misses = []
    post.startup_time(table, "v(sup)", misses, "test")
    assert misses


def run_length(table):
    return table["time"][-1] - (10e-6 + 3.0 / 3.3 * 1e-6)


@pytest.mark.parametrize("tag, rises, falls", [
    ("440", [12e-6], [100e-6]),             # a false high on an output that must stay low
    ("300", [15e-6, 200e-6], [100e-6]),     # a second edge on an output that must go high
])
def test_startup_wrong_level_or_second_edge_is_a_miss_with_the_run_length(tag, rises, falls):
    table = startup_table(20e-6, 10e-6, 15e-6)
    table[f"v(a{tag})"] = logic(table["time"], rises, falls)
    misses = []
    elapsed = post.startup_time(table, "v(sup)", misses, "test")
    assert len(misses) == 1 and f"a{tag}" in misses[0]
    assert elapsed == pytest.approx(run_length(table), abs=0.1e-6)


def test_startup_output_riding_up_a_slow_ramp_is_a_miss():
    # a440 follows the supply to 1.8 V, under 0.6 of the final 3.3 V but high for the moment
    table = startup_table(20e-6, 10e-6, 15e-6)
    supply = np.clip(table["time"] / 1e-3, 0, 1) * VDD
    table["v(vdd)"] = supply
    table["v(sup)"] = supply
    table["v(a440)"] = np.where(supply < 1.8, supply, 0.0)
    misses = []
    post.startup_time(table, "v(sup)", misses, "test")
    assert len(misses) == 1 and "a440" in misses[0]
    table["v(a440)"] = np.zeros_like(supply)
    misses = []
    post.startup_time(table, "v(sup)", misses, "test")
    assert misses == []


@pytest.mark.parametrize("pin, highs", [(2.90, ()), (4.10, ("300",)), (4.32, ("300", "425")), (4.55, ("300", "425", "440"))])
def test_startup_expects_the_levels_of_the_pin(pin, highs):
    table = startup_table(20e-6, 10e-6, 15e-6)
    time = table["time"]
    table["v(vbat)"] = np.full_like(time, pin)
    for tag in post.OUTPUTS:
        table[post.output(tag)] = logic(time, [300e-6] if tag in highs else [], [])
    start = 10e-6 + 3.0 / 3.3 * 1e-6
    ready = 300e-6 if highs else 10e-6 + 20e-6 + 10e-6 * np.log(10)
    misses = []
    assert post.startup_time(table, "v(sup)", misses, "test") == pytest.approx(ready - start, abs=0.1e-6)
    assert misses == []
    flipped = "440" if "440" not in highs else "300"
    table[post.output(flipped)] = logic(time, [] if flipped in highs else [300e-6], [])
    post.startup_time(table, "v(sup)", misses, "test")
    assert len(misses) == 1 and f"a{flipped}" in misses[0]


def settle_table(kicks, tau, pin=4.32):
    time = np.linspace(0.0, 8e-3, 80001)
    table = {"time": time}
    for tag in post.OUTPUTS:
        kick = kicks[tag] * 1e-3 * post.RATIOS[tag] * np.exp(-np.clip(time - 1e-3, 0, None) / tau)
        table[post.tap(tag)] = pin * post.RATIOS[tag] + np.where(time > 1e-3, kick, 0.0)
    return table


@pytest.mark.parametrize("sign", [1, -1])
def test_startup_settle_refers_the_tap_to_the_pin(sign):
    table = settle_table({"300": 5.0 * sign, "425": 2.0 * sign, "440": 0.5 * sign}, 1e-3)
    assert post.startup_settle(table, "300", 1e-3) == pytest.approx(1e-3 * np.log(5), abs=1e-6)
    assert post.startup_settle(table, "425", 1e-3) == pytest.approx(1e-3 * np.log(2), abs=1e-6)
    assert post.startup_settle(table, "440", 1e-3) == 0.0


def test_startup_settle_fails_when_the_run_ends_too_soon():
    table = settle_table({"300": 50.0, "425": 0.0, "440": 0.0}, 10e-3)
    with pytest.raises(measure.MeasureError):
        post.startup_settle(table, "300", 1e-3)


def write_startup_cases(folder, late_case, late, kicks):
    """Every case of the bench; the enable taps take their kick at the enable's start, 10.5 us."""
    for name, trigger in post.STARTUP_CASES.items():
        for pin in post.STARTUP_PINS:
            volts = int(pin) / 100
            case = f"{name}_{pin}"
            table = {column: values[::20] for column, values in startup_table(20e-6, 10e-6, 15e-6).items()}
            time = table["time"]
            table["v(vbat)"] = np.full_like(time, volts)
            for tag in post.OUTPUTS:
                rise = late if case == late_case else 15e-6
                table[post.output(tag)] = logic(time, [rise] if volts > post.TARGETS[tag] else [], [])
            names = ["time", "v(sup)", "v(vdd)", "v(vbat)", "v(xdut.xbias.nres)"] + [post.output(tag) for tag in post.OUTPUTS]
            if trigger != "v(sup)":
                table[trigger] = table["v(sup)"]
                names.append(trigger)
            if name == "enable":
                for tag in post.OUTPUTS:
                    kick = kicks.get(pin, {}).get(tag, 0.0) * 1e-3 * post.RATIOS[tag]
                    decay = np.exp(-np.clip(time - 10.5e-6, 0, None) / 100e-6)
                    table[post.tap(tag)] = volts * post.RATIOS[tag] + np.where(time > 10.5e-6, kick * decay, 0.0)
                names += [post.tap(tag) for tag in post.OUTPUTS]
            write_table(folder, f"startup_{case}.txt", table, names)


@pytest.mark.parametrize("late_case", ["enable_455", "vref_410"])
def test_startup_prints_the_worst_case_in_both_orders(tmp_path, capsys, late_case):
    # the settle figures come from the 4.55 V enable run alone
    kicks = {"455": {"300": 4.0, "425": 3.0, "440": 0.5}, "290": {"300": 8.0, "425": 8.0, "440": 8.0}}
    write_startup_cases(tmp_path, late_case, 400e-6, kicks)
    post.startup(tmp_path)
    figures = printed_figures(capsys.readouterr().out)
    assert float(figures["time_us"]) == pytest.approx(400.0 - 10.5, abs=0.2)
    assert float(figures["settle_300_us"]) == pytest.approx(100.0 * np.log(4.0), abs=0.5)
    assert float(figures["settle_425_us"]) == pytest.approx(100.0 * np.log(3.0), abs=0.5)
    assert float(figures["settle_440_us"]) == 0.0


def test_startup_reports_a_reference_that_never_starts(tmp_path, capsys):
    write_startup_cases(tmp_path, "", 0.0, {})
    post.startup(tmp_path)
    assert printed_figures(capsys.readouterr().out)["reference_started"] == "1"
    path = tmp_path / "startup_ramp_slow_290.txt"
    header = path.read_text().splitlines()[0].split()
    data = np.loadtxt(path, skiprows=1)
    data[:, header.index("v(xdut.xbias.nres)")] = 0.0
    np.savetxt(path, data, header=" ".join(header), comments="")
    post.startup(tmp_path)
    out = capsys.readouterr().out
    assert printed_figures(out)["reference_started"] == "0"
    assert "ramp_slow_290: the reference did not start" in out


def test_startup_needs_every_case(tmp_path):
    write_startup_cases(tmp_path, "", 0.0, {})
    (tmp_path / "startup_vref_432.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def ramp_table(order_up, order_down, extra=()):
    time = np.linspace(0.0, 42e-3, 42001)
    vbat = np.interp(time, [0, 1e-3, 21e-3, 41e-3, 42e-3], [2.7, 2.7, 4.7, 2.7, 2.7])
    outputs = {}
    for index, tag in enumerate(post.OUTPUTS):
        rises = [5e-3 + 3e-3 * order_up.index(tag)]
        falls = [25e-3 + 3e-3 * order_down.index(tag)]
        if tag in extra:
            rises.append(30e-3)
            falls.append(31e-3)
        outputs[tag] = logic(time, rises, falls)
    table = table_for(time, vbat, outputs)
    for tag in post.OUTPUTS:
        table[post.tap(tag)] = post.RATIOS[tag] * vbat
        table[post.REFERENCES[tag]] = np.full_like(time, 1.2)
    return table


def test_clean_ramp_has_no_miss():
    misses = []
    post.check_ramp(ramp_table(["300", "425", "440"], ["440", "425", "300"]), 0.0, 21e-3, misses)
    assert misses == []


def test_ramp_out_of_order_or_chattering_is_a_miss():
    misses = []
    post.check_ramp(ramp_table(["425", "300", "440"], ["440", "425", "300"]), 0.0, 21e-3, misses)
    assert any("order" in miss for miss in misses)
    misses = []
    post.check_ramp(ramp_table(["300", "425", "440"], ["440", "425", "300"], extra=["425"]), 0.0, 21e-3, misses)
    assert any("a425" in miss for miss in misses)


def test_kick_is_measured_across_the_comparator_input():
    table = ramp_table(["300", "425", "440"], ["440", "425", "300"])
    time = table["time"]
    pulse = (time > 11e-3) & (time < 11.05e-3)
    table["v(xdut.tap440)"] = table["v(xdut.tap440)"] - 2e-3 * pulse
    assert post.kick_after(table, 11e-3, 200e-6) == pytest.approx(2e-3, rel=1e-3)
    assert post.kick_after(table, 15e-3, 200e-6) == pytest.approx(0.0, abs=1e-9)
    assert post.kick_after(table, 11e-3, 200e-6, ["300", "425"]) == pytest.approx(0.0, abs=1e-9)
    # the same kick on the matched reference is common mode and cancels
    table["v(xdut.ref440)"] = table["v(xdut.ref440)"] - 2e-3 * pulse
    assert post.kick_after(table, 11e-3, 200e-6) == pytest.approx(0.0, abs=1e-9)
    # a kick on the reference alone counts with its sign
    table["v(xdut.tap440)"] = post.RATIOS["440"] * table["v(vbat)"]
    assert post.kick_after(table, 11e-3, 200e-6) == pytest.approx(2e-3, rel=1e-3)


FUNCTION_COLUMNS = ["time", "v(vdd)", "v(vbat)", "v(vref)", "v(xdut.ref425)", "v(xdut.ref440)"] + [
    post.output(tag) for tag in post.OUTPUTS] + [post.tap(tag) for tag in post.OUTPUTS]


def with_taps(table):
    for tag in post.OUTPUTS:
        table[post.tap(tag)] = post.RATIOS[tag] * table["v(vbat)"]
    table["v(vref)"] = np.full_like(table["time"], 1.2)
    table["v(xdut.ref425)"] = np.full_like(table["time"], 1.2)
    table["v(xdut.ref440)"] = np.full_like(table["time"], 1.2)
    return table


def function_ramp(glitch_at=None):
    """The function bench's ramp, 2.7 V held until SETTLED, to 4.7 V at RAMP_TURN and back."""
    time = np.linspace(0.0, 53e-3, 53001)
    turn = post.RAMP_TURN
    vbat = np.interp(time, [0, post.SETTLED, turn, 2 * turn - post.SETTLED], [2.7, 2.7, 4.7, 2.7])
    outputs = {}
    for tag in post.OUTPUTS:
        rise = post.SETTLED + (post.TARGETS[tag] + 0.01 - 2.7) / 100.0
        fall = turn + (4.7 - post.TARGETS[tag] + 0.01) / 100.0
        rises, falls = [rise], [fall]
        if glitch_at is not None:
            rises.insert(0, glitch_at)
            falls.insert(0, glitch_at + 0.2e-3)
        outputs[tag] = logic(time, rises, falls)
    return with_taps(table_for(time, vbat, outputs))


# standing fast-mode trips of the function bench's trip run
FUNCTION_TRIPS = {"300": (3.012, 2.988), "425": (4.270, 4.232), "440": (4.421, 4.383)}


def function_edges(brown_out=("300", "425", "440"), drop_edge=None, late=0.0, tap_errors=None):
    """The edges run: every output high at 4.40 V, low after the brown-out, ABOVE_3V00 up after the
    hot-plug, all high again, then the landings 10 mV past the 3.00 V lower and 4.40 V upper trips.

    late delays ABOVE_3V00's edge on the low landing, and tap_errors maps a tag to a tap error,
    in volts at the pin, that lasts for 30 us after the brown-out.
    """
    found = post.trips(trip_table(FUNCTION_TRIPS, rates=(7.0, 14.0)), [])
    low, high = found[("300", -1)] - post.LANDING, found[("440", 1)] + post.LANDING
    time = np.linspace(0.0, 23.5e-3, 47001)
    knots = [(0, 4.5), (11e-3, 4.5), (11.1e-3, 4.4), (post.BROWN_OUT, 4.4), (post.BROWN_OUT + 1e-7, 2.7),
             (post.DROP, 2.7), (post.DROP + 1e-7, 0), (post.HOT_PLUG, 0), (post.HOT_PLUG + 1e-7, 3.7),
             (post.RETURN, 3.7), (post.RETURN + 1e-7, 4.5), (18e-3, 4.5), (18.1e-3, 4.4), (post.LAND_LOW, 4.4),
             (post.LAND_LOW + 1e-7, low), (post.DROP_AGAIN, low), (post.DROP_AGAIN + 1e-7, 0),
             (post.LAND_HIGH, 0), (post.LAND_HIGH + 1e-7, high)]
    vbat = np.interp(time, *zip(*knots))
    outputs = {}
    for tag in post.OUTPUTS:
        rises = [1e-3]
        falls = [post.BROWN_OUT + 5e-6] if tag in brown_out else [post.DROP + 5e-6]
        if tag == "300":
            rises.append(post.HOT_PLUG + 5e-6)
        else:
            rises.append(post.RETURN + 5e-6)
        if tag == drop_edge:
            rises.append(post.DROP + 0.5e-3)
            falls.append(post.DROP + 0.6e-3)
        falls.append(post.LAND_LOW + 5e-6 + (late if tag == "300" else 0.0))
        rises.append(post.LAND_HIGH + 5e-6)
        outputs[tag] = logic(time, rises, falls)
    table = with_taps(table_for(time, vbat, outputs))
    off = (time > post.BROWN_OUT) & (time < post.BROWN_OUT + 30e-6)
    for tag, error in (tap_errors or {}).items():
        table[post.tap(tag)] = table[post.tap(tag)] + error * post.RATIOS[tag] * off
    return table


def write_function(folder, ramps=None, edges=None):
    for mode in ("slow", "fast"):
        write_table(folder, f"func_ramp_{mode}.txt", (ramps or {}).get(mode, function_ramp()), FUNCTION_COLUMNS)
    write_table(folder, "func_trips.txt", trip_table(FUNCTION_TRIPS, rates=(7.0, 14.0)), TRIP_COLUMNS)
    write_table(folder, "func_edges.txt", edges if edges is not None else function_edges(), FUNCTION_COLUMNS)


def test_function_is_clean_and_ignores_the_start(tmp_path, capsys):
    # an output that is wrong during start-up, before SETTLED, is not a ramp edge
    write_function(tmp_path, ramps={"fast": function_ramp(glitch_at=1e-3)})
    post.function(tmp_path)
    assert printed_figures(capsys.readouterr().out)["clean"] == "1"


def test_function_counts_an_extra_edge_on_the_ramp(tmp_path, capsys):
    write_function(tmp_path, ramps={"slow": function_ramp(glitch_at=20e-3)})
    post.function(tmp_path)
    out = capsys.readouterr().out
    assert printed_figures(out)["clean"] == "0"
    assert "slow-mode ramp: a425 made 3 edges on the way up" in out


@pytest.mark.parametrize("edges, words", [(function_edges(brown_out=("300", "425")), "a440 made edges [] on the brown-out"),
                                          (function_edges(drop_edge="425"), "a425 made edges [1, -1] on the drop")])
def test_function_judges_each_edge_alone(tmp_path, capsys, edges, words):
    write_function(tmp_path, edges=edges)
    post.function(tmp_path)
    out = capsys.readouterr().out
    assert printed_figures(out)["clean"] == "0"
    assert words in out


@pytest.mark.parametrize("missing", ["func_edges.txt", "func_trips.txt"])
def test_function_fails_on_a_missing_run(tmp_path, missing):
    write_function(tmp_path)
    (tmp_path / missing).unlink()
    assert post.main(["post.py", "function", str(tmp_path)]) == 1


@pytest.mark.parametrize("late", [25e-6, 10e-6])
def test_the_landing_delay_is_the_later_landing(tmp_path, capsys, late):
    write_function(tmp_path, edges=function_edges(late=late))
    post.function(tmp_path)
    out = capsys.readouterr().out
    assert printed_figures(out)["clean"] == "1"
    # ABOVE_3V00 is late by late on the low landing, and ABOVE_4V40 answers in 5 us on the high one
    assert float(printed_figures(out)["landing_delay_us"]) == pytest.approx(1e6 * (5e-6 + late), abs=0.01)
    assert f"note: a300 followed the landing below 3.00 V in {1e6 * (5e-6 + late):.2f} us" in out


def test_a_landing_with_no_edge_is_a_miss_and_gives_no_delay(tmp_path, capsys):
    write_function(tmp_path, edges=function_edges(late=2e-3))
    post.function(tmp_path)
    out = capsys.readouterr().out
    assert printed_figures(out)["clean"] == "0"
    assert "landing_delay_us" not in printed_figures(out)


@pytest.mark.parametrize("errors", [{"300": 3e-3, "440": -1e-3}, {"300": 1e-3, "440": -3e-3}])
def test_the_tap_error_20_us_after_a_step(tmp_path, capsys, errors):
    write_function(tmp_path, edges=function_edges(tap_errors=errors))
    post.function(tmp_path)
    out = capsys.readouterr().out
    assert float(printed_figures(out)["tap_error_20us_mv"]) == pytest.approx(3.0, abs=0.01)
    assert "20 us after the brown-out, the taps are off by 3.000 mV at the pin and the inputs by 3.000 mV" in out


def test_a_reference_kick_counts_in_the_inputs_but_not_the_taps(tmp_path, capsys):
    table = function_edges()
    off = (table["time"] > post.HOT_PLUG) & (table["time"] < post.HOT_PLUG + 30e-6)
    table["v(xdut.ref440)"] = table["v(xdut.ref440)"] + 2e-3 * post.RATIOS["440"] * off
    write_function(tmp_path, edges=table)
    post.function(tmp_path)
    out = capsys.readouterr().out
    assert float(printed_figures(out)["tap_error_20us_mv"]) < 0.01
    assert "20 us after the hot-plug, the taps are off by 0.000 mV at the pin and the inputs by 2.000 mV" in out


def test_the_tap_error_is_small_when_the_taps_follow(tmp_path, capsys):
    write_function(tmp_path)
    post.function(tmp_path)
    printed = printed_figures(capsys.readouterr().out)
    assert float(printed["tap_error_20us_mv"]) < 0.01


def park_files(folder, trips, moved=None, offset=0.0, kicks=None):
    """Trip runs in both modes, and the parks of every output.

    trips maps mode to {tag: standing (rising, falling)}. moved names an output that switches
    inside one park, offset shifts every park's pin, and kicks maps a tag to a move of its
    tap, in volts, for 0.1 ms after each SPEED change.
    """
    found = {}
    for mode, rates in (("slow", (4.0, 8.0)), ("fast", (7.0, 14.0))):
        table = trip_table(trips[mode], rates=rates)
        write_table(folder, f"park_trips_{mode}.txt", table, TRIP_COLUMNS)
        # the bench parks where its own trip runs say, as the post reads them
        found[mode] = post.trips(table, [])
    for tag in post.OUTPUTS:
        targets = post.park_targets({mode: (found[mode][(tag, 1)], found[mode][(tag, -1)]) for mode in found})
        time = np.linspace(0.0, post.SETTLED + len(post.PARK_CASES) * post.PARK, 60001)
        vbat = np.zeros_like(time)
        state = np.zeros_like(time)
        for index, (place, level, _) in enumerate(post.PARK_CASES):
            # the output takes its state during the move that starts each park
            start = post.SETTLED + index * post.PARK
            vbat[time >= start] = targets[place] + offset
            state[time >= start + 0.5e-3] = level
        vbat[time < post.SETTLED] = targets["centre"] - 0.06
        outputs = {other: np.zeros_like(time) for other in post.OUTPUTS}
        outputs[tag] = post_logic = VDD * state
        if moved == tag:
            jump = (time > post.SETTLED + 2.5e-3) & (time < post.SETTLED + 2.6e-3)
            outputs[tag] = np.where(jump, VDD - post_logic, post_logic)
        park = with_taps(table_for(time, vbat, outputs))
        for index in range(len(post.PARK_CASES)):
            for toggle in post.PARK_TOGGLES:
                at = post.SETTLED + index * post.PARK + toggle
                pulse = (time > at) & (time < at + 0.1e-3)
                park[post.tap(tag)] = park[post.tap(tag)] + (kicks or {}).get(tag, 0.0) * pulse
        write_table(folder, f"park_{tag}.txt", park, FUNCTION_COLUMNS)


# standing trips; the fast-mode window lies 1 mV inside the slow-mode one at each end
PARK_TRIPS = {"slow": {"300": (3.013, 2.987), "425": (4.271, 4.231), "440": (4.422, 4.382)},
              "fast": {"300": (3.012, 2.988), "425": (4.270, 4.232), "440": (4.421, 4.383)}}


def test_parks_are_clean_and_give_the_kick_and_the_margin(tmp_path, capsys):
    park_files(tmp_path, PARK_TRIPS, kicks={"300": 0.8e-3})
    post.parks(tmp_path)
    printed = printed_figures(capsys.readouterr().out)
    assert printed["clean"] == "1"
    assert float(printed["speed_kick_mv"]) == pytest.approx(0.8, rel=1e-3)
    # parked 5 mV under the slow-mode rising trip, then entering fast mode: 4 mV, less 2 mV of kick
    assert float(printed["speed_toggle_margin_mv"]) == pytest.approx(2.0, abs=0.02)


@pytest.mark.parametrize("kicks, margin", [({"300": 0.8e-3, "440": 0.4e-3}, 2.0),
                                           ({"300": 0.4e-3, "440": 0.8e-3}, 4.0 - 0.8 / post.RATIOS["440"])])
def test_the_margin_is_the_least_over_every_comparator(tmp_path, capsys, kicks, margin):
    park_files(tmp_path, PARK_TRIPS, kicks=kicks)
    post.parks(tmp_path)
    printed = printed_figures(capsys.readouterr().out)
    assert float(printed["speed_toggle_margin_mv"]) == pytest.approx(margin, abs=0.02)
    assert float(printed["speed_kick_mv"]) == pytest.approx(0.8, rel=1e-3)


def test_a_kick_down_counts_against_a_falling_trip(tmp_path, capsys):
    park_files(tmp_path, PARK_TRIPS, kicks={"425": -0.5e-3})
    post.parks(tmp_path)
    printed = printed_figures(capsys.readouterr().out)
    # parked 5 mV over the slow-mode falling trip, then entering fast mode: 4 mV, less the kick
    assert float(printed["speed_toggle_margin_mv"]) == pytest.approx(4.0 - 0.5 / post.RATIOS["425"], abs=0.02)


def test_a_kick_past_the_trip_entered_gives_a_negative_margin(tmp_path, capsys):
    park_files(tmp_path, PARK_TRIPS, kicks={"300": 2.2e-3})
    post.parks(tmp_path)
    out = capsys.readouterr().out
    # no output moved, so the parks stay clean; the kick of 5.5 mV at the pin passes the trip
    assert printed_figures(out)["clean"] == "1"
    assert float(printed_figures(out)["speed_toggle_margin_mv"]) == pytest.approx(-1.5, abs=0.02)
    assert "note: a300: -1.50 mV left at the pin to the trip of the mode entered, at least" in out


def test_a_park_in_which_an_output_moves_is_a_miss(tmp_path, capsys):
    park_files(tmp_path, PARK_TRIPS, moved="425")
    post.parks(tmp_path)
    out = capsys.readouterr().out
    assert printed_figures(out)["clean"] == "0"
    assert "a425 parked at the centre from below: a425 moved 2 times" in out


def test_a_park_off_its_target_is_a_miss(tmp_path, capsys):
    # the bench parked 2 mV away from where its own trips say, as a failed measure would
    park_files(tmp_path, PARK_TRIPS, offset=2e-3)
    post.parks(tmp_path)
    out = capsys.readouterr().out
    assert printed_figures(out)["clean"] == "0"
    assert "a300 parked at 5 mV inside the rising slow-mode trip from below: the pin is at 3.0090 V, not 3.0070 V" in out


@pytest.mark.parametrize("missing", ["park_440.txt", "park_trips_slow.txt"])
def test_parks_fail_on_a_missing_run(tmp_path, missing):
    park_files(tmp_path, PARK_TRIPS)
    (tmp_path / missing).unlink()
    assert post.main(["post.py", "parks", str(tmp_path)]) == 1


def test_main_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post.py", "trip"]) == 2
    assert post.main(["post.py", "nobench", "/tmp"]) == 2


def test_main_fails_on_a_missing_file(tmp_path):
    assert post.main(["post.py", "trip", str(tmp_path)]) == 1


def write_ramp(folder, name, table):
    names = ["time", "v(vdd)", "v(vbat)"] + [post.output(tag) for tag in post.OUTPUTS]
    data = np.column_stack([table[column] for column in names])
    np.savetxt(folder / name, data, header=" ".join(names), comments="")


def bank_printed(folder, capsys):
    post.bank_function(folder)
    out = capsys.readouterr().out
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line), out


def test_bank_function_is_clean_on_thermometer_ramps(tmp_path, capsys):
    for mode in ("slow", "fast"):
        write_ramp(tmp_path, f"bank_ramp_{mode}.txt", ramp_table(["300", "425", "440"], ["440", "425", "300"]))
    printed, _ = bank_printed(tmp_path, capsys)
    assert printed["clean"] == "1"


@pytest.mark.parametrize("bad_mode", ["slow", "fast"])
def test_bank_function_names_the_mode_that_chatters(tmp_path, capsys, bad_mode):
    for mode in ("slow", "fast"):
        extra = ["440"] if mode == bad_mode else []
        write_ramp(tmp_path, f"bank_ramp_{mode}.txt",
                   ramp_table(["300", "425", "440"], ["440", "425", "300"], extra=extra))
    printed, out = bank_printed(tmp_path, capsys)
    assert printed["clean"] == "0"
    assert f"miss: {bad_mode} mode: a440" in out


def test_bank_function_catches_swapped_falling_order(tmp_path, capsys):
    write_ramp(tmp_path, "bank_ramp_slow.txt", ramp_table(["300", "425", "440"], ["440", "425", "300"]))
    write_ramp(tmp_path, "bank_ramp_fast.txt", ramp_table(["300", "425", "440"], ["300", "425", "440"]))
    printed, out = bank_printed(tmp_path, capsys)
    assert printed["clean"] == "0" and "falling edges out of thermometer order" in out


def test_bank_function_fails_on_a_missing_or_garbled_file(tmp_path):
    write_ramp(tmp_path, "bank_ramp_slow.txt", ramp_table(["300", "425", "440"], ["440", "425", "300"]))
    assert post.main(["post.py", "bank_function", str(tmp_path)]) == 1
    (tmp_path / "bank_ramp_fast.txt").write_text("time v(vdd)\n0 3.3\n1e-3 x\n")
    assert post.main(["post.py", "bank_function", str(tmp_path)]) == 1
