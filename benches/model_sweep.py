"""Bench `model`: block simulations at the corner, then SNDR and DR of the model from 2^16 cycles a point,
and its self-test response."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modrun  # noqa: E402
from meas import MeasError, core, spectrum  # noqa: E402
from model import blocks, loop, mechanics  # noqa: E402
import selftest  # noqa: E402

NBITS = 2 ** 16
FS_HZ, BW_HZ = 1e6, 2e3
SINE_HZ = 500.0
AMPS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -12, -6, -3, -2, -1)


def sweep(p, seed=1):
    """SNDR in dB at each amplitude of AMPS_DBFS (dBFS of the nominal 0.5 pF)."""
    f = spectrum.coherent_frequency(SINE_HZ, FS_HZ, NBITS)
    wave = np.sin(2 * np.pi * f / FS_HZ * np.arange(NBITS))
    out = []
    for a in AMPS_DBFS:
        bits = loop.simulate(p, core.FS_PF * 10 ** (a / 20) * wave, nbits=NBITS, seed=seed)
        out.append(spectrum.bitstream_sndr_db(bits, FS_HZ, f, BW_HZ))
    return f, out


def write_spectrum(path, bits, f_hi=100e3):
    """Hann-windowed spectrum of a bitstream read as +-1, in dBFS (a full-scale sine reads 0), to f_hi."""
    x = 2.0 * np.asarray(bits, dtype=float) - 1.0
    w = np.hanning(x.size)
    mag = 2 * np.abs(np.fft.rfft(x * w)) / w.sum()
    freq = np.fft.rfftfreq(x.size, 1 / FS_HZ)
    keep = (freq > 0) & (freq <= f_hi)
    np.savetxt(path, np.column_stack([freq[keep], 20 * np.log10(np.maximum(mag[keep], 1e-12))]), fmt="%.6g")


def main():
    folder = modrun.env("SIGNOFF_DIR")
    vdd = float(modrun.env("SIGNOFF_VDD"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    print("# model: the loop's equations with this corner's block parameters (noise from .noise, an estimate)")
    p = blocks.params(folder, vdd, vref)
    for line in p.lines():
        print(line)

    f, sndrs = sweep(p)
    print(f"# sine at {f:.2f} Hz (bin {round(f * NBITS / FS_HZ)} of {NBITS}), Hann window, band {BW_HZ:g} Hz")
    for a, s in zip(AMPS_DBFS, sndrs):
        print(f"sndr_at_{-a}dbfs_db = {s:.2f}")
    print(f"sndr_db = {max(sndrs):.2f}")
    print(f"sndr_peak_dbfs = {AMPS_DBFS[int(np.argmax(sndrs))]}")
    try:
        print(f"dr_db = {spectrum.dynamic_range_db(AMPS_DBFS, sndrs):.2f}")
    except MeasError as e:
        # the SNDRs stand; only the dynamic range, read off their small-signal part, is left unmeasured
        print(f"# dr_db not measured: {e}")
        print(f"model_sweep.py: dr_db not measured: {e}", file=sys.stderr)

    # the self-test on the bench sensor with mechanics, from this corner's force windows, read as
    # the selftest bench reads the transistors
    windows = mechanics.windows(folder, vdd, vref)
    plus, minus, response = mechanics.response(windows, vref / 2, read=lambda dc: loop.static_mean_pf(
        p, dc, 0, window_n=selftest.WINDOW_N, settle=selftest.SETTLE))
    for name in mechanics.WINDOW_NAMES:
        print(f"{name} = {windows[name]:.2f}")
    print(f"st_plus_ff = {plus:.3f}")
    print(f"st_minus_ff = {minus:.3f}")
    print(f"st_response_ff = {response:.3f}")

    # the peak point's spectrum, for the datasheet
    peak = AMPS_DBFS[int(np.argmax(sndrs))]
    wave = np.sin(2 * np.pi * f / FS_HZ * np.arange(NBITS))
    bits = loop.simulate(p, core.FS_PF * 10 ** (peak / 20) * wave, nbits=NBITS, seed=1)
    write_spectrum(os.path.join(folder, "model_spectrum.dat"), bits)
    return 0


if __name__ == "__main__":
    sys.exit(modrun.main_guard(main))
