biesd2 chopper: first-integrator error at ph1d after each toggle, y1 held at 0.6 V
.param chop=0
.include $ROOT/analog/bias.spice
.include $ROOT/analog/sc1.spice
.include $ROOT/analog/ota1.spice
.include $ROOT/analog/sc2.spice
.include $ROOT/analog/ota2.spice
.include $ROOT/analog/clockgen.spice

* The error is y1 at each fall of ph1d, where sc2 samples it, in the chopped run less y1 at the
* same fall in the unchopped run of the same stimulus, over cycles 8 to 15 after rst falls
* (each opened by a toggle, of both senses). It is printed as a share of the held y1. It holds
* what every toggle since the first has left, and its change from one cycle to the next
* (step_pct) is what one toggle leaves.

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp 0 1.25
rrefp refp vrefp 50
vrefn refn 0 0.35
rrefn refn vrefn 50

* Four cycles of -0.3 V with the decision low take y1 up by 0.15 V each, then the
* input sits on the references with the decision high, which holds y1. The input moves in
* phase 2 and the decision in phase 1.
vinp ip 0 pwl(0 0.65 3.6u 0.65 3.602u 1.25)
rinp ip vinp 1k
vinn in 0 pwl(0 0.95 3.6u 0.95 3.602u 0.35)
rinn in vinn 1k
vq q 0 pwl(0 0 3.85u 0 3.852u {vdd})
vqb qb 0 pwl(0 {vdd} 3.85u {vdd} 3.852u 0)

* clock running through power-down; pd falls 0.1 us after a falling edge, rst at 1.75 us
vclk clks 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} 0.6u {vdd} 0.602u 0)
rpd pds pd 50
vchop chops 0 {chop * vdd}
rchop chops chop 50

xbias vdda 0 pd ib1 ib2 bias
xsc1 vdda 0 vinp vinn vrefp vrefn s1p s1n y1p y1n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb sc1
xota1 vdda 0 s1n s1p y1p y1n cmc1 ib1 pd cmfbrst cmfbrstb ph1 ph1b ph2 ph2b vrefp vrefn swap swapb ota1
* sc2 loads y1 but is held in reset, as in the chop bench
xsc2 vdda 0 y1p y1n vrefp vrefn s2p s2n y2p y2n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb vdda 0 sc2
xota2 vdda 0 s2n s2p y2p y2n cmc2 ib2 pd cmfbrst cmfbrstb ph1 ph1b ph2 ph2b vrefp vrefn ota2
xclk vddd 0 clk pd q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb cmfbrst cmfbrstb latchrst clkc chop swap swapb clockgen

* At the default reltol y1's reading at ph1d's fall can jump by 0.7 mV with the step placement
.options klu method=gear reltol=1e-4
.tran 20n 9.8u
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
