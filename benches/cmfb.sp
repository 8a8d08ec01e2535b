biesd2 loop gain of each ota's common-mode feedback at cmc, phase 2 and phase 1 held
.param clkhigh=0

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp 0 1.25
rrefp refp vrefp 50
vrefn refn 0 0.35
rrefn refn vrefn 50

* inputs at the common mode
vin vin 0 0.8
rinp vin vinp 1k
rinn vin vinn 1k

* clock held low (phase 2) or high (phase 1)
vclk clks 0 {clkhigh*vdd}
rclk clks clk 50
vpd pd 0 0

xbias vdda 0 pd ib1 ib2 bias
xclk vddd 0 clk pd q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb cmfbrst cmfbrstb latchrst clkc clockgen
xsc1 vdda 0 vinp vinn vrefp vrefn s1p s1n y1p y1n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb sc1
xota1 vdda 0 s1n s1p y1p y1n cmc1 ib1 pd cmfbrst cmfbrstb ph1 ph1b ph2 ph2b vrefp vrefn ota1
xsc2 vdda 0 y1p y1n vrefp vrefn s2p s2n y2p y2n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb sc2
xota2 vdda 0 s2n s2p y2p y2n cmc2 ib2 pd cmfbrst cmfbrstb ph1 ph1b ph2 ph2b vrefp vrefn ota2
xcmp vddd 0 clkc y2p y2n latchrst q qb comparator

* The reset sequence is taken as run to its end. With the clock held, a DC solution can rest
* in any state of the clock generator's flip-flops, metastable ones included, so each flip-flop
* output is driven to vddd, and the phases, rst, cmfbrst and latchrst follow through the
* clock generator's own gates. These are its inner nets: the control section stops the run
* with an error unless every phase and reset output sits at its rail.
vstate1 xclk.en vddd 0
vstate2 xclk.cmfb_done vddd 0
vstate3 xclk.rst_done vddd 0
vstate4 xclk.latch_done vddd 0

* The comparator would rest metastable with equal inputs, so its decision is pulled high:
* q through 1 kOhm in both phases, and the latch nodes through 1 kOhm while it evaluates.
rqhigh q vddd 1k
rophigh xcmp.op vddd {1k + 1t*(1 - clkhigh)}
ronlow xcmp.on 0 {1k + 1t*(1 - clkhigh)}

* Bench-only DC paths. In a held phase the summing nodes and cmc hold only charge, so each
* gets a resistor (100 MOhm, so that switch leakage at ff_hot moves no node far). The one on
* cmc comes from a source that sets the charge balance of the switched-capacitor CMFB,
* output CM - cmc = (vrefp + vrefn)/2 - replica.
rf1p y1p s1p 10g
rf1n y1n s1n 10g
vsum1 sum1 0 0.35
rs1p s1p sum1 100meg
rs1n s1n sum1 100meg
bcm1 cmdc1 0 v=v(xota1.vb)+(v(y1p)+v(y1n)-v(vrefp)-v(vrefn))/2
rcm1 cmc1 cmdc1 100meg
rf2p y2p s2p 10g
rf2n y2n s2n 10g
vsum2 sum2 0 0.45
rs2p s2p sum2 100meg
rs2n s2n sum2 100meg
bcm2 cmdc2 0 v=v(xota2.vb)+(v(y2p)+v(y2n)-v(vrefp)-v(vrefn))/2
rcm2 cmc2 cmdc2 100meg

* Probe. cmc is one node, with the cmfb capacitors and the control gates on it, so no
* series source can be put there. Two injections give the return ratio exactly instead:
* cmc driven through 1 F (a short at AC, open at DC) with the output CM measured, then cmc
* held at AC ground with a CM current into the outputs. With ys the capacitive coupling
* from the outputs to cmc, yl the output CM admittance, gm the control transconductance
* and yc the admittance of cmc, t = gm ys/(yc (yl + ys) - ys^2).
vforce1 force1 0 dc 0 ac 0
cforce1 force1 cmc1 1
icm1p 0 y1p dc 0 ac 0
icm1n 0 y1n dc 0 ac 0
vforce2 force2 0 dc 0 ac 0
cforce2 force2 cmc2 1
icm2p 0 y2p dc 0 ac 0
icm2n 0 y2n dc 0 ac 0

.control
set noaskquit

* phase 2
op
if v(ph2) < 0.9*v(vddd) | v(ph1) > 0.1*v(vddd) | v(rst) > 0.1*v(vddd) | v(cmfbrst) > 0.1*v(vddd) | v(latchrst) > 0.1*v(vddd)
  echo "Error: the clock generator is not held in phase 2 with its resets released"
end
print v(ph2) v(rst) v(cmfbrst) v(y1p) v(y2p) v(cmc1) v(cmc2) v(s1p) v(s2p)

alter vforce1 acmag=1
ac dec 40 10k 1g
set first = $curplot
let vo = (v(y1p) + v(y1n))/2
let is = -vforce1#branch
alter vforce1 acmag=0
alter icm1p acmag=0.5
alter icm1n acmag=0.5
ac dec 40 10k 1g
alter icm1p acmag=0
alter icm1n acmag=0
let voa = {$first}.vo
let isa = {$first}.is
let vob = (v(y1p) + v(y1n))/2
let ys = vforce1#branch/vob
let yls = 1/vob
let gm = ys - yls*voa
let yc = isa + ys*voa
let loop = gm*ys/(yc*yls - ys*ys)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf12 when loopdb=0
meas ac phu12 find loopph when loopdb=0
let pm12 = 180 + phu12
set pm12v = $&pm12
set ugf12v = $&ugf12

alter vforce2 acmag=1
ac dec 40 10k 1g
set first = $curplot
let vo = (v(y2p) + v(y2n))/2
let is = -vforce2#branch
alter vforce2 acmag=0
alter icm2p acmag=0.5
alter icm2n acmag=0.5
ac dec 40 10k 1g
alter icm2p acmag=0
alter icm2n acmag=0
let voa = {$first}.vo
let isa = {$first}.is
let vob = (v(y2p) + v(y2n))/2
let ys = vforce2#branch/vob
let yls = 1/vob
let gm = ys - yls*voa
let yc = isa + ys*voa
let loop = gm*ys/(yc*yls - ys*ys)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf22 when loopdb=0
meas ac phu22 find loopph when loopdb=0
let pm22 = 180 + phu22
set pm22v = $&pm22
set ugf22v = $&ugf22

* phase 1
alterparam clkhigh=1
reset
op
if v(ph1) < 0.9*v(vddd) | v(ph2) > 0.1*v(vddd) | v(rst) > 0.1*v(vddd) | v(cmfbrst) > 0.1*v(vddd) | v(latchrst) > 0.1*v(vddd)
  echo "Error: the clock generator is not held in phase 1 with its resets released"
end
if abs(v(xcmp.op) - v(xcmp.on)) < 0.8*v(vddd)
  echo "Error: the comparator has not decided"
end
print v(ph1) v(rst) v(cmfbrst) v(y1p) v(y2p) v(cmc1) v(cmc2) v(s1p) v(s2p)

alter vforce1 acmag=1
ac dec 40 10k 1g
set first = $curplot
let vo = (v(y1p) + v(y1n))/2
let is = -vforce1#branch
alter vforce1 acmag=0
alter icm1p acmag=0.5
alter icm1n acmag=0.5
ac dec 40 10k 1g
alter icm1p acmag=0
alter icm1n acmag=0
let voa = {$first}.vo
let isa = {$first}.is
let vob = (v(y1p) + v(y1n))/2
let ys = vforce1#branch/vob
let yls = 1/vob
let gm = ys - yls*voa
let yc = isa + ys*voa
let loop = gm*ys/(yc*yls - ys*ys)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf11 when loopdb=0
meas ac phu11 find loopph when loopdb=0
let pm11 = 180 + phu11
set pm11v = $&pm11
set ugf11v = $&ugf11

alter vforce2 acmag=1
ac dec 40 10k 1g
set first = $curplot
let vo = (v(y2p) + v(y2n))/2
let is = -vforce2#branch
alter vforce2 acmag=0
alter icm2p acmag=0.5
alter icm2n acmag=0.5
ac dec 40 10k 1g
alter icm2p acmag=0
alter icm2n acmag=0
let voa = {$first}.vo
let isa = {$first}.is
let vob = (v(y2p) + v(y2n))/2
let ys = vforce2#branch/vob
let yls = 1/vob
let gm = ys - yls*voa
let yc = isa + ys*voa
let loop = gm*ys/(yc*yls - ys*ys)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf21 when loopdb=0
meas ac phu21 find loopph when loopdb=0
let pm21 = 180 + phu21
set pm21v = $&pm21
set ugf21v = $&ugf21

* worst of the two phases
let p12 = $pm12v
let p11 = $pm11v
let p22 = $pm22v
let p21 = $pm21v
let cmfb1 = min(p12, p11)
let cmfb2 = min(p22, p21)
let ugf1m = $ugf12v/1e6
let ugf2m = $ugf22v/1e6
echo "cmfb1_pm_deg = $&cmfb1"
echo "cmfb2_pm_deg = $&cmfb2"
echo "cmfb1_pm_integrate_deg = $&p12"
echo "cmfb1_pm_hold_deg = $&p11"
echo "cmfb2_pm_integrate_deg = $&p22"
echo "cmfb2_pm_hold_deg = $&p21"
echo "cmfb1_ugf_mhz = $&ugf1m"
echo "cmfb2_ugf_mhz = $&ugf2m"
.endc
.end
