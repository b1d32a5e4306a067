v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integ1: autozeroed first integrator (switches and capacitors; OTA1 outside). P1: electrodes precharged, SA/SB at VCM, OTA1 autozeroed onto Ch. P2: electrodes, Cfb1 and trim dump into SA/SB, Cint1 closed} -600 -520 0 0 0.35 0.35 {}
C {iopin.sym} -600 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -420 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -400 0 0 {name=p3 lab=VREF}
C {iopin.sym} -600 -380 0 0 {name=p4 lab=VCM}
C {iopin.sym} -600 -360 0 0 {name=p5 lab=E1}
C {iopin.sym} -600 -340 0 0 {name=p6 lab=E2}
C {iopin.sym} -600 -320 0 0 {name=p7 lab=E3}
C {iopin.sym} -600 -300 0 0 {name=p8 lab=E4}
C {iopin.sym} -600 -280 0 0 {name=p9 lab=SA}
C {iopin.sym} -600 -260 0 0 {name=p10 lab=SB}
C {iopin.sym} -600 -240 0 0 {name=p11 lab=GA}
C {iopin.sym} -600 -220 0 0 {name=p12 lab=GB}
C {iopin.sym} -600 -200 0 0 {name=p13 lab=OUTP}
C {iopin.sym} -600 -180 0 0 {name=p14 lab=OUTN}
C {ipin.sym} -600 -160 0 0 {name=p15 lab=P1}
C {ipin.sym} -600 -140 0 0 {name=p16 lab=P1B}
C {ipin.sym} -600 -120 0 0 {name=p17 lab=P2}
C {ipin.sym} -600 -100 0 0 {name=p18 lab=P2B}
C {ipin.sym} -600 -80 0 0 {name=p19 lab=P1E}
C {ipin.sym} -600 -60 0 0 {name=p20 lab=P1EB}
C {ipin.sym} -600 -40 0 0 {name=p21 lab=S2P}
C {ipin.sym} -600 -20 0 0 {name=p22 lab=S2PB}
C {ipin.sym} -600 0 0 0 {name=p23 lab=S2N}
C {ipin.sym} -600 20 0 0 {name=p24 lab=S2NB}
C {ipin.sym} -600 40 0 0 {name=p25 lab=RST}
C {ipin.sym} -600 60 0 0 {name=p26 lab=RSTB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPE1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=E1}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=P1B}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=VREF}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {E1 to VREF in P1: 3.5 pF settles in << 480 ns at ss_cold (Ron ~1 kohm)} -60 -352 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -400 0 0 {name=MPE3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -370 0 1 {name=l5 lab=E3}
C {lab_pin.sym} 400 -400 0 0 {name=l6 lab=P1B}
C {lab_pin.sym} 440 -430 0 1 {name=l7 lab=VREF}
C {lab_pin.sym} 440 -400 0 1 {name=l8 lab=VDD}
T {as MPE1} 360 -352 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -400 0 0 {name=MNE2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -430 0 1 {name=l9 lab=E2}
C {lab_pin.sym} 820 -400 0 0 {name=l10 lab=P1}
C {lab_pin.sym} 860 -370 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 -400 0 1 {name=l12 lab=VSS}
T {E2 to VSS in P1: Ron ~1 kohm at ss_cold} 780 -352 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -400 0 0 {name=MNE4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -430 0 1 {name=l13 lab=E4}
C {lab_pin.sym} 1240 -400 0 0 {name=l14 lab=P1}
C {lab_pin.sym} 1280 -370 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 -400 0 1 {name=l16 lab=VSS}
T {as MNE2} 1200 -352 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -400 0 0 {name=MNE1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -430 0 1 {name=l17 lab=E1}
C {lab_pin.sym} 1660 -400 0 0 {name=l18 lab=P2}
C {lab_pin.sym} 1700 -370 0 1 {name=l19 lab=SA}
C {lab_pin.sym} 1700 -400 0 1 {name=l20 lab=VSS}
T {E1 to SA in P2: lvt TG, the nfet carries it at 0.6 V, ss_cold 1.62 V} 1620 -352 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -400 0 0 {name=MPE1 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -370 0 1 {name=l21 lab=E1}
C {lab_pin.sym} 2080 -400 0 0 {name=l22 lab=P2B}
C {lab_pin.sym} 2120 -430 0 1 {name=l23 lab=SA}
C {lab_pin.sym} 2120 -400 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -140 0 0 {name=MNE2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l25 lab=E2}
C {lab_pin.sym} -20 -140 0 0 {name=l26 lab=P2}
C {lab_pin.sym} 20 -110 0 1 {name=l27 lab=SA}
C {lab_pin.sym} 20 -140 0 1 {name=l28 lab=VSS}
T {as E1} -60 -92 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -140 0 0 {name=MPE2 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -110 0 1 {name=l29 lab=E2}
C {lab_pin.sym} 400 -140 0 0 {name=l30 lab=P2B}
C {lab_pin.sym} 440 -170 0 1 {name=l31 lab=SA}
C {lab_pin.sym} 440 -140 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -140 0 0 {name=MNE3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -170 0 1 {name=l33 lab=E3}
C {lab_pin.sym} 820 -140 0 0 {name=l34 lab=P2}
C {lab_pin.sym} 860 -110 0 1 {name=l35 lab=SB}
C {lab_pin.sym} 860 -140 0 1 {name=l36 lab=VSS}
T {as E1} 780 -92 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -140 0 0 {name=MPE3 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -110 0 1 {name=l37 lab=E3}
C {lab_pin.sym} 1240 -140 0 0 {name=l38 lab=P2B}
C {lab_pin.sym} 1280 -170 0 1 {name=l39 lab=SB}
C {lab_pin.sym} 1280 -140 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -140 0 0 {name=MNE4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -170 0 1 {name=l41 lab=E4}
C {lab_pin.sym} 1660 -140 0 0 {name=l42 lab=P2}
C {lab_pin.sym} 1700 -110 0 1 {name=l43 lab=SB}
C {lab_pin.sym} 1700 -140 0 1 {name=l44 lab=VSS}
T {as E1} 1620 -92 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -140 0 0 {name=MPE4 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -110 0 1 {name=l45 lab=E4}
C {lab_pin.sym} 2080 -140 0 0 {name=l46 lab=P2B}
C {lab_pin.sym} 2120 -170 0 1 {name=l47 lab=SB}
C {lab_pin.sym} 2120 -140 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=MNSA L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l49 lab=SA}
C {lab_pin.sym} -20 120 0 0 {name=l50 lab=P1E}
C {lab_pin.sym} 20 150 0 1 {name=l51 lab=VCM}
C {lab_pin.sym} 20 120 0 1 {name=l52 lab=VSS}
T {SA to VCM in P1E: 8 pF node, Ron ~2 kohm; small for low injection} -60 168 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 120 0 0 {name=MPSA L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 150 0 1 {name=l53 lab=SA}
C {lab_pin.sym} 400 120 0 0 {name=l54 lab=P1EB}
C {lab_pin.sym} 440 90 0 1 {name=l55 lab=VCM}
C {lab_pin.sym} 440 120 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 120 0 0 {name=MNSB L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 90 0 1 {name=l57 lab=SB}
C {lab_pin.sym} 820 120 0 0 {name=l58 lab=P1E}
C {lab_pin.sym} 860 150 0 1 {name=l59 lab=VCM}
C {lab_pin.sym} 860 120 0 1 {name=l60 lab=VSS}
T {as SA} 780 168 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 120 0 0 {name=MPSB L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 150 0 1 {name=l61 lab=SB}
C {lab_pin.sym} 1240 120 0 0 {name=l62 lab=P1EB}
C {lab_pin.sym} 1280 90 0 1 {name=l63 lab=VCM}
C {lab_pin.sym} 1280 120 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 120 0 0 {name=MNAZA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 90 0 1 {name=l65 lab=OUTN}
C {lab_pin.sym} 1660 120 0 0 {name=l66 lab=P1E}
C {lab_pin.sym} 1700 150 0 1 {name=l67 lab=GA}
C {lab_pin.sym} 1700 120 0 1 {name=l68 lab=VSS}
T {autozero OUTN to GA: minimum-ish, injection onto GA sets offset} 1620 168 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 120 0 0 {name=MPAZA L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 150 0 1 {name=l69 lab=OUTN}
C {lab_pin.sym} 2080 120 0 0 {name=l70 lab=P1EB}
C {lab_pin.sym} 2120 90 0 1 {name=l71 lab=GA}
C {lab_pin.sym} 2120 120 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 380 0 0 {name=MNAZB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l73 lab=OUTP}
C {lab_pin.sym} -20 380 0 0 {name=l74 lab=P1E}
C {lab_pin.sym} 20 410 0 1 {name=l75 lab=GB}
C {lab_pin.sym} 20 380 0 1 {name=l76 lab=VSS}
T {as AZA} -60 428 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 380 0 0 {name=MPAZB L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 410 0 1 {name=l77 lab=OUTP}
C {lab_pin.sym} 400 380 0 0 {name=l78 lab=P1EB}
C {lab_pin.sym} 440 350 0 1 {name=l79 lab=GB}
C {lab_pin.sym} 440 380 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 380 0 0 {name=CHA0 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 350 0 1 {name=l81 lab=GA}
C {lab_pin.sym} 840 410 0 1 {name=l82 lab=SA}
T {Ch unit 2 pF (4 a side = 8 pF); bottom plate on the summing node} 780 428 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 380 0 0 {name=CHA1 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 350 0 1 {name=l83 lab=GA}
C {lab_pin.sym} 1260 410 0 1 {name=l84 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 380 0 0 {name=CHA2 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 350 0 1 {name=l85 lab=GA}
C {lab_pin.sym} 1680 410 0 1 {name=l86 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 380 0 0 {name=CHA3 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 350 0 1 {name=l87 lab=GA}
C {lab_pin.sym} 2100 410 0 1 {name=l88 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=CHB0 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 610 0 1 {name=l89 lab=GB}
C {lab_pin.sym} 0 670 0 1 {name=l90 lab=SB}
T {Ch unit 2 pF (4 a side = 8 pF); bottom plate on the summing node} -60 688 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 640 0 0 {name=CHB1 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l91 lab=GB}
C {lab_pin.sym} 420 670 0 1 {name=l92 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 640 0 0 {name=CHB2 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 610 0 1 {name=l93 lab=GB}
C {lab_pin.sym} 840 670 0 1 {name=l94 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 640 0 0 {name=CHB3 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 610 0 1 {name=l95 lab=GB}
C {lab_pin.sym} 1260 670 0 1 {name=l96 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 640 0 0 {name=CIA0 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 610 0 1 {name=l97 lab=CA}
C {lab_pin.sym} 1680 670 0 1 {name=l98 lab=SA}
T {Cint1 unit 2 pF (5 a side = 10 pF: halves v1 swing, review case)} 1620 688 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 640 0 0 {name=CIA1 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 610 0 1 {name=l99 lab=CA}
C {lab_pin.sym} 2100 670 0 1 {name=l100 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CIA2 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l101 lab=CA}
C {lab_pin.sym} 0 930 0 1 {name=l102 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 900 0 0 {name=CIA3 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l103 lab=CA}
C {lab_pin.sym} 420 930 0 1 {name=l104 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 900 0 0 {name=CIA4 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 870 0 1 {name=l105 lab=CA}
C {lab_pin.sym} 840 930 0 1 {name=l106 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 900 0 0 {name=CIB0 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 870 0 1 {name=l107 lab=CB}
C {lab_pin.sym} 1260 930 0 1 {name=l108 lab=SB}
T {Cint1 unit 2 pF (5 a side = 10 pF: halves v1 swing, review case)} 1200 948 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 900 0 0 {name=CIB1 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 870 0 1 {name=l109 lab=CB}
C {lab_pin.sym} 1680 930 0 1 {name=l110 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 900 0 0 {name=CIB2 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 870 0 1 {name=l111 lab=CB}
C {lab_pin.sym} 2100 930 0 1 {name=l112 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1160 0 0 {name=CIB3 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1130 0 1 {name=l113 lab=CB}
C {lab_pin.sym} 0 1190 0 1 {name=l114 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1160 0 0 {name=CIB4 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1130 0 1 {name=l115 lab=CB}
C {lab_pin.sym} 420 1190 0 1 {name=l116 lab=SB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1160 0 0 {name=MNCA L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1130 0 1 {name=l117 lab=CA}
C {lab_pin.sym} 820 1160 0 0 {name=l118 lab=P2}
C {lab_pin.sym} 860 1190 0 1 {name=l119 lab=OUTN}
C {lab_pin.sym} 860 1160 0 1 {name=l120 lab=VSS}
T {Cint1 output plate to OUTN in P2: swing 0.45..0.75 V, lvt TG} 780 1208 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1160 0 0 {name=MPCA L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1190 0 1 {name=l121 lab=CA}
C {lab_pin.sym} 1240 1160 0 0 {name=l122 lab=P2B}
C {lab_pin.sym} 1280 1130 0 1 {name=l123 lab=OUTN}
C {lab_pin.sym} 1280 1160 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1160 0 0 {name=MNCB L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1130 0 1 {name=l125 lab=CB}
C {lab_pin.sym} 1660 1160 0 0 {name=l126 lab=P2}
C {lab_pin.sym} 1700 1190 0 1 {name=l127 lab=OUTP}
C {lab_pin.sym} 1700 1160 0 1 {name=l128 lab=VSS}
T {as CA} 1620 1208 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1160 0 0 {name=MPCB L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1190 0 1 {name=l129 lab=CB}
C {lab_pin.sym} 2080 1160 0 0 {name=l130 lab=P2B}
C {lab_pin.sym} 2120 1130 0 1 {name=l131 lab=OUTP}
C {lab_pin.sym} 2120 1160 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1420 0 0 {name=MNRA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l133 lab=CA}
C {lab_pin.sym} -20 1420 0 0 {name=l134 lab=RST}
C {lab_pin.sym} 20 1450 0 1 {name=l135 lab=SA}
C {lab_pin.sym} 20 1420 0 1 {name=l136 lab=VSS}
T {reset: shorts Cint1 A} -60 1468 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1420 0 0 {name=MPRA L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1450 0 1 {name=l137 lab=CA}
C {lab_pin.sym} 400 1420 0 0 {name=l138 lab=RSTB}
C {lab_pin.sym} 440 1390 0 1 {name=l139 lab=SA}
C {lab_pin.sym} 440 1420 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1420 0 0 {name=MNRB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1390 0 1 {name=l141 lab=CB}
C {lab_pin.sym} 820 1420 0 0 {name=l142 lab=RST}
C {lab_pin.sym} 860 1450 0 1 {name=l143 lab=SB}
C {lab_pin.sym} 860 1420 0 1 {name=l144 lab=VSS}
T {reset: shorts Cint1 B} 780 1468 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1420 0 0 {name=MPRB L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1450 0 1 {name=l145 lab=CB}
C {lab_pin.sym} 1240 1420 0 0 {name=l146 lab=RSTB}
C {lab_pin.sym} 1280 1390 0 1 {name=l147 lab=SB}
C {lab_pin.sym} 1280 1420 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1420 0 0 {name=CFA model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1390 0 1 {name=l149 lab=TA}
C {lab_pin.sym} 1680 1450 0 1 {name=l150 lab=FA}
T {Cfb1a 0.25 pF: far plate FA swings VREF -> VCM, near plate TA on the summing node} 1620 1468 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1420 0 0 {name=CFB model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1390 0 1 {name=l151 lab=TB}
C {lab_pin.sym} 2100 1450 0 1 {name=l152 lab=FB}
T {Cfb1b 0.25 pF: its plate FB swings VSS -> VCM} 2040 1468 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=MPFA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1710 0 1 {name=l153 lab=FA}
C {lab_pin.sym} -20 1680 0 0 {name=l154 lab=P1B}
C {lab_pin.sym} 20 1650 0 1 {name=l155 lab=VREF}
C {lab_pin.sym} 20 1680 0 1 {name=l156 lab=VDD}
T {FA to VREF in P1 (0.25 pF)} -60 1728 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1680 0 0 {name=MNFB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1650 0 1 {name=l157 lab=FB}
C {lab_pin.sym} 400 1680 0 0 {name=l158 lab=P1}
C {lab_pin.sym} 440 1710 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 440 1680 0 1 {name=l160 lab=VSS}
T {FB to VSS in P1} 360 1728 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1680 0 0 {name=MNFA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1650 0 1 {name=l161 lab=FA}
C {lab_pin.sym} 820 1680 0 0 {name=l162 lab=P2}
C {lab_pin.sym} 860 1710 0 1 {name=l163 lab=VCM}
C {lab_pin.sym} 860 1680 0 1 {name=l164 lab=VSS}
T {FA to VCM in P2} 780 1728 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1680 0 0 {name=MPFA L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1710 0 1 {name=l165 lab=FA}
C {lab_pin.sym} 1240 1680 0 0 {name=l166 lab=P2B}
C {lab_pin.sym} 1280 1650 0 1 {name=l167 lab=VCM}
C {lab_pin.sym} 1280 1680 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1680 0 0 {name=MNFB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1650 0 1 {name=l169 lab=FB}
C {lab_pin.sym} 1660 1680 0 0 {name=l170 lab=P2}
C {lab_pin.sym} 1700 1710 0 1 {name=l171 lab=VCM}
C {lab_pin.sym} 1700 1680 0 1 {name=l172 lab=VSS}
T {FB to VCM in P2} 1620 1728 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1680 0 0 {name=MPFB L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1710 0 1 {name=l173 lab=FB}
C {lab_pin.sym} 2080 1680 0 0 {name=l174 lab=P2B}
C {lab_pin.sym} 2120 1650 0 1 {name=l175 lab=VCM}
C {lab_pin.sym} 2120 1680 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1940 0 0 {name=MNTA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1910 0 1 {name=l177 lab=TA}
C {lab_pin.sym} -20 1940 0 0 {name=l178 lab=P1E}
C {lab_pin.sym} 20 1970 0 1 {name=l179 lab=VCM}
C {lab_pin.sym} 20 1940 0 1 {name=l180 lab=VSS}
T {TA to VCM in P1E} -60 1988 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1940 0 0 {name=MPTA L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1970 0 1 {name=l181 lab=TA}
C {lab_pin.sym} 400 1940 0 0 {name=l182 lab=P1EB}
C {lab_pin.sym} 440 1910 0 1 {name=l183 lab=VCM}
C {lab_pin.sym} 440 1940 0 1 {name=l184 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1940 0 0 {name=MNTB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1910 0 1 {name=l185 lab=TB}
C {lab_pin.sym} 820 1940 0 0 {name=l186 lab=P1E}
C {lab_pin.sym} 860 1970 0 1 {name=l187 lab=VCM}
C {lab_pin.sym} 860 1940 0 1 {name=l188 lab=VSS}
T {TB to VCM in P1E} 780 1988 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1940 0 0 {name=MPTB L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1970 0 1 {name=l189 lab=TB}
C {lab_pin.sym} 1240 1940 0 0 {name=l190 lab=P1EB}
C {lab_pin.sym} 1280 1910 0 1 {name=l191 lab=VCM}
C {lab_pin.sym} 1280 1940 0 1 {name=l192 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1940 0 0 {name=MNTAP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1910 0 1 {name=l193 lab=TA}
C {lab_pin.sym} 1660 1940 0 0 {name=l194 lab=S2P}
C {lab_pin.sym} 1700 1970 0 1 {name=l195 lab=SA}
C {lab_pin.sym} 1700 1940 0 1 {name=l196 lab=VSS}
T {y=1: Cfb1a into SA (lowers v1)} 1620 1988 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1940 0 0 {name=MPTAP L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 1 {name=l197 lab=TA}
C {lab_pin.sym} 2080 1940 0 0 {name=l198 lab=S2PB}
C {lab_pin.sym} 2120 1910 0 1 {name=l199 lab=SA}
C {lab_pin.sym} 2120 1940 0 1 {name=l200 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2200 0 0 {name=MNTBP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l201 lab=TB}
C {lab_pin.sym} -20 2200 0 0 {name=l202 lab=S2P}
C {lab_pin.sym} 20 2230 0 1 {name=l203 lab=SB}
C {lab_pin.sym} 20 2200 0 1 {name=l204 lab=VSS}
T {y=1: Cfb1b into SB} -60 2248 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2200 0 0 {name=MPTBP L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2230 0 1 {name=l205 lab=TB}
C {lab_pin.sym} 400 2200 0 0 {name=l206 lab=S2PB}
C {lab_pin.sym} 440 2170 0 1 {name=l207 lab=SB}
C {lab_pin.sym} 440 2200 0 1 {name=l208 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 2200 0 0 {name=MNTAN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 2170 0 1 {name=l209 lab=TA}
C {lab_pin.sym} 820 2200 0 0 {name=l210 lab=S2N}
C {lab_pin.sym} 860 2230 0 1 {name=l211 lab=SB}
C {lab_pin.sym} 860 2200 0 1 {name=l212 lab=VSS}
T {y=0: Cfb1a into SB (raises v1)} 780 2248 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 2200 0 0 {name=MPTAN L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 2230 0 1 {name=l213 lab=TA}
C {lab_pin.sym} 1240 2200 0 0 {name=l214 lab=S2NB}
C {lab_pin.sym} 1280 2170 0 1 {name=l215 lab=SB}
C {lab_pin.sym} 1280 2200 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 2200 0 0 {name=MNTBN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 2170 0 1 {name=l217 lab=TB}
C {lab_pin.sym} 1660 2200 0 0 {name=l218 lab=S2N}
C {lab_pin.sym} 1700 2230 0 1 {name=l219 lab=SA}
C {lab_pin.sym} 1700 2200 0 1 {name=l220 lab=VSS}
T {y=0: Cfb1b into SA} 1620 2248 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 2200 0 0 {name=MPTBN L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 2230 0 1 {name=l221 lab=TB}
C {lab_pin.sym} 2080 2200 0 0 {name=l222 lab=S2NB}
C {lab_pin.sym} 2120 2170 0 1 {name=l223 lab=SA}
C {lab_pin.sym} 2120 2200 0 1 {name=l224 lab=VDD}
C {capa.sym} 0 2460 0 0 {name=CWSA m=1 value=40f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2430 0 1 {name=l225 lab=SA}
C {lab_pin.sym} 0 2490 0 1 {name=l226 lab=VSS}
T {wire load estimate} -60 2508 0 0 0.18 0.18 {}
C {capa.sym} 420 2460 0 0 {name=CWSB m=1 value=40f footprint=1206 device="wire load"}
C {lab_pin.sym} 420 2430 0 1 {name=l227 lab=SB}
C {lab_pin.sym} 420 2490 0 1 {name=l228 lab=VSS}
T {wire load estimate} 360 2508 0 0 0.18 0.18 {}
C {capa.sym} 840 2460 0 0 {name=CWGA m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 2430 0 1 {name=l229 lab=GA}
C {lab_pin.sym} 840 2490 0 1 {name=l230 lab=VSS}
T {wire load estimate} 780 2508 0 0 0.18 0.18 {}
C {capa.sym} 1260 2460 0 0 {name=CWGB m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1260 2430 0 1 {name=l231 lab=GB}
C {lab_pin.sym} 1260 2490 0 1 {name=l232 lab=VSS}
T {wire load estimate} 1200 2508 0 0 0.18 0.18 {}
C {capa.sym} 1680 2460 0 0 {name=CWCA m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1680 2430 0 1 {name=l233 lab=CA}
C {lab_pin.sym} 1680 2490 0 1 {name=l234 lab=VSS}
T {wire load estimate} 1620 2508 0 0 0.18 0.18 {}
C {capa.sym} 2100 2460 0 0 {name=CWCB m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 2430 0 1 {name=l235 lab=CB}
C {lab_pin.sym} 2100 2490 0 1 {name=l236 lab=VSS}
T {wire load estimate} 2040 2508 0 0 0.18 0.18 {}
C {capa.sym} 0 2720 0 0 {name=CWTA m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2690 0 1 {name=l237 lab=TA}
C {lab_pin.sym} 0 2750 0 1 {name=l238 lab=VSS}
T {wire load estimate} -60 2768 0 0 0.18 0.18 {}
C {capa.sym} 420 2720 0 0 {name=CWTB m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 420 2690 0 1 {name=l239 lab=TB}
C {lab_pin.sym} 420 2750 0 1 {name=l240 lab=VSS}
T {wire load estimate} 360 2768 0 0 0.18 0.18 {}
C {capa.sym} 840 2720 0 0 {name=CWFA m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 2690 0 1 {name=l241 lab=FA}
C {lab_pin.sym} 840 2750 0 1 {name=l242 lab=VSS}
T {wire load estimate} 780 2768 0 0 0.18 0.18 {}
C {capa.sym} 1260 2720 0 0 {name=CWFB m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1260 2690 0 1 {name=l243 lab=FB}
C {lab_pin.sym} 1260 2750 0 1 {name=l244 lab=VSS}
T {wire load estimate} 1200 2768 0 0 0.18 0.18 {}
C {capa.sym} 1680 2720 0 0 {name=CWOUTP m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1680 2690 0 1 {name=l245 lab=OUTP}
C {lab_pin.sym} 1680 2750 0 1 {name=l246 lab=VSS}
T {wire load estimate} 1620 2768 0 0 0.18 0.18 {}
C {capa.sym} 2100 2720 0 0 {name=CWOUTN m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 2690 0 1 {name=l247 lab=OUTN}
C {lab_pin.sym} 2100 2750 0 1 {name=l248 lab=VSS}
T {wire load estimate} 2040 2768 0 0 0.18 0.18 {}
