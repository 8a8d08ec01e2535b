biesd2 tone: 4,096-cycle bitstream of a -6 dBFS sine for the spectrum
.param chop=0
.include $ROOT/analog/modulator.spice

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp 0 1.25
rrefp refp vrefp 50
vrefn refn 0 0.35
rrefn refn vrefn 50

* -6 dBFS sine about 0.8 V, 0.45 V differential peak
* 2441.40625 Hz is five periods in the 4,096 counted cycles, so the tone is coherent
vinp ip 0 sin(0.8 0.225 2441.40625)
rinp ip vinp 1k
vinn in 0 sin(0.8 -0.225 2441.40625)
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

* The dc deck's options and step limit, kept the same so that both runs take their decisions
* alike. rst is released at 2.25 us, so the run ends 1.75 us after the last counted cycle.
.options klu method=gear
.tran 20n 2052u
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
wrdata tone.dat clk pd rst clkc dout y1 y2 xin
.endc
.end
