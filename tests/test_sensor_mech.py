"""Known answers of the bench sensor with a moving proof mass (sensor_mech in benches/lib/sensor.spice)."""
import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBRARY = os.path.join(ROOT, "benches", "lib", "sensor.spice")

C0, GAP, SPRING = 2e-12, 2e-6, 10.0
W0 = 2 * math.pi * 20e3
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def settled_x(volts_squared):
    """Root of x (g - x)^2 = eps A V^2 / (2 k) below pull-in, V^2 summed over one side's plates."""
    roots = np.roots([1.0, -2 * GAP, GAP ** 2, -C0 * GAP * volts_squared / (2 * SPRING)])
    real = roots[np.abs(roots.imag) < 1e-12].real
    return float(min(real, key=abs))


def imbalance_pf(x):
    u = x / GAP
    return 2 * C0 * (1 / (1 - u) - 1 / (1 + u)) * 1e12


def figures(text, names):
    """{name: value} from the `name = value` lines of an ngspice log; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m and m.group(1) in names:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                pytest.fail(f"figure {m.group(1)} reads '{m.group(2)}', not a number")
    missing = [n for n in names if n not in found]
    if missing:
        pytest.fail(f"no figure {', '.join(missing)} in the ngspice log")
    for name, value in found.items():
        if not math.isfinite(value):
            pytest.fail(f"figure {name} is {value}")
    return found


def run(folder, tag, body, control, names):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed on the PATH")
    text = "\n".join([f"* sensor_mech: {tag}", f".include {LIBRARY}", body, ".control", "set num_threads=1",
                      control, ".endc", ".end", ""])
    deck = folder / f"{tag}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / f"{tag}.log").write_text(log)
    if done.returncode != 0:
        pytest.fail(f"ngspice {tag}: exit {done.returncode}, see {folder / tag}.log")
    return figures(log, names)


def electrodes(volts, ramp=True):
    """Sources on E1..E4 and PM; the transient starts from 0 V and ramps in 5 us as the chip benches do."""
    lines = []
    for name, v in zip(("e1", "e2", "e3", "e4", "pm"), list(volts) + [0.0]):
        lines.append(f"v{name} {name} 0 dc {v} pwl(0 0 5u {v})" if ramp else f"v{name} {name} 0 dc {v}")
    return "\n".join(lines)


SETTLED = """op
let op_x = v(xs.x)*100
let op_dc = v(xs.dc)
echo "op_x_nm = $&op_x"
echo "op_dc_pf = $&op_dc"
tran 0.1u 300u
meas tran tran_x avg v(xs.x) from=280u to=300u
meas tran tran_dc avg v(xs.dc) from=280u to=300u
let tran_x_nm = tran_x*100
echo "tran_x_nm = $&tran_x_nm"
echo "tran_dc_pf = $&tran_dc"
"""
SETTLED_NAMES = ["op_x_nm", "op_dc_pf", "tran_x_nm", "tran_dc_pf"]


def settle(folder, tag, volts, parameters=""):
    body = electrodes(volts) + f"\nxs e1 e2 e3 e4 pm 0 sensor_mech {parameters}"
    return run(folder, tag, body, SETTLED, SETTLED_NAMES)


def assert_settled(f, x_nm, dc_pf):
    for mode in ("op", "tran"):
        assert f[f"{mode}_x_nm"] == pytest.approx(x_nm, rel=1e-3)
        assert f[f"{mode}_dc_pf"] == pytest.approx(dc_pf, rel=1e-3)


# settled mass

def test_known_answer_of_the_plates():
    # x (g - x)^2 = eps A V^2 / (2 k) at 1 V gives 52.75 nm and 0.2111 pF
    assert settled_x(1.0) * 1e9 == pytest.approx(52.75, abs=0.005)
    assert imbalance_pf(settled_x(1.0)) == pytest.approx(0.2111, abs=0.00005)


@pytest.mark.parametrize("plate, sign", [(1, 1), (2, -1), (3, -1), (4, 1)])
def test_one_volt_across_one_plate(tmp_path, plate, sign):
    volts = [0.0] * 4
    volts[plate - 1] = 1.0
    f = settle(tmp_path, f"plate{plate}", volts)
    assert_settled(f, sign * 52.745, sign * 0.21113)


@pytest.mark.parametrize("pair, sign", [((1, 4), 1), ((2, 3), -1)])
def test_self_test_pair_at_0v6(tmp_path, pair, sign):
    volts = [0.0] * 4
    for k in pair:
        volts[k - 1] = 0.6
    x = sign * settled_x(2 * 0.36)
    f = settle(tmp_path, f"pair{pair[0]}{pair[1]}", volts)
    assert_settled(f, x * 1e9, imbalance_pf(x))


@pytest.mark.parametrize("accel", [500.0, -500.0])
def test_acceleration_alone(tmp_path, accel):
    # x = m a / k = a / w0^2: 31.66 nm at 500 m/s^2; in the transient it comes on at 1 us
    x = accel / W0 ** 2
    f = settle(tmp_path, f"accel{accel:+.0f}", [0.0] * 4, f"accel={accel} tacc=1u")
    assert f["op_x_nm"] == pytest.approx(0.0, abs=1e-6)
    assert f["tran_x_nm"] == pytest.approx(x * 1e9, rel=1e-3)
    assert f["tran_dc_pf"] == pytest.approx(imbalance_pf(x), rel=1e-3)
    f = settle(tmp_path, f"accel{accel:+.0f}_op", [0.0] * 4, f"accel={accel}")
    assert_settled(f, x * 1e9, imbalance_pf(x))


# dynamics

STEP = """tran 20n 300u 0 20n
meas tran peak max v(xs.x) from=10u to=150u
meas tran final avg v(xs.x) from=280u to=300u
meas tran first when v(xs.vel)=0 fall=1 td=15u
meas tran second when v(xs.vel)=0 rise=1 td=15u
let overshoot_pct = (peak/final - 1)*100
let peak_us = (first - 10u)*1e6
let trough_us = (second - 10u)*1e6
let final_nm = final*100
echo "overshoot_pct = $&overshoot_pct"
echo "peak_us = $&peak_us"
echo "trough_us = $&trough_us"
echo "final_nm = $&final_nm"
"""


def test_step_response(tmp_path):
    # a 500 m/s^2 step at 10 us: the velocity's zero crossings fall at half and one damped period, and the
    # overshoot gives the damping ratio, exp(-pi z / sqrt(1 - z^2)) = 4.60 % at z = 0.7
    body = electrodes([0.0] * 4) + "\nxs e1 e2 e3 e4 pm 0 sensor_mech accel=500 tacc=10u"
    f = run(tmp_path, "step", body, STEP, ["overshoot_pct", "peak_us", "trough_us", "final_nm"])
    assert f["final_nm"] == pytest.approx(500 / W0 ** 2 * 1e9, rel=1e-3)
    assert f["overshoot_pct"] == pytest.approx(4.60, abs=0.1)
    damped_period = f["trough_us"] * 1e-6
    assert f["peak_us"] * 1e-6 == pytest.approx(damped_period / 2, rel=5e-3)
    log_os = math.log(f["overshoot_pct"] / 100)
    zeta = -log_os / math.hypot(math.pi, log_os)
    assert zeta == pytest.approx(0.7, abs=0.005)
    assert 1 / (damped_period * math.sqrt(1 - zeta ** 2)) == pytest.approx(20e3, rel=5e-3)


# charge

CHARGE = """tran 0.1u 300u 0 0.1u
{measures}
"""
WINDOWS = [(100e-6, 125e-6), (100e-6, 150e-6), (130e-6, 270e-6)]


def test_charge_follows_the_moving_plates(tmp_path):
    # E1 at 1 V and E2 at 0.5 V while a 2000 m/s^2 sine at 10 kHz swings the mass by about 120 nm: the
    # charge an electrode takes from its source over a window is the change of C(x) V, and PM returns it
    lines, names = [], []
    for k, (start, stop) in enumerate(WINDOWS):
        for source in ("ve1", "ve2", "vpm"):
            lines.append(f"meas tran q_{source}_{k} integ i({source}) from={start} to={stop}")
            lines.append(f"let {source}_{k}_fc = -q_{source}_{k}*1e15")
            lines.append(f'echo "{source}_{k}_fc = $&{source}_{k}_fc"')
            names.append(f"{source}_{k}_fc")
        for end, t in (("a", start), ("b", stop)):
            lines.append(f"meas tran x_{k}{end} find v(xs.x) at={t}")
            lines.append(f"let x_{k}{end}_nm = x_{k}{end}*100")
            lines.append(f'echo "x_{k}{end}_nm = $&x_{k}{end}_nm"')
            names.append(f"x_{k}{end}_nm")
    body = (electrodes([1.0, 0.5, 0.0, 0.0], ramp=False)
            + "\nxs e1 e2 e3 e4 pm 0 sensor_mech amp=2000 freq=10k")
    f = run(tmp_path, "charge", body, CHARGE.format(measures="\n".join(lines)), names)

    def plate_fc(x_nm, side, volts):
        return C0 / (1 - side * x_nm * 1e-9 / GAP) * volts * 1e15

    for k in range(len(WINDOWS)):
        xa, xb = f[f"x_{k}a_nm"], f[f"x_{k}b_nm"]
        assert abs(xb - xa) > 50
        q1 = plate_fc(xb, 1, 1.0) - plate_fc(xa, 1, 1.0)
        q2 = plate_fc(xb, -1, 0.5) - plate_fc(xa, -1, 0.5)
        assert f[f"ve1_{k}_fc"] == pytest.approx(q1, rel=2e-3)
        assert f[f"ve2_{k}_fc"] == pytest.approx(q2, rel=2e-3)
        assert f[f"vpm_{k}_fc"] == pytest.approx(-(q1 + q2), abs=2e-3 * (abs(q1) + abs(q2)))


# reading the log

def test_garbled_or_missing_figures_fail():
    good = "Circuit: * sensor_mech\nop_x_nm = 52.7454\nop_dc_pf = 0.211128\n"
    assert figures(good, ["op_x_nm", "op_dc_pf"]) == {"op_x_nm": 52.7454, "op_dc_pf": 0.211128}
    with pytest.raises(pytest.fail.Exception):
        figures(good.replace("0.211128", "0.21x1128"), ["op_x_nm", "op_dc_pf"])
    with pytest.raises(pytest.fail.Exception):
        figures(good, ["op_x_nm", "tran_x_nm"])
    with pytest.raises(pytest.fail.Exception):
        figures(good.replace("52.7454", "nan"), ["op_x_nm"])
