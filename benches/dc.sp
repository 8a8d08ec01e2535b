biesd2 dc transfer: 256-cycle bitstream mean at a dc input
.include $ROOT/analog/modulator.spice

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp 0 1.25
rrefp refp vrefp 50
vrefn refn 0 0.35
rrefn refn vrefn 50

* dc input of dc_fs times full scale (0.9 V differential) about 0.8 V
vinp ip 0 {0.8 + 0.45 * dc_fs}
rinp ip vinp 1k
vinn in 0 {0.8 - 0.45 * dc_fs}
rinn in vinn 1k

* clock running through power-down; pd falls 0.1 us after a falling edge
vclk clks 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} 1.1u {vdd} 1.102u 0)
rpd pds pd 50

xmod vdda vddd 0 clk pd vinp vinn vrefp vrefn dout doutb modulator
cdout dout 0 20f
cdoutb doutb 0 20f

* Default tolerances, with a tighter charge tolerance: the comparator's regenerating nodes
* hold a few fF, so at the default chgtol their error went unchecked, the step over a decision
* stayed near a nanosecond and the latch resolved against the sign of y2.
.options klu chgtol=1e-15
.tran 20n 132u
.save v(clk) v(pd) v(xmod.rst) v(xmod.clkc) v(dout) v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n) v(ip) v(in)

.control
run
let clk = v(clk)
let pd = v(pd)
let rst = v(xmod.rst)
let clkc = v(xmod.clkc)
let dout = v(dout)
let y1 = v(xmod.y1p) - v(xmod.y1n)
let y2 = v(xmod.y2p) - v(xmod.y2n)
let xin = (v(ip) - v(in)) / 0.9
set wr_singlescale
set wr_vecnames
wrdata dc.dat clk pd rst clkc dout y1 y2 xin
.endc
.end
