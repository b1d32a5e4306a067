#!/usr/bin/env python3
"""cells/phases.sch and cells/phases.sym: the non-overlapping two-phase generator."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from xsch import Sheet  # noqa: E402

# Every nfet is 0.25 um long. At -40 C the 0.15 um nfet bin made each logic edge cost about three
# times the Newton iterations of the same gate at 27 C, and the phase generator's edges set the
# iteration count of the whole modulator; 0.25 um costs no more cold than warm.
LN = 0.25
LP = 0.15

sheet = Sheet(
    "phases",
    "phases: non-overlapping two-phase clock, early phases, aligned complements, strobe, window, steering",
    "PH1 = nor(CKB, F2) and PH2 = nor(CK, F1), where F is the buffered phase output delayed by a chain of "
    "long-channel inverters, so a phase starts only after the other has fallen and the gap follows the logic's "
    "speed. PHxD is PHx delayed by one long-channel stage: P follows PHxD and PE = and(PHx, PHxD), so PE falls "
    "ahead of P. LAT = nor(P1, PH1) rises after P1 falls and falls as PH1 starts. WIN = nor(CK, PH2) is high "
    "only in the P1-to-P2 gap, the comparator's decision window. S = PxD and Y (or YB).")

for name, direction in [("VDD", "inout"), ("VSS", "inout"), ("CLK", "in"), ("RSTN", "in"), ("Y", "in"),
                        ("YB", "in"), ("P1", "out"), ("P1B", "out"), ("P2", "out"), ("P2B", "out"),
                        ("P1E", "out"), ("P1EB", "out"), ("P2E", "out"), ("P2EB", "out"), ("LAT", "out"),
                        ("WIN", "out"), ("RST", "out"), ("RSTB", "out"), ("S1P", "out"), ("S1PB", "out"),
                        ("S1N", "out"), ("S1NB", "out"), ("S2P", "out"), ("S2PB", "out"), ("S2N", "out"),
                        ("S2NB", "out"), ("ST", "in"), ("STDIR", "in"), ("OPEN", "in"), ("STEN", "out"),
                        ("STENB", "out"), ("P14", "out"), ("P14B", "out"), ("P23", "out"), ("P23B", "out")]:
    sheet.port(name, direction)


def inv(name, a, y, wn, wp, note="", ln=LN, lp=LP):
    sheet.fet(f"M{name}n", "nfet_01v8", y, a, "VSS", wn, ln, note)
    sheet.fet(f"M{name}p", "pfet_01v8", y, a, "VDD", wp, lp)


def nor2(name, a, b, y, wn, wp, note=""):
    sheet.fet(f"M{name}na", "nfet_01v8", y, a, "VSS", wn, LN, note)
    sheet.fet(f"M{name}nb", "nfet_01v8", y, b, "VSS", wn, LN)
    sheet.fet(f"M{name}pa", "pfet_01v8", y, a, f"{name}_x", wp, LP)
    sheet.fet(f"M{name}pb", "pfet_01v8", f"{name}_x", b, "VDD", wp, LP)


def nand3(name, a, b, c, y, wn, wp, note=""):
    sheet.fet(f"M{name}na", "nfet_01v8", y, a, f"{name}_x", wn, LN, note)
    sheet.fet(f"M{name}nb", "nfet_01v8", f"{name}_x", b, f"{name}_y", wn, LN)
    sheet.fet(f"M{name}nc", "nfet_01v8", f"{name}_y", c, "VSS", wn, LN)
    sheet.fet(f"M{name}pa", "pfet_01v8", y, a, "VDD", wp, LP)
    sheet.fet(f"M{name}pb", "pfet_01v8", y, b, "VDD", wp, LP)
    sheet.fet(f"M{name}pc", "pfet_01v8", y, c, "VDD", wp, LP)


def gate(name, d, s, on_n, on_p):
    sheet.fet(f"M{name}n", "nfet_01v8", d, on_n, s, 0.42, LN)
    sheet.fet(f"M{name}p", "pfet_01v8", d, on_p, s, 0.42, LP)


def flop(name, d, q, qb, note):
    """Samples d on CLK falling: master open while CLK is high, slave while it is low; RST clears q."""
    gate(f"{name}t1", d, f"{name}_m1", "CK", "CKB")
    sheet.fet(f"M{name}m1", "nfet_01v8", f"{name}_m2", f"{name}_m1", "VSS", 0.42, LN, note)
    sheet.fet(f"M{name}m2", "nfet_01v8", f"{name}_m2", "RST", "VSS", 0.42, LN)
    sheet.fet(f"M{name}m3", "pfet_01v8", f"{name}_m2", f"{name}_m1", f"{name}_m3", 0.84, LP)
    sheet.fet(f"M{name}m4", "pfet_01v8", f"{name}_m3", "RST", "VDD", 0.84, LP)
    inv(f"{name}f1", f"{name}_m2", f"{name}_m4", 0.42, 0.42)
    gate(f"{name}t2", f"{name}_m4", f"{name}_m1", "CKB", "CK")
    gate(f"{name}t3", f"{name}_m2", f"{name}_s1", "CKB", "CK")
    sheet.fet(f"M{name}s1", "nfet_01v8", q, f"{name}_s1", "VSS", 0.42, LN)
    sheet.fet(f"M{name}s2", "nfet_01v8", q, "RST", "VSS", 0.42, LN)
    sheet.fet(f"M{name}s3", "pfet_01v8", q, f"{name}_s1", f"{name}_s3", 0.84, LP)
    sheet.fet(f"M{name}s4", "pfet_01v8", f"{name}_s3", "RST", "VDD", 0.84, LP)
    inv(f"{name}f2", q, qb, 0.42, 0.84)
    gate(f"{name}t4", qb, f"{name}_s1", "CK", "CKB")


def nand2(name, a, b, y, wn, wp, note=""):
    sheet.fet(f"M{name}na", "nfet_01v8", y, a, f"{name}_x", wn, LN, note)
    sheet.fet(f"M{name}nb", "nfet_01v8", f"{name}_x", b, "VSS", wn, LN)
    sheet.fet(f"M{name}pa", "pfet_01v8", y, a, "VDD", wp, LP)
    sheet.fet(f"M{name}pb", "pfet_01v8", y, b, "VDD", wp, LP)


sheet.section("clock input and cross-coupled NOR core")
inv("CK0", "CLK", "CKB", 0.42, 0.84, "clock input, small load on the pad")
inv("CK1", "CKB", "CK", 0.42, 0.84)
nor2("A1", "CKB", "F2", "PH1", 0.42, 1.0, "PH1 = CLK and not F2")
nor2("A2", "CK", "F1", "PH2", 0.42, 1.0, "PH2 = not CLK and not F1")

for k in (1, 2):
    other = 3 - k
    sheet.section(f"phase {k}: early-phase lead, drivers, gap delay")
    inv(f"DL{k}a", f"PH{k}", f"DL{k}_1", 0.42, 0.84,
        "lead: one 3.8 um stage, ~1.6 ns at ff_cold, ~3.5 ns at ss", ln=3.8, lp=3.8)
    inv(f"DL{k}b", f"DL{k}_1", f"PH{k}D", 0.84, 1.68, "squares the slow stage and drives the outputs")
    nand2(f"E{k}", f"PH{k}", f"PH{k}D", f"P{k}EB", 0.84, 1.0, f"P{k}EB: 28 fF of switch gates")
    inv(f"EO{k}", f"P{k}EB", f"P{k}E", 0.42, 1.0, f"P{k}E: 14 fF")
    inv(f"M{k}", f"PH{k}D", f"PN{k}", 0.6, 1.5, "predriver, fanout ~5")
    inv(f"O{k}", f"PN{k}", f"P{k}", 3, 7, f"P{k}: ~0.12 pF of switch gates, ~0.2 ns edges at ss_cold")
    inv(f"OB{k}", f"PH{k}D", f"P{k}B", 3, 7, f"P{k}B: one stage from PH{k}D, one predriver delay ahead of P{k}")
    for i in range(3):
        inv(f"DG{k}{i}", f"P{k}" if i == 0 else f"DG{k}_{i}", f"DG{k}_{i + 1}", 0.42, 0.84,
            "gap: three 2.6 um stages, ~5.5 ns at ff_cold, ~12 ns at ss" if i == 0 else "", ln=2.6, lp=2.6)
    inv(f"DG{k}3", f"DG{k}_3", f"F{k}", 0.42, 0.84, f"F{k} into the NOR of phase {other}")

sheet.section("strobe LAT = nor(P1, PH1) and decision window WIN = nor(CK, PH2)")
nor2("L0", "P1", "PH1", "LAT", 0.6, 2.0, "LAT: high from P1 falling to PH1 rising, ~10 fF in the comparator")
nor2("W0", "CK", "PH2", "WIN", 0.42, 1.0, "WIN: four gate inputs of the SR latch")

sheet.section("reset buffers RST = not RSTN, RSTB")
inv("R0", "RSTN", "RST", 0.42, 1.0, "RST: 8 fF")
inv("R1", "RST", "RSTB", 0.42, 1.0, "RSTB: 14 fF")

sheet.section("feedback steering: S1 in phase 1, S2 in phase 2, on Y (P) or YB (N)")
for k in (1, 2):
    for side, y in (("P", "Y"), ("N", "YB")):
        nand2(f"S{k}{side}", f"PH{k}D", y, f"S{k}{side}B", 0.42, 0.84, f"S{k}{side}B = not(PH{k}D and {y})")
        inv(f"S{k}{side}i", f"S{k}{side}B", f"S{k}{side}", 0.42, 0.84, "switch gates: 4..7 fF")

sheet.section("self-test: ST and STDIR sampled as CLK falls, cleared while RSTN is low")
flop("FS", "ST", "STEN", "STENB", "STEN enables the force-window timer from this P2 on")
flop("FD", "STDIR", "DIR", "DIRB", "DIR = 1 pulls towards E2 and E3")

sheet.section("self-test: electrode precharge pairs (E1, E4) and (E2, E3)")
nand3("H23", "OPEN", "STEN", "DIRB", "K23", 0.84, 0.42, "K23 low holds (E2, E3) off through the force window")
nand3("H14", "OPEN", "STEN", "DIR", "K14", 0.84, 0.42)
for pair in ("14", "23"):
    nand2(f"Q{pair}", "PH1D", f"K{pair}", f"P{pair}B", 0.84, 1.0,
          "one stage from PH1D like P1B, so the pair's switches open with P1's" if pair == "14" else "")
    inv(f"QO{pair}", f"P{pair}B", f"P{pair}", 0.42, 1.0, "one precharge gate: ~4 fF")

sheet.section("wire load estimates")
for net, femto in [("CK", 3), ("CKB", 3), ("PH1", 3), ("PH2", 3), ("PH1D", 5), ("PH2D", 5), ("F1", 3),
                   ("F2", 3), ("P1", 10), ("P1B", 10), ("P2", 10), ("P2B", 10), ("P1E", 5), ("P1EB", 5),
                   ("P2E", 5), ("P2EB", 5), ("LAT", 3), ("WIN", 3), ("RST", 3), ("RSTB", 3),
                   ("P14", 5), ("P14B", 5), ("P23", 5), ("P23B", 5), ("STEN", 3), ("OPEN", 3)]:
    sheet.wire(net, femto)

if __name__ == "__main__":
    sheet.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."), "cells/gen/phases.py")
