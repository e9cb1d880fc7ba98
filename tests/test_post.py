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


def trip_table(trips, bounces=None):
    """Slow ramps through each threshold, up then down; trips maps tag to (rising, falling) pin volts.

    bounces maps a tag to a number of extra edges, 1 ms apart, after its fall on the way down.
    """
    rate, fast = 2.0, 100.0
    points = [(0.0, 2.85)]

    def go(volts, speed):
        last_time, last_volts = points[-1]
        points.append((last_time + abs(volts - last_volts) / speed, volts))

    for target in (3.00, 4.25, 4.40):
        go(target - 0.03, fast)
        go(target + 0.03, rate)
        go(target - 0.03, rate)
    knots_t, knots_v = zip(*points)
    time = np.linspace(0.0, knots_t[-1], 200001)
    vbat = np.interp(time, knots_t, knots_v)
    outputs = {}
    for index, tag in enumerate(post.OUTPUTS):
        rising, falling = trips[tag]
        up_start = knots_t[3 * index + 1]
        down_start = knots_t[3 * index + 2]
        rise_at = up_start + (rising - (post.TARGETS[tag] - 0.03)) / rate
        fall_at = down_start + ((post.TARGETS[tag] + 0.03) - falling) / rate
        extra = [fall_at + 1e-3 * (count + 1) for count in range((bounces or {}).get(tag, 0))]
        outputs[tag] = logic(time, [rise_at] + extra[0::2], [fall_at] + extra[1::2])
    table = table_for(time, vbat, outputs)
    table["v(cell)"] = vbat.copy()
    # the pin dips 1 mV at each output edge, as the ladder's load moves it
    for tag in post.OUTPUTS:
        table["v(vbat)"] = table["v(vbat)"] - 1e-3 * (np.abs(np.gradient(outputs[tag])) > 0)
    return table


def test_trips_give_centre_and_hysteresis():
    wanted = {"300": (3.012, 2.990), "425": (4.270, 4.232), "440": (4.421, 4.383)}
    found = post.trips(trip_table(wanted), [])
    for tag, (rising, falling) in wanted.items():
        assert found[(tag, 1)] == pytest.approx(rising, abs=1.1e-3)
        assert found[(tag, -1)] == pytest.approx(falling, abs=1.1e-3)


def test_trip_prints_signed_hysteresis(tmp_path, capsys):
    # the 4.25 V output rises below where it falls: the hysteresis must come out negative
    wanted = {"300": (3.012, 2.990), "425": (4.240, 4.262), "440": (4.421, 4.383)}
    table = trip_table(wanted)
    names = ["time", "v(vdd)", "v(cell)", "v(vbat)"] + [post.output(tag) for tag in post.OUTPUTS]
    data = np.column_stack([table[name] for name in names])
    np.savetxt(tmp_path / "trip.txt", data, header=" ".join(names), comments="")
    post.trip(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["hysteresis_300"]) == pytest.approx(22.0, abs=1.1)
    assert float(printed["hysteresis_425"]) == pytest.approx(-22.0, abs=1.1)
    assert float(printed["centre_440"]) == pytest.approx(4.402, abs=1.1e-3)


def test_trip_needs_the_cell_column(tmp_path):
    table = trip_table({"300": (3.012, 2.990), "425": (4.270, 4.232), "440": (4.421, 4.383)})
    names = ["time", "v(vdd)", "v(vbat)"] + [post.output(tag) for tag in post.OUTPUTS]
    data = np.column_stack([table[name] for name in names])
    np.savetxt(tmp_path / "trip.txt", data, header=" ".join(names), comments="")
    with pytest.raises(measure.MeasureError):
        post.trip(tmp_path)


def test_trips_fail_without_an_edge():
    table = trip_table({"300": (3.012, 2.990), "425": (4.270, 4.232), "440": (4.421, 4.383)})
    table["v(a440)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        post.trips(table, [])


TRIP_COLUMNS = ["time", "v(vdd)", "v(cell)", "v(vbat)"] + [post.output(tag) for tag in post.OUTPUTS]


def write_table(folder, name, table, names):
    data = np.column_stack([table[column] for column in names])
    np.savetxt(folder / name, data, header=" ".join(names), comments="")


def printed_figures(out):
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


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
    assert float(printed["hysteresis_425"]) == pytest.approx(38.0, abs=1.1)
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
    """Step files for every run and output; delays maps a mode to its (rising, falling) delay."""
    for mode, (rising, falling) in delays.items():
        for tag in post.OUTPUTS:
            time, table = step_table(post.TARGETS[tag], 0.0, 0.0)
            rises, falls = [0.2e-3 + rising], [0.6e-3 + falling]
            if (mode, tag) == bounce:
                falls, rises = falls + [0.3e-3], rises + [0.35e-3]
            table[post.output(tag)] = logic(time, rises, falls)
            write_table(folder, f"step_{mode}_{tag}.txt", table, ["time", "v(vdd)", "v(vbat)"]
                        + [post.output(other) for other in post.OUTPUTS])


@pytest.mark.parametrize("fast, switched", [((3e-6, 5e-6), (8e-6, 4e-6)), ((8e-6, 4e-6), (3e-6, 5e-6))])
def test_step_takes_the_worst_fast_delay_with_the_mode_change(tmp_path, capsys, fast, switched):
    write_steps(tmp_path, {0: (30e-6, 20e-6), 1: fast, 2: switched})
    post.step(tmp_path)
    out = capsys.readouterr().out
    printed = printed_figures(out)
    assert float(printed["delay_slow_us"]) == pytest.approx(30.0, abs=0.1)
    assert float(printed["delay_fast_us"]) == pytest.approx(8.0, abs=0.1)
    assert printed["edges_per_step"] == "1"
    assert f"note: fast mode 5 us after SPEED rises, a440: {1e6 * switched[0]:.1f}" in out


def test_step_counts_a_bounce_after_the_mode_change(tmp_path, capsys):
    write_steps(tmp_path, {0: (30e-6, 20e-6), 1: (3e-6, 5e-6), 2: (8e-6, 4e-6)}, bounce=(2, "425"))
    post.step(tmp_path)
    printed = printed_figures(capsys.readouterr().out)
    assert printed["edges_per_step"] == "3"
    assert float(printed["delay_fast_us"]) == pytest.approx(8.0, abs=0.1)


def test_step_fails_on_a_missing_run_or_output(tmp_path):
    write_steps(tmp_path, {0: (30e-6, 20e-6), 1: (3e-6, 5e-6), 2: (8e-6, 4e-6)})
    (tmp_path / "step_2_440.txt").unlink()
    assert post.main(["post.py", "step", str(tmp_path)]) == 1
    write_steps(tmp_path, {0: (30e-6, 20e-6), 1: (3e-6, 5e-6), 2: (8e-6, 4e-6)})
    time, table = step_table(4.25, 0.0, 0.0)
    write_table(tmp_path, "step_1_425.txt", table, ["time", "v(vdd)", "v(vbat)", "v(a300)", "v(a440)"])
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
    post.check_ramp(ramp_table(["300", "425", "440"], ["440", "425", "300"]), 21e-3, misses)
    assert misses == []


def test_ramp_out_of_order_or_chattering_is_a_miss():
    misses = []
    post.check_ramp(ramp_table(["425", "300", "440"], ["440", "425", "300"]), 21e-3, misses)
    assert any("order" in miss for miss in misses)
    misses = []
    post.check_ramp(ramp_table(["300", "425", "440"], ["440", "425", "300"], extra=["425"]), 21e-3, misses)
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
