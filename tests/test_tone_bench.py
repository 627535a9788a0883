"""Tone bench on synthetic waveforms"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import tone  # noqa: E402
from benches import tone_words  # noqa: E402
from benches.tone_words import host_samples  # noqa: E402
from model import dac_model  # noqa: E402
from model.blocks import BlockError  # noqa: E402
from model.dac_model import ideal_parameters  # noqa: E402
from model.reference import modulate, unpack_codes  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.2
VDDD = 1.1
CURRENT_VDDA = 6e-3
CURRENT_VDDD = 2e-3
STEP_PS = 10
PERIOD_PS = 1250
CLOCK_PS = 1000
RAMP_PS = 60
COUPLING = 0.0506
IDLE_CODE = 7

COMMON = ["peak_bin_error", "sndr_db", "tone_gain_db", "power_mw", "spur_other_dbfs"]
SUPPLY = ["spur_25mhz_dbfs", "spur_25mhz_induced_dbfs", "supply_tone_mv"]
MODEL = ["sndr_model_db", "sndr_difference_db"]


def synthetic_wave(supply_tone):
    """ngspice columns of an ideal back end, the codes of host sample n in output sample n + 48."""
    stop_ps = int(round(tone.FIRST_EDGE * 1e12)) + PERIOD_PS * tone.SAMPLES_NEEDED + 200
    time_ps = np.arange(0, stop_ps + 1, STEP_PS)
    time = time_ps * 1e-12

    # Build the clock with unequal high and low times
    phase = (time_ps - CLOCK_PS) % PERIOD_PS
    clk = np.interp(phase, [0, RAMP_PS, 400, 400 + RAMP_PS, PERIOD_PS], [0, VDDD, VDDD, 0, 0])
    clk[time_ps < CLOCK_PS] = 0.0

    # Step the output at every retiming edge
    retiming_ps = int(round(tone.FIRST_EDGE * 1e12)) + RAMP_PS // 2
    codes = modulate(host_samples()).astype(float)
    stream = np.concatenate([np.full(tone.EXPECTED_LAG, IDLE_CODE), codes])
    sample = np.clip((time_ps - retiming_ps) // PERIOD_PS, -1, len(stream) - 1)
    vdiff = 0.04 * np.where(sample >= 0, stream[np.maximum(sample, 0)], IDLE_CODE) - 0.3

    # Put the supply tone on vddd and couple part of it into the output
    vddd = np.full(time.size, VDDD)
    if supply_tone:
        vddd += tone.SUPPLY_TONE_PEAK * np.sin(2 * np.pi * tone.SUPPLY_TONE_HZ * time + 0.6)
        vdiff += COUPLING * (vddd - VDDD)

    wave = {
        "time": time,
        "outp": 0.9 - vdiff / 2,
        "outn": 0.9 + vdiff / 2,
        "clk": clk,
        "ivdda": np.full(time.size, -CURRENT_VDDA),
        "ivddd": np.full(time.size, -CURRENT_VDDD),
    }
    if supply_tone:
        wave["vddd"] = vddd
    return wave


def test_figures_of_an_ideal_back_end():
    figures, record, ideal = tone.measure_run(synthetic_wave(False), VDD, VDDD, False)
    print("tone: " + ", ".join(f"{name} {value:.3f}" for name, value in figures.items()))
    assert list(figures) == COMMON
    assert figures["peak_bin_error"] == 0
    assert figures["sndr_db"] == pytest.approx(66.4, abs=1.0)
    assert figures["tone_gain_db"] == pytest.approx(0.0, abs=0.1)
    assert figures["power_mw"] == pytest.approx(1e3 * (VDD * CURRENT_VDDA + VDDD * CURRENT_VDDD), abs=1e-6)
    assert figures["spur_other_dbfs"] < -65
    assert np.allclose(record, 0.04 * ideal - 0.3, atol=1e-3)


def test_figures_of_a_back_end_with_a_supply_tone():
    figures, _, _ = tone.measure_run(synthetic_wave(True), VDD, VDDD, True)
    print("supply_tone: " + ", ".join(f"{name} {value:.3f}" for name, value in figures.items()))
    assert list(figures) == COMMON + SUPPLY
    assert figures["supply_tone_mv"] == pytest.approx(1e3 * tone.SUPPLY_TONE_PEAK, rel=1e-3)

    # Coupling of 0.0506 puts about 1.01 mV, -50 dBFS of 0.32 V, into the output
    assert figures["spur_25mhz_induced_dbfs"] == pytest.approx(-50.0, abs=0.5)
    assert figures["spur_25mhz_dbfs"] == pytest.approx(-50.0, abs=1.0)
    assert figures["spur_other_dbfs"] < -65


def test_induced_spur_of_a_clean_supply_reads_far_below():
    wave = synthetic_wave(False)
    wave["vddd"] = np.full(wave["time"].size, VDDD)
    figures, _, _ = tone.measure_run(wave, VDD, VDDD, True)
    assert figures["supply_tone_mv"] < 1e-6
    assert figures["spur_25mhz_induced_dbfs"] < -120


def test_run_fails_without_vddd_column():
    with pytest.raises(tone.MeasureError, match="lacks vddd"):
        tone.measure_run(synthetic_wave(False), VDD, VDDD, True)


def test_run_fails_on_a_garbled_clock():
    wave = synthetic_wave(False)
    wave["clk"][100] = np.nan
    with pytest.raises(tone.MeasureError, match="NaN"):
        tone.measure_run(wave, VDD, VDDD, False)


@pytest.mark.parametrize("supply_tone", [False, True])
def test_deck_writes_the_columns_it_reads(monkeypatch, supply_tone):
    for name in ["SIGNOFF_VDD", "SIGNOFF_VDDD"]:
        monkeypatch.setenv(name, "1.2")
    for name in ["PDK_ROOT", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        monkeypatch.setenv(name, "/absent")
    lines = tone.deck(300e-9, supply_tone).splitlines()
    written = next(line for line in lines if line.startswith("wrdata")).split()[2:]
    saved = next(line for line in lines if line.startswith("save")).split()[1:]
    assert written == saved
    assert len(written) == len(tone.wrdata_columns(supply_tone))
    assert ("v(vddd)" in written) == supply_tone


@pytest.mark.parametrize("supply_tone", [False, True])
def test_main_prints_the_figure_names(monkeypatch, capsys, tmp_path, supply_tone):
    library = tmp_path / "tone_host.so"
    library.touch()
    monkeypatch.setattr(tone, "HOST_LIBRARY", library)
    monkeypatch.setattr(tone, "simulate", lambda folder, stop, supply: synthetic_wave(supply))
    monkeypatch.setattr(tone, "block_parameters", lambda folder: ideal_parameters())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    monkeypatch.setattr(sys, "argv", ["tone.py"] + (["--supply-tone"] if supply_tone else []))
    tone.main()

    # Check the printed names and the spectrum file
    printed = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert printed == COMMON + (SUPPLY if supply_tone else MODEL)
    assert (tmp_path / "spectrum.csv").read_text().count("\n") == tone.RECORD // 2 + 1


# Model step

def test_ideal_model_agrees_with_an_ideal_back_end():
    figures, _, _ = tone.measure_run(synthetic_wave(False), VDD, VDDD, False)
    model = tone.model_figures(ideal_parameters(), figures["sndr_db"])
    print("tone: " + ", ".join(f"{name} {value:.3f}" for name, value in model.items()))
    assert list(model) == MODEL
    assert model["sndr_model_db"] == pytest.approx(66.4, abs=1.0)
    assert model["sndr_difference_db"] < 0.01


@pytest.mark.parametrize("asymmetry", [0.2e-3, -0.2e-3])
def test_model_difference_is_a_magnitude(asymmetry):
    parameters = ideal_parameters()
    parameters.transition_errors[:, :, 0b001] = -10e-3 + asymmetry
    parameters.transition_errors[:, :, 0b110] = 10e-3
    figures, _, _ = tone.measure_run(synthetic_wave(False), VDD, VDDD, False)
    model = tone.model_figures(parameters, figures["sndr_db"])
    assert model["sndr_model_db"] < figures["sndr_db"] - 2
    assert model["sndr_difference_db"] == pytest.approx(figures["sndr_db"] - model["sndr_model_db"])


def test_model_samples_line_up_with_the_transistor_record(monkeypatch):
    # 400 uA into 50 ohm is the synthetic back end's 40 mV a unit about -0.3 V
    figures, record, _ = tone.measure_run(synthetic_wave(False), VDD, VDDD, False)
    captured = {}
    original = dac_model.filtered_record

    def keep(stream, start):
        captured["record"] = original(stream, start)
        return captured["record"]
    monkeypatch.setattr(dac_model, "filtered_record", keep)
    tone.model_figures(ideal_parameters(), figures["sndr_db"])
    assert np.allclose(captured["record"], record, atol=1e-3)


def test_main_fails_when_a_block_run_fails(monkeypatch, tmp_path):
    library = tmp_path / "tone_host.so"
    library.touch()
    monkeypatch.setattr(tone, "HOST_LIBRARY", library)
    monkeypatch.setattr(tone, "simulate", lambda folder, stop, supply: synthetic_wave(supply))

    def failing(folder):
        raise BlockError("array run lacks unit 3")
    monkeypatch.setattr(tone, "block_parameters", failing)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    monkeypatch.setattr(sys, "argv", ["tone.py"])
    with pytest.raises(BlockError, match="unit 3"):
        tone.main()


# Host and modulator in Verilator

# The serializer loads the codes present after clk_word edge E and sends code k out in
# output sample 8 (E + 1) + k, counting from the first clk_word edge (digital bench).
HOST_BENCH = """
`timescale 1ns/1ps
module tb_host;
  logic        clk_word = 1'b0, rst_n = 1'b0;
  logic [31:0] code;
  tone_host host (.in({rst_n, clk_word}), .out(code));
  initial begin
    #5 rst_n = 1'b1;
    #1.25;
    repeat (EDGES) begin
      clk_word = 1'b1;
      #2 $display("code %h", code);
      #3 clk_word = 1'b0;
      #5;
    end
    $finish;
  end
endmodule
"""


def host_output_stream(folder, edges):
    """Output samples of the host and modulator from the release of rst_n, in clk periods."""
    words = folder / "tone_words.svh"
    subprocess.run([sys.executable, str(ROOT / "benches/tone_words.py"), str(words)], check=True)
    bench = folder / "tb_host.sv"
    bench.write_text(HOST_BENCH.replace("EDGES", str(edges)))
    subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-j", "2", f"-I{folder}",
                    "--top-module", "tb_host", "--Mdir", str(folder / "obj"), "-o", "tb_host",
                    str(bench), str(ROOT / "benches/tone_host.sv"), str(ROOT / "rtl/efb_modulator.sv")],
                   check=True, capture_output=True)
    run = subprocess.run([str(folder / "obj" / "tb_host")], check=True, capture_output=True, text=True)
    code_words = [int(line.split()[1], 16) for line in run.stdout.splitlines() if line.startswith("code ")]
    assert len(code_words) == edges
    return np.array([0] * 8 + [code for word in code_words for code in unpack_codes(word)])


def test_host_and_modulator_give_the_expected_lag(tmp_path):
    samples = tone.SAMPLES_NEEDED - tone.EXPECTED_LAG
    edges = (tone.SAMPLES_NEEDED + 7) // 8
    stream = host_output_stream(tmp_path, edges)
    codes = modulate(host_samples())
    print(f"host: {edges} clk_word edges, first host sample at output sample {tone.EXPECTED_LAG}")
    assert np.array_equal(stream[tone.EXPECTED_LAG:tone.EXPECTED_LAG + samples], codes[:samples])
    assert not np.any(stream[8:tone.EXPECTED_LAG])
    for offset in (-8, 8):
        shifted = stream[tone.EXPECTED_LAG + offset:tone.EXPECTED_LAG + offset + samples]
        assert not np.array_equal(shifted, codes[:samples])


def test_host_holds_enough_words():
    assert tone_words.WORD_COUNT * 8 >= tone.SAMPLES_NEEDED - tone.EXPECTED_LAG
