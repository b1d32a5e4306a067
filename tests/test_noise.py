"""Known answers of the noise estimate's sampled charges: a pad and its plate, the bench sensor, the feedback pair."""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from meas import MeasError
from meas import core

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import modrun  # noqa: E402
import noise  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SENSOR = os.path.join(ROOT, "benches", "lib", "sensor.spice")
KT27 = 1.380649e-23 * 300.15


def sampled_charge(folder, tag, circuit, probe, source):
    """rms charge (C) of a current probe over the noise bench's band, from an ngspice .noise run."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed on the PATH")
    deck = folder / f"{tag}.sp"
    deck.write_text("\n".join([circuit, f".include {SENSOR}", f"Bprb prb 0 V = {probe}", ".control",
                               "set num_threads=1", f"noise v(prb) {source} dec 20 1 10g", "setplot noise1",
                               f"wrdata {tag}.dat onoise_spectrum", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    f, (density,) = core.read_wrdata(str(folder / f"{tag}.dat"), 1)
    return core.charge_rms(f, density, noise.F_LO)


def case(name):
    return open(os.path.join(CASES, name)).read()


def test_pad_and_plate_sample_their_sum(tmp_path):
    # kT (1 pF + 0.9 pF): the pad alone would read sqrt(1.9) = 1.38 times less
    q = sampled_charge(tmp_path, "pad_plate", case("noise_pad_plate.sp"), "i(vqe1)", "vs")
    assert q == pytest.approx(math.sqrt(KT27 * 1.9e-12), rel=0.03)
    assert q > 1.3 * math.sqrt(KT27 * 1e-12)


def test_electrodes_read_differentially(tmp_path):
    # each electrode samples kT (1 + 0.5 + 2) pF of its own, whatever the mass does; the mass's noise
    # sits on all four and leaves (E1 + E2) - (E3 + E4) alone
    circuit = noise.sensor_probes(case("noise_sensor.sp"))
    expr = noise.PARTS["electrodes"][1]
    q = sampled_charge(tmp_path, "sensor", circuit, expr, "vs")
    assert q == pytest.approx(math.sqrt(4 * KT27 * 3.5e-12), rel=0.03)
    same_sign = sampled_charge(tmp_path, "sensor_sum", circuit, expr.replace("-", "+"), "vs")
    assert same_sign > 10 * q


def test_feedback_pair_reads_both_plates(tmp_path):
    # per side 0.2 pF between nodes with 20 fF each to ground: kT Cfb^2 2 / (2 Cfb + c), both sides alike
    circuit = noise.feedback_probes(case("noise_feedback.sp"))
    cfb, c = 0.2e-12, 20e-15
    q = sampled_charge(tmp_path, "feedback", circuit, noise.PARTS["feedback"][1], "vref")
    assert q == pytest.approx(math.sqrt(2 * KT27 * cfb ** 2 * 2 / (2 * cfb + c)), rel=0.03)
    assert q > 1.3 * math.sqrt(KT27 * cfb)


def test_feedback_probes_split_every_unit_and_refuse_a_missing_pair():
    text = noise.feedback_probes(case("noise_feedback.sp"))
    body = text.lower()
    assert body.count("taq fa sky130") + body.count("fa taq sky130") == 2
    assert body.count("tbq fb sky130") == 2
    assert "vqta ta taq 0" in body and "hqtb qtb 0 vqtb 1" in body
    with pytest.raises(modrun.RunError):
        noise.feedback_probes(case("noise_feedback.sp").replace("XCFB0 TB FB", "XCFB0 TB FX")
                              .replace("XCFB1 TB FB", "XCFB1 TB FX"))
    with pytest.raises(modrun.RunError):
        noise.feedback_probes(case("noise_pad_plate.sp"))


def test_sensor_probes_refuse_a_missing_sensor():
    with pytest.raises(modrun.RunError):
        noise.sensor_probes(case("noise_pad_plate.sp"))
    doubled = case("noise_sensor.sp") + "xs e1 e2 e3 e4 pm 0 sensor dc=0\n"
    with pytest.raises(modrun.RunError):
        noise.sensor_probes(doubled)


def lorentzian_current(f, r, c):
    # charge on c through r: 4 kT r c^2 / (1 + (2 pi f r c)^2), its current 2 pi f times that
    q = np.sqrt(4 * KT27 * r) * c / np.sqrt(1 + (2 * np.pi * f * r * c) ** 2)
    return 2 * np.pi * f * q


def test_charge_rms_known_answer_and_bad_input():
    f = np.logspace(0, 12, 2401)
    assert core.charge_rms(f, lorentzian_current(f, 1e3, 1e-12), 1.0) == pytest.approx(math.sqrt(KT27 * 1e-12), rel=0.01)
    white = np.full_like(f, 1e-12)
    # a white current of 1 pA per root hertz from 1 kHz: (1 pA / 2 pi) sqrt(1 / 1 kHz)
    assert core.charge_rms(f, white, 1e3) == pytest.approx(1e-12 / (2 * np.pi) * math.sqrt(1e-3), rel=0.01)
    with pytest.raises(MeasError):
        core.charge_rms(f[::-1], white, 1e3)
    with pytest.raises(MeasError):
        core.charge_rms(np.r_[0.0, f[1:]], white, 1e3)
    with pytest.raises(MeasError):
        core.charge_rms(f, np.r_[np.nan, white[1:]], 1e3)
    with pytest.raises(MeasError):
        core.charge_rms(f, white[:-1], 1e3)


def write_spectrum(path, f, density):
    np.savetxt(path, np.column_stack([f, density]))


def test_contributions_in_af(tmp_path):
    # 3.5 pF's kT/C charge over 0.6 V, times sqrt(2 x 2 kHz / 1 MHz): 14.64 aF at 398 K
    f = np.logspace(0, 10, 201)
    kt = 1.380649e-23 * 398.15
    current = lorentzian_current(f, 1e3, 3.5e-12) * math.sqrt(kt / KT27)
    write_spectrum(tmp_path / "noise_electrodes_spectrum.dat", f, current)
    write_spectrum(tmp_path / "noise_feedback_spectrum.dat", f, current / 2)
    # 10 nV per root hertz across 7.8 pF, folded from 2 kHz with the autozero's weight
    for name in ("autozero", "integrate"):
        write_spectrum(tmp_path / f"noise_{name}_spectrum.dat", f, np.full_like(f, 1e-8))
    parts, inband = noise.contributions(str(tmp_path))
    assert parts["electrodes"] == pytest.approx(14.64, rel=0.01)
    assert parts["feedback"] == pytest.approx(7.32, rel=0.01)
    folded = core.noise_rms(f, np.full_like(f, 1e-8), 2e3, fs=1e6)
    assert parts["autozero"] == pytest.approx(math.hypot(folded * 7.8e-12 / 0.6 * math.sqrt(4e-3),
                                                         inband["autozero"][0] * 1e-18) * 1e18, rel=1e-6)
    assert parts["integrate"] / parts["autozero"] == pytest.approx(10 / 7.8, rel=1e-6)
    (tmp_path / "noise_feedback_spectrum.dat").unlink()
    with pytest.raises(MeasError):
        noise.contributions(str(tmp_path))
    (tmp_path / "noise_feedback_spectrum.dat").write_text("1 2\n3 garbled\n")
    with pytest.raises(MeasError):
        noise.contributions(str(tmp_path))
