biesd2 comparator decision time and preset

vddd vddd 0 {vdd}

* clock as clkc in the modulator, rising at 500 ns and every 500 ns after
vclk clks 0 pulse(0 {vdd} 499n 2n 2n 238n 500n)
rclk clks clk 50

* preset through the first two decisions, released while clk is low as latchrst is
vrst rsts 0 pwl(0 {vdd} 1249n {vdd} 1251n 0)
rrst rsts rst 50

* input in mV per decision: -100 twice under the preset, then -1 +1 -100 +1 +100 -1,
* stepped in the middle of each low clock phase
vinp ps 0 pwl(0 0.75 1374n 0.75 1376n 0.7995 1874n 0.7995 1876n 0.8005 2374n 0.8005 2376n 0.75 2874n 0.75 2876n 0.8005 3374n 0.8005 3376n 0.85 3874n 0.85 3876n 0.7995)
rinp ps inp 1k
vinn ns 0 pwl(0 0.85 1374n 0.85 1376n 0.8005 1874n 0.8005 1876n 0.7995 2374n 0.7995 2376n 0.85 2874n 0.85 2876n 0.7995 3374n 0.7995 3376n 0.75 3874n 0.75 3876n 0.8005)
rinn ns inn 1k

xcmp vddd 0 clk inp inn rst q qb comparator
cq q 0 20f
cqb qb 0 20f

.save v(vddd) v(clk) v(q) v(qb)
.tran 0.02n 4.3u

.control
run
let full = v(vddd)[0]
let half = full/2
define mx(a, b) (a + b + abs(a - b))/2

* q must not dip while rst is high
meas tran qmin min v(q) from=400n to=1245n
let preset_ok = qmin gt 0.9*full

* each 1 mV decision flips q, and counts when both q and qb have crossed
meas tran down1q trig v(clk) val=$&half rise=1 td=1490n targ v(q) val=$&half fall=1 td=1490n
meas tran down1qb trig v(clk) val=$&half rise=1 td=1490n targ v(qb) val=$&half rise=1 td=1490n
meas tran up1q trig v(clk) val=$&half rise=1 td=1990n targ v(q) val=$&half rise=1 td=1990n
meas tran up1qb trig v(clk) val=$&half rise=1 td=1990n targ v(qb) val=$&half fall=1 td=1990n
meas tran up2q trig v(clk) val=$&half rise=1 td=2990n targ v(q) val=$&half rise=1 td=2990n
meas tran up2qb trig v(clk) val=$&half rise=1 td=2990n targ v(qb) val=$&half fall=1 td=2990n
meas tran down2q trig v(clk) val=$&half rise=1 td=3990n targ v(q) val=$&half fall=1 td=3990n
meas tran down2qb trig v(clk) val=$&half rise=1 td=3990n targ v(qb) val=$&half rise=1 td=3990n
let down_ns = 1e9*mx(mx(down1q, down1qb), mx(down2q, down2qb))
let up_ns = 1e9*mx(mx(up1q, up1qb), mx(up2q, up2qb))
let decide_ns = mx(down_ns, up_ns)
echo "decide_ns = $&decide_ns"
echo "preset_ok = $&preset_ok"
.endc
.end
