import numpy as np
import pytest

from foycell_window import measure, noise
from foycell_window.measure import MeasureError

SCHEMATIC = """
.subckt comparator INP INM OUTA OUTB TAIL VCAS VDD VSS
xm1 da INP TAIL VSS sg13_hv_nmos w=80u l=4u ng=4 $ pair
xm2 db INM TAIL VSS sg13_hv_nmos w=80u l=4u ng=4
xm3 OUTA VCAS da VSS sg13_hv_nmos w=20u l=2u
xda1 OUTA OUTA VDD VDD sg13_hv_pmos w=1u l=10u
xdb1 OUTB OUTB VDD VDD sg13_hv_pmos w=1u l=10u
xxa1 OUTA OUTB VDD VDD sg13_hv_pmos w=1u l=10u
.ends comparator
.subckt output_stage OUTA OUTB OUT EN ENB VDD VSS
xpb1 x OUTB VDD VDD sg13_hv_pmos w=1u l=10u
xno OUT x VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends output_stage
.subckt bank TAP300 TAP425 TAP440 VREF REF425 REF440 ABOVE_3V00 ABOVE_4V25 ABOVE_4V40 VDD VSS
xt300a tail300 IB300 VSS VSS sg13_hv_nmos w=1u l=8u
xc300 TAP300 VREF outa300 outb300 tail300 VCAS VDD VSS comparator
xo300 outa300 outb300 ABOVE_3V00 EN ENB VDD VSS output_stage
xc425 TAP425 REF425 outa425 outb425 tail425 VCAS VDD VSS comparator
xo425 outa425 outb425 ABOVE_4V25 EN ENB VDD VSS output_stage
xc440 TAP440 REF440 outa440 outb440 tail440 VCAS VDD VSS comparator
+ $ continued
xo440 outa440 outb440 ABOVE_4V40 EN ENB VDD VSS output_stage
.ends bank
"""

EXTRACTED = """
.subckt bank TAP300 TAP425 TAP440 VREF REF425 REF440 ABOVE_3V00 ABOVE_4V25 ABOVE_4V40 VDD VSS
X0 VDD VDD VDD VDD sg13_hv_pmos ad=0.34p w=1u l=10u
X6 xc300_da TAP300 tail300 VSS sg13_hv_nmos w=20u l=4u
X7 xc300_da TAP300 tail300 VSS sg13_hv_nmos w=20u l=4u
X8 xc300_db VREF tail300 VSS sg13_hv_nmos w=20u l=4u
X9 xc300_db VREF tail300 VSS sg13_hv_nmos w=20u l=4u
X10 outa300 outa300 VDD VDD sg13_hv_pmos w=1u l=10u
X11 outb300 outb300 VDD VDD
+ sg13_hv_pmos w=1u l=10u
X12 ABOVE_3V00 xo300_x VSS VSS sg13_hv_nmos w=1u l=0.45u
Cw1 tail300 xc300_da 5f
.ends bank
"""


def test_probes_of_the_schematic_follow_the_hierarchy():
    found = noise.probes(noise.flatten(SCHEMATIC), "440")
    assert found == {"pair_a": ["xc440.xm1"], "pair_b": ["xc440.xm2"], "load_a": ["xc440.xda1"],
                     "load_b": ["xc440.xdb1"], "x": "xo440.x"}


def test_probes_of_the_extracted_bank_follow_the_connections():
    found = noise.probes(noise.flatten(EXTRACTED), "300")
    assert found == {"pair_a": ["x6", "x7"], "pair_b": ["x8", "x9"], "load_a": ["x10"], "load_b": ["x11"], "x": "xo300_x"}


def test_probes_refuse_a_channel_that_is_not_there():
    with pytest.raises(MeasureError):
        noise.probes(noise.flatten(EXTRACTED), "425")
    with pytest.raises(MeasureError):
        noise.flatten(EXTRACTED, top="monitor")
    unequal = EXTRACTED.replace("X9 xc300_db VREF", "X9 xc300_db TAP300")
    with pytest.raises(MeasureError):
        noise.probes(noise.flatten(unequal), "300")


def fold_sweep(high, fold, step=1e-4):
    """OUTB-OUTA of a latch swept by 20 mV either side of a fold at `fold`, off the grid."""
    direction = -1 if high else 1
    start = round(fold, 3) - direction * 0.02
    stop = round(fold, 3) + direction * 0.02
    cell = start + direction * step * np.arange(401)
    distance = np.clip(direction * (fold - cell), 0, None)
    held = np.sign(direction * -1) * (0.3 + 2.0 * np.sqrt(distance))
    split = np.where(direction * (cell - fold) < 0, held, -np.sign(held) * 0.6)
    return cell, split, stop


@pytest.mark.parametrize("high", [False, True])
def test_trip_is_found_at_the_fold_either_way(high):
    cell, split, stop = fold_sweep(high, 3.01238)
    last, volts = noise.trip(cell, split, high, stop)
    assert volts == pytest.approx(3.01235, abs=1e-9)
    assert abs(cell[last] - 3.01238) < 1e-4
    index = noise.held_index(cell, last, volts)
    assert 1e-3 <= abs(cell[index] - volts) < 1.1e-3
    assert (cell[index] - volts) * (1 if high else -1) > 0


def test_trip_accepts_a_sweep_that_ends_at_its_fold():
    cell, split, stop = fold_sweep(False, 4.26792)
    held = cell < 4.26792
    last, volts = noise.trip(cell[held], split[held], False, stop)
    assert last == np.count_nonzero(held) - 1
    assert volts == pytest.approx(4.26795, abs=1e-9)


def test_trip_refuses_sweeps_that_do_not_show_one_fold():
    cell, split, stop = fold_sweep(True, 2.98738)
    with pytest.raises(MeasureError):
        noise.trip(cell, split, False, stop)
    with pytest.raises(MeasureError):
        noise.trip(cell, np.where(cell < 2.97, 0.5, split), True, stop)
    with pytest.raises(MeasureError):
        noise.trip(cell, np.full_like(split, 0.5), True, stop)
    step = np.where(cell > 2.98738, 0.5, -0.6)
    with pytest.raises(MeasureError):
        noise.trip(cell, step, True, stop)
    with pytest.raises(MeasureError):
        noise.trip(cell, np.where(cell > 2.99, split, np.nan), True, stop)
    with pytest.raises(MeasureError):
        noise.trip(cell[[0, 1, 3, 4, 5]], split[[0, 1, 3, 4, 5]], True, stop)


def test_held_index_needs_a_millivolt_before_the_trip():
    cell = 3.0 + 1e-4 * np.arange(20)
    assert noise.held_index(cell, 15, 3.00155) == 5
    with pytest.raises(MeasureError):
        noise.held_index(cell, 5, 3.00055)


def test_node_voltages_read_wrnodev():
    text = "* Intermediate Transient Solution\n.ic v(vdd) = 3.3\n.ic v(xdut.xbank.outa300) = 3.20053\n"
    assert noise.node_voltages(text) == {"vdd": 3.3, "xdut.xbank.outa300": 3.20053}
    for garbled in ("", "* only a title\n", ".ic v(vdd) = three\n", ".ic i(vsup) = 1e-6\n", ".ic v(vdd) = nan\n"):
        with pytest.raises(MeasureError):
            noise.node_voltages(garbled)


def test_values_and_held_sections():
    text = "held 300 low\ncell = 3.0115\nsplit_300 = -0.61\nheld 300 high\ncell = 2.9884\nNote: split_300 = x\nsplit_300 = 0.5\n"
    sections = noise.held_sections(text)
    assert sections == {("300", "low"): {"cell": 3.0115, "split_300": -0.61}, ("300", "high"): {"cell": 2.9884, "split_300": 0.5}}


def read_back(split, pair_a, pair_b, load_a, load_b):
    return {"split_300": split, "pair_a_300": pair_a, "pair_b_300": pair_b, "load_a_300": load_a, "load_b_300": load_b}


def test_state_misses_tell_a_held_state_from_the_other():
    held = read_back(0.5238, 1.858e-8, 2.146e-8, 1.858e-8, 5.8e-14)
    assert noise.state_misses(held, read_back(0.5237, 1.858e-8, 2.146e-8, 1.858e-8, 5.9e-14), {"300": 1}) == []
    other = read_back(-0.669, 1.858e-8, 2.146e-8, 1e-19, 2.146e-8)
    assert len(noise.state_misses(held, other, {"300": 1})) == 4
    with pytest.raises(MeasureError):
        noise.state_misses(held, {"split_300": 0.5}, {"300": 1})


def test_lowest_gain_over_the_band():
    frequency = np.logspace(0, 5, 101)
    gain = 6.0 / np.sqrt(1 + (frequency / 3e3) ** 2)
    assert noise.lowest_gain(frequency, gain) == pytest.approx(6.0 / np.sqrt(1 + (10e3 / 3e3) ** 2), rel=1e-6)
    with pytest.raises(MeasureError):
        noise.lowest_gain(frequency[20:], gain[20:])
    with pytest.raises(MeasureError):
        noise.lowest_gain(frequency, np.where(frequency > 100, np.nan, gain))
    with pytest.raises(MeasureError):
        noise.lowest_gain(frequency, gain[:-1])


def test_worst_in_either_order():
    assert noise.worst([0.22, 0.37, 0.35]) == 0.37
    assert noise.worst([0.35, 0.37, 0.22][::-1]) == 0.37
    for missing in ([], [0.2, None], [0.2, np.nan]):
        with pytest.raises(MeasureError):
            noise.worst(missing)


def test_load_wrdata_takes_a_falling_sweep_only_when_asked(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep v(a)\n3.04 1\n3.03 2\n3.02 3\n")
    with pytest.raises(MeasureError):
        measure.load_wrdata(path)
    assert list(measure.load_wrdata(path, rising=False)["v-sweep"]) == [3.04, 3.03, 3.02]


def test_expected_states_follow_the_centres_where_given():
    swapped = {"300": 3.0, "425": 4.4, "440": 4.25}
    assert noise.expected_states("440", "low", swapped) == {"300": 1, "425": 0, "440": 0}
    assert noise.expected_states("425", "high", swapped) == {"300": 1, "425": 1, "440": 1}
    assert noise.expected_states("440", "low") == {"300": 1, "425": 1, "440": 0}
