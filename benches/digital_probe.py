#!/usr/bin/env python3
"""Serializer port timing probe"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "digital.spice"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

# Word 1 has E0 on clk edge 15, E6 on 21 and E7 on 22. In word 4 code2 (sample 0, bit 2)
# falls at E0 + 7.52 ns and code18 (sample 4, bit 2) rises at E0 + 8.77 ns, each while its
# latch is still open, which gives the transparent d to q delay of xword2 and xword18.
PROBE = """\
.control
set num_threads=1
echo "running transient"
tran 5p 78n
let half = v(vddd)[0]/2

* Find the word clock and the load enables of word 1
meas tran e0 when v(clk)=$&half rise=15
meas tran e6 when v(clk)=$&half rise=21
meas tran e7 when v(clk)=$&half rise=22
meas tran word_rise when v(clk_word)=$&half rise=1 td=18n
meas tran load_low_fall when v(xserializer.load0)=$&half fall=1 td=25n
meas tran load_high_fall when v(xserializer.load1)=$&half fall=1 td=26n

* Time two latches while they are transparent
meas tran d_fall_at when v(code2)=$&half cross=1 td=50n
meas tran q_fall_at when v(xserializer.held2)=$&half cross=1 td=50n
meas tran d_rise_at when v(code18)=$&half cross=1 td=50n
meas tran q_rise_at when v(xserializer.held18)=$&half cross=1 td=50n

let d_word_ns = (word_rise - e0)*1e9
let load_low_close_ns = (load_low_fall - e6)*1e9
let load_high_close_ns = (load_high_fall - e7)*1e9
let latch_fall_ns = (q_fall_at - d_fall_at)*1e9
let latch_rise_ns = (q_rise_at - d_rise_at)*1e9
let latch_d_to_q_ns = latch_fall_ns
if latch_rise_ns gt latch_fall_ns
  let latch_d_to_q_ns = latch_rise_ns
end
echo "latch_fall_ns = $&latch_fall_ns"
echo "latch_rise_ns = $&latch_rise_ns"
echo "d_word_ns = $&d_word_ns"
echo "load_low_close_ns = $&load_low_close_ns"
echo "load_high_close_ns = $&load_high_close_ns"
echo "latch_d_to_q_ns = $&latch_d_to_q_ns"
.endc
.end
"""
FIGURES = ["d_word_ns", "load_low_close_ns", "load_high_close_ns", "latch_d_to_q_ns"]
LABELS = {
    "d_word_ns": "d_word, E0 to clk_word (ns)",
    "load_low_close_ns": "Load enable of samples 0 to 3 falls after E6 (ns)",
    "load_high_close_ns": "Load enable of samples 4 to 7 falls after E7 (ns)",
    "latch_d_to_q_ns": "Latch d to q (ns)",
}


def probe_deck(text):
    """The digital bench's circuit with the probe in place of its checks."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    if start is None:
        sys.exit(f"digital_probe: no .control section in {DECK}")
    circuit = ["kernelsteer serializer port timing probe"] + lines[1:start]
    return "\n".join(circuit) + "\n" + PROBE


def read_figures(log):
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
        if len(found) != 1:
            return None
        figures[name] = float(found[0])
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "digital_probe"), help="output folder")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--jobs", type=int, default=2, help="corners run at once")
    args = parser.parse_args()
    out = Path(args.out).resolve()
    corners = args.corners.split(",")

    # Write the probe deck and a configuration that runs it
    out.mkdir(parents=True, exist_ok=True)
    deck = out / "digital_probe.spice"
    deck.write_text(probe_deck(DECK.read_text()))
    config = out / "digital_probe.toml"
    config.write_text(
        'include = "signoff/kernelsteer.toml"\n'
        'name = "digital_probe"\n\n'
        "[[bench]]\n"
        'name = "digital_probe"\n'
        f'deck = "{deck.relative_to(ROOT)}"\n')
    print(f"digital_probe: deck {deck}, corners {', '.join(corners)}", flush=True)

    # Run every corner
    runs = out / "runs"
    status = subprocess.run(
        ["signoff", "sim", str(config.relative_to(ROOT)), "digital_probe", "--corner", ",".join(corners),
         "--samples", "0", "-j", str(args.jobs), "--out", str(runs)],
        cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (out / "signoff_sim.log").write_text(status.stdout)
    if status.returncode != 0:
        print(status.stdout[-3000:])
        sys.exit(f"digital_probe: signoff sim exited with {status.returncode}")

    # Collect the figures
    table = {}
    for corner in corners:
        log = runs / "spec" / "digital_probe" / corner / "run.log"
        figures = read_figures(log.read_text()) if log.is_file() else None
        if figures is None:
            sys.exit(f"digital_probe: no figures at {corner} in {log}")
        table[corner] = figures
        print(f"digital_probe: {corner} " + ", ".join(f"{name} {value:.4f}" for name, value in figures.items()),
              flush=True)

    # Print the table of doc/modulator.md
    print("| Figure | " + " | ".join(corners) + " |")
    print("|---" * (len(corners) + 1) + "|")
    for name in FIGURES:
        print(f"| {LABELS[name]} | " + " | ".join(f"{table[corner][name]:.4f}" for corner in corners) + " |")


if __name__ == "__main__":
    main()
