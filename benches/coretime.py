"""Cycles, runs and core time of each bench of a sign-off run, from the decks and ngspice logs it left."""
import os
import re
import sys

MAX_CYCLES = 9000
MAX_CHAIN = 1200
MAX_COLD_RATIO = 1.5
START_SLACK_S = 60.0
CLOCK_START = 10e-6  # benches/lib/chip_bench.spice starts CLK here
PERIOD = 1e-6

ANALYSIS = re.compile(r"(?m)^Total analysis time \(seconds\) = (\S+)\s*$")
TRAN = re.compile(r"(?im)^\s*tran\s+\S+\s+(\S+)")
# a whole-modulator deck: it includes the bench around the chip, or holds that bench inline
MODULATOR = re.compile(r"(?im)(chip_bench\.spice|^x\S*(\s+\S+)+\s+madrona\s*$)")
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


def modulator_cycles(deck_text, where):
    """Clock cycles of a whole-modulator transient, or None for any other deck."""
    if not MODULATOR.search(deck_text):
        return None
    found = TRAN.findall(deck_text)
    if not found:
        raise CoreTimeError(f"{where}: a whole-modulator deck without a tran line")
    cycles = (parse_seconds(found[-1]) - CLOCK_START) / PERIOD
    if cycles <= 0:
        raise CoreTimeError(f"{where}: the run stops before the clock starts")
    return cycles


def bench_and_corner(rel):
    """('static', 'ff_cold') for spec/static/ff_cold/...; a planted fault's rerun keeps its folder in front."""
    parts = rel.split(os.sep)
    if "spec" in parts:
        k = parts.index("spec")
        if len(parts) > k + 3:
            return "/".join(parts[:k] + [parts[k + 1]]), parts[k + 2]
    return parts[0], ""


def corner_of(job):
    """The corner of a job folder: tt_sample_3 and ff_cold_imbalance_pf_0.21 run at tt and ff_cold."""
    return re.split(r"_sample_|_imbalance_|_at_", job)[0]


STARTED = re.compile(r"(?m)^run started at (\S+)\s*$")


def started(log_text, where):
    """When the run began, as the deck's first control line printed it (benches/modrun.py START_STAMP).

    A file's own times can't tell it: signoff writes a deck before the run waits for a core, and not
    every file system keeps a birth time."""
    found = STARTED.findall(log_text)
    if len(found) != 1:
        raise CoreTimeError(f"{where}: {'no' if not found else len(found)} 'run started at' lines "
                            f"(the deck's .control needs the start stamp once)")
    try:
        return float(found[0])
    except ValueError:
        raise CoreTimeError(f"{where}: garbled start time '{found[0]}'") from None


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
                text = f.read()
            cpu = analysis_seconds(text, rel)
            start = started(text, rel)
            with open(deck, errors="replace") as f:
                cycles = modulator_cycles(f.read(), rel)
            bench, corner = bench_and_corner(rel)
            runs.append({"bench": bench, "corner": corner, "cpu": cpu, "cycles": cycles,
                         "start": start, "end": os.path.getmtime(log)})
    if not runs:
        raise CoreTimeError(f"no ngspice runs under {folder}")
    return runs


def peak_at_once(runs):
    """Most runs alive at one instant."""
    events = sorted([(r["start"], 1) for r in runs] + [(r["end"], -1) for r in runs], key=lambda e: (e[0], e[1]))
    alive = peak = 0
    for _, step in events:
        alive += step
        peak = max(peak, alive)
    return peak


def chains(runs):
    """A bench at one corner runs its whole-modulator decks one after another: {(bench, corner): cycles}."""
    out = {}
    for r in runs:
        if r["cycles"]:
            out[(r["bench"], r["corner"])] = out.get((r["bench"], r["corner"]), 0.0) + r["cycles"]
    return out


def report(runs, cores):
    """Lines to print and the list of budget items missed."""
    lines, missed = [], []
    benches = {}
    for r in runs:
        b = benches.setdefault(r["bench"], {"cpu": 0.0, "runs": 0, "cycles": 0.0, "mod": 0})
        b["cpu"] += r["cpu"]
        b["runs"] += 1
        if r["cycles"]:
            b["cycles"] += r["cycles"]
            b["mod"] += 1
    lines.append(f"  {'bench':<28} {'cycles':>7} {'runs':>5} {'core-min':>9}")
    for name in sorted(benches, key=lambda n: -benches[n]["cpu"]):
        b = benches[name]
        lines.append(f"  {name:<28} {b['cycles']:7.0f} {b['runs']:5d} {b['cpu'] / 60:9.1f}")
    cycles = sum(b["cycles"] for b in benches.values())
    cpu = sum(b["cpu"] for b in benches.values()) / 60
    lines.append(f"sum: {cycles:.0f} whole-modulator cycles in {sum(b['mod'] for b in benches.values())} runs, "
                 f"{len(runs)} ngspice runs, {cpu:.1f} core-minutes")
    if cycles > MAX_CYCLES:
        missed.append(f"{cycles:.0f} cycles, more than {MAX_CYCLES}")

    chain = chains(runs)
    if chain:
        (bench, corner), longest = max(chain.items(), key=lambda kv: kv[1])
        first = min(r["start"] for r in runs)
        its_start = min(r["start"] for r in runs if (r["bench"], r["corner"]) == (bench, corner) and r["cycles"])
        lines.append(f"longest chain: {bench} at {corner}, {longest:.0f} cycles, started {its_start - first:.0f} s "
                     f"after the first run")
        if longest > MAX_CHAIN:
            missed.append(f"the longest chain holds {longest:.0f} cycles, more than {MAX_CHAIN}")
        if its_start - first > START_SLACK_S:
            missed.append(f"the longest chain started {its_start - first:.0f} s after the first run")

    peak = peak_at_once(runs)
    lines.append(f"runs at once: at most {peak} on {cores} cores")
    if peak > cores:
        missed.append(f"{peak} runs at once on {cores} cores")

    corners = {}
    for r in runs:
        if r["cycles"]:
            c = corners.setdefault(corner_of(r["corner"]) or "-", [0.0, 0.0])
            c[0] += r["cpu"]
            c[1] += r["cycles"]
    for name in sorted(corners):
        c_cpu, c_cycles = corners[name]
        lines.append(f"  whole modulator at {name}: {c_cpu / c_cycles:.3f} core-seconds a cycle over {c_cycles:.0f} cycles")
    if "tt" in corners and "ff_cold" in corners:
        ratio = (corners["ff_cold"][0] / corners["ff_cold"][1]) / (corners["tt"][0] / corners["tt"][1])
        lines.append(f"ff_cold against tt, a cycle: {ratio:.2f}")
        if ratio > MAX_COLD_RATIO:
            missed.append(f"ff_cold costs {ratio:.2f}x tt a cycle, more than {MAX_COLD_RATIO}x")
    return lines, missed


def main(folder, cores):
    try:
        lines, missed = report(collect(folder), cores)
    except (CoreTimeError, OSError) as e:
        print(f"coretime: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for item in missed:
        print(f"over the simulation budget: {item}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/madrona",
                  int(sys.argv[2]) if len(sys.argv) > 2 else os.cpu_count()))
