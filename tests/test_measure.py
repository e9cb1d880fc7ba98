import numpy as np
import pytest

from foycell_window import measure


def ramp_pulse(rise_at, fall_at, stop=10.0, points=1001):
    time = np.linspace(0.0, stop, points)
    signal = np.where((time >= rise_at) & (time < fall_at), 3.3, 0.0)
    return time, signal


def test_edges_finds_rise_then_fall_at_their_times():
    time = np.linspace(0, 10, 1001)
    signal = np.clip((time - 2.0) * 3.3, 0, 3.3) - np.clip((time - 7.0) * 3.3, 0, 3.3)
    found = measure.edges(time, signal, 1.0, 2.3)
    assert [direction for _, direction in found] == [1, -1]
    assert found[0][0] == pytest.approx(2.5, abs=1e-6)
    assert found[1][0] == pytest.approx(7.5, abs=1e-6)


def test_edges_counts_a_glitch_but_not_ripple_inside_the_band():
    time, signal = ramp_pulse(3.0, 3.2)
    ripple = 1.65 + 0.3 * np.sin(np.linspace(0, 40, 1001))
    assert len(measure.edges(time, signal, 1.0, 2.3)) == 2
    assert measure.edges(time, ripple, 1.0, 2.3) == []


def test_edges_of_a_falling_signal_are_negative():
    time, signal = ramp_pulse(0.0, 4.0)
    assert [direction for _, direction in measure.edges(time, signal, 1.0, 2.3)] == [-1]


def test_edges_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.edges([0.0], [1.0], 1.0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.edges([0.0, 1.0], [0.0, 1.0], 2.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.edges([0.0, 1.0, 2.0], [0.0, 1.0], 0.2, 0.8)


def test_levels_at_both_ends():
    time, signal = ramp_pulse(2.0, 20.0)
    assert measure.initial_level(signal, 1.0, 2.3) == 0
    assert measure.final_level(signal, 1.0, 2.3) == 1
    assert measure.initial_level(np.full(5, 1.65), 1.0, 2.3) is None


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-3, 10001)
    signal = 20e-9 * (1 - np.exp(-time / 1e-3))
    # within 10 % after ln(10) time constants, from 0
    assert measure.settle_time(time, signal, 0.0, 0.1) == pytest.approx(2.3026e-3, rel=2e-3)
    # and measured from a later start
    assert measure.settle_time(time, signal, 1e-3, 0.1) == pytest.approx(1.3026e-3, rel=3e-3)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.r_[np.ones(10), 5.0], 0.0, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.linspace(0.0, 1.0, 11), 0.0, 0.1, hold=0.5)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.zeros(11), 0.0, 0.1)


def test_value_at_and_window():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.value_at(time, [0.0, 2.0, 4.0], 1.5) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError):
        measure.value_at(time, [0.0, 2.0, 4.0], 3.0)
    with pytest.raises(measure.MeasureError):
        measure.window(time, 0.2, 0.3)


def write(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


def test_load_wrdata_reads_named_columns(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 1 2\n 1e-3 3 4\n")
    table = measure.load_wrdata(path, ["v(a)", "V(B)"])
    assert table["v(b)"][1] == 4.0
    assert table["time"][1] == 1e-3


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 1\n 1 2 3\n",
    " time v(a)\n 0 1\n 1 nan\n",
    " time v(a)\n 0 1\n 1 x\n",
    " time v(a)\n 1 1\n 0 2\n",
])
def test_load_wrdata_rejects_garbled_files(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(write(tmp_path, text))


def test_load_wrdata_rejects_a_missing_file_or_column(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(tmp_path / "none.txt")
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(write(tmp_path, " time v(a)\n 0 1\n 1 2\n"), ["v(c)"])
