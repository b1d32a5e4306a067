"""The self-test's pull on the bench sensor's proof mass, and the reading it gives.

With ST high, the pulled pair carries VREF/2 across each of its sense capacitors for the whole of P1
and the other pair only for the precharge window that follows the force window. A capacitor with V
across it pulls its side with (1/2) V^2 dC/dx. The mass's resonance (20 kHz) filters the 1 MHz force
to its mean, so the mass rests where the spring balances the mean force:

    k x = (1/2) V^2 eps A [d_near / (g - x)^2 - d_far / (g + x)^2] x 2

with d the fraction of the clock for which a pair is biased. Solving the plates' own equation keeps
their nonlinearity and the electrostatic stiffness, by which the bias softens the spring. The sensor
then reads dC = 2 eps A [1 / (g - x) - 1 / (g + x)].
"""
import math
import os

from model.loop import ModelError

# the bench sensor with mechanics (benches/lib/sensor.spice, sensor_mech)
C0_F = 2e-12
GAP_M = 2e-6
K_N_M = 10.0
EPS_A = C0_F * GAP_M
PERIOD_S = 1e-6

WINDOW_NAMES = ("p14_high_ns", "force14_ns", "precharge14_ns", "p23_high_ns", "force23_ns", "precharge23_ns")


def mean_force(x, v, near_duty, far_duty):
    """Mean force on the mass (N, towards +x) with near_duty on the E1/E4 side and far_duty on E2/E3."""
    return v * v * EPS_A * (near_duty / (GAP_M - x) ** 2 - far_duty / (GAP_M + x) ** 2)


def stiffness(v, near_duty, far_duty, x=0.0):
    """Electrostatic stiffness at x (N/m), by which the bias lowers the spring."""
    return 2 * v * v * EPS_A * (near_duty / (GAP_M - x) ** 3 + far_duty / (GAP_M + x) ** 3)


def rest(v, near_duty, far_duty):
    """Position (m) where the spring balances the mean force; fails where the plates snap in."""
    for d in (near_duty, far_duty):
        if not (math.isfinite(d) and 0 <= d <= 1):
            raise ModelError(f"a duty of {d} is not a fraction of the clock")
    x = 0.0
    for _ in range(100):
        residual = K_N_M * x - mean_force(x, v, near_duty, far_duty)
        slope = K_N_M - stiffness(v, near_duty, far_duty, x)
        if slope <= 0:
            raise ModelError("the electrostatic stiffness exceeds the spring: the mass snaps in")
        step = residual / slope
        x -= step
        if abs(step) < 1e-18:
            return x
    raise ModelError("the mass's rest position did not converge")


def imbalance_pf(x):
    """dC = C1 - C2 - C3 + C4 (pF) at position x (m)."""
    return 2 * EPS_A * (1 / (GAP_M - x) - 1 / (GAP_M + x)) * 1e12


def windows_duties(w):
    """(near, far) duties for STDIR = 0 and for STDIR = 1 from the phase generator's windows (ns)."""
    for name in WINDOW_NAMES:
        if name not in w or not math.isfinite(w[name]):
            raise ModelError(f"the self-test windows lack {name}")
    if not (0 < w["precharge14_ns"] < w["p14_high_ns"] and 0 < w["precharge23_ns"] < w["p23_high_ns"]):
        raise ModelError("a precharge window is not inside its P1")
    ns = PERIOD_S * 1e9
    pull = (w["p14_high_ns"] / ns, w["precharge14_ns"] / ns)
    push = (w["precharge23_ns"] / ns, w["p23_high_ns"] / ns)
    return pull, push


def response(w, v, read=None):
    """(R+, R-, (R+ - R-) / 2) in fF; read(dc_pf) maps the sensor's dC to the modulator's reading."""
    read = read or (lambda dc: dc)
    pull, push = windows_duties(w)
    r_plus = read(imbalance_pf(rest(v, *pull))) * 1e3
    r_minus = read(imbalance_pf(rest(v, *push))) * 1e3
    return r_plus, r_minus, (r_plus - r_minus) / 2


def window_deck(header, netlist, vdd, vref, temp=None):
    """The phase generator and its force-window timer alone, ST high, STDIR rising for the P1 of 6 us."""
    lines = ["* self-test windows: the phase generator and its timer alone", f".include {header}",
             f".include {netlist}", f".param vdd={vdd} vref={vref}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [
        "vdd vdd 0 {vdd}",
        "vclk clks 0 pulse(0 {vdd} 0 1n 1n 499n 1u)",
        "rclk clks clk 100",
        "vrstn rstns 0 pwl(0 0 1.1u 0 1.101u {vdd})",
        "rrstn rstns rstn 1k",
        "vst st 0 {vdd}",
        "vdir stdir 0 pwl(0 0 5.2u 0 5.201u {vdd})",
        "vy y 0 0",
        "vyb yb 0 {vdd}",
        "xph vdd 0 clk rstn y yb p1 p1b p2 p2b p1e p1eb p2e p2eb lat win rst rstb",
        "+ s1p s1pb s1n s1nb s2p s2pb s2n s2nb st stdir open sten stenb p14 p14b p23 p23b phases",
        "xst vdd 0 sten stenb p1 p2 win open sttimer",
        "* switch gates of the chip on each phase",
        "cp1 p1 0 0.12p", "cp1b p1b 0 0.12p", "cp2 p2 0 0.12p", "cp2b p2b 0 0.12p",
        "cp14 p14 0 10f", "cp14b p14b 0 15f", "cp23 p23 0 10f", "cp23b p23b 0 15f",
        ".options method=gear reltol=1e-3",
        ".control",
        "set num_threads=1",
        'shell date "+run started at %s.%N"',
        "save v(p14) v(p23)",
        "tran 1n 6.6u",
    ]
    for pair, other, t in (("14", "23", 3.9), ("23", "14", 5.9)):
        lines += [f"meas tran on{pair} when v(p{pair})={vdd / 2:.4g} rise=1 td={t}u",
                  f"meas tran off{pair} when v(p{pair})={vdd / 2:.4g} fall=1 td={t}u",
                  f"meas tran late{pair} when v(p{other})={vdd / 2:.4g} rise=1 td={t}u",
                  f"meas tran end{pair} when v(p{other})={vdd / 2:.4g} fall=1 td={t}u",
                  f"let high{pair} = (off{pair} - on{pair})*1e9",
                  f"let force{pair} = (late{pair} - on{pair})*1e9",
                  f"let pre{pair} = (end{pair} - late{pair})*1e9",
                  f'echo "p{pair}_high_ns = $&high{pair}"',
                  f'echo "force{pair}_ns = $&force{pair}"',
                  f'echo "precharge{pair}_ns = $&pre{pair}"']
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def windows(folder, vdd, vref, temp=None):
    """This corner's windows (ns) from the phase generator and its timer alone, run in folder."""
    from model import blocks

    header, netlist = blocks.modrun.env("SIGNOFF_HEADER"), blocks.modrun.env("SIGNOFF_NETLIST")
    log = blocks.modrun.run(folder, "model_windows", window_deck(header, netlist, vdd, vref, temp))
    return blocks.figures(open(log).read(), WINDOW_NAMES)
