"""Block runs for the converter model"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import MeasureError, read_wrdata, rising_edge, samples_from_waveform
from model.dac_model import HISTORIES, UNITS, Parameters

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "benches/model"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# toggle run timing
PERIOD = 1.25e-9
FIRST_EDGE = 1.0e-9
DATA_LEAD = 0.6e-9
EDGE = 60e-12
PATTERN = [0, 0, 0, 1, 0, 1, 1, 1, 0, 0]
LEAD_IN = 3
BACKGROUND_LEAD_IN = 6
BACKGROUND_CODES = (2, 12)
TOGETHER = 3
SEGMENTS = [(1, 0), (TOGETHER, 0), (1, 1), (TOGETHER, 1)]

NUMBER = r"([-+0-9.eE]+)"
FAILURE = re.compile(
    r"error|fatal|timestep too small|aborted|interrupted|no such (command|vector)"
    r"|is not a valid|undefined parameter|unable to open|could not find", re.IGNORECASE)


class BlockError(Exception):
    """A block run failed or left out a figure that the model needs."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BlockError(f"{name} is not set; run the block decks through signoff")
    return value


def fill(template, values):
    """Template text with each %NAME% replaced, failing on any left over."""
    text = (TEMPLATES / template).read_text()
    for name, value in values.items():
        text = text.replace(f"%{name}%", str(value))
    left = sorted(set(re.findall(r"%([A-Z_]+)%", text)))
    if left:
        raise BlockError(f"{template}: no value for {', '.join(left)}")
    return text


def run_deck(folder, name, text):
    """Runs one deck in batch mode and returns its log."""
    path = Path(folder) / f"{name}.spice"
    path.write_text(text)
    print(f"model: running {path.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or errors:
        raise BlockError(f"{name}: ngspice failed ({done.returncode}): {errors[:5]}")
    return log


def common_values():
    return {
        "HEADER": environment("SIGNOFF_HEADER"),
        "NETLIST": environment("SIGNOFF_NETLIST"),
    }


# Array operating points

def parse_array(log):
    """Unit currents, and outp and outn currents and voltages at codes 0 to 15."""
    units = {}
    levels = {}
    supply = None
    for line in log.splitlines():
        match = re.fullmatch(rf"\s*(unit|level) (\d+) {NUMBER} {NUMBER} {NUMBER} {NUMBER}\s*", line)
        supply_match = re.fullmatch(rf"\s*supply {NUMBER}\s*", line)
        try:
            if match:
                values = [float(match.group(k)) for k in range(3, 7)]
                (units if match.group(1) == "unit" else levels)[int(match.group(2))] = values
            elif supply_match:
                supply = float(supply_match.group(1))
        except ValueError as error:
            raise BlockError(f"array run: cannot read {line.strip()!r}") from error

    missing = [f"unit {k}" for k in range(UNITS) if k not in units]
    missing += [f"level {c}" for c in range(UNITS + 1) if c not in levels]
    if supply is None:
        missing.append("supply")
    if missing:
        raise BlockError(f"array run lacks {', '.join(missing)}")
    table = np.array([levels[c] for c in range(UNITS + 1)])
    return {
        "unit_currents": np.array([units[k][0] for k in range(UNITS)]),
        "outp_current": table[:, 0],
        "outn_current": table[:, 1],
        "outp": table[:, 2],
        "outn": table[:, 3],
        "supply": supply,
    }


def fit_array(array):
    """Termination resistance and unit output conductance from the code sweep.

    Each side's drop is D = R S / (1 + n g R), so its current is S / (1 + n g R).
    The single-unit runs already carry one unit's compression, so S = (1 + g R)
    times the sum of their currents, and the sweep is linear in g:
    i - s = g R (s - n i), with s the sum of single-unit currents on the side.
    """
    codes = np.arange(UNITS + 1)
    drops = np.concatenate([array["supply"] - array["outp"], array["supply"] - array["outn"]])
    currents = np.concatenate([array["outp_current"], array["outn_current"]])
    counts = np.concatenate([codes, UNITS - codes])
    if np.any(currents[counts > 0] <= 0):
        raise BlockError("array run gives a side with units on and no current")
    resistance = float(np.mean(drops[counts > 0] / currents[counts > 0]))

    # Sum the single-unit currents on each side
    cumulative = np.concatenate([[0.0], np.cumsum(array["unit_currents"])])
    single = np.concatenate([cumulative, cumulative[-1] - cumulative])
    x = resistance * (single - counts * currents)
    y = currents - single
    conductance = float(np.sum(x * y) / np.sum(x * x))
    return resistance, conductance


def array_parameters(folder):
    print("model: unit currents and output levels", flush=True)
    log = run_deck(folder, "array", fill("array.spice", common_values()))
    array = parse_array(log)
    resistance, conductance = fit_array(array)
    return array["unit_currents"] * (1 + conductance * resistance), resistance, conductance


# Toggle transient

def toggle_states():
    """States at each clock edge of unit 0 and of the pair that joins it, the segment
    of each edge, and whether its sample is measured.

    Segments run in the order of SEGMENTS, each a lead-in at 0 and then the pattern,
    which holds every history of three states once. The first segment at the high
    background gets a longer lead-in, because the background moves in it.
    """
    unit, group, segment, measured = [], [], [], []
    for index, (together, background) in enumerate(SEGMENTS):
        moved = background != SEGMENTS[index - 1][1] and index > 0
        lead_in = BACKGROUND_LEAD_IN if moved else LEAD_IN
        states = [0] * lead_in + PATTERN
        unit += states
        group += states if together > 1 else [0] * len(states)
        segment += [index] * len(states)
        measured += [False] * lead_in + [True] * len(PATTERN)
    return np.array(unit), np.array(group), np.array(segment), np.array(measured)


def pwl_points(states, high):
    """PWL of a data input that moves DATA_LEAD before each edge that takes a new state."""
    points = ["0 0"]
    for index in range(1, len(states)):
        if states[index] != states[index - 1]:
            at = FIRST_EDGE + index * PERIOD - DATA_LEAD
            points.append(f"{at:.4e} {high * states[index - 1]} {at + EDGE:.4e} {high * states[index]}")
    return " ".join(points)


def toggle_values():
    unit, group, segment, _ = toggle_states()
    vddd = float(environment("SIGNOFF_VDDD"))
    vdd = float(environment("SIGNOFF_VDD"))

    # Move the background one period into the lead-in of its first segment, after every unit has fallen
    first_high = next(index for index, (_, background) in enumerate(SEGMENTS) if background == 1)
    switch = FIRST_EDGE + (np.argmax(segment == first_high) + 1) * PERIOD - DATA_LEAD
    stop = FIRST_EDGE + (len(unit) + 1) * PERIOD
    return {
        **common_values(),
        "STDCELLS": Path(environment("PDK_ROOT")) / STDCELLS,
        "PERIOD": f"{PERIOD:.4e}",
        "FIRST_EDGE": f"{FIRST_EDGE:.4e}",
        "DATA": pwl_points(unit, vddd),
        "GROUP_DATA": pwl_points(group, vddd),
        "BACKGROUND": f"0 0 {switch:.4e} 0 {switch + EDGE:.4e} {vdd}",
        "BACKGROUND_COMPLEMENT": f"0 {vdd} {switch:.4e} {vdd} {switch + EDGE:.4e} 0",
        "STOP": f"{stop:.4e}",
    }


def fit_toggle(samples, unit, segment, measured):
    """Error of one switching unit by units switching together, background and history.

    Each history s(n-2) s(n-1) s(n), as a 3-bit number, gives the mean of its samples
    less the static level of its present state, shared among the units that switch.
    Samples of the lead-in are left out.
    """
    errors = np.zeros((2, len(BACKGROUND_CODES), len(HISTORIES)))
    for index, (together, background) in enumerate(SEGMENTS):
        means = {}
        for history in HISTORIES:
            picked = [
                samples[n] for n in range(len(unit))
                if segment[n] == index and measured[n]
                and 4 * unit[n - 2] + 2 * unit[n - 1] + unit[n] == history
            ]
            if not picked:
                raise BlockError(f"toggle run holds no sample of history {history:03b} in segment {index}")
            means[history] = np.mean(picked)
        for history in HISTORIES:
            static = means[0b111] if history & 1 else means[0b000]
            errors[int(together > 1), background, history] = (means[history] - static) / together
    return errors


def toggle_parameters(folder):
    print("model: one unit and then three toggling through their drivers", flush=True)
    run_deck(folder, "toggle", fill("toggle.spice", toggle_values()))
    vddd = float(environment("SIGNOFF_VDDD"))
    unit, _, segment, measured = toggle_states()
    try:
        wave = read_wrdata(Path(folder) / "toggle.txt", ["outp", "outn", "clk"])
        edge = rising_edge(wave["time"], wave["clk"], vddd / 2, after=FIRST_EDGE - PERIOD / 2)
        samples = samples_from_waveform(
            wave["time"], wave["outn"] - wave["outp"], edge, PERIOD, len(unit))
    except MeasureError as error:
        raise BlockError(f"toggle run: {error}") from error
    return fit_toggle(samples, unit, segment, measured)


def block_parameters(folder):
    """Model parameters from the array and toggle runs at the corner and sample that signoff gives."""
    unit_currents, resistance, conductance = array_parameters(folder)
    transition = toggle_parameters(folder)
    return Parameters(
        unit_currents=unit_currents,
        resistance=resistance,
        output_conductance=conductance,
        transition_errors=transition,
        background_codes=BACKGROUND_CODES,
        together=TOGETHER,
    )
