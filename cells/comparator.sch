v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: PMOS-input StrongARM latch (no preamp), NAND/AOI SR latch with async reset, BS buffer} -600 -400 0 0 0.4 0.4 {}
T {every nfet is 0.25 um long: at -40 C the 0.15 um bin tripled the Newton iterations of each edge (see phases)} -600 -370 0 0 0.2 0.2 {}
T {LAT low: tail off, P/Q/OA/OB held at VSS (reset, no current). LAT high: tail on, the side whose input is lower charges first; OB wins (goes high) when V(INP) > V(INN). PMOS input: VCM 0.6 V leaves VSG about 0.95 V at VDD 1.62 V, an NMOS pair would sit near threshold at ss_cold.} -600 -340 0 0 0.2 0.2 {}
T {strobe} -100 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MLIn L=0.25 W=1.67 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=LATB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=LAT}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {LATB drives tail + 4 resets (~14 fF); 1.67/2.5 gives ~0.1 ns edges} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MLIp L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 30 0 1 {name=l5 lab=LATB}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=LAT}
C {lab_pin.sym} 360 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=VDD}
T {LATB drives tail + 4 resets (~14 fF); 1.67/2.5 gives ~0.1 ns edges} 380 40 0 0 0.15 0.15 {}
T {StrongARM core} -100 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MT L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=LATB}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=VDD}
T {tail switch: W=4 vs the 40/0.8 pair keeps pair Vov low (offset) with 2.3 ns decision at ss_cold, 1 mV} 40 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 260 0 0 {name=M1 L=0.8 W=40.0 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 290 0 1 {name=l13 lab=P}
C {lab_pin.sym} 320 260 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 360 230 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 360 260 0 1 {name=l16 lab=VDD}
T {input pair: lvt (|Vt| 0.55 V at ss_cold) for VCM 0.6 at VDD 1.62; 40/0.8 (32 um2, low Vov vs tail) gives offset sigma ~2.4 mV} 380 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 260 0 0 {name=M2 L=0.8 W=40.0 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 290 0 1 {name=l17 lab=Q}
C {lab_pin.sym} 660 260 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 700 230 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 700 260 0 1 {name=l20 lab=VDD}
T {input pair, matched to M1 (separate instance, common-centroid in layout)} 720 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 260 0 0 {name=M3 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 290 0 1 {name=l21 lab=OA}
C {lab_pin.sym} 1000 260 0 0 {name=l22 lab=OB}
C {lab_pin.sym} 1040 230 0 1 {name=l23 lab=P}
C {lab_pin.sym} 1040 260 0 1 {name=l24 lab=VDD}
T {cross-coupled pfet: W=2 regenerates in <1 ns at ss_cold; drawn matched to M4} 1060 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 260 0 0 {name=M4 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 290 0 1 {name=l25 lab=OB}
C {lab_pin.sym} 1340 260 0 0 {name=l26 lab=OA}
C {lab_pin.sym} 1380 230 0 1 {name=l27 lab=Q}
C {lab_pin.sym} 1380 260 0 1 {name=l28 lab=VDD}
T {cross-coupled pfet, matched to M3} 1400 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 260 0 0 {name=M5 L=0.25 W=1.67 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l29 lab=OA}
C {lab_pin.sym} 1680 260 0 0 {name=l30 lab=OB}
C {lab_pin.sym} 1720 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1720 260 0 1 {name=l32 lab=VSS}
T {cross-coupled nfet: 1.67/0.25, latch gm with the pfets; matched to M6} 1740 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 260 0 0 {name=M6 L=0.25 W=1.67 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 230 0 1 {name=l33 lab=OB}
C {lab_pin.sym} 2020 260 0 0 {name=l34 lab=OA}
C {lab_pin.sym} 2060 290 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2060 260 0 1 {name=l36 lab=VSS}
T {cross-coupled nfet, matched to M5} 2080 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 260 0 0 {name=M7 L=0.25 W=0.83 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 230 0 1 {name=l37 lab=P}
C {lab_pin.sym} 2360 260 0 0 {name=l38 lab=LATB}
C {lab_pin.sym} 2400 290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2400 260 0 1 {name=l40 lab=VSS}
T {reset P to VSS in 1 ns period; small to keep P/Q cap low} 2420 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M8 L=0.25 W=0.83 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l41 lab=Q}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=LATB}
C {lab_pin.sym} 20 550 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l44 lab=VSS}
T {reset Q, matched to M7} 40 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 520 0 0 {name=M9 L=0.25 W=0.83 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 490 0 1 {name=l45 lab=OA}
C {lab_pin.sym} 320 520 0 0 {name=l46 lab=LATB}
C {lab_pin.sym} 360 550 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 360 520 0 1 {name=l48 lab=VSS}
T {reset OA to VSS} 380 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 520 0 0 {name=M10 L=0.25 W=0.83 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 490 0 1 {name=l49 lab=OB}
C {lab_pin.sym} 660 520 0 0 {name=l50 lab=LATB}
C {lab_pin.sym} 700 550 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 700 520 0 1 {name=l52 lab=VSS}
T {reset OB, matched to M9} 720 560 0 0 0.15 0.15 {}
T {equal buffers on OA/OB (equal load on both latch outputs)} -100 670 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MBAn L=0.25 W=1.67 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l53 lab=RN}
C {lab_pin.sym} -20 780 0 0 {name=l54 lab=OA}
C {lab_pin.sym} 20 810 0 1 {name=l55 lab=RNX}
C {lab_pin.sym} 20 780 0 1 {name=l56 lab=VSS}
T {RN = NAND3(OA, LAT, WIN): low = decided INP<INN, only in the decision window (W=1.67: 3-stack)} 40 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 780 0 0 {name=MBAp L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 810 0 1 {name=l57 lab=RN}
C {lab_pin.sym} 320 780 0 0 {name=l58 lab=OA}
C {lab_pin.sym} 360 750 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 360 780 0 1 {name=l60 lab=VDD}
T {RN low = decided INP<INN; min size, same as on OB} 380 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 780 0 0 {name=MBBn L=0.25 W=1.67 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 750 0 1 {name=l61 lab=SN}
C {lab_pin.sym} 660 780 0 0 {name=l62 lab=OB}
C {lab_pin.sym} 700 810 0 1 {name=l63 lab=SNX}
C {lab_pin.sym} 700 780 0 1 {name=l64 lab=VSS}
T {SN = NAND3(OB, LAT, WIN): low = decided INP>INN, only in the decision window (W=1.67: 3-stack)} 720 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 780 0 0 {name=MBBp L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 810 0 1 {name=l65 lab=SN}
C {lab_pin.sym} 1000 780 0 0 {name=l66 lab=OB}
C {lab_pin.sym} 1040 750 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1040 780 0 1 {name=l68 lab=VDD}
T {SN low = decided INP>INN; min size, same as on OA} 1060 820 0 0 0.15 0.15 {}
T {SR latch with async reset: Y = not(SN*YB + RST), YB = not(RN*Y*RSTN)} -100 930 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MBAg L=0.25 W=1.67 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=lga0 lab=RNX}
C {lab_pin.sym} -20 1200 0 0 {name=lga1 lab=LAT}
C {lab_pin.sym} 20 1230 0 1 {name=lga2 lab=RNW}
C {lab_pin.sym} 20 1200 0 1 {name=lga3 lab=VSS}
T {MBAg: LAT foot of the RN NAND: RN is held high while LAT is low, before LATB resets OA/OB} 40 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1200 0 0 {name=MBAq L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1230 0 1 {name=lgb0 lab=RN}
C {lab_pin.sym} 320 1200 0 0 {name=lgb1 lab=LAT}
C {lab_pin.sym} 360 1170 0 1 {name=lgb2 lab=VDD}
C {lab_pin.sym} 360 1200 0 1 {name=lgb3 lab=VDD}
T {MBAq: pulls RN high when LAT is low} 380 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1200 0 0 {name=MBBg L=0.25 W=1.67 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1170 0 1 {name=lgc0 lab=SNX}
C {lab_pin.sym} 660 1200 0 0 {name=lgc1 lab=LAT}
C {lab_pin.sym} 700 1230 0 1 {name=lgc2 lab=SNW}
C {lab_pin.sym} 700 1200 0 1 {name=lgc3 lab=VSS}
T {MBBg: LAT foot of the SN NAND, as MBAg} 720 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1200 0 0 {name=MBBq L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1230 0 1 {name=lgd0 lab=SN}
C {lab_pin.sym} 1000 1200 0 0 {name=lgd1 lab=LAT}
C {lab_pin.sym} 1040 1170 0 1 {name=lgd2 lab=VDD}
C {lab_pin.sym} 1040 1200 0 1 {name=lgd3 lab=VDD}
T {MBBq: pulls SN high when LAT is low} 1060 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MBAw L=0.25 W=1.67 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=lwa0 lab=RNW}
C {lab_pin.sym} -20 1400 0 0 {name=lwa1 lab=WIN}
C {lab_pin.sym} 20 1430 0 1 {name=lwa2 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=lwa3 lab=VSS}
T {MBAw: WIN foot of the RN NAND3} 40 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1400 0 0 {name=MBAx L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1430 0 1 {name=lwb0 lab=RN}
C {lab_pin.sym} 320 1400 0 0 {name=lwb1 lab=WIN}
C {lab_pin.sym} 360 1370 0 1 {name=lwb2 lab=VDD}
C {lab_pin.sym} 360 1400 0 1 {name=lwb3 lab=VDD}
T {MBAx: pulls RN high once the window has closed} 380 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1400 0 0 {name=MBBw L=0.25 W=1.67 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1370 0 1 {name=lwc0 lab=SNW}
C {lab_pin.sym} 660 1400 0 0 {name=lwc1 lab=WIN}
C {lab_pin.sym} 700 1430 0 1 {name=lwc2 lab=VSS}
C {lab_pin.sym} 700 1400 0 1 {name=lwc3 lab=VSS}
T {MBBw: WIN foot of the SN NAND3} 720 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1400 0 0 {name=MBBx L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1430 0 1 {name=lwd0 lab=SN}
C {lab_pin.sym} 1000 1400 0 0 {name=lwd1 lab=WIN}
C {lab_pin.sym} 1040 1370 0 1 {name=lwd2 lab=VDD}
C {lab_pin.sym} 1040 1400 0 1 {name=lwd3 lab=VDD}
T {MBBx: pulls SN high once the window has closed} 1060 1440 0 0 0.15 0.15 {}
T {Decision window: RN and SN can set the SR latch only while LAT is high and WIN (from the phase generator, high only in the P1-to-P2 gap) is high, so neither the latch reset nor any later disturbance of the regenerated latch reaches Y} -100 1700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MRIn L=0.25 W=0.83 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l69 lab=RST}
C {lab_pin.sym} -20 1040 0 0 {name=l70 lab=RSTN}
C {lab_pin.sym} 20 1070 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l72 lab=VSS}
T {RST = not RSTN for the AOI} 40 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1040 0 0 {name=MRIp L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1070 0 1 {name=l73 lab=RST}
C {lab_pin.sym} 320 1040 0 0 {name=l74 lab=RSTN}
C {lab_pin.sym} 360 1010 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 360 1040 0 1 {name=l76 lab=VDD}
T {RST = not RSTN for the AOI} 380 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1040 0 0 {name=MAYna L=0.25 W=1.67 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1010 0 1 {name=l77 lab=Y}
C {lab_pin.sym} 660 1040 0 0 {name=l78 lab=SN}
C {lab_pin.sym} 700 1070 0 1 {name=l79 lab=AY_x}
C {lab_pin.sym} 700 1040 0 1 {name=l80 lab=VSS}
T {Y gate: drives 20 fF steering load + BS; ~0.2 ns at ss_cold} 720 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1040 0 0 {name=MAYnb L=0.25 W=1.67 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1010 0 1 {name=l81 lab=AY_x}
C {lab_pin.sym} 1000 1040 0 0 {name=l82 lab=YB}
C {lab_pin.sym} 1040 1070 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1040 1040 0 1 {name=l84 lab=VSS}
T {Y gate: drives 20 fF steering load + BS; ~0.2 ns at ss_cold} 1060 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1040 0 0 {name=MAYnc L=0.25 W=0.83 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1010 0 1 {name=l85 lab=Y}
C {lab_pin.sym} 1340 1040 0 0 {name=l86 lab=RST}
C {lab_pin.sym} 1380 1070 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1380 1040 0 1 {name=l88 lab=VSS}
T {Y gate: drives 20 fF steering load + BS; ~0.2 ns at ss_cold} 1400 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1040 0 0 {name=MAYpc L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1070 0 1 {name=l89 lab=AY_xp}
C {lab_pin.sym} 1680 1040 0 0 {name=l90 lab=RST}
C {lab_pin.sym} 1720 1010 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1720 1040 0 1 {name=l92 lab=VDD}
T {Y gate: drives 20 fF steering load + BS; ~0.2 ns at ss_cold} 1740 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 1040 0 0 {name=MAYpa L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 1070 0 1 {name=l93 lab=Y}
C {lab_pin.sym} 2020 1040 0 0 {name=l94 lab=SN}
C {lab_pin.sym} 2060 1010 0 1 {name=l95 lab=AY_xp}
C {lab_pin.sym} 2060 1040 0 1 {name=l96 lab=VDD}
T {Y gate: drives 20 fF steering load + BS; ~0.2 ns at ss_cold} 2080 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 1040 0 0 {name=MAYpb L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 1070 0 1 {name=l97 lab=Y}
C {lab_pin.sym} 2360 1040 0 0 {name=l98 lab=YB}
C {lab_pin.sym} 2400 1010 0 1 {name=l99 lab=AY_xp}
C {lab_pin.sym} 2400 1040 0 1 {name=l100 lab=VDD}
T {Y gate: drives 20 fF steering load + BS; ~0.2 ns at ss_cold} 2420 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNYBna L=0.25 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l101 lab=YB}
C {lab_pin.sym} -20 1300 0 0 {name=l102 lab=RN}
C {lab_pin.sym} 20 1330 0 1 {name=l103 lab=NYB_x1}
C {lab_pin.sym} 20 1300 0 1 {name=l104 lab=VSS}
T {YB gate: 3 series nfets at 2.5 for the 20 fF load} 40 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1300 0 0 {name=MNYBnb L=0.25 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1270 0 1 {name=l105 lab=NYB_x1}
C {lab_pin.sym} 320 1300 0 0 {name=l106 lab=Y}
C {lab_pin.sym} 360 1330 0 1 {name=l107 lab=NYB_x2}
C {lab_pin.sym} 360 1300 0 1 {name=l108 lab=VSS}
T {YB gate: 3 series nfets at 2.5 for the 20 fF load} 380 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1300 0 0 {name=MNYBnc L=0.25 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1270 0 1 {name=l109 lab=NYB_x2}
C {lab_pin.sym} 660 1300 0 0 {name=l110 lab=RSTN}
C {lab_pin.sym} 700 1330 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 700 1300 0 1 {name=l112 lab=VSS}
T {YB gate: 3 series nfets at 2.5 for the 20 fF load} 720 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1300 0 0 {name=MNYBpa L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1330 0 1 {name=l113 lab=YB}
C {lab_pin.sym} 1000 1300 0 0 {name=l114 lab=RN}
C {lab_pin.sym} 1040 1270 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1040 1300 0 1 {name=l116 lab=VDD}
T {YB gate: 3 series nfets at 2.5 for the 20 fF load} 1060 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1300 0 0 {name=MNYBpb L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1330 0 1 {name=l117 lab=YB}
C {lab_pin.sym} 1340 1300 0 0 {name=l118 lab=Y}
C {lab_pin.sym} 1380 1270 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1380 1300 0 1 {name=l120 lab=VDD}
T {YB gate: 3 series nfets at 2.5 for the 20 fF load} 1400 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1300 0 0 {name=MNYBpc L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1330 0 1 {name=l121 lab=YB}
C {lab_pin.sym} 1680 1300 0 0 {name=l122 lab=RSTN}
C {lab_pin.sym} 1720 1270 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1720 1300 0 1 {name=l124 lab=VDD}
T {YB gate: 3 series nfets at 2.5 for the 20 fF load} 1740 1340 0 0 0.15 0.15 {}
T {bitstream buffer} -100 1450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MBS1n L=0.25 W=1.67 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l125 lab=BS}
C {lab_pin.sym} -20 1560 0 0 {name=l126 lab=YB}
C {lab_pin.sym} 20 1590 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 20 1560 0 1 {name=l128 lab=VSS}
T {BS = not YB (copy of Y); 1/2.5 drives 50 fF with <0.3 ns edges} 40 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1560 0 0 {name=MBS1p L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1590 0 1 {name=l129 lab=BS}
C {lab_pin.sym} 320 1560 0 0 {name=l130 lab=YB}
C {lab_pin.sym} 360 1530 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 360 1560 0 1 {name=l132 lab=VDD}
T {BS = not YB (copy of Y); 1/2.5 drives 50 fF with <0.3 ns edges} 380 1600 0 0 0.15 0.15 {}
T {wire load estimates} -100 1710 0 0 0.3 0.3 {}
C {capa.sym} 0 1820 0 0 {name=Cw_TAIL m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1790 0 0 {name=l133 lab=TAIL}
C {lab_pin.sym} 0 1850 0 0 {name=l134 lab=VSS}
T {wire load estimate (2f)} 20 1860 0 0 0.15 0.15 {}
C {capa.sym} 340 1820 0 0 {name=Cw_P m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 340 1790 0 0 {name=l135 lab=P}
C {lab_pin.sym} 340 1850 0 0 {name=l136 lab=VSS}
T {wire load estimate (1f)} 360 1860 0 0 0.15 0.15 {}
C {capa.sym} 680 1820 0 0 {name=Cw_Q m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 680 1790 0 0 {name=l137 lab=Q}
C {lab_pin.sym} 680 1850 0 0 {name=l138 lab=VSS}
T {wire load estimate (1f)} 700 1860 0 0 0.15 0.15 {}
C {capa.sym} 1020 1820 0 0 {name=Cw_OA m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1020 1790 0 0 {name=l139 lab=OA}
C {lab_pin.sym} 1020 1850 0 0 {name=l140 lab=VSS}
T {wire load estimate (2f)} 1040 1860 0 0 0.15 0.15 {}
C {capa.sym} 1360 1820 0 0 {name=Cw_OB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1360 1790 0 0 {name=l141 lab=OB}
C {lab_pin.sym} 1360 1850 0 0 {name=l142 lab=VSS}
T {wire load estimate (2f)} 1380 1860 0 0 0.15 0.15 {}
C {capa.sym} 1700 1820 0 0 {name=Cw_LATB m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 1790 0 0 {name=l143 lab=LATB}
C {lab_pin.sym} 1700 1850 0 0 {name=l144 lab=VSS}
T {wire load estimate (3f)} 1720 1860 0 0 0.15 0.15 {}
C {capa.sym} 2040 1820 0 0 {name=Cw_Y m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2040 1790 0 0 {name=l145 lab=Y}
C {lab_pin.sym} 2040 1850 0 0 {name=l146 lab=VSS}
T {wire load estimate (4f)} 2060 1860 0 0 0.15 0.15 {}
C {capa.sym} 2380 1820 0 0 {name=Cw_YB m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2380 1790 0 0 {name=l147 lab=YB}
C {lab_pin.sym} 2380 1850 0 0 {name=l148 lab=VSS}
T {wire load estimate (4f)} 2400 1860 0 0 0.15 0.15 {}
C {capa.sym} 0 2080 0 0 {name=Cw_BS m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2050 0 0 {name=l149 lab=BS}
C {lab_pin.sym} 0 2110 0 0 {name=l150 lab=VSS}
T {wire load estimate (3f)} 20 2120 0 0 0.15 0.15 {}
C {iopin.sym} -500 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -310 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -280 0 0 {name=p3 lab=INP}
C {ipin.sym} -500 -250 0 0 {name=p4 lab=INN}
C {ipin.sym} -500 -220 0 0 {name=p5 lab=LAT}
C {ipin.sym} -500 -190 0 0 {name=p6 lab=RSTN}
C {ipin.sym} -500 -175 0 0 {name=p10 lab=WIN}
C {opin.sym} -500 -160 0 0 {name=p7 lab=Y}
C {opin.sym} -500 -130 0 0 {name=p8 lab=YB}
C {opin.sym} -500 -100 0 0 {name=p9 lab=BS}
