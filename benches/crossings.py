#!/usr/bin/env python3
"""Each block's shortest bench at the crossing corners, judged and written to doc/crossings.md."""
import argparse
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
BENCHES = ["startup", "vcm", "comparator", "switches", "phases", "ota", "integ1_alone"]
NOT_RUN = {
    "ota1": "too long: the whole modulator runs a settled clocked transient before the AC",
    "ota2": "too long: the whole modulator runs a settled clocked transient before the AC",
    "static": "too long: three 151 us records of the whole modulator and the model's block runs",
}
ABOUT = {
    "startup": "bias start-up after a 10 us and a 2 ms supply ramp, against the live operating point",
    "vcm": "common-mode buffer loop gain and settling on the chip's load",
    "comparator": "offset by binary search (offset_mv, INP - INN at the trip point) and the time from LAT "
                  "rising to both Y and YB past half supply for 1 mV beyond the trip point (decide_ns), against "
                  "the time the SR latch accepts a decision (window_ns, LAT rising to WIN falling)",
    "phases": "non-overlap gaps, early-phase lead and the comparator's window, the phase generator loaded by the "
              "whole modulator (18.5 us)",
    "ota": "the OTA's own DC gain with its clocked SC common-mode feedback, closed at DC (benches/ota_alone.sp)",
    "integ1_alone": "Cfb1/Cint1 a side by charge transfer through the cell's own switches (benches/integ1_alone.sp)",
    "switches": "on-resistance of each lvt transmission gate over 0.3..0.9 V, worst value and max/min "
                "ratio; plain4 is a gate of plain devices kept as a reference",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*)=({NUMBER})(?:\.\.({NUMBER}))?$")


class RunError(ValueError):
    """A run whose output holds no figure that can be judged."""


def parse_figures(output, bench, corner):
    """Figures from the line `BENCH CORNER: name=value, ...` of `signoff sim`, as (least, greatest).

    A name printed more than once appears as least..greatest; anything else fails.
    """
    head = f"{bench} {corner}: "
    lines = [line for line in output.splitlines() if line.startswith(head)]
    if not lines:
        raise RunError(f"no line for {bench} at {corner}")
    body = lines[0][len(head):].strip()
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


def verdict(figures, rows):
    """(verdict, notes) for one run: pass, FAIL, stretch or no row."""
    if not rows:
        return "no row", []
    notes, failed, missed_stretch = [], False, False
    for figure, row in rows:
        limit = " ".join(s for s in (f"min {row['min']:g}" if "min" in row else "",
                                     f"max {row['max']:g}" if "max" in row else "") if s)
        if figure not in figures:
            notes.append(f"{row['name']}: {figure} not printed")
            failed = True
        elif not all(judge(v, row) for v in figures[figure]):
            notes.append(f"{row['name']}: {figure} = {format_value(figures[figure])} against {limit}")
            if row.get("stretch"):
                missed_stretch = True
            else:
                failed = True
    if failed:
        return "FAIL", notes
    return ("pass, stretch missed" if missed_stretch else "pass"), notes


def run_one(bench, corner, out):
    folder = os.path.join(out, f"{bench}-{corner}")
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", folder]
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    text = r.stdout + r.stderr
    try:
        figures = parse_figures(r.stdout, bench, corner)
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


def render(results, rows):
    lines = [
        "# Crossing runs",
        "",
        "Each block's shortest bench runs once at the crossings that the supply, temperature and passive "
        "ranges allow beside the signed-off corners: fast and hot at low supply, slow and cold, and "
        "the passives against the transistors. The runs are made by `python3 benches/crossings.py` "
        f"through `signoff sim {CONFIG}`, on the schematics with `ota` and `integ1` extracted (C only), "
        "without mismatch. A figure is judged against the rows of `signoff/madrona.limits.toml`, "
        "`signoff/madrona.toml`, `signoff/ota.toml` and `signoff/integ1.toml` that hold at that "
        "corner; a run that fails or prints no figure is listed as failed.",
        "",
        "## Corners",
        "",
    ]
    lines += corner_table(ROW_FILES)
    lines += ["", "## Benches", "", "| bench | what it measures |", "|---|---|"]
    lines += [f"| {b} | {ABOUT[b]} |" for b in BENCHES]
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


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "crossings"))
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc", "crossings.md"))
    args = parser.parse_args(argv)
    rows = load_rows(ROW_FILES + BLOCK_ROW_FILES)
    jobs = [(b, c) for b in BENCHES for c in CORNERS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: run_one(*job, os.path.abspath(args.out)), jobs))
    for r in results:
        if r["ok"]:
            print(f"{r['bench']} {r['corner']}: " + ", ".join(f"{k} = {format_value(v)}"
                                                             for k, v in r["figures"].items()))
        else:
            print(f"{r['bench']} {r['corner']}: failed: {r['error']}")
    with open(args.doc, "w") as f:
        f.write(render(results, rows))
    return 0 if all(r["ok"] for r in results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
