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

* chopper off unless a row sets chop
vchop chops 0 {chop * vdd}
rchop chops chop 50

xmod vdda vddd 0 clk pd chop vinp vinn vrefp vrefn dout doutb modulator
cdout dout 0 20f
cdoutb doutb 0 20f

* Gear integration at the default tolerances. The trapezoidal rule could step over the
* comparator's regeneration in one sub-nanosecond step and land on the wrong side: at ff_hot
* it resolved against y2 of 15 to 19 mV even with chgtol=1e-15, where Gear and chgtol=1e-16
* both resolved every decision with the sign of y2.
.options klu method=gear
.tran 20n 132u
.save v(clk) v(pd) v(xmod.rst) v(xmod.clkc) v(dout) v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n) v(ip) v(in)

.control
run
rusage all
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
