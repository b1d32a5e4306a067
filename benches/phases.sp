* phases: non-overlap gaps, early-phase leads, the comparator's window and the self-test windows, whole modulator loaded
.include $ROOT/spice/madrona.spice
.include $ROOT/benches/lib/sensor.spice
.param tb5=0 tb4=0 tb3=0 tb2=0 tb1=0 tb0=0
.include $ROOT/benches/lib/chip_bench.spice
xs e1 e2 e3 e4 pm 0 sensor dc=0.1p
* self-test on from the first cycle, pulling towards E1 and E4; STDIR rises in time for the P1 of 19 us
Vst st 0 {vdd}
Vstdir stdir 0 PWL(0 0 18.2u 0 18.201u {vdd})
.options method=trap reltol=2e-3 klu bypass=1
.control
set num_threads=1
* when the run began, for the simulation budget (benches/coretime.py)
shell date "+run started at %s.%N"
save v(vdd) v(xdut.p1) v(xdut.p1b) v(xdut.p1e) v(xdut.p2) v(xdut.p2b) v(xdut.p2e) v(xdut.lat) v(xdut.win)
+ v(xdut.p14) v(xdut.p14b) v(xdut.p23) v(xdut.p23b)
* steps of at most 5 ns: with 50 ns steps through the timer's ramp the force window jittered by +-25 ns
* from cycle to cycle, a numerical artifact
tran 50n 19.6u 0 5n
let supply = v(vdd)[length(v(vdd)) - 1]
let lo = 0.1*supply
let hi = 0.9*supply
let mid = 0.5*supply

* P1 to P2 after 17.5 us, at switch thresholds of 10 % and 90 % of the supply
meas tran p1_off when v(xdut.p1)=$&lo fall=1 td=17.2u
meas tran p1b_off when v(xdut.p1b)=$&hi rise=1 td=17.2u
meas tran p2_on when v(xdut.p2)=$&lo rise=1 td=17.2u
meas tran p2b_on when v(xdut.p2b)=$&hi fall=1 td=17.2u
meas tran lat_up when v(xdut.lat)=$&mid rise=1 td=17.2u
meas tran win_off when v(xdut.win)=$&mid fall=1 td=17.2u
meas tran p1_mid when v(xdut.p1)=$&mid fall=1 td=17.2u
meas tran p14_off when v(xdut.p14)=$&lo fall=1 td=17.2u
meas tran p14b_off when v(xdut.p14b)=$&hi rise=1 td=17.2u
meas tran p23_off when v(xdut.p23)=$&lo fall=1 td=17.2u
meas tran p23b_off when v(xdut.p23b)=$&hi rise=1 td=17.2u
meas tran p1e_mid when v(xdut.p1e)=$&mid fall=1 td=17.2u

* P2 to P1 after 18.0 us
meas tran p2_off when v(xdut.p2)=$&lo fall=1 td=17.7u
meas tran p2b_off when v(xdut.p2b)=$&hi rise=1 td=17.7u
meas tran p1_on when v(xdut.p1)=$&lo rise=1 td=17.7u
meas tran p1b_on when v(xdut.p1b)=$&hi fall=1 td=17.7u
meas tran p2_mid when v(xdut.p2)=$&mid fall=1 td=17.7u
meas tran p2e_mid when v(xdut.p2e)=$&mid fall=1 td=17.7u

let p1_last = max(max(p1_off, p1b_off), max(max(p14_off, p14b_off), max(p23_off, p23b_off)))
let gap12 = (min(p2_on, p2b_on) - p1_last)*1e9
let gap21 = (min(p1_on, p1b_on) - max(p2_off, p2b_off))*1e9
let gap = min(gap12, gap21)
let lead1 = (p1_mid - p1e_mid)*1e9
let lead2 = (p2_mid - p2e_mid)*1e9
let lead = min(lead1, lead2)
let window = (min(win_off, min(p2_on, p2b_on)) - lat_up)*1e9
echo "gap12_ns = $&gap12"
echo "gap21_ns = $&gap21"
echo "gap_ns = $&gap"
echo "lead1_ns = $&lead1"
echo "lead2_ns = $&lead2"
echo "lead_ns = $&lead"
echo "window_ns = $&window"

* self-test windows in the P1 of 17 us (pulling E1 and E4) and of 19 us (pulling E2 and E3), at mid supply
meas tran a14_on when v(xdut.p14)=$&mid rise=1 td=16.9u
meas tran a23_on when v(xdut.p23)=$&mid rise=1 td=16.9u
meas tran a23_off when v(xdut.p23)=$&mid fall=1 td=16.9u
meas tran b23_on when v(xdut.p23)=$&mid rise=1 td=18.9u
meas tran b14_on when v(xdut.p14)=$&mid rise=1 td=18.9u
meas tran b14_off when v(xdut.p14)=$&mid fall=1 td=18.9u
let force14 = (a23_on - a14_on)*1e9
let force23 = (b14_on - b23_on)*1e9
let pre14 = (a23_off - a23_on)*1e9
let pre23 = (b14_off - b14_on)*1e9
let force_lo = min(force14, force23)
let force_hi = max(force14, force23)
let precharge = min(pre14, pre23)
echo "force14_ns = $&force14"
echo "force23_ns = $&force23"
echo "force_lo_ns = $&force_lo"
echo "force_hi_ns = $&force_hi"
echo "precharge14_ns = $&pre14"
echo "precharge23_ns = $&pre23"
echo "precharge_ns = $&precharge"
rusage time
.endc
.end
