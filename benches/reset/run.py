#!/usr/bin/env python3
"""Modulator reset test in Icarus"""

import argparse
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import reference as ref  # noqa: E402

SOURCES = [os.path.join(ROOT, "rtl", "efb_modulator.sv")]
START_WORDS = 4


def write_start_words(build):
    """First words after a release and their codes from the serial reference."""
    samples = [int(v) for v in ref.tone(START_WORDS * ref.SAMPLES_PER_WORD, 5)]
    codes = ref.modulate(samples)
    words_file = os.path.join(build, "start_x.hex")
    codes_file = os.path.join(build, "start_code.hex")
    with open(words_file, "w") as words, open(codes_file, "w") as expected:
        for w in range(START_WORDS):
            block = slice(w * ref.SAMPLES_PER_WORD, (w + 1) * ref.SAMPLES_PER_WORD)
            words.write(f"{ref.pack_word(samples[block]):024x}\n")
            packed = sum(int(c) << (4 * k) for k, c in enumerate(codes[block]))
            expected.write(f"{packed:08x}\n")
    return words_file, codes_file


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", nargs="+", default=SOURCES, help="modulator sources")
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "reset"), help="build folder")
    args = parser.parse_args()
    BUILD = os.path.abspath(args.build)
    os.makedirs(BUILD, exist_ok=True)
    sim = os.path.join(BUILD, "tb_reset.vvp")
    cmd = ["iverilog", "-g2012", "-o", sim, "-s", "tb_reset",
           os.path.join(ROOT, "benches", "reset", "tb_reset.sv"),
           *[os.path.abspath(f) for f in args.rtl]]
    print("reset-bench: building:", " ".join(cmd), flush=True)
    r = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if r.stdout.strip():
        print(r.stdout.strip())
    if r.returncode != 0:
        print("reset-bench: BUILD FAILED")
        return 2
    words_file, codes_file = write_start_words(BUILD)
    r = subprocess.run(["vvp", "-n", sim, f"+start_x={words_file}", f"+start_code={codes_file}"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True)
    out = r.stdout
    for line in out.splitlines():
        if not line.startswith(("unknown_outputs", "start_errors")):
            print("reset-bench:", line)
    m = re.search(r"^unknown_outputs = (\d+)$", out, re.M)
    start = re.search(r"^start_errors = (\d+)$", out, re.M)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"reset-bench: cpu build+sim {ru.ru_utime + ru.ru_stime:.2f} s")
    if r.returncode != 0 or not m or not start:
        print("reset-bench: SIMULATION FAILED or no figure")
        return 3
    print(f"unknown_outputs = {m.group(1)}")
    print(f"start_errors = {start.group(1)}")
    if int(start.group(1)) > 0:
        print(f"reset-bench: {start.group(1)} words off the expected start, the first word "
              "must be taken on the third clk_word edge after the release")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
