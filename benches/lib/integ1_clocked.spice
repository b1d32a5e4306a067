* the chip's own phase generator clocking integ1 in the model's block runs (not part of the IP)
* CLK as in the chip bench; RSTN rises in cycle 2; y = 1 up to the P2 of cycle 6, then y = 0, so that
* the steering's edges and the phases' gaps and early lead are the chip's, as in the modulator
vclk clks 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclk clks clk 100
vrstn rstns 0 pwl(0 0 2.1u 0 2.101u {vdd})
rrstn rstns rstn 1k
vy ys 0 pwl(0 {vdd} 7.2u {vdd} 7.201u 0)
by ybs 0 v={vdd} - v(ys)
ry ys y 100
ryb ybs yb 100
xph vdd vss clk rstn y yb p1 p1b p2 p2b p1e p1eb p2e p2eb lat win rst rstb
+ s1p s1pb s1n s1nb s2p s2pb s2n s2nb vss vss vss sten stenb p14 p14b p23 p23b phases
