"""Figures of the monitor's testbenches, from the files their decks write.

Run as `python3 -m foycell_window.post BENCH [FOLDER]` after the deck; FOLDER
defaults to $SIGNOFF_DIR. Each bench prints `name = number` lines, and exits
non-zero when a file or an event it needs is missing.
"""

import os
import sys
from pathlib import Path

import numpy as np

from foycell_window import measure

OUTPUTS = ("300", "425", "440")
TARGETS = {"300": 3.00, "425": 4.25, "440": 4.40}
RATIOS = {"300": 374 / 935, "425": 264 / 935, "440": 255 / 935}
# timing of the function bench's runs: ramps turn at RAMP_TURN, and the edges run steps
# the pin down at BROWN_OUT, to 0 V at DROP, up at HOT_PLUG and over 4.40 V at RETURN, lands
# LANDING below the 3.00 V lower trip at LAND_LOW, drops at DROP_AGAIN and lands LANDING
# above the 4.40 V upper trip at LAND_HIGH
SETTLED = 12e-3
RAMP_TURN = 32e-3
BROWN_OUT = 12.5e-3
DROP = 13.5e-3
HOT_PLUG = 16.5e-3
RETURN = 17.5e-3
LAND_LOW = 18.5e-3
DROP_AGAIN = 19.5e-3
LAND_HIGH = 22.5e-3
LANDING = 10e-3

# timing of the parks bench: each park starts PARK apart after SETTLED, holds still from
# PARK_SETTLED into it, and changes SPEED at PARK_TOGGLES, into the other mode and back.
# Each case is (place, state, mode held before the first change); a place is the centre of
# the fast-mode window or PARK_INSIDE inside a trip of the named mode.
PARK = 4.5e-3
PARK_CASES = (("centre", 0, "fast"), ("centre", 1, "fast"), ("rising slow", 0, "fast"),
              ("rising fast", 0, "slow"), ("falling slow", 1, "fast"), ("falling fast", 1, "slow"))
PARK_SETTLED = 1.65e-3
PARK_TOGGLES = (2.3e-3, 3.3e-3)
PARK_INSIDE = 5e-3

# the bank bench's ramps turn at BANK_TURN
BANK_TURN = 21e-3


def output(tag):
    return f"v(a{tag})"


def tap(tag):
    return f"v(xdut.tap{tag})"


def logic_band(table):
    vdd = float(np.mean(table["v(vdd)"]))
    return 0.4 * vdd, 0.6 * vdd


def load(folder, name):
    columns = ["time", "v(vdd)", "v(vbat)"] + [output(tag) for tag in OUTPUTS]
    return measure.load_wrdata(Path(folder) / name, columns)


def edges_between(table, tag, start, stop):
    low, high = logic_band(table)
    found = measure.edges(table["time"], table[output(tag)], low, high)
    return [(time, direction) for time, direction in found if start <= time <= stop]


def level_at(table, tag, instant):
    low, high = logic_band(table)
    value = measure.value_at(table["time"], table[output(tag)], instant)
    if value <= low:
        return 0
    if value >= high:
        return 1
    return None


REFERENCES = {"300": "v(vref)", "425": "v(xdut.ref425)", "440": "v(xdut.ref440)"}


def input_error(table, tag):
    """Comparator input (tap less its reference) less the tap's ideal share of the pin voltage."""
    return table[tap(tag)] - RATIOS[tag] * table["v(vbat)"] - (table[REFERENCES[tag]] - table["v(vref)"])


def kick_after(table, instant, span, tags=OUTPUTS, before=20e-6):
    """Largest move of a comparator's input, against the tap's ideal share, within span after instant.

    Only the comparators in tags count: one far from its trip has its whole tail on one side,
    so a kick reaches only that side's input and means nothing.
    """
    time = table["time"]
    largest = 0.0
    for tag in tags:
        error = input_error(table, tag)
        base = measure.value_at(time, error, max(instant - before, time[0]))
        mask = (time >= instant) & (time <= instant + span)
        if mask.any():
            largest = max(largest, float(np.max(np.abs(error[mask] - base))))
    return largest


def ramp_edges(table, start, turn, misses):
    """One edge each way per output, in thermometer order, on a ramp up from start to turn and down."""
    rises, falls = {}, {}
    for tag in OUTPUTS:
        up = edges_between(table, tag, start, turn)
        down = edges_between(table, tag, turn, table["time"][-1])
        if [d for _, d in up] != [1]:
            misses.append(f"a{tag} made {len(up)} edges on the way up")
        else:
            rises[tag] = up[0][0]
        if [d for _, d in down] != [-1]:
            misses.append(f"a{tag} made {len(down)} edges on the way down")
        else:
            falls[tag] = down[0][0]
    if len(rises) == 3 and not rises["300"] < rises["425"] < rises["440"]:
        misses.append("rising edges out of thermometer order")
    if len(falls) == 3 and not falls["440"] < falls["425"] < falls["300"]:
        misses.append("falling edges out of thermometer order")
    return rises, falls


def check_ramp(table, start, turn, misses):
    """Thermometer edges on the ramp, and the largest input kick after any of them."""
    rises, falls = ramp_edges(table, start, turn, misses)
    kicks = [kick_after(table, t, 200e-6, [tag]) for tag, t in list(rises.items()) + list(falls.items())]
    return max(kicks, default=0.0)


def check_edge(table, start, stop, expected, misses, name):
    """Edges between the pin's step at start and stop: expected maps an output to its edge directions."""
    for tag in OUTPUTS:
        found = [d for _, d in edges_between(table, tag, start, stop)]
        if found != expected[tag]:
            misses.append(f"a{tag} made edges {found} on the {name} edge")


def errors_after(table, instant, delay=20e-6):
    """Largest tap error and largest input error (the tap's less its reference's), both at the pin,
    delay after the pin's step at instant."""
    time, at = table["time"], instant + delay
    taps = [abs(measure.value_at(time, table[tap(tag)] - RATIOS[tag] * table["v(vbat)"], at)) / RATIOS[tag]
            for tag in OUTPUTS]
    inputs = [abs(measure.value_at(time, input_error(table, tag), at)) / RATIOS[tag] for tag in OUTPUTS]
    return max(taps), max(inputs)


def check_landing(table, start, stop, tag, target, direction, misses, name):
    """The pin lands on target and every output makes one edge that way; the delay of tag's edge."""
    pin = measure.value_at(table["time"], table["v(vbat)"], start + 50e-6)
    if abs(pin - target) > 1e-3:
        misses.append(f"the {name} put the pin at {pin:.4f} V, not {target:.4f} V")
    check_edge(table, start, stop, {other: [direction] for other in OUTPUTS}, misses, name)
    edges = [t for t, d in edges_between(table, tag, start, stop) if d == direction]
    return edges[0] - start if edges else None


def function(folder):
    misses = []
    kicks = []
    for mode in ("slow", "fast"):
        table = load(folder, f"func_ramp_{mode}.txt")
        before = len(misses)
        kicks.append(check_ramp(table, SETTLED, RAMP_TURN, misses))
        misses[before:] = [f"{mode}-mode ramp: {miss}" for miss in misses[before:]]
    trip_run = load(folder, "func_trips.txt")
    if "v(cell)" not in trip_run:
        raise measure.MeasureError("func_trips.txt has no column v(cell)")
    found = trips(trip_run, [])
    table = load(folder, "func_edges.txt")
    for instant, name in ((BROWN_OUT, "brown-out"), (LAND_LOW, "landing below 3.00 V")):
        for tag in OUTPUTS:
            if level_at(table, tag, instant - 10e-6) != 1:
                misses.append(f"a{tag} was not high at 4.40 V before the {name} edge")
    check_edge(table, BROWN_OUT, DROP, {"300": [-1], "425": [-1], "440": [-1]}, misses, "brown-out")
    check_edge(table, DROP, HOT_PLUG, {"300": [], "425": [], "440": []}, misses, "drop to 0 V")
    check_edge(table, HOT_PLUG, RETURN, {"300": [1], "425": [], "440": []}, misses, "hot-plug")
    check_edge(table, RETURN, LAND_LOW, {"300": [], "425": [1], "440": [1]}, misses, "return to 4.5 V")
    landings = ((LAND_LOW, DROP_AGAIN, "300", found[("300", -1)] - LANDING, -1, "landing below 3.00 V"),
                (LAND_HIGH, table["time"][-1], "440", found[("440", 1)] + LANDING, 1, "landing above 4.40 V"))
    delays = []
    for start, stop, tag, target, direction, name in landings:
        delay = check_landing(table, start, stop, tag, target, direction, misses, name)
        if delay is not None:
            print(f"note: a{tag} followed the {name} in {1e6 * delay:.2f} us")
            delays.append(delay)
    check_edge(table, DROP_AGAIN, LAND_HIGH, {"300": [], "425": [], "440": []}, misses, "second drop to 0 V")
    errors = []
    for instant, name in ((BROWN_OUT, "brown-out"), (DROP, "drop"), (HOT_PLUG, "hot-plug"), (RETURN, "return"),
                          (LAND_LOW, "landing below 3.00 V"), (DROP_AGAIN, "second drop"),
                          (LAND_HIGH, "landing above 4.40 V")):
        tap_off, input_off = errors_after(table, instant)
        errors.append(tap_off)
        print(f"note: 20 us after the {name}, the taps are off by {1e3 * tap_off:.3f} mV at the pin and the "
              f"inputs by {1e3 * input_off:.3f} mV, at most")
    for miss in misses:
        print(f"miss: {miss}")
    print(f"clean = {0 if misses else 1}")
    print(f"kick_mv = {1e3 * max(kicks):.4g}")
    print(f"tap_error_20us_mv = {1e3 * max(errors):.4g}")
    if len(delays) == len(landings):
        print(f"landing_delay_us = {1e6 * max(delays):.4g}")


def park_targets(trips):
    """Pin voltage of each park of one comparator, from its {mode: (rising, falling)} standing trips."""
    targets = {"centre": 0.5 * sum(trips["fast"])}
    for mode, (rising, falling) in trips.items():
        targets[f"rising {mode}"] = rising - PARK_INSIDE
        targets[f"falling {mode}"] = falling + PARK_INSIDE
    return targets


def other_mode(mode):
    return "fast" if mode == "slow" else "slow"


def toggle_margin(table, tag, instant, state, trip, span=0.9e-3, before=50e-6):
    """The largest input move after a SPEED change, and the distance then left to the trip, at the pin.

    The input move is taken against its value just before the change. A parked low output
    is judged against the rising trip of the mode entered, a high one against the falling.
    """
    time = table["time"]
    error = input_error(table, tag)
    base = measure.value_at(time, error, instant - before)
    mask = (time >= instant) & (time <= instant + span)
    if not mask.any():
        raise measure.MeasureError(f"park_{tag}.txt ends before the SPEED change at {instant:.6g} s")
    moves = error[mask] - base
    pin = measure.value_at(time, table["v(vbat)"], instant)
    if state == 0:
        left = trip[0] - (pin + max(float(moves.max()), 0.0) / RATIOS[tag])
    else:
        left = (pin + min(float(moves.min()), 0.0) / RATIOS[tag]) - trip[1]
    return float(np.max(np.abs(moves))), left


def check_park(table, tag, start, target, state, mode, trips, misses, name):
    """The parked pin is on its target, no output moves and the output holds its state.

    Gives the largest kick and the least distance left to the trip of the mode entered.
    """
    settled, stop = start + PARK_SETTLED, start + PARK
    toggles = [start + toggle for toggle in PARK_TOGGLES]
    pin = measure.value_at(table["time"], table["v(vbat)"], toggles[0])
    if abs(pin - target) > 1e-3:
        misses.append(f"{name}: the pin is at {pin:.4f} V, not {target:.4f} V")
    if level_at(table, tag, toggles[0] - 50e-6) != state:
        misses.append(f"{name}: a{tag} was not {'high' if state else 'low'} when parked")
    for other in OUTPUTS:
        moved = edges_between(table, other, settled, stop)
        if moved:
            misses.append(f"{name}: a{other} moved {len(moved)} times")
    kicks, margins = [], []
    for instant, entered in zip(toggles, (other_mode(mode), mode)):
        kick, left = toggle_margin(table, tag, instant, state, trips[entered])
        kicks.append(kick)
        margins.append(left)
    return max(kicks), min(margins)


def parks(folder):
    misses = []
    notes = []
    found = {}
    for mode in ("slow", "fast"):
        table = load(folder, f"park_trips_{mode}.txt")
        if "v(cell)" not in table:
            raise measure.MeasureError(f"park_trips_{mode}.txt has no column v(cell)")
        found[mode] = trips(table, [])
    kicks, margins = [], []
    for tag in OUTPUTS:
        own = {mode: (found[mode][(tag, 1)], found[mode][(tag, -1)]) for mode in found}
        targets = park_targets(own)
        table = load(folder, f"park_{tag}.txt")
        least = None
        for index, (place, state, mode) in enumerate(PARK_CASES):
            where = "the centre" if place == "centre" else f"{1e3 * PARK_INSIDE:g} mV inside the {place}-mode trip"
            name = f"a{tag} parked at {where} from {'above' if state else 'below'}"
            kick, left = check_park(table, tag, SETTLED + index * PARK, targets[place], state, mode, own,
                                    misses, name)
            kicks.append(kick)
            margins.append(left)
            least = left if least is None else min(least, left)
        notes.append(f"a{tag}: {1e3 * least:.2f} mV left at the pin to the trip of the mode entered, at least")
    for note in notes:
        print(f"note: {note}")
    for miss in misses:
        print(f"miss: {miss}")
    print(f"clean = {0 if misses else 1}")
    print(f"speed_kick_mv = {1e3 * max(kicks):.4g}")
    print(f"speed_toggle_margin_mv = {1e3 * min(margins):.4g}")


def slow_segments(time, vbat, fastest=50.0, slowest=0.5):
    """(start, stop, direction, rate) of the stretches where the pin moves at slowest to fastest V/s."""
    rate = np.gradient(vbat, time)
    slow = (np.abs(rate) >= slowest) & (np.abs(rate) <= fastest)
    found = []
    index = 0
    while index < len(time):
        if not slow[index]:
            index += 1
            continue
        first = index
        while index < len(time) and slow[index] and np.sign(rate[index]) == np.sign(rate[first]):
            index += 1
        last = index - 1
        if last - first > 1:
            speed = abs(vbat[last] - vbat[first]) / (time[last] - time[first])
            found.append((time[first], time[last], int(np.sign(rate[first])), float(speed)))
    return found


def slow_crossings(table):
    """(output, direction, start, stop, rate) of each slow ramp of the pin through an output's threshold.

    The ramps are found on the cell's open-circuit voltage, which has no steps where the
    ladder's load or an output edge moves the pin.
    """
    time, vbat = table["time"], table["v(vbat)"]
    found = []
    for start, stop, direction, rate in slow_segments(time, table["v(cell)"]):
        low = measure.value_at(time, vbat, start)
        high = measure.value_at(time, vbat, stop)
        for tag, target in TARGETS.items():
            if min(low, high) < target < max(low, high):
                found.append((tag, direction, start, stop, rate))
    return found


def ramp_trips(table, notes):
    """Pin voltage at each output's first edge on every slow ramp through its threshold.

    Gives {(output, direction): [(rate, volts), ...]} with the rates in rising order.
    """
    time, vbat = table["time"], table["v(vbat)"]
    found = {}
    for tag, direction, start, stop, rate in slow_crossings(table):
        matching = [t for t, d in edges_between(table, tag, start, stop) if d == direction]
        if not matching:
            raise measure.MeasureError(
                f"a{tag} has no {'rising' if direction > 0 else 'falling'} edge on its slow ramp")
        if len(matching) > 1:
            notes.append(f"a{tag} made {len(matching)} edges on one slow ramp; the first is taken")
        found.setdefault((tag, direction), []).append((rate, measure.value_at(time, vbat, matching[0])))
    return {key: sorted(passes) for key, passes in found.items()}


def ramp_lag(rising):
    """How far the rising trip at the slower rate lies beyond the standing one.

    Each trip lies beyond the standing one by the rate times the ramp lag, so two
    rising trips (r1, v1) and (r2, v2) give r1 (v2 - v1) / (r2 - r1).
    """
    if len(rising) != 2:
        raise measure.MeasureError(f"{len(rising)} slow ramps up through a threshold, not two")
    (r1, v1), (r2, v2) = rising
    if not r2 > 1.2 * r1:
        raise measure.MeasureError(f"the two ramps run at {r1:.3g} and {r2:.3g} V/s, too close for a lag")
    return r1 * (v2 - v1) / (r2 - r1)


def trips(table, notes):
    """Standing pin voltages where each output rises and falls, from the slow ramps through its threshold.

    The falling trip is taken at the slower rate and moved by the rising trip's lag: the
    comparator is symmetric, and its centre moves by under 0.1 mV between the two rates.
    """
    passes = ramp_trips(table, notes)
    found = {}
    for tag in OUTPUTS:
        rising, falling = passes.get((tag, 1), []), passes.get((tag, -1), [])
        if not rising or not falling:
            raise measure.MeasureError(f"no slow ramp through {TARGETS[tag]} V in both directions")
        if len(falling) != 1:
            raise measure.MeasureError(f"{len(falling)} slow ramps down through {TARGETS[tag]} V, not one")
        lag = ramp_lag(rising)
        (rate, up), (down_rate, down) = rising[0], falling[0]
        if abs(down_rate - rate) > 0.2 * rate:
            raise measure.MeasureError(f"the ramps through {TARGETS[tag]} V run at {rate:.3g} V/s up and {down_rate:.3g} V/s down")
        found[(tag, 1)], found[(tag, -1)] = up - lag, down + lag
        notes.append(f"a{tag}: {1e3 * (up - down):.3f} mV of hysteresis on the ramp at {rate:.3g} mV/ms, "
                     f"{1e3 * lag:.3f} mV of lag each way")
    return found


def crossing_edges(table):
    """Most edges, either way, that one output makes on one slow ramp through its threshold."""
    counts = [len(edges_between(table, tag, start, stop)) for tag, _, start, stop, _ in slow_crossings(table)]
    if not counts:
        raise measure.MeasureError("no slow ramp through a threshold")
    return max(counts)


def trip(folder):
    notes = []
    table = load(folder, "trip.txt")
    if "v(cell)" not in table:
        raise measure.MeasureError("trip.txt has no column v(cell)")
    found = trips(table, notes)
    for note in notes:
        print(f"note: {note}")
    for tag in OUTPUTS:
        rising, falling = found[(tag, 1)], found[(tag, -1)]
        print(f"centre_{tag} = {0.5 * (rising + falling):.6f}")
        print(f"hysteresis_{tag} = {1e3 * (rising - falling):.4f}")
    print(f"edges_per_crossing = {crossing_edges(table)}")


def pin_steps(table, tag):
    """(time, direction) of the pin's steps through the window centre, up then down in each slot."""
    centre = TARGETS[tag]
    pin = measure.edges(table["time"], table["v(vbat)"], centre - 0.05, centre + 0.05)
    if not pin or [d for _, d in pin] != [1, -1] * (len(pin) // 2):
        raise measure.MeasureError(f"the pin does not step up then down through {centre} V")
    return pin


def step_delays(table, tag):
    """Delays from the pin crossing the window centre to the output's edge, for each step in turn."""
    delays = []
    for instant, direction in pin_steps(table, tag):
        later = [t for t, d in edges_between(table, tag, instant, table["time"][-1]) if d == direction]
        if not later:
            raise measure.MeasureError(f"a{tag} does not follow the pin's step at {instant:.6g} s")
        delays.append(later[0] - instant)
    return delays


def step_edges(table, tag):
    """Edges of the output, either way, from each of the pin's steps to the next step or the end."""
    bounds = [instant for instant, _ in pin_steps(table, tag)] + [table["time"][-1]]
    return [len(edges_between(table, tag, start, stop)) for start, stop in zip(bounds, bounds[1:])]


# the step bench's slots, in the order of each run
STEP_SLOTS = (("slow", "slow mode"), ("fast", "fast mode 5 us after SPEED rises"), ("fast", "fast mode"))


def step(folder):
    worst = {"slow": 0.0, "fast": 0.0}
    most = 0
    for tag in OUTPUTS:
        table = load(folder, f"step_{tag}.txt")
        delays = step_delays(table, tag)
        if len(delays) != 2 * len(STEP_SLOTS):
            raise measure.MeasureError(f"step_{tag}.txt holds {len(delays) // 2} pairs of steps, not {len(STEP_SLOTS)}")
        most = max(most, *step_edges(table, tag))
        for slot, (figure, name) in enumerate(STEP_SLOTS):
            rising, falling = delays[2 * slot:2 * slot + 2]
            print(f"note: {name}, a{tag}: {1e6 * rising:.3f} us rising, {1e6 * falling:.3f} us falling")
            worst[figure] = max(worst[figure], rising, falling)
    for figure, delay in worst.items():
        print(f"delay_{figure}_us = {1e6 * delay:.4f}")
    print(f"edges_per_step = {most}")


STARTUP_CASES = {
    "ramp_fast": "v(sup)",
    "fast_mode": "v(sup)",
    "ramp_slow": "v(sup)",
    "enable": "v(ensrc)",
    "vref": "v(refsrc)",
}
STARTUP_PINS = ("290", "410", "432", "455")
STARTUP_SETTLE = 1e-3
STARTUP_SETTLE_PIN = "455"


def startup_start(table, trigger, name):
    """VDD crossing 3.0 V (or its final value, if lower), or EN or VREF crossing half its final value."""
    source = table[trigger]
    if trigger == "v(sup)":
        level = min(3.0, float(source[-1]))
    else:
        level = 0.5 * float(source[-1])
    reached = np.nonzero(source >= level - 1e-6)[0]
    if len(reached) == 0 or source[0] >= level - 1e-6:
        raise measure.MeasureError(f"the {name} case has no rising {trigger}")
    return float(table["time"][reached[0]])


def startup_levels(table, tag):
    """Edges of an output against the supply of the moment, taken as at least 1 V.

    A band from the instantaneous supply catches an output that rides up with a
    slow ramp, and the 1 V floor keeps the foot of the ramp from counting.
    """
    supply = np.maximum(table["v(vdd)"], 1.0)
    return measure.edges(table["time"], table[output(tag)] / supply, 0.4, 0.6)


def reference_started(table):
    """The beta multiplier runs at the end of the run (about 56 mV across its resistor)."""
    return bool(table["v(xdut.xbias.nres)"][-1] >= 5e-3)


def startup_time(table, trigger, misses, name):
    """Time from the trigger until the reference current is within 10 % and every output is right.

    Each output must stay low until it is valid and then go straight to its
    final level. A wrong level or a second edge is a miss and gives the run's length.
    """
    time = table["time"]
    start = startup_start(table, trigger, name)
    longest = time[-1] - start
    reference = table["v(xdut.xbias.nres)"]
    if not reference_started(table):
        misses.append(f"{name}: the reference did not start; the time given is the run's length")
        return longest
    try:
        ready = start + measure.settle_time(time, reference, start, 0.1, hold=200e-6)
    except measure.MeasureError:
        misses.append(f"{name}: the reference does not settle; the time given is the run's length")
        return longest
    pin = float(table["v(vbat)"][-1])
    low, high = logic_band(table)
    wrong = False
    for tag in OUTPUTS:
        state = 1 if pin > TARGETS[tag] else 0
        found = startup_levels(table, tag)
        if [direction for _, direction in found] != ([1] if state else []):
            listed = ", ".join(f"{'up' if d > 0 else 'down'} at {1e6 * t:.1f} us" for t, d in found)
            misses.append(f"{name}: a{tag} should go {'straight high' if state else 'nowhere'}, edges {listed or 'none'}")
            wrong = True
        elif measure.final_level(table[output(tag)], low, high) != state:
            misses.append(f"{name}: a{tag} ends between the logic levels")
            wrong = True
        elif found:
            ready = max(ready, found[-1][0])
    if wrong:
        return longest
    return ready - start


def startup_settle(table, tag, start):
    """Time after start until the comparator's input, referred to the pin, stays within 1 mV.

    The gates draw no DC current, so the tap's final value is its value at the
    start of the run, with the supply still at 0 V. The bench runs long enough
    for this only at the highest cell voltage, where the pairs hold the most
    channel charge.
    """
    time = table["time"]
    error = (table[tap(tag)] - table[tap(tag)][0]) / RATIOS[tag]
    outside = np.nonzero((time >= start) & (np.abs(error) > STARTUP_SETTLE))[0]
    if len(outside) and outside[-1] == len(time) - 1:
        raise measure.MeasureError(f"{tap(tag)} is still {1e3 * error[-1]:.2f} mV off at the pin at the run's end")
    return float(time[outside[-1] + 1] - start) if len(outside) else 0.0


def startup(folder):
    misses = []
    worst = 0.0
    settle = {}
    started = 1
    for name, trigger in STARTUP_CASES.items():
        for pin in STARTUP_PINS:
            case = f"{name}_{pin}"
            columns = ["time", "v(vdd)", "v(vbat)", trigger, "v(xdut.xbias.nres)"] + [output(tag) for tag in OUTPUTS]
            if name == "enable":
                columns += [tap(tag) for tag in OUTPUTS]
            table = measure.load_wrdata(Path(folder) / f"startup_{case}.txt", columns)
            elapsed = startup_time(table, trigger, misses, case)
            started = started if reference_started(table) else 0
            print(f"note: {case}: {1e6 * elapsed:.2f} us")
            worst = max(worst, elapsed)
            if name == "enable" and pin == STARTUP_SETTLE_PIN:
                start = startup_start(table, trigger, case)
                settle = {tag: startup_settle(table, tag, start) for tag in OUTPUTS}
    for miss in misses:
        print(f"miss: {miss}")
    print(f"time_us = {1e6 * worst:.4f}")
    print(f"reference_started = {started}")
    for tag in OUTPUTS:
        print(f"settle_{tag}_us = {1e6 * settle[tag]:.1f}")


def bank_function(folder):
    misses = []
    for mode in ("slow", "fast"):
        table = load(folder, f"bank_ramp_{mode}.txt")
        before = len(misses)
        ramp_edges(table, 0.0, BANK_TURN, misses)
        misses[before:] = [f"{mode} mode: {miss}" for miss in misses[before:]]
    for miss in misses:
        print(f"miss: {miss}")
    print(f"clean = {0 if misses else 1}")


BENCHES = {"function": function, "parks": parks, "bank_function": bank_function, "trip": trip, "step": step,
           "startup": startup}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
