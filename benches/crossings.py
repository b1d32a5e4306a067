#!/usr/bin/env python3
"""Each block's shortest bench at the crossing corners, judged and written to doc/crossings.md."""
import argparse
import glob
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "benches/crossings.toml"
ROW_FILES = ["signoff/madrona.limits.toml", "signoff/madrona.toml"]
# rows of the drawn cells alone, judged beside the modulator's
BLOCK_ROW_FILES = ["signoff/ota.toml", "signoff/integ1.toml"]

CORNERS = ["ff_hot_low", "ss_cold", "ss_res_low", "ff_res_high"]
BENCHES = ["startup", "vcm", "phases", "sttimer", "comparator", "trim_step", "switches", "ota", "integ1_alone", "ota1",
           "ota2"]
# the whole modulator's runs start first, so that the short decks fill in beside them
RUN_FIRST = ["ota1", "ota2", "phases", "startup"]
# signoff sims at once, each a single ngspice run; other work shares the machine
WORKERS = 2
NOT_RUN = {
    "static": "too long: three 264-cycle records of the whole modulator and the model's block runs",
}
ABOUT = {
    "ota1": "first integrator's loop gain and phase margin, differential and common mode, in both phases, about "
            "the operating point of a 16-cycle transient of the whole modulator",
    "ota2": "second integrator's loop gain and phase margin, as ota1; integ2's only bench",
    "startup": "bias start-up after a 10 us and a 2 ms supply ramp, against the live operating point",
    "vcm": "common-mode buffer loop gain and settling on the chip's load",
    "phases": "non-overlap gaps, early-phase lead, the comparator's decision window (window_ns, LAT rising "
              "to WIN falling) and the self-test's force and precharge windows, the phase generator loaded by "
              "the whole modulator (19.6 us)",
    "sttimer": "the self-test's force-window timer alone on ideal phases: windows, held voltage, comparator "
               "delay, edges of OPEN a cycle and supply current with EN low and high",
    "comparator": "offset by binary search (offset_mv, INP - INN at the trip point) and the time from LAT "
                  "rising to both Y and YB past half supply for 1 mV beyond the trip point (decide_ns)",
    "trim_step": "the trim array alone between ideal integrators: each bit's charge in both signs, full scale, "
                 "mean step and DNL, without mismatch (benches/trim_step.sp)",
    "ota": "the OTA's own DC gain with its clocked SC common-mode feedback, closed at DC (benches/ota_alone.sp)",
    "integ1_alone": "Cfb1/Cint1 a side by charge transfer through the cell's own switches (benches/integ1_alone.sp)",
    "switches": "on-resistance of each lvt transmission gate over 0.3..0.9 V, worst value and max/min "
                "ratio; plain4 is a gate of plain devices kept as a reference",
}

# the comparator must decide within this share of the window at the same corner, so that a latch twice
# as slow as at 1 mV (a smaller input, a slower edge) still sets the SR latch before WIN falls
DECIDE_SHARE = 0.5

# gates of benches/switches.sp: widths, where the cells use them, and whether any cell does
GATES = {
    "tg4": ("4 / 4 um", "integ1: electrode gates into SA/SB, Cint1's output gates", True),
    "tg2": ("2 / 2 um", "integ1: SA/SB to VCM; integ2: sampling gates", True),
    "tg1": ("1 / 1 um", "integ1: autozero, reset, Cfb1 to VCM and its steering; integ2: Cs2 to VCM, Cfb2, "
                        "reset; ota: SC CMFB; trim: TP to VCM", True),
    "tgsel": ("0.42 / 0.84 um", "trim: select gates of bits 0..2 (bits 3 and 4 use 1 / 2 um)", True),
    "plain4": ("4 / 4 um", "reference of plain devices, not used on a mid-rail node", False),
}
# R5: the integrators' switched capacitors behind their gates, in one ~480 ns phase
PHASE_NS = 480.0
NETWORK = [
    ("Cint1, 10 pF, behind its output gate", ["tg4"], 10e-12),
    ("Cfb1a or Cfb1b, 0.25 pF, behind its gate to VCM and its steering gate", ["tg1", "tg1"], 0.25e-12),
    ("Cs2, 4 pF, sampling v1 behind its input gate and its gate to VCM", ["tg2", "tg1"], 4e-12),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*)=({NUMBER})(?:\.\.({NUMBER}))?$")


class RunError(ValueError):
    """A run whose output holds no figure that can be judged."""


MORE = re.compile(r" and (\d+) more$")
LOG_FIGURE = re.compile(rf"(?m)^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")


def parse_figures(output, bench, corner, log=None):
    """Figures from the line `BENCH CORNER: name=value, ...` of `signoff sim`, as (least, greatest).

    A name printed more than once appears as least..greatest; anything else fails. signoff shortens
    a long line to its first figures and "and N more"; the others are then read from the run's
    log, whose count must match.
    """
    head = f"{bench} {corner}: "
    lines = [line for line in output.splitlines() if line.startswith(head)]
    if not lines:
        raise RunError(f"no line for {bench} at {corner}")
    body = lines[0][len(head):].strip()
    more = MORE.search(body)
    if more:
        body = body[:more.start()]
    figures = {}
    for part in body.split(", "):
        m = FIGURE.match(part.strip())
        if not m:
            raise RunError(body)
        lo = float(m.group(2))
        hi = float(m.group(3)) if m.group(3) else lo
        if not (math.isfinite(lo) and math.isfinite(hi)) or hi < lo or m.group(1) in figures:
            raise RunError(body)
        figures[m.group(1)] = (lo, hi)
    if more:
        if log is None:
            raise RunError(f"{bench} at {corner}: {more.group(1)} figures left off the line and no log to read")
        rest = {}
        for name, value in LOG_FIGURE.findall(log):
            if name not in figures and name not in rest:
                rest[name] = (float(value), float(value))
        if len(rest) != int(more.group(1)):
            raise RunError(f"{bench} at {corner}: {len(rest)} more figures in the log, the line says {more.group(1)}")
        figures.update(rest)
    return figures


def load_rows(paths):
    rows = []
    for path in paths:
        with open(os.path.join(ROOT, path), "rb") as f:
            rows += tomllib.load(f).get("spec", [])
    return rows


def rows_for(rows, bench, corner):
    """Rows on this bench's figures that hold at this corner (nominal runs: no mismatch rows)."""
    out = []
    for row in rows:
        name, _, figure = row["figure"].partition(".")
        if name != bench or "samples" in row or "at" in row:
            continue
        if "corners" in row and corner not in row["corners"]:
            continue
        out.append((figure, row))
    return out


def judge(value, row):
    """True when value meets the row; a lone max met only by being negative fails."""
    lo, hi = row.get("min"), row.get("max")
    if lo is None and hi is not None and value < 0:
        return False
    return (lo is None or value >= lo) and (hi is None or value <= hi)


def limit_text(row):
    return " ".join(s for s in (f"min {row['min']:g}" if "min" in row else "",
                                f"max {row['max']:g}" if "max" in row else "") if s)


def verdict(figures, rows):
    """(verdict, notes) for one run: pass, FAIL, stretch or no row."""
    if not rows:
        return "no row", []
    notes, failed, missed_stretch = [], False, False
    for figure, row in rows:
        if figure not in figures:
            notes.append(f"{row['name']}: {figure} not printed")
            failed = True
        elif not all(judge(v, row) for v in figures[figure]):
            notes.append(f"{row['name']}: {figure} = {format_value(figures[figure])} against {limit_text(row)}")
            if row.get("stretch"):
                missed_stretch = True
            else:
                failed = True
    if failed:
        return "FAIL", notes
    return ("pass, stretch missed" if missed_stretch else "pass"), notes


def figure_of(results, bench, corner, name):
    """(least, greatest) of a figure from the run of bench at corner, or None when it is not there."""
    for r in results:
        if r["bench"] == bench and r["corner"] == corner:
            return r["figures"].get(name) if r["ok"] else None
    return None


def window_checks(results):
    """The comparator's slowest decision against the phase generator's window, a row a corner."""
    out = []
    for corner in CORNERS:
        decide = figure_of(results, "comparator", corner, "decide_ns")
        window = figure_of(results, "phases", corner, "window_ns")
        check = {"corner": corner, "decide": decide and decide[1], "window": window and window[0]}
        if decide is None or window is None:
            missing = [what for what, x in (("comparator.decide_ns", decide), ("phases.window_ns", window))
                       if x is None]
            check.update(ok=False, note="not judged: no " + " and no ".join(missing))
        elif check["decide"] <= 0 or check["window"] <= 0:
            check.update(ok=False, note="not judged: a time that is not positive")
        else:
            share = check["decide"] / check["window"]
            check.update(share=share, slack=check["window"] - check["decide"], ok=share <= DECIDE_SHARE,
                         note=f"{share:.0%} of the window")
        out.append(check)
    return out


def trim_checks(results, rows):
    """The trim array's DNL without mismatch against the limits of its mismatch row, a row a corner.

    Mismatch adds to the systematic part, so a nominal DNL outside those limits is a miss on its own.
    """
    row = next((r for r in rows if r["figure"] == "trim_step.dnl_ff"), None)
    out = []
    for corner in CORNERS:
        dnl = figure_of(results, "trim_step", corner, "dnl_ff")
        step = figure_of(results, "trim_step", corner, "mean_step_ff")
        check = {"corner": corner, "dnl": dnl, "step": step,
                 "limit": f"{row.get('min', -math.inf):g}..{row.get('max', math.inf):g}" if row else ""}
        if row is None:
            check.update(ok=False, note="not judged: no row on trim_step.dnl_ff")
        elif dnl is None:
            check.update(ok=False, note="not judged: no trim_step.dnl_ff")
        else:
            check.update(ok=all(judge(v, row) for v in dnl), note="")
        out.append(check)
    return out


def settling(ron_ohm, cap_f, phase_ns=PHASE_NS):
    """(tau in ns, time constants in the phase, fraction left unsettled) of a capacitor behind a resistance."""
    if not (ron_ohm > 0 and cap_f > 0 and phase_ns > 0):
        raise ValueError("on-resistance, capacitance and phase must be positive")
    tau_ns = ron_ohm * cap_f * 1e9
    n = phase_ns / tau_ns
    return tau_ns, n, math.exp(-n)


def worst_gates(results):
    """{gate: (worst on-resistance in ohm, its max/min ratio over the sweep, corner)} over the switches runs."""
    worst = {}
    for r in results:
        if r["bench"] != "switches" or not r["ok"]:
            continue
        for name, (_, hi) in r["figures"].items():
            m = re.fullmatch(r"ron_max_(\w+)_ohm", name)
            if m and (m.group(1) not in worst or hi > worst[m.group(1)][0]):
                ratio = r["figures"].get(f"ron_ratio_{m.group(1)}", (math.nan, math.nan))[1]
                worst[m.group(1)] = (hi, ratio, r["corner"])
    return worst


def ohms(value):
    for scale, unit in ((1e6, "Mohm"), (1e3, "kohm")):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} ohm"


def margins(results, rows, share=0.25):
    """Figures that meet their row with less than share of room: (bench, corner, figure, value, limit, room).

    Room is taken against the band between min and max where a row has both, else against the limit.
    A figure in dB is compared as the magnitude it stands for.
    """
    out = []
    for r in results:
        if not r["ok"]:
            continue
        for figure, row in rows_for(rows, r["bench"], r["corner"]):
            if figure not in r["figures"] or not all(judge(v, row) for v in r["figures"][figure]):
                continue
            scale = (lambda x: 10 ** (x / 20)) if row.get("unit") == "dB" else (lambda x: x)
            lo, hi = (None if row.get(k) is None else scale(row[k]) for k in ("min", "max"))
            span = (hi - lo) if lo is not None and hi is not None else abs(lo if lo is not None else hi)
            if not span:
                continue
            least, most = (scale(x) for x in r["figures"][figure])
            room = min(x for x in ((least - lo) / span if lo is not None else None,
                                   (hi - most) / span if hi is not None else None) if x is not None)
            if room < share:
                out.append((r["bench"], r["corner"], figure, r["figures"][figure], limit_text(row), room))
    return out


def run_one(bench, corner, out):
    folder = os.path.join(out, f"{bench}-{corner}")
    # --samples 0: every run is the nominal circuit, also for a bench whose own row draws mismatch
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", folder]
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    text = r.stdout + r.stderr
    try:
        logs = sorted(glob.glob(os.path.join(folder, "spec", bench, corner, "*.log")))
        log = "\n".join(open(p, errors="replace").read() for p in logs) if logs else None
        figures = parse_figures(r.stdout, bench, corner, log)
        if r.returncode != 0:
            raise RunError(f"signoff sim exited with {r.returncode}")
    except RunError as e:
        return {"bench": bench, "corner": corner, "ok": False, "error": str(e), "log": text}
    return {"bench": bench, "corner": corner, "ok": True, "figures": figures, "log": text}


def format_value(pair):
    lo, hi = pair
    return f"{lo:.4g}" if lo == hi else f"{lo:.4g}..{hi:.4g}"


def corner_table(paths):
    corners = []
    for path in [CONFIG] + paths:
        with open(os.path.join(ROOT, path), "rb") as f:
            corners += tomllib.load(f).get("corner", [])
    by_name = {c["name"]: c for c in corners}
    lines = ["| corner | process | VDD (V) | temperature (C) | res, cap |", "|---|---|---|---|---|"]
    for name in CORNERS:
        c = by_name[name]
        passives = f"{c['res']}, {c['cap']}" if "res" in c else "typical"
        lines.append(f"| {name} | {c['process']} | {c['vdd']:g} | {c['temp']:g} | {passives} |")
    return lines


def window_section(checks):
    lines = [
        "## Comparator decision against the decision window",
        "",
        "The comparator's slowest decision for 1 mV (`comparator.decide_ns`) is set against the phase "
        "generator's window at the same corner (`phases.window_ns`, LAT rising to WIN falling). It must take "
        f"at most {DECIDE_SHARE:.0%} of the window, so that a decision twice as slow still sets the SR "
        "latch before WIN falls. This is a check of the crossing runs, not a row of the specification.",
        "",
        "| corner | decide (ns) | window (ns) | slack (ns) | share of the window | verdict |",
        "|---|---|---|---|---|---|",
    ]
    for c in checks:
        if "share" in c:
            lines.append(f"| {c['corner']} | {c['decide']:.3g} | {c['window']:.3g} | {c['slack']:.3g} | "
                         f"{c['share']:.0%} | {'pass' if c['ok'] else 'FAIL'} |")
        else:
            lines.append(f"| {c['corner']} | | | | | FAIL: {c['note']} |")
    return lines


def trim_section(checks):
    lines = [
        "## Trim array without mismatch",
        "",
        "The run holds no mismatch, so its DNL is the array's systematic part, which the mismatch of "
        "`trim_dnl` adds to. It is held to that row's limits on its own. The mean step follows the MIM "
        "corner, which the trim procedure reads on each die.",
        "",
        "| corner | mean step (fF) | DNL (fF) | limit (fF) | verdict |",
        "|---|---|---|---|---|",
    ]
    for c in checks:
        step = format_value(c["step"]) if c["step"] else ""
        dnl = format_value(c["dnl"]) if c["dnl"] else ""
        v = "pass" if c["ok"] else "FAIL" + (f": {c['note']}" if c["note"] else "")
        lines.append(f"| {c['corner']} | {step} | {dnl} | {c['limit']} | {v} |")
    return lines


def switch_section(worst):
    lines = [
        "## Mid-rail gates at slow, cold and low supply (R5)",
        "",
        "Each lvt transmission gate of the cells is swept over 0.3..0.9 V of signal with its gates at the "
        "rails. The worst on-resistance over the crossings is below, with the corner that gave it.",
        "",
        "| gate | n / p width | where | worst on-resistance | max / min over the sweep | corner |",
        "|---|---|---|---|---|---|",
    ]
    order = list(GATES) + sorted(set(worst) - set(GATES))
    for gate in [g for g in order if g in worst]:
        ron, ratio, corner = worst[gate]
        width, where, _ = GATES.get(gate, ("", "not described in benches/crossings.py", True))
        lines.append(f"| {gate} | {width} | {where} | {ohms(ron)} | {ratio:.3g} | {corner} |")
    used = [(ron, gate, corner) for gate, (ron, _, corner) in worst.items() if GATES.get(gate, (0, 0, True))[2]]
    if used:
        ron, gate, corner = max(used)
        lines += ["", f"The worst on-resistance of a gate in use is {gate}'s {ohms(ron)} at {corner}."]
    lines += [
        "",
        f"In a phase of {PHASE_NS:.0f} ns, a capacitor charged from an ideal source through gates in series "
        "is left with exp(-T/tau) of its step. Every gate is taken at its worst point of the sweep. Cint1's "
        "figure is a bound, since OTA1 drives it through the gate with the summing node's capacitance in "
        "series.",
        "",
        "| network | gates | on-resistance | tau (ns) | T / tau | unsettled |",
        "|---|---|---|---|---|---|",
    ]
    left = []
    for what, gates, cap in NETWORK:
        missing = sorted(set(g for g in gates if g not in worst))
        if missing:
            lines.append(f"| {what} | {' + '.join(gates)} | {', '.join(missing)} not printed | | | |")
            continue
        ron = sum(worst[g][0] for g in gates)
        tau, n, rest = settling(ron, cap)
        left.append(rest)
        lines.append(f"| {what} | {' + '.join(gates)} | {ohms(ron)} | {tau:.3g} | {n:.3g} | {rest:.2g} |")
    if len(left) == len(NETWORK):
        lines += [
            "",
            f"At the worst point the 10 pF / 0.25 pF network is left with {max(left[:2]):.2g} of its step. "
            "The sensor's charge and the feedback charge reach Cint1 through the same output gate, so what is "
            "left scales the first integrator's gain, which the second-order loop tolerates, and not the ratio "
            f"of input to feedback that sets the reading. Cs2's {left[2]:.2g} likewise scales the second "
            "integrator's gain, which moves the loop's noise shaping a little and leaves the reading alone. "
            "These are bounds, because v1 and the summing nodes stay close to 0.6 V while each gate's "
            "on-resistance spans the max / min ratio above over the sweep.",
        ]
    return lines


def misses(results, rows, windows, trims):
    """Every run that failed, every row missed and every own check that failed, as lines of text."""
    out = []
    for r in results:
        if not r["ok"]:
            out.append(f"{r['bench']} at {r['corner']}: the run failed ({r['error']})")
            continue
        v, notes = verdict(r["figures"], rows_for(rows, r["bench"], r["corner"]))
        if v != "pass" and v != "no row":
            out.append(f"{r['bench']} at {r['corner']}: {v}, " + "; ".join(notes))
    for c in windows:
        if not c["ok"]:
            if "share" in c:
                out.append(f"decision window at {c['corner']}: the comparator decides in {c['decide']:.3g} ns, "
                           f"{c['note']} of {c['window']:.3g} ns (at most {DECIDE_SHARE:.0%})")
            else:
                out.append(f"decision window at {c['corner']}: {c['note']}")
    for c in trims:
        if not c["ok"]:
            text = c["note"] or f"DNL {format_value(c['dnl'])} fF against {c['limit']}"
            out.append(f"trim array at {c['corner']}: {text}")
    return out


def run_stamp():
    """When and on what tree the runs were made."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    date = subprocess.run(["date", "-u", "+%Y-%m-%d %H:%M UTC"], capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "an unknown commit"
    dirty = " with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else ""
    return f"Run by `make crossings` on {date}, on the tree of commit {head}{dirty}."


def render(results, rows, stamp=None):
    windows = window_checks(results)
    trims = trim_checks(results, rows)
    lines = [
        "# Crossing runs",
        "",
        "Each block's shortest bench runs once at the crossings that the supply, temperature and passive "
        "ranges allow beside the signed-off corners: fast and hot at low supply, slow and cold, and "
        "the passives against the transistors. The runs are made by `python3 benches/crossings.py` "
        f"through `signoff sim {CONFIG}`, on the schematics with `ota` and `integ1` extracted (C only), "
        "without mismatch. A figure is judged against the rows of `signoff/madrona.limits.toml`, "
        "`signoff/madrona.toml`, `signoff/ota.toml` and `signoff/integ1.toml` that hold at that "
        "corner. Rows drawn over mismatch samples are not judged here. A run that fails or prints no "
        "figure is listed as failed.",
        *(["", stamp] if stamp else []),
        "",
        "## Corners",
        "",
    ]
    lines += corner_table(ROW_FILES)
    lines += ["", "## Benches", "", "| bench | what it measures |", "|---|---|"]
    lines += [f"| {b} | {ABOUT[b]} |" for b in BENCHES]
    lines += ["", "## Misses", ""]
    found = misses(results, rows, windows, trims)
    lines += [f"- {m}" for m in found] if found else ["None: every figure with a row meets it at every crossing."]
    close = margins(results, rows)
    if close:
        lines += ["", "These figures meet their rows with less than a quarter of the limit (or of the band) to "
                  "spare:", "", "| bench | corner | figure | value | limit | room |", "|---|---|---|---|---|---|"]
        lines += [f"| {b} | {c} | {f} | {format_value(v)} | {lim} | {room:.0%} |" for b, c, f, v, lim, room in close]
    lines += [""] + window_section(windows)
    lines += [""] + trim_section(trims)
    lines += [""] + switch_section(worst_gates(results))
    lines += ["", "## Results", "", "| bench | corner | figures | verdict |", "|---|---|---|---|"]
    failures = []
    for r in results:
        if not r["ok"]:
            lines.append(f"| {r['bench']} | {r['corner']} | | failed |")
            failures.append(r)
            continue
        v, notes = verdict(r["figures"], rows_for(rows, r["bench"], r["corner"]))
        figs = "<br>".join(f"{k} = {format_value(x)}" for k, x in r["figures"].items())
        if notes:
            v += ": " + "; ".join(notes)
        lines.append(f"| {r['bench']} | {r['corner']} | {figs} | {v} |")
    if failures:
        lines += ["", "## Failed runs", ""]
        for r in failures:
            lines.append(f"- {r['bench']} at {r['corner']}: {r['error']}")
    lines += ["", "## Not run", "", "| bench | reason |", "|---|---|"]
    lines += [f"| {b} | {why} |" for b, why in NOT_RUN.items()]
    return "\n".join(lines) + "\n"


def run_order(jobs):
    """Jobs with the long benches first, otherwise in their given order."""
    first = {b: k for k, b in enumerate(RUN_FIRST)}
    return sorted(jobs, key=lambda job: first.get(job[0], len(first)))


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "crossings"))
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc", "crossings.md"))
    parser.add_argument("--render-only", action="store_true",
                        help="write the document again from the last runs' results.json, running nothing")
    args = parser.parse_args(argv)
    rows = load_rows(ROW_FILES + BLOCK_ROW_FILES)
    jobs = [(b, c) for b in BENCHES for c in CORNERS]
    saved = os.path.join(args.out, "results.json")
    stamp_file = os.path.join(args.out, "stamp.txt")
    if args.render_only:
        with open(saved) as f:
            results = [dict(r, figures={k: tuple(v) for k, v in r.get("figures", {}).items()}) for r in json.load(f)]
        with open(stamp_file) as f:
            stamp = f.read().strip()
    else:
        stamp = run_stamp()
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            done = list(pool.map(lambda job: run_one(*job, os.path.abspath(args.out)), run_order(jobs)))
        by_job = {(r["bench"], r["corner"]): r for r in done}
        results = [by_job[job] for job in jobs]
        os.makedirs(args.out, exist_ok=True)
        with open(saved, "w") as f:
            json.dump(results, f, indent=1)
        with open(stamp_file, "w") as f:
            f.write(stamp + "\n")
    for r in results:
        if r["ok"]:
            print(f"{r['bench']} {r['corner']}: " + ", ".join(f"{k} = {format_value(v)}"
                                                             for k, v in r["figures"].items()))
        else:
            print(f"{r['bench']} {r['corner']}: failed: {r['error']}")
    text = render(results, rows, stamp)
    with open(args.doc, "w") as f:
        f.write(text)
    found = misses(results, rows, window_checks(results), trim_checks(results, rows))
    for m in found:
        print(f"miss: {m}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
