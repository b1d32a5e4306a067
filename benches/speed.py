"""Print the whole modulator's simulation speed from the .speed files that benches/modrun.py leaves.

    python3 benches/speed.py FOLDER

Each FILE.speed holds 'wall_seconds simulated_seconds' of one transistor-level transient. Prints the
seconds of wall time per simulated microsecond, for each run and over all (one ngspice thread a run).
"""
import glob
import os
import sys


def parse_seconds(word):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    w = word.lower()
    if w and w[-1] in units:
        return float(w[:-1]) * units[w[-1]]
    return float(w)


def main(folder):
    files = sorted(glob.glob(os.path.join(folder, "**", "*.speed"), recursive=True))
    if not files:
        print(f"speed: no .speed files under {folder}")
        return 1
    wall = sim = 0.0
    for f in files:
        w, s = open(f).read().split()
        w, s = float(w), parse_seconds(s)
        wall, sim = wall + w, sim + s
        print(f"  {os.path.relpath(f, folder)}: {w / (s * 1e6):.2f} s per simulated us")
    print(f"whole modulator: {wall / (sim * 1e6):.2f} s of wall time per simulated us over {len(files)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/madrona"))
