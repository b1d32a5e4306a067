#!/usr/bin/env python3
"""Bench `options`: the static means at -0.25, 0 and +0.25 pF under the reference solver settings and CI's."""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modrun  # noqa: E402
from meas import modulator  # noqa: E402

POINTS = {"m250": -0.25, "z000": 0.0, "p250": 0.25}
# 2 x 256 windows: an ideal loop's window error stays near 0.1 fF, well under the 0.3 fF to be shown
WINDOW_N = 256
SETTLE = 8
NBITS = SETTLE + 2 * WINDOW_N
# the reference: reltol 1e-3 and breakpoints every 0.5 ns from 1 to 24.5 ns after each CLK edge (each
# source gives four, at its delay and 0.5, 1 and 1.5 ns later, every half period); reltol 5e-4 with
# breakpoints every 0.25 ns from 0.5 to 30 ns read the same -0.25 pF point within 0.05 fF (doc/failures.md)
REFERENCE_OPTIONS = ".options method=trap reltol=1e-3 klu bypass=1"
REFERENCE_BREAKS = [f"Vbk{k + 1} bk{k + 1} 0 PULSE(0 1 {10501 + 2 * k}n 0.5n 0.5n 0.5n 500n)" for k in range(12)]
BREAK = re.compile(r"(?m)^Vbk\d .*\n")


def reference_bench(folder):
    """The chip bench with the reference breakpoints in place of its own."""
    with open(os.path.join(modrun.ROOT, "benches", "lib", "chip_bench.spice")) as f:
        text = f.read()
    if len(BREAK.findall(text)) != 5:
        raise modrun.RunError("chip_bench.spice: expected five breakpoint sources")
    text = BREAK.sub("", text).rstrip("\n") + "\n" + "\n".join(REFERENCE_BREAKS) + "\n"
    path = os.path.join(folder, "chip_bench_reference.spice")
    with open(path, "w") as f:
        f.write(text)
    return path


def main():
    folder = modrun.env("SIGNOFF_DIR")
    vdd = float(modrun.env("SIGNOFF_VDD"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    bench = reference_bench(folder)
    jobs = {}
    for tag, dc in POINTS.items():
        now = modrun.deck(f"now_{tag}", dc, 0, NBITS, vdd, vref)
        ref = modrun.deck(f"ref_{tag}", dc, 0, NBITS, vdd, vref).replace(modrun.OPTIONS, REFERENCE_OPTIONS)
        ref = ref.replace(os.path.join(modrun.ROOT, "benches", "lib", "chip_bench.spice"), bench)
        jobs[f"now_{tag}"], jobs[f"ref_{tag}"] = now, ref
    workers = min(len(jobs), os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=workers) as ex:
        list(ex.map(lambda tag: modrun.run(folder, tag, jobs[tag]), jobs))
    moves = []
    for tag in POINTS:
        read = {}
        for kind in ("ref", "now"):
            bits = modulator.read_stream(os.path.join(folder, f"{kind}_{tag}_bs.dat"), vdd, NBITS)
            read[kind] = modulator.static_reading(bits, WINDOW_N, SETTLE)[1] * 1e3
            print(f"{kind}_{tag}_ff = {read[kind]:.3f}")
        moves.append(read["now"] - read["ref"])
        print(f"move_{tag}_ff = {moves[-1]:.3f}")
    print(f"worst_move_ff = {max(abs(m) for m in moves):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(modrun.main_guard(main))
