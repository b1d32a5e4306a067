v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: folded-cascode fully differential OTA, lvt PMOS input, NMOS fold, SC CMFB on the fold sinks. All currents are multiples of IB (Iu): tail 12 Iu, sinks 8 Iu, branches 2 Iu, bias 4 Iu, plus IB itself -> ~21 Iu from VDD (214 uA at IB = 10 uA). DC gain 74..77 dB over corners: the NMOS side (gm5 ro5 (ro3||ro1)) sets it, so M1, M3 and M5 are long and the branches run at 2 Iu.} -600 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -500 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -720 0 0 {name=p3 lab=INP}
C {ipin.sym} -500 -680 0 0 {name=p4 lab=INN}
C {opin.sym} -500 -640 0 0 {name=p5 lab=OUTP}
C {opin.sym} -500 -600 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -500 -560 0 0 {name=p7 lab=IB}
C {ipin.sym} -500 -520 0 0 {name=p8 lab=VCMR}
C {ipin.sym} -500 -480 0 0 {name=p9 lab=P1}
C {ipin.sym} -500 -440 0 0 {name=p10 lab=P1B}
C {ipin.sym} -500 -400 0 0 {name=p11 lab=P2}
C {ipin.sym} -500 -360 0 0 {name=p12 lab=P2B}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MB1 L=3 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=nx1}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MB1: IB diode, NMOS unit W/L=18/3 (one finger of the sinks): Vdsat 0.12 V tt, 0.15 V ss hot; L=3 for the sinks' ro (see M3)} 60 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -600 0 0 {name=MB1C L=2.5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -630 0 1 {name=l5 sig_type=std_logic lab=IB}
C {lab_pin.sym} 400 -600 0 0 {name=l6 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 440 -570 0 1 {name=l7 sig_type=std_logic lab=nx1}
C {lab_pin.sym} 440 -600 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MB1C: cascode at M5's density (W/L=40/2.5 per Iu), so MB1 sits at the sinks' Vds (fold-node voltage) and the sinks mirror IB} 480 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -600 0 0 {name=MB2 L=3 W=9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -630 0 1 {name=l9 sig_type=std_logic lab=vbp0}
C {lab_pin.sym} 820 -600 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 860 -570 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 -600 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MB2: Iu/2 (half unit) for the VCN stack; not cascoded so the bias cannot latch off (startup)} 900 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -600 0 0 {name=MP0 L=2 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -570 0 1 {name=l13 sig_type=std_logic lab=vbp0}
C {lab_pin.sym} 1240 -600 0 0 {name=l14 sig_type=std_logic lab=vbp0}
C {lab_pin.sym} 1280 -630 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 -600 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {MP0: half-unit PMOS diode, only feeds MP3} 1320 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -600 0 0 {name=MP3 L=2 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -570 0 1 {name=l17 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1660 -600 0 0 {name=l18 sig_type=std_logic lab=vbp0}
C {lab_pin.sym} 1700 -630 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -600 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {MP3: 3x MP0 = 1.5 Iu into MN3: VCN must recover fast from the fold-node kick through the cascode gates (2 pF) after a slewing step} 1740 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -600 0 0 {name=MB5 L=3 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=l21 sig_type=std_logic lab=nx5}
C {lab_pin.sym} 2080 -600 0 0 {name=l22 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2120 -570 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -600 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {MB5: unit, 1 Iu into the PMOS reference; cascoded (MB5C) to sit at MB1's Vds, so PMOS currents are exact multiples} 2160 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -340 0 0 {name=MB5C L=2.5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 -340 0 0 {name=l26 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 -310 0 1 {name=l27 sig_type=std_logic lab=nx5}
C {lab_pin.sym} 20 -340 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MB5C: cascode, as MB1C} 60 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -340 0 0 {name=MPB L=2 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -310 0 1 {name=l29 sig_type=std_logic lab=py1}
C {lab_pin.sym} 400 -340 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 -370 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -340 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {MPB: unit PMOS (lvt W/L=10/2, Vdsat~0.26 V; L=2 so the tail, at a larger Vsd, still mirrors within ~1%): reference of tail and top sources} 480 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -340 0 0 {name=MPBC L=2 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -310 0 1 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 -340 0 0 {name=l34 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 860 -370 0 1 {name=l35 sig_type=std_logic lab=py1}
C {lab_pin.sym} 860 -340 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {MPBC: wide-swing cascode (density of M7, 32/2 per Iu), puts MPB at the top sources' Vds} 900 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -340 0 0 {name=MN3 L=2.5 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -370 0 1 {name=l37 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1240 -340 0 0 {name=l38 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1280 -310 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -340 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {MN3: weak diode (W/L=3/2.5 at 1.5 Iu, same density as before): VCN = Vth + ~2 Vov, fold node 0.23 V tt, 0.29 V ss hot, tracks the sinks' Vdsat; gm 90 uS} 1320 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -340 0 0 {name=MB4 L=3 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -370 0 1 {name=l41 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1660 -340 0 0 {name=l42 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1700 -310 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -340 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {MB4: 1 Iu for the PMOS cascode bias} 1740 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -340 0 0 {name=MP4A L=2 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -310 0 1 {name=l45 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2080 -340 0 0 {name=l46 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2120 -370 0 1 {name=l47 sig_type=std_logic lab=py4}
C {lab_pin.sym} 2120 -340 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {MP4A: diode at the PMOS cascodes' density (W/L=32/2 per Iu): VCP = V(py4) - Vsg(cascode)} 2160 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -80 0 0 {name=MP4B L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l49 sig_type=std_logic lab=py4}
C {lab_pin.sym} -20 -80 0 0 {name=l50 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 -110 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -80 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {MP4B: triode, sets VDD - V(py4) ~ 0.4..0.5 V (top source Vdsat 0.26..0.33 V + margin)} 60 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -80 0 0 {name=MT L=2 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -50 0 1 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 -80 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 -110 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -80 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {MT: tail 12 Iu = 120 uA, 12 unit fingers (W/L=120/2); Vsd 0.26 V at ss/1.62 V/-40 C (Vdsat ~0.21 V)} 480 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -80 0 0 {name=M1 L=1.5 W=240 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -50 0 1 {name=l57 sig_type=std_logic lab=fn}
C {lab_pin.sym} 820 -80 0 0 {name=l58 sig_type=std_logic lab=INP}
C {lab_pin.sym} 860 -110 0 1 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 -80 0 1 {name=l60 sig_type=std_logic lab=tail}
T {M1: input, lvt W/L=240/1.5 at 60 uA: gm/Id~12.5, gm>=0.64 mS at every corner; L=1.5 (was 1) doubles ro (137 k) at the fold node for gain and cuts 1/f; Cgg 1.2 pF; well tied to tail} 900 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -80 0 0 {name=M2 L=1.5 W=240 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -50 0 1 {name=l61 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1240 -80 0 0 {name=l62 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1280 -110 0 1 {name=l63 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 -80 0 1 {name=l64 sig_type=std_logic lab=tail}
T {M2: input, matched to M1} 1320 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -80 0 0 {name=M3 L=3 W=144 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -110 0 1 {name=l65 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1660 -80 0 0 {name=l66 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1700 -50 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -80 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {M3: fold sink 8 Iu = 80 uA (60 pair + 20 branch), W/L=144/3: L=3 (was 2) doubles ro (68 k tt) for gain; W/L=48 keeps Vdsat 0.12 V tt / 0.15 V ss hot for the 0.45 V output floor; gate is the CMFB node (Cgg 2.3 pF); gm 1.2 mS, the main noise source} 1740 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -80 0 0 {name=M4 L=3 W=144 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -110 0 1 {name=l69 sig_type=std_logic lab=fn}
C {lab_pin.sym} 2080 -80 0 0 {name=l70 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2120 -50 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -80 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {M4: fold sink, matched to M3} 2160 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=M5 L=2.5 W=80 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l73 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 180 0 0 {name=l74 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 210 0 1 {name=l75 sig_type=std_logic lab=fp}
C {lab_pin.sym} 20 180 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {M5: NMOS cascode, 20 uA, W/L=80/2.5: gm*ro~170 tt, 128 ss hot (sets the NMOS-side Rout, the gain limit); Vdsat 0.08..0.11 V; fold pole (gm 0.32 mS / ~1 pF) ~50 MHz keeps P1 PM ~78 deg; L=4 was tried: PM 66 deg} 60 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 180 0 0 {name=M6 L=2.5 W=80 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 150 0 1 {name=l77 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 400 180 0 0 {name=l78 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 440 210 0 1 {name=l79 sig_type=std_logic lab=fn}
C {lab_pin.sym} 440 180 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {M6: NMOS cascode, matched to M5} 480 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 180 0 0 {name=M7 L=2 W=64 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 210 0 1 {name=l81 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 820 180 0 0 {name=l82 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 860 150 0 1 {name=l83 sig_type=std_logic lab=pp}
C {lab_pin.sym} 860 180 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {M7: PMOS cascode, 20 uA, lvt W/L=64/2: Vdsat 0.15..0.2 V (wide, for the high-side swing), gm*ro~150; Rout(PMOS side) ~50 Mohm} 900 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 180 0 0 {name=M8 L=2 W=64 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 210 0 1 {name=l85 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1240 180 0 0 {name=l86 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1280 150 0 1 {name=l87 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1280 180 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {M8: PMOS cascode, matched to M7} 1320 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 180 0 0 {name=M9 L=2 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=l89 sig_type=std_logic lab=pp}
C {lab_pin.sym} 1660 180 0 0 {name=l90 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1700 150 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 180 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {M9: top source 2 Iu = 20 uA (2 unit fingers; was 3 Iu): less branch current raises both cascodes' Rout; low gm/Id for noise} 1740 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 180 0 0 {name=M10 L=2 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 210 0 1 {name=l93 sig_type=std_logic lab=pn}
C {lab_pin.sym} 2080 180 0 0 {name=l94 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 150 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 180 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {M10: top source, matched to M9} 2160 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CS1 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l97 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 0 630 0 1 {name=l98 sig_type=std_logic lab=OUTP}
T {CS1: sense cap ~1 pF, top plate on the high-Z CMFB node; with the sink gates (4.7 pF) the CM sense gain is ~0.3: CM loop UGF 4..7 MHz, PM >80 deg} 30 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 600 0 0 {name=CS2 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l99 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 420 630 0 1 {name=l100 sig_type=std_logic lab=OUTN}
T {CS2: sense cap, matched to CS1} 450 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 600 0 0 {name=CRA1 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l101 sig_type=std_logic lab=ra1i}
C {lab_pin.sym} 840 630 0 1 {name=l102 sig_type=std_logic lab=ra1o}
T {CRA1: refresh cap ~0.25 pF (Cs/4: ~20%/cycle correction)} 870 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 600 0 0 {name=CRA2 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l103 sig_type=std_logic lab=ra2i}
C {lab_pin.sym} 1260 630 0 1 {name=l104 sig_type=std_logic lab=ra2o}
T {CRA2: refresh cap} 1290 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 600 0 0 {name=CRB1 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1680 570 0 1 {name=l105 sig_type=std_logic lab=rb1i}
C {lab_pin.sym} 1680 630 0 1 {name=l106 sig_type=std_logic lab=rb1o}
T {CRB1: refresh cap} 1710 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 600 0 0 {name=CRB2 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l107 sig_type=std_logic lab=rb2i}
C {lab_pin.sym} 2100 630 0 1 {name=l108 sig_type=std_logic lab=rb2o}
T {CRB2: refresh cap} 2130 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MNSA1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l109 sig_type=std_logic lab=ra1o}
C {lab_pin.sym} -20 900 0 0 {name=l110 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 930 0 1 {name=l111 sig_type=std_logic lab=VCMR}
C {lab_pin.sym} 20 900 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1010 0 0 {name=MPSA1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1040 0 1 {name=l113 sig_type=std_logic lab=ra1o}
C {lab_pin.sym} -20 1010 0 0 {name=l114 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 20 980 0 1 {name=l115 sig_type=std_logic lab=VCMR}
C {lab_pin.sym} 20 1010 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 900 0 0 {name=MNSA2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 870 0 1 {name=l117 sig_type=std_logic lab=ra1i}
C {lab_pin.sym} 300 900 0 0 {name=l118 sig_type=std_logic lab=P1}
C {lab_pin.sym} 340 930 0 1 {name=l119 sig_type=std_logic lab=IB}
C {lab_pin.sym} 340 900 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1010 0 0 {name=MPSA2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 1040 0 1 {name=l121 sig_type=std_logic lab=ra1i}
C {lab_pin.sym} 300 1010 0 0 {name=l122 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 340 980 0 1 {name=l123 sig_type=std_logic lab=IB}
C {lab_pin.sym} 340 1010 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 900 0 0 {name=MNSA3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 870 0 1 {name=l125 sig_type=std_logic lab=ra1o}
C {lab_pin.sym} 620 900 0 0 {name=l126 sig_type=std_logic lab=P2}
C {lab_pin.sym} 660 930 0 1 {name=l127 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 660 900 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1010 0 0 {name=MPSA3 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1040 0 1 {name=l129 sig_type=std_logic lab=ra1o}
C {lab_pin.sym} 620 1010 0 0 {name=l130 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 660 980 0 1 {name=l131 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 660 1010 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 900 0 0 {name=MNSA4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 870 0 1 {name=l133 sig_type=std_logic lab=ra1i}
C {lab_pin.sym} 940 900 0 0 {name=l134 sig_type=std_logic lab=P2}
C {lab_pin.sym} 980 930 0 1 {name=l135 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 980 900 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1010 0 0 {name=MPSA4 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1040 0 1 {name=l137 sig_type=std_logic lab=ra1i}
C {lab_pin.sym} 940 1010 0 0 {name=l138 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 980 980 0 1 {name=l139 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 980 1010 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 900 0 0 {name=MNSA5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 870 0 1 {name=l141 sig_type=std_logic lab=ra2o}
C {lab_pin.sym} 1260 900 0 0 {name=l142 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1300 930 0 1 {name=l143 sig_type=std_logic lab=VCMR}
C {lab_pin.sym} 1300 900 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1010 0 0 {name=MPSA5 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 1040 0 1 {name=l145 sig_type=std_logic lab=ra2o}
C {lab_pin.sym} 1260 1010 0 0 {name=l146 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1300 980 0 1 {name=l147 sig_type=std_logic lab=VCMR}
C {lab_pin.sym} 1300 1010 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 900 0 0 {name=MNSA6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l149 sig_type=std_logic lab=ra2i}
C {lab_pin.sym} 1580 900 0 0 {name=l150 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1620 930 0 1 {name=l151 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1620 900 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1010 0 0 {name=MPSA6 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1040 0 1 {name=l153 sig_type=std_logic lab=ra2i}
C {lab_pin.sym} 1580 1010 0 0 {name=l154 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1620 980 0 1 {name=l155 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1620 1010 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 900 0 0 {name=MNSA7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 870 0 1 {name=l157 sig_type=std_logic lab=ra2o}
C {lab_pin.sym} 1900 900 0 0 {name=l158 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1940 930 0 1 {name=l159 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1940 900 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 1010 0 0 {name=MPSA7 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 1040 0 1 {name=l161 sig_type=std_logic lab=ra2o}
C {lab_pin.sym} 1900 1010 0 0 {name=l162 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1940 980 0 1 {name=l163 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1940 1010 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 900 0 0 {name=MNSA8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 870 0 1 {name=l165 sig_type=std_logic lab=ra2i}
C {lab_pin.sym} 2220 900 0 0 {name=l166 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2260 930 0 1 {name=l167 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2260 900 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1010 0 0 {name=MPSA8 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 1040 0 1 {name=l169 sig_type=std_logic lab=ra2i}
C {lab_pin.sym} 2220 1010 0 0 {name=l170 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 2260 980 0 1 {name=l171 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2260 1010 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1160 0 0 {name=MNSB1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l173 sig_type=std_logic lab=rb1o}
C {lab_pin.sym} -20 1160 0 0 {name=l174 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 1190 0 1 {name=l175 sig_type=std_logic lab=VCMR}
C {lab_pin.sym} 20 1160 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1270 0 0 {name=MPSB1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1300 0 1 {name=l177 sig_type=std_logic lab=rb1o}
C {lab_pin.sym} -20 1270 0 0 {name=l178 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 20 1240 0 1 {name=l179 sig_type=std_logic lab=VCMR}
C {lab_pin.sym} 20 1270 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1160 0 0 {name=MNSB2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 1130 0 1 {name=l181 sig_type=std_logic lab=rb1i}
C {lab_pin.sym} 300 1160 0 0 {name=l182 sig_type=std_logic lab=P2}
C {lab_pin.sym} 340 1190 0 1 {name=l183 sig_type=std_logic lab=IB}
C {lab_pin.sym} 340 1160 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1270 0 0 {name=MPSB2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 1300 0 1 {name=l185 sig_type=std_logic lab=rb1i}
C {lab_pin.sym} 300 1270 0 0 {name=l186 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 340 1240 0 1 {name=l187 sig_type=std_logic lab=IB}
C {lab_pin.sym} 340 1270 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1160 0 0 {name=MNSB3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1130 0 1 {name=l189 sig_type=std_logic lab=rb1o}
C {lab_pin.sym} 620 1160 0 0 {name=l190 sig_type=std_logic lab=P1}
C {lab_pin.sym} 660 1190 0 1 {name=l191 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 660 1160 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1270 0 0 {name=MPSB3 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 1300 0 1 {name=l193 sig_type=std_logic lab=rb1o}
C {lab_pin.sym} 620 1270 0 0 {name=l194 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 660 1240 0 1 {name=l195 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 660 1270 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1160 0 0 {name=MNSB4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1130 0 1 {name=l197 sig_type=std_logic lab=rb1i}
C {lab_pin.sym} 940 1160 0 0 {name=l198 sig_type=std_logic lab=P1}
C {lab_pin.sym} 980 1190 0 1 {name=l199 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 980 1160 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1270 0 0 {name=MPSB4 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1300 0 1 {name=l201 sig_type=std_logic lab=rb1i}
C {lab_pin.sym} 940 1270 0 0 {name=l202 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 980 1240 0 1 {name=l203 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 980 1270 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 1160 0 0 {name=MNSB5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 1130 0 1 {name=l205 sig_type=std_logic lab=rb2o}
C {lab_pin.sym} 1260 1160 0 0 {name=l206 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1300 1190 0 1 {name=l207 sig_type=std_logic lab=VCMR}
C {lab_pin.sym} 1300 1160 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1270 0 0 {name=MPSB5 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 1300 0 1 {name=l209 sig_type=std_logic lab=rb2o}
C {lab_pin.sym} 1260 1270 0 0 {name=l210 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1300 1240 0 1 {name=l211 sig_type=std_logic lab=VCMR}
C {lab_pin.sym} 1300 1270 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1160 0 0 {name=MNSB6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1130 0 1 {name=l213 sig_type=std_logic lab=rb2i}
C {lab_pin.sym} 1580 1160 0 0 {name=l214 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1620 1190 0 1 {name=l215 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1620 1160 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1270 0 0 {name=MPSB6 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1300 0 1 {name=l217 sig_type=std_logic lab=rb2i}
C {lab_pin.sym} 1580 1270 0 0 {name=l218 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1620 1240 0 1 {name=l219 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1620 1270 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 1160 0 0 {name=MNSB7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 1130 0 1 {name=l221 sig_type=std_logic lab=rb2o}
C {lab_pin.sym} 1900 1160 0 0 {name=l222 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1940 1190 0 1 {name=l223 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1940 1160 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 1270 0 0 {name=MPSB7 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 1300 0 1 {name=l225 sig_type=std_logic lab=rb2o}
C {lab_pin.sym} 1900 1270 0 0 {name=l226 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1940 1240 0 1 {name=l227 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1940 1270 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 1160 0 0 {name=MNSB8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 1130 0 1 {name=l229 sig_type=std_logic lab=rb2i}
C {lab_pin.sym} 2220 1160 0 0 {name=l230 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2260 1190 0 1 {name=l231 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2260 1160 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1270 0 0 {name=MPSB8 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 1300 0 1 {name=l233 sig_type=std_logic lab=rb2i}
C {lab_pin.sym} 2220 1270 0 0 {name=l234 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2260 1240 0 1 {name=l235 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2260 1270 0 1 {name=l236 sig_type=std_logic lab=VDD}
T {S*: CMFB transmission gates, lvt W=1 (n L=0.15, p L=0.35): conduct at 0.6..0.9 V at ss/1.62 V; Ron << 100 kohm (tau << 500 ns with 0.25 pF); set A (SA*) refreshes CRA to VCMR/IB in P1 and joins the outputs/CMFB node in P2, set B (SB*) the opposite} 0 820 0 0 0.2 0.2 {}
