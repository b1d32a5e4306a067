* a feedback pair of two units a side behind 1 kohm switches, TA and TB to a VCM with a 1 Mohm resistor's noise
.subckt sky130_fd_pr__cap_mim_m3_1 c1 c2 w=1 l=1
C0 c1 c2 {w*l*1f}
.ends
.subckt integ1 VCM VREF VSS
XCFA0 TA FA sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCFA1 FA TA sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCFB0 TB FB sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCFB1 TB FB sky130_fd_pr__cap_mim_m3_1 W=10 L=10
RTA TA VCM 1k
RTB TB VCM 1k
RFA FA VREF 1k
RFB FB VSS 1k
CTA TA VSS 20f
CTB TB VSS 20f
CFA FA VSS 20f
CFB FB VSS 20f
.ends
Vref vref 0 DC 1.2 AC 1
Rn n 0 1meg
Evcm vcm 0 n 0 1
xint1 vcm vref 0 integ1
