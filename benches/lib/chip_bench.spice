* bench around the whole modulator (not part of the IP)
* The supply ramps from 0 V in 5 us, so no operating point is solved; CLK starts at 10 us, RSTN rises
* at 14.5 us, and bit k is read at 15.9 us + k us, late in P2 after the decision.
Vdd vdd_s 0 PWL(0 0 5u {vdd})
Rdd vdd_s vdd 0.5
Vref vref_s 0 PWL(0 0 5u {vref})
Rref vref_s vref 5
Cref vref 0 100n
Vclk clk_s 0 PULSE(0 {vdd} 10u 1n 1n 499n 1u)
Rclk clk_s clk 100
Vrst rst_s 0 PWL(0 0 14.5u 0 14.501u {vdd})
Rrst rst_s rstn 1k
Vt5 t5_s 0 {vdd*tb5}
Vt4 t4_s 0 {vdd*tb4}
Vt3 t3_s 0 {vdd*tb3}
Vt2 t2_s 0 {vdd*tb2}
Vt1 t1_s 0 {vdd*tb1}
Vt0 t0_s 0 {vdd*tb0}
Rt5 t5_s t5 1k
Rt4 t4_s t4 1k
Rt3 t3_s t3 1k
Rt2 t2_s t2 1k
Rt1 t1_s t1 1k
Rt0 t0_s t0 1k
* self-test pins held low by the bench's pull-downs; a self-test deck drives them with sources
Rst st 0 10k
Rstdir stdir 0 10k
xdut vdd 0 vref clk rstn t5 t4 t3 t2 t1 t0 st stdir e1 e2 e3 e4 pm bs madrona
* the decimator's input and routing
Cbs bs 0 50f
* Time-step control, not circuitry: five unconnected bench sources whose edges put breakpoints every
* 1 ns from 2 to 8 ns after each CLK fall, where LAT rises and the comparator decides, from 11 to 17 ns
* after each CLK edge, where the P1 and P2 switches close at tt and LAT falls, and from 1 to 4 ns after
* each CLK rise, where P2 opens. After a breakpoint ngspice keeps its steps under a tenth of the gap to
* the next one. With longer steps the integration holds a balanced latch at its metastable point, or
* flips the SR latch while its window is shut (numerical artifacts that the circuit never shows), and
* the charge the closing switches share is read up to 1 fF off (doc/failures.md, doc/cost.md).
Vbk1 bk1 0 PULSE(0 1 10.502u 1n 1n 1n 1u)
Vbk2 bk2 0 PULSE(0 1 10.505u 1n 1n 1n 1u)
Vbk3 bk3 0 PULSE(0 1 10.511u 1n 1n 1n 500n)
Vbk4 bk4 0 PULSE(0 1 10.514u 1n 1n 1n 500n)
Vbk5 bk5 0 PULSE(0 1 11.001u 1n 1n 1n 1u)
