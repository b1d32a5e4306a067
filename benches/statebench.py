"""The modulator's analog network frozen in one clock state, for AC and .noise benches (ota1, ota2, noise)."""
import os
import re

import modrun

STATE_TIMES = {"p1": 25.45e-6, "p2": 25.95e-6}  # late in P1 (CLK high 25..25.5 us) and late in P2, 11 cycles after reset
HOLD = "1e15"  # henry


def phase_levels(state, vdd):
    """DC levels of every phase signal in a state, with y = 0 (the steering picks the 'y = 0' paths)."""
    hi, lo = vdd, 0.0
    p1 = state == "p1"
    lv = {
        "P1": hi if p1 else lo, "P1E": hi if p1 else lo, "P2": lo if p1 else hi, "P2E": lo if p1 else hi,
        "S1P": lo, "S1N": hi if p1 else lo, "S2P": lo, "S2N": lo if p1 else hi, "RST": lo, "LAT": lo if p1 else hi,
    }
    out = {}
    for k, v in lv.items():
        out[k] = v
        out[k + "B"] = hi - v
    out["WIN"] = lo
    return out


def op_points(folder, vdd, vref, nodes, tag="op"):
    """Run the whole modulator (dC = 0, code 0) to 26 us and read each node at the end of P1 and P2.

    Returns {state: {node: volts}}; nodes are hierarchical names such as 'xdut.sa'.
    """
    meas = []
    for st, t in STATE_TIMES.items():
        for k, n in enumerate(nodes):
            meas.append(f"meas tran {st}_{k} find v({n}) at={t:.6g}")
            meas.append(f'echo "OPV {st} {n} $&{st}_{k}"')
    text = modrun.deck(tag, 0.0, 0, 31, vdd, vref, saves=tuple(f"v({n})" for n in nodes))
    text = text.replace(f"wrdata {tag}_bs.dat v(bs)", "\n".join(meas))
    text = re.sub(r"(?m)^tran .*$", "tran 50n 26u", text)
    text = re.sub(rf"(?m)^wrdata {tag}_nodes\.dat .*$", "", text)
    log = modrun.run(folder, tag, text)
    vals = {st: {} for st in STATE_TIMES}
    for st, n, v in re.findall(r"(?m)^OPV (\w+) (\S+) (\S+)$", open(log).read()):
        vals[st][n] = float(v)
    for st in STATE_TIMES:
        missing = [n for n in nodes if n not in vals[st]]
        if missing:
            raise modrun.RunError(f"operating point: no value for {missing} in {st}")
    return vals


def subckt(netlist_text, name):
    m = re.search(rf"(?ims)^\.subckt {name}\s.*?^\.ends\b.*?$", netlist_text)
    if not m:
        raise modrun.RunError(f"no .subckt {name} in the netlist")
    return m.group(0)


def ota_copy(netlist_text, new_name, shift, cm_break=False):
    """The ota cell renamed, with its SC CMFB node copied at DC (bench-only, 1e15 H).

    cm_break: also open the common-mode feedback loop at the fold sinks' gates for Middlebrook's
    injection (Vzc from the gates 'cmfbg' to the sensing node 'cmfb', Izc into the gates; AC
    amplitudes from .params avc and aic).
    """
    body = subckt(netlist_text, "ota")
    gate = re.compile(r"(?im)^(X\S+ \S+ )cmfb( \S+ \S+ sky130_fd_pr__nfet)")
    if not gate.search(body):
        raise modrun.RunError("the ota cell has no NMOS with its gate on net 'cmfb' to hold")
    body = re.sub(r"(?i)^\.subckt ota\b", f".subckt {new_name}", body, count=1)
    hold = (f"* bench-only DC copy of the SC CMFB: cmfb follows the outputs' mean + {shift:.6g} V\n"
            f"Ebm bmid 0 vol='(v(OUTP)+v(OUTN))/2'\nVbsh bsh bmid {shift:.9g}\nLbcm cmfb bsh {HOLD}\n")
    if cm_break:
        body = gate.sub(r"\1cmfbg\2", body)
        hold += "* bench-only Middlebrook injection in the CMFB loop\nVzc cmfbg cmfb DC 0 AC {avc}\nIzc 0 cmfbg DC 0 AC {aic}\n"
    return re.sub(r"(?im)^\.ends.*$", hold + ".ends", body, count=1)


def integ1_copy(netlist_text, new_name, holds):
    """The integ1 cell renamed, with internal capacitor-only nets held (bench-only, 1e15 H): {net: volts}."""
    body = subckt(netlist_text, "integ1")
    body = re.sub(r"(?i)^\.subckt integ1\b", f".subckt {new_name}", body, count=1)
    lines = [f"* bench-only holds of capacitor-only nets at the transient's values"]
    for k, (net, v) in enumerate(holds.items()):
        lines += [f"Lbh{k} {net} bh{k} {HOLD}", f"Vbh{k} bh{k} 0 {v:.9g}"]
    return re.sub(r"(?im)^\.ends.*$", "\n".join(lines) + "\n.ends", body, count=1)


OP_NODES = ["xdut.sa", "xdut.sb", "xdut.xint1.ca", "xdut.xint1.cb", "xdut.xota1.cmfb", "xdut.out1p",
            "xdut.out1n", "xdut.xota2.cmfb", "xdut.out2p", "xdut.out2n"]


def network(netlist_text, state, op, vdd, vref, brk, inject, cm=False, gmin=None):
    """Deck body of the frozen network in `state` ('p1' or 'p2').

    brk: 'ota1' or 'ota2', the OTA whose outputs carry the Middlebrook injection sources Vzp/Vzn and
    Izp/Izn (AC amplitudes from .params avp avn aip ain); inject=False leaves them at 0 (for .noise).
    cm=True opens that OTA's common-mode feedback loop instead (ota_copy's cm_break).
    """
    v = op[state]
    sh1 = v["xdut.xota1.cmfb"] - (v["xdut.out1p"] + v["xdut.out1n"]) / 2
    sh2 = v["xdut.xota2.cmfb"] - (v["xdut.out2p"] + v["xdut.out2n"]) / 2
    out = [ota_copy(netlist_text, "ota_h1", sh1, cm and brk == "ota1"),
           ota_copy(netlist_text, "ota_h2", sh2, cm and brk == "ota2")]
    i1 = {"CA": v["xdut.xint1.ca"], "CB": v["xdut.xint1.cb"]} if state == "p1" else {}
    out.append(integ1_copy(netlist_text, "integ1_h", i1))
    # at ss_cold the held network's operating point for .noise needs more than 100 iterations and a
    # gmin of 1e-11 S (100 Gohm on every junction) for gmin stepping to finish; else it falls back to a
    # transient. The loop-gain runs keep the default gmin: 1e-11 S turns the P2 loop below a few Hz
    # at ff_cold, where the summing nodes' only DC path is leakage, and their sign check then stops
    out.append(".options itl1=500" + (f" gmin={gmin:g}" if gmin else ""))
    out += [f"Vdd vdd 0 {vdd}", f"Vref vref_s 0 {vref}", "Rref vref_s vref 5", "Cref vref 0 100n",
            "Vrstn rstn 0 {}".format(vdd)]
    for sig, lvl in phase_levels(state, vdd).items():
        out.append(f"V{sig} {sig} 0 {lvl}")
    for k in range(6):
        out.append(f"Vt{k} trim{k} 0 0")
    out += [
        "xbias vdd 0 iota1 iota2 ivcm bias",
        "xvcm vdd 0 vref ivcm pm vcm",
        "xs e1 e2 e3 e4 pm 0 sensor dc=0",
        "xint1 vdd 0 vref pm e1 e2 e3 e4 sa sb ga gb n1p n1n P1 P1B P2 P2B P1E P1EB S2P S2PB S2N S2NB RST RSTB P1 P1B P1 P1B integ1_h",
        "xota1 vdd 0 ga gb o1p o1n iota1 pm P1 P1B P2 P2B ota_h1",
        "xtrim vdd 0 vref pm sa sb P1 P1B P2 P2B trim0 trim1 trim2 trim3 trim4 trim5 trim",
        "xint2 vdd 0 vref pm n1p n1n xa xb n2p n2n P1 P1B P2 P2B P2E P2EB S1P S1PB S1N S1NB RST RSTB integ2",
        "xota2 vdd 0 xb xa o2p o2n iota2 pm P1 P1B P2 P2B ota_h2",
        "xcmp vdd 0 n2p n2n LAT rstn WIN y yb bs comparator",
        "Cbs bs 0 50f",
    ]
    for k in (1, 2):
        if brk == f"ota{k}" and not cm:
            amp = ("{avp}", "{avn}", "{aip}", "{ain}") if inject else ("0", "0", "0", "0")
            out += [f"Vzp n{k}p o{k}p DC 0 AC {amp[0]}", f"Vzn n{k}n o{k}n DC 0 AC {amp[1]}",
                    f"Izp 0 n{k}p DC 0 AC {amp[2]}", f"Izn 0 n{k}n DC 0 AC {amp[3]}"]
        else:
            out += [f"Vzp{k} n{k}p o{k}p 0", f"Vzn{k} n{k}n o{k}n 0"]
    out.append("* bench-only DC paths (1e15 H): OTA2's capacitive feedback copied at DC")
    out += [f"Lbx1 xa n2p {HOLD}", f"Lbx2 xb n2n {HOLD}"]
    if state == "p2":
        out.append("* P2: summing nodes held at the transient's values; OTA1's gates fed back at DC as in autozero")
        out += [f"Lbs1 sa bsa {HOLD}", f"Vbs1 bsa 0 {v['xdut.sa']:.9g}",
                f"Lbs2 sb bsb {HOLD}", f"Vbs2 bsb 0 {v['xdut.sb']:.9g}",
                f"Lbg1 ga n1n {HOLD}", f"Lbg2 gb n1p {HOLD}"]
    return "\n".join(out)


def check_operating_points(logs):
    """Fail on a run whose operating point fell back to a transient: its latches may sit anywhere."""
    for tag, path in logs.items():
        with open(path, errors="replace") as f:
            if "Transient op" in f.read():
                raise modrun.RunError(f"{tag}: the operating point fell back to a transient (see {path})")
