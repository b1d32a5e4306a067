v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integ2: second integrator (OTA2 outside, XA = OTA2 INN, XB = OTA2 INP). P2: Cs2 samples v1, Cfb2 precharged. P1: both dump into Cint2} -600 -520 0 0 0.35 0.35 {}
C {iopin.sym} -600 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -420 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -400 0 0 {name=p3 lab=VREF}
C {iopin.sym} -600 -380 0 0 {name=p4 lab=VCM}
C {iopin.sym} -600 -360 0 0 {name=p5 lab=V1P}
C {iopin.sym} -600 -340 0 0 {name=p6 lab=V1N}
C {iopin.sym} -600 -320 0 0 {name=p7 lab=XA}
C {iopin.sym} -600 -300 0 0 {name=p8 lab=XB}
C {iopin.sym} -600 -280 0 0 {name=p9 lab=OUTP}
C {iopin.sym} -600 -260 0 0 {name=p10 lab=OUTN}
C {ipin.sym} -600 -240 0 0 {name=p11 lab=P1}
C {ipin.sym} -600 -220 0 0 {name=p12 lab=P1B}
C {ipin.sym} -600 -200 0 0 {name=p13 lab=P2}
C {ipin.sym} -600 -180 0 0 {name=p14 lab=P2B}
C {ipin.sym} -600 -160 0 0 {name=p15 lab=P2E}
C {ipin.sym} -600 -140 0 0 {name=p16 lab=P2EB}
C {ipin.sym} -600 -120 0 0 {name=p17 lab=S1P}
C {ipin.sym} -600 -100 0 0 {name=p18 lab=S1PB}
C {ipin.sym} -600 -80 0 0 {name=p19 lab=S1N}
C {ipin.sym} -600 -60 0 0 {name=p20 lab=S1NB}
C {ipin.sym} -600 -40 0 0 {name=p21 lab=RST}
C {ipin.sym} -600 -20 0 0 {name=p22 lab=RSTB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=CSA0 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 1 {name=l1 lab=RA}
C {lab_pin.sym} 0 -370 0 1 {name=l2 lab=LA}
T {Cs2 unit 2 pF (2 a side = 4 pF = Cint2: a2 = 1)} -60 -352 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -400 0 0 {name=CSA1 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l3 lab=RA}
C {lab_pin.sym} 420 -370 0 1 {name=l4 lab=LA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -400 0 0 {name=MNSAI L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -430 0 1 {name=l5 lab=LA}
C {lab_pin.sym} 820 -400 0 0 {name=l6 lab=P2}
C {lab_pin.sym} 860 -370 0 1 {name=l7 lab=V1P}
C {lab_pin.sym} 860 -400 0 1 {name=l8 lab=VSS}
T {LA samples V1P in P2: lvt TG, 0.45..0.75 V} 780 -352 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -400 0 0 {name=MPSAI L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -370 0 1 {name=l9 lab=LA}
C {lab_pin.sym} 1240 -400 0 0 {name=l10 lab=P2B}
C {lab_pin.sym} 1280 -430 0 1 {name=l11 lab=V1P}
C {lab_pin.sym} 1280 -400 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -400 0 0 {name=MNSAR L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -430 0 1 {name=l13 lab=RA}
C {lab_pin.sym} 1660 -400 0 0 {name=l14 lab=P2E}
C {lab_pin.sym} 1700 -370 0 1 {name=l15 lab=VCM}
C {lab_pin.sym} 1700 -400 0 1 {name=l16 lab=VSS}
T {RA to VCM in P2E: opens first (bottom-plate sampling)} 1620 -352 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -400 0 0 {name=MPSAR L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -370 0 1 {name=l17 lab=RA}
C {lab_pin.sym} 2080 -400 0 0 {name=l18 lab=P2EB}
C {lab_pin.sym} 2120 -430 0 1 {name=l19 lab=VCM}
C {lab_pin.sym} 2120 -400 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -140 0 0 {name=MNSAL L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l21 lab=LA}
C {lab_pin.sym} -20 -140 0 0 {name=l22 lab=P1}
C {lab_pin.sym} 20 -110 0 1 {name=l23 lab=VCM}
C {lab_pin.sym} 20 -140 0 1 {name=l24 lab=VSS}
T {LA to VCM in P1} -60 -92 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -140 0 0 {name=MPSAL L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -110 0 1 {name=l25 lab=LA}
C {lab_pin.sym} 400 -140 0 0 {name=l26 lab=P1B}
C {lab_pin.sym} 440 -170 0 1 {name=l27 lab=VCM}
C {lab_pin.sym} 440 -140 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -140 0 0 {name=MNSAX L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -170 0 1 {name=l29 lab=RA}
C {lab_pin.sym} 820 -140 0 0 {name=l30 lab=P1}
C {lab_pin.sym} 860 -110 0 1 {name=l31 lab=XA}
C {lab_pin.sym} 860 -140 0 1 {name=l32 lab=VSS}
T {RA to the summing node XA in P1} 780 -92 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -140 0 0 {name=MPSAX L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -110 0 1 {name=l33 lab=RA}
C {lab_pin.sym} 1240 -140 0 0 {name=l34 lab=P1B}
C {lab_pin.sym} 1280 -170 0 1 {name=l35 lab=XA}
C {lab_pin.sym} 1280 -140 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -140 0 0 {name=CSB0 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 -170 0 1 {name=l37 lab=RB}
C {lab_pin.sym} 1680 -110 0 1 {name=l38 lab=LB}
T {Cs2 unit 2 pF (2 a side = 4 pF = Cint2: a2 = 1)} 1620 -92 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -140 0 0 {name=CSB1 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -170 0 1 {name=l39 lab=RB}
C {lab_pin.sym} 2100 -110 0 1 {name=l40 lab=LB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=MNSBI L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l41 lab=LB}
C {lab_pin.sym} -20 120 0 0 {name=l42 lab=P2}
C {lab_pin.sym} 20 150 0 1 {name=l43 lab=V1N}
C {lab_pin.sym} 20 120 0 1 {name=l44 lab=VSS}
T {LB samples V1N in P2: lvt TG, 0.45..0.75 V} -60 168 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 120 0 0 {name=MPSBI L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 150 0 1 {name=l45 lab=LB}
C {lab_pin.sym} 400 120 0 0 {name=l46 lab=P2B}
C {lab_pin.sym} 440 90 0 1 {name=l47 lab=V1N}
C {lab_pin.sym} 440 120 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 120 0 0 {name=MNSBR L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 90 0 1 {name=l49 lab=RB}
C {lab_pin.sym} 820 120 0 0 {name=l50 lab=P2E}
C {lab_pin.sym} 860 150 0 1 {name=l51 lab=VCM}
C {lab_pin.sym} 860 120 0 1 {name=l52 lab=VSS}
T {RB to VCM in P2E: opens first (bottom-plate sampling)} 780 168 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 120 0 0 {name=MPSBR L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 150 0 1 {name=l53 lab=RB}
C {lab_pin.sym} 1240 120 0 0 {name=l54 lab=P2EB}
C {lab_pin.sym} 1280 90 0 1 {name=l55 lab=VCM}
C {lab_pin.sym} 1280 120 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 120 0 0 {name=MNSBL L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 90 0 1 {name=l57 lab=LB}
C {lab_pin.sym} 1660 120 0 0 {name=l58 lab=P1}
C {lab_pin.sym} 1700 150 0 1 {name=l59 lab=VCM}
C {lab_pin.sym} 1700 120 0 1 {name=l60 lab=VSS}
T {LB to VCM in P1} 1620 168 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 120 0 0 {name=MPSBL L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 150 0 1 {name=l61 lab=LB}
C {lab_pin.sym} 2080 120 0 0 {name=l62 lab=P1B}
C {lab_pin.sym} 2120 90 0 1 {name=l63 lab=VCM}
C {lab_pin.sym} 2120 120 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 380 0 0 {name=MNSBX L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l65 lab=RB}
C {lab_pin.sym} -20 380 0 0 {name=l66 lab=P1}
C {lab_pin.sym} 20 410 0 1 {name=l67 lab=XB}
C {lab_pin.sym} 20 380 0 1 {name=l68 lab=VSS}
T {RB to the summing node XB in P1} -60 428 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 380 0 0 {name=MPSBX L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 410 0 1 {name=l69 lab=RB}
C {lab_pin.sym} 400 380 0 0 {name=l70 lab=P1B}
C {lab_pin.sym} 440 350 0 1 {name=l71 lab=XB}
C {lab_pin.sym} 440 380 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 380 0 0 {name=CIA0 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 350 0 1 {name=l73 lab=OUTP}
C {lab_pin.sym} 840 410 0 1 {name=l74 lab=XA}
T {Cint2 unit 2 pF (2 a side = 4 pF = Cint1 / 2.5)} 780 428 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 380 0 0 {name=CIA1 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 350 0 1 {name=l75 lab=OUTP}
C {lab_pin.sym} 1260 410 0 1 {name=l76 lab=XA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 380 0 0 {name=CIB0 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 350 0 1 {name=l77 lab=OUTN}
C {lab_pin.sym} 1680 410 0 1 {name=l78 lab=XB}
T {Cint2 unit 2 pF (2 a side = 4 pF = Cint1 / 2.5)} 1620 428 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 380 0 0 {name=CIB1 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 350 0 1 {name=l79 lab=OUTN}
C {lab_pin.sym} 2100 410 0 1 {name=l80 lab=XB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MNRA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l81 lab=XA}
C {lab_pin.sym} -20 640 0 0 {name=l82 lab=RST}
C {lab_pin.sym} 20 670 0 1 {name=l83 lab=OUTP}
C {lab_pin.sym} 20 640 0 1 {name=l84 lab=VSS}
T {reset: shorts Cint2 A} -60 688 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 640 0 0 {name=MPRA L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 670 0 1 {name=l85 lab=XA}
C {lab_pin.sym} 400 640 0 0 {name=l86 lab=RSTB}
C {lab_pin.sym} 440 610 0 1 {name=l87 lab=OUTP}
C {lab_pin.sym} 440 640 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 640 0 0 {name=MNRB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 610 0 1 {name=l89 lab=XB}
C {lab_pin.sym} 820 640 0 0 {name=l90 lab=RST}
C {lab_pin.sym} 860 670 0 1 {name=l91 lab=OUTN}
C {lab_pin.sym} 860 640 0 1 {name=l92 lab=VSS}
T {reset: shorts Cint2 B} 780 688 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 640 0 0 {name=MPRB L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 670 0 1 {name=l93 lab=XB}
C {lab_pin.sym} 1240 640 0 0 {name=l94 lab=RSTB}
C {lab_pin.sym} 1280 610 0 1 {name=l95 lab=OUTN}
C {lab_pin.sym} 1280 640 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 640 0 0 {name=CFA model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 610 0 1 {name=l97 lab=TA}
C {lab_pin.sym} 1680 670 0 1 {name=l98 lab=FA}
T {Cfb2a 0.1 pF: FA swings VREF -> VCM (b2 = 1 unit of 30 mV)} 1620 688 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 640 0 0 {name=CFB model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 610 0 1 {name=l99 lab=TB}
C {lab_pin.sym} 2100 670 0 1 {name=l100 lab=FB}
T {Cfb2b 0.1 pF: FB swings VSS -> VCM} 2040 688 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPFA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l101 lab=FA}
C {lab_pin.sym} -20 900 0 0 {name=l102 lab=P2B}
C {lab_pin.sym} 20 870 0 1 {name=l103 lab=VREF}
C {lab_pin.sym} 20 900 0 1 {name=l104 lab=VDD}
T {FA to VREF in P2} -60 948 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 900 0 0 {name=MNFB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 870 0 1 {name=l105 lab=FB}
C {lab_pin.sym} 400 900 0 0 {name=l106 lab=P2}
C {lab_pin.sym} 440 930 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 440 900 0 1 {name=l108 lab=VSS}
T {FB to VSS in P2} 360 948 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 900 0 0 {name=MNFA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 870 0 1 {name=l109 lab=FA}
C {lab_pin.sym} 820 900 0 0 {name=l110 lab=P1}
C {lab_pin.sym} 860 930 0 1 {name=l111 lab=VCM}
C {lab_pin.sym} 860 900 0 1 {name=l112 lab=VSS}
T {FA to VCM in P1} 780 948 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 900 0 0 {name=MPFA L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 930 0 1 {name=l113 lab=FA}
C {lab_pin.sym} 1240 900 0 0 {name=l114 lab=P1B}
C {lab_pin.sym} 1280 870 0 1 {name=l115 lab=VCM}
C {lab_pin.sym} 1280 900 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 900 0 0 {name=MNFB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 870 0 1 {name=l117 lab=FB}
C {lab_pin.sym} 1660 900 0 0 {name=l118 lab=P1}
C {lab_pin.sym} 1700 930 0 1 {name=l119 lab=VCM}
C {lab_pin.sym} 1700 900 0 1 {name=l120 lab=VSS}
T {FB to VCM in P1} 1620 948 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 900 0 0 {name=MPFB L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=l121 lab=FB}
C {lab_pin.sym} 2080 900 0 0 {name=l122 lab=P1B}
C {lab_pin.sym} 2120 870 0 1 {name=l123 lab=VCM}
C {lab_pin.sym} 2120 900 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1160 0 0 {name=MNTA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l125 lab=TA}
C {lab_pin.sym} -20 1160 0 0 {name=l126 lab=P2E}
C {lab_pin.sym} 20 1190 0 1 {name=l127 lab=VCM}
C {lab_pin.sym} 20 1160 0 1 {name=l128 lab=VSS}
T {TA to VCM in P2E} -60 1208 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1160 0 0 {name=MPTA L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1190 0 1 {name=l129 lab=TA}
C {lab_pin.sym} 400 1160 0 0 {name=l130 lab=P2EB}
C {lab_pin.sym} 440 1130 0 1 {name=l131 lab=VCM}
C {lab_pin.sym} 440 1160 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1160 0 0 {name=MNTB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1130 0 1 {name=l133 lab=TB}
C {lab_pin.sym} 820 1160 0 0 {name=l134 lab=P2E}
C {lab_pin.sym} 860 1190 0 1 {name=l135 lab=VCM}
C {lab_pin.sym} 860 1160 0 1 {name=l136 lab=VSS}
T {TB to VCM in P2E} 780 1208 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1160 0 0 {name=MPTB L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1190 0 1 {name=l137 lab=TB}
C {lab_pin.sym} 1240 1160 0 0 {name=l138 lab=P2EB}
C {lab_pin.sym} 1280 1130 0 1 {name=l139 lab=VCM}
C {lab_pin.sym} 1280 1160 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1160 0 0 {name=MNTBP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1130 0 1 {name=l141 lab=TB}
C {lab_pin.sym} 1660 1160 0 0 {name=l142 lab=S1P}
C {lab_pin.sym} 1700 1190 0 1 {name=l143 lab=XA}
C {lab_pin.sym} 1700 1160 0 1 {name=l144 lab=VSS}
T {y=1: Cfb2b into XA (lowers OUTP)} 1620 1208 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1160 0 0 {name=MPTBP L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1190 0 1 {name=l145 lab=TB}
C {lab_pin.sym} 2080 1160 0 0 {name=l146 lab=S1PB}
C {lab_pin.sym} 2120 1130 0 1 {name=l147 lab=XA}
C {lab_pin.sym} 2120 1160 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1420 0 0 {name=MNTAP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l149 lab=TA}
C {lab_pin.sym} -20 1420 0 0 {name=l150 lab=S1P}
C {lab_pin.sym} 20 1450 0 1 {name=l151 lab=XB}
C {lab_pin.sym} 20 1420 0 1 {name=l152 lab=VSS}
T {y=1: Cfb2a into XB (raises OUTN)} -60 1468 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1420 0 0 {name=MPTAP L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1450 0 1 {name=l153 lab=TA}
C {lab_pin.sym} 400 1420 0 0 {name=l154 lab=S1PB}
C {lab_pin.sym} 440 1390 0 1 {name=l155 lab=XB}
C {lab_pin.sym} 440 1420 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1420 0 0 {name=MNTAN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1390 0 1 {name=l157 lab=TA}
C {lab_pin.sym} 820 1420 0 0 {name=l158 lab=S1N}
C {lab_pin.sym} 860 1450 0 1 {name=l159 lab=XA}
C {lab_pin.sym} 860 1420 0 1 {name=l160 lab=VSS}
T {y=0: Cfb2a into XA} 780 1468 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1420 0 0 {name=MPTAN L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1450 0 1 {name=l161 lab=TA}
C {lab_pin.sym} 1240 1420 0 0 {name=l162 lab=S1NB}
C {lab_pin.sym} 1280 1390 0 1 {name=l163 lab=XA}
C {lab_pin.sym} 1280 1420 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1420 0 0 {name=MNTBN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1390 0 1 {name=l165 lab=TB}
C {lab_pin.sym} 1660 1420 0 0 {name=l166 lab=S1N}
C {lab_pin.sym} 1700 1450 0 1 {name=l167 lab=XB}
C {lab_pin.sym} 1700 1420 0 1 {name=l168 lab=VSS}
T {y=0: Cfb2b into XB} 1620 1468 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1420 0 0 {name=MPTBN L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1450 0 1 {name=l169 lab=TB}
C {lab_pin.sym} 2080 1420 0 0 {name=l170 lab=S1NB}
C {lab_pin.sym} 2120 1390 0 1 {name=l171 lab=XB}
C {lab_pin.sym} 2120 1420 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1680 0 0 {name=CCA model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1650 0 1 {name=l173 lab=OUTP}
C {lab_pin.sym} 0 1710 0 1 {name=l174 lab=VSS}
T {OTA2 load/compensation 2 pF: phase margin in P2, where OTA2 drives only Cint2 and the comparator} -60 1728 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1680 0 0 {name=CCB model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1650 0 1 {name=l175 lab=OUTN}
C {lab_pin.sym} 420 1710 0 1 {name=l176 lab=VSS}
C {capa.sym} 840 1680 0 0 {name=CWXA m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 1650 0 1 {name=l177 lab=XA}
C {lab_pin.sym} 840 1710 0 1 {name=l178 lab=VSS}
T {wire load estimate} 780 1728 0 0 0.18 0.18 {}
C {capa.sym} 1260 1680 0 0 {name=CWXB m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 1260 1650 0 1 {name=l179 lab=XB}
C {lab_pin.sym} 1260 1710 0 1 {name=l180 lab=VSS}
T {wire load estimate} 1200 1728 0 0 0.18 0.18 {}
C {capa.sym} 1680 1680 0 0 {name=CWLA m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1680 1650 0 1 {name=l181 lab=LA}
C {lab_pin.sym} 1680 1710 0 1 {name=l182 lab=VSS}
T {wire load estimate} 1620 1728 0 0 0.18 0.18 {}
C {capa.sym} 2100 1680 0 0 {name=CWLB m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 1650 0 1 {name=l183 lab=LB}
C {lab_pin.sym} 2100 1710 0 1 {name=l184 lab=VSS}
T {wire load estimate} 2040 1728 0 0 0.18 0.18 {}
C {capa.sym} 0 1940 0 0 {name=CWRA m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1910 0 1 {name=l185 lab=RA}
C {lab_pin.sym} 0 1970 0 1 {name=l186 lab=VSS}
T {wire load estimate} -60 1988 0 0 0.18 0.18 {}
C {capa.sym} 420 1940 0 0 {name=CWRB m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 420 1910 0 1 {name=l187 lab=RB}
C {lab_pin.sym} 420 1970 0 1 {name=l188 lab=VSS}
T {wire load estimate} 360 1988 0 0 0.18 0.18 {}
C {capa.sym} 840 1940 0 0 {name=CWTA m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 1910 0 1 {name=l189 lab=TA}
C {lab_pin.sym} 840 1970 0 1 {name=l190 lab=VSS}
T {wire load estimate} 780 1988 0 0 0.18 0.18 {}
C {capa.sym} 1260 1940 0 0 {name=CWTB m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1260 1910 0 1 {name=l191 lab=TB}
C {lab_pin.sym} 1260 1970 0 1 {name=l192 lab=VSS}
T {wire load estimate} 1200 1988 0 0 0.18 0.18 {}
C {capa.sym} 1680 1940 0 0 {name=CWFA m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1680 1910 0 1 {name=l193 lab=FA}
C {lab_pin.sym} 1680 1970 0 1 {name=l194 lab=VSS}
T {wire load estimate} 1620 1988 0 0 0.18 0.18 {}
C {capa.sym} 2100 1940 0 0 {name=CWFB m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 1910 0 1 {name=l195 lab=FB}
C {lab_pin.sym} 2100 1970 0 1 {name=l196 lab=VSS}
T {wire load estimate} 2040 1988 0 0 0.18 0.18 {}
C {capa.sym} 0 2200 0 0 {name=CWOUTP m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2170 0 1 {name=l197 lab=OUTP}
C {lab_pin.sym} 0 2230 0 1 {name=l198 lab=VSS}
T {wire load estimate} -60 2248 0 0 0.18 0.18 {}
C {capa.sym} 420 2200 0 0 {name=CWOUTN m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 420 2170 0 1 {name=l199 lab=OUTN}
C {lab_pin.sym} 420 2230 0 1 {name=l200 lab=VSS}
T {wire load estimate} 360 2248 0 0 0.18 0.18 {}
