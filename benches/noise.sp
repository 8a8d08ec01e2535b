biesd2 in-band noise, an estimate: the second integrator's share
* ngspice has no periodic noise analysis, so this is an estimate. Both integrators
* are held in phase 2 and .noise gives the differential noise of each summing
* node, OTA and phase-2 switches together. When phase 2 ends, the sampling
* capacitors leave with that noise on them, so each cycle an integrator keeps
* (Cs + Cd) times the summing-node noise, which is the summing-node noise itself
* at the first integrator's input and 1.5 times it at the second's. The phase-1
* kT/C of each sampling capacitor is added by hand. Stage 2 reaches the input
* through the first integrator's in-band gain, pi^2/(3 a1^2 OSR^3) against 1/OSR.

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp 0 1.25
rrefp refp vrefp 50
vrefn refn 0 0.35
rrefn refn vrefn 50

* inputs at the common mode
vin vin 0 dc 0.8 ac 1
rinp vin vinp 1k
rinn vin vinn 1k

* clock held low (phase 2), decision held high
vclk clks 0 0
rclk clks clk 50
vpd pd 0 0
vq qs 0 {vdd}
rq qs q 1k
vqb qbs 0 0
rqb qbs qb 1k

xbias vdda 0 pd ib1 ib2 bias
xclk vddd 0 clk pd q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb cmfbrst cmfbrstb latchrst clkc clockgen
xsc1 vdda 0 vinp vinn vrefp vrefn s1p s1n y1p y1n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb sc1
xota1 vdda 0 s1n s1p y1p y1n cmc1 ib1 pd cmfbrst cmfbrstb ph1 ph1b ph2 ph2b vrefp vrefn ota1
xsc2 vdda 0 y1p y1n vrefp vrefn s2p s2n y2p y2n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb sc2
xota2 vdda 0 s2n s2p y2p y2n cmc2 ib2 pd cmfbrst cmfbrstb ph1 ph1b ph2 ph2b vrefp vrefn ota2
cy2p y2p 0 20f
cy2n y2n 0 20f

* The reset sequence is taken as run to its end: the clock generator's state
* nodes are driven to vddd, because a held clock leaves them any DC solution.
vstate1 xclk.en vddd 0
vstate2 xclk.cmfb_done vddd 0
vstate3 xclk.rst_done vddd 0
vstate4 xclk.latch_done vddd 0

* Bench-only DC paths for the nodes that hold only charge. They are noiseless,
* so they add nothing to the estimate, and their corners lie below 1 kHz, where
* the integration starts.
rf1p y1p s1p 100g noisy=0
rf1n y1n s1n 100g noisy=0
vsum1 sum1 0 0.35
rs1p s1p sum1 1g noisy=0
rs1n s1n sum1 1g noisy=0
bcm1 cmdc1 0 v=v(xota1.vb)+(v(y1p)+v(y1n)-v(vrefp)-v(vrefn))/2
rcm1 cmc1 cmdc1 100meg noisy=0
rf2p y2p s2p 100g noisy=0
rf2n y2n s2n 100g noisy=0
vsum2 sum2 0 0.45
rs2p s2p sum2 1g noisy=0
rs2n s2n sum2 1g noisy=0
bcm2 cmdc2 0 v=v(xota2.vb)+(v(y2p)+v(y2n)-v(vrefp)-v(vrefn))/2
rcm2 cmc2 cmdc2 100meg noisy=0

.control
noise v(s1p,s1n) vin dec 20 1k 10g 1
let total = onoise_total
set out1 = $&total
noise v(s2p,s2n) vin dec 20 1k 10g 1
let total = onoise_total
set out2 = $&total

* design values: capacitors, a1, oversampling ratio
let cs1 = 0.5p
let cs2 = 0.1p
let cd2 = 50f
let a1 = 0.25
let osr = 128
let kt = boltz*($temp + 273.15)

let stage1 = 2*kt/cs1 + $out1^2
let stage2 = 2*kt/cs2 + 2*kt*cd2/cs2^2 + ((cs2 + cd2)/cs2*$out2)^2
let inband1 = stage1/osr
let inband2 = stage2*pi^2/(3*a1^2*osr^3)
let stage2_share_pct = 100*inband2/inband1
let inband_uv = 1e6*sqrt(inband1 + inband2)
let sum1_uv = 1e6*$out1
let sum2_uv = 1e6*$out2
echo "stage2_share_pct = $&stage2_share_pct"
echo "inband_uv = $&inband_uv"
echo "sum1_uv = $&sum1_uv"
echo "sum2_uv = $&sum2_uv"
.endc
.end
