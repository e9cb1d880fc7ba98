"""Noise bench: .noise 1 mV inside each trip, with the latch held in the state that meets it."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from foycell_window.measure import MeasureError, load_wrdata

CHANNELS = ("300", "425", "440")
REFERENCES = {"300": "vref", "425": "ref425", "440": "ref440"}
OUTPUTS = {"300": "above_3v00", "425": "above_4v25", "440": "above_4v40"}
THRESHOLDS = {"300": 3.00, "425": 4.25, "440": 4.40}
STATES = ("low", "high")

# Each trip lies 13 to 23 mV beyond its threshold at the pin, so a sweep from 40 mV
# on one side to 40 mV on the other starts outside the window and crosses one trip.
SPAN = 0.04
STEP = 1e-4
INSIDE = 1e-3
# Near a fold OUTB-OUTA follows the square root of the distance, so its last step
# before the trip is at least 2.7 times its step 1 mV earlier (11 to 130 in our runs).
FOLD_STEEPENING = 2.0
GAIN_BAND = (1.0, 10e3)
LEAST_GAIN = 1.0

# read-back tolerances against the swept state
SPLIT_TOLERANCE = 0.01
CURRENT_TOLERANCE = 0.02

# Just past a trip ngspice restarts from the guesses of the state that has vanished,
# and where Newton, gmin and source stepping all fail, it ends the sweep with these.
ABORT = re.compile(r"^(error: the operating point could not be simulated successfully\.|\s*any of the following steps may fail\.!|"
                   r"doanalyses: .*|dc simulation\(s\) aborted|error: incomplete or empty netlist|\s*or no \".plot\".*|"
                   r"no simulations run!)\s*$", re.I | re.M)
ERRORS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such (command|vector)|is not a valid .* line, ignored|"
                    r"^undefined parameter|unable to open input file", re.I | re.M)
VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", re.I | re.M)


# netlist

def _logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s\$.*|;.*", "", raw).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Subcircuits of a netlist as {name: (ports, instance lines)}, all in lower case."""
    found, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x"):
            found[current][1].append(words)
    return found


def flatten(text, top="bank"):
    """The MOS devices under one subcircuit as (path, model, nodes).

    Paths and inner nets take ngspice's dotted names below the top cell, so a
    schematic gives xc300.xm1 and net xc300.da where the extracted bank gives
    x60 and net xc300_da. Nets of the top cell keep their own names.
    """
    cells = subcircuits(text)
    if top not in cells:
        raise MeasureError(f"the netlist has no subcircuit {top}")
    devices = []

    def expand(name, prefix, nets):
        ports, lines = cells[name]
        for words in lines:
            plain = [word for word in words if "=" not in word]
            instance, nodes, model = plain[0], plain[1:-1], plain[-1]
            mapped = [nets.get(node, node if not prefix else prefix + node) for node in nodes]
            if model in cells:
                inner = dict(zip(cells[model][0], mapped))
                expand(model, prefix + instance + ".", inner)
            else:
                devices.append((prefix + instance, model, mapped))

    expand(top, "", {})
    if not devices:
        raise MeasureError(f"subcircuit {top} holds no devices")
    return devices


def probes(devices, channel):
    """The devices of one channel that the bench reads back, by their connections.

    pair_a and pair_b are the input pair (drain, gate, source, bulk) on the TAP and
    the reference side, load_a and load_b the diode loads at OUTA and OUTB, and x the
    output stage's inner node, found as the gate of the output inverter.
    """
    tail, outa, outb = f"tail{channel}", f"outa{channel}", f"outb{channel}"
    found = {"pair_a": [], "pair_b": [], "load_a": [], "load_b": []}
    inverter = []
    for path, model, nodes in devices:
        if len(nodes) != 4:
            continue
        drain, gate, source, _ = nodes
        if model.endswith("nmos") and source == tail and gate == f"tap{channel}":
            found["pair_a"].append(path)
        elif model.endswith("nmos") and source == tail and gate == REFERENCES[channel]:
            found["pair_b"].append(path)
        elif model.endswith("pmos") and drain == gate == outa:
            found["load_a"].append(path)
        elif model.endswith("pmos") and drain == gate == outb:
            found["load_b"].append(path)
        elif model.endswith("nmos") and drain == OUTPUTS[channel]:
            inverter.append(gate)
    if any(not paths for paths in found.values()) or len(set(inverter)) != 1:
        raise MeasureError(f"the bank's netlist lacks the pair, the loads or the output stage of channel {channel}")
    if len(found["pair_a"]) != len(found["pair_b"]) or len(found["load_a"]) != len(found["load_b"]):
        raise MeasureError(f"channel {channel} has unequal sides in the bank's netlist")
    found["x"] = inverter[0]
    return found


# sweeps

def expected_states(channel, state, centres=None):
    """Latch states (1 high) of all channels with the cell near one channel's threshold.

    Without centres the thermometer code gives the others' states; with centres
    {channel: volts}, each other channel is high where its centre lies lower.
    """
    if centres:
        return {other: int(centres[other] < centres[channel]) if other != channel else int(state == "high")
                for other in CHANNELS}
    order = CHANNELS.index(channel)
    return {other: int(index < order or (index == order and state == "high")) for index, other in enumerate(CHANNELS)}


def sweep_limits(channel, state, centre=None):
    """Start and stop of the sweep that reaches a state from outside its window and crosses its next trip.

    The window is taken about the channel's threshold, or about `centre` where given.
    """
    sign = 1 if state == "high" else -1
    threshold = THRESHOLDS[channel] if centre is None else centre
    return round(threshold + sign * SPAN, 6), round(threshold - sign * SPAN, 6)


def trip(cell, split, high, stop, steepening=FOLD_STEEPENING):
    """The last index that holds the starting state, and the trip halfway to the next point.

    split is OUTB-OUTA of the channel, positive in the high state. The sweep must
    start in the given state and leave it once, either by a jump or by ending
    short of its stop where ngspice found no solution. Either must happen at a
    fold: OUTB-OUTA moves by its last step at least `steepening` times as much
    as by the step 1 mV before.
    """
    cell = np.asarray(cell, dtype=float)
    split = np.asarray(split, dtype=float)
    if cell.shape != split.shape or len(cell) < 3:
        raise MeasureError("a sweep needs equal arrays of three points or more")
    if not np.all(np.isfinite(cell)) or not np.all(np.isfinite(split)):
        raise MeasureError("a sweep holds nan or inf")
    steps = np.diff(cell)
    step = steps[0]
    if not np.allclose(steps, step, rtol=1e-3) or step == 0:
        raise MeasureError("a sweep needs even steps")
    state = split > 0 if high else split < 0
    if not state[0]:
        raise MeasureError("the sweep does not start in its state")
    changes = np.nonzero(np.diff(state.astype(int)))[0]
    if len(changes) > 1:
        raise MeasureError(f"the sweep leaves its state {len(changes)} times")
    if len(changes) == 1:
        last = int(changes[0])
    elif (stop - cell[-1]) / step > 0.5:
        last = len(cell) - 1
    else:
        raise MeasureError("the sweep never leaves its state")
    earlier = last - int(round(INSIDE / abs(step)))
    if earlier < 1:
        raise MeasureError("the sweep starts less than 1 mV before its trip")
    if not abs(split[last] - split[last - 1]) > steepening * abs(split[earlier] - split[earlier - 1]):
        raise MeasureError(f"the sweep leaves its state at {cell[last]:.5f} V, but not at a fold")
    return last, float(cell[last] + step / 2)


def held_index(cell, last, trip_volts, inside=INSIDE):
    """The swept point nearest the trip that lies at least `inside` volts before it."""
    cell = np.asarray(cell, dtype=float)
    for index in range(last, -1, -1):
        if abs(cell[index] - trip_volts) >= inside - 1e-9:
            return index
    raise MeasureError(f"the sweep starts less than {inside * 1e3:g} mV before its trip")


def node_voltages(text):
    """{node: volts} from the .ic lines that ngspice's wrnodev writes."""
    found = {}
    for line in text.split("\n"):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)", line, re.I)
        try:
            volts = float(match[2]) if match else np.nan
        except ValueError:
            volts = np.nan
        if not np.isfinite(volts):
            raise MeasureError(f"not a node voltage: {line!r}")
        found[match[1].lower()] = volts
    if not found:
        raise MeasureError("no node voltages to hold")
    return found


# read-back

def values(text):
    """The `name = number` lines of an ngspice log, last one of a name winning."""
    found = {}
    for name, number in VALUE.findall(text):
        try:
            found[name.lower()] = float(number)
        except ValueError:
            continue
    return found


def state_misses(held, noise, states):
    """Why the state that .noise linearised is not the swept one, as a list of reasons."""
    misses = []
    for channel, high in states.items():
        for name in (f"split_{channel}", f"pair_a_{channel}", f"pair_b_{channel}", f"load_a_{channel}", f"load_b_{channel}"):
            if name not in held or name not in noise:
                raise MeasureError(f"{name} was not read back")
        split = noise[f"split_{channel}"]
        if (split > 0) != bool(high):
            misses.append(f"the {channel} latch is {'low' if high else 'high'} in .noise")
        if abs(split - held[f"split_{channel}"]) > SPLIT_TOLERANCE * abs(held[f"split_{channel}"]) + 1e-3:
            misses.append(f"OUTB-OUTA of {channel} is {split:.4g} V in .noise against {held[f'split_{channel}']:.4g} V swept")
        tail = abs(held[f"pair_a_{channel}"]) + abs(held[f"pair_b_{channel}"])
        for side in ("pair_a", "pair_b", "load_a", "load_b"):
            name = f"{side}_{channel}"
            if abs(abs(noise[name]) - abs(held[name])) > CURRENT_TOLERANCE * tail:
                misses.append(f"{name} carries {abs(noise[name]):.4g} A in .noise against {abs(held[name]):.4g} A swept")
    return misses


def lowest_gain(frequency, gain, band=GAIN_BAND):
    """Least gain within the band of frequencies, which must be covered end to end."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.shape != gain.shape or len(frequency) < 2:
        raise MeasureError("a gain needs equal arrays of two points or more")
    if frequency[0] > band[0] * 1.0001 or frequency[-1] < band[1] * 0.9999:
        raise MeasureError(f"the gain does not cover {band[0]:g} to {band[1]:g} Hz")
    inside = (frequency >= band[0] * 0.9999) & (frequency <= band[1] * 1.0001)
    if not np.all(np.isfinite(gain[inside])):
        raise MeasureError("the gain holds nan or inf")
    return float(np.min(gain[inside]))


def worst(figures):
    """The largest of the figures, which must all be there."""
    if not figures or any(figure is None or not np.isfinite(figure) for figure in figures):
        raise MeasureError("a figure is missing")
    return max(figures)


# decks

def _sum(paths, quantity, model):
    return " + ".join(f"@n.xdut.xbank.{path}.n{model}[{quantity}]" for path in paths)


def read_back(found):
    """Control lines that print what the bench compares between the swept and the held state."""
    lines = []
    for channel in CHANNELS:
        parts = found[channel]
        for side in ("pair_a", "pair_b"):
            lines.append(f"let {side}_{channel} = {_sum(parts[side], 'ids', 'sg13_hv_nmos')}")
        for side in ("load_a", "load_b"):
            lines.append(f"let {side}_{channel} = {_sum(parts[side], 'ids', 'sg13_hv_pmos')}")
        # The kit gives a PMOS's vgs as source less gate, so a diode load's is VDD less its node.
        lines.append(f"let split_{channel} = {_sum(parts['load_a'][:1], 'vgs', 'sg13_hv_pmos')}"
                     f" - {_sum(parts['load_b'][:1], 'vgs', 'sg13_hv_pmos')}")
        lines.append(f"let feed_{channel} = @n.xdut.xbias.xout{channel}.nsg13_hv_pmos[ids]")
    lines.append("let bias = @n.xdut.xbias.xdioden.nsg13_hv_nmos[ids]")
    for index, channel in enumerate(CHANNELS, 1):
        lines.append(f"let out_{channel} = @n.xl{index}n.nsg13_hv_nmos[vgs]")
    names = [f"{name}_{channel}" for channel in CHANNELS for name in ("pair_a", "pair_b", "load_a", "load_b", "split", "feed", "out")]
    lines += [f'echo "{name} = $&{name}"' for name in [*names, "bias"]]
    return lines


def circuit(header, netlist, root, cell):
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {root}/benches/supply.inc",
        "",
        "* logic inputs through their source impedance, slow mode",
        "vspeed spsrc 0 0",
        "rspeed spsrc speed 1k",
        "",
        "* cell, the noise input, behind a noiseless 1 kOhm",
        f"vcellsrc cell 0 dc {cell} ac 1",
        "rcell cell vbat 1k noisy=0",
        "",
        f".include {root}/benches/fixture.inc",
    ]


def starting_guess(found):
    """Latch and node x guesses for each channel's state, set by the parameters on300 to on440."""
    lines = [".param " + " ".join(f"on{channel}=0" for channel in CHANNELS)]
    for channel in CHANNELS:
        lines.append(f".nodeset v(xdut.xbank.outa{channel})={{vdd-0.7*on{channel}}} "
                     f"v(xdut.xbank.outb{channel})={{vdd-0.7+0.7*on{channel}}}")
        lines.append(f".nodeset v(xdut.xbank.{found[channel]['x']})={{vdd*(1-on{channel})}}")
    return lines


def sweep_deck(header, netlist, root, found, sweeps, held, centres=None):
    """One deck with a DC sweep per (channel, state, start, stop).

    With held set, each sweep stops at its held point and writes the node voltages
    and the read-back there; otherwise it writes the latches of the whole sweep.
    """
    lines = ["* foycell-window noise: DC sweeps from outside each window", ""]
    lines += circuit(header, netlist, root, sweeps[0][2])
    lines += [""] + starting_guess(found) + ["", ".control"]
    # Newton, then gmin and source stepping, but no transient, which could settle
    # in either latch state inside the window
    lines += ["optran 1 1 1 0 1m 0", "option itl2=2000", "set wr_singlescale", "set wr_vecnames"]
    for channel, state, start, stop in sweeps:
        step = STEP if stop > start else -STEP
        lines.append("")
        lines += [f"alterparam on{other} = {high}" for other, high in expected_states(channel, state, centres).items()]
        # half a step past the last point, so that rounding neither adds nor drops one
        lines += ["reset", f"dc vcellsrc {start} {stop + step / 2:.7f} {step}"]
        if held:
            lines += [f'echo "held {channel} {state}"', f"wrnodev held_{channel}_{state}.ic",
                      "let cell = v(cell)[length(v(cell)) - 1]", 'echo "cell = $&cell"']
            lines += read_back(found)
        else:
            nodes = " ".join(f"v(xdut.xbank.out{side}{other})" for other in CHANNELS for side in "ab")
            lines.append(f"wrdata sweep_{channel}_{state}.txt {nodes}")
    return "\n".join(lines + [".endc", "", ".end", ""])


def held_sections(text):
    """The read-back of each held sweep, as {(channel, state): values}."""
    parts = re.split(r"(?m)^held (\d+) (low|high)\s*$", text)
    return {(channel, state): values(body) for channel, state, body in zip(parts[1::3], parts[2::3], parts[3::3])}


def noise_deck(header, netlist, root, found, channel, cell, held_nodes):
    lines = [f"* foycell-window noise: .noise at channel {channel}, cell {cell:.6f} V, held state", ""]
    lines += circuit(header, netlist, root, f"{cell:.6f}")
    lines += ["", "* every node of the swept solution"]
    lines += [f".nodeset v({node})={volts:.12g}" for node, volts in held_nodes.items()] + ["", ".control"]
    # Newton alone from the held solution, so .noise linearises exactly that state
    lines += ["optran 1 0 0 0 1m 0", "set wr_singlescale", "set wr_vecnames"]
    lines.append(f"noise v(xdut.xbank.outa{channel}, xdut.xbank.outb{channel}) vcellsrc dec 20 1 100k")
    lines += ["let rms = inoise_total", 'echo "rms = $&rms"', "setplot previous",
              "let gain = onoise_spectrum/inoise_spectrum", "wrdata gain.txt gain",
              "wrdata spectrum.txt inoise_spectrum"]
    lines += read_back(found)
    return "\n".join(lines + [".endc", "", ".end", ""])


# running

def run(deck, folder, name, may_abort=False):
    """Run one deck in the folder and return what it printed. Any ngspice error fails the bench.

    ngspice's notes and warnings go to stderr, kept apart so that they cannot split
    a printed value. With may_abort, a DC sweep may end early, and trip() judges
    where it ended.
    """
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, errors="replace")
    (folder / f"{name}.log").write_text(done.stdout)
    (folder / f"{name}.err").write_text(done.stderr)
    text = done.stdout + "\n" + done.stderr
    aborted = may_abort and "dc simulation(s) aborted" in text
    if aborted:
        text = ABORT.sub("", text)
    error = ERRORS.search(text)
    if done.returncode and not aborted or error:
        raise RuntimeError(f"ngspice failed in {folder / name}.sp: {error[0].strip() if error else f'exit {done.returncode}'}")
    return done.stdout


def held_trips(folder, header, netlist, root, found, cases, steepening=FOLD_STEEPENING, centres=None):
    """Each case's trip and held point, and the read-back of its held sweep.

    Only one latch state exists outside a window, so each sweep starts there and
    follows its state to the next trip, which must lie at a fold unless steepening
    is 0. Windows lie about the thresholds, or about centres {channel: volts} where
    given, which then also set the states that the other latches must hold.
    Returns points {case: (trip, held cell, held split)} and held {case: values}.
    """
    centres = centres or {}
    points, starts = {}, {}
    for channel, state in cases:
        starts[channel, state], stop = sweep_limits(channel, state, centres.get(channel))
        sweep = [(channel, state, starts[channel, state], stop)]
        run(sweep_deck(header, netlist, root, found, sweep, held=False, centres=centres), folder, f"sweep_{channel}_{state}",
            may_abort=True)
        table = load_wrdata(folder / f"sweep_{channel}_{state}.txt", rising=False)
        cell = table["v-sweep"]
        splits = {other: table[f"v(xdut.xbank.outb{other})"] - table[f"v(xdut.xbank.outa{other})"] for other in CHANNELS}
        for other, high in expected_states(channel, state, centres).items():
            if other != channel and np.any((splits[other] > 0) != bool(high)):
                raise MeasureError(f"the {other} latch changes state in the sweep of {channel} {state}")
        last, trip_volts = trip(cell, splits[channel], state == "high", stop, steepening)
        index = held_index(cell, last, trip_volts)
        points[channel, state] = (trip_volts, float(cell[index]), float(splits[channel][index]))

    # .noise solves its own operating point, which inside the window can land in
    # either state. A .nodeset of every node, from the same sweep stopped at the
    # held point, starts Newton there, and nothing else is allowed to run.
    sweeps = [(channel, state, starts[channel, state], points[channel, state][1]) for channel, state in cases]
    held = held_sections(run(sweep_deck(header, netlist, root, found, sweeps, held=True, centres=centres), folder, "held"))
    for case in cases:
        ending = held.get(case, {})
        if abs(ending.get("cell", np.inf) - points[case][1]) > STEP / 10:
            raise MeasureError(f"the held sweep of {case[0]} {case[1]} does not end at its held point")
    return points, held


def noise_at(folder, header, netlist, root, found, case, points, held, vdd, latched=True, least_gain=LEAST_GAIN):
    """.noise of one held case: (rms at the pin in V, lowest gain, misses).

    Its spectrum at the pin goes to spectrum_CHANNEL_STATE.txt and its gain to
    gain_CHANNEL_STATE.txt. With latched false, the latches and outputs need not be
    in the swept state (a comparator without a latch has none), but the bias, the
    feeds and the gain (against least_gain) are still checked.
    """
    channel, state = case
    cell = points[case][1]
    held_nodes = node_voltages((folder / f"held_{channel}_{state}.ic").read_text())
    split = held_nodes.get(f"xdut.xbank.outb{channel}", np.inf) - held_nodes.get(f"xdut.xbank.outa{channel}", 0)
    if abs(split - points[case][2]) > 1e-4:
        raise MeasureError(f"the held sweep of {channel} {state} ends in another state than the first sweep")
    text = run(noise_deck(header, netlist, root, found, channel, cell, held_nodes), folder, f"noise_{channel}_{state}")
    noise = values(text)
    table = load_wrdata(folder / "gain.txt")
    (folder / "gain.txt").rename(folder / f"gain_{channel}_{state}.txt")
    (folder / "spectrum.txt").rename(folder / f"spectrum_{channel}_{state}.txt")
    gain = lowest_gain(table["frequency"], table["gain"])

    states = expected_states(channel, state)
    misses = state_misses(held[case], noise, states) if latched else []
    for other, high in states.items():
        if latched and (noise[f"out_{other}"] > vdd / 2) != bool(high):
            misses.append(f"the {other} output is {'low' if high else 'high'} in .noise")
        if noise[f"feed_{other}"] < 0.8 * noise["bias"]:
            misses.append(f"the bank's {other} reference carries {noise[f'feed_{other}']:.3g} A in .noise")
    if noise["bias"] < 5e-9:
        misses.append(f"the bias loop carries {noise['bias']:.3g} A in .noise")
    if gain < least_gain:
        misses.append(f"the gain from the pin to OUTA-OUTB falls to {gain:.3g} between 1 Hz and 10 kHz")
    return noise["rms"], gain, misses


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    root = Path.cwd()
    os.environ["ROOT"] = str(root)

    devices = flatten(Path(netlist).read_text())
    found = {channel: probes(devices, channel) for channel in CHANNELS}
    cases = [(channel, state) for channel in CHANNELS for state in STATES]

    points, held = held_trips(folder, header, netlist, root, found, cases)
    for channel, state in cases:
        print(f"{'fall' if state == 'high' else 'rise'}_{channel}_v = {points[channel, state][0]:.5f}")

    figures, complete = [], True
    for channel, state in cases:
        rms, gain, misses = noise_at(folder, header, netlist, root, found, (channel, state), points, held,
                                     float(os.environ["SIGNOFF_VDD"]))
        print(f"gain_{channel}_{state} = {gain:.4g}")
        for miss in misses:
            print(f"miss: at the {channel} {state} trip {miss}")
        if misses:
            complete = False
            continue
        figure = rms * 1e3
        print(f"noise_{channel}_{state}_mv = {figure:.5g}")
        figures.append(figure)

    if complete:
        print(f"noise_mv = {worst(figures):.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, RuntimeError, OSError, KeyError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
