"""Benches `ota1` and `ota2`: each OTA's differential and common-mode loop gain with its real network.

    python3 benches/ota_loop.py ota1|ota2
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modrun  # noqa: E402
import statebench  # noqa: E402
from meas import core  # noqa: E402


def ac_deck(netlist_text, state, op, vdd, vref, which, mode, tag):
    k = which[-1]
    cm = mode == "cm"
    net = statebench.network(netlist_text, state, op, vdd, vref, which, True, cm)
    if cm:  # the CMFB loop, opened at the fold sinks' gates inside the OTA
        params = "avc=1 aic=0"
        vo, vn, io = f"v(x{which}.cmfb)", f"v(x{which}.cmfbg)", f"i(v.x{which}.vzc)"
        swap = ["alterparam avc=0", "alterparam aic=1"]
    else:  # the differential loop, opened at the OTA's outputs
        params = "avp=0.5 avn=-0.5 aip=0 ain=0"
        vo, vn, io = f"v(o{k}p) - v(o{k}n)", f"v(n{k}p) - v(n{k}n)", "i(vzp) - i(vzn)"
        swap = ["alterparam avp=0", "alterparam avn=0", "alterparam aip=0.5", "alterparam ain=-0.5"]
    return "\n".join([
        f"* {which} loop gain, {mode}, state {state}",
        f".include {modrun.env('SIGNOFF_HEADER')}",
        f".include {modrun.env('SIGNOFF_NETLIST')}",
        f".include {modrun.ROOT}/benches/lib/sensor.spice",
        f".param vdd={vdd} vref={vref} avp=0 avn=0 aip=0 ain=0 avc=0 aic=0",
        f".param {params}",
        net,
        ".control",
        "set num_threads=1",
        modrun.START_STAMP,
        "ac dec 20 1 10e9",
        f"let vo = {vo}",
        f"let vn = {vn}",
        "let tv = -vo/vn",
        *swap,
        "reset",
        "ac dec 20 1 10e9",
        f"let io = {io}",
        "let ti = io/(1 - io)",
        "let tvv = ac1.tv",
        "let t = (tvv*ti - 1)/(tvv + ti + 2)",
        f"wrdata {tag}.dat real(t) imag(t)",
        "rusage time",
        ".endc",
        ".end",
        "",
    ])


def main():
    which = sys.argv[1] if len(sys.argv) > 1 else ""
    if which not in ("ota1", "ota2"):
        raise modrun.RunError("usage: ota_loop.py ota1|ota2")
    folder = modrun.env("SIGNOFF_DIR")
    vdd = float(modrun.env("SIGNOFF_VDD"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    netlist_text = open(modrun.env("SIGNOFF_NETLIST")).read()
    op = statebench.op_points(folder, vdd, vref, statebench.OP_NODES)
    jobs = {f"{which}_{st}_{mode}": ac_deck(netlist_text, st, op, vdd, vref, which, mode, f"{which}_{st}_{mode}")
            for st in ("p1", "p2") for mode in ("dm", "cm")}
    statebench.check_operating_points(modrun.run_all(folder, jobs))
    pms = {"dm": [], "cm": []}
    for tag in jobs:
        f, (re_, im) = core.read_wrdata(os.path.join(folder, f"{tag}.dat"), 2)
        pm, fu, a0 = core.phase_margin(f, re_, im)
        print(f"# {tag}: unity {fu / 1e6:.3f} MHz, |T(1 Hz)| {a0:.2f} dB")
        print(f"pm_{tag.split('_', 1)[1]} = {pm:.2f}")
        pms[tag.rsplit("_", 1)[1]].append(pm)
        if tag.endswith("p1_dm"):
            print(f"gain_db = {a0:.2f}")
    print(f"pm_deg = {core.worst(pms['dm'], 'min'):.2f}")
    print(f"cm_pm_deg = {core.worst(pms['cm'], 'min'):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(modrun.main_guard(main))
