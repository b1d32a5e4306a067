#!/usr/bin/env python3
"""Bench `cost`: the whole modulator's core-seconds a cycle, the base circuit against this one, side by side."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import modrun  # noqa: E402
# the base circuit: its cells are netlisted again from that commit's schematics and run with that
# commit's top level and bench, beside this tree's, at the same corner and at once
BASE = "ba3f904"
CELLS = ["bias", "vcm", "phases", "ota", "integ1", "trim", "integ2", "comparator"]
BASE_OPTIONS = ".options method=trap reltol=1e-3 klu bypass=1"  # as the base commit ran
T_FROM_US, T_TO_US = 15, 40  # timed from just after reset to the end
STAT = {name: re.compile(rf"(?m)^{name} = (\S+)\s*$") for name in
        ("Total analysis time \\(seconds\\)", "Transient iterations", "Accepted timepoints")}


class CostError(RuntimeError):
    pass


def base_files(folder):
    """The base commit's cells (netlisted by xschem here), top level and bench library, under folder."""
    os.makedirs(os.path.join(folder, "cells"), exist_ok=True)
    os.makedirs(os.path.join(folder, "netlist"), exist_ok=True)
    for path in [f"cells/{c}.{ext}" for c in CELLS for ext in ("sch", "sym")] + \
            ["spice/madrona.spice", "benches/lib/chip_bench.spice", "benches/lib/sensor.spice"]:
        text = subprocess.run(["git", "-C", ROOT, "show", f"{BASE}:{path}"], capture_output=True, text=True)
        if text.returncode != 0:
            raise CostError(f"git show {BASE}:{path}: {text.stderr.strip()}")
        out = os.path.join(folder, path if path.startswith("cells/") else os.path.basename(path))
        with open(out, "w") as f:
            f.write(text.stdout)
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "xschem", "xschemrc")
    os.makedirs(os.path.join(os.path.expanduser("~"), ".xschem"), exist_ok=True)
    netlists = []
    for c in CELLS:
        done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", rc, "--tcl",
                               "set top_is_subckt 1; set undo_type memory", "-o", os.path.join(folder, "netlist"),
                               "-N", f"{c}.spice", os.path.join(folder, "cells", f"{c}.sch")],
                              capture_output=True, text=True)
        net = os.path.join(folder, "netlist", f"{c}.spice")
        if done.returncode != 0 or not os.path.exists(net):
            raise CostError(f"xschem could not netlist the base {c}: {done.stderr.strip()[-200:]}")
        netlists.append(net)
    return netlists


def deck(header, netlists, madrona, bench_lib, options):
    lines = [f"* whole modulator, {T_TO_US} us at dC = +0.1 pF", f".include {header}"]
    lines += [f".include {n}" for n in netlists]
    lines += [f".include {madrona}", f".include {bench_lib}/sensor.spice",
              ".param tb5=0 tb4=0 tb3=0 tb2=0 tb1=0 tb0=0", f".include {bench_lib}/chip_bench.spice",
              "xs e1 e2 e3 e4 pm 0 sensor dc=0.1p", options,
              ".control", "set num_threads=1", "save v(bs)", f"stop when time = {T_FROM_US}u",
              f"tran 50n {T_TO_US}u", "rusage all", "resume", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def per_cycle(log_text, where):
    """(core-seconds, Newton iterations, accepted time points) a cycle between the two rusage reports."""
    out = []
    for name, pattern in STAT.items():
        found = pattern.findall(log_text)
        if len(found) != 2:
            raise CostError(f"{where}: {len(found)} '{name}' lines, expected 2 (the run did not finish)")
        try:
            first, last = float(found[0]), float(found[1])
        except ValueError:
            raise CostError(f"{where}: garbled '{name}' values {found}") from None
        if last <= first:
            raise CostError(f"{where}: '{name}' does not grow from {T_FROM_US} to {T_TO_US} us")
        out.append((last - first) / (T_TO_US - T_FROM_US))
    return tuple(out)


def run(folder, tag, text):
    path = os.path.join(folder, f"{tag}.sp")
    with open(path, "w") as f:
        f.write(text)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{tag}.log"), "w") as f:
        f.write(log)
    if done.returncode != 0:
        raise CostError(f"ngspice {tag}: exit {done.returncode}")
    return per_cycle(log, tag)


FIGURE = re.compile(r"^cost (\S+): (.*)$")


def read_record(text):
    """{corner: {figure: value}} from the lines that `signoff sim ... cost` prints."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if not m:
            continue
        figures = {}
        for part in m.group(2).split(", "):
            name, _, value = part.partition("=")
            try:
                figures[name] = float(value)
            except ValueError:
                raise CostError(f"garbled figure '{part}' at {m.group(1)}") from None
        out[m.group(1)] = figures
    for corner in ("tt", "ff_cold"):
        if corner not in out:
            raise CostError(f"no figures at {corner}")
        for key in ("base_s_cycle", "now_s_cycle", "speedup"):
            if key not in out[corner]:
                raise CostError(f"no {key} at {corner}")
    return out


# no static mean may move by more than this between the reference settings and CI's
GATE_FF = 0.3
OPTIONS_LINE = re.compile(r"^options tt: (.*)$")


def read_options(text):
    """{point: (reference fF, CI fF, move fF)} from the line that `signoff sim ... options` prints."""
    lines = [m.group(1) for m in map(OPTIONS_LINE.match, text.splitlines()) if m]
    if len(lines) != 1:
        raise CostError(f"{len(lines)} lines of the options bench, expected 1")
    figures = {}
    for part in lines[0].split(", "):
        name, _, value = part.partition("=")
        try:
            figures[name] = float(value)
        except ValueError:
            raise CostError(f"garbled figure '{part}' of the options bench") from None
    out = {}
    for point in ("m250", "z000", "p250"):
        try:
            out[point] = (figures[f"ref_{point}_ff"], figures[f"now_{point}_ff"], figures[f"move_{point}_ff"])
        except KeyError as e:
            raise CostError(f"the options bench printed no {e}") from None
    return out


def write_record(text, path, machine):
    figures = read_record(text)
    rows = []
    for corner in ("tt", "ff_cold"):
        f = figures[corner]
        rows.append(f"| {corner} | {f['base_s_cycle']:.3f} | {f['now_s_cycle']:.3f} | {f['speedup']:.2f} | "
                    f"{f.get('base_iterations_cycle', float('nan')):.0f} / {f.get('now_iterations_cycle', float('nan')):.0f} | "
                    f"{f.get('base_points_cycle', float('nan')):.0f} / {f.get('now_points_cycle', float('nan')):.0f} |")
    moves = read_options(text)
    option_rows = [f"| {p} | {ref:.3f} | {now:.3f} | {move:+.3f} |" for p, (ref, now, move) in moves.items()]
    worst = max(abs(move) for _, _, move in moves.values())
    cold = figures["ff_cold"]["now_s_cycle"] / figures["tt"]["now_s_cycle"]
    base_cold = figures["ff_cold"]["base_s_cycle"] / figures["tt"]["base_s_cycle"]
    body = [
        "# Cost a cycle of the whole modulator",
        "",
        f"Written by `make cost` on {machine}. Each corner ran the circuit of commit {BASE} (its cells netlisted "
        "again from that commit's schematics, with its top level and bench) beside this tree's (the extracted "
        "core, as CI simulates it), the four runs at once, each on one core. The record is the same for both: "
        f"{T_TO_US} us of the whole modulator at dC = +0.1 pF, timed from {T_FROM_US} us (after reset) to the end.",
        "",
        f"| corner | {BASE} (core-s a cycle) | this tree (core-s a cycle) | speed-up | Newton iterations a cycle | accepted time points a cycle |",
        "|---|---|---|---|---|---|",
        *rows,
        "",
        f"ff_cold costs {cold:.2f}x tt a cycle in this tree, against {base_cold:.2f}x in {BASE}.",
        "",
        "## Solver settings",
        "",
        "The whole-modulator benches run at reltol 2e-3 with breakpoints every 1 ns from 2 to 8 ns after each "
        "CLK fall, from 11 to 17 ns after each CLK edge and from 1 to 4 ns after each CLK rise. The same circuit at tt, read over 2 x 256-bit sinc2 windows, against "
        "the reference settings (reltol 1e-3, breakpoints every 0.5 ns from 1 to 24.5 ns after each CLK edge), "
        f"with the gate of {GATE_FF} fF on each move:",
        "",
        "| dC (pF) | reference (fF) | CI settings (fF) | move (fF) |",
        "|---|---|---|---|",
        *[r.replace("| m250 |", "| -0.25 |").replace("| z000 |", "| 0 |").replace("| p250 |", "| +0.25 |")
          for r in option_rows],
        "",
        f"Worst move {worst:.3f} fF: {'within' if worst <= GATE_FF else 'over'} the gate of {GATE_FF} fF.",
        "",
    ]
    with open(path, "w") as f:
        f.write("\n".join(body))


def machine_text():
    cpu = "an unnamed CPU"
    try:
        with open("/proc/cpuinfo") as f:
            for line in f:
                if line.startswith("model name"):
                    cpu = line.split(":", 1)[1].strip()
                    break
    except OSError:
        pass
    load = ", ".join(f"{x:.1f}" for x in os.getloadavg())
    date = subprocess.run(["date", "-u", "+%Y-%m-%d %H:%M UTC"], capture_output=True, text=True).stdout.strip()
    return f"{date}, {os.cpu_count()} cores of {cpu}, load average {load} before the runs"



def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    base = os.path.join(folder, "base")
    decks = {
        "base": deck(header, base_files(base), os.path.join(base, "madrona.spice"), base, BASE_OPTIONS),
        "now": deck(header, [netlist], os.path.join(ROOT, "spice", "madrona.spice"), os.path.join(ROOT, "benches", "lib"),
                    modrun.OPTIONS),
    }
    with ThreadPoolExecutor(max_workers=2) as ex:
        futures = {tag: ex.submit(run, folder, tag, text) for tag, text in decks.items()}
        results = {tag: f.result() for tag, f in futures.items()}
    for tag, (cpu, iters, points) in results.items():
        print(f"{tag}_s_cycle = {cpu:.4f}")
        print(f"{tag}_iterations_cycle = {iters:.1f}")
        print(f"{tag}_points_cycle = {points:.1f}")
    print(f"speedup = {results['base'][0] / results['now'][0]:.3f}")
    return 0


if __name__ == "__main__":
    try:
        if len(sys.argv) == 2 and sys.argv[1] == "--machine":
            print(machine_text())
            sys.exit(0)
        if len(sys.argv) == 5 and sys.argv[1] == "--record":
            with open(sys.argv[2]) as f, open(sys.argv[3]) as m:
                write_record(f.read(), sys.argv[4], m.read().strip())
            sys.exit(0)
        sys.exit(main())
    except (CostError, KeyError, OSError) as e:
        print(f"cost.py: {e}", file=sys.stderr)
        sys.exit(1)
