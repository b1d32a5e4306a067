"""Bench `stsense`: the charge that the electrodes carry into P2, self-test on against off, and the net pull
of the electrodes' bias, rigid sensor."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modrun  # noqa: E402
from meas import modulator  # noqa: E402

IMBALANCE_PF = 0.21
# a code with three bits set, so the trim array switches against the mass node as on a trimmed die
CODE = 21
NBITS = 49
CLK_FALL = 10.5e-6
SAMPLES = 20
# ends of P1, 1 ns before CLK falls: ST off from 20.5 us, and on from 44.5 us
OFF_FROM = 20.5e-6
ON_FROM = 44.5e-6
# ST rises at 40.7 us and is sampled as CLK falls at 41.5 us; the first force window is the P1 of 42 us
T_ST = 40.7e-6

# Steps of at most 5 ns. The late pair's precharge closes far from the bench's breakpoints, and the
# trapezoidal steps of 50 ns that follow left its electrodes ringing by +-25 mV to the end of P1,
# a numerical artifact that read up to 100 fC off in single cycles (doc/failures.md).
MAX_STEP = 5e-9


def sample_times(start):
    return start + np.arange(SAMPLES) * modulator.PERIOD - 1e-9


def deck(vdd, vref, temp=None):
    drive = ["* self-test off, then on from the P2 of 41.5 us, pulling towards E1 and E4",
             f"Vst st 0 PWL(0 0 {T_ST:.7g} 0 {T_ST + 1e-9:.7g} {{vdd}})"]
    return modrun.deck("stsense", IMBALANCE_PF, CODE, NBITS, vdd, vref, temp=temp,
                       saves=("v(bs)",) + modulator.SENSE_NODES, drive=drive, max_step=MAX_STEP)


def main():
    folder = modrun.env("SIGNOFF_DIR")
    vdd = float(modrun.env("SIGNOFF_VDD"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    modrun.run(folder, "stsense", deck(vdd, vref))
    path = os.path.join(folder, "stsense_nodes.dat")
    off = modulator.carried_charge_fc(path, IMBALANCE_PF, sample_times(OFF_FROM))
    on = modulator.carried_charge_fc(path, IMBALANCE_PF, sample_times(ON_FROM))
    print(f"q_off_fc = {off.mean():.4f}")
    print(f"q_on_fc = {on.mean():.4f}")
    print(f"q_off_spread_fc = {np.ptp(off):.4f}")
    print(f"q_on_spread_fc = {np.ptp(on):.4f}")
    print(f"dq_fc = {abs(on.mean() - off.mean()):.4f}")

    # the net pull from the electrodes' own voltages, whole cycles from CLK rising
    v0 = vref / 2
    pull_off = modulator.pull_duty(path, v0, sample_times(OFF_FROM) + 1e-9 - 0.5e-6)
    pull_on = modulator.pull_duty(path, v0, sample_times(ON_FROM) + 1e-9 - 0.5e-6)
    print(f"pull_off = {pull_off.mean():.4f}")
    print(f"pull_duty = {pull_on.mean():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(modrun.main_guard(main))
