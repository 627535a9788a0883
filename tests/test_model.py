"""Converter model tests"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.tone_words import TONE_BIN, host_samples  # noqa: E402
from measure import GUARD, power_spectrum, sfdr_db  # noqa: E402
from model import blocks  # noqa: E402
from model.dac_model import (  # noqa: E402
    SETTLING,
    UNITS,
    ideal_parameters,
    mtpr_db,
    output_samples,
    record_sndr_db,
    sfdr_min_db,
    static_levels,
)
from model.reference import modulate, tone  # noqa: E402

CURRENT = 400e-6
RESISTANCE = 50.0
LONG = 8000


def tone_codes():
    return modulate(host_samples())


def gradient_parameters(slope):
    parameters = ideal_parameters(CURRENT, RESISTANCE)
    parameters.unit_currents = CURRENT * (1 + slope * (np.arange(UNITS) - 7))
    return parameters


# Ideal converter

def test_ideal_model_gives_the_sndr_of_the_codes():
    codes = tone_codes()
    model = record_sndr_db(output_samples(codes, ideal_parameters()), GUARD, TONE_BIN)
    print(f"model: ideal SNDR {model:.3f} dB")
    assert model == pytest.approx(record_sndr_db(codes.astype(float), GUARD, TONE_BIN), abs=1e-9)


def test_ideal_levels_step_by_twice_the_unit_drop():
    levels = static_levels(ideal_parameters(CURRENT, RESISTANCE))
    assert np.allclose(np.diff(levels), 2 * CURRENT * RESISTANCE)
    assert levels[0] == pytest.approx(-UNITS * CURRENT * RESISTANCE)


def test_ideal_long_records_are_clean():
    sfdr = sfdr_min_db(ideal_parameters())
    mtpr = mtpr_db(ideal_parameters())
    print(f"model: ideal SFDR {sfdr:.2f} dB, MTPR {mtpr:.2f} dB")
    assert sfdr > 70
    assert mtpr > 45


# Unit mismatch

def test_current_gradient_gives_its_second_harmonic():
    # With I_k = I (1 + s (k - 7)) the level is 2 R I (x + s x^2 / 2) for x = c - 7.5
    # units from mid-scale. A -6 dBFS tone is x = 4 sin(wt), so the second harmonic
    # stands s A / 4 = s below the fundamental: -60 dBc for s = 0.1% a unit.
    codes = modulate(tone(SETTLING + LONG, 100, LONG, 1024))
    samples = output_samples(codes, gradient_parameters(1e-3))[SETTLING:]
    power = power_spectrum(samples)
    assert 10 * np.log10(power[100] / power[200]) == pytest.approx(60.0, abs=0.2)
    assert sfdr_db(samples, 100, 10, 500) == pytest.approx(60.0, abs=0.2)


@pytest.mark.parametrize("slope", [1e-3, -1e-3])
def test_sfdr_min_follows_the_gradient(slope):
    assert sfdr_min_db(gradient_parameters(slope)) == pytest.approx(60.0, abs=1.0)


def test_output_conductance_leaves_the_differential_output_linear():
    # Both sides compress by n g R, which cancels to first order in v(outn) - v(outp)
    parameters = ideal_parameters(CURRENT, RESISTANCE)
    parameters.output_conductance = 2e-6
    codes = tone_codes()
    model = record_sndr_db(output_samples(codes, parameters), GUARD, TONE_BIN)
    assert model == pytest.approx(record_sndr_db(codes.astype(float), GUARD, TONE_BIN), abs=0.05)


# Transitions

def test_step_adds_the_interpolated_transition_error():
    parameters = ideal_parameters(CURRENT, RESISTANCE)
    parameters.transition_errors[0, 0, 0b001] = -10e-3
    parameters.transition_errors[0, 1, 0b001] = -12e-3
    parameters.transition_errors[0, 0, 0b011] = -1e-3
    codes = np.array([0, 0, 0, 1, 1, 1])
    error = output_samples(codes, parameters) - static_levels(parameters)[codes]

    # Background (1 + 0 - 1) / 2 = 0 lies 0.2 of the way below code 2 toward 12
    assert error[3] == pytest.approx(-10e-3 - 0.2 * (-2e-3))
    assert error[4] == pytest.approx(-1e-3 - 0.15 * 1e-3)
    assert np.allclose(error[[0, 1, 2, 5]], 0)


@pytest.mark.parametrize("step, expected", [
    (1, -10e-3),
    (2, 2 * -10.5e-3),
    (3, 3 * -11e-3),
    (6, 6 * -11e-3),
])
def test_units_switching_together_take_the_group_error(step, expected):
    # Alone -10 mV and in the group of three -11 mV a unit, held beyond three
    parameters = ideal_parameters(CURRENT, RESISTANCE)
    parameters.transition_errors[0, :, 0b001] = -10e-3
    parameters.transition_errors[1, :, 0b001] = -11e-3
    codes = np.array([0, 0, step, step])
    error = output_samples(codes, parameters) - static_levels(parameters)[codes]
    assert error[2] == pytest.approx(expected)


def test_group_error_is_read_at_its_own_background():
    # The group's low background stands at code 3, so a step from 2 to 5 reads it exactly
    parameters = ideal_parameters(CURRENT, RESISTANCE)
    parameters.transition_errors[1, 0, 0b001] = -11e-3
    parameters.transition_errors[1, 1, 0b001] = -13e-3
    codes = np.array([2, 2, 5, 5])
    error = output_samples(codes, parameters) - static_levels(parameters)[codes]
    assert error[2] == pytest.approx(3 * -11e-3)


def test_transition_asymmetry_lowers_the_sndr():
    parameters = ideal_parameters(CURRENT, RESISTANCE)
    parameters.transition_errors[:, :, 0b001] = -10e-3 + 0.2e-3
    parameters.transition_errors[:, :, 0b110] = 10e-3
    codes = tone_codes()
    ideal = record_sndr_db(codes.astype(float), GUARD, TONE_BIN)
    model = record_sndr_db(output_samples(codes, parameters), GUARD, TONE_BIN)
    print(f"model: 0.2 mV of asymmetry reads {model:.2f} dB against {ideal:.2f} dB")
    assert ideal - model > 2


def test_codes_outside_the_range_fail():
    with pytest.raises(ValueError, match="0 to 15"):
        output_samples(np.array([3, 16]), ideal_parameters())


# Block runs

def array_log(resistance=RESISTANCE, conductance=1e-6, supply=1.2, drop=None):
    """An array run's printout from the model's own equations."""
    currents = CURRENT * (1 + 0.01 * np.sin(np.arange(UNITS)))
    lines = ["Note: a line that the parser skips"]
    for unit, current in enumerate(currents):
        single = current / (1 + conductance * resistance)
        lines.append(f"unit {unit} {single:.9e} 0 {supply - resistance * single:.9e} 0")
    for code in range(UNITS + 1):
        outp = currents[:code].sum() / (1 + code * conductance * resistance)
        outn = currents[code:].sum() / (1 + (UNITS - code) * conductance * resistance)
        lines.append(f"level {code} {outp:.9e} {outn:.9e} "
                     f"{supply - resistance * outp:.9e} {supply - resistance * outn:.9e}")
    lines.append(f"supply {supply}")
    if drop is not None:
        lines = [line for line in lines if not line.startswith(drop)]
    return "\n".join(lines)


def test_array_fit_recovers_resistance_and_conductance():
    resistance, conductance = blocks.fit_array(blocks.parse_array(array_log(52.0, 1.5e-6)))
    assert resistance == pytest.approx(52.0, rel=1e-3)
    assert conductance == pytest.approx(1.5e-6, rel=1e-3)


@pytest.mark.parametrize("drop, missing", [
    ("unit 7 ", "unit 7"),
    ("level 15 ", "level 15"),
    ("supply", "supply"),
])
def test_array_run_missing_a_line_fails(drop, missing):
    with pytest.raises(blocks.BlockError, match=missing):
        blocks.parse_array(array_log(drop=drop))


@pytest.mark.parametrize("garbled, message", [
    ("level 4 nan? ", "lacks level 4"),
    ("level 4 1.2e-", "cannot read 'level 4"),
])
def test_array_run_with_a_garbled_value_fails(garbled, message):
    log = array_log().replace("level 4 ", garbled)
    with pytest.raises(blocks.BlockError, match=message):
        blocks.parse_array(log)


def test_toggle_fit_of_known_units():
    unit, group, segment, measured = blocks.toggle_states()
    together = np.array([blocks.SEGMENTS[index][0] > 1 for index in segment])
    background = np.array([blocks.SEGMENTS[index][1] for index in segment])
    on = unit + 2 * group
    before = np.concatenate([[0], on[:-1]])
    rise = np.where(together, -12e-3, -10e-3)
    fall = np.where(background == 1, 9e-3, 11e-3)
    samples = 0.04 * on + rise * np.maximum(on - before, 0) + fall * np.maximum(before - on, 0) + 0.2 * background

    errors = blocks.fit_toggle(samples, unit, segment, measured)
    assert errors[0, :, 0b001] == pytest.approx([-10e-3, -10e-3])
    assert errors[1, :, 0b101] == pytest.approx([-12e-3, -12e-3])
    assert errors[:, :, 0b110] == pytest.approx(np.array([[11e-3, 9e-3], [11e-3, 9e-3]]))
    assert errors[:, :, [0b000, 0b011, 0b100, 0b111]] == pytest.approx(np.zeros((2, 2, 4)))


def test_toggle_fit_without_a_history_fails():
    unit, _, segment, measured = blocks.toggle_states()
    with pytest.raises(blocks.BlockError, match="no sample of history"):
        blocks.fit_toggle(np.zeros(unit.size), np.zeros_like(unit), segment, measured)


def test_toggle_pattern_holds_every_history_in_every_segment():
    unit, _, segment, measured = blocks.toggle_states()
    for index in range(len(blocks.SEGMENTS)):
        picked = np.flatnonzero((segment == index) & measured)
        found = {4 * unit[n - 2] + 2 * unit[n - 1] + unit[n] for n in picked}
        assert found == set(range(8))


def test_template_with_an_unfilled_value_fails():
    with pytest.raises(blocks.BlockError, match="DATA"):
        blocks.fill("toggle.spice", {"HEADER": "h", "NETLIST": "n"})


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(blocks.BlockError, match="SIGNOFF_HEADER"):
        blocks.common_values()


@pytest.mark.parametrize("returncode, output", [
    (0, "Error: RHS \"v(high)\" invalid\n"),
    (1, "doAnalyses: TRAN:  Timestep too small\n"),
])
def test_deck_that_ngspice_rejects_fails(monkeypatch, tmp_path, returncode, output):
    def fake_run(*args, **kwargs):
        return subprocess.CompletedProcess(args, returncode, stdout=output, stderr="")
    monkeypatch.setattr(blocks.subprocess, "run", fake_run)
    with pytest.raises(blocks.BlockError, match="ngspice failed"):
        blocks.run_deck(tmp_path, "array", "* deck\n.end\n")


def test_array_run_that_prints_nothing_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, stdout="", stderr=""))
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        monkeypatch.setenv(name, "/absent")
    with pytest.raises(blocks.BlockError, match="array run lacks unit 0"):
        blocks.array_parameters(tmp_path)


# Model bench

def test_model_bench_prints_its_figures(monkeypatch, capsys, tmp_path):
    spec = importlib.util.spec_from_file_location(
        "model_bench", Path(__file__).resolve().parents[1] / "benches/model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    monkeypatch.setattr(bench, "block_parameters", lambda folder: gradient_parameters(1e-3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bench.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert list(printed)[:2] == ["sfdr_min_db", "mtpr_db"]
    assert float(printed["sfdr_min_db"]) == pytest.approx(60.0, abs=1.0)
    assert float(printed["unit_sigma_pct"]) == pytest.approx(100 * 1e-3 * np.sqrt(20), rel=1e-3)
