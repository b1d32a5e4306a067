"""Bench `sens_trim_tt`: the sensitivity trim on transistors, one die at 27 C and 1.8 V with s = 1 (make
sens_trim), and the record of one of its runs (--record RUN_DIR OUT.md)."""
import datetime
import os
import re
import subprocess
import sys

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)
import modrun  # noqa: E402
import sens_trim  # noqa: E402
import trim_search  # noqa: E402
from meas import MeasError, modulator, sinc3  # noqa: E402
from trim import procedure, sensitivity  # noqa: E402

ROOT = os.path.dirname(BENCHES)
FACTOR = 1.0
# a short dry run sets fewer words a reading
WORDS_VARIABLE = "SENS_TRIM_WORDS"
RUNS = {"plus": (1, 0), "minus": (-1, 0), "confirm": (1, sens_trim.CONFIRM_DELAY)}
FIGURES = ("offset_code", "model_code", "model_sensitivity", "model_confirmed", "words", "plus_lsb",
           "minus_lsb", "sensitivity", "code", "confirmed", "tolerance", "confirmed_err_pct")


def word_count():
    text = os.environ.get(WORDS_VARIABLE, str(sens_trim.WORDS))
    try:
        count = int(text)
    except ValueError:
        raise MeasError(f"${WORDS_VARIABLE} = {text!r} is not a count of words") from None
    if not sinc3.FILL < count <= sens_trim.WORDS:
        raise MeasError(f"{count} words a reading: outside {sinc3.FILL + 1}..{sens_trim.WORDS}")
    return count


def main():
    folder = modrun.env("SIGNOFF_DIR")
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    count = word_count()
    nbits = count * sinc3.RATIO
    from model import blocks, loop

    # the offset code from the model of this die, as the trim bench takes it, and the model's own
    # sensitivity trim beside the transistors'
    model_dir = os.path.join(folder, "model")
    os.makedirs(model_dir, exist_ok=True)
    die = blocks.params(model_dir, trim_search.VDD, vref, temp=trim_search.TEMP, noise=False,
                        report=lambda line: print(f"# model: {line}"))
    offset = procedure.search(trim_search.reader(loop.simulate, die, sens_trim.IMBALANCE_PF), trim_search.WORDS)
    model = sens_trim.trim_die(loop.simulate, die, offset.code, FACTOR)
    print(f"# +{sens_trim.IMBALANCE_PF} pF at zero g, stimuli +-{sensitivity.STIMULUS_PF} pF x {FACTOR}, "
          f"{trim_search.TEMP:g} C, {trim_search.VDD} V")
    print(f"offset_code = {offset.code}")
    print(f"model_code = {model.code}")
    print(f"model_sensitivity = {model.sensitivity:.1f}")
    print(f"model_confirmed = {model.confirmed:.1f}")
    sys.stdout.flush()

    jobs = {tag: modrun.deck(tag, sens_trim.stimulus_pf(FACTOR, side), offset.code, delay + nbits,
                             trim_search.VDD, vref, temp=trim_search.TEMP)
            for tag, (side, delay) in RUNS.items()}
    modrun.run_all(folder, jobs)
    words = {}
    for tag, (side, delay) in RUNS.items():
        bits = modulator.read_stream(os.path.join(folder, f"{tag}_bs.dat"), trim_search.VDD, delay + nbits)
        words[tag] = sinc3.words(bits[delay:])

    print(f"words = {count}")
    calibration = sensitivity.calibrate(words["plus"], words["minus"], count)
    print(f"plus_lsb = {calibration.plus:.1f}")
    print(f"minus_lsb = {calibration.minus:.1f}")
    print(f"sensitivity = {calibration.sensitivity:.1f}")
    print(f"code = {calibration.code}")
    sys.stdout.flush()
    result = sensitivity.confirm(calibration, sens_trim.gained_words(words["confirm"], calibration.code), count)
    print(f"confirmed = {result.confirmed:.1f}")
    print(f"tolerance = {result.tolerance:.1f}")
    print(f"confirmed_err_pct = {100 * (result.confirmed / sensitivity.TARGET - 1):.4f}")
    return 0


# the record

def logged_figures(text):
    out = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(found) != 1:
            raise MeasError(f"'{name} = ...' appears {len(found)} times in the bench's log, expected once")
        out[name] = float(found[0])
    return out


def run_facts(folder):
    """(start time in UTC, core seconds of each transistor run) from the runs' logs."""
    starts, seconds = [], {}
    for tag in RUNS:
        path = os.path.join(folder, f"{tag}.log")
        try:
            text = open(path).read()
        except OSError as e:
            raise MeasError(f"{path}: {e.strerror}") from None
        stamp = re.findall(r"(?m)^run started at (\d+)\.\d+", text)
        core = re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)", text)
        if len(stamp) != 1 or not core:
            raise MeasError(f"{path}: no start stamp or analysis time (the run did not finish)")
        starts.append(int(stamp[0]))
        seconds[tag] = sum(float(v) for v in core)
    start = datetime.datetime.fromtimestamp(min(starts), datetime.timezone.utc)
    return start.strftime("%Y-%m-%d %H:%M UTC"), seconds


def netlist_sources(folder):
    """Cells simulated from their extraction, from the netlists that signoff copied for the run."""
    where = os.path.normpath(os.path.join(folder, "..", "..", "..", "netlists"))
    if not os.path.isdir(where):
        raise MeasError(f"{where}: no netlists beside the run")
    names = sorted(os.listdir(where))
    extracted = [n[:-len(".spice")] for n in names if n.endswith(".spice") and not n.endswith(".schematic.spice")]
    return extracted


def commit():
    def git(*args):
        done = subprocess.run(["git", "-C", ROOT, *args], capture_output=True, text=True)
        if done.returncode != 0:
            raise MeasError(f"git {' '.join(args)}: {done.stderr.strip()}")
        return done.stdout.strip()
    head = git("rev-parse", "--short", "HEAD")
    return head + (" with local changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def record(folder):
    try:
        log = open(os.path.join(folder, "command.log")).read()
    except OSError as e:
        raise MeasError(f"{folder}: {e.strerror}") from None
    f = logged_figures(log)
    start, seconds = run_facts(folder)
    extracted = netlist_sources(folder)
    source = (f"`{'` and `'.join(extracted)}` from their extraction (capacitance only) and every other cell "
              "from its schematic" if extracted else "every cell from its schematic")
    code = int(f["code"])
    count = int(f["words"])
    ok = abs(f["confirmed"] - sensitivity.TARGET) <= f["tolerance"]
    return [
        "# Sensitivity trim on transistors",
        "",
        f"One tt die was trimmed on transistors at {trim_search.TEMP:g} C and {trim_search.VDD} V (bench "
        "`sens_trim_tt`, which `make sens_trim` runs), with "
        f"+{sens_trim.IMBALANCE_PF} pF at zero g and a sensor factor s = {FACTOR:g}. The offset code came "
        "from the trim procedure on the model of the same die, as in the `trim` bench. Each reading is a "
        f"whole-modulator transient of {count} words from reset ({count * sinc3.RATIO} bits), with {source}. "
        f"The confirming reading repeats the + stimulus with its words starting {sens_trim.CONFIRM_DELAY} bits "
        "after reset, and the gain code is applied to its words through the gain reference.",
        "",
        "| figure | transistors | model |",
        "|---|---|---|",
        f"| offset code | {int(f['offset_code'])} | {int(f['offset_code'])} |",
        f"| + reading | {f['plus_lsb']:.1f} LSB | |",
        f"| - reading | {f['minus_lsb']:.1f} LSB | |",
        f"| sensitivity S, GAIN = 0 | {f['sensitivity']:.1f} LSB/pF | {f['model_sensitivity']:.1f} LSB/pF |",
        f"| gain code G | {code} | {int(f['model_code'])} |",
        f"| confirmed sensitivity | {f['confirmed']:.1f} LSB/pF | {f['model_confirmed']:.1f} LSB/pF |",
        f"| confirmed against 4,000,000 LSB/pF | {f['confirmed_err_pct']:+.4f} % | "
        f"{100 * (f['model_confirmed'] / sensitivity.TARGET - 1):+.4f} % |",
        f"| confirming tolerance | {f['tolerance']:.1f} LSB/pF | |",
        "",
        f"The confirming reading lies {'within' if ok else 'outside'} its tolerance, so the procedure "
        f"{'accepts' if ok else 'refuses'} the part.",
        "",
        "## Run",
        "",
        f"Run folder `{os.path.relpath(os.path.abspath(folder), ROOT)}`, started {start}, tree at commit "
        f"{commit()}. Core time of the three transient runs: "
        + ", ".join(f"{tag} {s:.0f} s" for tag, s in seconds.items()) + ".",
        "",
    ]


def write_record(argv):
    if len(argv) != 2:
        print("usage: sens_trim_tt.py --record RUN_DIR OUT.md", file=sys.stderr)
        return 2
    try:
        lines = record(argv[0])
    except MeasError as e:
        print(f"sens_trim_tt.py: {e}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as out:
        out.write("\n".join(lines))
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["--record"]:
        sys.exit(write_record(sys.argv[2:]))
    sys.exit(modrun.main_guard(main, extra=(procedure.TrimError,)))
