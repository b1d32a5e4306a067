* comparator: input-referred offset by a binary search, then the decision time for 1 mV beyond it

* The inputs see OTA2's outputs as in P1: about 10 kohm of closed-loop output resistance and the 2 pF
* that integ2 hangs on each output. LAT is the phase generator's strobe (high through P2, 0.2 ns edges).
* Y and YB each drive two NAND2 inputs of the steering gates (nfet 0.42/0.25, pfet 0.84/0.15) and 10 fF
* of wire between the blocks; BS drives 50 fF.
* The offset search steps vd (INP - INN) eleven times from +-32 mV, each step a fresh start with one
* strobe, and reads Y. A second strobe would start from the first one's decision: its hysteresis and
* the solver's error moved the trip point by up to 0.9 mV at tt.
* WIN, the phase generator's decision window, opens 2 ns before LAT rises and closes 5.5 ns after it,
* a little shorter than the shortest window the phase generator gives (5.75 ns at ff_cold).
* The decision run alternates the overdrive od about the trip point from strobe to strobe, changes it
* while LAT is low, and writes the waveforms for comparator_post.py.
* Steps of at most 50 ps bound the solver's error while the latch integrates its input (25 ps, or
* reltol 1e-4, give the same trip point and decisions within 0.02 ns).

.param vd=0 od=0

vdd vdd 0 dc {vdd} pwl(0 0 0.2u {vdd})
vrstn rstn 0 dc 0 pwl(0 0 0.3u 0 0.31u {vdd})
vlat lat 0 dc 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 0.5u 1u)
vwin win 0 dc 0 pulse(0 {vdd} 0.498u 0.2n 0.2n 7.3n 1u)

* inputs about 0.6 V
vcmp cmp 0 dc {0.6 + vd/2}
vcmn cmn 0 dc {0.6 - vd/2}
vodp sp cmp dc 0 pulse({-od/2} {od/2} 0.1u 10n 10n 990n 2u)
vodn sn cmn dc 0 pulse({od/2} {-od/2} 0.1u 10n 10n 990n 2u)
rp sp inp 10k
rn sn inn 10k
cp inp 0 2p
cn inn 0 2p

xc vdd 0 inp inn lat rstn win y yb bs comparator

* steering-gate load: NAND2 inputs with the other input high, the worst case for the load
.subckt nand2load a vdd vss
xna o a x vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xnb x vdd vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xpa o a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
xpb o vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
co o vss 2f
.ends
xly1 y vdd 0 nand2load
xly2 y vdd 0 nand2load
xlyb1 yb vdd 0 nand2load
xlyb2 yb vdd 0 nand2load
cwy y 0 10f
cwyb yb 0 10f
cbs bs 0 50f

.options method=trap
.control
set num_threads=1
* when the run began, for the simulation budget (benches/coretime.py)
shell date "+run started at %s.%N"
set tmax = 50p
save v(lat) v(y) v(yb) v(sp) v(sn)

* offset search; the bounds are kept as variables because every tran opens a new plot
set lo = -32m
set hi = 32m
repeat 11
  let mid = ($lo + $hi)/2
  set v = $&mid
  alterparam vd = $v
  reset
  tran 10p 0.56u 0 $tmax uic
  let last = length(time) - 1
  if v(y)[last] > v(yb)[last]
    set hi = $v
  else
    set lo = $v
  end
end
let trip = ($lo + $hi)/2
let offset_mv = 1e3*trip
echo "offset_mv = $&offset_mv"

* decision time, 1 mV either side of the trip point
set v = $&trip
alterparam vd = $v
alterparam od = 1m
reset
tran 10p 6.01u 0 $tmax uic
let over = v(sp) - v(sn) - $v
wrdata comparator_decide.dat v(lat) v(y) v(yb) over
rusage time
.endc
.end
