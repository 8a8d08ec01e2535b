biesd2 ota1 loop gain in the integrating configuration, phase 2 and phase 1 held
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

* clock held low (phase 2) or high (phase 1), decision held high
vclk clks 0 {clkhigh*vdd}
rclk clks clk 50
vpd pd 0 0
vq qs 0 {vdd}
rq qs q 1k
vqb qbs 0 0
rqb qbs qb 1k

* ib2 has no ota2 here, so it sinks from vdda
xbias vdda 0 pd ib1 vdda bias
xclk vddd 0 clk pd q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb cmfbrst cmfbrstb latchrst clkc clockgen
xsc1 vdda 0 vinp vinn vrefp vrefn s1p s1n y1p y1n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb sc1
xota1 vdda 0 s1n s1p o1p o1n cmc1 ib1 pd cmfbrst cmfbrstb ph1 ph1b ph2 ph2b vrefp vrefn ota1
xsc2 vdda 0 y1p y1n vrefp vrefn s2p s2n y2p y2n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb sc2

* Tian probe between ota1 and sc1: voltage injection in series, current injection at the ota side
vprp o1p y1p dc 0 ac 0
vprn o1n y1n dc 0 ac 0
iprp 0 o1p dc 0 ac 0
iprn 0 o1n dc 0 ac 0

* The reset sequence is taken as run to its end. With the clock held, a DC solution can rest
* in any state of the clock generator's flip-flops, metastable ones included, so each flip-flop
* output is driven to vddd, and the phases, rst, cmfbrst and latchrst follow through the
* clock generator's own gates. These are its inner nets: the control section stops the run
* with an error unless every phase and reset output sits at its rail.
vstate1 xclk.en vddd 0
vstate2 xclk.cmfb_done vddd 0
vstate3 xclk.rst_done vddd 0
vstate4 xclk.latch_done vddd 0

* Bench-only DC paths. In a held phase the summing nodes, cmc and the second integrator's
* nodes hold only charge, so each gets a resistor whose corner lies far below the unity-gain
* frequency. The one on cmc comes from a source that sets the charge balance of the
* switched-capacitor CMFB, output CM - cmc = (vrefp + vrefn)/2 - replica.
rfp y1p s1p 100g
rfn y1n s1n 100g
vsum1 sum1 0 0.35
rs1p s1p sum1 1g
rs1n s1n sum1 1g
bcm1 cmdc1 0 v=v(xota1.vb)+(v(o1p)+v(o1n)-v(vrefp)-v(vrefn))/2
rcm1 cmc1 cmdc1 100meg
vsum2 sum2 0 0.45
rs2p s2p sum2 1g
rs2n s2n sum2 1g
vout2 out2 0 0.8
ry2p y2p out2 1g
ry2n y2n out2 1g

.control
set noaskquit

* Tian's method on the differential halves: run 1 injects voltage (v1 at o1p, i1 into the
* probe), run 2 injects current (v2, i2), and t = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)).
* gain_db is the ota's own differential gain at 1 kHz, solved from the same two runs.

* phase 2
op
if v(ph2) < 0.9*v(vddd) | v(ph1) > 0.1*v(vddd) | v(rst) > 0.1*v(vddd) | v(cmfbrst) > 0.1*v(vddd) | v(latchrst) > 0.1*v(vddd)
  echo "Error: the clock generator is not held in phase 2 with its resets released"
end
print v(ph2) v(ph1) v(cmfbrst) v(rst) v(o1p) v(o1n) v(s1p) v(s1n) v(cmc1)
alter vprp acmag=1
alter vprn acmag=1
alter vprn acphase=180
ac dec 40 1k 1g
set first = $curplot
let v1 = (v(o1p) - v(o1n))/2
let i1 = (vprp#branch - vprn#branch)/2
let u1 = (v(s1n) - v(s1p))/2
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter iprn acmag=1
alter iprn acphase=180
ac dec 40 1k 1g
let v1 = {$first}.v1
let i1 = {$first}.i1
let u1 = {$first}.u1
let v2 = (v(o1p) - v(o1n))/2
let i2 = (vprp#branch - vprn#branch)/2
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf2 when loopdb=0
meas ac ph2u find loopph when loopdb=0
let u2 = (v(s1n) - v(s1p))/2
let ota = db((v1*(i2 - 1) - v2*i1)/(u1*(i2 - 1) - u2*i1))
meas ac gain2 find ota at=1e3
let pm2 = 180 + ph2u
let ugf2m = ugf2/1e6
echo "pm_deg = $&pm2"
echo "ugf_mhz = $&ugf2m"
echo "gain_db = $&gain2"

* phase 1
alterparam clkhigh=1
reset
op
if v(ph1) < 0.9*v(vddd) | v(ph2) > 0.1*v(vddd) | v(rst) > 0.1*v(vddd) | v(cmfbrst) > 0.1*v(vddd) | v(latchrst) > 0.1*v(vddd)
  echo "Error: the clock generator is not held in phase 1 with its resets released"
end
print v(ph2) v(ph1) v(cmfbrst) v(rst) v(o1p) v(o1n) v(s1p) v(s1n) v(cmc1)
alter vprp acmag=1
alter vprn acmag=1
alter vprn acphase=180
ac dec 40 1k 1g
set first = $curplot
let v1 = (v(o1p) - v(o1n))/2
let i1 = (vprp#branch - vprn#branch)/2
let u1 = (v(s1n) - v(s1p))/2
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter iprn acmag=1
alter iprn acphase=180
ac dec 40 1k 1g
let v1 = {$first}.v1
let i1 = {$first}.i1
let u1 = {$first}.u1
let v2 = (v(o1p) - v(o1n))/2
let i2 = (vprp#branch - vprn#branch)/2
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf1 when loopdb=0
meas ac ph1u find loopph when loopdb=0
let u2 = (v(s1n) - v(s1p))/2
let ota = db((v1*(i2 - 1) - v2*i1)/(u1*(i2 - 1) - u2*i1))
meas ac gain1 find ota at=1e3
let pm1 = 180 + ph1u
let ugf1m = ugf1/1e6
echo "pm_hold_deg = $&pm1"
echo "ugf_hold_mhz = $&ugf1m"
echo "gain_hold_db = $&gain1"
.endc
.end
