"""Bench `noise`: input-referred noise in 2 kHz from a 1 MHz clock, an ESTIMATE from .noise runs."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modrun  # noqa: E402
import statebench  # noqa: E402
from meas import core  # noqa: E402

FS, BW, VSTEP = 1e6, 2e3, 0.6
# Switch and capacitor noise is sampled and folds into the band from 10 kHz up. OTA1's noise is
# weighted by the autozero's transfer |2 sin(pi f / fs)|^2 below the clock: it folds from 2 kHz up and
# reaches the band directly from 1 Hz to 2 kHz, where the autozero removes its flicker.
F_LO, F_AZ = 10e3, 1.0
AUTOZEROED = ("autozero", "integrate")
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
    net = statebench.network(netlist_text, state, op, vdd, vref, "ota1", False, gmin=1e-11)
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
        modrun.START_STAMP,
        f"noise v(prb) vref dec 20 {F_AZ:g} 10g",
        "setplot noise1",
        f"wrdata noise_{name}_spectrum.dat onoise_spectrum",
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
    statebench.check_operating_points(modrun.run_all(folder, {f"noise_{n}": deck(netlist_text, op, vdd, vref, n) for n in PARTS}))
    parts = {}
    for n, (_, _, cap) in PARTS.items():
        f, (density,) = core.read_wrdata(os.path.join(folder, f"noise_{n}_spectrum.dat"), 1)
        to_af = cap / VSTEP * BAND * 1e18
        if n in AUTOZEROED:
            folded = core.noise_rms(f, density, BW, fs=FS) * to_af
            direct = core.noise_rms(f, density, F_AZ, fs=FS, f_hi=BW) * cap / VSTEP * 1e18
            plain = core.noise_rms(f, density, F_AZ, f_hi=BW) * cap / VSTEP * 1e18
            parts[n] = math.hypot(folded, direct)
            print(f"noise_{n}_inband_without_autozero_af = {plain:.3f}")
            print(f"noise_{n}_inband_af = {direct:.3f}")
        else:
            parts[n] = core.noise_rms(f, density, F_LO) * to_af
        print(f"noise_{n}_af = {parts[n]:.3f}")
    groups = {"electrodes": ["e1", "e2", "e3", "e4"], "feedback": ["fb_ta", "fb_tb", "fb_fa", "fb_fb"]}
    for g, names in groups.items():
        print(f"noise_{g}_af = {core.rss({k: parts[k] for k in names}):.3f}")
    print("# an estimate from .noise of each phase (no periodic noise analysis); integ2 not computed")
    print(f"noise_af = {core.rss(parts):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(modrun.main_guard(main))
