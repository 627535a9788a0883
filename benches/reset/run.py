#!/usr/bin/env python3
"""Modulator reset test in Icarus"""

import argparse
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SOURCES = [os.path.join(ROOT, "rtl", "efb_modulator.sv")]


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
    r = subprocess.run(["vvp", "-n", sim], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True)
    out = r.stdout
    for line in out.splitlines():
        if not line.startswith("unknown_outputs"):
            print("reset-bench:", line)
    m = re.search(r"^unknown_outputs = (\d+)$", out, re.M)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"reset-bench: cpu build+sim {ru.ru_utime + ru.ru_stime:.2f} s")
    if r.returncode != 0 or not m:
        print("reset-bench: SIMULATION FAILED or no figure")
        return 3
    print(f"unknown_outputs = {m.group(1)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
