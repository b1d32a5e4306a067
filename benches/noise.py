"""Bench `noise`: input-referred noise in 2 kHz from a 1 MHz clock, an ESTIMATE from .noise runs.

ngspice has no periodic noise analysis and its devices are silent in transient, so the sampled noise of
each phase is estimated from .noise of the network frozen in that phase (benches/statebench.py: the
operating point comes from a settled clocked transient). Each contribution is the rms voltage that a
capacitor holds when its phase ends, integrated from F_LO to 10 GHz, turned into charge, referred to the
input as dC = q / 0.6 V, and scaled to the band: a sample a cycle of white noise puts 2 BW / fs of its
power in band. Contributions (differential):
  electrodes  E1..E4 at the end of P1, each on its 3.5 pF (2 pF sensor + 1 pF pad + 0.5 pF frame)
  autozero    the voltage that Ch holds at the end of P1, (GA - SA) - (GB - SB), delivered through the
              capacitance C_SA on the summing node in P2 (review R2)
  integrate   the voltage across Cint1 at the end of P2, (SA - CA) - (SB - CB), on 10 pF
  feedback    Cfb1's plates TA, FA, TB, FB at the end of P1, on 0.25 pF each
F_LO = 10 kHz: below it the autozero's correlated double sampling (|2 sin(pi f / fs)| < 0.063) removes
the OTA's flicker noise, which a stationary .noise would count in full. integ2's noise is shaped by the
first integrator's gain in band and is not computed. C_SA (7.8 pF) and the capacitor values are the
design's, not measured here. The probes are bench-only voltage-controlled sources with no load.
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modrun  # noqa: E402
import statebench  # noqa: E402
from meas import core  # noqa: E402

FS, BW, VSTEP = 1e6, 2e3, 0.6
F_LO = 10e3
C_E, C_SA, C_INT1, C_FB = 3.5e-12, 7.8e-12, 10e-12, 0.25e-12
BAND = math.sqrt(2 * BW / FS)

# name: (state, probe expression, capacitance)
PARTS = {
    "e1": ("p1", "v(e1)", C_E), "e2": ("p1", "v(e2)", C_E), "e3": ("p1", "v(e3)", C_E), "e4": ("p1", "v(e4)", C_E),
    "autozero": ("p1", "v(ga)-v(sa)-v(gb)+v(sb)", C_SA),
    "integrate": ("p2", "v(sa)-v(xint1.ca)-v(sb)+v(xint1.cb)", C_INT1),
    "fb_ta": ("p1", "v(xint1.ta)", C_FB), "fb_tb": ("p1", "v(xint1.tb)", C_FB),
    "fb_fa": ("p1", "v(xint1.fa)", C_FB), "fb_fb": ("p1", "v(xint1.fb)", C_FB),
}


def deck(netlist_text, op, vdd, vref, name):
    state, expr, _ = PARTS[name]
    net = statebench.network(netlist_text, state, op, vdd, vref, "ota1", False)
    # .noise needs an input source with an AC value; the input-referred figure is not used
    net = net.replace(f"Vref vref_s 0 {vref}", f"Vref vref_s 0 DC {vref} AC 1")
    return "\n".join([
        f"* noise estimate: {name}, state {state}",
        f".include {modrun.env('SIGNOFF_HEADER')}",
        f".include {modrun.env('SIGNOFF_NETLIST')}",
        f".include {modrun.ROOT}/benches/lib/sensor.spice",
        f".param vdd={vdd} vref={vref}",
        net,
        f"Eprb prb 0 vol='{expr}'",
        ".control",
        "set num_threads=1",
        f"noise v(prb) vref dec 20 {F_LO:g} 10g",
        "print onoise_total",
        "rusage time",
        ".endc",
        ".end",
        "",
    ])


def main():
    folder = modrun.env("SIGNOFF_DIR")
    vdd = float(modrun.env("SIGNOFF_VDD"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    netlist_text = open(modrun.env("SIGNOFF_NETLIST")).read()
    op = statebench.op_points(folder, vdd, vref, statebench.OP_NODES)
    logs = modrun.run_all(folder, {f"noise_{n}": deck(netlist_text, op, vdd, vref, n) for n in PARTS}, workers=3)
    parts = {}
    for n, (_, _, cap) in PARTS.items():
        m = re.search(r"(?im)^onoise_total\s*=\s*(\S+)", open(logs[f"noise_{n}"]).read())
        if not m:
            raise modrun.RunError(f"noise_{n}: no onoise_total in the log")
        vrms = float(m.group(1))
        parts[n] = cap * vrms / VSTEP * BAND * 1e18  # aF in band
        print(f"noise_{n}_af = {parts[n]:.3f}")
    groups = {"electrodes": ["e1", "e2", "e3", "e4"], "feedback": ["fb_ta", "fb_tb", "fb_fa", "fb_fb"]}
    for g, names in groups.items():
        print(f"noise_{g}_af = {core.rss({k: parts[k] for k in names}):.3f}")
    print("# an estimate from .noise of each phase (no periodic noise analysis); integ2 not computed")
    print(f"noise_af = {core.rss(parts):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(modrun.main_guard(main))
