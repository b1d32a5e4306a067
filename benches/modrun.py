"""Running the whole modulator from a command bench: one deck per point, one ngspice thread per run.

Used by benches/static.py and benches/trim.py. Each run includes the sign-off tool's header (models,
corner, temperature, seed) and netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), the top level and the bench
around it. A run that fails or prints an ngspice error raises RunError, so the bench exits non-zero.
"""
import concurrent.futures
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import MeasError  # noqa: E402
from meas import modulator  # noqa: E402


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


def deck(tag, dc_pf, code, nbits, vdd, vref, temp=None, saves=("v(bs)",)):
    """Text of one whole-modulator run at a static imbalance dc_pf and trim code."""
    hdr, net = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    params = {"vdd": vdd, "vref": vref, **code_bits(code)}
    lines = [
        f"* madrona whole modulator: {tag}, dC = {dc_pf} pF, trim code {code}",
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
        f"xs e1 e2 e3 e4 pm 0 sensor dc={dc_pf}p",
        ".options method=trap reltol=1e-3 klu bypass=1",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        f"tran 50n {modulator.tstop(nbits):.4g}",
        f"wrdata {tag}_bs.dat v(bs)",
    ]
    if len(saves) > 1:
        lines.append(f"wrdata {tag}_nodes.dat " + " ".join(saves[1:]))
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


def run_all(folder, jobs, workers=3):
    """jobs: {tag: deck text}. Runs them side by side (one thread each)."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {tag: ex.submit(run, folder, tag, text) for tag, text in jobs.items()}
        return {tag: f.result() for tag, f in futs.items()}


def main_guard(fn):
    try:
        return fn()
    except (RunError, MeasError) as e:
        print(f"{os.path.basename(sys.argv[0])}: {e}", file=sys.stderr)
        return 1
