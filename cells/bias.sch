v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: self-biased constant-gm reference (beta multiplier, K=4, res_high_po) with NMOS cascodes, wide-swing} -1620 -1160 0 0 0.30 0.30 {}
T {PMOS cascodes, a start-up that turns itself off, and three cascoded PMOS outputs.} -1620 -1120 0 0 0.30 0.30 {}
T {M1 (1 unit) and M2A..M2D (4 units) run in weak inversion: Iref = n*Ut*ln(4)/R, so gm(unit) = Iref/(n*Ut) = ln(4)/R} -1620 -1080 0 0 0.25 0.25 {}
T {tracks 1/R (constant gm); Iref = 5 uA at tt with R1 = 14.7 kohm. Iref ~ T/R: 3.5..7.5 uA over corners. Outputs source into the consumers NMOS diodes (0.5..0.8 V).} -1620 -1050 0 0 0.25 0.25 {}
T {Ports: IOTA1 10 uA, IOTA2 5 uA, IVCM 5 uA (tt). Own supply current 3 x Iref ~ 15 uA at tt besides the outputs. NMOS and PMOS cascodes: ~1% current change for VDD 1.62..1.98 V.} -1620 -1020 0 0 0.25 0.25 {}
C {iopin.sym} -1620 -940 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1620 -910 0 0 {name=p2 lab=VSS}
C {opin.sym} -1620 -880 0 0 {name=p3 lab=IOTA1}
C {opin.sym} -1620 -850 0 0 {name=p4 lab=IOTA2}
C {opin.sym} -1620 -820 0 0 {name=p5 lab=IVCM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1440 -700 0 0 {name=M3 L=4 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1420 -670 0 1 {name=l1 sig_type=std_logic lab=S3}
C {lab_pin.sym} -1460 -700 0 0 {name=l2 sig_type=std_logic lab=PB}
C {lab_pin.sym} -1420 -730 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1420 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {M3: mirror unit 16/4 lvt: weak/moderate inversion, Vdsat < 0.15 V for headroom at 1.62 V; 64 um2: 3.6% sigma on the outputs} -1380 -720 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -540 -700 0 0 {name=M4 L=4 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -520 -670 0 1 {name=l5 sig_type=std_logic lab=S4}
C {lab_pin.sym} -560 -700 0 0 {name=l6 sig_type=std_logic lab=PB}
C {lab_pin.sym} -520 -730 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -520 -700 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {M4: same unit as M3, gate on PB (wide-swing diode via MC4)} -480 -720 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1440 -560 0 0 {name=MC3 L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1420 -530 0 1 {name=l9 sig_type=std_logic lab=NB}
C {lab_pin.sym} -1460 -560 0 0 {name=l10 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} -1420 -590 0 1 {name=l11 sig_type=std_logic lab=S3}
C {lab_pin.sym} -1420 -560 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {MC3: cascode 16/1 lvt: keeps M3 Vsd equal to M4 Vsd (same PCAS, same current)} -1380 -580 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -540 -560 0 0 {name=MC4 L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -520 -530 0 1 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} -560 -560 0 0 {name=l14 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} -520 -590 0 1 {name=l15 sig_type=std_logic lab=S4}
C {lab_pin.sym} -520 -560 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {MC4: cascode like MC3; its drain is the mirror gate PB (wide-swing diode)} -480 -580 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -1440 -380 0 0 {name=M1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 -410 0 1 {name=l17 sig_type=std_logic lab=D1}
C {lab_pin.sym} -1460 -380 0 0 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} -1420 -350 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1420 -380 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {M1: unit 4/2, weak inversion at 5 uA (gm/Id ~ 20); L=2 for matching and low DIBL} -1380 -400 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -540 -380 0 0 {name=M2A L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 -410 0 1 {name=l21 sig_type=std_logic lab=D2}
C {lab_pin.sym} -560 -380 0 0 {name=l22 sig_type=std_logic lab=NB}
C {lab_pin.sym} -520 -350 0 1 {name=l23 sig_type=std_logic lab=NR}
C {lab_pin.sym} -520 -380 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -252 -380 0 0 {name=M2B L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -232 -410 0 1 {name=l25 sig_type=std_logic lab=D2}
C {lab_pin.sym} -272 -380 0 0 {name=l26 sig_type=std_logic lab=NB}
C {lab_pin.sym} -232 -350 0 1 {name=l27 sig_type=std_logic lab=NR}
C {lab_pin.sym} -232 -380 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 36 -380 0 0 {name=M2C L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 56 -410 0 1 {name=l29 sig_type=std_logic lab=D2}
C {lab_pin.sym} 16 -380 0 0 {name=l30 sig_type=std_logic lab=NB}
C {lab_pin.sym} 56 -350 0 1 {name=l31 sig_type=std_logic lab=NR}
C {lab_pin.sym} 56 -380 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 324 -380 0 0 {name=M2D L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 344 -410 0 1 {name=l33 sig_type=std_logic lab=D2}
C {lab_pin.sym} 304 -380 0 0 {name=l34 sig_type=std_logic lab=NB}
C {lab_pin.sym} 344 -350 0 1 {name=l35 sig_type=std_logic lab=NR}
C {lab_pin.sym} 344 -380 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {M2A..M2D: K=4: four units like M1, drawn apart for a common centroid} 384 -400 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} -540 -260 0 0 {name=R1 W=1.41 L=59 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -540 -290 0 0 {name=l37 sig_type=std_logic lab=NR}
C {lab_pin.sym} -540 -230 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -560 -260 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {R1: 59/1.41 sq = 14.7 kohm: n*Ut*ln4 ~ 70 mV across it at 5 uA; W=1.41 for matching and low TC spread} -480 -280 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1440 -470 0 0 {name=MC1 L=1 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1420 -500 0 1 {name=l40 sig_type=std_logic lab=NB}
C {lab_pin.sym} -1460 -470 0 0 {name=l41 sig_type=std_logic lab=NB}
C {lab_pin.sym} -1420 -440 0 1 {name=l42 sig_type=std_logic lab=D1}
C {lab_pin.sym} -1420 -470 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {MC1: lvt cascode 16/1, gate on NB: M1 drain = NB - Vgs(lvt) ~ 0.17..0.22 V (> 4 Ut, saturated)} -1380 -490 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -540 -470 0 0 {name=MC2 L=1 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -520 -500 0 1 {name=l44 sig_type=std_logic lab=PB}
C {lab_pin.sym} -560 -470 0 0 {name=l45 sig_type=std_logic lab=NB}
C {lab_pin.sym} -520 -440 0 1 {name=l46 sig_type=std_logic lab=D2}
C {lab_pin.sym} -520 -470 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {MC2: same as MC1: M2 sees the same drain voltage as M1, so VDD no longer moves Iref (DIBL)} -480 -490 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -380 0 0 {name=M5 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -410 0 1 {name=l48 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 700 -380 0 0 {name=l49 sig_type=std_logic lab=NB}
C {lab_pin.sym} 740 -350 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -380 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {M5: copy of M1, 1x Iref into MPB} 780 -400 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -560 0 0 {name=MPB L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -530 0 1 {name=l52 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 700 -560 0 0 {name=l53 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 740 -590 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -560 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {MPB: 2/2 lvt (W/L 1/4 of the mirror unit) at Iref: Vsg(MPB) - Vsg(MC) leaves ~0.2 V across the mirrors} 780 -580 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=MS1 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -170 0 1 {name=l56 sig_type=std_logic lab=X}
C {lab_pin.sym} 700 -200 0 0 {name=l57 sig_type=std_logic lab=NB}
C {lab_pin.sym} 740 -230 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -200 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {MS1: weak pull-up of X (0.42/10, std Vt), gate on NB: fully on while NB = 0, < 0.1 uA once running} 780 -220 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -60 0 0 {name=MS2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -90 0 1 {name=l60 sig_type=std_logic lab=X}
C {lab_pin.sym} 700 -60 0 0 {name=l61 sig_type=std_logic lab=NB}
C {lab_pin.sym} 740 -30 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -60 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {MS2: 1/4 (1/8 of M1): pulls X low only once Iref is well up, so the start-up does not let go early} 780 -80 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 -60 0 0 {name=MS3 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1640 -90 0 1 {name=l64 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1600 -60 0 0 {name=l65 sig_type=std_logic lab=X}
C {lab_pin.sym} 1640 -30 0 1 {name=l66 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1640 -60 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {MS3: lvt 2/0.5 from PB to NB while X is high: pulls the PMOS gates down and NB up at once; Vgs = -NB (off) when running} 1680 -80 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1440 150 0 0 {name=MO1A L=4 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1420 180 0 1 {name=l68 sig_type=std_logic lab=SO1}
C {lab_pin.sym} -1460 150 0 0 {name=l69 sig_type=std_logic lab=PB}
C {lab_pin.sym} -1420 120 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1420 150 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1152 150 0 0 {name=MO1B L=4 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1132 180 0 1 {name=l72 sig_type=std_logic lab=SO1}
C {lab_pin.sym} -1172 150 0 0 {name=l73 sig_type=std_logic lab=PB}
C {lab_pin.sym} -1132 120 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1132 150 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {MO1A/B: 2 mirror units (separate, for matching) = 10 uA} -1092 130 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1440 290 0 0 {name=MCO1 L=1 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1420 320 0 1 {name=l76 sig_type=std_logic lab=IOTA1}
C {lab_pin.sym} -1460 290 0 0 {name=l77 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} -1420 260 0 1 {name=l78 sig_type=std_logic lab=SO1}
C {lab_pin.sym} -1420 290 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {MCO1: cascode 32/1 for 2 units: Rout > 10 Mohm, same Vsd on the mirrors as M4} -1380 270 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -180 150 0 0 {name=MO2 L=4 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -160 180 0 1 {name=l80 sig_type=std_logic lab=SO2}
C {lab_pin.sym} -200 150 0 0 {name=l81 sig_type=std_logic lab=PB}
C {lab_pin.sym} -160 120 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -160 150 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {MO2: 1 unit = 5 uA} -120 130 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -180 290 0 0 {name=MCO2 L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -160 320 0 1 {name=l84 sig_type=std_logic lab=IOTA2}
C {lab_pin.sym} -200 290 0 0 {name=l85 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} -160 260 0 1 {name=l86 sig_type=std_logic lab=SO2}
C {lab_pin.sym} -160 290 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {MCO2: cascode like MC3} -120 270 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 150 0 0 {name=MO3 L=4 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 180 0 1 {name=l88 sig_type=std_logic lab=SO3}
C {lab_pin.sym} 880 150 0 0 {name=l89 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 120 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 150 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {MO3: 1 unit = 5 uA} 960 130 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 290 0 0 {name=MCO3 L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 320 0 1 {name=l92 sig_type=std_logic lab=IVCM}
C {lab_pin.sym} 880 290 0 0 {name=l93 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 920 260 0 1 {name=l94 sig_type=std_logic lab=SO3}
C {lab_pin.sym} 920 290 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {MCO3: cascode like MC3} 960 270 0 0 0.20 0.20 {}
C {capa.sym} -1440 560 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1440 530 0 0 {name=l96 sig_type=std_logic lab=NB}
C {lab_pin.sym} -1440 590 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {capa.sym} -1170 560 0 0 {name=CW2 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1170 530 0 0 {name=l98 sig_type=std_logic lab=PB}
C {lab_pin.sym} -1170 590 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {capa.sym} -900 560 0 0 {name=CW3 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -900 530 0 0 {name=l100 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} -900 590 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {capa.sym} -630 560 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -630 530 0 0 {name=l102 sig_type=std_logic lab=NR}
C {lab_pin.sym} -630 590 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {capa.sym} -360 560 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -360 530 0 0 {name=l104 sig_type=std_logic lab=X}
C {lab_pin.sym} -360 590 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {capa.sym} -90 560 0 0 {name=CW6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -90 530 0 0 {name=l106 sig_type=std_logic lab=D2}
C {lab_pin.sym} -90 590 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {capa.sym} 180 560 0 0 {name=CW7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 180 530 0 0 {name=l108 sig_type=std_logic lab=IOTA1}
C {lab_pin.sym} 180 590 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {capa.sym} 450 560 0 0 {name=CW8 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 450 530 0 0 {name=l110 sig_type=std_logic lab=IOTA2}
C {lab_pin.sym} 450 590 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {capa.sym} 720 560 0 0 {name=CW9 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 530 0 0 {name=l112 sig_type=std_logic lab=IVCM}
C {lab_pin.sym} 720 590 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {CW1..CW9: wire load estimate (mirror gate PB and PCAS run to all seven PMOS columns; outputs to the cell edge)} -1440 620 0 0 0.20 0.20 {}
