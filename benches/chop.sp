biesd2 chopper: OTA1's offset from the first integrator's drift, unchopped and chopped
.param chop=0 inject=5u
.include $ROOT/analog/bias.spice
.include $ROOT/analog/sc1.spice
.include $ROOT/analog/ota1.spice
.include $ROOT/analog/sc2.spice
.include $ROOT/analog/ota2.spice
.include $ROOT/analog/clockgen.spice

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp 0 1.25
rrefp refp vrefp 50
vrefn refn 0 0.35
rrefn refn vrefn 50

* Input on the references and the decision held high, so that a cycle transfers no charge
* but OTA1's offset and y1 moves a1 = 1/4 of it a cycle.
vinp ip 0 1.25
rinp ip vinp 1k
vinn in 0 0.35
rinn in vinn 1k
vq q 0 {vdd}
vqb qb 0 0

* clock running through power-down; pd falls 0.1 us after a falling edge
vclk clks 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} 0.6u {vdd} 0.602u 0)
rpd pds pd 50
vchop chops 0 {chop * vdd}
rchop chops chop 50

* A known offset inside the chopper, added to the sample's own: a current into one folding
* node, 5 uA being about 16 mV at OTA1's input, twice the largest offset of the ten samples.
* The chopped residual, 20 to 130 uV over the samples, does not follow OTA1's offset, so a
* sample with an offset under 1 mV of its own, or one that 1 uA cancelled, read less than
* 20 dB whatever the chopper did.
iinject 0 xota1.foldp {inject}

xbias vdda 0 pd ib1 ib2 bias
xsc1 vdda 0 vinp vinn vrefp vrefn s1p s1n y1p y1n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb sc1
xota1 vdda 0 s1n s1p y1p y1n cmc1 ib1 pd cmfbrst cmfbrstb ph1 ph1b ph2 ph2b vrefp vrefn swap swapb ota1
* sc2 loads y1 as in the modulator but is held in reset. With the decision held high, a running
* second integrator would clip within a few cycles and kick y1 by tens of microvolts.
xsc2 vdda 0 y1p y1n vrefp vrefn s2p s2n y2p y2n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb vdda 0 sc2
xota2 vdda 0 s2n s2p y2p y2n cmc2 ib2 pd cmfbrst cmfbrstb ph1 ph1b ph2 ph2b vrefp vrefn ota2
xclk vddd 0 clk pd q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb cmfbrst cmfbrstb latchrst clkc chop swap swapb clockgen

* rst falls at 1.75 us, then 4 cycles for the start-up and 16 for the drift. At the default
* reltol a time step across an inner clock edge can move y1 by 10 uV, in one run and not the
* other.
.options klu method=gear reltol=1e-4
.tran 20n 12.1u
.save v(rst) v(ph1d) v(y1p) v(y1n) v(swap)

.control
set wr_singlescale
set wr_vecnames
run
rusage all
let rst = v(rst)
let ph1d = v(ph1d)
let y1 = v(y1p) - v(y1n)
let swap = v(swap)
wrdata unchopped.dat rst ph1d y1 swap
alterparam chop=1
reset
run
rusage all
let rst = v(rst)
let ph1d = v(ph1d)
let y1 = v(y1p) - v(y1n)
let swap = v(swap)
wrdata chopped.dat rst ph1d y1 swap
.endc
.end
