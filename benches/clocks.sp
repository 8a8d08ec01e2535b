biesd2 clock generator phases, non-overlap and reset sequence

vddd vddd 0 {vdd}

* 2 MHz clock, pd released 4 ns after the falling edge at 351 ns
vclk clks 0 pulse(0 {vdd} 100n 2n 2n 248n 500n)
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} 354n {vdd} 356n 0)
rpd pds pd 50

* comparator input flips sign every cycle, so q and the dac selects toggle
vinp ip 0 pulse(0.79 0.81 375n 2n 2n 498n 1000n)
rinp ip inp 1k
vinn in 0 pulse(0.81 0.79 375n 2n 2n 498n 1000n)
rinn in inn 1k

xclk vddd 0 clk pd q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb cmfbrst cmfbrstb latchrst clkc clockgen
xcmp vddd 0 clkc inp inn latchrst q qb comparator

* modulator loads
cph1 ph1 0 150f
cph1b ph1b 0 150f
cph1d ph1d 0 150f
cph1db ph1db 0 150f
cph2 ph2 0 150f
cph2b ph2b 0 150f
cph2d ph2d 0 150f
cph2db ph2db 0 150f
cdacp dacp 0 60f
cdacpb dacpb 0 60f
cdacn dacn 0 60f
cdacnb dacnb 0 60f
crst rst 0 100f
crstb rstb 0 100f
ccmfbrst cmfbrst 0 40f
ccmfbrstb cmfbrstb 0 40f

.save v(vddd) v(pd) v(rst) v(ph1) v(ph1b) v(ph1d) v(ph1db) v(ph2) v(ph2b) v(ph2d) v(ph2db) v(dacp) v(dacpb) v(dacn) v(dacnb) v(clkc)
.tran 0.1n 2.7u

.control
run
let full = v(vddd)[0]
let half = full/2
let low = full/10

* a signal counts as on above 10% of the swing, a complement below 90%, and each phase
* gets the largest on-level of its signals, so one crossing marks its last switch off or
* its first switch on
define mx(a, b) (a + b + abs(a - b))/2
let on1 = mx(mx(v(ph1), v(ph1d)), mx(v(clkc), mx(full - v(ph1b), full - v(ph1db))))
let on2 = mx(mx(v(ph2), v(ph2d)), mx(full - v(ph2b), full - v(ph2db)))
let on2 = mx(on2, mx(mx(v(dacp), v(dacn)), mx(full - v(dacpb), full - v(dacnb))))

* cycle from the rising clk edge at 2101 ns, the first with the comparator free
meas tran gap12 trig v(ph1) val=$&half fall=1 td=2300n targ v(ph2) val=$&half rise=1 td=2300n
meas tran gap21 trig v(ph2) val=$&half fall=1 td=2550n targ v(ph1) val=$&half rise=1 td=2550n
meas tran strict12 trig on1 val=$&low fall=1 td=2300n targ on2 val=$&low rise=1 td=2300n
meas tran strict21 trig on2 val=$&low fall=1 td=2550n targ on1 val=$&low rise=1 td=2550n
meas tran delay1 trig v(ph1) val=$&half fall=1 td=2300n targ v(ph1d) val=$&half fall=1 td=2300n
meas tran delay2 trig v(ph2) val=$&half fall=1 td=2550n targ v(ph2d) val=$&half fall=1 td=2550n

* reset sequence
meas tran pd_fall when v(pd)=$&half fall=1
meas tran rst_fall when v(rst)=$&half fall=1

let gap_ns = 1e9*mx(0, -mx(-gap12, -gap21))
let gap_max_ns = 1e9*mx(gap12, gap21)
let strict_gap_ns = -1e9*mx(-strict12, -strict21)
let delay_min_ns = -1e9*mx(-delay1, -delay2)
let delay_max_ns = 1e9*mx(delay1, delay2)
let rst_cycles = floor((rst_fall - pd_fall)/500n)
echo "gap_ns = $&gap_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "strict_gap_ns = $&strict_gap_ns"
echo "delay_min_ns = $&delay_min_ns"
echo "delay_max_ns = $&delay_max_ns"
echo "rst_cycles = $&rst_cycles"
.endc
.end
