"""Model bench: fits the model's parameters from block runs at one corner, then judges it.

Run by signoff as a command bench (`python3 -m foycell_window.model_bench`) once per
corner, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Every simulation is its own:

1. the ladder alone gives each tap's ratio and the Thevenin impedance of every
   comparator input (benches/model_ladder.inc);
2. the bank and the bias block alone, fed through those impedances, give each
   comparator's offset, hysteresis and ramp lag from slow ramps at 2 mV/ms (slow mode)
   or 3.5 mV/ms (fast mode) and at half of that, and its delay against overdrive from
   steps, in both modes (benches/model_bank.inc);
3. the whole monitor, held 1 mV inside each rising trip as in the noise bench, gives
   the input noise spectrum in slow mode;
4. the whole monitor's trip ramps in both modes (benches/trip.inc, its first and slower
   ramp through each band) give the transistors' centres, against which the model's are
   judged.

It prints transitions_per_crossing (the hour ramp, slow mode), centre_error_mv, and the
model's hysteresis and delay beside the transistors' as figures with no limit.
"""

import json
import os
import re
import sys
import zlib
from pathlib import Path

import numpy as np

from foycell_window import model, noise, post
from foycell_window.measure import MeasureError, edges, load_wrdata

CHANNELS = ("300", "425", "440")
THRESHOLDS = {"300": 3.00, "425": 4.25, "440": 4.40}
INPUTS = {"n300": "tap300", "n425": "tap425", "n440": "tap440", "r425": "ref425", "r440": "ref440"}
MODES = {"slow": 0, "fast": 1}
# the bank ramps' rates at the pin, V/s (each also run at half the rate)
RATES = {"slow": 2.0, "fast": 3.5}
# the first of the trip benches' two rates, for the whole monitor's trip runs
TRIP_RATES = {"slow": 5.0, "fast": 7.0}

# ramps on the bank: from SPAN below each threshold to SPAN above and back, at the pin; no trip
# of the crossings without mismatch lay more than 24 mV from its threshold
SPAN = 0.03
SETTLE = 0.3e-3
# the half-rate ramp passes each trip from BEFORE ahead of it to AFTER past it, and moves at
# FAST_RATE elsewhere, all at the pin
BEFORE = 0.005
AFTER = 0.002
FAST_RATE = 100.0
# steps on the bank: from STEP_FROM below each threshold to past its rising trip
STEP_FROM = -0.1
OVERDRIVES = (0.005, 0.012, 0.03)
STEP_TO_BENCH = 0.1            # the step bench's +100 mV step
# each step is held for twice the longest delay seen at tt (320 us slow, 60 us fast, at 5 mV)
STEP_TIME = {"slow": 0.7e-3, "fast": 0.15e-3}
STEP_MAX = {"slow": "5u", "fast": "1u"}
# A comparator without a latch can have less than 1 V/V from the pin to OUTA-OUTB at its
# trip; a pair without current has about 1e-134. The model takes any gain above this.
LEAST_GAIN = 1e-3
# the Thevenin fit uses frequencies where the impedance is still above this share of R
FIT_FLOOR = 0.2


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


# 1. the ladder

def thevenin(frequency, real, imag):
    """(R, C) of R in parallel with C that best match an impedance over frequency."""
    frequency, real, imag = (np.asarray(x, dtype=float) for x in (frequency, real, imag))
    z = real + 1j * imag
    r = float(np.real(z[0]))
    if not r > 0:
        raise MeasureError("the impedance has no resistive part at the lowest frequency")
    keep = np.abs(z) >= FIT_FLOOR * r
    if keep.sum() < 3:
        raise MeasureError("too few points to fit the impedance")
    # 1/Z = 1/R + j w C
    admittance = 1 / z[keep]
    c = float(np.sum(np.imag(admittance) * 2 * np.pi * frequency[keep]) / np.sum((2 * np.pi * frequency[keep]) ** 2))
    if not c > 0:
        raise MeasureError("the impedance has no capacitive part")
    return r, c


def ladder(run, header, netlist, root, folder):
    deck = "\n".join(["* foycell-window model bench: ladder", f".include {header}", f".include {netlist}",
                      f".include {root}/benches/model_ladder.inc", ".end", ""])
    found = noise.values(run(deck, folder, "ladder"))
    result = {}
    for channel in CHANNELS:
        result[f"ratio_{channel}"] = found[f"ratio_{channel}"]
    for node in INPUTS:
        table = load_wrdata(folder / f"z_{node}.txt")
        result[f"r_{node}"], result[f"c_{node}"] = thevenin(table["frequency"], table["zre"], table["zim"])
    for channel in ("425", "440"):
        if abs(found[f"ref_{channel}"] - 1) > 1e-4:
            raise MeasureError(f"REF{channel} is not VREF at DC")
    return result


# 2. the bank

def bank_deck(header, netlist, root, lad, spd, name, pins, tstop, step, options="klu"):
    """A bank run whose pin-referred input u(t) = pins (time, volts from each threshold).

    The ramps take 50 us steps with trtol 1, as the trip benches' slow mode does; the steps
    keep the default trtol, which gave the same delays within 0.2 % in half the time at tt,
    and ngspice's default charge tolerance, as the step bench does.
    """
    lines = [f"* foycell-window model bench: bank, {name}", f".include {header}", f".include {netlist}",
             f".param spd={spd}"]
    lines.append(".param " + " ".join(f"r{c}={lad[f'r_n{c}']:.6g} c{c}={lad[f'c_n{c}']:.6g}" for c in CHANNELS))
    lines.append(".param " + " ".join(f"rr{c}={lad[f'r_r{c}']:.6g} cr{c}={lad[f'c_r{c}']:.6g}" for c in ("425", "440")))
    lines.append(f".include {root}/benches/model_bank.inc")
    for channel in CHANNELS:
        share = [(t, lad[f"ratio_{channel}"] * (THRESHOLDS[channel] + u)) for t, u in pins[channel]]
        lines.append(f"ve{channel} e{channel} 0 {pwl(share)}")
        lines.append(f"vu{channel} u{channel} 0 {pwl(pins[channel])}")
    lines += [f".options {options}", ".control", "set wr_singlescale", "set wr_vecnames",
              "save v(vdd) v(a300) v(a425) v(a440) v(u300) v(u425) v(u440)",
              f"tran {step} {tstop:.9g} 0 {step}",
              f"wrdata {name}.txt v(vdd) v(a300) v(a425) v(a440) v(u300) v(u425) v(u440)", ".endc", ".end", ""]
    return "\n".join(lines)


def output_edges(table, channel):
    vdd = float(np.mean(table["v(vdd)"]))
    return edges(table["time"], table[f"v(a{channel})"], 0.4 * vdd, 0.6 * vdd)


def ramp_trips(table, channel, turn):
    """Pin-referred (rising, falling) trip of one channel on a ramp up to `turn` and back."""
    found = output_edges(table, channel)
    if [d for _, d in found] != [1, -1] or not found[0][0] < turn < found[1][0]:
        raise MeasureError(f"a{channel} does not rise once on the way up and fall once on the way down")
    u = table[f"v(u{channel})"]
    return tuple(float(np.interp(t, table["time"], u)) for t, _ in found)


def step_delays(table, channel, times):
    """Delay of the rising edge after each step time; each step must give one edge up and one down."""
    found = output_edges(table, channel)
    if [d for _, d in found] != [1, -1] * len(times):
        raise MeasureError(f"a{channel} does not rise once and fall once for each of its {len(times)} steps")
    delays = []
    for start in times:
        later = [t for t, d in found if d > 0 and t > start]
        if not later:
            raise MeasureError(f"a{channel} does not rise after the step at {start:.6g} s")
        delays.append(later[0] - start)
    return delays


def half_rate_ramp(rising, falling, rate):
    """Pin-referred points that pass each trip at half the rate, and the turn between them.

    The pin moves at FAST_RATE to BEFORE ahead of the trip that the full-rate ramp found,
    at rate/2 to AFTER past it, and at FAST_RATE on.
    """
    points = [(0, -SPAN), (SETTLE, -SPAN)]

    def move(to, speed):
        t, u = points[-1]
        points.append((t + abs(to - u) / speed, to))

    move(rising - BEFORE, FAST_RATE)
    move(rising + AFTER, rate / 2)
    move(SPAN, FAST_RATE)
    turn = points[-1][0]
    move(falling + BEFORE, FAST_RATE)
    move(falling - AFTER, rate / 2)
    move(-SPAN, FAST_RATE)
    return points, turn


def bank(run, header, netlist, root, folder, lad, mode):
    """Each channel's pin-referred ramp trips at the bench's rate and at half of it, and its delays."""
    rate = RATES[mode]
    sweep = 2 * SPAN / rate
    turn = SETTLE + sweep
    ramp = [(0, -SPAN), (SETTLE, -SPAN), (turn, SPAN), (turn + sweep, -SPAN)]
    deck = bank_deck(header, netlist, root, lad, MODES[mode], f"ramp_{mode}", {c: ramp for c in CHANNELS},
                     turn + sweep + 0.1e-3, "50u", options="trtol=1 klu")
    run(deck, folder, f"ramp_{mode}")
    table = load_wrdata(folder / f"ramp_{mode}.txt")
    trips = {channel: ramp_trips(table, channel, turn) for channel in CHANNELS}

    # the same trips at half the rate, passed slowly from BEFORE ahead of each
    halves = {channel: half_rate_ramp(*trips[channel], rate) for channel in CHANNELS}
    end = max(points[-1][0] for points, _ in halves.values())
    deck = bank_deck(header, netlist, root, lad, MODES[mode], f"half_{mode}",
                     {c: points + [(end + 0.1e-3, -SPAN)] for c, (points, _) in halves.items()},
                     end + 0.1e-3, "50u", options="trtol=1 klu")
    run(deck, folder, f"half_{mode}")
    table = load_wrdata(folder / f"half_{mode}.txt")
    slower = {channel: ramp_trips(table, channel, halves[channel][1]) for channel in CHANNELS}

    # steps from STEP_FROM to each overdrive past the ramp's rising trip, then back
    hold = STEP_TIME[mode]
    stops = {c: [trips[c][0] + od for od in OVERDRIVES] + [STEP_TO_BENCH] for c in CHANNELS}
    times = [SETTLE + 1.5 * hold * k for k in range(len(OVERDRIVES) + 1)]
    pins = {}
    for channel in CHANNELS:
        points = [(0, STEP_FROM)]
        for start, stop in zip(times, stops[channel]):
            points += [(start, STEP_FROM), (start + 100e-9, stop), (start + hold, stop), (start + hold + 100e-9, STEP_FROM)]
        pins[channel] = points
    deck = bank_deck(header, netlist, root, lad, MODES[mode], f"steps_{mode}", pins, times[-1] + 1.5 * hold,
                     STEP_MAX[mode], options="chgtol=1e-14 klu")
    run(deck, folder, f"steps_{mode}")
    table = load_wrdata(folder / f"steps_{mode}.txt")
    delays = {channel: step_delays(table, channel, times) for channel in CHANNELS}
    return trips, slower, stops, delays


def standing_trips(full, half, rate):
    """Pin-referred (rising, falling) trips of a standing input, and the ramp lag.

    Each trip moves outwards by rate times the lag, so the trips at rate and rate/2
    give both: lag = (full - half) / (rate/2), standing = full - rate lag. The lag is
    the mean of the rising and the falling trip's.
    """
    lags = [(full[0] - half[0]) / (rate / 2), (half[1] - full[1]) / (rate / 2)]
    lag = float(np.mean(lags))
    if not lag > 0:
        raise MeasureError(f"the trips move inwards when the ramp is faster (lags {lags[0]:.3g} and {lags[1]:.3g} s)")
    return full[0] - rate * lag, full[1] + rate * lag, lag


def parameters(lad, vref, mode, trips, slower, stops, delays, white, flicker, channel):
    """The model's parameters of one channel in one mode, from its block runs."""
    ratio = lad[f"ratio_{channel}"]
    up, down, lag = standing_trips(trips[channel], slower[channel], RATES[mode])
    up, down = THRESHOLDS[channel] + up, THRESHOLDS[channel] + down
    t0, tau = model.fit_lag(THRESHOLDS[channel] + STEP_FROM, THRESHOLDS[channel] + np.array(stops[channel]),
                            up, delays[channel])
    return {"ratio": ratio, "vref": vref, "offset": ratio * 0.5 * (up + down) - vref,
            "hysteresis": ratio * (up - down), "lag": lag, "t0": t0, "tau": tau, "white": white, "flicker": flicker}


# 3. the noise

def noise_fit(run_header, netlist, root, folder, vdd, centres):
    """(white, flicker) of each channel, from .noise 1 mV below its rising trip.

    The sweeps lie about the transistors' centres, so a monitor whose outputs trip at
    the wrong threshold still gives a spectrum, and a trip need not lie at a fold (a
    comparator without a latch has none).
    """
    devices = noise.flatten(Path(netlist).read_text())
    found = {channel: noise.probes(devices, channel) for channel in CHANNELS}
    cases = [(channel, "low") for channel in CHANNELS]
    points, held = noise.held_trips(folder, run_header, netlist, root, found, cases, steepening=0, centres=centres)
    fits = {}
    for case in cases:
        rms, gain, misses = noise.noise_at(folder, run_header, netlist, root, found, case, points, held, vdd,
                                           latched=False, least_gain=LEAST_GAIN)
        if misses:
            raise MeasureError(f"the noise run at the {case[0]} trip linearised a circuit that is not working: {misses[0]}")
        table = load_wrdata(folder / f"spectrum_{case[0]}_low.txt")
        fits[case[0]] = model.fit_noise(table["frequency"], table["inoise_spectrum"])
        print(f"note: noise at the {case[0]} trip, {1e3 * rms:.4g} mV from .noise, "
              f"{1e3 * model.band_rms(*fits[case[0]]):.4g} mV from the fit")
    return fits


# 4. the transistors' trips

def monitor_trips(run, header, netlist, root, folder, mode):
    spd = MODES[mode]
    deck = "\n".join([f"* foycell-window model bench: whole-monitor trips, {mode} mode", f".include {header}",
                      f".include {netlist}", f".param spd={spd} slow={TRIP_RATES[mode]}",
                      f".include {root}/benches/trip.inc", ".end", ""])
    sub = folder / f"trip_{mode}"
    sub.mkdir(exist_ok=True)
    run(deck, sub, "trip")
    return slow_trips(post.load(sub, "trip.txt"))


def slow_trips(table):
    """Pin voltage at each output's first rising and first falling edge on any slow ramp.

    An output is judged wherever it switches, not only on the ramps through its own
    threshold, so that a monitor whose outputs trip at the wrong threshold still gives
    a centre to set against the model's.
    """
    time, vbat = table["time"], table["v(vbat)"]
    found = {}
    for channel in CHANNELS:
        edges_seen = {1: [], -1: []}
        for start, stop, direction, _ in post.slow_segments(time, table["v(cell)"]):
            edges_seen[direction] += [t for t, d in post.edges_between(table, channel, start, stop) if d == direction]
        if not edges_seen[1] or not edges_seen[-1]:
            raise MeasureError(f"a{channel} does not switch both ways on the slow ramps")
        found[channel] = tuple(float(np.interp(min(edges_seen[d]), time, vbat)) for d in (1, -1))
    return found


def header_parameter(text, name):
    """The value of one .param of the corner's header."""
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.I | re.M)
    if len(found) != 1:
        raise MeasureError(f"the header sets .param {name} {len(found)} times")
    return float(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    root = Path.cwd()
    os.environ["ROOT"] = str(root)
    run = noise.run

    lad = ladder(run, header, netlist, root, folder)
    vref = header_parameter(Path(header).read_text(), "vref")
    transistors = {mode: monitor_trips(run, header, netlist, root, folder, mode) for mode in MODES}
    centres = {channel: 0.5 * sum(transistors["slow"][channel]) for channel in CHANNELS}
    noises = noise_fit(header, netlist, root, folder, vdd, centres)

    params, measured = {}, {}
    for mode in MODES:
        trips, slower, stops, delays = bank(run, header, netlist, root, folder, lad, mode)
        for channel in CHANNELS:
            params[mode, channel] = parameters(lad, vref, mode, trips, slower, stops, delays, *noises[channel], channel)
            measured[mode, channel] = {"delay_100mv": delays[channel][-1]}

    errors = []
    for mode in MODES:
        for channel in CHANNELS:
            p = params[mode, channel]
            rising, falling = transistors[mode][channel]
            error = model.centre(p) - 0.5 * (rising + falling)
            errors.append(abs(error))
            hys_model = model.hysteresis(p, TRIP_RATES[mode])
            start, stop = THRESHOLDS[channel] - 0.1, THRESHOLDS[channel] + 0.1
            print(f"note: {mode} {channel}: " + ", ".join(f"{k} {v:.6g}" for k, v in p.items()))
            print(f"centre_{channel}_{mode}_model = {model.centre(p):.6f}")
            print(f"hysteresis_{channel}_{mode}_model_mv = {1e3 * hys_model:.4f}")
            print(f"hysteresis_{channel}_{mode}_mv = {1e3 * (rising - falling):.4f}")
            print(f"delay_{channel}_{mode}_model_us = {1e6 * model.delay(p, start, stop):.4f}")
            print(f"delay_{channel}_{mode}_us = {1e6 * measured[mode, channel]['delay_100mv']:.4f}")
    print(f"centre_error_mv = {1e3 * noise.worst(errors):.4f}")

    seed = zlib.crc32(corner.encode())
    counts = []
    for index, channel in enumerate(CHANNELS):
        for direction in (1, -1):
            counts.append(model.transitions(params["slow", channel], direction, seed + 2 * index + (direction < 0)))
    print(f"note: hour-ramp transitions per crossing, up and down for 3.00, 4.25 and 4.40 V: {counts}")
    print(f"transitions_per_crossing = {noise.worst(counts)}")

    (folder / "model_parameters.json").write_text(json.dumps(
        {f"{mode}_{channel}": p for (mode, channel), p in params.items()}, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, model.ModelError, RuntimeError, OSError, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
