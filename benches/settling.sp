biesd2 first-integrator settling: the largest step, phase 2 held to read the final value
.param vicm=0.8
.include $ROOT/analog/bias.spice
.include $ROOT/analog/sc2.spice
.include $ROOT/analog/ota2.spice
.include $ROOT/analog/comparator.spice
.include $ROOT/analog/clockgen.spice

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp 0 1.25
rrefp refp vrefp 50
vrefn refn 0 0.35
rrefn refn vrefn 50

* input -0.2 of full scale for two cycles, then +0.5
vinp ip 0 pwl(0 {vicm - 0.09} 3.1u {vicm - 0.09} 3.102u {vicm + 0.225})
rinp ip vinp 1k
vinn in 0 pwl(0 {vicm + 0.09} 3.1u {vicm + 0.09} 3.102u {vicm - 0.225})
rinn in vinn 1k

* decision forced from the comparator inputs: high, then low for the step
vbitp bp 0 pwl(0 0.85 3.1u 0.85 3.102u 0.75)
rbitp bp y2p 1k
vbitn bn 0 0.8
rbitn bn y2n 1k

* seven clock cycles, then phase 2 held
vclk clks 0 pulse(0 {vdd} 250n 2n 2n 248n 500n 7)
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} 1.1u {vdd} 1.102u 0)
rpd pds pd 50

xbias vdda 0 pd ib1 ib2 bias
xsc1 vdda 0 vinp vinn vrefp vrefn s1p s1n y1p y1n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb sc1
xota1 vdda 0 s1n s1p y1p y1n cmc1 ib1 pd cmfbrst cmfbrstb ph1 ph1b ph2 ph2b vrefp vrefn swap swapb ota1
xsc2 vdda 0 y1p y1n vrefp vrefn s2p s2n o2p o2n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb sc2
xota2 vdda 0 s2n s2p o2p o2n cmc2 ib2 pd cmfbrst cmfbrstb ph1 ph1b ph2 ph2b vrefp vrefn ota2
xcmp vddd 0 clkc y2p y2n latchrst q qb comparator
xclk vddd 0 clk pd q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb cmfbrst cmfbrstb latchrst clkc 0 swap swapb clockgen
cq q 0 20f
cqb qb 0 20f

.tran 1n 5.5u
.save v(ph2) v(y1p) v(y1n)

.control
run
let ph2 = v(ph2)
let y1 = v(y1p) - v(y1n)
linearize ph2 y1
set wr_singlescale
set wr_vecnames
wrdata settle.dat ph2 y1
.endc
.end
