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


def trip_table(trips):
    """Slow ramps through each threshold, up then down; trips maps tag to (rising, falling) pin volts."""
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
        outputs[tag] = logic(time, [rise_at], [fall_at])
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
