#!/usr/bin/env python3
"""Modulator RTL against the serial reference"""

import argparse
import os
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import reference as ref  # noqa: E402

SOURCES = [os.path.join(ROOT, "rtl", "efb_modulator.sv")]
SEED = 20240611
RANDOM_SAMPLES = 4096
CLAMP_RUN = 512


def v_targets(count, targets, rng):
    """Samples from reset that make v(n) = targets[n % len] modulo 256."""
    mod = ref.Modulator()
    xs = []
    for n in range(count):
        filtered = ref.shaped(mod.e1) - ref.shaped(mod.e2) + mod.e3
        want = targets[n % len(targets)]
        # v = x + 1920 - F  =>  x = want - 1920 + F (mod 256)
        r = (want - ref.OFFSET + filtered) % 256
        candidates = [x for x in range(ref.INPUT_MIN, ref.INPUT_MAX + 1) if x % 256 == r]
        x = int(rng.choice(candidates))
        v = x + ref.OFFSET - filtered
        assert v % 256 == want
        xs.append(x)
        mod.step(x)
    return xs


def segments():
    """[(name, reset_before, samples, counted_as_random)]"""
    rng = np.random.default_rng(SEED)
    segs = []
    segs.append(("reset_x0", True, [0] * 16, False))
    segs.append(("x0_m135", True, [-135] + [0] * 15, False))
    segs.append(("v_mod256_127_128", True,
                 v_targets(64, [127, 128, 128, 127, 127, 127, 128, 128], rng), False))
    segs.append(("v_mod256_127", True, v_targets(32, [127], rng), False))
    segs.append(("v_mod256_128", True, v_targets(32, [128], rng), False))
    # Run DC at each edge of the input clamp and just beyond it, then alternate the rails
    for level in (ref.INPUT_MAX, ref.INPUT_MAX + 1, ref.INPUT_MIN, ref.INPUT_MIN - 1):
        segs.append((f"dc_{level}", True, [level] * CLAMP_RUN, False))
    segs.append(("rails_at_clamp", True, [ref.INPUT_MAX, ref.INPUT_MIN] * (CLAMP_RUN // 2), False))
    segs.append(("rails_past_clamp", True,
                 [ref.INPUT_MAX + 1, ref.INPUT_MIN - 1] * (CLAMP_RUN // 2), False))
    segs.append(("rails_mixed", True,
                 [ref.INPUT_MAX, ref.INPUT_MIN - 1, ref.INPUT_MAX + 1, ref.INPUT_MIN] * (CLAMP_RUN // 4),
                 False))
    clamp_tone = [2047] * 16 + [int(v) for v in ref.tone(256, 3, amplitude=1024)]
    segs.append(("clamp2047_tone", True, clamp_tone, False))
    rand = [int(v) for v in rng.integers(-2048, 2048, RANDOM_SAMPLES)]
    # the random samples continue the tone segment's stream (no reset)
    segs.append(("random", False, rand, True))
    return segs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", nargs="+", default=SOURCES, help="modulator sources")
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "rtl"), help="build folder")
    parser.add_argument("--figures", action="store_true",
                        help="exit 0 once the figures are printed, and leave mismatches to the judging row")
    args = parser.parse_args()
    BUILD = os.path.abspath(args.build)
    OBJ = os.path.join(BUILD, "obj")
    t0 = time.time()
    os.makedirs(BUILD, exist_ok=True)
    segs = segments()

    # expected codes: serial reference over each reset-delimited stream
    stim_lines = []
    expected = []      # per word: (segment index, list of 8 codes)
    stream = []
    stream_segs = []

    def flush_stream():
        if not stream:
            return
        codes = ref.modulate(stream)
        pos = 0
        for si in stream_segs:
            n = len(segs[si][2])
            seg_codes = codes[pos:pos + n]
            for w in range(0, n, 8):
                expected.append((si, [int(c) for c in seg_codes[w:w + 8]]))
            pos += n
        stream.clear()
        stream_segs.clear()

    for si, (name, reset_before, samples, _) in enumerate(segs):
        assert len(samples) % 8 == 0, name
        if reset_before:
            flush_stream()
        stream.extend(samples)
        stream_segs.append(si)
    flush_stream()

    # sanity checks of the directed vectors against the brief
    assert ref.modulate([0])[0] == 7

    wi = 0
    for si, (name, reset_before, samples, _) in enumerate(segs):
        if reset_before:
            stim_lines.append("R")
        for w in range(0, len(samples), 8):
            word = ref.pack_word(samples[w:w + 8])
            exp_codes = expected[wi][1]
            exp_word = sum((c & 0xF) << (4 * k) for k, c in enumerate(exp_codes))
            stim_lines.append(f"W {word:024x} {exp_word:08x}")
            wi += 1
    stim = os.path.join(BUILD, "stim.txt")
    with open(stim, "w") as fh:
        fh.write("\n".join(stim_lines) + "\n")
    print(f"rtl-bench: {len(segs)} segments, {wi} words, stimulus {stim}", flush=True)

    # build
    cmd = ["verilator", "--cc", "--exe", "--build", "-O2", "-j", "4",
           "-Wall", "--Mdir", OBJ, "--top-module", "efb_modulator", "-o", "tb_efb",
           *[os.path.abspath(f) for f in args.rtl],
           os.path.join(ROOT, "benches", "rtl", "tb_efb.cpp")]
    print("rtl-bench: building:", " ".join(cmd), flush=True)
    r = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if r.returncode != 0:
        print(r.stdout)
        print("rtl-bench: BUILD FAILED")
        return 2
    print(f"rtl-bench: build done ({time.time() - t0:.1f} s wall)", flush=True)

    # run
    codes_file = os.path.join(BUILD, "codes.txt")
    if os.path.exists(codes_file):
        os.remove(codes_file)
    r = subprocess.run([os.path.join(OBJ, "tb_efb"), stim, codes_file],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(r.stdout.strip(), flush=True)
    if r.returncode not in (0, 1):
        print("rtl-bench: SIMULATION FAILED")
        return 3

    got = {}
    try:
        with open(codes_file) as fh:
            for line in fh:
                parts = line.split()
                if len(parts) == 2:
                    got[int(parts[0])] = int(parts[1], 16)
    except OSError:
        print("rtl-bench: no code output")
        return 4

    missing = [w for w in range(wi) if w not in got]
    seg_bad = [0] * len(segs)
    seg_n = [0] * len(segs)
    for w, (si, exp_codes) in enumerate(expected):
        if w not in got:
            continue
        codes = ref.unpack_codes(got[w])
        for k in range(8):
            seg_n[si] += 1
            if codes[k] != exp_codes[k]:
                seg_bad[si] += 1
                if seg_bad[si] <= 5:
                    print(f"  mismatch {segs[si][0]} word {w} sample {k}: "
                          f"rtl {codes[k]} ref {exp_codes[k]}")

    first = ref.unpack_codes(got.get(0, 0))[0]
    print(f"rtl-bench: first code after reset with x = 0: {first} (reference 7)")
    directed_bad = 0
    for si, (name, _, samples, is_random) in enumerate(segs):
        tag = "random" if is_random else "directed"
        print(f"rtl-bench: {tag:8s} {name:18s} samples {seg_n[si]:5d} mismatches {seg_bad[si]}")
        if not is_random:
            directed_bad += seg_bad[si]
    print(f"rtl-bench: directed mismatches = {directed_bad}")
    rand_compared = sum(seg_n[si] for si, s in enumerate(segs) if s[3])
    total_bad = sum(seg_bad)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    rs = resource.getrusage(resource.RUSAGE_SELF)
    print(f"rtl-bench: cpu build+sim {ru.ru_utime + ru.ru_stime:.1f} s, "
          f"python {rs.ru_utime + rs.ru_stime:.1f} s, wall {time.time() - t0:.1f} s")
    if missing:
        print(f"rtl-bench: MISSING outputs for {len(missing)} words")
    print(f"mismatches = {total_bad}")
    print(f"samples = {rand_compared}")
    if missing or rand_compared < RANDOM_SAMPLES:
        return 5
    if total_bad:
        print(f"rtl-bench: {total_bad} mismatching samples")
        return 0 if args.figures else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
