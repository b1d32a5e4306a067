* startup: bias start-up from discharged nodes, after a 10 us and after a 2 ms supply ramp
*
* The bias block with its real loads: NMOS diodes like the consumers' (OTA tail mirrors, vcm's IB input),
* so the outputs sit at 0.6..0.8 V as in the chip; each output current is read by a 0 V source.
* live:    an operating point at full VDD with the outputs set (.nodeset) to the live state gives each
*          output's live current (iota1_ua, iota2_ua, ivcm_ua) and the block's own supply current.
* start_us:      after a 0 -> VDD ramp of 10 us from 0 V everywhere (uic), the time after the ramp ends
*                until every output current stays within 5% of its live value; 999 if one is still out
*                at the end of the run (a bias that stays dead fails here).
* start_slow_us: the same after a 2 ms ramp (coarse steps).
* final_err_pct: the largest |final - live| / live over the three outputs and both ramps.
.param tramp=10u
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xb vdd 0 o1 o2 o3 bias
v1 o1 d1 0
v2 o2 d2 0
v3 o3 d3 0
xl1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xl2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xl3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
* gate and wiring load of the consumers
cl1 d1 0 0.5p
cl2 d2 0 0.5p
cl3 d3 0 0.5p
* live state for the operating point: the outputs' diodes carry current
.nodeset v(o1)=0.7 v(o2)=0.7 v(o3)=0.7
.control
set num_threads=1
* when the run began, for the simulation budget (benches/coretime.py)
shell date "+run started at %s.%N"
op
let live1 = i(v1)
let live2 = i(v2)
let live3 = i(v3)
let isup_live = -i(vdd) - live1 - live2 - live3
* keep the live values across the plots of the transients
set lv1 = $&live1
set lv2 = $&live2
set lv3 = $&live3
let l1 = live1*1e6
let l2 = live2*1e6
let l3 = live3*1e6
let isup_ua = isup_live*1e6
echo "iota1_ua = $&l1"
echo "iota2_ua = $&l2"
echo "ivcm_ua = $&l3"
echo "isup_bias_ua = $&isup_ua"
* --- fast ramp: 10 us, then 50 us of watching ---
tran 20n 60u 0 50n uic
let bad = (abs(i(v1)/$lv1 - 1) gt 0.05) or (abs(i(v2)/$lv2 - 1) gt 0.05) or (abs(i(v3)/$lv3 - 1) gt 0.05)
let tlast = vecmax(time * bad)
let tend = vecmax(time)
let n = length(time) - 1
let e1 = abs(i(v1)[n]/$lv1 - 1)
let e2 = abs(i(v2)[n]/$lv2 - 1)
let e3 = abs(i(v3)[n]/$lv3 - 1)
let errf = e1
if e2 > errf
  let errf = e2
end
if e3 > errf
  let errf = e3
end
set errfast = $&errf
if tlast >= tend
  let start_us = 999
  echo "startup: an output current is still off its live value by more than 5% at the end of the fast-ramp run"
else
  let start_us = (tlast - 10u)*1e6
  if start_us < 0
    let start_us = 0
  end
end
echo "start_us = $&start_us"
* --- slow ramp: 2 ms, then 200 us of watching; coarse steps ---
alterparam tramp=2m
reset
tran 1u 2.2m 0 2u uic
let bad = (abs(i(v1)/$lv1 - 1) gt 0.05) or (abs(i(v2)/$lv2 - 1) gt 0.05) or (abs(i(v3)/$lv3 - 1) gt 0.05)
let tlast = vecmax(time * bad)
let tend = vecmax(time)
let n = length(time) - 1
let e1 = abs(i(v1)[n]/$lv1 - 1)
let e2 = abs(i(v2)[n]/$lv2 - 1)
let e3 = abs(i(v3)[n]/$lv3 - 1)
let errs = $errfast
if e1 > errs
  let errs = e1
end
if e2 > errs
  let errs = e2
end
if e3 > errs
  let errs = e3
end
if tlast >= tend
  let start_slow_us = 999
  echo "startup: an output current is still off its live value by more than 5% at the end of the slow-ramp run"
else
  let start_slow_us = (tlast - 2m)*1e6
  if start_slow_us < 0
    let start_slow_us = 0
  end
end
echo "start_slow_us = $&start_slow_us"
let final_err_pct = errs*100
echo "final_err_pct = $&final_err_pct"
rusage time
.endc
.end
