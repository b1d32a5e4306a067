"""The datasheet's plots from a signoff run folder: python3 doc/plots.py RUN_DIR OUT_DIR."""
import argparse
import csv
import math
import os
import re
import sys

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
PLOTS = ("static", "noise", "spectrum")

POINTS = (("m250", -0.25), ("z000", 0.0), ("p250", 0.25))
NOISE_GROUPS = (
    ("electrodes", "noise_electrodes_af"),
    ("autozero", "noise_autozero_af"),
    ("integrate", "noise_integrate_af"),
    ("feedback", "noise_feedback_af"),
)
NOISE_LIMIT_AF = 100.0
BAND_HZ = 2e3
SPECTRUM_FILE = "model_spectrum.dat"
SPECTRUM_MIN_POINTS = 16

# signoff's word for the netlist a figure was simulated on, as the datasheet says it
NETLISTS = {"layout": "extracted core", "schematic": "schematic"}

SIZE_IN = (5.0, 3.5)
STATIC_SIZE_IN = (6.0, 3.8)
DPI = 100

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


class PlotError(ValueError):
    """A run folder that cannot give a plot."""


# reading a run folder

def bench_log(run_dir, bench, corner):
    """The log holding a run's 'name = value' lines: command.log for a command, run.log for a deck."""
    folder = os.path.join(run_dir, bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no such run (bench {bench} at {corner})")
    for name in ("command.log", "run.log"):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            return path
    raise PlotError(f"{folder}: neither command.log nor run.log")


def read_figures(path):
    """Every 'name = value' line of a log, as name -> the value's text; '#' lines are comments."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise PlotError(f"{path}: unreadable ({e})") from None
    out = {}
    for number, line in enumerate(lines, 1):
        if line.lstrip().startswith("#"):
            continue
        m = FIGURE_LINE.match(line)
        if not m:
            continue
        name, text = m.groups()
        if name in out and out[name] != text:
            raise PlotError(f"{path}:{number}: {name} printed twice ({out[name]!r}, then {text!r})")
        out[name] = text
    return out


def number(figures, name, where):
    """One figure as a finite float; a missing or garbled one raises."""
    if name not in figures:
        raise PlotError(f"{where}: no figure {name}")
    text = figures[name]
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {name} = {text}")
    return value


def bench_figures(run_dir, bench, corner, names):
    path = bench_log(run_dir, bench, corner)
    figures = read_figures(path)
    return {n: number(figures, n, path) for n in names}


def read_values(run_dir):
    """values.csv as a list of (row, where, value, netlist)."""
    path = os.path.join(run_dir, "values.csv")
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except OSError as e:
        raise PlotError(f"{path}: unreadable ({e})") from None
    out = []
    for k, r in enumerate(rows, 2):
        if None in r or any(r.get(c) is None for c in ("row", "where", "value", "netlist")):
            raise PlotError(f"{path}:{k}: not a row of row,where,value,unit,netlist")
        try:
            value = float(r["value"])
        except ValueError:
            raise PlotError(f"{path}:{k}: value {r['value']!r} is not a number") from None
        out.append((r["row"], r["where"], value, r["netlist"]))
    return out


def netlist(values, row, corner, logged):
    """How the transistors were simulated for a row at a corner, checked against the log's own figure.

    values.csv comes from signoff and the log from the bench; their figures must agree, or the folder
    holds pieces of two runs.
    """
    found = [(v, n) for r, w, v, n in values if r == row and w == corner]
    if not found:
        raise PlotError(f"values.csv has no row {row} at {corner}")
    if not any(math.isclose(v, logged, rel_tol=1e-3, abs_tol=1e-4) for v, _ in found):
        raise PlotError(f"values.csv gives {row} = {found[0][0]} at {corner}, the log {logged}: not one run")
    words = {n for _, n in found}
    if len(words) != 1:
        raise PlotError(f"values.csv gives {row} at {corner} on {sorted(words)}")
    word = words.pop()
    if word not in NETLISTS:
        raise PlotError(f"values.csv: netlist {word!r} for {row} at {corner} is none of {sorted(NETLISTS)}")
    return NETLISTS[word]


def one_netlist(kinds):
    if len(set(kinds)) != 1:
        raise PlotError(f"the corners were simulated on different netlists: {kinds}")
    return kinds[0]


def drawn_core(run_dir, bench, corners, kind):
    """signoff calls a run 'schematic' while any cell is, so the run's own cells decide the title."""
    if kind != "schematic":
        return kind
    path = os.path.join(run_dir, bench, corners[0], "cells.spice")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing, so the netlist of the run is not known")
    return "extracted core" if "extracted by Magic" in open(path).read() else kind


def static_data(run_dir, corners):
    """Per corner: applied pF, transistor and model readings in pF, INL in % of FS; and the netlist."""
    names = [f"read_{t}_pf" for t, _ in POINTS] + [f"model_read_{t}_pf" for t, _ in POINTS] + ["inl_pct"]
    figures = {c: bench_figures(run_dir, "static", c, names) for c in corners}
    values = read_values(run_dir)
    data, kinds = {}, []
    for c, f in figures.items():
        data[c] = {
            "applied": [x for _, x in POINTS],
            "read": [f[f"read_{t}_pf"] for t, _ in POINTS],
            "model": [f[f"model_read_{t}_pf"] for t, _ in POINTS],
            "inl_pct": f["inl_pct"],
        }
        kinds.append(netlist(values, "linearity", c, f["inl_pct"]))
    return data, drawn_core(run_dir, "static", list(corners), one_netlist(kinds))


def noise_data(run_dir, corners):
    """Per corner: each group's contribution and the total in aF; and the netlist."""
    names = [n for _, n in NOISE_GROUPS] + ["noise_af"]
    figures = {c: bench_figures(run_dir, "noise", c, names) for c in corners}
    values = read_values(run_dir)
    data, kinds = {}, []
    for c, f in figures.items():
        parts = {g: f[n] for g, n in NOISE_GROUPS}
        total = f["noise_af"]
        # the groups must make up the total, so that no contribution is left off the plot
        rss = math.sqrt(sum(v * v for v in parts.values()))
        if not math.isclose(rss, total, rel_tol=5e-3, abs_tol=0.01):
            raise PlotError(f"noise at {c}: the groups add to {rss:.3f} aF rms, the total is {total:.3f}")
        data[c] = {"parts": parts, "total": total}
        kinds.append(netlist(values, "noise", c, total))
    return data, drawn_core(run_dir, "noise", list(corners), one_netlist(kinds))


def read_spectrum(path):
    """Frequency (Hz) and power (dBFS) of the model's spectrum, two columns, '#' lines comments."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise PlotError(f"{path}: unreadable ({e})") from None
    freq, power = [], []
    for k, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2:
            raise PlotError(f"{path}:{k}: {len(fields)} columns, expected frequency and power")
        try:
            f_hz, p_db = float(fields[0]), float(fields[1])
        except ValueError:
            raise PlotError(f"{path}:{k}: not a number: {text!r}") from None
        if not (math.isfinite(f_hz) and math.isfinite(p_db)):
            raise PlotError(f"{path}:{k}: non-finite value: {text!r}")
        freq.append(f_hz)
        power.append(p_db)
    if len(freq) < SPECTRUM_MIN_POINTS:
        raise PlotError(f"{path}: {len(freq)} points, fewer than {SPECTRUM_MIN_POINTS}")
    if freq[0] < 0 or any(b <= a for a, b in zip(freq, freq[1:])):
        raise PlotError(f"{path}: frequencies are negative or do not rise")
    if freq[-1] <= BAND_HZ:
        raise PlotError(f"{path}: ends at {freq[-1]:g} Hz, inside the {BAND_HZ:g} Hz band")
    if max(power) > 3.0:
        raise PlotError(f"{path}: a bin at {max(power):.1f} dBFS: not a spectrum in dBFS")
    return freq, power


def spectrum_data(run_dir, corner):
    folder = os.path.join(run_dir, "model", corner)
    path = os.path.join(folder, SPECTRUM_FILE)
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file (the model bench writes it)")
    freq, power = read_spectrum(path)
    f = bench_figures(run_dir, "model", corner, ["sndr_db", "sndr_peak_dbfs"])
    return {"freq": freq, "power": power, "sndr_db": f["sndr_db"], "amplitude_dbfs": f["sndr_peak_dbfs"]}


# drawing

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed for python3: python3 -m pip install matplotlib") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 6.5})
    return plt


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


def draw_static(data, kind, path):
    plt = pyplot()
    fig, (transfer, error) = plt.subplots(1, 2, figsize=STATIC_SIZE_IN)
    applied = [x for _, x in POINTS]
    transfer.plot(applied, applied, color="0.7", lw=0.8, label="ideal")
    for c, d in data.items():
        colour = COLOURS[c]
        transfer.plot(d["applied"], d["read"], "o-", color=colour, ms=3.5, lw=1,
                      label=f"{c}, INL {d['inl_pct']:.3f} %")
        transfer.plot(d["applied"], d["model"], "x--", color=colour, ms=5, lw=0.8, label=f"{c} model")
        error.plot(d["applied"], [1e3 * (r - x) for r, x in zip(d["read"], d["applied"])], "o-",
                   color=colour, ms=3.5, lw=1)
        error.plot(d["applied"], [1e3 * (m - x) for m, x in zip(d["model"], d["applied"])], "x--",
                   color=colour, ms=5, lw=0.8)
    transfer.set_xlabel("applied dC (pF)")
    transfer.set_ylabel("read dC (pF)")
    transfer.set_title(f"transistors ({kind}) and model")
    error.axhline(0, color="0.7", lw=0.8)
    error.set_xlabel("applied dC (pF)")
    error.set_ylabel("read - applied (fF)")
    error.set_title("o transistors, x model")
    for ax in (transfer, error):
        ax.set_xticks(applied)
        ax.grid(alpha=0.3)
    handles, labels = transfer.get_legend_handles_labels()
    fig.legend(handles, labels, loc="lower center", ncol=3, frameon=False)
    fig.tight_layout(rect=(0, 0.17, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


def draw_noise(data, kind, path):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=SIZE_IN)
    groups = [g for g, _ in NOISE_GROUPS] + ["total"]
    width = 0.8 / len(data)
    for k, (c, d) in enumerate(data.items()):
        heights = [d["parts"][g] for g, _ in NOISE_GROUPS] + [d["total"]]
        xs = [i - 0.4 + (k + 0.5) * width for i in range(len(groups))]
        ax.bar(xs, heights, width, color=COLOURS[c], label=f"{c} ({d['total']:.1f} aF)")
    ax.axhline(NOISE_LIMIT_AF, color="k", ls="--", lw=0.8)
    ax.text(len(groups) - 0.5, NOISE_LIMIT_AF, f"limit {NOISE_LIMIT_AF:g} aF", ha="right", va="bottom")
    ax.set_xticks(range(len(groups)))
    ax.set_xticklabels(groups)
    ax.set_ylabel("input-referred noise in 2 kHz (aF rms)")
    ax.set_ylim(0, NOISE_LIMIT_AF * 1.2)
    ax.set_title(f"noise estimate from .noise of each phase, {kind}")
    ax.legend(loc="upper left", frameon=False)
    ax.grid(axis="y", alpha=0.3)
    return save(plt, fig, path)


def draw_spectrum(data, corner, path):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=SIZE_IN)
    pairs = [(f, p) for f, p in zip(data["freq"], data["power"]) if f > 0]
    ax.semilogx([f for f, _ in pairs], [p for _, p in pairs], color="tab:blue", lw=0.6)
    ax.axvline(BAND_HZ, color="k", ls="--", lw=0.8)
    ax.text(BAND_HZ * 1.1, max(data["power"]) - 5, f"band {BAND_HZ / 1e3:g} kHz", va="top")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("power (dBFS)")
    ax.set_title(f"model at {corner}: 500 Hz sine at {data['amplitude_dbfs']:g} dBFS, "
                 f"SNDR {data['sndr_db']:.1f} dB in {BAND_HZ / 1e3:g} kHz")
    ax.grid(alpha=0.3, which="both")
    return save(plt, fig, path)


def make(run_dir, out_dir, plots=PLOTS, corners=CORNERS, spectrum_corner="tt"):
    """Read everything first, so that a missing figure leaves no partial set of plots behind."""
    if not os.path.isdir(run_dir):
        raise PlotError(f"{run_dir}: no such run folder")
    unknown = [p for p in plots if p not in PLOTS]
    if unknown or not plots:
        raise PlotError(f"plots {unknown or 'none'}: choose from {', '.join(PLOTS)}")
    if not corners or any(c not in CORNERS for c in corners):
        raise PlotError(f"corners {list(corners)}: choose from {', '.join(CORNERS)}")
    if spectrum_corner not in CORNERS:
        raise PlotError(f"corner {spectrum_corner}: choose from {', '.join(CORNERS)}")

    read = {}
    if "static" in plots:
        read["static"] = static_data(run_dir, corners)
    if "noise" in plots:
        read["noise"] = noise_data(run_dir, corners)
    if "spectrum" in plots:
        read["spectrum"] = spectrum_data(run_dir, spectrum_corner)

    os.makedirs(out_dir, exist_ok=True)
    written = []
    if "static" in read:
        written.append(draw_static(*read["static"], os.path.join(out_dir, "static.png")))
    if "noise" in read:
        written.append(draw_noise(*read["noise"], os.path.join(out_dir, "noise.png")))
    if "spectrum" in read:
        written.append(draw_spectrum(read["spectrum"], spectrum_corner, os.path.join(out_dir, "spectrum.png")))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="a signoff run folder, such as build/signoff/madrona/spec")
    parser.add_argument("out_dir")
    parser.add_argument("--plots", default=",".join(PLOTS))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--spectrum-corner", default="tt")
    args = parser.parse_args(argv)
    try:
        written = make(args.run_dir, args.out_dir, [p for p in args.plots.split(",") if p],
                       [c for c in args.corners.split(",") if c], args.spectrum_corner)
    except PlotError as e:
        print(f"plots: {e}", file=sys.stderr)
        return 1
    for path in written:
        print(f"{path}: {os.path.getsize(path) / 1024:.1f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
