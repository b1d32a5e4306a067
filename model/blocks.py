"""Block simulations that set the model's Params at a corner, each block alone, one ngspice thread a run."""
import math
import os
import re
import sys


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# benches/ goes last, so that nothing in it can shadow a package of the root
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
if os.path.join(ROOT, "benches") not in sys.path:
    sys.path.append(os.path.join(ROOT, "benches"))

import modrun  # noqa: E402
import noise as noise_bench  # noqa: E402
import statebench  # noqa: E402
from meas import MeasError, core, trimstep  # noqa: E402
from model.loop import Params  # noqa: E402

FS_HZ, BW_HZ = 1e6, 2e3
PHASE_S = 470e-9          # usable part of a phase for settling
OTA_LOAD_PF = 4.0         # load of the OTA deck, each output
OTA2_LOAD_PF = 2.0        # integ2's phase-margin capacitors on each OTA2 output
TRIM_BIT = 4
MIM = "sky130_fd_pr__cap_mim_m3_1"


class BlockError(MeasError):
    pass


# reading ngspice logs

def figures(text, names):
    """{name: value} of 'name = value' lines; each name exactly once, each value finite."""
    out = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise BlockError(f"'{name} = ...' appears {len(found)} times in the log, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise BlockError(f"{name} = {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise BlockError(f"{name} = {value} is not finite")
        out[name] = value
    return out


def core_seconds(text):
    """ngspice's 'Total analysis time' of one log, which every deck here must print."""
    found = re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)", text)
    if not found:
        raise BlockError("no 'Total analysis time' in the log (rusage time missing or the run died)")
    return sum(float(v) for v in found)


# deck text

def head(title, vdd, vref, temp):
    lines = [f"* {title}", f".include {modrun.env('SIGNOFF_HEADER')}", f".include {modrun.env('SIGNOFF_NETLIST')}",
             f".param vdd={vdd} vref={vref}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    return "\n".join(lines) + "\n"


def body(path):
    """A bench deck without its title line."""
    with open(os.path.join(ROOT, path)) as f:
        text = f.read()
    return text.split("\n", 1)[1]


def before(text, marker, what):
    k = text.find(marker)
    if k < 0:
        raise BlockError(f"{what}: '{marker}' not found")
    return text[:k]


def subckt_caps(netlist_text, cell):
    """{(net, net): [(w, l), ...]} of the MIM capacitors in a cell, nets lower case and sorted."""
    m = re.search(rf"(?ims)^\.subckt {cell}\s.*?^\.ends", netlist_text)
    if not m:
        raise BlockError(f"no .subckt {cell} in the netlist")
    groups = {}
    for line in m.group(0).splitlines():
        parts = line.split()
        if len(parts) < 4 or parts[3].lower() != MIM:
            continue
        size = {k.lower(): float(v) for k, v in re.findall(r"(?i)\b([wl])\s*=\s*([\d.eE+-]+)", line)}
        if "w" not in size or "l" not in size:
            raise BlockError(f"{cell}: MIM without W and L: {line}")
        groups.setdefault(tuple(sorted((parts[1].lower(), parts[2].lower()))), []).append((size["w"], size["l"]))
    return groups


# the capacitors each parameter is made of: (cell, nets)
CAP_GROUPS = {
    "cint1_a": ("integ1", ("ca", "sa")), "cint1_b": ("integ1", ("cb", "sb")),
    "cs2_a": ("integ2", ("la", "ra")), "cs2_b": ("integ2", ("lb", "rb")),
    "cint2_a": ("integ2", ("outp", "xa")), "cint2_b": ("integ2", ("outn", "xb")),
    "cfb2_a": ("integ2", ("fa", "ta")), "cfb2_b": ("integ2", ("fb", "tb")),
}


def cap_units(netlist_text):
    """{group: [(w, l), ...]} for CAP_GROUPS; a group with no capacitor raises."""
    cells = {}
    out = {}
    for name, (cell, nets) in CAP_GROUPS.items():
        if cell not in cells:
            cells[cell] = subckt_caps(netlist_text, cell)
        units = cells[cell].get(tuple(sorted(nets)))
        if not units:
            raise BlockError(f"{cell}: no MIM between {nets[0]} and {nets[1]}")
        out[name] = units
    return out


def mim_deck(sizes, vdd, vref, temp):
    lines = [head("the kit's MIM at the corner: one unit of each size, by AC current", vdd, vref, temp)]
    for k, (w, l) in enumerate(sizes):
        lines += [f"xc{k} n{k} 0 {MIM} W={w:g} L={l:g} MF=1 m=1", f"vc{k} n{k} 0 dc 0 ac 1"]
    lines += [".control", "set num_threads=1", modrun.START_STAMP, "ac lin 1 1meg 1meg"]
    for k in range(len(sizes)):
        lines += [f"let c{k}_ff = abs(imag(i(vc{k})))/(2*pi*1e6)*1e15", f'echo "mim{k}_ff = $&c{k}_ff"']
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


# sensor imbalance of the second integ1 run, which weighs the electrodes' charge against Cint1
INTEG1_DC_PF = 0.2


# the ideal clocks of integ1_alone.sp, which the model's runs replace by the chip's phase generator:
# its gaps, early lead and steering edges move integ1's offset by -0.5 fF at tt against ideal 2 ns edges
IDEAL_CLOCKS = ("* phases: P1 2..490 ns", "* bench amplifiers in place of OTA1")
CLOCK_NODES = ("p1", "p1b", "p2", "p2b", "p1e", "p1eb", "s2p", "s2pb", "s2n", "s2nb", "rst", "rstb")
# a played-back clock strays from the recorded one by at most this between its points, volts
PWL_TOL_V = 1e-3
PWL_MIN_S = 1e-12
ALONE_OPTIONS = ".options reltol=1e-6 vntol=1e-10 abstol=1e-15 chgtol=1e-16 method=gear"


def integ1_text(clock_lines):
    """integ1_alone.sp up to its .endc, with clock_lines in place of its ideal clock sources."""
    text = before(body("benches/integ1_alone.sp"), ".endc", "integ1_alone.sp")
    a, b = (text.find(marker) for marker in IDEAL_CLOCKS)
    if not 0 <= a < b:
        raise BlockError("integ1_alone.sp: its clock sources have changed")
    return text[:a] + "\n".join(clock_lines) + "\n\n" + text[b:]


def clocks_deck(vdd, vref, temp):
    """integ1 clocked by the chip's phase generator at default tolerances, its clocks written out."""
    text = integ1_text([f".include {ROOT}/benches/lib/integ1_clocked.spice"])
    nodes = " ".join(f"v({n})" for n in CLOCK_NODES)
    saves = "save v(outp) v(outn) v(vref) v(vcm) v(vss)"
    tran = "tran 0.5n 11u"
    # the wrdata goes before the deck's measures, whose vectors p1 and p2 would stand for the nodes
    for old, new, what in ((ALONE_OPTIONS, ".options method=gear", "solver options have"),
                           (saves, f"{saves} {nodes}", "saved vectors have"),
                           (tran, f"{tran}\nwrdata model_clocks.dat {nodes}", "transient has")):
        if text.count(old) != 1:
            raise BlockError(f"integ1_alone.sp: its {what} changed")
        text = text.replace(old, new)
    extra = ["rusage time", ".endc", ".end", ""]
    return head("integ1 clocked by the phase generator: its clocks recorded", vdd, vref, temp) + text + "\n".join(extra)


def pwl_points(t, v, tol=PWL_TOL_V):
    """Indices of the points that keep a linear interpolation of (t, v) within tol of every sample."""
    keep = {0, len(t) - 1}
    stack = [(0, len(t) - 1)]
    while stack:
        i, j = stack.pop()
        if j - i < 2:
            continue
        line = v[i] + (v[j] - v[i]) * (t[i + 1:j] - t[i]) / (t[j] - t[i])
        err = abs(v[i + 1:j] - line)
        k = int(err.argmax())
        if err[k] > tol:
            m = i + 1 + k
            keep.add(m)
            stack += [(i, m), (m, j)]
    return sorted(keep)


def clock_sources(path):
    """PWL sources that play the recorded clocks back onto integ1's clock nodes."""
    import numpy as np
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise BlockError(f"the recorded clocks can't be read: {e}") from None
    if data.ndim != 2 or data.shape[1] != 2 * len(CLOCK_NODES) or len(data) < 100:
        raise BlockError(f"{path}: expected {len(CLOCK_NODES)} recorded clocks")
    lines = ["* the chip's phase generator's clocks, recorded at this corner (model_clocks) and played back"]
    for k, node in enumerate(CLOCK_NODES):
        t, v = data[:, 2 * k], data[:, 2 * k + 1]
        idx, last = [], -1.0
        for i in pwl_points(t, v):
            if t[i] - last >= PWL_MIN_S or i == 0:  # ngspice refuses PWL points closer than its least step
                idx.append(i)
                last = t[i]
        pairs = [f"{t[i]:.12g} {v[i]:.5g}" for i in idx]
        body = "\n".join("+ " + " ".join(pairs[n:n + 6]) for n in range(0, len(pairs), 6))
        lines.append(f"vk{node} {node} 0 pwl(\n{body} )")
    return lines


def integ1_deck(vdd, vref, temp, clock_lines, dc_pf=0.0):
    text = integ1_text(clock_lines)
    if dc_pf:
        # C1 = C4 = 2 pF + dC/4, C2 = C3 = 2 pF - dC/4, as the modulator's bench sensor
        sub = {"xe1 e1 pm vss electrode": 1, "xe2 e2 pm vss electrode": -1,
               "xe3 e3 pm vss electrode": -1, "xe4 e4 pm vss electrode": 1}
        for line, sign in sub.items():
            if text.count(line) != 1 or text.count("cs es pm 2p") != 1:
                raise BlockError("integ1_alone.sp: its sensor has changed")
            text = text.replace(line, f"{line} c={2 + sign * dc_pf / 4:.6g}p")
        text = text.replace(".subckt electrode e pm vss", ".subckt electrode e pm vss c=2p")
        text = text.replace("cs es pm 2p", "cs es pm {c}")
    extra = ["let blk_mean_a_mv = 1000*(up_a + down_a)/2", "let blk_mean_b_mv = 1000*(up_b + down_b)/2",
             "let blk_swing_v = vr - vs",
             'echo "integ1_ratio_a = $&ratio_a"', 'echo "integ1_ratio_b = $&ratio_b"',
             'echo "integ1_mean_a_mv = $&blk_mean_a_mv"', 'echo "integ1_mean_b_mv = $&blk_mean_b_mv"',
             'echo "integ1_swing_v = $&blk_swing_v"', "rusage time", ".endc", ".end", ""]
    return head("integ1 alone: Cfb1/Cint1 and the offset a cycle, by charge transfer", vdd, vref, temp) + text + "\n".join(extra)


def comparator_deck(vdd, vref, temp):
    """The comparator bench's offset search cut to seven steps (0.5 mV).

    Every step resets, and ngspice rebuilds the whole netlist each time: ~4.5 s of CPU a step at tt
    that 'Total analysis time' does not count. The offset hardly matters to the loop (see the tests).
    """
    text = before(body("benches/comparator.sp"), "* decision time", "comparator.sp")
    text, count = re.subn(r"(?m)^repeat 11$", "repeat 7", text)
    if count != 1:
        raise BlockError("comparator.sp: its search loop has changed")
    return head("comparator: input-referred offset by a binary search", vdd, vref, temp) + text + "rusage time\n.endc\n.end\n"


def trim_deck(vdd, vref, temp):
    """benches/trim_step.sp with codes 0 (warm-up), 0, +16, -16 and its record cut to four cycles."""
    text = body("benches/trim_step.sp")
    text, count = re.subn(r"(?m)^vt\d .*\n(\+.*\n)*", "", text)
    if count != 6:
        raise BlockError(f"trim_step.sp: {count} trim sources found, expected 6")
    sources = [f"vt{k} t{k}s 0 0" for k in range(6) if k not in (TRIM_BIT, 5)]
    sources.append(f"vt{TRIM_BIT} t{TRIM_BIT}s 0 pwl(0 0 1.995u 0 1.996u {{vdd}})")
    sources.append("vt5 t5s 0 pwl(0 0 2.995u 0 2.996u {vdd})")
    text, count = re.subn(r"(?m)^rt0 ", lambda m: "\n".join(sources) + "\n" + m.group(0), text, count=1)
    if count != 1:
        raise BlockError("trim_step.sp: no rt0 line to put the trim sources before")
    text, count = re.subn(r"(?m)^tran 1n 15u 0 5n$", "tran 1n 4u 0 5n", text)
    if count != 1:
        raise BlockError("trim_step.sp: its tran line has changed")
    text = text.replace("wrdata trim_step.dat", "wrdata trim_bit.dat")
    return head("trim array alone: the step of one bit in both signs", vdd, vref, temp) + text


TRIM_CODES = (0, 2 ** TRIM_BIT, -2 ** TRIM_BIT)


def ota_deck(vdd, vref, temp):
    """Both OTAs (10 and 5 uA) in the autozero connection with an offset vx in the loop.

    vx = -0.1 then +0.1 V gives the static gain, +-2 V drives the outputs into their limits, and the
    first step's 63 % time gives the closed-loop time constant at beta = 1.
    """
    lines = [head("ota alone at 10 and 5 uA: gain, output limits and time constant", vdd, vref, temp),
             ".options reltol=1e-5 vntol=1e-9 abstol=1e-14 method=gear",
             "vcmr vcmr 0 dc {vref/2}",
             "vp1 p1 0 pulse(0 {vdd} 2n 1n 1n 487n 1u)", "vp1b p1b 0 pulse({vdd} 0 2n 1n 1n 487n 1u)",
             "vp2 p2 0 pulse(0 {vdd} 502n 1n 1n 487n 1u)", "vp2b p2b 0 pulse({vdd} 0 502n 1n 1n 487n 1u)",
             "vx vx 0 pwl(0 -0.1 3u -0.1 3.001u 0.1 6u 0.1 6.001u 2 8u 2 8.001u -2)",
             "evh vh 0 vx 0 0.5"]
    for k, ib in ((1, "10u"), (2, "5u")):
        lines += [f"ib{k} vdd ib{k}s dc {ib}", f"rbw{k} ib{k}s ib{k} 1k",
                  f"ef{k}p inn{k} op{k} vh 0 1", f"ef{k}n on{k} inp{k} vh 0 1",
                  f"cl{k}p op{k} 0 {OTA_LOAD_PF}p", f"cl{k}n on{k} 0 {OTA_LOAD_PF}p",
                  f"x{k} vdd 0 inp{k} inn{k} op{k} on{k} ib{k} vcmr p1 p1b p2 p2b ota"]
    # start at the settled common mode: from the operating point the SC CMFB takes ~10 us to get there
    lines += ["vdd vdd 0 dc {vdd}",
              ".ic " + " ".join(f"v(op{k})={vref / 2:g} v(on{k})={vref / 2:g} v(x{k}.cmfb)=0.655 "
                                f"v(inn{k})={vref / 2 + 0.05:g} v(inp{k})={vref / 2 - 0.05:g}" for k in (1, 2)),
              ".control", "set num_threads=1", modrun.START_STAMP, "tran 2n 10u uic"]
    for k in (1, 2):
        lines += [f"let vod{k} = v(op{k}) - v(on{k})", f"let vid{k} = v(inp{k}) - v(inn{k})"]
        for ph, t in (("p1", 0.485), ("p2", 0.985)):
            for tag, base in (("a", 2), ("b", 5)):
                lines += [f"meas tran o{k}{ph}{tag} find vod{k} at={base + t}u",
                          f"meas tran i{k}{ph}{tag} find vid{k} at={base + t}u"]
            lines.append(f"let ota{k}_gain_{ph} = abs((o{k}{ph}b - o{k}{ph}a)/(i{k}{ph}b - i{k}{ph}a))")
            lines.append(f'echo "ota{k}_gain_{ph} = $&ota{k}_gain_{ph}"')
        lines += [f"meas tran hi{k} find vod{k} at=7.985u", f"meas tran lo{k} find vod{k} at=9.985u",
                  f"let ota{k}_swing_v = abs(hi{k})", f"let ota{k}_swing_n_v = abs(lo{k})",
                  f'echo "ota{k}_swing_pos_v = $&ota{k}_swing_v"', f'echo "ota{k}_swing_neg_v = $&ota{k}_swing_n_v"',
                  f"let tgt{k} = o{k}p1a + 0.632*(o{k}p1b - o{k}p1a)",
                  f"meas tran t63_{k} when vod{k}=$&tgt{k} cross=1 from=3u to=4u",
                  f"let ota{k}_tau_ns = (t63_{k} - 3.0005u)*1e9", f'echo "ota{k}_tau_ns = $&ota{k}_tau_ns"']
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


# figures from each block

def integ1_figures(f, fd, dc_pf):
    """(cint1_pf, cfb1_pf, offset_pf) of integ1 alone: Cint1 as the sensor sees it, the full scale and
    the input-referred offset, from runs at dC = 0 (f) and dC = dc_pf (fd).

    The slopes of each side (mV a cycle) with y = 1 and y = 0 differ by the feedback charge; their mean
    is what the switches leave plus the electrodes' charge, and v1 = OUTP - OUTN reads it through
    VSTEP / Cint1. The drawn cell's wiring adds to Cint1, so Cint1 is weighed against the sensor's
    own dC rather than taken from its MIM units.
    """
    ra, rb = f["integ1_ratio_a"], f["integ1_ratio_b"]
    if not (0 < ra < 0.2 and 0 < rb < 0.2):
        raise BlockError(f"Cfb1/Cint1 reads {ra:.5f} and {rb:.5f}: not a feedback ratio near 0.025")
    vstep = f["integ1_swing_v"] / 2
    if vstep <= 0.1:
        raise BlockError(f"integ1 bench swing {2 * vstep:.3f} V is too small")
    mean0 = (f["integ1_mean_b_mv"] - f["integ1_mean_a_mv"]) * 1e-3
    mean1 = (fd["integ1_mean_b_mv"] - fd["integ1_mean_a_mv"]) * 1e-3
    if not mean1 - mean0 > 0:
        raise BlockError(f"integ1 reads {1e3 * (mean1 - mean0):.4g} mV a cycle for +{dc_pf} pF: the input does not integrate")
    cint1 = vstep * dc_pf / (mean1 - mean0)
    if not 5 < cint1 < 20:
        raise BlockError(f"integ1's Cint1 reads {cint1:.3f} pF against the sensor: not a 10 pF integrator")
    return cint1, (ra + rb) * cint1, mean0 * cint1 / vstep


def ota_figures(f, k):
    """(gain, swing a side in V, time constant in s) of OTA k."""
    gain = min(f[f"ota{k}_gain_p1"], f[f"ota{k}_gain_p2"])
    swing = min(f[f"ota{k}_swing_pos_v"], f[f"ota{k}_swing_neg_v"]) / 2
    tau = f[f"ota{k}_tau_ns"] * 1e-9
    if not gain > 10:
        raise BlockError(f"OTA{k} gain {gain:.3g}: the OTA is not working")
    if not 0.05 < swing < 1.0:
        raise BlockError(f"OTA{k} swings {swing:.3f} V a side: not a plausible limit")
    if not 0 < tau < 200e-9:
        raise BlockError(f"OTA{k} time constant {tau * 1e9:.3g} ns is not plausible")
    return gain, swing, tau


def settled(tau_beta1, load_pf, beta):
    """Share of a step settled in a phase: the unity-feedback time constant scaled to the phase's load."""
    tau = tau_beta1 * load_pf / (OTA_LOAD_PF * beta)
    return 1.0 - math.exp(-PHASE_S / tau)


def noise_per_cycle_pf(folder, vdd, vref):
    """Input-referred rms a cycle (pF) and the in-band total (aF): an estimate, as the noise bench makes it."""
    text = open(modrun.env("SIGNOFF_NETLIST")).read()
    op = statebench.op_points(folder, vdd, vref, statebench.OP_NODES, tag="model_op")
    modrun.run_all(folder, noise_bench.decks(text, op, vdd, vref, prefix="model_noise"))
    parts, _ = noise_bench.contributions(folder)
    total_af = core.rss(parts)
    return total_af * 1e-6 * math.sqrt(FS_HZ / (2 * BW_HZ)), total_af, parts


def params(folder, vdd, vref, temp=None, noise=True, report=print):
    """Params of this corner's die at vdd, vref and temp (None: the header's temperature).

    noise=False gives the static model that static, trim and trim_search read: no noise runs, no
    comparator search, and ideal OTAs. At the OTAs' 4800 to 6200 V/V and full settling a static
    reading moves by under 0.01 fF, so the OTA runs are left to the model bench.
    """
    if noise and temp is not None:
        raise BlockError("noise runs at the header's temperature only (pass temp=None or noise=False)")
    netlist_text = open(modrun.env("SIGNOFF_NETLIST")).read()
    units = cap_units(netlist_text)
    sizes = sorted({u for group in units.values() for u in group})

    modrun.run(folder, "model_clocks", clocks_deck(vdd, vref, temp))
    clocks = clock_sources(os.path.join(folder, "model_clocks.dat"))
    decks = {"model_mim": mim_deck(sizes, vdd, vref, temp), "model_integ1": integ1_deck(vdd, vref, temp, clocks),
             "model_integ1_dc": integ1_deck(vdd, vref, temp, clocks, INTEG1_DC_PF),
             "model_trim": trim_deck(vdd, vref, temp)}
    # the comparator's offset is shaped by the loop (+-50 mV moves a static reading by under 0.35 fF),
    # so only the model bench's full parameter set runs its search
    if noise:
        decks["model_ota"] = ota_deck(vdd, vref, temp)
        decks["model_cmp"] = comparator_deck(vdd, vref, temp)
    logs = modrun.run_all(folder, decks)
    text = {tag: open(path).read() for tag, path in logs.items()}

    mim = figures(text["model_mim"], [f"mim{k}_ff" for k in range(len(sizes))])
    unit_pf = {s: mim[f"mim{k}_ff"] * 1e-3 for k, s in enumerate(sizes)}
    cap = {name: sum(unit_pf[u] for u in group) for name, group in units.items()}
    cint1_units = (cap["cint1_a"] + cap["cint1_b"]) / 2

    names = ["integ1_ratio_a", "integ1_ratio_b", "integ1_mean_a_mv", "integ1_mean_b_mv", "integ1_swing_v"]
    cint1, cfb1, offset_integ1 = integ1_figures(figures(text["model_integ1"], names),
                                                figures(text["model_integ1_dc"], names), INTEG1_DC_PF)

    t, q, vr, vc, vs = trimstep.read_run(os.path.join(folder, "trim_bit.dat"))
    caps, zero_ff = trimstep.code_caps(t, q, vr, vc, vs, TRIM_CODES)
    step_pos, step_neg = caps[1] / TRIM_CODES[1], caps[2] / TRIM_CODES[2]
    if not (4 < step_pos < 20 and 4 < step_neg < 20):
        raise BlockError(f"trim step reads {step_pos:.3f} / {step_neg:.3f} fF: not a 10 fF unit")

    if noise:
        f_ota = figures(text["model_ota"], [f"ota{k}_{n}" for k in (1, 2) for n in (
            "gain_p1", "gain_p2", "swing_pos_v", "swing_neg_v", "tau_ns")])
        gain1, swing1, tau1 = ota_figures(f_ota, 1)
        gain2, swing2, tau2 = ota_figures(f_ota, 2)
    cmp_mv = figures(text["model_cmp"], ["offset_mv"])["offset_mv"] if noise else 0.0

    cs2 = (cap["cs2_a"] + cap["cs2_b"]) / 2
    cint2 = (cap["cint2_a"] + cap["cint2_b"]) / 2
    csum1 = noise_bench.C_SA * 1e12
    beta1 = cint1 / (cint1 + csum1)
    beta2 = cint2 / (cint2 + cs2 + (cap["cfb2_a"] + cap["cfb2_b"]) / 4)
    if noise:
        settle1 = settled(tau1, cs2 + cint1 * csum1 / (cint1 + csum1), beta1)
        settle2 = settled(tau2, OTA2_LOAD_PF + cint2 * cs2 / (cint2 + cs2), beta2)
    else:
        gain1 = gain2 = swing1 = swing2 = math.inf
        settle1 = settle2 = 1.0

    noise_pf = 0.0
    if noise:
        noise_pf, total_af, parts = noise_per_cycle_pf(folder, vdd, vref)
        for n, v in parts.items():
            report(f"noise_{n}_af = {v:.3f}")
        report(f"noise_inband_af = {total_af:.3f}")
    logs_all = [os.path.join(folder, f) for f in os.listdir(folder) if f.startswith("model_") and f.endswith(".log")]
    seconds = sum(core_seconds(open(p).read()) for p in logs_all)

    p = Params(cint1_pf=cint1, cfb1_pf=cfb1, trim_step_pf=(step_pos + step_neg) / 2 * 1e-3, cs2_pf=cs2,
               cint2_pf=cint2, cfb2_pf=cap["cfb2_a"] + cap["cfb2_b"], csum1_pf=csum1, vstep_v=vref / 2,
               gain1=gain1, gain2=gain2, settle1=settle1, settle2=settle2,
               offset_pf=offset_integ1 - zero_ff * 1e-3, cmp_offset_v=cmp_mv * 1e-3,
               v1_limit_v=swing1, v2_limit_v=swing2, noise_pf=noise_pf)
    report(f"integ1_offset_ff = {offset_integ1 * 1e3:.4f}")
    report(f"cint1_units_pf = {cint1_units:.4f}")
    report(f"trim_zero_ff = {zero_ff:.4f}")
    report(f"trim_step_pos_ff = {step_pos:.4f}")
    report(f"trim_step_neg_ff = {step_neg:.4f}")
    if noise:
        report(f"ota1_tau_ns = {tau1 * 1e9:.3f}")
        report(f"ota2_tau_ns = {tau2 * 1e9:.3f}")
    report(f"blocks_core_s = {seconds:.2f}")
    return p
