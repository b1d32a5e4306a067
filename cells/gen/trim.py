#!/usr/bin/env python3
"""cells/trim.sch and cells/trim.sym: the signed 6-bit MIM offset trim."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from xsch import Sheet  # noqa: E402

LN = 0.25  # as in phases: the 0.15 um nfet bin is slow to simulate cold
LP = 0.15
UNIT = 2.09  # um: 10.0 fF at tt with the kit's area and edge terms

sheet = Sheet(
    "trim",
    "trim: signed 6-bit MIM offset trim, 10 fF a step",
    "Units on SA, switched like an electrode. One shared plate node TP goes to VREF (positive code) or VSS "
    "(negative) in P1 and to VCM in P2; each bit's plates D follow TP through a static gate when the bit is set "
    "and sit at VCM through another when it is not, so an unselected unit keeps both plates still and only "
    "three switches move each cycle. Dummy units on SB keep the two summing nodes alike.")

for name, direction in [("VDD", "inout"), ("VSS", "inout"), ("VREF", "inout"), ("VCM", "inout"),
                        ("SA", "inout"), ("SB", "inout"), ("P1", "in"), ("P1B", "in"), ("P2", "in"), ("P2B", "in"),
                        ("TRIM0", "in"),
                        ("TRIM1", "in"), ("TRIM2", "in"), ("TRIM3", "in"), ("TRIM4", "in"), ("TRIM5", "in")]:
    sheet.port(name, direction)


def inv(name, a, y, wn, wp, note=""):
    sheet.fet(f"M{name}n", "nfet_01v8", y, a, "VSS", wn, LN, note)
    sheet.fet(f"M{name}p", "pfet_01v8", y, a, "VDD", wp, LP)


def tg(name, a, b, gate_n, gate_p, wn, wp, note=""):
    sheet.fet(f"M{name}n", "nfet_01v8_lvt", a, gate_n, b, wn, 0.15, note)
    sheet.fet(f"M{name}p", "pfet_01v8_lvt", a, gate_p, b, wp, 0.35)


sheet.section("code and phase decoding")
inv("SG", "TRIM5", "POS", 0.42, 0.84, "POS = 1 for a positive code (static)")
sheet.fet("MRGna", "nfet_01v8", "RG", "P1", "RG_x", 0.42, LN, "RG = nand(P1, POS): low pulls TP to VREF")
sheet.fet("MRGnb", "nfet_01v8", "RG_x", "POS", "VSS", 0.42, LN)
sheet.fet("MRGpa", "pfet_01v8", "RG", "P1", "VDD", 0.42, LP)
sheet.fet("MRGpb", "pfet_01v8", "RG", "POS", "VDD", 0.42, LP)
sheet.fet("MSGna", "nfet_01v8", "SG", "P1B", "VSS", 0.42, LN, "SG = nor(P1B, POS): high pulls TP to VSS")
sheet.fet("MSGnb", "nfet_01v8", "SG", "POS", "VSS", 0.42, LN)
sheet.fet("MSGpa", "pfet_01v8", "SG", "P1B", "SG_x", 0.84, LP)
sheet.fet("MSGpb", "pfet_01v8", "SG_x", "POS", "VDD", 0.84, LP)

sheet.section("shared plate node TP: 0.31 pF of units at full scale")
sheet.fet("MTR", "pfet_01v8", "TP", "RG", "VREF", 2, LP, "TP to VREF in P1: 2/0.15, tau < 2 ns at ss_cold")
sheet.fet("MTS", "nfet_01v8", "TP", "SG", "VSS", 1, LN, "TP to VSS in P1")
tg("TC", "TP", "VCM", "P2", "P2B", 1, 1, "TP to VCM in P2: lvt gate, no dead zone at 0.6 V")

for k in range(5):
    units = 2 ** k
    sheet.section(f"bit {k}: {units} unit{'s' if units > 1 else ''} of 10 fF, top plate on SA")
    inv(f"B{k}", f"TRIM{k}", f"TB{k}", 0.42, 0.84, f"TB{k} = not TRIM{k} (static)")
    wide = k >= 3
    tg(f"S{k}", "TP", f"D{k}", f"TRIM{k}", f"TB{k}", 1 if wide else 0.42, 2 if wide else 0.84,
       "select: D follows TP while the bit is set" + (" (wide for 80..160 fF)" if wide else ""))
    sheet.fet(f"MI{k}", "nfet_01v8_lvt", f"D{k}", f"TB{k}", "VCM", 0.42, 0.15,
              "idle: D held at VCM while the bit is clear; static, so one lvt nfet with a full gate drive")
    for u in range(units):
        sheet.mim(f"CT{k}_{u}", "SA", f"D{k}", UNIT, UNIT, "unit, separate instance for its own mismatch" if u == 0 else "")

sheet.section("dummy units on SB, bottom plates at VCM")
for u in range(31):
    sheet.mim(f"CD{u}", "SB", "VCM", UNIT, UNIT, "matches the SA array's 31 units" if u == 0 else "")

sheet.section("wire load estimates")
sheet.wire("TP", 8)
for k in range(5):
    sheet.wire(f"D{k}", 2 + k)

if __name__ == "__main__":
    sheet.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."), "cells/gen/trim.py")
