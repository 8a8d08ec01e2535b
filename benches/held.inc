* whole modulator held in one phase after its reset sequence, for the small-signal
* benches; clkhigh = 0 holds phase 2, clkhigh = 1 phase 1

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp 0 1.25
rrefp refp vrefp 50
vrefn refn 0 0.35
rrefn refn vrefn 50

* inputs at the common mode
vin vin 0 dc 0.8 ac 0
rinp vin vinp 1k
rinn vin vinn 1k

* clock and power-down
vclk clks 0 {clkhigh*vdd}
rclk clks clk 50
vpd pd 0 0

* modulator, each integrator opened at its ota to sc boundary by a Tian probe:
* a series voltage source and a shunt current source on the ota side, both zero
* until a bench drives one of them
xbias vdda 0 pd ib1 ib2 bias
xsc1 vdda 0 vinp vinn vrefp vrefn s1p s1n y1p y1n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb sc1
xota1 vdda 0 s1n s1p o1p o1n cmc1 ib1 pd cmfbrst cmfbrstb ph1 ph1b ph2 ph2b vrefp vrefn swap swapb ota1
vpr1p o1p y1p dc 0 ac 0
vpr1n o1n y1n dc 0 ac 0
ipr1p 0 o1p dc 0 ac 0
ipr1n 0 o1n dc 0 ac 0
xsc2 vdda 0 y1p y1n vrefp vrefn s2p s2n y2p y2n ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb sc2
xota2 vdda 0 s2n s2p o2p o2n cmc2 ib2 pd cmfbrst cmfbrstb ph1 ph1b ph2 ph2b vrefp vrefn ota2
vpr2p o2p y2p dc 0 ac 0
vpr2n o2n y2n dc 0 ac 0
ipr2p 0 o2p dc 0 ac 0
ipr2n 0 o2n dc 0 ac 0
xcmp vddd 0 clkc y2p y2n latchrst q qb comparator
xclk vddd 0 clk pd q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb cmfbrst cmfbrstb latchrst clkc 0 swap swapb clockgen

* The reset sequence is taken as run to its end. With the clock held, a DC solution can rest
* in any state of the clock generator's flip-flops, metastable ones included, so each flip-flop
* output is driven to vddd and the phases and resets follow through the clock generator's own
* gates. These are its inner nets; each bench stops with an error unless every phase and
* reset output sits at its rail.
vstate1 xclk.en vddd 0
vstate2 xclk.cmfb_done vddd 0
vstate3 xclk.rst_done vddd 0
vstate4 xclk.latch_done vddd 0

* The comparator would rest metastable with equal inputs, so its decision is pulled high:
* q through 1 kOhm in both phases, and the latch nodes through 1 kOhm while it evaluates.
rqhigh q vddd 1k noisy=0
rophigh xcmp.op vddd {1k + 1t*(1 - clkhigh)} noisy=0
ronlow xcmp.on 0 {1k + 1t*(1 - clkhigh)} noisy=0

* Bench-only DC paths. In a held phase the summing nodes and cmc hold only charge, so each
* gets a noiseless resistor (100 MOhm, so that switch leakage at ff_hot moves no node far,
* and the integrator's loop gain stays large down to 30 Hz). The summing nodes rest at the
* common modes that the clocked circuit takes (0.35 V and 0.41 V in the wakeup bench), and
* cmc at the charge balance of the switched-capacitor CMFB,
* output CM - cmc = (vrefp + vrefn)/2 - replica.
rf1p y1p s1p 10g noisy=0
rf1n y1n s1n 10g noisy=0
vsum1 sum1 0 0.35
rs1p s1p sum1 100meg noisy=0
rs1n s1n sum1 100meg noisy=0
bcm1 cmdc1 0 v=v(xota1.vb)+(v(y1p)+v(y1n)-v(vrefp)-v(vrefn))/2
rcm1 cmc1 cmdc1 100meg noisy=0
rf2p y2p s2p 10g noisy=0
rf2n y2n s2n 10g noisy=0
vsum2 sum2 0 0.41
rs2p s2p sum2 100meg noisy=0
rs2n s2n sum2 100meg noisy=0
bcm2 cmdc2 0 v=v(xota2.vb)+(v(y2p)+v(y2n)-v(vrefp)-v(vrefn))/2
rcm2 cmc2 cmdc2 100meg noisy=0

* Newton's starting point for the output and CMFB nodes. With OTA1's chopper switches in the
* path, gmin and source stepping both failed at ss_cold with phase 1 held, and the transient
* operating point that followed stopped with cmc1 at 0.13 V and the outputs near vdd.
.nodeset v(cmc1)=0.43 v(cmc2)=0.43 v(y1p)=0.8 v(y1n)=0.8 v(y2p)=0.8 v(y2n)=0.8
.nodeset v(xota1.innerp)=0.8 v(xota1.innern)=0.8 v(xota1.foldp)=0.3 v(xota1.foldn)=0.3 v(xota1.tail)=1
