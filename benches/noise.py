"""Bench `noise`: input-referred noise in 2 kHz from a 1 MHz clock, an ESTIMATE from .noise runs."""
import math
import os
import re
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
C_SA, C_INT1 = 7.8e-12, 10e-12
BAND = math.sqrt(2 * BW / FS)
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Sampled charges are read as the current into the sampling capacitors (bench-only 0 V sources): the
# electrodes through their pins, so that charge moved between a pad and the plate behind it is not
# counted, and the feedback pair through its own units, so that the noise of both its nodes is read
# together. Each is read as it reaches the integrator, (E1 + E2) - (E3 + E4) and Cfb1a - Cfb1b, because
# the mass's and VCM's noise sits on all four electrodes and on TA and TB alike and leaves no
# differential charge.
PINS = ("e1", "e2", "e3", "e4")
FEEDBACK = {"ta": "fa", "tb": "fb"}

# name: (state, probe expression, capacitance); a charge probe has no capacitance and reads a current,
# and the voltage probes are OTA1's, weighted by the autozero
PARTS = {
    "electrodes": ("p1", "i(vqe1)+i(vqe2)-i(vqe3)-i(vqe4)", None),
    "autozero": ("p1", "v(ga)-v(sa)-v(gb)+v(sb)", C_SA),
    "integrate": ("p2", "v(sa)-v(xint1.ca)-v(sb)+v(xint1.cb)", C_INT1),
    "feedback": ("p1", "v(xint1.qta)-v(xint1.qtb)", None),
}


MIM_UNIT = re.compile(rf"(?im)^(X\S+\s+)(\S+)(\s+)(\S+)(\s+{MIM}\b)")


def feedback_probes(netlist_text):
    """The netlist with a 0 V source in series with the units of each feedback capacitor, on its TA or TB side.

    The current through Vq<node> comes out as a voltage on node q<node> of integ1 (1 V per A).
    """
    body = statebench.subckt(netlist_text, "integ1")
    probed = body
    for node, other in FEEDBACK.items():
        count = 0

        def split(m):
            nonlocal count
            a, b = m.group(2).lower(), m.group(4).lower()
            if {a, b} != {node, other}:
                return m.group(0)
            count += 1
            a, b = (f"{node}q" if x == node else x for x in (a, b))
            return f"{m.group(1)}{a}{m.group(3)}{b}{m.group(5)}"

        probed = MIM_UNIT.sub(split, probed)
        if count == 0:
            raise modrun.RunError(f"integ1 has no {MIM} unit between {node} and {other}")
        probed = re.sub(r"(?im)^\.ends\b", f"Vq{node} {node} {node}q 0\nHq{node} q{node} 0 Vq{node} 1\n.ends",
                        probed, count=1)
    return netlist_text.replace(body, probed)


def sensor_probes(net):
    """The bench sensor's instance moved behind a 0 V source on each electrode pin (Vqe1 .. Vqe4)."""
    sensor = re.compile(r"(?im)^xs e1 e2 e3 e4 pm 0 sensor\b(.*)$")
    found = sensor.findall(net)
    if len(found) != 1:
        raise modrun.RunError(f"{len(found)} instances of the bench sensor to probe, not one")
    pins = "\n".join(f"Vq{p} {p} {p}s 0" for p in PINS)
    return sensor.sub(lambda m: f"{pins}\nxs e1s e2s e3s e4s pm 0 sensor{m.group(1)}", net)


def deck(probed_text, op, vdd, vref, name):
    """One part's .noise deck, on a netlist that feedback_probes has already split."""
    state, expr, _ = PARTS[name]
    net = statebench.network(probed_text, state, op, vdd, vref, "ota1", False, gmin=1e-11)
    # .noise needs an input source with an AC value; the input-referred figure is not used
    net = net.replace(f"Vref vref_s 0 {vref}", f"Vref vref_s 0 DC {vref} AC 1")
    net = sensor_probes(net)
    return "\n".join([
        f"* noise estimate: {name}, state {state}",
        f".include {modrun.env('SIGNOFF_HEADER')}",
        f".include {modrun.env('SIGNOFF_NETLIST')}",
        f".include {modrun.ROOT}/benches/lib/sensor.spice",
        f".param vdd={vdd} vref={vref}",
        net,
        f"Bprb prb 0 V = {expr}",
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


def decks(netlist_text, op, vdd, vref, prefix="noise"):
    probed = feedback_probes(netlist_text)
    return {f"{prefix}_{n}": deck(probed, op, vdd, vref, n) for n in PARTS}


def contributions(folder):
    """{name: input-referred aF rms in 2 kHz} of each part, from the spectra its runs wrote in folder."""
    parts, inband = {}, {}
    for n, (_, _, cap) in PARTS.items():
        f, (density,) = core.read_wrdata(os.path.join(folder, f"noise_{n}_spectrum.dat"), 1)
        if cap is None:
            parts[n] = core.charge_rms(f, density, F_LO) / VSTEP * BAND * 1e18
            continue
        folded = core.noise_rms(f, density, BW, fs=FS) * cap / VSTEP * BAND * 1e18
        direct = core.noise_rms(f, density, F_AZ, fs=FS, f_hi=BW) * cap / VSTEP * 1e18
        plain = core.noise_rms(f, density, F_AZ, f_hi=BW) * cap / VSTEP * 1e18
        parts[n] = math.hypot(folded, direct)
        inband[n] = (direct, plain)
    return parts, inband


def main():
    folder = modrun.env("SIGNOFF_DIR")
    vdd = float(modrun.env("SIGNOFF_VDD"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    netlist_text = open(modrun.env("SIGNOFF_NETLIST")).read()
    op = statebench.op_points(folder, vdd, vref, statebench.OP_NODES)
    statebench.check_operating_points(modrun.run_all(folder, decks(netlist_text, op, vdd, vref)))
    parts, inband = contributions(folder)
    for n, value in parts.items():
        if n in inband:
            print(f"noise_{n}_inband_without_autozero_af = {inband[n][1]:.3f}")
            print(f"noise_{n}_inband_af = {inband[n][0]:.3f}")
        print(f"noise_{n}_af = {value:.3f}")
    print("# an estimate from .noise of each phase (no periodic noise analysis); integ2 not computed")
    print(f"noise_af = {core.rss(parts):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(modrun.main_guard(main))
