* phases: non-overlap gaps, early-phase leads and the comparator's window, whole modulator loaded
.include $ROOT/spice/madrona.spice
.include $ROOT/benches/lib/sensor.spice
.param tb5=0 tb4=0 tb3=0 tb2=0 tb1=0 tb0=0
.include $ROOT/benches/lib/chip_bench.spice
xs e1 e2 e3 e4 pm 0 sensor dc=0.1p
.options method=trap reltol=2e-3 klu bypass=1
.control
set num_threads=1
* when the run began, for the simulation budget (benches/coretime.py)
shell date "+run started at %s.%N"
save v(vdd) v(xdut.p1) v(xdut.p1b) v(xdut.p1e) v(xdut.p2) v(xdut.p2b) v(xdut.p2e) v(xdut.lat) v(xdut.win)
tran 50n 18.5u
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
meas tran p1e_mid when v(xdut.p1e)=$&mid fall=1 td=17.2u

* P2 to P1 after 18.0 us
meas tran p2_off when v(xdut.p2)=$&lo fall=1 td=17.7u
meas tran p2b_off when v(xdut.p2b)=$&hi rise=1 td=17.7u
meas tran p1_on when v(xdut.p1)=$&lo rise=1 td=17.7u
meas tran p1b_on when v(xdut.p1b)=$&hi fall=1 td=17.7u
meas tran p2_mid when v(xdut.p2)=$&mid fall=1 td=17.7u
meas tran p2e_mid when v(xdut.p2e)=$&mid fall=1 td=17.7u

let gap12 = (min(p2_on, p2b_on) - max(p1_off, p1b_off))*1e9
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
rusage time
.endc
.end
