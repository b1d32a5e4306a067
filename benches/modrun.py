"""Running the whole modulator from a command bench: one deck per point, one ngspice thread per run."""
import concurrent.futures
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import MeasError  # noqa: E402
from meas import modulator  # noqa: E402


# the control line that prints when a run began, which benches/coretime.py reads for the runs at once
START_STAMP = 'shell date "+run started at %s.%N"'

# whole-modulator runs: reltol 2e-3 moved no static mean at tt by more than 0.07 fF against 1e-3
# (2 x 256 windows) and runs 1.4x faster (doc/cost.md)
OPTIONS = ".options method=trap reltol=2e-3 klu bypass=1"


class RunError(RuntimeError):
    pass


def env(name, default=None):
    v = os.environ.get(name, default)
    if v is None:
        raise RunError(f"${name} is not set: run this bench through signoff")
    return v


def code_bits(code):
    """Trim code -31..31 -> {tb5..tb0}: TRIM5 is the sign (1 = negative), TRIM4..0 the magnitude."""
    if not -31 <= code <= 31 or int(code) != code:
        raise RunError(f"trim code {code} outside -31..31")
    mag = abs(int(code))
    bits = {f"tb{k}": (mag >> k) & 1 for k in range(5)}
    bits["tb5"] = 1 if code < 0 else 0
    return bits


def deck(tag, dc_pf, code, nbits, vdd, vref, temp=None, saves=("v(bs)",), step=None, latch=False, sensor=None,
         drive=(), max_step=None):
    """Text of one whole-modulator run at a static imbalance dc_pf and trim code.

    step = (time, dc2_pf): the run stops at that time, the sensor's capacitors are altered to the
    imbalance dc2_pf and the run resumes. latch: the comparator's latch and window go to TAG_latch.dat.
    sensor: the sensor's instance line in place of the static one (dc_pf then only names the run);
    drive: more bench lines (the self-test pins' sources). max_step: the transient's largest step (s).
    """
    hdr, net = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    params = {"vdd": vdd, "vref": vref, **code_bits(code)}
    lines = [
        f"* madrona whole modulator: {tag}, " + (f"dC = {dc_pf} pF" if sensor is None else "its own sensor")
        + f", trim code {code}",
        f".include {hdr}",
        f".include {net}",
        f".include {ROOT}/spice/madrona.spice",
        f".include {ROOT}/benches/lib/sensor.spice",
        ".param " + " ".join(f"{k}={v}" for k, v in params.items()),
    ]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [
        f".include {ROOT}/benches/lib/chip_bench.spice",
        sensor or f"xs e1 e2 e3 e4 pm 0 sensor dc={dc_pf}p",
        *drive,
        OPTIONS,
        ".control",
        "set num_threads=1",
        START_STAMP,
        "save " + " ".join(saves + (modulator.LATCH_NODES if latch else ())),
    ]
    if step:
        lines.append(f"stop when time = {step[0]:.6g}")
    lines.append(f"tran 50n {modulator.tstop(nbits):.4g}" + (f" 0 {max_step:.3g}" if max_step else ""))
    if step:
        quarter = step[1] / 4
        lines += [f"alter c.xs.c{k} = {2 + sign * quarter:.6g}p" for k, sign in ((1, 1), (2, -1), (3, -1), (4, 1))]
        lines.append("resume")
    lines += [
        f"wrdata {tag}_bs.dat v(bs)",
    ]
    if len(saves) > 1:
        lines.append(f"wrdata {tag}_nodes.dat " + " ".join(saves[1:]))
    if latch:
        lines.append(f"wrdata {tag}_latch.dat " + " ".join(modulator.LATCH_NODES))
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


NGSPICE_ERR = re.compile(r"(?im)^(error|.*fatal|.*singular matrix|.*timestep too small|.*could not find)")


def run(folder, tag, text):
    """Run one deck in folder with one thread; return the path of its log."""
    path = os.path.join(folder, f"{tag}.sp")
    with open(path, "w") as f:
        f.write(text)
    log = os.path.join(folder, f"{tag}.log")
    with open(log, "w") as f:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=f, stderr=subprocess.STDOUT,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = open(log).read()
    bad = NGSPICE_ERR.search(text)
    if done.returncode != 0 or bad:
        raise RunError(f"ngspice {tag}: exit {done.returncode}: {bad.group(0) if bad else 'see ' + log}")
    return log


def run_all(folder, jobs, workers=None):
    """jobs: {tag: deck text}, run one after the other unless workers or BENCH_WORKERS says otherwise."""
    # signoff already fills every core with benches and corners; in CI a cycle cost 2.4x the CPU
    # time with 18 runs on 8 cores than with 7, so a bench runs one simulation at a time
    if workers is None:
        workers = int(os.environ.get("BENCH_WORKERS", "1"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {tag: ex.submit(run, folder, tag, text) for tag, text in jobs.items()}
        return {tag: f.result() for tag, f in futs.items()}


def main_guard(fn, extra=()):
    try:
        return fn()
    except (RunError, MeasError, *extra) as e:
        print(f"{os.path.basename(sys.argv[0])}: {e}", file=sys.stderr)
        return 1
