biesd2 clock generator phases, non-overlap, reset sequence and chop phase
.param chop=1

vddd vddd 0 {vdd}

* 2 MHz clock, pd released 4 ns after the falling edge at 351 ns
vclk clks 0 pulse(0 {vdd} 100n 2n 2n 248n 500n)
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} 354n {vdd} 356n 0)
rpd pds pd 50
vchop chops 0 {chop * vdd}
rchop chops chop 50

* comparator input flips sign every cycle, so q and the dac selects toggle
vinp ip 0 pulse(0.79 0.81 375n 2n 2n 498n 1000n)
rinp ip inp 1k
vinn in 0 pulse(0.81 0.79 375n 2n 2n 498n 1000n)
rinn in inn 1k

xclk vddd 0 clk pd q qb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb rst rstb cmfbrst cmfbrstb latchrst clkc chop swap swapb clockgen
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
cswap swap 0 100f
cswapb swapb 0 100f

.save v(vddd) v(pd) v(rst) v(ph1) v(ph1b) v(ph1d) v(ph1db) v(ph2) v(ph2b) v(ph2d) v(ph2db) v(dacp) v(dacpb) v(dacn) v(dacnb) v(clkc) v(swap) v(swapb)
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

* chop phase, two cycles from 50 ns after rst falls. Each swap edge is timed from the fall of
* ph2d that ends its phase 2, so that a toggle inside phase 2 reads negative.
let chop_start = rst_fall + 50n
let chop_end = chop_start + 1000n
meas tran chop_rise1 when v(ph2d)=$&half rise=1 td=$&chop_start
meas tran chop_rise2 when v(ph2d)=$&half rise=2 td=$&chop_start
meas tran chop_fall1 when v(ph2d)=$&half fall=1 td=$&chop_start
meas tran chop_fall2 when v(ph2d)=$&half fall=2 td=$&chop_start
meas tran swap_edge1 when v(swap)=$&half cross=1 td=$&chop_rise1
meas tran swap_edge2 when v(swap)=$&half cross=1 td=$&chop_rise2
meas tran swapb_edge1 when v(swapb)=$&half cross=1 td=$&chop_rise1
meas tran swapb_edge2 when v(swapb)=$&half cross=1 td=$&chop_rise2
let swap_high = v(swap) gt half
let points = length(swap_high)
let swap_moved = abs(swap_high[1,points-1] - swap_high[0,points-2])
let later = time[1,points-1]
let chop_window = (later gt chop_start) and (later le chop_end)
let edges = swap_moved * chop_window
let chop_toggles = mean(edges) * length(edges)
let chop_order_ns = -1e9*mx(chop_fall1 - swap_edge1, chop_fall2 - swap_edge2)
let chop_skew_ns = 1e9*mx(abs(swap_edge1 - swapb_edge1), abs(swap_edge2 - swapb_edge2))

* lead of each toggle over phase 1, from the later of swap and swapb at 90% of its swing
* to the first switch of phase 1 at 10%
let high = full - low
meas tran swap_from1 find v(swap) at=$&chop_fall1
meas tran swap_from2 find v(swap) at=$&chop_fall2
let rising1 = swap_from1 lt half
let rising2 = swap_from2 lt half
let swap_level1 = rising1*high + (1 - rising1)*low
let swap_level2 = rising2*high + (1 - rising2)*low
let swapb_level1 = full - swap_level1
let swapb_level2 = full - swap_level2
meas tran swap_done1 when v(swap)=$&swap_level1 cross=1 td=$&chop_fall1
meas tran swap_done2 when v(swap)=$&swap_level2 cross=1 td=$&chop_fall2
meas tran swapb_done1 when v(swapb)=$&swapb_level1 cross=1 td=$&chop_fall1
meas tran swapb_done2 when v(swapb)=$&swapb_level2 cross=1 td=$&chop_fall2
meas tran phase1_on1 when on1=$&low rise=1 td=$&chop_fall1
meas tran phase1_on2 when on1=$&low rise=1 td=$&chop_fall2
let lead1 = phase1_on1 - mx(swap_done1, swapb_done1)
let lead2 = phase1_on2 - mx(swap_done2, swapb_done2)
let chop_lead_ns = -1e9*mx(-lead1, -lead2)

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
echo "chop_order_ns = $&chop_order_ns"
echo "chop_toggles = $&chop_toggles"
echo "chop_skew_ns = $&chop_skew_ns"
echo "chop_lead_ns = $&chop_lead_ns"
.endc
.end
