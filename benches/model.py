"""Converter model at the corner"""

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.linearity import power_spectrum  # noqa: E402
from model.blocks import BlockError, block_parameters, environment  # noqa: E402
from model.dac_model import (  # noqa: E402
    MULTITONE_RECORD,
    SFDR_RECORD,
    mtpr_db,
    multitone_samples,
    sfdr_by_bin,
)

SAMPLE_RATE_MHZ = 800.0


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def parameter_figures(parameters):
    currents = parameters.unit_currents
    alone, together = parameters.transition_errors
    return {
        "unit_current_ua": 1e6 * currents.mean(),
        "unit_sigma_pct": 100 * currents.std(ddof=1) / currents.mean(),
        "termination_ohm": parameters.resistance,
        "output_conductance_us": 1e6 * parameters.output_conductance,
        "rise_error_mv": 1e3 * alone[:, 0b001].mean(),
        "fall_error_mv": 1e3 * alone[:, 0b110].mean(),
        "settle_error_mv": 1e3 * alone[:, 0b011].mean(),
        "asymmetry_low_mv": 1e3 * (alone[0, 0b001] + alone[0, 0b110]),
        "asymmetry_high_mv": 1e3 * (alone[1, 0b001] + alone[1, 0b110]),
        "asymmetry_together_low_mv": 1e3 * (together[0, 0b001] + together[0, 0b110]),
        "asymmetry_together_high_mv": 1e3 * (together[1, 0b001] + together[1, 0b110]),
    }


def write_curves(folder, sfdr, multitone):
    rows = ["frequency_mhz,sfdr_db"]
    rows += [f"{SAMPLE_RATE_MHZ * index / SFDR_RECORD:.3f},{value:.2f}" for index, value in sfdr.items()]
    (folder / "sfdr.csv").write_text("\n".join(rows) + "\n")

    # Levels in dBFS of the model output, 0 dBFS being a sine of 8 units
    power = power_spectrum(multitone)
    full_scale = 0.5 * (8 * 40e-3) ** 2
    band = MULTITONE_RECORD // 16
    rows = ["frequency_mhz,level_dbfs"]
    for index in range(1, band + 1):
        level = 10 * np.log10(max(power[index], 1e-30) / full_scale)
        rows.append(f"{SAMPLE_RATE_MHZ * index / MULTITONE_RECORD:.4f},{level:.2f}")
    (folder / "multitone.csv").write_text("\n".join(rows) + "\n")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    started = cpu_seconds()
    parameters = block_parameters(folder)
    print(f"model: block runs took {(cpu_seconds() - started) / 60:.2f} CPU minutes", flush=True)

    # long records of the model
    print("model: SFDR over 8 tones from 1 to 50 MHz", flush=True)
    sfdr = sfdr_by_bin(parameters)
    figures = {"sfdr_min_db": min(sfdr.values())}
    print("model: multitone power ratio", flush=True)
    multitone = multitone_samples(parameters)
    figures["mtpr_db"] = mtpr_db(parameters, multitone)

    # keep the curves for the datasheet plots
    write_curves(folder, sfdr, multitone)
    figures.update(parameter_figures(parameters))
    print(f"model: took {(cpu_seconds() - started) / 60:.2f} CPU minutes", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BlockError as error:
        sys.exit(f"model: {error}")
