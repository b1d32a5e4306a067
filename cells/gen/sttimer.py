#!/usr/bin/env python3
"""cells/sttimer.sch and cells/sttimer.sym: the self-test's force-window timer."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from xsch import Sheet  # noqa: E402

LN = 0.25  # as in phases: the 0.15 um nfet bin is slow to simulate cold
LP = 0.15
LM = 4  # every mirror off the reference diode
UNIT = 9.8  # um: 200 fF at tt with the kit's area and edge terms
R_SEGMENTS, R_LENGTH = 4, 165

sheet = Sheet(
    "sttimer",
    "sttimer: self-test force window, a fixed fraction of P2 measured by one current on two MIM capacitors",
    "One current charges CA (3 units) through P2 after a reset in WIN, and CB (2 units) from the start of P1. "
    "The window ends when CB reaches CA's held voltage, at 2/3 of P2 plus the comparator's delay. OPEN is set by "
    "P2 and cleared by the comparator in P1 through a Schmitt trigger and an SR latch. The current is "
    "(VDD - Vsg)/R, so the held voltage follows the pair's headroom at low supply. EN low: the reference is cut, "
    "both capacitors are held at VSS, every gate output is static and OPEN is low. Units drawn A B A B A.")

for name, direction in [("VDD", "inout"), ("VSS", "inout"), ("EN", "in"), ("ENB", "in"), ("P1", "in"),
                        ("P2", "in"), ("WIN", "in"), ("OPEN", "out")]:
    sheet.port(name, direction)


def inv(name, a, y, wn, wp, note=""):
    sheet.fet(f"M{name}n", "nfet_01v8", y, a, "VSS", wn, LN, note)
    sheet.fet(f"M{name}p", "pfet_01v8", y, a, "VDD", wp, LP)


def nor2(name, a, b, y, wn, wp, note=""):
    sheet.fet(f"M{name}na", "nfet_01v8", y, a, "VSS", wn, LN, note)
    sheet.fet(f"M{name}nb", "nfet_01v8", y, b, "VSS", wn, LN)
    sheet.fet(f"M{name}pa", "pfet_01v8", y, a, f"{name}_x", wp, LP)
    sheet.fet(f"M{name}pb", "pfet_01v8", f"{name}_x", b, "VDD", wp, LP)


def nand2(name, a, b, y, wn, wp, note=""):
    sheet.fet(f"M{name}na", "nfet_01v8", y, a, f"{name}_x", wn, LN, note)
    sheet.fet(f"M{name}nb", "nfet_01v8", f"{name}_x", b, "VSS", wn, LN)
    sheet.fet(f"M{name}pa", "pfet_01v8", y, a, "VDD", wp, LP)
    sheet.fet(f"M{name}pb", "pfet_01v8", y, b, "VDD", wp, LP)


sheet.section("phase gating: every gate output stays put while EN is low")
nand2("G1", "P1", "EN", "P1N", 0.42, 0.84, "P1N: CB reset and O1 clamp, high outside P1")
inv("G1i", "P1N", "P1G", 0.42, 0.84, "P1G: CB charge switch")
nand2("G2", "P2", "EN", "P2N", 0.42, 0.84, "P2N: sets the latch, low in P2")
inv("G2i", "P2N", "P2G", 0.42, 0.84, "P2G: CA charge switch")
nor2("GW", "WIN", "ENB", "CARB", 0.42, 1.0)
inv("GWi", "CARB", "CAR", 0.42, 0.84, "CAR: CA reset, WIN or EN low")
nor2("GD", "P1G", "P2G", "DUMP", 0.42, 1.0, "DUMP: the current to VSS between phases, so X starts at 0 V")

sheet.section("reference: I = (VDD - Vsg) / R, 1.75 uA at tt")
sheet.fet("MPU", "pfet_01v8", "PB", "EN", "VDD", 0.42, LP, "PB to VDD while EN is low: every mirror off")
sheet.fet("MPD", "pfet_01v8_lvt", "PB", "PB", "VDD", 8, LM,
          "reference diode, lvt for headroom at 1.62 V; its ratio to MPR cancels, L = 2 keeps VA's spread small")
for k in range(R_SEGMENTS):
    sheet.res(f"R{k}", "PB" if k == 0 else f"NR{k}", f"NR{k + 1}", 0.35, R_LENGTH,
              f"{R_SEGMENTS} x {R_LENGTH}/0.35, 650 kohm: sets VA, not the window" if k == 0 else "")
sheet.fet("MEN", "nfet_01v8", f"NR{R_SEGMENTS}", "EN", "VSS", 0.42, 1, "cuts the reference; ~2 % of R")

sheet.section("ramp current, steered to CA in P2, CB in P1 and VSS between")
sheet.fet("MPR", "pfet_01v8_lvt", "X", "PB", "VDD", 3.2, LM,
          "ramp source, 0.4 of the diode: VA 0.38 V at ss_cold to 0.92 V at ff_cold. Both ramps follow the same "
          "I(V), so its output resistance cancels")
sheet.fet("MSA", "nfet_01v8", "VA", "P2G", "X", 0.42, LN, "to CA in P2")
sheet.fet("MSB", "nfet_01v8", "VB", "P1G", "X", 0.42, LN, "to CB in P1")
sheet.fet("MSD", "nfet_01v8", "X", "DUMP", "VSS", 0.42, LN, "to VSS in the gaps")
sheet.fet("MRA", "nfet_01v8", "VA", "CAR", "VSS", 2, LN, "CA reset: 0.6 pF in a 6 ns WIN needs tau < 1 ns")
sheet.fet("MRB", "nfet_01v8", "VB", "P1N", "VSS", 0.42, LN, "CB reset, all through P2 and the gaps")

sheet.section("timing capacitors: 3 units on VA, 2 on VB, drawn A B A B A")
for u in range(3):
    sheet.mim(f"CA{u}", "VA", "VSS", UNIT, UNIT, "unit, its own instance for its own mismatch" if u == 0 else "")
for u in range(2):
    sheet.mim(f"CB{u}", "VB", "VSS", UNIT, UNIT)

sheet.section("comparator: lvt PMOS pair, NMOS mirror, common-source second stage")
sheet.fet("MPT", "pfet_01v8_lvt", "TS", "PB", "VDD", 12, LM, "tail 2.6 uA at tt: the delay falls as 1/sqrt(gm)")
sheet.fet("MIA", "pfet_01v8_lvt", "O1", "VA", "TS", 8, 1,
          "pair 8/1 lvt: 7 ns sigma of window at ss_cold; 16/1 cut that by a fifth and added 6 ns of delay")
sheet.fet("MIB", "pfet_01v8_lvt", "DB", "VB", "TS", 8, 1)
sheet.fet("MLB", "nfet_01v8_lvt", "DB", "DB", "VSS", 2, 2,
          "lvt mirror, DB ~0.6 V, so MIB stays saturated from VB = 0 and its gate stays off CB")
sheet.fet("MLA", "nfet_01v8_lvt", "O1", "DB", "VSS", 2, 2, "O1 rises as VB passes VA")
sheet.fet("MCL", "nfet_01v8", "O1", "P1N", "VSS", 0.42, LN,
          "holds O1 low outside P1, so the stages after it move once a cycle")
sheet.fet("MN2", "nfet_01v8_lvt", "O2", "O1", "VSS", 0.42, 0.5, "second stage: O2 falls hard at the crossing")
sheet.fet("MPL", "pfet_01v8_lvt", "O2", "PB", "VDD", 2, LM, "second-stage load 0.44 uA")
sheet.fet("MPO", "pfet_01v8", "O2", "EN", "VDD", 0.42, LP, "holds O2 high while EN is low")

sheet.section("Schmitt trigger: the comparator's edge becomes a logic edge")
sheet.fet("MSTn1", "nfet_01v8", "ST_n", "O2", "VSS", 0.42, LN, "inverting Schmitt, CR high once VB passes VA")
sheet.fet("MSTn2", "nfet_01v8", "CR", "O2", "ST_n", 0.42, LN)
sheet.fet("MSTnf", "nfet_01v8", "VDD", "CR", "ST_n", 0.42, LN, "hysteresis")
sheet.fet("MSTp1", "pfet_01v8", "ST_p", "O2", "VDD", 0.84, LP)
sheet.fet("MSTp2", "pfet_01v8", "CR", "O2", "ST_p", 0.84, LP)
sheet.fet("MSTpf", "pfet_01v8", "VSS", "CR", "ST_p", 0.42, LP, "hysteresis")

sheet.section("SR latch: set in P2, cleared by the crossing in P1 or by EN low")
sheet.fet("MRSna", "nfet_01v8", "RB", "CR", "RS_n", 0.42, LN, "RB = not(CR and P1 or ENB)")
sheet.fet("MRSnb", "nfet_01v8", "RS_n", "P1", "VSS", 0.42, LN)
sheet.fet("MRSnc", "nfet_01v8", "RB", "ENB", "VSS", 0.42, LN)
sheet.fet("MRSpc", "pfet_01v8", "RS_p", "ENB", "VDD", 0.84, LP)
sheet.fet("MRSpa", "pfet_01v8", "RB", "CR", "RS_p", 0.84, LP)
sheet.fet("MRSpb", "pfet_01v8", "RB", "P1", "RS_p", 0.84, LP)
nand2("QS", "P2N", "QB", "Q", 0.42, 0.84, "Q = nand(P2N, QB)")
nand2("QR", "RB", "Q", "QB", 0.42, 0.84, "QB = nand(RB, Q)")
inv("OB", "QB", "OPEN", 0.84, 1.68, "OPEN: ~10 fF of gate inputs")

sheet.section("wire load estimates")
for net, femto in [("VA", 5), ("VB", 5), ("X", 3), ("PB", 5), ("O1", 2), ("O2", 2), ("CR", 2), ("RB", 2),
                   ("P1N", 3), ("P1G", 3), ("P2N", 3), ("P2G", 3), ("CAR", 3), ("DUMP", 2), ("OPEN", 5)]:
    sheet.wire(net, femto)

if __name__ == "__main__":
    sheet.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."), "cells/gen/sttimer.py")
