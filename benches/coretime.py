"""Core time of each bench of a sign-off run, from the ngspice logs it left."""
import os
import re
import sys

BUDGET_MINUTES = 200.0
CLOCK_START = 10e-6  # benches/lib/chip_bench.spice starts CLK here
PERIOD = 1e-6

ANALYSIS = re.compile(r"(?m)^Total analysis time \(seconds\) = (\S+)\s*$")
TRAN = re.compile(r"(?im)^\s*tran\s+\S+\s+(\S+)")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CoreTimeError(ValueError):
    pass


def parse_seconds(word):
    w = word.lower()
    scale = 1.0
    if w and w[-1] in UNITS:
        w, scale = w[:-1], UNITS[w[-1]]
    try:
        return float(w) * scale
    except ValueError:
        raise CoreTimeError(f"'{word}' is not a time") from None


def analysis_seconds(log_text, where):
    """CPU seconds that ngspice's `rusage time` printed last in a log."""
    found = ANALYSIS.findall(log_text)
    if not found:
        raise CoreTimeError(f"{where}: no 'Total analysis time' line (the deck needs 'rusage time', or the run died)")
    try:
        return float(found[-1])
    except ValueError:
        raise CoreTimeError(f"{where}: garbled analysis time '{found[-1]}'") from None


def modulator_cycles(deck_text):
    """Clock cycles of a whole-modulator transient (None for any other deck)."""
    if "chip_bench.spice" not in deck_text:
        return None
    m = TRAN.search(deck_text)
    if not m:
        return None
    return (parse_seconds(m.group(1)) - CLOCK_START) / PERIOD


def bench_and_corner(rel):
    """('static', 'ff_cold') for spec/static/ff_cold/...; a planted fault's rerun keeps its folder in front."""
    parts = rel.split(os.sep)
    if "spec" in parts:
        k = parts.index("spec")
        if len(parts) > k + 3:
            return "/".join(parts[:k] + [parts[k + 1]]), parts[k + 2]
    return parts[0], ""


def collect(folder):
    """Every ngspice run under folder: a log beside a deck of the same name (run.log and run.sp)."""
    runs = []
    for dirpath, _, files in os.walk(folder):
        for name in sorted(files):
            if not name.endswith(".log"):
                continue
            deck = os.path.join(dirpath, name[:-4] + ".sp")
            if not os.path.exists(deck):
                continue
            log = os.path.join(dirpath, name)
            rel = os.path.relpath(log, folder)
            with open(log, errors="replace") as f:
                cpu = analysis_seconds(f.read(), rel)
            with open(deck, errors="replace") as f:
                cycles = modulator_cycles(f.read())
            bench, corner = bench_and_corner(rel)
            runs.append({"bench": bench, "corner": corner, "cpu": cpu, "cycles": cycles})
    if not runs:
        raise CoreTimeError(f"no ngspice runs under {folder}")
    return runs


def report(runs):
    lines = []
    benches = {}
    for r in runs:
        b = benches.setdefault(r["bench"], [0.0, 0])
        b[0] += r["cpu"]
        b[1] += 1
    for name in sorted(benches, key=lambda n: -benches[n][0]):
        cpu, count = benches[name]
        lines.append(f"  {name:<12} {cpu / 60:8.1f} core-minutes over {count} runs")
    total = sum(b[0] for b in benches.values()) / 60
    verdict = "within" if total <= BUDGET_MINUTES else "OVER"
    lines.append(f"core time: {total:.1f} core-minutes, {verdict} the budget of {BUDGET_MINUTES:.0f}")
    corners = {}
    for r in runs:
        if r["cycles"]:
            c = corners.setdefault(r["corner"] or "-", [0.0, 0.0])
            c[0] += r["cpu"]
            c[1] += r["cycles"]
    for name in sorted(corners):
        cpu, cycles = corners[name]
        lines.append(f"  whole modulator at {name}: {cpu / cycles:.2f} core-seconds a cycle over {cycles:.0f} cycles")
    if corners:
        cpu = sum(c[0] for c in corners.values())
        cycles = sum(c[1] for c in corners.values())
        lines.append(f"whole modulator: {cpu / cycles:.2f} core-seconds a cycle over {cycles:.0f} cycles")
    return lines, total


def main(folder):
    try:
        lines, _ = report(collect(folder))
    except (CoreTimeError, OSError) as e:
        print(f"coretime: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/madrona"))
