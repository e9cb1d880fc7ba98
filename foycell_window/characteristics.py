"""The datasheet's table of electrical characteristics, from one whole sign-off run.

    python3 -m foycell_window.characteristics RUN COMMIT > doc/characteristics.rst

RUN is the output folder of `signoff run signoff/monitor.toml` (build/signoff/monitor)
and COMMIT the commit it ran on. Rows of the specification take their least, typical
(tt) and greatest values from the run's values.csv; our own figures take theirs from
the logs of each corner's nominal run.
"""

import csv
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
# rows that the specification sets at one corner only, so they have no typical value
SINGLE_CORNER = {"battery_current", "delay_slow_high_supply", "delay_fast_high_supply"}
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)

# (row, what it is, source); the source says where the figure comes from. "extracted bank" is
# the whole monitor with the bank as extracted and the ladder and bias block as schematics.
ROWS = [
    ("centre_300_slow", "Window centre, 3.00 V, slow mode, mean ± 3 sigma of 30 samples", "extracted bank"),
    ("centre_425_slow", "Window centre, 4.25 V, slow mode, mean ± 3 sigma of 30 samples", "extracted bank"),
    ("centre_440_slow", "Window centre, 4.40 V, slow mode, mean ± 3 sigma of 30 samples", "extracted bank"),
    ("centre_300_fast", "Window centre, 3.00 V, fast mode, mean ± 3 sigma of 30 samples", "extracted bank"),
    ("centre_425_fast", "Window centre, 4.25 V, fast mode, mean ± 3 sigma of 30 samples", "extracted bank"),
    ("centre_440_fast", "Window centre, 4.40 V, fast mode, mean ± 3 sigma of 30 samples", "extracted bank"),
    ("hysteresis_300_slow", "Hysteresis, 3.00 V, slow mode", "extracted bank"),
    ("hysteresis_425_slow", "Hysteresis, 4.25 V, slow mode", "extracted bank"),
    ("hysteresis_440_slow", "Hysteresis, 4.40 V, slow mode", "extracted bank"),
    ("hysteresis_300_fast", "Hysteresis, 3.00 V, fast mode", "extracted bank"),
    ("hysteresis_425_fast", "Hysteresis, 4.25 V, fast mode", "extracted bank"),
    ("hysteresis_440_fast", "Hysteresis, 4.40 V, fast mode", "extracted bank"),
    ("noise", "Input noise at the pin, 1 Hz to 100 kHz, slow mode (.noise estimate)", "extracted bank"),
    ("delay_slow", "Delay, ±100 mV step at the pin, slow mode", "extracted bank"),
    ("delay_fast", "Delay, ±100 mV step at the pin, fast mode", "extracted bank"),
    ("delay_slow_high_supply", "Delay, ±100 mV step at the pin, slow mode, ss, 3.6 V, 0 °C", "extracted bank"),
    ("delay_fast_high_supply", "Delay, ±100 mV step at the pin, fast mode, ss, 3.6 V, 0 °C", "extracted bank"),
    ("supply_slow", "Supply current, ladder excluded, 3.3 V, 27 °C, slow mode", "extracted bank"),
    ("supply_fast", "Supply current, ladder excluded, 3.3 V, 27 °C, fast mode", "extracted bank"),
    ("battery_current", "Pin current at 4.4 V, 70 °C, fast resistor corner", "extracted bank"),
    ("startup", "Supply or EN rising to valid outputs", "extracted bank"),
    ("bias_loop", "Peak loop gain of the bias reference", "extracted bank"),
    ("speed_toggle_kick", "Move of a parked comparator's input after a SPEED change", "extracted bank"),
    ("speed_toggle_clean", "No output moves on a SPEED change in a park (1 is clean)", "extracted bank"),
    ("speed_toggle_margin", "Distance left to the trip of the mode entered, park 5 mV inside it, at the pin",
     "extracted bank"),
    ("tap_settling", "Tap error at the pin 20 us after a pin step, function bench, fast mode", "extracted bank"),
    ("landing_delay", "Delay after a large move landing 10 mV past a trip, fast mode", "extracted bank"),
    ("function_typical", "One clean thermometer transition per threshold, both modes, tt (1 is clean)", "extracted bank"),
    ("function", "One clean thermometer transition per threshold, both modes (1 is clean)", "extracted bank"),
    ("edges_per_crossing_slow", "Most edges on one slow crossing, slow mode, 30 samples", "extracted bank"),
    ("edges_per_crossing_fast", "Most edges on one slow crossing, fast mode, 30 samples", "extracted bank"),
    ("edges_per_step", "Most edges after one ±100 mV step", "extracted bank"),
    ("startup_reference", "Reference running after every start-up case (1 is running)", "extracted bank"),
    ("noise_stretch", "Input noise, stretch row of 1 mV", "extracted bank"),
    ("delay_fast_stretch", "Delay, fast mode, stretch row of 10 us", "extracted bank"),
    ("hour_ramp", "Output transitions per crossing, one-hour 5 mV/min ramp with noise", "model"),
    ("model_agreement", "Model centres against the transistors'", "model"),
]
# (bench, figure, what it is, unit, source)
FIGURES = [
    ("startup", "settle_300_us", "Settling of the 3.00 V input to 1 mV at the pin after EN", "us", "extracted bank"),
    ("startup", "settle_440_us", "Settling of the 4.40 V input to 1 mV at the pin after EN", "us", "extracted bank"),
    ("function", "kick_mv", "Largest input kick at an output transition, comparator input", "mV", "extracted bank"),
    ("model", "hysteresis_440_slow_model_mv", "Hysteresis, 4.40 V, slow mode, at the trip benches' rate", "mV", "model"),
    ("model", "delay_440_slow_model_us", "Delay, 4.40 V, slow mode, 100 mV step", "us", "model"),
    ("model", "delay_440_slow_us", "Delay, 4.40 V, slow mode, 100 mV step, bank alone", "us", "extracted bank"),
    ("model", "delay_440_fast_model_us", "Delay, 4.40 V, fast mode, 100 mV step", "us", "model"),
    ("model", "delay_440_fast_us", "Delay, 4.40 V, fast mode, 100 mV step, bank alone", "us", "extracted bank"),
]


class Missing(Exception):
    pass


def row_values(run):
    """{row: ({where: value}, unit)} from values.csv."""
    found = {}
    with open(run / "spec" / "values.csv") as handle:
        for record in csv.DictReader(handle):
            values, _ = found.setdefault(record["row"], ({}, record["unit"]))
            values.setdefault(record["where"], []).append(float(record["value"]))
    return found


def typical(run, row, values):
    """The tt value of a row; for a centre, the nominal run's centre and not its 3 sigma pair."""
    match = re.fullmatch(r"centre_(\d+)_(slow|fast)", row)
    if match:
        figures = bench_figures(run, f"trip_{match[2]}", "tt")
        if f"centre_{match[1]}" not in figures:
            raise Missing(f"trip_{match[2]} printed no centre_{match[1]} at tt")
        return [figures[f"centre_{match[1]}"]]
    for where, numbers in values.items():
        if where == "tt" or where.startswith("tt "):
            return numbers
    if row in SINGLE_CORNER:
        return []
    raise Missing(f"row {row} has no value at tt")


def bench_figures(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise Missing(f"no run of {bench} at {corner}")
    text = "\n".join(path.read_text(errors="replace") for path in sorted(folder.glob("*.log")))
    return {name: float(value) for name, value in FIGURE.findall(text)}


def fmt(value):
    return f"{value:.4g}"


def table(run, commit):
    rows = row_values(run)
    lines = [f".. Generated by foycell_window/characteristics.py from signoff run signoff/monitor.toml on commit {commit}.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 46 10 10 10 8 16",
             "",
             "   * - Characteristic",
             "     - Min",
             "     - Typ",
             "     - Max",
             "     - Unit",
             "     - From"]
    for row, what, source in ROWS:
        if row not in rows:
            raise Missing(f"row {row} has no value in the run")
        values, unit = rows[row]
        every = [v for numbers in values.values() for v in numbers]
        typ = typical(run, row, values)
        lines += [f"   * - {what}", f"     - {fmt(min(every))}", f"     - {fmt(max(typ)) if typ else ''}",
                  f"     - {fmt(max(every))}", f"     - {unit}",
                  f"     - {source}, {row}"]
    for bench, name, what, unit, source in FIGURES:
        per_corner = {}
        for corner in CORNERS:
            figures = bench_figures(run, bench, corner)
            if name not in figures:
                raise Missing(f"{bench} printed no {name} at {corner}")
            per_corner[corner] = figures[name]
        lines += [f"   * - {what}", f"     - {fmt(min(per_corner.values()))}", f"     - {fmt(per_corner['tt'])}",
                  f"     - {fmt(max(per_corner.values()))}", f"     - {unit}", f"     - {source}, {bench}.{name}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        sys.stdout.write(table(Path(argv[1]), argv[2]))
    except (Missing, OSError, KeyError, ValueError) as error:
        print(f"characteristics failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
