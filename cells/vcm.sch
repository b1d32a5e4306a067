v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcm: VCM = VREF/2 from a matched res_high_po divider, buffered by a unity-gain 5-transistor OTA} -1620 -1160 0 0 0.30 0.30 {}
T {(lvt PMOS pair, NMOS mirror) whose output pole is the 30 pF MIM decoupling plus the proof-mass load.} -1620 -1120 0 0 0.30 0.30 {}
T {Load-compensated: UGF = gm(MP2)/(2 pi CL) = 130..200 kHz with CL ~ 40 pF; mirror pole ~7 MHz, so PM ~ 90 deg at every corner.} -1620 -1080 0 0 0.25 0.25 {}
T {IB: 5 uA in (from bias IVCM) into MNB; tail 2 x IB = 10 uA. Supply 3 x IB ~ 15 uA at tt. VREF draws 12 uA (100 kohm).} -1620 -1050 0 0 0.25 0.25 {}
C {iopin.sym} -1620 -980 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1620 -950 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1620 -920 0 0 {name=p3 lab=VREF}
C {ipin.sym} -1620 -890 0 0 {name=p4 lab=IB}
C {opin.sym} -1620 -860 0 0 {name=p5 lab=VCM}
C {sky130_fd_pr/res_high_po.sym} -1440 -760 0 0 {name=RT1 W=1.41 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1440 -790 0 0 {name=l1 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -1440 -730 0 0 {name=l2 sig_type=std_logic lab=RM}
C {lab_pin.sym} -1460 -760 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {RT1,RT2,RB1,RB2: equal segments 100/1.41 sq (~25 kohm), interleaved ABBA; wide for 0.1% matching} -1380 -780 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} -1440 -660 0 0 {name=RT2 W=1.41 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1440 -690 0 0 {name=l4 sig_type=std_logic lab=RM}
C {lab_pin.sym} -1440 -630 0 0 {name=l5 sig_type=std_logic lab=VP}
C {lab_pin.sym} -1460 -660 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1440 -560 0 0 {name=RB1 W=1.41 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1440 -590 0 0 {name=l7 sig_type=std_logic lab=VP}
C {lab_pin.sym} -1440 -530 0 0 {name=l8 sig_type=std_logic lab=RN}
C {lab_pin.sym} -1460 -560 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1440 -460 0 0 {name=RB2 W=1.41 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1440 -490 0 0 {name=l10 sig_type=std_logic lab=RN}
C {lab_pin.sym} -1440 -430 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1460 -460 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {divider total ~100 kohm: 12 uA from VREF, 25 kohm source for the pair gate} -1380 -480 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -1440 -200 0 0 {name=MNB L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1420 -230 0 1 {name=l13 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1460 -200 0 0 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} -1420 -170 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1420 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MNB: 2/2 diode for IB, 0.76..0.78 V: inside the bias outputs compliance} -1380 -220 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} -720 -200 0 0 {name=MNM L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -700 -230 0 1 {name=l17 sig_type=std_logic lab=PT}
C {lab_pin.sym} -740 -200 0 0 {name=l18 sig_type=std_logic lab=IB}
C {lab_pin.sym} -700 -170 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -700 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MNM: 1:1 copy of MNB into MPD} -660 -220 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -720 -400 0 0 {name=MPD L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -700 -370 0 1 {name=l21 sig_type=std_logic lab=PT}
C {lab_pin.sym} -740 -400 0 0 {name=l22 sig_type=std_logic lab=PT}
C {lab_pin.sym} -700 -430 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -700 -400 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {MPD: tail mirror unit 8/2 lvt, Vdsat ~0.15..0.2 V} -660 -420 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -820 0 0 {name=MTA L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 200 -790 0 1 {name=l25 sig_type=std_logic lab=TL}
C {lab_pin.sym} 160 -820 0 0 {name=l26 sig_type=std_logic lab=PT}
C {lab_pin.sym} 200 -850 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -820 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 468 -820 0 0 {name=MTB L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 488 -790 0 1 {name=l29 sig_type=std_logic lab=TL}
C {lab_pin.sym} 448 -820 0 0 {name=l30 sig_type=std_logic lab=PT}
C {lab_pin.sym} 488 -850 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 488 -820 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {MTA,MTB: 2 units: 10 uA tail; Vsd >= 0.26 V at ss_cold 1.62 V} 528 -840 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -620 0 0 {name=MP1 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 200 -590 0 1 {name=l33 sig_type=std_logic lab=DL}
C {lab_pin.sym} 160 -620 0 0 {name=l34 sig_type=std_logic lab=VP}
C {lab_pin.sym} 200 -650 0 1 {name=l35 sig_type=std_logic lab=TL}
C {lab_pin.sym} 200 -620 0 1 {name=l36 sig_type=std_logic lab=TL}
T {MP1 (+ in, divider) / MP2 (- in, VCM): 40/4 lvt, 4 fingers, own well on TL; gm/Id 10..15;} 576 -640 0 0 0.20 0.20 {}
T {160 um2 each: VCM sigma 1.0 mV (30-sample MC); lvt Vsg ~0.4..0.75 V keeps the tail saturated at VCM = 0.6 V, 1.62 V} 576 -620 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 468 -620 0 0 {name=MP2 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 488 -590 0 1 {name=l37 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 448 -620 0 0 {name=l38 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 488 -650 0 1 {name=l39 sig_type=std_logic lab=TL}
C {lab_pin.sym} 488 -620 0 1 {name=l40 sig_type=std_logic lab=TL}
C {sky130_fd_pr/nfet_01v8.sym} 180 -420 0 0 {name=MN3 L=8 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -450 0 1 {name=l41 sig_type=std_logic lab=DL}
C {lab_pin.sym} 160 -420 0 0 {name=l42 sig_type=std_logic lab=DL}
C {lab_pin.sym} 200 -390 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -420 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {MN3/MN4: mirror 16/8: Vgs 0.64..0.69 V, close to VCM (small systematic offset, room for MP1 at ff hot); L=8 for gain} 576 -440 0 0 0.20 0.20 {}
T {and 128 um2 for matching; DC loop gain 41..43 dB} 576 -420 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 468 -420 0 0 {name=MN4 L=8 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 488 -450 0 1 {name=l45 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 448 -420 0 0 {name=l46 sig_type=std_logic lab=DL}
C {lab_pin.sym} 488 -390 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 488 -420 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -240 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=16 spiceprefix=X}
C {lab_pin.sym} 180 -270 0 0 {name=l49 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 180 -210 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {CD: 16 x 30x30 um MIM = 30 pF (+-12% over corners): the dominant pole; absorbs the kick of SA/SB and PM} 240 -260 0 0 0.20 0.20 {}
C {capa.sym} -1440 0 0 0 {name=CW1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1440 -30 0 0 {name=l51 sig_type=std_logic lab=VP}
C {lab_pin.sym} -1440 30 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {capa.sym} -1170 0 0 0 {name=CW2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1170 -30 0 0 {name=l53 sig_type=std_logic lab=DL}
C {lab_pin.sym} -1170 30 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {capa.sym} -900 0 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -900 -30 0 0 {name=l55 sig_type=std_logic lab=TL}
C {lab_pin.sym} -900 30 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {capa.sym} -630 0 0 0 {name=CW4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -630 -30 0 0 {name=l57 sig_type=std_logic lab=PT}
C {lab_pin.sym} -630 30 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {capa.sym} -360 0 0 0 {name=CW5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -360 -30 0 0 {name=l59 sig_type=std_logic lab=IB}
C {lab_pin.sym} -360 30 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {capa.sym} -90 0 0 0 {name=CW6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -90 -30 0 0 {name=l61 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -90 30 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {capa.sym} 180 0 0 0 {name=CW7 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 180 -30 0 0 {name=l63 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 180 30 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {CW1..CW7: wire load estimate (VCM runs around the 30 pF array to the cell edge)} -1440 60 0 0 0.20 0.20 {}
