"""Behavioural model of the window monitor, one threshold at a time.

All voltages are at the battery pin. For threshold k the ladder gives the comparator
the share ratio_k of the pin, and the comparator switches when that share less its
reference crosses the offset plus or minus half the hysteresis. A ramp of rate r
reaches the output a time `lag` late, so it moves each trip outwards by r lag, and
the output of a step follows the input through a first-order lag tau after a dead
time t0:

    rising trip   V_up(r)   = (VREF + offset + hysteresis/2) / ratio + r lag
    falling trip  V_down(r) = (VREF + offset - hysteresis/2) / ratio - r lag
    centre                  = (VREF + offset) / ratio
    delay of a step from V0 to V1 past a trip Vt = t0 + tau ln((V1 - V0) / (V1 - Vt))

Near its trip the comparator's gain is highest and its small-signal response slowest,
so the ramp lag (hundreds of microseconds in slow mode) is far longer than the step
lag t0 + tau, and a latch's delay grows faster than tau's logarithm as the overdrive
shrinks. The step fit weighs every step by its relative error, and the datasheet shows
the model's delays beside the transistors'.

The input noise at the pin is thermal plus 1/f, S(f) = white + flicker / f in V^2/Hz.
Each parameter comes from the model bench's own block runs (foycell_window/model_bench.py).
"""

import math

import numpy as np
from scipy import optimize, signal

PARAMETERS = ("ratio", "vref", "offset", "hysteresis", "lag", "t0", "tau", "white", "flicker")

# the hour ramp
RAMP_RATE = 5e-3 / 60          # 5 mV/min
RAMP_HOURS = 1.0
# A 5 us step resolves the noise up to 100 kHz, the top of the specification's band.
STEP = 5e-6
# Further than WINDOW_SIGMAS times the lagged noise's rms from a trip, the lagged input
# cannot reach it: a 12 sigma excursion has a probability near 1e-33 per sample, and an hour
# holds 7e8 samples. Only the stretch of the hour within that reach is stepped.
WINDOW_SIGMAS = 12
# and at least 1 mV either side, so that a quiet input still passes its trip
REACH_FLOOR = 1e-3
# 1/f noise as a sum of Lorentzians, one corner a decade, from below one cycle an hour
# to the top of the band; each carries flicker ln(10) of variance
LORENTZIANS_PER_DECADE = 1
LOWEST_CORNER = 1e-4
CHUNK = 2_000_000


class ModelError(Exception):
    pass


def checked(parameters):
    """The parameters of one threshold as floats; a missing, garbled or impossible one fails."""
    found = {}
    for name in PARAMETERS:
        if name not in parameters:
            raise ModelError(f"parameter {name} is missing")
        try:
            value = float(parameters[name])
        except (TypeError, ValueError) as error:
            raise ModelError(f"parameter {name} is not a number: {parameters[name]!r}") from error
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not finite")
        found[name] = value
    for name in ("ratio", "vref"):
        if not found[name] > 0:
            raise ModelError(f"parameter {name} must be positive")
    for name in ("lag", "t0", "tau", "white", "flicker"):
        if found[name] < 0:
            raise ModelError(f"parameter {name} must not be negative")
    if found["tau"] == 0:
        raise ModelError("parameter tau must be positive")
    return found


# trips and delay

def centre(p):
    p = checked(p)
    return (p["vref"] + p["offset"]) / p["ratio"]


def trips(p, rate=0.0):
    """(rising, falling) trip at the pin for a ramp of `rate` V/s."""
    p = checked(p)
    half = 0.5 * p["hysteresis"]
    lag = abs(rate) * p["lag"]
    return ((p["vref"] + p["offset"] + half) / p["ratio"] + lag,
            (p["vref"] + p["offset"] - half) / p["ratio"] - lag)


def hysteresis(p, rate=0.0):
    rising, falling = trips(p, rate)
    return rising - falling


def delay(p, start, stop):
    """Delay of the output after a pin step from start to stop, which must cross the trip it meets."""
    rising, falling = trips(p)
    trip = rising if stop > start else falling
    if not (start - trip) * (stop - trip) < 0:
        raise ModelError(f"a step from {start} to {stop} V does not cross the trip at {trip} V")
    p = checked(p)
    return p["t0"] + p["tau"] * math.log((stop - start) / (stop - trip))


def fit_lag(start, stops, trip, delays):
    """(t0, tau) of the lag that best gives the delays of steps from start to each stop past trip."""
    stops = np.asarray(stops, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if stops.shape != delays.shape or len(stops) < 3:
        raise ModelError("a lag fit needs three steps or more")
    if not np.all(np.isfinite(stops)) or not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise ModelError("a lag fit needs finite, positive delays")
    if np.any((stops - trip) * (start - trip) >= 0):
        raise ModelError("every step of a lag fit must cross the trip")
    shape = np.log((stops - start) / (stops - trip))
    # least relative error, so that the short delays of large steps count as much as the
    # long ones near the trip
    basis = np.column_stack([np.ones_like(shape), shape]) / delays[:, None]
    (t0, tau), _ = optimize.nnls(basis, np.ones_like(delays))
    if tau <= 0:
        raise ModelError("the delays do not grow as the overdrive shrinks")
    return float(t0), float(tau)


# noise

def noise_density(p, frequency):
    """Input noise at the pin, V^2/Hz."""
    p = checked(p)
    frequency = np.asarray(frequency, dtype=float)
    return p["white"] + p["flicker"] / frequency


def fit_noise(frequency, density):
    """(white, flicker) of S(f) = white + flicker/f fitted to a spectrum in V/sqrt(Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 4:
        raise ModelError("a noise fit needs four points or more")
    if not np.all(np.isfinite(density)) or np.any(density <= 0) or np.any(frequency <= 0):
        raise ModelError("a noise fit needs finite, positive densities and frequencies")
    power = density ** 2
    # each point weighted by its own size, so that both ends of the band count
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / power[:, None]
    (white, flicker), _ = optimize.nnls(basis, np.ones_like(power))
    if white + flicker == 0:
        raise ModelError("the noise fit is zero")
    return float(white), float(flicker)


def band_rms(white, flicker, low=1.0, high=100e3):
    """rms of white + flicker/f from low to high Hz."""
    return math.sqrt(white * (high - low) + flicker * math.log(high / low))


def noise_rms(p, low=1.0, high=100e3):
    """rms of the input noise from low to high Hz."""
    p = checked(p)
    return band_rms(p["white"], p["flicker"], low, high)


def _lorentzians(flicker, shortest):
    """(corner, variance) pairs whose sum is flicker/f from LOWEST_CORNER to 1/(2 pi shortest)."""
    top = 1 / (2 * math.pi * shortest)
    count = int(math.ceil(LORENTZIANS_PER_DECADE * math.log10(top / LOWEST_CORNER))) + 1
    corners = LOWEST_CORNER * 10 ** (np.arange(count) / LORENTZIANS_PER_DECADE)
    return [(corner, flicker * math.log(10) / LORENTZIANS_PER_DECADE) for corner in corners]


# the hour ramp

def lagged_noise_rms(p, lowest):
    """rms of the input noise after the lag, from `lowest` Hz up.

    White noise through a first-order lag has a noise bandwidth of 1/(4 tau), and
    flicker/f through it integrates to flicker ln(1/(2 pi tau lowest)).
    """
    p = checked(p)
    flicker = p["flicker"] * max(math.log(1 / (2 * math.pi * p["tau"] * lowest)), 0.0)
    return math.sqrt(p["white"] / (4 * p["tau"]) + flicker)


def _levels(seen, rising, falling, state):
    """The comparator's output after each sample, from its state before the first.

    Above the rising trip it is high, below the falling trip low, and between them
    it holds; with one trip (no hysteresis) it is high at or above it.
    """
    if rising == falling:
        event = np.where(seen >= rising, 1, -1)
    else:
        event = np.where(seen > rising, 1, np.where(seen < falling, -1, 0))
    index = np.where(event != 0, np.arange(len(seen)), -1)
    last = np.maximum.accumulate(index)
    return np.where(last >= 0, (event[np.maximum(last, 0)] > 0).astype(int), state)


def _hour_ramp(p, direction, seed, rate, hours, step):
    """The stepped stretch of the hour ramp, chunk by chunk: (time, pin, lagged pin, output).

    The pin moves at `rate` for `hours`, centred on the threshold, with noise drawn
    from the fitted spectrum by a generator seeded with `seed`. The comparator sees
    the noisy pin through its lag and switches at its trips for a standing input.
    On the way up the output can only rise near the rising trip, and it can fall back
    only from there, so only the stretch within reach of the rising trip is stepped
    (on the way down, of the falling trip).
    """
    p = checked(p)
    rising, falling = trips(p)
    if rising < falling:                        # no hysteresis left: one trip at the centre
        rising = falling = centre(p)
    half_span = 0.5 * rate * hours * 3600
    middle = centre(p)
    reach = WINDOW_SIGMAS * lagged_noise_rms(p, 1 / (hours * 3600)) + REACH_FLOOR
    near = rising if direction > 0 else falling
    first, last = near - direction * reach, near + direction * reach
    if min(first, last) < middle - half_span or max(first, last) > middle + half_span:
        raise ModelError("the ramp does not start and end outside the trips and their noise")
    samples = int(math.ceil(abs(last - first) / rate / step)) + 1
    rng = np.random.default_rng(seed)

    state = 0 if direction > 0 else 1
    decay = math.exp(-step / p["tau"])
    processes = [(math.exp(-2 * math.pi * corner * step), math.sqrt(variance), rng.normal(0, math.sqrt(variance)))
                 for corner, variance in _lorentzians(p["flicker"], step)]
    white = math.sqrt(p["white"] / (2 * step))
    lagged = first + sum(value for _, _, value in processes)
    done = 0
    while done < samples:
        size = min(CHUNK, samples - done)
        count = done + np.arange(size)
        pin = first + direction * rate * step * count
        noise = white * rng.standard_normal(size)
        for index, (a, scale, previous) in enumerate(processes):
            drive = scale * math.sqrt(1 - a * a) * rng.standard_normal(size)
            part, _ = signal.lfilter([1.0], [1.0, -a], drive, zi=[a * previous])
            processes[index] = (a, scale, float(part[-1]))
            noise += part
        seen, _ = signal.lfilter([1 - decay], [1.0, -decay], pin + noise, zi=[decay * lagged])
        lagged = float(seen[-1])
        levels = _levels(seen, rising, falling, state)
        yield step * count, pin, seen, levels, state
        state = int(levels[-1])
        done += size


def transitions(p, direction, seed, rate=RAMP_RATE, hours=RAMP_HOURS, step=STEP):
    """Output transitions while the pin ramps through the threshold once, up (+1) or down (-1)."""
    count = 0
    for _, _, _, levels, before in _hour_ramp(p, direction, seed, rate, hours, step):
        count += int(levels[0] != before) + int(np.count_nonzero(np.diff(levels)))
    return count


def ramp_record(p, direction, seed, rate=RAMP_RATE, hours=RAMP_HOURS, step=STEP, keep=200):
    """Every keep-th sample of the stepped stretch, for a plot: time, pin, seen and state."""
    parts = {"time": [], "pin": [], "seen": [], "state": []}
    for time, pin, seen, levels, _ in _hour_ramp(p, direction, seed, rate, hours, step):
        for name, values in zip(parts, (time, pin, seen, levels)):
            parts[name].append(values[::keep])
    return {name: np.concatenate(values) for name, values in parts.items()}
