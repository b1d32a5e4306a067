* madrona: the whole modulator above its leaf cells
.subckt madrona VDD VSS VREF CLK RSTN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ST STDIR E1 E2 E3 E4 PM BS
* bias currents (sourced into the consumers' NMOS diodes): OTA1 10 uA, OTA2 5 uA, vcm buffer 5 uA
xbias VDD VSS IOTA1 IOTA2 IVCM bias
* VREF/2 buffer; its output is the chip's common mode and drives the proof mass
xvcm VDD VSS VREF IVCM PM vcm
* clock phases, strobe, reset and the feedback steering from the comparator's decision
xph VDD VSS CLK RSTN Y YB P1 P1B P2 P2B P1E P1EB P2E P2EB LAT WIN RST RSTB
+ S1P S1PB S1N S1NB S2P S2PB S2N S2NB ST STDIR OPEN STEN STENB P14 P14B P23 P23B phases
* self-test force window: a fixed fraction of the clock, off while STEN is low
xst VDD VSS STEN STENB P1 P2 WIN OPEN sttimer
* first integrator: switches and capacitors; OTA1 inputs GA (INP) and GB (INN) behind Ch
xint1 VDD VSS VREF PM E1 E2 E3 E4 SA SB GA GB OUT1P OUT1N P1 P1B P2 P2B P1E P1EB
+ S2P S2PB S2N S2NB RST RSTB P14 P14B P23 P23B integ1
xota1 VDD VSS GA GB OUT1P OUT1N IOTA1 PM P1 P1B P2 P2B ota
* signed 6-bit offset trim on the summing nodes
xtrim VDD VSS VREF PM SA SB P1 P1B P2 P2B TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 trim
* second integrator: samples v1 in P2, integrates in P1; OTA2 INP = XB, INN = XA
xint2 VDD VSS VREF PM OUT1P OUT1N XA XB OUT2P OUT2N P1 P1B P2 P2B P2E P2EB
+ S1P S1PB S1N S1NB RST RSTB integ2
xota2 VDD VSS XB XA OUT2P OUT2N IOTA2 PM P1 P1B P2 P2B ota
* regenerative latch strobed by LAT, SR latch, bitstream buffer
xcmp VDD VSS OUT2P OUT2N LAT RSTN WIN Y YB BS comparator
.ends madrona
