"""Whole-chain tone bench"""

import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.tone_words import TONE_BIN, host_samples
from measure import (
    GUARD,
    RECORD,
    MeasureError,
    align,
    filtered_record,
    induced_spur_dbfs,
    largest_spur_dbfs,
    read_wrdata,
    rising_edge,
    samples_from_waveform,
    sine_amplitude,
    sndr_difference,
    spur_dbfs,
    supply_power,
    tone_figures,
    tone_gain_db,
)
from model.blocks import BlockError, block_parameters
from model.dac_model import output_samples, record_sndr_db
from model.reference import modulate

PERIOD = 1.25e-9
FIRST_CLOCK_EDGE = 1.0e-9
RESET_RELEASE = 6.5e-9
SUPPLY_TONE_HZ = 25e6
SUPPLY_TONE_PEAK = 0.02
SUPPLY_BIN = 4
TONE_DBFS = -6.0
UNIT_VOLTS = 0.04
FULL_SCALE = 8 * UNIT_VOLTS
HOST_LIBRARY = ROOT / "build/cosim/tone_host.so"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Output sample m is the period after clk edge m that follows reset release, and
# clk_word first rises on edge 0. The modulator takes host word w on clk_word edge
# w + 2 and puts its codes out after edge w + 5, the serializer loads them in that
# word and the drivers send sample 0 out on the first edge of the next word, so host
# sample n is output sample n + 48.
EXPECTED_LAG = 48
LAG_SEARCH = 6
FIRST_EDGE = FIRST_CLOCK_EDGE + PERIOD * np.ceil((RESET_RELEASE - FIRST_CLOCK_EDGE) / PERIOD)
SAMPLES_NEEDED = EXPECTED_LAG + LAG_SEARCH + 2 * GUARD + RECORD + 1


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"tone: {name} is not set; run this bench through signoff")
    return value


def host_lines(vddd):
    codes = " ".join(f"dcode{k}" for k in reversed(range(32)))
    lines = [
        "* host: modulator in d_cosim, codes through kit buffers",
        ".model bridge_in adc_bridge(in_low=0.3 in_high=0.7 rise_delay=5p fall_delay=5p)",
        f".model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=60p t_fall=60p)",
        f".model host d_cosim(simulation=\"{HOST_LIBRARY}\")",
        "abridge_in [rst_n clk_word] [drst dclk_word] bridge_in",
        f"ahost [drst dclk_word] [{codes}] host",
    ]
    for k in range(32):
        lines.append(f"abridge{k} [dcode{k}] [rcode{k}] bridge_out")
        lines.append(f"xcodebuf{k} code{k} rcode{k} vhost 0 sg13g2_buf_1")
    lines.append("cclk_word clk_word 0 20f")
    return lines


def saved_vectors(supply_tone):
    vectors = "v(outp) v(outn) v(clk) i(vdda) i(vddd)"
    return vectors + " v(vddd)" if supply_tone else vectors


def wrdata_columns(supply_tone):
    columns = ["outp", "outn", "clk", "ivdda", "ivddd"]
    return columns + ["vddd"] if supply_tone else columns


def deck(stop, supply_tone):
    vdd = float(environment("SIGNOFF_VDD"))
    vddd = float(environment("SIGNOFF_VDDD"))
    pdk_root = environment("PDK_ROOT")
    codes = " ".join(f"code{k}" for k in range(32))
    if supply_tone:
        vddd_source = f"vddd vddd 0 dc {vddd} sin({vddd} {SUPPLY_TONE_PEAK} {SUPPLY_TONE_HZ})"
    else:
        vddd_source = f"vddd vddd 0 {vddd}"
    lines = [
        "* tone through the whole back end",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'circuit/kernelsteer.spice'}",
        f".include {Path(pdk_root) / STDCELLS}",
        "",
        "* Against a run at reltol 1e-4 at tt, 1e-3 read the in-band SNDR 1.3 dB low and",
        "* 2e-4 read it 0.2 dB low. Trapezoidal integration read it within 0.2 dB of gear",
        "* in three quarters of the CPU time (doc/runs.md).",
        ".option reltol=2e-4 klu method=trap",
        "",
        "* supplies, the host's own kept apart from the power figure",
        f"vdda vdda 0 {vdd}",
        vddd_source,
        f"vhost vhost 0 {vddd}",
        "iref vdda iref 100u",
        "",
        "* clock and reset through kit buffers",
        f"vclk clkin 0 pulse(0 {vddd} {FIRST_CLOCK_EDGE} 60p 60p {PERIOD / 2 - 60e-12} {PERIOD})",
        "xclkbuf clk clkin vhost 0 sg13g2_buf_8",
        f"vrst rstin 0 pwl(0 {vddd} 0.3n {vddd} 0.36n 0 {RESET_RELEASE} 0 {RESET_RELEASE + 60e-12} {vddd})",
        "xrstbuf rst_n rstin vhost 0 sg13g2_buf_1",
        "",
        *host_lines(vddd),
        "",
        "* back end and the next stage, 1 pF a side",
        f"xdut clk rst_n {codes}\n+ clk_word iref outp outn vdda vddd 0 kernelsteer",
        "xloadp outp 0 cap_cmim w=25.8u l=25.8u",
        "xloadn outn 0 cap_cmim w=25.8u l=25.8u",
        "",
        ".control",
        "set num_threads=1",
        f"save {saved_vectors(supply_tone)}",
        f"tran 10p {stop:.4g} 0 20p",
        f"wrdata waveform.txt {saved_vectors(supply_tone)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, stop, supply_tone):
    path = folder / "tone.spice"
    path.write_text(deck(stop, supply_tone))
    started = time.process_time()
    print(f"tone: simulating {stop * 1e9:.0f} ns in {folder}", flush=True)
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    cpu = time.process_time() - started + resource_children()
    text = (folder / "ngspice.log").read_text(errors="replace")
    if done.returncode != 0 or "error" in text.lower().replace("errors: 0", ""):
        errors = [line for line in text.splitlines() if "error" in line.lower()][:5]
        sys.exit(f"tone: ngspice failed ({done.returncode}): {errors}")
    print(f"tone: ngspice took {cpu / 60:.1f} CPU minutes", flush=True)
    return read_wrdata(folder / "waveform.txt", wrdata_columns(supply_tone))


def write_spectra(path, record, reference):
    """Bins in dBFS of the transistor record and of the ideal codes, for the datasheet plot."""
    rows = ["bin,frequency_mhz,transistors_dbfs,codes_dbfs"]
    levels = []
    for stream in (record, reference):
        magnitude = np.abs(np.fft.rfft(stream - stream.mean()))
        levels.append(20 * np.log10(np.maximum(magnitude, 1e-12) / magnitude[TONE_BIN]) + TONE_DBFS)
    for index in range(1, RECORD // 2 + 1):
        rows.append(f"{index},{index * 800 / RECORD:.3f},{levels[0][index]:.2f},{levels[1][index]:.2f}")
    path.write_text("\n".join(rows) + "\n")


def resource_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure_run(wave, vdd, vddd, supply_tone):
    """Figures of one run, with the transistor and ideal-code records for the plot."""
    missing = [name for name in ["time", *wrdata_columns(supply_tone)] if name not in wave]
    if missing:
        raise MeasureError(f"waveform lacks {', '.join(missing)}")
    retiming_edge = rising_edge(wave["time"], wave["clk"], vddd / 2, after=FIRST_EDGE - PERIOD / 2)
    vdiff = wave["outn"] - wave["outp"]
    samples = samples_from_waveform(wave["time"], vdiff, retiming_edge, PERIOD, SAMPLES_NEEDED)

    # align to the reference codes and check the lag
    codes = modulate(host_samples())
    aligned, reference = align(samples, codes[:SAMPLES_NEEDED].astype(float), EXPECTED_LAG, LAG_SEARCH)
    print(f"tone: aligned at lag {EXPECTED_LAG}, {aligned.size} samples", flush=True)

    # filter and measure the spectrum
    record = filtered_record(aligned, GUARD)
    ideal = filtered_record(reference, GUARD)
    spectrum = tone_figures(record, TONE_BIN, TONE_DBFS)
    figures = {
        "peak_bin_error": spectrum["peak_bin_error"],
        "sndr_db": spectrum["sndr_db"],
        "tone_gain_db": tone_gain_db(record, TONE_BIN, TONE_DBFS, FULL_SCALE),
    }

    # average the supply power from the expected lag on
    window_start = retiming_edge + PERIOD * EXPECTED_LAG
    power = supply_power(wave["time"], vdd, wave["ivdda"], vddd, wave["ivddd"], window_start, wave["time"][-1])
    figures["power_mw"] = 1e3 * power

    # measure the spurs
    figures["spur_other_dbfs"] = largest_spur_dbfs(record, TONE_BIN, TONE_DBFS, skip=[SUPPLY_BIN])
    if supply_tone:
        figures["spur_25mhz_dbfs"] = spur_dbfs(record, TONE_BIN, SUPPLY_BIN, TONE_DBFS)
        figures["spur_25mhz_induced_dbfs"] = induced_spur_dbfs(record, ideal, TONE_BIN, SUPPLY_BIN, TONE_DBFS)

        # Fit vddd over the output record itself, which starts GUARD samples
        # after the first aligned sample because the filter needs them.
        record_start = retiming_edge + PERIOD * (EXPECTED_LAG + GUARD)
        record_stop = record_start + PERIOD * RECORD
        amplitude = sine_amplitude(wave["time"], wave["vddd"], SUPPLY_TONE_HZ, record_start, record_stop)
        figures["supply_tone_mv"] = 1e3 * amplitude
    return figures, record, ideal


def model_figures(parameters, sndr_db):
    """Model SNDR of the same record, from the reference codes that the samples were aligned to."""
    codes = modulate(host_samples())[:SAMPLES_NEEDED - EXPECTED_LAG]
    sndr_model_db = record_sndr_db(output_samples(codes, parameters), GUARD, TONE_BIN)
    return {
        "sndr_model_db": sndr_model_db,
        "sndr_difference_db": sndr_difference(sndr_model_db, sndr_db),
    }


FORMATS = {
    "peak_bin_error": "d",
    "power_mw": ".4f",
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--supply-tone", action="store_true", help="20 mV peak at 25 MHz on vddd")
    args = parser.parse_args()
    if not HOST_LIBRARY.exists():
        sys.exit(f"tone: {HOST_LIBRARY} is missing; run make cosim")

    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    vddd = float(environment("SIGNOFF_VDDD"))
    stop = FIRST_EDGE + PERIOD * SAMPLES_NEEDED + 0.2e-9

    # simulate and measure
    wave = simulate(folder, stop, args.supply_tone)
    figures, record, ideal = measure_run(wave, vdd, vddd, args.supply_tone)
    write_spectra(folder / "spectrum.csv", record, ideal)

    # run the block decks and the model on the same codes
    if not args.supply_tone:
        figures.update(model_figures(block_parameters(folder), figures["sndr_db"]))

    # print the figures
    for name, value in figures.items():
        print(f"{name} = {value:{FORMATS.get(name, '.3f')}}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"tone: measurement failed: {error}")
    except BlockError as error:
        sys.exit(f"tone: model block run failed: {error}")
