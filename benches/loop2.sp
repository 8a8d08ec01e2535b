biesd2 ota2 loop gain in the integrating configuration, phase 2 and phase 1 held
.param clkhigh=0

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp 0 1.25
rrefp refp vrefp 50
vrefn refn 0 0.35
rrefn refn vrefn 50

* first integrator output at its common mode
vy1 y1 0 0.8
ry1p y1 y1p 1k
ry1n y1 y1n 1k

* clock held low (phase 2) or high (phase 1)
vclk clks 0 {clkhigh*vdd}
rclk clks clk 50
vpd pd 0 0

* ib1 has no ota1 here, so it sinks from vdda
xbias vdda 0 pd vdda ib2 bias
xclk vddd 0 clk pd q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb cmfbrst cmfbrstb latchrst clkc clockgen
xsc2 vdda 0 y1p y1n vrefp vrefn s2p s2n y2p y2n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb sc2
xota2 vdda 0 s2n s2p o2p o2n cmc2 ib2 pd cmfbrst cmfbrstb ph1 ph1b ph2 ph2b vrefp vrefn ota2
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

* Tian probe between ota2 and sc2: voltage injection in series, current injection at the ota side
vprp o2p y2p dc 0 ac 0
vprn o2n y2n dc 0 ac 0
iprp 0 o2p dc 0 ac 0
iprn 0 o2n dc 0 ac 0

* Bench-only DC paths. In a held phase the summing nodes and cmc hold only charge, so each
* gets a resistor. The summing-node path is 100 MOhm because switch leakage at ff_hot would
* move a larger one; its corner (near 10 kHz) lies far below the unity-gain frequency. The
* one on cmc comes from a source that sets the charge balance of the switched-capacitor CMFB,
* output CM - cmc = (vrefp + vrefn)/2 - replica.
rfp y2p s2p 10g
rfn y2n s2n 10g
vsum2 sum2 0 0.45
rs2p s2p sum2 100meg
rs2n s2n sum2 100meg
bcm2 cmdc2 0 v=v(xota2.vb)+(v(o2p)+v(o2n)-v(vrefp)-v(vrefn))/2
rcm2 cmc2 cmdc2 100meg

.control
set noaskquit

* Tian's method on the differential halves: run 1 injects voltage (v1 at o2p, i1 into the
* probe), run 2 injects current (v2, i2), and t = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)).
* gain_db is the ota's own differential gain at 1 kHz, solved from the same two runs.

* phase 2
op
if v(ph2) < 0.9*v(vddd) | v(ph1) > 0.1*v(vddd) | v(rst) > 0.1*v(vddd) | v(cmfbrst) > 0.1*v(vddd) | v(latchrst) > 0.1*v(vddd)
  echo "Error: the clock generator is not held in phase 2 with its resets released"
end
print v(ph2) v(ph1) v(cmfbrst) v(rst) v(o2p) v(o2n) v(s2p) v(s2n) v(cmc2) v(q) v(clkc)
alter vprp acmag=1
alter vprn acmag=1
alter vprn acphase=180
ac dec 40 1k 1g
set first = $curplot
let v1 = (v(o2p) - v(o2n))/2
let i1 = (vprp#branch - vprn#branch)/2
let u1 = (v(s2n) - v(s2p))/2
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter iprn acmag=1
alter iprn acphase=180
ac dec 40 1k 1g
let v1 = {$first}.v1
let i1 = {$first}.i1
let u1 = {$first}.u1
let v2 = (v(o2p) - v(o2n))/2
let i2 = (vprp#branch - vprn#branch)/2
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf2 when loopdb=0
meas ac ph2u find loopph when loopdb=0
let u2 = (v(s2n) - v(s2p))/2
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
if abs(v(xcmp.op) - v(xcmp.on)) < 0.8*v(vddd)
  echo "Error: the comparator has not decided"
end
print v(ph2) v(ph1) v(cmfbrst) v(rst) v(o2p) v(o2n) v(s2p) v(s2n) v(cmc2) v(q) v(clkc)
alter vprp acmag=1
alter vprn acmag=1
alter vprn acphase=180
ac dec 40 1k 1g
set first = $curplot
let v1 = (v(o2p) - v(o2n))/2
let i1 = (vprp#branch - vprn#branch)/2
let u1 = (v(s2n) - v(s2p))/2
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter iprn acmag=1
alter iprn acphase=180
ac dec 40 1k 1g
let v1 = {$first}.v1
let i1 = {$first}.i1
let u1 = {$first}.u1
let v2 = (v(o2p) - v(o2n))/2
let i2 = (vprp#branch - vprn#branch)/2
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac ugf1 when loopdb=0
meas ac ph1u find loopph when loopdb=0
let u2 = (v(s2n) - v(s2p))/2
let ota = db((v1*(i2 - 1) - v2*i1)/(u1*(i2 - 1) - u2*i1))
meas ac gain1 find ota at=1e3
let pm1 = 180 + ph1u
let ugf1m = ugf1/1e6
echo "pm_hold_deg = $&pm1"
echo "ugf_hold_mhz = $&ugf1m"
echo "gain_hold_db = $&gain1"
.endc
.end
