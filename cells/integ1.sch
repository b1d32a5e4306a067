v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integ1: autozeroed first integrator (switches and capacitors; OTA1 outside). P1: electrodes precharged, SA/SB at VCM, OTA1 autozeroed onto Ch. P2: electrodes, Cfb1 and trim dump into SA/SB, Cint1 closed. The electrodes precharge in pairs, (E1, E4) on P14 and (E2, E3) on P23, which follow P1 unless the self-test holds one pair off} -600 -520 0 0 0.35 0.35 {}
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
C {ipin.sym} -600 80 0 0 {name=p27 lab=P14}
C {ipin.sym} -600 100 0 0 {name=p28 lab=P14B}
C {ipin.sym} -600 120 0 0 {name=p29 lab=P23}
C {ipin.sym} -600 140 0 0 {name=p30 lab=P23B}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPVE1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=E1}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=P14B}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=VREF}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {E1 to VREF in P14: three 4/0.15 devices, since at ss_cold one left the late pair 0.9 mV short after a 138 ns self-test precharge (tau ~26 ns); 3.5 pF then settles to 0.15 mV in 100 ns} -60 -352 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -400 0 0 {name=MPVE3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -370 0 1 {name=l5 lab=E3}
C {lab_pin.sym} 400 -400 0 0 {name=l6 lab=P23B}
C {lab_pin.sym} 440 -430 0 1 {name=l7 lab=VREF}
C {lab_pin.sym} 440 -400 0 1 {name=l8 lab=VDD}
T {as MPE1} 360 -352 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -400 0 0 {name=MNGE2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -430 0 1 {name=l9 lab=E2}
C {lab_pin.sym} 820 -400 0 0 {name=l10 lab=P23}
C {lab_pin.sym} 860 -370 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 -400 0 1 {name=l12 lab=VSS}
T {E2 to VSS in P23: Ron ~1 kohm at ss_cold} 780 -352 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -400 0 0 {name=MNGE4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -430 0 1 {name=l13 lab=E4}
C {lab_pin.sym} 1240 -400 0 0 {name=l14 lab=P14}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=MPVFA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1710 0 1 {name=l153 lab=FA}
C {lab_pin.sym} -20 1680 0 0 {name=l154 lab=P1B}
C {lab_pin.sym} 20 1650 0 1 {name=l155 lab=VREF}
C {lab_pin.sym} 20 1680 0 1 {name=l156 lab=VDD}
T {FA to VREF in P1 (0.25 pF)} -60 1728 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1680 0 0 {name=MNGFB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2460 0 0 {name=CHA0 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2430 0 1 {name=l1000 lab=GA}
C {lab_pin.sym} 0 2490 0 1 {name=l1001 lab=SA}
T {ch unit 1 pf, 8 a side (8 pf); bottom plate on sa} -60 2508 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2460 0 0 {name=CHA1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 2430 0 1 {name=l1002 lab=GA}
C {lab_pin.sym} 420 2490 0 1 {name=l1003 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2460 0 0 {name=CHA2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 2430 0 1 {name=l1004 lab=GA}
C {lab_pin.sym} 840 2490 0 1 {name=l1005 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2460 0 0 {name=CHA3 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2430 0 1 {name=l1006 lab=GA}
C {lab_pin.sym} 1260 2490 0 1 {name=l1007 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2460 0 0 {name=CHA4 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 2430 0 1 {name=l1008 lab=GA}
C {lab_pin.sym} 1680 2490 0 1 {name=l1009 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2460 0 0 {name=CHA5 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 2430 0 1 {name=l1010 lab=GA}
C {lab_pin.sym} 2100 2490 0 1 {name=l1011 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2720 0 0 {name=CHA6 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2690 0 1 {name=l1012 lab=GA}
C {lab_pin.sym} 0 2750 0 1 {name=l1013 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2720 0 0 {name=CHA7 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 2690 0 1 {name=l1014 lab=GA}
C {lab_pin.sym} 420 2750 0 1 {name=l1015 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2720 0 0 {name=CHB0 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 2690 0 1 {name=l1016 lab=GB}
C {lab_pin.sym} 840 2750 0 1 {name=l1017 lab=SB}
T {ch unit 1 pf, 8 a side; bottom plate on sb} 780 2768 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2720 0 0 {name=CHB1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2690 0 1 {name=l1018 lab=GB}
C {lab_pin.sym} 1260 2750 0 1 {name=l1019 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2720 0 0 {name=CHB2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 2690 0 1 {name=l1020 lab=GB}
C {lab_pin.sym} 1680 2750 0 1 {name=l1021 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2720 0 0 {name=CHB3 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 2690 0 1 {name=l1022 lab=GB}
C {lab_pin.sym} 2100 2750 0 1 {name=l1023 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2980 0 0 {name=CHB4 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2950 0 1 {name=l1024 lab=GB}
C {lab_pin.sym} 0 3010 0 1 {name=l1025 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2980 0 0 {name=CHB5 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 2950 0 1 {name=l1026 lab=GB}
C {lab_pin.sym} 420 3010 0 1 {name=l1027 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2980 0 0 {name=CHB6 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 2950 0 1 {name=l1028 lab=GB}
C {lab_pin.sym} 840 3010 0 1 {name=l1029 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2980 0 0 {name=CHB7 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2950 0 1 {name=l1030 lab=GB}
C {lab_pin.sym} 1260 3010 0 1 {name=l1031 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2980 0 0 {name=CIA0 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 2950 0 1 {name=l1032 lab=CA}
C {lab_pin.sym} 1680 3010 0 1 {name=l1033 lab=SA}
T {cint1 unit 1 pf, 10 a side (10 pf keeps v1 in its window); bottom plate on sa} 1620 3028 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2980 0 0 {name=CIA1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 2950 0 1 {name=l1034 lab=CA}
C {lab_pin.sym} 2100 3010 0 1 {name=l1035 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3240 0 0 {name=CIA2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3210 0 1 {name=l1036 lab=CA}
C {lab_pin.sym} 0 3270 0 1 {name=l1037 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 3240 0 0 {name=CIA3 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 3210 0 1 {name=l1038 lab=CA}
C {lab_pin.sym} 420 3270 0 1 {name=l1039 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 3240 0 0 {name=CIA4 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 3210 0 1 {name=l1040 lab=CA}
C {lab_pin.sym} 840 3270 0 1 {name=l1041 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 3240 0 0 {name=CIA5 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 3210 0 1 {name=l1042 lab=CA}
C {lab_pin.sym} 1260 3270 0 1 {name=l1043 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 3240 0 0 {name=CIA6 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 3210 0 1 {name=l1044 lab=CA}
C {lab_pin.sym} 1680 3270 0 1 {name=l1045 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3240 0 0 {name=CIA7 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 3210 0 1 {name=l1046 lab=CA}
C {lab_pin.sym} 2100 3270 0 1 {name=l1047 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3500 0 0 {name=CIA8 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3470 0 1 {name=l1048 lab=CA}
C {lab_pin.sym} 0 3530 0 1 {name=l1049 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 3500 0 0 {name=CIA9 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 3470 0 1 {name=l1050 lab=CA}
C {lab_pin.sym} 420 3530 0 1 {name=l1051 lab=SA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 3500 0 0 {name=CIB0 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 3470 0 1 {name=l1052 lab=CB}
C {lab_pin.sym} 840 3530 0 1 {name=l1053 lab=SB}
T {cint1 unit 1 pf, 10 a side; bottom plate on sb} 780 3548 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 3500 0 0 {name=CIB1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 3470 0 1 {name=l1054 lab=CB}
C {lab_pin.sym} 1260 3530 0 1 {name=l1055 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 3500 0 0 {name=CIB2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 3470 0 1 {name=l1056 lab=CB}
C {lab_pin.sym} 1680 3530 0 1 {name=l1057 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3500 0 0 {name=CIB3 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 3470 0 1 {name=l1058 lab=CB}
C {lab_pin.sym} 2100 3530 0 1 {name=l1059 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3760 0 0 {name=CIB4 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3730 0 1 {name=l1060 lab=CB}
C {lab_pin.sym} 0 3790 0 1 {name=l1061 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 3760 0 0 {name=CIB5 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 3730 0 1 {name=l1062 lab=CB}
C {lab_pin.sym} 420 3790 0 1 {name=l1063 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 3760 0 0 {name=CIB6 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 3730 0 1 {name=l1064 lab=CB}
C {lab_pin.sym} 840 3790 0 1 {name=l1065 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 3760 0 0 {name=CIB7 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 3730 0 1 {name=l1066 lab=CB}
C {lab_pin.sym} 1260 3790 0 1 {name=l1067 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 3760 0 0 {name=CIB8 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 3730 0 1 {name=l1068 lab=CB}
C {lab_pin.sym} 1680 3790 0 1 {name=l1069 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3760 0 0 {name=CIB9 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 3730 0 1 {name=l1070 lab=CB}
C {lab_pin.sym} 2100 3790 0 1 {name=l1071 lab=SB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4020 0 0 {name=CFA0 model=cap_mim_m3_1 W=7.63 L=7.63 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3990 0 1 {name=l1072 lab=TA}
C {lab_pin.sym} 0 4050 0 1 {name=l1073 lab=FA}
T {cfb1a 2 x 7.63 um = 2 x 122 ff: the drawn cell adds ~20 ff of wiring between fa and ta and ~5% to cint1, which centres cfb1/cint1 on 0.025 over the cap corners (integ1_alone, extracted). plate fa swings vref -> vcm, ta meets the summing node} -60 4068 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 4020 0 0 {name=CFA1 model=cap_mim_m3_1 W=7.63 L=7.63 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 3990 0 1 {name=l1074 lab=TA}
C {lab_pin.sym} 420 4050 0 1 {name=l1075 lab=FA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 4020 0 0 {name=CFB0 model=cap_mim_m3_1 W=7.63 L=7.63 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 3990 0 1 {name=l1076 lab=TB}
C {lab_pin.sym} 840 4050 0 1 {name=l1077 lab=FB}
T {cfb1b as cfb1a: plate fb swings vss -> vcm} 780 4068 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 4020 0 0 {name=CFB1 model=cap_mim_m3_1 W=7.63 L=7.63 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 3990 0 1 {name=l1078 lab=TB}
C {lab_pin.sym} 1260 4050 0 1 {name=l1079 lab=FB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MPVE1B L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l901 lab=E1}
C {lab_pin.sym} -20 -700 0 0 {name=l902 lab=P14B}
C {lab_pin.sym} 20 -730 0 1 {name=l903 lab=VREF}
C {lab_pin.sym} 20 -700 0 1 {name=l904 lab=VDD}
T {as MPVE1} -60 -652 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -850 0 0 {name=MPVE1C L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -820 0 1 {name=l905 lab=E1}
C {lab_pin.sym} -20 -850 0 0 {name=l906 lab=P14B}
C {lab_pin.sym} 20 -880 0 1 {name=l907 lab=VREF}
C {lab_pin.sym} 20 -850 0 1 {name=l908 lab=VDD}
T {as MPVE1} -60 -802 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -700 0 0 {name=MPVE3B L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -670 0 1 {name=l909 lab=E3}
C {lab_pin.sym} 400 -700 0 0 {name=l910 lab=P23B}
C {lab_pin.sym} 440 -730 0 1 {name=l911 lab=VREF}
C {lab_pin.sym} 440 -700 0 1 {name=l912 lab=VDD}
T {as MPVE3} 360 -652 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -850 0 0 {name=MPVE3C L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -820 0 1 {name=l913 lab=E3}
C {lab_pin.sym} 400 -850 0 0 {name=l914 lab=P23B}
C {lab_pin.sym} 440 -880 0 1 {name=l915 lab=VREF}
C {lab_pin.sym} 440 -850 0 1 {name=l916 lab=VDD}
T {as MPVE3} 360 -802 0 0 0.18 0.18 {}
