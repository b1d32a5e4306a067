* sttimer: force and precharge windows, CA's held voltage and the supply current, the timer alone
*
* Ideal phases at 1 MHz with 1 ns edges and 8 ns gaps, so P1 + P2 = 984 ns; p2scale moves the clock's duty
* (P2 longer, P1 shorter by as much). EN rises in the third cycle and the figures come from the last one.
* delay_ns runs from VB passing VA to OPEN falling, tail_vsd_v is the pair's tail headroom at the crossing,
* and still_mv is the largest swing of any inner node while EN is low.

.param p2scale=1
.param t2={492n*p2scale}
.param t1={984n - t2}

vdd vdd 0 dc {vdd}
vp1 p1 0 dc 0 pulse(0 {vdd} 10n 1n 1n {t1 - 1n} 1u)
vwin win 0 dc 0 pulse(0 {vdd} {10n + t1} 1n 1n 7n 1u)
vp2 p2 0 dc 0 pulse(0 {vdd} {10n + t1 + 8n} 1n 1n {t2 - 1n} 1u)
ven en 0 dc 0 pwl(0 0 2.3u 0 2.301u {vdd})
venb enb 0 dc {vdd} pwl(0 {vdd} 2.3u {vdd} 2.301u 0)
xdut vdd 0 en enb p1 p2 win open sttimer
* two or three gate inputs in the phase generator
cload open 0 10f

.control
set num_threads=1
* when the run began, for the simulation budget (benches/coretime.py)
shell date "+run started at %s.%N"
tran 0.5n 7.02u
let supply = v(vdd)[0]
let mid = 0.5*supply
let lo = 0.1*supply
let hi = 0.9*supply

* last cycle
meas tran p1_up when v(p1)=$&mid rise=1 td=6u
meas tran p1_down when v(p1)=$&mid fall=1 td=6u
meas tran open_down when v(open)=$&mid fall=1 td=6u
meas tran cross when v(xdut.vb)=v(xdut.va) rise=1 td=6.0105u
meas tran open_90 when v(open)=$&hi fall=1 td=6u
meas tran open_10 when v(open)=$&lo fall=1 td=6u
meas tran va_start find v(xdut.va) at=6.0105u
meas tran va_cross find v(xdut.va) when v(open)=$&mid fall=1 td=6u
meas tran ts_cross find v(xdut.ts) when v(open)=$&mid fall=1 td=6u
let force_ns = (open_down - p1_up)*1e9
let precharge_ns = (p1_down - open_down)*1e9
let delay_ns = (open_down - cross)*1e9
let open_fall_ns = (open_10 - open_90)*1e9
let va_v = va_cross
let va_droop_mv = (va_start - va_cross)*1e3
let tail_vsd_v = supply - ts_cross
echo "force_ns = $&force_ns"
echo "precharge_ns = $&precharge_ns"
echo "va_v = $&va_v"
echo "va_droop_mv = $&va_droop_mv"
echo "delay_ns = $&delay_ns"
echo "tail_vsd_v = $&tail_vsd_v"
echo "open_fall_ns = $&open_fall_ns"

* supply current: EN low after the operating point, EN high over the last cycle
meas tran i_off avg i(vdd) from=0.5u to=2.2u
meas tran i_on avg i(vdd) from=6.0105u to=7.0105u
let idd_off_na = -i_off*1e9
let idd_on_ua = -i_on*1e6
echo "idd_off_na = $&idd_off_na"
echo "idd_on_ua = $&idd_on_ua"

* edges of OPEN in the last cycle, from the signs of consecutive samples
let n = length(time)
let side = v(open) gt $&mid
let late = (time gt 6.0105u) * (time lt 7.0105u)
let k = n - 1
let j = n - 2
let change = abs(side[1,$&k] - side[0,$&j]) * late[1,$&k]
let open_edges = mean(change)*length(change)
echo "open_edges = $&open_edges"

* nothing inside may move while EN is low
let still = 0
foreach node open xdut.va xdut.vb xdut.x xdut.pb xdut.o1 xdut.o2 xdut.cr xdut.rb xdut.q xdut.qb xdut.p1n xdut.p1g xdut.p2n xdut.p2g xdut.car xdut.dump
  meas tran top max v($node) from=0.5u to=2.2u
  meas tran bottom min v($node) from=0.5u to=2.2u
  if top - bottom > still
    let still = top - bottom
  end
end
let still_mv = still*1e3
echo "still_mv = $&still_mv"
rusage time
.endc
.end
