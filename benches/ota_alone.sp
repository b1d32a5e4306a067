* ota alone: DC gain with its own SC CMFB clocked at 1 MHz

* The OTA is closed at DC with its outputs on the opposite inputs (the autozero connection, beta = 1),
* through two bench sources that add a differential offset vx. At the end of a phase every capacitor is
* at rest, so the input difference that remains is vod / A with A the OTA's static gain. Two settled
* values of vx give A = d(vod) / d(vid) without the OTA's offset. The step is read at the end of P1 and
* of P2, and the lower gain is the figure. No node touches only capacitors: the CMFB node inside the
* cell finds its level through the real switches during the clocked transient.

* node voltages must be good to well under a microvolt, since vid is vod / A
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 method=gear

.param vx1=-0.1 vx2=0.1 vcmr=0.6

vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vcmr vcmr 0 dc {vcmr}

* bias: 10 uA from a mirror with 20 Mohm and 0.2 pF at its output, 1 kohm of wiring to IB
ib vdd ibs dc 10u
rbo ibs vdd 20meg
cbo ibs 0 0.2p
rbw ibs ibn 1k

* phases: P1 (2..490 ns) and P2 (502..990 ns), 1 ns edges, complements alongside
vp1 p1 0 pulse(0 {vdd} 2n 1n 1n 487n 1u)
vp1b p1b 0 pulse({vdd} 0 2n 1n 1n 487n 1u)
vp2 p2 0 pulse(0 {vdd} 502n 1n 1n 487n 1u)
vp2b p2b 0 pulse({vdd} 0 502n 1n 1n 487n 1u)

* feedback with the differential offset: vx1 until 20 us, then vx2
vfp inn outp pwl(0 {vx1/2} 20u {vx1/2} 20.05u {vx2/2})
vfn outn inp pwl(0 {vx1/2} 20u {vx1/2} 20.05u {vx2/2})
cl1 outp 0 4p
cl2 outn 0 4p

xdut vdd 0 inp inn outp outn ibn vcmr p1 p1b p2 p2b ota

.control
set num_threads=1
* when the run began, for the simulation budget (benches/coretime.py)
shell date "+run started at %s.%N"
tran 1n 40u
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
* end of P1 and of P2, before and after the step
meas tran vod_p1a find vod at=19.485u
meas tran vid_p1a find vid at=19.485u
meas tran vod_p1b find vod at=39.485u
meas tran vid_p1b find vid at=39.485u
meas tran vod_p2a find vod at=19.985u
meas tran vid_p2a find vid at=19.985u
meas tran vod_p2b find vod at=39.985u
meas tran vid_p2b find vid at=39.985u
meas tran vcm_out find v(outp) at=39.485u
meas tran vcm_outn find v(outn) at=39.485u
let vcm_out = (vcm_out + vcm_outn)/2
let gain_p1_db = 20*log10(abs((vod_p1b - vod_p1a)/(vid_p1b - vid_p1a)))
let gain_p2_db = 20*log10(abs((vod_p2b - vod_p2a)/(vid_p2b - vid_p2a)))
let gain_db = gain_p1_db
if gain_p2_db < gain_p1_db
  let gain_db = gain_p2_db
end
echo "gain_p1_db = $&gain_p1_db"
echo "gain_p2_db = $&gain_p2_db"
echo "gain_db = $&gain_db"
echo "out_cm_v = $&vcm_out"
.endc
.end
