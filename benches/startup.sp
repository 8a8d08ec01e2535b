biesd2 bias start-up: supply ramp from 0 V in 10 us, pd held low
* The bias with its loads, the ib pins of ota1 and ota2. The ammeters read
* ib1, ib2 and the bias's own supply, which is its core branches. The deck
* writes them from the end of the ramp on; measure.band reads startup.dat.

vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vdd})
vpd pd 0 0
vrefp vrefp 0 pwl(0 0 10u 1.25)
vrefn vrefn 0 pwl(0 0 10u 0.35)

vmeas3 vdda vbias 0
xbias vbias 0 pd ib1b ib2b bias
vmeas1 ib1 ib1b 0
vmeas2 ib2 ib2b 0

* OTAs held as in reset (rst high, rstb low, every phase low), inputs on vrefn through 1 kOhm
rinp1 vrefn inp1 1k
rinn1 vrefn inn1 1k
xota1 vdda 0 inp1 inn1 outp1 outn1 cmc1 ib1 pd vddd 0 0 vddd 0 vddd vrefp vrefn 0 vddd ota1
cl1p outp1 0 0.75p
cl1n outn1 0 0.75p
rinp2 vrefn inp2 1k
rinn2 vrefn inn2 1k
xota2 vdda 0 inp2 inn2 outp2 outn2 cmc2 ib2 pd vddd 0 0 vddd 0 vddd vrefp vrefn ota2
cl2p outp2 0 0.2p
cl2n outn2 0 0.2p

.option method=gear
.save i(vmeas1) i(vmeas2) i(vmeas3)
.tran 10n 30u 10u 10n

.control
run
set wr_singlescale
set wr_vecnames
wrdata startup.dat i(vmeas1) i(vmeas2) i(vmeas3)
.endc
.end
